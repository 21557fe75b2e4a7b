"""doc/ab_rest_table.py on recorded runs with known answers."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/ab_rest"
sys.path.insert(0, str(ROOT / "doc"))
import ab_rest_table  # noqa: E402


def table(values="values.csv", log="sim.txt"):
    corners, rows = ab_rest_table.read_config(CASES / "config.toml")
    verdicts, _ = ab_rest_table.read_log(CASES / log)
    return ab_rest_table.table(corners, rows, ab_rest_table.read_values(CASES / values), verdicts)


def run(tmp_path, values="values.csv", log="sim.txt", doc="doc.md"):
    shutil.copy(CASES / doc, tmp_path / "doc.md")
    return subprocess.run([sys.executable, str(ROOT / "doc/ab_rest_table.py"), "--config", str(CASES / "config.toml"),
                           "--values", str(CASES / values), "--log", str(CASES / log), "--doc", str(tmp_path / "doc.md")],
                          capture_output=True, text=True, cwd=ROOT)


def test_each_figure_lands_in_its_corner_in_both_orders():
    for values in ("values.csv", "values_reversed.csv"):
        lines = table(values)
        assert lines[0] == "| row | limit | unit | tt | ss_hot | signoff |"
        assert lines[2:] == [
            "| offset_sigma, sigma of 40 samples | at most 2.5 | mV | 1.362 | - | met |",
            "| noise | at most 25 | nV/rtHz | 55 | - | missed (stretch) |",
            "| startup_time, tramp 0 | at most 5 | us | 1.078 | 1.148 | met |",
            "| startup_time, tramp 1u | at most 5 | us | 0.6543 | 0.8634 | met |",
            "| startup_current, tramp 0 | at least 1 | uA | 10.09 | 11.82 | met |",
            "| startup_current, tramp 1u | at least 1 | uA | 10.09 | 11.82 | met |",
        ]


def test_the_judged_corners_of_a_row():
    corners, rows = ab_rest_table.read_config(CASES / "config.toml")
    by_name = {row["name"]: row for row in rows}
    assert ab_rest_table.judged_corners(by_name["offset_sigma"], corners) == ["tt"]
    assert ab_rest_table.judged_corners(by_name["noise"], corners) == ["tt"]
    assert ab_rest_table.judged_corners(by_name["startup_time"], corners) == ["tt", "ss_hot"]
    assert ab_rest_table.conditions({"at": {"vddl_on": [0, 1], "vdd": 3.6}}) == [
        frozenset({"vddl_on=0", "vdd=3.6"}), frozenset({"vddl_on=1", "vdd=3.6"})]
    assert ab_rest_table.conditions({}) == [frozenset()]


def test_the_table_goes_between_the_markers_with_its_run(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "doc.md").read_text()
    assert text.startswith("# A document with a place for the table\n\nText before the table.\n\n")
    assert text.endswith("<!-- end of table -->\n\nText after the table.\n")
    assert "Made by `make ab-rest` on " in text and " at commit " in text
    assert "Netlists, as signoff sim printed them: Configured netlists." in text
    assert "| startup_time, tramp 1u | at most 5 | us | 0.6543 | 0.8634 | met |" in text
    again = run(tmp_path)
    assert again.returncode == 0 and (tmp_path / "doc.md").read_text().count("| startup_time, tramp 0 |") == 1


@pytest.mark.parametrize("values, log, message", [
    ("values_nan.csv", "sim.txt", "line 7: value is nan"),
    ("values_garbled.csv", "sim.txt", "value '10.0896l' is not a number"),
    ("values_missing.csv", "sim.txt", "row startup_current: no figure at ss_hot tramp=1u"),
    ("values_stray.csv", "sim.txt", "row noise: a figure at ss_hot, which the configuration does not judge"),
    ("values_twice.csv", "sim.txt", "line 12: a second value of startup_time at ss_hot tramp=0"),
    ("values_unit.csv", "sim.txt", "row noise: a figure in 'uV/rtHz' where the row is in 'nV/rtHz'"),
    ("values.csv", "sim_no_verdict.txt", "row noise: signoff sim printed no verdict"),
    ("values.csv", "sim_unfinished.txt", "the run did not finish"),
    ("values.csv", "sim_garbled.txt", "line 4: not 'row NAME, STATUS: ...'"),
    ("none.csv", "sim.txt", "none.csv: no such values file"),
    ("values.csv", "none.txt", "none.txt: no such file"),
])
def test_a_missing_or_garbled_run_fails_and_leaves_the_document(tmp_path, values, log, message):
    done = run(tmp_path, values, log)
    assert done.returncode == 1
    assert "ab_rest_table.py: error: " in done.stderr and message in done.stderr
    assert (tmp_path / "doc.md").read_text() == (CASES / "doc.md").read_text()


def test_a_document_without_its_place_fails(tmp_path):
    done = run(tmp_path, doc="doc_unclosed.md")
    assert done.returncode == 1 and "has no place for the table" in done.stderr
    assert (tmp_path / "doc.md").read_text() == (CASES / "doc_unclosed.md").read_text()
