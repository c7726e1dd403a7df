"""Comparator offset from the calib bench's sense ramps."""

import os
import sys
from dataclasses import dataclass

import numpy as np

WAVEFORM_FILE = "calib_ramps.txt"

# Ramp windows
WINDOW_V = 0.1
OTHER_HIGH_V = 0.5
MIN_RAMP_TIME_S = 100e-9
MIN_RAMP_SWING_V = 0.01

# Slope of the slow ramp, between a hold and an edge
SLOW_SLOPE_MIN_V_S = 1e3
SLOW_SLOPE_MAX_V_S = 1e6

# Output level at which the comparator counts as switching, as a share of the threshold, and the
# stretch of ramp before it that a line is fitted through
KICK_FRACTION = 0.05
FIT_TIME_S = 100e-9

# The slow ramp has ended where the sense leaves its line by this much and stays off it for this
# long; a comparator's kick comes back within about a nanosecond
KNEE_DROP_V = 1e-3
KNEE_TIME_S = 5e-9

REQUIRED_COLUMNS = ("time", "ac1", "ac2", "c1", "c2", "vdd")

# One ramp a terminal before calibration, then one at the lowest and one at the highest VRECT
RESIDUAL_LABELS = ("low", "high")
RAMPS_PER_TERMINAL = 1 + len(RESIDUAL_LABELS)


class WaveformError(Exception):
    """The waveform file can't give an offset."""


@dataclass
class Offsets:
    pre_mv: tuple
    res_mv: tuple
    codes: tuple = None
    res_ramps_mv: tuple = None

    @property
    def offset_pre_mv(self):
        return self.pre_mv[0]

    @property
    def offset_res_mv(self):
        return max(abs(self.res_mv[0]), abs(self.res_mv[1]))


