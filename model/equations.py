"""The core's small-signal model: its devices by role, the folded cascode and second stage by their
equations, and the follower's loop, noise, offset and settling from the nodal equations of those roles."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import control
import numpy as np

from .circuit import Circuit

K_BOLTZMANN = 1.380649e-23

# Magic names a child's nets by its instance: xfc_tail is net tail of the folded cascode.
PREFIXES = ("xfc_", "xcs_")
# nets that carry signal; the others (supplies, bias lines, pd, the load's mid-supply) are AC grounds
SIGNAL_NETS = ("ins", "inp", "inn", "tail", "xa", "xb", "mi", "sa", "sb", "y", "out")

# role: (gate, the two channel nets) in the schematic's names
ROLES = {
    "pair_a": ("inp", {"xa", "tail"}),
    "pair_b": ("inn", {"xb", "tail"}),
    "tail": ("vbp", {"tail", "vdda"}),
    "sink_a": ("vbn", {"xa", "vss"}),
    "sink_b": ("vbn", {"xb", "vss"}),
    "casc_a": ("vbnc", {"xa", "y"}),
    "casc_b": ("vbnc", {"xb", "mi"}),
    "mirror_in": ("mi", {"sb", "vdda"}),
    "mirror_out": ("mi", {"sa", "vdda"}),
    "pcasc_in": ("vbpc", {"sb", "mi"}),
    "pcasc_out": ("vbpc", {"sa", "y"}),
    "driver": ("y", {"out", "vss"}),
    "load": ("vbp", {"out", "vdda"}),
    "clamp_y": ("pd", {"y", "vss"}),
    "clamp_xa": ("pd", {"xa", "vss"}),
}
INTRINSIC = ("cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
             "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb")
SUMMED = ("ids", "gm", "gmb", "gds", "cgsol", "cgdol", "cjs", "cjd", "sid") + INTRINSIC


class ModelError(Exception):
    """A device the model can't place, or a figure it can't find."""


def net(name):
    """A net of the extracted core in the schematic's name."""
    name = name.lower()
    for prefix in PREFIXES:
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


@dataclass
class Role:
    """The parallel fingers of one schematic device, oriented as they run, with their values summed."""
    name: str
    d: str
    g: str
    s: str
    b: str
    fingers: list = field(default_factory=list)
    values: dict = field(default_factory=dict)

    def __getattr__(self, key):
        try:
            return self.__dict__["values"][key]
        except KeyError:
            raise AttributeError(key) from None


def oriented(row):
    """(d, g, s, b) of a finger as PSP reports it: drain and source swap where sdint is -1."""
    d, g, s, b = (net(row[k]) for k in ("d", "g", "s", "b"))
    return (s, g, d, b) if row["sdint"] < 0 else (d, g, s, b)


def roles(rows):
    """{role: Role} from the operating-point rows; every finger must have exactly one role."""
    found = {}
    for row in rows:
        d, g, s, b = oriented(row)
        names = [name for name, (gate, channel) in ROLES.items() if gate == g and channel == {d, s}]
        if len(names) != 1:
            raise ModelError(f"{row['device']} ({row['d']} {row['g']} {row['s']} {row['b']}) has no role in the core")
        role = found.setdefault(names[0], Role(names[0], d, g, s, b))
        if (role.d, role.s, role.b) != (d, s, b):
            raise ModelError(f"{row['device']} runs as {d} {g} {s} {b}, the other fingers of {role.name} as "
                             f"{role.d} {role.g} {role.s} {role.b}")
        role.fingers.append(row)
        for key in SUMMED:
            role.values[key] = role.values.get(key, 0.0) + row[key]
    missing = [name for name in ROLES if name not in found]
    if missing:
        raise ModelError(f"the core has no {', '.join(missing)}")
    return {name: found[name] for name in ROLES}


# ---- the folded cascode -------------------------------------------------------------------------------

def gm1(r):
    """Input transconductance: one side of the pair, gm1 = gm(pair_a)."""
    return r["pair_a"].gm


def cascode_resistance(device, below):
    """Resistance into a cascode's drain over a resistance below its source: ro (1 + (gm + gmb) R) + R."""
    ro = 1 / device.gds
    return ro * (1 + (device.gm + device.gmb) * below) + below


def rout1(r):
    """Output resistance of the folded cascode at y: the PMOS cascode over the mirror, in parallel with
    the NMOS cascode over the sink, the pair and the clamp at xa."""
    up = cascode_resistance(r["pcasc_out"], 1 / r["mirror_out"].gds)
    xa = 1 / (r["pair_a"].gds + r["sink_a"].gds + r["clamp_xa"].gds)
    down = cascode_resistance(r["casc_a"], xa)
    return 1 / (1 / up + 1 / down + r["clamp_y"].gds)


def a1(r):
    """First-stage gain gm1 Rout1: the mirror adds the inn side's current at y."""
    return gm1(r) * rout1(r)


