* Skorect whole circuit on the 13.56 MHz link

.include ../ip/skorect.sp
.include link.inc

.param iload=0.01
.param vin=2.55

* schedule: reset release, uncalibrated switching until HI, calibration (DONE 4.4 to 4.8 us after
* reset release), settling aid until t_hold, then a measurement window of n_win whole cycles on
* the link alone. The hold stays at 7.4 us: at ss_hot with 10 mA the LDO is in dropout after DONE
* and VREG settles with a time constant of about 1 us.
.param t_rst=0.3u
.param t_settle=1.5u
.param t_hold=7.4u
.param t_meas={t_hold+0.1u}
.param n_win=8
.param t_stop={t_meas+n_win*period}

* VRECT and VREG lifted from 0 V to 2.0 V and 1.8 V in 0.2 us with the bias at zero. A uic
* start at 2.0 V stopped the extracted core at its first step at ff_hot.
.param vrect0=0
.param vreg0=0
.param t_pre=0.2u v_pre=2.0 vreg_pre=1.8
.param t_clk=20n
* level control: PI on the peak until DONE (ki in 1/s, kp), then the settling aid (kip in 1/s,
* kip_last over the last t_last, kaid in V/(A s), gaid in S)
.param ki=5e6
.param kp=1
.param kip=2e6
.param kip_last=4e6
.param t_last=0.8u
.param kaid=8e8
.param gaid=1
.param t_off=1
.param t_on=2
.param a0={vin*(0.6+0.42*sqrt(iload*1e3))}

.save v(ac1) v(ac2) v(vrect) v(vreg) v(pk) v(ampl) v(vt) v(aid) v(done) v(rst_n) v(xdut.act_h) i(viac) i(lrect) i(lreg)
+ v(xdut.xcore.g1) v(xdut.xcore.g2) @r.xdut.xrvrect.r1[i]
+ @r.xdut.xrvss1.r1[i] @r.xdut.xrvss2.r1[i]
+ @n.xdut.xcore.xcmp1.xmpf.nsg13_hv_pmos[ids] @n.xdut.xcore.xcmp2.xmpf.nsg13_hv_pmos[ids]

* simulator
* The trapezoidal rule at a relative tolerance of rtol, with the default trtol kept for the XSPICE
* bridges (ngspice drops it to 1 for them), and KLU, which took 10 % less time than Sparse 1.3.
* These replace the configuration's gear at 1e-4, which the block testbenches keep. The peak
* sampler runs without breakpoints (soft_edges). Keep the maximum step at 0.25 ns: at 0.5 ns
* VRECT moved by 34 mV and PCE by 0.6 points. A 0.5 ns step before DONE alone saved 16 % of the
* time points but no time, since each took more Newton iterations and three times as many steps
* were rejected.
* The body-diode share is not converged at 1e-3 and reads high. At tt and 10 mA Sparse and KLU
* gave 1.70 and 1.75 % at 1e-3, 1.21 and 1.22 % at 5e-4 and 0.56 and 0.52 % at 3e-4, while PCE
* moved by 0.02 points and the ripple by 0.05 mV. 5e-4 costs 20 % more time and 3e-4 40 %, so the
* deck keeps 1e-3, where the share reads high.
.param rtol=1e-3
.param klu=1
.param soft_edges=1
.option xtrtol=7 method=trap
.tran 1n {t_stop} 0 0.25n uic

.csparam vin={vin}
.csparam iload={iload}
.csparam t_meas={t_meas}
.csparam t_hold={t_hold}
.csparam t_stop={t_stop}
.csparam t_c1={t_meas+period}
.csparam t_c2={t_stop-period}
.csparam t_settle={t_settle}
.csparam klu={klu}
.csparam rtol={rtol}

.control
* set the tolerance here: with {rtol} in the .option line ngspice refused the option
option reltol=$&rtol
if $&klu
  option klu
end
run

* reset release to calibrated switching (DONE)
* DONE is read only after reset release, since the logic's output bridge drives an unknown
* state for the first picoseconds, before VDD is up.
let t_done_s = 1
meas tran t_rst_s when v(rst_n)=0.5 rise=1
meas tran t_done_s when v(done)=0.5 rise=1 td=$&t_rst_s
let t_active_us = (t_done_s - t_rst_s)*1e6

