hold-off logic on kit cell transistors

.param period=4n
.param edge0=1.1n
.param photon={edge0 + 15*period + 1.2n}

* Supplies
* The front-end stand-ins and the loads have their own supply, so vddd
* carries the logic current alone.
vddd vddd 0 {vddd}
vfront vfront 0 {vddd}
vdda vdda 0 {vdd}
vss vss 0 0

* Clock, power-down and code
vclk clk_source 0 pulse(0 {vddd} 1n 0.2n 0.2n {period/2 - 0.2n} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vddd} 10n {vddd} 10.2n 0)
rpd pd_source pd 50
vcode_low code_low 0 0
vcode_high code_high 0 {vddd}
rcode0 code_high code0 1k
rcode1 code_high code1 1k
rcode2 code_low code2 1k
rcode3 code_low code3 1k
rcode4 code_low code4 1k
rcode5 code_low code5 1k

* Photons
vphoton photon 0 pwl(0 0 {photon} 0 {photon + 20p} 1 {photon + 120p} 1 {photon + 140p} 0)

* Front-end stand-in
* q is set by a photon or pd and cleared by rel delayed through a line, so
* det_in falls about 2.5 ns after rel rises, with ls_down in the path.
tdelay rel 0 rel_late 0 z0=100k td=2.1n
rdelay rel_late 0 100k
bstate 0 state i = ((v(photon) > 0.5 || v(pd) > {vddd/2}) ? 1 : (v(rel_late) > {vddd/4} ? 0 : v(state))) / 1k - v(state) / 1k
cstate state 0 10f
bq q_hv 0 v = {vdd} * v(state)
rq q_hv q 50
xdown_q q det_in vfront vss ls_down
vready ready_source 0 pwl(0 0 30n 0 30.2n {vdd})
rready ready_source ready 50
xdown_ready ready ready_in vfront vss ls_down

* Logic under test
xlogic clk code0 code1 code2 code3 code4 code5 pd det_in ready_in rel det vddd vss holdoff_logic

* Loads, rel into ls_up and det into a kit buffer
xrel_up rel rel_hv rel_hv_b vfront vdda vss ls_up
xdet_load det vss vss vfront vfront det_buffered sky130_fd_sc_hd__buf_1

.csparam half_d={vddd/2}
.csparam period_s={period}
.csparam edge0_s={edge0}
.csparam photon_s={photon}

.control
set num_threads=1
save clk pd det_in ready_in rel det vddd#branch
tran 50p 95n

* Measure the wake-up
meas tran pd_fall when v(pd)=$&half_d fall=1
meas tran wake_rel when v(rel)=$&half_d rise=1
meas tran wake_det_max max v(det) from=0 to=55n
meas tran pd_current avg i(vddd) from=3n to=9.5n
meas tran armed_current avg i(vddd) from=50n to=58n

* Measure code 3
meas tran det3 when v(det_in)=$&half_d rise=1 td=$&photon_s
meas tran rel3 when v(rel)=$&half_d rise=1 td=$&photon_s
meas tran rel3_fall when v(rel)=$&half_d fall=1 td=$&photon_s
meas tran det3_fall when v(det)=$&half_d fall=1 td=$&photon_s

* Report periods from the clock edge before det_in
let wake_periods = (wake_rel - pd_fall) / period_s
let edge3 = edge0_s + 15 * period_s
let holdoff3_periods = floor((rel3 - edge3) / period_s)
let det3_to_rel3_periods = (rel3 - det3) / period_s
let rel3_width_periods = (rel3_fall - rel3) / period_s
let det_fall_after_rel_ns = (det3_fall - rel3) * 1e9
let pd_current_ua = abs(pd_current) * 1e6
let armed_current_ua = abs(armed_current) * 1e6
print wake_periods wake_det_max holdoff3_periods det3_to_rel3_periods rel3_width_periods det_fall_after_rel_ns
print pd_current_ua armed_current_ua
.endc
.end
