"""Tests of the comparator offset measurement."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from skorect import offset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "offset"

VDD = 1.2
VRECT = 2.0
RAMP_START_V = 0.04
RAMP_TIME = 1.6e-6
EDGE_TIME = 20e-9
TOLERANCE_MV = 0.05


def ramp(time, start, level, direction=-1, knee=None):
    """A slow ramp through zero from start, with fast steps into and out of it.

    With a knee the ramp runs slowly only down to -knee, then falls on a fast edge to its end, as
    the bench's ramps after calibration do.
    """
    begin = direction * -RAMP_START_V
    end = -begin
    points = [
        (start - EDGE_TIME, level),
        (start, begin),
        (start + 200e-9, begin),
    ]
    if knee is None:
        points.append((start + 200e-9 + RAMP_TIME, end))
    else:
        knee_time = start + 200e-9 + RAMP_TIME * (begin + knee) / (begin - end)
        points += [(knee_time, -knee), (knee_time + EDGE_TIME, end), (start + 200e-9 + RAMP_TIME, end)]
    points.append((start + 200e-9 + RAMP_TIME + EDGE_TIME, level))
    times, values = zip(*points)
    inside = (time >= times[0]) & (time <= times[-1])
    return np.where(inside, np.interp(time, times, values), level)


def comparator(sense, trip_mv, edge_v=1e-3):
    """Output at VDD that is on below the trip voltage, with a soft edge."""
    trip = trip_mv * 1e-3
    return VDD * np.clip(0.5 + (trip - sense) / edge_v, 0.0, 1.0)


def write_case(name, pre, res, directions=(-1, -1), codes=None, extra=None, delay=0.0,
               res_high=None, knee=None):
    """Write a wrdata file with ramps before calibration and at the low and the high VRECT after it."""
    starts = {"pre1": 0.5e-6, "pre2": 2.6e-6, "res1": 8.0e-6, "res2": 10.1e-6,
              "high1": 12.2e-6, "high2": 14.3e-6}
    res_high = res if res_high is None else res_high

    # Uneven time steps, as the simulator takes them, and fine ones on the edges
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-9, 6e-9, size=4300)
    coarse = np.concatenate(([0.0], np.cumsum(steps)))
    fine = [start + np.arange(-EDGE_TIME - 2e-9, 10e-9, 0.05e-9) for start in starts.values()]
    time = np.unique(np.concatenate([coarse] + fine))
    ac1 = np.full_like(time, VRECT)
    ac2 = np.full_like(time, VRECT)
    c1 = np.zeros_like(time)
    c2 = np.zeros_like(time)
    for phase, offsets in (("pre", pre), ("res", res), ("high", res_high)):
        for comparator_index, (sense, output) in enumerate(((ac1, c1), (ac2, c2))):
            direction = directions[comparator_index]
            start = starts[f"{phase}{comparator_index + 1}"]
            window = (time >= start - EDGE_TIME) & (time <= start + 2e-6)
            shaped = ramp(time, start, VRECT, direction, None if phase == "pre" else knee)
            sense[window] = shaped[window]
            # Delay the output against the sense, as a real comparator does
            delayed = np.interp(time[window] - delay, time, sense)
            output[window] = comparator(delayed, offsets[comparator_index])

    columns = {"time": time, "v(ac1)": ac1, "v(ac2)": ac2, "v(xip.c1)": c1, "v(xip.c2)": c2,
               "vdd": np.full_like(time, VDD)}
    if codes is not None:
        for comparator_index, code in enumerate(codes, start=1):
            for bit in range(5):
                level = VDD if code >> bit & 1 else 0.0
                columns[f"v(t{comparator_index}_{bit})"] = np.full_like(time, level)
    if extra is not None:
        extra(columns)

    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.txt"
    table = np.column_stack(list(columns.values()))
    header = " ".join(f"{column:<16}" for column in columns)
    np.savetxt(path, table, fmt="%.7e", header=header, comments=" ")
    return path


def run_script(path):
    """Run the measurement as the bench does."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "skorect.offset", str(path)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return values


def assert_fails(path, says=None):
    result = run_script(path)
    message = result.stderr.strip().splitlines()[-1]
    print(f"  exit {result.returncode}: {message}")
    assert result.returncode != 0
    assert "=" not in result.stdout
    if says is not None:
        assert says in message


