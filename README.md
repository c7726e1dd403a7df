# Skorect

Skorect is the power front end of a 13.56 MHz inductive power receiver in IHP SG13G2. A gate
cross-coupled active rectifier charges the rectified rail VRECT from the receiving coil, and an
LDO regulates VRECT to 1.8 V for a load of up to 10 mA. The rectifier's two nMOS switches are
driven by common-gate comparators, whose input offsets are trimmed at start-up by a
successive-approximation search in a small state machine, so that each switch opens and closes
at the true zero crossing of its coil terminal. Each comparator's 5-bit trim DAC takes its unit
current from VREF over an on-chip resistor, so its step stays between 1.8 and 2.1 mV and its
range beyond ±27 mV at every corner (`trim_range`, extracted core, the CI run of 2088e3b). Every analog device is an `sg13_hv` transistor of the kit,
and the calibration logic runs on the host's 1.2 V rail.

```
 50 ohm --C-- Lp )) k = 0.25 (( Ls 476 nH, Q 60 || Ct          host: VREF, VDD (1.2 V), CLK, RST_N
                                  AC1  AC2                          |
 +--------------------- rect_core ---------------------+    +------------------+
 | rect_bridge  MP1/MP2 cross-coupled to VRECT           |    | skorect_ctrl     |
 |              MN1/MN2 switches from AC1/AC2 to VSS     |<---| T1, T2 (5 bits)  |<-- 12 x lvl_up
 | cmp_cg x2    common gate, enable latch, gate driver   |<---| CAL, ACT         |    (VDD to VRECT)
 | trim_dac x2  5-bit offset-binary current DAC          |--->| C1, C2, RDY, HI  |
 +---------------------------+---------------------------+    +------------------+
        VRECT -- 100 nF      | bias currents, RDY
 bias (beta multiplier) -----+----> ldo (symmetrical OTA, buffer, pMOS pass) --> VREG -- 220 nF -- load
```

## Results

The whole-circuit figures below simulate the drawn and extracted rectifier core (`rect_core`,
capacitance-only extraction, parallel fingers merged) with the bias, the LDO and the level
shifters as schematics. They come from the clean-clone CI runs of this release (see CI time
below), which run every bench at the four corners of the configuration; `make signoff` runs the
same benches and judges every row. Rows that are not met are listed, with their figures, in
`signoff/pending`.

