"""Drawing helpers shared by the layout scripts."""

import math
import os
import re
import sys
from dataclasses import dataclass, field

import gdstk

# layers (number, datatype); text on datatype 25 of the same metal
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1, MIM, VMIM = (125, 0), (126, 0), (36, 0), (129, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]

GRID = 0.005
MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
FINGER_W = (0.30, 10.0)
MIN_L = {"n": 0.45, "p": 0.40}

# finger and strip geometry (um)
GATE_GAP = 0.19          # strip centre to gate edge: 0.16 contact, 0.11 to the gate
END = 0.15               # strip centre to the end of its active
BREAK = 0.70             # active to active where neighbouring strips differ in net
STRIP_M1 = 0.16          # Metal1 on the contacts, as the kit's PCell draws it
VIA_M1 = 0.26            # where a strip takes Via1
WIRE_M2 = 0.20
TRACK = 0.20
PITCH = 0.80             # track pitch: 0.6 um between neighbours keeps their coupling low
FIRST_TRACK = 1.00       # active edge to the first track's centre
RAIL = (-2.20, -0.60)    # rail Metal1, below the active
TAP = (-1.90, -0.90)     # tap active under the rail


def snap(value):
    return round(value / GRID) * GRID


# ---- schematic ----

UNITS = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not found:
        raise SystemExit(f"layout: {text!r} is not a number")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


PORT_ORDER = {}


def read_subcircuits(path, found=None):
    """{name: [(instance, nodes, model, params)]} from a SPICE file and the files it includes."""
    found = {} if found is None else found
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"[;$]", raw, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".include":
            read_subcircuits(path.parent / words[1].strip("'\""), found)
        elif words[0] == ".subckt":
            current = found.setdefault(words[1], [])
            PORT_ORDER[words[1]] = [word for word in words[2:] if "=" not in word]
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xcmr":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current.append((words[0], plain[:-1], plain[-1], params))
    return found


@dataclass
class Device:
    name: str
    model: str
    w: float = 0.0
    l: float = 0.0
    ng: int = 1




def devices_under(schematic, top):
    """Every leaf device under top in a schematic and the files it includes, by instance name, W and L in um."""
    subcircuits = read_subcircuits(schematic)
    if top not in subcircuits:
        raise SystemExit(f"layout: no .subckt {top} in {schematic}")
    devices = {}

    def walk(cell):
        for name, _, model, params in subcircuits[cell]:
            if model in subcircuits:
                walk(model)
                continue
            if name in devices:
                raise SystemExit(f"layout: two devices named {name} under {top}")
            device = Device(name, model)
            if model in MOS_MODELS or model in ("cap_cmim", "rppd"):
                device.w = number(params["w"]) * 1e6
                device.l = number(params["l"]) * 1e6
                device.ng = int(number(params.get("ng", "1")))
            devices[name] = device

    walk(top)
    return devices


# ---- drawing ----

class Drawing:
    def __init__(self, top):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(top)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            return
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def write(self, gds, width, height, budget):
        """The GDS, with a warning when the drawing is over its budget."""
        if width > budget[0] or height > budget[1]:
            print(f"{self.cell.name}: warning: drawn {width:.1f} x {height:.1f} um, over {budget[0]:g} x {budget[1]:g} um",
                  file=sys.stderr)
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(gds)
        print(f"{os.path.relpath(gds)}: {width:.1f} x {height:.1f} um")

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """An array of square cuts inside a box, centred, at least margin from its edges."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin - size) // pitch) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) // pitch) + 1)
        left = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, x0, y0, x1, y1):
        """Vias from metal index lower to lower + 1 over a box that both metals cover."""
        self.cuts(VIAS[lower], x0, y0, x1, y1, 0.19, 0.31, 0.05)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metal pads and vias from metal index lower up to upper over one box."""
        for index in range(lower, upper + 1):
            self.box(METALS[index], x0, y0, x1, y1)
        for index in range(lower, upper):
            self.via(index, x0, y0, x1, y1)


# ---- rows of fingers ----

@dataclass
class Finger:
    device: str           # None for a dummy
    gate: str
    left: str
    right: str
    w: float
    l: float


@dataclass
class Strip:
    net: str
    x: float
    w: float


