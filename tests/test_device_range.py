"""Every sg13_hv instance in spice/ lies inside the kit's drawable and fitted range (W a finger, L)."""

import json
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TECH = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def number(text):
    found = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)", text.lower())
    if not found:
        raise ValueError(f"not a plain number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def load_limits(tech=TECH):
    if not Path(tech).is_file():
        raise FileNotFoundError(f"kit tech file not found: {tech}")
    params = json.loads(Path(tech).read_text())["techParams"]
    return {key: {name: number(params[f"{key}_{name}"]) for name in ("minW", "maxW", "minL", "maxL")}
            for key in MODELS.values()}


def instances(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        tokens = line.split()
        model = next((t for t in tokens if t.lower() in MODELS), None)
        if model is None:
            continue
        values = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
        try:
            w, l = number(values["w"]), number(values["l"])
            fingers = int(values.get("ng", "1"))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: can't read W, L and ng of: {line}") from error
        yield tokens[0], MODELS[model.lower()], w / fingers, l


def out_of_range(path, limits):
    bad = []
    for name, key, finger, length in instances(path):
        lim = limits[key]
        if not (lim["minW"] - 1e-12 <= finger <= lim["maxW"] + 1e-12):
            bad.append(f"{Path(path).name} {name}: W {finger * 1e6:.3g} um a finger")
        if not (lim["minL"] - 1e-12 <= length <= lim["maxL"] + 1e-12):
            bad.append(f"{Path(path).name} {name}: L {length * 1e6:.3g} um")
    return bad


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.spice")), ids=lambda p: p.name)
def test_blocks_in_kit_range(path):
    assert out_of_range(path, load_limits()) == []


def test_out_of_range_case_fails():
    bad = out_of_range(CASES / "device_range_out.spice", load_limits())
    assert len(bad) == 3 and any("xwide" in b for b in bad) and any("xlong" in b for b in bad)


def test_in_range_case_passes():
    assert out_of_range(CASES / "device_range_in.spice", load_limits()) == []


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="tech file not found"):
        load_limits(tmp_path / "nokit" / "sg13g2_tech.json")


def test_unparsable_instance_fails():
    with pytest.raises(ValueError, match="can't read W, L"):
        out_of_range(CASES / "device_range_unparsable.spice", load_limits())
