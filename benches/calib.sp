* Comparator offset before and after calibration

.include ../ip/skorect.sp

* Skorect without its regulator
* No figure of this bench reads VREG, and the LDO with its 220 nF cost time steps and devices. The
* bias's IBL output is loaded as the LDO loads it: the LDO's input diode takes the 5 uA, and the
* gates of its two mirrors hang on the node with their drains at VRECT, as while EN is low.
.subckt skorect_cal AC1 AC2 VRECT VREF VDD VSS CLK RST_N DONE SAT

* rectifier, comparators, trim DACs
XCORE ACD1 ACD2 VRECT VSS VDD IB1 IB2 ID1 ID2 CAL_H ACT_H
+ T1_0_H T1_1_H T1_2_H T1_3_H T1_4_H T2_0_H T2_1_H T2_2_H T2_3_H T2_4_H C1 C2 SP S1 S2 rect_core

* straps, as in the top level
XRAC1 AC1 ACD1 Rparasitic r=0.0620  $ values of ip/skorect.sp, from the drawn straps
XRAC2 AC2 ACD2 Rparasitic r=0.0620
XRVRECT SP VRECT Rparasitic r=0.0072
XRVSS1 S1 VSS Rparasitic r=0.0883
XRVSS2 S2 VSS Rparasitic r=0.0883

* bias and the LDO's bias input
XBIAS VRECT VSS VDD VREF IB1 IB2 ID1 ID2 IBL RDYH RDY HI bias
XLB0 IBL IBL VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1  $ the LDO's XMB0, takes the 5 uA
XLB1 VRECT IBL VRECT VRECT sg13_hv_pmos w=1u l=2u ng=1  $ the LDO's XMB1, gate load only
XLB3 VRECT IBL VRECT VRECT sg13_hv_pmos w=24u l=2u ng=6  $ the LDO's XMB3, gate load only

* logic and shifters
XCTRL CLK RST_N RDY HI C1 C2 CAL ACTL T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 DONE SAT VDD VSS skorect_ctrl
XUCAL CAL CAL_H CAL_HB VDD VRECT VSS lvl_up
* ACT reaches its shifter until CAL falls and is held low from then on, for the ramps after
* calibration (see the sense ramps below)
BSACT ACT 0 V = time < t_cal_off ? v(ACTL) : 0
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
.ends skorect_cal

* Gear at 2e-3 with KLU, a 2 ns maximum step (t_max) and about 0.25 ns in the uncalibrated
* phase (see the step limiter below). At 5 ns the residuals of tt samples 1 and 2 read 0.03 to 0.04 mV and
* the offsets before trim up to 0.13 mV above those at 2 ns, in about the same time. The deck
* before ran the whole of it at 0.5 ns, which took about 15 minutes of one core a run here,
* against about 3 now (172 s with four runs at once, 204 s beside other runs). The trapezoidal rule at 2e-3
* gave the codes and, within 0.04 mV, the residuals of 1e-3 and 0.25 ns at tt and ss_hot, but
* stopped on 'timestep too small' at a comparator trip after calibration in 3 of 48 runs at
* 0.5 ns and in 1 of 48 at 0.4 ns.
.option method=gear reltol=2e-3 klu

.param freq=13.56e6
.param period={1/freq}
.param t_clk=20n
.param t_edge=20n
.param t_hold=100n
* The ramps before calibration run at 40 mV/us, as before. At 80 mV/us every offset read 0.55 to
* 0.75 mV lower, by the comparator's delay, with the same spread.
.param t_ramp=1.5u
.param v_pre=30m
.param v_res=6m
.param t_ramp_res=0.9u
.param v_knee=3m
.param v_idle=0.15
.param vin=2.55
.param t_max=2n

