v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=anode}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=quench_n}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=reset_g}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=keep_g}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=30 L=0.5 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 30/0.5, 326 ohm at ss, 3.0 V, 85 C (400 ohm allowed)} -80 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=anode}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=quench_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 0 0 0 {name=M2 W=40 L=0.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 40/0.5, 77 ohm at ss, 3.0 V, 85 C (100 ohm allowed)} 280 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=anode}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=reset_g}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=M3 W=0.42 L=14 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.42/14, 145 kohm keeper at tt} 640 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=anode}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=keep_g}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {capa.sym} 0 520 0 0 {name=cw_anode value=50f m=1}
C {lab_pin.sym} 0 490 0 1 {name=l13 lab=anode}
C {lab_pin.sym} 0 550 0 1 {name=l14 lab=vss}
C {capa.sym} 360 520 0 0 {name=cw_quench_n value=10f m=1}
C {lab_pin.sym} 360 490 0 1 {name=l15 lab=quench_n}
C {lab_pin.sym} 360 550 0 1 {name=l16 lab=vss}
C {capa.sym} 720 520 0 0 {name=cw_reset_g value=10f m=1}
C {lab_pin.sym} 720 490 0 1 {name=l17 lab=reset_g}
C {lab_pin.sym} 720 550 0 1 {name=l18 lab=vss}
C {capa.sym} 1080 520 0 0 {name=cw_keep_g value=10f m=1}
C {lab_pin.sym} 1080 490 0 1 {name=l19 lab=keep_g}
C {lab_pin.sym} 1080 550 0 1 {name=l20 lab=vss}
T {wire loads} -80 260 0 0 0.3 0.3 {}
