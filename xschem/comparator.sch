v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -400 -660 0 0 0.4 0.4 {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inm}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 160 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 80 0 0 {name=p5 lab=pd_hv}
C {ipin.sym} -400 120 0 0 {name=p6 lab=pd_hv_b}
C {opin.sym} 3015 -300 0 0 {name=p7 lab=cmp}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 300 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -480 0 0 {name=M1 W=44 L=1 nf=44 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 44 pbias units
of W/L 1/1, 128 uA at
tt} 905 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -360 0 0 {name=C1 model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
T {58 fF, the rising
anode lifts the tail
to the trip, against
about 40 fF of drawn
well and wiring} 425 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 590 -320 0 0 {name=M2 W=4 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, two
fingers for the common
centroid} 715 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -320 0 0 {name=M3 W=4 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to M2, own
well at the tail} 1005 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 630 -120 0 1 {name=M4 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror diode} 670 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -120 0 0 {name=M5 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1:1 with M4, so the
trip is at balance} 1005 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1170 -120 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamp, off near
balance, holds stage1
below the tail through
a hold-off} 1295 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1945 -480 0 0 {name=M7 W=44 L=1 nf=44 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load, 44 pbias units,
equal to the tail} 2070 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1945 -120 0 0 {name=M8 W=6 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the W/L of M4 at
twice its current} 2070 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2875 -480 0 0 {name=M9 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter,
drives the latch input} 3000 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2875 -120 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low threshold for a
fast recovery} 3000 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2275 -120 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch, on while cmp
is low} 2400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2275 20 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a few uA while cmp is
low, 40 mV of
hysteresis} 2400 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1685 -120 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stage1 to vss} 1810 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2565 -480 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stage2 to vdda, so cmp
is low} 2690 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -120 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail to vss} 1585 -150 0 0 0.2 0.2 {}
C {lab_wire.sym} 1110 -240 0 0 {name=l1 sig_type=std_logic lab=stage1}
N -400 -560 800 -560 {}
N 800 -560 830 -560 {}
N 830 -560 1965 -560 {}
N 1965 -560 1995 -560 {}
N 1995 -560 2585 -560 {}
N 2585 -560 2615 -560 {}
N 2615 -560 2895 -560 {}
N 2895 -560 2925 -560 {}
N 2925 -560 3175 -560 {}
N 800 -560 800 -510 {}
N 800 -480 830 -480 {}
N 830 -560 830 -480 {}
N 1965 -560 1965 -510 {}
N 1965 -480 1995 -480 {}
N 1995 -560 1995 -480 {}
N 2585 -560 2585 -510 {}
N 2585 -480 2615 -480 {}
N 2615 -560 2615 -480 {}
N 2895 -560 2895 -510 {}
N 2895 -480 2925 -480 {}
N 2925 -560 2925 -480 {}
N -400 300 -360 300 {}
N -360 300 -260 300 {}
N -260 300 -160 300 {}
N -160 300 -60 300 {}
N -60 300 40 300 {}
N 40 300 140 300 {}
N 140 300 360 300 {}
N 360 300 580 300 {}
N 580 300 610 300 {}
N 610 300 760 300 {}
N 760 300 900 300 {}
N 900 300 930 300 {}
N 930 300 1190 300 {}
N 1190 300 1480 300 {}
N 1480 300 1510 300 {}
N 1510 300 1705 300 {}
N 1705 300 1735 300 {}
N 1735 300 1765 300 {}
N 1765 300 1965 300 {}
N 1965 300 1995 300 {}
N 1995 300 2225 300 {}
N 2225 300 2295 300 {}
N 2295 300 2325 300 {}
N 2325 300 2645 300 {}
N 2645 300 2895 300 {}
N 2895 300 2925 300 {}
N 2925 300 2975 300 {}
N 2975 300 3175 300 {}
N 900 -90 900 300 {}
N 900 -120 930 -120 {}
N 930 -120 930 300 {}
N 1480 -90 1480 300 {}
N 1480 -120 1510 -120 {}
N 1510 -120 1510 300 {}
N 1705 -90 1705 300 {}
N 1705 -120 1735 -120 {}
N 1735 -120 1735 300 {}
N 1965 -90 1965 300 {}
N 1965 -120 1995 -120 {}
N 1995 -120 1995 300 {}
N 2895 -90 2895 300 {}
N 2895 -120 2925 -120 {}
N 2925 -120 2925 300 {}
N 610 -90 610 300 {}
N 580 -120 610 -120 {}
N 580 -120 580 300 {}
N 1190 -90 1190 300 {}
N 2295 50 2295 300 {}
N 2295 20 2325 20 {}
N 2325 20 2325 300 {}
N 2295 -120 2325 -120 {}
N 2325 -120 2325 20 {}
N -400 -480 -360 -480 {}
N -360 -480 630 -480 {}
N 630 -480 760 -480 {}
N 630 -480 630 -430 {}
N 630 -430 1905 -430 {}
N 1905 -480 1905 -430 {}
N 1905 -480 1925 -480 {}
N -400 -320 -260 -320 {}
N -260 -320 300 -320 {}
N 300 -320 570 -320 {}
N 300 -330 300 -320 {}
N -400 -260 -160 -260 {}
N -160 -260 840 -260 {}
N 840 -320 840 -260 {}
N 840 -320 860 -320 {}
N 300 -400 300 -390 {}
N 300 -400 360 -400 {}
N 360 -400 610 -400 {}
N 610 -400 640 -400 {}
N 640 -400 800 -400 {}
N 800 -400 900 -400 {}
N 900 -400 930 -400 {}
N 930 -400 1220 -400 {}
N 1220 -400 1480 -400 {}
N 800 -450 800 -400 {}
N 610 -400 610 -350 {}
N 900 -400 900 -350 {}
N 610 -320 640 -320 {}
N 640 -400 640 -320 {}
N 900 -320 930 -320 {}
N 930 -400 930 -320 {}
N 1190 -120 1220 -120 {}
N 1220 -400 1220 -120 {}
N 1480 -400 1480 -150 {}
N 610 -290 610 -200 {}
N 610 -200 610 -150 {}
N 650 -200 650 -120 {}
N 610 -200 650 -200 {}
N 650 -120 760 -120 {}
N 760 -120 800 -120 {}
N 800 -120 860 -120 {}
N 800 -180 800 -120 {}
N 800 -180 1130 -180 {}
N 1130 -180 1130 -120 {}
N 1130 -120 1150 -120 {}
N 760 -120 800 -120 {}
N 900 -290 900 -240 {}
N 900 -240 900 -150 {}
N 900 -240 1110 -240 {}
N 1110 -240 1190 -240 {}
N 1190 -240 1705 -240 {}
N 1705 -240 1765 -240 {}
N 1765 -240 1905 -240 {}
N 1905 -240 2295 -240 {}
N 2295 -240 2295 -150 {}
N 1190 -240 1190 -150 {}
N 1705 -240 1705 -150 {}
N 1905 -120 1925 -120 {}
N 1905 -240 1905 -120 {}
N -400 80 -60 80 {}
N -60 80 1440 80 {}
N 1440 80 1665 80 {}
N 1665 -120 1665 80 {}
N 1440 -120 1440 80 {}
N -400 120 40 120 {}
N 40 120 2545 120 {}
N 2545 -480 2545 120 {}
N 1965 -450 1965 -300 {}
N 1965 -300 1965 -200 {}
N 1965 -200 1965 -150 {}
N 1965 -300 2585 -300 {}
N 2585 -300 2645 -300 {}
N 2645 -300 2855 -300 {}
N 2585 -450 2585 -300 {}
N 1965 -200 2235 -200 {}
N 2235 -200 2235 -120 {}
N 2235 -120 2255 -120 {}
N 2855 -480 2855 -300 {}
N 2855 -300 2855 -120 {}
N 2295 -90 2295 -80 {}
N 2295 -80 2295 -10 {}
N 2225 -80 2295 -80 {}
N -400 160 140 160 {}
N 140 160 2255 160 {}
N 2255 20 2255 160 {}
N 2895 -450 2895 -300 {}
N 2895 -300 2895 -150 {}
N 2895 -300 2975 -300 {}
N 2975 -300 3015 -300 {}
