"""Assembles the liege-buffer macro from the drawn core, bias and power_down into build/gds/liege_buffer.gds."""

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from draw import M3, M4, M5, TM1, TV1, V3, Drawing, place_cell, snap

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "build" / "gds"
GDS = ROOT / "build" / "gds" / "liege_buffer.gds"
TOP = "liege_buffer"
BUDGET = (300.0, 260.0)

RAIL = 5.0               # Metal5 rails of vss (bottom edge) and vdda (top edge)
MARGIN = 3.0             # left edge to the core: the signal pins and the shields' tie to vss
GAP = 1.5                # core to the column of power_down and bias
PITCH = 2.0              # lane to lane
CLEAR = 1.5              # a lane to a block's edge
WIRE = 0.2
PAD = (2.0, 0.4)         # a signal pin, wider than its wire, so that Magic's LEF pin is the pad alone
SUPPLY_STRAP = 3.0
VDDL_RAIL = 4.0

# Lanes across the core's free Metal4 band, bottom to top. pd_b runs only between bias and power_down,
# below them all, and the shield keeps pd, pd_b and run apart from the bias lines.
LANES = ["run", "pd", "shield", "vbn", "vbnc", "vbp", "vbpc"]
LANDED = ["pd", "vbn", "vbnc", "vbp", "vbpc"]
JOINED = ["pd_b", "pd", "vbn", "vbnc", "vbp", "vbpc"]
PORTS = ["vdda", "vddl", "vss", "inp", "inn", "out", "run"]


@dataclass
class Block:
    cell: gdstk.Cell
    width: float
    height: float

    def boxes(self, layer):
        return [tuple(v for corner in shape.bounding_box() for v in corner) for shape in self.cell.polygons
                if (shape.layer, shape.datatype) == layer]

    def under(self, text):
        """The layer of a label and the boxes of metal under it."""
        label = next((label for label in self.cell.labels if label.text == text), None)
        if label is None:
            raise SystemExit(f"layout: {self.cell.name} has no label {text}")
        x, y = label.origin
        found = [box for box in self.boxes((label.layer, 0)) if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if not found:
            raise SystemExit(f"layout: {self.cell.name}: no metal under the label {text}")
        return (label.layer, 0), found

    def stub(self, text):
        """A port stub on Metal4 that reaches the block's top edge."""
        layer, found = self.under(text)
        box = max(found, key=lambda b: b[3])
        if layer != M4 or abs(box[3] - self.height) > 1e-3:
            raise SystemExit(f"layout: {self.cell.name}: port {text} is no Metal4 stub at the top edge")
        return box

    def rail(self, text):
        layer, found = self.under(text)
        if layer != M5:
            raise SystemExit(f"layout: {self.cell.name}: {text} is not on Metal5")
        return max(found, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))

    def stubs(self):
        return [label.text for label in self.cell.labels if (label.layer, 0) == M4]


def read_block(folder, name):
    path = folder / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"layout: no {path}; draw the blocks first")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise SystemExit(f"layout: {path.name} has no cell {name}")
    (x0, y0), (x1, y1) = cells[name].bounding_box()
    if abs(x0) > 1e-3 or abs(y0) > 1e-3:
        raise SystemExit(f"layout: {name} does not start at the origin")
    return Block(cells[name], x1, y1)


# ---- the core's side ----

def landing_tracks(core):
    """{net: box} of the Metal3 track that each line lands on, in the core's own frame."""
    tracks = {}
    for net in LANDED:
        layer, found = core.under(net)
        if layer == M3:
            tracks[net] = found[0]
            continue
        # a Metal4 trunk: the nearest Metal3 track that it joins through a Via3
        trunk = found[0]
        vias = [v for v in core.boxes(V3) if trunk[0] <= v[0] and v[2] <= trunk[2] and trunk[1] <= v[1] and v[3] <= trunk[3]]
        joined = [t for t in core.boxes(M3) for v in vias
                  if t[0] <= v[0] and v[2] <= t[2] and t[1] <= v[1] and v[3] <= t[3] and t[2] - t[0] > 5.0]
        if not joined:
            raise SystemExit(f"layout: the core's {net} trunk joins no Metal3 track")
        tracks[net] = min(joined, key=lambda t: t[1])
    return tracks


def clear_of(boxes, x, y0, y1, width=WIRE, space=0.6):
    """True if a vertical wire at x from y0 to y1 keeps space from every box."""
    return all(b[2] < x - width / 2 - space or b[0] > x + width / 2 + space or b[3] < y0 - space or b[1] > y1 + space
               for b in boxes)


