.subckt tdc_logic_bridge VDD VSS EN RST_N CK_A CK_B STOP_CK REF_CK ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7
+ TC HOLD PFD_CLR VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

* pin loads of the cells the bridge stands for
cen EN VSS 3.6f ; dfrtp_1 reset_b
crst_n RST_N VSS 3.6f ; dfrtp_1 reset_b
cck_a CK_A VSS 1.79f ; dfxtp_1 clk
cck_b CK_B VSS 1.79f ; dfxtp_1 clk
cstop_ck STOP_CK VSS 1.79f ; dfxtp_1 clk
cref_ck REF_CK VSS 1.79f ; dfxtp_1 clk
carb0 ARB0 VSS 1.68f ; dfxtp_1 d
carb1 ARB1 VSS 1.68f ; dfxtp_1 d
carb2 ARB2 VSS 1.68f ; dfxtp_1 d
carb3 ARB3 VSS 1.68f ; dfxtp_1 d
carb4 ARB4 VSS 1.68f ; dfxtp_1 d
carb5 ARB5 VSS 1.68f ; dfxtp_1 d
carb6 ARB6 VSS 1.68f ; dfxtp_1 d
carb7 ARB7 VSS 1.68f ; dfxtp_1 d

* inputs
* A single threshold avoids the unknown band, which the logic would count as an extra clock edge.
ain [%vd(EN VSS) %vd(RST_N VSS) %vd(CK_A VSS) %vd(CK_B VSS) %vd(STOP_CK VSS) %vd(REF_CK VSS)
+ %vd(ARB7 VSS) %vd(ARB6 VSS) %vd(ARB5 VSS) %vd(ARB4 VSS) %vd(ARB3 VSS) %vd(ARB2 VSS) %vd(ARB1 VSS) %vd(ARB0 VSS)]
+ [d_en d_rst_n d_ck_a d_ck_b d_stop_ck d_ref_ck d_arb7 d_arb6 d_arb5 d_arb4 d_arb3 d_arb2 d_arb1 d_arb0]
+ tdc_logic_bridge_in
.model tdc_logic_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, most significant bit first on both vectors
* The deck defines the model tdc_logic_bridge_cosim, because signoff expands $ROOT in the deck only.
* Its delay is 200 ps, the fast corner's clock-to-Q of dfxtp_1, because TC falls on the CK_B edge
* that the retime flip-flop samples it with, so the shortest delay is the one that threatens hold.
alogic [d_en d_rst_n d_ck_a d_ck_b d_stop_ck d_ref_ck d_arb7 d_arb6 d_arb5 d_arb4 d_arb3 d_arb2 d_arb1 d_arb0]
+ [d_tc d_hold d_pfd_clr d_valid d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] tdc_logic_bridge_cosim

* outputs
aout [d_tc d_hold d_pfd_clr d_valid d_code0 d_code1 d_code2 d_code3 d_code4 d_code5]
+ [TC HOLD PFD_CLR VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5] tdc_logic_bridge_out
.model tdc_logic_bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p

.ends tdc_logic_bridge
