* Skorect field loss below the RDY off-threshold and return, with the host rail and reset held

.include ../ip/skorect.sp
.include link.inc

* calibrate, lose the field at t_off, get it back t_back after RDY has fallen, no reset in between
.param vpk=2.3
.param vset={vpk}
.param a_mult=10
.param iload=0.01
.param a0={vpk*(0.6+0.42*sqrt(iload*1e3))}
.param ki=1.6e7
.param kp=8
.param pi_all=1
.param lc_log=1
* no settling aid: the run is about the return of the field, not a steady point
.param kip=0 kaid=0 gaid=0
.param t_hold=1
* the field goes 16 us in, once VREG has regulated for some microseconds: from a running state
.param t_off=16u
.param t_on=2
.param t_back=3u
.param t_rst=0.3u
.param t_clk=20n
* VRECT and VREG lifted from 0 V to 2.0 V and 1.8 V in 0.2 us with the bias at zero, as in top.
* A uic start with VRECT at 1.95 V and VREG at 1.8 V stopped ngspice at ss_cold in its first step
* ("timestep too small", node vrect), because the on-chip capacitors at VREG start at 0 V behind
* their series resistance.
.param vrect0=0
.param vreg0=0
.param t_pre=0.2u v_pre=2.0 vreg_pre=1.8
.param t_stop=100u

.save v(ac1) v(ac2) v(vrect) v(vreg) v(pk) v(ampl) v(rst_n) v(done) v(vdd)
+ v(xdut.rdy) v(xdut.hi) v(xdut.act) v(xdut.cal) v(xdut.rdyh)
.option reltol=1e-3 xtrtol=7 method=trap
.tran 1n {t_stop} 0 0.25n uic

.csparam t_off={t_off}
.csparam t_rst={t_rst}
.csparam vdd_nom={vdd}
.csparam t_back={t_back}
.csparam t_stop={t_stop}

.control
run
set failed = 0

* sentinels, kept by any measure that fails
let t_done1 = -1
let t_rdy_fall = -1
let t_rdy_back = -1
let t_done2 = -1
let t_reg = -1
let vrect_low_v = 9
let vrect_at_fall_v = -1
let vreg_loss_v = -1
let vrect_loss_v = -1

* first calibration, RDY lost after the field goes, then back with a second DONE
* The logic outputs are timed at 70 % of VDD because the bridge drives an unknown state to
* exactly half of it.
let rdyn = v(xdut.rdy) / $&vdd_nom * (time gt $&t_rst)
let donen = v(done) / $&vdd_nom * (time gt $&t_rst)
meas tran t_done1 when donen=0.7 rise=1 td=$&t_rst
meas tran t_rdy_fall when rdyn=0.5 fall=1 td=$&t_off
meas tran t_rdy_back when rdyn=0.5 rise=1 td=$&t_off
meas tran t_done2 when donen=0.7 rise=1 td=$&t_off
meas tran vrect_low_v min v(vrect) from=$&t_off to=$&t_stop
if t_done1 < 0 | t_done1 > $&t_off
  echo "Error: the first calibration did not finish before the field went"
  set failed = 1
end
* the running state that the field leaves: VREG's mean over the last microsecond before the loss
let t_pre_loss = $&t_off - 1u
meas tran vreg_loss_v avg v(vreg) from=$&t_pre_loss to=$&t_off
meas tran vrect_loss_v avg v(vrect) from=$&t_pre_loss to=$&t_off
if vreg_loss_v < 1.746 | vreg_loss_v > 1.854
  echo "Error: VREG was not regulating when the field went ($&vreg_loss_v V)"
  set failed = 1
end
* the field returns t_back after RDY fell
let t_ret = $&t_stop
if t_rdy_fall < 0
  echo "Error: RDY did not fall while the field was off"
  set failed = 1
else
  let t_ret = t_rdy_fall + $&t_back
  meas tran vrect_at_fall_v find v(vrect) at=$&t_rdy_fall
end
if t_rdy_back < 0 | t_done2 < 0
  echo "Error: no second DONE after the field came back (RDY $&t_rdy_back s, DONE $&t_done2 s)"
  set failed = 1
end

* VREG back within 1.8 V +-3 % for good: the last entry into the band, and in it for the last 3 us
let outside = (v(vreg) lt 1.746) | (v(vreg) gt 1.854)
meas tran t_reg when outside=0.5 fall=last
let t_tail = $&t_stop - 3u
let vreg_tail_min = -1
let vreg_tail_max = 9
meas tran vreg_tail_min min v(vreg) from=$&t_tail to=$&t_stop
meas tran vreg_tail_max max v(vreg) from=$&t_tail to=$&t_stop
if t_reg < $&t_ret | t_reg > $&t_tail | vreg_tail_min < 1.746 | vreg_tail_max > 1.854
  echo "Error: VREG was not back within 3 % for the last 3 us (from $&t_reg s, $&vreg_tail_min V to $&vreg_tail_max V)"
  let t_reg = -1
  set failed = 1
end
meas tran vrect_end_v avg v(vrect) from=$&t_tail to=$&t_stop
meas tran vreg_end_v avg v(vreg) from=$&t_tail to=$&t_stop
meas tran vin_pk_v avg v(pk) from=$&t_tail to=$&t_stop

* times from the field's return, or from its loss for RDY, with sentinels
let t_rdy_fall_us = (t_rdy_fall - $&t_off) * 1e6
let t_done_back_us = (t_done2 - $&t_ret) * 1e6
let t_reg_back_us = (t_reg - $&t_ret) * 1e6
let t_loss_us = (t_ret - $&t_off) * 1e6
if t_rdy_fall < 0
  let t_rdy_fall_us = 1e9
end
if t_done2 < 0
  let t_done_back_us = 1e9
end
if t_reg < 0
  let t_reg_back_us = 1e9
end
let t_done1_us = t_done1 * 1e6
print vreg_loss_v vrect_loss_v t_done1_us t_loss_us t_rdy_fall_us vrect_at_fall_v vrect_low_v t_done_back_us t_reg_back_us
print vrect_end_v vreg_end_v vin_pk_v
wrdata field_loss_trace.txt v(vrect) v(vreg) v(pk) v(ampl) v(xdut.rdy) v(xdut.hi) v(xdut.act) v(xdut.cal) v(done)
.endc
.end
