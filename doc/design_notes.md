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

**VREG overshot at start and stayed high.** In the `uic` start of `top` the pass gate began
near -5 V, and the enable pull-up of 4 um took about 100 ns to lift it, while the pass device put
5.4 nC into VREG (+24.5 mV). At no load only the 3 uA divider discharges 220 nF, so VREG sat at
1.8219 to 1.8232 V through the window (tt, no load), and the drift check cannot see a held
overshoot. The reference now has a soft start (then 300 kohm and 2 pF, about 0.6 us) and is held at
VSS while EN is low, and the enable pull-up is 24 um wide. The first 10 ns then put 1.38 nC into
VREG, and VREG rises from below its set point (`top`, tt, no load).

**VREG still moving in the window at ss_cold.** On the extracted core `top` refused every
ss_cold point and the ss_hot point with no load, because VREG's cycle mean moved by 1.05 to
2.36 mV across the window. Probing the soft-start node showed the cause: rhigh nearly doubles at
ss_cold, so the 300 kohm and 2 pF of the soft start had a time constant of about 1 us, and 6.5 us
after the enable the set point was still 1 mV under VREF. VREG followed it, 1.5 times larger.
Before it caught up, the LDO stayed off, and at 10 mA VREG fell from its precharged 1.80 V to
1.63 V in the 2.3 us until the set point passed it. The soft-start resistor is now 150 kohm
(0.3 us at tt). The drift then was 0.06 to 0.48 mV at ss_cold and ss_hot, with and without load,
and the VREG error at ss_cold with 10 mA went from 3.21 % to 2.96 % (`top`, extracted core).

**Spikes on VREG at ss_hot, 2.3 Vp, 10 mA.** A bench that replays VRECT from a `top` window into
the LDO and the bias alone (`ldo_edge`) gives the ripple of `top` (43.4 mV against 43.7 mV).
Splitting the supplies found the path: with the pass device's source and body on a clean supply
the ripple falls to 0.15 mV, with everything else on a clean supply it stays at 41.8 mV. The
1 nH lead of the VRECT capacitor puts edges of +117 and -65 mV in about 1 ns on the VRECT pin.
Near dropout (VSD about 0.125 V) the pass device is in triode and its current follows them by
about 7 mA, which rings VREG's 100 pF against its own lead. On the extracted core VRECT at ss_hot
is 1.83 V, VREG's cycle mean 1.766 V, and the spikes took VREG to 1.711 V (4.96 %, `top`). Three
attempts:

1. A pass device twice as wide with a 60 uA follower (schematic core) raised VREG at a VRECT of
   1.80 V from 1.7385 V to 1.7535 V, but moved the spike minimum only from 1.7613 to 1.7663 V
   and took the phase margin at ss_hot down to 40.6 degrees. Not kept.
2. The LDO fed from the core's decoupled VRECT node (SP) behind the strap instead of the pin:
   4.94 % and 94.9 mV of ripple against 4.96 % and 95 mV (`top`, ss_hot, 10 mA, extracted core).
   The core node carries the same edges as the pin, since they come from the switches. Not kept.
3. More on-chip capacitance at VREG, against the lead of the off-chip capacitor. `ldo_edge`
   replaying VRECT of the extracted core's `top` at ss_hot (VREG error with the 100 pF: 4.79 %):
   +300 pF 3.83 %, 3 ohm and 300 pF as a snubber 3.51 %, +600 pF 3.04 %, 1 ohm and 600 pF
   2.89 %, 1 nF in all 2.60 %. Kept: 1 nF of MIM, about 0.68 mm2. `top` at ss_hot with 10 mA on
   the extracted core then gives 2.76 % (VREG 1.7503 to 1.7783 V about a mean of 1.766 V) and
   28 mV of ripple; at tt 0.37 % and 6.1 mV.

The band is now held at ss_hot with 4 mV to spare, and the cycle mean stays 34 mV under 1.8 V
because VRECT is 220 mV under the plan's 2.05 V: the extracted comparators are slower than their
budget (see the rectifier core), and that is where the remaining margin has to come from.

**After a field loss the pass device turned off and held VRECT up.** `make field-loss` at tt and
ss_cold (schematic core, cut to 45 us) saw VRECT fall only to 1.21 V and 1.41 V in 39 us without field, above RDY's
off-threshold (1.13 V at tt), while VREG fell to 0.71 V with DONE still high. Sweeping VRECT
with the 10 mA load showed why: the source follower cannot take the pass gate under its own VSG,
about 0.69 V at tt, so at a VRECT of 1.42 V the pass device gave 4.5 mA at a VREG of 0.76 V and at
1.32 V 1.3 mA, and from there only the quiescent current drained the 100 nF. The LDO now has a
dropout drive: when the OTA's feedback side carries under about an eighth of the tail, a 40 uA
sink pulls the pass gate towards VSS, so in dropout VREG follows VRECT down and the load
discharges VRECT until RDY falls. `ldo_dropout` (the LDO and the bias alone, VRECT swept down
from 2.95 V with 10 mA, schematic, `signoff sim scripts/blocks.toml ldo_dropout` at the four
corners, 2026-12-25) finds it off at a VRECT of 1.82 V at all four corners; it comes on at
1.64 V (ff_hot) to 1.77 V (ss_cold), with VREG 7.1 to 10.6 % low, and VREG is then 24 to 34 mV
under VRECT at 1.4 V and 39 to 205 mV at 1.12 V (ss_hot widest). The sink is a current, about
1 V/us on the pass gate, so it lets go as soon as the OTA comes back.

