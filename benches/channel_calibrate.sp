* Channel calibration: one photon on the woken channel, timed to the synchroniser's clock pin

.control
set num_threads=1
save v(photon) v(anode) v(xdut.xfe.vth) v(xdut.det_in) v(clk) v(xdut.xlogic.det_sync_data) v(xdut.xlogic.det_sync_clock) v(xdut.rel) v(vddd)
tran 0.1n $&stop

* time the photon, its anode crossing and det_in
let half = 0.5 * v(vddd)[0]
let over = v(anode) - v(xdut.xfe.vth)
meas tran photon_at when v(photon)=0.5 rise=1
meas tran anode_at when over=0 rise=1 from=$&photon_at
meas tran det_at when v(xdut.det_in)=$&half rise=1 from=$&photon_at

* find the clock edge that samples det_in, at the flop and at the port
meas tran pin_at when v(xdut.xlogic.det_sync_clock)=$&half rise=1 from=$&det_at
let port_from = pin_at - 0.75 * period
meas tran port_at when v(clk)=$&half rise=1 from=$&port_from
print photon_at anode_at det_at pin_at port_at

* time the release that the photon's count sets, from its edge at the port
meas tran rel_at when v(xdut.rel)=$&half rise=1 from=$&pin_at
let rel_from = rel_at - period
meas tran rel_port_at when v(clk)=$&half rise=1 from=$&rel_from
print rel_at rel_port_at

* write the flop's data and clock for the sampling run
let sync_data = v(xdut.xlogic.det_sync_data)
let sync_clock = v(xdut.xlogic.det_sync_clock)
set wr_singlescale
set wr_vecnames
wrdata sampling.dat sync_data sync_clock
.endc
