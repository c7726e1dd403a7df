* Skorect ACT hand-overs against the field phase

.include ../ip/skorect.sp
.include link.inc

* VRECT starts just over the RDY on-threshold, so the first, uncalibrated ACT comes at the low
* VRECT of a real start, and the calibrated ACT follows after HI and the search. VREG starts just
* under VRECT, because filling it from zero holds VRECT under HI for some 15 us of run time.
* The clock delay t_clk moves both edges across the field cycle.
.param iload=1e-3
.param a0={vin*(0.6+0.42*sqrt(iload*1e3))}
.param a_mult=10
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
.param vrect0=1.35
.param vreg0=1.3
.param t_stop=10u

.save v(ac1) v(ac2) v(vrect) v(vdd) v(xdut.act_h) v(xdut.cal) v(xdut.xcore.g1) v(xdut.xcore.g2)
+ @r.xdut.xrvss1.r1[i] @r.xdut.xrvss2.r1[i]
.option reltol=1e-3 xtrtol=7 method=trap
.tran 1n {t_stop} 0 0.25n uic

.csparam t_stop={t_stop}

.control
run
set failed = 0

* switch current while its own terminal is high
let isw1 = -@r.xdut.xrvss1.r1[i]
let isw2 = -@r.xdut.xrvss2.r1[i]
let ihigh = abs(isw1)*(v(ac1) gt 0.5) + abs(isw2)*(v(ac2) gt 0.5)

* first ACT (uncalibrated) and second ACT (calibrated, after CAL)
let t_act1 = -1
let t_act2 = -1
let t_cal = -1
let caln = v(xdut.cal) / v(vdd)
meas tran t_act1 when v(xdut.act_h)=1.0 rise=1
meas tran t_cal when caln=0.5 rise=1
meas tran t_act2 when v(xdut.act_h)=1.0 rise=1 td=$&t_cal
if t_act1 < 0 | t_cal < 0 | t_act2 < 0 | t_act2 < t_cal
  echo "Error: both hand-overs did not happen (ACT $&t_act1 s, CAL $&t_cal s, ACT $&t_act2 s)"
  set failed = 1
  let t_act1 = 100n
  let t_act2 = 200n
end

* VRECT dip in the 300 ns after each edge, and switch current from 50 ns before to 1 us after
let t_from1 = t_act1 - 50n
let t_to1 = t_act1 + 1u
let t_dip1 = t_act1 + 300n
let t_from2 = t_act2 - 50n
let t_to2 = t_act2 + 1u
if t_to2 > $&t_stop
  let t_to2 = $&t_stop
end
let t_dip2 = t_act2 + 300n
meas tran vrect_act1_v find v(vrect) at=$&t_act1
meas tran vrect_min1 min v(vrect) from=$&t_act1 to=$&t_dip1
meas tran ihigh1 max ihigh from=$&t_from1 to=$&t_to1
meas tran vrect_act2_v find v(vrect) at=$&t_act2
meas tran vrect_min2 min v(vrect) from=$&t_act2 to=$&t_dip2
meas tran ihigh2 max ihigh from=$&t_from2 to=$&t_to2

let t_act1_us = t_act1 * 1e6
let t_act2_us = t_act2 * 1e6
let dip1_mv = (vrect_act1_v - vrect_min1) * 1e3
let dip2_mv = (vrect_act2_v - vrect_min2) * 1e3
let isw_high1_ma = ihigh1 * 1e3
let isw_high2_ma = ihigh2 * 1e3
let vrect_dip_mv = dip1_mv
if dip2_mv > dip1_mv
  let vrect_dip_mv = dip2_mv
end
let isw_high_ma = isw_high1_ma
if isw_high2_ma > isw_high1_ma
  let isw_high_ma = isw_high2_ma
end
if $failed = 1
  let vrect_dip_mv = 1e9
  let isw_high_ma = 1e9
end
print t_act1_us vrect_act1_v dip1_mv isw_high1_ma t_act2_us vrect_act2_v dip2_mv isw_high2_ma
print vrect_dip_mv isw_high_ma
.endc
.end
