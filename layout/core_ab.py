"""Draws the class-AB core (fc_ab_stage, ab_stage, Cc, Cy, Cbp and the late clamps) into build/gds/core_ab.gds."""

from pathlib import Path

from draw import (GRID, M3, M4, M5, NWELL, TGO, TRACK, V4, Columns, Drawing, Fingers, Row, bottom_plate_tab,
                  capacitor, devices_under, interleave, read_subcircuits, snap, stack, tie_ring, top_plate_tab, trunk,
                  widen_strips, zone, MOS_MODELS, PORT_ORDER)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "core_ab.spice"
GDS = ROOT / "build" / "gds" / "core_ab.gds"
TOP = "core_ab"
BUDGET = (250.0, 220.0)
MAX_ROW = 90.0           # longest row of the first stage
STRAP = 4.0              # Metal5 supply straps along the bottom and top edges
CAP_GAP = 2.4            # MIM to MIM, room for the TopMetal1 space between their plates
CROSS_GAP = 8.0          # caps column, Cc to its neighbours: room for the Metal5 lines that cross it
CROSS_PITCH = 1.2
CROSS_WIRE = 0.4


def core_ab_devices():
    """Every leaf device under core_ab, by instance name, with W and L in um."""
    return devices_under(SCHEMATIC, TOP)


# drain, gate, source of each MOS in core_ab's nets; PMOS bulks on vdda but the pair's, NMOS on vss
TERMINALS = {
    # folded cascode
    "xmt": ("tail", "vbp", "vdda"),
    "xm1a": ("xa", "inp", "tail"), "xm1b": ("xa", "inp", "tail"),
    "xm1c": ("xa", "inp", "tail"), "xm1d": ("xa", "inp", "tail"),
    "xm2a": ("xb", "inn", "tail"), "xm2b": ("xb", "inn", "tail"),
    "xm2c": ("xb", "inn", "tail"), "xm2d": ("xb", "inn", "tail"),
    "xm3": ("xa", "vbn", "vss"), "xm4": ("xb", "vbn", "vss"),
    "xm5": ("yn", "vbnc", "xa"), "xm6": ("mi", "vbnc", "xb"),
    "xm7": ("sb", "mi", "vdda"), "xm8": ("sa", "mi", "vdda"),
    "xm9": ("mi", "vbpc", "sb"), "xm10": ("yp", "vbpc", "sa"),

    # floating class-AB control and its two stacks
    "xmfp": ("yn", "vfp", "fs"), "xsfp": ("fs", "pd", "yp"),
    "xmfn": ("yp", "vfn", "fns"), "xsfn": ("fns", "pd_b", "yn"),
    "xsn": ("sn", "vbp", "vdda"), "xssn": ("vfn", "pd", "sn"),
    "xnd2": ("vfn", "vfn", "nds"), "xsnd": ("nds", "pd_b", "nd"), "xnd1": ("nd", "nd", "vss"),
    "xsq": ("sq", "vbp", "vdda"), "xssq": ("nq", "pd", "sq"), "xnq": ("nq", "nq", "vss"),
    "xpd1": ("pd1", "pd1", "vdda"), "xspd": ("pds", "pd", "pd1"), "xpd2": ("vfp", "vfp", "pds"),
    "xsnm": ("vfp", "pd_b", "sm"), "xnm": ("sm", "nq", "vss"),

    # entry logic and its clamps
    "xx1p": ("x1", "pd", "vdda"), "xx2p": ("px_b", "pd", "x1"),
    "xx2n": ("px_b", "pd", "x2"), "xx1n": ("x2", "pd", "vss"),
    "xy1p": ("y1", "px_b", "vdda"), "xy2p": ("px", "px_b", "y1"),
    "xy2n": ("px", "px_b", "y2"), "xy1n": ("y2", "px_b", "vss"),
    "xcfn": ("vfn", "px", "vss"), "xcfp": ("vfp", "px_b", "vdda"), "xcvn": ("vbn", "px", "vss"),

    # output stage
    "xmn": ("out", "yn", "vss"), "xmp": ("out", "yp", "vdda"),

    # late clamp lines and power-down clamps
    "xl1p": ("l1", "pd_b", "vdda"), "xl2p": ("pdl", "pd_b", "l1"),
    "xl2n": ("pdl", "pd_b", "l2"), "xl1n": ("l2", "pd_b", "vss"),
    "xh1p": ("h1", "pd", "vdda"), "xh2p": ("ph_b", "pd", "h1"),
    "xh2n": ("ph_b", "pd", "h2"), "xh1n": ("h2", "pd", "vss"),
    "xk1p": ("k1", "ph_b", "vdda"), "xk2p": ("ph", "ph_b", "k1"),
    "xk2n": ("ph", "ph_b", "k2"), "xk1n": ("k2", "ph_b", "vss"),
    "xcpp": ("yp", "pd_b", "vdda"), "xcnn": ("yn", "pdl", "vss"),
    "xcxw": ("xa", "pd", "vss"), "xmcx": ("xa", "ph", "vss"),
}
# top plate (the schematic's first terminal, TopMetal1) and bottom plate (Metal5)
PLATES = {"xcc": ("xa", "out"), "xcyp": ("yp", "vdda"), "xcyn": ("yn", "vss"), "xcsn": ("vfn", "vss"),
          "xcbp": ("vbp", "vdda")}