def lanes(core, tracks):
    """{net: x} of each lane in the core's frame, which is its height above the core in the macro."""
    bounds = {net: (t[0] + 0.15, t[2] - 0.15) for net, t in tracks.items()}
    found, x = {}, bounds["pd"][0] - LANES.index("pd") * PITCH
    for net in LANES:
        x = snap(max(x, bounds.get(net, (x, x))[0]))
        found[net] = x
        x += PITCH
    metal4 = core.boxes(M4)
    for net, x in found.items():
        if net in bounds and not bounds[net][0] <= x <= bounds[net][1]:
            raise SystemExit(f"layout: no lane for {net} on its track in the core, {bounds[net]}")
        end = core.height if net == "run" else tracks.get(net, tracks["pd"])[3]
        if not clear_of(metal4, x, 0, end):
            raise SystemExit(f"layout: the lane of {net} meets the core's Metal4")
    found["pd_b"] = found["run"] - PITCH
    return found


# ---- floorplan ----

@dataclass
class Floorplan:
    """The core turned a quarter left with its port side down, power_down mirrored on the vss rail beside
    it, and the bias upside down above the lanes, so that both blocks' ports face the lanes."""
    core: Block
    bias: Block
    pd: Block
    lane: dict

    def __post_init__(self):
        self.xc = MARGIN
        self.yc = snap(max(RAIL + 4.0, RAIL + self.pd.height + CLEAR - min(self.lane.values())))
        self.xcol = snap(self.xc + self.core.height + GAP)
        self.yb = snap(self.yc + max(self.lane.values()) + CLEAR)
        self.width = snap(self.xcol + max(self.bias.width, self.pd.width + 12.0) + 1.0)
        self.height = snap(max(self.yc + self.core.width, self.yb + self.bias.height) + 2.0 + RAIL)
        self.y = {net: self.yc + x for net, x in self.lane.items()}
        self.shift = 0.0         # power_down's left edge from the column's

    def at_core(self, x, y):
        return self.xc + self.core.height - y, self.yc + x

    def at_pd(self, x, y):
        return self.xcol + self.shift + self.pd.width - x, RAIL + y

    def at_bias(self, x, y):
        return self.xcol + x, self.yb + self.bias.height - y

    def place(self, drawing):
        for block, origin, rotation, mirror in (
                (self.core, (self.xc + self.core.height, self.yc), math.pi / 2, False),
                (self.pd, self.at_pd(0, 0), math.pi, True),
                (self.bias, (self.xcol, self.yb + self.bias.height), 0.0, True)):
            place_cell(drawing, block.cell, 0, 0)
            reference = drawing.cell.references[-1]
            reference.origin, reference.rotation, reference.x_reflection = origin, rotation, mirror


