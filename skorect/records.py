"""Long records on the model"""

import argparse
import math
import sys
import time as clock

import numpy as np

from skorect.model import ConvergenceError, load_params, startup, steady_state
from skorect.model.startup import _table_voltages, bridge_table
from skorect.model.cycle import ACTIVE, PASSIVE

YIELD_LIMIT_V = 3e-3
YIELD_DRAWS = 1000
YIELD_SEED = 20260


def say(message):
    print(message, flush=True)


def write_table(path, title, inputs, columns, rows):
    """A plain table: a title, the inputs as name = value, then whitespace-separated columns."""
    lines = [f"# {title}"]
    lines += [f"# {name} = {value}" for name, value in inputs]
    lines.append("  ".join(columns))
    for row in rows:
        lines.append("  ".join(_cell(value) for value in row))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _cell(value):
    if value is None:
        return "none"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


# calibration yield

def trim_shift(code, lsb, dnl_lsb, bits):
    """Trip-point shift of the offset-binary DAC at a code, with the DNL at the MSB step."""
    code = np.asarray(code)
    middle = 2 ** (bits - 1)
    return (code - (2 ** bits - 1) / 2) * lsb + dnl_lsb * lsb * ((code >= middle) - 0.5)


def calibration_yield(params, sigma_pre, noise, offset_reset=None, draws=YIELD_DRAWS,
                      seed=YIELD_SEED, limit=YIELD_LIMIT_V):
    """SAR calibration over fixed-seed mismatch draws, in the model's threshold convention.

    A comparator's threshold at code c is offset_reset + mismatch - (shift(c) - shift(reset)),
    positive meaning that the switch closes later. Each bit is kept when the threshold with
    half an LSB added, plus one noise sample, stays positive, so the final code rounds. The
    residual is the threshold at the final code without noise. A draw passes when its
    residual is within the limit and zero lies within the DAC's reach of its threshold.
    """
    comparator = params.comparator
    logic = params.logic
    bits = logic.bits
    lsb = comparator.lsb
    dnl = comparator.dnl_msb_lsb
    offset_reset = comparator.vth_reset if offset_reset is None else offset_reset
    top = 2 ** bits - 1
    reset_shift = trim_shift(logic.reset_code, lsb, dnl, bits)

    def threshold(code, mismatch):
        return offset_reset + mismatch - (trim_shift(code, lsb, dnl, bits) - reset_shift)

    generator = np.random.default_rng(seed)
    mismatch = generator.normal(0.0, sigma_pre, draws)
    decision_noise = generator.normal(0.0, noise, (bits, draws)) if noise > 0 else np.zeros(
        (bits, draws))
    code = np.zeros(draws, dtype=int)
    for position, bit in enumerate(range(bits - 1, -1, -1)):
        trial = code | (1 << bit)
        keep = threshold(trial, mismatch) + 0.5 * lsb + decision_noise[position] > 0
        code = np.where(keep, trial, code)
    residual = threshold(code, mismatch)
    reach = (threshold(top, mismatch) <= 0.5 * lsb) & (threshold(0, mismatch) >= -0.5 * lsb)
    passed = (np.abs(residual) <= limit) & reach

    # mismatch that the DAC can still take once the designed offset is taken out
    low = -0.5 * lsb - offset_reset + (trim_shift(0, lsb, dnl, bits) - reset_shift)
    high = 0.5 * lsb - offset_reset + (trim_shift(top, lsb, dnl, bits) - reset_shift)
    return {
        "draws": draws,
        "passed": int(passed.sum()),
        "yield_pct": 100.0 * passed.mean(),
        "saturated": int(((code == 0) | (code == top)).sum()),
        "out_of_reach": int((~reach).sum()),
        "residual_max_v": float(np.max(np.abs(residual))),
        "residual_sigma_v": float(np.std(residual)),
        "pretrim_sigma_v": float(np.std(mismatch + offset_reset)),
        "range_low_v": float(low),
        "range_high_v": float(high),
        "range_sigma": float(min(-low, high) / sigma_pre),
        "mismatch": mismatch,
        "code": code,
        "residual": residual,
    }