# nets that leave the class-AB control for the caps column and the first stage, on its left-hand side
CONTROL_LEFT = ["out", "yp", "yn", "vfn", "vbp", "pd", "px", "ph"]
# nets of the first stage that cross the caps column to the control on Metal5
CROSSING = ["vbp", "pd", "px", "ph"]


def check_terminals(schematic):
    """Each MOS and cap that the layout knows has the nets that the schematic gives it."""
    subcircuits = read_subcircuits(schematic)
    if TOP not in subcircuits:
        raise SystemExit(f"layout: no .subckt {TOP} in {schematic}")

    def walk(cell, names):
        for name, nodes, model, _ in subcircuits[cell]:
            mapped = [names.get(node, node) for node in nodes]
            if model in subcircuits:
                walk(model, dict(zip(PORT_ORDER[model], mapped)))
                continue
            drawn = TERMINALS.get(name) if model in MOS_MODELS else PLATES.get(name) if model == "cap_cmim" else None
            if drawn and tuple(mapped[:len(drawn)]) != drawn:
                raise SystemExit(f"layout: {name} is wired {' '.join(mapped[:len(drawn)])} in {schematic.name}; "
                                 f"the layout draws {' '.join(drawn)}")

    walk(TOP, {})


def one(fingers, name, drain_first=False):
    return fingers.take(name, fingers.count(name), drain_first)


def first_stage(fingers):
    """Mirror sources, PMOS cascodes, tail, pair, NMOS cascodes with the clamps of xa and vbn, folding sinks.

    The cascodes' drains, yp and yn, stand at the right-hand ends of their rows, nearest the caps.
    """
    mirror = [Row(f"mirror{i}", "p", row, "vdda", ["mi", "sb", "sa"], -1 if i % 2 == 0 else 1)
              for i, row in enumerate(interleave(fingers, "xm7", "xm8", "vdda", MAX_ROW))]
    cascode_p = Row("cascode_p", "p", one(fingers, "xm9") + one(fingers, "xm10", drain_first=True)[::-1],
                    "vdda", ["sb", "sa", "mi", "vbpc", "yp"], -1)
    tail = Row("tail", "p", one(fingers, "xmt"), "vdda", ["vbp", "tail"], -1)
    pair = []
    for i, order in enumerate([["xm1a", "xm2a", "xm2b", "xm1b"], ["xm2c", "xm1c", "xm1d", "xm2d"]]):
        row = [fingers.dummy("xm1a", "tail")]
        for name in order:
            row += one(fingers, name)
        row.append(fingers.dummy("xm1a", "tail"))
        pair.append(Row(f"pair{i}", "p", row, "tail", ["xa", "inp", "inn", "xb"], -1 if i == 0 else 1))
    cascode_n = Row("cascode_n", "n", one(fingers, "xcxw") + one(fingers, "xcvn") + one(fingers, "xmcx")
                    + one(fingers, "xm6") + one(fingers, "xm5"),
                    "vss", ["xa", "vbnc", "xb", "mi", "yn", "ph", "px", "pd", "vbn"], -1)
    sinks = [Row(f"sink{i}", "n", row, "vss", ["xa", "vbn", "xb"], -1 if i % 2 == 0 else 1)
             for i, row in enumerate(interleave(fingers, "xm3", "xm4", "vss", MAX_ROW))]
    return mirror, cascode_p, tail, pair, cascode_n, sinks


