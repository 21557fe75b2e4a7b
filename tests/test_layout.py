"""The layout scripts follow the schematics' sizes and refuse a schematic that they do not place."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402
import core_ab  # noqa: E402
import liege_buffer  # noqa: E402
import power_down  # noqa: E402

FILES = ["core.spice", "fc_stage.spice", "cs_stage.spice"]


@pytest.fixture
def schematic(tmp_path, monkeypatch):
    for name in FILES:
        shutil.copy(ROOT / "spice" / name, tmp_path / name)
    monkeypatch.setattr(core, "SCHEMATIC", tmp_path / "core.spice")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def resize(path, instance, size):
    """Give one instance of a schematic file a new w, l and ng, whatever it had."""
    text, count = re.subn(rf"^({instance}\s.*?)w=\S+\s+l=\S+(\s+ng=\d+)?", lambda m: f"{m.group(1)}{size}",
                          path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)


def test_every_finger_placed_within_budget(schematic):
    drawing, (width, height) = core.draw_core(core.core_devices())
    assert width <= 250 and height <= 200


def test_resized_load_is_drawn_from_the_schematic(schematic):
    before = core.draw_core(core.core_devices())[1]
    resize(schematic / "cs_stage.spice", "xm12", "w=1000u l=4u ng=100")
    after = core.draw_core(core.core_devices())[1]
    assert after != before


def test_device_missing_from_schematic(schematic):
    text = (schematic / "core.spice").read_text()
    (schematic / "core.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("xmcy")))
    with pytest.raises(SystemExit, match="places xmcy"):
        core.draw_core(core.core_devices())


def test_schematic_device_not_placed(schematic):
    edit(schematic / "core.spice", ".ends core", "xmspare xa pd vss vss sg13_hv_nmos w=1u l=1u\n.ends core")
    with pytest.raises(SystemExit, match="does not place: xmspare"):
        core.draw_core(core.core_devices())


def test_finger_outside_the_kit_range(schematic):
    resize(schematic / "cs_stage.spice", "xm11", "w=60u l=1u ng=5")
    with pytest.raises(SystemExit, match="xm11 has fingers of 12"):
        core.draw_core(core.core_devices())


# ---- core_ab ----

AB_FILES = ["core_ab.spice", "fc_ab_stage.spice", "ab_stage.spice"]
AB_BUDGET = (250.0, 220.0)


@pytest.fixture
def schematic_ab(tmp_path, monkeypatch):
    for name in AB_FILES:
        shutil.copy(ROOT / "spice" / name, tmp_path / name)
    monkeypatch.setattr(core_ab, "SCHEMATIC", tmp_path / "core_ab.spice")
    return tmp_path


def test_core_ab_every_finger_placed_within_budget(schematic_ab):
    drawing, (width, height) = core_ab.draw_core_ab(core_ab.core_ab_devices())
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert x0 >= 0 and y0 >= 0
    assert (x1, y1) == pytest.approx((width, height))
    assert width <= AB_BUDGET[0] and height <= AB_BUDGET[1]


def test_core_ab_ports_labelled(schematic_ab):
    drawing, _ = core_ab.draw_core_ab(core_ab.core_ab_devices())
    assert sorted(label.text for label in drawing.cell.labels) == sorted(
        ["vdda", "vss", "inp", "inn", "out", "vbp", "vbpc", "vbnc", "vbn", "pd", "pd_b"])


def test_core_ab_resized_output_device_is_drawn_from_the_schematic(schematic_ab):
    before = core_ab.draw_core_ab(core_ab.core_ab_devices())[1]
    resize(schematic_ab / "ab_stage.spice", "xmp", "w=280u l=0.6u ng=40")
    after = core_ab.draw_core_ab(core_ab.core_ab_devices())[1]
    assert after[0] > before[0]


def test_core_ab_device_missing_from_schematic(schematic_ab):
    text = (schematic_ab / "core_ab.spice").read_text()
    (schematic_ab / "core_ab.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("xcxw")))
    with pytest.raises(SystemExit, match="places xcxw"):
        core_ab.draw_core_ab(core_ab.core_ab_devices())


def test_core_ab_schematic_device_not_placed(schematic_ab):
    edit(schematic_ab / "fc_ab_stage.spice", ".ends fc_ab_stage",
         "xmspare vfn pd vss vss sg13_hv_nmos w=1u l=1u\n.ends fc_ab_stage")
    with pytest.raises(SystemExit, match="does not place: xmspare"):
        core_ab.draw_core_ab(core_ab.core_ab_devices())


@pytest.mark.parametrize("old, new, message", [
    ("xcnn   yn   pdl", "xcnn   yn   pd ", "xcnn is wired yn pd vss"),
    ("xcyp   yp   vdda", "xcyp   vdda yp  ", "xcyp is wired vdda yp"),
    ("xcbp   vbp  vdda", "xcbp   vdda vbp ", "xcbp is wired vdda vbp"),
])
def test_core_ab_rewired_device_stops_the_script(schematic_ab, old, new, message):
    edit(schematic_ab / "core_ab.spice", old, new)
    with pytest.raises(SystemExit, match=message):
        core_ab.draw_core_ab(core_ab.core_ab_devices())


# ---- power_down ----

POWER_DOWN_CASE = ROOT / "tests" / "cases" / "power_down_undrawn.spice"
POWER_DOWN_BUDGET = (100.0, 60.0)
SIGNAL_PORTS = ["run", "pd", "pd_b", "vbp", "vbpc", "vbnc", "vbn"]


def test_power_down_script_stops_on_an_undrawn_device():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "power_down.py"), str(POWER_DOWN_CASE)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stderr.startswith("layout:")
    assert "xspare" in result.stderr


def test_power_down_within_its_budget():
    drawing, size = power_down.draw_power_down(power_down.power_down_devices())
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert x0 >= 0 and y0 >= 0
    assert x1 <= POWER_DOWN_BUDGET[0] and y1 <= POWER_DOWN_BUDGET[1]
    assert size == pytest.approx((x1, y1))


def test_power_down_signal_ports_on_the_top_edge():
    drawing, (width, height) = power_down.draw_power_down(power_down.power_down_devices())
    labels = {label.text: label.origin for label in drawing.cell.labels}
    stubs = {}
    for name in SIGNAL_PORTS:
        x, y = labels[name]
        found = [shape.bounding_box() for shape in drawing.cell.polygons if (shape.layer, shape.datatype) == (50, 0)
                 and shape.bounding_box()[0][0] <= x <= shape.bounding_box()[1][0]
                 and shape.bounding_box()[0][1] <= y <= shape.bounding_box()[1][1]]
        assert found, f"{name} has no Metal4 under its label"
        stubs[name] = max(found, key=lambda box: box[1][1])
        assert stubs[name][1][1] == pytest.approx(height)
    edges = sorted((box[0][0], box[1][0]) for box in stubs.values())
    assert all(right[0] - left[1] >= 2.0 - 1e-6 for left, right in zip(edges, edges[1:]))

# ---- bias ----

BIAS = ROOT / "layout" / "bias.py"
BUDGET = (120.0, 100.0)


def draw(schematic, gds):
    return subprocess.run([sys.executable, str(BIAS), str(schematic), str(gds)], capture_output=True, text=True)


def test_bias_refuses_an_undrawn_device(tmp_path):
    drawn = draw(ROOT / "tests" / "cases" / "bias_wire_loads.spice", tmp_path / "bias.gds")
    assert drawn.returncode != 0
    assert drawn.stderr.startswith("layout:")
    assert "xcw1" in drawn.stderr
    assert not (tmp_path / "bias.gds").exists()


def test_bias_within_budget(tmp_path):
    drawn = draw(ROOT / "spice" / "bias.spice", tmp_path / "bias.gds")
    assert drawn.returncode == 0, drawn.stderr
    cell = gdstk.read_gds(tmp_path / "bias.gds").top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert x0 >= 0 and y0 >= 0
    assert x1 <= BUDGET[0] and y1 <= BUDGET[1]


def test_bias_ports_reach_the_top_edge(tmp_path):
    drawn = draw(ROOT / "spice" / "bias.spice", tmp_path / "bias.gds")
    assert drawn.returncode == 0, drawn.stderr
    cell = gdstk.read_gds(tmp_path / "bias.gds").top_level()[0]
    top = cell.bounding_box()[1][1]
    stubs = {label.text: label.origin for label in cell.labels if label.layer == 50}
    assert sorted(stubs) == sorted(["pd", "pd_b", "vbp", "vbpc", "vbnc", "vbn"])
    xs = sorted(x for x, _ in stubs.values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 2.0
    metal4 = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == 50]
    for x, y in stubs.values():
        assert any(a[0] <= x <= b[0] and a[1] <= y and b[1] >= top - 1e-6 for a, b in metal4)

# ---- macro ----

MACRO_BUDGET = (300.0, 260.0)
BLOCK_GDS = ROOT / "build" / "gds"
needs_blocks = pytest.mark.skipif(not all((BLOCK_GDS / f"{name}.gds").is_file() for name in ("core", "bias", "power_down")),
                                  reason="the blocks' GDS are built by make layout")


def macro_pins(drawing):
    """{port: (layer, (x0, y0, x1, y1))} of the metal under each port label of the macro's top cell."""
    pins = {}
    for label in drawing.cell.labels:
        x, y = label.origin
        boxes = [shape.bounding_box() for shape in drawing.cell.polygons
                 if (shape.layer, shape.datatype) == (label.layer, 2)]
        found = [(a[0], a[1], b[0], b[1]) for a, b in boxes if a[0] <= x <= b[0] and a[1] <= y <= b[1]]
        assert len(found) == 1, f"{label.text} has {len(found)} pin shapes under its label"
        pins[label.text] = (label.layer, found[0])
    return pins