* lowest and highest running VRECT of each corner, from top at 10 mA and at no load (extracted core)
* The corner is told apart by its amplitude and, between the two slow ones, by the temperature.
.param vlo_tt=2.1726 vhi_tt=2.4030
.param vlo_ss_cold=1.8998 vhi_ss_cold=2.1437
.param vlo_ss_hot=1.8319 vhi_ss_hot=2.1275
.param vlo_ff_hot=2.4345 vhi_ff_hot=2.6565

* schedule: ramps once the bias is up and before reset release, the coil during the uncalibrated
* phase and CAL with VRECT on its trajectory, ramps at the low VRECT once DONE is high, VRECT
* stepped to its high value, ramps again
* RDY rose by 1.13 us at every corner (ss_hot, sample 1), so the first ramp waits until 1.5 us.
.param t_pre2=1.5u
.param t_pre1={t_pre2+t_hold+t_ramp+50n}
* Reset is released half a period between two clock edges, so the logic's edges fall at fixed
* times: CAL rises at the 11th edge after the release and DONE at the 53rd.
.param t_rst={t_clk+(ceil((t_pre1+t_hold+t_ramp+50n-t_clk)/period)+0.5)*period}
.param t_cal_on={t_rst+10.5*period}
.param t_cal_off={t_rst+50.5*period}
.param t_done={t_rst+52.5*period}
* The coil is switched at a zero crossing of its source, while no body diode conducts; cut in
* the middle of a diode's conduction, the 3e-4 run stopped on 'timestep too small' at the VSS strap.
* It is taken off once CAL has fallen, since the logic reads the comparators no more.
.param t_coil_on={ceil((t_rst+0.1u)*2*freq)/(2*freq)}
.param t_coil_off={ceil((t_cal_off+20n)*2*freq)/(2*freq)}
.param t_lim_sw={t_cal_on+2*period}
.param t_res2={t_done+0.25u}
.param t_res1={t_res2+t_hold+t_ramp_res+50n}
.param t_step={t_res1+t_hold+t_ramp_res+50n}
.param t_hi2={t_step+0.5u}
.param t_hi1={t_hi2+t_hold+t_ramp_res+50n}
.param t_stop={t_hi1+t_hold+t_ramp_res+50n}
.param t_vhi={t_stop-20n}