def record_yield(params, out, sigma_pre, noise, offset_reset=None, draws=YIELD_DRAWS):
    say(f"calibration yield: {draws} draws, seed {YIELD_SEED}")
    result = calibration_yield(params, sigma_pre, noise, offset_reset, draws)
    offset_reset = params.comparator.vth_reset if offset_reset is None else offset_reset
    inputs = [
        ("params", params.source),
        ("corner", params.corner.name),
        ("sigma_pre_mv", sigma_pre * 1e3),
        ("lsb_mv", params.comparator.lsb * 1e3),
        ("dnl_msb_lsb", params.comparator.dnl_msb_lsb),
        ("noise_sigma_mv (estimate from .noise, not simulated in transient)", noise * 1e3),
        ("offset_reset_mv", offset_reset * 1e3),
        ("draws", draws),
        ("seed", YIELD_SEED),
        ("residual_limit_mv", YIELD_LIMIT_V * 1e3),
        ("passed", result["passed"]),
        ("yield_pct", f"{result['yield_pct']:.2f}"),
        ("saturated", result["saturated"]),
        ("out_of_reach", result["out_of_reach"]),
        ("residual_max_mv", f"{result['residual_max_v'] * 1e3:.3f}"),
        ("trim_range_for_mismatch_mv", f"{result['range_low_v'] * 1e3:.2f} to "
                                       f"{result['range_high_v'] * 1e3:.2f}"),
        ("trim_range_sigma", f"{result['range_sigma']:.2f}"),
    ]
    rows = [(index, result["mismatch"][index] * 1e3, result["code"][index],
             result["residual"][index] * 1e3) for index in range(draws)]
    write_table(out, "calibration yield on the model", inputs,
                ["draw", "mismatch_mv", "code", "residual_mv"], rows)
    say(f"yield {result['yield_pct']:.2f} % ({result['passed']} of {draws}), "
        f"worst residual {result['residual_max_v'] * 1e3:.3f} mV")
    return result


# PCE sweeps

def record_coupling(params, out, couplings, i_load, hold):
    """PCE against coupling, holding the primary drive found at the nominal k, or the peak."""
    say(f"nominal point at k = {params.link.k}")
    nominal = steady_state(params, i_load)
    drive = nominal.drive_v if hold == "drive" else None
    points = {}

    # walk out from the nominal coupling in small steps, each from its neighbour
    below = sorted([k for k in couplings if k < params.link.k], reverse=True)
    above = sorted([k for k in couplings if k >= params.link.k])
    for branch in (below, above):
        guess = nominal.periodic
        k_now = params.link.k
        for k in branch:
            started = clock.perf_counter()
            count = max(1, int(math.ceil(abs(k - k_now) / 0.02)))
            try:
                for k_step in np.linspace(k_now, k, count + 1)[1:]:
                    point = steady_state(params, i_load, k=k_step, drive=drive, guess=guess)
                    guess = point.periodic
            except ConvergenceError:
                # At a held drive the link is close to a current source, and below some
                # coupling it can't carry the load at any VRECT.
                say(f"k {k:.3f}: no steady state carries {i_load * 1e3:.1f} mA")
                break
            k_now = k
            points[k] = point
            say(f"k {k:.3f}: peak {point.vin_pk_v:.3f} V, VRECT {point.vrect_v:.3f} V, "
                f"PCE {point.pce_pct:.2f} % ({clock.perf_counter() - started:.1f} s)")
    rows = []
    for k in sorted(couplings):
        point = points.get(k)
        if point is None:
            rows.append((k,) + (None,) * 7)
            continue
        rows.append((k, point.drive_v, point.vin_pk_v, point.vrect_v, point.vreg_v,
                     point.pce_pct, point.link_efficiency_pct, point.p_in_w * 1e3))
    inputs = [("params", params.source), ("corner", params.corner.name),
              ("i_load_ma", i_load * 1e3),
              ("held", "primary drive of the nominal k" if hold == "drive"
               else "peak of |AC1-AC2| at vin"),
              ("drive_v", f"{nominal.drive_v:.4f}"), ("vin_v", params.corner.vin)]
    write_table(out, "PCE against coupling on the model", inputs,
                ["k", "drive_v", "vin_pk_v", "vrect_v", "vreg_v", "pce_pct",
                 "link_efficiency_pct", "p_in_mw"], rows)


