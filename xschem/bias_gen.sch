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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -700 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
T {core diode, 12 uA at tt} 90 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=M2 W=8 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=pbias_core}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=degeneration}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {four M1 units, so R1 sets gm} 90 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l9 lab=degeneration}
C {lab_pin.sym} 0 -270 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=vss}
T {15.6 kohm, 0.19 V at tt} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M3 W=6 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l12 lab=nbias}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=pbias_core}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 20 -100 0 1 {name=l15 lab=vdda}
T {core mirror} 90 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -700 0 0 {name=M4 W=6 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -670 0 1 {name=l16 lab=pbias_core}
C {lab_pin.sym} 680 -700 0 0 {name=l17 lab=pbias_core}
C {lab_pin.sym} 720 -730 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 720 -700 0 1 {name=l19 lab=vdda}
T {core mirror diode, matched to M3} 790 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -500 0 0 {name=M5 W=4 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -530 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} 680 -500 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 720 -470 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 720 -500 0 1 {name=l23 lab=vss}
T {two M1 units, 24 uA into the pbias diode} 790 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=M6 W=8 L=1 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -270 0 1 {name=l24 lab=pbias}
C {lab_pin.sym} 680 -300 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 720 -330 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 720 -300 0 1 {name=l27 lab=vdda}
T {pbias diode, 8 comparator units of W/L 1/1} 790 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -70 0 1 {name=l28 lab=start_mid}
C {lab_pin.sym} 680 -100 0 0 {name=l29 lab=pd_hv}
C {lab_pin.sym} 720 -130 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 720 -100 0 1 {name=l31 lab=vdda}
T {weak pull-up of start, off in power-down} 790 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -700 0 0 {name=M8 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -670 0 1 {name=l32 lab=start}
C {lab_pin.sym} 1380 -700 0 0 {name=l33 lab=ready}
C {lab_pin.sym} 1420 -730 0 1 {name=l34 lab=start_mid}
C {lab_pin.sym} 1420 -700 0 1 {name=l35 lab=vdda}
T {pull-up off once ready is high, so no static current} 1490 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -500 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -530 0 1 {name=l36 lab=start}
C {lab_pin.sym} 1380 -500 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 1420 -470 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1420 -500 0 1 {name=l39 lab=vss}
T {ends the kick once nbias passes about 1 V} 1490 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -330 0 1 {name=l40 lab=pbias_core}
C {lab_pin.sym} 1380 -300 0 0 {name=l41 lab=pd_hv_b}
C {lab_pin.sym} 1420 -270 0 1 {name=l42 lab=kick}
C {lab_pin.sym} 1420 -300 0 1 {name=l43 lab=vss}
T {kick enable, open in power-down} 1490 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -100 0 0 {name=M11 W=0.42 L=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -130 0 1 {name=l44 lab=kick}
C {lab_pin.sym} 1380 -100 0 0 {name=l45 lab=start}
C {lab_pin.sym} 1420 -70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l47 lab=vss}
T {kick, L 3 limits the overshoot of the core} 1490 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -700 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -670 0 1 {name=l48 lab=start}
C {lab_pin.sym} 2080 -700 0 0 {name=l49 lab=pd_hv_b}
C {lab_pin.sym} 2120 -730 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 2120 -700 0 1 {name=l51 lab=vdda}
T {presets start high in power-down for an immediate kick} 2190 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -500 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -470 0 1 {name=l52 lab=pbias_core}
C {lab_pin.sym} 2080 -500 0 0 {name=l53 lab=pd_hv_b}
C {lab_pin.sym} 2120 -530 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 2120 -500 0 1 {name=l55 lab=vdda}
T {pbias_core to vdda} 2190 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -300 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -270 0 1 {name=l56 lab=pbias}
C {lab_pin.sym} 2080 -300 0 0 {name=l57 lab=pd_hv_b}
C {lab_pin.sym} 2120 -330 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 2120 -300 0 1 {name=l59 lab=vdda}
T {pbias to vdda} 2190 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -100 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -130 0 1 {name=l60 lab=nbias}
C {lab_pin.sym} 2080 -100 0 0 {name=l61 lab=pd_hv}
C {lab_pin.sym} 2120 -70 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2120 -100 0 1 {name=l63 lab=vss}
T {nbias to vss} 2190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -700 0 0 {name=M16 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -670 0 1 {name=l64 lab=divider_top}
C {lab_pin.sym} 2780 -700 0 0 {name=l65 lab=pd_hv}
C {lab_pin.sym} 2820 -730 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 2820 -700 0 1 {name=l67 lab=vdda}
T {divider switch, 1 kohm against 100 kohm} 2890 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -500 0 0 {name=R2 W=0.35 L=78.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -530 0 1 {name=l68 lab=divider_top}
C {lab_pin.sym} 2800 -470 0 1 {name=l69 lab=vth}
C {lab_pin.sym} 2780 -500 0 0 {name=l70 lab=vss}
T {16/21 of the divider, 76 kohm} 2890 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -300 0 0 {name=R3 W=0.35 L=24.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -330 0 1 {name=l71 lab=vth}
C {lab_pin.sym} 2800 -270 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2780 -300 0 0 {name=l73 lab=vss}
T {5/21 of the divider, length trimmed for the end resistance} 2890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -100 0 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 1 {name=l74 lab=vth}
C {lab_pin.sym} 2800 -70 0 1 {name=l75 lab=vss}
T {660 fF, holds the kick of the input pair under 20 mV, 12 ns with the divider} 2890 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -700 0 0 {name=M18 W=2 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -670 0 1 {name=l76 lab=timer}
C {lab_pin.sym} 3480 -700 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 3520 -730 0 1 {name=l78 lab=vdda}
C {lab_pin.sym} 3520 -700 0 1 {name=l79 lab=vdda}
T {two comparator units charge the timer} 3590 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -500 0 0 {name=M19 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -470 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3480 -500 0 0 {name=l81 lab=timer}
C {lab_pin.sym} 3520 -530 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 3520 -500 0 1 {name=l83 lab=vss}
T {timer capacitor, ready 55 ns after release at tt} 3590 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -300 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -330 0 1 {name=l84 lab=timer}
C {lab_pin.sym} 3480 -300 0 0 {name=l85 lab=start}
C {lab_pin.sym} 3520 -270 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3520 -300 0 1 {name=l87 lab=vss}
T {holds the timer at zero until the core runs} 3590 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -100 0 0 {name=M21 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -70 0 1 {name=l88 lab=ready_b}
C {lab_pin.sym} 3480 -100 0 0 {name=l89 lab=timer}
C {lab_pin.sym} 3520 -130 0 1 {name=l90 lab=vdda}
C {lab_pin.sym} 3520 -100 0 1 {name=l91 lab=vdda}
T {threshold inverter, L 1 limits its crowbar current} 3590 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -700 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -730 0 1 {name=l92 lab=ready_b}
C {lab_pin.sym} 4180 -700 0 0 {name=l93 lab=timer}
C {lab_pin.sym} 4220 -670 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 4220 -700 0 1 {name=l95 lab=vss}
T {threshold inverter} 4290 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -500 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -470 0 1 {name=l96 lab=timer}
C {lab_pin.sym} 4180 -500 0 0 {name=l97 lab=ready_b}
C {lab_pin.sym} 4220 -530 0 1 {name=l98 lab=vdda}
C {lab_pin.sym} 4220 -500 0 1 {name=l99 lab=vdda}
T {latches the timer high, so ready cannot glitch} 4290 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -300 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -270 0 1 {name=l100 lab=ready}
C {lab_pin.sym} 4180 -300 0 0 {name=l101 lab=ready_b}
C {lab_pin.sym} 4220 -330 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} 4220 -300 0 1 {name=l103 lab=vdda}
T {ready driver} 4290 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -100 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -130 0 1 {name=l104 lab=ready}
C {lab_pin.sym} 4180 -100 0 0 {name=l105 lab=ready_b}
C {lab_pin.sym} 4220 -70 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 4220 -100 0 1 {name=l107 lab=vss}
T {ready driver} 4290 -110 0 0 0.2 0.2 {}
T {estimated wire loads} -60 740 0 0 0.3 0.3 {}
C {capa.sym} 0 900 0 0 {name=cw_vth value=10f m=1}
C {lab_pin.sym} 0 870 0 1 {name=l108 lab=vth}
C {lab_pin.sym} 0 930 0 1 {name=l109 lab=vss}
C {capa.sym} 200 900 0 0 {name=cw_pbias value=10f m=1}
C {lab_pin.sym} 200 870 0 1 {name=l110 lab=pbias}
C {lab_pin.sym} 200 930 0 1 {name=l111 lab=vss}
C {capa.sym} 400 900 0 0 {name=cw_nbias value=10f m=1}
C {lab_pin.sym} 400 870 0 1 {name=l112 lab=nbias}
C {lab_pin.sym} 400 930 0 1 {name=l113 lab=vss}
C {capa.sym} 600 900 0 0 {name=cw_ready value=10f m=1}
C {lab_pin.sym} 600 870 0 1 {name=l114 lab=ready}
C {lab_pin.sym} 600 930 0 1 {name=l115 lab=vss}
C {capa.sym} 800 900 0 0 {name=cw_pd_hv value=10f m=1}
C {lab_pin.sym} 800 870 0 1 {name=l116 lab=pd_hv}
C {lab_pin.sym} 800 930 0 1 {name=l117 lab=vss}
C {capa.sym} 1000 900 0 0 {name=cw_pd_hv_b value=10f m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l118 lab=pd_hv_b}
C {lab_pin.sym} 1000 930 0 1 {name=l119 lab=vss}
C {capa.sym} 1200 900 0 0 {name=cw_pbias_core value=2f m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l120 lab=pbias_core}
C {lab_pin.sym} 1200 930 0 1 {name=l121 lab=vss}
C {capa.sym} 1400 900 0 0 {name=cw_degeneration value=2f m=1}
C {lab_pin.sym} 1400 870 0 1 {name=l122 lab=degeneration}
C {lab_pin.sym} 1400 930 0 1 {name=l123 lab=vss}
C {capa.sym} 1600 900 0 0 {name=cw_start value=2f m=1}
C {lab_pin.sym} 1600 870 0 1 {name=l124 lab=start}
C {lab_pin.sym} 1600 930 0 1 {name=l125 lab=vss}
C {capa.sym} 1800 900 0 0 {name=cw_start_mid value=2f m=1}
C {lab_pin.sym} 1800 870 0 1 {name=l126 lab=start_mid}
C {lab_pin.sym} 1800 930 0 1 {name=l127 lab=vss}
C {capa.sym} 2000 900 0 0 {name=cw_kick value=2f m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l128 lab=kick}
C {lab_pin.sym} 2000 930 0 1 {name=l129 lab=vss}
C {capa.sym} 2200 900 0 0 {name=cw_divider_top value=2f m=1}
C {lab_pin.sym} 2200 870 0 1 {name=l130 lab=divider_top}
C {lab_pin.sym} 2200 930 0 1 {name=l131 lab=vss}
C {capa.sym} 2400 900 0 0 {name=cw_timer value=2f m=1}
C {lab_pin.sym} 2400 870 0 1 {name=l132 lab=timer}
C {lab_pin.sym} 2400 930 0 1 {name=l133 lab=vss}
C {capa.sym} 2600 900 0 0 {name=cw_ready_b value=2f m=1}
C {lab_pin.sym} 2600 870 0 1 {name=l134 lab=ready_b}
C {lab_pin.sym} 2600 930 0 1 {name=l135 lab=vss}
