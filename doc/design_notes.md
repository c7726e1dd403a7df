# Design notes

Each entry is a design failure met while building Skorect, with its cause and the fix.
Figures are from schematic simulations with `signoff sim` unless an entry says otherwise.

## Bias

**RDY tripped at 5 % of the nominal current on a slow ramp.** The first bias-good detector
took its pMOS side from the core's pMOS gate. At low VRECT one core pMOS is in triode, so that
side overstated the current. Both sides of the detector are now derived from the nMOS gate,
with the nMOS side 16 times the pMOS copy.

**The detector tripped at 27 % of the nominal current, or never.** Its resistor had been sized
with the weak-inversion relation, but the core runs in strong inversion. With the
strong-inversion relation the resistor is 7.6 times the core's, and the detector trips near
60 % of the nominal current at every corner.

## LDO

**2 to 7 degrees of phase margin at 10 mA.** The OTA gain of about 45 dB put the crossover at
3.3 MHz, between a 4 MHz pass-gate pole (20 uA follower) and a 5 MHz OTA pole. The OTA gain was
lowered, the follower runs at 30 uA and is wider, and the pass device length is 0.4 um.

**A long output nMOS made the loop unstable.** It was added to improve line regulation (the OTA
output device's drain follows VRECT), and cut the DC error at 2.9 V from 1.4 % to 0.56 %, but
it raised the gain and the output capacitance, and the phase margin fell to between -10 and -30
degrees. It was reverted. The DC error at VRECT of 2.9 V is therefore 1.4 % at tt and 1.8 % at
ff_hot with no load, over the 1 % budget and within the 3 % limit of the specification.

**The loop-gain operating point failed at some corners.** After a change to a bias mirror,
ngspice fell back to a transient operating point and then stopped with "timestep too small",
because the beta multiplier also has a zero-current solution. The `ldo_loop` testbench sets a
`.nodeset` on VREG, VSNS and the bias core's nMOS gate and start-up node.

**A false DC solution at ss_cold, 2.9 V, no load.** An operating point that fell back to a
transient reported VREG = 2.03 V, a point that breaks Kirchhoff's current law. The DC check uses
a continued `.dc` sweep instead of `op`.

## Rectifier core

**The kit's wire resistance model could not be used in a schematic.** The sign-off command
stops with "has no .subckt Rparasitic" because it does not count the kit's `Rparasitic` as a
device. The bridge therefore defines `wire_res`, with the same aluminium temperature
coefficient and the kit's `res_rpara` corner factor, for the strap estimates in the coil legs,
VRECT and VSS.

**Turn-on took 2.5 ns.** The sense branch output (TRB) idled at VRECT and had to slew 1.8 V on
10 uA. TRB is now clamped on both sides, and the second stage is push-pull.

**Turn-off took 4 ns.** TRB fell to the sense voltage during conduction, and the mirror of the
push-pull stage was slow to recover. The low clamp on TRB, a small keep-alive sink on the
mirror node, a smaller mirror device and a turn-off lead (3 uA into TRB while the switch is on
under ACT, about 10 mV) brought it to 1.92 ns at tt and 2.26 ns at ss_hot. The budget of 2 ns at
ss_hot is still missed, and on a sine the switch opens about 0.6 ns after the current reverses.

**The LSB was three times too large.** The DAC unit current did not match its share of the
reference diode because their finger widths differed, and the narrow-width effect moved the
threshold voltage. The reference diode is now built from fingers of the unit width.

**The logic chain cost 1 ns.** The first inverter after the comparator drove a fanout of about
17. The inverters and predrivers are now tapered.

## Calibration logic and the calib testbench

**Both coil terminals at VRECT closed both switches.** With the passive drive each nMOS gate
follows the other terminal, so the first stimulus drew about 226 mA a terminal. The idle
terminal now waits at 0.15 V, and each ramp starts by swapping which terminal is high.

**The reset test counted 14 unknown outputs.** An `rst_n` that starts at 0 gives Icarus no
falling edge, so the asynchronous reset never ran. The test now drives `rst_n` from X to 0.

**The ramp slope biased the offset.** At 40 mV/us the comparator delay shifted the measured
trip point by about 0.4 mV at ss_hot, always negative. The ramps after calibration run at about
10 mV/us, which leaves about 0.1 mV.

**The turn-off lead oscillates on a slow ramp.** Once the switch closes the threshold drops by
about 10 mV, so on a ramp of a few mV/us the comparator and switch cycle every 15 ns until the
terminal is well below the trip point. Such a run was stopped by the 10-minute limit. After
calibration the slow ramp now stops at -3 mV and steps to -30 mV. A trip below -3 mV is taken on
the step and reads more negative, so the check can only become stricter.

## Passive bridge

**The passive drive from the opposite terminal made the bridge run backwards.** The plan drove
each nMOS gate from the other coil terminal while ACT was low, so that the passive path would
drop only I R. With MP sized for 1 ohm and MN for 2.5 ohm this makes a fully cross-coupled
four-transistor bridge. While |AC1-AC2| is below VRECT, the pMOS of one leg and the nMOS of the
other are both on, and current flows from VRECT back through the coil to VSS. At tt, 2.55 Vp, a
fixed drive and 10 mA, the mean rectifier current was -15 mA and VRECT fell to 1.67 V. A
pull-down on the nMOS gate from the sense terminal, which stops the crowbar at the crossing,
left it at -16 mA. With the gates held at VSS until the enable latch arms, the mean current was
+4.5 mA at the same drive and VRECT stayed at 1.92 V. The gates are now held at VSS, and the
body diodes carry the passive current. This reopens review case 2 (passive VRECT at ss_cold,
2.3 Vp, 1 mA), which the design review table lists as open.

## Top level

**1 ns spikes of 80 mV on VREG.** The 1 nH lead of each off-chip capacitor turned the fast
edges of the switch current into spikes of about 0.2 V on VRECT, which the pass device coupled
to VREG, so the worst-case VREG error at tt and 1 mA was 4.4 % with VREG at 1.801 V between the
edges. 200 pF of MIM decoupling at the pMOS sources and 100 pF at VREG were added.

## Testbenches

**The level control wound the drive up or down until the point was lost.** A peak detector
with a slow decay kept reading an old peak after VRECT had stopped clamping, so the integrator
took the drive down to 0.5 V. A half-cycle sample taken in a 0.2 V window around each zero
crossing was stepped over by the simulator, so the integrator saw no peak and took the drive up
to 25 V. The detector now follows the peak through each field cycle and is sampled and cleared
by pulse sources, on whose edges the simulator always places a time point. The control is
proportional and integral, starts from a drive estimated for the load, and its integrator
stops at half and twice that estimate, because the passive bridge clamps the peak during
calibration.

**A top point took 14 minutes.** ngspice drops trtol from 7 to 1 when a circuit holds XSPICE
devices, which gave about 500 time points a field cycle. The `top` and review testbenches set
`xtrtol=7` and `reltol=1e-3`, and the schedule was shortened to a 14-cycle window after the
level control is held at 7.5 us.

**VRECT had not settled by the window.** At a fixed drive the link is close to a current
source, about 2.5 mA per volt of drive at tt, so the 100 nF capacitor settles over some 15 us.
With the peak held at `vin` it still settles over about 3 us, because the rectifier's output
resistance at a fixed peak is some 30 ohm. With the peak held within about 1 % through the last
7 us, VRECT moved by 13 to 93 mV across the window at 10 of 12 points, and the testbench refused
them. Fix: from DONE to the hold, a settling aid outside the IP pulls VRECT (filtered over
50 ns) to a set-point with 1 A/V; the set-point integrates `vin` less the peak, and the drive
integrates the aid's share of the chip's current (the aid's current less the capacitors'), so
that when the aid lets go the link alone carries the chip. The loops were first tuned in a
scratch deck, not kept, on a behavioural bridge (ideal switches of 1.3 and 3 ohm, body diodes of
0.65 V), where all nine amplitude and load pairs settled within 1.5 us of DONE to under 1 mV of
drift and 0.35 % of peak error. The hold moved from 11 us to 6.4 us and a point now simulates
7.7 us; in `make signoff` every point met both checks (peak error 0.47 % and drift 9.3 mV at
worst).

**The drift check counted the switching ripple.** VRECT was sampled at the first and the last
instant of the window, and at the chip's pin the 1 nH lead of the capacitor adds spikes of some
30 mV to the ripple. The drift is now the change of the mean of VRECT from the first whole
cycle of the window to the last.

**The settling aid stopped ngspice.** With the aid in place, points stopped with "timestep too
small" while the aid ran, 0.6 to 1.9 us after DONE, at tt, ss_cold and ff_hot, and others within
the first nanosecond. Each cause was found by runs that differed in one element only:

- The drive integrator's clamp switched the integrator off with comparisons of two nodes that
  are equal once DONE is high. It is now a steep but continuous pull-back outside 0 to 4 times
  the drive's estimate.
- The aid's expression took the capacitors' currents as branch currents of zero-volt sources.
  With 1 mohm of each ESR as a sense resistor instead, the failing ss_cold and ff_hot points ran
  through.
- A glitch of DONE while the rails came up started the aid at the first step. The aid now
  waits 1 us.
- From coil terminals at 0 V the cross-coupled pMOS charged the tuning capacitor from VRECT in
  the first picoseconds (ss_hot, no load). The terminals now start at VRECT, where the bridge
  is off.

The field-loss run still stopped while the aid ran, with either method, so it runs without
the aid. With gear, the tt 10 mA point also stopped whatever the hysteresis and delay of the logic's
input bridges, while the trapezoidal method ran it through in two thirds of the time, so `top`
uses the trapezoidal method.

**The settling loops rang at ss_hot with 10 mA.** There VRECT settles near 1.85 V, the LDO is
near dropout and VREG follows VRECT, so the charge of the 220 nF VREG capacitor looked to the
drive integrator like load current and wound the drive up, and the drive and set-point loops
rang with a period of about 1.6 us. The integrator now takes the aid's current less the
currents into both off-chip capacitors.

## Whole circuit

**VREG misses its band at ss_hot with 10 mA.** With the window now on a settled rail, the
`top` point at ss_hot, 2.3 Vp and 10 mA settles VRECT at 1.87 V, 0.44 V under the peak, against
the plan's 2.05 V. The LDO is then near dropout, VRECT's ripple reaches VREG, and VREG dips to
3.13 % under 1.8 V (`make signoff`). The drop comes from the switch and strap resistance and
from comparators that are slower than their budget (2.22 ns on, 2.26 ns off at ss_hot). Open:
faster comparators or a lower-resistance bridge within the gate-charge budget.

**The quiescent current is 596 uA at tt.** About 60 % of it is the channel current of the two
gate drivers' output pMOS, which is more than the 143 uA that charging two 2.2 pF gates to
2.4 V at 13.56 MHz needs, so crowbar current in the drivers is the first suspect. Open.

**Two of nine sweep points stop the simulator.** `make sweep` (`top` at tt with 10 mA over 2.3,
2.55 and 2.8 Vp and -20, 27 and 85 C) stopped with "timestep too small" at -20 C, 2.3 Vp
(4.31 us) and at 27 C, 2.8 Vp (5.07 us), in the first microsecond of active switching after ACT
at 3.93 us. The other seven points gave VREG within 2.25 % and PCE of 89.8 to 93.9 %. The cause
is not found yet; it is the same kind of stop as in the next revision (last entry), which meets
it far more often.

## Next revision

The entries below were met while building the next revision of Skorect: the start-up sequence
(RDY with hysteresis under the passive floor, RDYH enabling the LDO, an uncalibrated phase and
HI with a time-out), the LDO's soft start, a comparator whose gate driver never conducts through
both output devices, a T-shaped sense switch, the straps moved to the top level, the drawn and
extracted core, and a `calib` testbench with a coil on the terminals. Its whole-circuit
testbenches stop the simulator (last entry), so this release keeps the previous circuits, and
the drawn core is of the next revision.

**A single CAL switch on the sense input conducted while the bridge was passive.** With a coil
on the terminals during calibration (`calib` at tt, nominal), the terminal fell to about
-0.68 V, one body diode under VSS. The sense switch, with its gate at VSS in CAL, then had a
gate-source voltage above its threshold and pulled the shorted input toward the coil.
Comparator 2 trimmed to code 4 instead of 13 and its residual was -22.3 mV. The switch became a
T: two series devices whose middle node is held at VSS in CAL, so neither sees the negative
terminal across its gate. The reference side carries the same series pair, always on, and off
dummies for the shunt. The same run then trimmed both comparators to the same code, with
residuals under 0.6 mV.

**calib took 17 to 19 minutes a run.** With the coil on during the uncalibrated phase and CAL,
gear at a relative tolerance of 1e-4 spent about 10 minutes on the 5.1 us coil phase. Gear at
3e-4 gave the same codes and offsets within 0.01 mV in two thirds of the time. The coil phase was
cut to end once DONE is high, and the residual ramps start at 6 mV instead of 12 mV at the same
10 mV/us, which brought a run at tt to about 10 minutes. The shorter ramp moved the residuals at
tt from -0.67 to -0.32 mV (low VRECT) and from 0.38 to 0.14 mV (high VRECT) with the same code,
so the measurement settles to within about 0.4 mV after the step onto the ramp.

**VREG overshot at start and stayed high.** In the `uic` start of `top` the pass gate began
near -5 V, and the enable pull-up of 4 um took about 100 ns to lift it, while the pass device put
5.4 nC into VREG (+24.5 mV). At no load only the 3 uA divider discharges 220 nF, so VREG sat at
1.8219 to 1.8232 V through the window (tt, no load). A soft start on the reference (300 kohm and
2 pF, about 0.6 us), held at VSS while EN is low, and an enable pull-up of 24 um cut the charge
in the first 10 ns to 1.38 nC, and VREG then rose from under its set point.

**Spikes on VREG at ss_hot, 2.3 Vp, 10 mA.** A testbench that replays VRECT from a `top` window
into the LDO and the bias alone gave the ripple of `top` (43.4 mV against 43.7 mV). Splitting
the supplies found the path: with the pass device's source and body on a clean supply the
ripple fell to 0.15 mV, with everything else on a clean supply it stayed at 41.8 mV. The 1 nH
lead of the VRECT capacitor puts edges of +117 and -65 mV in about 1 ns on the VRECT pin. Near
dropout (VSD about 0.125 V) the pass device is in triode and its current follows them by about
7 mA, which rings VREG's 100 pF against its own lead. A pass device twice as wide with a 60 uA
follower moved the spike minimum only from 1.7613 to 1.7663 V and took the phase margin at
ss_hot down to 40.6 degrees, so it was not kept. Feeding the pass device from the decoupled
core node behind the VRECT strap is the fix still to try.

**The logic outputs were timed too early.** The field-on testbench printed DONE at 5.1e-11 s
and CAL before RDY. It timed the outputs at half of VDD, exactly where the bridge from the logic
drives an unknown state, and divided by v(vdd), which starts at 0 V. The outputs are now timed
at 70 % of the nominal VDD, and nothing before reset release counts.

**RDY did not fall in the field-loss run.** The testbench brought the field back at a fixed
40 us, when VRECT had been under the off-threshold for only about 1.5 us and by at most 30 mV.
It now brings the field back 3 us after RDY falls.

**The level control of the link let the peak overshoot.** In the field-on run the peak lagged
while the passive bridge charged VRECT, then overshot once the charging current fell: 2.71 Vp at
tt and 2.74 Vp at ss_cold near RDY. The proportional and integral control (ki 4e6, kp 3) is too
slow for the change of load at RDY. Open.

**The straps grew over their budget once the comparator was drawn.** The longer core made each
coil strap 0.187 ohm and each VSS strap 0.217 ohm against 0.15 and 0.1 ohm. The coil straps now
continue the two outer AC plates on TopMetal2 in two stripes (0.0622 ohm), and each VSS strap is
three TopMetal1 stripes under them (0.0886 ohm), with a notch around the sense tap.

**The extracted comparator was twice as slow as its schematic.** `core_delay` on the extracted
core first gave 3.48 ns on and 5.76 ns off at tt, against 1.61 and 1.71 ns on the schematic.
Every comparator net ran on a track across its whole row to a field of spines, so the driver
chain carried 85 to 150 fF a node, and TRB, the weakly driven first-stage output, 125 fF. The
comparator rows are now in signal order, inner nets have short spines among their devices,
tracks are shared where spans do not meet, and TRB, D and OUT take the tracks nearest their rows
with an empty neighbour. TRB fell to 36 fF and OUT to 14 fF, and the extracted delays to 1.94 ns
on and 2.40 ns off at tt (1.93 to 2.41 ns on and 2.40 to 2.78 ns off over the corners). Each
femtofarad on TRB costs about 10 ps at turn-off. The schematic is already at 1.61 ns on at tt,
so cmp_on also needs faster stages.

**A top point on the extracted core took 32 minutes.** Magic extracts the bridge finger by
finger (960 pMOS and 240 nMOS), so one `top` point at tt and 10 mA ran nine times longer than on
the schematic, close to the testbench's 40-minute limit.

**LVS refuses the estimated wire loads.** The comparator's schematic carries `cparasitic` wire
loads, which LVS counts as ideal elements that cannot be drawn.

**The next revision stops the simulator.** Its whole-circuit runs stopped with "timestep too
small" at the first active turn-on (`calib` in the uncalibrated phase), at the first calibrated
turn-on (`top` at tt with no load, ss_cold with 10 mA), after ACT at low VRECT (field-on), at the
coil's switching in `calib`, and at the first step of the start-from-low testbench. The failing
instant stayed the same with gmin at 1e-10, maxord 2 or the bridges' trtol at 1, and moved by
under 40 ns with a shunt capacitance of 1 or 10 fF on every node. Gear at 3e-4 ran some points through and not
others, and 1e-4 ran the few points tried at two to four times the run time. Hysteresis on the
logic's input bridges (0.4 to 0.6 of VDD) or 1 ns edges on its output bridges moved the stop of
`top` at tt with no load from 4.30 us to between 4.82 and 5.59 us, but did not remove it. It happened with the pulsed gate driver and, less
often, with the previous driver in the same revision, with the drawn straps and with the previous ones. Without the comparator's
wire loads, which LVS refuses, `calib` stopped on every mismatch sample at tt and ss_cold. The
cause is not found yet. The previous circuits stop far less often (two of nine sweep points, none
of the points of `make signoff`), so this release keeps them.
