* meridian-cal top level

.subckt meridian_cal VDD VSS RST_N REF IBIAS B1 B0 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF DONE TANKP TANKN
+ warp=1

* Enable from reset
XEN1 RST_N VSS VSS VDD VDD EN_B sky130_fd_sc_hd__inv_1
XEN2 EN_B VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_1

* Analog blocks
XBIAS VDD VSS EN IBIAS VBN VBNC VBP VBPC VR bias
XDCO VDD VSS EN VBN TANKP TANKN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF B1 B0 CK dco
XCOIL TANKP TANKN coil warp={warp}
XDIV4 VDD VSS CK HOLD PCLK div4
* DIV is retimed on the falling prescaler edge. The first rising edge comes
* one to two DCO periods after HOLD falls, so the falling edge half a
* prescaler period earlier than the 17th rising edge keeps delta within 2.5 ns.
XPCLKB PCLK VSS VSS VDD VDD PCLKB sky130_fd_sc_hd__inv_1
XRETIME VDD VSS PCLKB DIV_D DIV retime
XREFBUF VDD VSS REF REFD refbuf
* HOLD falls on the REFD edge that follows a release request, and rises
* with the logic's hold request. It also resets the pump.
XLAUNCH VDD VSS EN_B REFD REL_REQ HOLD_REQ HOLD launch
XPD VDD VSS REFD DIV CTRL PD_EN UP UPB DN DNB pd
XCP VDD VSS VBP VBPC VBN VBNC UP UPB DN DNB SELA SELB HOLD VR VA VB cp
XCOMP VDD VSS COMP_CLK VA VB COMPQ COMPQB comp

* Inputs to the logic
* The thresholds sit at mid-supply and the 1 ps delays are kept small on
* purpose, so that the edges that matter are set by the transistors.
AIN [RST_N REF PCLK COMPQ HOLD] [d_rst_n d_ref d_pclk d_comp_q d_hold] to_logic
.model to_logic adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Logic, run by Verilator; the model line is in the bench
ALOGIC [d_rst_n d_ref d_pclk d_comp_q d_hold]
+ [~d_code6 ~d_code5 ~d_code4 ~d_code3 ~d_code2 ~d_code1 ~d_code0 ~d_half
+  ~d_hold_req ~d_rel_req ~d_pd_en ~d_ctrl ~d_sel_a ~d_sel_b ~d_div_d ~d_comp_clk ~d_done] meridian_logic

* Outputs of the logic
* The logic drives each digital node inverted, and a kit inverter on the
* analog supply restores it, so levels and edges follow a rippled VDD.
AOUT [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half
+ d_hold_req d_rel_req d_pd_en d_ctrl d_sel_a d_sel_b d_div_d d_comp_clk d_done]
+ [CODE6_B CODE5_B CODE4_B CODE3_B CODE2_B CODE1_B CODE0_B HALF_B
+  HOLD_REQ_B REL_REQ_B PD_EN_B CTRL_B SELA_B SELB_B DIV_D_B COMP_CLK_B DONE_B] from_logic
.model from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

XI6 CODE6_B VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__inv_1
XI5 CODE5_B VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__inv_1
XI4 CODE4_B VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__inv_1
XI3 CODE3_B VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__inv_1
XI2 CODE2_B VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__inv_1
XI1 CODE1_B VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__inv_1
XI0 CODE0_B VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__inv_1
XIH HALF_B VSS VSS VDD VDD HALF sky130_fd_sc_hd__inv_1
XIHREQ HOLD_REQ_B VSS VSS VDD VDD HOLD_REQ sky130_fd_sc_hd__inv_1
XIREL REL_REQ_B VSS VSS VDD VDD REL_REQ sky130_fd_sc_hd__inv_1
XIEN PD_EN_B VSS VSS VDD VDD PD_EN sky130_fd_sc_hd__inv_1
XICTRL CTRL_B VSS VSS VDD VDD CTRL sky130_fd_sc_hd__inv_1
XISELA SELA_B VSS VSS VDD VDD SELA sky130_fd_sc_hd__inv_1
XISELB SELB_B VSS VSS VDD VDD SELB sky130_fd_sc_hd__inv_1
XIDIV DIV_D_B VSS VSS VDD VDD DIV_D sky130_fd_sc_hd__inv_1
XICLK COMP_CLK_B VSS VSS VDD VDD COMP_CLK sky130_fd_sc_hd__inv_1
XIDONE DONE_B VSS VSS VDD VDD DONE sky130_fd_sc_hd__inv_1

* Estimated wire loads of the control nets
CW1 HOLD VSS 10f
CW2 PCLK VSS 5f
CW3 DIV VSS 5f
CW4 REFD VSS 5f

.ends meridian_cal
