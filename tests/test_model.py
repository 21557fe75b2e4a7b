"""Known answers for the model: a two-pole loop, a one-pole follower's settling, and spoilt inputs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import loop_margin  # noqa: E402
from model import equations as eq  # noqa: E402
from model import op  # noqa: E402
from model.circuit import Circuit  # noqa: E402
from model.netlist import Mos, NetlistError, read_core  # noqa: E402

CASES = ROOT / "tests/cases"
F = 10 ** (np.arange(0, 9 * 50 + 1) / 50)
TRANSISTORS = [Mos("X0", "sg13_hv_pmos", "xfc_xb", "inn", "xfc_tail", "xfc_tail", 6.25e-6, 2e-6),
               Mos("X7", "sg13_hv_nmos", "xa", "vbn", "vss", "vss", 10e-6, 4e-6)]


def two_pole(a0, f1, f2):
    """inp - inn -> gm1 into R1 || C1 -> gm2 into R2 || C2 at out, so T = A0 / ((1 + s/p1)(1 + s/p2))."""
    r1 = r2 = 1e5
    gm1, gm2 = a0 / (10 * r1), 10.0 / r2
    c = Circuit(["ins", "inp", "inn", "n1", "out"])
    c.transconductance("n1", "vss", "inn", "inp", gm1)
    c.conductance("n1", "vss", 1 / r1)
    c.capacitor("n1", "vss", 1 / (2 * math.pi * f1 * r1))
    c.transconductance("vss", "out", "n1", "vss", gm2)
    c.conductance("out", "vss", 1 / r2)
    c.capacitor("out", "vss", 1 / (2 * math.pi * f2 * r2))
    c.conductance("ins", "inp", 1e-3)
    c.capacitor("inp", "vss", 1e-15)
    return c


def textbook_pm(a0, f1, f2):
    fc = brentq(lambda x: a0 / math.hypot(1, x / f1) / math.hypot(1, x / f2) - 1, 1.0, 1e9)
    return 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))


@pytest.mark.parametrize("f2", [2e6, 5e6, 20e6])
def test_two_pole_loop_margin(f2):
    a0, f1 = 1e4, 300.0
    found = loop_margin.figures(F, eq.loop_gain(two_pole(a0, f1, f2), F))
    assert found["pm_deg"] == pytest.approx(textbook_pm(a0, f1, f2), abs=0.5)
    assert found["gain_db"] == pytest.approx(80.0, abs=0.01)


def test_two_pole_catches_a_factor_of_two():
    a0, f1, f2 = 1e4, 300.0, 5e6
    assert abs(textbook_pm(a0, f1, f2) - textbook_pm(a0, f1, f2 / 2)) > 5
    found = loop_margin.figures(F, eq.loop_gain(two_pole(a0, f1, f2 / 2), F))
    assert abs(found["pm_deg"] - textbook_pm(a0, f1, f2)) > 5


def test_one_pole_follower_settles_in_tau_ln_1000():
    a0, f1, f2 = 1e4, 300.0, 1e12
    c = two_pole(a0, f1, f2)
    tau = 1 / (2 * math.pi * a0 * f1)
    t, v, final = eq.linear_step(c, 20 * tau)
    assert final == pytest.approx(a0 / (1 + a0), rel=1e-6)
    assert v[-1] == pytest.approx(final, rel=1e-3)
    assert eq.settling_time(t, v, final, 1.0, 1e-3) == pytest.approx(tau * math.log(1000), rel=0.02)
    assert eq.settling_time(t, v, final, 0.01, 1e-3) == pytest.approx(tau * math.log(10), rel=0.02)


def test_settling_refuses_an_unsettled_step():
    c = two_pole(1e4, 300.0, 1e12)
    t, v, final = eq.linear_step(c, 1e-9)
    with pytest.raises(eq.ModelError, match="not settled"):
        eq.settling_time(t, v, final, 1.0, 1e-3)


def test_operating_point_file_is_read():
    rows = op.read_op(CASES / "model_op_whole.txt", TRANSISTORS)
    assert [row["device"] for row in rows] == ["X0", "X7"]
    assert rows[0]["gm"] == pytest.approx(1.07e-5)


def test_operating_point_missing_a_device_fails():
    with pytest.raises(op.OpError, match="no operating point for X7"):
        op.read_op(CASES / "model_op_no_device.txt", TRANSISTORS)


def test_operating_point_missing_a_number_fails():
    with pytest.raises(op.OpError, match="gm is nan"):
        op.read_op(CASES / "model_op_no_number.txt", TRANSISTORS)


def test_operating_point_file_missing_fails(tmp_path):
    with pytest.raises(op.OpError, match="no such operating-point file"):
        op.read_op(tmp_path / "op.txt", TRANSISTORS)


def test_operating_point_with_a_stranger_fails():
    with pytest.raises(op.OpError, match="X0 is not a transistor"):
        op.read_op(CASES / "model_op_whole.txt", TRANSISTORS[1:])


def test_a_finger_without_a_role_fails():
    row = op.read_op(CASES / "model_op_whole.txt", TRANSISTORS)[0]
    with pytest.raises(eq.ModelError, match="has no role"):
        eq.roles([dict(row, g="vbn")])


def test_swapped_finger_is_oriented():
    row = op.read_op(CASES / "model_op_whole.txt", TRANSISTORS)[0]
    assert eq.oriented(dict(row, sdint=-1.0)) == ("tail", "inn", "xb", "tail")
    assert eq.oriented(row) == ("xb", "inn", "tail", "tail")


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(NetlistError, match="not in the cells file"):
        read_core(path)


def test_mismatch_file_missing_a_coefficient_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(eq.ModelError, match="no sg13g2_hv_nmos_factuo_mm"):
        eq.mismatch_coefficients(path)


def test_bench_outside_signoff_fails_without_figures():
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr and " = " not in done.stdout


def test_ngspice_pz_on_written_equations_finds_two_poles(tmp_path):
    from model import pz
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n")
    c = two_pole(1e4, 300.0, 5e6)
    ties = {"inn": (None, 1.0), "ins": (None, 0.0)}
    text = pz.linear_netlist(c, ties, "out", "two poles", 1.0)
    poles, zeros = pz.run_pz(text, tmp_path / "two.sp", header, 1.0)
    found = [abs(p) / (2 * math.pi) for p in pz.within_span(poles)]
    assert found == pytest.approx([300.0, 5e6], rel=1e-4)
    assert pz.distance(pz.within_span(poles), pz.within_span(pz.eigen(c, ties, "out")[0])) < 1e-5


# ---- the bench decks as the model reads them ----

TWO_MACROS = """* a deck
.include dut.inc
.if (ab == 1)
xdut a b c liege_buffer_ab
.else
xdut a b c liege_buffer
.endif
.control
op
.endc
.end
"""


def test_bench_body_keeps_the_class_a_branch(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(TWO_MACROS)
    body = op.bench_body(deck)
    assert "xdut a b c liege_buffer" in body and "xdut a b c liege_buffer_ab" not in body
    assert any(line.startswith(".param") and "rload=" in line for line in body)
    assert not any(line.strip().startswith((".if", ".else", ".endif", "op")) for line in body)


def test_bench_body_with_the_branches_swapped(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(TWO_MACROS.replace("ab == 1", "ab == 0").replace("liege_buffer_ab\n.else", "liege_buffer_X\n.else"))
    body = op.bench_body(deck)
    assert "xdut a b c liege_buffer_X" in body and "xdut a b c liege_buffer" not in body


@pytest.mark.parametrize("text, message", [
    (TWO_MACROS.replace("(ab == 1)", "(vdd > 3)"), "can't resolve"),
    (TWO_MACROS.replace(".endif\n", ""), "no .endif"),
    (TWO_MACROS.replace(".if (ab == 1)\n", ""), "can't resolve"),
])
def test_bench_body_refuses_what_it_cannot_resolve(tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(op.OpError, match=message):
        op.bench_body(deck)
