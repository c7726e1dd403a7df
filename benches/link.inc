* Link, level control, off-chip capacitors and host

* link: 476 nH coils with a Q of 60, tuned to 13.56 MHz
.param freq=13.56e6
.param period={1/freq}
.param lcoil=476n
.param rcoil={2*3.14159265*freq*lcoil/60}
.param ctune=289p

* primary drive through 50 ohm, series tuned
* field envelope: on from the start, off between t_off and t_on
* With t_back > 0 the field instead comes back t_back after RDY has fallen, whenever that is.
.param t_back=0
VENVT envt 0 PWL(0 1 {t_off} 1 {t_off+100n} 0 {t_on} 0 {t_on+100n} 1)
BLOST 0 lost I={10*(t_back > 0)*(time > t_off)*(v(xdut.rdy) < 0.5*vdd)*(1-v(lost))}
CLOST lost 0 1n IC=0
BBACK 0 back I={1n/max(t_back,1n)*(v(lost) > 0.5)}
CBACK back 0 1n IC=0
BENV env 0 V={t_back > 0 ? 1 - min(max((time-t_off)/100n,0),1) + min(max((v(back)-1)*t_back/100n,0),1) : v(envt)}
BDRV drv 0 V={v(ampl)*v(env)*sin(2*3.14159265*freq*time)}
RSRC drv p1 50
CSER p1 p2 {ctune}
LPRI p2 p3 {lcoil}
RPRI p3 0 {rcoil}

* secondary coil, Q of 60, parallel tuned, coupled at 0.25
LSEC s1 s2 {lcoil}
RSEC s2 t2 {rcoil}
CTUNE s1 t2 {ctune}
KLINK LPRI LSEC 0.25

* input current probe at AC1
VIAC s1 ac1 0
RAC2 t2 ac2 1m
RLEAK t2 0 10meg

* level control outside the IP
* The set-point vset follows the corner's vin unless a deck sets it. The drive is clamped at
* a_mult times its start value a0, and pi_all = 1 keeps the PI on the peak running after DONE.
.param vset={vin}
.param a_mult=4
.param pi_all=0
* PK1 follows the peak of |AC1-AC2| through each field cycle and is cleared to the present value
* at the end of the cycle, just after PK has taken it. Both run from pulse sources, so the
* simulator places a time point on every edge and no cycle is missed.
* With soft_edges = 1 the sampling pulses keep their shapes but are computed from the time by
* B-sources, and the pulse sources start after the run. A pulse source ends the step at each of
* its corners and cuts the next one to a tenth. The maximum step (0.25 ns) still puts about eight
* time points in each sampling pulse. The clock keeps its pulse source: computed from the time,
* it let a step that the simulator then rejected reach the logic, and the Icarus shim reported
* the time going back (in one of twenty top runs).
.param soft_edges=0
.param t_late={soft_edges ? 1 : 0}
.func cycle_time(x) {x - period*floor(x/period)}
.func trapezoid(x, rise, high) {min(max(min(x/rise, (2*rise+high-x)/rise), 0), 1)}
VSMPP smpp 0 PULSE(0 1 {t_late+period-4n} 0.2n 0.2n 2n {period})
VCLRP clrp 0 PULSE(0 1 {t_late+period-1.5n} 0.2n 0.2n 1n {period})
BSMP smp 0 V={soft_edges*trapezoid(cycle_time(time)-(period-4n), 0.2n, 2n) + (1-soft_edges)*v(smpp)}
BCLR clr 0 V={soft_edges*trapezoid(cycle_time(time)-(period-1.5n), 0.2n, 1n) + (1-soft_edges)*v(clrp)}
BPK1 0 pk1 I={10*max(abs(v(ac1)-v(ac2))-v(pk1),0) - 10*v(clr)*(v(pk1)-abs(v(ac1)-v(ac2)))}
CPK1 pk1 0 1n
BPK 0 pk I={10*v(smp)*(v(pk1)-v(pk))}
CPK pk 0 1n IC={vset}

