Quench latch and switch driver in the anode loop

.include ../sensor.sp
.csparam vdd={vdd}

* feed the cells from their own source
vcell vdda_cell 0 {vdd}
vbench vdda 0 {vdd}
vlogic vddd 0 {vddd}

* place the photodiode, switches, latch and driver
xsensor anode photon spad
xswitches anode quench_n reset_g keep_g vdda_cell 0 anode_switches
xlatch cmp rel_hv pd_hv q q_n arm vdda_cell 0 quench_latch
xdriver q_n arm quench_n reset_g keep_g vdda_cell 0 switch_driver

* stand in for the comparator, tripping near 0.85 V at tt
xcmp_p1 cmp_n anode vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmp_n1 cmp_n anode 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmp_p2 cmp cmp_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_n2 cmp cmp_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccmp_n cmp_n 0 5f

* load q with the thick inverter of the down shifter
xdown_p q_down q vddd vddd sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdown_n q_down q 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq_load q 0 10f

* hold power-down until 10 ns and again from 380 ns
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 380n 0 380.2n {vdd})
rpd pd_src pd_hv 1k

* release with T = 4 ns at wake-up, T = 20 ns at 200 and 260 ns, and T = 4 ns at 300 and 340 ns
vrel rel_src 0 pwl(0 0
+ 20n 0 20.2n {vdd} 24n {vdd} 24.2n 0
+ 200n 0 200.2n {vdd} 220n {vdd} 220.2n 0
+ 260n 0 260.2n {vdd} 280n {vdd} 280.2n 0
+ 300n 0 300.2n {vdd} 304n {vdd} 304.2n 0
+ 340n 0 340.2n {vdd} 344n {vdd} 344.2n 0)
rrel rel_src rel_hv 1k

* send photons at 40, 210 and 290 ns, and one into the reset window after 300 ns
vphoton1 photon photon2 pulse(0 1 40n 20p 20p 100p 1)
vphoton2 photon2 photon3 pulse(0 1 210n 20p 20p 100p 1)
vphoton3 photon3 photon4 pulse(0 1 290n 20p 20p 100p 1)
vphoton4 photon4 0 pulse(0 1 1u 20p 20p 100p 1)

* track the smaller of the two gate drives
bgate_overlap overlap_v 0 v = min(v(vdda_cell) - v(quench_n), v(reset_g))

.save v(anode) v(cmp) v(q) v(q_n) v(arm) v(quench_n) v(reset_g) v(keep_g) v(rel_hv) v(overlap_v) i(vcell)

.control

* find the reset window, anode falling through 1 V after the release at 300 ns
tran 5p 310n 0 20p
meas tran window_time when v(anode)=1 fall=1 from=300n
let photon_time = window_time - 50p
alter @vphoton4[pulse] = [ 0 1 $&photon_time 20p 20p 100p 1 ]
echo "reset window photon at $&photon_time"

* run the whole sequence
tran 5p 420n 0 20p
let half = vdd / 2
let near_top = vdd - 0.1

* check power-down at the start
meas tran q_pd find v(q) at=9n
meas tran quench_pd find v(quench_n) at=9n
meas tran reset_pd find v(reset_g) at=9n
meas tran keep_pd find v(keep_g) at=9n
meas tran arm_pd find v(arm) at=9n
meas tran anode_pd find v(anode) at=9n
let pd_start_ok = (q_pd gt vdd - 0.05) and (quench_pd lt 0.05) and (reset_pd lt 0.05) and (keep_pd lt 0.05) and (arm_pd lt 0.05) and (anode_pd gt vdd - 0.1)
echo "power-down at start ok = $&pd_start_ok"

* time the wake-up release, T = 4 ns
let reset_t4_s = -1
meas tran reset_t4_s trig v(rel_hv) val=$&half rise=1 from=19n targ v(anode) val=0.05 fall=1 from=19n
let reset_t4_ns = reset_t4_s * 1e9
meas tran arm_wake find v(arm) at=35n
meas tran q_wake find v(q) at=35n
let wake_ok = (arm_wake gt vdd - 0.05) and (q_wake lt 0.05) and (reset_t4_ns gt 0)
echo "wake-up release re-armed = $&wake_ok"

* time the quench of the first photon
let quench_s = -1
meas tran quench_s trig v(cmp) val=$&half rise=1 from=39n targ v(quench_n) val=$&half fall=1 from=39n
let quench_ns = quench_s * 1e9
let quench_anode_s = -1
meas tran quench_anode_s when v(anode)=$&near_top rise=1 from=40n
let quench_anode_ns = quench_anode_s * 1e9 - 40
echo "first photon quenched, anode at vdda - 0.1 V after $&quench_anode_ns ns"

* time the arm delay, arm rising to reset_g falling after the wake-up release
let arm_delay_s = -1
meas tran arm_delay_s trig v(arm) val=$&half rise=1 from=19n targ v(reset_g) val=$&half fall=1 from=19n
let arm_delay_ns = arm_delay_s * 1e9

* check the long hold-off
meas tran q_hold_min min v(q) from=42n to=200n
meas tran anode_hold_min min v(anode) from=45n to=200n
let holdoff_ok = (q_hold_min gt vdd - 0.05) and (anode_hold_min gt vdd - 0.1)
echo "hold-off from 42 to 200 ns ok = $&holdoff_ok"