**Two LDO benches stopped at ss_cold.** `ldo_dc` started its sweep at a VRECT of 1.7 V, where the
operating point with a constant 10 mA failed to converge at ss_cold and at ss_cold with bcs
passives. `ldo_loop`, after the dropout drive, fell back to a transient operating point at ss,
-20 C, 10 mA and failed, and with a node set on the pass gate converged to VREG at -8.8 V, a
solution that a constant-current load allows. Both benches now use the load of `top` (constant
above 1.7 V, resistive below), `ldo_dc` sweeps from high to low VRECT, and `ldo_loop` sets the
dropout drive's nodes; `ldo_dc` then converges at all four crossing corners and `ldo_loop` gives
all 16 points (62.7 degrees at worst).

## Rectifier core

**The kit's wire resistance model could not be used in a schematic.** The sign-off command
stops with "has no .subckt Rparasitic" because it does not count the kit's `Rparasitic` as a
device. The bridge therefore defined `wire_res`, with the same aluminium temperature
coefficient and the kit's `res_rpara` corner factor, for the strap estimates in the coil legs,
VRECT and VSS. The straps have since moved to the top level, which no configuration lists as a
cell, and there the kit's `Rparasitic` runs through `signoff sim` and `signoff run`, so the top
level now uses it (the CI runs of commits 821aac4 and a250e61).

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

**A single CAL switch on the sense input conducted while the bridge was passive.** With a coil
on the terminals during calibration (calib at tt, nominal), the terminal fell to about -0.68 V,
one body diode under VSS. The sense switch, with its gate at VSS in CAL, then had a gate-source
voltage above its threshold and pulled the shorted input toward the coil. Comparator 2 trimmed
to code 4 instead of 13 and its residual was -22.3 mV. The switch is now a T: two series devices
whose middle node is held at VSS in CAL, so neither sees the negative terminal across its gate.
The reference side carries the same series pair, always on, and off dummies for the shunt. The
same run then trimmed both comparators to code 13, with residuals of 0.02 mV at the low and
0.53 mV at the high VRECT.

**The trim range fell short of ±25 mV at -20 C.** On the drawn core without mismatch
(`trim_range`, extracted core, bias and shifters as schematics), an offset that raised a
comparator's threshold could be trimmed out only up to 17.2 mV at ss_cold and 22.3 mV at tt,
since the threshold at code 0 was -17.2 and -22.3 mV at VRECT 2.6 V. Two causes added up. The
input pair runs near weak inversion and the DAC unit current was mirrored from the comparator's
own bias, so the step was n kT/q times a fixed current ratio and fell to 1.52 mV a code at
ss_cold against 2.30 mV at ff_hot. The threshold at the reset code also sat 3.7 to 6.4 mV above
zero, because at the trip the clamp-level device fed 1.1 uA into TRA and the TRB clamp took 1.9
to 2.5 uA out of TRB, while the second stage's input copy returns through the sense switches
(about -3.3 mV at tt). Four attempts were run at the four corners:

| Attempt | Unit current | TRB clamp, sense load | Worst range up, down | Step |
|---|---|---|---|---|
| 1 | 60 % from VR over rppd, 40 % from the core | 1 um, 11.6 uA | 22.4 mV, 26.0 mV (ss_cold) | 1.60 to 2.11 mV |
| 2 | all from VR over 200 kohm of rppd | 1 um, 12.0 uA | 26.6 mV (ss_cold), 28.0 mV (ss_hot) | 1.80 to 2.16 mV |
| 3 | as attempt 2 | 1 um, 12.4 uA | 27.2 mV (ss_cold), 27.0 mV (ss_hot) | 1.79 to 2.16 mV |
| 4 | all from VR over 400 kohm, reference diode of 8 units | 0.5 um, 10.75 uA | 27.4 mV, 27.7 mV (ss_cold) | 1.79 to 2.14 mV |

Attempts 1 and 2 ran on the testbench's first schedule, which stopped at ff_hot and at tt
respectively (see the entry on the trim-range testbench), so their worst figures cover three
corners. Attempt 3 met the range but not the rest: at tt with no load the quiescent current was
497.4 uA against 500 uA (`top`), and at ss_cold sample 8 of `calib` trimmed comparator 2 to
3.12 mV, where the worst before was 2.41 mV. Run again on that sample with parts of attempt 3
taken back, the old bias gave the same code and 1.56 mV, because its step was smaller, and a
TRB clamp of half the width, with the sense load set again, gave 2.23 mV, because the threshold then rose less with VRECT. The
clamp draws a twelfth of the second stage's trip current instead of a sixth, and that current
grows with VRECT, so the threshold midway between codes 0 and 31 now rises by 1.6 to 2.1 mV
from VRECT 1.75 to 2.6 V instead of 2.3 to 2.6 mV. Attempt 4 is kept: the quiescent current is
483.1 uA at tt, the midway threshold lies between -3.7 mV (ss_hot, 1.75 V) and +0.3 mV
(ss_cold, 2.6 V), and the extracted turn-off delay fell to 2.19 to 2.55 ns (`core_delay`).

