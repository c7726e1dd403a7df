* Skorect field-on from 0 V through RDY and calibration to regulation

.include ../ip/skorect.sp
.include link.inc

* field from t = 0 with the AC1-AC2 peak held at vpk by the PI throughout, 1 mA load
.param vpk=2.3
.param vset={vpk}
.param a_mult=10
.param iload=1e-3
.param a0={vpk*(0.6+0.42*sqrt(iload*1e3))}
.param ki=1.6e7
.param kp=8
.param pi_all=1
.param lc_log=1
.param kip=0 kaid=0 gaid=0
.param t_hold=1
.param t_off=1
.param t_on=2
.param t_rst=0.2u
.param t_clk=20n
.param vrect0=0
.param vreg0=0
.param t_stop=60u

.save v(ac1) v(ac2) v(vrect) v(vreg) v(pk) v(ampl) v(rst_n) v(done) v(vdd)
+ v(xdut.rdy) v(xdut.hi) v(xdut.act) v(xdut.cal) v(xdut.rdyh) v(xdut.xldo.pg) i(viac)
.option reltol=1e-3 xtrtol=7 method=trap
.tran 1n {t_stop} 0 0.25n uic

.csparam t_stop={t_stop}
.csparam t_rst={t_rst}
.csparam vdd_nom={vdd}
.csparam vpk={vpk}

.control
run
set failed = 0

* sentinels, kept by any measure that fails
let t_rdy = -1
let t_floor = 2u
let t_act = -1
let t_cal = -1
let t_done = -1
let t_reg = -1
let vrect_floor_v = -1
let vrect_cal_v = -1

* RDY, uncalibrated ACT, CAL and DONE, each the first rise
* The logic outputs are timed at 70 % of VDD because the bridge drives an unknown state to
* exactly half of it.
let rdyn = v(xdut.rdy) / $&vdd_nom * (time gt $&t_rst)
let actn = v(xdut.act) / $&vdd_nom * (time gt $&t_rst)
let caln = v(xdut.cal) / $&vdd_nom * (time gt $&t_rst)
let donen = v(done) / $&vdd_nom * (time gt $&t_rst)
meas tran t_rdy when rdyn=0.5 rise=1 td=$&t_rst
meas tran t_act when actn=0.7 rise=1 td=$&t_rst
meas tran t_cal when caln=0.7 rise=1 td=$&t_rst
meas tran t_done when donen=0.7 rise=1 td=$&t_rst
if t_rdy < 0
  echo "Error: RDY never rose"
  set failed = 1
else
  let t_floor = t_rdy - 50n
  * passive floor, VRECT just before RDY
  meas tran vrect_floor_v find v(vrect) at=$&t_floor
end
if t_cal > 0
  meas tran vrect_cal_v find v(vrect) at=$&t_cal
end
if t_act < 0 | t_cal < 0 | t_done < 0
  echo "Error: the sequence did not reach DONE (ACT $&t_act s, CAL $&t_cal s, DONE $&t_done s)"
  set failed = 1
end

* VREG within 1.8 V +-3 % for good: the last entry into the band, and in it for the last 5 us
let outside = (v(vreg) lt 1.746) | (v(vreg) gt 1.854)
meas tran t_reg when outside=0.5 fall=last
let t_tail = $&t_stop - 5u
let vreg_tail_min = -1
let vreg_tail_max = 9
meas tran vreg_tail_min min v(vreg) from=$&t_tail to=$&t_stop
meas tran vreg_tail_max max v(vreg) from=$&t_tail to=$&t_stop
if t_reg < 0 | t_reg > $&t_tail | vreg_tail_min < 1.746 | vreg_tail_max > 1.854
  echo "Error: VREG did not settle within 3 % for the last 5 us (from $&t_reg s, $&vreg_tail_min V to $&vreg_tail_max V)"
  let t_reg = -1
  set failed = 1
end

* amplitude held: mean of the per-cycle peak over the last 5 us
let vin_pk_v = -1
meas tran vin_pk_v avg v(pk) from=$&t_tail to=$&t_stop
meas tran vrect_end_v avg v(vrect) from=$&t_tail to=$&t_stop
meas tran vreg_end_v avg v(vreg) from=$&t_tail to=$&t_stop
meas tran vin_max_v max v(pk) from=2u to=$&t_stop
meas tran vin_min_v min v(pk) from=$&t_floor to=$&t_stop
let vin_err_pct = 100 * abs(vin_pk_v - $&vpk) / $&vpk
if vin_err_pct > 1
  echo "Error: AC1-AC2 peak $&vin_pk_v V is more than 1 % from $&vpk V at the end"
  set failed = 1
end

* power taken from the coil, over the 2 us before CAL (uncalibrated) and over the last 5 us
let pin = (v(ac1) - v(ac2)) * i(viac)
let pin_uncal_mw = -1
if t_cal > 2.5u
  let t_uncal = t_cal - 2u
  meas tran pin_uncal avg pin from=$&t_uncal to=$&t_cal
  let pin_uncal_mw = pin_uncal * 1e3
end
meas tran pin_end avg pin from=$&t_tail to=$&t_stop
let pin_end_mw = pin_end * 1e3

* figures in microseconds, with a sentinel where the measure failed
let t_rdy_us = t_rdy * 1e6
let t_act_us = t_act * 1e6
let t_cal_us = t_cal * 1e6
let t_done_us = t_done * 1e6
let t_reg_us = t_reg * 1e6
if t_rdy < 0
  let t_rdy_us = 1e9
  let vrect_floor_v = 0
end
if t_done < 0
  let t_done_us = 1e9
end
if t_cal < 0
  let t_cal_us = 1e9
end
if t_reg < 0
  let t_reg_us = 1e9
end
print vrect_floor_v t_rdy_us t_act_us t_cal_us vrect_cal_v t_done_us t_reg_us
print vrect_end_v vreg_end_v vin_pk_v vin_min_v vin_max_v vin_err_pct
print pin_uncal_mw pin_end_mw
wrdata field_on_trace.txt v(vrect) v(vreg) v(pk) v(ampl) v(xdut.rdy) v(xdut.hi) v(xdut.act) v(xdut.cal) v(done) v(xdut.xldo.pg) pin
.endc
.end
