* auchold channel at one code, T = 4 ns

* The including deck gives the models, the cells, auchold and the sensor. It sets .param code,
* calibrate (0 or 1), the window of the photon after a reset (after_on, after_from, after_to) and
* woken: 0 for the wake-up run, which releases pd at 5 ns, and 1 for a run that starts from the
* woken channel's state as its operating point (channel_run.tcl seeds it with .nodeset) and keeps
* pd low. It drives the nodes spread and edge_photons with the photons of its share of the slots,
* and .param start gives the first slot: 200 ns after pd in the wake-up run's time, 4 ns in a
* woken run's, whose time 0 is the wake-up run's 196 ns.

* schedule
.param period=4n
.param slot={(code+6)*period}

* code bits
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* clock, power-down and code through their source impedances
vclock clock_source 0 pulse(0 {vddd} 1n 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clk 50
vpd pd_source 0 pwl(0 {(1-woken)*vddd} 5n {(1-woken)*vddd} 5.5n 0)
rpd pd_source pd 1k
vcode0 code0_source 0 {bit0*vddd}
vcode1 code1_source 0 {bit1*vddd}
vcode2 code2_source 0 {bit2*vddd}
vcode3 code3_source 0 {bit3*vddd}
vcode4 code4_source 0 {bit4*vddd}
vcode5 code5_source 0 {bit5*vddd}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k

* channel, sensor and output load
xdut anode clk code0 code1 code2 code3 code4 code5 pd det vdda vddd 0 auchold
xs anode photon spad
xload det 0 0 vddd vddd det_out sky130_fd_sc_hd__buf_1

* calibration photon, as long after the wake-up as the first photon of a share
vcalibrate calibration 0 pulse(0 {calibrate} {start+3n} 20p 20p 100p 1 1)

* photon about 0.2 ns after the reset gate falls, inside the window after_from to after_to if after_on
ereset reset_copy 0 xdut.xfe.reset_g 0 1
rlate1 reset_copy reset_late1 1k
clate1 reset_late1 0 0.2p
rlate2 reset_copy reset_late2 1k
clate2 reset_late2 0 0.4p
vwindow window 0 pwl(0 0 {after_from} 0 {after_from+0.1n} {after_on} {after_to} {after_on} {after_to+0.1n} 0)
btrigger after_reset 0 v = v(window) * 0.25 * (1 + tanh((0.5*v(vdda) - v(reset_late1)) / 0.05)) * (1 + tanh((v(reset_late2) - 0.5*v(vdda)) / 0.05))
bphoton photon 0 v = v(spread) + v(edge_photons) + v(after_reset) + v(calibration)

* code seen by the channel
bcode code_seen 0 v = u(v(code0) - 0.5*v(vddd)) + 2*u(v(code1) - 0.5*v(vddd)) + 4*u(v(code2) - 0.5*v(vddd))
+ + 8*u(v(code3) - 0.5*v(vddd)) + 16*u(v(code4) - 0.5*v(vddd)) + 32*u(v(code5) - 0.5*v(vddd))

.csparam period={period}