| Quantity | Limit | Figure | Testbench and corner |
|---|---|---|---|
| VREG error at 10 mA, tt (function_tt) | 3 % | 0.375 % | `top`, tt, 10 mA |
| VREG error at 10 mA, every corner (function) | 3 % | 0.375 % (tt), 0.694 % (ff_hot), 1.569 % (ss_cold), 2.930 % (ss_hot) | `top`, four corners, 10 mA |
| VREG error at no load and at 1 mA | 3 % | 0.116 % (ss_hot, 1 mA) to 1.168 % (ff_hot, no load) | `top`, four corners, 0 and 1 mA |
| PCE at 10 mA | at least 70 % | 88.3 % (ss_hot) to 93.5 % (ff_hot) | `top`, four corners, 10 mA |
| VRECT at 10 mA | reported | 1.83 V (ss_hot) to 2.43 V (ff_hot) | `top`, four corners, 10 mA |
| Quiescent current, no load, tt (iq) | 500 uA | 483 uA | `top`, tt, 0 mA |
| Reset release to DONE, VRECT lifted to 2.0 V (cal_time) | 8 us | 4.44 to 4.73 us | `top`, four corners, 0, 1 and 10 mA |
| AC1-AC2 peak in the window, off the corner's amplitude (vin_held) | 0.1 % | 0.006 to 0.069 % | `top`, 12 points |
| Residual offset, 12 mismatch samples, trimmed on the 10 mA trajectory, low and high running VRECT | 3 mV | not met: 2 of 48 samples over 3 mV, 3.120 mV at worst (ss_hot sample 2, comparator 2 at the no-load VRECT); at worst 2.728 mV at tt, 2.129 mV at ss_cold, 2.915 mV at ff_hot | `calib`, four corners |
| Offset before trim | reported | -8.50 to 4.62 mV over the 48 samples | `calib`, four corners |
| VREG ripple at 10 mA (stretch) | 1 mV | 6.2 mV (tt) to 28.7 mV (ss_hot), not met | `top`, four corners |
| Start from VRECT 1.40 V, 1 mA (start_low) | DONE within 15.5 us | 8.94 (ff_hot) to 10.42 us (ss_cold) | `start_low`, four corners |
| Comparator delay on and off, extracted | 1.5 ns and 2 ns (budget) | 1.94 and 2.19 ns at tt, up to 2.42 and 2.55 ns at ss_hot (not met) | `core_delay`, four corners |
| Trim range, offset raising and lowering the threshold (trim_range_up, trim_range_down) | at least 25 mV each | 27.4 and 27.7 mV at ss_cold, 29.9 and 28.9 mV at tt, at least 29.3 mV at ss_hot and ff_hot; step 1.79 to 2.14 mV a code | `trim_range`, four corners, VRECT 1.75 to 2.6 V, no mismatch, extracted core |
| Trim reference loop, swing past its settled value after a step (trim_ref_ring) | 23 % | 0.02 % (ss_cold) to 11.5 % (ff_hot) | `trim_ref`, four corners, schematic |
| Calibration logic | 0 failures, 0 unknowns | 0 failed of 29,563 checks, 0 unknowns | `rtl` (Icarus) |
| Model PCE against the transistors at tt, 10 mA (model_pce) | 3 points | 0.92 points (model 93.63 %, transistors 92.70 %, VRECT 2.165 V against 2.172 V) | `model_pce`, tt, model and extracted core |
| Field-on to VREG within 3 % at 1 mA on the model (model_startup) | 150 us | 3.87 us (ff_hot) to 18.2 us (ss_cold); 6.52 us at tt | `model_start`, four corners, model |
| Logic through the stock OpenROAD flow (flow_violations, flow_slack) | 0 violations, slack at least 0 | 0 violations; worst slack 0.115 ns (hold, fast corner), setup 58.0 ns (slow) | `flow` |

The datasheet, `doc/datasheet.md`, gives the electrical characteristics over the corners with
the plots of the main curves.

On the core's schematic of the revision before the trim reference (the same benches with
`--schematic`, started at 2.0 V under `uic`) the quiescent current at tt with no load was 452 uA,
and VREG held its band at every corner with 10 mA. The extracted comparators were 0.3 to 0.7 ns
slower, which lowers VRECT at the slow corners
until the LDO runs near dropout: at ss_hot with 10 mA VRECT is 1.83 V, and VREG follows it nearly
1:1. There the pass device, in triode, passes the edges that the 1 nH lead of the VRECT
capacitor puts on the rail; 1 nF of on-chip capacitance at VREG holds them to about 16 mV under
the mean (see the design notes).

A `top` point lifts VRECT to 2.0 V and VREG to 1.8 V from 0 V in 0.2 us with the bias at zero,
and a level control outside the IP holds the AC1-AC2 peak at the corner's amplitude. From DONE
until the hold at 7.4 us a settling aid on the board node VRECT brings the rail to its steady
value, and the drive is then held for a window of 8 field cycles on the link alone. The
testbench refuses a point whose mean peak is more than 0.1 % off, whose VRECT moves by 20 mV or
more, or whose VREG cycle mean moves by 1 mV or more across the window. The body-diode share
that `top` prints is an upper estimate, because it still falls as the tolerance is tightened
below the testbench's 1e-3 (`doc/runs/top_solver.txt`).

