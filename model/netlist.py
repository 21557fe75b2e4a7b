"""The extracted core as the model sees it: its transistors, MIM capacitors and wire capacitances."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_TYPES = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    """The cells file has no core, or a line of it can't be read."""


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str  # sg13_hv_nmos or sg13_hv_pmos
    d: str
    g: str
    s: str
    b: str
    w: float  # m, one instance (a finger in the extracted netlist)
    l: float

    @property
    def dummy(self):
        """All four terminals on one net: it carries no signal."""
        return len({self.d, self.g, self.s, self.b}) == 1


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    c: float  # F; a MIM's value comes from the operating point, so it is 0 here


def number(text):
    """A SPICE number with an optional scale letter (1.9p, 6.25u, 1.05503e-14)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def subckt_lines(text, name):
    """The lines of .subckt name, continuations joined, comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise NetlistError(f".subckt {name} " + ("has no .ends" if found else "is not in the cells file"))


def parameters(words):
    """key=value words into a dict."""
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def read_core(path, name="core"):
    """(transistors, capacitors) of the core's subcircuit in a cells file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    transistors, capacitors = [], []
    for line in subckt_lines(path.read_text(), name):
        words = line.split()
        head = words[0].lower()
        try:
            if head.startswith("x") and len(words) >= 6 and words[5] in MOS_TYPES:
                p = parameters(words[6:])
                transistors.append(Mos(words[0], words[5], *words[1:5], number(p["w"]), number(p["l"])))
            elif head.startswith("x") and len(words) >= 4 and words[3] == "cap_cmim":
                capacitors.append(Capacitor(words[0], words[1], words[2], 0.0))
            elif head.startswith("c") and len(words) >= 4:
                capacitors.append(Capacitor(words[0], words[1], words[2], number(words[3])))
            else:
                raise NetlistError("an element the model doesn't know")
        except (KeyError, NetlistError) as error:
            raise NetlistError(f"{path}, {name}: can't read {line!r} ({error})") from None
    if not transistors:
        raise NetlistError(f"{path}: .subckt {name} has no sg13_hv transistor")
    return transistors, capacitors
