v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=pd_hv}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=pd_hv_b}
C {opin.sym} -600 -280 0 0 {name=p3 lab=vth}
C {opin.sym} -600 -240 0 0 {name=p4 lab=pbias}
C {opin.sym} -600 -200 0 0 {name=p5 lab=nbias}
C {opin.sym} -600 -160 0 0 {name=p6 lab=ready}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vss}
T {constant-gm core} -60 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=M1 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {core diode, 3.2 uA at Vov 0.36 V} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2 W=4 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=pbias_core}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=degeneration}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {four M1 units, so R1 sets gm} 90 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l9 lab=degeneration}
C {lab_pin.sym} 0 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=vss}
T {46 kohm, 0.14 V at 3.2 uA, three times n kT/q ln 4} 90 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -470 0 1 {name=l12 lab=nbias}
C {lab_pin.sym} -20 -500 0 0 {name=l13 lab=pbias_core}
C {lab_pin.sym} 20 -530 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 20 -500 0 1 {name=l15 lab=vdda}
T {core mirror, W/L 2/2 for about 3% ratio error} 90 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -500 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -470 0 1 {name=l16 lab=pbias_core}
C {lab_pin.sym} 680 -500 0 0 {name=l17 lab=pbias_core}
C {lab_pin.sym} 720 -530 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 720 -500 0 1 {name=l19 lab=vdda}
T {core mirror diode, matched to M3} 790 -510 0 0 0.2 0.2 {}
T {output branch} 1340 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=M5 W=2 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -330 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} 1380 -300 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 1420 -270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l23 lab=vss}
T {two M1 units, 6.7 uA into the pbias diode} 1490 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -500 0 0 {name=M6 W=2 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -470 0 1 {name=l24 lab=pbias}
C {lab_pin.sym} 1380 -500 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 1420 -530 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1420 -500 0 1 {name=l27 lab=vdda}
T {pbias diode, two comparator units of W/L 1/0.5} 1490 -510 0 0 0.2 0.2 {}
T {start-up} 2040 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -500 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -470 0 1 {name=l28 lab=start_mid}
C {lab_pin.sym} 2080 -500 0 0 {name=l29 lab=pd_hv}
C {lab_pin.sym} 2120 -530 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 2120 -500 0 1 {name=l31 lab=vdda}
T {weak pull-up of start, off in power-down} 2190 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -300 0 0 {name=M8 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -270 0 1 {name=l32 lab=start}
C {lab_pin.sym} 2080 -300 0 0 {name=l33 lab=ready}
C {lab_pin.sym} 2120 -330 0 1 {name=l34 lab=start_mid}
C {lab_pin.sym} 2120 -300 0 1 {name=l35 lab=vdda}
T {pull-up off once ready is high, so no static current} 2190 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -100 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -130 0 1 {name=l36 lab=start}
C {lab_pin.sym} 2080 -100 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 2120 -70 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2120 -100 0 1 {name=l39 lab=vss}
T {ends the kick as nbias passes about 0.9 V} 2190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -300 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -330 0 1 {name=l40 lab=pbias_core}
C {lab_pin.sym} 2780 -300 0 0 {name=l41 lab=pd_hv_b}
C {lab_pin.sym} 2820 -270 0 1 {name=l42 lab=kick}
C {lab_pin.sym} 2820 -300 0 1 {name=l43 lab=vss}
T {kick enable, open in power-down} 2890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -100 0 0 {name=M11 W=0.42 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -130 0 1 {name=l44 lab=kick}
C {lab_pin.sym} 2780 -100 0 0 {name=l45 lab=start}
C {lab_pin.sym} 2820 -70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2820 -100 0 1 {name=l47 lab=vss}
T {kick, L 5 limits the overshoot of the core} 2890 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -500 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -470 0 1 {name=l48 lab=start}
C {lab_pin.sym} 2780 -500 0 0 {name=l49 lab=pd_hv_b}
C {lab_pin.sym} 2820 -530 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 2820 -500 0 1 {name=l51 lab=vdda}
T {presets start high in power-down for an immediate kick} 2890 -510 0 0 0.2 0.2 {}
T {power-down} 3440 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -500 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -470 0 1 {name=l52 lab=pbias_core}
C {lab_pin.sym} 3480 -500 0 0 {name=l53 lab=pd_hv_b}
C {lab_pin.sym} 3520 -530 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 3520 -500 0 1 {name=l55 lab=vdda}
T {pbias_core to vdda} 3590 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -300 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -270 0 1 {name=l56 lab=pbias}
C {lab_pin.sym} 3480 -300 0 0 {name=l57 lab=pd_hv_b}
C {lab_pin.sym} 3520 -330 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 3520 -300 0 1 {name=l59 lab=vdda}
T {pbias to vdda} 3590 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -100 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -130 0 1 {name=l60 lab=nbias}
C {lab_pin.sym} 3480 -100 0 0 {name=l61 lab=pd_hv}
C {lab_pin.sym} 3520 -70 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 3520 -100 0 1 {name=l63 lab=vss}
T {nbias to vss} 3590 -110 0 0 0.2 0.2 {}
T {threshold divider, vth = 5/21 vdda} 4140 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -500 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -470 0 1 {name=l64 lab=divider_top}
C {lab_pin.sym} 4180 -500 0 0 {name=l65 lab=pd_hv}
C {lab_pin.sym} 4220 -530 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 4220 -500 0 1 {name=l67 lab=vdda}
T {divider switch, 2 kohm against 715 kohm} 4290 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -400 0 0 {name=R2 W=0.35 L=559 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4900 -430 0 1 {name=l68 lab=divider_top}
C {lab_pin.sym} 4900 -370 0 1 {name=l69 lab=vth}
C {lab_pin.sym} 4880 -400 0 0 {name=l70 lab=vss}
T {16/21 of the divider, 545 kohm, one piece so no tap loads slow vth} 4990 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -100 0 0 {name=R3 W=0.35 L=174 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4900 -130 0 1 {name=l71 lab=vth}
C {lab_pin.sym} 4900 -70 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 4880 -100 0 0 {name=l73 lab=vss}
T {5/21 of the divider, 170 kohm} 4990 -110 0 0 0.2 0.2 {}
T {ready timer} 6440 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6500 -500 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6520 -470 0 1 {name=l74 lab=timer}
C {lab_pin.sym} 6480 -500 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 6520 -530 0 1 {name=l76 lab=vdda}
C {lab_pin.sym} 6520 -500 0 1 {name=l77 lab=vdda}
T {one comparator unit charges the timer} 6590 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6500 -300 0 0 {name=M19 W=4.4 L=4.4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6520 -270 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 6480 -300 0 0 {name=l79 lab=timer}
C {lab_pin.sym} 6520 -330 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 6520 -300 0 1 {name=l81 lab=vss}
T {timer capacitor, 52 fF, ready 32 ns after release at tt} 6590 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6500 -100 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6520 -130 0 1 {name=l82 lab=timer}
C {lab_pin.sym} 6480 -100 0 0 {name=l83 lab=start}
C {lab_pin.sym} 6520 -70 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 6520 -100 0 1 {name=l85 lab=vss}
T {holds the timer at zero until the core runs} 6590 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 -500 0 0 {name=M21 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7220 -470 0 1 {name=l86 lab=ready_b}
C {lab_pin.sym} 7180 -500 0 0 {name=l87 lab=timer}
C {lab_pin.sym} 7220 -530 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 7220 -500 0 1 {name=l89 lab=vdda}
T {threshold inverter, L 1 limits its crowbar current} 7290 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 -300 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7220 -330 0 1 {name=l90 lab=ready_b}
C {lab_pin.sym} 7180 -300 0 0 {name=l91 lab=timer}
C {lab_pin.sym} 7220 -270 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 7220 -300 0 1 {name=l93 lab=vss}
T {threshold inverter} 7290 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 -100 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7220 -70 0 1 {name=l94 lab=timer}
C {lab_pin.sym} 7180 -100 0 0 {name=l95 lab=ready_b}
C {lab_pin.sym} 7220 -130 0 1 {name=l96 lab=vdda}
C {lab_pin.sym} 7220 -100 0 1 {name=l97 lab=vdda}
T {latches the timer high, so ready cannot glitch} 7290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7900 -500 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7920 -470 0 1 {name=l98 lab=ready}
C {lab_pin.sym} 7880 -500 0 0 {name=l99 lab=ready_b}
C {lab_pin.sym} 7920 -530 0 1 {name=l100 lab=vdda}
C {lab_pin.sym} 7920 -500 0 1 {name=l101 lab=vdda}
T {ready driver} 7990 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7900 -300 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7920 -330 0 1 {name=l102 lab=ready}
C {lab_pin.sym} 7880 -300 0 0 {name=l103 lab=ready_b}
C {lab_pin.sym} 7920 -270 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 7920 -300 0 1 {name=l105 lab=vss}
T {ready driver} 7990 -310 0 0 0.2 0.2 {}
T {estimated wire loads} -60 740 0 0 0.3 0.3 {}
C {capa.sym} 0 900 0 0 {name=cw_vth value=10f m=1}
C {lab_pin.sym} 0 870 0 1 {name=l106 lab=vth}
C {lab_pin.sym} 0 930 0 1 {name=l107 lab=vss}
C {capa.sym} 200 900 0 0 {name=cw_pbias value=10f m=1}
C {lab_pin.sym} 200 870 0 1 {name=l108 lab=pbias}
C {lab_pin.sym} 200 930 0 1 {name=l109 lab=vss}
C {capa.sym} 400 900 0 0 {name=cw_nbias value=10f m=1}
C {lab_pin.sym} 400 870 0 1 {name=l110 lab=nbias}
C {lab_pin.sym} 400 930 0 1 {name=l111 lab=vss}
C {capa.sym} 600 900 0 0 {name=cw_ready value=10f m=1}
C {lab_pin.sym} 600 870 0 1 {name=l112 lab=ready}
C {lab_pin.sym} 600 930 0 1 {name=l113 lab=vss}
C {capa.sym} 800 900 0 0 {name=cw_pd_hv value=10f m=1}
C {lab_pin.sym} 800 870 0 1 {name=l114 lab=pd_hv}
C {lab_pin.sym} 800 930 0 1 {name=l115 lab=vss}
C {capa.sym} 1000 900 0 0 {name=cw_pd_hv_b value=10f m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l116 lab=pd_hv_b}
C {lab_pin.sym} 1000 930 0 1 {name=l117 lab=vss}
C {capa.sym} 1200 1100 0 0 {name=cw_pbias_core value=2f m=1}
C {lab_pin.sym} 1200 1070 0 1 {name=l118 lab=pbias_core}
C {lab_pin.sym} 1200 1130 0 1 {name=l119 lab=vss}
C {capa.sym} 1400 1100 0 0 {name=cw_degeneration value=2f m=1}
C {lab_pin.sym} 1400 1070 0 1 {name=l120 lab=degeneration}
C {lab_pin.sym} 1400 1130 0 1 {name=l121 lab=vss}
C {capa.sym} 1600 1100 0 0 {name=cw_start value=2f m=1}
C {lab_pin.sym} 1600 1070 0 1 {name=l122 lab=start}
C {lab_pin.sym} 1600 1130 0 1 {name=l123 lab=vss}
C {capa.sym} 1800 1100 0 0 {name=cw_start_mid value=2f m=1}
C {lab_pin.sym} 1800 1070 0 1 {name=l124 lab=start_mid}
C {lab_pin.sym} 1800 1130 0 1 {name=l125 lab=vss}
C {capa.sym} 2000 1100 0 0 {name=cw_kick value=2f m=1}
C {lab_pin.sym} 2000 1070 0 1 {name=l126 lab=kick}
C {lab_pin.sym} 2000 1130 0 1 {name=l127 lab=vss}
C {capa.sym} 2200 1100 0 0 {name=cw_divider_top value=2f m=1}
C {lab_pin.sym} 2200 1070 0 1 {name=l128 lab=divider_top}
C {lab_pin.sym} 2200 1130 0 1 {name=l129 lab=vss}
C {capa.sym} 2400 1100 0 0 {name=cw_timer value=2f m=1}
C {lab_pin.sym} 2400 1070 0 1 {name=l130 lab=timer}
C {lab_pin.sym} 2400 1130 0 1 {name=l131 lab=vss}
C {capa.sym} 2600 1100 0 0 {name=cw_ready_b value=2f m=1}
C {lab_pin.sym} 2600 1070 0 1 {name=l132 lab=ready_b}
C {lab_pin.sym} 2600 1130 0 1 {name=l133 lab=vss}