* input and output power over whole cycles
let pin_w = (v(ac1)-v(ac2))*i(viac)
let irect = @r.xdut.xrvrect.r1[i]
let vin_abs = abs(v(ac1)-v(ac2))
meas tran pin_avg avg pin_w from=$&t_meas to=$&t_stop
meas tran vrect_avg avg v(vrect) from=$&t_meas to=$&t_stop
meas tran irect_avg avg irect from=$&t_meas to=$&t_stop
meas tran icrect_avg avg i(lrect) from=$&t_meas to=$&t_stop
meas tran icreg_avg avg i(lreg) from=$&t_meas to=$&t_stop
let pce_pct = 100*vrect_avg*irect_avg/pin_avg

* share of the switch charge that flows while a switch's gate is off, through its body diode
let isw1 = -@r.xdut.xrvss1.r1[i]
let isw2 = -@r.xdut.xrvss2.r1[i]
let qall = isw1*(isw1 gt 0) + isw2*(isw2 gt 0)
let qbody = isw1*(isw1 gt 0)*(v(xdut.xcore.g1) lt 0.4) + isw2*(isw2 gt 0)*(v(xdut.xcore.g2) lt 0.4)
meas tran qall_avg avg qall from=$&t_meas to=$&t_stop
meas tran qbody_avg avg qbody from=$&t_meas to=$&t_stop
let body_share_pct = 100*qbody_avg/qall_avg

* gate drive: channel current of the two output pMOS that charge the switch gates from VRECT
let igd1 = @n.xdut.xcore.xcmp1.xmpf.nsg13_hv_pmos[ids]
let igd2 = @n.xdut.xcore.xcmp2.xmpf.nsg13_hv_pmos[ids]
meas tran igd1_avg avg igd1 from=$&t_meas to=$&t_stop
meas tran igd2_avg avg igd2 from=$&t_meas to=$&t_stop
let gate_drive_ua = (abs(igd1_avg) + abs(igd2_avg))*1e6

* regulation and ripple
meas tran vreg_max max v(vreg) from=$&t_meas to=$&t_stop
meas tran vreg_min min v(vreg) from=$&t_meas to=$&t_stop
let vreg_err_pct = 100*abs(vreg_max-1.8)/1.8
if abs(vreg_min-1.8) > abs(vreg_max-1.8)
  let vreg_err_pct = 100*abs(vreg_min-1.8)/1.8
end
let ripple_mv = (vreg_max-vreg_min)*1e3

* quiescent current: draw from VRECT less the load and both capacitors
let iq_ua = (irect_avg - icrect_avg - icreg_avg - iload)*1e6
let gate_share_pct = 100*gate_drive_ua/iq_ua

* input amplitude, the mean of the per-cycle peaks, and VRECT drift over the window: the change
* of its mean from the first whole cycle to the last, so that the switching ripple and the
* capacitor's ESL spikes are not counted as movement
meas tran vin_pk_v avg v(pk) from=$&t_meas to=$&t_stop
meas tran vin_max_v max vin_abs from=$&t_meas to=$&t_stop
meas tran vrect_start avg v(vrect) from=$&t_meas to=$&t_c1
meas tran vrect_end avg v(vrect) from=$&t_c2 to=$&t_stop
meas tran vreg_start avg v(vreg) from=$&t_meas to=$&t_c1
meas tran vreg_end avg v(vreg) from=$&t_c2 to=$&t_stop
let vrect_v = vrect_avg
let vin_err_pct = 100*abs(vin_pk_v - vin)/vin
let vrect_drift_mv = 1e3*abs(vrect_end - vrect_start)
let vreg_drift_mv = 1e3*abs(vreg_end - vreg_start)

let drive_v = v(ampl)[length(v(ampl))-1]
wrdata top_window.txt v(vrect) v(vreg) v(ac1) v(ac2) v(pk) v(ampl)
wrdata top_trace.txt v(vrect) v(vreg) v(pk) v(ampl) v(vt) v(aid)
print t_active_us pce_pct vreg_err_pct ripple_mv iq_ua gate_drive_ua gate_share_pct vin_pk_v vin_max_v vrect_v body_share_pct vin_err_pct vrect_drift_mv vreg_drift_mv drive_v

* refuse a point off its amplitude, with VRECT or VREG still moving, or whose calibration ended
* too late for the settling aid to run for t_settle before the hold
let t_done_max = $&t_hold - $&t_settle
if t_done_s > t_done_max
  echo "Error: DONE came at $&t_done_s s, later than the schedule allows ($&t_done_max s)"
end
if vin_err_pct > 0.1
  echo "Error: AC1-AC2 peak $&vin_pk_v V is more than 0.1 % from its corner value $&vin V"
end
if vrect_drift_mv > 20
  echo "Error: VRECT moved by $&vrect_drift_mv mV across the measurement window"
end
if vreg_drift_mv >= 1
  echo "Error: VREG moved by $&vreg_drift_mv mV across the measurement window"
end
.endc
.end
