v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias generator} -400 -800 0 0 0.4 0.4 {}
T {estimated wire loads} -400 140 0 0 0.3 0.3 {}
C {ipin.sym} -400 -430 0 0 {name=p1 lab=pd_hv}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=pd_hv_b}
C {opin.sym} 6400 -320 0 0 {name=p3 lab=vth}
C {opin.sym} 6400 -370 0 0 {name=p4 lab=pbias}
C {opin.sym} 6400 -390 0 0 {name=p5 lab=nbias}
C {opin.sym} 6400 -410 0 0 {name=p6 lab=ready}
C {iopin.sym} -400 -700 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 100 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 -160 0 1 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core diode, 12 uA at
tt} 1295 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -160 0 0 {name=M2 W=8 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four M1 units, so R1
sets gm} 1825 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 -60 0 0 {name=R1 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
T {15.6 kohm, 0.19 V at
tt} 1845 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -620 0 1 {name=M3 W=6 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core mirror} 1295 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -620 0 0 {name=M4 W=6 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core mirror diode,
matched to M3} 1825 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 -160 0 0 {name=M5 W=4 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two M1 units, 24 uA
into the pbias diode} 2565 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -620 0 0 {name=M6 W=8 L=1 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pbias diode, 8
comparator units of
W/L 1/1} 2565 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -620 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up of start,
off in power-down} 265 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -500 0 0 {name=M8 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up off once ready
is high, so no static
current} 265 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -160 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ends the kick once
nbias passes about 1 V} 685 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -260 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {kick enable, open in
power-down} 1045 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -160 0 0 {name=M11 W=0.42 L=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {kick, L 3 limits the
overshoot of the core} 1045 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -620 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {presets start high in
power-down for an
immediate kick} 685 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -620 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pbias_core to vdda} 2205 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -620 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pbias to vdda} 2925 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2920 -160 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nbias to vss} 3045 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5140 -620 0 0 {name=M16 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {divider switch, 1 kohm
against 100 kohm} 5265 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5160 -520 0 0 {name=R2 W=0.35 L=78.2 model=res_high_po spiceprefix=X mult=1}
T {16/21 of the divider,
76 kohm} 5285 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5160 -260 0 0 {name=R3 W=0.35 L=24.05 model=res_high_po spiceprefix=X mult=1}
T {5/21 of the divider,
length trimmed for the
end resistance} 5285 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 -260 0 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
T {660 fF, holds the kick
of the input pair
under 20 mV, 12 ns
with the divider} 5625 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3290 -620 0 0 {name=M18 W=2 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two comparator units
charge the timer} 3415 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3670 -160 0 0 {name=M19 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {timer capacitor, ready
55 ns after release at
tt} 3795 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3290 -160 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds the timer at
zero until the core
runs} 3415 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4140 -620 0 0 {name=M21 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {threshold inverter, L
1 limits its crowbar
current} 4265 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 -160 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {threshold inverter} 4265 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3690 -620 0 1 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latches the timer
high, so ready cannot
glitch} 3790 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4640 -620 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ready driver} 4765 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4640 -160 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ready driver} 4765 -190 0 0 0.2 0.2 {}
C {capa.sym} 6040 20 0 0 {name=cw_vth value=10f m=1}
C {capa.sym} 6120 20 0 0 {name=cw_pbias value=10f m=1}
C {capa.sym} 6200 20 0 0 {name=cw_nbias value=10f m=1}
C {capa.sym} 6280 20 0 0 {name=cw_ready value=10f m=1}
C {capa.sym} -280 20 0 0 {name=cw_pd_hv value=10f m=1}
C {capa.sym} -360 20 0 0 {name=cw_pd_hv_b value=10f m=1}
C {capa.sym} 1780 20 0 0 {name=cw_pbias_core value=2f m=1}
C {capa.sym} 1640 20 0 0 {name=cw_degeneration value=2f m=1}
C {capa.sym} 1210 20 0 0 {name=cw_start value=2f m=1}
C {capa.sym} 60 20 0 0 {name=cw_start_mid value=2f m=1}
C {capa.sym} 990 20 0 0 {name=cw_kick value=2f m=1}
C {capa.sym} 5240 20 0 0 {name=cw_divider_top value=2f m=1}
C {capa.sym} 3580 20 0 0 {name=cw_timer value=2f m=1}
C {capa.sym} 4220 20 0 0 {name=cw_ready_b value=2f m=1}
N -400 -700 160 -700 {}
N 160 -700 190 -700 {}
N 190 -700 580 -700 {}
N 580 -700 610 -700 {}
N 610 -700 1490 -700 {}
N 1490 -700 1520 -700 {}
N 1520 -700 1720 -700 {}
N 1720 -700 1750 -700 {}
N 1750 -700 2100 -700 {}
N 2100 -700 2130 -700 {}
N 2130 -700 2460 -700 {}
N 2460 -700 2490 -700 {}
N 2490 -700 2820 -700 {}
N 2820 -700 2850 -700 {}
N 2850 -700 3310 -700 {}
N 3310 -700 3340 -700 {}
N 3340 -700 3640 -700 {}
N 3640 -700 3670 -700 {}
N 3670 -700 4160 -700 {}
N 4160 -700 4190 -700 {}
N 4190 -700 4660 -700 {}
N 4660 -700 4690 -700 {}
N 4690 -700 5160 -700 {}
N 5160 -700 5190 -700 {}
N 5190 -700 6400 -700 {}
N 160 -700 160 -650 {}
N 160 -620 190 -620 {}
N 190 -700 190 -620 {}
N 580 -700 580 -650 {}
N 580 -620 610 -620 {}
N 610 -700 610 -620 {}
N 1720 -700 1720 -650 {}
N 1720 -620 1750 -620 {}
N 1750 -700 1750 -620 {}
N 2100 -700 2100 -650 {}
N 2100 -620 2130 -620 {}
N 2130 -700 2130 -620 {}
N 2460 -700 2460 -650 {}
N 2460 -620 2490 -620 {}
N 2490 -700 2490 -620 {}
N 2820 -700 2820 -650 {}
N 2820 -620 2850 -620 {}
N 2850 -700 2850 -620 {}
N 3310 -700 3310 -650 {}
N 3310 -620 3340 -620 {}
N 3340 -700 3340 -620 {}
N 4160 -700 4160 -650 {}
N 4160 -620 4190 -620 {}
N 4190 -700 4190 -620 {}
N 4660 -700 4660 -650 {}
N 4660 -620 4690 -620 {}
N 4690 -700 4690 -620 {}
N 5160 -700 5160 -650 {}
N 5160 -620 5190 -620 {}
N 5190 -700 5190 -620 {}
N 1520 -700 1520 -650 {}
N 1490 -620 1520 -620 {}
N 1490 -700 1490 -620 {}
N 3670 -700 3670 -650 {}
N 3640 -620 3670 -620 {}
N 3640 -700 3640 -620 {}
N 160 -500 190 -500 {}
N 190 -620 190 -500 {}
N -400 100 -360 100 {}
N -360 100 -280 100 {}
N -280 100 60 100 {}
N 60 100 580 100 {}
N 580 100 610 100 {}
N 610 100 940 100 {}
N 940 100 970 100 {}
N 970 100 990 100 {}
N 990 100 1210 100 {}
N 1210 100 1490 100 {}
N 1490 100 1520 100 {}
N 1520 100 1640 100 {}
N 1640 100 1670 100 {}
N 1670 100 1720 100 {}
N 1720 100 1750 100 {}
N 1750 100 1780 100 {}
N 1780 100 2460 100 {}
N 2460 100 2490 100 {}
N 2490 100 2940 100 {}
N 2940 100 2970 100 {}
N 2970 100 3310 100 {}
N 3310 100 3340 100 {}
N 3340 100 3580 100 {}
N 3580 100 3690 100 {}
N 3690 100 3720 100 {}
N 3720 100 4160 100 {}
N 4160 100 4190 100 {}
N 4190 100 4220 100 {}
N 4220 100 4660 100 {}
N 4660 100 4690 100 {}
N 4690 100 5120 100 {}
N 5120 100 5160 100 {}
N 5160 100 5240 100 {}
N 5240 100 5500 100 {}
N 5500 100 6040 100 {}
N 6040 100 6120 100 {}
N 6120 100 6200 100 {}
N 6200 100 6280 100 {}
N 6280 100 6400 100 {}
N 580 -130 580 100 {}
N 580 -160 610 -160 {}
N 610 -160 610 100 {}
N 940 -130 940 100 {}
N 940 -160 970 -160 {}
N 970 -160 970 100 {}
N 2460 -130 2460 100 {}
N 2460 -160 2490 -160 {}
N 2490 -160 2490 100 {}
N 2940 -130 2940 100 {}
N 2940 -160 2970 -160 {}
N 2970 -160 2970 100 {}
N 3310 -130 3310 100 {}
N 3310 -160 3340 -160 {}
N 3340 -160 3340 100 {}
N 4160 -130 4160 100 {}
N 4160 -160 4190 -160 {}
N 4190 -160 4190 100 {}
N 4660 -130 4660 100 {}
N 4660 -160 4690 -160 {}
N 4690 -160 4690 100 {}
N 940 -260 970 -260 {}
N 970 -260 970 -160 {}
N 1520 -130 1520 100 {}
N 1490 -160 1520 -160 {}
N 1490 -160 1490 100 {}
N 1720 -160 1750 -160 {}
N 1750 -160 1750 100 {}
N 1720 -30 1720 100 {}
N 1670 -60 1700 -60 {}
N 1670 -60 1670 100 {}
N 3690 -190 3720 -190 {}
N 3720 -190 3720 -160 {}
N 3720 -160 3720 100 {}
N 3690 -160 3720 -160 {}
N 3690 -130 3690 100 {}
N 5160 -230 5160 100 {}
N 5120 -520 5140 -520 {}
N 5120 -520 5120 -260 {}
N 5120 -260 5120 100 {}
N 5120 -260 5140 -260 {}
N 5500 -230 5500 100 {}
N -360 50 -360 100 {}
N -280 50 -280 100 {}
N 60 50 60 100 {}
N 990 50 990 100 {}
N 1210 50 1210 100 {}
N 1640 50 1640 100 {}
N 1780 50 1780 100 {}
N 3580 50 3580 100 {}
N 4220 50 4220 100 {}
N 5240 50 5240 100 {}
N 6040 50 6040 100 {}
N 6120 50 6120 100 {}
N 6200 50 6200 100 {}
N 6280 50 6280 100 {}
N -400 -450 -360 -450 {}
N -360 -450 540 -450 {}
N 540 -450 900 -450 {}
N 900 -450 2060 -450 {}
N 2060 -450 2780 -450 {}
N 2780 -620 2780 -450 {}
N 540 -620 540 -450 {}
N 900 -450 900 -260 {}
N 2060 -620 2060 -450 {}
N -360 -450 -360 -10 {}
N -400 -430 -280 -430 {}
N -280 -430 80 -430 {}
N 80 -430 2900 -430 {}
N 2900 -430 5060 -430 {}
N 5060 -620 5060 -430 {}
N 5060 -620 5120 -620 {}
N 80 -620 120 -620 {}
N 80 -620 80 -430 {}
N 2900 -430 2900 -160 {}
N -280 -430 -280 -10 {}
N 100 -410 4660 -410 {}
N 4660 -410 6280 -410 {}
N 6280 -410 6400 -410 {}
N 100 -500 120 -500 {}
N 100 -500 100 -410 {}
N 4660 -590 4660 -410 {}
N 4660 -410 4660 -190 {}
N 6280 -410 6280 -10 {}
N 520 -390 1520 -390 {}
N 1520 -390 2400 -390 {}
N 2400 -390 2940 -390 {}
N 2940 -390 6200 -390 {}
N 6200 -390 6400 -390 {}
N 520 -390 520 -160 {}
N 520 -160 540 -160 {}
N 1520 -590 1520 -390 {}
N 1520 -390 1520 -220 {}
N 1520 -220 1520 -190 {}
N 1560 -160 1600 -160 {}
N 1600 -160 1680 -160 {}
N 1600 -220 1600 -160 {}
N 1520 -220 1600 -220 {}
N 2400 -390 2400 -160 {}
N 2400 -160 2420 -160 {}
N 2940 -390 2940 -190 {}
N 6200 -390 6200 -10 {}
N 2460 -370 6120 -370 {}
N 6120 -370 6400 -370 {}
N 2460 -590 2460 -560 {}
N 2460 -560 2460 -540 {}
N 2460 -540 2460 -520 {}
N 2460 -520 2460 -370 {}
N 2460 -370 2460 -190 {}
N 2420 -620 2420 -560 {}
N 2420 -560 2460 -560 {}
N 2820 -590 2820 -540 {}
N 2460 -540 2820 -540 {}
N 2460 -520 3250 -520 {}
N 3250 -620 3250 -520 {}
N 3250 -620 3270 -620 {}
N 6120 -370 6120 -10 {}
N 160 -590 160 -560 {}
N 160 -560 160 -530 {}
N 60 -560 160 -560 {}
N 60 -560 60 -10 {}
N 160 -470 580 -470 {}
N 580 -590 580 -470 {}
N 580 -470 580 -300 {}
N 580 -300 580 -190 {}
N 580 -300 880 -300 {}
N 880 -300 1210 -300 {}
N 1210 -300 3250 -300 {}
N 3250 -300 3250 -160 {}
N 3250 -160 3270 -160 {}
N 880 -300 880 -160 {}
N 880 -160 900 -160 {}
N 1210 -300 1210 -10 {}
N 940 -230 940 -210 {}
N 940 -210 940 -190 {}
N 940 -210 990 -210 {}
N 990 -210 990 -10 {}
N 940 -330 940 -290 {}
N 940 -330 1720 -330 {}
N 1560 -620 1640 -620 {}
N 1640 -620 1680 -620 {}
N 1640 -620 1640 -570 {}
N 1640 -570 1720 -570 {}
N 1720 -590 1720 -570 {}
N 1720 -570 1720 -540 {}
N 1720 -540 1720 -330 {}
N 1720 -330 1720 -220 {}
N 1720 -220 1720 -190 {}
N 2100 -590 2100 -540 {}
N 1720 -540 2100 -540 {}
N 1720 -220 1780 -220 {}
N 1780 -220 1780 -10 {}
N 1720 -130 1720 -110 {}
N 1720 -110 1720 -90 {}
N 1640 -110 1720 -110 {}
N 1640 -110 1640 -10 {}
N 3310 -590 3310 -540 {}
N 3310 -540 3310 -280 {}
N 3310 -280 3310 -220 {}
N 3310 -220 3310 -190 {}
N 3670 -590 3670 -540 {}
N 3310 -540 3670 -540 {}
N 3310 -220 3580 -220 {}
N 3580 -220 3630 -220 {}
N 3630 -220 3630 -160 {}
N 3630 -160 3650 -160 {}
N 3310 -280 4100 -280 {}
N 4100 -620 4120 -620 {}
N 4100 -620 4100 -280 {}
N 4100 -280 4100 -160 {}
N 4100 -160 4120 -160 {}
N 3580 -220 3580 -10 {}
N 3710 -620 3770 -620 {}
N 3770 -620 3770 -560 {}
N 3770 -560 4160 -560 {}
N 4160 -590 4160 -560 {}
N 4160 -560 4160 -280 {}
N 4160 -280 4160 -240 {}
N 4160 -240 4160 -190 {}
N 4160 -280 4600 -280 {}
N 4600 -620 4620 -620 {}
N 4600 -620 4600 -280 {}
N 4600 -280 4600 -160 {}
N 4600 -160 4620 -160 {}
N 4160 -240 4220 -240 {}
N 4220 -240 4220 -10 {}
N 5160 -590 5160 -570 {}
N 5160 -570 5160 -550 {}
N 5160 -570 5240 -570 {}
N 5240 -570 5240 -10 {}
N 5160 -490 5160 -320 {}
N 5160 -320 5160 -290 {}
N 5160 -320 5500 -320 {}
N 5500 -320 6040 -320 {}
N 6040 -320 6400 -320 {}
N 5500 -320 5500 -290 {}
N 6040 -320 6040 -10 {}
