"""Start-up from field-on"""

import math
import time as clock
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from .cycle import ACTIVE, PASSIVE, Cycle
from .ldo import Ldo
from .steady import ConvergenceError, initial_guess, solve_periodic

# Regulation band of VREG
VREG_TARGET = 1.8
VREG_BAND = 0.03

# Printed by a testbench in place of t_reg when VREG never settles in the band
T_REG_NEVER_S = 1.0

# Band under the held peak where an active table point may fall back to the passive bridge
NEAR_PEAK_V = 0.3

# Integration steps of the rails in one logic clock
STEPS_PER_CLOCK = 4

# FSM states, as in the sequencer
WAIT_RDY, UNCAL, SEARCH, HANDOVER, RUNNING = range(5)


def bridge_table(params, mode, vth, voltages, vin=None, k=None, steps=256, progress=None):
    """Mean bridge current into VRECT at each VRECT, with the peak of |AC1 - AC2| held at vin.

    The voltages are solved from the highest down, each from the solution above it.
    """
    vin = params.corner.vin if vin is None else vin
    cycle = Cycle(params, mode=mode, vth=vth, k=k, steps=steps)
    order = np.argsort(voltages)[::-1]
    currents = np.zeros(len(voltages))
    previous = None
    for index in order:
        vrect = float(voltages[index])

        # A rail at or above the held peak takes no charge, and the comparator has no
        # crossing to settle on there.
        if vrect >= vin:
            currents[index] = 0.0
            previous = None
            continue

        state, drive, phase, scale = initial_guess(params, vin, max(vrect, 0.1), 1e-3, k)
        switches = None
        fresh = (state, drive, phase)
        if previous is not None:
            state, drive, switches = previous.state, previous.drive, previous.switches
            phase = previous.phase
        try:
            periodic = solve_periodic(cycle, state, drive, phase, vrect, scale, vin=vin,
                                      switches=switches)
        except ConvergenceError:
            state, drive, phase = fresh
            try:
                # start again from the closed-form guess rather than the point above
                periodic = solve_periodic(cycle, state, drive, phase, vrect, scale, vin=vin)
            except ConvergenceError:
                # Just under the peak the terminal reaches the comparator's threshold on some
                # cycles and not on others, so no one-cycle solution exists. Take the passive
                # bridge there, whose current bounds the active one from below.
                if mode != ACTIVE or vrect < vin - NEAR_PEAK_V:
                    raise
                passive = Cycle(params, mode=PASSIVE, vth=0.0, k=k, steps=steps)
                periodic = solve_periodic(passive, state, drive, phase, vrect, scale, vin=vin)
                if progress:
                    progress(f"bridge {mode}: no periodic solution at VRECT {vrect:.3f} V, "
                             "passive bridge taken")
                previous = None
                currents[index] = periodic.cycle.i_bridge
                continue
        currents[index] = periodic.cycle.i_bridge
        previous = periodic
        if progress:
            progress(f"bridge {mode} vth {vth * 1e3:+.1f} mV: VRECT {vrect:.3f} V, "
                     f"{periodic.cycle.i_bridge * 1e3:.3f} mA")
    return np.asarray(voltages, dtype=float), currents


@dataclass
class Startup:
    """Start-up from field-on: event times in seconds, None where an event never came."""

    t_reg_s: float
    t_rdy_s: float
    t_act_s: float
    t_cal_s: float
    t_done_s: float
    t_end_s: float
    i_load_a: float
    vin_v: float
    vrect_end_v: float
    vreg_end_v: float
    t: np.ndarray = field(repr=False)
    vrect: np.ndarray = field(repr=False)
    vreg: np.ndarray = field(repr=False)
    mode: np.ndarray = field(repr=False)
    tables: dict = field(repr=False)
    run_time_s: float = 0.0

    @property
    def t_reg_bench_s(self):
        """t_reg as a testbench prints it, T_REG_NEVER_S when VREG never settles."""
        return T_REG_NEVER_S if self.t_reg_s is None else self.t_reg_s

    def summary(self):
        def show(value):
            return "none" if value is None else f"{value * 1e6:.3f}"

        return "\n".join([
            f"t_rdy_us = {show(self.t_rdy_s)}",
            f"t_act_us = {show(self.t_act_s)}",
            f"t_cal_us = {show(self.t_cal_s)}",
            f"t_done_us = {show(self.t_done_s)}",
            f"t_reg_us = {show(self.t_reg_s)}",
            f"vrect_end_v = {self.vrect_end_v:.4f}",
            f"vreg_end_v = {self.vreg_end_v:.4f}",
            f"run_time_s = {self.run_time_s:.2f}",
        ])


