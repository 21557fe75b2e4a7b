"""Draws power_down into build/gds/power_down.gds."""

import argparse
import os
from pathlib import Path

from draw import (M1, M2, M4, M5, NWELL, RAIL, TGO, TM1, TRACK, V1, V2, VIA_M1, Drawing, Fingers, Row, capacitor,
                  cell_extent, cell_pins, devices_under, kit_cell, mirror_finger, place_cell, snap, stack,
                  top_plate_tab, trunk, PORT_ORDER)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "power_down.spice"
GDS = ROOT / "build" / "gds" / "power_down.gds"
TOP = "power_down"
STDCELL_GDS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
BUDGET = (100.0, 60.0)


def power_down_devices(schematic=SCHEMATIC):
    """Every leaf device under power_down, by instance name, with W and L in um."""
    return devices_under(schematic, TOP)


# drain, gate, source of each MOS in the block's own nets (the level shifter's in, in_b, out, out_b are
# run_b, run, pdl, pdl_b); PMOS bulks on vdda, NMOS on vss
TERMINALS = {
    "xpa1": ("pa", "pdl_b", "vdda"), "xpa2": ("pdl", "pdl_b", "pa"),
    "xpb1": ("pb", "pdl", "vdda"), "xpb2": ("pdl_b", "pdl", "pb"),
    "xna1": ("pdl", "run", "na"), "xna2": ("na", "run", "vss"),
    "xnb1": ("pdl_b", "run_b", "nb"), "xnb2": ("nb", "run_b", "vss"),
    "xkp1": ("k1", "vss", "vdda"), "xkp2": ("pdl", "vss", "k1"),
    "xkn": ("pdl_b", "pdl", "vss"),
    "xep1": ("ep1", "pdl", "vdda"), "xep2": ("eb", "pdl", "ep1"),
    "xen2": ("eb", "pdl", "en1"), "xen1": ("en1", "pdl", "vss"),
    "xdp1": ("dp1", "eb", "vdda"), "xdp2": ("pd", "eb", "dp1"),
    "xdn2": ("pd", "eb", "dn1"), "xdn1": ("dn1", "eb", "vss"),
    "xbp1": ("bp1", "pdl", "vdda"), "xbp2": ("pd_b", "pd", "bp1"),
    "xbn2": ("pd_b", "pd", "bn1"), "xbn1": ("bn1", "pd", "vss"),
    "xcp1": ("vbp", "eb", "vdda"), "xcp3": ("vbp", "pd_b", "vdda"), "xcp2": ("vbpc", "pd_b", "vdda"),
    "xcn1": ("vbn", "pd", "vss"), "xcn2": ("vbnc", "pd", "vss"),
}
# top plate (TopMetal1) and bottom plate (Metal5)
PLATES = {"xcu": ("pdl", "vdda"), "xcd": ("pdl_b", "vss"), "xch": ("pd_b", "vss"), "xcpd": ("pd", "vdda")}
# the kit inverter's pins
INVERTER = {"Y": "run_b", "A": "run", "VDD": "vddl", "VSS": "vss"}

STRAP = 4.0              # Metal5 rails of vss (bottom edge) and vdda (top edge)
PORT_W, PORT_PITCH = 0.4, 2.4
TAB = 1.5                # half the width of a TopMetal1 tab
TM1_SPACE = 1.7          # TopMetal1 to TopMetal1, and a tab to another cap's plate
NWELL_SPACE = 1.8        # NW.b1, wells on different nets
CAP_GAP = 2.0            # MIM to MIM beside each other
LEFT = 1.8               # left edge to the rows
HEIGHT = 60.0
INVERTER_SPACE = 1.0     # the kit inverter's well to the thick oxide of the pull-downs
WIRE = 0.2


def one(fingers, name, drain_first=False):
    return fingers.take(name, fingers.count(name), drain_first)


def widen_narrow_pads(drawing, row):
    """Metal1 under a lone Via1 on a finger narrower than 0.5 um, grown towards the rail to 0.09 um2 (M1.d)."""
    for strip in row.strips:
        if strip.net != row.rail and strip.w < 0.5:
            top = strip.w / 2 + 0.15
            row.box(drawing, M1, strip.x - VIA_M1 / 2, top - 0.36, strip.x + VIA_M1 / 2, top)


