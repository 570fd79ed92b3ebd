* auchold channel

.include frontend.spice

.subckt auchold anode clk code0 code1 code2 code3 code4 code5 pd det vdda vddd vss
xfe anode rel pd det_in ready_in vdda vddd vss frontend
xlogic clk code0 code1 code2 code3 code4 code5 pd det_in ready_in rel det vddd vss holdoff_logic
.ends auchold
