"""Model benches"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP_DECK = ROOT / "benches" / "top.sp"
FIELD_ON_DECK = ROOT / "benches" / "field_on.sp"
COSIM_IMAGE = ROOT / "build" / "rtl" / "skorect_ctrl.vvp"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Rows' operating points
PCE_LOAD_A = 0.01
START_LOAD_A = 1e-3
START_HORIZON_S = 1e-3

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILURE_TEXT = ("Error", "error:", "timestep too small", "doAnalyses: TRAN")


class BenchError(Exception):
    """A bench step failed or gave no figure."""


def log(message):
    print(f"[{time.strftime('%H:%M:%S')}] {message}", flush=True)


def environment():
    """The corner that signoff set, or fail."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VIN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def inline(path, seen=()):
    """Deck text with the project's own includes written out in place."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"include loop at {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if match and not match.group(1).startswith("/"):
            lines.extend(inline(path.parent / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return lines


def compose_top(run_dir, header, netlist, parameters):
    """The whole-circuit deck at one point, on the corner's netlist."""
    body = inline(TOP_DECK)

    # Give the logic image a short path: d_cosim truncates long arguments.
    link = Path(run_dir) / "cosim"
    if not COSIM_IMAGE.exists():
        raise BenchError(f"missing logic image {COSIM_IMAGE}; run make rtl")
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM_IMAGE)
    body = [line.replace("$ROOT/build/rtl/skorect_ctrl.vvp", "./cosim") for line in body]

    # Take the logic's output buffers from the kit: the cell netlist holds only the listed blocks.
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL_SPICE
    if not stdcells.exists():
        raise BenchError(f"missing standard cells {stdcells}")

    # Set the point after the deck's own defaults, ahead of .end.
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    overrides = [f".param {name}={value}" for name, value in parameters.items()]
    deck = [body[0], f".include {header}", f".include {netlist}", f".include {stdcells}"] + body[1:end] + overrides + body[end:]
    return "\n".join(deck) + "\n"


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def run_ngspice(deck, log_path):
    """Start ngspice on a deck, its output into a log."""
    handle = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                               cwd=Path(deck).parent)
    return process, handle


def finish_ngspice(process, handle, log_path, wanted):
    code = process.wait()
    handle.close()
    text = Path(log_path).read_text(errors="replace")
    failures = [line for line in text.splitlines() if any(key in line for key in FAILURE_TEXT)]
    if code != 0 or failures:
        raise BenchError(f"ngspice failed (exit {code}) in {log_path}: " + "; ".join(failures[:3]))
    values = figures(text)
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{log_path} has no finite " + ", ".join(missing))
    return values


def characterise(env, name, log_path):
    """Start the block simulations of one set."""
    out = Path(env["SIGNOFF_DIR"]) / f"params_{name}.json"
    handle = open(log_path, "w")
    process = subprocess.Popen([sys.executable, "-m", "skorect.characterise", "--set", name, "--out", str(out)],
                               stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    return process, handle, out


def finish_characterise(process, handle, out, log_path):
    code = process.wait()
    handle.close()
    sys.stdout.write(Path(log_path).read_text(errors="replace"))
    if code != 0 or not out.exists():
        raise BenchError(f"block simulations failed (exit {code}), see {log_path}")
    return out


def model_start():
    from skorect import model

    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])

    log(f"block simulations at {env['SIGNOFF_CORNER']}")
    process, handle, out = characterise(env, "start", run_dir / "characterise.log")
    params = model.load_params(finish_characterise(process, handle, out, run_dir / "characterise.log"))

    log(f"start-up on the model at {START_LOAD_A * 1e3:g} mA")
    return model_start_figures(model, params)


def model_start_figures(model, params, vin=None):
    result = model.startup(params, START_LOAD_A, t_end=START_HORIZON_S, vin=vin)
    for name in ("t_rdy_s", "t_act_s", "t_cal_s", "t_done_s"):
        value = getattr(result, name)
        if value is not None:
            print(f"{name[:-2]}_us = {value * 1e6:.4g}")
    print(f"vrect_end_v = {result.vrect_end_v:.4g}")
    print(f"vreg_end_v = {result.vreg_end_v:.4g}")
    if result.t_reg_s is None:
        print(f"VREG was not within 3 % of 1.8 V at the end of the {START_HORIZON_S * 1e6:g} us run; "
              "t_reg_us below is the run's length, a lower bound")
        print(f"t_reg_us = {START_HORIZON_S * 1e6:.4g}")
    else:
        print(f"t_reg_us = {result.t_reg_s * 1e6:.4g}")
    return result


