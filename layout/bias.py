"""Draws the bias into build/gds/bias.gds."""

import sys
from pathlib import Path

from draw import (M4, M5, MOS_MODELS, NWELL, RAIL, TGO, TRACK, Columns, Drawing, Fingers, Resistor, Row,
                  devices_under, number, read_subcircuits, snap, strap, trunk, widen_strips, PORT_ORDER)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "bias.spice"
GDS = ROOT / "build" / "gds" / "bias.gds"
TOP = "bias"
BUDGET = (120.0, 100.0)
SUPPLY = 4.0             # Metal5 rails along the bottom and top edges, over the rows
EDGE = 1.0               # rows and resistors from the left and right edges
WELL_GAP = 3.04          # active to active across wells on different nets: 0.62 + 1.8 + 0.62
ROW_GAP = 2.0            # between rows of one band
BAND_GAP = 1.6           # between bands
SMALL_ROW = 22.0         # longest row of the small-device zone
PORT_SPACE = 2.0
STRAP_PITCH = 1.2        # Metal5 straps of different nets
FLOATING_CLEAR = 1.4     # more space either side of a floating node's column
SHIELD_GAP = 1.0         # NMOS active to the well under a group's tracks
WIDTHS = {"vdda": 1.0, "vss": 1.0}    # Metal4 columns; 0.6 on any other rail, TRACK on a track

# the multiplier's row, left to right: the K devices' halves either side of the unit
MULTIPLIER = ["xmp2a", "xmp2b", "xmp1", "xmp2c", "xmp2d"]
UNIT = "xmp1"
# the unit of each line; a MOS of its kind with its gate on the line is a mirror and joins its row
LINE_UNITS = ["xmn3", "xmpb", "xmpc", "xmnt"]

# The start-up and the soft start of vbp have slow, high-impedance nodes, so each group keeps its devices
# together, a PMOS row over an NMOS row aligned on one pair, and none of them joins a mirror row.
# Their slow nodes take the tracks nearest the devices. The nodes that float in power-down get their
# columns first, in this order, with more space beside them. The soft start's PMOS row also holds the
# hold device of k and the supply switch of the bypass detector, so that k and sd stay in the group.
GROUPS = [("start", ["xsw5", "xmca", "xms1", "xms2"], ["xmsd", "xmsn", "xsw6", "xmsu"], ("xms2", "xmsn")),
          ("soft", ["xsds", "xpp", "xkb", "xkh", "xka", "xsd2", "xbp", "xmbb"],
           ["xpi", "xps", "xkn", "xsk2", "xsr2", "xbn1", "xbn2"], ("xpp", "xps"))]
SLOW = ["bz", "st", "ka", "k", "bb", "pf1"]
FLOATING = ["k", "pf1", "bz", "bb"]


def instances(schematic):
    """{name: (nodes, model, params)} of the bias's own instances."""
    return {name: (nodes, model, params) for name, nodes, model, params in read_subcircuits(schematic).get(TOP, [])}


class BiasFingers(Fingers):
    def kind(self, name):
        return MOS_MODELS[self.device(name).model]


def track_nets(placed, rail):
    """The nets of a row's strips and gates but its rail, slow nodes first, the rest in the order met from the left."""
    nets = []
    for finger in placed:
        for net in (finger.left, finger.gate, finger.right):
            if net != rail and net not in nets:
                nets.append(net)
    return sorted(nets, key=lambda net: SLOW.index(net) if net in SLOW else len(SLOW))


def row_of(name, kind, placed, rail, facing, packed=False):
    return Row(name, kind, placed, rail, track_nets(placed, rail), facing, to_tracks=True, packed=packed)


def mirror_row(name, fingers, unit, mirrors, rail, facing):
    """The unit in the middle, its mirrors alternately right and left, a dummy at each end on the rail.

    Mirrors of the unit's own finger stand nearest it. The outer end of each is its source.
    """
    size = fingers.size(unit)
    ordered = sorted(mirrors, key=lambda device: fingers.size(device) != size)
    placed = []
    for device in ordered[1::2][::-1]:
        placed += fingers.take(device, fingers.count(device))
    placed += fingers.take(unit, fingers.count(unit))
    for device in ordered[0::2]:
        placed += fingers.take(device, fingers.count(device), drain_first=fingers.count(device) % 2 == 1)
    if placed[0].left == rail:
        placed.insert(0, fingers.dummy(placed[0].device, rail))
    if placed[-1].right == rail:
        placed.append(fingers.dummy(placed[-1].device, rail))
    return row_of(name, fingers.kind(unit), placed, rail, facing)