def node_capacitance(r, wires, node):
    """Capacitance from a net to every other net: its devices' diagonal terms and the wires at it."""
    total = 0.0
    for role in r.values():
        for terminal, diagonal in (("d", "cdd"), ("g", "cgg"), ("s", "css"), ("b", "cbb")):
            if getattr(role, terminal) == node:
                total += role.values[diagonal] + {"d": role.cjd + role.cgdol, "g": role.cgsol + role.cgdol,
                                                   "s": role.cjs + role.cgsol, "b": role.cjs + role.cjd}[terminal]
    total += sum(c for a, b, c in wires if node in (a, b) and a != b)
    return total


def c_xa(r, wires):
    """Capacitance at xa, besides Cc."""
    return node_capacitance(r, wires, "xa")


def c_y(r, wires):
    """Capacitance at y, besides Cy."""
    return node_capacitance(r, wires, "y")


def c_mi(r, wires):
    """Capacitance at the mirror's gate mi."""
    return node_capacitance(r, wires, "mi")


def mirror_pole(r, wires):
    """The mirror's pole gm(mirror_in) / (2 pi C_mi), in Hz."""
    return r["mirror_in"].gm / (2 * math.pi * c_mi(r, wires))


# ---- the second stage, compensation and load ----------------------------------------------------------

def stage2(r, load):
    """(gm2, R2): the driver's gm, and out's resistance with the load resistor."""
    return r["driver"].gm, 1 / (r["driver"].gds + r["load"].gds + 1 / load.rl)


def compensation(mims):
    """(Cc, Cy): the MIM from xa to out, and the MIM from y to vss."""
    found = {}
    for mim in mims:
        found[frozenset((net(mim["plus"]), net(mim["minus"])))] = mim["c"]
    try:
        return found[frozenset(("xa", "out"))], found[frozenset(("y", "vss"))]
    except KeyError:
        raise ModelError("the core needs a MIM from xa to out (Cc) and one from y to vss (Cy)") from None


@dataclass(frozen=True)
class Load:
    cl: float  # F, out to mid-supply
    rl: float = 20e3  # ohm, out to mid-supply
    rin: float = 1e3  # ohm, the input's source resistance


def dc_gain(r, load):
    """Open-loop gain A1 gm2 R2."""
    gm2, r2 = stage2(r, load)
    return a1(r) * gm2 * r2


def ugf_hand(r, mims):
    """Unity-gain frequency gm1 / (2 pi Cc), in Hz."""
    return gm1(r) / (2 * math.pi * compensation(mims)[0])


def slew_rate(r, mims, load):
    """The lesser of the tail current into Cc and the output load's current into CL, in V/s."""
    return min(r["tail"].ids / compensation(mims)[0], r["load"].ids / load.cl)


def linear_range(r):
    """The input error I_tail / gm1 at which the pair's linear current would reach the whole tail."""
    return r["tail"].ids / gm1(r)


# ---- nodal equations of the follower -------------------------------------------------------------------

def stamp(circuit, role):
    """A transistor's small-signal equations: i_d = gm vgs + gmb vbs + gds vds, and its charges."""
    t = {"d": role.d, "g": role.g, "s": role.s, "b": role.b}
    circuit.transconductance(t["d"], t["s"], t["d"], t["s"], role.gds)
    circuit.transconductance(t["d"], t["s"], t["g"], t["s"], role.gm)
    circuit.transconductance(t["d"], t["s"], t["b"], t["s"], role.gmb)
    for x in "dgsb":
        for y in "dgsb":
            value = role.values[f"c{x}{y}"]
            circuit.entry(t[x], t[y], c=value if x == y else -value)
    # overlaps and junctions, which PSP keeps outside its intrinsic matrix
    circuit.capacitor(t["g"], t["d"], role.cgdol)
    circuit.capacitor(t["g"], t["s"], role.cgsol)
    circuit.capacitor(t["d"], t["b"], role.cjd)
    circuit.capacitor(t["s"], t["b"], role.cjs)


def follower(r, wires, mims, load):
    """The follower's nodal equations: both stages, Cc and Cy, the extracted wires and the load."""
    circuit = Circuit(SIGNAL_NETS)
    for role in r.values():
        stamp(circuit, role)
    cc, cy = compensation(mims)
    circuit.capacitor("xa", "out", cc)
    circuit.capacitor("y", "vss", cy)
    for a, b, c in wires:
        circuit.capacitor(a, b, c)
    circuit.capacitor("out", "mid", load.cl)
    circuit.conductance("out", "mid", 1 / load.rl)
    circuit.conductance("ins", "inp", 1 / load.rin)
    return circuit


# the loop bench breaks the loop with a series source from out to inn carrying u; the source at ins is a ground
LOOP_BREAK = {"inn": ("out", 1.0), "ins": (None, 0.0)}
CLOSED = {"inn": ("out", 0.0), "ins": (None, 1.0)}
QUIET = {"inn": ("out", 0.0), "ins": (None, 0.0)}


def loop_gain(circuit, frequencies):
    """T = -v(out) / v(inn) with the loop broken at inn."""
    v = circuit.solve(frequencies, LOOP_BREAK, ["out", "inn"])
    return -v[:, 0] / v[:, 1]