@pytest.mark.parametrize("pre, res", [
    ((7.3, -4.1), (1.2, -0.8)),
    ((-9.5, 12.6), (-0.7, 1.4)),
    ((18.0, -22.0), (2.2, -2.9)),
])
def test_known_offsets(pre, res):
    print(f"\ncase offsets before {pre} mV, after {res} mV")
    path = write_case(f"known_{pre[0]}_{res[0]}", pre, res)
    measured = offset.measure(path)
    print(f"  measured before {measured.pre_mv}, after {measured.res_mv}")
    assert measured.pre_mv == pytest.approx(pre, abs=TOLERANCE_MV)
    assert measured.res_mv == pytest.approx(res, abs=TOLERANCE_MV)
    assert measured.offset_pre_mv == pytest.approx(pre[0], abs=TOLERANCE_MV)


def test_factor_of_two():
    # An offset twice or half as large misses by 5 mV, far outside the tolerance
    print("\ncase 10 mV before and 2 mV after")
    path = write_case("factor_of_two", (10.0, -10.0), (2.0, -2.0))
    measured = offset.measure(path)
    print(f"  measured before {measured.pre_mv}, after {measured.res_mv}")
    for value, expected in zip(measured.pre_mv + measured.res_mv, (10.0, -10.0, 2.0, -2.0)):
        assert value == pytest.approx(expected, abs=TOLERANCE_MV)
        assert abs(value - 2 * expected) > 1.0 and abs(value - expected / 2) > 0.5


def test_wrong_edge_turn_off():
    # Cx turns off at -30 mV and on again at -35 mV; only the first turn-on counts
    print("\ncase output that turns off and on again further down the ramp")

    def turn_off(columns):
        for sense, output in (("v(ac1)", "v(xip.c1)"), ("v(ac2)", "v(xip.c2)")):
            columns[output][(columns[sense] < -0.03) & (columns[sense] > -0.035)] = 0.0

    path = write_case("wrong_edge_turn_off", (6.0, -6.0), (1.5, -1.5), extra=turn_off)
    measured = offset.measure(path)
    print(f"  measured before {measured.pre_mv}, after {measured.res_mv}")
    assert measured.pre_mv == pytest.approx((6.0, -6.0), abs=TOLERANCE_MV)
    assert measured.res_mv == pytest.approx((1.5, -1.5), abs=TOLERANCE_MV)


def test_rising_ramp_refused():
    # The bench ramps down, so a rising ramp means the file is not what it should be
    print("\ncase rising ramps")
    path = write_case("rising_ramp", (5.0, -3.0), (0.9, -1.3), directions=(1, 1))
    assert_fails(path)


@pytest.mark.parametrize("res, worst", [
    ((0.5, -2.7), 2.7),
    ((-2.7, 0.5), 2.7),
    ((2.9, -0.3), 2.9),
    ((-0.3, 2.9), 2.9),
    ((-1.0, 2.0), 2.0),
    ((2.0, -2.5), 2.5),
])
def test_worst_comparator(res, worst):
    print(f"\ncase residuals {res} mV, worst {worst} mV")
    path = write_case(f"worst_{res[0]}_{res[1]}", (4.0, -4.0), res)
    result = run_script(path)
    values = figures(result.stdout)
    print(f"  offset_res_mv = {values['offset_res_mv']}")
    assert result.returncode == 0
    assert values["offset_res_mv"] == pytest.approx(worst, abs=TOLERANCE_MV)
    assert values["offset1_res_mv"] == pytest.approx(res[0], abs=TOLERANCE_MV)
    assert values["offset2_res_mv"] == pytest.approx(res[1], abs=TOLERANCE_MV)


def test_script_figures_and_codes():
    print("\ncase figures and final codes from the command line")
    path = write_case("figures_and_codes", (-8.0, 3.0), (1.1, -0.6), codes=(20, 14))
    result = run_script(path)
    print("  " + result.stdout.replace("\n", "\n  "))
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["offset_pre_mv"] == pytest.approx(-8.0, abs=TOLERANCE_MV)
    assert values["offset1_pre_mv"] == pytest.approx(-8.0, abs=TOLERANCE_MV)
    assert values["offset2_pre_mv"] == pytest.approx(3.0, abs=TOLERANCE_MV)
    assert values["offset_res_mv"] == pytest.approx(1.1, abs=TOLERANCE_MV)
    assert values["code1"] == 20
    assert values["code2"] == 14


