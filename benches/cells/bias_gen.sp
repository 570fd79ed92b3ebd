bias generator block bench
.csparam vdd={vdd}
.option method=gear

* power the cells
vsupply vdda 0 {vdd}
vbias_meter vdda vdda_bias 0
vload_meter vdda vdda_load 0
vlogic vddd 0 {vddd}

* release power-down at 20 ns and assert it again at 300 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 300n 0 300.5n {vdd})
vpd_b pd_b_source 0 pwl(0 0 20n 0 20.5n {vdd} 300n {vdd} 300.5n 0)
rpd pd_source pd_hv 1k
rpd_b pd_b_source pd_hv_b 1k

xdut pd_hv pd_hv_b vth pbias nbias ready vdda_bias 0 bias_gen

* load vth and the bias lines with the comparator
xload anode vth pbias nbias pd_hv pd_hv_b cmp vdda_load 0 comparator
rkeeper anode 0 150k
canode anode 0 2.4p
xlatch_n latch cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_p latch cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clatch latch 0 10f

* load ready with a thick inverter on vddd
xshift_n ready_low ready 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_p ready_low ready vddd vddd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cshift ready_low 0 10f

.control
set num_threads=1
save v(pd_hv) v(vth) v(ready) i(vbias_meter) i(vload_meter)
tran 20p 500n 0 100p

* measure settled values and power-down current
meas tran vth_final avg v(vth) from=250n to=290n
meas tran bias_current avg i(vbias_meter) from=250n to=290n
meas tran load_current avg i(vload_meter) from=250n to=290n
meas tran pd_current avg i(vbias_meter) from=420n to=490n

* time ready from the release
* Each time starts at -1, so a measure that finds no event leaves a negative value.
let half = {vdd} / 2
let release = -1
let ready_rise = -1
let pd_entry = -1
let ready_fall = -1
meas tran release when v(pd_hv)=half fall=1
meas tran ready_rise when v(ready)=half rise=1 from=20n
meas tran pd_entry when v(pd_hv)=half rise=1 from=250n
meas tran ready_fall when v(ready)=half fall=1 from=250n

* find when the load current and vth last left a 10% band
let active = (time gt 20n) * (time lt 290n)
let current_out = abs(i(vload_meter) - load_current) gt (0.1 * load_current)
let vth_out = abs(v(vth) - vth_final) gt (0.1 * vth_final)
let current_last = vecmax(time * current_out * active)
let vth_last = vecmax(time * vth_out * active)

* count rising edges of ready
let high = (v(ready) gt half) * active
let points = length(high)
let steps = high[1,points-1] - high[0,points-2]
let ready_rises = mean(steps gt 0) * (points - 1)

* print the figures only when every timed event was found
let found = (release gt 0) and (ready_rise gt 0) and (pd_entry gt 0) and (ready_fall gt 0)
if found
  let vth_v = vth_final
  let current_ua = bias_current * 1e6
  let load_current_ua = load_current * 1e6
  let pd_current_ua = pd_current * 1e6
  let ready_ns = (ready_rise - release) * 1e9
  let ready_off_ns = (ready_fall - pd_entry) * 1e9
  let settle_ns = (max(current_last, vth_last) - release) * 1e9
  let ready_margin_ns = ready_ns - settle_ns
  print vth_v current_ua load_current_ua pd_current_ua
  print ready_ns settle_ns ready_margin_ns ready_rises ready_off_ns
else
  echo "bias_gen: a timed event was not found, so no figure is printed"
end
.endc
.end
