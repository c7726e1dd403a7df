"""Block simulations for the model's parameters."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BOLTZMANN_OVER_Q = 8.617333262e-5

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURES = ("Error", "timestep too small", "Timestep too small")


class CharacteriseError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (2.2p, 9m, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise CharacteriseError(f"not a number: {text!r}")
    value, suffix = float(match[1]), match[2].lower()
    for name in ("meg", *SUFFIXES):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    return value


# parsing of the logs

def parse_figures(text):
    """Every 'name = value' line of a log; the last one of a name wins, garbled values stay text."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = match[2]
    return figures


def take(figures, name, source):
    if name not in figures:
        raise CharacteriseError(f"{source}: figure {name} is missing")
    try:
        value = float(figures[name])
    except ValueError:
        raise CharacteriseError(f"{source}: figure {name} is garbled ({figures[name]!r})") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{source}: figure {name} is not finite ({figures[name]})")
    return value


def noise_figure(figures, source):
    """Integrated input-referred noise and the band it covers, both positive."""
    values = {name: take(figures, name, source) for name in ("cmp_noise_v", "f_pole", "gain_dc")}
    for name, value in values.items():
        if value <= 0:
            raise CharacteriseError(f"{source}: figure {name} is not positive ({value:g})")
    return values


def check_log(text, returncode, source):
    if returncode != 0:
        raise CharacteriseError(f"{source}: ngspice exited with {returncode}")
    for line in text.splitlines():
        for word in FAILURES:
            if word in line:
                raise CharacteriseError(f"{source}: {line.strip()}")


# fits

def resistance(v1, i1, v2, i2):
    """Resistance from two points of a straight I-V."""
    if i1 == i2:
        raise CharacteriseError("resistance: both points have the same current")
    return (v2 - v1) / (i2 - i1)


def fit_diode(current, voltage, temp_c):
    """Is, n and Rs of V = n Vt ln(I/Is) + I Rs, by least squares on the forward branch."""
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    if current.size < 3 or np.any(current <= 0):
        raise CharacteriseError("diode fit: needs three or more positive currents")
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    columns = np.column_stack([np.log(current), np.ones_like(current), current])
    (slope, offset, series), *_ = np.linalg.lstsq(columns, voltage, rcond=None)
    if slope <= 0:
        raise CharacteriseError("diode fit: the slope is not positive")
    ideality = slope / thermal
    saturation = math.exp(-offset / slope)
    return saturation, ideality, series


def sar_code(threshold, lsb, bits=5, reset_code=16):
    """Final code of the search with the input shorted and half an LSB added during it."""
    code = reset_code
    for bit in reversed(range(bits)):
        high = threshold(code) - lsb / 2 > 0
        if high:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def superposed_threshold(measured, bits=5):
    """Threshold of any code from code 0 and the bit weights, or the measured value where there is one."""
    weights = [measured[1 << bit] - measured[0] for bit in range(bits)]

    def threshold(code):
        if code in measured:
            return measured[code]
        return measured[0] + sum(weights[bit] for bit in range(bits) if code >> bit & 1)

    return threshold


# sources of the fixed parameters

def netlist_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def deck_params(lines):
    params = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                params[name.lower()] = value
    return params


def element(lines, name):
    for line in lines:
        if line.split()[0].lower() == name.lower():
            return line.split()
    raise CharacteriseError(f"element {name} not found")


def series_chain(lines, start, stop):
    """Sum of R and L from node start along a chain to node stop (through zero-volt sources)."""
    resistance_sum, inductance_sum, node, seen = 0.0, 0.0, start.lower(), set()
    while node != stop:
        step = None
        for line in lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind in "rlv" and words[0] not in seen and node in (words[1].lower(), words[2].lower()):
                step = words
                break
        if step is None:
            raise CharacteriseError(f"series chain from {start} ends at {node}")
        seen.add(step[0])
        kind = step[0][0].lower()
        if kind == "r":
            resistance_sum += spice_number(step[3])
        elif kind == "l":
            inductance_sum += spice_number(step[3])
        node = step[2].lower() if step[1].lower() == node else step[1].lower()
    return resistance_sum, inductance_sum