def small_rows(name, fingers, devices, rail, facing):
    """Devices in the schematic's order, in rows of at most SMALL_ROW um; a device shares a strip where it can."""
    rows, placed, length = [], [], 0.0
    for device in devices:
        _, l = fingers.size(device)
        step = fingers.count(device) * (l + 0.38) + 1.0
        if placed and length + step > SMALL_ROW:
            rows.append(placed)
            placed, length = [], 0.0
        drain = fingers.terminals[device][0]
        placed += fingers.take(device, fingers.count(device), drain_first=bool(placed) and placed[-1].right == drain)
        length += step
    if placed:
        rows.append(placed)
    return [row_of(f"{name}{i}", "p" if rail == "vdda" else "n", row, rail, facing) for i, row in enumerate(rows)]


def chained_row(name, fingers, devices, rail, facing):
    """Devices in the order given, each turned to share a strip with the one before where it can."""
    placed = []
    for device in devices:
        drain = fingers.terminals[device][0]
        placed += fingers.take(device, fingers.count(device), drain_first=bool(placed) and placed[-1].right == drain)
    return row_of(name, fingers.kind(devices[0]), placed, rail, facing, packed=True)


def gate_x(row, device):
    """Local x of the first gate of device in row."""
    return next(left for finger, left in row.gates if finger.device == device)


def span(rows):
    """Length of rows side by side."""
    return sum(row.length for row in rows) + ROW_GAP * (len(rows) - 1) if rows else 0.0


def place(items, x, top):
    """Rows and resistors left to right from x, their tops at top, each (item, gap after it)."""
    for item, gap in items:
        if isinstance(item, Row):
            item.x0, item.y0 = x, top - item.extent_up()
            x += item.length + gap
        else:
            item.x0, item.y0 = x, top - item.height
            x += item.width + gap
    return x


def height_of(items):
    return max(item.extent_up() + item.extent_down() if isinstance(item, Row) else item.height for item, _ in items)


