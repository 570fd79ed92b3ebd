* Geiger-mode photodiode model

* The cathode sits 2.0 V above the 27 V breakdown. A photon closes the
* avalanche branch, which stays closed while its current is above the
* 100 uA latching current. Photon pulses of 0 to 1 V, at least 50 ps wide.
.subckt spad anode photon
vcathode cathode 0 29.0
cjunction cathode anode 2p
cwiring anode 0 0.3p

* avalanche branch, 27 V and 250 ohm
bavalanche cathode anode i = v(on) * max(v(cathode, anode) - 27, 0) / 250

* latch of the avalanche, regenerating to 0 or 1 in about 10 ps
* A photon pulse that peaks below 1 V still closes the branch fully.
bstate 0 on i = (max(v(photon), 0.25 * (1 + tanh((v(on) - 0.5) / 0.05)) * (1 + tanh(((v(cathode, anode) - 27) / 250 - 100u) / 2u))) - v(on)) / 1k
cstate on 0 10f
.ends spad
