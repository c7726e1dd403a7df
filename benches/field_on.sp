* Skorect field-on from 0 V through reset release to regulation

.include ../ip/skorect.sp
.include link.inc

* fixed field from t = 0, with the drive that holds vin at 1 mA once active
.param iload=1e-3
.param vin=2.3
.param drive=3.0
.param a0={drive}
.param ki=0
.param kip=0 kaid=0 gaid=0
.param kp=0
.param t_hold=1
.param t_off=1
.param t_on=2
.param t_rst=0
.param t_clk=20n
.param vrect0=0
.param vreg0=0
.param t_stop=25u

.save v(ac1) v(ac2) v(vrect) v(vreg) v(rst_n) v(xdut.rdy) v(xdut.act_h) v(done)
.option reltol=1e-3 xtrtol=7
.tran 1n {t_stop} uic

.control
run

* reset release, bias ready, active switching, regulation
meas tran t_release_us when v(rst_n)=0.5 rise=1
meas tran t_rdy_us when v(xdut.rdy)=0.5 rise=1
meas tran t_act_us when v(xdut.act_h)=1.0 rise=1
meas tran vrect_passive_v find v(vrect) when v(xdut.act_h)=1.0 rise=1
meas tran t_reg_low when v(vreg)=1.746 rise=last
meas tran vreg_end_v find v(vreg) at=24.9u
meas tran vrect_end_v find v(vrect) at=24.9u
let t_release_us = t_release_us*1e6
let t_rdy_us = t_rdy_us*1e6
let t_act_us = t_act_us*1e6
let t_reg_us = t_reg_low*1e6
print t_release_us t_rdy_us t_act_us vrect_passive_v t_reg_us vreg_end_v vrect_end_v
.endc
.end