The trim reference's loop holds VR across its resistor from VRECT 1.4 V at ss_cold and 1.3 V at
tt, about where the core's own current collapses. With a 1 pF Miller capacitor its response to a
step at the resistor node swung 17.6 % past its settled value at ff_hot, and with 2 pF 11.5 %
(`trim_ref`). ID settles within 1 % 0.73 us after RDY at ss_cold, before the first bit is
decided. Both the core and the trim reference use rppd, so the step follows the sheet resistance
only weakly: at the crossing corners the range is 28.5 and 27.7 mV at ss with bcs passives and
31.3 and 30.4 mV at ff with wcs passives (`signoff sim scripts/crossings.toml trim_range`,
extracted core). The LSB now follows VREF, so VREF must be valid before RST_N is released.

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
calibration the slow ramp now stops at -3 mV and steps to -30 mV. A trip below -3 mV then
falls on the step, and is refused (see the entry on trips after the knee).

**calib took 17 to 19 minutes a run.** With a coil on the terminals during the uncalibrated
phase and CAL, the header's gear method at a relative tolerance of 1e-4 spent about 10 minutes
on the 5.1 us coil phase. The trapezoidal rule at 1e-3 stopped on 'timestep too small' at the
first active edge of the pulsed gate driver, and so did gear at 1e-3. Gear at 3e-4 gave the same
codes and offsets within 0.01 mV. The coil phase now ends 4.3 us after reset release, once DONE
is high, the residual ramps start at 6 mV instead of 12 mV at the same 10 mV/us, and the coil is
switched at a zero crossing of its source, because cutting it during a diode's conduction
stopped the run at the VSS strap. A run at tt now takes about 10 minutes. The shorter ramp moved
the residuals at tt from -0.67 to -0.32 mV (low VRECT) and from 0.38 to 0.14 mV (high VRECT),
with the same code, so the measurement settles to within about 0.4 mV after the step onto the
ramp, against the 3 mV limit.

**The comparator's own kick was read as its offset.** On the extracted core, sample 5 of `calib`
at tt gave a residual of -3.10 mV for comparator 2 at the high VRECT, against 3 mV. The
waveform showed the comparator turning on at +0.65 mV of the ramp; as its output rose, the
switch it drives kicked the sense terminal to -4.58 mV for about a nanosecond, and the
measurement read the terminal at the output's crossing, inside the kick. The kick moved other
readings by 0.3 to 0.5 mV either way. The measurement now reads the ramp from a line through its
last 100 ns before the output starts to move, and takes the first slow stretch long enough to be
the ramp, since the kick can split it in two. Sample 5 then reads 0.63 mV, and a test with a
-5 mV kick at every trip covers it.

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

## Drawn core

**The straps grew over their budget once the comparator was drawn.** The longer core made each
coil strap 0.187 ohm and each VSS strap 0.217 ohm against 0.15 and 0.1 ohm. The coil straps now
continue the two outer AC plates on TopMetal2 (two stripes, 0.0620 ohm), and each VSS strap is
three TopMetal1 stripes under them (0.0883 ohm), with a notch around the sense tap.

**The extracted comparator is twice as slow as its schematic.** `core_delay` on the extracted
core (`signoff run signoff/rect_core.toml`) first gave 3.48 ns on and 5.76 ns off at tt, against
1.61 and 1.71 ns on the schematic. TRB carried 204 fF of wire, because it ran up to the channel
under the bridge and back down to the DAC, and OUT, driven by a 2 um pMOS, carried 73 fF. TRA
and TRB now run straight down to the DAC and the output stage sits at the row ends beside its
spines, which gave 3.04 and 4.46 ns at tt. Every node of the driver chain still carried 85 to
150 fF, because each net ran on a track across the whole row to a field of spines. The
comparator rows are now in signal order, inner nets have short spines among their devices,
tracks are shared where spans do not meet, and TRB, D and OUT take the tracks nearest their rows
with an empty neighbour. TRB fell to 36 fF and OUT to 14 fF, and the extracted delays to 1.94 ns
on and 2.40 ns off at tt (1.93 to 2.41 ns on and 2.40 to 2.78 ns off over the corners,
`core_delay`). Each femtofarad on TRB costs about 10 ps at turn-off, and the TopMetal1 VSS strap
over the comparator adds 2 to 8 fF to each node. The schematic is already at 1.61 ns on at tt,
over the 1.5 ns budget, so cmp_on also needs faster stages in the comparator. Both rows stay
open.

