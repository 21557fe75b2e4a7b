"""tools/load_table.py on records with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import load_table  # noqa: E402


def record(path, margins):
    lines = ["row,where,value,unit,netlist", "dc_gain,tt cload=20p,95,dB,schematic"]
    lines += [f"phase_margin,tt cload={load},{value},deg,extracted" for load, value in margins.items()]
    path.write_text("\n".join(lines) + "\n")
    path.with_suffix(".txt").write_text("Not a sign-off. Schematic of bias, power_down; runs in build\n")
    return path


def test_units_of_a_load():
    assert load_table.farads("20p") == pytest.approx(20e-12)
    assert load_table.farads("1.5n") == pytest.approx(1.5e-9)


def test_the_worst_corner_sets_the_load_in_both_orders(tmp_path):
    good = {"20p": 64.0, "30p": 58.0, "40p": 56.0, "50p": 52.0}
    poor = {"20p": 60.0, "30p": 54.0, "40p": 56.5, "50p": 50.0}
    for first, second in ((good, poor), (poor, good)):
        margins = {"a": load_table.read_margins(record(tmp_path / "a.csv", first)),
                   "b": load_table.read_margins(record(tmp_path / "b.csv", second))}
        assert load_table.largest_load(margins) == pytest.approx(20e-12)


def test_a_load_that_comes_back_above_the_limit_does_not_count(tmp_path):
    margins = {"a": load_table.read_margins(record(tmp_path / "a.csv", {"20p": 60, "25p": 54, "30p": 56}))}
    assert load_table.largest_load(margins) == pytest.approx(20e-12)


def test_no_load_meets_the_limit(tmp_path):
    margins = {"a": load_table.read_margins(record(tmp_path / "a.csv", {"20p": 54.9}))}
    assert load_table.largest_load(margins) is None
    assert "none of the swept loads" in load_table.table_text(margins, "make loads")


def test_the_netlists_come_from_the_log(tmp_path):
    assert load_table.read_netlists(record(tmp_path / "a.csv", {"20p": 60})) == {"Schematic of bias, power_down"}
    (tmp_path / "a.txt").write_text("loop tt: pm_deg=60\n")
    with pytest.raises(load_table.TableError, match="names the netlists"):
        load_table.read_netlists(tmp_path / "a.csv")


def test_a_corner_without_a_load_fails(tmp_path):
    margins = {"a": load_table.read_margins(record(tmp_path / "a.csv", {"20p": 60, "30p": 58})),
               "b": load_table.read_margins(record(tmp_path / "b.csv", {"20p": 60}))}
    with pytest.raises(load_table.TableError, match="b: no phase margin at 30 pF"):
        load_table.largest_load(margins)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(load_table.TableError, match="no such file"):
        load_table.read_margins(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("row,where,value\nphase_margin,tt cload=20p,nan\n")
    with pytest.raises(load_table.TableError):
        load_table.read_margins(tmp_path / "bad.csv")
    (tmp_path / "empty.csv").write_text("row,where,value\ndc_gain,tt,90\n")
    with pytest.raises(load_table.TableError, match="no phase_margin"):
        load_table.read_margins(tmp_path / "empty.csv")
    done = subprocess.run([sys.executable, str(ROOT / "tools/load_table.py"), f"tt={tmp_path / 'bad.csv'}", "--run", "x"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "error" in done.stderr and done.stdout == ""
