"""Poles and zeros of the follower's open loop at tt: ngspice pz on the model's small-signal equations
written as a linear netlist, beside the eigenvalues of the same equations.

ngspice pz gives up on the transistors themselves (doc/failures.md), so the model's equations stand in for
them: every capacitance and conductance of the extracted core at its operating point, nothing else.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import control
import numpy as np

from . import equations as eq
from . import op
from .__main__ import FAILURES
from .records import model_from_run

LOADS = {"2p": 2e-12, "5p": 5e-12, "20p": 20e-12}
OPEN = {"inn": (None, 1.0), "ins": (None, 0.0)}  # inn driven, out carrying a copy of inn's load
UNIT_C = 1e-12  # the capacitor that turns a node's voltage into its derivative
# ngspice pz can lose its way among the roots near the origin and return a cloud of them there. With every
# capacitance scaled up (time slowed) it may find them; each root is scaled back by the same factor, and
# the first scale whose roots match the equations' own is kept.
TIME_SCALES = (1.0, 1e2, 1e3, 1e4, 1e6)
AGREE = 1e-3
SPAN_HZ = 2e8  # forty times the unity-gain frequency


def open_loop(r, wires, mims, load):
    """The follower's equations opened at inn, with the capacitance at inn copied onto out."""
    circuit = eq.follower(r, wires, mims, load)
    k = circuit.index["inn"]
    circuit.capacitor("out", "mid", circuit.c[k, k])
    return circuit


def linear_netlist(circuit, ties, watch, title, scale):
    """The reduced equations as ngspice elements, slowed by scale: a VCCS for each conductance entry,
    and for each node whose voltage drives a capacitance, a unit capacitor whose current CCCSs scale into
    the rows."""
    g, c, bg, bc, p, q = circuit.reduce(ties)
    unknowns = [name for name in circuit.nodes if name not in ties]
    names = [f"n_{name}" for name in unknowns] + ["u"]
    gm = np.hstack([g, bg.reshape(-1, 1)])
    cm = np.hstack([c, bc.reshape(-1, 1)]) * scale
    lines = [f"* {title}", "vu u 0 dc 0 ac 1"]
    for x, row in enumerate(unknowns):
        for y, col in enumerate(names):
            if gm[x, y]:
                lines.append(f"g_{x}_{y} n_{row} 0 {col} 0 {gm[x, y]:.12e}")
    for y, col in enumerate(names):
        if not np.any(cm[:, y]):
            continue
        lines += [f"e_{y} d_{y} 0 {col} 0 1", f"v_{y} d_{y} s_{y} 0", f"c_{y} s_{y} 0 {UNIT_C:g}"]
        for x, row in enumerate(unknowns):
            if cm[x, y]:
                lines.append(f"f_{x}_{y} n_{row} 0 v_{y} {cm[x, y] / UNIT_C:.12e}")
    lines += [".control", f"pz u 0 n_{watch} 0 vol pz", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_pz(text, path, header, scale):
    """(poles, zeros) in rad/s that ngspice pz prints for a netlist, scaled back in time."""
    log = op.run_ngspice(text, path, header)
    found = {"pole": [], "zero": []}
    for kind, real, imag in re.findall(r"^(pole|zero)\(\d+\)\s*=\s*(\S+?),\s*(\S+)\s*$", log, re.M):
        found[kind].append(complex(float(real), float(imag)))
    if not found["pole"]:
        raise op.OpError(f"ngspice pz printed no pole (see {Path(path).with_suffix('.log')})")
    return np.array(found["pole"]) * scale, np.array(found["zero"]) * scale


def eigen(circuit, ties, watch):
    """(poles, zeros) in rad/s of the same equations, from their state-space form."""
    system = circuit.state_space(ties, watch)
    return np.asarray(control.poles(system)), np.asarray(control.zeros(system))


def within_span(roots):
    """Roots under SPAN_HZ, one of each conjugate pair, slowest first."""
    kept = [s for s in roots if abs(s) < 2 * math.pi * SPAN_HZ and s.imag >= 0]
    return sorted(kept, key=abs)


def describe(s):
    """A root as f (MHz) and, for a complex one, its damping: s = -zeta wn +- j wn sqrt(1 - zeta^2)."""
    wn = abs(s)
    f = wn / (2 * math.pi)
    text = f"{f / 1e6:10.4f} MHz" if f >= 1e5 else f"{f:10.4g} Hz"
    if abs(s.imag) > 1e-6 * wn:
        text += f"  zeta {-s.real / wn:.3f}"
    elif s.real > 0:
        text += "  right half-plane"
    return text


def distance(spice, model):
    """The largest relative distance from a root of the equations to the nearest ngspice root, and back."""
    if len(spice) != len(model):
        return math.inf
    there = max((min(abs(s - t) for t in spice) / abs(s) for s in model), default=0.0)
    back = max((min(abs(s - t) for t in model) / abs(s) for s in spice), default=0.0)
    return max(there, back)


def ngspice_roots(circuit, folder, header, name):
    """(poles, zeros, scale, distance) from ngspice pz at the first time scale that matches the equations'
    eigenvalues under SPAN_HZ; OpError if none does."""
    model_poles, model_zeros = (within_span(x) for x in eigen(circuit, OPEN, "out"))
    tried = []
    for scale in TIME_SCALES:
        text = linear_netlist(circuit, OPEN, "out", f"the follower's open loop at {name}F, from the model", scale)
        poles, zeros = (within_span(x) for x in run_pz(text, folder / f"pz_{name}.sp", header, scale))
        worst = max(distance(poles, model_poles), distance(zeros, model_zeros))
        if worst <= AGREE:
            return poles, zeros, scale, worst
        tried.append(f"x{scale:g}: {len(poles)} poles, {len(zeros)} zeros")
    raise op.OpError(f"ngspice pz matched the equations at no time scale at {name}F ({'; '.join(tried)}; "
                     f"the equations have {len(model_poles)} poles and {len(model_zeros)} zeros)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pz", description=__doc__)
    parser.add_argument("folder", type=Path, help="the model bench's run folder at tt")
    args = parser.parse_args(argv)
    try:
        folder = args.folder.resolve()
        r, mims, wires = model_from_run(folder)
        header = folder / "header.spice"
        for name, cl in LOADS.items():
            circuit = open_loop(r, wires, mims, eq.Load(cl))
            poles, zeros, scale, worst = ngspice_roots(circuit, folder, header, name)
            print(f"== open loop, {name}F || 20 kOhm: ngspice pz on the model's equations, time scaled x{scale:g}, "
                  f"within {worst * 100:.2g} % of their eigenvalues under {SPAN_HZ / 1e6:g} MHz")
            for kind, roots in (("pole", poles), ("zero", zeros)):
                for s in roots:
                    print(f"{kind} {describe(s)}")
    except FAILURES as error:
        print(f"model.pz: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