* VRECT during CAL at 10 mA
* VRECT's cycle means at each clock edge of CAL, from top at 10 mA (doc/runs/cal_trajectory.txt,
* made by scripts/cal_trajectory.py). Before CAL VRECT holds the first value. pwl() runs on past
* its ends, so its argument is clamped.
BVCAL vcal 0 V = vin > 2.7 ? pwl(min(max((time - t_cal_on)/period, 0), 40),
+ 0, 2.0785, 1, 2.0455, 2, 2.0274, 3, 2.0145, 4, 2.0051, 5, 1.9990, 6, 1.9950, 7, 1.9925,
+ 8, 1.9909, 9, 1.9900, 10, 1.9897, 11, 1.9897, 12, 1.9899, 13, 1.9902, 14, 1.9906, 15, 1.9911,
+ 16, 1.9915, 17, 1.9920, 18, 1.9924, 19, 1.9928, 20, 1.9932, 21, 1.9935, 22, 1.9938, 23, 1.9941,
+ 24, 1.9943, 25, 1.9945, 26, 1.9945, 27, 1.9946, 28, 1.9946, 29, 1.9946, 30, 1.9945, 31, 1.9944,
+ 32, 1.9942, 33, 1.9940, 34, 1.9938, 35, 1.9935, 36, 1.9932, 37, 1.9929, 38, 1.9925, 39, 1.9921,
+ 40, 1.9916)
+ : vin > 2.5 ? pwl(min(max((time - t_cal_on)/period, 0), 40),
+ 0, 2.0946, 1, 2.0977, 2, 2.1016, 3, 2.0990, 4, 2.0690, 5, 2.0336, 6, 2.0051, 7, 1.9822,
+ 8, 1.9630, 9, 1.9467, 10, 1.9327, 11, 1.9205, 12, 1.9098, 13, 1.9004, 14, 1.8919, 15, 1.8842,
+ 16, 1.8773, 17, 1.8708, 18, 1.8649, 19, 1.8593, 20, 1.8540, 21, 1.8491, 22, 1.8444, 23, 1.8400,
+ 24, 1.8358, 25, 1.8318, 26, 1.8280, 27, 1.8243, 28, 1.8209, 29, 1.8176, 30, 1.8146, 31, 1.8116,
+ 32, 1.8088, 33, 1.8062, 34, 1.8037, 35, 1.8013, 36, 1.7990, 37, 1.7969, 38, 1.7948, 39, 1.7927,
+ 40, 1.7908)
+ : temper > 50 ? pwl(min(max((time - t_cal_on)/period, 0), 40),
+ 0, 2.0378, 1, 2.0379, 2, 2.0381, 3, 2.0385, 4, 2.0386, 5, 2.0365, 6, 2.0178, 7, 1.9898,
+ 8, 1.9630, 9, 1.9389, 10, 1.9174, 11, 1.8983, 12, 1.8815, 13, 1.8666, 14, 1.8534, 15, 1.8418,
+ 16, 1.8314, 17, 1.8222, 18, 1.8141, 19, 1.8067, 20, 1.8001, 21, 1.7942, 22, 1.7888, 23, 1.7838,
+ 24, 1.7793, 25, 1.7751, 26, 1.7712, 27, 1.7675, 28, 1.7641, 29, 1.7608, 30, 1.7577, 31, 1.7548,
+ 32, 1.7519, 33, 1.7491, 34, 1.7465, 35, 1.7438, 36, 1.7413, 37, 1.7388, 38, 1.7363, 39, 1.7339,
+ 40, 1.7315)
+ : pwl(min(max((time - t_cal_on)/period, 0), 40),
+ 0, 2.0325, 1, 2.0328, 2, 2.0328, 3, 2.0331, 4, 2.0331, 5, 2.0330, 6, 2.0329, 7, 2.0328,
+ 8, 2.0326, 9, 2.0264, 10, 2.0057, 11, 1.9823, 12, 1.9604, 13, 1.9404, 14, 1.9222, 15, 1.9056,
+ 16, 1.8906, 17, 1.8770, 18, 1.8645, 19, 1.8532, 20, 1.8429, 21, 1.8334, 22, 1.8248, 23, 1.8168,
+ 24, 1.8095, 25, 1.8028, 26, 1.7965, 27, 1.7907, 28, 1.7853, 29, 1.7803, 30, 1.7756, 31, 1.7712,
+ 32, 1.7670, 33, 1.7631, 34, 1.7593, 35, 1.7557, 36, 1.7523, 37, 1.7490, 38, 1.7459, 39, 1.7428,
+ 40, 1.7399)

* VRECT held by a stiff source on the trajectory, then at the corner's low and high values
BVRS vrects 0 V = v(vcal)
+ + ((vin > 2.7 ? vlo_ff_hot : vin > 2.5 ? vlo_tt : temper > 50 ? vlo_ss_hot : vlo_ss_cold) - v(vcal))
+ * min(max((time - t_cal_off)/200n, 0), 1)
+ + ((vin > 2.7 ? vhi_ff_hot : vin > 2.5 ? vhi_tt : temper > 50 ? vhi_ss_hot : vhi_ss_cold)
+ - (vin > 2.7 ? vlo_ff_hot : vin > 2.5 ? vlo_tt : temper > 50 ? vlo_ss_hot : vlo_ss_cold))
+ * min(max((time - t_step)/200n, 0), 1)
RRS vrects vrect 0.1

* off-chip capacitor with ESR and ESL
* It returns to the source, which is as stiff as ground for its current, so it starts at 0 V
* whatever the corner and follows the source's moves without lag.
CRECT vrect n1 100n
RRECT n1 n2 10m
LRECT n2 vrects 1n