def test_missing_file():
    print("\ncase missing waveform file")
    path = CASES / "missing.txt"
    if path.exists():
        path.unlink()
    assert_fails(path)


def test_empty_file():
    print("\ncase empty waveform file")
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / "empty.txt"
    path.write_text("")
    assert_fails(path)


def test_garbled_value():
    print("\ncase garbled value in the middle of the file")
    path = write_case("garbled_value", (5.0, -5.0), (1.0, -1.0))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path)


def test_truncated_file():
    print("\ncase file cut off in the middle of a line")
    path = write_case("truncated", (5.0, -5.0), (1.0, -1.0))
    text = path.read_text()
    path.write_text(text[: len(text) * 3 // 4 + 7])
    assert_fails(path)


def test_missing_column():
    print("\ncase file without the C2 column")

    def drop_c2(columns):
        del columns["v(xip.c2)"]

    path = write_case("missing_column", (5.0, -5.0), (1.0, -1.0), extra=drop_c2)
    assert_fails(path)


def test_no_crossing():
    print("\ncase ramp on which the comparator never trips")

    def stuck(columns):
        columns["v(xip.c1)"][:] = 0.0

    path = write_case("no_crossing", (5.0, -5.0), (1.0, -1.0), extra=stuck)
    assert_fails(path)


def test_tripped_at_ramp_start():
    print("\ncase output already on when the ramp starts, with a dropout")

    def early(columns):
        sense = columns["v(ac1)"]
        output = columns["v(xip.c1)"]
        slow = np.abs(sense) <= 0.05
        output[slow] = VDD
        output[slow & (sense < 0.02) & (sense > 0.015)] = 0.0

    path = write_case("tripped_at_start", (5.0, -5.0), (1.0, -1.0), extra=early)
    assert_fails(path)


def test_missing_ramp():
    print("\ncase record with the second pair of ramps missing")

    def flat(columns):
        late = columns["time"] > 7e-6
        for name in ("v(ac1)", "v(ac2)"):
            columns[name][late] = VRECT

    path = write_case("missing_ramp", (5.0, -5.0), (1.0, -1.0), extra=flat)
    assert_fails(path)


def test_worst_of_low_and_high_vrect():
    # The residual is the larger of the two ramps after calibration, with its sign
    print("\ncase residuals 1.0 and -0.5 mV at the low VRECT, 2.6 and -0.4 mV at the high one")
    path = write_case("low_and_high", (6.0, -3.0), (1.0, -0.5), res_high=(2.6, -0.4))
    result = run_script(path)
    values = figures(result.stdout)
    print(f"  offset_res_mv = {values['offset_res_mv']}")
    assert result.returncode == 0
    assert values["offset_res_mv"] == pytest.approx(2.6, abs=TOLERANCE_MV)
    assert values["offset1_res_mv"] == pytest.approx(2.6, abs=TOLERANCE_MV)
    assert values["offset2_res_mv"] == pytest.approx(-0.5, abs=TOLERANCE_MV)
    assert values["offset1_res_low_mv"] == pytest.approx(1.0, abs=TOLERANCE_MV)
    assert values["offset2_res_high_mv"] == pytest.approx(-0.4, abs=TOLERANCE_MV)


def test_missing_high_vrect_ramp():
    print("\ncase record without the ramps at the high VRECT")

    def flat(columns):
        late = columns["time"] > 11.5e-6
        for name in ("v(ac1)", "v(ac2)"):
            columns[name][late] = VRECT

    path = write_case("missing_high_ramp", (5.0, -5.0), (1.0, -1.0), extra=flat)
    assert_fails(path, says="expected 3")


def test_delayed_comparator_on_ramp():
    # A comparator 2 ns late on a 50 mV/us ramp reads 0.1 mV low, well inside the tolerance
    print("\ncase comparator with 2 ns of delay, offsets inside the span")
    path = write_case("delayed_on_ramp", (9.0, -7.0), (1.3, -2.1), delay=2e-9)
    measured = offset.measure(path)
    print(f"  measured before {measured.pre_mv}, after {measured.res_mv}")
    assert measured.pre_mv == pytest.approx((9.0, -7.0), abs=0.2)
    assert measured.res_mv == pytest.approx((1.3, -2.1), abs=0.2)


def test_trip_on_edge_refused():
    # Offset of +70 mV, above the +40 mV hold: the output turns on while the edge falls through
    # the window, and the sense voltage then is no offset
    print("\ncase offset beyond the span, comparator on during the edge")
    path = write_case("trip_on_edge", (70.0, -5.0), (1.0, -1.0), delay=0.1e-9)
    assert_fails(path, says="on the edge into the window before the slow ramp")


def test_trip_on_hold_refused():
    # Offset of +60 mV with 5 ns of delay: the sense passes +60 mV on the edge and the output
    # turns on while the terminal sits at the +40 mV hold, which would read as +40 mV
    print("\ncase offset beyond the span, comparator on during the hold")
    path = write_case("trip_on_hold", (60.0, -5.0), (1.0, -1.0), delay=5e-9)
    assert_fails(path, says="on the hold before the slow ramp")


def test_trip_on_hold_after_calibration_refused():
    print("\ncase residual beyond the span, comparator 2 on during the hold")
    path = write_case("trip_on_hold_residual", (5.0, -5.0), (1.0, 55.0), delay=5e-9)
    assert_fails(path, says="on the hold before the slow ramp")


def test_kick_on_sense_at_trip():
    # The switching comparator kicks its own sense terminal by -5 mV while its output moves;
    # the trip is where the ramp was, not where the kicked terminal is
    print("\ncase -5 mV kick on both sense terminals during every output edge")

    def kick(columns):
        time = columns["time"]
        for sense, output in (("v(ac1)", "v(xip.c1)"), ("v(ac2)", "v(xip.c2)")):
            rising = np.flatnonzero(np.diff((columns[output] > VDD / 2).astype(int)) == 1) + 1
            for index in rising:
                kicked = (time >= time[index] - 1e-9) & (time <= time[index] + 1e-9)
                columns[sense][kicked] -= 5e-3

    path = write_case("kick_on_sense", (6.0, -4.0), (1.1, -2.4), extra=kick)
    measured = offset.measure(path)
    print(f"  measured before {measured.pre_mv}, after {measured.res_mv}")
    assert measured.pre_mv == pytest.approx((6.0, -4.0), abs=TOLERANCE_MV)
    assert measured.res_mv == pytest.approx((1.1, -2.4), abs=TOLERANCE_MV)


def test_knee_inside_span():
    # Residuals above the knee are read on the slow ramp as before
    print("\ncase ramps after calibration with a knee at -3 mV, residuals -2.6 and 1.8 mV")
    path = write_case("knee_inside", (7.0, -5.0), (-2.6, 1.8), res_high=(1.2, -2.4), knee=3e-3,
                      delay=1e-9)
    measured = offset.measure(path)
    print(f"  measured before {measured.pre_mv}, after {measured.res_ramps_mv}")
    assert measured.res_ramps_mv[0] == pytest.approx((-2.6, 1.2), abs=0.1)
    assert measured.res_ramps_mv[1] == pytest.approx((1.8, -2.4), abs=0.1)


@pytest.mark.parametrize("res, delay", [((-3.5, 1.0), 2e-9), ((1.0, -3.4), 5e-9), ((-4.5, 1.0), 1e-9)])
def test_trip_after_knee_refused(res, delay):
    # The slow ramp ends at -3 mV: a comparator beyond it stays off to the knee and turns on during
    # the fast edge that follows, where the sense voltage is no offset
    print(f"\ncase residuals {res} mV beyond the knee, comparator on during the edge after it, "
          f"{1e9 * delay:.0f} ns late")
    path = write_case(f"trip_after_knee_{res[0]}_{res[1]}", (5.0, -5.0), res, knee=3e-3, delay=delay)
    assert_fails(path, says="on the fast edge after the slow ramp")