**LVS refused the estimated wire loads.** The comparator's schematic carried `cparasitic` wire
loads, which LVS counts as ideal elements that cannot be drawn. They were removed. The
whole-circuit rows simulate the extracted core, which carries the drawn wiring's capacitance
instead; the core's schematic alone has none.

**A top point on the extracted core took 30 minutes.** Magic extracts the bridge finger by
finger, 1632 transistors in all, so one `top` point at tt and 10 mA ran for 29 minutes 44
seconds. The time goes to the transistors, not to the 1488 wire capacitors: dropping the
capacitors made `core_delay` slower to run and 30 % faster in its delays. `make layout` now also
writes a netlist in which parallel fingers with the same terminals and length are one device
with `m` (222 transistors, every capacitor kept), and the whole-circuit configuration simulates
it. `core_delay` gives the same delays on both netlists within 0.02 %, and the `top` point at tt
and 10 mA ran in 6 minutes 8 seconds with its figures within 0.4 % of Magic's netlist (PCE
92.63 %, VREG error 0.98 %, iq 469 uA). Merging into one device with summed width and `ng`
instead moved the turn-on delay by 2.7 %, because the model does not treat `ng` fingers like
separate devices.

**The benches' device probes found no device in an extracted core.** `top` reads the current of
the comparators' output pMOS by its schematic name, and Magic's netlist names its devices
anew, so the 30-minute run printed no figures. The merged netlist names each device after its
schematic instance where one exists (212 of 222).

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

**The logic outputs were timed too early.** `field_on` printed DONE at 5.1e-11 s and CAL
before RDY. The benches timed the outputs at half of VDD, exactly where the bridge from the
logic drives an unknown state, and divided by v(vdd), which starts at 0 V. The outputs are now
timed at 70 % of the nominal VDD, and nothing before reset release counts.

**RDY did not fall in the field-loss run.** The bench brought the field back at a fixed 40 us,
when VRECT had been under the off-threshold for only about 1.5 us and by at most 30 mV, which
the bias's filtering and hysteresis ride through. The bench now brings the field back 3 us after
RDY falls. Its run with this release's sequence is the entry on the field off for 39 us below.

**The level control of the link let the peak overshoot.** In the field-on run the peak reached
2.73 Vp before RDY at tt (+18 %) with ki 4e6 and kp 3. While the bridge clamps the peak, the
peak hardly moves with the drive, so the drive wound up to 5 to 10 times its steady value and
the fixed-gain PI backed off too slowly. With `lc_log = 1` both gains now scale with the drive,
and the field-on, field-loss and act-edge runs use ki 1.6e7 and kp 8: the peak stays within
+3.8 % before RDY and holds 2.300 Vp at the end (field-on, tt and ss_cold, schematic). Gains of
3e7 and 12 oscillated, and 8e6 and 5 overshot by 6.3 %. `top` and `start_low` keep the fixed
gains.

**The uncalibrated bridge seemed to draw about 70 mW.** In the field-on runs the coil delivered
73 mW at tt and 54 mW at ss_cold in the 2 us before CAL, against about 3 mW once calibrated
(schematic core). The power goes into the two capacitors, not the bridge. In the field-on run of
this release (extracted core, tt) the coil delivered 49.3 mW there, while VREG rose from 1.625 to
1.787 V (17.8 mA into 220 nF), VRECT from 1.675 to 1.821 V (7.9 mA into 100 nF) and the load took
1 mA: 26.7 mA at about 1.77 V, 47 mW. At ss_cold it was 40.6 mW with 12.1 and 7.8 mA. The
uncalibrated bridge therefore loses a few milliwatts at most, and the drive that holds 2.3 Vp is
high because the rails are still filling. Closed.

**RDY rises above its tap's threshold.** In the field-on runs RDY rose at VRECT 1.49 V at tt and
1.52 V at ss_cold on the schematic core, and 1.54 V at both on the extracted core, against the
1.30 V that `bias_start` gives for the tap, so bias good sets it. The margin of that level under
the passive floor at every corner is not simulated. Open.

**RDY still did not fall with the field off for 39 us.** Over 39 us without field VRECT fell only to 1.21 V
(tt) and 1.41 V (ss_cold), above the off-threshold: below about 1.4 V the LDO stops drawing, and
only the quiescent current drains 100 nF, at 2 to 3 mV/us. VREG meanwhile collapsed to 0.71 V
with DONE still high. Fixed by the LDO's dropout drive (see the LDO): in the field-loss runs
with 10 mA (`make field-loss`, extracted core, `doc/runs/field_loss.txt`) RDY fell 26.9 us (tt)
and 26.5 us (ss_cold) after the field went, at VRECT 1.124 and 1.118 V.

