* Link, level control, off-chip capacitors and host

* link: 476 nH coils with a Q of 60, tuned to 13.56 MHz
.param freq=13.56e6
.param period={1/freq}
.param lcoil=476n
.param rcoil={2*3.14159265*freq*lcoil/60}
.param ctune=289p

* primary drive through 50 ohm, series tuned
* field envelope: on from the start, off between t_off and t_on
VENV env 0 PWL(0 1 {t_off} 1 {t_off+100n} 0 {t_on} 0 {t_on+100n} 1)
BDRV drv 0 V={max(v(ampl)+v(run)*kp*(vin-v(pk)),0)*v(env)*sin(2*3.14159265*freq*time)}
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
* PK1 follows the peak of |AC1-AC2| through each field cycle and is cleared to the present value
* at the end of the cycle, just after PK has taken it. Both run from pulse sources, so the
* simulator places a time point on every edge and no cycle is missed.
VSMP smp 0 PULSE(0 1 {period-4n} 0.2n 0.2n 2n {period})
VCLR clr 0 PULSE(0 1 {period-1.5n} 0.2n 0.2n 1n {period})
BPK1 0 pk1 I={10*max(abs(v(ac1)-v(ac2))-v(pk1),0) - 10*v(clr)*(v(pk1)-abs(v(ac1)-v(ac2)))}
CPK1 pk1 0 1n
BPK 0 pk I={10*v(smp)*(v(pk1)-v(pk))}
CPK pk 0 1n IC={vin}

* drive amplitude: proportional and integral on the error until t_hold, then held
VHOLD run 0 PWL(0 1 {t_hold} 1 {t_hold+10n} 0)
* The integrator runs through calibration on the passive bridge, which takes far less current
* at the same drive. When DONE rises it is set to a0, the drive estimated for active switching,
* and runs three times faster. At a fixed drive the link charges VRECT through a source of about
* 150 ohm, which settles over some 15 us, while with the peak held at vin VRECT settles within
* a few microseconds. It stops at 0.3 and 2 times a0.
BDLY donedly 0 V={v(done)}
RDLY donedly doned 10k
CDLY doned 0 10p
BINT 0 ampl I={v(run)*ki*(1+2*(v(done) > 0.5))*(vin-v(pk))*max(v(ampl) < 2*a0, v(pk) > vin)*max(v(ampl) > 0.3*a0, v(pk) < vin)
+ + (v(done) > 0.5)*(v(doned) < 0.5)*(a0-v(ampl))}
CINT ampl 0 1n IC={a0}

* off-chip capacitor at VRECT, 100 nF with ESR and ESL
CRECT vrect n1 100n IC={vrect0}
.ic v(vrect)={vrect0}
RRECT n1 n2 10m
LRECT n2 0 1n

* off-chip capacitor at VREG, 220 nF with ESR and ESL, and the load
CREG vreg n3 220n IC={vreg0}
.ic v(vreg)={vreg0}
RREG n3 n4 10m
LREG n4 0 1n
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
* host releases reset once VRECT is above 1.6 V, and keeps it released
BREL 0 rel I={10*(time > t_rst)*(v(vrect) > 1.6)*(1-v(rel))}
CREL rel 0 1n
BRST rsts 0 V={vdd*(v(rel) > 0.5)}
RRST rsts rst_n 200
CRST rst_n 0 1p

XDUT ac1 ac2 vrect vreg vref vdd 0 clk rst_n done sat skorect

