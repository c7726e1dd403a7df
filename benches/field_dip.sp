* Skorect field dip to near the RDY off-threshold and return, with ACT held and no reset

.include ../ip/skorect.sp
.include link.inc

* calibrate and regulate as in field_loss, lose the field at t_off, get it back when VRECT falls to v_ret
.param vpk=2.3
.param vset={vpk}
.param a_mult=10
.param iload=0.01
.param a0={vpk*(0.6+0.42*sqrt(iload*1e3))}
.param ki=1.6e7
.param kp=8
.param pi_all=1
.param lc_log=1
.param kip=0 kaid=0 gaid=0
.param t_hold=1
.param t_off=16u
.param t_on=2
.param t_rst=0.3u
.param t_clk=20n
.param vrect0=0
.param vreg0=0
.param t_pre=0.2u v_pre=2.0 vreg_pre=1.8

* VRECT and VREG fall together at 10 mA on 320 nF once the LDO is in dropout (about 22 us from
* the running point to 1.2 V at tt and at ss_cold), far slower than the 0.1 V/us of VRECT alone.
* The field therefore returns on a level, not after a fixed time. VRECT still falls while the
* link rings up, so v_ret sits just above the 1.2 V wanted at the bottom.
.param v_ret=1.22
.param t_back=100n

* VREG in its band for t_tail after the return ends the run; t_stop only bounds a failing run
.param t_tail=3u
.param t_stop=80u

* trip the return when VRECT falls to v_ret
* The comparator sets the link's own field-loss latch (node lost), so the envelope comes back
* t_back later over 100 ns, exactly as after a loss of RDY.
BDIP 0 lost I={10*(time > t_off)*(v(vrect) < v_ret)*(1-v(lost))}

* count the time that VREG spends in its band after the return
BINB inb 0 V={(time > t_off)*(v(env) > 0.5)*(v(vreg) > 1.746)*(v(vreg) < 1.854)}
BBAND 0 band I={1n*v(inb)/t_tail - 10*(1-v(inb))*v(band)}
CBAND band 0 1n IC=0

.save v(ac1) v(ac2) v(vrect) v(vreg) v(pk) v(env) v(band) v(done) v(vdd)
+ v(xdut.rdy) v(xdut.hi) v(xdut.act) v(xdut.cal) v(xdut.act_h) v(xdut.c1) v(xdut.c2)
+ v(xdut.xcore.g1) v(xdut.xcore.g2) v(vf)
+ @n.xdut.xcore.xbridge.xmn1.nsg13_hv_nmos[ids] @n.xdut.xcore.xbridge.xmn2.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xbridge.xmp1.nsg13_hv_pmos[ids] @n.xdut.xcore.xbridge.xmp2.nsg13_hv_pmos[ids]
.option reltol=1e-3 xtrtol=7 method=trap klu
.tran 1n {t_stop} 0 0.25n uic

.csparam t_off={t_off}
.csparam t_rst={t_rst}
.csparam vdd_nom={vdd}
.csparam t_tail={t_tail}
.csparam v_ret={v_ret}
.csparam period={period}

.control
stop when v(band) > 1
run
set failed = 0
let t_end = time[length(time)-1]

* calibration before the field goes
* The logic outputs are timed at 70 % of VDD because the bridge drives an unknown state to
* exactly half of it.
let t_done1 = -1
let donen = v(done) / $&vdd_nom * (time gt $&t_rst)
meas tran t_done1 when donen=0.7 rise=1 td=$&t_rst
if t_done1 < 0 | t_done1 > $&t_off
  echo "Error: the calibration did not finish before the field went"
  set failed = 1
end

* running state that the field leaves, over its last microsecond
let t_ref = $&t_off - 1e-6
meas tran vreg_loss_v avg v(vreg) from=$&t_ref to=$&t_off
meas tran vrect_loss_v avg v(vrect) from=$&t_ref to=$&t_off
if vreg_loss_v < 1.746 | vreg_loss_v > 1.854
  echo "Error: VREG was not regulating when the field went ($&vreg_loss_v V)"
  set failed = 1
end

* return of the field, at half of the envelope
let t_ret = t_end
meas tran t_ret when v(env)=0.5 rise=1 td=$&t_off
* The first charging pulses ring the 1 nH lead of the VRECT capacitor for some nanoseconds, so
* the bottom of the dip is taken from VRECT filtered over 50 ns (node vf of the link), and the
* unfiltered minimum is printed beside it.
meas tran vrect_low_v min v(vf) from=$&t_off to=$&t_end
meas tran vrect_min_v min v(vrect) from=$&t_off to=$&t_end
meas tran vrect_ret_v find v(vrect) at=$&t_ret
meas tran vreg_low_v min v(vreg) from=$&t_off to=$&t_end
meas tran vin_max_v max v(pk) from=$&t_ret to=$&t_end