**Whole-circuit runs stopped with "timestep too small".** After the pulsed gate driver was
adopted, runs stopped at the first active turn-on (`calib`), at the first calibrated turn-on
(`top` at tt with no load and ss_cold with 10 mA) or after ACT at low VRECT (field-on), and two
of nine `make sweep` points of the previous circuits stopped the same way (tt, -20 C, 2.3 Vp at
4.31 us). gmin, maxord, the bridges' trtol, a shunt capacitance on every node and hysteresis on
the logic's bridges only moved the stop. The node voltages of the sweep point, written for its
last 0.1 us, showed the cause: the last accepted step was 1 ns long, the maximum that the print
step of 1 ns allows, and across it comparator 2's inverter chain went from one rail to the middle
of its swing (CMPB from 0.004 to 1.03 V, NN from 1.89 to 0.86 V). The step control had stepped
over an edge of a few hundred picoseconds, and no step from that point converged. The benches of
the whole circuit now limit the step to 0.25 ns. The sweep point then ran through (PCE 92.3 %,
VREG within 1.70 %), and so did `top` at tt with no load (iq 452.6 uA) and at ss_cold with
10 mA, which had stopped before.

**start_low stopped at its first step.** With the straps at the top level, the core's side of
the VRECT strap began at 0 V under `uic` while the pin was precharged, so the first step charged
the core's decoupling through 8 mohm, and the trapezoidal rule stopped at 1.25 ps. The
testbenches now start the core's side of the VRECT strap with its pin.

**start_low calibrated at the passive floor.** Started under `uic` with VRECT alone at 1.40 V,
every other node began at 0 V, which put the pMOS gates of the bias at VSS rather than at rest,
and at ss_cold RDY and HI rose within 5 ns. HI stayed high for 0.8 us, long enough for its
8-clock filter, and CAL began at VRECT 1.29 V. No supply ramp gives that state. The testbench
now starts every node at 0 V and lifts VRECT with a bench source in 0.2 us; RDY then rose at
1.9 us (tt) and 2.8 us (ss_cold), and HI only once VRECT was in the running range.

**top stopped at its first step on the extracted core at ff_hot.** Started under `uic` with
VRECT and the coil terminals at 2.0 V and every other node at 0 V, the first step did not
converge at ff_hot on the extracted core (node S1), whether or not the core's side of the
straps started with its pin, and with gear as well. `top` and `start_low` now start every node
at 0 V, and bench sources lift VRECT and VREG to their start values in 0.2 us with the bias at
zero. DONE then comes 0.6 to 0.9 us later than before (4.44 to 4.81 us), which leaves VREG less
time to settle before the window at ss_cold.

**The block testbench cmp_delay had the core's old ports.** At the crossing corners it stopped
with "Too few parameters for subcircuit type rect_core", because the core had gained the strap
ports SP, S1 and S2. It now has them, with the drawn straps' resistance, and the block
testbenches run on the schematic, since the extracted core carries no separate comparator.

**From VREG at 0 V, start_low took longer than a short row allows.** With VREG at 0 V the LDO,
enabled at RDY, charges 220 nF with all the current the link gives, and VRECT stays under HI
until VREG is nearly charged. DONE came at 24.4 us at tt, 13.8 us at ss_cold and 20.4 us at
ff_hot, and at ss_hot there was no CAL by 26 us (VREG 1.63 V, VRECT 1.73 V), where the 512-clock
time-out would start it at about 40 us. That is the product's start from zero, which the
field-on run covers. The row now starts from the state after a field dip, VREG held at 1.70 V
by its capacitor with VRECT at 1.40 V, and judges DONE within 15.5 us.

**A trip after the slow ramp's knee passed as a small offset.** A comparator whose residual lay
beyond -3 mV tripped on the fast edge that follows the knee, and the line fitted through the
stretch before the trip then reached back onto the ramp: test residuals of -3.5, -3.4 and
-4.5 mV read -2.98, -3.04 and -3.84 mV, and the first of them would have passed the 3 mV limit.
The measurement now finds where the sense terminal leaves the slow ramp's line by 1 mV for 5 ns
or longer, and refuses a trip at or after that point. The comparator's own kick lasts about one
1 ns sample, so it does not trigger the refusal.

**calib trimmed on a rail that the product does not have.** VRECT was held by a stiff source at
the schematic's running values (1.92 V at ss_hot, where the extracted core runs at 1.83 V), and
ss_hot started its capacitor from the ss_cold value. In the product CAL runs on the passive
bridge under the LDO's load, and VRECT falls by 0.09 to 0.31 V over the 40 clocks of the search
(`doc/runs/cal_trajectory.txt`, `top` at 10 mA on the extracted core). VRECT now follows that
trajectory during CAL, and the residual is measured at the extracted core's running VRECT of
each corner at 10 mA and at no load. Over the 48 samples the codes moved by at most one, and 4 residuals now exceed 3 mV (4.00 mV at
worst, ss_hot sample 8, comparator 2 at the no-load VRECT), since a comparator trimmed on the
sagging rail is read 0.3 V higher, where its threshold has moved by about 1.1 mV. Row
offset_residual is listed.