* sense ramps
* Each terminal either sits at VRECT (mode 1) or follows its slow ramp through zero (mode 0),
* while the other one sits high. After the coil phase AC1 sits at VRECT and AC2 at v_idle, as
* at the start. Both terminals low would short VRECT through the cross-coupled
* pMOS, and both high closes both nMOS switches through the passive drive. AC2 waits at v_idle,
* outside the window. The ramps after calibration run slowly only to -v_knee.
* ACT reaches the comparators only until CAL falls: with ACT high each trip closes the switch,
* whose turn-off lead lowers the threshold, and on a slow ramp that loop oscillates; at tt
* samples 1 and 2 it stopped the run on 'timestep too small' at a trip after calibration at a
* 5 ns and a 2 ns step in both samples and at 1 ns in one (trial decks, ramps run on their own). The
* trip point of Cx comes before the gate moves, and with ACT low every residual of tt samples 1
* and 2 read 0.007 to 0.013 mV above the deck before, which ran ACT high at 0.5 ns.
VM1 m1 0 PWL(0 1 {t_pre1} 1 {t_pre1+t_edge} 0 {t_rst+20n} 0 {t_rst+40n} 1
+ {t_res1} 1 {t_res1+t_edge} 0 {t_hi2} 0 {t_hi2+t_edge} 1 {t_hi1} 1 {t_hi1+t_edge} 0)
VR1 r1 0 PWL(0 {v_pre} {t_pre1+t_hold} {v_pre} {t_pre1+t_hold+t_ramp} {-v_pre}
+ {t_res1} {v_res} {t_res1+t_hold} {v_res} {t_res1+t_hold+t_ramp_res} {-v_knee}
+ {t_res1+t_hold+t_ramp_res+t_edge} {-v_pre} {t_hi1} {v_res} {t_hi1+t_hold} {v_res}
+ {t_hi1+t_hold+t_ramp_res} {-v_knee} {t_hi1+t_hold+t_ramp_res+t_edge} {-v_pre})
VM2 m2 0 PWL(0 0 {t_pre1} 0 {t_pre1+t_edge} 1 {t_rst+20n} 1 {t_rst+40n} 0
+ {t_res1} 0 {t_res1+t_edge} 1 {t_hi2} 1 {t_hi2+t_edge} 0 {t_hi1} 0 {t_hi1+t_edge} 1)
VR2 r2 0 PWL(0 {v_idle}
+ {t_pre2} {v_idle} {t_pre2+t_edge} {v_pre} {t_pre2+t_hold} {v_pre} {t_pre2+t_hold+t_ramp} {-v_pre}
+ {t_rst+20n} {-v_pre} {t_rst+40n} {v_idle}
+ {t_res2} {v_idle} {t_res2+t_edge} {v_res} {t_res2+t_hold} {v_res} {t_res2+t_hold+t_ramp_res} {-v_knee}
+ {t_res2+t_hold+t_ramp_res+t_edge} {-v_pre} {t_hi2} {v_res} {t_hi2+t_hold} {v_res}
+ {t_hi2+t_hold+t_ramp_res} {-v_knee} {t_hi2+t_hold+t_ramp_res+t_edge} {-v_pre})
BAC1 ac1s 0 V = v(m1)*v(vrects) + (1-v(m1))*v(r1)
BAC2 ac2s 0 V = v(m2)*v(vrects) + (1-v(m2))*v(r2)

* coil during the uncalibrated phase and CAL
* A floating sine through the coil's resistance, 1.4 V above VRECT, so that the passive bridge
* clamps each terminal at a diode under VSS as on the link.
BCOIL cp cn V = (v(vrects) + 1.4)*sin(2*3.14159265*freq*time)
RCP cp ac1c 25
RCN cn ac2c 25
RCM cn 0 100k

