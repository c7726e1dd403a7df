* Comparator offset before and after calibration

.include ../ip/skorect.sp

* The trapezoidal rule at 1e-3, with the 0.25 ns maximum step of the tran line, gave the codes of
* gear at 3e-4 and residuals within 0.04 mV at tt, in two thirds of the time.
.option method=trap reltol=1e-3

.param freq=13.56e6
.param period={1/freq}
.param t_clk=20n
.param t_edge=20n
.param t_hold=100n
.param t_ramp=1.5u
.param v_pre=30m
.param v_res=6m
.param t_ramp_res=0.9u
.param v_knee=3m
.param vreg0=1.8
.param v_idle=0.15
.param vin=2.55

* lowest and highest running VRECT of each corner, from top at 10 mA and at no load
* The corner is told apart by its amplitude and, between the two slow ones, by the temperature.
* Figures of this release's top runs at each corner (schematic).
.param vlo_tt=2.24 vhi_tt=2.44
.param vlo_ss_cold=1.97 vhi_ss_cold=2.19
.param vlo_ss_hot=1.92 vhi_ss_hot=2.18
.param vlo_ff_hot=2.49 vhi_ff_hot=2.69
.param vrect0={vin > 2.7 ? vlo_ff_hot : vin > 2.5 ? vlo_tt : vlo_ss_cold}

* schedule: ramps before reset release, the coil during the uncalibrated phase and CAL, ramps at
* the low VRECT once DONE is high, VRECT stepped to its high value, ramps again
.param t_pre2=2.2u
.param t_pre1={t_pre2+t_hold+t_ramp+0.1u}
.param t_rst={t_pre1+t_hold+t_ramp+0.2u}
* The coil is switched at a zero crossing of its source, while no body diode conducts; cut in
* the middle of a diode's conduction, the 3e-4 run stopped on 'timestep too small' at the VSS strap.
.param t_coil_on={ceil((t_rst+0.1u)*2*freq)/(2*freq)}
.param t_coil_off={ceil((t_rst+4.3u)*2*freq)/(2*freq)}
.param t_res2={t_coil_off+0.3u}
.param t_res1={t_res2+t_hold+t_ramp_res+0.1u}
.param t_step={t_res1+t_hold+t_ramp_res+0.1u}
.param t_hi2={t_step+0.5u}
.param t_hi1={t_hi2+t_hold+t_ramp_res+0.1u}
.param t_stop={t_hi1+t_hold+t_ramp_res+0.2u}
.param t_vhi={t_stop-50n}

* VRECT held by a stiff source at the corner's low value, then at its high value
BVRS vrects 0 V = (vin > 2.7 ? vlo_ff_hot : vin > 2.5 ? vlo_tt : temper > 50 ? vlo_ss_hot : vlo_ss_cold)
+ + ((vin > 2.7 ? vhi_ff_hot : vin > 2.5 ? vhi_tt : temper > 50 ? vhi_ss_hot : vhi_ss_cold)
+ - (vin > 2.7 ? vlo_ff_hot : vin > 2.5 ? vlo_tt : temper > 50 ? vlo_ss_hot : vlo_ss_cold))
+ * min(max((time - t_step)/200n, 0), 1)
RRS vrects vrect 0.1
CRECT vrect n1 100n IC={vrect0}
RRECT n1 n2 10m
LRECT n2 0 1n

* VREG with the 220 nF capacitor, lightly loaded
CREG vreg n3 220n IC={vreg0}
RREG n3 n4 10m
LREG n4 0 1n
RLOAD vreg 0 18k

* sense ramps
* Each terminal either sits at VRECT (mode 1) or follows its slow ramp through zero (mode 0),
* while the other one sits high. After the coil phase AC1 sits at VRECT and AC2 at v_idle, as
* at the start. Both terminals low would short VRECT through the cross-coupled
* pMOS, and both high closes both nMOS switches through the passive drive. AC2 waits at v_idle,
* outside the window. Once ACT is high, a closed switch lowers its threshold by the turn-off
* lead, and on a slow ramp the loop oscillates until the terminal is 10 mV further down, which
* costs minutes of simulation. The ramps after calibration therefore run slowly only to -v_knee.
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
VCOIL cp cn SIN(0 {vrect0+1.4} {freq})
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
VREF vrefs 0 1.2
RREF vrefs vref 1k
VDD vdds 0 {vdd}
RDD vdds vdd 1
CDD vdd 0 100p
VCLK clks 0 PULSE(0 {vdd} {t_clk} 200p 200p {period/2-200p} {period})
RCLK clks clk 200
VRST rsts 0 PWL(0 0 {t_rst} 0 {t_rst+200p} {vdd})
RRST rsts rst_n 200
CRST rst_n 0 1p

XDUT ac1 ac2 vrect vreg vref vdd 0 clk rst_n done sat skorect

.save v(ac1) v(ac2) v(vdd) v(vrect) v(vrects) v(rst_n) v(done) v(sat)
+ v(xdut.c1) v(xdut.c2) v(xdut.rdy) v(xdut.cal) v(xdut.act)
+ v(xdut.t1_0) v(xdut.t1_1) v(xdut.t1_2) v(xdut.t1_3) v(xdut.t1_4)
+ v(xdut.t2_0) v(xdut.t2_1) v(xdut.t2_2) v(xdut.t2_3) v(xdut.t2_4)

.csparam t_pre2={t_pre2}
.csparam t_rst={t_rst}
.csparam t_coil_on={t_coil_on}
.csparam t_coil_off={t_coil_off}
.csparam t_res2={t_res2}
.csparam t_stop={t_stop}
.csparam t_vhi={t_vhi}
.csparam vin_used={vin}

.control
set num_threads=1

* keep the default trtol for the XSPICE bridges too; with trtol at 1 the run stopped on
* 'timestep too small' during calibration
option xtrtol=7
tran 1n $&t_stop 0 0.25n uic

* sequence timing, with sentinels for a measure that fails
let t_rdy_s = 1
let t_cal_s = -1
let t_cal_end_s = 1
let t_done_s = 1
meas tran t_rdy_s when v(xdut.rdy)=0.5 rise=1
meas tran t_cal_s when v(xdut.cal)=0.5 rise=1
meas tran t_cal_end_s when v(xdut.cal)=0.5 fall=1
meas tran t_done_s when v(done)=0.5 rise=1 td=$&t_rst
meas tran vrect_low_v find v(vrect) at=$&t_res2
meas tran vrect_high_v find v(vrect) at=$&t_vhi
let t_rdy_us = t_rdy_s*1e6
let t_done_us = (t_done_s - t_rst)*1e6
print t_rdy_us t_done_us vrect_low_v vrect_high_v

* refuse a run whose ramps miss the bias, or whose calibration ran outside the coil phase
if t_rdy_s > t_pre2
  echo "Error: RDY rose at $&t_rdy_s s, after the first ramp started"
end
if t_cal_s < t_coil_on
  echo "Error: CAL rose at $&t_cal_s s, before the coil phase or not at all"
end
if t_cal_end_s > t_coil_off
  echo "Error: CAL fell at $&t_cal_end_s s, after the coil phase"
end
if t_done_s > t_coil_off
  echo "Error: DONE rose at $&t_done_s s, after the coil phase"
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
