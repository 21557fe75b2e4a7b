"""The transistors' runs of the model bench: the follower's operating point, its loop and its noise.

The decks are the project's own loop and noise benches, with the cells and models that signoff gives
the run, so the model and the transistors see one circuit.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .netlist import subckt_lines

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gmid  # noqa: E402

TOP = "xdut.xcore"
LOADS = {"2p": 2e-12, "20p": 20e-12}
NOISE_SWEEP = "dec 10 1 10meg"

# PSP's operating-point values, each with its meaning in the model
OP_VALUES = (
    "sdint",                                   # 1, or -1 where the device runs with drain and source swapped
    "ids", "gm", "gmb", "gds",
    "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
    "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb",   # intrinsic, -dQx/dVy off the diagonal
    "cgsol", "cgdol", "cjs", "cjd",            # overlap and junction, outside the intrinsic matrix
    "sid", "sfl", "lp_ef",                     # white and 1 Hz flicker drain-current noise, flicker slope
)
OP_COLUMNS = ("device", "kind", "d", "g", "s", "b", "w", "l") + OP_VALUES
MIM_COLUMNS = ("device", "plus", "minus", "c")


class OpError(Exception):
    """A transistor run failed, or its operating point can't be read."""


def top_subckt(top="liege_buffer"):
    """A macro's top level from spice/TOP.spice, without its includes."""
    text = (ROOT / "spice" / f"{top}.spice").read_text()
    ports = re.search(rf"^\.subckt\s+{top}\s+(.*)$", text, re.M)
    if not ports:
        raise OpError(f"spice/{top}.spice has no .subckt {top}")
    lines = subckt_lines(text, top)
    return "\n".join([f".subckt {top} {ports.group(1).strip()}", *lines, f".ends {top}"])


def dut_parameters():
    """The .param lines of benches/dut.inc, the defaults of the decks that serve both macros."""
    return [line for line in (ROOT / "benches/dut.inc").read_text().splitlines()
            if line.strip().lower().startswith(".param")]


def bench_body(deck):
    """A bench deck's circuit lines for the class-A macro: no title, include, control block or .end.

    Of each `.if (ab == N)` block only the branch that ab = 0 takes is kept, since the model's netlist
    holds no class-AB core, and the include of benches/dut.inc gives way to its parameters.
    """
    body, control, keep = [], False, None
    for number, line in enumerate((ROOT / deck).read_text().splitlines()[1:], start=2):
        word = line.strip().lower()
        branch = re.fullmatch(r"\.if\s*\(\s*ab\s*==\s*([01])\s*\)", word)
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif control:
            continue
        elif branch and keep is None:
            keep = branch.group(1) == "0"
        elif word.startswith(".if") or (word in (".else", ".endif") and keep is None):
            raise OpError(f"{deck}, line {number}: the model can't resolve {line.strip()!r}")
        elif word == ".else":
            keep = not keep
        elif word == ".endif":
            keep = None
        elif keep is False:
            continue
        elif word.split()[:2] == [".include", "dut.inc"]:
            body += dut_parameters()
        elif not word.startswith((".include", ".end")):
            body.append(line)
    if keep is not None:
        raise OpError(f"{deck}: an .if block has no .endif")
    return body


def probe(device, kind, value):
    return f"@n.{TOP}.{device.lower()}.n{kind}[{value}]"