def draw_power_down(devices, schematic=SCHEMATIC):
    drawing, fingers = Drawing(TOP), Fingers(devices, TERMINALS, schematic)

    # level shifter: each row mirrored about its middle strip, the twins side by side
    latch = Row("latch", "p", one(fingers, "xpa2", True) + one(fingers, "xpa1", True)
                + one(fingers, "xpb1") + one(fingers, "xpb2"), "vdda", ["pdl", "pa", "pb", "pdl_b"], -1)
    pulldown = Row("pulldown", "n", one(fingers, "xna1", True) + one(fingers, "xna2", True)
                   + one(fingers, "xnb2") + one(fingers, "xnb1"), "vss",
                   ["pdl", "na", "nb", "pdl_b", "run_b", "run"], 1)

    # weak stacks: the shifter's keeper and the slow pull-up of pd, back to back on vdda
    weak = Row("weak", "p", [mirror_finger(f) for f in one(fingers, "xkp1") + one(fingers, "xkp2")][::-1]
               + one(fingers, "xdp1") + one(fingers, "xdp2"), "vdda", ["pdl", "k1", "vss", "eb", "dp1", "pd"], -1)

    # entry inverters and clamps
    upper = Row("upper", "p", one(fingers, "xbp2", True) + one(fingers, "xbp1", True)
                + one(fingers, "xep1") + one(fingers, "xep2") + one(fingers, "xcp2", True)
                + one(fingers, "xcp3") + one(fingers, "xcp1", True), "vdda",
                ["pd_b", "bp1", "pd", "pdl", "eb", "ep1", "vbpc", "vbp"], 1)
    lower = Row("lower", "n", one(fingers, "xen2", True) + one(fingers, "xen1", True) + one(fingers, "xdn1")
                + one(fingers, "xdn2") + one(fingers, "xkn", True) + one(fingers, "xbn1")
                + one(fingers, "xbn2") + one(fingers, "xcn1", True) + one(fingers, "xcn2"), "vss",
                ["vbnc", "vbn", "bn1", "pd_b", "pdl_b", "dn1", "pd", "en1", "eb", "pdl"], -1)
    caps = {name: fingers.capacitor(name) for name in PLATES}

    # rows from the top rail down, PMOS under vdda and NMOS above vss; they end at the trunks on their
    # right, except the long weak row, which runs on under the trunks
    rows = [weak, upper, latch, pulldown, lower]
    gaps = {"weak": 0.3, "upper": 1.0, "latch": 0.3, "pulldown": 1.0}
    # trunks: supplies, the shared nodes, then the ports, 2 um apart, which run on to the top edge
    trunks, x = {}, 1.0
    for net in ("vss", "vdda", "pdl", "pdl_b", "eb", "run", "vbn", "vbnc", "vbp", "vbpc", "pd_b", "pd"):
        width = 2.0 if net in ("vss", "vdda") else PORT_W if net in PORT_ORDER[TOP] else TRACK
        space = 0.6 if width > 1 else PORT_PITCH - PORT_W if net in PORT_ORDER[TOP] else 1.0
        trunks[net] = (x + width / 2, width)
        x += width + space
    zone = x - (PORT_PITCH - PORT_W)

    right = max(LEFT + max(row.length for row in rows if row is not weak), LEFT + weak.length - zone)
    bottom = stack([(row, gaps.get(row.name, 0)) for row in rows], HEIGHT - 0.6, right=right)
    if bottom < STRAP + 0.5:
        raise SystemExit(f"power_down.py: the rows reach down to {bottom:.2f} um, into the vss rail")
    trunks = {net: (right + x, width) for net, (x, width) in trunks.items()}
    zone_end = right + zone
    weak.x0 = zone_end - weak.length

    # kit inverter on its own VDDL rail, left of the pull-downs, its VSS on theirs
    inverter = kit_cell(fingers, "xinv", STDCELL_GDS)
    rail_y = pulldown.gy((RAIL[0] + RAIL[1]) / 2)
    inverter_x = pulldown.x0 - 1.0 - INVERTER_SPACE - cell_extent(inverter, NWELL, 0, 0)[2]
    place_cell(drawing, inverter, inverter_x, rail_y)
    pins = cell_pins(inverter, inverter_x, rail_y)
    fingers.check()
    if set(pins) != set(INVERTER):
        raise SystemExit(f"power_down.py: the kit inverter has pins {sorted(pins)}")

    for row in rows:
        row.draw(drawing)
        widen_narrow_pads(drawing, row)

    # wells and thick oxide; the inverter stays out of both
    boxes = [row.well_box() for row in (weak, upper, latch)]
    well = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    drawing.box(NWELL, *well)
    x0, y0, x1, y1 = cell_extent(inverter, NWELL, inverter_x, rail_y)
    if max(well[0] - x1, x0 - well[2], well[1] - y1, y0 - well[3]) < NWELL_SPACE:
        raise SystemExit("power_down.py: the VDDL well is too close to the VDDA well")
    for row in rows:
        low, high = sorted((row.gy(RAIL[0]), row.gy(row.reach)))
        drawing.box(TGO, row.x0 - 1.0, low - 0.5, row.x0 + row.length + 1.0, high + 0.5)

    # caps column: the small caps on the vss rail, the twins xcu and xcd side by side, xcpd under the vdda rail
    caps_x = zone_end + 1.8
    small = {}
    x = caps_x + 0.6
    for name in ("xcu", "xcd", "xch"):
        small[name] = (x, STRAP + 1.8)
        capacitor(drawing, caps[name], *small[name])
        x += caps[name].w + CAP_GAP
    big = caps["xcpd"]
    big_y = HEIGHT - STRAP - 0.6 - big.l
    capacitor(drawing, big, caps_x + 0.6, big_y)
    width = caps_x + 1.2 + max(big.w, x - CAP_GAP - caps_x - 0.6) + 0.4

    # bottom plates: xcpd's into the vdda rail, xcu's up into xcpd's, xcd's and xch's down into the vss rail
    if [PLATES[name][1] for name in small] != ["vdda", "vss", "vss"]:
        raise SystemExit("power_down.py: the caps column wants xcu's bottom plate on vdda, xcd's and xch's on vss")
    x0, y0 = small["xcu"]
    drawing.box(M5, x0 - 0.6, y0 + caps["xcu"].l, x0 + caps["xcu"].w + 0.6, big_y - 0.6)
    (x0, y0), (x1, _) = small["xcd"], small["xch"]
    drawing.box(M5, x0 - 0.6, STRAP, x1 + caps["xch"].w + 0.6, y0 + max(caps["xcd"].l, caps["xch"].l) + 0.6)
    drawing.box(M5, caps_x, big_y + big.l, caps_x + big.w + 1.2, HEIGHT - STRAP)

    # top plates to their trunks: xcu straight across, xcd and xch up over the small caps first
    small_top = STRAP + 1.8 + max(caps[name].l for name in small) + 0.04
    x0, y0 = small["xcu"]
    tab_y = {"xcu": y0 + caps["xcu"].l / 2}
    tab_y["xcd"] = snap(small_top + TM1_SPACE + TAB)
    tab_y["xch"] = snap(tab_y["xcd"] + 2 * TAB + TM1_SPACE)
    if tab_y["xch"] + TAB + TM1_SPACE > big_y - 0.04:
        raise SystemExit("power_down.py: no room for the tabs under xcpd")
    tab_y["xcpd"] = snap(big_y + big.l / 2)
    for name, y in tab_y.items():
        net = PLATES[name][0]
        x_trunk, _ = trunks[net]
        if name in ("xcu", "xcpd"):
            top_plate_tab(drawing, caps_x + 0.6, x_trunk, y)
        else:
            x0, y0 = small[name]
            centre = x0 + caps[name].w / 2
            drawing.box(TM1, centre - TAB, y0 + caps[name].l, centre + TAB, y + TAB)
            top_plate_tab(drawing, centre + TAB, x_trunk, y)

    # trunks
    reach = {PLATES[name][0]: [y - 1.3, y + 1.3] for name, y in tab_y.items()}
    x, w = trunks["vdda"]
    trunk(drawing, "vdda", x, w, [weak, upper, latch], [HEIGHT - STRAP + 1.0])
    x, w = trunks["vss"]
    trunk(drawing, "vss", x, w, [weak, pulldown, lower], [STRAP - 1.0])
    x, w = trunks["pdl"]
    trunk(drawing, "pdl", x, w, rows, reach["pdl"])
    x, w = trunks["pdl_b"]
    trunk(drawing, "pdl_b", x, w, [latch, pulldown, lower], reach["pdl_b"])
    x, w = trunks["eb"]
    trunk(drawing, "eb", x, w, [weak, upper, lower])
    for net, served in (("run", [pulldown]), ("vbn", [lower]), ("vbnc", [lower]), ("vbp", [upper]),
                        ("vbpc", [upper]), ("pd_b", [upper, lower]), ("pd", [weak, upper, lower])):
        x, w = trunks[net]
        trunk(drawing, net, x, w, served, reach.get(net, []) + [HEIGHT - 0.2])
        drawing.label(M4, net, x, HEIGHT - 0.5)

    # inverter: A from run, Y to run_b, both through the pull-down row's tracks
    for pin in ("A", "Y"):
        x0, y0, x1, y1 = pins[pin]
        net = INVERTER[pin]
        x = snap((x0 + x1) / 2)
        y = pulldown.gy(pulldown.track(net).y)
        drawing.box(V1, x - 0.095, y0 + 0.07, x + 0.095, y0 + 0.26)
        drawing.box(M2, x - WIRE / 2, y0 + 0.02, x + WIRE / 2, y + 0.145)
        drawing.box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        pulldown.track(net).xs.append(x)

    # VSS to the pull-downs' rail, VDD out to the vddl pad at the left edge
    x0, y0, x1, y1 = pins["VSS"]
    drawing.box(M1, x1 - 0.1, y0, pulldown.x0 + 0.2, y1)
    x0, y0, x1, y1 = pins["VDD"]
    pad = (0.0, (y0 + y1) / 2 - 2.0, 4.0, (y0 + y1) / 2 + 2.0)
    drawing.box(M1, 0.8, y0, x0 + 0.1, y1)
    drawing.stack(0, 3, 0.8, pad[1] + 0.8, 3.2, pad[3] - 0.8)
    drawing.box(M5, *pad)
    drawing.via(3, 0.8, pad[1] + 0.8, 3.2, pad[3] - 0.8)
    drawing.label(M5, "vddl", 2.0, (pad[1] + pad[3]) / 2)

    for row in rows:
        row.draw_wires(drawing)

    # supply rails on Metal5
    drawing.box(M5, 0, 0, width, STRAP)
    drawing.box(M5, 0, HEIGHT - STRAP, width, HEIGHT)
    for net in ("vss", "vdda"):
        x, w = trunks[net]
        y0, y1 = (0.5, STRAP - 0.5) if net == "vss" else (HEIGHT - STRAP + 0.5, HEIGHT - 0.5)
        drawing.box(M4, x - w / 2, y0, x + w / 2, y1)
        drawing.via(3, x - w / 2, y0, x + w / 2, y1)
    drawing.label(M5, "vss", width - 2.0, STRAP / 2)
    drawing.label(M5, "vdda", width - 2.0, HEIGHT - STRAP / 2)

    labelled = {label.text for label in drawing.cell.labels}
    if labelled != set(PORT_ORDER[TOP]):
        raise SystemExit(f"power_down.py: ports labelled {sorted(labelled)}, the schematic's {PORT_ORDER[TOP]}")
    return drawing, (width, HEIGHT)


def main():
    parser = argparse.ArgumentParser(description="draws power_down into build/gds/power_down.gds")
    parser.add_argument("schematic", nargs="?", type=Path, default=SCHEMATIC)
    schematic = parser.parse_args().schematic
    drawing, (width, height) = draw_power_down(power_down_devices(schematic), schematic)
    drawing.write(GDS, width, height, BUDGET)


if __name__ == "__main__":
    main()