* bench switches between the ramp sources and the coil
VRON ron 0 PWL(0 1 {t_rst} 1 {t_rst+10n} 0 {t_coil_off+50n} 0 {t_coil_off+60n} 1)
VCON con 0 PWL(0 0 {t_coil_on} 0 {t_coil_on+10n} 1 {t_coil_off} 1 {t_coil_off+10n} 0)
.model swramp sw vt=0.5 vh=0.1 ron=0.5 roff=1e9
.model swcoil sw vt=0.5 vh=0.1 ron=1 roff=1e9
SR1 ac1s ac1 ron 0 swramp
SR2 ac2s ac2 ron 0 swramp
SC1 ac1c ac1 con 0 swcoil
SC2 ac2c ac2 con 0 swcoil
CAC1 ac1 0 1p
CAC2 ac2 0 1p

* host: reference, logic rail, clock, reset
* The clock runs only from two edges before reset release to two after DONE, since the logic
* holds its state outside that span and every clock edge is a breakpoint of the simulator.
VREF vrefs 0 1.2
RREF vrefs vref 1k
VDD vdds 0 {vdd}
RDD vdds vdd 1
CDD vdd 0 100p
VCLK clks 0 PULSE(0 {vdd} {t_rst-2.5*period} 200p 200p {period/2-200p} {period} 57)
RCLK clks clk 200
VRST rsts 0 PWL(0 0 {t_rst} 0 {t_rst+200p} {vdd})
RRST rsts rst_n 200
CRST rst_n 0 1p

* step limiter
* ngspice keeps one maximum step for a whole run. The uncalibrated phase, with the bridge
* switching actively on the coil, needs about 0.5 ns: at 2 and 5 ns, and at about 1 ns under a
* 125 MHz limiter, it stopped on 'timestep too small' within its first four cycles (tt samples 1
* and 2), and under a 200 MHz limiter over the whole coil phase in 1 of 4 runs (tt sample 2). The
* passive bridge during the search, the ramps and the bias's start run at up to t_max. A 500 MHz
* sine on a capacitor that nothing else touches holds the truncation-error control at about
* 0.25 ns a step while it runs; at 300 MHz (0.42 ns) ff_hot sample 10 stopped on 'timestep too
* small' in the coil phase with the trim reference of the bias and the halved TRB clamp. It runs from 30 ns
* before the coil is switched in to two clock periods after CAL rises (t_lim_sw), when ACT has
* fallen and the switches have made their last active edges. Against the deck before, whose
* limiter ran to the end of the coil phase, the codes and offsets stayed within 0.005 mV at tt and
* ss_hot samples 1 and 2, and a run took 172 s of one core against 219 s (tt samples 1 and 2, both
* decks side by side); over the 48 samples see doc/runs/speed.txt, step D.
BLIM lim 0 V = min(max((time - t_coil_on + 30n)/20n, 0), 1)*min(max((t_lim_sw - time)/20n, 0), 1)
+ * sin(2*3.14159265*500e6*time)
CLIM lim 0 1p

XDUT ac1 ac2 vrect vref vdd 0 clk rst_n done sat skorect_cal

.save v(ac1) v(ac2) v(vdd) v(vrect) v(vrects) v(rst_n) v(done) v(sat)
+ v(xdut.c1) v(xdut.c2) v(xdut.rdy) v(xdut.cal) v(xdut.act)
+ v(xdut.t1_0) v(xdut.t1_1) v(xdut.t1_2) v(xdut.t1_3) v(xdut.t1_4)
+ v(xdut.t2_0) v(xdut.t2_1) v(xdut.t2_2) v(xdut.t2_3) v(xdut.t2_4)

.csparam t_pre2={t_pre2}
.csparam t_cal_on={t_cal_on}
.csparam t_cal_first={t_cal_on+period}
.csparam t_cal_last={t_cal_off-period}
.csparam t_cal_off={t_cal_off}
.csparam vdd_used={vdd}
.csparam t_rst={t_rst}
.csparam t_coil_on={t_coil_on}
.csparam t_coil_off={t_coil_off}
.csparam t_res2={t_res2}
.csparam t_stop={t_stop}
.csparam t_vhi={t_vhi}
.csparam vin_used={vin}
.csparam t_max={t_max}

