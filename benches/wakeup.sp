auchold wake-up from power-down at T = 4 ns and 20 ns

.include ../spice/auchold.spice
.include sensor.sp

.param period=4n

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* clock, power-down released at 5 ns, code 30
vclock clock_source 0 pulse(0 {vddd} 1n 0.2n 0.2n {period/2-0.2n} {period})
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
let runs = 0
let stop_time = 400e-9
while runs lt 2
  if runs eq 1
    alterparam period=20n
    reset
    let stop_time = 800e-9
  end
  save v(pd) v(xdut.xfe.arm) v(anode) v(xdut.rel) v(det) v(vdda) v(vddd)
  tran 0.1n $&stop_time
  let high = 0.5 * v(vdda)[0]
  let low = 0.5 * v(vddd)[0]
  meas tran released when v(pd)=$&low fall=1
  meas tran armed when v(xdut.xfe.arm)=$&high rise=1 from=$&released
  meas tran reset_at when v(anode)=0.05 fall=1 from=$&released

  * wake-up ends once the arm flag is set and the anode is reset
  let done = armed
  if reset_at gt armed
    let done = reset_at
  end
  let wake_ns = (done - released) * 1e9
  print wake_ns

  * every release after the first, and every det pulse, is spurious
  * The edge counts are rounded, because a mean times the number of points
  * can come out as 0.9999999999999999 for one edge.
  let points = length(time)
  let rel_high = v(xdut.rel) gt low
  let det_high = v(det) gt low
  let rel_edges = floor(mean((rel_high[1,points-1] - rel_high[0,points-2]) gt 0) * (points - 1) + 0.5)
  let det_edges = floor(mean((det_high[1,points-1] - det_high[0,points-2]) gt 0) * (points - 1) + 0.5)
  let spurious_counts = rel_edges - 1 + det_edges
  if rel_edges lt 1
    let spurious_counts = 1 + det_edges
  end
  print spurious_counts
  let runs = runs + 1
end
.endc
.end