def link_parameters():
    lines = netlist_lines(ROOT / "benches" / "link.inc")
    params = deck_params(lines)
    quality = re.search(r"/\s*([\d.]+)\s*\}", params["rcoil"])
    if not quality:
        raise CharacteriseError("link.inc: the coil Q is not in rcoil")
    coupling = element(lines, "KLINK")
    source = element(lines, "RSRC")
    rect = element(lines, "CRECT")
    reg = element(lines, "CREG")
    esr, esl = series_chain(lines, rect[2], "0")
    esr_reg, esl_reg = series_chain(lines, reg[2], "0")
    if not (math.isclose(esr, esr_reg) and math.isclose(esl, esl_reg)):
        raise CharacteriseError("link.inc: the two off-chip capacitors differ in ESR or ESL")
    return {"freq": spice_number(params["freq"]), "l_coil": spice_number(params["lcoil"]),
            "q_coil": float(quality[1]), "c_tune": spice_number(params["ctune"]), "k": spice_number(coupling[3]),
            "r_source": spice_number(source[3]), "c_rect": spice_number(rect[3]), "c_reg": spice_number(reg[3]),
            "esr": esr, "esl": esl}


def strap_parameters():
    straps = {}
    for line in netlist_lines(ROOT / "ip" / "skorect.sp"):
        match = re.match(r"(X\w+)\s.*\bRparasitic\s+r=(\S+)", line, re.I)
        if match:
            straps[match[1].upper()] = spice_number(match[2])
    for pair in (("XRAC1", "XRAC2"), ("XRVSS1", "XRVSS2")):
        if straps[pair[0]] != straps[pair[1]]:
            raise CharacteriseError(f"skorect.sp: straps {pair[0]} and {pair[1]} differ")
    return {"r_ac": straps["XRAC1"], "r_vrect": straps["XRVRECT"], "r_vss": straps["XRVSS1"]}


def logic_parameters():
    text = (ROOT / "rtl" / "skorect_ctrl.sv").read_text()

    def localparam(name):
        match = re.search(rf"localparam\b[^;]*\b{name}\s*=\s*([^;]+);", text)
        if not match:
            raise CharacteriseError(f"skorect_ctrl.sv: localparam {name} not found")
        value = match[1].strip()
        based = re.fullmatch(r"\d*'([bdh])([0-9a-fA-F_]+)", value)
        if based:
            return int(based[2].replace("_", ""), {"b": 2, "d": 10, "h": 16}[based[1]])
        return int(value)

    def width(name):
        match = re.search(rf"logic\s*\[(\d+):0\]\s*{name}\b", text)
        if not match:
            raise CharacteriseError(f"skorect_ctrl.sv: {name} not found")
        return int(match[1]) + 1

    # both synchronisers are two flip-flops deep; the model takes that depth for each input
    if width("hi_sync") != width("c1_sync"):
        raise CharacteriseError("skorect_ctrl.sv: the synchronisers differ in depth")
    return {"sync_clocks": width("hi_sync"), "hi_clocks": localparam("HI_CLOCKS"),
            "timeout_clocks": localparam("TIMEOUT_CLOCKS"), "bits": width("t1"),
            "bit_clocks": localparam("BIT_CLOCKS"), "handover_clocks": localparam("HANDOVER_CLOCKS"),
            "reset_code": localparam("RESET_CODE")}


# running the decks