`calib` runs the core, the bias, the shifters and the logic without the LDO, since none of its
figures reads VREG. During CAL its VRECT follows the trajectory that `top` gives there at 10 mA
on the extracted core (`doc/runs/cal_trajectory.txt`), and the residual offset is then measured
at the extracted core's VRECT with 10 mA and with no load. From the fall of CAL on, the bench
holds the comparators' ACT low, so the ramps after calibration read each comparator's trip
before its switch moves; with ACT high the simulator stopped at those trips at any step above
0.5 ns (see the design notes).

The whole-circuit testbenches limit the time step to 0.25 ns. `calib` runs at up to 2 ns and at
about 0.42 ns from just before the coil drives the terminals until two clock periods after CAL
rises, through a step limiter that nothing in the circuit sees. With the step limited only by the
1 ns print step, ngspice stepped over comparator edges and stopped with "timestep too small" (see
the design notes). One `top` point at tt with 10 mA on the extracted core takes 556 s of one core
with four runs on the 8 cores of the machine of the afternoon of 2026-12-25, and 972 s beside more
runs (`signoff sim signoff/skorect.toml top --corner tt --at iload=0.01`), against 281 s
(`doc/runs/top_solver.txt`) on the morning's; a `calib` run takes 172 s there with four runs at
once, 204 s beside other runs (`doc/runs/speed.txt`, step D).

## CI time

`.ci/run` prints its wall time and the CPU time of itself and every process that it waited for.
CI must finish within 45 minutes on 8 cores and 240 core-minutes of CPU.

| Run | Commit | Cores | Drawn core | Whole circuit | Wall time | CPU | Result |
|---|---|---|---|---|---|---|---|
| 2026-12-24, nothing else running | 1912652 | 8 | 9 min | 117 min | 118 min | not printed | green |
| 2026-12-25 09:03, beside 8 other runs | 821aac4 | 8 | 7.7 min | 40.7 min | 41.3 min | 252 core-minutes | red: 3 of 48 `calib` runs stopped on "timestep too small" (0.5 ns step) |
| 2026-12-25 09:59, beside 3 runs at the lowest priority | a250e61 | 8 | 5.5 min | 44.6 min | 45.4 min | 329 core-minutes | red: 1 of 48 `calib` runs stopped on "timestep too small" (0.4 ns step) |
| 2026-12-25 13:05 (clean clone, nothing else running), stopped at 53 min | be0fb26 | 8 | 14.6 min, SIGNOFF OPEN | not finished: 43 of 48 `calib` runs (none stopped, 418 s of wall time a run on shared cores) and the four 10 mA `top` points (1122 to 1167 s each) done | stopped at 53 min | not printed | stopped, to leave the session's time to the hand-in CI run |
| 2026-12-25, the hand-in CI run of the landing | a982a1f | 8 | not on record | not on record | 89 min (5328 s) | not on record | green |
| 2026-12-25 18:31 (clean clone, nothing else running) | f1d2fee | 8 | 8.3 min (497 s), SIGNOFF OPEN | 50.7 min (3040 s), SIGNOFF OPEN | 51.6 min (3097 s) | 349 core-minutes (20970 s) | green |
| 2026-12-25 22:12 (clean clone, nothing else running), with the model benches, the flow and two more faults | ca44d0f | 8 | 10.4 min (626 s), SIGNOFF OPEN | 62.9 min (3776 s), SIGNOFF OPEN | 64.7 min (3884 s) | 420 core-minutes (25248 s) | green |
| 2026-12-26 11:53 (clean clone, nothing else running, environment cleared but for PATH, PDK_ROOT and PYTHON_EXE) | 8eeb0aa | 8 | 8.8 min (530 s), SIGNOFF OPEN | 34.8 min (2089 s), SIGNOFF FAIL | 35.7 min (2144 s) | 235 core-minutes (14084 s) | red: `model_start` stopped in its block simulations at ss_cold |
| 2026-12-26 12:48 (clean clone, nothing else running) | 2088e3b | 8 | 8.0 min (479 s), SIGNOFF OPEN | 32.3 min (1936 s), SIGNOFF OPEN | 33.1 min (1987 s) | 216 core-minutes (12965 s) | green |
| 2026-12-26 13:31 (clean clone, empty HOME, CI=true, nothing else running) | 64318b4 | 8 | 9.6 min (576 s), SIGNOFF OPEN | 36.9 min (2213 s), SIGNOFF OPEN | 37.7 min (2260 s) | 255 core-minutes (15300 s) | green |
| 2026-12-27 00:46 (fresh clone, empty HOME, CI=true, nothing else running) | a81fcb2 | 8 | 11.4 min (683 s), SIGNOFF OPEN | 58.1 min (3488 s), SIGNOFF OPEN | 59.5 min (3573 s) | 401 core-minutes (24043 s) | green |
| 2026-12-27 02:06 (fresh clone, empty HOME, CI=true, nothing else running) | c283c88 | 8 | 10.8 min (649 s), SIGNOFF OPEN | 62.9 min (3776 s), SIGNOFF OPEN | 64.2 min (3852 s) | 425 core-minutes (25481 s) | green |

