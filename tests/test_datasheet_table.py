"""Known answers for doc/datasheet_table.py: least, typical and greatest from a small values file."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table as dt  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| **")]


def test_least_typical_greatest():
    text = dt.table(dt.read_specs(CASES / "two_rows.toml"), dt.read_values(CASES / "values.csv"), "a run")
    gain, hum = rows(text)
    cells = [cell.strip() for cell in gain.split("|")[1:-1]]
    assert cells[1:7] == ["at least 70", "97.25", "99.5 to 100.5", "101.8", "dB", "extracted core"]
    assert "not measured" in hum and "(stretch)" in hum and "noise \\| at 10 kHz" in hum
    assert text.endswith("Figures: a run.")


def test_rows_in_either_order_give_one_answer(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    (tmp_path / "v.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    specs = dt.read_specs(CASES / "two_rows.toml")
    assert dt.table(specs, dt.read_values(tmp_path / "v.csv"), "r") == dt.table(
        specs, dt.read_values(CASES / "values.csv"), "r")


def test_garbled_value_fails():
    with pytest.raises(dt.TableError, match="not a number"):
        dt.read_values(CASES / "garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(dt.TableError, match="no such values file"):
        dt.read_values(tmp_path / "values.csv")


def test_markers_are_required():
    with pytest.raises(dt.TableError, match="markers"):
        dt.replace_section("# datasheet\nno markers\n", "| table |")


def test_section_is_replaced_once():
    text = f"head\n{dt.BEGIN}\nold\n{dt.END}\ntail\n"
    assert dt.replace_section(text, "new") == f"head\n{dt.BEGIN}\nnew\n{dt.END}\ntail\n"


def test_command_line_fails_without_a_values_file(tmp_path, capsys):
    assert dt.main([f"{CASES / 'two_rows.toml'}={tmp_path / 'none.csv'}", "--run", "r", "--print"]) == 1
    assert "no such values file" in capsys.readouterr().err
