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
.ends frontend
