* Calibration logic, cosimulated

.subckt skorect_ctrl CLK RST_N RDY HI C1 C2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 DONE SAT VDD VSS

* sample the inputs at half the rail
AIN [%vd(HI VSS) %vd(C2 VSS) %vd(C1 VSS) %vd(RDY VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+ [hi_d c2_d c1_d rdy_d rst_n_d clk_d] ctrl_in

* run the logic in Icarus
* d_cosim maps the first node of each list to the vector's MSB.
ACTRL [hi_d c2_d c1_d rdy_d rst_n_d clk_d]
+ [sat_d done_d t2_4_d t2_3_d t2_2_d t2_1_d t2_0_d t1_4_d t1_3_d t1_2_d t1_1_d t1_0_d act_d cal_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skorect_ctrl.vvp"] delay=100p

* drive the output buffers
AOUT [cal_d act_d t1_0_d t1_1_d t1_2_d t1_3_d t1_4_d t2_0_d t2_1_d t2_2_d t2_3_d t2_4_d done_d sat_d]
+ [%vd(cal_a VSS) %vd(act_a VSS) %vd(t1_0_a VSS) %vd(t1_1_a VSS) %vd(t1_2_a VSS) %vd(t1_3_a VSS) %vd(t1_4_a VSS)
+ %vd(t2_0_a VSS) %vd(t2_1_a VSS) %vd(t2_2_a VSS) %vd(t2_3_a VSS) %vd(t2_4_a VSS) %vd(done_a VSS) %vd(sat_a VSS)] ctrl_out

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers
XBCAL CAL cal_a VDD VSS sg13g2_buf_1
XBACT ACT act_a VDD VSS sg13g2_buf_1
XBT10 T1_0 t1_0_a VDD VSS sg13g2_buf_1
XBT11 T1_1 t1_1_a VDD VSS sg13g2_buf_1
XBT12 T1_2 t1_2_a VDD VSS sg13g2_buf_1
XBT13 T1_3 t1_3_a VDD VSS sg13g2_buf_1
XBT14 T1_4 t1_4_a VDD VSS sg13g2_buf_1
XBT20 T2_0 t2_0_a VDD VSS sg13g2_buf_1
XBT21 T2_1 t2_1_a VDD VSS sg13g2_buf_1
XBT22 T2_2 t2_2_a VDD VSS sg13g2_buf_1
XBT23 T2_3 t2_3_a VDD VSS sg13g2_buf_1
XBT24 T2_4 t2_4_a VDD VSS sg13g2_buf_1
XBDONE DONE done_a VDD VSS sg13g2_buf_1
XBSAT SAT sat_a VDD VSS sg13g2_buf_1

* wire loads to the level shifters
XCCAL CAL VSS cparasitic c=10f  $ about 100 um of route to each shifter
XCACT ACT VSS cparasitic c=10f  $ as XCCAL
XCT10 T1_0 VSS cparasitic c=10f  $ as XCCAL
XCT11 T1_1 VSS cparasitic c=10f  $ as XCCAL
XCT12 T1_2 VSS cparasitic c=10f  $ as XCCAL
XCT13 T1_3 VSS cparasitic c=10f  $ as XCCAL
XCT14 T1_4 VSS cparasitic c=10f  $ as XCCAL
XCT20 T2_0 VSS cparasitic c=10f  $ as XCCAL
XCT21 T2_1 VSS cparasitic c=10f  $ as XCCAL
XCT22 T2_2 VSS cparasitic c=10f  $ as XCCAL
XCT23 T2_3 VSS cparasitic c=10f  $ as XCCAL
XCT24 T2_4 VSS cparasitic c=10f  $ as XCCAL
.ends skorect_ctrl
