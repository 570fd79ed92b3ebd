Anode switches, resistances and loads

.csparam vdd={vdd}
vsupply vdda 0 {vdd}

* turn the quench switch on with the anode 50 mV below vdda
vquench_on quench_on_src 0 0
rquench_on quench_on_src quench_on_g 1k
vquench_anode anode_q 0 {vdd-0.05}
xquench anode_q quench_on_g vss_q vss_q vdda 0 anode_switches
vquench_off vss_q 0 0

* turn the reset switch on with the anode at 50 mV
vreset_on reset_on_src 0 {vdd}
rreset_on reset_on_src reset_on_g 1k
vreset_anode anode_r 0 0.05
xreset anode_r vdda_r reset_on_g vss_r vdda 0 anode_switches
vreset_quench_off vdda_r 0 {vdd}
vreset_keep_off vss_r 0 0

* hold an avalanche (2.0 V behind 250 ohm) with the reset switch on
vavalanche avalanche_src 0 2.0
ravalanche avalanche_src anode_a 250
xavalanche anode_a vdda_a reset_on_g vss_a vdda 0 anode_switches
vavalanche_quench_off vdda_a 0 {vdd}
vavalanche_keep_off vss_a 0 0

* turn the keeper on alone with the anode at 50 mV
vkeep_on keep_on_src 0 {vdd}
rkeep_on keep_on_src keep_on_g 1k
vkeep_anode anode_k 0 0.05
xkeep anode_k vdda_k 0 keep_on_g vdda 0 anode_switches
vkeep_quench_off vdda_k 0 {vdd}

* ramp the anode down from vdda with every switch off
vramp_anode anode_c 0 pwl(0 {vdd} 10n {vdd} 30n 0)
xramp anode_c vdda_c 0 0 vdda 0 anode_switches
vramp_quench_off vdda_c 0 {vdd}

* switch each gate through 1 kohm
vquench_gate quench_gate_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rquench_gate quench_gate_src quench_gate 1k
vquench_gate_anode anode_qg 0 1
xquench_gate anode_qg quench_gate 0 0 vdda 0 anode_switches
vreset_gate reset_gate_src 0 pwl(0 0 10n 0 10.2n {vdd})
rreset_gate reset_gate_src reset_gate 1k
vreset_gate_anode anode_rg 0 {vdd}
xreset_gate anode_rg vdda_rg reset_gate 0 vdda 0 anode_switches
vreset_gate_quench_off vdda_rg 0 {vdd}

.save v(anode_a) i(vquench_anode) i(vreset_anode) i(vkeep_anode) i(vramp_anode) i(vquench_gate) i(vreset_gate)

.control
tran 10p 35n
echo "anode switches simulated at vdda = $&vdd V"

* measure the resistances once settled
meas tran quench_amps find i(vquench_anode) at=9n
meas tran reset_amps find i(vreset_anode) at=9n
meas tran keep_amps find i(vkeep_anode) at=9n
let quench_ohm = 0.05 / abs(quench_amps)
let reset_ohm = 0.05 / abs(reset_amps)
let keep_kohm = 0.05 / abs(keep_amps) / 1k
print quench_ohm reset_ohm keep_kohm

* the anode must stay below vth while the reset switch holds an avalanche
meas tran avalanche_v find v(anode_a) at=9n
let avalanche_ohm = 250 * avalanche_v / (2.0 - avalanche_v)
print avalanche_v avalanche_ohm

* estimate the anode leakage and capacitance
meas tran ramp_amps avg i(vramp_anode) from=15n to=25n
meas tran leak_amps find i(vramp_anode) at=9n
let anode_cap_ff = abs(ramp_amps) / (vdd / 20n) * 1e15
let anode_leak_na = abs(leak_amps) * 1e9
print anode_cap_ff anode_leak_na

* integrate the gate charge over one edge
meas tran quench_charge integ i(vquench_gate) from=10n to=14n
meas tran reset_charge integ i(vreset_gate) from=10n to=14n
let quench_gate_ff = abs(quench_charge) / vdd * 1e15
let reset_gate_ff = abs(reset_charge) / vdd * 1e15
print quench_gate_ff reset_gate_ff
.endc
.end