.control
set num_threads=1

* keep the default trtol for the XSPICE bridges too; with trtol at 1 the run stopped on
* 'timestep too small' during calibration
option xtrtol=7
tran 1n $&t_stop 0 $&t_max uic

* sequence timing, with sentinels for a measure that fails
* RDY is timed at 70 % of VDD after 50 ns, past the glitch of the uic start.
let rdy_v = 0.7*vdd_used
let t_rdy_s = 1
let t_cal_s = -1
let t_cal_end_s = 1
let t_done_s = 1
let sat_v = -1
meas tran t_rdy_s when v(xdut.rdy)=$&rdy_v rise=1 td=50n
meas tran t_cal_s when v(xdut.cal)=0.5 rise=1
meas tran t_cal_end_s when v(xdut.cal)=0.5 fall=1
meas tran t_done_s when v(done)=0.5 rise=1 td=$&t_rst
meas tran sat_v find v(sat) at=$&t_res2
meas tran vrect_cal_start_v avg v(vrect) from=$&t_cal_on to=$&t_cal_first
meas tran vrect_cal_end_v avg v(vrect) from=$&t_cal_last to=$&t_cal_off
meas tran vrect_low_v find v(vrect) at=$&t_res2
meas tran vrect_high_v find v(vrect) at=$&t_vhi
let t_rdy_us = t_rdy_s*1e6
let t_done_us = (t_done_s - t_rst)*1e6
let sat_high = sat_v gt vdd_used/2
print t_rdy_us t_done_us vrect_cal_start_v vrect_cal_end_v vrect_low_v vrect_high_v
* The node SAT already has a vector named sat, so the figure is echoed under its name.
echo "sat = $&sat_high"

* refuse a run whose ramps miss the bias, whose calibration ran outside the coil phase or away
* from VRECT's trajectory, or whose SAT was not read
if t_rdy_s > t_pre2
  echo "Error: RDY rose at $&t_rdy_s s, after the first ramp started"
end
if t_cal_s < t_coil_on
  echo "Error: CAL rose at $&t_cal_s s, before the coil phase or not at all"
end
if abs(t_cal_s - t_cal_on) > 2e-9
  echo "Error: CAL rose at $&t_cal_s s, not at $&t_cal_on s where VRECT's trajectory starts"
end
if t_cal_end_s > t_coil_off
  echo "Error: CAL fell at $&t_cal_end_s s, after the coil phase"
end
if t_done_s > t_res2
  echo "Error: DONE rose at $&t_done_s s, after the ramps began"
end
if sat_v < 0
  echo "Error: SAT was not read"
end

* waveforms for the offset measurement
set wr_singlescale
set wr_vecnames
linearize v(ac1) v(ac2) v(vdd) v(xdut.c1) v(xdut.c2) v(vrect) v(xdut.rdy) v(xdut.cal) v(xdut.act)
+ v(xdut.t1_0) v(xdut.t1_1) v(xdut.t1_2) v(xdut.t1_3) v(xdut.t1_4)
+ v(xdut.t2_0) v(xdut.t2_1) v(xdut.t2_2) v(xdut.t2_3) v(xdut.t2_4)
wrdata calib_ramps.txt v(ac1) v(ac2) v(vdd) v(xdut.c1) v(xdut.c2) v(vrect) v(xdut.rdy) v(xdut.cal) v(xdut.act)
+ v(xdut.t1_0) v(xdut.t1_1) v(xdut.t1_2) v(xdut.t1_3) v(xdut.t1_4)
+ v(xdut.t2_0) v(xdut.t2_1) v(xdut.t2_2) v(xdut.t2_3) v(xdut.t2_4)
.endc
.end