@dataclass
class Track:
    net: str
    y: float
    xs: list = field(default_factory=list)
    room: tuple = (-math.inf, math.inf)     # local x that its Metal3 may reach, spacing included


class Row:
    """Fingers side by side on one rail: gates, straps and tracks on one side, the tap rail on the other.

    Local y runs from the rail (below 0) through the active (0 to W) to the tracks. A strip on the rail's
    net drops to the rail in Metal1; every other strip rises in Metal2 to its net's track in Metal3.
    With to_tracks, a narrower finger stands at the tracks' side of the active, so its strips and gate
    rise the least. With packed, each track, in the order given, takes the lowest height that is free
    over its own span, so that nets at the two ends of a row can share a height.
    """

    def __init__(self, name, kind, fingers, rail, tracks, facing, to_tracks=False, packed=False):
        self.name, self.kind, self.rail, self.facing, self.to_tracks = name, kind, rail, facing, to_tracks
        self.strips, self.gates, self.islands = [], [], []
        x = 0.0
        for finger in fingers:
            if not self.strips or self.strips[-1].net != finger.left or self.strips[-1].w != finger.w:
                if self.strips:
                    self.islands[-1][1] = self.strips[-1].x + END
                    x = self.strips[-1].x + 2 * END + BREAK
                self.islands.append([x, None, finger.w])
                self.strips.append(Strip(finger.left, x + END, finger.w))
            left = self.strips[-1].x + GATE_GAP
            self.gates.append((finger, left))
            self.strips.append(Strip(finger.right, left + finger.l + GATE_GAP, finger.w))
        self.islands[-1][1] = self.strips[-1].x + END
        self.length = self.islands[-1][1]
        self.w = max(finger.w for finger in fingers)
        if packed:
            self.tracks = self.packed(tracks)
        else:
            self.tracks = [Track(net, self.w + FIRST_TRACK + i * PITCH) for i, net in enumerate(tracks)]
        self.reach = max(track.y for track in self.tracks) + TRACK / 2 if self.tracks else self.w + 0.6
        nets = {strip.net for strip in self.strips} | {finger.gate for finger in fingers}
        missing = nets - set(tracks) - {rail}
        if missing:
            raise SystemExit(f"layout: row {name} has no track for {', '.join(sorted(missing))}")
        self.rail_x = [0.0, self.length]
        self.x0 = self.y0 = 0.0

    def track(self, net):
        return next(track for track in self.tracks if track.net == net)

    def gate_runs(self):
        """[net, x0, x1, w, [(left, l)]] for each run of neighbouring gates of one net and width."""
        runs = []
        for finger, left in self.gates:
            if runs and runs[-1][0] == finger.gate and runs[-1][3] == finger.w and left - runs[-1][2] < 1.0:
                runs[-1][2] = left + finger.l
                runs[-1][4].append((left, finger.l))
            else:
                runs.append([finger.gate, left, left + finger.l, finger.w, [(left, finger.l)]])
        return runs

    def packed(self, nets):
        """Tracks at the lowest free height over each net's span, the span widened by half the Metal3 space."""
        spans = {net: [] for net in nets}
        for strip in self.strips:
            if strip.net in spans:
                spans[strip.net].append(strip.x)
        for net, _, _, _, gates in self.gate_runs():
            if net in spans:
                left, length = gates[len(gates) // 2]
                spans[net].append(left + length / 2)
        heights, placed = [], []
        for net in nets:
            low, high = min(spans[net]) - 0.5, max(spans[net]) + 0.5
            grow = max(0.0, 1.4 - (high - low)) / 2
            low, high = low - grow, high + grow
            level = 0
            while level < len(heights) and any(low < b and a < high for a, b in heights[level]):
                level += 1
            if level == len(heights):
                heights.append([])
            heights[level].append((low, high))
            placed.append((Track(net, self.w + FIRST_TRACK + level * PITCH), level, low, high))
        for track, level, low, high in placed:
            track.room = (max([b for a, b in heights[level] if b <= low] + [-math.inf]),
                          min([a for a, b in heights[level] if a >= high] + [math.inf]))
        return [track for track, _, _, _ in placed]

    def base(self, w):
        """Local y of the lower edge of a finger w wide."""
        return self.w - w if self.to_tracks else 0.0

    # global coordinates: facing +1 puts the tracks above the active, -1 below
    def gx(self, x):
        return self.x0 + x

    def gy(self, y):
        return self.y0 + self.facing * y

    def top(self):
        return self.gy(self.reach) if self.facing > 0 else self.gy(RAIL[0])

    def bottom(self):
        return self.gy(RAIL[0]) if self.facing > 0 else self.gy(self.reach)

    def extent_up(self):
        return self.reach if self.facing > 0 else -RAIL[0]

    def extent_down(self):
        return -RAIL[0] if self.facing > 0 else self.reach

    def box(self, drawing, layer, x0, y0, x1, y1):
        drawing.box(layer, self.gx(x0), self.gy(y0), self.gx(x1), self.gy(y1))

    def well_box(self):
        """NWell over the actives and the tap, 0.62 past each."""
        return (self.gx(-0.62), min(self.gy(TAP[0] - 0.62), self.gy(self.w + 0.62)),
                self.gx(self.length + 0.62), max(self.gy(TAP[0] - 0.62), self.gy(self.w + 0.62)))

    def draw(self, drawing):
        for x0, x1, w in self.islands:
            self.box(drawing, ACTIV, x0, self.base(w), x1, self.base(w) + w)
        if self.kind == "p":
            self.box(drawing, PSD, -0.18, -0.40, self.length + 0.18, self.w + 0.60)

        # gates
        for finger, left in self.gates:
            base = self.base(finger.w)
            self.box(drawing, GATPOLY, left, base - 0.18, left + finger.l, base + finger.w + 0.18)
        for net, x0, x1, w, gates in self.gate_runs():
            w = self.base(w) + w
            self.box(drawing, GATPOLY, x0, w + 0.18, x1, w + 0.48)
            for left, length in gates:
                drawing_cuts_x(self, drawing, left + 0.07, left + length - 0.07, w + 0.25)
            self.box(drawing, M1, x0, w + 0.20, x1, w + 0.46)
            if net == self.rail:
                self.tie_to_rail(drawing, x0, x1, w)
                continue
            left, length = gates[len(gates) // 2]
            centre = left + length / 2
            self.box(drawing, M2, centre - WIRE_M2 / 2, w + 0.185, centre + WIRE_M2 / 2, self.track(net).y + 0.145)
            self.box(drawing, V1, centre - 0.095, w + 0.235, centre + 0.095, w + 0.425)
            self.via2(drawing, net, centre)

        # source and drain strips
        for strip in self.strips:
            x, base = strip.x, self.base(strip.w)
            contacts = max(1, int((strip.w - 0.14 - 0.16) // 0.34) + 1)
            first = base + strip.w / 2 - ((contacts - 1) * 0.34 + 0.16) / 2
            for i in range(contacts):
                self.box(drawing, CONT, x - 0.08, first + i * 0.34, x + 0.08, first + i * 0.34 + 0.16)
            if strip.net == self.rail:
                self.box(drawing, M1, x - STRIP_M1 / 2, RAIL[1], x + STRIP_M1 / 2, base + strip.w)
                continue
            self.box(drawing, M1, x - STRIP_M1 / 2, base, x + STRIP_M1 / 2, base + strip.w)
            # two vias at the track end of the strip; Metal2 over the rest of the finger would only add load
            vias = [base + strip.w / 2] if strip.w < 1.0 else [base + strip.w - 0.25, base + strip.w - 0.75]
            low = min(vias)
            self.box(drawing, M1, x - VIA_M1 / 2, low - 0.15, x + VIA_M1 / 2, max(vias) + 0.15)
            for y in vias:
                self.box(drawing, V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.box(drawing, M2, x - WIRE_M2 / 2, low - 0.145, x + WIRE_M2 / 2, self.track(strip.net).y + 0.145)
            self.via2(drawing, strip.net, x)

        # tap and rail
        self.box(drawing, ACTIV, 0, TAP[0], self.length, TAP[1])
        if self.kind == "n":
            self.box(drawing, PSD, -0.10, TAP[0] - 0.10, self.length + 0.10, TAP[1] + 0.10)
        drawing.cuts(CONT, self.gx(0), min(self.gy(TAP[0]), self.gy(TAP[1])), self.gx(self.length),
                     max(self.gy(TAP[0]), self.gy(TAP[1])), 0.16, 0.24, 0.12)

    def tie_to_rail(self, drawing, x0, x1, w):
        """A dummy's gate strap joins the rail-net strips on either side of it, which run down to the rail."""
        ends = [self.strips[0], self.strips[-1]]
        beside = [strip for strip in ends if x0 - 0.5 < strip.x < x0 or x1 < strip.x < x1 + 0.5]
        if not beside:
            raise SystemExit(f"layout: row {self.name}: a dummy away from the row's ends")
        for strip in beside:
            if strip.net != self.rail:
                raise SystemExit(f"layout: row {self.name}: a dummy beside a {strip.net} strip")
            self.box(drawing, M1, strip.x - STRIP_M1 / 2, 0, strip.x + STRIP_M1 / 2, w + 0.46)
            self.box(drawing, M1, min(strip.x, x0), w + 0.20, max(strip.x, x1), w + 0.46)

    def via2(self, drawing, net, x):
        track = self.track(net)
        track.xs.append(self.gx(x))
        self.box(drawing, V2, x - 0.095, track.y - 0.095, x + 0.095, track.y + 0.095)

    def draw_wires(self, drawing):
        """Tracks and rail, once every trunk has said how far they reach."""
        self.box(drawing, M1, min(self.rail_x), RAIL[0], max(self.rail_x), RAIL[1])
        for track in self.tracks:
            if not track.xs:
                raise SystemExit(f"layout: row {self.name}: track {track.net} reaches nothing")
            y, x0, x1 = self.gy(track.y), min(track.xs) - 0.20, max(track.xs) + 0.20
            grow = max(0.0, 0.8 - (x1 - x0)) / 2       # Metal3 area at least 0.144 um2
            drawing.box(M3, x0 - grow, y - TRACK / 2, x1 + grow, y + TRACK / 2)


def drawing_cuts_x(row, drawing, x0, x1, y):
    """Gate contacts along the poly bar over one finger."""
    count = max(1, int((x1 - x0 - 0.16) // 0.36) + 1)
    left = (x0 + x1) / 2 - ((count - 1) * 0.36 + 0.16) / 2
    for i in range(count):
        row.box(drawing, CONT, left + i * 0.36, y, left + i * 0.36 + 0.16, y + 0.16)


class Fingers:
    """Hands out the fingers of each schematic MOS and checks at the end that all were placed."""

    def __init__(self, devices, terminals, schematic):
        self.devices, self.terminals, self.schematic, self.used = devices, terminals, schematic, {}

    def device(self, name):
        if name not in self.devices:
            raise SystemExit(f"layout: the layout places {name}, which {self.schematic.name} and its children lack")
        device = self.devices[name]
        if device.model not in MOS_MODELS:
            raise SystemExit(f"layout: {name} is a {device.model}, not a MOS")
        return device

    def size(self, name):
        device = self.device(name)
        w, l = snap(device.w / device.ng), snap(device.l)
        if not FINGER_W[0] <= w <= FINGER_W[1] or not MIN_L[MOS_MODELS[device.model]] <= l <= 10:
            raise SystemExit(f"layout: {name} has fingers of {w:g} x {l:g} um, outside the kit's range")
        return w, l

    def count(self, name):
        return self.device(name).ng

    def take(self, name, count, drain_first=False):
        """count fingers of name, strips alternating source and drain (or drain first)."""
        self.used[name] = self.used.get(name, 0) + count
        if self.used[name] > self.count(name):
            raise SystemExit(f"layout: {name} has {self.count(name)} fingers; the layout asks for {self.used[name]}")
        drain, gate, source = self.terminals[name]
        w, l = self.size(name)
        ends = [drain, source] if drain_first else [source, drain]
        return [Finger(name, gate, ends[i % 2], ends[(i + 1) % 2], w, l) for i in range(count)]

    def units(self, name, size=2):
        """All fingers of name in units of size (source, drain, source), the last unit maybe shorter."""
        left, units = self.count(name) - self.used.get(name, 0), []
        while left > 0:
            units.append(self.take(name, min(size, left)))
            left -= size
        return units

    def dummy(self, like, rail):
        w, l = self.size(like)
        return Finger(None, rail, rail, rail, w, l)

    def capacitor(self, name):
        if name not in self.devices or self.devices[name].model != "cap_cmim":
            raise SystemExit(f"layout: the layout places the cap_cmim {name}, which {self.schematic.name} lacks")
        self.used[name] = 1
        return self.devices[name]

    def check(self):
        mos = {name for name, device in self.devices.items() if device.model in MOS_MODELS}
        unplaced = sorted(name for name in self.devices if name not in self.used)
        if unplaced:
            raise SystemExit(f"layout: devices of the schematic that the layout does not place: {', '.join(unplaced)}")
        short = sorted(name for name in mos if self.used.get(name) != self.count(name))
        if short:
            raise SystemExit(f"layout: not every finger of {', '.join(short)} is placed")


def rows_needed(total, pitch, longest, even=True):
    rows = max(1, math.ceil(total * pitch / longest))
    return rows + (rows % 2 if even else 0)


def interleave(fingers, a, b, rail, longest):
    """Two matched devices in units of two fingers, ABAB over BABA, a dummy at each end of each row."""
    units_a, units_b = fingers.units(a), fingers.units(b)
    w, l = fingers.size(a)
    if fingers.size(b) != (w, l):
        raise SystemExit(f"layout: {a} and {b} are interleaved and need equal fingers")
    total = fingers.count(a) + fingers.count(b)
    rows = min(rows_needed(total + 4, l + 2 * GATE_GAP, longest), len(units_a + units_b))
    per_row = [len(units_a + units_b) // rows + (1 if i < len(units_a + units_b) % rows else 0) for i in range(rows)]
    result = []
    for index, count in enumerate(per_row):
        order, row = ([units_a, units_b] if index % 2 == 0 else [units_b, units_a]), []
        for k in range(count):
            pool = order[k % 2] if order[k % 2] else order[(k + 1) % 2]
            row += pool.pop(0)
        result.append([fingers.dummy(a, rail)] + row + [fingers.dummy(a, rail)])
    return result


def spread(fingers, name, longest):
    """One wide device as parallel rows of at most longest um (the LVS merges them)."""
    w, l = fingers.size(name)
    rows = min(rows_needed(fingers.count(name), l + 2 * GATE_GAP, longest), fingers.count(name))
    counts = [fingers.count(name) // rows + (1 if i < fingers.count(name) % rows else 0) for i in range(rows)]
    return [fingers.take(name, count) for count in counts]


def stack(rows, top, right=None, centre=None):
    """Rows top to bottom from y = top, each (row, gap below it), ending at x = right or centred on centre."""
    y = top
    for row, gap in rows:
        row.y0 = y - row.extent_up()
        row.x0 = right - row.length if right is not None else centre - row.length / 2
        y = row.y0 - row.extent_down() - gap
    return y


def zone(start, nets):
    """Trunk positions from x = start rightwards: {net: (x, width)} and the zone's end."""
    found, x = {}, start
    for net in nets:
        width = 2.0 if net in ("vdda", "vss") else TRACK
        found[net] = (x + width / 2, width)
        x += width + (0.6 if width > 1 else 1.0)
    return found, x


def trunk(drawing, net, x, width, rows, reach=()):
    """A Metal4 trunk at x joining the net's tracks and rails in rows, and reaching the y values given."""
    ys = list(reach)
    for row in rows:
        tracks = [track for track in row.tracks if track.net == net]
        if not tracks and row.rail != net:
            raise SystemExit(f"layout: trunk {net} meets row {row.name}, which has no {net}")
        for track in tracks:
            y = row.gy(track.y)
            track.xs.append(x)
            drawing.box(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            ys.append(y)
        if row.rail == net:
            row.rail_x.append(x - row.x0 - width / 2 - 0.3)
            row.rail_x.append(x - row.x0 + width / 2 + 0.3)
            low, high = sorted((row.gy(RAIL[0]), row.gy(RAIL[1])))
            drawing.stack(0, 3, x - width / 2, low + 0.1, x + width / 2, high - 0.1)
            ys += [low, high]
    drawing.box(M4, x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)
    return min(ys), max(ys)


def tie_strip(drawing, x0, y0, x1, y1):
    """A substrate tie: P+ active under Metal1, contacted along its length."""
    drawing.box(ACTIV, x0, y0, x1, y1)
    drawing.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    drawing.cuts(CONT, x0, y0, x1, y1, 0.16, 0.24, 0.12)
    drawing.box(M1, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)


def tie_ring(drawing, rows, above=None):
    """Substrate ties around a group of NMOS rows: their rails, a column at each end, and a strip above if asked."""
    left = min(row.x0 for row in rows) - 2.0
    right = max(row.x0 + row.length for row in rows) + 2.0
    rails = [y for row in rows for y in (row.gy(RAIL[0]), row.gy(RAIL[1]))]
    low, high = min(rails), max(rails)
    top = high
    if above is not None:
        tie_strip(drawing, left - 0.5, above, right + 0.5, above + 1.0)
        high, top = above - 0.5, above + 0.5
    for x in (left, right):
        tie_strip(drawing, x - 0.5, low + 0.3, x + 0.5, high - 0.3)
        drawing.box(M1, x - 0.8, low, x + 0.8, top)
    for row in rows:
        row.rail_x += [left - row.x0, right - row.x0]
    return left - 0.5, low, right + 0.5, max(high, top)


def capacitor(drawing, device, x0, y0):
    """A cap_cmim as the kit's PCell draws it: MIM, Vmim array, TopMetal1 top plate, Metal5 bottom plate."""
    w, l = snap(device.w), snap(device.l)
    drawing.box(MIM, x0, y0, x0 + w, y0 + l)
    drawing.box(M5, x0 - 0.6, y0 - 0.6, x0 + w + 0.6, y0 + l + 0.6)
    drawing.box(TM1, x0 - 0.04, y0 - 0.04, x0 + w + 0.04, y0 + l + 0.04)
    drawing.cuts(VMIM, x0, y0, x0 + w, y0 + l, 0.42, 0.84, 0.38)
    return w, l


def top_plate_tab(drawing, x_plate, x_trunk, y):
    """A TopMetal1 tab from a top plate's edge to a trunk, down through a Metal5 island."""
    drawing.box(TM1, min(x_plate, x_trunk - 1.5), y - 1.5, max(x_plate, x_trunk + 1.5), y + 1.5)
    drawing.cuts(TV1, x_trunk - 0.63, y - 0.63, x_trunk + 0.63, y + 0.63, 0.42, 0.42, 0.0)
    drawing.box(M5, x_trunk - 1.2, y - 1.2, x_trunk + 1.2, y + 1.2)
    drawing.cuts(V4, x_trunk - 0.15, y - 1.1, x_trunk + 0.15, y + 1.1, 0.19, 0.31, 0.05)


def bottom_plate_tab(drawing, x_plate, x_trunk, y):
    """A Metal5 tab from a bottom plate's edge to a trunk."""
    drawing.box(M5, min(x_plate, x_trunk - 0.6), y - 1.5, max(x_plate, x_trunk + 0.6), y + 1.5)
    drawing.cuts(V4, x_trunk - 0.15, y - 1.4, x_trunk + 0.15, y + 1.4, 0.19, 0.31, 0.05)


def mirror_finger(finger):
    return Finger(finger.device, finger.gate, finger.right, finger.left, finger.w, finger.l)


# ---- kit standard cells (power_down) ----

def kit_cell(fingers, name, gds):
    """The kit's cell for a schematic instance, read from the kit's GDS and counted as placed."""
    if name not in fingers.devices:
        raise SystemExit(f"layout: the layout places {name}, which {fingers.schematic.name} and its children lack")
    model = fingers.devices[name].model
    if not gds.is_file():
        raise SystemExit(f"layout: no kit GDS at {gds}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    if model not in cells:
        raise SystemExit(f"layout: {name} is a {model}, which {gds.name} lacks")
    fingers.used[name] = 1
    return cells[model]


def place_cell(drawing, cell, x, y):
    """A reference to cell at (x, y), the cell and its children added to the library once."""
    known = {other.name for other in drawing.library.cells}
    for needed in [cell] + cell.dependencies(True):
        if needed.name not in known:
            drawing.library.add(needed)
    drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))


def cell_pins(cell, x, y):
    """{pin: (x0, y0, x1, y1)}, the Metal1 pin shape under each pin text of a cell placed at (x, y)."""
    pins = {}
    for text in cell.labels:
        if (text.layer, text.texttype) != (M1[0], 25):
            continue
        for shape in cell.polygons:
            (x0, y0), (x1, y1) = shape.bounding_box()
            if (shape.layer, shape.datatype) == (M1[0], 2) and x0 <= text.origin[0] <= x1 and y0 <= text.origin[1] <= y1:
                pins[text.text] = (x + x0, y + y0, x + x1, y + y1)
    return pins


def cell_extent(cell, layer, x, y):
    """The box around a cell's shapes on one layer, placed at (x, y)."""
    boxes = [shape.bounding_box() for shape in cell.polygons if (shape.layer, shape.datatype) == layer]
    if not boxes:
        raise SystemExit(f"layout: {cell.name} has nothing on layer {layer}")
    return (x + min(b[0][0] for b in boxes), y + min(b[0][1] for b in boxes),
            x + max(b[1][0] for b in boxes), y + max(b[1][1] for b in boxes))

# ---- rppd resistors, Metal4 columns and Metal5 straps (bias.py) ----

SALBLOCK, POLYRES, EXTBLOCK = (28, 0), (128, 0), (111, 0)
SAL = 0.20               # SalBlock past the body
HEAD = 0.43              # head poly past the SalBlock, contact 0.20 in
BLOCK = 0.18             # pSD and EXTBlock past the poly
LIFT = 0.20              # bends at the head end stand off the SalBlock edge, as in the kit's PCell
PAD = 0.60               # via stack under a head


@dataclass
class Resistor:
    """An rppd of b + 1 stripes with both heads at the bottom and a dummy stripe on either side.

    x0, y0 is the lower left corner of all it covers. A pad of Metal1 to Metal4 sits under each head and
    under each dummy's strap, which joins the dummy's two heads.
    """
    name: str
    nets: tuple
    w: float
    l: float
    b: int
    ps: float
    x0: float = 0.0
    y0: float = 0.0

    def __post_init__(self):
        self.w, self.ps = snap(self.w), snap(self.ps)
        if self.b % 2 == 0:
            raise SystemExit(f"layout: {self.name} has b={self.b}; an odd b keeps both heads at one end")
        if self.w < 0.5 or self.l < 0.5 or self.ps < 0.18:
            raise SystemExit(f"layout: {self.name} is {self.w:g} x {self.l:g} um with ps {self.ps:g}, under the kit's rppd")
        self.pitch = self.w + self.ps
        # the stripes' outer height, bends included, as the kit's PCell draws it for this l
        self.stripe = snap(self.l + (2 * self.b * self.w + LIFT * (self.b - 1)) / (self.b + 1))
        self.below = HEAD + 0.3 + PAD                      # head and pad under the body
        self.left = self.pitch + BLOCK + 0.8              # body's first stripe from x0
        self.width = self.left + (self.b + 2) * self.pitch + BLOCK + 0.8
        self.height = self.below + self.stripe + SAL + HEAD + BLOCK

    def origin(self):
        return self.x0 + self.left, self.y0 + self.below

    def pins(self):
        """(net, x, y) of the two head pads, the pad's centre under each outer stripe, towards the body."""
        x, y = self.origin()
        first, last = x + PAD / 2 + 0.02, x + self.b * self.pitch + self.w - PAD / 2 - 0.02
        return [(self.nets[0], first, y - self.below + PAD / 2), (self.nets[1], last, y - self.below + PAD / 2)]

    def straps(self):
        """(x, y) of the pads under the two dummies' straps."""
        x, y = self.origin()
        right = self.b * self.pitch + self.w + self.pitch + BLOCK + 0.45
        return [(x - self.pitch - BLOCK - 0.45, y - self.below + PAD / 2), (x + right, y - self.below + PAD / 2)]

    def draw(self, drawing):
        x0, y0 = self.origin()
        b, w, ps, pitch, height = self.b, self.w, self.ps, self.pitch, self.stripe

        def box(layer, xa, ya, xb, yb):
            drawing.box(layer, x0 + xa, y0 + ya, x0 + xb, y0 + yb)

        def head(x, y, s):
            """Head poly, contact bar and Metal1 beyond the SalBlock edge at y, on side s (+1 up)."""
            box(GATPOLY, x, y, x + w, y + s * HEAD)
            box(CONT, x + 0.07, y + s * SAL, x + w - 0.07, y + s * (SAL + 0.16))
            box(M1, x + 0.02, y + s * (SAL - 0.07), x + w - 0.02, y + s * HEAD)
            box(EXTBLOCK, x - BLOCK, y, x + w + BLOCK, y + s * (HEAD + BLOCK))
            box(PSD, x - BLOCK, y, x + w + BLOCK, y + s * (HEAD + BLOCK))

        # stripes and bends
        for i in range(b + 1):
            x = i * pitch
            box(POLYRES, x, 0 if i in (0, b) else LIFT, x + w, height)
            if i < b:
                y = height - w if i % 2 == 0 else LIFT
                box(POLYRES, x, y, x + pitch + w, y + w)
        right = b * pitch + w

        # heads down to their pads
        for _, x, y in self.pins():
            column = x - x0
            edge = (0.02, w - 0.02) if column < right / 2 else (right - w + 0.02, right - 0.02)
            box(M1, edge[0], -self.below + PAD, edge[1], -HEAD)
            box(M1, column - PAD / 2, -self.below, column + PAD / 2, -self.below + PAD)
            drawing.stack(0, 3, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        head(0, 0, -1)
        head(b * pitch, 0, -1)

        # dummies, a stripe on either side, both heads joined by a Metal1 strap outside
        for x, strap in ((-pitch, -pitch - BLOCK - 0.6), (right + ps, right + ps + w + BLOCK + 0.3)):
            box(POLYRES, x, 0, x + w, height + SAL)
            head(x, 0, -1)
            head(x, height + SAL, 1)
            for y in (-HEAD, height + 2 * SAL - 0.07):
                box(M1, min(x + 0.02, strap), y, max(x + w - 0.02, strap + 0.3), y + HEAD - SAL + 0.07)
            box(M1, strap, -self.below + PAD, strap + 0.3, height + SAL + HEAD)

        for x, y in self.straps():
            drawing.stack(0, 3, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

        # blocks over the body and both dummies
        left, end = -pitch - SAL, right + ps + w + SAL
        box(SALBLOCK, left, 0, end, height + SAL)
        box(EXTBLOCK, left, 0, end, height + SAL)
        box(PSD, -pitch - BLOCK, 0, right + ps + w + BLOCK, height + SAL)


class Columns:
    """Metal4 columns taken so far, each (x, width, y0, y1); finds the free x nearest a wish."""

    SPACE = 0.6

    def __init__(self):
        self.taken = []

    def free(self, x, width, y0, y1):
        return all(abs(x - xt) >= (width + wt) / 2 + self.SPACE or y1 + self.SPACE <= yt0 or yt1 + self.SPACE <= y0
                   for xt, wt, yt0, yt1 in self.taken)

    def take(self, wish, width, y0, y1, low, high, apart=()):
        """The free x nearest wish within low to high, for a column from y0 to y1, apart: (x, distance) to keep."""
        steps = int((high - low) / GRID) + 1
        for k in sorted(range(steps), key=lambda k: abs(low + k * GRID - wish)):
            x = snap(low + k * GRID)
            if self.free(x, width, y0, y1) and all(abs(x - xa) >= space for xa, space in apart):
                self.taken.append((x, width, y0, y1))
                return x
        return None

    def hold(self, x, width, y0, y1):
        self.taken.append((x, width, y0, y1))


def strap(drawing, xs, y, width=0.6):
    """A Metal5 strap at y across the columns at xs, with Via4 into each."""
    drawing.box(M5, min(xs) - width / 2, y - width / 2, max(xs) + width / 2, y + width / 2)
    for x in xs:
        drawing.box(M4, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        drawing.via(3, x - width / 2, y - width / 2, x + width / 2, y + width / 2)


def widen_strips(drawing, row):
    """Metal1 of a narrow finger's strips down towards the rail, for the least Metal1 area."""
    for strip in row.strips:
        if strip.w < 0.45 and strip.net != row.rail:
            base = row.base(strip.w)
            row.box(drawing, M1, strip.x - VIA_M1 / 2, base - 0.3, strip.x + VIA_M1 / 2, base + strip.w)
