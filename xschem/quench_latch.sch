v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3.3 V quench latch} -500 -780 0 0 0.4 0.4 {}
T {release lockout, lock = rel_hv & (arm | lock)} 40 -700 0 0 0.3 0.3 {}
T {release, clear_n = !(rel_hv & lock_n)} 1240 -700 0 0 0.3 0.3 {}
T {q latch, q_latch = (cmp & arm) | pd_hv | (q_latch & clear_n)} 1840 -700 0 0 0.3 0.3 {}
T {q_latch inverter} 2740 -700 0 0 0.3 0.3 {}
T {arm flag, arm = !(q_latch | pd_hv | (cmp & arm_n))} 3040 -700 0 0 0.3 0.3 {}
T {q output, q = !(q_n | clear), clear = !clear_n} 4540 -700 0 0 0.3 0.3 {}
T {q follows clear rather than rel_hv, so the edge of rel_hv at the end
of a locked release cannot couple into q.} 4540 -660 0 0 0.2 0.2 {}
T {wire loads} -500 560 0 0 0.3 0.3 {}
C {ipin.sym} -500 340 0 0 {name=p1 lab=cmp}
C {ipin.sym} -500 300 0 0 {name=p2 lab=rel_hv}
C {ipin.sym} -500 380 0 0 {name=p3 lab=pd_hv}
C {opin.sym} 5500 80 0 0 {name=p4 lab=q}
C {opin.sym} 5500 -20 0 0 {name=p5 lab=q_n}
C {opin.sym} 5500 420 0 0 {name=p6 lab=arm}
C {iopin.sym} -500 -600 0 0 {name=p7 lab=vdda}
C {iopin.sym} -500 600 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -480 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
static only} 160 -522 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -380 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
static only} 160 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -380 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
clears the lock as
rel_hv falls} 460 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 80 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
sets the lock
within a gate
delay of arm} 460 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 180 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
sets the lock
within a gate
delay of arm} 460 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 180 0 0 {name=M6 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5
holds the lock} 760 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -380 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
drives two gates} 1060 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 80 0 0 {name=M8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5
drives two gates} 1060 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -380 0 0 {name=M9 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5
slow edge to limit
the kick into q_n} 1360 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -380 0 0 {name=M10 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5
slow edge to limit
the kick into q_n} 1660 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 80 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2/0.5
clear_n falls 0.09
ns after rel_hv} 1660 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 180 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2/0.5
clear_n falls 0.09
ns after rel_hv} 1660 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -480 0 0 {name=M13 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8/0.5
release pull-up,
source at vdda to
halve its charge
injection} 1960 -522 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -380 0 0 {name=M15 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8/0.5
release pull-up,
stack of three} 1960 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -280 0 0 {name=M17 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8/0.5
release pull-up,
q_n at vdda/2 0.45
ns after clear_n} 1960 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 80 0 0 {name=M18 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
set path, q_n at
vdda/2 0.18 ns
after cmp} 1960 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 180 0 0 {name=M19 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
set path, q_n at
vdda/2 0.18 ns
after cmp} 1960 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -480 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2/0.5
holds q_n high
while armed} 2260 -522 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -380 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2/0.5
holds q_n high
while armed} 2260 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 80 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
power-down set,
not timed} 2260 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 80 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
holds the latch
until the release} 2560 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 180 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
holds the latch
until the release} 2560 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -380 0 0 {name=M23 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3/0.5
hold and arm gates} 2860 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 80 0 0 {name=M24 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5/0.5
hold and arm gates} 2860 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -480 0 0 {name=M25 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6/0.5
arm rise, stack of
three} 3160 -522 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -380 0 0 {name=M26 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6/0.5
arm rise, stack of
three} 3160 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -280 0 0 {name=M27 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
arm rise, small to
spare the
comparator} 3160 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 80 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2/0.5
clears arm as the
latch sets} 3160 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -280 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
static only} 3460 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 80 0 0 {name=M30 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
power-down clear} 3460 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 80 0 0 {name=M31 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5
static only} 3760 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 180 0 0 {name=M32 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5
static only} 3760 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 80 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42/0.5
ties arm_up2 to
vss in power-down,
where M27 alone
leaves it a PMOS
threshold up} 4060 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 -380 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
drives two small
gates} 4360 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4300 80 0 0 {name=M34 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5/0.5
drives two small
gates} 4360 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 -380 0 0 {name=M36 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
clear rises 0.14
ns after clear_n
at ss} 4660 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4600 80 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
end of a release,
not timed} 4660 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 -480 0 0 {name=M38 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6/0.5
q rise after a
photon, stack of
two} 4960 -522 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 -380 0 0 {name=M39 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
q rise after a
photon, small to
spare q_n} 4960 -422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 80 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/0.5
holds q low while
q_n is high} 4960 38 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 80 0 0 {name=M41 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4/0.5
q falls 0.14 ns
after clear at ss} 5260 38 0 0 0.2 0.2 {}
C {capa.sym} -420 510 0 0 {name=cw_rel_hv value=10f m=1}
C {capa.sym} -340 510 0 0 {name=cw_cmp value=10f m=1}
C {capa.sym} -260 510 0 0 {name=cw_pd_hv value=10f m=1}
C {capa.sym} 285 510 0 0 {name=cw_lock_up value=2f m=1}
C {capa.sym} 1185 510 0 0 {name=cw_lock_n value=2f m=1}
C {capa.sym} 585 510 0 0 {name=cw_lock_down value=2f m=1}
C {capa.sym} 885 510 0 0 {name=cw_lock value=2f m=1}
C {capa.sym} 1785 510 0 0 {name=cw_clear_down value=2f m=1}
C {capa.sym} 1865 510 0 0 {name=cw_clear_n value=2f m=1}
C {capa.sym} 2385 510 0 0 {name=cw_q_up1 value=2f m=1}
C {capa.sym} 2465 510 0 0 {name=cw_q_up2 value=2f m=1}
C {capa.sym} 2085 510 0 0 {name=cw_q_set value=2f m=1}
C {capa.sym} 2685 510 0 0 {name=cw_q_hold value=2f m=1}
C {capa.sym} 2765 510 0 0 {name=cw_q_n value=10f m=1}
C {capa.sym} 2985 510 0 0 {name=cw_q_latch value=2f m=1}
C {capa.sym} 3285 510 0 0 {name=cw_arm_up1 value=2f m=1}
C {capa.sym} 4185 510 0 0 {name=cw_arm_up2 value=2f m=1}
C {capa.sym} 4265 510 0 0 {name=cw_arm value=10f m=1}
C {capa.sym} 3885 510 0 0 {name=cw_arm_down value=2f m=1}
C {capa.sym} 4485 510 0 0 {name=cw_arm_n value=2f m=1}
C {capa.sym} 4785 510 0 0 {name=cw_clear value=2f m=1}
C {capa.sym} 5085 510 0 0 {name=cw_q_up3 value=2f m=1}
C {capa.sym} 5385 510 0 0 {name=cw_q value=10f m=1}
N -500 -600 5500 -600 {}
N -500 600 5500 600 {}
N -420 300 -420 480 {}
N -420 540 -420 600 {}
N -340 340 -340 480 {}
N -340 540 -340 600 {}
N -260 380 -260 480 {}
N -260 540 -260 600 {}
N 120 -510 120 -600 {}
N 420 -410 420 -600 {}
N 420 210 420 600 {}
N 720 210 720 600 {}
N 1020 -410 1020 -600 {}
N 1020 110 1020 600 {}
N 120 -450 120 -410 {}
N 120 -350 120 -310 {}
N 120 -310 420 -310 {}
N 420 -350 420 50 {}
N 420 110 420 150 {}
N 420 130 720 130 {}
N 720 130 720 150 {}
N 1020 -350 1020 50 {}
N 980 -380 980 80 {}
N 120 -480 150 -480 {}
N 150 -480 150 -600 {}
N 120 -380 150 -380 {}
N 150 -380 150 -480 {}
N 420 -380 450 -380 {}
N 450 -380 450 -600 {}
N 420 80 450 80 {}
N 450 80 450 600 {}
N 420 180 450 180 {}
N 450 180 450 80 {}
N 720 180 750 180 {}
N 750 180 750 600 {}
N 1020 -380 1050 -380 {}
N 1050 -380 1050 -600 {}
N 1020 80 1050 80 {}
N 1050 80 1050 600 {}
N 380 -380 380 80 {}
N 380 80 340 80 {}
N 340 80 340 300 {}
N 380 180 360 180 {}
N 360 180 360 420 {}
N 80 -480 40 -480 {}
N 40 -480 40 420 {}
N 80 -380 60 -380 {}
N 60 -380 60 -60 {}
N 680 180 660 180 {}
N 660 180 660 -60 {}
N 120 -430 285 -430 {}
N 285 -430 285 480 {}
N 285 540 285 600 {}
N 1185 -180 1185 480 {}
N 1185 540 1185 600 {}
N 720 130 585 130 {}
N 585 130 585 480 {}
N 585 540 585 600 {}
N 885 -60 885 480 {}
N 885 540 885 600 {}
N 1320 -410 1320 -600 {}
N 1620 -410 1620 -600 {}
N 1620 210 1620 600 {}
N 1320 -350 1320 -310 {}
N 1320 -310 1620 -310 {}
N 1620 -350 1620 50 {}
N 1620 110 1620 150 {}
N 1320 -380 1350 -380 {}
N 1350 -380 1350 -600 {}
N 1620 -380 1650 -380 {}
N 1650 -380 1650 -600 {}
N 1620 80 1650 80 {}
N 1650 80 1650 600 {}
N 1620 180 1650 180 {}
N 1650 180 1650 80 {}
N 1280 -380 1260 -380 {}
N 1260 -380 1260 300 {}
N 1580 -380 1560 -380 {}
N 1560 -380 1560 180 {}
N 1560 180 1580 180 {}
N 1580 80 1520 80 {}
N 1520 80 1520 300 {}
N 1620 130 1785 130 {}
N 1785 130 1785 480 {}
N 1785 540 1785 600 {}
N 1865 -140 1865 480 {}
N 1865 540 1865 600 {}
N 1920 -510 1920 -600 {}
N 2220 -510 2220 -600 {}
N 1920 210 1920 600 {}
N 2220 110 2220 600 {}
N 2520 210 2520 600 {}
N 1920 -450 1920 -410 {}
N 2220 -450 2220 -410 {}
N 1920 -430 2220 -430 {}
N 1920 -350 1920 -310 {}
N 2220 -350 2220 -330 {}
N 2220 -330 1920 -330 {}
N 1920 -250 1920 50 {}
N 1920 110 1920 150 {}
N 2520 110 2520 150 {}
N 2220 -20 2220 50 {}
N 2520 -20 2520 50 {}
N 1920 -480 1950 -480 {}
N 1950 -480 1950 -600 {}
N 1920 -380 1950 -380 {}
N 1950 -380 1950 -480 {}
N 1920 -280 1950 -280 {}
N 1950 -280 1950 -380 {}
N 1920 80 1950 80 {}
N 1950 80 1950 600 {}
N 1920 180 1950 180 {}
N 1950 180 1950 80 {}
N 2220 -480 2250 -480 {}
N 2250 -480 2250 -600 {}
N 2220 -380 2250 -380 {}
N 2250 -380 2250 -480 {}
N 2220 80 2250 80 {}
N 2250 80 2250 600 {}
N 2520 80 2550 80 {}
N 2550 80 2550 600 {}
N 2520 180 2550 180 {}
N 2550 180 2550 80 {}
N 1880 -480 1800 -480 {}
N 1800 -480 1800 -140 {}
N 1880 -380 1820 -380 {}
N 1820 -380 1820 180 {}
N 1820 180 1880 180 {}
N 1820 180 1820 420 {}
N 1880 -280 1840 -280 {}
N 1840 -280 1840 380 {}
N 1880 80 1780 80 {}
N 1780 80 1780 340 {}
N 2180 -480 2120 -480 {}
N 2120 -480 2120 -80 {}
N 2180 -380 2140 -380 {}
N 2140 -380 2140 340 {}
N 2180 80 2160 80 {}
N 2160 80 2160 380 {}
N 2480 80 2460 80 {}
N 2460 80 2460 -80 {}
N 2480 180 2440 180 {}
N 2440 180 2440 -140 {}
N 2220 -430 2385 -430 {}
N 2385 -430 2385 480 {}
N 2385 540 2385 600 {}
N 2220 -330 2465 -330 {}
N 2465 -330 2465 480 {}
N 2465 540 2465 600 {}
N 1920 130 2085 130 {}
N 2085 130 2085 480 {}
N 2085 540 2085 600 {}
N 2520 130 2685 130 {}
N 2685 130 2685 480 {}
N 2685 540 2685 600 {}
N 2820 -410 2820 -600 {}
N 2820 110 2820 600 {}
N 2820 -350 2820 50 {}
N 2780 -380 2780 80 {}
N 2820 -380 2850 -380 {}
N 2850 -380 2850 -600 {}
N 2820 80 2850 80 {}
N 2850 80 2850 600 {}
N 2765 -20 2765 480 {}
N 2765 540 2765 600 {}
N 2985 -80 2985 480 {}
N 2985 540 2985 600 {}
N 3120 -510 3120 -600 {}
N 3120 110 3120 600 {}
N 3420 110 3420 600 {}
N 3720 210 3720 600 {}
N 4020 110 4020 600 {}
N 4320 -410 4320 -600 {}
N 4320 110 4320 600 {}
N 3120 -450 3120 -410 {}
N 3120 -350 3120 -310 {}
N 3120 -330 3420 -330 {}
N 3420 -330 3420 -310 {}
N 3420 -330 4020 -330 {}
N 4020 -330 4020 50 {}
N 3120 -250 3120 50 {}
N 3420 -250 3420 50 {}
N 3120 -220 3420 -220 {}
N 3720 20 3720 50 {}
N 4280 -380 4280 80 {}
N 4240 20 4240 420 {}
N 3720 110 3720 150 {}
N 4320 -350 4320 50 {}
N 3120 -480 3150 -480 {}
N 3150 -480 3150 -600 {}
N 3120 -380 3150 -380 {}
N 3150 -380 3150 -480 {}
N 3120 -280 3150 -280 {}
N 3150 -280 3150 -380 {}
N 3420 -280 3450 -280 {}
N 3450 -280 3450 -600 {}
N 3120 80 3150 80 {}
N 3150 80 3150 600 {}
N 3420 80 3450 80 {}
N 3450 80 3450 600 {}
N 3720 80 3750 80 {}
N 3750 80 3750 600 {}
N 3720 180 3750 180 {}
N 3750 180 3750 80 {}
N 4020 80 4050 80 {}
N 4050 80 4050 600 {}
N 4320 -380 4350 -380 {}
N 4350 -380 4350 -600 {}
N 4320 80 4350 80 {}
N 4350 80 4350 600 {}
N 3080 -480 3020 -480 {}
N 3020 -480 3020 80 {}
N 3020 80 3080 80 {}
N 3080 -380 3060 -380 {}
N 3060 -380 3060 380 {}
N 3080 -280 3040 -280 {}
N 3040 -280 3040 340 {}
N 3380 -280 3360 -280 {}
N 3360 -280 3360 -100 {}
N 3380 80 3340 80 {}
N 3340 80 3340 380 {}
N 3680 80 3640 80 {}
N 3640 80 3640 340 {}
N 3680 180 3660 180 {}
N 3660 180 3660 -100 {}
N 3980 80 3960 80 {}
N 3960 80 3960 380 {}
N 3120 -430 3285 -430 {}
N 3285 -430 3285 480 {}
N 3285 540 3285 600 {}
N 4020 -270 4185 -270 {}
N 4185 -270 4185 480 {}
N 4185 540 4185 600 {}
N 4265 20 4265 480 {}
N 4265 540 4265 600 {}
N 3720 130 3885 130 {}
N 3885 130 3885 480 {}
N 3885 540 3885 600 {}
N 4485 -100 4485 480 {}
N 4485 540 4485 600 {}
N 4620 -410 4620 -600 {}
N 4620 110 4620 600 {}
N 4920 -510 4920 -600 {}
N 4920 110 4920 600 {}
N 5220 110 5220 600 {}
N 4620 -350 4620 50 {}
N 4580 -380 4580 80 {}
N 4920 -450 4920 -410 {}
N 4920 -350 4920 50 {}
N 5220 20 5220 50 {}
N 5440 20 5440 80 {}
N 5440 80 5500 80 {}
N 4620 -380 4650 -380 {}
N 4650 -380 4650 -600 {}
N 4620 80 4650 80 {}
N 4650 80 4650 600 {}
N 4920 -480 4950 -480 {}
N 4950 -480 4950 -600 {}
N 4920 -380 4950 -380 {}
N 4950 -380 4950 -480 {}
N 4920 80 4950 80 {}
N 4950 80 4950 600 {}
N 5220 80 5250 80 {}
N 5250 80 5250 600 {}
N 4880 -480 4820 -480 {}
N 4820 -480 4820 -80 {}
N 4880 -380 4860 -380 {}
N 4860 -380 4860 80 {}
N 4860 80 4880 80 {}
N 5180 80 5160 80 {}
N 5160 80 5160 -80 {}
N 4785 -80 4785 480 {}
N 4785 540 4785 600 {}
N 4920 -430 5085 -430 {}
N 5085 -430 5085 480 {}
N 5085 540 5085 600 {}
N 5385 20 5385 480 {}
N 5385 540 5385 600 {}
N 60 -60 660 -60 {}
N 660 -60 885 -60 {}
N 885 -60 1020 -60 {}
N 420 -180 980 -180 {}
N 980 -180 1185 -180 {}
N 1185 -180 1560 -180 {}
N 1620 -140 1800 -140 {}
N 1800 -140 1865 -140 {}
N 1865 -140 2440 -140 {}
N 2440 -140 4580 -140 {}
N 1920 -20 2220 -20 {}
N 2220 -20 2520 -20 {}
N 2520 -20 2765 -20 {}
N 2765 -20 2780 -20 {}
N 2780 -20 4860 -20 {}
N 4860 -20 5500 -20 {}
N 2120 -80 2460 -80 {}
N 2460 -80 2820 -80 {}
N 2820 -80 2985 -80 {}
N 2985 -80 3020 -80 {}
N 3420 20 3720 20 {}
N 3720 20 4240 20 {}
N 4240 20 4265 20 {}
N 4265 20 4280 20 {}
N 3360 -100 3660 -100 {}
N 3660 -100 4320 -100 {}
N 4320 -100 4485 -100 {}
N 4920 20 5220 20 {}
N 5220 20 5385 20 {}
N 5385 20 5440 20 {}
N 4620 -80 4785 -80 {}
N 4785 -80 4820 -80 {}
N 4820 -80 5160 -80 {}
N -500 300 -420 300 {}
N -420 300 340 300 {}
N 340 300 1260 300 {}
N 1260 300 1520 300 {}
N -500 340 -340 340 {}
N -340 340 1780 340 {}
N 1780 340 2140 340 {}
N 2140 340 3040 340 {}
N 3040 340 3640 340 {}
N -500 380 -260 380 {}
N -260 380 1840 380 {}
N 1840 380 2160 380 {}
N 2160 380 3060 380 {}
N 3060 380 3340 380 {}
N 3340 380 3960 380 {}
N 40 420 360 420 {}
N 360 420 1820 420 {}
N 1820 420 4240 420 {}
N 4240 420 5500 420 {}