**calib took 7 to 9 minutes a run, and 48 of them made most of CI.** No figure of the bench
reads VREG, so its deck carries its own top level without the LDO and the 220 nF capacitor,
with the bias's IBL output loaded by the LDO's input mirror. The deck first ran the trapezoidal
rule at 2e-3 with KLU. A 0.5 ns maximum step gave the same codes and residuals within 0.04 mV at tt,
ss_cold and ss_hot (two samples each), but in the first clean-clone CI run 3 of the 48 runs
(tt sample 1, ff_hot samples 3 and 7) stopped on 'timestep too small' at a comparator trip after
calibration, and 0.75 and 1 ns steps stopped more often. A 0.4 ns step ran tt sample 1 and
ff_hot sample 3 through, with residuals within 0.001 mV of gear at 2e-3 and of the trapezoidal
rule at 1e-3 on the same samples, but in the next CI run ff_hot sample 10 stopped the same way
at 0.4 ns, and the smaller step cost about 1.5 minutes a run. The deck therefore runs gear at
2e-3 with a 0.5 ns step, since gear does not ring on the switching edges as the trapezoidal rule
can. The first ramp waits 1.5 us for RDY instead of 2.2 us, the gaps are 50 ns, and the
coil is taken off once CAL has fallen. The ramps before calibration keep 40 mV/us: at 80 mV/us
every pre-trim offset read 0.55 to 0.75 mV lower. With gear a run takes about 5 minutes of one core (302 s on
average over the 48 samples, `doc/runs/speed.txt`).

**The window's peak was 0.2 % off its corner, which is worth millivolts at VREG.** At ss_hot with
10 mA the LDO is in triode and VREG follows VRECT nearly 1:1, so a peak of 2.3046 V instead of
2.30 V lifted VREG's minimum by about 3 mV. The settling aid's set-point now integrates with a
higher gain (4e6 per second) over the last 0.8 us before the hold, and `top` refuses a window
whose mean peak is more than 0.1 % off. Over the 12 points the peak was then 0.014 to 0.086 %
off, and VREG's error at ss_hot with 10 mA rose from 2.76 % to 2.89 % (`top`, extracted core).
The per-cycle peaks scatter by about 0.1 %, mostly from the ESL spikes that the peak follower
catches, so the margin of this check is thin.

**A top point took 6.6 minutes of one core.** About 60 % of a point is the product's own
sequence from reset release to DONE. The window is now 8 field cycles after a 0.1 us gap
instead of 14 after 0.3 us, the peak sampler's pulses come from the time through B-sources, so
they no longer place breakpoints (11 %), and the deck runs KLU (11 %). The hold stays at
7.4 us, because at ss_hot with 10 mA VREG settles with a time constant of about 1 us, and
faster settling gains then left VREG moving by 1.006 mV across the window. A 0.5 ns step before
DONE gave 16 % fewer time points but no saving, three times as many rejected steps, and a time
reversal in the logic's cosimulation. A point now takes about 4.7 minutes.

**top's body-diode share moved with the matrix solver.** At a relative tolerance of 1e-3 the
share at tt with 10 mA read 1.70 % with Sparse and 1.75 % with KLU, and earlier decks differing
only in their time grid read 1.30 to 2.77 %. The two solvers agree from 5e-4 down, but the share
still falls as the tolerance tightens (1.21 % at 5e-4, 0.52 % at 3e-4), while the ripple settles
near 6.13 mV within 0.05 mV at every tolerance (`doc/runs/top_solver.txt`). No row reads the
body-diode share, so `top` keeps 1e-3, and its share is an upper estimate. A trustworthy share
needs 3e-4 or tighter, at about 40 % more time.

**start_low ran 5 to 6 us past its verdict.** The row is decided once DONE is high and VRECT has
stayed in the running range with HI high, so the run now stops after 0.5 us of that, read
through a 50 ns filter (unfiltered, VRECT left the range for nanoseconds at ss_cold while its
mean stayed above 1.75 V, and each dip restarted the window). A start that never gets there
still runs to 16 us and is judged as before. With KLU the run takes about half the time, with
DONE, RDY and CAL unchanged.

**A brown-out keeps ACT high on a low rail.** In `make field-dip` at ss_cold and tt with 10 mA
the field stays off until VRECT, through a 50 ns filter, reaches 1.22 V, above RDY's
off-threshold, and then returns. RDY and ACT stayed high, and no nMOS switch conducted while
the pMOS of its leg did. The turn-off lagged the terminal's zero crossing by 3.5 to 3.8 ns in
the running state at ss_cold and by 5.1 to 7.3 ns in the first microsecond after the return
(read from the traces), but the pMOS of the same leg conducts only once the terminal is above
VRECT, so the margin lies in the terminal's slope, not in the comparator. VREG was back within
3 % for good 11.8 us (ss_cold) and 8.8 us (tt) after the return (`doc/runs/field_dip.txt`,
extracted core). The unfiltered VRECT rang down to 1.07 V for about 2 ns at the first charging
pulse after the return, which RDY did not follow.

