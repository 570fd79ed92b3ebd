v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=q_n}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=arm}
C {opin.sym} -400 -320 0 0 {name=p3 lab=quench_n}
C {opin.sym} -400 -280 0 0 {name=p4 lab=reset_g}
C {opin.sym} -400 -240 0 0 {name=p5 lab=keep_g}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, keeps the resistor load off arm} -80 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=arm_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=arm}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, discharges the delay node} -80 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=arm_n}
C {lab_pin.sym} 20 290 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l7 lab=arm}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 260 0 0 {name=MC1 W=5 L=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 5/3, 41 fF gate capacitor, inverted while arm_rc is above 0.8 V} 280 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 230 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 380 290 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l11 lab=arm_rc}
C {lab_pin.sym} 380 260 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, slow input, small to limit crowbar current} 640 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=delayed}
C {lab_pin.sym} 740 -30 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=arm_rc}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 260 0 0 {name=M4 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, slow input, small to limit crowbar current} 640 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 230 0 1 {name=l17 lab=delayed}
C {lab_pin.sym} 740 290 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 700 260 0 0 {name=l19 lab=arm_rc}
C {lab_pin.sym} 740 260 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, one small gate} 1360 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 30 0 1 {name=l21 lab=late_n}
C {lab_pin.sym} 1460 -30 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 1420 0 0 0 {name=l23 lab=arm}
C {lab_pin.sym} 1460 0 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, one small gate} 1720 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=late_n}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=delayed}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 260 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, one small gate} 1360 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 230 0 1 {name=l29 lab=late_n}
C {lab_pin.sym} 1460 290 0 1 {name=l30 lab=late_down}
C {lab_pin.sym} 1420 260 0 0 {name=l31 lab=delayed}
C {lab_pin.sym} 1460 260 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 520 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, one small gate} 1360 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 490 0 1 {name=l33 lab=late_down}
C {lab_pin.sym} 1460 550 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1420 520 0 0 {name=l35 lab=arm}
C {lab_pin.sym} 1460 520 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 0 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, reset enable waits for the quench gate} 2080 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 30 0 1 {name=l37 lab=reset_n}
C {lab_pin.sym} 2180 -30 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 2140 0 0 0 {name=l39 lab=quench_off}
C {lab_pin.sym} 2180 0 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 0 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, reset off as q sets} 2440 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 30 0 1 {name=l41 lab=reset_n}
C {lab_pin.sym} 2540 -30 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 2500 0 0 0 {name=l43 lab=q_n}
C {lab_pin.sym} 2540 0 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 0 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, reset off on the delayed arm} 2800 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 30 0 1 {name=l45 lab=reset_n}
C {lab_pin.sym} 2900 -30 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 2860 0 0 0 {name=l47 lab=late_n}
C {lab_pin.sym} 2900 0 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 260 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, stack of three} 2080 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 230 0 1 {name=l49 lab=reset_n}
C {lab_pin.sym} 2180 290 0 1 {name=l50 lab=reset_down1}
C {lab_pin.sym} 2140 260 0 0 {name=l51 lab=quench_off}
C {lab_pin.sym} 2180 260 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 520 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, stack of three} 2080 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 490 0 1 {name=l53 lab=reset_down1}
C {lab_pin.sym} 2180 550 0 1 {name=l54 lab=reset_down2}
C {lab_pin.sym} 2140 520 0 0 {name=l55 lab=q_n}
C {lab_pin.sym} 2180 520 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 780 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, stack of three} 2080 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 750 0 1 {name=l57 lab=reset_down2}
C {lab_pin.sym} 2180 810 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2140 780 0 0 {name=l59 lab=late_n}
C {lab_pin.sym} 2180 780 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 0 0 0 {name=M15 W=12 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 12/0.5, reset_g rises in 0.27 ns (10-90%) into the reset switch} 3160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 30 0 1 {name=l61 lab=reset_g}
C {lab_pin.sym} 3260 -30 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 3220 0 0 0 {name=l63 lab=reset_n}
C {lab_pin.sym} 3260 0 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 260 0 0 {name=M16 W=6 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, reset_g falls in 0.24 ns (10-90%)} 3160 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 230 0 1 {name=l65 lab=reset_g}
C {lab_pin.sym} 3260 290 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 3220 260 0 0 {name=l67 lab=reset_n}
C {lab_pin.sym} 3260 260 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=M17 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, quench path} 3520 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 30 0 1 {name=l69 lab=quench_up}
C {lab_pin.sym} 3620 -30 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 3580 0 0 0 {name=l71 lab=reset_g}
C {lab_pin.sym} 3620 0 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 260 0 0 {name=M18 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, quench path} 3520 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 290 0 1 {name=l73 lab=quench_on}
C {lab_pin.sym} 3620 230 0 1 {name=l74 lab=quench_up}
C {lab_pin.sym} 3580 260 0 0 {name=l75 lab=q_n}
C {lab_pin.sym} 3620 260 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3960 260 0 0 {name=M19 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, release path} 3880 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 230 0 1 {name=l77 lab=quench_on}
C {lab_pin.sym} 3980 290 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 3940 260 0 0 {name=l79 lab=q_n}
C {lab_pin.sym} 3980 260 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4320 260 0 0 {name=M20 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, lowers the reset_g threshold for break-before-make} 4240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 230 0 1 {name=l81 lab=quench_on}
C {lab_pin.sym} 4340 290 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 4300 260 0 0 {name=l83 lab=reset_g}
C {lab_pin.sym} 4340 260 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 0 0 0 {name=M21 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 8/0.5, quench_n rises in 0.27 ns (10-90%)} 4600 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4700 30 0 1 {name=l85 lab=quench_n}
C {lab_pin.sym} 4700 -30 0 1 {name=l86 lab=vdda}
C {lab_pin.sym} 4660 0 0 0 {name=l87 lab=quench_on}
C {lab_pin.sym} 4700 0 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 260 0 0 {name=M22 W=8 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 8/0.5, quench_n falls in 0.16 ns (10-90%)} 4600 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 4700 230 0 1 {name=l89 lab=quench_n}
C {lab_pin.sym} 4700 290 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 4660 260 0 0 {name=l91 lab=quench_on}
C {lab_pin.sym} 4700 260 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5040 0 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, long keeper gate, not timed} 4960 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 5060 30 0 1 {name=l93 lab=keep_g}
C {lab_pin.sym} 5060 -30 0 1 {name=l94 lab=vdda}
C {lab_pin.sym} 5020 0 0 0 {name=l95 lab=quench_on}
C {lab_pin.sym} 5060 0 0 1 {name=l96 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5040 260 0 0 {name=M24 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, long keeper gate, not timed} 4960 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 5060 230 0 1 {name=l97 lab=keep_g}
C {lab_pin.sym} 5060 290 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 5020 260 0 0 {name=l99 lab=quench_on}
C {lab_pin.sym} 5060 260 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
T {W/L 0.35/12, 12.9 kohm, with MC1 sets the 1.5 ns arm delay} 280 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -30 0 1 {name=l101 lab=arm_n}
C {lab_pin.sym} 360 30 0 1 {name=l102 lab=arm_rc}
C {lab_pin.sym} 340 0 0 0 {name=l103 lab=vss}
C {capa.sym} 0 1300 0 0 {name=cw_q_n value=10f m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l104 lab=q_n}
C {lab_pin.sym} 0 1330 0 1 {name=l105 lab=vss}
C {capa.sym} 360 1300 0 0 {name=cw_arm value=10f m=1}
C {lab_pin.sym} 360 1270 0 1 {name=l106 lab=arm}
C {lab_pin.sym} 360 1330 0 1 {name=l107 lab=vss}
C {capa.sym} 720 1300 0 0 {name=cw_quench_n value=10f m=1}
C {lab_pin.sym} 720 1270 0 1 {name=l108 lab=quench_n}
C {lab_pin.sym} 720 1330 0 1 {name=l109 lab=vss}
C {capa.sym} 1080 1300 0 0 {name=cw_reset_g value=10f m=1}
C {lab_pin.sym} 1080 1270 0 1 {name=l110 lab=reset_g}
C {lab_pin.sym} 1080 1330 0 1 {name=l111 lab=vss}
C {capa.sym} 1440 1300 0 0 {name=cw_keep_g value=10f m=1}
C {lab_pin.sym} 1440 1270 0 1 {name=l112 lab=keep_g}
C {lab_pin.sym} 1440 1330 0 1 {name=l113 lab=vss}
C {capa.sym} 1800 1300 0 0 {name=cw_arm_rc value=2f m=1}
C {lab_pin.sym} 1800 1270 0 1 {name=l114 lab=arm_rc}
C {lab_pin.sym} 1800 1330 0 1 {name=l115 lab=vss}
C {capa.sym} 2160 1300 0 0 {name=cw_arm_n value=2f m=1}
C {lab_pin.sym} 2160 1270 0 1 {name=l116 lab=arm_n}
C {lab_pin.sym} 2160 1330 0 1 {name=l117 lab=vss}
C {capa.sym} 2520 1300 0 0 {name=cw_delayed value=2f m=1}
C {lab_pin.sym} 2520 1270 0 1 {name=l118 lab=delayed}
C {lab_pin.sym} 2520 1330 0 1 {name=l119 lab=vss}
C {capa.sym} 2880 1300 0 0 {name=cw_late_n value=2f m=1}
C {lab_pin.sym} 2880 1270 0 1 {name=l120 lab=late_n}
C {lab_pin.sym} 2880 1330 0 1 {name=l121 lab=vss}
C {capa.sym} 3240 1300 0 0 {name=cw_late_down value=2f m=1}
C {lab_pin.sym} 3240 1270 0 1 {name=l122 lab=late_down}
C {lab_pin.sym} 3240 1330 0 1 {name=l123 lab=vss}
C {capa.sym} 3600 1300 0 0 {name=cw_reset_n value=2f m=1}
C {lab_pin.sym} 3600 1270 0 1 {name=l124 lab=reset_n}
C {lab_pin.sym} 3600 1330 0 1 {name=l125 lab=vss}
C {capa.sym} 3960 1300 0 0 {name=cw_reset_down1 value=2f m=1}
C {lab_pin.sym} 3960 1270 0 1 {name=l126 lab=reset_down1}
C {lab_pin.sym} 3960 1330 0 1 {name=l127 lab=vss}
C {capa.sym} 4320 1300 0 0 {name=cw_reset_down2 value=2f m=1}
C {lab_pin.sym} 4320 1270 0 1 {name=l128 lab=reset_down2}
C {lab_pin.sym} 4320 1330 0 1 {name=l129 lab=vss}
C {capa.sym} 4680 1300 0 0 {name=cw_quench_on value=2f m=1}
C {lab_pin.sym} 4680 1270 0 1 {name=l130 lab=quench_on}
C {lab_pin.sym} 4680 1330 0 1 {name=l131 lab=vss}
C {capa.sym} 5040 1300 0 0 {name=cw_quench_up value=2f m=1}
C {lab_pin.sym} 5040 1270 0 1 {name=l132 lab=quench_up}
C {lab_pin.sym} 5040 1330 0 1 {name=l133 lab=vss}
T {arm delay, about 1.5 ns} -80 -260 0 0 0.3 0.3 {}
T {late_n = !(arm & delayed), clears at once as arm falls} 1360 -260 0 0 0.3 0.3 {}
T {reset enable, reset_n = !(quench_n & q_n & late_n)} 2080 -260 0 0 0.3 0.3 {}
T {reset gate driver} 3160 -260 0 0 0.3 0.3 {}
T {quench enable, quench_on = !(q_n | reset_g)} 3520 -260 0 0 0.3 0.3 {}
T {quench gate driver} 4600 -260 0 0 0.3 0.3 {}
T {keeper gate driver} 4960 -260 0 0 0.3 0.3 {}
T {wire loads} -80 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5320 0 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, strong pull-up raises the threshold} 5240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 5340 -30 0 1 {name=l140 lab=vdda}
C {lab_pin.sym} 5340 30 0 1 {name=l141 lab=quench_off_b}
C {lab_pin.sym} 5300 0 0 0 {name=l142 lab=quench_n}
C {lab_pin.sym} 5340 0 0 1 {name=l143 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5320 260 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.42/0.5, weak pull-down} 5240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 5340 230 0 1 {name=l144 lab=quench_off_b}
C {lab_pin.sym} 5340 290 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 5300 260 0 0 {name=l146 lab=quench_n}
C {lab_pin.sym} 5340 260 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5680 0 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5} 5600 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 5700 -30 0 1 {name=l148 lab=vdda}
C {lab_pin.sym} 5700 30 0 1 {name=l149 lab=quench_off}
C {lab_pin.sym} 5660 0 0 0 {name=l150 lab=quench_off_b}
C {lab_pin.sym} 5700 0 0 1 {name=l151 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5680 260 0 0 {name=M28 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5} 5600 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 5700 230 0 1 {name=l152 lab=quench_off}
C {lab_pin.sym} 5700 290 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 5660 260 0 0 {name=l154 lab=quench_off_b}
C {lab_pin.sym} 5700 260 0 1 {name=l155 lab=vss}
T {break-before-make delay, quench_off follows quench_n only near vdda} 5320 -260 0 0 0.3 0.3 {}
C {capa.sym} 5400 1300 0 0 {name=cw_quench_off_b value=2f m=1}
C {lab_pin.sym} 5400 1270 0 1 {name=l156 lab=quench_off_b}
C {lab_pin.sym} 5400 1330 0 1 {name=l157 lab=vss}
C {capa.sym} 5760 1300 0 0 {name=cw_quench_off value=2f m=1}
C {lab_pin.sym} 5760 1270 0 1 {name=l158 lab=quench_off}
C {lab_pin.sym} 5760 1330 0 1 {name=l159 lab=vss}
