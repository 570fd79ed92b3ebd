v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.8 V to 3.3 V level shifter} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=in}
C {opin.sym} -500 -360 0 0 {name=p2 lab=out}
C {opin.sym} -500 -320 0 0 {name=p3 lab=out_b}
C {iopin.sym} -500 -280 0 0 {name=p4 lab=vddd}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -100 0 0 {name=M1 W=7.4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 7.4/0.5, thick PMOS with 1.62 V drive carries a fifth of the NMOS current} -260 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -70 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -280 -130 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} -320 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} -280 -100 0 1 {name=l4 lab=vddd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 100 0 0 {name=M2 W=0.74 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.74/0.5, small to keep the input load low} -260 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 70 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -280 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -320 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} -280 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M5 W=0.8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.8/0.5, weak so M3 wins at fs, -40 C, 3.6 V} 40 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=n2}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=M6 W=0.8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.8/0.5, matches M5} 340 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -70 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 320 -130 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 280 -100 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M3 W=4.2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 4.2/0.5, 2.7x the M5 current at fs, -40 C, 3.6 V, 1.62 V} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 20 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=in}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M4 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 3/0.5, 2x the M6 current at fs, keeps the M1 load low} 340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 320 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l23 lab=inb}
C {lab_pin.sym} 320 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, larger loads n1 more than it gains on 70 fF} 640 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -70 0 1 {name=l25 lab=out}
C {lab_pin.sym} 620 -130 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 580 -100 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M8 W=2.6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2.6/0.5, low trip point for the slow n1 rise} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=out}
C {lab_pin.sym} 620 130 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2/0.5, as M7} 940 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -70 0 1 {name=l33 lab=out_b}
C {lab_pin.sym} 920 -130 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 880 -100 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 920 -100 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=M10 W=2.6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 2.6/0.5, as M8} 940 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 70 0 1 {name=l37 lab=out_b}
C {lab_pin.sym} 920 130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
C {capa.sym} -300 350 0 0 {name=cw_in value=10f m=1}
C {lab_pin.sym} -300 320 0 1 {name=l41 lab=in}
C {lab_pin.sym} -300 380 0 1 {name=l42 lab=vss}
C {capa.sym} -100 350 0 0 {name=cw_inb value=2f m=1}
C {lab_pin.sym} -100 320 0 1 {name=l43 lab=inb}
C {lab_pin.sym} -100 380 0 1 {name=l44 lab=vss}
C {capa.sym} 100 350 0 0 {name=cw_n1 value=2f m=1}
C {lab_pin.sym} 100 320 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 100 380 0 1 {name=l46 lab=vss}
C {capa.sym} 300 350 0 0 {name=cw_n2 value=2f m=1}
C {lab_pin.sym} 300 320 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 300 380 0 1 {name=l48 lab=vss}
C {capa.sym} 500 350 0 0 {name=cw_out value=10f m=1}
C {lab_pin.sym} 500 320 0 1 {name=l49 lab=out}
C {lab_pin.sym} 500 380 0 1 {name=l50 lab=vss}
C {capa.sym} 700 350 0 0 {name=cw_out_b value=10f m=1}
C {lab_pin.sym} 700 320 0 1 {name=l51 lab=out_b}
C {lab_pin.sym} 700 380 0 1 {name=l52 lab=vss}
T {estimated wire loads} -300 430 0 0 0.3 0.3 {}
