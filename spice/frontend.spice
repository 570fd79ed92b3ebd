* auchold front end

.subckt frontend anode rel pd det_in ready_in vdda vddd vss

* level shifters up
xup_rel rel rel_hv rel_hv_b vddd vdda vss ls_up
xup_pd pd pd_hv pd_hv_b vddd vdda vss ls_up

* bias and threshold
xbias pd_hv pd_hv_b vth pbias nbias ready vdda vss bias_gen

* quench path
xcmp anode vth pbias nbias pd_hv pd_hv_b cmp vdda vss comparator
xlatch cmp rel_hv pd_hv q q_n arm vdda vss quench_latch
xdriver q_n arm quench_n reset_g keep_g vdda vss switch_driver
xswitches anode quench_n reset_g keep_g vdda vss anode_switches

* level shifters down
xdown_q q det_in vddd vss ls_down
xdown_ready ready ready_in vddd vss ls_down

* estimated loads of the routes between the blocks
* The anode route runs from the switches to the comparator input and the pad, and takes 50 fF at each end.
cw_anode anode vss 100f
cw_vth vth vss 10f
cw_pbias pbias vss 10f
cw_nbias nbias vss 10f
cw_pd_hv pd_hv vss 10f
cw_pd_hv_b pd_hv_b vss 10f
cw_cmp cmp vss 10f
cw_quench_n quench_n vss 10f
cw_reset_g reset_g vss 10f
cw_keep_g keep_g vss 10f
.ends frontend
