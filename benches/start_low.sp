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
* A 0.5 ns maximum step moved DONE by under 1 ps, RDY by under 1 ns and VRECT by 2.4 mV at tt
* and ss_cold, and saved about 20 % of the time.
.param t_max=0.25n

* The run ends once VRECT has stayed in the running range with HI and DONE high for t_win, since
* the verdict is then decided. A start that never gets there runs to t_stop and is judged over
* its last t_win, as before. VRECT is taken through the link's 50 ns filter (node vf): at
* ss_cold the unfiltered VRECT left the range for about 10 ns in all in the 0.5 us after DONE,
* while its mean stayed above 1.75 V, and each such dip restarted the window.
.param t_win=0.5u
BINR inr 0 V={(time > t_rst)*(v(done) > 0.7*vdd)*(v(xdut.hi) > 0.9*vdd)*(v(vf) > 1.75)*(v(vf) < 2.9)}
BWIN 0 win I={1n*v(inr)/t_win - 10*(1-v(inr))*v(win)}
CWIN win 0 1n IC=0

.save v(ac1) v(ac2) v(vrect) v(vreg) v(pk) v(done) v(vdd) v(xdut.rdy) v(xdut.hi) v(xdut.act) v(xdut.cal) v(win)
.option reltol=1e-3 xtrtol=7 method=trap klu

.tran 1n {t_stop} 0 {t_max} uic

.csparam t_stop={t_stop}
.csparam t_rst={t_rst}
.csparam vdd_nom={vdd}
.csparam t_pre={t_pre}
.csparam t_win={t_win}

.control
stop when v(win) > 1
run
set failed = 0
let t_end = time[length(time)-1]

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
let t_limit = $&t_stop - $&t_win
let t_window = t_end - $&t_win
if t_rdy < 0 | t_cal < 0 | t_done < 0 | t_done > t_limit | t_done > t_window
  echo "Error: no DONE within $&t_limit s (RDY $&t_rdy s, CAL $&t_cal s, DONE $&t_done s)"
  set failed = 1
end

* VRECT in the running range after DONE, with HI high, over the last t_win of the run
meas tran vrect_done_v avg v(vrect) from=$&t_window to=$&t_end
meas tran vrect_start_v find v(vrect) at=$&t_pre
meas tran hi_done min v(xdut.hi) from=$&t_window to=$&t_end
meas tran vreg_end_v avg v(vreg) from=$&t_window to=$&t_end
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
let t_end_us = t_end * 1e6
print start_low_ok t_done_us t_rdy_us t_cal_us vrect_start_v vrect_done_v vreg_end_v t_end_us
.endc
.end
