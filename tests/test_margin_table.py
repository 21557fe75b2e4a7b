"""tools/margin_table.py on records written as signoff sim prints the margins bench."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import margin_table  # noqa: E402

DEVICES = [device for device, _ in margin_table.DEVICES]
LEVELS = ["0.3", "vdd/2", "vdd-1.3"]


def line(corner, level, margins, out_err=-0.5):
    figures = [f"out_err_mv={out_err}"] + [f"{device}_mv={margins[device]}" for device in DEVICES]
    return f"margins {corner} vin={level}: " + ", ".join(figures)


def record(path, corner, by_level, tail="Not a sign-off. Schematic of bias, core, power_down; runs in x/spec"):
    lines = [line(corner, level, margins) for level, margins in by_level.items()]
    path.write_text("\n".join(lines + [tail]) + "\n")
    return path


def flat(value, **changes):
    margins = dict.fromkeys(DEVICES, value)
    margins.update(changes)
    return margins


def three(high=100.0, **changes_at_low_end):
    return {"0.3": flat(200.0, **changes_at_low_end), "vdd/2": flat(150.0), "vdd-1.3": flat(high)}


def test_known_answer_cells_and_least(tmp_path):
    runs = {"tt": margin_table.read_run(record(tmp_path / "tt.txt", "tt", three()), "tt")[0],
            "ff_hot": margin_table.read_run(record(tmp_path / "ff.txt", "ff_hot", three(110.0, xm11=-30.3)),
                                            "ff_hot")[0]}
    text = margin_table.table_text(runs, "make margins", {"Schematic of bias, core, power_down"})
    rows = {row.split(" | ")[0].strip("| "): row for row in text.splitlines() if row.startswith("| xm")}
    assert list(rows) == DEVICES
    assert rows["xm11"] == "| xm11 | driver | 200 / 150 / 100 | -30 / 150 / 110 | -30 (ff_hot, 0.3 V) |"
    assert rows["xm3"].endswith("| 100 (tt, VDDA - 1.3 V) |")
    assert margin_table.least(runs)["xm11"] == (-30.3, "ff_hot", "0.3 V")


def test_command_prints_the_table(tmp_path):
    path = record(tmp_path / "tt.txt", "tt", three())
    done = subprocess.run([sys.executable, str(ROOT / "tools/margin_table.py"), f"tt={path}", "--run", "make margins"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "| xm12 | driver's load | 200 / 150 / 100 | 100 (tt, VDDA - 1.3 V) |" in done.stdout


@pytest.mark.parametrize("garble,message", [
    (lambda text: text.replace("xm5_mv=200.0", "xm5_mv=abc"), "is not name=number"),
    (lambda text: text.replace("xm5_mv=200.0", "xm5_mv=nan"), "is not name=number"),
    (lambda text: text.replace(", xm7_mv=150.0", ""), "no xm7_mv"),
    (lambda text: text.replace("vin=vdd-1.3", "vin=vdd/2"), "a second time"),
    (lambda text: "\n".join(row for row in text.splitlines() if "vin=vdd-1.3" not in row), "no run at vin=vdd-1.3"),
    (lambda text: text.replace("margins tt ", "margins ss_hot "), "a run at ss_hot, given as tt"),
    (lambda text: text.replace("out_err_mv=-0.5", "out_err_mv=-1500", 1), "not at its operating point"),
    (lambda text: text.replace("Not a sign-off.", "Sign-off."), "names the netlists"),
])
def test_garbled_record_fails_without_a_table(tmp_path, garble, message):
    path = record(tmp_path / "tt.txt", "tt", three())
    path.write_text(garble(path.read_text()))
    with pytest.raises(margin_table.TableError, match=message):
        margin_table.read_run(path, "tt")
    done = subprocess.run([sys.executable, str(ROOT / "tools/margin_table.py"), f"tt={path}", "--run", "x"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "margin_table.py: error:" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("arguments,message", [(["tt=none.txt"], "no such file"), (["tt"], "give CORNER=PATH"),
                                               (["tt=a.txt", "tt=a.txt"], "tt given twice")])
def test_missing_or_doubled_record_fails(tmp_path, arguments, message):
    record(tmp_path / "a.txt", "tt", three())
    done = subprocess.run([sys.executable, str(ROOT / "tools/margin_table.py"), *arguments, "--run", "x"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 1 and message in done.stderr and done.stdout == ""
