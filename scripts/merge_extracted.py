"""Writes build/extracted/rect_core_merged.spice from Magic's flat netlist build/extracted/rect_core.spice."""

import os
import re
import sys

SOURCE = "build/extracted/rect_core.spice"
SCHEMATIC = "ip/rect_core.sp"
TARGET = "build/extracted/rect_core_merged.spice"
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
AVERAGED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def scaled(value, unit, factor):
    return f"{value / factor:.8g}{unit}"


def read_lines(path):
    # join continuation lines
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def split_params(fields):
    nodes = [field for field in fields if "=" not in field]
    params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    return nodes, params


def device_key(model, drain, gate, source, bulk, length, width):
    return (model, frozenset((drain.lower(), source.lower())), gate.lower(), bulk.lower(),
            round(length * 1e9), round(width * 1e9))


def read_subcircuits(path, subcircuits):
    # collect every subcircuit of the schematic and of its includes
    folder = os.path.dirname(path)
    current = None
    for line in read_lines(path):
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".include":
            read_subcircuits(os.path.join(folder, fields[1].strip("'\"")), subcircuits)
        elif word == ".subckt":
            current = fields[1].lower()
            subcircuits[current] = (fields[2:], [])
        elif word == ".ends":
            current = None
        elif current:
            subcircuits[current][1].append(fields)


def flatten(subcircuits, name, nets, prefix, path, found):
    ports, body = subcircuits[name]
    local = dict(zip((port.lower() for port in ports), nets))
    for fields in body:
        if fields[0][0].upper() != "X":
            continue
        nodes, params = split_params(fields[1:])
        *pins, cell = nodes
        cell = cell.lower()
        mapped = [local.get(pin.lower(), prefix + pin.lower()) for pin in pins]
        instance = fields[0].lower()
        if cell in subcircuits:
            flatten(subcircuits, cell, mapped, f"{prefix}{instance}_", f"{path}{instance}.", found)
        elif cell in MOS_MODELS:
            fingers = number(params.get("ng", "1"))
            key = device_key(cell, *mapped, number(params["l"]), number(params["w"]) / fingers)
            found.setdefault(key, []).append((path + instance, number(params["w"])))


def schematic_devices(cell):
    # schematic transistors by model, flat nets and finger size, named by their instance path
    subcircuits = {}
    read_subcircuits(SCHEMATIC, subcircuits)
    ports = subcircuits[cell][0]
    found = {}
    flatten(subcircuits, cell, [port.lower() for port in ports], "", "", found)
    return found


def main():
    print(f"reading {SOURCE}")
    lines = read_lines(SOURCE)

    header, footer, others = [], [], []
    devices = {}
    capacitors = {}
    mos_count = cap_count = 0
    cap_total = 0.0
    cell = None

    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower() == ".subckt":
            if fields and fields[0].lower() == ".subckt":
                cell = fields[1]
            header.append(line)
            continue
        if fields[0].lower() == ".ends":
            footer.append(line)
            continue
        kind = fields[0][0].upper()

        # sum capacitors between the same two nets
        if kind == "C" and len(fields) == 4:
            pair = tuple(sorted(fields[1:3]))
            value = number(fields[3])
            capacitors[pair] = capacitors.get(pair, 0.0) + value
            cap_count += 1
            cap_total += value
            continue

        nodes, params = split_params(fields[1:])
        if kind != "X" or len(nodes) != 5 or nodes[4] not in MOS_MODELS:
            others.append(line)
            continue

        # fold fingers of the same model, size, gate, bulk and channel nets into one device
        # Each finger keeps its own w and the fingers are counted in m. Summing w and ng instead
        # moved core_delay by up to 2.7 %, since PSP's nf is not the same as separate fingers.
        drain, gate, source, bulk, model = nodes
        values = {name: number(params.pop(name, "0")) for name in AVERAGED}
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        copies = number(params.pop("m", "1"))
        fixed = tuple(sorted(params.items()))
        key = (model, drain, gate, source, bulk, fixed)
        merged = devices.setdefault(key, {name: 0.0 for name in AVERAGED + ("m",)})
        for name in AVERAGED:
            merged[name] += values[name] * copies
        merged["m"] += copies
        mos_count += 1

    # name each merged device after the one schematic transistor that it stands for, so that
    # probes such as @n.xdut.xcore.xcmp1.xmpf.nsg13_hv_pmos[ids] reach it
    schematic = schematic_devices(cell.lower())
    named = 0

    # write the merged subcircuit
    out = list(header)
    out.insert(1, "* parallel fingers merged by scripts/merge_extracted.py")
    for index, (key, merged) in enumerate(devices.items()):
        model, drain, gate, source, bulk, fixed = key
        copies = merged["m"]
        sizes = " ".join(f"{name}={value}" for name, value in fixed)
        size = dict(fixed)
        width = number(size["w"])
        matches = schematic.get(device_key(model, drain, gate, source, bulk, number(size["l"]), width), [])
        instance = f"XM{index}"
        if len(matches) == 1 and abs(matches[0][1] - width * copies) <= 1e-3 * matches[0][1]:
            instance = matches[0][0]
            named += 1
        out.append(
            f"{instance} {drain} {gate} {source} {bulk} {model} {sizes}"
            f" ad={scaled(merged['ad'] / copies, 'p', 1e-12)} as={scaled(merged['as'] / copies, 'p', 1e-12)}"
            f" pd={scaled(merged['pd'] / copies, 'u', 1e-6)} ps={scaled(merged['ps'] / copies, 'u', 1e-6)}"
            f" m={copies:.0f}"
        )
    out.extend(others)
    for index, ((first, second), value) in enumerate(capacitors.items()):
        out.append(f"CM{index} {first} {second} {value:.6g}")
    out.extend(footer)

    with open(TARGET, "w") as handle:
        handle.write("\n".join(out) + "\n")

    merged_total = sum(capacitors.values())
    print(f"{mos_count} transistors merged into {len(devices)}, {named} named after the schematic")
    print(f"{cap_count} capacitors merged into {len(capacitors)}, {cap_total * 1e15:.1f} fF kept as {merged_total * 1e15:.1f} fF")
    print(f"wrote {TARGET}")
    if abs(merged_total - cap_total) > 1e-6 * cap_total:
        sys.exit("merge_extracted: the capacitance changed")


if __name__ == "__main__":
    main()