def control_rows(fingers):
    """The class-AB control, the output devices and the logic, PMOS rows over NMOS rows.

    Each floating device stands beside its stack's copy with the same fingers: xmfp's halves either side
    of xpd2, xmfn beside xnd2, xpd1 among xmp's fingers and xnd1 among xmn's, and each pair of series
    switches side by side.
    """
    p_logic = Row("p_logic", "p", one(fingers, "xh2p", True) + one(fingers, "xh1p", True) + one(fingers, "xy1p")
                  + one(fingers, "xy2p") + one(fingers, "xk2p", True) + one(fingers, "xk1p", True)
                  + one(fingers, "xl1p") + one(fingers, "xl2p") + one(fingers, "xx1p") + one(fingers, "xx2p"),
                  "vdda", ["pd", "pd_b", "px_b", "ph_b", "px", "ph", "pdl", "h1", "y1", "k1", "l1", "x1"], -1)
    p_sources = Row("p_sources", "p", one(fingers, "xssq", True) + one(fingers, "xsq", True) + one(fingers, "xsn")
                    + one(fingers, "xssn"), "vdda", ["vbp", "sn", "sq", "pd", "vfn", "nq"], 1)
    p_switch = Row("p_switch", "p", one(fingers, "xspd") + one(fingers, "xsfp") + one(fingers, "xcpp", True),
                   "vdda", ["fs", "pds", "yp", "pd1", "pd", "pd_b"], -1)
    half = fingers.count("xmfp") // 2
    p_float = Row("p_float", "p", fingers.take("xmfp", half) + one(fingers, "xpd2")
                  + fingers.take("xmfp", fingers.count("xmfp") - half) + one(fingers, "xcfp", True),
                  "vdda", ["yn", "fs", "pds", "vfp", "px_b"], 1)
    half = fingers.count("xmp") // 2
    p_out = Row("p_out", "p", fingers.take("xmp", half) + one(fingers, "xpd1")
                + fingers.take("xmp", fingers.count("xmp") - half), "vdda", ["out", "yp", "pd1"], -1)

    half = fingers.count("xmn") // 2
    n_out = Row("n_out", "n", fingers.take("xmn", half) + one(fingers, "xnd1")
                + fingers.take("xmn", fingers.count("xmn") - half), "vss", ["out", "yn", "nd"], 1)
    n_float = Row("n_float", "n", one(fingers, "xmfn") + one(fingers, "xnd2") + one(fingers, "xnq", True)
                  + one(fingers, "xnm") + one(fingers, "xcfn"), "vss", ["yp", "fns", "nds", "vfn", "nq", "sm", "px"], -1)
    n_switch = Row("n_switch", "n", one(fingers, "xsfn") + one(fingers, "xsnd") + one(fingers, "xsnm")
                   + one(fingers, "xcnn"), "vss", ["yn", "fns", "nds", "nd", "pd_b", "sm", "vfp", "pdl"], 1)
    n_logic = Row("n_logic", "n", one(fingers, "xl2n", True) + one(fingers, "xl1n", True) + one(fingers, "xy1n")
                  + one(fingers, "xy2n") + one(fingers, "xk2n", True) + one(fingers, "xk1n", True)
                  + one(fingers, "xx1n") + one(fingers, "xx2n") + one(fingers, "xh1n") + one(fingers, "xh2n"),
                  "vss", ["pd", "pd_b", "px_b", "ph_b", "px", "ph", "pdl", "l2", "y2", "k2", "x2", "h2"], 1)
    return [p_logic, p_sources, p_switch, p_float, p_out], [n_out, n_float, n_switch, n_logic]


