* auchold front end timing for the model

* The including deck gives the models, the cells, the front end and the sensor.

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* power-down released at 5 ns, the wake-up's release at 100 ns, then one photon at 150 ns and its
* release of one period at 180 ns
vpd pd_source 0 pwl(0 {vddd} 5n {vddd} 5.5n 0)
rpd pd_source pd 1k
vphoton photon 0 pwl(0 0 150n 0 150.02n 1 150.12n 1 150.14n 0)
vrel rel_source 0 pwl(0 0 100n 0 100.2n {vddd} 104n {vddd} 104.2n 0 180n 0 180.2n {vddd} 184n {vddd} 184.2n 0)
rrel rel_source rel 1k

* front end, sensor, and the synchroniser flops as load
xdut anode rel pd det_in ready_in vdda vddd 0 frontend
xs anode photon spad
xdet_load 0 det_in vddd 0 0 vddd vddd det_q sky130_fd_sc_hd__dfrtp_1
xready_load 0 ready_in vddd 0 0 vddd vddd ready_q sky130_fd_sc_hd__dfrtp_1

* keeper: a copy of the switches with its gates copied from the front end and its anode held at 0.1 V
equench quench_copy 0 xdut.quench_n 0 1
ereset reset_copy 0 xdut.reset_g 0 1
ekeep keep_copy 0 xdut.keep_g 0 1
vprobe probe 0 0.1
xprobe probe quench_copy reset_copy keep_copy vdda 0 anode_switches

.control
set num_threads=1
save v(pd) v(ready_in) v(photon) v(anode) v(xdut.vth) v(xdut.cmp) v(xdut.quench_n) v(xdut.reset_g) v(xdut.rel_hv)
+ v(rel) v(det_in) v(vdda) v(vddd) i(vprobe)
tran 0.1n 200n
let half = 0.5 * v(vddd)[0]
let half_a = 0.5 * v(vdda)[0]
let supply = v(vdda)[0]
let top = supply - 0.3
let over = v(anode) - v(xdut.vth)

* Preset every event to -1: a failed measure keeps an older value.
let pd_at = -1
let ready_at = -1
let photon_at = -1
let anode_at = -1
let cmp_at = -1
let quench_at = -1
let det_at = -1
let low_at = -1
let high_at = -1
let rel_at = -1
let rel_hv_at = -1
let clear_at = -1
let reset_at = -1
let fall_at = -1
let det_fall_at = -1
let rearm_at = -1

* wake-up and the armed state
meas tran pd_at when v(pd)=$&half fall=1
meas tran ready_at when v(ready_in)=$&half rise=1 from=$&pd_at
meas tran vth find v(xdut.vth) at=145n
meas tran keeper_current avg i(vprobe) from=125n to=145n

* photon to quench and detection
meas tran photon_at when v(photon)=0.5 rise=1
meas tran anode_at when over=0 rise=1 from=$&photon_at
meas tran cmp_at when v(xdut.cmp)=$&half_a rise=1 from=$&photon_at
meas tran quench_at when v(xdut.quench_n)=$&half_a fall=1 from=$&photon_at
meas tran det_at when v(det_in)=$&half rise=1 from=$&photon_at
meas tran low_at when v(anode)=2.2 rise=1 from=$&photon_at
meas tran high_at when v(anode)=$&top rise=1 from=$&photon_at

* release to reset and re-arm
meas tran rel_at when v(rel)=$&half rise=2
meas tran rel_hv_at when v(xdut.rel_hv)=$&half_a rise=1 from=$&rel_at
meas tran clear_at when v(xdut.quench_n)=$&half_a rise=1 from=$&rel_at
meas tran reset_at when v(xdut.reset_g)=$&half_a rise=1 from=$&rel_at
meas tran reset_from find v(anode) at=$&reset_at
meas tran fall_at when over=0 fall=1 from=$&rel_at
meas tran det_fall_at when v(det_in)=$&half fall=1 from=$&rel_at
meas tran rearm_at when v(xdut.reset_g)=$&half_a fall=1 from=$&fall_at

* check the order of the events
let missing = 0
if (pd_at le 0) or (ready_at le pd_at) or (ready_at ge 100n) or (photon_at le ready_at)
  let missing = missing + 1
end
if (anode_at le photon_at) or (cmp_at le anode_at) or (quench_at le cmp_at) or (det_at le cmp_at)
  let missing = missing + 1
end
if (low_at le quench_at) or (high_at le low_at) or (rel_at le high_at)
  let missing = missing + 1
end
if (rel_hv_at le rel_at) or (clear_at le rel_hv_at) or (reset_at le clear_at)
  let missing = missing + 1
end
if (fall_at le reset_at) or (det_fall_at le rel_hv_at) or (rearm_at le fall_at)
  let missing = missing + 1
end
print missing

* print the events for the model bench
print vth keeper_current reset_from
print pd_at ready_at photon_at anode_at cmp_at quench_at det_at low_at high_at
print rel_at rel_hv_at clear_at reset_at fall_at det_fall_at rearm_at
.endc