@needs_blocks
def test_macro_within_budget():
    drawing, plan = liege_buffer.assemble()
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (x0, y0) == pytest.approx((0, 0))
    assert (x1, y1) == pytest.approx((plan.width, plan.height))
    assert plan.width <= MACRO_BUDGET[0] and plan.height <= MACRO_BUDGET[1]


@needs_blocks
def test_macro_pins_on_the_edges():
    drawing, plan = liege_buffer.assemble()
    pins = macro_pins(drawing)
    assert sorted(pins) == sorted(["vdda", "vddl", "vss", "inp", "inn", "out", "run"])
    metal4, metal5 = 50, 67

    # supplies: vss and vdda rails along the two long edges, vddl a rail on the right edge
    assert plan.width > plan.height
    assert pins["vss"] == (metal5, pytest.approx((0, 0, plan.width, liege_buffer.RAIL)))
    assert pins["vdda"] == (metal5, pytest.approx((0, plan.height - liege_buffer.RAIL, plan.width, plan.height)))
    layer, (x0, y0, x1, y1) = pins["vddl"]
    assert layer == metal5 and x1 == pytest.approx(plan.width) and x1 - x0 >= 2.0 and y1 - y0 >= 20.0

    # signals: single pins on the left edge, inp and inn side by side
    for net in ("inp", "inn", "out", "run"):
        layer, (x0, y0, x1, y1) = pins[net]
        assert layer == metal4 and x0 == pytest.approx(0)
    heights = sorted((box[1] + box[3]) / 2 for _, box in pins.values() if box[0] == pytest.approx(0))
    low, high = sorted((pins[net][1][1] + pins[net][1][3]) / 2 for net in ("inp", "inn"))
    assert heights.index(high) == heights.index(low) + 1


