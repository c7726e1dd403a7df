#!/usr/bin/env python3
"""Figures of one testbench before and after a change, point by point."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z_0-9]*)\s+=\s+(\S+)\s*$")


def figures(folder):
    """Every 'name = number' that a point's run and post script printed; the last one counts."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return values


def points(out, bench):
    """The point folders of one signoff sim output folder, by name."""
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        sys.exit(f"speed_compare: no runs of {bench} under {out}")
    return {path.name: figures(path) for path in sorted(base.iterdir()) if path.is_dir()}


def recorded(spec, bench):
    """The 'after' column of a table recorded earlier, given as FILE#HEADING.

    The table is the one under the first line that starts with HEADING, as this script printed
    it; its values carry four significant digits.
    """
    path, _, heading = spec.partition("#")
    lines = Path(path).read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith(heading)]
    if not heading or not starts:
        sys.exit(f"speed_compare: no table under '{heading}' in {path}")
    table = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith("largest change") or line.startswith("#"):
            break
        words = line.split()
        if len(words) != 5 or words[0] == "point":
            continue
        if words[3] != "-":
            table.setdefault(words[0], {})[words[1]] = float(words[3])
    if not table:
        sys.exit(f"speed_compare: the table under '{heading}' in {path} holds no figure")
    return table


def number(value):
    return "-" if value is None else f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("before", help="signoff sim --out folder of the unchanged testbench, or "
                        "FILE#HEADING for the 'after' column of a table recorded in FILE")
    parser.add_argument("after", help="signoff sim --out folder of the changed testbench")
    parser.add_argument("names", nargs="+", help="figures to compare")
    args = parser.parse_args()

    # pair the points by folder name
    before = recorded(args.before, args.bench) if "#" in args.before else points(args.before, args.bench)
    after = points(args.after, args.bench)
    shared = [name for name in before if name in after]
    if not shared:
        sys.exit("speed_compare: the two runs share no point")
    missing = sorted(set(before) ^ set(after))

    # one line a point and figure, with the change
    print(f"{'point':<24} {'figure':<22} {'before':>10} {'after':>10} {'change':>10}")
    largest = {}
    for point in shared:
        for name in args.names:
            old, new = before[point].get(name), after[point].get(name)
            change = None if old is None or new is None else new - old
            if change is not None:
                largest[name] = max(largest.get(name, 0.0), abs(change))
            print(f"{point:<24} {name:<22} {number(old):>10} {number(new):>10} {number(change):>10}")

    # largest change of each figure, and points run on one side only
    for name in args.names:
        print(f"largest change of {name}: {number(largest.get(name))} over {len(shared)} points")
    for point in missing:
        print(f"point {point} ran on one side only")


if __name__ == "__main__":
    main()