The clean-clone run of 2088e3b met the target on this machine: 33.1 minutes and 216
core-minutes, green. The run of 64318b4, with the same decks, took 37.7 minutes but 255
core-minutes, the run of a81fcb2 59.5 minutes and 401 core-minutes, and the run of c283c88
(which differs from it only in documents and the open-items list) 64.2 minutes and 425
core-minutes, so the targets are not met on every run (`ci_time` in `signoff/pending`); on a
machine with 2 cores 216 to 425 core-minutes mean at least 108 to 213 minutes of wall time,
over CI's 120-minute limit at the upper end. In the run of a81fcb2 the `top` point at tt with 10 mA took 682 s beside the other
runs, against about 6.3 minutes in the run of 2088e3b. Run after it, two at a time and nothing
else running, the same point took 584 s on a81fcb2 and 576 s on f9fe641 (the commit before the
layout change), so the slower run follows the machine, not the change. Against the run of ca44d0f (64.7 minutes, 420 core-minutes) no bench was
made lighter, and `calib` runs its coil phase at a finer step. Within that run a `top` point at
tt with 10 mA took about 6.3 minutes of wall time beside the other runs, against 556 to 972 s
of one core on the machine of 2026-12-25, and a `calib` run about 2.6 minutes against 172 to
204 s, so the CI time follows the machine that runs it (`top` points and `calib` runs are most
of it). The run of 8eeb0aa was red because `model_start` stopped at
ss_cold (see the design notes); the commits after 2088e3b change only the documents and the
records in `doc/runs/`.

## Getting started

Two commands do all the set-up on a fresh machine and run the design:

```
make sim     # the whole circuit at typical with 10 mA at VREG (one top point, extracted core)
make test    # the logic testbenches and the tests of the offset measurement, the model and its characterisation
```

