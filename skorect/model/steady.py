"""Periodic steady state"""

import math
import time as clock
from dataclasses import dataclass, field

import numpy as np

from .cycle import ACTIVE, PASSIVE, Cycle, SwitchState
from .ldo import Ldo
from .link import Link, TUNING_CAP


class ConvergenceError(RuntimeError):
    """The periodic solution was not found."""


@dataclass
class Periodic:
    """A periodic solution of the link and the bridge at one VRECT and drive."""

    state: np.ndarray
    switches: SwitchState
    phase: float
    drive: float
    vrect: float
    cycle: object
    integrations: int
    iterations: int


def initial_guess(params, vin, vrect, current, k=None):
    """Start state, drive amplitude and phase from the link with a resistor in the bridge's place.

    The resistor takes the bridge's power at the peak vin, vin^2 / (2 VRECT I). The phase puts
    the start of the cycle where AC1 - AC2 rises through zero.
    """
    link = Link(params, k)
    power = max(vrect * current, 1e-6)
    r_load = vin ** 2 / (2.0 * power)
    phasors = link.phasors(r_load)
    drive = vin / abs(phasors[TUNING_CAP])
    phase = -np.angle(phasors[TUNING_CAP]) % (2 * math.pi)
    state = np.imag(phasors * drive * np.exp(1j * phase))
    scale = np.maximum(np.abs(phasors) * drive, 1e-6)
    return state, drive, phase, scale


def solve_periodic(cycle, state, drive, phase, vrect, scale, vin=None, draw=None,
                   switches=None, tolerance=1e-8, max_iterations=40):
    """Newton shooting on one period.

    The unknowns are the start state, the drive amplitude when vin (the held peak of
    |AC1 - AC2|) is given, and VRECT when draw (the current drawn from VRECT as a function of
    VRECT) is given. The residuals are the change of the state over the period, the peak less
    vin and the mean bridge current less the draw. The Jacobian is taken by finite differences
    and then updated by Broyden's rule until a step fails.
    """
    esr = cycle.params.link.esr
    hold_peak = vin is not None
    balance = draw is not None
    switches = switches if switches is not None else SwitchState()
    integrations = 0

    unknown = list(state)
    unknown_scale = list(scale)
    if hold_peak:
        unknown.append(drive)
        unknown_scale.append(max(drive, 1e-3))
    if balance:
        unknown.append(vrect)
        unknown_scale.append(1.0)
    unknown = np.array(unknown, dtype=float)
    unknown_scale = np.array(unknown_scale)
    current_scale = 1e-3

    def split(values):
        x = values[:4]
        a = values[4] if hold_peak else drive
        v = values[-1] if balance else vrect
        return x, a, v

    def residual(values, start_switches):
        nonlocal integrations
        x, a, v = split(values)
        i_draw = draw(v) if balance else 0.0
        result = cycle.run(x, phase, a, v - esr * i_draw, start_switches)
        integrations += 1
        parts = list((result.state - x) / unknown_scale[:4])
        if hold_peak:
            parts.append((result.peak - vin) / vin)
        if balance:
            parts.append((result.i_bridge - i_draw) / current_scale)
        return np.array(parts), result

    def jacobian(values, base, start_switches):
        columns = []
        for index in range(len(values)):
            delta = 1e-6 * unknown_scale[index]
            moved = values.copy()
            moved[index] += delta
            columns.append((residual(moved, start_switches)[0] - base) / delta)
        return np.array(columns).T

    error, result = residual(unknown, switches)
    matrix = None
    for iteration in range(1, max_iterations + 1):
        norm = float(np.max(np.abs(error)))
        if norm < tolerance and result.switches.same(switches):
            x, a, v = split(unknown)
            return Periodic(x, switches, phase, a, v, result, integrations, iteration - 1)
        if not result.switches.same(switches):
            # take the switch state at the end as the new start
            switches = result.switches
            error, result = residual(unknown, switches)
            matrix = None
            continue
        if matrix is None:
            matrix = jacobian(unknown, error, switches)
        step = np.linalg.lstsq(matrix, -error, rcond=None)[0]

        # damped step
        accepted = False
        for fraction in (1.0, 0.5, 0.25, 0.125, 0.0625):
            trial = unknown + fraction * step
            if balance and trial[-1] <= 0.0:
                continue
            trial_error, trial_result = residual(trial, switches)
            if np.max(np.abs(trial_error)) < norm:
                accepted = True
                break
        if not accepted:
            if matrix is not None:
                matrix = None
                continue
            break
        # Broyden update
        change = trial - unknown
        matrix = matrix + np.outer(trial_error - error - matrix @ change, change) / (change @ change)
        if fraction < 1.0:
            matrix = None
        unknown, error, result = trial, trial_error, trial_result

    raise ConvergenceError(
        f"no periodic solution after {integrations} cycles (residual {np.max(np.abs(error)):.2e})")


