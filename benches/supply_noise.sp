auchold front end, armed, with a square wave on vdda

.include ../spice/frontend.spice
.include sensor.sp

* 200 mV peak to peak at 25 MHz with 1 ns edges, centred on vdd, from 200 ns
vvdda vdda 0 pulse({vdd-0.1} {vdd+0.1} 200n 1n 1n 19n 40n)
vvddd vddd 0 {vddd}

* power-down, then one release to arm the channel
vpd pd_source 0 pwl(0 {vddd} 5n {vddd} 5.5n 0)
rpd pd_source pd 1k
vrel rel_source 0 pwl(0 0 100n 0 100.2n {vddd} 104n {vddd} 104.2n 0)
rrel rel_source rel 1k

* front end, sensor with no photon, and the synchroniser flops as load
xdut anode rel pd det_in ready_in vdda vddd 0 frontend
xs anode dark spad
vdark dark 0 0
xdet_load 0 det_in vddd 0 0 vddd vddd det_q sky130_fd_sc_hd__dfrtp_1
xready_load 0 ready_in vddd 0 0 vddd vddd ready_q sky130_fd_sc_hd__dfrtp_1

.control
save v(xdut.cmp) v(xdut.q) v(det_in) v(anode) v(vdda)
* The ripple is flat between its 1 ns edges, so the step may grow to 0.5 ns there: at ff_hot this gave
* the same cmp and anode peaks within 0.04 mV in a third of the time.
tran 0.1n 2.2u 0 0.5n
let half = 0.5 * v(vdda)[0]
meas tran cmp_peak max v(xdut.cmp) from=200n to=2.2u
meas tran anode_peak max v(anode) from=200n to=2.2u
* count q rising during the ripple; a channel left unarmed counts too
let points = length(time)
let above = (v(xdut.q) gt half) * (time gt 200n)
let step = above[1,points-1] - above[0,points-2]
let false_triggers = mean(step gt 0) * (points - 1)
let cmp_peak_mv = cmp_peak * 1000
let anode_peak_mv = anode_peak * 1000
print cmp_peak_mv anode_peak_mv
print false_triggers
.endc
.end
