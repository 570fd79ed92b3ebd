auchold release path against the next clock edge, code 1, T = 4 ns

.include ../spice/auchold.spice
.include sensor.sp

.param period=4n
.param photons=3
.param first_photon=210n
.param spacing={(6+1/3)*period}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* clock, power-down released at 5 ns, code 1
vclock clock_source 0 pulse(0 {vddd} 1n 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clk 50
vpd pd_source 0 pwl(0 {vddd} 5n {vddd} 5.5n 0)
rpd pd_source pd 1k
vhigh high 0 {vddd}
rcode0 high code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k
rcode4 0 code4 1k
rcode5 0 code5 1k

* channel, sensor and output load
xdut anode clk code0 code1 code2 code3 code4 code5 pd det vdda vddd 0 auchold
xs anode photon spad
xload det 0 0 vddd vddd det_out sky130_fd_sc_hd__buf_1

* photons a third of a period apart in phase, after the wake-up that the specification allows (200 ns)
vphoton photon 0 pulse(0 1 {first_photon} 20p 20p 100p {spacing} {photons})

.csparam period={period}
.csparam photons={photons}
.csparam stop={first_photon+(photons-1)*spacing+22n}

.control
set num_threads=1
save v(xdut.xlogic.det_sync_clock) v(xdut.rel) v(xdut.xfe.rel_hv) v(xdut.xfe.q) v(xdut.xlogic.det_sync_data) v(vdda) v(vddd)
tran 0.1n $&stop
let half = 0.5 * v(vddd)[0]
let half_a = 0.5 * v(vdda)[0]

* count the releases, one at wake-up and one for each photon
let points = length(time)
let rel_high = v(xdut.rel) gt half
let releases = floor(mean((rel_high[1,points-1] - rel_high[0,points-2]) gt 0) * (points - 1) + 0.5)
let expected = photons + 1
print releases expected

* A failed measure keeps its old value, so each one is preset to -1 and
* must land after the rise of rel that starts its search.
let missing = 0
let release_margin_ns = 1e3
let clock_to_rel_ns = 0
let ls_up_ns = 0
let latch_ns = 0
let ls_down_ns = 0
let k = 1
while k le releases
  let rel_at = -1
  meas tran rel_at when v(xdut.rel)=$&half rise=$&k
  let earlier = rel_at - period
  let edge_at = -1
  let next_at = -1
  let rel_hv_at = -1
  let q_at = -1
  let det_at = -1
  meas tran edge_at when v(xdut.xlogic.det_sync_clock)=$&half rise=1 from=$&earlier
  meas tran next_at when v(xdut.xlogic.det_sync_clock)=$&half rise=1 from=$&rel_at
  meas tran rel_hv_at when v(xdut.xfe.rel_hv)=$&half_a rise=1 from=$&rel_at
  meas tran q_at when v(xdut.xfe.q)=$&half_a fall=1 from=$&rel_hv_at
  meas tran det_at when v(xdut.xlogic.det_sync_data)=$&half fall=1 from=$&q_at
  if rel_at le 0
    let missing = missing + 1
  end
  if (edge_at le earlier) or (edge_at ge rel_at)
    let missing = missing + 1
  end
  if (next_at le rel_at) or (rel_hv_at le rel_at)
    let missing = missing + 1
  end
  if (q_at le rel_hv_at) or (det_at le q_at)
    let missing = missing + 1
  end

  * margin from det_in low at the flop's data pin to the edge after the one that set rel
  let margin = (next_at - det_at) * 1e9
  echo release $&k at $&rel_at s: margin $&margin ns
  if margin lt release_margin_ns
    let release_margin_ns = margin
  end
  let clock_to_rel_ns = max(clock_to_rel_ns, (rel_at - edge_at) * 1e9)
  let ls_up_ns = max(ls_up_ns, (rel_hv_at - rel_at) * 1e9)
  let latch_ns = max(latch_ns, (q_at - rel_hv_at) * 1e9)
  let ls_down_ns = max(ls_down_ns, (det_at - q_at) * 1e9)
  let k = k + 1
end

* report, with a stuck channel or a lost event failing the margin
if (releases ne expected) or (missing gt 0)
  let release_margin_ns = -1e3
end
print missing release_margin_ns
print clock_to_rel_ns ls_up_ns latch_ns ls_down_ns
.endc
.end
