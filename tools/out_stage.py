"""Command bench out_stage: the class-AB output devices' drain currents at three input levels."""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import op  # noqa: E402
from model.netlist import NetlistError  # noqa: E402

CORE = "core_ab"
TOP = "xdut.xcore"
MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
OUTPUT = {"p": ("yp", "vdda"), "n": ("yn", "vss")}  # gate, rail
POINTS = ("mid", "low", "high")
LOW, HEADROOM = 0.3, 1.3  # V: the input range is 0.3 V to VDDA - 1.3 V
STEPS = 20               # of each DC sweep from mid-supply to an end
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*|\{.+\}")


class StageError(Exception):
    """The cells netlist has no output device, or a line of it can't be read, or a result is missing."""


@dataclass(frozen=True)
class Finger:
    path: str  # instance path below xdut.xcore, for example xab.xmp or x12
    kind: str

    def probe(self):
        return f"@n.{TOP}.{self.path}.n{self.kind}[ids]"


@dataclass(frozen=True)
class Point:
    vin: float
    vout: float
    load: float  # A, out to mid-supply
    pmos: float  # A, every finger of the output PMOS
    nmos: float


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)  # (place, text)


# ---- cells netlist ---------------------------------------------------------------------------------

def statements(path, within=()):
    """(place, text) of each statement of a netlist and of the files it includes, lower case: comments
    dropped, continuations joined. place is `file, line N`."""
    path = Path(path)
    if not path.is_file():
        raise StageError(f"{path}: no such netlist")
    if path.resolve() in within:
        raise StageError(f"{path} includes itself")
    found = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = re.sub(r"\s*=\s*", "=", raw.split(";", 1)[0].strip())
        place = f"{path}, line {number}"
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise StageError(f"{place}: a continuation with no statement before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip().lower())
        elif line.split()[0].lower() in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise StageError(f"{place}: .include names no file")
            found += statements(path.parent / name, within + (path.resolve(),))
        else:
            found.append((place, line.lower()))
    return found


def read_subckts(path):
    """{name: Subckt} of every definition; ngspice keeps the first of two, so this does too."""
    found, current = {}, None
    for place, line in statements(path):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StageError(f"{place}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise StageError(f"{place}: .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subckt(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise StageError(f"{place}: .ends with no .subckt")
            found.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.lines.append((place, line))
    if current is not None:
        raise StageError(f".subckt {current.name} has no .ends")
    return found


def element(line):
    """(nodes, cell) of an instance or a two-terminal R or C; cell is None for the latter."""
    words = line.split()
    letter = words[0][0]
    if letter == "x":
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word)
        parameters = words[1 + len(positional):]
        if len(positional) < 2:
            raise StageError("an instance needs nodes and a cell")
        if any(not re.fullmatch(r"[^=]+=[^=]+", word) for word in parameters):
            raise StageError("the parameters after the cell are not all key=value")
        return positional[:-1], positional[-1]
    if letter in "rc":
        if len(words) < 4 or not VALUE.fullmatch(words[3]):
            raise StageError("a resistor or capacitor needs two nodes and a value")
        return words[1:3], None
    raise StageError("an element this bench doesn't read")


def output_fingers(path, top=CORE):
    """{"p": [Finger], "n": [Finger]}: the output devices' fingers under top, in netlist order.

    A PMOS finger has its gate on yp between out and vdda, an NMOS finger its gate on yn between out and
    vss, drain and source either way round. Subcircuits that top instantiates are searched too, with their
    ports on top's nets, so the schematic's xab.xmp is found as well as an extracted netlist's flat fingers.
    """
    subckts = read_subckts(path)
    if top not in subckts:
        raise StageError(f".subckt {top} is not in the cells netlist")
    found = {"p": [], "n": []}

    def walk(name, nets, prefix, stack):
        for place, line in subckts[name].lines:
            try:
                nodes, cell = element(line)
            except StageError as error:
                raise StageError(f"{place}, in {name}: can't read {line!r} ({error})") from None
            instance = line.split()[0]
            where = [nets.get(node, node if node == "0" else f"{prefix}{node}") for node in nodes]
            if cell in MOS:
                if len(nodes) != 4:
                    raise StageError(f"{place}, in {name}: can't read {line!r} (a transistor has four terminals)")
                polarity = MOS[cell]
                gate, rail = OUTPUT[polarity]
                d, g, s, _ = where
                if g == gate and {d, s} == {"out", rail}:
                    found[polarity].append(Finger(prefix + instance, cell))
            elif cell in subckts:
                if cell in stack:
                    raise StageError(f"{place}, in {name}: {cell} instantiates itself")
                ports = subckts[cell].ports
                if len(nodes) != len(ports):
                    raise StageError(f"{place}, in {name}: can't read {line!r} "
                                     f"({len(nodes)} nodes, {cell} has {len(ports)} ports)")
                walk(cell, dict(zip(ports, where)), f"{prefix}{instance}.", stack + (cell,))

    walk(top, {port: port for port in subckts[top].ports}, "", (top,))
    for polarity, (gate, rail) in OUTPUT.items():
        if not found[polarity]:
            kind = "PMOS" if polarity == "p" else "NMOS"
            raise StageError(f"{top} has no {kind} with its gate on {gate} between out and {rail}")
    return found


# ---- deck ------------------------------------------------------------------------------------------

def levels(vdd):
    """Input level of each point in V, at the supply vdd."""
    return {"mid": vdd / 2, "low": LOW, "high": vdd - HEADROOM}


def deck(header, netlist, fingers, vdd):
    """The follower's operating point at mid-supply, then each end of the range reached by a DC sweep from
    it, so that each step starts from its neighbour's solution; every point printed to out_POINT.txt."""
    probes = ["v(ins)", "v(out)", "i(vload)"] + [f.probe() for polarity in ("p", "n") for f in fingers[polarity]]
    level = levels(vdd)
    lines = ["* out_stage: drain currents of the output devices at three inputs",
             f".include {header}", f".include {netlist}", op.top_subckt("liege_buffer_ab"), "",
             "* supplies and run", "vdda vdda 0 {vdd}", "vss vss 0 0", "vddl vddl 0 {vddl}",
             "vrun runs 0 {vddl}", "rrun runs run 1k", "vmid mid 0 {vdd/2}", "",
             "* input through its source resistance", f"vin ins 0 {level['mid']:.6g}", "rin ins inp 1k", "",
             "* follower", "xdut vdda vddl vss inp out out run liege_buffer_ab", "",
             "* load, its current through vload", "cl out mid 20p", "rl out load 1k", "vload load mid 0", "",
             ".save " + " ".join(probes[3:]) + " v(ins) v(out) i(vload)", "",
             ".control", "op"]
    for index, name in enumerate(probes):
        lines.append(f"print {name} {'>' if index == 0 else '>>'} out_mid.txt")
    for point in ("low", "high"):
        lines.append(f"dc vin {level['mid']:.6g} {level[point]:.6g} {(level[point] - level['mid']) / STEPS:.6g}")
        for index, name in enumerate(probes):
            lines += [f"let last = {name}", "let value = last[length(last) - 1]",
                      f"echo {name} = $&value {'>' if index == 0 else '>>'} out_{point}.txt"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# ---- figures ---------------------------------------------------------------------------------------

def currents(printed, fingers, point):
    """The Point of one input level from its printed values."""
    def value(name):
        key = name.lower()
        if key not in printed:
            raise StageError(f"ngspice printed no {name} at the {point} point")
        if not math.isfinite(printed[key]):
            raise StageError(f"{name} is {printed[key]} at the {point} point")
        return printed[key]

    drain = {polarity: sum(value(f.probe()) for f in fingers[polarity]) for polarity in ("p", "n")}
    return Point(value("v(ins)"), value("v(out)"), value("i(vload)"), drain["p"], drain["n"])


def idle_pct(ends, quiescent):
    """The least current of the idle device over its own quiescent current, in %, over both ends.

    ends holds (PMOS, NMOS) drain currents at each end; quiescent holds them at mid-supply. At each end
    the idle device is the one that carries less.
    """
    for polarity, current in zip(("PMOS", "NMOS"), quiescent):
        if not current > 0:
            raise StageError(f"the {polarity} carries no quiescent current ({current:.3g} A)")
    shares = []
    for pmos, nmos in ends:
        if pmos < nmos:
            shares.append(pmos / quiescent[0])
        elif nmos < pmos:
            shares.append(nmos / quiescent[1])
        else:
            shares.append(min(pmos / quiescent[0], nmos / quiescent[1]))
    return 100 * min(shares)


def figures(points):
    """The bench's figures from {"mid": Point, "low": Point, "high": Point}."""
    mid, low, high = points["mid"], points["low"], points["high"]
    return {
        "iq_p_ua": mid.pmos * 1e6,
        "iq_n_ua": mid.nmos * 1e6,
        "iq_out_ua": mid.pmos * 1e6,
        "idle_pct": idle_pct([(low.pmos, low.nmos), (high.pmos, high.nmos)], (mid.pmos, mid.nmos)),
        "i_sink_ma": -low.load * 1e3,
        "i_source_ma": high.load * 1e3,
    }


def table(points, fingers):
    """The operating points for the run's log (no name = number lines, which signoff would read)."""
    lines = [f"output fingers: {len(fingers['p'])} PMOS ({fingers['p'][0].path} ...), "
             f"{len(fingers['n'])} NMOS ({fingers['n'][0].path} ...)",
             "point   in/V   out/V  load/mA  pmos/uA  nmos/uA"]
    for name, p in points.items():
        lines.append(f"{name:5s} {p.vin:6.3f} {p.vout:7.3f} {p.load * 1e3:8.3f} "
                     f"{p.pmos * 1e6:8.1f} {p.nmos * 1e6:8.1f}")
    return "\n".join(lines)


def environment():
    """(header, netlist, folder, vdd) from signoff's variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StageError(f"{', '.join(missing)} unset: out_stage runs as signoff's command bench")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise StageError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not 2 * LOW + HEADROOM < vdd < 10:
        raise StageError(f"SIGNOFF_VDD = {vdd} V leaves no input range")
    return (*(Path(os.environ[name]).resolve() for name in names[:3]), vdd)


def main():
    try:
        header, netlist, folder, vdd = environment()
        fingers = output_fingers(netlist)
        op.run_ngspice(deck(header, netlist, fingers, vdd), folder / "out_stage.sp", header)
        points = {point: currents(op.parse_printed(folder / f"out_{point}.txt"), fingers, point) for point in POINTS}
        print(table(points, fingers), file=sys.stderr)
        found = figures(points)
    except (StageError, NetlistError, op.OpError) as error:
        print(f"out_stage: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