**calib at 0.5 ns took 15 minutes a run on this machine.** On the machine of the afternoon of
2026-12-25 the gear deck above took 918 s of one core a run (tt samples 1 and 2), `top` 972 s a
point and `core_delay` 356 s, against 302, 281 and 216 s in this note's earlier records, so a CI
run would have passed the 120-minute limit. Almost every step of that run was the 0.5 ns maximum
(37536 accepted and 6416 rejected steps in 13.7 us, 79 % of the time in the device models). The
step is needed only while the coil drives the terminals, and at the trips after calibration: at
2 and 5 ns the coil phase stopped on 'timestep too small' within four cycles, and with ACT high
a trip after calibration stopped at a 1, 2 or 5 ns step (5 of 6 trial runs, a deck that ran the
ramps in a second transient with the codes set by the bench; the logic's cosimulation cannot
run twice in one ngspice session, so that deck was dropped). The deck now runs at up to 2 ns,
and a 300 MHz sine on a capacitor that nothing else touches holds the step near 0.42 ns from just
before the coil phase to just after it. From CAL's fall on the bench holds the comparators' ACT
low: the logic still sets the codes, and the ramps read each trip before the gate moves. On tt
samples 1 and 2 (`signoff sim signoff/skorect.toml calib --corner tt --samples 2`, extracted core) the codes stayed, the residuals read 0.007 to 0.013 mV and the offsets before
trim about 0.02 mV above the deck before, and a run took about 200 s of one core. Over the 48
samples every code stayed and every offset moved by at most 0.033 mV, at 286 s of one core a run
with eight runs at once (`doc/runs/speed.txt`, table C). At a 5 ns maximum the residuals read 0.03 to 0.04 mV and the offsets
before trim up to 0.13 mV above, in about the same time.

**CI missed 45 minutes and 240 core-minutes.** The hand-in CI run of a982a1f passed in
89 minutes, against 45, and the clean-clone run of f1d2fee, with the change below, in 51.6
minutes and 349 core-minutes. The step limiter of `calib` also held 0.42 ns through the search, where
ACT is low and the bridge passive; it now ends two clock periods after CAL rises, and a run takes
172 s of one core against 219 s (tt samples 1 and 2, both decks side by side), with 47 of 48
samples unchanged within 0.005 mV and one last-bit decision that lay close to its threshold gone
the other way (48-sample `calib` run, extracted core, `doc/runs/speed.txt`, step D). A 200 MHz limiter over the whole coil phase stopped
on 'timestep too small' in the uncalibrated phase (tt sample 2). The same limiter in `top`, free
to 2 ns during CAL, cut the time points at tt and 10 mA by 22 % and kept every row figure
(12 `top` points, extracted core, table E), but
took as long (561 s against 556 s at 10 mA, 601 s against 560 s at no load), since each step of
the passive phase took more Newton iterations; in `start_low` a 1 ns step stopped at tt and the
limiter made the run slower, so both keep 0.25 ns. What remains is the product's own sequence:
every `top` point runs reset release to DONE (4.4 to 4.8 us) and the settling and window after
it with the bridge switching actively at about 0.23 ns a step, about 9 minutes of one core, and
twelve of them with 48 `calib` runs come to about 250 core-minutes at those light-load times, before
`start_low`, the drawn core's configuration and the set-up. A core's time also grows with the
load: 556 s for the `top` point above with four runs on the 8 cores, 972 s beside more runs.

**A sign-off of the project group alone ran the whole specification again.** `signoff run
--only project` has no results of the spec check to compare the planted faults against, so it
ran every row in a copy of the project, on all eight cores. In a whole run the fault check
reuses the spec check's results, as long as the project and its build stay under the 3 GB that
signoff copies whole.

**core_delay timed out in CI.** In the CI run of commit 6426d23 the tt and ss_cold runs of
`core_delay` had not finished after their 10 minutes, while the rectifier core's configuration
shared the eight cores with the eight runs of the whole-circuit configuration, so rows cmp_on and
cmp_off gave no value there. Alone they take 3 to 5 minutes, and the ff_hot and ss_hot runs of
that CI run 7 to 9. The bench now has 30 minutes; `signoff run signoff/rect_core.toml` on a clean
clone of the change, alone on the machine, measured all four corners again (1.93 to 2.41 ns on,
2.40 to 2.78 ns off, extracted core).

**The trim-range testbench stopped on its operating points.** Direct sweeps of a coil terminal
at a fixed VRECT and code fell through gmin and source stepping to a transient start, which
ended on 'timestep too small' at one corner or another with every option tried. `trim_range` now
starts each run from 0 V under `uic` and ramps the terminal down and back up through its
threshold at 20 mV/us, taking the mean of the two trips, which read 0.6 to 1.5 mV apart. Runs that
switched the code through the shifters stopped at the bit edges, and with a 50 ns maximum step a
run at tt stopped at a comparator trip, so each code has runs of its own and the step is held
to 5 ns. A run at ff with wcs passives then stopped while the bias started, until the logic rail
got 1 nF of decoupling and VRECT a 2 us rise. The thresholds agree with the direct sweeps within
0.07 mV where those converged.

**calib stopped once in 48 runs after the trim change.** With the trim reference in the bias and
the halved TRB clamp, ff_hot sample 10 stopped on 'timestep too small' at 5.45 us, in the
uncalibrated phase under the 300 MHz step limiter. The same sample ran to the end with the
limiter at 500 MHz (about 0.25 ns a step) and with a tolerance of 1e-3, with residuals within
0.005 mV of each other, and the limiter now runs at 500 MHz, the cheaper of the two.

