"""Command bench model: the extracted core's operating point, the model built from it, and the
transistors' own loop at the same corner, printed as figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import equations as eq
from . import op
from .circuit import CircuitError
from .netlist import NetlistError, read_core

sys.path.insert(0, str(op.ROOT / "tools"))
import loop_margin  # noqa: E402

FREQUENCIES = 10 ** (np.arange(0, 9 * 50 + 1) / 50)  # the loop bench's ac dec 50 1 1g
NOISE_AT = 10e3
SETTLING_STEP = 1.0
SETTLING_LOAD = "20p"
FAILURES = (op.OpError, eq.ModelError, CircuitError, NetlistError, loop_margin.LoopError)


def environment():
    """(header, netlist, folder, temperature) from signoff's variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise op.OpError(f"{', '.join(missing)} unset: the model runs as signoff's command bench")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))


def transistor_runs(header, netlist, folder):
    """Run the loop and noise decks; write op.txt and mim.txt; return (rows, mims, wires)."""
    transistors, capacitors = read_core(netlist)
    live = [mos for mos in transistors if not mos.dummy]
    mims = [c for c in capacitors if c.c == 0.0]
    op.run_ngspice(op.loop_deck(header, netlist, live, mims), folder / "model_loop.sp", header)
    op.run_ngspice(op.noise_deck(header, netlist), folder / "model_noise.sp", header)
    rows, caps = op.op_rows(op.parse_printed(folder / "op_raw.txt"), live, mims)
    op.write_table(folder / "op.txt", op.OP_COLUMNS, rows)
    op.write_table(folder / "mim.txt", op.MIM_COLUMNS, caps)
    wires = [(eq.net(c.a), eq.net(c.b), c.c) for c in capacitors if c.c != 0.0]
    return op.read_op(folder / "op.txt", live), op.read_mims(folder / "mim.txt"), wires


def role_table(r, wires):
    """The devices of the signal path by role, for the run's log."""
    lines = ["role        fingers  ids/uA   gm/uS  gds/uS  gmb/uS  cgg/fF  cdd+cjd/fF"]
    for name, role in r.items():
        lines.append(f"{name:11s} {len(role.fingers):7d} {role.ids * 1e6:7.2f} {role.gm * 1e6:7.1f} "
                     f"{role.gds * 1e6:7.3f} {role.gmb * 1e6:7.1f} {(role.cgg + role.cgsol + role.cgdol) * 1e15:7.1f} "
                     f"{(role.cdd + role.cjd + role.cgdol) * 1e15:10.1f}")
    lines.append(f"wires: {len(wires)} extracted capacitances, {sum(c for _, _, c in wires) * 1e15:.1f} fF in all")
    return "\n".join(lines)


def main():
    try:
        header, netlist, folder, temperature = environment()
        rows, mims, wires = transistor_runs(header, netlist, folder)
        r = eq.roles(rows)
        print(role_table(r, wires), file=sys.stderr)
        loop_margin.check_dc_closed(loop_margin.read_dc_error_mv(folder / "loop_dc.txt"))

        figures, errors = {}, []
        for name, cl in op.LOADS.items():
            load = eq.Load(cl)
            circuit = eq.follower(r, wires, mims, load)
            model = loop_margin.figures(FREQUENCIES, eq.loop_gain(circuit, FREQUENCIES))
            transistors = loop_margin.figures(*loop_margin.read_return_ratio(folder / f"loop_gain_{name}.txt"))
            figures[f"pm_model_{name}"] = model["pm_deg"]
            figures[f"pm_tran_{name}"] = transistors["pm_deg"]
            errors.append(abs(model["pm_deg"] - transistors["pm_deg"]))
            if name == SETTLING_LOAD:
                figures["gain_db_model"] = model["gain_db"]
                figures["ugf_mhz_model"] = model["ugf_mhz"]
                figures["settle_us_model"] = eq.settle(circuit, r, mims, load, SETTLING_STEP) * 1e6
                figures["vos_sigma_mv_model"] = eq.offset_sigma(circuit, r, eq.mismatch_coefficients())[0] * 1e3
        figures["pm_err_deg"] = max(errors)

        noise_load = eq.Load(20e-12, rin=50.0)
        noise_circuit = eq.follower(r, wires, mims, noise_load)
        en, _ = eq.input_noise(noise_circuit, r, noise_load, [NOISE_AT], temperature)
        f_tran, en_tran = op.read_noise(folder / "noise_tran.txt")
        figures["en_nv_model"] = float(en[0]) * 1e9
        figures["en_nv_tran"] = float(np.interp(math.log10(NOISE_AT), np.log10(f_tran), en_tran)) * 1e9
        figures["gm1_us"] = eq.gm1(r) * 1e6
        figures["rout1_mohm"] = eq.rout1(r) / 1e6
        figures["gain_db_hand"] = 20 * math.log10(eq.dc_gain(r, eq.Load(20e-12)))
        figures["ugf_mhz_hand"] = eq.ugf_hand(r, mims) / 1e6
        figures["mirror_pole_mhz"] = eq.mirror_pole(r, wires) / 1e6
    except FAILURES as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
