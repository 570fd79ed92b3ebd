level shifters ls_up and ls_down

* Supplies
* The drivers and the loads have their own supplies, so the shifter
* currents can be read alone.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdrive vdrive 0 {vddd}
vdrive_hv vdrive_hv 0 {vdd}
vload vload 0 {vdd}
vss vss 0 0

* Logic-side drive, kit buffers standing in for the rel flop and the pd input
vup source_up 0 pulse(0 {vddd} 1n 0.2n 0.2n 9.8n 20n)
rup source_up drive_up 50
xdrive_rel drive_up vss vss vdrive vdrive in_up sky130_fd_sc_hd__buf_1
xdrive_pd drive_up vss vss vdrive vdrive in_pd sky130_fd_sc_hd__buf_1

* Shifters up, rel load on one, pd loads on the other
xup_rel in_up rel_hv rel_hv_b vddd vdda vss ls_up
xup_pd in_pd pd_hv pd_hv_b vddd vdda vss ls_up

* Load stand-ins, thick inverters of about 30 fF and 60 fF
xload_rel_n rel_load rel_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xload_rel_p rel_load rel_hv vload vload sky130_fd_pr__pfet_g5v0d10v5 W=7 L=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_pd_n pd_load pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=7 L=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_pd_p pd_load pd_hv vload vload sky130_fd_pr__pfet_g5v0d10v5 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xload_pdb_n pdb_load pd_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=7 L=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_pdb_p pdb_load pd_hv_b vload vload sky130_fd_pr__pfet_g5v0d10v5 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Analog-side drive, a thick inverter standing in for the latch output
vdown source_down 0 pulse({vdd} 0 1n 0.2n 0.2n 9.8n 20n)
rdown source_down drive_down 50
xdrive_down_n in_down drive_down vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_down_p in_down drive_down vdrive_hv vdrive_hv sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Shifter down into a kit flop D input
xdown in_down q_lv vddd vss ls_down
xflop vss q_lv vdrive vss vss vdrive vdrive flop_q sky130_fd_sc_hd__dfrtp_1

.csparam half_a={vdd/2}
.csparam half_d={vddd/2}
.csparam low_a={0.1*vdd}
.csparam high_a={0.9*vdd}
.csparam low_d={0.1*vddd}
.csparam high_d={0.9*vddd}

.control
set num_threads=1
save in_up in_pd rel_hv rel_hv_b pd_hv pd_hv_b in_down q_lv vdda#branch vddd#branch
tran 5p 22n

* Measure ls_up delays, both edges and both outputs
meas tran up_rel_rise trig v(in_up) val=$&half_d rise=1 targ v(rel_hv) val=$&half_a rise=1
meas tran up_rel_fall trig v(in_up) val=$&half_d fall=1 targ v(rel_hv) val=$&half_a fall=1
meas tran up_relb_fall trig v(in_up) val=$&half_d rise=1 targ v(rel_hv_b) val=$&half_a fall=1
meas tran up_relb_rise trig v(in_up) val=$&half_d fall=1 targ v(rel_hv_b) val=$&half_a rise=1
meas tran up_pd_rise trig v(in_pd) val=$&half_d rise=1 targ v(pd_hv) val=$&half_a rise=1
meas tran up_pd_fall trig v(in_pd) val=$&half_d fall=1 targ v(pd_hv) val=$&half_a fall=1
meas tran up_pdb_fall trig v(in_pd) val=$&half_d rise=1 targ v(pd_hv_b) val=$&half_a fall=1
meas tran up_pdb_rise trig v(in_pd) val=$&half_d fall=1 targ v(pd_hv_b) val=$&half_a rise=1

* Measure ls_down delays
meas tran down_rise trig v(in_down) val=$&half_a rise=1 targ v(q_lv) val=$&half_d rise=1
meas tran down_fall trig v(in_down) val=$&half_a fall=1 targ v(q_lv) val=$&half_d fall=1

* Check settled levels
meas tran rel_high find v(rel_hv) at=10.8n
meas tran rel_low find v(rel_hv) at=20.8n
meas tran relb_low find v(rel_hv_b) at=10.8n
meas tran relb_high find v(rel_hv_b) at=20.8n
meas tran pd_high find v(pd_hv) at=10.8n
meas tran pd_low find v(pd_hv) at=20.8n
meas tran pdb_low find v(pd_hv_b) at=10.8n
meas tran pdb_high find v(pd_hv_b) at=20.8n
meas tran q_high find v(q_lv) at=10.8n
meas tran q_low find v(q_lv) at=20.8n

* Measure static supply current in both states
meas tran ia_high avg i(vdda) from=8n to=10.8n
meas tran id_high avg i(vddd) from=8n to=10.8n
meas tran ia_low avg i(vdda) from=18n to=20.8n
meas tran id_low avg i(vddd) from=18n to=20.8n

* Report
let up_rel_rise_ns = up_rel_rise * 1e9
let up_rel_fall_ns = up_rel_fall * 1e9
let up_pd_rise_ns = up_pd_rise * 1e9
let up_pd_fall_ns = up_pd_fall * 1e9
let up_pdb_rise_ns = up_pdb_rise * 1e9
let up_pdb_fall_ns = up_pdb_fall * 1e9
let up_relb_rise_ns = up_relb_rise * 1e9
let up_relb_fall_ns = up_relb_fall * 1e9
let up_delay_ns = max(max(max(up_rel_rise_ns, up_rel_fall_ns), max(up_relb_rise_ns, up_relb_fall_ns)), max(max(up_pd_rise_ns, up_pd_fall_ns), max(up_pdb_rise_ns, up_pdb_fall_ns)))
let down_rise_ns = down_rise * 1e9
let down_fall_ns = down_fall * 1e9
let down_delay_ns = max(down_rise_ns, down_fall_ns)
let bad_a = (rel_high lt high_a) + (rel_low gt low_a) + (relb_high lt high_a) + (relb_low gt low_a) + (pd_high lt high_a) + (pd_low gt low_a) + (pdb_high lt high_a) + (pdb_low gt low_a)
let bad_levels = bad_a + (q_high lt high_d) + (q_low gt low_d)
let static_ua = max(abs(ia_high) + abs(id_high), abs(ia_low) + abs(id_low)) * 1e6
print up_rel_rise_ns up_rel_fall_ns up_relb_rise_ns up_relb_fall_ns
print up_pd_rise_ns up_pd_fall_ns up_pdb_rise_ns up_pdb_fall_ns
print up_delay_ns down_rise_ns down_fall_ns down_delay_ns bad_levels static_ua
.endc
.end
