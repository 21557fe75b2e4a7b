"""layout/core.py follows the schematic's sizes and refuses a schematic that it does not place."""

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402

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