Both install the Python packages of `requirements.txt` and build the logic first, and `make sim`
also draws and extracts the core. `make sim`
prints the figures of the point and judges every row of the `top` testbench on it, and it exits
with status 1 while any of them is missed there (in this release the stretch row ripple, and
iq, whose own point is the one with no load). The project
needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog (`iverilog`
and `vvp`), GNU make, Python 3 with pip, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the
sign-off command of this workplace, and for `make flow` and the `flow` testbench Yosys and
OpenROAD-flow-scripts with the kit's platform (`FLOW_HOME`, default `/opt/orfs/flow`). `make
datasheet` installs matplotlib from `scripts/plot_requirements.txt`. `signoff run signoff/skorect.toml` (`make signoff`) runs every
check of the project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints.

Other targets:

| Target | What it does |
|---|---|
| `make signoff` | every check of both configurations: the drawn core (`signoff/rect_core.toml`) and every row of the specification at every corner, with mismatch where the rows ask for it (`signoff/skorect.toml`) |
| `make layout` | draws `rect_core` with Magic into `build/gds/rect_core.gds`, prints each strap's layer, size and resistance, and writes the extracted netlist with merged fingers that the whole-circuit testbenches simulate |
| `make layout-png` | the picture of the drawn core, `doc/rect_core.png` |
| `make field-on` | field-on run from VRECT at 0 V through reset release to regulation at tt and ss_cold, recorded in `doc/runs/` |
| `make field-loss` | field loss and return with reset held high at tt and ss_cold, recorded in `doc/runs/` |
| `make field-dip` | brown-out at ss_cold and tt with 10 mA: the field returns once VRECT is near 1.2 V, above RDY's off-threshold, recorded in `doc/runs/` |
| `make act-edge` | both hand-overs (first uncalibrated switching and calibrated ACT) swept across the field cycle at ff_hot, recorded in `doc/runs/` |
| `make sweep` | `top` at tt with 10 mA over 2.3, 2.55 and 2.8 Vp and -20, 27 and 85 C, recorded in `doc/runs/` |
| `make crossings` | each block's shortest testbench at the crossing corners, recorded in `doc/runs/` |
| `make records` | the long records on the model at tt (calibration yield over 1,000 mismatch draws, PCE against coupling and amplitude, start-up time against load) and its start-up against the field-on runs at tt and ss_cold, recorded in `doc/runs/` |
| `make datasheet` | the datasheet's plots in `doc/datasheet/`, from the records in `doc/runs/` |
| `make flow` | the calibration logic through Yosys and the stock OpenROAD flow, into `build/flow/` |
| `make blocks` | the block testbenches `cmp_delay`, `ldo_dc` and `ldo_dropout` at `CORNER` (default tt), on the schematic |

## Drawn core

`rect_core` (the bridge, both comparators and both trim DACs) is drawn by one Magic script,
`layout/rect_core.tcl`, which places the kit's device generators and draws the wires by
coordinates. The core measures 774.4 um by 435.4 um. The comparators and DACs are mirrored, the
input devices of each comparator are interleaved finger by finger with a dummy at each end, the
DAC unit sources form a common-centroid array with dummies, the bridge switches sit in guard
rings, and the decoupling capacitors sit at the pMOS sources inside the core. Their TopMetal2
plates are stripes 25.9 um wide and 5.2 um apart, so that TopMetal2 beside a line wider than
5 um over a run of more than 50 um keeps the kit's 5 um (TM2.bR), which the kit's KLayout deck
does not report for this core.

![rect_core](doc/rect_core.png)

The straps between the pads and the core are the kit's `Rparasitic` metal resistors at the top level, `ip/skorect.sp`, with
the values that `make layout` prints from the drawn geometry:

| Strap | Layer | Length x width | Resistance |
|---|---|---|---|
| AC1, AC2 | TopMetal2, 2 stripes | 315.5 um x 56 um | 0.0620 ohm |
| VRECT | TopMetal2 | 18.2 um x 28 um | 0.0072 ohm |
| VSS (S1, S2) | TopMetal1, 3 stripes | 313.3 um x 63.9 um | 0.0883 ohm |

`signoff run signoff/rect_core.toml` checks the drawn core: DRC in the kit's KLayout deck, LVS
in netgen, capacitance-only extraction, and the comparator delays of the extracted core
(`core_delay`). `make layout` also extracts the core (`signoff extract`) and writes a netlist
in which the parallel fingers of each device are one device with `m`
(`scripts/merge_extracted.py`, 1632 transistors into 222, every wire capacitance kept). The
whole-circuit configuration simulates that netlist for `rect_core`, so `top`, `calib` and
`start_low` run on the drawn core, while the bias, the LDO and the shifters are schematics. One
`top` point at tt with 10 mA took 6 minutes 8 seconds on it, against 29 minutes 44 seconds on
Magic's netlist as extracted, with figures within 0.4 %.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| AC1, AC2 | inout | coil | receiving coil terminals, with the tuning capacitor across them |
| VRECT | output | | rectified rail, 100 nF off chip |
| VREG | output | | regulated 1.8 V, 220 nF off chip, up to 10 mA |
| VREF | input | | 1.2 V reference from the host; it sets the trim step |
| VDD | supply | 1.2 V | logic rail of the host |
| VSS | ground | | |
| CLK | input | VDD | 13.56 MHz clock of the calibration logic |
| RST_N | input | VDD | active-low reset; release it once VDD is up |
| DONE | output | VDD | calibration finished and active switching enabled |
| SAT | output | VDD | a trim code ended at 0 or 31 |

## Start-up

You release RST_N once VDD and VREF are up. Nothing of VRECT needs to be watched by the host, because the
IP sequences itself from the flags of its bias.

| Flag | Domain | Meaning | Threshold at tt (`bias_start`, schematic) |
|---|---|---|---|
| RDY | VDD | bias good and VRECT above the on-threshold, with hysteresis | on 1.298 V, off 1.132 V |
| RDYH | VRECT | the same flag in the VRECT domain, enables the LDO | as RDY |
| HI | VDD | VRECT in the running range | 1.746 V |

With ACT low the bridge is passive. Each pMOS conducts to VRECT, and each nMOS gate is held at
VSS until its enable latch arms, so the nMOS body diodes carry the return current. RDY's tap
thresholds lie under the lowest passive VRECT of the plan (about 1.45 V at ss_cold, 2.3 Vp,
1 mA). RDY also waits for the bias to be good, and in the field-on runs below that came later,
at a VRECT of 1.54 V (tt and ss_cold, extracted core), which the passive bridge reached there. The margin
of that level against the passive floor at every corner is not simulated yet. The LDO's pass gate is tied to VRECT while RDYH is low, and its reference then rises
through a soft start, so VREG does not overshoot.

Two clocks after RDY and RST_N are both high, the logic sets ACT with the reset code 16, and the
comparators switch the bridge uncalibrated, which lifts VRECT into the running range. Once HI has
been high for 8 consecutive clocks, or after a time-out of 512 clocks, the logic asserts CAL and
searches both trim codes in parallel, MSB first, at 8 clocks a bit. CAL then falls, ACT returns 2
clocks later with the calibrated codes, and DONE rises. With VRECT lifted
to 2.0 V, DONE came 4.44 to 4.66 us after reset release (`top`, 10 mA, four corners, extracted
core).

The field-on, field-loss, field-dip and ACT-edge records below and in `doc/runs/` were made on the
revision before the trim reference and the halved TRB clamp, and have not been run again on this
one.

From the field's start with every rail at 0 V, 2.3 Vp held at the coil and 1 mA (`make field-on`,
extracted core, recorded in `doc/runs/field_on.txt`):

| | tt | ss_cold |
|---|---|---|
| VRECT 50 ns before RDY | 1.542 V | 1.538 V |
| RDY, ACT, CAL, DONE | 3.90, 4.08, 14.92, 18.01 us | 5.05, 5.26, 19.12, 22.22 us |
| VREG in its 3 % band for good | 14.9 us | 19.1 us |
| VREG over the last 5 us | 1.7998 to 1.8006 V | 1.7931 to 1.7937 V |

VREG reaches its band while the bridge still switches uncalibrated: in the 2 us before CAL the
coil delivers 49 mW (tt), nearly all of it into the 220 nF at VREG and the 100 nF at VRECT.

From the state after a field dip (VRECT 1.40 V, VREG 1.70 V, bias and LDO off, 1 mA), the
`start_low` row reached DONE at 9.5 us (tt), 10.4 us (ss_cold), 10.1 us (ss_hot) and 8.9 us
(ff_hot), and VRECT then held the running range with HI high, at a mean of 1.79 to 1.85 V over
the first 0.5 us after DONE (extracted core, the CI runs of this release).

A brown-out that ends above RDY's off-threshold leaves ACT high and the trimmed codes in use. In
`make field-dip` with 10 mA the field stayed off until VRECT, through a 50 ns filter, fell to
1.22 V. RDY and ACT stayed high at ss_cold and tt, no nMOS switch conducted while the pMOS of its
leg did, and VREG was back within 3 % for good 11.8 us (ss_cold) and 8.8 us (tt) after the field
returned (extracted core, `doc/runs/field_dip.txt`).

If RDY falls at any time, because the field was lost, the sequencer and both codes are cleared at
once (the HI, C1 and C2 synchronisers are cleared by RST_N alone), ACT and CAL drop, the enable latches are cleared and the LDO is disabled. The sequence
starts again when RDY returns. While the field is gone the LDO drops out with its pass device
fully on, so the load discharges VRECT to RDY's off-threshold. With 10 mA and no reset, the field
lost at 16 us, with VREG regulating at 1.789 V (tt) and 1.766 V (ss_cold) and VRECT at 1.92 V and
1.87 V (`make field-loss`, extracted core, recorded in `doc/runs/field_loss.txt`):

| | tt | ss_cold |
|---|---|---|
| RDY fell after the field went | 26.9 us, at VRECT 1.124 V | 26.5 us, at VRECT 1.118 V |
| the field returned after | 29.9 us | 29.5 us |
| DONE again after the field's return | 12.2 us | 14.8 us |
| VREG within 3 % for good after the return | 19.1 us | 24.2 us |
| VREG over the last 3 us of the run | 1.778 to 1.797 V | 1.770 to 1.786 V |

## Model

The Python model in `skorect/model/` describes the link, the bridge, the quiescent draw, the LDO
and the start-up sequence by their equations. For a steady state it solves one field period of
the link and the bridge by Newton shooting, with the peak of AC1-AC2 held at the corner's
amplitude as the testbenches hold it, and finds the VRECT at which the bridge's mean current
meets the draw. For the start-up it integrates the cycle-averaged rails, with the bridge current
tabulated against VRECT for the passive bridge, the reset code and the trimmed code, and runs the
sequencer clock by clock as the logic does.

Its parameters come from block simulations that the same bench runs at its corner on the
extracted core and the schematic bias, LDO and shifters (`python3 -m skorect.characterise`,
decks in `benches/model/`): the switch resistances, the body diode's I-V fitted from 1 to
100 mA, the gate charge, the comparator delays and thresholds at several codes, the quiescent
draw, the LDO's regulation, dropout and current limit, and the bias and detector thresholds. The
link, the straps and the logic's clock counts are read from `benches/link.inc`, `ip/skorect.sp`
and `rtl/skorect_ctrl.sv`. Nothing is typed in.

`model_pce` runs one whole-circuit `top` point at tt with 10 mA beside the block simulations and
prints both PCE figures and their difference. `model_start` prints the time from field-on to VREG
within 3 % at 1 mA on the model, at every corner. When VREG is still outside its band at the end
of the 1 ms run, the bench prints the run's length as the figure, a lower bound, and says so.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `skorect.sp` is the top level |
| `rtl/` | the calibration logic, its cosimulation wrapper and its testbenches |
| `benches/` | the ngspice testbenches; `benches/model/` holds the block simulations that give the model its parameters |
| `layout/` | the Magic script that draws `rect_core`, and its make rules |
| `skorect/` | the offset measurement that the `calib` testbench runs, the Python model (`skorect/model/`), its characterisation from block simulations and its benches |
| `flow/` | the flow script, its configuration and constraints for the calibration logic |
| `signoff/` | the configuration, the locked limits and corners, and the open items |
| `scripts/` | configurations and scripts of the review runs and block testbenches |
| `doc/` | design review, design notes, datasheet and recorded runs |
| `tests/` | tests of the measurement code; `tests/cases/` holds the inputs that they write, and `tests/faults/` the planted faults that `signoff run` applies to a copy |
