auchold in power-down with the clock running

.include ../spice/auchold.spice
.include sensor.sp

* Every device evaluated at every step: device bypass, which the configuration turns on for speed,
* reuses a device's last currents while its voltages hardly move, and moved the nA averages here
* by up to 10% at ff_hot.
.option bypass=0

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* clock at 4 ns, power-down held, code 30
vclock clock_source 0 pulse(0 {vddd} 1n 0.2n 0.2n 1.8n 4n)
rclock clock_source clk 50
vpd pd_source 0 {vddd}
rpd pd_source pd 1k
vhigh high 0 {vddd}
rcode0 0 code0 1k
rcode1 high code1 1k
rcode2 high code2 1k
rcode3 high code3 1k
rcode4 high code4 1k
rcode5 0 code5 1k

* channel, sensor with no photon, output load
xdut anode clk code0 code1 code2 code3 code4 code5 pd det vdda vddd 0 auchold
xs anode dark spad
vdark dark 0 0
xload det 0 0 vddd vddd det_out sky130_fd_sc_hd__buf_1

.control
* supply current, averaged over 50 clock periods
save i(vvdda) i(vvddd)
tran 0.1n 400n
meas tran analog avg i(vvdda) from=200n to=400n
meas tran logic avg i(vvddd) from=200n to=400n
let pd_current_ua = -(analog + logic) * 1e6
let analog_ua = -analog * 1e6
let logic_ua = -logic * 1e6
print pd_current_ua analog_ua logic_ua

* every node voltage at the end, for the floating-node count, with the first run's 0.1 ns step
* given outright: left out, ngspice takes a fiftieth of the saved span, 10 ps
reset
save all
tran 0.1n 400n 399.5n 0.1n
set filetype=ascii
write powerdown.raw
.endc
.end
