"""Known answers for tools/out_stage.py: the output fingers of written netlists, the idle and quiescent
arithmetic, and spoilt inputs."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import out_stage as stage  # noqa: E402
from model import op  # noqa: E402

CASES = ROOT / "tests/cases"
POINTS = ("mid", "low", "high")


def paths(fingers):
    return {polarity: [f.path for f in found] for polarity, found in fingers.items()}


def printed(point, name=None):
    return op.parse_printed(CASES / f"out_stage_printed_{name or point}.txt")


# ---- netlist reading

def test_flat_netlist_gives_every_finger_either_way_round():
    fingers = stage.output_fingers(CASES / "out_stage_flat.spice")
    assert paths(fingers) == {"p": ["x0", "x1", "x5"], "n": ["x3", "x4"]}
    assert fingers["p"][1].probe() == "@n.xdut.xcore.x1.nsg13_hv_pmos[ids]"
    assert fingers["n"][0].probe() == "@n.xdut.xcore.x3.nsg13_hv_nmos[ids]"


def test_hierarchical_netlist_reaches_the_fingers_through_xab():
    fingers = stage.output_fingers(CASES / "out_stage_hierarchical.spice")
    assert paths(fingers) == {"p": ["xab.xmp"], "n": ["xab.xmn"]}
    assert fingers["p"][0].probe() == "@n.xdut.xcore.xab.xmp.nsg13_hv_pmos[ids]"


def test_included_netlist_is_read(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{CASES / "out_stage_flat.spice"}"\n.subckt bias a b\n.ends bias\n')
    assert paths(stage.output_fingers(cells))["n"] == ["x3", "x4"]


def test_netlist_without_output_device_fails():
    with pytest.raises(stage.StageError, match="no PMOS with its gate on yp between out and vdda"):
        stage.output_fingers(CASES / "out_stage_no_output.spice")


def test_garbled_line_fails():
    with pytest.raises(stage.StageError, match=r"line 4, in core_ab: can't read .*four terminals"):
        stage.output_fingers(CASES / "out_stage_garbled.spice")


@pytest.mark.parametrize("line, reason", [
    ("X1 out yn vss vss w=4u sg13_hv_nmos l=1u", "not all key=value"),
    ("Cw0 out vss", "two nodes and a value"),
    ("M1 out yn vss vss nmos w=4u", "doesn't read"),
    ("xab vdda vss yp out ab_stage", "4 nodes, ab_stage has 5 ports"),
])
def test_unreadable_lines_fail(tmp_path, line, reason):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ab_stage vdda vss yp yn out\nxmp out yp vdda vdda sg13_hv_pmos w=7u l=0.6u\n"
                    ".ends ab_stage\n.subckt core_ab vdda vss out yp yn\nxmn out yn vss vss sg13_hv_nmos w=4u l=1u\n"
                    f"{line}\n.ends core_ab\n")
    with pytest.raises(stage.StageError, match=reason):
        stage.output_fingers(path)


def test_netlist_without_core_ab_or_its_end_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core vdda vss out\n.ends core\n")
    with pytest.raises(stage.StageError, match="core_ab is not in the cells netlist"):
        stage.output_fingers(path)
    path.write_text(".subckt core_ab vdda vss out\nxmn out yn vss vss sg13_hv_nmos w=4u l=1u\n")
    with pytest.raises(stage.StageError, match="core_ab has no .ends"):
        stage.output_fingers(path)
    with pytest.raises(stage.StageError, match="no such netlist"):
        stage.output_fingers(tmp_path / "none.spice")


# ---- idle and quiescent arithmetic

def test_idle_share_takes_each_device_over_its_own_quiescent():
    # low end: PMOS idle at 30 of 100 uA; high end: NMOS idle at 24 of 60 uA
    low, high, quiescent = (30e-6, 1.4e-3), (500e-6, 24e-6), (100e-6, 60e-6)
    assert stage.idle_pct([low, high], quiescent) == pytest.approx(30.0)
    assert stage.idle_pct([high, low], quiescent) == pytest.approx(30.0)
    low = (30e-6, 1.4e-3)
    high = (500e-6, 12e-6)  # NMOS at 20 %
    assert stage.idle_pct([low, high], quiescent) == pytest.approx(20.0)
    assert stage.idle_pct([high, low], quiescent) == pytest.approx(20.0)


def test_idle_device_is_the_one_that_carries_less():
    # at 2.5 V the load still sinks at VDDA - 1.3 V, so the PMOS is idle at both ends
    quiescent = (70e-6, 70e-6)
    assert stage.idle_pct([(33e-6, 983e-6), (52e-6, 102e-6)], quiescent) == pytest.approx(100 * 33 / 70)
    assert stage.idle_pct([(52e-6, 102e-6), (33e-6, 983e-6)], quiescent) == pytest.approx(100 * 33 / 70)


def test_idle_share_without_quiescent_current_fails():
    with pytest.raises(stage.StageError, match="NMOS carries no quiescent current"):
        stage.idle_pct([(30e-6, 1e-3), (1e-3, 20e-6)], (100e-6, 0.0))


def test_figures_from_printed_points():
    fingers = stage.output_fingers(CASES / "out_stage_hierarchical.spice")
    points = {point: stage.currents(printed(point), fingers, point) for point in POINTS}
    found = stage.figures(points)
    assert found["iq_p_ua"] == pytest.approx(127.72, abs=0.01)
    assert found["iq_n_ua"] == pytest.approx(127.97, abs=0.01)
    assert found["iq_out_ua"] == found["iq_p_ua"]
    assert found["idle_pct"] == pytest.approx(100 * 58.2047 / 127.971, abs=0.01)
    assert found["i_sink_ma"] == pytest.approx(1.3501, abs=1e-4)
    assert found["i_source_ma"] == pytest.approx(0.34973, abs=1e-4)


def test_fingers_add_up():
    fingers = {"p": [stage.Finger("x0", "sg13_hv_pmos"), stage.Finger("x1", "sg13_hv_pmos")],
               "n": [stage.Finger("x2", "sg13_hv_nmos")]}
    values = {"v(ins)": 0.3, "v(out)": 0.3, "i(vload)": -1.35e-3, "@n.xdut.xcore.x0.nsg13_hv_pmos[ids]": 40e-6,
              "@n.xdut.xcore.x1.nsg13_hv_pmos[ids]": 38e-6, "@n.xdut.xcore.x2.nsg13_hv_nmos[ids]": 1.428e-3}
    point = stage.currents(values, fingers, "low")
    assert (point.load, point.pmos, point.nmos) == pytest.approx((-1.35e-3, 78e-6, 1.428e-3))


def test_missing_value_fails():
    fingers = stage.output_fingers(CASES / "out_stage_hierarchical.spice")
    missing = r"printed no @n\.xdut\.xcore\.xab\.xmn\.nsg13_hv_nmos\[ids\] at the mid"
    with pytest.raises(stage.StageError, match=missing):
        stage.currents(printed("mid", "missing"), fingers, "mid")


# ---- the command

def test_deck_probes_every_finger_at_three_inputs():
    fingers = stage.output_fingers(CASES / "out_stage_flat.spice")
    text = stage.deck(Path("header.spice"), Path("cells.spice"), fingers, 3.6)
    assert text.count("op\n") == 1 and "vin ins 0 1.8\n" in text
    assert "dc vin 1.8 0.3 -0.075\n" in text and "dc vin 1.8 2.3 0.025\n" in text
    assert text.count("echo @n.xdut.xcore.x4.nsg13_hv_nmos[ids] = $&value >> out_high.txt") == 1
    assert "@n.xdut.xcore.x4.nsg13_hv_nmos[ids]" in text.split(".control")[0].split(".save", 1)[1]
    assert ".subckt liege_buffer_ab vdda vddl vss inp inn out run" in text


@pytest.mark.parametrize("vdd, message", [("", "SIGNOFF_VDD unset"), ("3.3V", "not a number"),
                                          ("1.5", "no input range")])
def test_command_refuses_a_supply_it_cannot_use(monkeypatch, tmp_path, capsys, vdd, message):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "out_stage_hierarchical.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert stage.main() == 1
    out = capsys.readouterr()
    assert message in out.err and " = " not in out.out


def run_main(monkeypatch, tmp_path, capsys, cases):
    def ngspice(text, path, header):
        for point, case in zip(POINTS, cases):
            shutil.copy(CASES / f"out_stage_printed_{case}.txt", tmp_path / f"out_{point}.txt")
        return ""
    monkeypatch.setattr(stage.op, "run_ngspice", ngspice)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "out_stage_hierarchical.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    status = stage.main()
    return status, capsys.readouterr()


def test_command_prints_its_figures(monkeypatch, tmp_path, capsys):
    status, out = run_main(monkeypatch, tmp_path, capsys, POINTS)
    assert status == 0
    assert "idle_pct = 45.48" in out.out and "i_sink_ma = 1.35" in out.out
    assert "=" not in out.err


def test_command_with_a_missing_value_fails(monkeypatch, tmp_path, capsys):
    status, out = run_main(monkeypatch, tmp_path, capsys, ("missing", "low", "high"))
    assert status == 1
    assert "xab.xmn" in out.err and " = " not in out.out


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert stage.main() == 1
    out = capsys.readouterr()
    assert "SIGNOFF_HEADER" in out.err and " = " not in out.out
