v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 340 0 0 {name=p4 lab=q_n}
C {ipin.sym} -400 60 0 0 {name=p3 lab=arm}
C {opin.sym} 2900 -280 0 0 {name=p5 lab=quench_n}
C {opin.sym} 2900 -480 0 0 {name=p7 lab=reset_g}
C {opin.sym} 2900 -240 0 0 {name=p6 lab=keep_g}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 520 0 0 {name=p2 lab=vss}
N -400 -520 2900 -520 {}
N -400 520 2900 520 {}
N -400 60 680 60 {}
N -400 340 2160 340 {}
T {arm delay, about 1.5 ns} -60 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
keeps the resistor
load off arm} 60 -440 0 0 0.2 0.2 {}
N 20 -400 50 -400 {}
N 50 -400 50 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -140 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5} 60 -120 0 0 0.2 0.2 {}
N 20 -140 50 -140 {}
N 50 -140 50 520 {}
N 20 -430 20 -520 {}
N 20 -110 20 520 {}
N -40 -400 -40 60 {}
N -40 -400 -20 -400 {}
N -40 -140 -20 -140 {}
N 20 -370 20 -280 {}
N 20 -170 20 -280 {}
C {sky130_fd_pr/res_high_po.sym} 200 -250 0 0 {name=R1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
T {0.35/12, 12.9 kohm
with MC1 sets
the arm delay} 210 -330 0 0 0.2 0.2 {}
N 20 -280 200 -280 {}
N 180 -250 180 520 {}
N 200 -220 200 -200 {}
N 200 -200 480 -200 {}
N 320 -200 320 140 {}
N 320 140 340 140 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 140 0 0 {name=MC1 W=5 L=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5/3, 41 fF gate
capacitor, inverted
above 0.8 V} 420 170 0 0 0.2 0.2 {}
N 380 110 410 110 {}
N 410 110 410 520 {}
N 380 140 410 140 {}
N 380 170 380 520 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -400 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
slow input, small
against crowbar} 580 -440 0 0 0.2 0.2 {}
N 540 -400 570 -400 {}
N 570 -400 570 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -140 0 0 {name=M4 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5
slow input} 580 -120 0 0 0.2 0.2 {}
N 540 -140 570 -140 {}
N 570 -140 570 520 {}
N 540 -430 540 -520 {}
N 540 -110 540 520 {}
N 480 -400 480 -140 {}
N 480 -400 500 -400 {}
N 480 -140 500 -140 {}
N 540 -370 540 -280 {}
N 540 -170 540 -280 {}
N 540 -280 600 -280 {}
N 600 -280 600 -320 {}
N 600 -320 840 -320 {}
T {late_n = !(arm & delayed)} 680 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -400 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5} 780 -440 0 0 0.2 0.2 {}
N 740 -400 770 -400 {}
N 770 -400 770 -520 {}
N 740 -430 740 -520 {}
N 680 -400 680 60 {}
N 680 -400 700 -400 {}
N 680 0 860 0 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -400 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5} 940 -440 0 0 0.2 0.2 {}
N 900 -400 930 -400 {}
N 930 -400 930 -520 {}
N 900 -430 900 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -140 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5} 940 -120 0 0 0.2 0.2 {}
N 900 -140 930 -140 {}
N 930 -140 930 0 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5} 940 20 0 0 0.2 0.2 {}
N 900 0 930 0 {}
N 930 0 930 520 {}
N 840 -400 840 -140 {}
N 840 -400 860 -400 {}
N 840 -140 860 -140 {}
N 900 -110 900 -30 {}
N 900 30 900 520 {}
N 740 -370 740 -280 {}
N 900 -370 900 -280 {}
N 900 -170 900 -280 {}
N 740 -280 960 -280 {}
N 960 -280 960 380 {}
N 960 380 1720 380 {}
T {break-before-make delay} 1040 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -400 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2/0.5
strong pull-up
raises the threshold} 1140 -440 0 0 0.2 0.2 {}
N 1100 -400 1130 -400 {}
N 1130 -400 1130 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -140 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42/0.5
weak pull-down} 1140 -120 0 0 0.2 0.2 {}
N 1100 -140 1130 -140 {}
N 1130 -140 1130 520 {}
N 1100 -430 1100 -520 {}
N 1100 -110 1100 520 {}
N 1040 -400 1040 300 {}
N 1040 -400 1060 -400 {}
N 1040 -140 1060 -140 {}
N 1100 -370 1100 -280 {}
N 1100 -170 1100 -280 {}
N 1100 -280 1200 -280 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -400 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5} 1300 -440 0 0 0.2 0.2 {}
N 1260 -400 1290 -400 {}
N 1290 -400 1290 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -140 0 0 {name=M28 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5} 1300 -120 0 0 0.2 0.2 {}
N 1260 -140 1290 -140 {}
N 1290 -140 1290 520 {}
N 1260 -430 1260 -520 {}
N 1260 -110 1260 520 {}
N 1200 -400 1200 -140 {}
N 1200 -400 1220 -400 {}
N 1200 -140 1220 -140 {}
N 1260 -370 1260 -280 {}
N 1260 -170 1260 -280 {}
N 1260 -280 1400 -280 {}
T {reset enable, reset_n = !(quench_off & q_n & late_n)} 1400 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -400 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
waits for
the quench gate} 1500 -440 0 0 0.2 0.2 {}
N 1460 -400 1490 -400 {}
N 1490 -400 1490 -520 {}
N 1460 -430 1460 -520 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
reset off
as q sets} 1660 -440 0 0 0.2 0.2 {}
N 1620 -400 1650 -400 {}
N 1650 -400 1650 -520 {}
N 1620 -430 1620 -520 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -400 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
reset off on
the delayed arm} 1820 -440 0 0 0.2 0.2 {}
N 1780 -400 1810 -400 {}
N 1810 -400 1810 -520 {}
N 1780 -430 1780 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -140 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
stack of three} 1820 -120 0 0 0.2 0.2 {}
N 1780 -140 1810 -140 {}
N 1810 -140 1810 520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 0 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5} 1820 20 0 0 0.2 0.2 {}
N 1780 0 1810 0 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 140 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5} 1820 160 0 0 0.2 0.2 {}
N 1780 140 1810 140 {}
N 1400 -400 1400 -140 {}
N 1400 -140 1740 -140 {}
N 1400 -400 1420 -400 {}
N 1560 -400 1560 340 {}
N 1560 -400 1580 -400 {}
N 1560 0 1740 0 {}
N 1720 -400 1720 380 {}
N 1720 -400 1740 -400 {}
N 1720 140 1740 140 {}
N 1780 -110 1780 -30 {}
N 1780 30 1780 110 {}
N 1780 170 1780 520 {}
N 1460 -370 1460 -280 {}
N 1620 -370 1620 -280 {}
N 1780 -370 1780 -280 {}
N 1780 -170 1780 -280 {}
N 1460 -280 1920 -280 {}
T {reset gate driver} 1900 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -400 0 0 {name=M15 W=12 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {12/0.5
reset_g rises in 0.27 ns
into the reset switch} 2020 -440 0 0 0.2 0.2 {}
N 1980 -400 2010 -400 {}
N 2010 -400 2010 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 -140 0 0 {name=M16 W=6 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6/0.5
reset_g falls
in 0.24 ns} 2020 -120 0 0 0.2 0.2 {}
N 1980 -140 2010 -140 {}
N 2010 -140 2010 520 {}
N 1980 -430 1980 -520 {}
N 1980 -110 1980 520 {}
N 1920 -400 1920 -140 {}
N 1920 -400 1940 -400 {}
N 1920 -140 1940 -140 {}
N 1980 -370 1980 -280 {}
N 1980 -170 1980 -280 {}
N 1980 -280 2100 -280 {}
N 2100 -280 2100 -480 {}
N 2100 -480 2900 -480 {}
N 2100 -440 2180 -440 {}
N 2100 -280 2100 -200 {}
N 2100 -200 2320 -200 {}
N 2320 -200 2320 -140 {}
N 2320 -140 2340 -140 {}
T {quench enable, quench_on = !(q_n | reset_g)} 2160 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -440 0 0 {name=M17 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6/0.5, quench path} 2290 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -340 0 0 {name=M18 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6/0.5
quench path} 2290 -360 0 0 0.2 0.2 {}
N 2220 -470 2220 -520 {}
N 2220 -410 2220 -370 {}
N 2220 -310 2220 -280 {}
N 2220 -340 2250 -340 {}
N 2250 -340 2250 -520 {}
N 2220 -440 2250 -440 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -140 0 0 {name=M19 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2/0.5
release path} 2260 -120 0 0 0.2 0.2 {}
N 2220 -140 2250 -140 {}
N 2250 -140 2250 520 {}
N 2220 -110 2220 520 {}
N 2220 -170 2220 -280 {}
N 2160 -340 2160 340 {}
N 2160 -340 2180 -340 {}
N 2160 -140 2180 -140 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -140 0 0 {name=M20 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5, lowers
the reset_g threshold} 2420 -120 0 0 0.2 0.2 {}
N 2380 -140 2410 -140 {}
N 2410 -140 2410 520 {}
N 2380 -110 2380 520 {}
N 2380 -170 2380 -280 {}
N 2220 -280 2520 -280 {}
T {quench and keeper gate drivers} 2500 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -400 0 0 {name=M21 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8/0.5
quench_n rises
in 0.27 ns} 2620 -440 0 0 0.2 0.2 {}
N 2580 -400 2610 -400 {}
N 2610 -400 2610 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 -140 0 0 {name=M22 W=8 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8/0.5
quench_n falls
in 0.16 ns} 2620 -120 0 0 0.2 0.2 {}
N 2580 -140 2610 -140 {}
N 2610 -140 2610 520 {}
N 2580 -430 2580 -520 {}
N 2580 -110 2580 520 {}
N 2520 -400 2520 420 {}
N 2520 -400 2540 -400 {}
N 2520 -140 2540 -140 {}
N 2580 -370 2580 -280 {}
N 2580 -170 2580 -280 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 -400 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
keeper gate,
not timed} 2780 -440 0 0 0.2 0.2 {}
N 2740 -400 2770 -400 {}
N 2770 -400 2770 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 -140 0 0 {name=M24 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5} 2780 -120 0 0 0.2 0.2 {}
N 2740 -140 2770 -140 {}
N 2770 -140 2770 520 {}
N 2740 -430 2740 -520 {}
N 2740 -110 2740 520 {}
N 2680 -400 2680 420 {}
N 2680 -400 2700 -400 {}
N 2680 -140 2700 -140 {}
N 2740 -370 2740 -240 {}
N 2740 -170 2740 -240 {}
N 2520 420 2680 420 {}
N 2580 -280 2900 -280 {}
N 2740 -240 2900 -240 {}
N 2800 -280 2800 300 {}
N 2800 300 1040 300 {}
T {wire loads} -400 600 0 0 0.3 0.3 {}
C {capa.sym} -300 460 0 0 {name=cw_arm value=10f m=1}
N -300 430 -300 60 {}
N -300 490 -300 520 {}
C {capa.sym} -240 460 0 0 {name=cw_q_n value=10f m=1}
N -240 430 -240 340 {}
N -240 490 -240 520 {}
C {capa.sym} 100 460 0 0 {name=cw_arm_n value=2f m=1}
N 100 430 100 -280 {}
N 100 490 100 520 {}
C {capa.sym} 260 460 0 0 {name=cw_arm_rc value=2f m=1}
N 260 430 260 -200 {}
N 260 490 260 520 {}
C {capa.sym} 640 460 0 0 {name=cw_delayed value=2f m=1}
N 640 430 640 -320 {}
N 640 490 640 520 {}
C {capa.sym} 1000 460 0 0 {name=cw_late_n value=2f m=1}
N 1000 430 1000 380 {}
N 1000 490 1000 520 {}
C {capa.sym} 1150 460 0 0 {name=cw_quench_off_b value=2f m=1}
N 1150 430 1150 -280 {}
N 1150 490 1150 520 {}
C {capa.sym} 1330 460 0 0 {name=cw_quench_off value=2f m=1}
N 1330 430 1330 -280 {}
N 1330 490 1330 520 {}
C {capa.sym} 1520 460 0 0 {name=cw_reset_n value=2f m=1}
N 1520 430 1520 -280 {}
N 1520 490 1520 520 {}
C {capa.sym} 2040 460 0 0 {name=cw_reset_g value=10f m=1}
N 2040 430 2040 -280 {}
N 2040 490 2040 520 {}
C {capa.sym} 2290 460 0 0 {name=cw_quench_up value=2f m=1}
N 2290 430 2290 -390 {}
N 2290 490 2290 520 {}
C {capa.sym} 2460 460 0 0 {name=cw_quench_on value=2f m=1}
N 2460 430 2460 -280 {}
N 2460 490 2460 520 {}
C {capa.sym} 2850 460 0 0 {name=cw_quench_n value=10f m=1}
N 2850 430 2850 -280 {}
N 2850 490 2850 520 {}
N 2220 -390 2290 -390 {}
C {capa.sym} 940 460 0 0 {name=cw_late_down value=2f m=1}
N 940 430 940 -70 {}
N 940 -70 900 -70 {}
N 940 490 940 520 {}
C {capa.sym} 1840 460 0 0 {name=cw_reset_down1 value=2f m=1}
N 1840 430 1840 -70 {}
N 1840 -70 1780 -70 {}
N 1840 490 1840 520 {}
C {capa.sym} 1880 460 0 0 {name=cw_reset_down2 value=2f m=1}
N 1880 430 1880 70 {}
N 1880 70 1780 70 {}
N 1880 490 1880 520 {}
C {capa.sym} 2880 460 0 0 {name=cw_keep_g value=10f m=1}
N 2880 430 2880 -240 {}
N 2880 490 2880 520 {}
