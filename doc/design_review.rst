Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. A second review of the same plan added cases R2-1 to R2-4, a
review of the passive-bridge change added R3-1 to R3-5, a review of the settling aid of the
``top`` testbench added R4-1 to R4-7, a review of the revised plan (start-up sequence, steady
VREG, drawn core) added R5-1 to R5-10, and a review of the drawn core and of the testbenches
that judge it added R6-1 to R6-9. Cases M-1 to M-5 were found while the model, its
characterisation, the logic's testbench and its flow were built, and are shown by the runs that they name.
Each row gives the failing case, its severity, the fix, the test or run that covers it,
and its status in this release. Figures named here come from the runs recorded in
``doc/runs/`` and from CI runs (``.ci/run`` on a clean clone, both configurations of ``make
signoff``): rows 1 to R5-10 cite the run of commit 1912652 (2026-12-24) as "the CI run of this
release", and rows R6-1 to R6-9 the runs of commits 821aac4 and a250e61 (2026-12-25), in
which the circuits are those of 1912652 and only the testbenches changed. Each figure says whether it comes
from the schematic or from the extracted rectifier core; the bias, the LDO and the level
shifters are schematics in every run.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 25 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - ss_hot, 2.3 Vp, 10 mA. The conduction window is 9 to 12 ns. A comparator and driver
       that take 5 to 8 ns let the nMOS body diode clamp first and keep the switch closed after
       the current reverses, so VRECT falls to about 1.6 V and PCE to about 70 %.
     - high
     - Delay budget of 1.5 ns on and 2 ns off from the sense crossing to the gate threshold at
       ss_hot, VRECT budget of 2.05 V, loss split recomputed.
     - ``top`` prints ``vrect_v`` and ``body_share_pct`` at every corner (rows pce, function, vreg);
       ``cmp_delay`` prints the delays
     - Open (listed). The comparators are over their budget: ``core_delay`` on the extracted core gives 1.94 ns on and 2.19 ns off at tt, up to 2.42 and 2.55 ns at ss_hot (rect_core configuration, with the trim reference and TRB clamp of case R7-1), and ``make crossings`` on the schematic 1.62 to 1.78 ns on; a 3 uA turn-off lead is in. In the CI run of this release (``top``, extracted core) the body diodes carry 0.75 % (ss_hot) to 1.6 % (ss_cold) of the switch charge at 10 mA, and up to 11 % at no load, where the charge a cycle is small; VRECT at 10 mA is 1.83 V at ss_hot, below the 2.05 V budget, and VREG holds its band there (case R5-9).
   * - 2
     - ss_cold, 2.3 Vp, 1 mA, ACT low. Through the body diodes VRECT reaches only 1.52 V, below
       the 1.6 V reset release, so calibration never starts.
     - high
     - With ACT low each nMOS gate is driven from the opposite coil terminal, so the passive
       bridge drops only I R.
     - field-on run from 0 V (``make field-on``)
     - Fixed by the start-up sequence (case R5-1): RDY's thresholds lie below the passive floor and the bridge switches uncalibrated before calibration, so the 1.6 V release is gone. The field-on runs from 0 V (``make field-on``, extracted core, ``doc/runs/field_on.txt``) saw VRECT at 1.542 V (tt) and 1.538 V (ss_cold) 50 ns before RDY and DONE at 18.01 and 22.22 us. The margin of RDY's level under the passive floor at every corner is not simulated (listed).
   * - 3
     - Field-on. The logic decided the MSB before the bias had started, and a SAR never
       revisits a bit, so the residual offset could reach 32 mV.
     - high
     - The bias gives RDY, and the logic waits for RDY and 8 clocks. Benches start the bias
       from zero current.
     - ``calib`` and ``top`` start with the bias at zero current (rows offset_residual, cal_time)
     - Fixed. In the CI run of this release ``bias_start`` (schematic) starts the bias from zero in 0.35 to 0.45 us over the corners, and ``top`` (extracted core, bias from zero) reaches DONE 4.44 to 4.81 us after reset release at every point (row cal_time).
   * - 4
     - End of calibration. CAL fell and ACT rose on one edge while a shorted comparator's
       output could be high, so MNx could close while ACx was near VRECT (0.8 A, an 80 mV dip).
     - high
     - ACT follows the fall of CAL by 2 clocks, and an enable latch in the VRECT domain arms only
       after the comparator's output has been low with ACT high.
     - ACT-edge run that sweeps the clock phase against the field (``make act-edge``)
     - Fixed. The ACT-edge run of this release at ff_hot, eight clock phases across the field cycle, both hand-overs (``make act-edge``, extracted core, ``doc/runs/act_edge.txt``) found at most 1.06 mA through a switch while its terminal was high. VRECT dipped by 191 to 214 mV after the first, uncalibrated ACT (to 1.255 V at the lowest, from 1.46 to 1.52 V) and by 75 to 82 mV after the calibrated ACT, alike at every phase. The waveform behind the worst dip (66 ns phase, rerun with a trace) shows a ring of about 2 ns on the VRECT node when the first nMOS switch takes over from its body diode, the 1 nH lead of the VRECT capacitor against the core's decoupling, not a droop; VRECT is back within 20 mV 3 ns later, far faster than the RDY tap's filter (1 pF against about 1.3 Mohm).
   * - 5
     - tt, no load. An nMOS switch sized for 1 ohm at ss_hot has 4.3 to 6.1 pF of gate, and the
       gate drive alone takes 290 to 410 uA, so the quiescent current exceeds 500 uA.
     - high
     - MN sized for 2.5 ohm at ss_hot with at most 2.8 pF of gate, gate drive budgeted at 250 uA.
     - row iq; ``top`` prints ``gate_drive_ua``
     - Fixed in the sizing (MN 1200 um, 2.2 pF, 2.27 ohm at ss_hot). The quiescent current is judged by row iq.
   * - 6
     - 10 mA. A pass device for 200 mV of dropout has 8 to 10 pF of gate, and a symmetrical OTA
       needs 160 to 215 uA to keep that pole above twice the unity-gain frequency.
     - high
     - A source-follower buffer drives the pass gate. LDO budget of 70 uA, gm/I taken at 85 C.
     - row ldo_pm at 0.1 and 10 mA, -20 and 85 C; row iq
     - Fixed. Row ldo_pm is met, 62.7 degrees at worst (ss_cold, 10 mA, -20 C; ``ldo_loop``, schematic, the CI run of this release).
   * - 7
     - A SAR that sees only the sign truncates, so the residual reaches a whole LSB. Comparator
       outputs near mid-rail pass unknowns into the logic, and a code of 0 or 31 ends silently.
     - medium
     - Half an LSB in the opposite branch during the search, two flip-flops on C1 and C2 with
       the decision taken on the last clock of each bit, SAT for a final code of 0 or 31.
     - row offset_residual (12 samples a corner); the logic's self-checking testbench
     - Fixed. The logic testbench reports 0 failures, and the residual offset is 2.87 mV at worst (ss_hot) and 1.55 mV at tt over 12 samples at each corner (row offset_residual, ``calib`` on the extracted core, the CI run of this release).
   * - 8
     - CI. Searching the drive level with 3 to 4 runs a point takes 17 to 23 minutes for the
       ``top`` bench alone.
     - medium
     - A level control on the primary drive settles during calibration and is held before the
       window, so each point is one run, at most 5 minutes on one core.
     - the CI log prints its times; the README gives the time of one ``top`` point
     - Partly fixed: each ``top`` point is one run. A ``top`` point at tt with 10 mA on the extracted core took 6 minutes 8 seconds of one core in the run that compared the merged and unmerged extracted netlists, and 12 minutes in the CI run of this release, which took 118 minutes on 8 cores with nothing else running, most of it in the 48 ``calib`` mismatch runs: over the 30 minutes that CI aims at (listed).
   * - R2-1
     - Capacitance-only extraction hides the strap and bus resistance in the coil legs, VRECT
       and VSS. One ohm a leg drops 0.11 V at the 55 mA peak and moves VRECT below 2.0 V,
       while the extracted netlist still passes.
     - high
     - The schematic carries estimated strap resistances (kit ``Rparasitic``) in AC1, AC2, VRECT
       and VSS, with a budget line. The drawn core must carry extracted or calculated
       resistance in the netlist that the rows simulate.
     - rows pce, function and vreg on the schematic with the drawn straps; ``make layout`` prints each strap
     - Partly fixed. The straps leave the core for the top level, with the values of the drawn geometry (0.0620 ohm a coil leg, 0.0072 ohm VRECT, 0.0883 ohm a VSS strap), and the rows run on the extracted core with them. They are the kit's ``Rparasitic`` metal resistors at the top level, which the configuration does not list as a cell.
   * - R2-2
     - After a field loss with the host rail and RST_N still up, ACT stays high. On the field's
       return the enable latches and comparators start undefined and both switches can close,
       so VRECT never recovers.
     - high
     - The logic drops ACT and CAL as soon as RDY falls and recalibrates when RDY returns.
       The shifters are driven from the VDD side, so ACT_H comes up low with VRECT, and the
       enable latches are cleared while ACT_H is low.
     - field-loss run without a reset (``make field-loss``); the logic's testbench
     - Fixed. The logic drops CAL and ACT when RDY falls, and its testbench covers RDY loss and return in every state. In the field-loss runs at tt and ss_cold with 10 mA and no reset (``make field-loss``, extracted core, ``doc/runs/field_loss.txt``) RDY fell with the field gone, and after the field's return DONE rose again in 12.2 and 14.8 us and VREG was back within 3 % for good in 19.1 and 24.2 us (case R5-1).
   * - R2-3
     - The phase-margin bench breaks the loop at the OTA input, which removes the pole of the
       divider resistance with the OTA input capacitance (about 21 degrees at 10 mA).
     - high
     - The loop is broken between VREG and the top of the divider (VSNS), where the source
       impedance is low and the divider keeps its real load.
     - row ldo_pm (``ldo_loop``)
     - Fixed. ``ldo_loop`` breaks the loop between VREG and VSNS.
   * - R2-4
     - Nothing checks that a ``top`` point runs at its amplitude. With the drive held from the
       end of calibration, VRECT and the AC1-AC2 peak keep rising, so function, vreg and pce pass
       at the wrong amplitude.
     - high
     - The level control runs after ACT until VRECT settles and is held only before the window.
       The ``top`` testbench reports an error unless the peak is within 1 % of ``vin`` and VRECT
       moves by less than 20 mV (1 %) across the window.
     - rows vin_held and vrect_steady of the project's configuration
     - Fixed in the testbench. Rows vin_held and vrect_steady judge every ``top`` point, and the testbench refuses a point that misses either. Every point of the CI run of this release (``top``, extracted core) met both: peak error 0.20 % at worst, drift 1.08 mV at worst.
   * - S-1
     - Found in simulation at tt, 2.55 Vp, 10 mA with a fixed drive. The passive drive of case 2
       makes a fully cross-coupled bridge. While |AC1-AC2| is below VRECT, MP of one leg and MN
       of the other conduct together, and the mean rectifier current is -15 mA.
     - high
     - Each nMOS gate is held at VSS until its enable latch arms, and the body diodes carry the
       passive current (+4.5 mA at the same drive). This reopens case 2.
     - ``top`` at every corner (calibration runs on the passive bridge); field-on run
     - Fixed. The passive path is now the body diodes.
   * - R3-1
     - Review of the change S-1. At 10 mA the passive floor of VRECT is about 1.44 V at ss_cold
       and 1.51 V at tt (estimates), so calibration at 10 mA runs with VRECT below the 1.6 V
       working range, and the offset is trimmed at a lower VRECT than it is used at.
     - major
     - None in this release. The ``top`` testbench holds the amplitude at ``vin`` through
       calibration, and the latched host reset lets calibration finish; the offset's dependence
       on VRECT is not yet measured.
     - ``top`` rows function, vreg and pce at 10 mA at every corner; row offset_residual
     - Fixed by the start-up sequence and case R5-5: the uncalibrated phase lifts VRECT into the running range before CAL, and ``calib`` trims at the corner's lowest running VRECT and judges the residual at its lowest and highest.
   * - R3-2
     - The coil side of each CAL disconnect switch now goes to -Vd (-0.6 to -0.85 V) every
       cycle, which can turn the off switch on and leak a fraction of an LSB into the sense
       node during calibration. The ``calib`` testbench has no coil waveform during CAL.
     - major
     - Not fixed yet: a T-switch with its midpoint clamped to VSS, and a coil waveform on the
       sense inputs of ``calib`` during CAL.
     - row offset_residual (``calib`` with a coil during the uncalibrated phase and CAL)
     - Fixed. In the ``calib`` runs on the schematic core that found the case, the single switch turned on with the terminal at -0.68 V and trimmed comparator 2 to code 4 (residual -22.3 mV at tt); with the T-switch both trimmed to the same code and the residual at tt was -0.32 mV. In the CI run of this release (``calib`` with the coil waveform, extracted core) the residual is at most 2.87 mV over 48 samples.
   * - R3-3
     - Substrate injection of the body diodes (15 to 60 mA peaks) during the passive phase can
       shift comparator and DAC nodes and start latch-up between the bridge and the core.
     - major for silicon
     - Layout rules for the drawn core: a VSS p+ ring around each MN array and a VRECT n-well
       collector between the bridge and the comparators. Not visible in simulation.
     - ``layout/rect_core.tcl`` (guard rings drawn); no simulation
     - Open (listed). The rings are drawn around the bridge switches; substrate injection is not simulated.
   * - R3-4
     - Reverse recovery of the body diodes returns charge from VRECT through the other leg's
       pMOS, about 45 pC a half cycle against 387 pC delivered at 10 mA, if the kit's junctions
       store charge.
     - risk
     - To be stated in the datasheet once measured.
     - none yet
     - open (listed)
   * - R3-5
     - The model's parameters do not include the body diode, yet the field-on row is judged on
       the model, so the model can pass where the transistors fail.
     - minor
     - Extract the diode I-V at each corner temperature into the model.
     - row model_startup; ``benches/model/bridge_dc.sp`` in ``model_start`` and ``model_pce``
     - Fixed. Every model bench fits the body diode's I-V from 1 to 100 mA at its corner on the extracted core (Is, n and Rs; at ss_cold the fit is within 17 mV, at tt within 21 mV, because the return path is the channel as well as the junction).
   * - R4-1
     - The settling aid and the window run on a fixed schedule. A calibration that ends late (the
       plan allows ACT up to 5.7 us after reset release) leaves the aid no time, and the window
       falls on a passive or unsettled bridge.
     - high
     - The ``top`` testbench refuses a point whose ACT comes later than 1.5 us before the hold.
     - every ``top`` point
     - Fixed in the testbench. In the CI run of this release (``top``, extracted core) DONE came 4.44 to 4.81 us after reset release at every point, at least 2.5 us before the hold.
   * - R4-2
     - A drift of 20 mV over the window allows about 2 mA into or out of the 100 nF capacitor,
       21 % of a 10 mA load and twice a 1 mA load, so a light-load point can be far from the
       fixed-drive equilibrium that it stands for.
     - high
     - PCE takes the rectifier's whole output current, the capacitor's included, so charge into
       the capacitor counts as output. The limit of the row vrect_steady is kept at 20 mV; the
       measured drifts are given in the release notes, and the worst are at 1 mA, where VRECT
       only feeds the LDO and the rows at that load (vreg, cal_time) are insensitive to it.
     - row vrect_steady
     - Open risk. The CI run of this release (``top``, extracted core) measured a VRECT drift of 0.017 to 1.08 mV across the window at every point.
   * - R4-3
     - PCE could be off by some 13 points if the output power left out the capacitor's share.
     - high
     - Already so: the output current is the current through the VRECT strap, which feeds both
       the chip and the capacitor.
     - row pce
     - Already handled.
   * - R4-4
     - At ss_hot, 2.3 Vp and 10 mA the LDO is near dropout, so the 1 % tolerance on the peak
       reaches VREG almost one to one and can decide the row.
     - major
     - The aid runs until 6.4 us, 2.5 us after DONE, and acts on VRECT filtered over 50 ns, so
       that letting go does not move the peak; the point's peak error is printed with it.
     - rows function and vreg at ss_hot, row vin_held
     - Open risk: the peak is held to the 1 % row, not tighter. At ss_hot with 10 mA in the CI run of this release (``top``, extracted core) the peak was 0.20 % high and VREG 2.76 % low, inside the 3 % of row function.
   * - R4-5
     - The testbench assumes body diodes in the passive bridge, against the plan's passive drive.
     - major
     - This is the design change S-1; the plan's passive drive ran the bridge backwards.
     - case S-1 and case 2
     - Already handled (case 2 is fixed by the start-up sequence).
   * - R4-6
     - The aid holds VRECT through 0.5 ohm while switching hands over, which would hide the dip
       at the ACT edge.
     - minor
     - None in ``top``: DONE rises on the same clock edge as ACT, so the aid does hold VRECT
       through the hand-over. The dip at the ACT edge is taken from the ACT-edge run, which has
       no aid. The aid sits at the board node outside the IP and is off in the window.
     - ``make act-edge``
     - Already handled.
   * - R4-7
     - cal_time is an event before the window and cannot be taken in it.
     - minor
     - It is taken from reset release to DONE (calibrated ACT) in the same run, before the aid starts.
     - row cal_time
     - Already handled.
   * - R5-1
     - Field-on at 2.3 Vp, 1 mA. With the body diodes as the passive path VRECT settles near
       1.4 to 1.5 V (1.41 V after 25 us at tt), below the 1.6 V reset release, so calibration
       never starts. After a field loss at 10 mA VRECT stays at 1.41 V and VREG at 0.97 V.
     - high
     - Start-up sequence: the host releases RST_N with VDD, RDY has an on- and an off-threshold
       below the worst passive floor, the bridge switches uncalibrated before calibration, RDY
       low drops everything, and the blocks that act at start-up work from the off-threshold.
     - ``make field-on`` and ``make field-loss`` at tt and ss_cold; row ``start_low``
     - Fixed. The sequence is built (bias flags RDY, RDYH and HI; the logic's uncalibrated phase; the LDO's enable and its dropout drive). The field-on runs from 0 V reached VREG's band for good at 14.9 us (tt) and 19.1 us (ss_cold), and ``start_low`` reaches DONE at every corner (extracted core). In the field-loss runs at tt and ss_cold with 10 mA the field went at 16 us with VREG regulating (1.789 and 1.766 V); RDY fell 26.9 and 26.5 us later, at VRECT 1.124 and 1.118 V, and after the field's return DONE rose again in 12.2 and 14.8 us and VREG was back within 3 % for good in 19.1 and 24.2 us (extracted core, ``make field-loss``, ``doc/runs/field_loss.txt``).
   * - R5-2
     - ``top`` at tt, no load. VREG overshoots to 1.8496 V within 0.5 us of the start and
       stays there, because only the 3 uA divider discharges 220 nF. At 1 mA it is still falling
       across the window, so the vreg figures at 0 and 1 mA measure the overshoot.
     - high
     - The LDO's enable (RDYH) holds the pass device off until the bias is good and VRECT is up.
       ``top`` refuses a point whose VREG cycle mean moves by 1 mV or more across the window.
     - row ``vreg_steady`` at every ``top`` point
     - Fixed at start: the reference has a soft start and is held at VSS while EN is low, and VREG rises from under its set point; row ``vreg_steady`` judges every ``top`` point. On the extracted core it missed at ss_cold and at ss_hot with no load (up to 2.36 mV), because the soft start's time constant nearly doubles at ss_cold and its tail was still moving the set point; with the soft-start resistor halved every ``top`` point holds it (0.54 mV at worst, ff_hot with no load, extracted core).
   * - R5-3
     - ss_hot, 2.3 Vp, 10 mA. The 10 ns mean of VREG stays within 1.781 to 1.784 V, but 5 ns
       spikes from the 1 nH leads reach 1.7437 V and fail function and vreg. VRECT at its pin
       spikes between 1.80 and 2.00 V, and the LDO near dropout passes them.
     - high
     - Cut the path from the leads to VREG at its cause, and bring VRECT at ss_hot towards its
       2.05 V budget.
     - rows function and vreg; stretch row ripple
     - Fixed for the rows, open for the stretch row. The path is the pass device in triode following the edges of VRECT, at the pin and at the core node alike (feeding the LDO from the core node left 4.94 %). 1 nF of on-chip capacitance at VREG, against the lead of the off-chip capacitor, holds VREG at ss_hot, 10 mA within 1.7503 to 1.7783 V (2.76 %, ``top``, extracted core); the ripple, 6.1 mV at tt to 28 mV at ss_hot, keeps the stretch row open (listed). VRECT at ss_hot stays at 1.83 V, under the 2.05 V budget, because the extracted comparators are slower than theirs (listed).
   * - R5-4
     - ``calib`` with a comparator whose offset lies beyond the ramp's span. The trip happens
       on the edge or the hold before the slow ramp, and the measurement reported the span's end
       (+30.0 mV before trim, +12.2 mV after) as the offset.
     - medium
     - The measurement refuses a trip before the slow ramp with a message that names the edge
       or the hold.
     - ``tests/test_offset.py``: a trip on the edge, one on the hold, and one on the hold after
       calibration
     - Fixed. The three tests fail on the earlier measurement and pass on this one. The measurement also reads the ramp rather than the terminal, which the switching comparator kicks by several millivolts (``test_kick_on_sense_at_trip``).
   * - R5-5
     - The offset is trimmed at one VRECT and used at another (2.0 V in ``calib``, 1.87 to
       2.65 V running), so the residual row holds only at the trimming VRECT.
     - medium
     - ``calib`` trims at the corner's lowest running VRECT with a coil on the sense terminals
       during the uncalibrated phase and CAL, and measures the residual at the corner's lowest
       and highest running VRECT.
     - row offset_residual (12 samples at every corner)
     - Fixed in the testbench. ``calib`` trims with the coil on, after the uncalibrated phase, at the corner's low VRECT and measures at its low and high VRECT, both taken from this release's ``top`` runs at each corner (tt 2.24 and 2.44 V, ss_cold 1.97 and 2.19 V, ss_hot 1.92 and 2.18 V, ff_hot 2.49 and 2.69 V). The residual at the high VRECT reads 0.4 to 0.9 mV more positive than at the low one (``calib`` with 12 samples, extracted core).
   * - R5-6
     - Field-on at ss_cold, 2.3 Vp, 1 mA. With RDY, C1 and C2 as the logic's only inputs the
       uncalibrated phase lasted 8 clocks (0.59 us), far too short to lift 100 nF from 1.4 V to
       2.0 V, so calibration would run at the passive floor.
     - high
     - A flag HI from the bias (VRECT in the running range) that the logic waits for, for 8
       clocks, before CAL, with a time-out that starts CAL anyway.
     - ``make field-on`` at tt and ss_cold; row ``start_low``; the logic's testbench
     - Fixed. CAL waits for 8 clocks of HI or a 512-clock time-out, and the logic's testbench covers HI, the time-out and RDY lost in every state. In the field-on runs of this release HI started calibration with VRECT at 1.83 V (tt) and 1.86 V (ss_cold) (extracted core).
   * - R5-7
     - Field loss at 10 mA longer than about 25 us. RDY falls, but the LDO keeps its pass
       device on, so the passive bridge must lift VRECT past the on-threshold while feeding the
       collapsed VREG's load.
     - high
     - RDYH, RDY in the VRECT domain, drives the LDO's enable, which ties the pass gate to
       VRECT.
     - ``make field-loss`` at tt and ss_cold
     - Fixed. RDYH ties the LDO's pass gate to VRECT. The case as written did not arise: before RDY could fall the pass device turned off by itself, because its follower cannot take the gate under about 0.7 V, and VRECT stayed at 1.21 V (tt) and 1.41 V (ss_cold) on the quiescent current alone (``make field-loss`` on the schematic core, cut to 45 us). The LDO's dropout drive now pulls the pass gate to VSS when the OTA is driven hard, so the load takes VRECT under the off-threshold. The field-loss runs at tt and ss_cold with 10 mA then saw RDY fall and the receiver return to regulation (see R5-1).
   * - R5-8
     - ``top``: a level control that learns the drive while the passive bridge draws nothing
       holds a drive that cannot deliver the loaded point.
     - high
     - Already in the testbench: the level control runs with the bridge at its own load, and
       rows vin_held and vrect_steady refuse a point off its amplitude or still moving.
     - rows vin_held and vrect_steady
     - Already handled.
   * - R5-9
     - ss_hot, 2.3 Vp, 10 mA. VRECT already misses its 2.05 V budget (1.87 V), so strap
       resistance beyond the schematic's 0.5 ohm takes VREG's cycle mean under 1.746 V.
     - major
     - The straps are taken from the drawn geometry into the top level. Where VRECT cannot
       reach 2.05 V, the pass device is widened, with its buffer resized for the pole, so that
       VREG holds its band at the lowest VRECT.
     - rows function and vreg on the extracted core
     - Fixed for the rows. The straps come from the drawn geometry (0.062 ohm a coil leg, 0.0072 ohm VRECT, 0.088 ohm a VSS strap) and the rows run on the extracted core, where VRECT at ss_hot, 10 mA is 1.83 V. A pass device twice as wide was tried on the schematic and not kept (phase margin 40.6 degrees at ss_hot, spikes unchanged). With 1 nF on chip at VREG, function and vreg hold at every corner with 10 mA: 0.37 % (tt), 0.69 % (ff_hot), 1.62 % (ss_cold), 2.76 % (ss_hot) (``top``, extracted core). VRECT itself still misses its 2.05 V budget at ss_hot (comparator delays, listed).
   * - R5-10
     - RDY's off-threshold (about 1.2 V) lay under the bias's working floor (1.3 V), so during
       a slow field loss RDY stayed high on a bias outside its budget.
     - medium
     - The bias, its detectors, comparators, drivers, latches and shifters work from the
       off-threshold less 50 mV, and ``bias_start`` shows the bias there.
     - row bias_startup; ``bias_start`` prints the thresholds and the current under the
       off-threshold; ``cmp_delay`` at low VRECT
     - Fixed. ``bias_start`` (schematic, the CI run of this release) at tt puts RDY on at 1.298 V, off at 1.132 V and HI at 1.746 V, and checks the currents under the off-threshold; the bias core holds 89 to 93 % of its current at 1.08 V over the corners.
   * - R6-1
     - ss_hot, 2.3 Vp, 10 mA, extracted core. The window's AC1-AC2 peak was 2.3046 V (0.2 %
       high, inside the 1 % of vin_held) and VREG's minimum 1.7503 V (2.76 %); with the peak at
       2.2996 V the minimum was 1.7473 V (2.93 %). The LDO runs in triode there, because its
       source follower stops the pass gate about 0.7 V above VSS.
     - high
     - The level control holds the window's peak within 0.1 % of the corner's amplitude (row
       vin_held at 0.1 %). The pass gate is to reach within 0.2 V of VSS in regulation.
     - rows vin_held, function and vreg at ss_hot
     - Partly fixed. The level control holds the window's peak within 0.1 % at every point: 0.014 to 0.086 % over the 12 ``top`` points (extracted core, the run recorded in ``doc/runs/speed.txt``), and the testbench refuses a point more than 0.1 % off. With the peak at 2.3009 V VREG's error at ss_hot with 10 mA is 2.89 %, inside the 3 % limit and outside the plan's 1 %. The LDO's reach to within 0.2 V of VSS is not built yet (listed).
   * - R6-2
     - Power wiring inside the drawn core. Comparator and DAC supplies reach their spines through
       single via posts, and the 196 pF of decoupling reaches VSS through a long bar and one via
       stack. A capacitance-only extraction shows none of it.
     - high
     - Via arrays and wide buses on every supply and ground path, each path's resistance printed
       by ``make layout`` against its budget.
     - ``make layout``; ``core_delay`` and ``top`` after the change
     - Open (listed). The layout is unchanged in this release.
   * - R6-3
     - ``calib`` trimmed with VRECT held by a stiff source at the schematic's running values
       (1.92 V at ss_hot, where the extracted core runs at 1.83 V), and ss_hot started its
       capacitor from the ss_cold value. In the product CAL runs on the passive bridge with the
       LDO loaded, so VRECT sags during the 2.95 us search.
     - high
     - During CAL ``calib``'s VRECT follows the trajectory that ``top`` gives there at 10 mA on
       the extracted core, and the residual is measured at the extracted core's lowest and
       highest running VRECT of each corner.
     - row offset_residual; ``doc/runs/cal_trajectory.txt``
     - Fixed in the testbench. VRECT follows each corner's trajectory from ``top`` at 10 mA during CAL (2.095 to 1.791 V at tt, 2.038 to 1.732 V at ss_hot, ``doc/runs/cal_trajectory.txt``), each corner starts from its own values, and the residual is measured at the extracted core's running VRECT (at ss_hot 1.832 V at 10 mA and 2.128 V at no load). Trimmed on that rail the residual is not met: with the trim reference and TRB clamp of R7-1, 2 of 48 samples exceed 3 mV, 3.120 mV at worst (ss_hot sample 2, comparator 2 at the no-load VRECT, where the residual grows by up to 1.0 mV over the 0.3 V between the two running values), then 3.017 mV (ss_hot 1); at tt 2.728 mV, at ss_cold 2.129 mV and at ff_hot 2.915 mV at worst (``calib``, extracted core, 48 samples). Since that run the bench holds ACT low from CAL's fall, so the ramps after calibration trip with the switches off; the codes stayed and every offset moved by at most 0.033 mV (``doc/runs/speed.txt``, table C). Listed; the comparator's dependence on VRECT is for the comparator repair.
   * - R6-4
     - A field dip that ends above RDY's off-threshold keeps ACT high while the comparators run
       on a bias that is 29 to 59 % of nominal at 1.08 V, so a late turn-off on the field's return
       could let a leg's pMOS and nMOS conduct together.
     - high
     - The comparators keep at least 70 % of their bias down to the off-threshold less 50 mV, or
       the switches are held off below the running range; a brown-out run shows it.
     - ``make field-dip`` at ss_cold and tt, 10 mA, recorded in ``doc/runs/field_dip.txt``
     - Measured, not repaired. ``make field-dip`` (extracted core, ``doc/runs/field_dip.txt``) took VRECT, through a 50 ns filter, down to 1.217 V at ss_cold and tt with RDY and ACT high; no nMOS switch conducted while the pMOS of its leg did, and VREG was back within 3 % for good 11.8 us (ss_cold) and 8.8 us (tt) after the field's return. The turn-off lagged the zero crossing by 5.1 to 7.3 ns in the first microsecond after the return at ss_cold, and the comparators' bias at the off-threshold less 50 mV is unchanged (listed for the comparator repair).
   * - R6-5
     - The n-well guard ring around each nMOS switch is tied to no net, and the p+ ring reaches
       VSS only through the decoupling's ground route, while the switch drains go a diode drop
       below VSS with 15 to 60 mA peaks in every passive phase, calibration included.
     - high
     - Both rings tied to their rails with wide metal and shown as nets in the extracted
       netlist; a ``calib`` run with a few uA injected into the first stage.
     - LVS and the extracted netlist; ``calib`` with injection, recorded
     - Open (listed). The layout is unchanged in this release.
   * - R6-6
     - Offset measurement. After calibration the slow ramp runs only to -3 mV, and a comparator
       whose residual lies beyond it tripped on the fast edge that follows, which was read as
       -3.3 to -3.7 mV instead of being refused. ``calib`` did not print SAT.
     - medium
     - A trip on the fast edge after a slow ramp is refused, with a test; ``calib`` prints SAT.
     - tests of the offset measurement (``make test``); ``calib`` prints ``sat``
     - Fixed. A trip at or after the point where the sense terminal leaves the slow ramp by 1 mV for 5 ns is refused; three tests (residuals of -3.5, -3.4 and -4.5 mV, which the earlier measurement read as -2.98, -3.04 and -3.84 mV) cover it. ``calib`` prints ``sat``.
   * - R6-7
     - CI. ``.ci/run`` took 118 minutes on a clean clone against a hard limit of 120, with the
       model and the flow still to come.
     - high
     - The whole of ``.ci/run`` within 45 minutes on 8 cores and 240 core-minutes, by lighter
       testbenches as well as simulator settings, with every figure unchanged within its noise.
     - ``.ci/run`` prints its wall and CPU time; ``doc/runs/speed.txt``
     - Met in the clean-clone run of 2088e3b (33.1 minutes and 216 core-minutes, green) but not in that of 64318b4 (37.7 minutes, 255 core-minutes, green), listed as ``ci_time``; both on the machine of 2026-12-26, with no bench made lighter since the run of ca44d0f (64.7 minutes, 420 core-minutes); the time follows the machine. Before it, not met. Lighter testbenches brought one ``top`` point from 6.6 to 4.7 minutes of one core, a ``start_low`` run from 11.6 to 6, and a ``calib`` run from 8.2 to about 3 at the trapezoidal rule's 0.5 ns step, with the figures compared in ``doc/runs/speed.txt``. But at that step a few ``calib`` samples stopped on 'timestep too small' at a comparator trip, so both clean-clone CI runs of the morning were red: 41.3 min and 252 core-minutes (commit 821aac4), then 45.4 min and 329 core-minutes with a 0.4 ns step (commit a250e61). On the afternoon's machine the same decks took three to four times the CPU (a ``top`` point 972 s, a gear ``calib`` run at 0.5 ns 918 s). ``calib`` now runs at up to 2 ns with a step limiter in the coil phase and ACT held low after CAL: 286 s a run, every code unchanged and every offset within 0.033 mV over the 48 samples (``doc/runs/speed.txt``, table C). The clean-clone run of be0fb26 was stopped after 53 minutes with the whole circuit's configuration unfinished, at a pace of about 95 minutes and 600 core-minutes for a whole run; the twelve ``top`` points are now the largest part. The hand-in run of a982a1f passed in 89 minutes. ``calib``'s limiter now ends two clock periods after CAL rises: 172 s a run against 219 s side by side, 47 of 48 samples within 0.005 mV and one last-bit decision near its threshold gone the other way (``doc/runs/speed.txt``, step D). The same limiter in ``top`` kept every row figure but saved no time, and a longer step in ``start_low`` stopped or ran slower (table E), so neither was kept. The twelve ``top`` points and 48 ``calib`` runs alone take about 250 core-minutes at light load on this machine, so the target stays listed as missed after four attempts; the clean-clone run of f1d2fee took 51.6 minutes and 349 core-minutes, green.
   * - R6-8
     - ``calib`` timed RDY on the glitch of the ``uic`` start; ``top``'s option comment named gear
       at 3e-4 above a trapezoidal 1e-3 line; ``top``'s body-diode share and ripple moved with the
       matrix solver alone at 1e-3.
     - low
     - RDY timed at 70 % of VDD after a delay; the comment corrected; the tolerance at which those
       figures settle stated.
     - ``calib``, ``top``; ``doc/runs/top_solver.txt``
     - Fixed. ``calib`` times RDY at 70 % of VDD after 50 ns. ``top``'s option comment names the trapezoidal rule at 1e-3 with KLU that it runs. The ripple settles within 0.05 mV at 1e-3; the body-diode share agrees between the two solvers from 5e-4 down but still falls as the tolerance tightens (1.75, 1.22, 0.52 % at 1e-3, 5e-4, 3e-4, tt, 10 mA, ``doc/runs/top_solver.txt``), so ``top``'s share at 1e-3 is an upper estimate; no row reads it.
   * - R6-9
     - At tt on the schematic both comparators sit at +6.1 mV at the reset code and trim to code
       12, so 4 of the 16 codes on one side go to a designed offset and the range left for
       mismatch is about +19 and -31 mV.
     - medium
     - Centre the designed threshold in CAL, or state the range left for mismatch and show the
       yield on the model.
     - the model's yield record (``make records``, ``doc/runs/model_yield.txt``)
     - Closed. The range at every corner is now a row of its own (R7-1).
   * - M-1
     - The plan's count from reset release to ACT ("the bias start plus 50 clocks, 3.7 us") is
       short of its own steps: 2 clocks to ACT, 8 of HI, 40 of search and 2 of handover make 52,
       and DONE comes on the 53rd clock edge after RDY, 3.9 us.
     - low
     - None needed. The logic's testbench checks the 52-clock timeline, and the row cal_time
       judges the sequence from reset release.
     - ``rtl`` (logic_bench), ``top`` (cal_time)
     - Closed. DONE came 4.44 to 4.81 us after reset release at every ``top`` point (extracted core), within the 8 us limit.
   * - M-2
     - The start-up on the model with its parameters as measured: at ss_cold the LDO, enabled at
       RDY with a pass current of up to 234 mA, pulls VRECT from its passive level of about
       1.35 V to near RDY's off-threshold, and the bias's half-current level (1.333 V on a slow
       ramp) lies above RDY's on-threshold (1.300 V). A model that drops the bias under that
       level stops the sequence again and again and finds VREG in its band only after 33 us.
     - medium (model)
     - The model keeps the bias running, once started, down to RDY's off-threshold, the lowest
       rail that the blocks acting at start-up are designed for. A rail at or above the held
       peak takes no charge, and just under the peak, where no one-cycle solution exists, the
       model takes the passive bridge.
     - ``model_start`` at every corner; the comparison with the field-on runs
       (``doc/runs/model_start_compare.txt``)
     - Fixed in the model. From field-on at 1 mA and 2.3 Vp the model finds VREG in its band after 12.2 us at tt and 18.2 us at ss_cold, against 14.9 and 19.1 us in the transistor runs of the revision before the trim reference, and DONE at 15.9 and 21.8 us against 18.0 and 22.2 us (``doc/runs/model_start_compare.txt``). RDY comes 2.4 to 2.6 us earlier on the model and ACT 4.6 to 8.5 us later, because in the model the LDO's inrush takes VRECT back under RDY's off-threshold several times before VREG is charged, which the transistor runs did not show; the row's figure is 3.9 (ff_hot) to 18.2 us (ss_cold) against 150 us.
   * - M-3
     - The model takes the quiescent draw from a simulation of every block at no load, and adds the
       LDO's own draw again, so the LDO's 70 uA at tt were counted twice.
     - low
     - The characterisation takes the LDO's own draw, from its own simulation at the corner, out
       of the total.
     - ``model_start``, ``model_pce``
     - Fixed.
   * - M-4
     - PCE against coupling at the primary drive of the nominal point: the IP has no clamp at
       VRECT, so a stronger coupling (or a transmitter that does not regulate the field) takes
       VRECT past the 2.9 V that the hv devices are run to.
     - risk
     - None in this release. The datasheet gives the AC1-AC2 amplitude of 2.3 to 2.8 Vp as an
       operating condition that the transmitter must hold.
     - ``make records`` (``doc/runs/model_coupling.txt``)
     - Open risk, stated in the datasheet. With the drive of k = 0.25 held, the model gives VRECT 3.47 V at k = 0.30 and 4.51 V at k = 0.40, and at k = 0.20 the link no longer carries 10 mA (VRECT 0.45 V); below 0.20 no steady state carries the load (``doc/runs/model_coupling.txt``).
   * - M-5
     - The dropout resistance of the LDO that the characterisation measures depends on the state
       from which the sweep starts (0.51 ohm at tt in one version of the deck, 5.5 ohm in
       another), and at ss_hot with 10 mA the whole circuit shows about 6.4 ohm (VRECT 1.828 V,
       VREG 1.764 V). The LDO's own draw also reads 14.6 uA at ss_cold against 70.5 uA at tt.
     - low (model)
     - None yet. Neither figure enters the rows on the model (model_pce at tt with the LDO in
       regulation, model_startup at 1 mA).
     - ``benches/model/ldo.sp``
     - Open (listed as ``model_ldo``).
   * - R7-1
     - ss_cold, no mismatch: code 0 trips at -17.2 mV, so larger offsets raising the threshold stay untrimmed.
     - medium
     - Unit current from VR over rppd; sense load 12.4 uA.
     - ``trim_range``, four corners, extracted core
     - Fixed: 27.4 mV at worst.
