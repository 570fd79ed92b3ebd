v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=inm}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=pbias}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=nbias}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=pd_hv}
C {ipin.sym} -600 -160 0 0 {name=p6 lab=pd_hv_b}
C {opin.sym} -600 -120 0 0 {name=p7 lab=cmp}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=vss}
T {first stage} -60 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=M1 W=26 L=0.5 nf=26 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdda}
T {tail, 26 pbias units, 96 uA at tt} 90 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -470 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=tail}
T {input pair, own well at the tail to save headroom} 90 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -500 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -470 0 1 {name=l9 lab=stage1}
C {lab_pin.sym} 680 -500 0 0 {name=l10 lab=inm}
C {lab_pin.sym} 720 -530 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 720 -500 0 1 {name=l12 lab=tail}
T {input pair, matched to M2} 790 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=M4 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vss}
T {mirror diode} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -300 0 0 {name=M5 W=2.25 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -330 0 1 {name=l17 lab=stage1}
C {lab_pin.sym} 680 -300 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 720 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=vss}
T {0.75 of M4, offsets the trip current of the clamp} 790 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=M6 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -330 0 1 {name=l21 lab=stage1}
C {lab_pin.sym} 1380 -300 0 0 {name=l22 lab=stage1}
C {lab_pin.sym} 1420 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l24 lab=vss}
T {clamp, holds stage1 near 1.5 V through a hold-off} 1490 -310 0 0 0.2 0.2 {}
T {second stage and output} 2040 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -700 0 0 {name=M7 W=14 L=0.5 nf=14 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -670 0 1 {name=l25 lab=stage2}
C {lab_pin.sym} 2080 -700 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 2120 -730 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 2120 -700 0 1 {name=l28 lab=vdda}
T {load, 14 pbias units, 69 uA while cmp is high} 2190 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -300 0 0 {name=M8 W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -330 0 1 {name=l29 lab=stage2}
C {lab_pin.sym} 2080 -300 0 0 {name=l30 lab=stage1}
C {lab_pin.sym} 2120 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 -300 0 1 {name=l32 lab=vss}
T {3.3 times the clamp, so 21 uA into the clamp trips it} 2190 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -500 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -470 0 1 {name=l33 lab=cmp}
C {lab_pin.sym} 2780 -500 0 0 {name=l34 lab=stage2}
C {lab_pin.sym} 2820 -530 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 2820 -500 0 1 {name=l36 lab=vdda}
T {output inverter, drives the latch input} 2890 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -300 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -330 0 1 {name=l37 lab=cmp}
C {lab_pin.sym} 2780 -300 0 0 {name=l38 lab=stage2}
C {lab_pin.sym} 2820 -270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2820 -300 0 1 {name=l40 lab=vss}
T {output inverter} 2890 -310 0 0 0.2 0.2 {}
T {hysteresis} 3440 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -500 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -530 0 1 {name=l41 lab=stage1}
C {lab_pin.sym} 3480 -500 0 0 {name=l42 lab=stage2}
C {lab_pin.sym} 3520 -470 0 1 {name=l43 lab=hysteresis}
C {lab_pin.sym} 3520 -500 0 1 {name=l44 lab=vss}
T {switch, on while cmp is low} 3590 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -300 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -330 0 1 {name=l45 lab=hysteresis}
C {lab_pin.sym} 3480 -300 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 3520 -270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3520 -300 0 1 {name=l48 lab=vss}
T {3.5 uA from nbias, about 10 mV of hysteresis} 3590 -310 0 0 0.2 0.2 {}
T {power-down} 4140 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -500 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -530 0 1 {name=l49 lab=stage1}
C {lab_pin.sym} 4180 -500 0 0 {name=l50 lab=pd_hv}
C {lab_pin.sym} 4220 -470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 4220 -500 0 1 {name=l52 lab=vss}
T {stage1 to vss} 4290 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -700 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -670 0 1 {name=l53 lab=stage2}
C {lab_pin.sym} 4180 -700 0 0 {name=l54 lab=pd_hv_b}
C {lab_pin.sym} 4220 -730 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 4220 -700 0 1 {name=l56 lab=vdda}
T {stage2 to vdda, so cmp is low} 4290 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -300 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -330 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 4180 -300 0 0 {name=l58 lab=pd_hv}
C {lab_pin.sym} 4220 -270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 4220 -300 0 1 {name=l60 lab=vss}
T {tail to vss} 4290 -310 0 0 0.2 0.2 {}
T {estimated wire loads} -60 -60 0 0 0.3 0.3 {}
C {capa.sym} 0 100 0 0 {name=cw_inp value=50f m=1}
C {lab_pin.sym} 0 70 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 0 130 0 1 {name=l62 lab=vss}
C {capa.sym} 200 100 0 0 {name=cw_inm value=10f m=1}
C {lab_pin.sym} 200 70 0 1 {name=l63 lab=inm}
C {lab_pin.sym} 200 130 0 1 {name=l64 lab=vss}
C {capa.sym} 400 100 0 0 {name=cw_pbias value=10f m=1}
C {lab_pin.sym} 400 70 0 1 {name=l65 lab=pbias}
C {lab_pin.sym} 400 130 0 1 {name=l66 lab=vss}
C {capa.sym} 600 100 0 0 {name=cw_nbias value=10f m=1}
C {lab_pin.sym} 600 70 0 1 {name=l67 lab=nbias}
C {lab_pin.sym} 600 130 0 1 {name=l68 lab=vss}
C {capa.sym} 800 100 0 0 {name=cw_pd_hv value=10f m=1}
C {lab_pin.sym} 800 70 0 1 {name=l69 lab=pd_hv}
C {lab_pin.sym} 800 130 0 1 {name=l70 lab=vss}
C {capa.sym} 1000 100 0 0 {name=cw_pd_hv_b value=10f m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l71 lab=pd_hv_b}
C {lab_pin.sym} 1000 130 0 1 {name=l72 lab=vss}
C {capa.sym} 1200 100 0 0 {name=cw_cmp value=10f m=1}
C {lab_pin.sym} 1200 70 0 1 {name=l73 lab=cmp}
C {lab_pin.sym} 1200 130 0 1 {name=l74 lab=vss}
C {capa.sym} 1400 100 0 0 {name=cw_tail value=2f m=1}
C {lab_pin.sym} 1400 70 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1400 130 0 1 {name=l76 lab=vss}
C {capa.sym} 1600 100 0 0 {name=cw_mirror value=2f m=1}
C {lab_pin.sym} 1600 70 0 1 {name=l77 lab=mirror}
C {lab_pin.sym} 1600 130 0 1 {name=l78 lab=vss}
C {capa.sym} 1800 100 0 0 {name=cw_stage1 value=2f m=1}
C {lab_pin.sym} 1800 70 0 1 {name=l79 lab=stage1}
C {lab_pin.sym} 1800 130 0 1 {name=l80 lab=vss}
C {capa.sym} 2000 100 0 0 {name=cw_stage2 value=2f m=1}
C {lab_pin.sym} 2000 70 0 1 {name=l81 lab=stage2}
C {lab_pin.sym} 2000 130 0 1 {name=l82 lab=vss}
C {capa.sym} 2200 100 0 0 {name=cw_hysteresis value=2f m=1}
C {lab_pin.sym} 2200 70 0 1 {name=l83 lab=hysteresis}
C {lab_pin.sym} 2200 130 0 1 {name=l84 lab=vss}
