"""Draws the liege-buffer core (fc_stage, cs_stage, Cc, Cy and the clamps of y and xa) into build/gds/core.gds."""

import sys
from pathlib import Path

from draw import (GATE_GAP, GRID, M1, M3, M4, M5, NWELL, RAIL, TGO, TRACK, V3, Drawing, Fingers, Row,
                  bottom_plate_tab, capacitor, devices_under, interleave, mirror_finger, snap, spread, stack,
                  tie_ring, top_plate_tab, trunk, zone, PORT_ORDER)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "core.spice"
GDS = ROOT / "build" / "gds" / "core.gds"
TOP = "core"
MAX_ROW = 90.0           # longest row of the first stage
MAX_LOAD_ROW = 40.0      # longest row of the output load


def core_devices():
    """Every leaf device under core, by instance name, with W and L in um."""
    return devices_under(SCHEMATIC, TOP)


# drain, gate, source of each MOS; bulks follow from the wells (PMOS vdda but the pair, NMOS vss)
TERMINALS = {
    "xmt": ("tail", "vbp", "vdda"),
    "xm1a": ("xa", "inp", "tail"), "xm1b": ("xa", "inp", "tail"),
    "xm1c": ("xa", "inp", "tail"), "xm1d": ("xa", "inp", "tail"),
    "xm2a": ("xb", "inn", "tail"), "xm2b": ("xb", "inn", "tail"),
    "xm2c": ("xb", "inn", "tail"), "xm2d": ("xb", "inn", "tail"),
    "xm3": ("xa", "vbn", "vss"), "xm4": ("xb", "vbn", "vss"),
    "xm5": ("y", "vbnc", "xa"), "xm6": ("mi", "vbnc", "xb"),
    "xm7": ("sb", "mi", "vdda"), "xm8": ("sa", "mi", "vdda"),
    "xm9": ("mi", "vbpc", "sb"), "xm10": ("y", "vbpc", "sa"),
    "xm11": ("out", "y", "vss"), "xm12": ("out", "vbp", "vdda"),
    "xmcy": ("y", "pd", "vss"), "xmcx": ("xa", "pd", "vss"),
}
# top plate (the schematic's first terminal, TopMetal1) and bottom plate (Metal5)
PLATES = {"xcc": ("xa", "out"), "xcy": ("y", "vss")}



