* Comparator offset before and after calibration

.include ../ip/skorect.sp

.param freq=13.56e6
.param period={1/freq}
.param t_clk=20n
.param t_edge=20n
.param t_hold=100n
.param t_ramp=1.5u
.param v_pre=30m
.param v_res=12m
.param v_knee=3m
.param vrect0=2.0
.param vreg0=1.8
.param v_idle=0.15

* schedule: ramps before reset release, reset, ramps once ACT is high
.param t_pre2=2.2u
.param t_pre1={t_pre2+t_hold+t_ramp+0.1u}
.param t_rst={t_pre1+t_hold+t_ramp+0.2u}
.param t_res2={t_rst+4.1u}
.param t_res1={t_res2+t_hold+t_ramp+0.1u}
.param t_stop={t_res1+t_hold+t_ramp+0.2u}

* VRECT held by a stiff source, with the 100 nF capacitor and its ESR and ESL
VRS vrects 0 {vrect0}
RRS vrects vrect 0.1
CRECT vrect n1 100n IC={vrect0}
RRECT n1 n2 10m
LRECT n2 0 1n

* VREG with the 220 nF capacitor, lightly loaded
CREG vreg n3 220n IC={vreg0}
RREG n3 n4 10m
LREG n4 0 1n
RLOAD vreg 0 18k

* sense inputs, each ramping slowly through zero while the other sits at VRECT
* Both terminals low would short VRECT through the cross-coupled pMOS, and both high closes
* both nMOS switches through the passive drive. AC2 waits at v_idle, outside the window.
* Once ACT is high, a closed switch lowers its threshold by the turn-off lead, and on a slow
* ramp the loop oscillates until the terminal is 10 mV further down, which costs minutes of
* simulation. The ramps after calibration therefore run slowly only to -v_knee.
VAC2 ac2s 0 PWL(0 {v_idle}
+ {t_pre2} {v_idle} {t_pre2+t_edge} {v_pre} {t_pre2+t_hold} {v_pre} {t_pre2+t_hold+t_ramp} {-v_pre}
+ {t_pre1} {-v_pre} {t_pre1+t_edge} {vrect0}
+ {t_res2} {vrect0} {t_res2+t_edge} {v_res} {t_res2+t_hold} {v_res} {t_res2+t_hold+t_ramp} {-v_knee}
+ {t_res2+t_hold+t_ramp+t_edge} {-v_pre} {t_res1} {-v_pre} {t_res1+t_edge} {vrect0})
VAC1 ac1s 0 PWL(0 {vrect0}
+ {t_pre1} {vrect0} {t_pre1+t_edge} {v_pre} {t_pre1+t_hold} {v_pre} {t_pre1+t_hold+t_ramp} {-v_pre}
+ {t_res2} {-v_pre} {t_res2+t_edge} {vrect0}
+ {t_res1} {vrect0} {t_res1+t_edge} {v_res} {t_res1+t_hold} {v_res} {t_res1+t_hold+t_ramp} {-v_knee}
+ {t_res1+t_hold+t_ramp+t_edge} {-v_pre})
RAC1 ac1s ac1 0.5
RAC2 ac2s ac2 0.5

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

.save v(ac1) v(ac2) v(vdd) v(vrect) v(rst_n) v(done) v(sat)
+ v(xdut.c1) v(xdut.c2) v(xdut.rdy) v(xdut.cal) v(xdut.act)
+ v(xdut.t1_0) v(xdut.t1_1) v(xdut.t1_2) v(xdut.t1_3) v(xdut.t1_4)
+ v(xdut.t2_0) v(xdut.t2_1) v(xdut.t2_2) v(xdut.t2_3) v(xdut.t2_4)

.csparam t_pre2={t_pre2}
.csparam t_rst={t_rst}
.csparam t_res2={t_res2}
.csparam t_stop={t_stop}

.control
set num_threads=1

* keep the default trtol for the XSPICE bridges too; with trtol at 1 the run stopped on
* 'timestep too small' during calibration
option xtrtol=7
tran 1n $&t_stop 0 4n uic

* sequence timing
meas tran t_rdy_s when v(xdut.rdy)=0.5 rise=1
meas tran t_cal_s when v(xdut.cal)=0.5 rise=1
meas tran t_act_s when v(xdut.act)=0.5 rise=1
let t_rdy_us = t_rdy_s*1e6
let t_active_us = (t_act_s - t_rst)*1e6
print t_rdy_us t_active_us

* refuse a run whose ramps miss the bias or the calibration
if t_rdy_s > t_pre2
  echo "Error: RDY rose at $&t_rdy_s s, after the first ramp started"
end
if t_cal_s < t_rst
  echo "Error: CAL rose before reset release"
end
if t_act_s > t_res2
  echo "Error: ACT rose at $&t_act_s s, after the second pair of ramps started"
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
