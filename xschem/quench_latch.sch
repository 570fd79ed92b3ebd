v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3.3 V quench latch} -300 -700 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=cmp}
N -300 -400 -200 -400 {lab=cmp}
N -200 -400 -200 -390 {lab=cmp}
C {capa.sym} -200 -360 0 0 {name=cw_cmp value=10f m=1}
C {lab_pin.sym} -200 -330 0 1 {name=l1 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=rel_hv}
N -300 -260 -200 -260 {lab=rel_hv}
N -200 -260 -200 -250 {lab=rel_hv}
C {capa.sym} -200 -220 0 0 {name=cw_rel_hv value=10f m=1}
C {lab_pin.sym} -200 -190 0 1 {name=l2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=pd_hv}
N -300 -120 -200 -120 {lab=pd_hv}
N -200 -120 -200 -110 {lab=pd_hv}
C {capa.sym} -200 -80 0 0 {name=cw_pd_hv value=10f m=1}
C {lab_pin.sym} -200 -50 0 1 {name=l3 lab=vss}
C {opin.sym} 3900 40 0 0 {name=p4 lab=q}
C {opin.sym} 2000 180 0 0 {name=p5 lab=q_n}
C {opin.sym} 3000 40 0 0 {name=p6 lab=arm}
C {iopin.sym} -60 -480 0 1 {name=p7 lab=vdda}
C {iopin.sym} -60 300 0 1 {name=p8 lab=vss}
N -60 -480 3740 -480 {lab=vdda}
N -60 300 3740 300 {lab=vss}
T {release lockout, lock = rel_hv & (arm | lock)} 20 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -400 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, static only} 145 -394 0 0 0.15 0.15 {}
C {lab_pin.sym} 80 -400 0 0 {name=l4 lab=arm}
C {lab_pin.sym} 120 -400 0 1 {name=l5 lab=vdda}
N 120 -430 120 -480 {lab=vdda}
N 120 -370 120 -350 {lab=lock_up}
N 120 -350 120 -330 {lab=lock_up}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, static only} 145 -294 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -300 0 1 {name=l6 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, clears the lock
as rel_hv falls} 345 -294 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=rel_hv}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdda}
N 320 -330 320 -480 {lab=vdda}
N 120 -270 120 -250 {lab=lock_n}
N 120 -250 320 -250 {lab=lock_n}
N 320 -270 320 -250 {lab=lock_n}
N 320 -250 320 -100 {lab=lock_n}
N 320 -100 320 70 {lab=lock_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, sets the lock
within a gate delay of arm} 345 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=rel_hv}
C {lab_pin.sym} 320 100 0 1 {name=l10 lab=vss}
N 320 130 320 150 {lab=lock_down}
N 320 150 320 170 {lab=lock_down}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, sets the lock
within a gate delay of arm} 345 206 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 200 0 0 {name=l11 lab=arm}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=vss}
N 320 230 320 300 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=M6 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, holds the lock} 545 206 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 200 0 1 {name=l13 lab=vss}
N 520 170 520 150 {lab=lock_down}
N 520 150 320 150 {lab=lock_down}
N 520 230 520 300 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, drives two gates} 745 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -200 0 1 {name=l14 lab=vdda}
N 720 -230 720 -480 {lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, drives two
gates} 745 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 100 0 1 {name=l15 lab=vss}
N 720 130 720 300 {lab=vss}
N 720 -170 720 -40 {lab=lock}
N 720 -40 720 20 {lab=lock}
N 720 20 720 70 {lab=lock}
N 680 -200 680 -100 {lab=lock_n}
N 680 -100 680 100 {lab=lock_n}
N 320 -100 680 -100 {lab=lock_n}
N 720 20 480 20 {lab=lock}
N 480 20 40 20 {lab=lock}
N 40 20 40 -300 {lab=lock}
N 40 -300 80 -300 {lab=lock}
N 480 20 480 200 {lab=lock}
N 120 -350 200 -350 {lab=lock_up}
C {capa.sym} 200 -320 0 0 {name=cw_lock_up value=2f m=1}
C {lab_pin.sym} 200 -290 0 1 {name=l16 lab=vss}
N 400 -100 400 -80 {lab=lock_n}
C {capa.sym} 400 -50 0 0 {name=cw_lock_n value=2f m=1}
C {lab_pin.sym} 400 -20 0 1 {name=l17 lab=vss}
N 520 150 580 150 {lab=lock_down}
C {capa.sym} 580 180 0 0 {name=cw_lock_down value=2f m=1}
C {lab_pin.sym} 580 210 0 1 {name=l18 lab=vss}
N 720 -40 780 -40 {lab=lock}
C {capa.sym} 780 -10 0 0 {name=cw_lock value=2f m=1}
C {lab_pin.sym} 780 20 0 1 {name=l19 lab=vss}
T {release, clear_n = !(rel_hv & lock_n)} 860 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M9 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, slow edge to
limit the kick into q_n} 945 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 -200 0 0 {name=l20 lab=rel_hv}
C {lab_pin.sym} 920 -200 0 1 {name=l21 lab=vdda}
N 920 -230 920 -480 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -200 0 0 {name=M10 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, slow edge to
limit the kick into q_n} 1145 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -200 0 1 {name=l22 lab=vdda}
N 1120 -230 1120 -480 {lab=vdda}
N 920 -170 920 -150 {lab=clear_n}
N 920 -150 1120 -150 {lab=clear_n}
N 1120 -170 1120 -150 {lab=clear_n}
N 1120 -150 1120 -60 {lab=clear_n}
N 1120 -60 1120 70 {lab=clear_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 100 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, clear_n falls
0.09 ns after rel_hv} 1145 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 100 0 0 {name=l23 lab=rel_hv}
C {lab_pin.sym} 1120 100 0 1 {name=l24 lab=vss}
N 1120 130 1120 150 {lab=clear_down}
N 1120 150 1120 170 {lab=clear_down}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 200 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, clear_n falls
0.09 ns after rel_hv} 1145 206 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 200 0 1 {name=l25 lab=vss}
N 1120 230 1120 300 {lab=vss}
N 680 -100 1060 -100 {lab=lock_n}
N 1080 -200 1060 -200 {lab=lock_n}
N 1060 -200 1060 -100 {lab=lock_n}
N 1060 -100 1060 200 {lab=lock_n}
N 1060 200 1080 200 {lab=lock_n}
N 1120 150 1180 150 {lab=clear_down}
C {capa.sym} 1180 180 0 0 {name=cw_clear_down value=2f m=1}
C {lab_pin.sym} 1180 210 0 1 {name=l26 lab=vss}
T {q latch, q = (cmp & arm) | pd_hv | (q & clear_n)} 1260 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -400 0 0 {name=M13 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 8/0.5, release pull-up,
source at vdda to halve its
charge injection} 1345 -394 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -400 0 1 {name=l27 lab=vdda}
N 1320 -430 1320 -480 {lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, holds q_n high
while armed} 1545 -394 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -400 0 1 {name=l28 lab=vdda}
N 1520 -430 1520 -480 {lab=vdda}
N 1320 -370 1320 -350 {lab=q_up1}
N 1320 -350 1520 -350 {lab=q_up1}
N 1520 -370 1520 -350 {lab=q_up1}
N 1320 -350 1320 -330 {lab=q_up1}
N 1520 -350 1520 -330 {lab=q_up1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=M15 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 8/0.5, release pull-up,
stack of three} 1345 -294 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -300 0 0 {name=l29 lab=arm}
C {lab_pin.sym} 1320 -300 0 1 {name=l30 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, holds q_n high
while armed} 1545 -294 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 -300 0 0 {name=l31 lab=cmp}
C {lab_pin.sym} 1520 -300 0 1 {name=l32 lab=vdda}
N 1320 -270 1320 -250 {lab=q_up2}
N 1320 -250 1520 -250 {lab=q_up2}
N 1520 -270 1520 -250 {lab=q_up2}
N 1520 -250 1520 -230 {lab=q_up2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=M17 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 8/0.5, release pull-up,
q_n at vdda/2 0.45 ns after
clear_n} 1545 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 -200 0 0 {name=l33 lab=pd_hv}
C {lab_pin.sym} 1520 -200 0 1 {name=l34 lab=vdda}
N 1520 -170 1520 40 {lab=q_n}
N 1520 40 1520 70 {lab=q_n}
N 1320 70 1320 40 {lab=q_n}
N 1320 40 1520 40 {lab=q_n}
N 1520 40 1600 40 {lab=q_n}
N 1600 40 1720 40 {lab=q_n}
N 1720 40 1880 40 {lab=q_n}
N 1720 40 1720 70 {lab=q_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 100 0 0 {name=M18 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, set path, q_n at
vdda/2 0.18 ns after cmp} 1345 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 100 0 0 {name=l35 lab=cmp}
C {lab_pin.sym} 1320 100 0 1 {name=l36 lab=vss}
N 1320 130 1320 150 {lab=q_set}
N 1320 150 1320 170 {lab=q_set}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=M19 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, set path, q_n at
vdda/2 0.18 ns after cmp} 1345 206 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 200 0 0 {name=l37 lab=arm}
C {lab_pin.sym} 1320 200 0 1 {name=l38 lab=vss}
N 1320 230 1320 300 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, power-down set,
not timed} 1545 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 100 0 0 {name=l39 lab=pd_hv}
C {lab_pin.sym} 1520 100 0 1 {name=l40 lab=vss}
N 1520 130 1520 300 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 100 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, holds q} 1745 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 100 0 1 {name=l41 lab=vss}
N 1720 130 1720 150 {lab=q_hold}
N 1720 150 1720 170 {lab=q_hold}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 200 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, holds q} 1745 206 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 200 0 1 {name=l42 lab=vss}
N 1720 230 1720 300 {lab=vss}
N 1120 -60 1200 -60 {lab=clear_n}
N 1200 -60 1640 -60 {lab=clear_n}
N 1200 -60 1200 -120 {lab=clear_n}
N 1200 -120 1200 -300 {lab=clear_n}
N 1200 -300 1200 -400 {lab=clear_n}
N 1200 -400 1280 -400 {lab=clear_n}
N 1200 -120 3080 -120 {lab=clear_n}
N 1640 -60 1640 200 {lab=clear_n}
N 1640 200 1680 200 {lab=clear_n}
N 1400 -20 1660 -20 {lab=q_latch}
N 1660 -20 1920 -20 {lab=q_latch}
N 1400 -20 1400 -400 {lab=q_latch}
N 1400 -400 1480 -400 {lab=q_latch}
N 1660 -20 1660 100 {lab=q_latch}
N 1660 100 1680 100 {lab=q_latch}
N 1200 -300 1160 -300 {lab=clear_n}
C {capa.sym} 1160 -270 0 0 {name=cw_clear_n value=2f m=1}
C {lab_pin.sym} 1160 -240 0 1 {name=l43 lab=vss}
N 1520 -350 1580 -350 {lab=q_up1}
C {capa.sym} 1580 -320 0 0 {name=cw_q_up1 value=2f m=1}
C {lab_pin.sym} 1580 -290 0 1 {name=l44 lab=vss}
N 1520 -250 1600 -250 {lab=q_up2}
C {capa.sym} 1600 -220 0 0 {name=cw_q_up2 value=2f m=1}
C {lab_pin.sym} 1600 -190 0 1 {name=l45 lab=vss}
N 1320 150 1380 150 {lab=q_set}
C {capa.sym} 1380 180 0 0 {name=cw_q_set value=2f m=1}
C {lab_pin.sym} 1380 210 0 1 {name=l46 lab=vss}
N 1720 150 1780 150 {lab=q_hold}
C {capa.sym} 1780 180 0 0 {name=cw_q_hold value=2f m=1}
C {lab_pin.sym} 1780 210 0 1 {name=l47 lab=vss}
N 1600 40 1600 70 {lab=q_n}
C {capa.sym} 1600 100 0 0 {name=cw_q_n value=10f m=1}
C {lab_pin.sym} 1600 130 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -200 0 0 {name=M23 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 3/0.5, hold and arm
gates} 1945 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -200 0 1 {name=l49 lab=vdda}
N 1920 -230 1920 -480 {lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 100 0 0 {name=M24 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1.5/0.5, hold and arm
gates} 1945 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 100 0 1 {name=l50 lab=vss}
N 1920 130 1920 300 {lab=vss}
N 1920 -170 1920 -60 {lab=q_latch}
N 1920 -60 1920 -20 {lab=q_latch}
N 1920 -20 1920 70 {lab=q_latch}
N 1880 -200 1880 40 {lab=q_n}
N 1880 40 1880 100 {lab=q_n}
N 1880 100 1880 180 {lab=q_n}
N 1880 180 2000 180 {lab=q_n}
N 1920 -60 1980 -60 {lab=q_latch}
C {capa.sym} 1980 -30 0 0 {name=cw_q_latch value=2f m=1}
C {lab_pin.sym} 1980 0 0 1 {name=l51 lab=vss}
T {arm flag, arm = !(q | pd_hv | (cmp & arm_n))} 2060 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -400 0 0 {name=M25 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, arm rise, stack
of three} 2145 -394 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -400 0 1 {name=l52 lab=vdda}
N 2120 -430 2120 -480 {lab=vdda}
N 2120 -370 2120 -350 {lab=arm_up1}
N 2120 -350 2120 -330 {lab=arm_up1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -300 0 0 {name=M26 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, arm rise, stack
of three} 2145 -294 0 0 0.15 0.15 {}
C {lab_pin.sym} 2080 -300 0 0 {name=l53 lab=pd_hv}
C {lab_pin.sym} 2120 -300 0 1 {name=l54 lab=vdda}
N 2120 -270 2120 -250 {lab=arm_up2}
N 2120 -250 2120 -230 {lab=arm_up2}
N 2120 -250 2320 -250 {lab=arm_up2}
N 2320 -250 2500 -250 {lab=arm_up2}
N 2500 -250 2720 -250 {lab=arm_up2}
N 2720 -250 2720 -230 {lab=arm_up2}
N 2320 -250 2320 -230 {lab=arm_up2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -200 0 0 {name=M27 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, arm rise, small
to spare the comparator} 2145 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 2080 -200 0 0 {name=l55 lab=cmp}
C {lab_pin.sym} 2120 -200 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -200 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, static only} 2345 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -200 0 1 {name=l57 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -200 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.42/0.5, ties arm_up2
to vss in power-down, where
M27 alone leaves it a PMOS
threshold up} 2745 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 2680 -200 0 0 {name=l58 lab=pd_hv}
C {lab_pin.sym} 2720 -200 0 1 {name=l59 lab=vss}
N 2720 -170 2720 300 {lab=vss}
N 2120 -170 2120 -150 {lab=arm}
N 2120 -150 2320 -150 {lab=arm}
N 2320 -170 2320 -150 {lab=arm}
N 2320 -150 2320 40 {lab=arm}
N 2120 70 2120 40 {lab=arm}
N 2120 40 2320 40 {lab=arm}
N 2320 40 2520 40 {lab=arm}
N 2520 40 2600 40 {lab=arm}
N 2600 40 2880 40 {lab=arm}
N 2320 40 2320 70 {lab=arm}
N 2520 40 2520 70 {lab=arm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 100 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, clears arm as q
sets} 2145 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 100 0 1 {name=l60 lab=vss}
N 2120 130 2120 300 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 100 0 0 {name=M30 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, power-down clear} 2345 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 2280 100 0 0 {name=l61 lab=pd_hv}
C {lab_pin.sym} 2320 100 0 1 {name=l62 lab=vss}
N 2320 130 2320 300 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 100 0 0 {name=M31 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, static only} 2545 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 2480 100 0 0 {name=l63 lab=cmp}
C {lab_pin.sym} 2520 100 0 1 {name=l64 lab=vss}
N 2520 130 2520 150 {lab=arm_down}
N 2520 150 2520 170 {lab=arm_down}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 200 0 0 {name=M32 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, static only} 2545 206 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 200 0 1 {name=l65 lab=vss}
N 2520 230 2520 300 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -200 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, drives two small
gates} 2945 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 -200 0 1 {name=l66 lab=vdda}
N 2920 -230 2920 -480 {lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 100 0 0 {name=M34 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.5/0.5, drives two
small gates} 2945 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 100 0 1 {name=l67 lab=vss}
N 2920 130 2920 300 {lab=vss}
N 2880 -200 2880 40 {lab=arm}
N 2880 40 2880 100 {lab=arm}
N 2880 40 3000 40 {lab=arm}
N 2920 -170 2920 -60 {lab=arm_n}
N 2920 -60 2920 0 {lab=arm_n}
N 2920 0 2920 70 {lab=arm_n}
N 2920 0 2460 0 {lab=arm_n}
N 2460 0 2260 0 {lab=arm_n}
N 2260 0 2260 -200 {lab=arm_n}
N 2260 -200 2280 -200 {lab=arm_n}
N 2460 0 2460 200 {lab=arm_n}
N 2460 200 2480 200 {lab=arm_n}
N 1920 -20 2040 -20 {lab=q_latch}
N 2080 -400 2040 -400 {lab=q_latch}
N 2040 -400 2040 -20 {lab=q_latch}
N 2040 -20 2040 100 {lab=q_latch}
N 2040 100 2080 100 {lab=q_latch}
N 2120 -350 2180 -350 {lab=arm_up1}
C {capa.sym} 2180 -320 0 0 {name=cw_arm_up1 value=2f m=1}
C {lab_pin.sym} 2180 -290 0 1 {name=l68 lab=vss}
N 2500 -250 2500 -230 {lab=arm_up2}
C {capa.sym} 2500 -200 0 0 {name=cw_arm_up2 value=2f m=1}
C {lab_pin.sym} 2500 -170 0 1 {name=l69 lab=vss}
N 2600 40 2600 60 {lab=arm}
C {capa.sym} 2600 90 0 0 {name=cw_arm value=10f m=1}
C {lab_pin.sym} 2600 120 0 1 {name=l70 lab=vss}
N 2520 150 2580 150 {lab=arm_down}
C {capa.sym} 2580 180 0 0 {name=cw_arm_down value=2f m=1}
C {lab_pin.sym} 2580 210 0 1 {name=l71 lab=vss}
N 2920 -60 2980 -60 {lab=arm_n}
C {capa.sym} 2980 -30 0 0 {name=cw_arm_n value=2f m=1}
C {lab_pin.sym} 2980 0 0 1 {name=l72 lab=vss}
T {q output, q = !(q_n | clear), clear = !clear_n} 3060 -620 0 0 0.3 0.3 {}
T {q follows clear rather than rel_hv, so the edge of rel_hv at the end of a locked
release cannot couple into q.} 3060 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -200 0 0 {name=M36 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, clear rises 0.14
ns after clear_n at ss} 3145 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 3120 -200 0 1 {name=l73 lab=vdda}
N 3120 -230 3120 -480 {lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 100 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, end of a
release, not timed} 3145 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 3120 100 0 1 {name=l74 lab=vss}
N 3120 130 3120 300 {lab=vss}
N 3080 -200 3080 -120 {lab=clear_n}
N 3080 -120 3080 100 {lab=clear_n}
N 3120 -170 3120 -20 {lab=clear}
N 3120 -20 3120 70 {lab=clear}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -300 0 0 {name=M38 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, q rise after a
photon, stack of two} 3345 -294 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 -300 0 1 {name=l75 lab=vdda}
N 3320 -330 3320 -480 {lab=vdda}
N 3320 -270 3320 -250 {lab=q_up3}
N 3320 -250 3320 -230 {lab=q_up3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -200 0 0 {name=M39 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, q rise after a
photon, small to spare q_n} 3345 -194 0 0 0.15 0.15 {}
C {lab_pin.sym} 3280 -200 0 0 {name=l76 lab=q_n}
C {lab_pin.sym} 3320 -200 0 1 {name=l77 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 100 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, holds q low
while q_n is high} 3345 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 3280 100 0 0 {name=l78 lab=q_n}
C {lab_pin.sym} 3320 100 0 1 {name=l79 lab=vss}
N 3320 130 3320 300 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 100 0 0 {name=M41 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, q falls 0.14 ns
after clear at ss} 3645 106 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 100 0 1 {name=l80 lab=vss}
N 3620 130 3620 300 {lab=vss}
N 3320 -170 3320 40 {lab=q}
N 3320 40 3320 70 {lab=q}
N 3320 40 3620 40 {lab=q}
N 3620 40 3620 70 {lab=q}
N 3620 40 3760 40 {lab=q}
N 3760 40 3900 40 {lab=q}
N 3120 -20 3200 -20 {lab=clear}
N 3200 -20 3540 -20 {lab=clear}
N 3540 -20 3540 100 {lab=clear}
N 3540 100 3580 100 {lab=clear}
N 3200 -20 3200 -140 {lab=clear}
N 3200 -140 3200 -300 {lab=clear}
N 3200 -300 3280 -300 {lab=clear}
N 3200 -140 3240 -140 {lab=clear}
C {capa.sym} 3240 -110 0 0 {name=cw_clear value=2f m=1}
C {lab_pin.sym} 3240 -80 0 1 {name=l81 lab=vss}
N 3320 -250 3520 -250 {lab=q_up3}
C {capa.sym} 3520 -220 0 0 {name=cw_q_up3 value=2f m=1}
C {lab_pin.sym} 3520 -190 0 1 {name=l82 lab=vss}
N 3760 40 3760 70 {lab=q}
C {capa.sym} 3760 100 0 0 {name=cw_q value=10f m=1}
C {lab_pin.sym} 3760 130 0 1 {name=l83 lab=vss}
C {lab_wire.sym} 160 -350 0 0 {name=l84 sig_type=std_logic lab=lock_up}
C {lab_wire.sym} 500 -100 0 0 {name=l85 sig_type=std_logic lab=lock_n}
C {lab_wire.sym} 400 150 0 0 {name=l86 sig_type=std_logic lab=lock_down}
C {lab_wire.sym} 200 20 0 0 {name=l87 sig_type=std_logic lab=lock}
C {lab_wire.sym} 1280 -60 0 0 {name=l88 sig_type=std_logic lab=clear_n}
C {lab_wire.sym} 1150 150 0 0 {name=l89 sig_type=std_logic lab=clear_down}
C {lab_wire.sym} 1460 -350 0 0 {name=l90 sig_type=std_logic lab=q_up1}
C {lab_wire.sym} 1460 -250 0 0 {name=l91 sig_type=std_logic lab=q_up2}
C {lab_wire.sym} 1350 150 0 0 {name=l92 sig_type=std_logic lab=q_set}
C {lab_wire.sym} 1750 150 0 0 {name=l93 sig_type=std_logic lab=q_hold}
C {lab_wire.sym} 1460 -20 0 0 {name=l94 sig_type=std_logic lab=q_latch}
C {lab_wire.sym} 2150 -350 0 0 {name=l95 sig_type=std_logic lab=arm_up1}
C {lab_wire.sym} 2420 -250 0 0 {name=l96 sig_type=std_logic lab=arm_up2}
C {lab_wire.sym} 2550 150 0 0 {name=l97 sig_type=std_logic lab=arm_down}
C {lab_wire.sym} 2640 0 0 0 {name=l98 sig_type=std_logic lab=arm_n}
C {lab_wire.sym} 3420 -20 0 0 {name=l99 sig_type=std_logic lab=clear}
C {lab_wire.sym} 3420 -250 0 0 {name=l100 sig_type=std_logic lab=q_up3}