* drive amplitude
* Until DONE the drive is a PI on vset - peak, with the bridge passive through calibration.
* From DONE to t_hold a settling aid pulls VRECT to a set-point vt with 1 A/V, taken from VRECT
* filtered over 50 ns so that the aid leaves the switching ripple alone (an aid that also
* flattened the ripple moved the AC1-AC2 peak by about 1 % when it let go). vt integrates
* vset - peak, and the drive integrates the aid's share of the chip's current (the aid's current
* less the currents into the capacitors at VRECT and VREG; at ss_hot the LDO is near dropout and
* VREG follows VRECT, and without the second term the charge of the VREG capacitor wound the
* drive up and the loops rang), so that the link alone carries the chip when the aid lets go. At a fixed
* drive the link is close to a current source (about 2.5 mA per volt of drive), so without the aid
* VRECT would settle over some 15 us. At t_hold the aid lets go and the drive is held; the window
* then shows whether the point is steady on the link alone.
VHOLD run 0 PWL(0 1 {t_hold} 1 {t_hold+20n} 0)
* the aid waits 1 us, so that a glitch of DONE while the rails come up cannot start it
BAID aid 0 V={v(run)*(time > 1u)*(v(done) > 0.5*vdd)}
RVF vrect vf 50
CVF vf 0 1n IC={vrect0}
* In the last t_last before t_hold vt integrates with kip_last. At ss_hot the LDO is in dropout and
* VREG settles over microseconds, and vt then lagged its moving target by 0.2 % of the peak at the
* hold. A faster vt from DONE on took away the overshoot of VRECT that charges VREG, and VREG
* was then still moving in the window.
.param t_last=0
.param kip_last={kip}
BVT 0 vt I={1n*(v(aid)*(kip + (kip_last-kip)*(time > t_hold-t_last))*(vset-v(pk))
+ + (v(done) < 0.5*vdd)*1e8*(v(vf)-v(vt)))}
CVT vt 0 1n IC={vrect0}
BAIDI 0 vrect I={gaid*v(aid)*(v(vt)-v(vf))}
BERR e0 0 V={gaid*v(aid)*(v(vt)-v(vf)) - 1e3*(v(n2i)-v(n2j)) - 1e3*(v(n4i)-v(n4j))}
RERR e0 ef 100
CERR ef 0 1n
* the drive is pulled back hard outside 0 to a_mult a0; a clamp that switched the integrator off
* with comparisons stopped ngspice with "timestep too small"
* The PI pauses while the field is off, since the peak is then zero and it would wind up.
* With lc_log = 1 both PI gains scale with the drive (gain scheduling). While the bridge carries
* a large current the peak hardly moves with the drive, and a fixed-gain PI then backed off a
* wound-up drive so slowly that the peak overshot by 18 % at RDY.
.param lc_log=0
BSCH sch 0 V={lc_log ? max(v(ampl0),0.1*a0)/a0 : 1}
BINT 0 ampl0 I={1n*(v(run)*((v(done) > 0.5*vdd)*kaid*v(ef)
+ + max(v(done) < 0.5*vdd, pi_all)*v(env)*ki*v(sch)*(vset-v(pk)))
+ - 1e9*(max(v(ampl0)-a_mult*a0,0) - max(-v(ampl0),0)))}
CINT ampl0 0 1n IC={a0}
BPRP ampl1 0 V={v(ampl0)+v(run)*max(v(done) < 0.5*vdd, pi_all)*kp*v(sch)*(vset-v(pk))}
BAMP ampl 0 V={min(max(v(ampl1),0),a_mult*a0)}

* off-chip capacitor at VRECT, 100 nF with ESR and ESL
CRECT vrect n1 100n IC={vrect0}
* the coil terminals start at VRECT, where the bridge is off; from 0 V the pMOS would charge the
* tuning capacitor from VRECT in the first picoseconds, which stopped ngspice at ss_hot
* The core's side of the VRECT strap starts with its pin, or the first step drives the core's
* decoupling through 8 mohm, which stopped the trapezoidal rule at its first step. The coil
* straps' core side starts at 0 V: started at VRECT, ss_cold stopped at its first step.
.ic v(vrect)={vrect0} v(ac1)={vrect0} v(ac2)={vrect0}
.ic v(xdut.sp)={vrect0}
RRECT n1 n2 9m
LRECT n2 n2i 1n
* 1 mohm of the 10 mohm ESR senses the current for the settling aid; a branch current in its
* expression stopped ngspice
RCAPI n2i n2j 1m
VCAPI n2j 0 0

* precharge from 0 V, where a deck sets t_pre: bench sources track a ramp to v_pre at VRECT and
* vreg_pre at VREG over three quarters of t_pre, hold, and let go over 20 ns. Every node then
* starts at 0 V, a state that the first step can always solve.
.param t_pre=0 v_pre=0 vreg_pre=0
BPRE 0 vrect I={(t_pre > 0)*30*(v_pre*min(time/max(0.75*t_pre,1p),1) - v(vrect))*min(max((t_pre+20n-time)/20n,0),1)}
BPREG 0 vreg I={(t_pre > 0)*30*(vreg_pre*min(time/max(0.75*t_pre,1p),1) - v(vreg))*min(max((t_pre+20n-time)/20n,0),1)}

* off-chip capacitor at VREG, 220 nF with ESR and ESL, and the load
CREG vreg n3 220n IC={vreg0}
.ic v(vreg)={vreg0}
RREG n3 n4 9m
LREG n4 n4i 1n
RCREGI n4i n4j 1m
VCREGI n4j 0 0
* constant current above 1.7 V, resistive below, so that a collapsing VREG stays positive
BLOAD vreg 0 I={iload*min(max(v(vreg),0)/1.7,1)}

* host: reference, logic rail, clock, reset
VREF vrefs 0 1.2
RREF vrefs vref 1k
VDD vdds 0 {vdd}
RDD vdds vdd 1
CDD vdd 0 100p
VCLK clks 0 PULSE(0 {vdd} {t_clk} 200p 200p {period/2-200p} {period})
RCLK clks clk 200
* host releases reset at t_rst with VDD up, watching nothing of VRECT
BREL 0 rel I={10*(time > t_rst)*(1-v(rel))}
CREL rel 0 1n
BRST rsts 0 V={vdd*(v(rel) > 0.5)}
RRST rsts rst_n 200
CRST rst_n 0 1p

XDUT ac1 ac2 vrect vreg vref vdd 0 clk rst_n done sat skorect