def loop_deck(header, netlist, transistors, mims):
    """Operating point of the follower, every device's values, then its loop at each load."""
    lines = ["* model: the extracted core's operating point and loop in its follower",
             f".include {header}", f".include {netlist}", top_subckt(), *bench_body("benches/loop.sp"),
             ".control", "op", "let out_dc_mv = (v(out) - v(ins)) * 1000", "print out_dc_mv > loop_dc.txt"]
    redirect = ">"
    for mos in transistors:
        lines.append("print " + " ".join(probe(mos.name, mos.kind, v) for v in OP_VALUES) + f" {redirect} op_raw.txt")
        redirect = ">>"
    for mim in mims:
        lines.append(f"print @c.{TOP}.{mim.name.lower()}.c1[capacitance] >> op_raw.txt")
    for name in LOADS:
        lines += [f"alterparam cload={name}", "reset", "ac dec 50 1 1g",
                  "let t = -v(out) / v(inn)", "let tr = real(t)", "let ti = imag(t)",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata loop_gain_{name}.txt tr ti", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def noise_deck(header, netlist):
    """The noise bench's follower, swept from 1 Hz to 10 MHz."""
    lines = ["* model: input-referred noise of the follower from .noise",
             f".include {header}", f".include {netlist}", top_subckt(), *bench_body("benches/noise.sp"),
             ".control", "op", f"noise v(out) vin {NOISE_SWEEP}", "setplot noise1",
             "set wr_singlescale", "set wr_vecnames", "wrdata noise_tran.txt inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(text, path, header):
    """ngspice -b on a deck in its folder, through tools/gmid.py's runner; a transient fallback of the
    operating point fails too, since the model would read a state the circuit never settles in."""
    path = Path(path)
    try:
        folder, _, env = gmid.prepare(path.parent, header)
        log = gmid.run_ngspice(text, path, env)
    except gmid.GmidError as error:
        raise OpError(str(error)) from None
    if re.search(r"transient op started", log, re.I):
        raise OpError(f"{path}: the operating point fell back to a transient one (see {path.with_suffix('.log')})")
    return log


def parse_printed(path):
    """{vector: value} from ngspice print lines `@name = value` (or `name = value`)."""
    path = Path(path)
    if not path.is_file():
        raise OpError(f"{path}: ngspice wrote no operating point")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise OpError(f"{path}, line {number}: not `name = value`: {line!r}")
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise OpError(f"{path}, line {number}: not a number: {line!r}") from None
    return found


def op_rows(printed, transistors, mims):
    """The operating-point table rows (transistors, MIM capacitors) from the printed vectors."""
    rows = []
    for mos in transistors:
        row = {"device": mos.name, "kind": mos.kind, "d": mos.d, "g": mos.g, "s": mos.s, "b": mos.b,
               "w": mos.w, "l": mos.l}
        for value in OP_VALUES:
            key = probe(mos.name, mos.kind, value).lower()
            if key not in printed:
                raise OpError(f"the operating point has no {key}")
            row[value] = printed[key]
        rows.append(row)
    caps = []
    for mim in mims:
        key = f"@c.{TOP}.{mim.name.lower()}.c1[capacitance]"
        if key not in printed:
            raise OpError(f"the operating point has no {key}")
        caps.append({"device": mim.name, "plus": mim.a, "minus": mim.b, "c": printed[key]})
    return rows, caps


def write_table(path, columns, rows):
    """A whitespace table with a header line; numbers in %.6e."""
    def cell(value):
        return f"{value:.6e}" if isinstance(value, float) else str(value)
    lines = [" ".join(columns)] + [" ".join(cell(row[c]) for c in columns) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, columns, text_columns):
    """Rows of a table written by write_table; OpError on a missing file, column, device or number."""
    path = Path(path)
    if not path.is_file():
        raise OpError(f"{path}: no such operating-point file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise OpError(f"{path}: the header must be `{' '.join(columns)}`")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise OpError(f"{path}, line {number}: {len(words)} fields, the header has {len(columns)}")
        row = {}
        for column, word in zip(columns, words):
            if column in text_columns:
                row[column] = word
                continue
            try:
                row[column] = float(word)
            except ValueError:
                raise OpError(f"{path}, line {number}: {column} is not a number: {word!r}") from None
            if not math.isfinite(row[column]):
                raise OpError(f"{path}, line {number}: {column} is {word}")
        rows.append(row)
    if not rows:
        raise OpError(f"{path}: no device")
    return rows


def read_op(path, transistors):
    """The transistor table, checked against the netlist: every live device once, and no other."""
    rows = read_table(path, OP_COLUMNS, ("device", "kind", "d", "g", "s", "b"))
    by_name = {}
    for row in rows:
        if row["device"] in by_name:
            raise OpError(f"{path}: {row['device']} appears twice")
        by_name[row["device"]] = row
    wanted = [mos.name for mos in transistors]
    missing = [name for name in wanted if name not in by_name]
    if missing:
        raise OpError(f"{path}: no operating point for {', '.join(missing[:5])}"
                      + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    extra = sorted(set(by_name) - set(wanted))
    if extra:
        raise OpError(f"{path}: {', '.join(extra[:5])} is not a transistor of the netlist")
    return [by_name[name] for name in wanted]


def read_mims(path):
    return read_table(path, MIM_COLUMNS, ("device", "plus", "minus"))


def read_noise(path):
    """(f in Hz, input-referred noise in V/rtHz) from the noise deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise OpError(f"{path}: ngspice wrote no noise spectrum")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise OpError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise OpError(f"{path}: expected two columns of positive finite numbers")
    return data[:, 0], data[:, 1]
