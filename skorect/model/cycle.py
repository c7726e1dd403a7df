"""One field cycle of the link and the bridge"""

import math
from dataclasses import dataclass, field

import numpy as np

from .bridge import Bridge
from .link import TUNING_CAP, Link

PASSIVE = "passive"
ACTIVE = "active"

# Events closer together than this are taken at once
TIME_EPSILON = 1e-16

# A comparator that switches more often than this in one cycle is chattering
MAX_EVENTS = 400


@dataclass
class SwitchState:
    """Comparator and switch state of MN1 and MN2 at a cycle boundary.

    The pending events are (time from the boundary, closed) for each switch.
    """

    closed: tuple = (False, False)
    below: tuple = (False, False)
    pending: tuple = ((), ())

    def clear(self):
        return not any(self.closed) and not any(self.pending[0]) and not any(self.pending[1])

    def same(self, other, tolerance=1e-13):
        if self.closed != other.closed or self.below != other.below:
            return False
        for mine, theirs in zip(self.pending, other.pending):
            if len(mine) != len(theirs):
                return False
            for (time, closed), (other_time, other_closed) in zip(mine, theirs):
                if closed != other_closed or abs(time - other_time) > tolerance:
                    return False
        return True


@dataclass
class CycleResult:
    state: np.ndarray
    switches: SwitchState
    i_bridge: float
    p_in: float
    p_drive: float
    peak: float
    conduction: float
    straps: float
    body_diode: float
    reverse: float
    i_square: float
    q_reverse: float
    q_diode: float
    q_switch: float
    closings: int
    wave: dict = field(default=None, repr=False)