## Whole circuit

**VREG misses its band at ss_hot with 10 mA.** With the window now on a settled rail, the
`top` point at ss_hot, 2.3 Vp and 10 mA settles VRECT at 1.87 V, 0.44 V under the peak, against
the plan's 2.05 V. The LDO is then near dropout, VRECT's ripple reaches VREG, and VREG dips to
3.13 % under 1.8 V (`make signoff`). The drop comes from the switch and strap resistance and
from comparators that are slower than their budget (2.22 ns on, 2.26 ns off at ss_hot). The
straps from the drawn geometry (0.062 ohm a coil leg, 0.089 ohm a VSS strap, against 0.15 and
0.1 ohm) and the new LDO brought the point to VRECT 1.916 V and VREG within 2.15 % (`top`, ss_hot,
10 mA, schematic), inside the band but still under the 2.05 V of the plan.

**The quiescent current is 596 uA at tt.** About 60 % of it is the channel current of the two
gate drivers' output pMOS, which is more than the 143 uA that charging two 2.2 pF gates to
2.4 V at 13.56 MHz needs, so crowbar current in the drivers is the first suspect. The gate
driver now fires each output device for a pulse that ends once the gate has reached its rail,
with a keeper driven one stage earlier, so the output pair never conducts at once. The
quiescent current at tt with no load fell to 453 uA (`top`, schematic).

## Model

**The model counted the LDO's own draw twice.** The characterisation measured the quiescent draw
of every block together, the LDO at no load included, and the model adds the LDO's draw by
itself. The characterisation now takes the LDO's draw, from its own simulation at the corner,
out of the total (70.5 uA at tt).

**No periodic solution just under the held peak.** At ss_cold the start-up's table of the
bridge switching with the reset code stopped at VRECT 2.278 V (2.3 Vp held): the terminal
reached the comparator's threshold on some cycles and not on others, so no one-cycle solution
existed. A rail at or above the held peak now takes no charge without a solve, and within
0.3 V under it a point that has no active solution takes the passive bridge, whose current
bounds the active one from below.

**The model's start-up stalled at ss_cold.** The bias's half-current level on a slow ramp
(1.333 V) lies above RDY's on-threshold (1.300 V), and the LDO, enabled at RDY with a pass
current of up to 234 mA, pulls VRECT from its passive level of about 1.35 V under that level.
The model then stopped the bias and cleared the sequence at every dip, and VREG reached its
band only after 33 us. Once started, the bias now keeps running down to RDY's off-threshold,
the lowest rail that the blocks acting at start-up are designed for, and VREG reaches its band
after 18.2 us, against 19.1 us in the transistor field-on run of the revision before the trim
reference (`doc/runs/model_start_compare.txt`).

**The whole circuit in model_pce stopped on an unknown subcircuit.** A command bench's cell
netlist holds only the listed blocks, not the kit's `sg13g2_buf_1` that drives the logic's
outputs, so the composed `top` deck stopped at its first line. The bench now includes the kit's
standard-cell netlist.

**Two block simulations of the characterisation stopped at ss_cold after the trim change.** In
the clean-clone CI run of commit 8eeb0aa, `model_start` at ss_cold ended in its block
simulations. `cmp_dc` found the first trip at +1.0 mV, now that the threshold is centred, and its
fine sweep, which started 2 mV above that trip, failed its operating point. `quiescent` then
failed its operating point at the running VRECT under each of five option sets tried, although
small changes to the core (the old bias, or the old TRB clamp) let it converge. The fine sweep
now starts at 0.1 V, as the coarse one does, and `quiescent` ramps VRECT from 0 V and averages
the draw over 18 to 20 us, less the current into the VREG capacitor, which at tt reads 162.8 uA
against 162.6 uA from the operating point. At ss_cold it reads 158.2 uA, where the operating
point of the same core with the old TRB clamp gave 196.6 uA and the rise gives 158.2 uA too;
which state that operating point held was not examined. `model_start` then ran at all four
corners.

**TopMetal2 plates were too close beside wide lines.** The decoupling plates were 28 um
stripes 3 um apart, the first 4.5 um from the AC plates, and the VRECT bar lay 2 um above the
AC plates, so TopMetal2 wider than 5 um ran more than 50 um beside other TopMetal2 at under
5 um in 24 places (the kit's rule TM2.bR). The pitch had followed only the slit width (30 um)
and the plain space (2 um). The kit's KLayout deck (run_drc.py with its recommended rules,
deep and flat, on the GDS of f9fe641) reports none of the 24, while a 5 um space check on the
merged TopMetal2 of that GDS, run by hand in KLayout, finds 20 edge pairs with runs of 87 to
283 um. The stripes are now 25.9 um wide at 5.2 um, the first 5.2 um from the AC plates, and
the bar 5.2 um above them; the VRECT strap is 18.2 um long (0.0072 ohm). The same hand check
on the GDS of a81fcb2 finds two edge pairs, each a 2.1 um run at 2.7 um (the end of the nMOS
drain riser beside the first stripe), and none over 50 um; this check is not part of CI.