def column_name(raw):
    """Reduce a wrdata vector name such as v(xip.c1) to c1."""
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def read_waveforms(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file at {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    names = [column_name(word) for word in lines[0].split()]
    missing = [name for name in REQUIRED_COLUMNS if name not in names]
    if missing:
        raise WaveformError(f"{path} lacks the columns {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} repeats a column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path} line {number} has {len(words)} values, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path} has time running backwards or standing still")
    return {name: data[:, index] for index, name in enumerate(names)}


def ramp_windows(time, sense, other):
    """Index ranges of the slow ramps of one sense terminal through zero."""
    inside = (np.abs(sense) <= WINDOW_V) & (other >= OTHER_HIGH_V)
    edges = np.diff(inside.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    stops = list(np.flatnonzero(edges == -1) + 1)
    if inside[0]:
        starts.insert(0, 0)
    if inside[-1]:
        stops.append(len(inside))

    # Keep spans long enough and swinging far enough to be a ramp, not an edge passing through
    windows = []
    for start, stop in zip(starts, stops):
        if stop - start < 8 or time[stop - 1] - time[start] < MIN_RAMP_TIME_S:
            continue
        if abs(ramp_swing(sense[start:stop])) >= MIN_RAMP_SWING_V:
            windows.append((start, stop))
    return windows


def ramp_swing(sense):
    """Mean of the last quarter less that of the first, negative on a falling ramp."""
    quarter = len(sense) // 4
    return float(np.mean(sense[-quarter:]) - np.mean(sense[:quarter]))


def slow_ramp(time, sense, start, stop):
    """Index range of the longest run inside a window that falls at the slow ramp's rate."""
    slope = np.gradient(sense[start:stop], time[start:stop])
    slow = (slope <= -SLOW_SLOPE_MIN_V_S) & (slope >= -SLOW_SLOPE_MAX_V_S)
    edges = np.diff(np.concatenate(([0], slow.astype(int), [0])))
    begins = np.flatnonzero(edges == 1)
    ends = np.flatnonzero(edges == -1)
    if begins.size == 0:
        raise WaveformError(f"no slow ramp in the window from {time[start]:.4g} s to {time[stop - 1]:.4g} s")
    # Take the first run long enough to be the ramp, since the comparator's kick at its trip
    # can split the ramp in two
    for begin, end in zip(begins, ends):
        ramp_start, ramp_stop = start + begin, start + end
        if time[ramp_stop - 1] - time[ramp_start] >= MIN_RAMP_TIME_S:
            return ramp_start, ramp_stop
    raise WaveformError(f"no slow ramp of at least {MIN_RAMP_TIME_S:.3g} s from {time[start]:.4g} s")


def ramp_end(time, sense, ramp_start, ramp_stop, stop):
    """First index at which the sense falls off the slow ramp's line for good, or None."""
    slope, intercept = np.polyfit(time[ramp_start:ramp_stop] - time[ramp_start],
                                  sense[ramp_start:ramp_stop], 1)
    line = intercept + slope * (time[ramp_start:stop] - time[ramp_start])
    below = sense[ramp_start:stop] < line - KNEE_DROP_V
    edges = np.diff(np.concatenate(([0], below.astype(int), [0])))
    for first, last in zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)):
        lasting = time[ramp_start + last - 1] - time[ramp_start + first] >= KNEE_TIME_S
        if lasting or ramp_start + last == stop:
            return ramp_start + first
    return None


def trip_voltage(time, sense, output, threshold, start, stop):
    """Sense voltage where the output first turns on along a falling ramp.

    A comparator that is on before the slow ramp begins, on the edge into the window or on the
    hold before the ramp, has its offset beyond the ramp's span, and the sense voltage at that
    moment says nothing of it, so such a ramp is refused. So is one that stays off until the
    slow ramp has ended and turns on during the fast edge that follows it.
    """
    if ramp_swing(sense[start:stop]) > 0:
        raise WaveformError(f"the ramp at {time[start]:.4g} s rises; the bench ramps down through zero")
    ramp_start, ramp_stop = slow_ramp(time, sense, start, stop)
    on = output[start:stop] > threshold[start:stop]
    first_on = np.flatnonzero(on)
    if first_on.size == 0:
        raise WaveformError(f"no trip on the ramp from {time[start]:.4g} s to {time[stop - 1]:.4g} s")

    # Refuse a turn-on before the slow ramp
    early = start + first_on[0]
    if early <= ramp_start:
        fast = early < ramp_start and abs(sense[early] - sense[ramp_start]) > 1e-4
        where = "the edge into the window" if fast else "the hold"
        raise WaveformError(
            f"comparator on at {time[early]:.4g} s, on {where} before the slow ramp from "
            f"{1e3 * sense[ramp_start]:+.1f} mV began: its offset lies beyond the ramp's span")

    # Refuse a turn-on after the slow ramp ended
    knee = ramp_end(time, sense, ramp_start, ramp_stop, stop)
    if knee is not None and knee <= early:
        raise WaveformError(
            f"comparator on at {time[early]:.4g} s, on the fast edge after the slow ramp ended at "
            f"{1e3 * sense[knee - 1]:+.1f} mV: its offset lies beyond the ramp's span")

    # Interpolate the output crossing
    index = early - 1
    level = output[index:index + 2] - threshold[index:index + 2]
    fraction = level[0] / (level[0] - level[1])
    crossing = time[index] + fraction * (time[index + 1] - time[index])

    # Read the ramp from a line through its last stretch before the output starts to move.
    # The switching comparator kicks its own sense terminal by several millivolts for about a
    # nanosecond, so the terminal itself at the crossing does not say where the ramp was.
    moving = np.flatnonzero(output[ramp_start:early + 1] > KICK_FRACTION * threshold[ramp_start:early + 1])
    quiet_end = ramp_start + (moving[0] if moving.size else early + 1 - ramp_start)
    fit = np.flatnonzero(time[ramp_start:quiet_end] >= time[max(quiet_end - 1, ramp_start)] - FIT_TIME_S)
    fit_index = ramp_start + fit
    if fit_index.size < 2:
        return float(np.interp(crossing, time[index:index + 2], sense[index:index + 2]))
    slope, intercept = np.polyfit(time[fit_index] - crossing, sense[fit_index], 1)
    return float(intercept)


def final_code(waves, comparator):
    """Trim code at the end of the record, if its bits were written."""
    bits = [f"t{comparator}_{k}" for k in range(5)]
    if not all(bit in waves for bit in bits):
        return None
    half = waves["vdd"][-1] / 2
    return sum(1 << k for k, bit in enumerate(bits) if waves[bit][-1] > half)


def measure(path):
    """Offsets of both comparators before and after calibration, in mV.

    The offset of comparator x is the voltage of ACx at which Cx turns on, on a
    slow falling ramp through zero while the other terminal sits high. It is
    positive when the comparator turns on above 0 V. The first ramp of each
    terminal runs before calibration, and the others after it at the lowest
    and the highest VRECT; the residual is the larger of those in size.
    """
    waves = read_waveforms(path)
    time = waves["time"]
    threshold = waves["vdd"] / 2
    pre = []
    res = []
    res_ramps = []
    for comparator, (sense, other) in enumerate((("ac1", "ac2"), ("ac2", "ac1")), start=1):
        windows = ramp_windows(time, waves[sense], waves[other])
        if len(windows) != RAMPS_PER_TERMINAL:
            raise WaveformError(f"{len(windows)} slow ramps on {sense.upper()}, expected {RAMPS_PER_TERMINAL}")
        trips = [1e3 * trip_voltage(time, waves[sense], waves[f"c{comparator}"], threshold, start, stop)
                 for start, stop in windows]
        pre.append(trips[0])
        res.append(max(trips[1:], key=abs))
        res_ramps.append(tuple(trips[1:]))

    codes = (final_code(waves, 1), final_code(waves, 2))
    return Offsets(pre_mv=tuple(pre), res_mv=tuple(res), codes=None if None in codes else codes,
                   res_ramps_mv=tuple(res_ramps))


def report(offsets):
    """Figure lines for the bench."""
    lines = [
        f"offset1_pre_mv = {offsets.pre_mv[0]:.4f}",
        f"offset2_pre_mv = {offsets.pre_mv[1]:.4f}",
        f"offset1_res_mv = {offsets.res_mv[0]:.4f}",
        f"offset2_res_mv = {offsets.res_mv[1]:.4f}",
        f"offset_pre_mv = {offsets.offset_pre_mv:.4f}",
        f"offset_res_mv = {offsets.offset_res_mv:.4f}",
    ]
    if offsets.res_ramps_mv is not None:
        for comparator, trips in enumerate(offsets.res_ramps_mv, start=1):
            for label, trip in zip(RESIDUAL_LABELS, trips):
                lines.append(f"offset{comparator}_res_{label}_mv = {trip:.4f}")
    if offsets.codes is not None:
        lines.append(f"code1 = {offsets.codes[0]}")
        lines.append(f"code2 = {offsets.codes[1]}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], WAVEFORM_FILE)
    else:
        print("offset: give a waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    print(f"offset: reading {path}", file=sys.stderr)
    try:
        offsets = measure(path)
    except WaveformError as error:
        print(f"offset: failed, {error}", file=sys.stderr)
        return 1
    print("\n".join(report(offsets)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
