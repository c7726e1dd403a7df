* Skorect top level

.include skorect_ctrl.sp

.subckt skorect AC1 AC2 VRECT VREG VREF VDD VSS CLK RST_N DONE SAT

* rectifier, comparators, trim DACs
XCORE AC1 AC2 VRECT VSS VDD IB1 IB2 ID1 ID2 CAL_H ACT_H
+ T1_0_H T1_1_H T1_2_H T1_3_H T1_4_H T2_0_H T2_1_H T2_2_H T2_3_H T2_4_H C1 C2 rect_core

* bias and regulator
XBIAS VRECT VSS VDD IB1 IB2 ID1 ID2 IBL RDY bias
XLDO VRECT VREG VREG VREF VSS IBL ldo

* calibration logic at VDD
XCTRL CLK RST_N RDY C1 C2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 DONE SAT VDD VSS skorect_ctrl

* shifters to VRECT
XUCAL CAL CAL_H CAL_HB VDD VRECT VSS lvl_up
XUACT ACT ACT_H ACT_HB VDD VRECT VSS lvl_up
XUT10 T1_0 T1_0_H T1_0_HB VDD VRECT VSS lvl_up
XUT11 T1_1 T1_1_H T1_1_HB VDD VRECT VSS lvl_up
XUT12 T1_2 T1_2_H T1_2_HB VDD VRECT VSS lvl_up
XUT13 T1_3 T1_3_H T1_3_HB VDD VRECT VSS lvl_up
XUT14 T1_4 T1_4_H T1_4_HB VDD VRECT VSS lvl_up
XUT20 T2_0 T2_0_H T2_0_HB VDD VRECT VSS lvl_up
XUT21 T2_1 T2_1_H T2_1_HB VDD VRECT VSS lvl_up
XUT22 T2_2 T2_2_H T2_2_HB VDD VRECT VSS lvl_up
XUT23 T2_3 T2_3_H T2_3_HB VDD VRECT VSS lvl_up
XUT24 T2_4 T2_4_H T2_4_HB VDD VRECT VSS lvl_up
.ends skorect
