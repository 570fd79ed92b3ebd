bias generator start-up
.csparam vdd={vdd}
.option method=gear

* release power-down at 100 ns on a steady supply
vsupply_a vdda_a 0 {vdd}
vmeter_a vdda_a vdda_load_a 0
vpd_a pd_source_a 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vpd_b_a pd_b_source_a 0 pwl(0 0 100n 0 100.5n {vdd})
rpd_a pd_source_a pd_hv_a 1k
rpd_b_a pd_b_source_a pd_hv_b_a 1k
xbias_a pd_hv_a pd_hv_b_a vth_a pbias_a nbias_a ready_a vdda_a 0 bias_gen
xload_a anode_a vth_a pbias_a nbias_a pd_hv_a pd_hv_b_a cmp_a vdda_load_a 0 comparator
rkeeper_a anode_a 0 150k
canode_a anode_a 0 2.4p

* ramp the supply over 10 us with pd_hv low and pd_hv_b on the ramp
vsupply_b vdda_b 0 pwl(0 0 10u {vdd})
vmeter_b vdda_b vdda_load_b 0
vpd_b pd_source_b 0 0
vpd_b_b pd_b_source_b 0 pwl(0 0 10u {vdd})
rpd_b pd_source_b pd_hv_b 1k
rpd_b_b pd_b_source_b pd_hv_b_b 1k
xbias_b pd_hv_b pd_hv_b_b vth_b pbias_b nbias_b ready_b vdda_b 0 bias_gen
xload_b anode_b vth_b pbias_b nbias_b pd_hv_b pd_hv_b_b cmp_b vdda_load_b 0 comparator
rkeeper_b anode_b 0 150k
canode_b anode_b 0 2.4p

.control
set num_threads=1
save v(ready_a) v(ready_b) i(vmeter_a) i(vmeter_b)
tran 1n 12.1u 0 2n

* measure settled load currents
meas tran final_a avg i(vmeter_a) from=11.9u to=12.1u
meas tran final_b avg i(vmeter_b) from=11.9u to=12.1u

* find when each load current was last below 90%
* The ramp copy counts from the end of the ramp and scores zero if it settled earlier.
let low_a = i(vmeter_a) lt (0.9 * final_a)
let low_b = i(vmeter_b) lt (0.9 * final_b)
let settle_a = vecmax(time * low_a) - 100n
let settle_b = vecmax(time * low_b) - 10u
let settle_b = max(settle_b, 0)

* A start fails if its current stays below 10 uA, needs over 2 us or leaves ready low.
let last = length(time) - 1
let fail_a = (final_a lt 10u) + (settle_a gt 2u) + (v(ready_a)[last] lt {vdd} / 2)
let fail_b = (final_b lt 10u) + (settle_b gt 2u) + (v(ready_b)[last] lt {vdd} / 2)
let failed_starts = (fail_a gt 0) + (fail_b gt 0)
let settle_ns = max(settle_a, settle_b) * 1e9
let release_settle_ns = settle_a * 1e9
let ramp_settle_ns = settle_b * 1e9
print failed_starts settle_ns release_settle_ns ramp_settle_ns
.endc
.end