class Runner:
    def __init__(self, folder, jobs):
        self.folder = folder
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        self.cpu = {}

    def submit(self, deck, params=None, tag=None):
        return self.pool.submit(self.run, deck, params or {}, tag or deck)

    def run(self, deck, params, tag):
        text = (DECKS / f"{deck}.sp").read_text()
        for name, value in params.items():
            text, count = re.subn(rf"(?im)^\.param {name}=\S+$", f".param {name}={value:.10g}", text)
            if count != 1:
                raise CharacteriseError(f"{deck}.sp: no line .param {name}= to set")
        path = self.folder / f"{tag}.sp"
        path.write_text(text)
        print(f"characterise: {tag} started", flush=True)
        begin = time.time()
        with open(self.folder / f"{tag}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        log_text = (self.folder / f"{tag}.log").read_text(errors="replace")
        self.cpu[tag] = time.time() - begin
        check_log(log_text, done.returncode, f"{tag}.sp")
        print(f"characterise: {tag} done in {self.cpu[tag]:.0f} s", flush=True)
        return parse_figures(log_text)


def prepare_folder(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in (("header.spice", header), ("cells.spice", netlist)):
        target = folder / name
        if target.exists() and target.resolve() == Path(source).resolve():
            continue
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(Path(source).resolve())
    # outside signoff, load the kit's compiled models from a start-up file of the run folder
    if "SPICE_USERINIT_DIR" not in os.environ:
        models = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header_value(header, pattern):
    match = re.search(pattern, Path(header).read_text(), re.I | re.M)
    return float(match[1]) if match else None


def characterise_noise(runner):
    started = time.time()
    noise = noise_figure(runner.submit("cmp_noise").result(), "cmp_noise.sp")
    runner.pool.shutdown()
    print("characterise: comparator 1 noise is an estimate from .noise at its trip point, code 16, "
          "because ngspice has no periodic noise analysis and its devices are silent in transient", flush=True)
    print(f"characterise: input-referred from 1 Hz to the first stage's -3 dB point at {noise['f_pole'] / 1e6:.0f} MHz "
          f"(gain {noise['gain_dc']:.2f} into TRB)", flush=True)
    print(f"cmp_noise_v = {noise['cmp_noise_v']:.4g}", flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterise: noise set done in {time.time() - started:.0f} s, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s of CPU in ngspice", flush=True)
    return noise


def characterise(args):
    folder = Path(args.dir).resolve()
    prepare_folder(folder, args.header, args.netlist)
    runner = Runner(folder, args.jobs)
    if args.set == "noise":
        return characterise_noise(runner)
    full = args.set == "pce"

    # blocks with no dependence on the trim
    started = time.time()
    threshold_job = runner.submit("cmp_dc", {"all_codes": 1})
    bias_job = runner.submit("bias")
    ldo_job = runner.submit("ldo")
    bridge_job = runner.submit("bridge_dc")
    quiescent_job = runner.submit("quiescent")

    # thresholds, the search on them, then the delays at the trimmed code
    thresholds = threshold_job.result()
    vth_reset = take(thresholds, "vth_fine", "cmp_dc.sp")
    comparator = {"vth_reset": vth_reset}
    measured = {16: vth_reset}
    for level in (0, 1, 2, 4, 8, 15, 31):
        measured[level] = take(thresholds, f"vth_{level}", "cmp_dc.sp")
    lsb = (measured[31] - measured[0]) / 31
    if lsb <= 0:
        raise CharacteriseError("cmp_dc.sp: the threshold does not rise with the code")
    threshold = superposed_threshold(measured)
    code = sar_code(threshold, lsb)
    print(f"characterise: the search ends at code {code}", flush=True)
    # The start-up set takes the trimmed threshold from code 0 and the bit weights, the full
    # set measures it at the code.
    trip = threshold(code)
    if full:
        trimmed = runner.submit("cmp_dc", {"code": code, "all_codes": 0}, "cmp_dc_cal").result()
        trip = take(trimmed, "vth_fine", "cmp_dc_cal.sp")
    comparator |= {"vth_cal": trip, "lsb": lsb, "dnl_msb_lsb": (measured[16] - measured[15]) / lsb - 1,
                   "code_cal": code}
    delay = runner.submit("cmp_tran", {"code": code, "trip": trip}).result()
    source = "cmp_tran.sp"
    comparator |= {"t_on": take(delay, "t_on", source), "t_off": take(delay, "t_off", source)}

    bridge_figures = bridge_job.result()
    points = [(take(bridge_figures, f"diode_i_{k}", "bridge_dc.sp"), take(bridge_figures, f"diode_v_{k}", "bridge_dc.sp"))
              for k in range(21)]
    saturation, ideality, series = fit_diode(*zip(*points), args.temp)
    thermal = BOLTZMANN_OVER_Q * (args.temp + 273.15)
    misfit = max(abs(ideality * thermal * math.log(i / saturation + 1) + i * series - v) for i, v in points)
    print(f"characterise: diode fit Is {saturation:.3g} A, n {ideality:.3g}, Rs {series:.3g} ohm, "
          f"worst error {misfit * 1e3:.1f} mV", flush=True)
    bridge = {"r_mn": take(delay, "r_mn", source), "r_mp": take(bridge_figures, "r_mp", "bridge_dc.sp"),
              "diode_is": saturation, "diode_n": ideality, "diode_rs": series,
              "q_gate": take(delay, "q_gate", source), "v_gate": take(delay, "v_gate", source)}

    ldo_figures = ldo_job.result()
    ldo = {name: take(ldo_figures, name, "ldo.sp") for name in ("v_reg", "r_load", "line", "v_line_ref", "r_drop", "i_max", "i_q")}
    bias_figures = bias_job.result()
    bias = {name: take(bias_figures, name, "bias.sp")
            for name in ("v_bias_min", "t_bias", "v_rdy_on", "v_rdy_off", "v_hi_on", "v_hi_off")}
    # The model adds the LDO's own draw, so take it out of the measured total.
    total = take(quiescent_job.result(), "i_static", "quiescent.sp")
    if not total > ldo["i_q"]:
        raise CharacteriseError(f"quiescent.sp: draw {total:.4g} A is not above the LDO's own {ldo['i_q']:.4g} A")
    quiescent = {"i_static": total - ldo["i_q"]}
    runner.pool.shutdown()

    order = ("t_on", "t_off", "vth_reset", "vth_cal", "lsb", "dnl_msb_lsb", "code_cal")
    result = {
        "corner": {"name": args.corner_name, "temp_c": args.temp, "vdd": args.vdd, "vin": args.vin},
        "netlist": str(Path(args.netlist).resolve()),
        "set": args.set,
        "link": link_parameters(),
        "straps": strap_parameters(),
        "bridge": bridge,
        "comparator": {name: comparator[name] for name in order if name in comparator},
        "quiescent": quiescent,
        "ldo": ldo,
        "bias": bias,
        "logic": logic_parameters(),
    }
    Path(args.out).write_text(json.dumps(result, indent=2) + "\n")
    wall = time.time() - started
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterise: {args.set} set written to {args.out} in {wall:.0f} s, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s of CPU in ngspice", flush=True)
    for tag, seconds in runner.cpu.items():
        print(f"characterise: {tag} took {seconds:.0f} s", flush=True)
    return result


def arguments(argv):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m skorect.characterise")
    parser.add_argument("--out", default="params.json")
    parser.add_argument("--set", choices=("start", "pce", "noise"), default="pce")
    parser.add_argument("--header", default=environment.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=environment.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=environment.get("SIGNOFF_DIR"))
    parser.add_argument("--corner-name", default=environment.get("SIGNOFF_CORNER"))
    parser.add_argument("--vin", type=float, default=environment.get("SIGNOFF_VIN"))
    parser.add_argument("--vdd", type=float, default=environment.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=environment.get("SIGNOFF_TEMP"))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or SIGNOFF_{name.upper()} is needed")
    # take what the corner leaves unsaid from the header, which sets the simulations
    if args.temp is None:
        args.temp = header_value(args.header, r"^\.temp\s+(\S+)")
    if args.vdd is None:
        args.vdd = header_value(args.header, r"^\.param\s+vdd\s*=\s*(\S+)")
    if args.vin is None:
        args.vin = header_value(args.header, r"^\.param\s+vin\s*=\s*(\S+)")
    if args.corner_name is None:
        args.corner_name = Path(args.dir).name
    for name in ("temp", "vdd", "vin"):
        if getattr(args, name) is None:
            parser.error(f"--{name.replace('_', '-')} is needed")
    return args


def main(argv=None):
    args = arguments(argv)
    try:
        characterise(args)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
