#!/usr/bin/env python3
"""VRECT during CAL from the whole-circuit runs"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PERIOD_S = 1 / 13.56e6

# CAL lasts 40 clocks and ends 2 clocks before DONE
CAL_CLOCKS = 40
CAL_TO_DONE_CLOCKS = 42

LOADED = ("0.01",)
UNLOADED = ("0", "0.0")


def figure(log, name):
    """Last value printed for a figure in a run.log, as 'name = value'."""
    values = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, flags=re.MULTILINE)
    if not values:
        raise SystemExit(f"cal_trajectory: no {name} in the log")
    return float(values[-1])


def read_trace(path):
    """Time and VRECT from top_trace.txt, written by wrdata with a time column before each vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise SystemExit(f"cal_trajectory: {path} is not a wrdata table of time and value pairs")
    return data[:, 0], data[:, 1]


def cycle_mean(time, value, centre):
    """Mean of a waveform over one period centred on a time, by the trapezoidal rule."""
    begin, end = centre - PERIOD_S / 2, centre + PERIOD_S / 2
    inside = (time > begin) & (time < end)
    span = np.concatenate(([begin], time[inside], [end]))
    level = np.interp(span, time, value)
    return np.trapezoid(level, span) / PERIOD_S, np.ptp(level)


def point(top, corner, loads):
    """Folder of one finished top point, as signoff sim names it."""
    for load in loads:
        log = top / f"{corner}_iload_{load}" / "run.log"
        if log.is_file() and re.search(r"^\s*vrect_v\s*=", log.read_text(), flags=re.MULTILINE):
            return log.parent
    return None


def trajectory(folder):
    """VRECT's cycle means at every clock edge of CAL, relative to CAL's start."""
    log = (folder / "run.log").read_text()
    t_done = figure(log, "t_done_s")
    t_rst = figure(log, "t_rst_s")
    t_cal = t_done - CAL_TO_DONE_CLOCKS * PERIOD_S
    time, vrect = read_trace(folder / "top_trace.txt")
    if time[0] > t_cal - PERIOD_S or time[-1] < t_cal + (CAL_CLOCKS + 1) * PERIOD_S:
        raise SystemExit(f"cal_trajectory: {folder}/top_trace.txt does not span CAL")
    points = []
    for clock in range(CAL_CLOCKS + 1):
        mean, ripple = cycle_mean(time, vrect, t_cal + clock * PERIOD_S)
        points.append((clock * PERIOD_S, mean, ripple))
    return t_rst, t_done, t_cal, points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", type=Path, help="folder of the top points, as <corner>_iload_<load>")
    parser.add_argument("--out", type=Path, help="record to write (default: print)")
    args = parser.parse_args(argv)

    command = " ".join(["python3", "scripts/cal_trajectory.py"] + (sys.argv[1:] if argv is None else argv))
    lines = [
        "# VRECT during CAL at 10 mA on the extracted core, from top, made by: " + command,
        f"# top points read: {args.top.resolve()}/<corner>_iload_<load>",
        "# CAL starts 42 clocks of 73.75 ns before DONE and lasts 40 clocks. Each point is VRECT",
        "# averaged over the cycle centred on a clock edge of CAL, and the ripple is that cycle's",
        "# peak to peak. vrect_lo_v and vrect_hi_v are top's vrect_v at 10 mA and at no load.",
    ]
    # Read each corner's points
    pwl = {}
    for corner in CORNERS:
        loaded = point(args.top, corner, LOADED)
        unloaded = point(args.top, corner, UNLOADED)
        if loaded is None:
            raise SystemExit(f"cal_trajectory: no finished top point at 10 mA for {corner} in {args.top}")
        print(f"cal_trajectory: {corner} from {loaded}", file=sys.stderr)
        t_rst, t_done, t_cal, points = trajectory(loaded)
        vrect_lo = figure((loaded / "run.log").read_text(), "vrect_v")
        if unloaded is not None:
            vrect_hi = f"{figure((unloaded / 'run.log').read_text(), 'vrect_v'):.4f}"
        else:
            vrect_hi = "not run"
        lines += [
            "",
            f"[{corner}]",
            f"t_rst_us = {1e6 * t_rst:.4f}",
            f"t_done_us = {1e6 * t_done:.4f}",
            f"t_cal_us = {1e6 * t_cal:.4f}",
            f"vrect_lo_v = {vrect_lo:.4f}",
            f"vrect_hi_v = {vrect_hi}",
            f"vrect_cal_start_v = {points[0][1]:.4f}",
            f"vrect_cal_end_v = {points[-1][1]:.4f}",
            "#  clock  t_ns     vrect_v  ripple_mv",
        ]
        lines += [f"   {clock:5d}  {1e9 * t:7.2f}  {mean:.4f}  {1e3 * ripple:7.1f}"
                  for clock, (t, mean, ripple) in enumerate(points)]

        # Group the deck's points eight to a line
        pairs = [f"{clock}, {mean:.4f}" for clock, (_, mean, _) in enumerate(points)]
        pwl[corner] = [", ".join(pairs[first:first + 8]) for first in range(0, len(pairs), 8)]

    # List the points for the deck
    lines += ["", "# pwl() points for the calib deck, clock of CAL and VRECT"]
    for corner in CORNERS:
        lines += [f"{corner}:"] + [f"+ {row}," for row in pwl[corner][:-1]] + [f"+ {pwl[corner][-1]}"]
    # Write the record
    text = "\n".join(lines) + "\n"
    if args.out:
        args.out.write_text(text)
        print(f"cal_trajectory: wrote {args.out}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
