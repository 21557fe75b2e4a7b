"""Saturation margin vds - vdsat of the core's sources, cascodes and driver over the input range, as a table."""

import argparse
import math
import re
import sys
from pathlib import Path

DEVICES = [
    ("xm3", "folding sink, output side"),
    ("xm4", "folding sink, mirror side"),
    ("xm5", "NMOS cascode, output side"),
    ("xm6", "NMOS cascode, mirror side"),
    ("xm9", "PMOS cascode, mirror input"),
    ("xm10", "PMOS cascode, output side"),
    ("xm7", "mirror source, input side"),
    ("xm8", "mirror source, output side"),
    ("xm11", "driver"),
    ("xm12", "driver's load"),
]
LEVELS = [("0.3", "0.3 V"), ("vdd/2", "VDDA/2"), ("vdd-1.3", "VDDA - 1.3 V")]
DC_LIMIT_MV = 50.0
LINE = re.compile(r"^margins (\S+) vin=(\S+): (.*)$")


class TableError(Exception):
    """A record that is missing, garbled or lacks a device or an input level."""


def read_run(path, corner):
    """({level: {figure: value}}, netlists) from the output of one signoff sim of the margins bench."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file (the output of signoff sim of the margins bench)")
    levels, netlists = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("Not a sign-off. ") and "; runs in" in line:
            netlists = line[len("Not a sign-off. "):line.index("; runs in")]
        found = LINE.match(line)
        if not found:
            continue
        where, level, figures = found.groups()
        if where != corner:
            raise TableError(f"{path}, line {number}: a run at {where}, given as {corner}")
        if level in levels:
            raise TableError(f"{path}, line {number}: vin={level} a second time")
        levels[level] = read_figures(figures, f"{path}, line {number}")
    if netlists is None:
        raise TableError(f"{path}: no line 'Not a sign-off. ...; runs in' that names the netlists")
    for level, name in LEVELS:
        if level not in levels:
            raise TableError(f"{path}: no run at vin={level} ({name})")
    return levels, netlists


def read_figures(text, where):
    """{name: value} from `name=value, name=value`; every device and out_err_mv, each finite."""
    figures = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not name.strip() or not math.isfinite(number):
            raise TableError(f"{where}: {item!r} is not name=number")
        figures[name.strip()] = number
    for name in ["out_err_mv"] + [f"{device}_mv" for device, _ in DEVICES]:
        if name not in figures:
            raise TableError(f"{where}: no {name}")
    if abs(figures["out_err_mv"]) > DC_LIMIT_MV:
        raise TableError(f"{where}: out sits {figures['out_err_mv']:.1f} mV from the input, so the follower "
                         "is not at its operating point and no margin is read")
    return figures


def least(runs):
    """(margin in mV, corner, level name) of the least margin of each device over every run."""
    found = {}
    for device, _ in DEVICES:
        found[device] = min((runs[corner][level][f"{device}_mv"], corner, name)
                            for corner in runs for level, name in LEVELS)
    return found


def table_text(runs, run, netlists):
    corners = list(runs)
    lines = [f"Saturation margin vds - vdsat in mV (PSP's vsat) at the input levels {', '.join(n for _, n in LEVELS)}, "
             f"follower into 20 kOhm to mid-supply. From `{run}`; netlists: {'; '.join(sorted(netlists))}.", "",
             "| device | role | " + " | ".join(corners) + " | least |", "|---" * (len(corners) + 3) + "|"]
    worst = least(runs)
    for device, role in DEVICES:
        cells = [" / ".join(f"{runs[c][level][f'{device}_mv']:.0f}" for level, _ in LEVELS) for c in corners]
        value, corner, name = worst[device]
        lines.append(f"| {device} | {role} | " + " | ".join(cells) + f" | {value:.0f} ({corner}, {name}) |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="CORNER=PATH of the output of signoff sim at each corner")
    parser.add_argument("--run", required=True, help="the command that made the records")
    args = parser.parse_args(argv[1:])
    try:
        runs, netlists = {}, set()
        for record in args.records:
            corner, _, path = record.partition("=")
            if not corner or not path:
                raise TableError(f"{record!r}: give CORNER=PATH")
            if corner in runs:
                raise TableError(f"{corner} given twice")
            runs[corner], netlist = read_run(path, corner)
            netlists.add(netlist)
        sys.stdout.write(table_text(runs, args.run, netlists))
    except TableError as problem:
        print(f"margin_table.py: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
