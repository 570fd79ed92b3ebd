auchold armed with the clock running and no photon

.include ../spice/auchold.spice
.include sensor.sp

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* clock at 4 ns, power-down released at 5 ns, code 30
vclock clock_source 0 pulse(0 {vddd} 1n 0.2n 0.2n 1.8n 4n)
rclock clock_source clk 50
vpd pd_source 0 pwl(0 {vddd} 5n {vddd} 5.5n 0)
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
save i(vvdda) i(vvddd) v(xdut.xfe.arm) v(anode) v(vdda)
tran 0.1n 500n
meas tran arm_start find v(xdut.xfe.arm) at=300n
meas tran arm_end find v(xdut.xfe.arm) at=500n
meas tran anode_end find v(anode) at=500n
meas tran analog avg i(vvdda) from=300n to=500n
meas tran logic avg i(vvddd) from=300n to=500n
let half = 0.5 * v(vdda)[0]
* print the current only for a channel that is armed over the whole window
if arm_start gt half
  if arm_end gt half
    if anode_end lt 0.05
      let armed_current_ua = -(analog + logic) * 1e6
      let analog_ua = -analog * 1e6
      let logic_ua = -logic * 1e6
      print armed_current_ua analog_ua logic_ua
    end
  end
end
.endc
.end