def record_amplitude(params, out, amplitudes, i_load):
    rows = []
    guess = None
    for vin in amplitudes:
        started = clock.perf_counter()
        point = steady_state(params, i_load, vin=vin, guess=guess)
        guess = point.periodic
        losses = point.losses_w
        rows.append((vin, point.vrect_v, point.vreg_v, point.pce_pct, point.drive_v,
                     losses["conduction"] * 1e3, losses["straps"] * 1e3,
                     losses["body_diode"] * 1e3, losses["reverse_conduction"] * 1e3))
        say(f"vin {vin:.3f} V: VRECT {point.vrect_v:.3f} V, PCE {point.pce_pct:.2f} % "
            f"({clock.perf_counter() - started:.1f} s)")
    inputs = [("params", params.source), ("corner", params.corner.name),
              ("i_load_ma", i_load * 1e3), ("k", params.link.k),
              ("held", "peak of |AC1-AC2| at vin by the primary drive")]
    write_table(out, "PCE against amplitude on the model", inputs,
                ["vin_v", "vrect_v", "vreg_v", "pce_pct", "drive_v", "conduction_mw",
                 "straps_mw", "body_diode_mw", "reverse_mw"], rows)


def record_load(params, out, loads, t_end, vin):
    """Start-up time against load, with the bridge tables shared by every load."""
    comparator = params.comparator
    tables = {}
    for name, mode, vth in ((PASSIVE, PASSIVE, 0.0), ("reset", ACTIVE, comparator.vth_reset),
                            ("calibrated", ACTIVE, comparator.vth_cal)):
        tables[name] = bridge_table(params, mode, vth, _table_voltages(params, vin, mode),
                                    vin=vin, progress=say)
    rows = []
    for i_load in loads:
        result = startup(params, i_load, t_end=t_end, vin=vin, tables=tables)

        def us(value):
            return None if value is None else value * 1e6

        rows.append((i_load * 1e3, us(result.t_reg_s), us(result.t_rdy_s), us(result.t_act_s),
                     us(result.t_cal_s), us(result.t_done_s), result.vrect_end_v,
                     result.vreg_end_v))
        say(f"load {i_load * 1e3:.2f} mA: t_reg {_cell(us(result.t_reg_s))} us")
    inputs = [("params", params.source), ("corner", params.corner.name), ("vin_v", vin),
              ("t_end_us", t_end * 1e6),
              ("t_reg", "time after which VREG stays within 3 % of 1.8 V, none if never")]
    write_table(out, "start-up time against load on the model", inputs,
                ["i_load_ma", "t_reg_us", "t_rdy_us", "t_act_us", "t_cal_us", "t_done_us",
                 "vrect_end_v", "vreg_end_v"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skorect.records",
                                     description="Long records on the Skorect model")
    parser.add_argument("record", choices=["yield", "coupling", "amplitude", "load"])
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--sigma-pre", type=float, default=6e-3,
                        help="pre-trim offset sigma in volts (yield)")
    parser.add_argument("--noise", type=float, default=0.3e-3,
                        help="comparator noise sigma in volts, an estimate (yield)")
    parser.add_argument("--offset-reset", type=float, default=None,
                        help="designed threshold at the reset code in volts (yield), "
                             "comparator.vth_reset unless given")
    parser.add_argument("--draws", type=int, default=YIELD_DRAWS)
    parser.add_argument("--i-load", type=float, default=10e-3, help="load in amperes")
    parser.add_argument("--hold", choices=["drive", "peak"], default="drive",
                        help="what the coupling sweep holds")
    parser.add_argument("--vin", type=float, default=None,
                        help="peak of |AC1-AC2| for the load record, the corner's unless given")
    parser.add_argument("--t-end", type=float, default=200e-6)
    args = parser.parse_args(argv)

    params = load_params(args.params)
    started = clock.perf_counter()
    if args.record == "yield":
        record_yield(params, args.out, args.sigma_pre, args.noise, args.offset_reset,
                     args.draws)
    elif args.record == "coupling":
        record_coupling(params, args.out, np.round(np.arange(0.10, 0.4001, 0.05), 3),
                        args.i_load, args.hold)
    elif args.record == "amplitude":
        record_amplitude(params, args.out, np.round(np.arange(2.3, 2.8001, 0.1), 3),
                         args.i_load)
    else:
        vin = params.corner.vin if args.vin is None else args.vin
        record_load(params, args.out, [0.0, 1e-3, 2e-3, 5e-3, 10e-3], args.t_end, vin)
    say(f"wrote {args.out} in {clock.perf_counter() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