@dataclass
class SteadyState:
    """Steady state at one load: figures in SI units, losses in watts."""

    pce_pct: float
    vrect_v: float
    vreg_v: float
    p_in_w: float
    p_out_w: float
    losses_w: dict
    vin_pk_v: float
    drive_v: float
    i_load_a: float
    i_draw_a: float
    i_gate_a: float
    q_reverse_c: float
    body_share_pct: float
    p_drive_w: float
    link_efficiency_pct: float
    balance_w: float
    mode: str
    vth_v: float
    k: float
    cycles: int
    run_time_s: float
    periodic: Periodic = field(default=None, repr=False)

    def summary(self):
        lines = [
            f"pce_pct = {self.pce_pct:.3f}",
            f"vrect_v = {self.vrect_v:.4f}",
            f"vreg_v = {self.vreg_v:.4f}",
            f"vin_pk_v = {self.vin_pk_v:.4f}",
            f"drive_v = {self.drive_v:.4f}",
            f"p_in_mw = {self.p_in_w * 1e3:.4f}",
            f"p_out_mw = {self.p_out_w * 1e3:.4f}",
        ]
        lines += [f"loss_{name}_mw = {value * 1e3:.4f}" for name, value in self.losses_w.items()]
        lines += [
            f"body_share_pct = {self.body_share_pct:.3f}",
            f"q_reverse_pc = {self.q_reverse_c * 1e12:.4f}",
            f"cycles = {self.cycles}",
            f"run_time_s = {self.run_time_s:.2f}",
        ]
        return "\n".join(lines)


def draw_function(params, i_load, mode, ldo_on=True, bias_on=True):
    """Current drawn from VRECT against VRECT: load, quiescent and gate drive."""
    static = params.quiescent.i_static if bias_on else 0.0
    quiescent = params.ldo.i_q if ldo_on else 0.0

    def draw(vrect):
        gate = params.gate_current(vrect) if mode == ACTIVE else 0.0
        return i_load + static + quiescent + gate

    return draw


def steady_state(params, i_load, vin=None, k=None, mode=ACTIVE, vth=None, drive=None,
                 steps=1024, guess=None):
    """Periodic steady state at a load current on VREG.

    The level control holds the peak of |AC1 - AC2| at vin (the corner's amplitude unless
    given) by the drive amplitude, unless drive (volts) is given, which is then held instead.
    VRECT is where the mean bridge current meets the draw (load, LDO i_q, i_static and the
    gate drive). PCE is VRECT times the mean bridge current over the mean power into the
    pads. The losses are averages over the cycle: conduction in r_mn and r_mp and the straps
    while the current flows forward, everything dissipated while it flows back out of VRECT
    (reverse conduction), the body diodes, and the ESR of the VRECT capacitor.
    """
    started = clock.perf_counter()
    vin = params.corner.vin if vin is None else float(vin)
    k = params.link.k if k is None else float(k)
    vth = params.comparator.vth_cal if vth is None else float(vth)
    cycle = Cycle(params, mode=mode, vth=vth, k=k, steps=steps)
    draw = draw_function(params, i_load, mode)

    if guess is not None:
        state, drive_guess, phase, scale, vrect_guess = (
            guess.state, guess.drive, guess.phase, None, guess.vrect)
        scale = initial_guess(params, vin, vrect_guess, draw(vrect_guess), k)[3]
        switches = guess.switches
    else:
        vrect_guess = vin - (0.3 if mode == ACTIVE else 0.8)
        state, drive_guess, phase, scale = initial_guess(
            params, vin, vrect_guess, draw(vrect_guess), k)
        switches = None
        if drive is not None:
            state = state * drive / drive_guess
    if drive is None:
        periodic = solve_periodic(cycle, state, drive_guess, phase, vrect_guess, scale,
                                  vin=vin, draw=draw, switches=switches)
    else:
        periodic = solve_periodic(cycle, state, float(drive), phase, vrect_guess, scale,
                                  draw=draw, switches=switches)
    result = periodic.cycle
    vrect = periodic.vrect
    i_draw = draw(vrect)

    p_out = vrect * result.i_bridge
    capacitor = params.link.esr * (result.i_square - i_draw * result.i_bridge)
    losses = {
        "conduction": result.conduction,
        "straps": result.straps,
        "body_diode": result.body_diode,
        "reverse_conduction": result.reverse,
        "capacitor": capacitor,
    }
    balance = result.p_in - p_out - sum(losses.values())
    returned = result.q_diode + result.q_switch
    vreg = Ldo(params).output(vrect, i_load)
    return SteadyState(
        pce_pct=100.0 * p_out / result.p_in,
        vrect_v=vrect,
        vreg_v=vreg,
        p_in_w=result.p_in,
        p_out_w=p_out,
        losses_w=losses,
        vin_pk_v=result.peak,
        drive_v=periodic.drive,
        i_load_a=i_load,
        i_draw_a=i_draw,
        i_gate_a=params.gate_current(vrect) if mode == ACTIVE else 0.0,
        q_reverse_c=result.q_reverse,
        body_share_pct=100.0 * result.q_diode / returned if returned > 0 else 0.0,
        p_drive_w=result.p_drive,
        link_efficiency_pct=100.0 * result.p_in / result.p_drive,
        balance_w=balance,
        mode=mode,
        vth_v=vth,
        k=k,
        cycles=periodic.integrations,
        run_time_s=clock.perf_counter() - started,
        periodic=periodic,
    )