* time the release with T = 20 ns
let reset_t20_s = -1
meas tran reset_t20_s trig v(rel_hv) val=$&half rise=1 from=199n targ v(anode) val=0.05 fall=1 from=199n
let reset_t20_ns = reset_t20_s * 1e9

* check the photon 10 ns into the release, held until 260 ns
meas tran q_lock_min min v(q) from=215n to=260n
meas tran arm_lock_max max v(arm) from=215n to=260n
let lockout_ok = (q_lock_min gt vdd - 0.05) and (arm_lock_max lt 0.05) and (reset_t20_ns gt 0)
echo "photon inside a 20 ns release held ok = $&lockout_ok"

* check the release at 260 ns and the photon at 290 ns
meas tran arm_t20 find v(arm) at=289n
meas tran q_t20 find v(q) at=295n
let quench2_s = -1
meas tran quench2_s trig v(cmp) val=$&half rise=1 from=289n targ v(quench_n) val=$&half fall=1 from=289n
let quench2_ns = quench2_s * 1e9
let rearm_t20_ok = (arm_t20 gt vdd - 0.05) and (q_t20 gt vdd - 0.05) and (quench2_ns gt 0)
echo "re-armed after a 20 ns release and quenched again = $&rearm_t20_ok"

* check the photon in the reset window, quenched and then re-armed
meas tran anode_window find v(anode) at=338n
meas tran q_window find v(q) at=338n
let reset_t4_again_s = -1
meas tran reset_t4_again_s trig v(rel_hv) val=$&half rise=1 from=339n targ v(anode) val=0.05 fall=1 from=339n
let reset_t4_again_ns = reset_t4_again_s * 1e9
meas tran arm_rearm find v(arm) at=375n
meas tran q_rearm find v(q) at=375n
meas tran anode_rearm find v(anode) at=375n
let window_ok = (anode_window gt vdd - 0.1) and (q_window gt vdd - 0.05) and (reset_t4_again_ns gt 0) and (arm_rearm gt vdd - 0.05) and (q_rearm lt 0.05) and (anode_rearm lt 0.05)
echo "reset window photon quenched and re-armed = $&window_ok"

* check the armed state before power-down
meas tran quench_armed find v(quench_n) at=375n
meas tran reset_armed find v(reset_g) at=375n
meas tran keep_armed find v(keep_g) at=375n
let armed_ok = (quench_armed gt vdd - 0.05) and (reset_armed lt 0.05) and (keep_armed gt vdd - 0.05)
echo "armed gates ok = $&armed_ok"

* check power-down at the end
meas tran q_pd2 find v(q) at=395n
meas tran quench_pd2 find v(quench_n) at=395n
meas tran reset_pd2 find v(reset_g) at=395n
meas tran keep_pd2 find v(keep_g) at=395n
meas tran arm_pd2 find v(arm) at=395n
meas tran anode_pd2 find v(anode) at=395n
let pd_end_ok = (q_pd2 gt vdd - 0.05) and (quench_pd2 lt 0.05) and (reset_pd2 lt 0.05) and (keep_pd2 lt 0.05) and (arm_pd2 lt 0.05) and (anode_pd2 gt vdd - 0.1)
echo "power-down at end ok = $&pd_end_ok"

* check break-before-make, counting a gate as on past 0.5 V of drive
meas tran overlap_max max v(overlap_v) from=0 to=420n
let overlap = overlap_max gt 0.5

* check the latch node and the anode stay near the rails, power-down edges left out
meas tran q_n_peak max v(q_n) from=11n to=379n
meas tran anode_low min v(anode) from=0 to=420n
let q_n_over_v = q_n_peak - vdd
let anode_under_v = -anode_low

* measure the idle currents of the cells
meas tran armed_amps avg i(vcell) from=365n to=378n
meas tran quenched_amps avg i(vcell) from=100n to=190n
meas tran pd_amps avg i(vcell) from=400n to=420n
let armed_ua = abs(armed_amps) * 1e6
let quenched_ua = abs(quenched_amps) * 1e6
let pd_ua = abs(pd_amps) * 1e6
let idle_ok = (armed_ua lt 1) and (quenched_ua lt 1) and (pd_ua lt 1)
echo "idle currents below 1 uA = $&idle_ok"

* report the worst reset and the failed checks
let reset_pair_ns = (reset_t4_ns + reset_t20_ns + abs(reset_t4_ns - reset_t20_ns)) / 2
let reset_ns = (reset_pair_ns + reset_t4_again_ns + abs(reset_pair_ns - reset_t4_again_ns)) / 2
let failures = (pd_start_ok eq 0) + (wake_ok eq 0) + (quench_ns lt 0) + (holdoff_ok eq 0) + (lockout_ok eq 0) + (rearm_t20_ok eq 0) + (window_ok eq 0) + (armed_ok eq 0) + (pd_end_ok eq 0) + (idle_ok eq 0) + overlap
print quench_ns quench2_ns quench_anode_ns reset_t4_ns reset_t20_ns reset_t4_again_ns reset_ns arm_delay_ns
print overlap_max overlap q_n_over_v anode_under_v armed_ua quenched_ua pd_ua failures
.endc
.end