def draw_bias(schematic=SCHEMATIC):
    devices = devices_under(schematic, TOP)
    parts = instances(schematic)
    mos = {name: nodes for name, (nodes, model, _) in parts.items() if model in MOS_MODELS}
    fingers = BiasFingers(devices, {name: tuple(nodes[:3]) for name, nodes in mos.items()}, schematic)
    bulk = {name: nodes[3] for name, nodes in mos.items()}
    drawing = Drawing(TOP)

    # multiplier: the unit between the K devices' halves, each half in a well on its source
    for name in MULTIPLIER:
        fingers.device(name)
    k_well = bulk[MULTIPLIER[0]]
    if any(bulk[name] != k_well for name in MULTIPLIER if name != UNIT):
        raise SystemExit(f"layout: the K devices {', '.join(n for n in MULTIPLIER if n != UNIT)} need one well")
    k_left = [fingers.dummy(MULTIPLIER[0], k_well)]
    for name in MULTIPLIER[:2]:
        k_left += fingers.take(name, fingers.count(name))
    k_right = []
    for name in MULTIPLIER[3:]:
        k_right += fingers.take(name, fingers.count(name))
    k_right.append(fingers.dummy(MULTIPLIER[-1], k_well))
    unit = fingers.take(UNIT, fingers.count(UNIT))
    multiplier = [row_of("k_left", "p", k_left, k_well, -1), row_of("unit", "p", unit, bulk[UNIT], -1),
                  row_of("k_right", "p", k_right, k_well, -1)]

    # mirrors: a line's nets are its unit's gate and any net that a resistor joins to it (vbp behind its filter)
    joined = {}
    for nodes, model, _ in parts.values():
        if model == "rppd":
            joined.setdefault(nodes[0], set()).add(nodes[1])
            joined.setdefault(nodes[1], set()).add(nodes[0])
    grouped = [name for _, upper, lower, _ in GROUPS for name in upper + lower]
    for name in grouped:
        fingers.device(name)
    drawn, lines = set(MULTIPLIER) | set(grouped), {}
    for unit_name in [UNIT] + LINE_UNITS:
        if unit_name not in mos:
            raise SystemExit(f"layout: the layout draws {unit_name}, which {schematic.name} lacks")
        gate = mos[unit_name][1]
        nets = {gate} | joined.get(gate, set())
        copies = [name for name, nodes in mos.items() if name not in drawn and name != unit_name
                  and parts[name][1] == parts[unit_name][1] and nodes[1] in nets]
        drawn.update(copies + [unit_name])
        lines[unit_name] = copies

    # each line's row holds its unit and the mirrors on the unit's bulk; the multiplier's unit keeps its
    # row, so its mirrors, like any mirror on another bulk, get a row of their own beside it
    mirrors = {}
    for unit_name, copies in lines.items():
        facing = -1 if fingers.kind(unit_name) == "p" else 1
        home = bulk[unit_name] if unit_name != UNIT else None
        if home:
            mirrors[unit_name] = mirror_row(unit_name, fingers, unit_name,
                                            [name for name in copies if bulk[name] == home], home, facing)
        for well in dict.fromkeys(bulk[name] for name in copies if bulk[name] != home):
            group = [name for name in copies if bulk[name] == well]
            mirrors[f"{unit_name}_{well}"] = mirror_row(f"{unit_name}_{well}", fingers, group[0], group[1:], well, facing)

    # every other device in the small-device zone, PMOS on vdda and NMOS on vss
    small = {"p": [], "n": []}
    for name, nodes in mos.items():
        if name not in drawn:
            kind = fingers.kind(name)
            well = "vdda" if kind == "p" else "vss"
            if bulk[name] != well:
                raise SystemExit(f"layout: {name} has its bulk on {bulk[name]}; the small-device zone has {well}")
            small[kind].append(name)
    small_p = small_rows("small_p", fingers, small["p"], "vdda", -1)
    small_n = small_rows("small_n", fingers, small["n"], "vss", 1)
    groups = [(chained_row(f"{name}_p", fingers, upper, "vdda", -1), chained_row(f"{name}_n", fingers, lower, "vss", 1),
               aligned) for name, upper, lower, aligned in GROUPS]

    # resistors, with a dummy stripe either side
    resistors = {}
    for name, (nodes, model, params) in parts.items():
        if model == "rppd":
            resistors[name] = Resistor(name, tuple(nodes[:2]), number(params["w"]) * 1e6, number(params["l"]) * 1e6,
                                       int(number(params.get("b", "0"))), number(params.get("ps", "0.18u")) * 1e6)
            fingers.used[name] = 1
    fingers.check()

    # bands, top to bottom: the multiplier; line sources and the copies of the multiplier's unit; small
    # PMOS; small NMOS; line sinks. In the two small bands the switches come first, then each group's
    # rows, each band from where its own rows end, so a group's PMOS row may stand over the NMOS switches.
    # The resistors hang from the small PMOS band's top before the last group, the soft start, at
    # the right edge, where few lines pass; the filter stands nearest it.
    beside_unit = [row for name, row in mirrors.items() if name.startswith(UNIT + "_")]
    sources = [row for row in mirrors.values() if row.kind == "p" and row not in beside_unit]
    sinks = [row for row in mirrors.values() if row.kind == "n"]
    hanging = sorted(resistors.values(), key=lambda item: "vdda" not in item.nets)
    xs = {}
    for band in (small_p, small_n):
        x = EDGE
        for row in band:
            xs[row.name] = x
            x += row.length + ROW_GAP
    x_p = EDGE + span(small_p) + WELL_GAP if small_p else EDGE
    x_n = EDGE + span(small_n) + ROW_GAP if small_n else EDGE
    for index, (upper, lower, (a, b)) in enumerate(groups):
        if index == len(groups) - 1:
            resistor_x = max(x_p, x_n) - ROW_GAP + WELL_GAP
            x_p = x_n = resistor_x + sum(item.width + ROW_GAP for item in hanging) - ROW_GAP + WELL_GAP
        offset = gate_x(lower, b) - gate_x(upper, a)
        xs[upper.name] = max(x_p, x_n + offset)
        xs[lower.name] = xs[upper.name] - offset
        x_p, x_n = xs[upper.name] + upper.length + ROW_GAP, xs[lower.name] + lower.length + ROW_GAP
    bands = [[(row, WELL_GAP) for row in multiplier],
             [(row, WELL_GAP) for row in sources[:1] + beside_unit + sources[1:]],
             [(row, ROW_GAP) for row in small_p + [upper for upper, _, _ in groups]],
             [(row, ROW_GAP) for row in small_n + [lower for _, lower, _ in groups]],
             [(row, ROW_GAP) for row in sinks]]
    heights = [height_of(band) for band in bands]
    height = snap(sum(heights) + BAND_GAP * (len(bands) - 1) + 1.0)
    y, ends, tops = height - 0.5, [], []
    for band, band_height in zip(bands, heights):
        if band[0][0].name in xs:
            ends.append(max(place([item], xs[item[0].name], y) for item in band))
        else:
            ends.append(place(band, EDGE, y))
        tops.append(y)
        y -= band_height + BAND_GAP
    rows = [item for band in bands for item, _ in band if isinstance(item, Row)]
    place([(item, ROW_GAP) for item in hanging], resistor_x, tops[2])
    width = snap(max(ends) - ROW_GAP + EDGE)
    for item in hanging:
        for row in rows:
            if (item.x0 < row.x0 + row.length + ROW_GAP and row.x0 < item.x0 + item.width + ROW_GAP
                    and item.y0 < row.top() + BAND_GAP and row.bottom() < item.y0 + item.height + BAND_GAP):
                raise SystemExit(f"layout: {item.name} meets row {row.name}")

    # rows and resistors
    for row in rows:
        row.draw(drawing)
        widen_strips(drawing, row)
    for item in resistors.values():
        item.draw(drawing)

    # wells: one over each run of neighbouring PMOS rows on one net in a band, and thick oxide over all
    for band in bands:
        run = []
        for item, _ in band + [(None, 0)]:
            if run and (not isinstance(item, Row) or item.kind != "p" or item.rail != run[-1].rail
                        or item.x0 > run[-1].x0 + run[-1].length + WELL_GAP):
                boxes = [row.well_box() for row in run]
                drawing.box(NWELL, min(b[0] for b in boxes), min(b[1] for b in boxes),
                            max(b[2] for b in boxes), max(b[3] for b in boxes))
                run = []
            if isinstance(item, Row) and item.kind == "p":
                run.append(item)

    # k and pf1 float in power-down, where the supply ramp leaves them as their capacitances divide it.
    # A vdda well under each group's tracks, joined to its PMOS row's well, puts their wiring's share on
    # vdda, as most of their devices' is; over the substrate it held k lower and raised wake_glitch.
    for upper, lower, _ in groups:
        if upper.rail == "vdda" and upper.facing < 0 < lower.facing:
            drawing.box(NWELL, min(upper.x0, lower.x0) - 0.62, lower.gy(lower.w + SHIELD_GAP),
                        max(upper.x0 + upper.length, lower.x0 + lower.length) + 0.62, upper.gy(upper.w + 0.62))
    drawing.box(TGO, min(row.x0 for row in rows) - 1.0, min(row.bottom() for row in rows) - 0.5,
                max(row.x0 + row.length for row in rows) + 1.0, max(row.top() for row in rows) + 0.5)

    # every net that leaves its row: Metal4 columns, and a Metal5 strap where one column cannot reach all
    members = {}
    for row in rows:
        for net in [track.net for track in row.tracks] + [row.rail]:
            members.setdefault(net, ([], []))[0].append(row)
    for item in resistors.values():
        dummy = "vdda" if item.y0 + item.height / 2 > height / 2 else "vss"
        for net, x, y in item.pins() + [(dummy, x, y) for x, y in item.straps()]:
            members.setdefault(net, ([], []))[1].append((x, y))
    ports = [net for net in PORT_ORDER[TOP] if net not in ("vdda", "vss")]
    order = sorted(members, key=lambda net: (net not in WIDTHS, not members[net][1],
                                             FLOATING.index(net) if net in FLOATING else len(FLOATING),
                                             net not in ports, net))
    columns, straps, port_x = Columns(), [], {}
    for net in order:
        net_rows, pins = members[net]
        if len(net_rows) + len(pins) < 2 and net not in ports and net not in WIDTHS:
            continue
        port_x[net] = route(drawing, columns, straps, net, net_rows, pins, height, net in ports,
                            [(port_x[other], PORT_SPACE) for other in ports if port_x.get(other) is not None])
    for row in rows:
        row.draw_wires(drawing)

    # supply rails and ports
    drawing.box(M5, 0, 0, width, SUPPLY)
    drawing.box(M5, 0, height - SUPPLY, width, height)
    drawing.label(M5, "vss", 2.0, SUPPLY / 2)
    drawing.label(M5, "vdda", 2.0, height - SUPPLY / 2)
    for net in ports:
        if port_x.get(net) is None:
            raise SystemExit(f"layout: port {net} reaches no device")
        drawing.label(M4, net, port_x[net], height - 1.0)
    labelled = {label.text for label in drawing.cell.labels}
    if labelled != set(PORT_ORDER[TOP]):
        raise SystemExit(f"layout: ports labelled {sorted(labelled)}, the schematic's {PORT_ORDER[TOP]}")
    return drawing, (width, height)


