* Skorect ACT edge against the field phase

.include ../ip/skorect.sp
.include link.inc

* the clock delay t_clk moves the ACT edge across the field cycle
.param iload=0.01
.param vin=2.55
.param a0={vin*(0.6+0.42*sqrt(iload*1e3))}
.param ki=4e6
.param kp=3
.param kip=0 kaid=0 gaid=0
.param t_hold=1
.param t_off=1
.param t_on=2
.param t_rst=0.5u
.param t_clk=20n
.param vrect0=2.0
.param vreg0=1.8
.param t_stop=5.6u

.save v(ac1) v(ac2) v(vrect) v(xdut.act_h) v(xdut.xcore.g1) v(xdut.xcore.g2)
+ @r.xdut.xcore.xbridge.xrvss1.r1[i] @r.xdut.xcore.xbridge.xrvss2.r1[i]
.option reltol=1e-3 xtrtol=7
.tran 1n {t_stop} uic

.control
run

* edge time and its phase in the field cycle
meas tran t_act when v(xdut.act_h)=1.0 rise=1
let t_from = t_act - 50e-9
let t_to = t_act + 1e-6
let t_dip = t_act + 300e-9
meas tran vrect_at_act find v(vrect) at=$&t_act
meas tran vrect_min min v(vrect) from=$&t_act to=$&t_dip

* switch current while its own terminal is high
let isw1 = -@r.xdut.xcore.xbridge.xrvss1.r1[i]
let isw2 = -@r.xdut.xcore.xbridge.xrvss2.r1[i]
let ihigh = abs(isw1)*(v(ac1) gt 0.5) + abs(isw2)*(v(ac2) gt 0.5)
meas tran ihigh_max max ihigh from=$&t_from to=$&t_to

let t_act_us = t_act*1e6
let vrect_dip_mv = (vrect_at_act - vrect_min)*1e3
let isw_high_ma = ihigh_max*1e3
print t_act_us vrect_dip_mv isw_high_ma
.endc
.end