class Sequencer:
    """Clock-by-clock copy of the calibration sequencer's timing (rtl/skorect_ctrl.sv).

    RDY low clears it at once. Only the timing is kept: the search decisions are not made.
    """

    def __init__(self, logic):
        self.logic = logic
        self.hi_sync = [False] * logic.sync_clocks
        self.clear()

    def clear(self):
        self.run_sync = [False] * self.logic.sync_clocks
        self.state = WAIT_RDY
        self.count = 0
        self.bit_index = 0
        self.hi_count = 0
        self.timer = 0
        self.cal = False
        self.act = False
        self.done = False

    def edge(self, rdy, hi):
        logic = self.logic
        hi_now = self.hi_sync[-1]
        self.hi_sync = [hi] + self.hi_sync[:-1]
        if not rdy:
            self.clear()
            return
        running = self.run_sync[-1]
        self.run_sync = [True] + self.run_sync[:-1]
        if not running:
            return

        if self.state == WAIT_RDY:
            self.state = UNCAL
            self.act = True
            self.hi_count = 0
            self.timer = 0
        elif self.state == UNCAL:
            start = (hi_now and self.hi_count == logic.hi_clocks - 1) or (
                self.timer == logic.timeout_clocks - 1)
            self.timer += 1
            self.hi_count = self.hi_count + 1 if hi_now else 0
            if start:
                self.state = SEARCH
                self.count = 0
                self.bit_index = logic.bits - 1
                self.act = False
                self.cal = True
        elif self.state == SEARCH:
            last = self.count == logic.bit_clocks - 1
            self.count = (self.count + 1) % logic.bit_clocks
            if last:
                if self.bit_index == 0:
                    self.state = HANDOVER
                    self.count = 0
                    self.cal = False
                else:
                    self.bit_index -= 1
        elif self.state == HANDOVER:
            if self.count == logic.handover_clocks - 1:
                self.state = RUNNING
                self.act = True
                self.done = True
            else:
                self.count += 1


def _table_voltages(params, vin, mode):
    top = vin + 0.1
    if mode == PASSIVE:
        low = [0.0, 0.25, 0.5, 0.75]
        start = 1.0
    else:
        low = []
        start = max(params.bias.v_rdy_off - 0.15, 0.3)
    upper = list(np.arange(start, top, 0.1)) + [top]
    return np.array(low + upper)