def model_pce():
    from skorect import model

    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])

    # Run the transistors and the block simulations side by side: the whole circuit takes longest.
    log(f"whole circuit at {env['SIGNOFF_CORNER']}, {PCE_LOAD_A * 1e3:g} mA")
    deck = run_dir / "top_point.sp"
    deck.write_text(compose_top(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                {"vin": env["SIGNOFF_VIN"], "iload": PCE_LOAD_A}))
    top_process, top_handle = run_ngspice(deck, run_dir / "top_point.log")

    log("block simulations")
    try:
        process, handle, out = characterise(env, "pce", run_dir / "characterise.log")
        params = model.load_params(finish_characterise(process, handle, out, run_dir / "characterise.log"))
    except BaseException:
        top_process.kill()
        raise

    log("steady state on the model")
    steady = model.steady_state(params, PCE_LOAD_A)
    print(f"model_pce_pct = {steady.pce_pct:.5g}")
    print(f"model_vrect_v = {steady.vrect_v:.5g}")
    for name, value in steady.losses_w.items():
        print(f"model_loss_{name}_mw = {value * 1e3:.4g}")
    print(f"model_q_reverse_pc = {steady.q_reverse_c * 1e12:.4g}")

    log("waiting for the whole circuit")
    top = finish_ngspice(top_process, top_handle, run_dir / "top_point.log", ("pce_pct", "vrect_v"))
    print(f"transistor_pce_pct = {top['pce_pct']:.5g}")
    print(f"transistor_vrect_v = {top['vrect_v']:.5g}")
    print(f"err_pp = {abs(steady.pce_pct - top['pce_pct']):.4g}")


def pretrim_sigma(points_file, corner):
    """Spread of the comparators' offsets at the reset code over the recorded calib samples."""
    values = []
    for line in Path(points_file).read_text().splitlines():
        fields = line.split()
        if (len(fields) == 4 and fields[0] == "calib" and fields[1].startswith(corner + "_sample")
                and fields[2] in ("offset1_pre_mv", "offset2_pre_mv")):
            values.append(float(fields[3]) * 1e-3)
    if len(values) < 4:
        raise BenchError(f"{points_file} has {len(values)} calib offsets at {corner}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), len(values)


def model_records():
    """Long records on the model at one corner, with the start-up waveform for the datasheet."""
    from skorect import model, records

    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]

    log(f"block simulations at {corner}")
    process, handle, out = characterise(env, "pce", run_dir / "characterise.log")
    params = model.load_params(finish_characterise(process, handle, out, run_dir / "characterise.log"))

    # Hold the amplitude of the transistor field-on runs, for the comparison with them.
    match = re.search(r"^\.param\s+vpk\s*=\s*([0-9.]+)", FIELD_ON_DECK.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"no .param vpk in {FIELD_ON_DECK}")
    vpk = float(match.group(1))
    log(f"start-up at 1 mA and {vpk:g} Vp, as the field-on runs")
    result = model_start_figures(model, params, vin=vpk)
    rows = [f"# start-up from field-on on the model at 1 mA, {vpk:g} Vp held from the first cycle",
            "# time_s vrect_v vreg_v"]
    for index in range(0, len(result.t), max(1, len(result.t) // 2000)):
        rows.append(f"{result.t[index]:.6e} {result.vrect[index]:.5f} {result.vreg[index]:.5f}")
    (run_dir / f"model_field_on_{corner}.txt").write_text("\n".join(rows) + "\n")

    if corner != "tt":
        return
    noise = None
    log("comparator noise (.noise, an estimate)")
    process, handle, noise_out = characterise(env, "noise", run_dir / "noise.log")
    code = process.wait()
    handle.close()
    sys.stdout.write((run_dir / "noise.log").read_text(errors="replace"))
    if code != 0:
        raise BenchError("the .noise estimate failed, see noise.log")
    for line in (run_dir / "noise.log").read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == "cmp_noise_v":
            noise = float(match.group(2))
    if noise is None or not math.isfinite(noise):
        raise BenchError("no cmp_noise_v in noise.log")
    print(f"cmp_noise_mv = {noise * 1e3:.4g}")

    sigma, count = pretrim_sigma(ROOT / "doc" / "runs" / "signoff_points.txt", corner)
    print(f"pretrim_sigma_mv = {sigma * 1e3:.4g}")
    log(f"pre-trim sigma from {count} recorded calib offsets")
    yield_result = records.record_yield(params, run_dir / "model_yield.txt", sigma, noise)
    print(f"yield_pct = {yield_result['yield_pct']:.4g}")
    records.record_coupling(params, run_dir / "model_coupling.txt",
                            [round(0.10 + 0.05 * step, 2) for step in range(7)], PCE_LOAD_A, "drive")
    records.record_amplitude(params, run_dir / "model_amplitude.txt",
                             [round(2.3 + 0.1 * step, 1) for step in range(6)], PCE_LOAD_A)
    records.record_load(params, run_dir / "model_load.txt", [0.0, 1e-3, 2e-3, 5e-3, 10e-3],
                        START_HORIZON_S, params.corner.vin)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model benches at one corner")
    parser.add_argument("bench", choices=("start", "pce", "records"))
    args = parser.parse_args(argv)
    try:
        {"start": model_start, "pce": model_pce, "records": model_records}[args.bench]()
    except (BenchError, ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