def route(drawing, columns, straps, net, rows, pins, height, port, apart):
    """Columns for a net: one for each set of its rows that share an x, or at a resistor's head.

    A supply's columns reach its rail; a port's highest column reaches the top edge; two or more columns
    of any other net meet on a Metal5 strap. Returns the x of the column that reaches the top edge.
    """
    width = WIDTHS.get(net, 0.6 if any(row.rail == net for row in rows) else 0.4 if port else TRACK)
    keep = width + 2 * FLOATING_CLEAR if net in FLOATING else width
    groups = [{"x": x, "low": x, "high": x, "rows": [], "ys": [y - 0.3, y + 0.3]} for x, y in pins]
    for row in sorted(rows, key=lambda row: row.length):
        margin = width / 2 + (0.35 if row.rail == net else 0.3)
        low, high = row.x0 + margin, row.x0 + row.length - margin
        for track in row.tracks:
            if track.net == net:
                low, high = max(low, row.x0 + track.room[0] + 0.5), min(high, row.x0 + track.room[1] - 0.5)
        ys = [row.gy(track.y) for track in row.tracks if track.net == net]
        if row.rail == net:
            ys += [row.gy(RAIL[0]), row.gy(RAIL[1])]
        xs = [x for track in row.tracks if track.net == net for x in track.xs] or [row.x0 + row.length / 2]
        for group in groups:
            lo, hi = max(group["low"], low), min(group["high"], high)
            if lo <= hi:
                group["low"], group["high"] = lo, hi
                group["rows"].append(row)
                group["ys"] += ys
                group["xs"] = group.get("xs", []) + xs
                break
        else:
            groups.append({"x": None, "low": low, "high": high, "rows": [row], "ys": ys, "xs": xs})

    # supplies run to their rail, a port's highest column to the top edge, the rest to a strap
    rail = {"vdda": (height - SUPPLY + 0.5, height - 0.5), "vss": (0.5, SUPPLY - 0.5)}.get(net)
    strap_y = None
    if rail is None and len(groups) > 1:
        centre = sorted((min(g["ys"]) + max(g["ys"])) / 2 for g in groups)[len(groups) // 2]
        x_low = min(g["low"] if g["x"] is None else g["x"] for g in groups) - 1.0
        x_high = max(g["high"] if g["x"] is None else g["x"] for g in groups) + 1.0
        for step in range(int(height / 0.05)):
            y = snap(centre + (step // 2) * 0.05 * (1 if step % 2 else -1))
            if SUPPLY + 1.0 < y < height - SUPPLY - 1.0 and all(
                    abs(y - ys) >= STRAP_PITCH or x_high < xs0 or xs1 < x_low for xs0, xs1, ys in straps):
                strap_y = y
                break
        if strap_y is None:
            raise SystemExit(f"layout: no height for the Metal5 strap of {net}")
    # a port leaves from its highest group where a column can reach the top edge
    for top in sorted(groups, key=lambda g: -max(g["ys"])) if port else [None]:
        taken, placed, failed = len(columns.taken), [], None
        for group in groups:
            ends = list(group["ys"])
            if rail is not None:
                ends += rail
            if strap_y is not None:
                ends += [strap_y - 0.3, strap_y + 0.3]
            if group is top:
                ends.append(height - 0.2)
            y0, y1 = min(ends) - 0.2, max(ends) + 0.2
            if group["x"] is not None:
                if not columns.free(group["x"], keep, y0, y1):
                    raise SystemExit(f"layout: the column of {net} at a resistor's head meets another")
                columns.hold(group["x"], keep, y0, y1)
                x = group["x"]
            else:
                wish = sum(group["xs"]) / len(group["xs"])
                x = None
                for reserve in dict.fromkeys((keep, width)):
                    x = x or columns.take(wish, reserve, y0, y1, group["low"], group["high"], apart if group is top else ())
                if x is None:
                    failed = group
                    break
            placed.append((group, x, ends))
        if failed is None:
            break
        del columns.taken[taken:]
    if failed is not None:
        raise SystemExit(f"layout: no free Metal4 column for {net} in rows {[r.name for r in failed['rows']]}")

    xs, top_x = [], None
    for group, x, ends in placed:
        trunk(drawing, net, x, width, group["rows"], ends)
        if rail is not None:
            drawing.via(3, x - width / 2, rail[0], x + width / 2, rail[1])
        xs.append(x)
        if group is top:
            top_x = x
    if strap_y is not None:
        strap(drawing, xs, strap_y)
        straps.append((min(xs) - 1.0, max(xs) + 1.0, strap_y))
    return top_x


def main(schematic=SCHEMATIC, gds=GDS):
    drawing, (width, height) = draw_bias(schematic)
    drawing.write(gds, width, height, BUDGET)


# python3 layout/bias.py [SCHEMATIC [GDS]]
if __name__ == "__main__":
    main(*[Path(arg).resolve() for arg in sys.argv[1:3]])
