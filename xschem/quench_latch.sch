v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=cmp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=rel_hv}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=pd_hv}
C {opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {opin.sym} -400 -240 0 0 {name=p5 lab=q_n}
C {opin.sym} -400 -200 0 0 {name=p6 lab=arm}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, clears the lock as rel_hv falls} -80 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=lock_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=rel_hv}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, static only} 280 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=lock_up}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=arm}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 260 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, static only} 280 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 290 0 1 {name=l9 lab=lock_n}
C {lab_pin.sym} 380 230 0 1 {name=l10 lab=lock_up}
C {lab_pin.sym} 340 260 0 0 {name=l11 lab=lock}
C {lab_pin.sym} 380 260 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, sets the lock within a gate delay of arm} -80 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l13 lab=lock_n}
C {lab_pin.sym} 20 550 0 1 {name=l14 lab=lock_down}
C {lab_pin.sym} -20 520 0 0 {name=l15 lab=rel_hv}
C {lab_pin.sym} 20 520 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, sets the lock within a gate delay of arm} -80 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 1 {name=l17 lab=lock_down}
C {lab_pin.sym} 20 810 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l19 lab=arm}
C {lab_pin.sym} 20 780 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 780 0 0 {name=M6 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, holds the lock} 280 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 750 0 1 {name=l21 lab=lock_down}
C {lab_pin.sym} 380 810 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l23 lab=lock}
C {lab_pin.sym} 380 780 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, drives two gates} 640 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 30 0 1 {name=l25 lab=lock}
C {lab_pin.sym} 740 -30 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 700 0 0 0 {name=l27 lab=lock_n}
C {lab_pin.sym} 740 0 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 260 0 0 {name=M8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, drives two gates} 640 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 230 0 1 {name=l29 lab=lock}
C {lab_pin.sym} 740 290 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 700 260 0 0 {name=l31 lab=lock_n}
C {lab_pin.sym} 740 260 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 0 0 0 {name=M9 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, slow edge to limit the kick into q_n} 1000 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 30 0 1 {name=l33 lab=clear_n}
C {lab_pin.sym} 1100 -30 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 1060 0 0 0 {name=l35 lab=rel_hv}
C {lab_pin.sym} 1100 0 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=M10 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, slow edge to limit the kick into q_n} 1360 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 30 0 1 {name=l37 lab=clear_n}
C {lab_pin.sym} 1460 -30 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 1420 0 0 0 {name=l39 lab=lock_n}
C {lab_pin.sym} 1460 0 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 260 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, clear_n falls 0.09 ns after rel_hv} 1000 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 230 0 1 {name=l41 lab=clear_n}
C {lab_pin.sym} 1100 290 0 1 {name=l42 lab=clear_down}
C {lab_pin.sym} 1060 260 0 0 {name=l43 lab=rel_hv}
C {lab_pin.sym} 1100 260 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 520 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, clear_n falls 0.09 ns after rel_hv} 1000 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 490 0 1 {name=l45 lab=clear_down}
C {lab_pin.sym} 1100 550 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1060 520 0 0 {name=l47 lab=lock_n}
C {lab_pin.sym} 1100 520 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M13 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 8/0.5, release pull-up, source at vdda to halve its charge injection} 1720 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 30 0 1 {name=l49 lab=q_up1}
C {lab_pin.sym} 1820 -30 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=l51 lab=clear_n}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 0 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, holds q_n high while armed} 2080 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 30 0 1 {name=l53 lab=q_up1}
C {lab_pin.sym} 2180 -30 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 2140 0 0 0 {name=l55 lab=q_latch}
C {lab_pin.sym} 2180 0 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 260 0 0 {name=M15 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 8/0.5, release pull-up, stack of three} 1720 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 290 0 1 {name=l57 lab=q_up2}
C {lab_pin.sym} 1820 230 0 1 {name=l58 lab=q_up1}
C {lab_pin.sym} 1780 260 0 0 {name=l59 lab=arm}
C {lab_pin.sym} 1820 260 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 260 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, holds q_n high while armed} 2080 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 290 0 1 {name=l61 lab=q_up2}
C {lab_pin.sym} 2180 230 0 1 {name=l62 lab=q_up1}
C {lab_pin.sym} 2140 260 0 0 {name=l63 lab=cmp}
C {lab_pin.sym} 2180 260 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 520 0 0 {name=M17 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 8/0.5, release pull-up, q_n at vdda/2 0.45 ns after clear_n} 1720 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 550 0 1 {name=l65 lab=q_n}
C {lab_pin.sym} 1820 490 0 1 {name=l66 lab=q_up2}
C {lab_pin.sym} 1780 520 0 0 {name=l67 lab=pd_hv}
C {lab_pin.sym} 1820 520 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1040 0 0 {name=M18 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, set path, q_n at vdda/2 0.18 ns after cmp} 1720 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1010 0 1 {name=l69 lab=q_n}
C {lab_pin.sym} 1820 1070 0 1 {name=l70 lab=q_set}
C {lab_pin.sym} 1780 1040 0 0 {name=l71 lab=cmp}
C {lab_pin.sym} 1820 1040 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1300 0 0 {name=M19 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, set path, q_n at vdda/2 0.18 ns after cmp} 1720 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1270 0 1 {name=l73 lab=q_set}
C {lab_pin.sym} 1820 1330 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1780 1300 0 0 {name=l75 lab=arm}
C {lab_pin.sym} 1820 1300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 1040 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, power-down set, not timed} 2080 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 1010 0 1 {name=l77 lab=q_n}
C {lab_pin.sym} 2180 1070 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2140 1040 0 0 {name=l79 lab=pd_hv}
C {lab_pin.sym} 2180 1040 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 1040 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, holds q} 2440 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 1010 0 1 {name=l81 lab=q_n}
C {lab_pin.sym} 2540 1070 0 1 {name=l82 lab=q_hold}
C {lab_pin.sym} 2500 1040 0 0 {name=l83 lab=q_latch}
C {lab_pin.sym} 2540 1040 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 1300 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, holds q} 2440 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 1270 0 1 {name=l85 lab=q_hold}
C {lab_pin.sym} 2540 1330 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2500 1300 0 0 {name=l87 lab=clear_n}
C {lab_pin.sym} 2540 1300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 0 0 0 {name=M23 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 3/0.5, hold and arm gates} 2800 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 30 0 1 {name=l89 lab=q_latch}
C {lab_pin.sym} 2900 -30 0 1 {name=l90 lab=vdda}
C {lab_pin.sym} 2860 0 0 0 {name=l91 lab=q_n}
C {lab_pin.sym} 2900 0 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 260 0 0 {name=M24 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1.5/0.5, hold and arm gates} 2800 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 230 0 1 {name=l93 lab=q_latch}
C {lab_pin.sym} 2900 290 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2860 260 0 0 {name=l95 lab=q_n}
C {lab_pin.sym} 2900 260 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 0 0 0 {name=M25 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, arm rise, stack of three} 3160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 30 0 1 {name=l97 lab=arm_up1}
C {lab_pin.sym} 3260 -30 0 1 {name=l98 lab=vdda}
C {lab_pin.sym} 3220 0 0 0 {name=l99 lab=q_latch}
C {lab_pin.sym} 3260 0 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 260 0 0 {name=M26 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, arm rise, stack of three} 3160 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 290 0 1 {name=l101 lab=arm_up2}
C {lab_pin.sym} 3260 230 0 1 {name=l102 lab=arm_up1}
C {lab_pin.sym} 3220 260 0 0 {name=l103 lab=pd_hv}
C {lab_pin.sym} 3260 260 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 260 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.42/0.5, ties arm_up2 to vss in power-down, where M27 alone leaves it a PMOS threshold up} 3520 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 230 0 1 {name=l177 lab=arm_up2}
C {lab_pin.sym} 3620 290 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 3580 260 0 0 {name=l179 lab=pd_hv}
C {lab_pin.sym} 3620 260 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 520 0 0 {name=M27 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, arm rise, small to spare the comparator} 3160 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 550 0 1 {name=l105 lab=arm}
C {lab_pin.sym} 3260 490 0 1 {name=l106 lab=arm_up2}
C {lab_pin.sym} 3220 520 0 0 {name=l107 lab=cmp}
C {lab_pin.sym} 3260 520 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 520 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, static only} 3520 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 550 0 1 {name=l109 lab=arm}
C {lab_pin.sym} 3620 490 0 1 {name=l110 lab=arm_up2}
C {lab_pin.sym} 3580 520 0 0 {name=l111 lab=arm_n}
C {lab_pin.sym} 3620 520 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 1040 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, clears arm as q sets} 3160 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 1010 0 1 {name=l113 lab=arm}
C {lab_pin.sym} 3260 1070 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 3220 1040 0 0 {name=l115 lab=q_latch}
C {lab_pin.sym} 3260 1040 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1040 0 0 {name=M30 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, power-down clear} 3520 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 1010 0 1 {name=l117 lab=arm}
C {lab_pin.sym} 3620 1070 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 3580 1040 0 0 {name=l119 lab=pd_hv}
C {lab_pin.sym} 3620 1040 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3960 1040 0 0 {name=M31 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, static only} 3880 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 1010 0 1 {name=l121 lab=arm}
C {lab_pin.sym} 3980 1070 0 1 {name=l122 lab=arm_down}
C {lab_pin.sym} 3940 1040 0 0 {name=l123 lab=cmp}
C {lab_pin.sym} 3980 1040 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3960 1300 0 0 {name=M32 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, static only} 3880 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 1270 0 1 {name=l125 lab=arm_down}
C {lab_pin.sym} 3980 1330 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3940 1300 0 0 {name=l127 lab=arm_n}
C {lab_pin.sym} 3980 1300 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4320 0 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, drives two small gates} 4240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 30 0 1 {name=l129 lab=arm_n}
C {lab_pin.sym} 4340 -30 0 1 {name=l130 lab=vdda}
C {lab_pin.sym} 4300 0 0 0 {name=l131 lab=arm}
C {lab_pin.sym} 4340 0 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4320 260 0 0 {name=M34 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, drives two small gates} 4240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 230 0 1 {name=l133 lab=arm_n}
C {lab_pin.sym} 4340 290 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 4300 260 0 0 {name=l135 lab=arm}
C {lab_pin.sym} 4340 260 0 1 {name=l136 lab=vss}
C {capa.sym} 0 1820 0 0 {name=cw_q value=10f m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l137 lab=q}
C {lab_pin.sym} 0 1850 0 1 {name=l138 lab=vss}
C {capa.sym} 360 1820 0 0 {name=cw_q_n value=10f m=1}
C {lab_pin.sym} 360 1790 0 1 {name=l139 lab=q_n}
C {lab_pin.sym} 360 1850 0 1 {name=l140 lab=vss}
C {capa.sym} 720 1820 0 0 {name=cw_arm value=10f m=1}
C {lab_pin.sym} 720 1790 0 1 {name=l141 lab=arm}
C {lab_pin.sym} 720 1850 0 1 {name=l142 lab=vss}
C {capa.sym} 1080 1820 0 0 {name=cw_cmp value=10f m=1}
C {lab_pin.sym} 1080 1790 0 1 {name=l143 lab=cmp}
C {lab_pin.sym} 1080 1850 0 1 {name=l144 lab=vss}
C {capa.sym} 1440 1820 0 0 {name=cw_rel_hv value=10f m=1}
C {lab_pin.sym} 1440 1790 0 1 {name=l145 lab=rel_hv}
C {lab_pin.sym} 1440 1850 0 1 {name=l146 lab=vss}
C {capa.sym} 1800 1820 0 0 {name=cw_pd_hv value=10f m=1}
C {lab_pin.sym} 1800 1790 0 1 {name=l147 lab=pd_hv}
C {lab_pin.sym} 1800 1850 0 1 {name=l148 lab=vss}
C {capa.sym} 2160 1820 0 0 {name=cw_clear_n value=2f m=1}
C {lab_pin.sym} 2160 1790 0 1 {name=l149 lab=clear_n}
C {lab_pin.sym} 2160 1850 0 1 {name=l150 lab=vss}
C {capa.sym} 2520 2080 0 0 {name=cw_clear_down value=2f m=1}
C {lab_pin.sym} 2520 2050 0 1 {name=l151 lab=clear_down}
C {lab_pin.sym} 2520 2110 0 1 {name=l152 lab=vss}
C {capa.sym} 2520 1820 0 0 {name=cw_lock value=2f m=1}
C {lab_pin.sym} 2520 1790 0 1 {name=l153 lab=lock}
C {lab_pin.sym} 2520 1850 0 1 {name=l154 lab=vss}
C {capa.sym} 2880 1820 0 0 {name=cw_lock_n value=2f m=1}
C {lab_pin.sym} 2880 1790 0 1 {name=l155 lab=lock_n}
C {lab_pin.sym} 2880 1850 0 1 {name=l156 lab=vss}
C {capa.sym} 3240 1820 0 0 {name=cw_arm_n value=2f m=1}
C {lab_pin.sym} 3240 1790 0 1 {name=l157 lab=arm_n}
C {lab_pin.sym} 3240 1850 0 1 {name=l158 lab=vss}
C {capa.sym} 3600 1820 0 0 {name=cw_lock_up value=2f m=1}
C {lab_pin.sym} 3600 1790 0 1 {name=l159 lab=lock_up}
C {lab_pin.sym} 3600 1850 0 1 {name=l160 lab=vss}
C {capa.sym} 3960 1820 0 0 {name=cw_lock_down value=2f m=1}
C {lab_pin.sym} 3960 1790 0 1 {name=l161 lab=lock_down}
C {lab_pin.sym} 3960 1850 0 1 {name=l162 lab=vss}
C {capa.sym} 4320 1820 0 0 {name=cw_q_up1 value=2f m=1}
C {lab_pin.sym} 4320 1790 0 1 {name=l163 lab=q_up1}
C {lab_pin.sym} 4320 1850 0 1 {name=l164 lab=vss}
C {capa.sym} 0 2080 0 0 {name=cw_q_up2 value=2f m=1}
C {lab_pin.sym} 0 2050 0 1 {name=l165 lab=q_up2}
C {lab_pin.sym} 0 2110 0 1 {name=l166 lab=vss}
C {capa.sym} 720 2080 0 0 {name=cw_q_set value=2f m=1}
C {lab_pin.sym} 720 2050 0 1 {name=l167 lab=q_set}
C {lab_pin.sym} 720 2110 0 1 {name=l168 lab=vss}
C {capa.sym} 1080 2080 0 0 {name=cw_q_hold value=2f m=1}
C {lab_pin.sym} 1080 2050 0 1 {name=l169 lab=q_hold}
C {lab_pin.sym} 1080 2110 0 1 {name=l170 lab=vss}
C {capa.sym} 1440 2080 0 0 {name=cw_arm_up1 value=2f m=1}
C {lab_pin.sym} 1440 2050 0 1 {name=l171 lab=arm_up1}
C {lab_pin.sym} 1440 2110 0 1 {name=l172 lab=vss}
C {capa.sym} 1800 2080 0 0 {name=cw_arm_up2 value=2f m=1}
C {lab_pin.sym} 1800 2050 0 1 {name=l173 lab=arm_up2}
C {lab_pin.sym} 1800 2110 0 1 {name=l174 lab=vss}
C {capa.sym} 2160 2080 0 0 {name=cw_arm_down value=2f m=1}
C {lab_pin.sym} 2160 2050 0 1 {name=l175 lab=arm_down}
C {lab_pin.sym} 2160 2110 0 1 {name=l176 lab=vss}
T {release lockout, lock = rel_hv & (arm | lock)} -80 -260 0 0 0.3 0.3 {}
T {release, clear_n = !(rel_hv & lock_n)} 1000 -260 0 0 0.3 0.3 {}
T {q latch, q = (cmp & arm) | pd_hv | (q & clear_n)} 1720 -260 0 0 0.3 0.3 {}
T {q output} 2800 -260 0 0 0.3 0.3 {}
T {arm flag, arm = !(q | pd_hv | (cmp & arm_n))} 3160 -260 0 0 0.3 0.3 {}
T {wire loads} -80 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 0 0 0 {name=M36 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, clear rises 0.14 ns after clear_n at ss} 4600 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4700 30 0 1 {name=l181 lab=clear}
C {lab_pin.sym} 4700 -30 0 1 {name=l182 lab=vdda}
C {lab_pin.sym} 4660 0 0 0 {name=l183 lab=clear_n}
C {lab_pin.sym} 4700 0 0 1 {name=l184 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 260 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, end of a release, not timed} 4600 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 4700 290 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 4700 230 0 1 {name=l186 lab=clear}
C {lab_pin.sym} 4660 260 0 0 {name=l187 lab=clear_n}
C {lab_pin.sym} 4700 260 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5040 0 0 0 {name=M38 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, q rise after a photon, stack of two} 4960 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 5060 30 0 1 {name=l189 lab=q_up3}
C {lab_pin.sym} 5060 -30 0 1 {name=l190 lab=vdda}
C {lab_pin.sym} 5020 0 0 0 {name=l191 lab=clear}
C {lab_pin.sym} 5060 0 0 1 {name=l192 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5040 260 0 0 {name=M39 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, q rise after a photon, small to spare q_n} 4960 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 5060 290 0 1 {name=l193 lab=q}
C {lab_pin.sym} 5060 230 0 1 {name=l194 lab=q_up3}
C {lab_pin.sym} 5020 260 0 0 {name=l195 lab=q_n}
C {lab_pin.sym} 5060 260 0 1 {name=l196 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5040 1040 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, holds q low while q_n is high} 4960 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 5060 1070 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 5060 1010 0 1 {name=l198 lab=q}
C {lab_pin.sym} 5020 1040 0 0 {name=l199 lab=q_n}
C {lab_pin.sym} 5060 1040 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 1040 0 0 {name=M41 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, q falls 0.14 ns after clear at ss} 5320 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 5420 1070 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 5420 1010 0 1 {name=l202 lab=q}
C {lab_pin.sym} 5380 1040 0 0 {name=l203 lab=clear}
C {lab_pin.sym} 5420 1040 0 1 {name=l204 lab=vss}
C {capa.sym} 2880 2080 0 0 {name=cw_q_latch value=2f m=1}
C {lab_pin.sym} 2880 2050 0 1 {name=l205 lab=q_latch}
C {lab_pin.sym} 2880 2110 0 1 {name=l206 lab=vss}
C {capa.sym} 3240 2080 0 0 {name=cw_q_up3 value=2f m=1}
C {lab_pin.sym} 3240 2050 0 1 {name=l207 lab=q_up3}
C {lab_pin.sym} 3240 2110 0 1 {name=l208 lab=vss}
C {capa.sym} 3600 2080 0 0 {name=cw_clear value=2f m=1}
C {lab_pin.sym} 3600 2050 0 1 {name=l209 lab=clear}
C {lab_pin.sym} 3600 2110 0 1 {name=l210 lab=vss}
T {q output, q = !(q_n | clear), clear = !clear_n} 4600 -260 0 0 0.3 0.3 {}
