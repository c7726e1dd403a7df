* Skorect start from VRECT under the passive floor to DONE in the running range

.include ../ip/skorect.sp
.include link.inc

* The state after a field dip: VRECT 50 mV under the ss_cold passive floor at 2.3 Vp (1.45 V),
* VREG held at 1.70 V by its capacitor, the bias and the LDO off, 1 mA load, and the AC1-AC2
* peak held at vpk by the PI. Every node starts at 0 V, and bench sources lift VRECT to 1.40 V
* and VREG to 1.70 V in 0.15 us and let go at 0.2 us. A uic start with VRECT alone at 1.40 V
* left the bias's detectors in a state that no supply ramp gives (RDY and HI rose within 5 ns at
* ss_cold, and CAL began at the passive floor). The field-on run starts VREG from 0 V.
.param vpk=2.3
.param vset={vpk}
.param a_mult=10
.param iload=1e-3
.param a0={vpk*(0.6+0.42*sqrt(iload*1e3))}
.param ki=4e6
.param kp=3
.param pi_all=1
.param kip=0 kaid=0 gaid=0
.param t_hold=1
.param t_off=1
.param t_on=2
.param t_rst=0.3u
.param t_clk=20n
.param vrect0=0
.param v_pre=1.40
.param t_pre=0.2u
.param vreg0=0
.param vreg_pre=1.70
.param t_stop=16u

.save v(ac1) v(ac2) v(vrect) v(vreg) v(pk) v(done) v(vdd) v(xdut.rdy) v(xdut.hi) v(xdut.act) v(xdut.cal)
.option reltol=1e-3 xtrtol=7 method=trap

.tran 1n {t_stop} 0 0.25n uic

.csparam t_stop={t_stop}
.csparam t_rst={t_rst}
.csparam vdd_nom={vdd}
.csparam t_pre={t_pre}

.control
run
set failed = 0

* sentinels, kept by any measure that fails
let t_rdy = -1
let t_cal = -1
let t_done = -1
let vrect_done_v = -1
let hi_done = -1

* RDY, CAL and DONE
* The logic outputs are timed at 70 % of VDD because the bridge drives an unknown state to
* exactly half of it.
let rdyn = v(xdut.rdy) / $&vdd_nom * (time gt $&t_rst)
let caln = v(xdut.cal) / $&vdd_nom * (time gt $&t_rst)
let donen = v(done) / $&vdd_nom * (time gt $&t_rst)
meas tran t_rdy when rdyn=0.5 rise=1 td=$&t_rst
meas tran t_cal when caln=0.7 rise=1 td=$&t_rst
meas tran t_done when donen=0.7 rise=1 td=$&t_rst
let t_window = $&t_stop - 0.5u
if t_rdy < 0 | t_cal < 0 | t_done < 0 | t_done > $&t_window
  echo "Error: no DONE before the last 0.5 us (RDY $&t_rdy s, CAL $&t_cal s, DONE $&t_done s)"
  set failed = 1
end

* VRECT in the running range after DONE, with HI high
meas tran vrect_done_v avg v(vrect) from=$&t_window to=$&t_stop
meas tran vrect_start_v find v(vrect) at=$&t_pre
meas tran hi_done min v(xdut.hi) from=$&t_window to=$&t_stop
meas tran vreg_end_v avg v(vreg) from=$&t_window to=$&t_stop
if vrect_done_v < 1.75 | vrect_done_v > 2.9 | hi_done < 0.9 * $&vdd_nom
  echo "Error: VRECT $&vrect_done_v V after DONE is outside the running range, or HI is low"
  set failed = 1
end

let start_low_ok = 1
let t_done_us = t_done * 1e6
let t_rdy_us = t_rdy * 1e6
let t_cal_us = t_cal * 1e6
if $failed = 1
  let start_low_ok = 0
  let t_done_us = 1e9
end
print start_low_ok t_done_us t_rdy_us t_cal_us vrect_start_v vrect_done_v vreg_end_v
.endc
.end
