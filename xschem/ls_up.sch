v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} 1900 40 0 0 {name=p2 lab=out}
C {opin.sym} 1900 100 0 0 {name=p3 lab=out_b}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 520 0 0 {name=p6 lab=vss}
C {lab_wire.sym} 380 -110 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_wire.sym} 820 -110 0 0 {name=l2 sig_type=std_logic lab=n2}
C {lab_wire.sym} 100 20 0 0 {name=l3 sig_type=std_logic lab=inb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -160 0 0 {name=M1 W=7.4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 160 0 0 {name=M2 W=0.74 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -160 0 1 {name=M5 W=0.8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -160 0 0 {name=M6 W=0.8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 160 0 0 {name=M3 W=4.2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 160 0 0 {name=M4 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -160 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 160 0 0 {name=M8 W=2.6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -160 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 160 0 0 {name=M10 W=2.6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} -300 400 0 0 {name=cw_in value=10f m=1}
C {capa.sym} 720 400 0 0 {name=cw_inb value=2f m=1}
C {capa.sym} 640 400 0 0 {name=cw_n1 value=2f m=1}
C {capa.sym} 1120 400 0 0 {name=cw_n2 value=2f m=1}
C {capa.sym} 1480 400 0 0 {name=cw_out value=10f m=1}
C {capa.sym} 1800 400 0 0 {name=cw_out_b value=10f m=1}
T {1.8 V to 3.3 V level shifter} -400 -660 0 0 0.3 0.3 {}
N -400 -520 1850 -520 {}
N -400 -440 -50 -440 {}
N -400 520 1850 520 {}
T {input inverter} -160 -600 0 0 0.3 0.3 {}
N -80 -190 -80 -440 {}
N -80 -160 -50 -160 {}
N -50 -160 -50 -440 {}
T {W/L 7.4/0.5, thick PMOS
with 1.62 V drive carries
a fifth of the NMOS current} -40 -250 0 0 0.2 0.2 {}
N -80 190 -80 520 {}
N -80 160 -50 160 {}
N -50 160 -50 520 {}
T {W/L 0.74/0.5, small to
keep the input load low} -40 220 0 0 0.2 0.2 {}
N -120 -160 -120 160 {}
N -80 -130 -80 130 {}
N -400 0 -120 0 {}
N -300 0 -300 370 {}
N -300 430 -300 520 {}
T {cross-coupled pair on vdda} 340 -600 0 0 0.3 0.3 {}
N 380 -190 380 -520 {}
N 380 -160 350 -160 {}
N 350 -160 350 -520 {}
T {W/L 0.8/0.5, weak so M3
wins at fs, -40 C, 3.6 V} 400 -250 0 0 0.2 0.2 {}
N 380 190 380 520 {}
N 380 160 410 160 {}
N 410 160 410 520 {}
T {W/L 4.2/0.5, 2.7x the M5
current at fs, -40 C,
3.6 V, 1.62 V} 430 220 0 0 0.2 0.2 {}
N 820 -190 820 -520 {}
N 820 -160 850 -160 {}
N 850 -160 850 -520 {}
T {W/L 0.8/0.5, matches M5} 860 -250 0 0 0.2 0.2 {}
N 820 190 820 520 {}
N 820 160 850 160 {}
N 850 160 850 520 {}
T {W/L 3/0.5, 2x the M6
current at fs, keeps
the M1 load low} 870 220 0 0 0.2 0.2 {}
N 380 -130 380 130 {}
N 820 -130 820 130 {}
N 380 -60 620 -60 {}
N 620 -60 620 -160 {}
N 620 -160 780 -160 {}
N 820 -20 520 -20 {}
N 520 -20 520 -160 {}
N 520 -160 420 -160 {}
N -120 80 300 80 {}
N 300 80 300 160 {}
N 300 160 340 160 {}
N -80 20 720 20 {}
N 720 20 720 370 {}
N 720 160 780 160 {}
N 720 20 720 370 {}
N 720 430 720 520 {}
N 380 60 640 60 {}
N 640 60 640 370 {}
N 640 430 640 520 {}
T {output inverters} 1140 -600 0 0 0.3 0.3 {}
N 1220 -190 1220 -520 {}
N 1220 -160 1250 -160 {}
N 1250 -160 1250 -520 {}
T {W/L 2/0.5, larger loads n1
more than it gains on 70 fF} 1260 -250 0 0 0.2 0.2 {}
N 1220 190 1220 520 {}
N 1220 160 1250 160 {}
N 1250 160 1250 520 {}
T {W/L 2.6/0.5, low trip
point for the slow n1 rise} 1270 220 0 0 0.2 0.2 {}
N 1620 -190 1620 -520 {}
N 1620 -160 1650 -160 {}
N 1650 -160 1650 -520 {}
T {W/L 2/0.5, as M7} 1660 -250 0 0 0.2 0.2 {}
N 1620 190 1620 520 {}
N 1620 160 1650 160 {}
N 1650 160 1650 520 {}
T {W/L 2.6/0.5, as M8} 1670 220 0 0 0.2 0.2 {}
N 1180 -160 1180 160 {}
N 1220 -130 1220 130 {}
N 1580 -160 1580 160 {}
N 1620 -130 1620 130 {}
N 620 -100 1180 -100 {}
N 820 -40 1580 -40 {}
N 1120 -40 1120 370 {}
N 1120 430 1120 520 {}
N 1220 40 1900 40 {}
N 1480 40 1480 370 {}
N 1480 430 1480 520 {}
N 1620 100 1900 100 {}
N 1800 100 1800 370 {}
N 1800 430 1800 520 {}
T {estimated wire loads} -400 560 0 0 0.3 0.3 {}
