* Channel run: the photons of this share of the slots

.control
set num_threads=1
save v(photon) v(edge_photons) v(anode) v(xdut.xfe.vth) v(xdut.xfe.quench_n) v(xdut.xfe.reset_g) v(det) v(xdut.rel) v(xdut.xfe.arm) v(code_seen) v(vdda) v(vddd) v(clk)
tran 0.1n $&stop
let edge = v(edge_photons)
let vth = v(xdut.xfe.vth)
let quench_n = v(xdut.xfe.quench_n)
let reset_g = v(xdut.xfe.reset_g)
let rel = v(xdut.rel)
let arm = v(xdut.xfe.arm)
let code = v(code_seen)
set wr_singlescale
set wr_vecnames
wrdata channel.dat photon edge anode vth quench_n reset_g det rel arm code vdda vddd clk
.endc