def _regulated_since(times, vreg):
    """Time after which VREG stays within the band, or None when it is outside at the end."""
    inside = np.abs(vreg - VREG_TARGET) <= VREG_BAND * VREG_TARGET
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    # entry into the band, interpolated between the samples around it
    edge = VREG_TARGET * (1 - VREG_BAND) if vreg[last] < VREG_TARGET else (
        VREG_TARGET * (1 + VREG_BAND))
    fraction = (edge - vreg[last]) / (vreg[last + 1] - vreg[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def startup(params, i_load, t_end=200e-6, vin=None, k=None, tables=None, steps=256,
            progress=None):
    """Start-up transient from field-on with VRECT and VREG at 0 V.

    The rails are integrated on cycle averages, C dV/dt = I_bridge(VRECT, mode) - draw, with
    the bridge current tabulated against VRECT for the passive bridge, the bridge switching
    with the reset code (vth_reset) and the calibrated bridge (vth_cal), each with the peak of
    |AC1 - AC2| held at vin from the first cycle. The LDO is taken as static, its pass current
    set by the lower of its regulated and dropout outputs and limited to i_max. The load is
    i_load above 1.7 V and resistive below, as in the testbenches. The logic clock is the
    field frequency and RST_N is high from the start. steps is the number of time steps in
    a field cycle for the tables.

    t_reg_s is the time after which VREG stays within 3 % of 1.8 V, and None when it is
    outside the band at t_end (a testbench then prints T_REG_NEVER_S).
    """
    started = clock.perf_counter()
    vin = params.corner.vin if vin is None else float(vin)
    comparator = params.comparator
    if tables is None:
        tables = {}
        for name, mode, vth in ((PASSIVE, PASSIVE, 0.0),
                                ("reset", ACTIVE, comparator.vth_reset),
                                ("calibrated", ACTIVE, comparator.vth_cal)):
            tables[name] = bridge_table(params, mode, vth, _table_voltages(params, vin, mode),
                                        vin=vin, k=k, steps=steps, progress=progress)
    curves = {name: PchipInterpolator(voltages, currents, extrapolate=True)
              for name, (voltages, currents) in tables.items()}
    slopes = {name: curve.derivative() for name, curve in curves.items()}

    ldo = Ldo(params)
    bias = params.bias
    c_rect = params.link.c_rect
    c_reg = params.link.c_reg
    clock_period = params.period
    step = clock_period / STEPS_PER_CLOCK
    sequencer = Sequencer(params.logic)

    vrect = 0.0
    vreg = 0.0
    time = 0.0
    bias_since = None
    bias_up = False
    rdy = False
    hi = False
    events = {"rdy": None, "act": None, "cal": None, "done": None}
    times, vrects, vregs, modes = [0.0], [0.0], [0.0], [0]
    total_steps = int(math.ceil(t_end / step))

    for index in range(1, total_steps + 1):
        if sequencer.act:
            table = "calibrated" if sequencer.done else "reset"
        else:
            table = PASSIVE
        curve, slope = curves[table], slopes[table]
        static = params.quiescent.i_static if bias_up else 0.0
        quiescent = ldo.i_q if rdy else 0.0
        gate_on = sequencer.act

        # backward Euler on both rails, by Newton
        new_vrect, new_vreg = vrect, vreg
        for _ in range(30):
            i_bridge = float(curve(new_vrect))
            d_bridge = float(slope(new_vrect))
            gate = params.gate_current(new_vrect) if gate_on else 0.0
            d_gate = gate / new_vrect if gate_on and new_vrect > 0 else 0.0
            i_pass, d_pass_vrect, d_pass_vreg = ldo.pass_current(new_vrect, new_vreg, rdy)
            if new_vreg >= 1.7:
                i_out, d_out = i_load, 0.0
            else:
                i_out, d_out = i_load * max(new_vreg, 0.0) / 1.7, i_load / 1.7
            f_rect = c_rect * (new_vrect - vrect) - step * (
                i_bridge - static - quiescent - gate - i_pass)
            f_reg = c_reg * (new_vreg - vreg) - step * (i_pass - i_out)
            j11 = c_rect - step * (d_bridge - d_gate - d_pass_vrect)
            j12 = step * d_pass_vreg
            j21 = -step * d_pass_vrect
            j22 = c_reg - step * (d_pass_vreg - d_out)
            det = j11 * j22 - j12 * j21
            change_rect = (f_rect * j22 - f_reg * j12) / det
            change_reg = (j11 * f_reg - j21 * f_rect) / det
            new_vrect -= change_rect
            new_vreg -= change_reg
            if abs(change_rect) < 1e-9 and abs(change_reg) < 1e-9:
                break
        vrect, vreg = new_vrect, max(new_vreg, 0.0)
        time = index * step

        # bias and detectors
        # v_bias_min is where the bias reaches half its current on a slow ramp. Once up, it
        # keeps running down to RDY's off-threshold, the lowest rail that the blocks acting at
        # start-up are designed for, so a dip under v_bias_min after RDY does not stop it.
        if vrect >= bias.v_bias_min or (bias_up and vrect > bias.v_rdy_off):
            bias_since = time if bias_since is None else bias_since
            bias_up = bias_up or time - bias_since >= bias.t_bias
        else:
            bias_since = None
            bias_up = False
        rdy = bias_up and (vrect > bias.v_rdy_on or (rdy and vrect > bias.v_rdy_off))
        hi = bias_up and (vrect > bias.v_hi_on or (hi and vrect > bias.v_hi_off))
        if not rdy:
            sequencer.clear()

        # logic clock
        if index % STEPS_PER_CLOCK == 0:
            sequencer.edge(rdy, hi)
        for name, flag in (("rdy", rdy), ("act", sequencer.act), ("cal", sequencer.cal),
                           ("done", sequencer.done)):
            if flag and events[name] is None:
                events[name] = time

        times.append(time)
        vrects.append(vrect)
        vregs.append(vreg)
        modes.append({PASSIVE: 0, "reset": 1, "calibrated": 2}[table])

    times = np.array(times)
    vregs = np.array(vregs)
    result = Startup(
        t_reg_s=_regulated_since(times, vregs),
        t_rdy_s=events["rdy"],
        t_act_s=events["act"],
        t_cal_s=events["cal"],
        t_done_s=events["done"],
        t_end_s=float(times[-1]),
        i_load_a=i_load,
        vin_v=vin,
        vrect_end_v=float(vrects[-1]),
        vreg_end_v=float(vregs[-1]),
        t=times,
        vrect=np.array(vrects),
        vreg=vregs,
        mode=np.array(modes),
        tables=tables,
    )
    result.run_time_s = clock.perf_counter() - started
    return result
