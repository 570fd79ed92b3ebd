v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} 900 0 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=vddd}
C {iopin.sym} -400 440 0 0 {name=p4 lab=vss}
C {lab_wire.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -160 0 0 {name=M1 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -160 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=M4 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} -300 330 0 0 {name=cw_in value=10f m=1}
C {capa.sym} 250 330 0 0 {name=cw_mid value=2f m=1}
C {capa.sym} 650 330 0 0 {name=cw_out value=10f m=1}
T {3.3 V to 1.8 V level shifter} -400 -580 0 0 0.3 0.3 {}
N -400 -440 750 -440 {}
N -400 440 750 440 {}
N 20 -190 20 -440 {}
N 20 -160 50 -160 {}
N 50 -160 50 -440 {}
T {W/L 6/0.5, off with in at vdda,
weak at 1.62 V so made wide} 60 -250 0 0 0.2 0.2 {}
N 20 190 20 440 {}
N 20 160 50 160 {}
N 50 160 50 440 {}
T {W/L 1/0.5, full vdda
gate drive} 60 220 0 0 0.2 0.2 {}
N -20 -160 -20 160 {}
N 20 -130 20 130 {}
N -400 0 -20 0 {}
N -300 0 -300 300 {}
N -300 360 -300 440 {}
N 420 -190 420 -440 {}
N 420 -160 450 -160 {}
N 450 -160 450 -440 {}
T {W/L 4/0.5, flop D pin and
10 fF in 0.3 ns at ss} 460 -250 0 0 0.2 0.2 {}
N 420 190 420 440 {}
N 420 160 450 160 {}
N 450 160 450 440 {}
T {W/L 1.5/0.5, balances
M3 at 1.62 V} 460 220 0 0 0.2 0.2 {}
N 380 -160 380 160 {}
N 420 -130 420 130 {}
N 20 0 380 0 {}
N 250 0 250 300 {}
N 250 360 250 440 {}
N 420 0 900 0 {}
N 650 0 650 300 {}
N 650 360 650 440 {}
T {estimated wire loads} -400 480 0 0 0.3 0.3 {}
