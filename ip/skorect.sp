* Skorect top level

.include skorect_ctrl.sp

.subckt skorect AC1 AC2 VRECT VREG VREF VDD VSS CLK RST_N DONE SAT

* rectifier, comparators, trim DACs
XCORE ACD1 ACD2 VRECT VSS VDD IB1 IB2 ID1 ID2 CAL_H ACT_H
+ T1_0_H T1_1_H T1_2_H T1_3_H T1_4_H T2_0_H T2_1_H T2_2_H T2_3_H T2_4_H C1 C2 SP S1 S2 rect_core

* straps between the pads and the core, as drawn in layout/rect_core.tcl (TopVia arrays not counted),
* as the kit's metal resistor
XRAC1 AC1 ACD1 Rparasitic r=0.0620  $ TopMetal2 315.5 um x 56 um in 2 stripes, 5.63 sq x 11 mohm
XRAC2 AC2 ACD2 Rparasitic r=0.0620  $ as XRAC1
XRVRECT SP VRECT Rparasitic r=0.0072  $ TopMetal2 18.2 um x 28 um, 0.65 sq x 11 mohm
XRVSS1 S1 VSS Rparasitic r=0.0883  $ TopMetal1 313.3 um x 63.9 um in 3 stripes, 4.90 sq x 18 mohm
XRVSS2 S2 VSS Rparasitic r=0.0883  $ as XRVSS1

* bias and regulator
XBIAS VRECT VSS VDD VREF IB1 IB2 ID1 ID2 IBL RDYH RDY HI bias  $ beta multiplier, RDY and HI
XLDO VRECT VREG VREG VREF VSS IBL RDYH ldo  $ 1.8 V, up to 10 mA

* calibration logic at VDD
XCTRL CLK RST_N RDY HI C1 C2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 DONE SAT VDD VSS skorect_ctrl  $ SAR state machine

* shifters to VRECT
XUCAL CAL CAL_H CAL_HB VDD VRECT VSS lvl_up  $ CAL to VRECT
XUACT ACT ACT_H ACT_HB VDD VRECT VSS lvl_up  $ ACT to VRECT
XUT10 T1_0 T1_0_H T1_0_HB VDD VRECT VSS lvl_up  $ comparator 1, bit 0
XUT11 T1_1 T1_1_H T1_1_HB VDD VRECT VSS lvl_up  $ comparator 1, bit 1
XUT12 T1_2 T1_2_H T1_2_HB VDD VRECT VSS lvl_up  $ comparator 1, bit 2
XUT13 T1_3 T1_3_H T1_3_HB VDD VRECT VSS lvl_up  $ comparator 1, bit 3
XUT14 T1_4 T1_4_H T1_4_HB VDD VRECT VSS lvl_up  $ comparator 1, bit 4
XUT20 T2_0 T2_0_H T2_0_HB VDD VRECT VSS lvl_up  $ comparator 2, bit 0
XUT21 T2_1 T2_1_H T2_1_HB VDD VRECT VSS lvl_up  $ comparator 2, bit 1
XUT22 T2_2 T2_2_H T2_2_HB VDD VRECT VSS lvl_up  $ comparator 2, bit 2
XUT23 T2_3 T2_3_H T2_3_HB VDD VRECT VSS lvl_up  $ comparator 2, bit 3
XUT24 T2_4 T2_4_H T2_4_HB VDD VRECT VSS lvl_up  $ comparator 2, bit 4
.ends skorect
