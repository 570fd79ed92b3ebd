v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 640 100 0 0 {name=p3 lab=anode}
C {ipin.sym} -280 0 0 0 {name=p4 lab=quench_n}
C {ipin.sym} -280 200 0 0 {name=p5 lab=reset_g}
C {ipin.sym} -280 300 0 0 {name=p6 lab=keep_g}
C {iopin.sym} -280 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -280 380 0 0 {name=p2 lab=vss}
N -280 -200 640 -200 {}
N -280 380 640 380 {}
T {quench switch} -40 -160 0 0 0.3 0.3 {}
T {reset switch} 180 20 0 0 0.3 0.3 {}
T {keeper} 420 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=30 L=0.5 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 30/0.5, 326 ohm at ss, 3.0 V, 85 C (400 ohm allowed)} 80 -40 0 0 0.2 0.2 {}
N 20 -30 20 -200 {}
N 20 0 50 0 {}
N 50 0 50 -200 {}
N 20 30 20 100 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 200 0 0 {name=M2 W=40 L=0.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 40/0.5, 77 ohm at ss, 3.0 V, 85 C (100 ohm allowed)} 120 400 0 0 0.2 0.2 {}
N 260 170 260 100 {}
N 260 230 260 380 {}
N 260 200 290 200 {}
N 290 200 290 380 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 200 0 0 {name=M3 W=0.42 L=14 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.42/14, 145 kohm keeper at tt} 480 130 0 0 0.2 0.2 {}
N 460 170 460 100 {}
N 460 230 460 380 {}
N 460 200 490 200 {}
N 490 200 490 380 {}
N 20 100 640 100 {}
N -280 0 -20 0 {}
N -280 200 220 200 {}
N -280 300 400 300 {}
N 400 300 400 200 {}
N 400 200 420 200 {}