def closed_loop(circuit, frequencies):
    """The follower's gain v(out) / v(ins)."""
    return circuit.solve(frequencies, CLOSED, ["out"])[:, 0]


def channel_transfer(circuit, role, frequencies):
    """v(out) in the follower for a unit current from a device's drain to its source through its channel."""
    return circuit.solve(frequencies, QUIET, ["out"], current=circuit.injection(role.s, role.d))[:, 0]


# ---- noise ---------------------------------------------------------------------------------------------

def drain_noise(role, frequencies):
    """A device's drain-current noise, white plus flicker: sum over fingers of Sid + Sfl / f^ef, in A^2/Hz."""
    f = np.asarray(frequencies)
    return sum(finger["sid"] + finger["sfl"] / f ** finger["lp_ef"] for finger in role.fingers)


def input_noise(circuit, r, load, frequencies, temperature):
    """(total, {role: share}) of the follower's input-referred noise density in V/rtHz: each device's
    drain noise through its transfer to out, and the source resistance, over the follower's gain."""
    gain = np.abs(closed_loop(circuit, frequencies))
    shares = {name: drain_noise(role, frequencies) * np.abs(channel_transfer(circuit, role, frequencies)) ** 2
              / gain ** 2 for name, role in r.items()}
    shares["rin"] = np.full(len(frequencies), 4 * K_BOLTZMANN * (temperature + 273.15) * load.rin)
    return np.sqrt(sum(shares.values())), shares


# ---- offset --------------------------------------------------------------------------------------------

def mismatch_coefficients(path=None):
    """The kit's mismatch parameters {name: value} (delvto in V um, factuo per sqrt(um^2), dw and dl in m)."""
    path = Path(path or Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")
    if not path.is_file():
        raise ModelError(f"{path}: the kit's mismatch file is missing")
    found = dict(re.findall(r"^\s*\.param\s+(sg13g2_hv_[np]mos_\w+_mm)\s*=\s*(\S+)", path.read_text(), re.M))
    wanted = [f"sg13g2_hv_{t}_{k}_mm" for t in ("nmos", "pmos") for k in ("delvto", "factuo", "dw", "dl")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return {name: float(found[name]) for name in wanted}


def finger_current_sigma(finger, coefficients):
    """Sigma of a finger's drain current from its own mismatch, in A: gm sigma(Vt), and ID times the
    mobility factor's, the width's and the length's relative sigmas."""
    kind = finger["kind"].replace("sg13_hv_", "")
    area_um2 = finger["w"] * finger["l"] * 1e12
    sigma_vt = coefficients[f"sg13g2_hv_{kind}_delvto_mm"] / math.sqrt(area_um2)
    sigma_beta = math.hypot(coefficients[f"sg13g2_hv_{kind}_factuo_mm"] / math.sqrt(area_um2),
                            coefficients[f"sg13g2_hv_{kind}_dw_mm"] / finger["w"],
                            coefficients[f"sg13g2_hv_{kind}_dl_mm"] / finger["l"])
    return math.hypot(finger["gm"] * sigma_vt, finger["ids"] * sigma_beta)


def offset_sigma(circuit, r, coefficients):
    """(sigma, {role: share}) of the input offset in V: each finger's current mismatch through its
    device's DC transfer to out, over the follower's DC gain."""
    gain = abs(closed_loop(circuit, [0.0])[0])
    shares = {}
    for name, role in r.items():
        h = abs(channel_transfer(circuit, role, [0.0])[0]) / gain
        shares[name] = h ** 2 * sum(finger_current_sigma(f, coefficients) ** 2 for f in role.fingers)
    return math.sqrt(sum(shares.values())), shares


# ---- settling ------------------------------------------------------------------------------------------

def linear_step(circuit, horizon, points=4001):
    """(t, v(out), final) of the follower's linear response to a 1 V step at ins; final is its DC gain."""
    t = np.linspace(0.0, horizon, points)
    response = control.step_response(circuit.state_space(CLOSED, "out"), T=t)
    final = closed_loop(circuit, [0.0])[0].real
    return response.time, np.asarray(response.outputs).reshape(-1), final


def settling_time(t, v, final, amplitude, tolerance):
    """The time after which the step response, scaled to amplitude, stays within tolerance of final."""
    error = np.abs(v - final) * amplitude / abs(final)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) and outside[-1] == len(t) - 1:
        raise ModelError(f"the step has not settled to {tolerance:g} V within {t[-1]:g} s")
    return float(t[outside[-1] + 1]) if len(outside) else 0.0


def settle(circuit, r, mims, load, step, tolerance=1e-3, horizon=4e-6):
    """Settling of a step to tolerance: slewing at the slew rate until the error falls to the pair's
    linear range, then the linear follower's settling from there."""
    t, v, final = linear_step(circuit, horizon)
    rate, linear = slew_rate(r, mims, load), linear_range(r)
    if step <= linear:
        return settling_time(t, v, final, step, tolerance)
    return (step - linear) / rate + settling_time(t, v, final, linear, tolerance)