* RDY and ACT through the dip
let rdyn = v(xdut.rdy) / $&vdd_nom
let actn = v(xdut.act) / $&vdd_nom
meas tran rdy_min min rdyn from=$&t_off to=$&t_end
meas tran act_min min actn from=$&t_off to=$&t_end
let rdy_fell = rdy_min lt 0.5
let act_fell = act_min lt 0.5
if rdy_fell
  echo "Error: RDY fell during the dip (lowest VRECT $&vrect_low_v V)"
  set failed = 1
end

* nMOS current while the pMOS of its leg conducts, per leg and summed
let in1 = @n.xdut.xcore.xbridge.xmn1.nsg13_hv_nmos[ids]
let in2 = @n.xdut.xcore.xbridge.xmn2.nsg13_hv_nmos[ids]
let ip1 = @n.xdut.xcore.xbridge.xmp1.nsg13_hv_pmos[ids]
let ip2 = @n.xdut.xcore.xbridge.xmp2.nsg13_hv_pmos[ids]
let ist1 = abs(in1) * (abs(ip1) gt 1m)
let ist2 = abs(in2) * (abs(ip2) gt 1m)
let ist = ist1 + ist2

* shoot-through in the running state before the loss, and from the loss to the end
meas tran ist_run max ist from=$&t_ref to=$&t_off
meas tran qst_run integ ist from=$&t_ref to=$&t_off
meas tran ist_dip max ist from=$&t_off to=$&t_end
meas tran qst_dip integ ist from=$&t_off to=$&t_end
let t_after = t_ret + 2e-6
if t_after > t_end
  let t_after = t_end
end
meas tran qst_ret integ ist from=$&t_ret to=$&t_after

* nMOS current while its own terminal is high, as in act_edge, over the 2 us after the return
let ihigh = abs(in1)*(v(ac1) gt 0.5) + abs(in2)*(v(ac2) gt 0.5)
meas tran ihigh_run max ihigh from=$&t_ref to=$&t_off
meas tran ihigh_ret max ihigh from=$&t_ret to=$&t_after

* VREG back within 1.8 V +-3 % for good: the last entry into the band, then t_tail in it
* The timer that ends the run and this measure see the entry a few nanoseconds apart, so the
* time in the band is checked with 1 % of slack rather than over a fixed window.
let outside = (v(vreg) lt 1.746) | (v(vreg) gt 1.854)
meas tran t_reg when outside=0.5 fall=last
let t_in_band = t_end - t_reg
if t_reg < t_ret | t_in_band < 0.99 * $&t_tail
  echo "Error: VREG was not back within 3 % for $&t_tail s after the return (last entry at $&t_reg s, run ended at $&t_end s)"
  let t_reg = -1
  set failed = 1
end
let t_tail_from = t_end - $&t_tail
meas tran vrect_end_v avg v(vrect) from=$&t_tail_from to=$&t_end
meas tran vreg_end_v avg v(vreg) from=$&t_tail_from to=$&t_end
meas tran vin_pk_v avg v(pk) from=$&t_tail_from to=$&t_end

* figures in us, mA and pC, with sentinels
let field_dip_ok = 1 - $failed
let t_done1_us = t_done1 * 1e6
let t_dip_us = (t_ret - $&t_off) * 1e6
let t_reg_back_us = (t_reg - t_ret) * 1e6
if t_reg < 0
  let t_reg_back_us = 1e9
end
let t_end_us = t_end * 1e6
let ist_run_ma = ist_run * 1e3
let qst_run_pc = qst_run / 1e-6 * $&period * 1e12
let ist_dip_ma = ist_dip * 1e3
let qst_dip_pc = qst_dip * 1e12
let qst_ret_pc = qst_ret * 1e12
let isw_high_run_ma = ihigh_run * 1e3
let isw_high_ret_ma = ihigh_ret * 1e3
print field_dip_ok vreg_loss_v vrect_loss_v t_done1_us t_dip_us vrect_ret_v vrect_low_v vrect_min_v vreg_low_v
print rdy_fell act_fell rdy_min act_min
print ist_run_ma qst_run_pc ist_dip_ma qst_dip_pc qst_ret_pc isw_high_run_ma isw_high_ret_ma
print t_reg_back_us t_end_us vin_max_v vrect_end_v vreg_end_v vin_pk_v

* waveforms behind the figures
set wr_singlescale
set wr_vecnames
wrdata field_dip_trace.txt v(vrect) v(vreg) v(pk) v(env) v(xdut.rdy) v(xdut.act) v(xdut.act_h) v(ac1) v(ac2) v(xdut.xcore.g1) v(xdut.xcore.g2) in1 ip1 in2 ip2 ist
.endc
.end