@needs_blocks
def test_macro_shields_either_side_of_the_inputs():
    drawing, _ = liege_buffer.assemble()
    pins = macro_pins(drawing)
    low, high = sorted((pins[net][1][1] + pins[net][1][3]) / 2 for net in ("inp", "inn"))
    step = high - low
    metal4 = [shape.bounding_box() for shape in drawing.cell.polygons if (shape.layer, shape.datatype) == (50, 0)]
    reach = max(b[0] for a, b in metal4 if a[0] <= 2.0 and a[1] <= low <= b[1])
    for y in (low - step, high + step):
        assert any(a[1] <= y <= b[1] and a[0] <= 2.0 and b[0] >= reach / 2 for a, b in metal4), f"no shield at {y:.2f}"


@needs_blocks
def test_macro_refuses_a_bias_port_off_its_edge(tmp_path):
    for name in ("core", "power_down"):
        shutil.copy(BLOCK_GDS / f"{name}.gds", tmp_path)
    library = gdstk.read_gds(str(BLOCK_GDS / "bias.gds"))
    bias = next(cell for cell in library.cells if cell.name == "bias")
    label = next(label for label in bias.labels if label.text == "vbp")
    label.origin = (label.origin[0], label.origin[1] - 30.0)
    bias.remove(*[shape for shape in bias.polygons if (shape.layer, shape.datatype) == (50, 0)
                  and shape.contain(label.origin) and shape.bounding_box()[1][1] > bias.bounding_box()[1][1] - 1e-3])
    library.write_gds(str(tmp_path / "bias.gds"))
    with pytest.raises(SystemExit, match="vbp"):
        liege_buffer.assemble(tmp_path)
