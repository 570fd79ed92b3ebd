comparator block bench
.include ../sensor.sp
.csparam vdd={vdd}
.option method=gear

* add 6 periods of 25 MHz, 200 mV p-p ripple from 800 ns
vsupply supply 0 {vdd}
vripple rippled supply pwl(0 0 800n 0 800.5n 0.1 819.5n 0.1 820.5n -0.1 839.5n -0.1 840.5n 0.1
+ 859.5n 0.1 860.5n -0.1 879.5n -0.1 880.5n 0.1 899.5n 0.1 900.5n -0.1 919.5n -0.1 920.5n 0.1
+ 939.5n 0.1 940.5n -0.1 959.5n -0.1 960.5n 0.1 979.5n 0.1 980.5n -0.1 999.5n -0.1 1000.5n 0.1
+ 1019.5n 0.1 1020.5n -0.1 1039.5n -0.1 1040n 0)
vbias_meter rippled vdda_bias 0
vdut_meter rippled vdda_dut 0
voffset_meter rippled vdda_offset 0
vload_meter rippled vdda_load 0

* release power-down at 20 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vpd_b pd_b_source 0 pwl(0 0 20n 0 20.5n {vdd})
rpd pd_source pd_hv 1k
rpd_b pd_b_source pd_hv_b 1k

* take the bias from the generator
xbias pd_hv pd_hv_b vth pbias nbias ready vdda_bias 0 bias_gen

* sense the photodiode anode
xdut anode vth pbias nbias pd_hv pd_hv_b cmp vdda_dut 0 comparator
xsensor anode photon spad
vphoton photon 0 pwl(0 0 200n 0 200.02n 1 200.12n 1 200.14n 0)
rkeeper anode 0 150k

* quench in power-down and from 205 to 330 ns, reset at 20.5 and 330.5 ns
* The photon comes late enough for vth to settle on its capacitor after the release.
* The switch transistors add about 25 fF, so the fixed part of their 0.1 pF stand-in is 75 fF.
cswitches anode 0 75f
vquench quench_source 0 pwl(0 0 20n 0 20.2n {vdd} 205n {vdd} 205.2n 0 330n 0 330.2n {vdd})
rquench quench_source quench_n 50
xquench anode quench_n vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=12 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
vreset reset_source 0 pwl(0 0 20.5n 0 20.7n {vdd} 25n {vdd} 25.2n 0 330.5n 0 330.7n {vdd} 340n {vdd} 340.2n 0)
rreset reset_source reset_g 50
xreset anode reset_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=6
+ ad=4.35 as=5.8 pd=31.16 ps=41.16

* ramp a second comparator slowly for the offset
xoffset offset_in vth pbias nbias pd_hv pd_hv_b cmp_offset vdda_offset 0 comparator
voffset_ramp offset_source 0 pwl(0 0 350n 0 360n 0.6 560n 1.0 760n 0.6 770n 0)
roffset offset_source offset_in 1k

* load cmp with quench latch inputs
xlatch_n latch cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_p latch cmp vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
clatch latch 0 10f
xlatch_offset_n latch_offset cmp_offset 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_offset_p latch_offset cmp_offset vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
clatch_offset latch_offset 0 10f

.control
set num_threads=1
save v(anode) v(vth) v(cmp) v(vdda_dut) v(offset_in) v(cmp_offset) i(vdut_meter)
tran 10p 1060n 0 50p

* measure currents
meas tran pd_current avg i(vdut_meter) from=12n to=19n
meas tran idle_current avg i(vdut_meter) from=160n to=199n
meas tran hold_current avg i(vdut_meter) from=300n to=329n

* time cmp at vdda/2 from the anode crossing vth
* Each time starts at -1, so a measure that finds no event leaves a negative value.
let over = v(anode) - v(vth)
let cmp_over = v(cmp) - v(vdda_dut) / 2
let cross_rise = -1
let cmp_rise = -1
let cross_fall = -1
let cmp_fall = -1
meas tran cross_rise when over=0 rise=1 from=199n
meas tran cmp_rise when cmp_over=0 rise=1 from=199n
meas tran cross_fall when over=0 fall=1 from=329n
meas tran cmp_fall when cmp_over=0 fall=1 from=329n

* find both thresholds of the offset comparator
let offset_over = v(offset_in) - v(vth)
let offset_cmp_over = v(cmp_offset) - v(vdda_dut) / 2
let offset_rise = -1
let offset_fall = -1
meas tran offset_rise when offset_cmp_over=0 rise=1 from=350n
meas tran offset_fall when offset_cmp_over=0 fall=1 from=350n
let threshold_rise = 0
let threshold_fall = 0
if (offset_rise gt 0) and (offset_fall gt 0)
  meas tran threshold_rise find offset_over at=offset_rise
  meas tran threshold_fall find offset_over at=offset_fall
end

* find the largest kick on vth, from its armed value, as the anode rises and as the reset pulls it down
meas tran vth_armed avg v(vth) from=180n to=199n
meas tran vth_rise_max max v(vth) from=199n to=225n
meas tran vth_rise_min min v(vth) from=199n to=225n
meas tran vth_fall_max max v(vth) from=330n to=355n
meas tran vth_fall_min min v(vth) from=330n to=355n
let kick_rise = max(vth_rise_max - vth_armed, vth_armed - vth_rise_min)
let kick_fall = max(vth_fall_max - vth_armed, vth_armed - vth_fall_min)

* find the ripple peak on cmp
meas tran ripple_peak max v(cmp) from=800n to=1060n

* print the figures only when every timed event was found
let found = (cross_rise gt 0) and (cmp_rise gt 0) and (cross_fall gt 0) and (cmp_fall gt 0)
let found = found and (offset_rise gt 0) and (offset_fall gt 0)
if found
  let delay_ns = (cmp_rise - cross_rise) * 1e9
  let recovery_ns = (cmp_fall - cross_fall) * 1e9
  let supply_current_ua = idle_current * 1e6
  let hold_current_ua = hold_current * 1e6
  let pd_current_ua = pd_current * 1e6
  let offset_rise_mv = threshold_rise * 1e3
  let offset_fall_mv = threshold_fall * 1e3
  let vth_kick_mv = max(kick_rise, kick_fall) * 1e3
  let vth_kick_rise_mv = kick_rise * 1e3
  let vth_kick_fall_mv = kick_fall * 1e3
  let ripple_cmp_peak_mv = ripple_peak * 1e3
  print delay_ns recovery_ns supply_current_ua hold_current_ua pd_current_ua
  print offset_rise_mv offset_fall_mv vth_kick_mv vth_kick_rise_mv vth_kick_fall_mv ripple_cmp_peak_mv
else
  echo "comparator: a timed event was not found, so no figure is printed"
end
.endc
.end