def draw_core(devices):
    drawing, fingers = Drawing(TOP), Fingers(devices, TERMINALS, SCHEMATIC)

    # first stage: mirror sources, PMOS cascodes, tail, pair, NMOS cascodes and clamps, folding sinks
    mirror = [Row(f"mirror{i}", "p", row, "vdda", ["mi", "sb", "sa"], -1 if i % 2 == 0 else 1)
              for i, row in enumerate(interleave(fingers, "xm7", "xm8", "vdda", MAX_ROW))]
    cascode_p = Row("cascode_p", "p", fingers.take("xm9", fingers.count("xm9"))
                    + fingers.take("xm10", fingers.count("xm10"), drain_first=True)[::-1],
                    "vdda", ["sb", "sa", "mi", "vbpc", "y"], -1)
    tail = Row("tail", "p", fingers.take("xmt", fingers.count("xmt")), "vdda", ["vbp", "tail"], -1)
    pair = []
    for i, order in enumerate([["xm1a", "xm2a", "xm2b", "xm1b"], ["xm2c", "xm1c", "xm1d", "xm2d"]]):
        row = [fingers.dummy("xm1a", "tail")]
        for name in order:
            row += fingers.take(name, fingers.count(name))
        row.append(fingers.dummy("xm1a", "tail"))
        pair.append(Row(f"pair{i}", "p", row, "tail", ["xa", "inp", "inn", "xb"], -1 if i == 0 else 1))
    cascode_n = Row("cascode_n", "n", fingers.take("xmcy", fingers.count("xmcy"))
                    + fingers.take("xm5", fingers.count("xm5"))
                    + [mirror_finger(f) for f in fingers.take("xm6", fingers.count("xm6"))][::-1]
                    + fingers.take("xmcx", fingers.count("xmcx")),
                    "vss", ["xa", "vbnc", "xb", "mi", "pd", "y"], -1)
    sinks = [Row(f"sink{i}", "n", row, "vss", ["xa", "vbn", "xb"], -1 if i % 2 == 0 else 1)
             for i, row in enumerate(interleave(fingers, "xm3", "xm4", "vss", MAX_ROW))]
    first = mirror + [cascode_p, tail] + pair + [cascode_n] + sinks

    # output stage: load rows facing in pairs, driver below
    load = [Row(f"load{i}", "p", row, "vdda", ["vbp", "out"], -1 if i % 2 == 0 else 1)
            for i, row in enumerate(spread(fingers, "xm12", MAX_LOAD_ROW))]
    driver = Row("driver", "n", fingers.take("xm11", fingers.count("xm11")), "vss", ["y", "out"], 1)
    second = load + [driver]
    cy, cc = fingers.capacitor("xcy"), fingers.capacitor("xcc")
    fingers.check()

    # vertical placement, first stage
    gaps = {}
    for upper, lower in zip(first, first[1:]):
        shared_channel = upper.facing < 0 and lower.facing > 0
        gaps[upper.name] = 0.3 if shared_channel else 1.0
    gaps[tail.name] = 3.2          # vdda well to the pair's well
    gaps[pair[1].name] = 2.0       # pair's well to the NMOS
    left_nets = ["vdda", "vss", "tail", "inp", "inn", "vbn", "sb"]
    right_nets = ["vbp", "mi", "sa", "xb", "y", "xa"]
    left, start = zone(1.0, left_nets)
    # rows end at the right-hand trunks, which are next to the caps, to keep xa and y short
    width = max(row.length for row in first)
    row_end = start + 1.0 + width
    right, end_first = zone(row_end + 1.0, right_nets)
    out_gaps = {row.name: (0.3 if row.facing < 0 else 1.0) for row in load}
    out_gaps[load[-1].name] = 5.0         # room for the driver's tie strip under the load's well
    strap, gap_caps = 4.0, 4.0
    heights = [sum(row.extent_up() + row.extent_down() + spaces.get(row.name, 0) for row in rows)
               for rows, spaces in ((first, gaps), (second, out_gaps))]
    heights.append(cy.l + cc.l + 2.4 + gap_caps)
    top = strap + 1.5 + max(heights)
    stack([(row, gaps.get(row.name, 0)) for row in first], top, right=row_end)

    # caps column: Cy on the vss strap, Cc above it
    x_caps = end_first + 2.0
    cy_x, cy_y = x_caps + 0.6, strap + 0.6
    capacitor(drawing, cy, cy_x, cy_y)
    cc_x, cc_y = x_caps + 0.6, cy_y + cy.l + 0.6 + gap_caps + 0.6
    capacitor(drawing, cc, cc_x, cc_y)
    caps_end = x_caps + 1.2 + max(cy.w, cc.w) + 2.0

    # vertical placement, output stage
    out_left, out_start = zone(caps_end, ["vbp", "y", "out"])
    out_width = max(row.length for row in second)
    out_centre = out_start + 1.0 + out_width / 2
    out_right, core_width = zone(out_centre + out_width / 2 + 1.0, ["vss", "vdda"])
    stack([(row, out_gaps.get(row.name, 0)) for row in second], top, centre=out_centre)

    # rows, and substrate ties around the NMOS groups
    rings = [tie_ring(drawing, [cascode_n] + sinks), tie_ring(drawing, [driver], above=driver.top() + 1.0)]
    for row in first + second:
        row.draw(drawing)

    # wells and thick oxide
    def well(rows):
        boxes = [row.well_box() for row in rows]
        drawing.box(NWELL, min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))
    well(mirror + [cascode_p, tail])
    well(pair)
    well(load)
    for rows, ring in zip((first, second), rings):
        drawing.box(TGO, min([row.x0 for row in rows] + [ring[0]]) - 1.0, min([row.bottom() for row in rows] + [ring[1]]) - 0.5,
                    max([row.x0 + row.length for row in rows] + [ring[2]]) + 1.0, max([row.top() for row in rows] + [ring[3]]) + 0.5)

    # trunks, first stage
    y_top_strap = top + 1.5
    x, w = left["vdda"]
    trunk(drawing, "vdda", x, w, mirror + [cascode_p, tail], [y_top_strap + 1.0])
    x, w = left["vss"]
    trunk(drawing, "vss", x, w, [cascode_n] + sinks, [strap - 1.0])
    x, w = left["tail"]
    trunk(drawing, "tail", x, w, [tail] + pair)
    for net in ("inp", "inn"):
        x, w = left[net]
        trunk(drawing, net, x, w, pair)
    x, w = left["vbn"]
    trunk(drawing, "vbn", x, w, sinks)
    x, w = left["sb"]
    trunk(drawing, "sb", x, w, mirror + [cascode_p])
    x, w = right["sa"]
    trunk(drawing, "sa", x, w, mirror + [cascode_p])
    x, w = right["mi"]
    trunk(drawing, "mi", x, w, mirror + [cascode_p, cascode_n])
    x, w = right["xb"]
    trunk(drawing, "xb", x, w, pair + [cascode_n] + sinks)

    # xa: pair, cascode source, clamp and sinks, and Cc's top plate at the middle of its run
    cc_top, cc_bottom = PLATES["xcc"]
    x, w = right[cc_top]
    ys = [row.gy(row.track(cc_top).y) for row in pair + [cascode_n] + sinks]
    y_cc = min(max((min(ys) + max(ys)) / 2, cc_y + 3.0), cc_y + cc.l - 3.0)
    trunk(drawing, cc_top, x, w, pair + [cascode_n] + sinks, [y_cc - 1.3, y_cc + 1.3])
    top_plate_tab(drawing, cc_x, x, y_cc)

    # y: cascodes, clamp, Cy's top plate, and across Cy to the driver's gate
    cy_top, cy_bottom = PLATES["xcy"]
    y_cy = cy_y + cy.l - 3.0
    x, w = right[cy_top]
    trunk(drawing, cy_top, x, w, [cascode_p, cascode_n], [y_cy - 1.3, y_cy + 1.3])
    top_plate_tab(drawing, cy_x, x, y_cy)
    x, w = out_left[cy_top]
    trunk(drawing, cy_top, x, w, [driver], [y_cy - 1.3, y_cy + 1.3])
    top_plate_tab(drawing, cy_x + cy.w, x, y_cy)

    # out: load, driver, Cc's bottom plate
    x, w = out_left[cc_bottom]
    ys = [row.gy(row.track(cc_bottom).y) for row in load + [driver]]
    y_out = min(max((min(ys) + max(ys)) / 2, cc_y + 3.0), cc_y + cc.l - 3.0)
    trunk(drawing, cc_bottom, x, w, load + [driver], [y_out - 1.6, y_out + 1.6])
    bottom_plate_tab(drawing, cc_x + cc.w + 0.6, x, y_out)

    # vbp: from the tail's gates to the load's, across the caps column between Cy and Cc, under neither.
    # Its Metal3 passes the first stage's tracks that run out to the right-hand trunks, so it takes the
    # height in the gap that lies farthest from them.
    x_fc, w = right["vbp"]
    crossed = [row.gy(track.y) for row in first for track in row.tracks
               if track.net != "vbp" and track.xs and max(track.xs) > x_fc - 1.0]
    low, high = cy_y + cy.l + 0.6 + TRACK, cc_y - 0.6 - TRACK
    heights = [low + i * GRID for i in range(int((high - low) / GRID) + 1)]
    y_gap = snap(max(heights, key=lambda y: min([abs(y - c) for c in crossed] + [99.0])))
    if min([abs(y_gap - c) for c in crossed] + [99.0]) < TRACK + 0.25:
        raise SystemExit(f"core.py: no height between Cy and Cc keeps vbp's Metal3 clear of the tracks at {crossed}")
    trunk(drawing, "vbp", x_fc, w, [tail], [y_gap])
    x_out, w = out_left["vbp"]
    trunk(drawing, "vbp", x_out, w, load, [y_gap])
    drawing.box(M3, x_fc - 0.3, y_gap - TRACK / 2, x_out + 0.3, y_gap + TRACK / 2)
    for x in (x_fc, x_out):
        drawing.box(V3, x - 0.095, y_gap - 0.095, x + 0.095, y_gap + 0.095)

    # supplies, output stage
    x, w = out_right["vdda"]
    trunk(drawing, "vdda", x, w, load, [y_top_strap + 1.0])
    x, w = out_right["vss"]
    trunk(drawing, "vss", x, w, [driver], [strap - 1.0])

    for row in first + second:
        row.draw_wires(drawing)

    # supply straps on Metal5, Cy's bottom plate on the vss strap
    drawing.box(M5, 0, 0, core_width, strap)
    drawing.box(M5, 0, y_top_strap, core_width, y_top_strap + strap)
    if cy_bottom != "vss":
        raise SystemExit("core.py: Cy's bottom plate sits on the vss strap")
    drawing.box(M5, cy_x - 0.6, strap - 0.5, cy_x + cy.w + 0.6, cy_y)
    for net, x_w in (("vss", left["vss"]), ("vss", out_right["vss"]), ("vdda", left["vdda"]), ("vdda", out_right["vdda"])):
        x, w = x_w
        y0, y1 = (0.5, strap - 0.5) if net == "vss" else (y_top_strap + 0.5, y_top_strap + strap - 0.5)
        drawing.box(M4, x - w / 2, y0, x + w / 2, y1)
        drawing.via(3, x - w / 2, y0, x + w / 2, y1)

    # ports
    drawing.label(M5, "vss", 2.0, strap / 2)
    drawing.label(M5, "vdda", 2.0, y_top_strap + strap / 2)
    for net in ("inp", "inn"):
        x, _ = left[net]
        drawing.label(M4, net, x, pair[0].gy(pair[0].track(net).y))
    drawing.label(M4, "out", out_left["out"][0], y_out)
    for row, net in ((tail, "vbp"), (cascode_p, "vbpc"), (cascode_n, "vbnc"), (cascode_n, "pd")):
        track = row.track(net)
        drawing.label(M3, net, min(track.xs) + 0.1, row.gy(track.y))
    drawing.label(M4, "vbn", left["vbn"][0], sinks[0].gy(sinks[0].track("vbn").y))
    labelled = {label.text for label in drawing.cell.labels}
    if labelled != set(PORT_ORDER[TOP]):
        raise SystemExit(f"core.py: ports labelled {sorted(labelled)}, the schematic's {PORT_ORDER[TOP]}")

    size = (core_width, y_top_strap + strap)
    return drawing, size


def main():
    devices = core_devices()
    drawing, (width, height) = draw_core(devices)
    if width > 250 or height > 200:
        print(f"core.py: warning: the core is {width:.1f} x {height:.1f} um, over 250 x 200 um", file=sys.stderr)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(GDS)
    print(f"{GDS.relative_to(ROOT)}: {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
