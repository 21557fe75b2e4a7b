"""Records too long for CI, from a model bench's run folder: the noise spectrum from 1 Hz to 10 MHz and
settling against step size, as data files and the datasheet's PNGs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import equations as eq
from . import op
from .__main__ import FAILURES
from .netlist import read_core

STEPS = np.logspace(-3, math.log10(2.0), 31)  # 1 mV to 2 V
NOISE_FREQUENCIES = np.logspace(0, 7, 7 * 20 + 1)  # 1 Hz to 10 MHz, 20 a decade


def model_from_run(folder):
    """(roles, mims, wires) from a model run folder's cells.spice, op.txt and mim.txt."""
    transistors, capacitors = read_core(folder / "cells.spice")
    rows = op.read_op(folder / "op.txt", [mos for mos in transistors if not mos.dummy])
    wires = [(eq.net(c.a), eq.net(c.b), c.c) for c in capacitors if c.c != 0.0]
    return eq.roles(rows), op.read_mims(folder / "mim.txt"), wires


def noise_record(folder, temperature, out, shares_out):
    """The model's input noise over NOISE_FREQUENCIES in V/rtHz, as `frequency en`, and each device's
    share in a second file."""
    r, mims, wires = model_from_run(folder)
    load = eq.Load(20e-12, rin=50.0)
    en, shares = eq.input_noise(eq.follower(r, wires, mims, load), r, load, NOISE_FREQUENCIES, temperature)
    out.write_text("frequency en\n" + "".join(f"{f:.6e} {e:.6e}\n" for f, e in zip(NOISE_FREQUENCIES, en)))
    names = list(shares)
    lines = ["frequency " + " ".join(names)]
    for k, f in enumerate(NOISE_FREQUENCIES):
        lines.append(f"{f:.6e} " + " ".join(f"{math.sqrt(shares[n][k]):.6e}" for n in names))
    shares_out.write_text("\n".join(lines) + "\n")


def settling_record(folder, out):
    """Settling to 1 mV against step size at 2 pF and 20 pF, written as `step_v settle_2p_us settle_20p_us`."""
    r, mims, wires = model_from_run(folder)
    columns = {}
    for name, cl in op.LOADS.items():
        load = eq.Load(cl)
        circuit = eq.follower(r, wires, mims, load)
        columns[name] = [eq.settle(circuit, r, mims, load, step) * 1e6 for step in STEPS]
    lines = ["step_v " + " ".join(f"settle_{name}_us" for name in columns)]
    for k, step in enumerate(STEPS):
        lines.append(f"{step:.6e} " + " ".join(f"{columns[name][k]:.6e}" for name in columns))
    out.write_text("\n".join(lines) + "\n")
    return STEPS, columns


def plot_settling(steps, columns, run, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, values in columns.items():
        ax.semilogx(steps, values, label=f"{name}F || 20 kOhm")
    ax.set_xlabel("step at the input (V)")
    ax.set_ylabel("settling to 1 mV (us)")
    ax.set_title("Follower settling against step size, model, tt")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.text(0.01, 0.01, run, fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records", description=__doc__)
    parser.add_argument("folder", type=Path, help="the model bench's run folder (op.txt, mim.txt, cells.spice)")
    parser.add_argument("--temperature", type=float, default=27.0, help="the run's temperature in C")
    parser.add_argument("--out", type=Path, default=Path("build/records"), help="folder of the data files")
    parser.add_argument("--run", required=True, help="the run named in each PNG's footer")
    parser.add_argument("--noise-png", type=Path)
    parser.add_argument("--settling-png", type=Path)
    args = parser.parse_args(argv)
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        noise_record(args.folder, args.temperature, args.out / "noise_model.txt", args.out / "noise_shares.txt")
        steps, columns = settling_record(args.folder, args.out / "settling_model.txt")
        if args.settling_png:
            plot_settling(steps, columns, args.run, args.settling_png)
        if args.noise_png:
            sys.path.insert(0, str(op.ROOT / "doc"))
            import curves
            curves.plot_noise(args.folder / "noise_tran.txt", args.out / "noise_model.txt", "tt", "20p",
                              args.run, args.noise_png)
    except FAILURES + (getattr(sys.modules.get("curves"), "CurveError", OSError),) as error:
        print(f"model.records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
