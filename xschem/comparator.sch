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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=M1 W=44 L=1 nf=44 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdda}
T {tail, 44 pbias units of W/L 1/1, 128 uA at tt} 90 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 0 -470 0 1 {name=l6 lab=inp}
T {26 fF, the rising anode lifts the tail to the trip} 90 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M2 W=4 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=mirror}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l10 lab=tail}
T {input pair, two fingers for the common centroid} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M3 W=4 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=stage1}
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=inm}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 20 -100 0 1 {name=l14 lab=tail}
T {matched to M2, own well at the tail} 90 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -700 0 0 {name=M4 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -730 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 680 -700 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 720 -670 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 720 -700 0 1 {name=l18 lab=vss}
T {mirror diode} 790 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -500 0 0 {name=M5 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -530 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 680 -500 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 720 -470 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 720 -500 0 1 {name=l22 lab=vss}
T {1:1 with M4, so the trip is at balance} 790 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l24 lab=mirror}
C {lab_pin.sym} 720 -330 0 1 {name=l25 lab=stage1}
C {lab_pin.sym} 720 -300 0 1 {name=l26 lab=tail}
T {clamp, off near balance, holds stage1 below the tail through a hold-off} 790 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M7 W=44 L=1 nf=44 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -70 0 1 {name=l27 lab=stage2}
C {lab_pin.sym} 680 -100 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 720 -130 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 720 -100 0 1 {name=l30 lab=vdda}
T {load, 44 pbias units, equal to the tail} 790 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -700 0 0 {name=M8 W=6 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -730 0 1 {name=l31 lab=stage2}
C {lab_pin.sym} 1380 -700 0 0 {name=l32 lab=stage1}
C {lab_pin.sym} 1420 -670 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1420 -700 0 1 {name=l34 lab=vss}
T {twice the W/L of M4 at twice its current} 1490 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -500 0 0 {name=M9 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -470 0 1 {name=l35 lab=cmp}
C {lab_pin.sym} 1380 -500 0 0 {name=l36 lab=stage2}
C {lab_pin.sym} 1420 -530 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1420 -500 0 1 {name=l38 lab=vdda}
T {output inverter, drives the latch input} 1490 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -330 0 1 {name=l39 lab=cmp}
C {lab_pin.sym} 1380 -300 0 0 {name=l40 lab=stage2}
C {lab_pin.sym} 1420 -270 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l42 lab=vss}
T {low threshold for a fast recovery} 1490 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -100 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -130 0 1 {name=l43 lab=stage1}
C {lab_pin.sym} 1380 -100 0 0 {name=l44 lab=stage2}
C {lab_pin.sym} 1420 -70 0 1 {name=l45 lab=hysteresis}
C {lab_pin.sym} 1420 -100 0 1 {name=l46 lab=vss}
T {switch, on while cmp is low} 1490 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -700 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -730 0 1 {name=l47 lab=hysteresis}
C {lab_pin.sym} 2080 -700 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 2120 -670 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2120 -700 0 1 {name=l50 lab=vss}
T {a few uA while cmp is low, 40 mV of hysteresis} 2190 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -500 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -530 0 1 {name=l51 lab=stage1}
C {lab_pin.sym} 2080 -500 0 0 {name=l52 lab=pd_hv}
C {lab_pin.sym} 2120 -470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2120 -500 0 1 {name=l54 lab=vss}
T {stage1 to vss} 2190 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -300 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -270 0 1 {name=l55 lab=stage2}
C {lab_pin.sym} 2080 -300 0 0 {name=l56 lab=pd_hv_b}
C {lab_pin.sym} 2120 -330 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 2120 -300 0 1 {name=l58 lab=vdda}
T {stage2 to vdda, so cmp is low} 2190 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -100 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -130 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 2080 -100 0 0 {name=l60 lab=pd_hv}
C {lab_pin.sym} 2120 -70 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2120 -100 0 1 {name=l62 lab=vss}
T {tail to vss} 2190 -110 0 0 0.2 0.2 {}
T {estimated wire loads} -60 740 0 0 0.3 0.3 {}
C {capa.sym} 0 900 0 0 {name=cw_inp value=50f m=1}
C {lab_pin.sym} 0 870 0 1 {name=l63 lab=inp}
C {lab_pin.sym} 0 930 0 1 {name=l64 lab=vss}
C {capa.sym} 200 900 0 0 {name=cw_inm value=10f m=1}
C {lab_pin.sym} 200 870 0 1 {name=l65 lab=inm}
C {lab_pin.sym} 200 930 0 1 {name=l66 lab=vss}
C {capa.sym} 400 900 0 0 {name=cw_pbias value=10f m=1}
C {lab_pin.sym} 400 870 0 1 {name=l67 lab=pbias}
C {lab_pin.sym} 400 930 0 1 {name=l68 lab=vss}
C {capa.sym} 600 900 0 0 {name=cw_nbias value=10f m=1}
C {lab_pin.sym} 600 870 0 1 {name=l69 lab=nbias}
C {lab_pin.sym} 600 930 0 1 {name=l70 lab=vss}
C {capa.sym} 800 900 0 0 {name=cw_pd_hv value=10f m=1}
C {lab_pin.sym} 800 870 0 1 {name=l71 lab=pd_hv}
C {lab_pin.sym} 800 930 0 1 {name=l72 lab=vss}
C {capa.sym} 1000 900 0 0 {name=cw_pd_hv_b value=10f m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l73 lab=pd_hv_b}
C {lab_pin.sym} 1000 930 0 1 {name=l74 lab=vss}
C {capa.sym} 1200 900 0 0 {name=cw_cmp value=10f m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l75 lab=cmp}
C {lab_pin.sym} 1200 930 0 1 {name=l76 lab=vss}
C {capa.sym} 1400 900 0 0 {name=cw_tail value=2f m=1}
C {lab_pin.sym} 1400 870 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1400 930 0 1 {name=l78 lab=vss}
C {capa.sym} 1600 900 0 0 {name=cw_mirror value=2f m=1}
C {lab_pin.sym} 1600 870 0 1 {name=l79 lab=mirror}
C {lab_pin.sym} 1600 930 0 1 {name=l80 lab=vss}
C {capa.sym} 1800 900 0 0 {name=cw_stage1 value=2f m=1}
C {lab_pin.sym} 1800 870 0 1 {name=l81 lab=stage1}
C {lab_pin.sym} 1800 930 0 1 {name=l82 lab=vss}
C {capa.sym} 2000 900 0 0 {name=cw_stage2 value=2f m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l83 lab=stage2}
C {lab_pin.sym} 2000 930 0 1 {name=l84 lab=vss}
C {capa.sym} 2200 900 0 0 {name=cw_hysteresis value=2f m=1}
C {lab_pin.sym} 2200 870 0 1 {name=l85 lab=hysteresis}
C {lab_pin.sym} 2200 930 0 1 {name=l86 lab=vss}
