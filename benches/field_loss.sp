* Skorect field loss and return with the host rail and reset held

.include ../ip/skorect.sp
.include link.inc

* calibrate, lose the field at t_off, get it back at t_on, no reset in between
.param iload=0.01
.param vin=2.55
.param a0={vin*(0.6+0.42*sqrt(iload*1e3))}
.param ki=4e6
.param kp=3
* no settling aid: the run is about the return of the field, not a steady point
.param kip=0 kaid=0 gaid=0
.param t_hold=5.5u
.param t_off=6u
.param t_on=25u
.param t_rst=0.5u
.param t_clk=20n
.param vrect0=2.0
.param vreg0=1.8
.param t_stop=45u

.save v(ac1) v(ac2) v(vrect) v(vreg) v(rst_n) v(xdut.rdy) v(xdut.act_h) v(done)
.option reltol=1e-3 xtrtol=7 method=trap
.tran 1n {t_stop} uic

.control
run

* first calibration, field loss, return
meas tran t_act1_us when v(xdut.act_h)=1.0 rise=1
meas tran vrect_low_v min v(vrect) from=6u to=25u
meas tran rdy_low_us when v(xdut.rdy)=0.5 fall=1 td=6u
meas tran t_act2_us when v(xdut.act_h)=1.0 rise=2
meas tran vreg_end_v find v(vreg) at=44.9u
meas tran vreg_min_end min v(vreg) from=42u to=44.9u
meas tran vrect_end_v find v(vrect) at=44.9u
let t_act1_us = t_act1_us*1e6
let rdy_low_us = rdy_low_us*1e6
print t_act1_us rdy_low_us vrect_low_v vrect_end_v vreg_end_v vreg_min_end
let t_act2_us = t_act2_us*1e6
print t_act2_us
.endc
.end