def via3(drawing, x, y):
    drawing.box(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def topvia(drawing, x, y):
    """Metal5 to TopMetal1 at one point."""
    drawing.box(M5, x - 1.2, y - 1.2, x + 1.2, y + 1.2)
    drawing.box(TM1, x - 1.5, y - 1.5, x + 1.5, y + 1.5)
    drawing.cuts(TV1, x - 0.63, y - 0.63, x + 0.63, y + 0.63, 0.42, 0.42, 0.0)


# ---- straps ----

def stub_wires(plan):
    """{net: [(x, y0, y1, width)]}, each port stub of power_down and the bias carried on to its lane."""
    stubs = {net: [] for net in plan.y}
    for block, at, down in ((plan.pd, plan.at_pd, False), (plan.bias, plan.at_bias, True)):
        for net in block.stubs():
            if net not in plan.y:
                raise SystemExit(f"layout: {block.cell.name} has a port {net} that no lane carries")
            x0, _, x1, top = block.stub(net)
            x, edge = at((x0 + x1) / 2, top)
            y = plan.y[net]
            y0, y1 = sorted((edge + 0.5, y - 0.15) if down else (edge - 0.5, y + 0.15))
            stubs[net].append((x, y0, y1, x1 - x0))
    for net in JOINED:
        if len(stubs[net]) != 2:
            raise SystemExit(f"layout: {net} needs a port stub on the bias and one on power_down")
    return stubs


def stubs_meet(stubs):
    every = [stub for found in stubs.values() for stub in found]
    return any(abs(x - xo) < (w + wo) / 2 + 0.3 and y0 < yo1 + 0.3 and yo0 < y1 + 0.3
               for i, (x, y0, y1, w) in enumerate(every) for xo, yo0, yo1, wo in every[i + 1:])


def slide_power_down(plan):
    """power_down moves along the column until none of its stubs meets one of the bias's."""
    room = plan.width - VDDL_RAIL - 2.0 - plan.pd.width - plan.xcol
    for step in range(int(room / 0.5) + 1):
        plan.shift = step * 0.5
        if not stubs_meet(stub_wires(plan)):
            return
    raise SystemExit("layout: every place of power_down in its column puts a port stub on one of the bias's")


def draw_lanes(drawing, plan, tracks):
    """Port stubs of power_down and the bias to their lanes, Metal3 between the blocks, Metal4 into the core."""
    x_turn = plan.xcol - GAP / 2
    stubs = stub_wires(plan)
    for net, found in stubs.items():
        for x, y0, y1, width in found:
            drawing.box(M4, x - width / 2, y0, x + width / 2, y1)
            via3(drawing, x, plan.y[net])

    far = max(x for found in stubs.values() for x, _, _, _ in found) + 1.0
    for net, y in plan.y.items():
        xs = [x for x, _, _, _ in stubs[net]]
        if net == "pd_b":
            drawing.box(M3, min(xs) - 0.25, y - WIRE / 2, max(xs) + 0.25, y + WIRE / 2)
            continue
        drawing.box(M3, x_turn - 0.15, y - WIRE / 2, far if net == "shield" else max(xs) + 0.25, y + WIRE / 2)
        via3(drawing, x_turn, y)
        if net == "run":
            drawing.box(M4, PAD[0] - 0.1, y - WIRE / 2, x_turn + 0.15, y + WIRE / 2)
        elif net == "shield":
            x_end = plan.at_core(0, tracks["pd"][3] + 0.4)[0]
            drawing.box(M4, x_end, y - WIRE / 2, x_turn + 0.15, y + WIRE / 2)
        else:
            x_land = plan.at_core(0, (tracks[net][1] + tracks[net][3]) / 2)[0]
            drawing.box(M4, x_land - 0.15, y - WIRE / 2, x_turn + 0.15, y + WIRE / 2)
            via3(drawing, x_land, y)

    # the shield ties to the core's vss rail where it passes under it
    _, y0, _, y1 = plan.core.rail("vss")
    x, y = plan.at_core(0, (y0 + y1) / 2)[0], plan.y["shield"]
    drawing.box(M4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    drawing.via(3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def draw_signals(drawing, plan):
    """inp, inn and out: the core's trunks on Metal4 to its left side, and the pins at the left edge."""
    core, signals = plan.core, {"run": plan.y["run"]}
    metal4 = core.boxes(M4)
    for net in ("inp", "inn", "out"):
        _, found = core.under(net)
        x0, _, x1, top = max(found, key=lambda b: b[3])
        if not clear_of([b for b in metal4 if b not in found], (x0 + x1) / 2, top, core.height, x1 - x0, 0.3):
            raise SystemExit(f"layout: the core's {net} trunk has no free way to the core's left side")
        y = plan.yc + (x0 + x1) / 2
        drawing.box(M4, PAD[0] - 0.1, y - (x1 - x0) / 2, plan.at_core(0, top)[0] + 0.1, y + (x1 - x0) / 2)
        signals[net] = y

    # a vss shield either side of inp and inn, as far into the core as its Metal4 lets it
    low, high = sorted((signals["inp"] - plan.yc, signals["inn"] - plan.yc))
    shields = []
    for x in (low - (high - low), high + (high - low)):
        start = max([core.under(net)[1][0][1] for net in ("inp", "inn")]
                    + [b[3] + 0.6 for b in metal4 if b[0] - 0.5 < x < b[2] + 0.5])
        y = plan.yc + x
        drawing.box(M4, 0.7, y - WIRE / 2, plan.at_core(0, start)[0], y + WIRE / 2)
        via3(drawing, 1.0, y)
        shields.append(y)
    drawing.box(M5, 0.3, RAIL - 0.1, 2.3, RAIL + 1.6)
    drawing.stack(2, 4, 0.7, RAIL + 0.5, 1.3, RAIL + 1.1)
    drawing.box(M3, 1.0 - WIRE / 2, RAIL + 0.5, 1.0 + WIRE / 2, max(shields) + 0.15)

    for net, y in signals.items():
        drawing.box(M4, 0, y - PAD[1] / 2, PAD[0], y + PAD[1] / 2)
        pin(drawing, M4, net, 0, y - PAD[1] / 2, PAD[0], y + PAD[1] / 2)


def draw_supplies(drawing, plan):
    """The rails, the core's rail ends, the bias's vss to the core's and the column's vdda, and vddl."""
    core, bias, pd = plan.core, plan.bias, plan.pd
    width, height = plan.width, plan.height
    drawing.box(M5, 0, 0, width, RAIL)
    drawing.box(M5, 0, height - RAIL, width, height)

    # the core's vss rail down to the vss rail, its vdda rail up to the vdda rail
    _, y0, _, y1 = core.rail("vss")
    x_vss = sorted((plan.at_core(0, y0)[0], plan.at_core(0, y1)[0]))
    drawing.box(M5, x_vss[0], RAIL, x_vss[1], plan.yc + 0.5)
    _, y0, _, y1 = core.rail("vdda")
    x0, x1 = sorted((plan.at_core(0, y0)[0], plan.at_core(0, y1)[0]))
    drawing.box(M5, x0, plan.yc + core.width - 0.5, x1, height - RAIL)

    # the bias's vss, now its top rail, across to the core's vss rail
    _, y0, _, y1 = bias.rail("vss")
    y0, y1 = sorted((plan.at_bias(0, y0)[1], plan.at_bias(0, y1)[1]))
    drawing.box(M5, x_vss[0] + 0.5, y0, plan.xcol + 0.5, y1)

    # the two vdda rails that face the lanes, joined across them, and fed over the bias in TopMetal1
    _, y0, _, y1 = bias.rail("vdda")
    low, high = sorted((plan.at_bias(0, y0)[1], plan.at_bias(0, y1)[1]))
    _, y0, _, _ = pd.rail("vdda")
    for x in (plan.at_pd(pd.width - 1.0, 0)[0], plan.at_pd(1.0 + SUPPLY_STRAP, 0)[0]):
        drawing.box(M5, x, plan.at_pd(0, y0)[1], x + SUPPLY_STRAP, high)
    if bias.boxes(TM1) or bias.boxes(TV1):
        raise SystemExit("layout: the bias uses TopMetal1, where the vdda strap crosses it")
    x = snap(plan.xcol + bias.width / 2)
    drawing.box(M5, x - 1.5, height - RAIL - 3.0, x + 1.5, height - RAIL + 0.1)
    topvia(drawing, x, height - RAIL - 1.5)
    topvia(drawing, x, (low + high) / 2)
    drawing.box(TM1, x - 1.5, (low + high) / 2, x + 1.5, height - RAIL - 1.5)

    # vddl: power_down's stub to a rail on the right edge
    x0, y0, x1, y1 = pd.rail("vddl")
    x_stub, y0 = plan.at_pd(x1, y0)
    _, y1 = plan.at_pd(x0, y1)
    drawing.box(M5, x_stub, y0, width - VDDL_RAIL, y1)
    vddl = (width - VDDL_RAIL, RAIL + 3.0, width, RAIL + pd.height - 3.0)
    drawing.box(M5, *vddl)

    # vss and vdda labelled where nothing joins the rail, so that Magic's pin is the whole rail
    pin(drawing, M5, "vss", 0, 0, width, RAIL, x=plan.xc + core.height / 2)
    pin(drawing, M5, "vdda", 0, height - RAIL, width, height, x=plan.xc + core.height / 2)
    pin(drawing, M5, "vddl", *vddl, x=width - VDDL_RAIL / 2)


def pin(drawing, layer, net, x0, y0, x1, y1, x=None):
    """A port: its label over the rectangle that an integrator reaches, which also goes on the pin layer."""
    drawing.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=2))
    drawing.label(layer, net, (x0 + x1) / 2 if x is None else x, (y0 + y1) / 2)


def assemble(folder=BLOCKS):
    core, bias, pd = (read_block(folder, name) for name in ("core", "bias", "power_down"))
    tracks = landing_tracks(core)
    plan = Floorplan(core, bias, pd, lanes(core, tracks))
    slide_power_down(plan)
    drawing = Drawing(TOP)
    plan.place(drawing)
    draw_lanes(drawing, plan, tracks)
    draw_signals(drawing, plan)
    draw_supplies(drawing, plan)
    labelled = sorted(label.text for label in drawing.cell.labels)
    if labelled != sorted(PORTS):
        raise SystemExit(f"layout: ports labelled {labelled}, the macro's {sorted(PORTS)}")
    return drawing, plan


def main():
    drawing, plan = assemble()
    drawing.write(GDS, plan.width, plan.height, BUDGET)


if __name__ == "__main__":
    main()