def row_gaps(rows):
    """Space below each row: 0.3 where two rows share the channel between them, else 1.0."""
    return {upper.name: 0.3 if upper.facing < 0 < lower.facing else 1.0 for upper, lower in zip(rows, rows[1:])}


def well(drawing, rows):
    boxes = [row.well_box() for row in rows]
    drawing.box(NWELL, min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


def thick_oxide(drawing, rows, ring):
    drawing.box(TGO, min([row.x0 for row in rows] + [ring[0]]) - 1.0, min([row.bottom() for row in rows] + [ring[1]]) - 0.5,
                max([row.x0 + row.length for row in rows] + [ring[2]]) + 1.0, max([row.top() for row in rows] + [ring[3]]) + 0.5)


def track_y(rows, net):
    return [row.gy(track.y) for row in rows for track in row.tracks if track.net == net]


def control_columns(drawing, rows, columns, low, high, fixed):
    """A Metal4 column for each net that joins two or more control rows, nearest its devices.

    fixed: {net: (x, reach)} for the nets that leave the control, in their own zone; the rest take the
    free x nearest the mean of their strips within low to high.
    """
    members = {}
    for row in rows:
        for track in row.tracks:
            members.setdefault(track.net, []).append(row)
    for net, (x, reach) in fixed.items():
        if net not in members:
            raise SystemExit(f"layout: {net} reaches no row of the class-AB control")
        ys = track_y(members[net], net) + list(reach)
        columns.hold(x, TRACK, min(ys) - 0.2, max(ys) + 0.2)
        trunk(drawing, net, x, TRACK, members[net], reach)
    shared = sorted((net for net, found in members.items() if net not in fixed and len(found) > 1),
                    key=lambda net: -len(members[net]))
    for net in shared:
        found = members[net]
        ys = track_y(found, net)
        xs = [x for row in found for x in row.track(net).xs]
        x = columns.take(sum(xs) / len(xs), TRACK, min(ys) - 0.2, max(ys) + 0.2, low, high)
        if x is None:
            raise SystemExit(f"layout: no free Metal4 column for {net} over rows {', '.join(row.name for row in found)}")
        trunk(drawing, net, x, TRACK, found)


def draw_core_ab(devices):
    check_terminals(SCHEMATIC)
    drawing, fingers = Drawing(TOP), Fingers(devices, TERMINALS, SCHEMATIC)
    mirror, cascode_p, tail, pair, cascode_n, sinks = first_stage(fingers)
    first = mirror + [cascode_p, tail] + pair + [cascode_n] + sinks
    p_rows, n_rows = control_rows(fingers)
    control = p_rows + n_rows
    caps = {name: fingers.capacitor(name) for name in PLATES}
    fingers.check()
    cc, cyp, cyn, csn, cbp = (caps[name] for name in ("xcc", "xcyp", "xcyn", "xcsn", "xcbp"))

    # heights: the first stage and the control each stacked from the top strap down
    gaps = row_gaps(first)
    gaps[tail.name] = 3.2          # vdda well to the pair's well
    gaps[pair[1].name] = 2.0       # pair's well to the NMOS
    control_gaps = row_gaps(control)
    control_gaps[p_rows[-1].name] = 3.0      # the tie strip over the NMOS rows, clear of the PMOS well
    first_height = sum(row.extent_up() + row.extent_down() + gaps.get(row.name, 0) for row in first)
    control_height = sum(row.extent_up() + row.extent_down() + control_gaps.get(row.name, 0) for row in control)
    caps_height = max(cyp.l, cbp.l) + cc.l + cyn.l + csn.l + 4 * 1.2 + CAP_GAP + 2 * CROSS_GAP
    top = STRAP + 1.5 + max(first_height, control_height, caps_height)
    y_top_strap = top + 1.5
    height = y_top_strap + STRAP

    # widths: trunk zones either side of the first stage, caps column, control with its own zones
    left, start = zone(1.0, ["vdda", "vss", "tail", "inp", "inn", "vbn", "sb"])
    row_end = start + 1.0 + max(row.length for row in first)
    right, end_first = zone(row_end + 1.0, CROSSING + ["mi", "sa", "xb", "yp", "yn", "xa"])
    caps_x = end_first + 2.0
    caps_width = max(cc.w, cyp.w + CAP_GAP + cbp.w, cyn.w, csn.w)
    caps_end = caps_x + 1.2 + caps_width + 2.0
    control_left, control_start = zone(caps_end, CONTROL_LEFT)
    control_length = max(row.length for row in control)
    control_x = control_start + 3.0
    control_end = control_x + control_length
    supplies, width = zone(control_end + 3.5, ["vss", "vdda"])

    stack([(row, gaps.get(row.name, 0)) for row in first], top, right=row_end)
    stack([(row, control_gaps.get(row.name, 0)) for row in control], top, centre=control_x + control_length / 2)

    # rows, and substrate ties around the NMOS groups
    rings = [tie_ring(drawing, [cascode_n] + sinks), tie_ring(drawing, n_rows, above=n_rows[0].top() + 1.0)]
    for row in first + control:
        row.draw(drawing)
        widen_strips(drawing, row)

    # wells and thick oxide
    well(drawing, mirror + [cascode_p, tail])
    well(drawing, pair)
    well(drawing, p_rows)
    thick_oxide(drawing, first, rings[0])
    thick_oxide(drawing, control, rings[1])

    # caps column, bottom to top: Csn on the vss strap at the control's side, Cyn over it at the first
    # stage's side, Cc, and under the vdda strap Cyp at the first stage's side and Cbp at the control's
    x_cap = caps_x + 0.6
    csn_x, csn_y = x_cap + caps_width - csn.w, STRAP + 0.6
    cyn_y = csn_y + csn.l + CAP_GAP
    cyp_y = y_top_strap - 0.6 - cyp.l
    cbp_x, cbp_y = x_cap + caps_width - cbp.w, y_top_strap - 0.6 - cbp.l
    xa_ys = track_y(pair + [cascode_n] + sinks, "xa")
    out_ys = track_y(control, "out")
    low_cc, high_cc = cyn_y + cyn.l + 0.6 + CROSS_GAP, min(cyp_y, cbp_y) - 0.6 - CROSS_GAP - cc.l
    if low_cc > high_cc:
        raise SystemExit("layout: the caps column has no room for Cc between Cyn and Cyp with Cbp")
    wish = (min(xa_ys + out_ys) + max(xa_ys + out_ys)) / 2 - cc.l / 2
    cc_y = snap(min(max(wish, low_cc), high_cc))
    for name, x, y in (("xcsn", csn_x, csn_y), ("xcyn", x_cap, cyn_y), ("xcc", x_cap, cc_y), ("xcyp", x_cap, cyp_y),
                       ("xcbp", cbp_x, cbp_y)):
        capacitor(drawing, caps[name], x, y)
    if [PLATES[name][1] for name in ("xcsn", "xcyn", "xcyp", "xcbp")] != ["vss", "vss", "vdda", "vdda"]:
        raise SystemExit("layout: the caps column wants Csn's and Cyn's bottom plates on vss, Cyp's and Cbp's on vdda")
    drawing.box(M5, csn_x - 0.6, STRAP - 0.5, csn_x + csn.w + 0.6, csn_y)
    drawing.box(M5, x_cap - 0.6, STRAP - 0.5, x_cap + cyn.w + 0.6, cyn_y)
    drawing.box(M5, x_cap - 0.6, cyp_y + cyp.l, x_cap + cyp.w + 0.6, y_top_strap + 0.5)
    drawing.box(M5, cbp_x - 0.6, cbp_y + cbp.l, cbp_x + cbp.w + 0.6, y_top_strap + 0.5)

    def tab_height(y0, length, ys):
        """A tab's height on a plate from y0, as near the middle of ys as the plate allows."""
        return snap(min(max((min(ys) + max(ys)) / 2, y0 + 2.0), y0 + length - 2.0))

    # Metal5 lines across the caps column for the first stage's nets that the control also needs, in
    # the gaps either side of Cc, each at the height nearest its first-stage track; yp's starts from
    # Cyp's trunk, since Cbp stands between Cyp and the control
    free = [(cyn_y + cyn.l + 0.6 + 1.0 + CROSS_WIRE / 2, cc_y - 0.6 - 1.0 - CROSS_WIRE / 2),
            (cc_y + cc.l + 0.6 + 1.0 + CROSS_WIRE / 2, min(cyp_y, cbp_y) - 0.6 - 1.0 - CROSS_WIRE / 2)]
    crossing, taken = {}, []
    for net in CROSSING + ["yp"]:
        ys = track_y([tail, cascode_p, cascode_n], net)
        candidates = [snap(a + i * GRID) for a, b in free for i in range(int((b - a) / GRID) + 1)]
        candidates = [y for y in candidates if all(abs(y - other) >= CROSS_PITCH for other in taken)]
        if not candidates:
            raise SystemExit(f"layout: no height across the caps column for {net}")
        crossing[net] = min(candidates, key=lambda y: abs(y - sum(ys) / len(ys)))
        taken.append(crossing[net])

    # trunks, first stage
    x, w = left["vdda"]
    trunk(drawing, "vdda", x, w, mirror + [cascode_p, tail], [y_top_strap + 1.0])
    x, w = left["vss"]
    trunk(drawing, "vss", x, w, [cascode_n] + sinks, [STRAP - 1.0])
    x, w = left["tail"]
    trunk(drawing, "tail", x, w, [tail] + pair)
    for net in ("inp", "inn"):
        x, w = left[net]
        trunk(drawing, net, x, w, pair)
    x, w = left["vbn"]
    trunk(drawing, "vbn", x, w, [cascode_n] + sinks)
    x, w = left["sb"]
    trunk(drawing, "sb", x, w, mirror + [cascode_p])
    x, w = right["sa"]
    trunk(drawing, "sa", x, w, mirror + [cascode_p])
    x, w = right["mi"]
    trunk(drawing, "mi", x, w, mirror + [cascode_p, cascode_n])
    x, w = right["xb"]
    trunk(drawing, "xb", x, w, pair + [cascode_n] + sinks)
    for net in CROSSING:
        x, w = right[net]
        trunk(drawing, net, x, w, [tail] if net == "vbp" else [cascode_n], [crossing[net]])

    # xa: pair, cascode sources, clamps and sinks, and Cc's top plate
    cc_top, cc_bottom = PLATES["xcc"]
    x, w = right[cc_top]
    y_xa = tab_height(cc_y, cc.l, xa_ys)
    trunk(drawing, cc_top, x, w, pair + [cascode_n] + sinks, [y_xa - 1.3, y_xa + 1.3])
    top_plate_tab(drawing, x_cap, x, y_xa)

    # yp and yn: the cascodes' drains to the tops of Cyp and Cyn, and yn across its plate to the control
    tabs = {}
    for name, row, y0 in (("xcyp", cascode_p, cyp_y), ("xcyn", cascode_n, cyn_y)):
        net, cap = PLATES[name][0], caps[name]
        y = tab_height(y0, cap.l, track_y([row], net))
        x, w = right[net]
        trunk(drawing, net, x, w, [row], [y - 1.3, y + 1.3] + ([crossing[net]] if net in crossing else []))
        top_plate_tab(drawing, x_cap, x, y)
        if net not in crossing:
            tabs[net] = y
            top_plate_tab(drawing, x_cap + cap.w, control_left[net][0], y)
    tabs["vfn"] = snap(csn_y + csn.l / 2)
    top_plate_tab(drawing, csn_x + csn.w, control_left["vfn"][0], tabs["vfn"])

    # vbp: Cbp's top plate to the control's vbp column, near the control's vbp tracks
    cbp_top = PLATES["xcbp"][0]
    tabs[cbp_top] = tab_height(cbp_y, cbp.l, track_y(control, cbp_top))
    top_plate_tab(drawing, cbp_x + cbp.w, control_left[cbp_top][0], tabs[cbp_top])

    # out: Cc's bottom plate to the output devices
    tabs[cc_bottom] = tab_height(cc_y, cc.l, out_ys)
    bottom_plate_tab(drawing, x_cap + cc.w + 0.6, control_left[cc_bottom][0], tabs[cc_bottom])

    # crossings on Metal5, Via4 at either end
    for net, y in crossing.items():
        x0, x1 = right[net][0], control_left[net][0]
        drawing.box(M5, x0 - 0.3, y - CROSS_WIRE / 2, x1 + 0.3, y + CROSS_WIRE / 2)
        for x in (x0, x1):
            drawing.box(V4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # trunks, class-AB control: its left-hand zone, then columns over its rows, then the supplies
    columns = Columns()
    fixed = {}
    for net in CONTROL_LEFT:
        x, _ = control_left[net]
        reach = [crossing[net]] if net in crossing else []
        if net in tabs:
            reach += [tabs[net] - 1.3, tabs[net] + 1.3]
        fixed[net] = (x, reach)
    control_columns(drawing, control, columns, control_x - 1.0, control_end + 1.0, fixed)
    x, w = supplies["vdda"]
    trunk(drawing, "vdda", x, w, p_rows, [y_top_strap + 1.0])
    x, w = supplies["vss"]
    trunk(drawing, "vss", x, w, n_rows, [STRAP - 1.0])

    for row in first + control:
        row.draw_wires(drawing)

    # supply straps on Metal5
    drawing.box(M5, 0, 0, width, STRAP)
    drawing.box(M5, 0, y_top_strap, width, height)
    for net, x_w in (("vss", left["vss"]), ("vss", supplies["vss"]), ("vdda", left["vdda"]), ("vdda", supplies["vdda"])):
        x, w = x_w
        y0, y1 = (0.5, STRAP - 0.5) if net == "vss" else (y_top_strap + 0.5, height - 0.5)
        drawing.box(M4, x - w / 2, y0, x + w / 2, y1)
        drawing.via(3, x - w / 2, y0, x + w / 2, y1)

    # ports
    drawing.label(M5, "vss", 2.0, STRAP / 2)
    drawing.label(M5, "vdda", 2.0, y_top_strap + STRAP / 2)
    for net in ("inp", "inn"):
        x, _ = left[net]
        drawing.label(M4, net, x, pair[0].gy(pair[0].track(net).y))
    drawing.label(M4, "vbn", left["vbn"][0], sinks[0].gy(sinks[0].track("vbn").y))
    for row, net in ((tail, "vbp"), (cascode_p, "vbpc"), (cascode_n, "vbnc")):
        track = row.track(net)
        drawing.label(M3, net, min(track.xs) + 0.1, row.gy(track.y))
    drawing.label(M4, "out", control_left["out"][0], tabs["out"])
    drawing.label(M4, "pd", control_left["pd"][0], crossing["pd"])
    n_switch = next(row for row in n_rows if row.name == "n_switch")
    track = n_switch.track("pd_b")
    drawing.label(M3, "pd_b", min(track.xs) + 0.1, n_switch.gy(track.y))
    labelled = {label.text for label in drawing.cell.labels}
    if labelled != set(PORT_ORDER[TOP]):
        raise SystemExit(f"layout: ports labelled {sorted(labelled)}, the schematic's {PORT_ORDER[TOP]}")

    return drawing, (width, height)


def main():
    drawing, (width, height) = draw_core_ab(core_ab_devices())
    drawing.write(GDS, width, height, BUDGET)


if __name__ == "__main__":
    main()
