auchold channel at codes 1, 30 and 63, T = 4 ns

.include ../spice/auchold.spice
.include sensor.sp

* schedule
.param period=4n
.param start=200n
.param slot1={7*period} slot30={36*period} slot63={69*period}
.param block1={start} block30={block1+9*slot1} block63={block30+9*slot30}
.param stop={block63+9*slot63}
.param spread={period/6+slot1}
* photon offset in its slot that puts det_in on the synchroniser's sampling edge; set by the first pass
.param edge=0
.param calibrate=1

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* clock, power-down and code through their source impedances
vclock clock_source 0 pulse(0 {vddd} 1n 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clk 50
vpd pd_source 0 pwl(0 {vddd} 5n {vddd} 5.5n 0)
rpd pd_source pd 1k
vcode0 code0_source 0 pwl(0 {vddd} {block30-5n} {vddd} {block30-4.5n} 0 {block63-5n} 0 {block63-4.5n} {vddd})
vcode1 code1_source 0 pwl(0 0 {block30-5n} 0 {block30-4.5n} {vddd})
vcode5 code5_source 0 pwl(0 0 {block63-5n} 0 {block63-4.5n} {vddd})
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code1_source code2 1k
rcode3 code1_source code3 1k
rcode4 code1_source code4 1k
rcode5 code5_source code5 1k

* channel, sensor and output load
xdut anode clk code0 code1 code2 code3 code4 code5 pd det vdda vddd 0 auchold
xs anode photon spad
xload det 0 0 vddd vddd det_out sky130_fd_sc_hd__buf_1

* photons: six spread over one period, then two on the sampling edge, each code
vspread1 spread1 0 pulse(0 1 {block1+1n} 20p 20p 100p {slot1+period/6} 6)
vspread30 spread30 0 pulse(0 1 {block30+1n} 20p 20p 100p {slot30+period/6} 6)
vspread63 spread63 0 pulse(0 1 {block63+1n} 20p 20p 100p {slot63+period/6} 6)
vedge1 edge1 0 pulse(0 1 {block1+6*slot1+edge-10p} 20p 20p 100p {slot1+20p} 2)
vedge30 edge30 0 pulse(0 1 {block30+6*slot30+edge-10p} 20p 20p 100p {slot30+20p} 2)
vedge63 edge63 0 pulse(0 1 {block63+6*slot63+edge-10p} 20p 20p 100p {slot63+20p} 2)
vcalibrate calibration 0 pulse(0 {calibrate} 150n 20p 20p 100p 1 1)

* photon about 0.2 ns after the reset gate falls, once after the last edge photon of each code
ereset reset_copy 0 xdut.xfe.reset_g 0 1
rlate1 reset_copy reset_late1 1k
clate1 reset_late1 0 0.2p
rlate2 reset_copy reset_late2 1k
clate2 reset_late2 0 0.4p
vwindow window 0 pwl(0 0
+ {block1+7*slot1+2*period} 0 {block1+7*slot1+2*period+0.1n} 1 {block1+8*slot1} 1 {block1+8*slot1+0.1n} 0
+ {block30+7*slot30+31*period} 0 {block30+7*slot30+31*period+0.1n} 1 {block30+8*slot30} 1 {block30+8*slot30+0.1n} 0
+ {block63+7*slot63+64*period} 0 {block63+7*slot63+64*period+0.1n} 1 {block63+8*slot63} 1 {block63+8*slot63+0.1n} 0)
btrigger after_reset 0 v = v(window) * 0.25 * (1 + tanh((0.5*v(vdda) - v(reset_late1)) / 0.05)) * (1 + tanh((v(reset_late2) - 0.5*v(vdda)) / 0.05))
bphoton photon 0 v = v(spread1) + v(spread30) + v(spread63) + v(edge1) + v(edge30) + v(edge63) + v(after_reset) + v(calibration)

* code seen by the channel
bcode code 0 v = u(v(code0) - 0.5*v(vddd)) + 2*u(v(code1) - 0.5*v(vddd)) + 4*u(v(code2) - 0.5*v(vddd))
+ + 8*u(v(code3) - 0.5*v(vddd)) + 16*u(v(code4) - 0.5*v(vddd)) + 32*u(v(code5) - 0.5*v(vddd))

.csparam period={period}
.csparam stop={stop}
.csparam start={start}

.control
* find the sampling edge: photon to det_in, and clk to the synchroniser's clock pin
save v(photon) v(xdut.det_in) v(clk) v(xdut.xlogic.clk_on) v(vddd)
tran 0.1n 190n
let half = 0.5 * v(vddd)[0]
meas tran photon_at when v(photon)=0.5 rise=1
meas tran det_at when v(xdut.det_in)=$&half rise=1 from=$&photon_at
meas tran pin_at when v(xdut.xlogic.clk_on)=$&half rise=1 from=$&det_at
meas tran port_at when v(clk)=$&half rise=1 from=$&det_at
let detection_ns = (det_at - photon_at) * 1e9
let sampling = 1.1n + (pin_at - port_at) - (det_at - photon_at)
let offset = sampling - period * floor(sampling / period)
print detection_ns
alterparam edge = $&offset
alterparam calibrate = 0
reset

* run the whole channel
save v(photon) v(anode) v(xdut.xfe.vth) v(xdut.xfe.quench_n) v(xdut.xfe.reset_g) v(det) v(xdut.xfe.arm) v(code) v(vdda) v(vddd) v(clk)
tran 0.1n $&stop
let vth = v(xdut.xfe.vth)
let quench_n = v(xdut.xfe.quench_n)
let reset_g = v(xdut.xfe.reset_g)
let arm = v(xdut.xfe.arm)
set wr_singlescale
set wr_vecnames
wrdata channel.dat photon anode vth quench_n reset_g det arm code vdda vddd clk
.endc
.end
