v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3.3 V to 1.8 V level shifter} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=in}
C {opin.sym} -500 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=vddd}
C {iopin.sym} -500 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M1 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 6/0.5, off with in at vdda, weak at 1.62 V so made wide} 40 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vddd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1/0.5, full vdda gate drive} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4/0.5, flop D pin and 10 fF in 0.3 ns at ss} 340 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -70 0 1 {name=l9 lab=out}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=vddd}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vddd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M4 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 1.5/0.5, balances M3 at 1.62 V} 340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=out}
C {lab_pin.sym} 320 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {capa.sym} 0 350 0 0 {name=cw_in value=10f m=1}
C {lab_pin.sym} 0 320 0 1 {name=l17 lab=in}
C {lab_pin.sym} 0 380 0 1 {name=l18 lab=vss}
C {capa.sym} 200 350 0 0 {name=cw_mid value=2f m=1}
C {lab_pin.sym} 200 320 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 200 380 0 1 {name=l20 lab=vss}
C {capa.sym} 400 350 0 0 {name=cw_out value=10f m=1}
C {lab_pin.sym} 400 320 0 1 {name=l21 lab=out}
C {lab_pin.sym} 400 380 0 1 {name=l22 lab=vss}
T {estimated wire loads} 0 430 0 0 0.3 0.3 {}
