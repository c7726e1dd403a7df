* Rectifier core

.include rect_bridge.sp
.include cmp_cg.sp
.include trim_dac.sp

.subckt rect_core AC1 AC2 VRECT VSS VDD IB1 IB2 ID1 ID2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 C1 C2 SP S1 S2

* bridge, with the VRECT and switch-source straps outside the core
XBRIDGE AC1 AC2 SP S1 S2 VSS G1 G2 rect_bridge

* comparators, each sensing its own terminal
XCMP1 AC1 VRECT VSS VDD IB1 TRA1 TRB1 CAL ACT G1 C1 cmp_cg
XCMP2 AC2 VRECT VSS VDD IB2 TRA2 TRB2 CAL ACT G2 C2 cmp_cg

* trim DACs
XDAC1 VRECT VSS ID1 TRA1 TRB1 CAL T1_0 T1_1 T1_2 T1_3 T1_4 trim_dac
XDAC2 VRECT VSS ID2 TRA2 TRB2 CAL T2_0 T2_1 T2_2 T2_3 T2_4 trim_dac
.ends rect_core