class Cycle:
    """Integrates one field period with the trapezoidal rule at a fixed step.

    The bridge current is implicit in each step (a scalar solve for the low terminal), and a
    step is split at every switch event. The comparator of MNx compares its terminal with
    -vth, closes the switch t_on after the terminal falls below and opens it t_off after the
    terminal rises above (a transport delay). Delays shorter than one step act at the end of
    the step that found the crossing.

    VRECT is held at a fixed capacitor voltage through the cycle, so the capacitor's own
    ripple (about 4 mV at 10 mA) is not fed back, and its 1 nH ESL is neglected, which the
    on-chip decoupling at the pMOS sources carries in the circuit.

    With source set, AC1 - AC2 follows source(t) instead of the link.
    """

    def __init__(self, params, mode=ACTIVE, vth=0.0, k=None, steps=1024, source=None):
        self.params = params
        self.link = Link(params, k)
        self.bridge = Bridge(params)
        self.mode = mode
        self.vth = vth
        self.t_on = params.comparator.t_on
        self.t_off = params.comparator.t_off
        self.steps = steps
        self.period = params.period
        self.step = self.period / steps
        self.source = source
        self._matrices = self.link.trapezoid(self.step)

    def _matrices_for(self, step):
        if abs(step - self.step) < 1e-6 * self.step:
            return self._matrices
        return self.link.trapezoid(step)

    def run(self, state, phase, drive, vrect, switches=None, wave=False):
        """Integrate one period from state at drive phase (radians) and return a CycleResult.

        vrect is the voltage behind the pMOS, the capacitor less its ESR drop at the mean draw.
        """
        bridge = self.bridge
        active = self.mode == ACTIVE
        vth = self.vth
        omega = self.link.omega
        period = self.period
        steps = self.steps
        step = self.step
        source = self.source
        r_p = bridge.r_p
        r_n = bridge.r_n
        r_mp, r_mn = bridge.r_mp, bridge.r_mn
        r_vrect, r_vss, r_ac2 = bridge.r_vrect, bridge.r_vss, 2.0 * bridge.r_ac

        if switches is None:
            switches = SwitchState()
        if not active:
            switches = SwitchState()
        closed = list(switches.closed)
        below = list(switches.below)
        pending = [sorted(switches.pending[0]), sorted(switches.pending[1])]
        events = 0
        closings = 0

        def drive_at(time):
            return drive * math.sin(phase + omega * time)

        def terminal_voltage(time, x):
            return source(time) if source is not None else x[TUNING_CAP]

        def solve(w_signed, c, guess):
            sign = 1.0 if w_signed >= 0.0 else -1.0
            low_index, high_index = (1, 0) if sign > 0 else (0, 1)
            low, current, high, diode = bridge.solve(
                sign * w_signed, c, vrect, closed[low_index], closed[high_index], guess)
            return sign, low, current, high, diode

        def point(sign, low, current, high, diode, u):
            # currents at one time point and their losses
            i_p = (high - vrect) / r_p
            low_index, high_index = (1, 0) if sign > 0 else (0, 1)
            i_low = low / r_n if closed[low_index] else 0.0
            i_high = high / r_n if closed[high_index] else 0.0
            p_mp = i_p * i_p * r_mp
            p_vrect = i_p * i_p * r_vrect
            p_ac = current * current * r_ac2
            p_low = i_low * i_low
            p_high = i_high * i_high
            if current >= 0.0:
                conduction = p_mp + p_low * r_mn
                straps = p_vrect + p_low * r_vss + p_ac
                reverse = p_high * r_n
            else:
                conduction = 0.0
                straps = 0.0
                reverse = p_mp + p_vrect + p_ac + (p_low + p_high) * r_n
            acd1, acd2 = (high, low) if sign > 0 else (low, high)
            return (
                u * current,
                conduction,
                straps,
                diode * -low,
                reverse,
                i_p,
                i_p * i_p,
                max(-i_p, 0.0),
                max(diode, 0.0),
                max(-i_low, 0.0),
            ), acd1, acd2

        # bridge at the start
        x = np.array(state, dtype=float)
        time = 0.0
        u0 = terminal_voltage(0.0, x)
        sign, low, current, high, diode = solve(u0, 0.0, None)
        values, acd1, acd2 = point(sign, low, current, high, diode, abs(u0))
        i_now = sign * current
        if active and switches.clear() and not any(below):
            below = [acd1 < -vth, acd2 < -vth]
        acd = [acd1, acd2]
        totals = [0.0] * len(values)
        p_drive = 0.0
        drive_now = drive_at(0.0)
        p_drive_now = drive_now * x[0]
        peak_t = [0.0]
        peak_v = [u0]
        peak_event = [False]
        if wave:
            record = {"t": [0.0], "v_ac": [u0], "i_ac": [i_now], "i_p": [values[5]],
                      "acd1": [acd1], "acd2": [acd2], "s1": [closed[0]], "s2": [closed[1]]}

        for index in range(1, steps + 1):
            grid_time = index * step
            while time < grid_time - TIME_EPSILON:
                # step to the next event or grid point
                next_event = min([queue[0][0] for queue in pending if queue] + [math.inf])
                target = min(grid_time, next_event)
                if target - time < TIME_EPSILON:
                    target = time
                if target > time:
                    h = target - time
                    m, n, p = self._matrices_for(h)
                    drive_next = drive_at(target)
                    y = m @ x + n * (drive_now + drive_next) + p * i_now
                    if source is None:
                        c = -p[TUNING_CAP]
                        w_signed = y[TUNING_CAP]
                    else:
                        c = 0.0
                        w_signed = source(target)
                    guess = low if (1.0 if w_signed >= 0 else -1.0) == sign else None
                    sign, low, current, high, diode = solve(w_signed, c, guess)
                    i_next = sign * current
                    x = y + p * i_next
                    u = sign * w_signed - c * current
                    if source is None:
                        x[TUNING_CAP] = sign * u
                    new_values, acd1, acd2 = point(sign, low, current, high, diode, u)
                    for item in range(len(totals)):
                        totals[item] += 0.5 * h * (values[item] + new_values[item])
                    p_drive_next = drive_next * x[0]
                    p_drive += 0.5 * h * (p_drive_now + p_drive_next)
                    values = new_values
                    drive_now, p_drive_now = drive_next, p_drive_next
                    i_now = i_next

                    # comparator crossings
                    if active:
                        for which, level in enumerate((acd1, acd2)):
                            now_below = level < -vth
                            if now_below != below[which]:
                                before = acd[which] + vth
                                after = level + vth
                                fraction = before / (before - after) if before != after else 1.0
                                crossing = time + h * fraction
                                delay = self.t_on if now_below else self.t_off
                                pending[which].append((max(crossing + delay, target), now_below))
                                pending[which].sort()
                                below[which] = now_below
                        acd = [acd1, acd2]
                    time = target

                # switch events due now
                changed = False
                for which in (0, 1):
                    while pending[which] and pending[which][0][0] <= time + TIME_EPSILON:
                        _, state_closed = pending[which].pop(0)
                        if state_closed != closed[which]:
                            closed[which] = state_closed
                            closings += int(state_closed)
                            changed = True
                        events += 1
                if events > MAX_EVENTS:
                    raise RuntimeError("the comparators chatter: more than "
                                       f"{MAX_EVENTS} switch events in one cycle")
                if changed:
                    u_now = terminal_voltage(time, x)
                    sign, low, current, high, diode = solve(u_now, 0.0, None)
                    values, acd1, acd2 = point(sign, low, current, high, diode, abs(u_now))
                    i_now = sign * current
                    acd = [acd1, acd2]
                    for which, level in enumerate(acd):
                        now_below = level < -vth
                        if now_below != below[which]:
                            delay = self.t_on if now_below else self.t_off
                            pending[which].append((time + delay, now_below))
                            pending[which].sort()
                            below[which] = now_below
                peak_t.append(time)
                peak_v.append(terminal_voltage(time, x))
                peak_event.append(changed)
                if wave:
                    record["t"].append(time)
                    record["v_ac"].append(terminal_voltage(time, x))
                    record["i_ac"].append(i_now)
                    record["i_p"].append(values[5])
                    record["acd1"].append(acd[0])
                    record["acd2"].append(acd[1])
                    record["s1"].append(closed[0])
                    record["s2"].append(closed[1])

        # peak of |AC1 - AC2|, refined by a parabola through the samples around it unless it
        # sits on a switch event, where the waveform has a corner
        magnitude = np.abs(np.array(peak_v))
        top = int(np.argmax(magnitude))
        peak = magnitude[top]
        if 0 < top < len(magnitude) - 1 and not peak_event[top]:
            t0, t1, t2 = peak_t[top - 1], peak_t[top], peak_t[top + 1]
            v0, v1, v2 = magnitude[top - 1], magnitude[top], magnitude[top + 1]
            slope_left = (v1 - v0) / (t1 - t0)
            slope_right = (v2 - v1) / (t2 - t1)
            curvature = (slope_right - slope_left) / (t2 - t0)
            if curvature < 0:
                vertex = 0.5 * (t0 + t1) - slope_left / (2 * curvature)
                if t0 <= vertex <= t2:
                    peak = v1 + slope_left * (vertex - t1) + curvature * (vertex - t0) * (vertex - t1)

        mean = [total / period for total in totals]
        shifted = SwitchState(
            tuple(closed), tuple(below),
            tuple(tuple((when - period, what) for when, what in queue) for queue in pending))
        return CycleResult(
            state=x,
            switches=shifted,
            i_bridge=mean[5],
            p_in=mean[0],
            p_drive=p_drive / period,
            peak=float(peak),
            conduction=mean[1],
            straps=mean[2],
            body_diode=mean[3],
            reverse=mean[4],
            i_square=mean[6],
            q_reverse=totals[7],
            q_diode=totals[8],
            q_switch=totals[9],
            closings=closings,
            wave={key: np.array(value) for key, value in record.items()} if wave else None,
        )
