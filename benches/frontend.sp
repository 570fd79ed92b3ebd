auchold front end, quench and reset at T = 4 ns and 20 ns

* Leaf cells not given by the configuration: signoff drops the copies of the cells that it gives
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/quench_latch.spice
.include ../build/xschem/switch_driver.spice
.include ../build/xschem/anode_switches.spice
.include ../build/xschem/ls_up.spice
.include ../build/xschem/ls_down.spice
.include ../spice/frontend.spice
.include sensor.sp

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* power-down, then releases of one period: T = 4 ns up to 350 ns, 20 ns after
vpd pd_source 0 pwl(0 {vddd} 5n {vddd} 5.5n 0)
rpd pd_source pd 1k
vrel rel_source 0 pwl(0 0
+ 100n 0 100.2n {vddd} 104n {vddd} 104.2n 0
+ 200n 0 200.2n {vddd} 204n {vddd} 204.2n 0
+ 250n 0 250.2n {vddd} 254n {vddd} 254.2n 0
+ 300n 0 300.2n {vddd} 304n {vddd} 304.2n 0
+ 400n 0 400.2n {vddd} 420n {vddd} 420.2n 0
+ 450n 0 450.2n {vddd} 470n {vddd} 470.2n 0
+ 500n 0 500.2n {vddd} 520n {vddd} 520.2n 0
+ 550n 0 550.2n {vddd} 570n {vddd} 570.2n 0)
rrel rel_source rel 1k

* front end, sensor, and the synchroniser flops as load
xdut anode rel pd det_in ready_in vdda vddd 0 frontend
xs anode photon spad
xdet_load 0 det_in vddd 0 0 vddd vddd det_q sky130_fd_sc_hd__dfrtp_1
xready_load 0 ready_in vddd 0 0 vddd vddd ready_q sky130_fd_sc_hd__dfrtp_1

* photons on an armed anode, the second 10 ns into a 20 ns release
vplain plain 0 pwl(0 0 150n 0 150.02n 1 150.12n 1 150.14n 0 350n 0 350.02n 1 350.12n 1 350.14n 0
+ 460n 0 460.02n 1 460.12n 1 460.14n 0)

* photons about 0.2 ns after the reset gate falls (after the releases at 200 ns and 400 ns)
ereset reset_copy 0 xdut.reset_g 0 1
rlate1 reset_copy reset_late1 1k
clate1 reset_late1 0 0.2p
rlate2 reset_copy reset_late2 1k
clate2 reset_late2 0 0.4p
vafter after_window 0 pwl(0 0 200n 0 200.1n 1 215n 1 215.1n 0 400n 0 400.1n 1 415n 1 415.1n 0)
bafter after_reset 0 v = v(after_window) * 0.25 * (1 + tanh((0.5*v(vdda) - v(reset_late1)) / 0.05)) * (1 + tanh((v(reset_late2) - 0.5*v(vdda)) / 0.05))

* photons as the falling anode passes 1 V (inside the reset window at 250 ns and 500 ns)
* The 0.3 ns lag of anode_late sets the photon's width, so that the 0.1 ns step resolves it.
eanode anode_copy 0 anode 0 1
ranode anode_copy anode_late 1k
canode anode_late 0 0.3p
vinside inside_window 0 pwl(0 0 250n 0 250.1n 1 258n 1 258.1n 0 500n 0 500.1n 1 508n 1 508.1n 0)
binside inside_reset 0 v = v(inside_window) * 0.25 * (1 + tanh((1.0 - v(anode)) / 0.02)) * (1 + tanh((v(anode_late) - 1.0) / 0.02))

bphoton photon 0 v = v(plain) + v(after_reset) + v(inside_reset)

.control
save v(photon) v(anode) v(xdut.vth) v(xdut.cmp) v(xdut.quench_n) v(xdut.reset_g) v(xdut.q) v(rel) v(det_in) v(vdda) v(vddd)
tran 100p 600n
let vth = v(xdut.vth)
let cmp = v(xdut.cmp)
let quench_n = v(xdut.quench_n)
let reset_g = v(xdut.reset_g)
let q = v(xdut.q)
set wr_singlescale
set wr_vecnames
wrdata frontend.dat photon anode vth cmp quench_n reset_g q rel det_in vdda vddd
.endc
.end
