"""Known answers for tools/flow_figures.py: excerpts of the routed sequencer's reports give their figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

TIMING = {"slow": CASES / "flow_timing_slow.log", "fast": CASES / "flow_timing_fast.log"}
CLEAN = {"drc_report": CASES / "flow_route_drc_clean.rpt", "route_log": CASES / "flow_route.log",
         "antenna_report": CASES / "flow_antennas.log"}


def arguments(timing=TIMING, **reports):
    files = {**CLEAN, **reports}
    return [f"--drc={files['drc_report']}", f"--route-log={files['route_log']}",
            f"--antenna={files['antenna_report']}", *(f"{corner}={path}" for corner, path in timing.items())]


def garbled(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def test_clean_run_gives_the_fast_hold_slack_and_no_violation():
    assert flow_figures.figures(TIMING, **CLEAN) == (pytest.approx(0.1018), 0)


def test_printed_figures(capsys):
    assert flow_figures.main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == ["slack_ns = 0.1018", "violations = 0"]


def test_corner_slacks():
    assert flow_figures.corner_slack(TIMING["slow"].read_text(), "slow") == (49.2570, 0.3805)


def test_router_and_antenna_violations_add_up():
    slack, violations = flow_figures.figures(TIMING, drc_report=CASES / "flow_route_drc_two.rpt",
                                             route_log=CASES / "flow_route_two.log",
                                             antenna_report=CASES / "flow_antennas.log")
    assert violations == 2 + 2


def test_last_routing_count_is_taken():
    assert flow_figures.route_counts((CASES / "flow_route.log").read_text()) == (0, 0, 0)


@pytest.mark.parametrize("missing", ["drc_report", "route_log", "antenna_report"])
def test_missing_report_fails(tmp_path, missing, capsys):
    assert flow_figures.main(arguments(**{missing: tmp_path / "absent"})) == 1
    assert capsys.readouterr().out == ""


def test_missing_corner_log_fails(tmp_path, capsys):
    assert flow_figures.main(arguments({"slow": TIMING["slow"], "fast": tmp_path / "absent"})) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns: 0.1018", "hold_slack_ns: 0.1O18"),
    ("hold_slack_ns: 0.1018", "hold_slack_ns: INF"),
    ("hold_slack_ns: 0.1018", "hold_slack_ns: 1000000000000000019884624838656.0000"),
    ("hold_slack_ns: 0.1018\n", ""),
    ("setup_slack_ns: 49.6935", "setup_slack_ns: 49.6935\nsetup_slack_ns: 49.6935"),
    ("corner: fast", "corner: slow"),
    ("floating_outputs: clkload0/Y", "floating_outputs:"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n count[3]$_DFFE_PN0P_/Q"),
    ("Found 1 unannotated drivers.\n clkload0/Y\n", ""),
])
def test_garbled_timing_log_fails(tmp_path, old, new):
    timing = {"slow": TIMING["slow"], "fast": garbled(tmp_path, "flow_timing_fast.log", old, new)}
    with pytest.raises(FlowError):
        flow_figures.figures(timing, **CLEAN)


def test_garbled_drc_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_figures.figures(TIMING, **{**CLEAN, "drc_report": garbled(
            tmp_path, "flow_route_drc_two.rpt", "violation type:", "violation:"),
            "route_log": CASES / "flow_route_two.log"})


def test_report_and_log_that_disagree_fail():
    with pytest.raises(FlowError):
        flow_figures.figures(TIMING, **{**CLEAN, "route_log": CASES / "flow_route_two.log"})


@pytest.mark.parametrize("old", ["Number of violations", "Found 0 net violations", "Found 0 pin violations"])
def test_route_log_without_counts_fails(tmp_path, old):
    with pytest.raises(FlowError):
        flow_figures.figures(TIMING, **{**CLEAN, "route_log": garbled(tmp_path, "flow_route.log", old, "Checked")})


def test_corner_named_twice_fails(capsys):
    argv = arguments() + [f"slow={TIMING['slow']}"]
    assert flow_figures.main(argv) == 1
    assert capsys.readouterr().out == ""
