"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, built from ngspice DC sweeps.

Cgd is PSP's printed [cgd], the intrinsic -dQg/dVd, kept with its sign: positive at VDS = 0 and slightly
negative in saturation. Cgd,tot adds the overlap and is the Miller capacitance to size with.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
W_REF = 10e-6
FORMAT = "gmid sweep 1"
AXES = ("l", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol")
COLUMNS = AXES + QUANTITIES
PRINTED = ("ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol")  # PSP names of QUANTITIES, in order
VGS_STEP, VDS_STEP, V_MAX = 0.025, 0.05, 3.3
DEVICES = {
    "sg13_hv_nmos": {"polarity": 1, "l_um": (0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
                     "vsb": (0.0, 0.3, 0.6, 0.9, 1.2, 1.5)},
    "sg13_hv_pmos": {"polarity": -1, "l_um": (0.4, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
                     "vsb": (0.0,)},
}
KAT = {"device": "sg13_hv_nmos", "w": 7.3e-6, "l": 1.3e-6, "vgs": 0.93, "vds": 1.37, "vbs": -0.21}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SNAP = 1e-6  # volts and metres within this of a grid value are on it


class GmidError(Exception):
    """A sweep that can't be made or read, an unknown device, or a point off the table."""


# ---- equations -------------------------------------------------------------------------------------

def gm_over_id(gm, i_d):
    """Transconductance efficiency gm/ID = gm / ID, in 1/V."""
    return gm / i_d


def transit_frequency(gm, cgg_tot):
    """Transit frequency fT = gm / (2 pi Cgg,tot), in Hz."""
    return gm / (2 * math.pi * cgg_tot)


def intrinsic_gain(gm, gds):
    """Intrinsic gain gm ro = gm / gds."""
    return gm / gds


def per_width(q, w):
    """A quantity per unit width, q / W (ID/W in A/m = uA/um, C/W in F/m = fF/um x 1e-9)."""
    return q / w


def total_gate_capacitance(cgg, cgsol, cgdol):
    """Cgg,tot = Cgg + Cgs,ol + Cgd,ol: intrinsic gate capacitance plus both overlaps."""
    return cgg + cgsol + cgdol


def total_gate_drain_capacitance(cgd, cgdol):
    """Cgd,tot = Cgd + Cgd,ol: intrinsic gate-drain capacitance plus the drain overlap (Miller)."""
    return cgd + cgdol


def relative_error_pct(value, reference):
    """err = 100 |value - reference| / |reference|, in percent."""
    return 100 * abs(value - reference) / abs(reference)


# ---- decks and ngspice -----------------------------------------------------------------------------

def device_spec(device):
    """The sweep plan of a device, or GmidError for a device that isn't in it."""
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    return DEVICES[device]


def pdk_root():
    """$PDK_ROOT/ihp-sg13g2, which must hold the kit's ngspice models."""
    root = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not os.environ.get("PDK_ROOT") or not (root / "libs.tech/ngspice/models").is_dir():
        raise GmidError(f"no IHP SG13G2 kit under PDK_ROOT={os.environ.get('PDK_ROOT', '')!r}")
    return root


def default_header_text():
    """Typical corner at 27 C: the .lib and .temp lines of a hand run, from $PDK_ROOT."""
    models = pdk_root() / "libs.tech/ngspice/models"
    return (f"* gmid.py default header: typical MOS, 27 C\n"
            f".lib {models}/cornerMOShv.lib mos_tt\n.temp 27\n")


def spiceinit_text():
    """ngspice start-up for a hand run: one thread, the kit's OSDI models, its model folder on the path."""
    root = pdk_root() / "libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {root}/osdi/{name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {root}/models )")
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    """Write text to path through a temporary file, so a failed write leaves the old file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)


def prepare(work, header):
    """The work folder, the header file decks include, and ngspice's environment."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    if header is None:
        header = work / "header_tt.lib"
        write_atomic(header, default_header_text())
    header = Path(header).resolve()
    if not header.is_file():
        raise GmidError(f"model header {header} not found")
    if not env.get("SPICE_USERINIT_DIR"):
        write_atomic(work / ".spiceinit", spiceinit_text())
        env["SPICE_USERINIT_DIR"] = str(work)
    return work, header, env


def probe(instance, device, name):
    """The ngspice vector of a PSP operating-point value of instance x<instance>."""
    return f"@n.x{instance}.n{device}[{name}]"


def sweep_deck(device, header, vsb, out_file):
    """A deck that sweeps VGS (inner) and VDS (outer) at one VSB for every length, and writes the values."""
    spec = device_spec(device)
    p = spec["polarity"]
    saved = ["v(g)", "v(d)"]
    lines = [f"* gmid sweep of {device}, W = {W_REF * 1e6:g} um, VSB = {vsb:g} V",
             f".include {header}",
             "vg g 0 0", "vd d 0 0", f"vb b 0 {-p * vsb:g}"]
    for k, l_um in enumerate(spec["l_um"]):
        lines.append(f"x{k} d g 0 b {device} w={W_REF * 1e6:g}u l={l_um:g}u")
        saved += [probe(k, device, name) for name in PRINTED]
    lines += [".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {p * V_MAX:g} {p * VGS_STEP:g} vd {p * VDS_STEP:g} {p * V_MAX:g} {p * VDS_STEP:g}",
              f"wrdata {out_file} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, deck_path, env):
    """Run ngspice -b on a deck in its folder; the log beside it. GmidError if ngspice fails."""
    deck_path = Path(deck_path)
    deck_path.write_text(deck_text)
    log = deck_path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                              stdout=out, stderr=subprocess.STDOUT, timeout=1200)
    text = log.read_text(errors="replace")
    bad = re.search(r"^.*(error|aborted|no convergence|timestep too small).*$", text, re.I | re.M)
    if done.returncode != 0 or bad:
        line = bad.group(0).strip() if bad else f"exit status {done.returncode}"
        raise GmidError(f"ngspice failed on {deck_path}: {line} (see {log})")
    return text


def read_wrdata(path, count):
    """The columns of an ngspice wrdata file (single scale, names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: expected {count + 1} finite columns, found {data.shape[1]}")
    return data[:, 1:]


def sweep_rows(device, header, work, env):
    """Rows (l, vsb, vds, vgs, id, gm, gds, cgg, cgd, cgsol, cgdol) of one device, from ngspice."""
    spec = device_spec(device)
    p = spec["polarity"]
    nl, nq = len(spec["l_um"]), len(PRINTED)
    folder = work / "ngspice"
    folder.mkdir(exist_ok=True)
    blocks = []
    for j, vsb in enumerate(spec["vsb"]):
        name = f"{device}_vsb{j}"
        run_ngspice(sweep_deck(device, header, vsb, f"{name}.txt"), folder / f"{name}.sp", env)
        data = read_wrdata(folder / f"{name}.txt", 2 + nl * nq)
        vgs, vds = np.round(p * data[:, 0], 6) + 0.0, np.round(p * data[:, 1], 6) + 0.0  # + 0.0: no -0
        for k, l_um in enumerate(spec["l_um"]):
            values = data[:, 2 + k * nq: 2 + (k + 1) * nq]
            axes = np.column_stack([np.full(len(vgs), l_um * 1e-6), np.full(len(vgs), vsb), vds, vgs])
            blocks.append(np.hstack([axes, values]))
    return np.vstack(blocks)


def sweep_text(device, header, rows):
    """The sweep file: a few header lines, then one row a bias point."""
    head = [f"# {FORMAT}", f"# device {device}", f"# w_ref {W_REF:g}", f"# header {header}",
            "# PMOS voltages are magnitudes; values as PSP prints them (ids, gm, gds, cgg, cgd, cgsol, cgdol)",
            "# columns " + " ".join(COLUMNS)]
    body = "\n".join(" ".join([f"{r[0]:.4g}", f"{r[1]:.4g}", f"{r[2]:.4g}", f"{r[3]:.4g}"]
                              + [f"{v:.7e}" for v in r[4:]]) for r in rows)
    return "\n".join(head) + "\n" + body + "\n"


def sweep(device, header, work, env):
    """Sweep one device in ngspice and write work/<device>.txt; returns its path."""
    rows = sweep_rows(device, header, work, env)
    path = work / f"{device}.txt"
    write_atomic(path, sweep_text(device, header, rows))
    return path


# ---- reading the sweep -----------------------------------------------------------------------------

def read_sweep(path):
    """A sweep file as a table: device, w_ref, the grid axes and one 4-D array per quantity.

    Arrays are indexed [l, vsb, vds, vgs]. GmidError for a missing file, a wrong header, a line that
    isn't the right count of finite numbers, a grid with a hole in it, or a non-positive ID or Cgg.
    """
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"sweep file {path} not found (make it with: python3 tools/gmid.py sweep)")
    text = path.read_text(errors="replace").splitlines()
    meta = {}
    for line in text:
        if not line.startswith("#"):
            break
        words = line[1:].split(None, 1)
        if words:
            meta[words[0]] = words[1].strip() if len(words) > 1 else ""
    if meta.get("gmid") != FORMAT.split(None, 1)[1] or "device" not in meta:
        raise GmidError(f"{path}: not a gmid sweep file (first line must be '# {FORMAT}')")
    device_spec(meta["device"])
    if meta.get("columns", "").split() != list(COLUMNS):
        raise GmidError(f"{path}: columns must be '{' '.join(COLUMNS)}'")
    try:
        w_ref = float(meta.get("w_ref", ""))
    except ValueError:
        raise GmidError(f"{path}: w_ref is not a number") from None
    rows = []
    for number, line in enumerate(text, start=1):
        if line.startswith("#") or not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise GmidError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise GmidError(f"{path}, line {number}: needs {len(COLUMNS)} finite numbers, has {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise GmidError(f"{path}: no data rows")
    data = np.array(rows)
    axes = [np.unique(data[:, i]) for i in range(len(AXES))]
    shape = tuple(len(a) for a in axes)
    if len(data) != math.prod(shape):
        raise GmidError(f"{path}: {len(data)} rows do not fill the grid {' x '.join(map(str, shape))} "
                        f"({' '.join(AXES)}): a truncated or duplicated sweep")
    index = tuple(np.searchsorted(a, data[:, i]) for i, a in enumerate(axes))
    table = {"device": meta["device"], "w_ref": w_ref, "path": str(path)}
    table.update({name: a for name, a in zip(AXES, axes)})
    for q, name in enumerate(QUANTITIES):
        grid = np.full(shape, np.nan)
        grid[index] = data[:, len(AXES) + q]
        if np.isnan(grid).any():
            raise GmidError(f"{path}: the grid has holes (repeated bias points)")
        table[name] = grid
    for name in ("id", "cgg"):  # gm may fall below zero in the off state (VGS = 0, high VDS): leakage
        if np.any(table[name] <= 0):
            raise GmidError(f"{path}: {name} is not positive everywhere: a garbled sweep or a wrong sign")
    for name, a in zip(AXES, axes):
        if 1 < len(a) < 4:
            raise GmidError(f"{path}: axis {name} has {len(a)} values; interpolation needs 1 or at least 4")
    return table


def build_tables(sweep_table):
    """The gm/ID tables from a read sweep: each a 4-D array on the sweep's grid, per the equations."""
    s, w = sweep_table, sweep_table["w_ref"]
    tables = {key: s[key] for key in ("device", "w_ref", "path") + AXES}
    tables["gm_id"] = gm_over_id(s["gm"], s["id"])
    tables["ft"] = transit_frequency(s["gm"], total_gate_capacitance(s["cgg"], s["cgsol"], s["cgdol"]))
    tables["gm_ro"] = intrinsic_gain(s["gm"], s["gds"])
    tables["id_w"] = per_width(s["id"], w)
    tables["gm_w"] = per_width(s["gm"], w)
    tables["cgg_w"] = per_width(s["cgg"], w)
    tables["cgd_w"] = per_width(s["cgd"], w)
    tables["cgdt_w"] = per_width(total_gate_drain_capacitance(s["cgd"], s["cgdol"]), w)
    tables["cggt_w"] = per_width(total_gate_capacitance(s["cgg"], s["cgsol"], s["cgdol"]), w)
    return tables


def load_tables(path):
    """read_sweep, then build_tables."""
    return build_tables(read_sweep(path))


TABLES = ("gm_id", "ft", "gm_ro", "id_w", "gm_w", "cgg_w", "cgd_w", "cgdt_w", "cggt_w")


def stencil(axis, x, name):
    """The slice of up to 4 grid points around x on one axis; GmidError if x is off the axis."""
    tolerance = SNAP * (1e-6 if name == "l" else 1)
    if x < axis[0] - tolerance or x > axis[-1] + tolerance:
        raise GmidError(f"{name} = {x:g} is off the table ({axis[0]:g} .. {axis[-1]:g})")
    if len(axis) == 1:
        return slice(0, 1)
    start = min(max(int(np.searchsorted(axis, x)) - 2, 0), len(axis) - 4)
    return slice(start, start + 4)


def lookup(tables, name, l, vgs, vds, vsb=0.0):
    """A table's value at (L in m, VGS, VDS, VSB in V): cubic through 4x4x4x4 grid points, on log L.

    A quantity positive over those points is interpolated as its logarithm (ID, gm and fT are
    exponential in VGS and VSB below threshold); one that changes sign (Cgd) as it is.
    """
    if name not in TABLES:
        raise GmidError(f"unknown table {name!r}; known: {', '.join(TABLES)}")
    point = {"l": l, "vsb": vsb, "vds": vds, "vgs": vgs}
    cuts = tuple(stencil(tables[a], point[a], a) for a in AXES)
    grid, where, keep = [], [], []
    for i, a in enumerate(AXES):
        values = tables[a][cuts[i]]
        if len(values) > 1:
            grid.append(np.log(values) if a == "l" else values)
            where.append(math.log(point[a]) if a == "l" else point[a])
            keep.append(i)
    block = tables[name][cuts]
    block = block.reshape([block.shape[i] for i in keep])
    if np.isnan(block).any():
        raise GmidError(f"{name} is undefined near this point")
    where = [min(max(x, g[0]), g[-1]) for x, g in zip(where, grid)]  # on-axis rounding only
    if np.all(block > 0):  # exponential in VGS and VSB below threshold: interpolate its logarithm
        return math.exp(float(RegularGridInterpolator(grid, np.log(block), method="cubic")(where)[0]))
    scale = float(np.max(np.abs(block))) or 1.0  # scipy's cubic returns 0 for values near 1e-9: work near 1
    return scale * float(RegularGridInterpolator(grid, block / scale, method="cubic")(where)[0])


def point_values(tables, l, vgs, vds, vsb=0.0):
    """Every table at one bias point."""
    return {name: lookup(tables, name, l, vgs, vds, vsb) for name in TABLES}


def vgs_for_density(tables, l, id_per_w, vds, vsb=0.0):
    """The VGS where ID/W (A/m) = id_per_w at (L, VDS, VSB), solved on log(ID/W) along the table."""
    def f(vgs):
        return math.log(lookup(tables, "id_w", l, vgs, vds, vsb)) - math.log(id_per_w)

    low, high = tables["vgs"][0], tables["vgs"][-1]
    if f(low) > 0 or f(high) < 0:
        raise GmidError(f"ID/W = {id_per_w:g} A/m is off the table at L = {l:g} m, VDS = {vds:g} V")
    return brentq(f, low, high, xtol=1e-7)


# ---- known-answer test -----------------------------------------------------------------------------

def op_deck(header):
    """The known-answer device at its bias; prints its gm, cgg and cgd as ngspice has them."""
    k, d = KAT, KAT["device"]
    return "\n".join([
        f"* gmid known answer: {d} W = {k['w'] * 1e6:g} um L = {k['l'] * 1e6:g} um, "
        f"VGS = {k['vgs']:g} V, VDS = {k['vds']:g} V, VBS = {k['vbs']:g} V",
        f".include {header}",
        f"vg g 0 {k['vgs']:g}", f"vd d 0 {k['vds']:g}", f"vb b 0 {k['vbs']:g}",
        f"xm1 d g 0 b {d} w={k['w'] * 1e6:g}u l={k['l'] * 1e6:g}u",
        ".control", "op",
        *[f"let kat_{name} = {probe('m1', d, name)}" for name in ("gm", "cgg", "cgd")],
        "print kat_gm kat_cgg kat_cgd",
        ".endc", ".end"]) + "\n"


def read_figures(text, names):
    """The values of `name = number` lines in an ngspice log; GmidError if one is missing."""
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        try:
            found[name] = float(match.group(1)) if match else math.nan
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise GmidError(f"ngspice printed no {name}")
    return found


def known_answer(tables, printed):
    """Table against ngspice for gm, Cgg and Cgd at the known-answer bias, each as a percent error."""
    k = KAT
    at = (k["l"], k["vgs"], k["vds"], -k["vbs"])
    result = {}
    for name, table in (("gm", "gm_w"), ("cgg", "cgg_w"), ("cgd", "cgd_w")):
        value = lookup(tables, table, *at) * k["w"]
        result[name] = (value, printed[f"kat_{name}"], relative_error_pct(value, printed[f"kat_{name}"]))
    return result


def worst_error_pct(result):
    """The figure err_pct: the largest of the known-answer errors."""
    return max(error for _, _, error in result.values())


# ---- command line ----------------------------------------------------------------------------------

def length(text):
    """A length given as 2u, 2e-6 or 2 um, in metres."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*(u|um)?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a length: {text!r}")
    value = float(match.group(1))
    return value * 1e-6 if match.group(2) or value > 1e-3 else value


def work_folder(option):
    """--dir, else $SIGNOFF_DIR, else build/gmid."""
    return Path(option or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "gmid")


def header_option(option):
    """--header, else $SIGNOFF_HEADER, else None (a default header is written)."""
    return option or os.environ.get("SIGNOFF_HEADER") or None


def command_sweep(args):
    work, header, env = prepare(work_folder(args.dir), header_option(args.header))
    for device in args.device or list(DEVICES):
        print(f"{device}: {sweep(device, header, work, env)}")


def command_check(args):
    work, header, env = prepare(work_folder(args.dir), header_option(args.header))
    tables = load_tables(sweep(KAT["device"], header, work, env))
    printed = read_figures(run_ngspice(op_deck(header), work / "ngspice" / "kat_op.sp", env),
                           ("kat_gm", "kat_cgg", "kat_cgd"))
    result = known_answer(tables, printed)
    units = {"gm": ("us", 1e6), "cgg": ("ff", 1e15), "cgd": ("ff", 1e15)}
    for name, (table, simulated, error) in result.items():
        unit, scale = units[name]
        print(f"{name}_table_{unit} = {table * scale:.6g}")
        print(f"{name}_ngspice_{unit} = {simulated * scale:.6g}")
        print(f"{name}_err_pct = {error:.4g}")
    print(f"err_pct = {worst_error_pct(result):.4g}")


def command_point(args):
    tables = load_tables(work_folder(args.dir) / f"{args.device}.txt")
    show(point_values(tables, args.l, args.vgs, args.vds, args.vsb), args.vgs)


def command_size(args):
    tables = load_tables(work_folder(args.dir) / f"{args.device}.txt")
    vgs = vgs_for_density(tables, args.l, args.id_per_w, args.vds, args.vsb)
    show(point_values(tables, args.l, vgs, args.vds, args.vsb), vgs)


def show(values, vgs):
    """Print a point in design units."""
    print(f"vgs = {vgs:.4f}")
    print(f"gm_id = {values['gm_id']:.4g}")
    print(f"id_w_ua_um = {values['id_w']:.4g}")
    print(f"ft_mhz = {values['ft'] / 1e6:.4g}")
    print(f"gm_ro = {values['gm_ro']:.4g}")
    print(f"cgg_w_ff_um = {values['cgg_w'] * 1e9:.4g}")
    print(f"cggt_w_ff_um = {values['cggt_w'] * 1e9:.4g}")
    print(f"cgd_w_ff_um = {values['cgd_w'] * 1e9:.4g}")
    print(f"cgdt_w_ff_um = {values['cgdt_w'] * 1e9:.4g}")


def parser():
    top = argparse.ArgumentParser(prog="gmid.py", description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos")
    sub = top.add_subparsers(dest="command", required=True)
    for name in ("sweep", "check"):
        p = sub.add_parser(name)
        p.add_argument("--header", help="model header (.lib/.temp lines); default $SIGNOFF_HEADER or tt 27 C")
        p.add_argument("--dir", help="work folder; default $SIGNOFF_DIR or build/gmid")
        if name == "sweep":
            p.add_argument("--device", action="append", choices=list(DEVICES))
    for name in ("point", "size"):
        p = sub.add_parser(name)
        p.add_argument("device", choices=list(DEVICES))
        p.add_argument("--l", type=length, required=True, help="channel length, e.g. 2u")
        if name == "point":
            p.add_argument("--vgs", type=float, required=True, help="|VGS| in V")
        else:
            p.add_argument("--id-per-w", type=float, required=True, help="ID/W in uA/um (equal to A/m)")
        p.add_argument("--vds", type=float, required=True, help="|VDS| in V")
        p.add_argument("--vsb", type=float, default=0.0, help="VSB in V (NMOS)")
        p.add_argument("--dir", help="folder of the sweep files; default $SIGNOFF_DIR or build/gmid")
    return top


def main(argv):
    args = parser().parse_args(argv[1:])
    try:
        {"sweep": command_sweep, "check": command_check,
         "point": command_point, "size": command_size}[args.command](args)
    except GmidError as error:
        print(f"gmid.py: error: {error}", file=sys.stderr)
        return 1
    except subprocess.TimeoutExpired as error:
        print(f"gmid.py: error: ngspice did not finish: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
