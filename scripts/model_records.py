"""Model records into doc/runs"""

import subprocess
import sys
from pathlib import Path

from datasheet import figures, read_sections

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "doc" / "runs"
OUT = ROOT / "build" / "signoff" / "records.sim"
CORNERS = ("tt", "ss_cold")
COMMAND = ["signoff", "sim", "scripts/records.toml", "model_records", "-j", "2", "--corner", ",".join(CORNERS),
           "--samples", "0", "--out", str(OUT)]
TT_RECORDS = ("model_yield.txt", "model_coupling.txt", "model_amplitude.txt", "model_load.txt")
COMPARED = ("t_rdy_us", "t_act_us", "t_cal_us", "t_done_us", "t_reg_us")


def main():
    command = " ".join(COMMAND)
    print(f"records: running {command}", flush=True)
    status = subprocess.run(COMMAND, cwd=ROOT).returncode
    header = f"# made by: make records ({command}), exit status {status}\n"

    # copy each record with the command that made it
    missing = []
    for corner in CORNERS:
        run_dir = OUT / "spec" / "model_records" / corner
        names = [f"model_field_on_{corner}.txt"] + (list(TT_RECORDS) if corner == "tt" else [])
        for name in names:
            source = run_dir / name
            if source.exists():
                (RUNS / name).write_text(header + source.read_text())
                print(f"records: wrote {RUNS / name}", flush=True)
            else:
                missing.append(str(source))

    # compare the model's start-up with the transistor field-on runs
    transistors = read_sections(RUNS / "field_on.txt")
    lines = [header.rstrip(),
             "# start-up from field-on at 1 mA: the model (parameters from block simulations at the corner,",
             "# extracted rect_core) against the transistor runs of make field-on (doc/runs/field_on.txt,",
             "# extracted rect_core, other blocks as schematics); times in us, difference = model - transistors",
             "corner  figure  model  transistors  difference"]
    for corner in CORNERS:
        log = OUT / "spec" / "model_records" / corner / "command.log"
        model = figures(log) if log.exists() else {}
        for name in COMPARED:
            measured = transistors.get(corner, {}).get(name)
            predicted = model.get(name)
            if predicted is None or measured is None:
                lines.append(f"{corner}  {name}  {predicted if predicted is not None else 'missing'}  "
                             f"{measured if measured is not None else 'missing'}  none")
                continue
            lines.append(f"{corner}  {name}  {predicted:.4g}  {measured:.4g}  {predicted - measured:+.4g}")
    (RUNS / "model_start_compare.txt").write_text("\n".join(lines) + "\n")
    print(f"records: wrote {RUNS / 'model_start_compare.txt'}", flush=True)

    if missing:
        print("records: missing " + ", ".join(missing), flush=True)
    return 1 if status or missing else 0


if __name__ == "__main__":
    sys.exit(main())
