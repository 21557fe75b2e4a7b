"""Known answers for tools/pz_fit.py: a loop gain built from stated poles and zeros must give them back."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import pz_fit  # noqa: E402
from loop_margin import LoopError  # noqa: E402
from test_loop_margin import F, write  # noqa: E402

TWO_PI = 2 * math.pi


def known_loop(f, a0=3e4, fd=150.0, fn=20e6, zeta=0.45, fz=15e6, fp3=40e6):
    """a0 (1 + s/wz) / ((1 + s/wd)(1 + s/wp3)(1 + 2 zeta s/wn + s^2/wn^2)), every corner in Hz."""
    s = 1j * TWO_PI * f
    wd, wn, wz, wp3 = (TWO_PI * x for x in (fd, fn, fz, fp3))
    return a0 * (1 + s / wz) / ((1 + s / wd) * (1 + s / wp3) * (1 + 2 * zeta * s / wn + (s / wn) ** 2))


def test_stated_poles_and_zeros_come_back():
    poles, zeros, error = pz_fit.fit(F, known_loop(F), 1, 4, 1e9)
    assert error < 1e-4
    wn, zeta = pz_fit.natural_frequency_damping(pz_fit.least_damped_pair(poles))
    assert wn / TWO_PI == pytest.approx(20e6, rel=0.01)  # in Hz, not rad/s: a factor of 2 pi would show
    assert zeta == pytest.approx(0.45, abs=0.01)
    real = sorted(abs(p) / TWO_PI for p in poles if abs(p.imag) < 1e-6 * abs(p))
    assert real == pytest.approx([150.0, 40e6], rel=0.01)
    assert [z.real < 0 for z in zeros] == [True]  # a left-half-plane zero, not its mirror
    assert abs(zeros[0]) / TWO_PI == pytest.approx(15e6, rel=0.01)


def test_right_half_plane_zero_keeps_its_sign():
    s = 1j * TWO_PI * F
    t = known_loop(F) * (1 - s / (TWO_PI * 30e6)) / (1 + s / (TWO_PI * 30e6 * 50))
    poles, zeros, _ = pz_fit.fit(F, t, 2, 5, 1e9)
    rhp = [z for z in zeros if z.real > 0]
    assert len(rhp) == 1 and abs(rhp[0]) / TWO_PI == pytest.approx(30e6, rel=0.02)


def test_damping_of_a_lighter_pair_in_both_orders():
    for zeta in (0.3, 0.7):
        poles, _, _ = pz_fit.fit(F, known_loop(F, zeta=zeta), 1, 4, 1e9)
        assert pz_fit.natural_frequency_damping(pz_fit.least_damped_pair(poles))[1] == pytest.approx(zeta, abs=0.01)


def test_the_least_damped_of_two_pairs_in_both_orders():
    # a well damped pair below or above the light one: the light one is the pair, at its own frequency
    s = 1j * TWO_PI * F
    for f_other in (8e6, 50e6):
        w = TWO_PI * f_other
        t = known_loop(F) / (1 + 2 * 0.95 * s / w + (s / w) ** 2)
        poles, zeros, _ = pz_fit.fit(F, t, 1, 6, 1e9)
        wn, zeta = pz_fit.natural_frequency_damping(pz_fit.least_damped_pair(poles, zeros))
        assert wn / TWO_PI == pytest.approx(20e6, rel=0.01) and zeta == pytest.approx(0.45, abs=0.01)


def test_a_doublet_is_not_taken_for_the_pair():
    # a light complex pole pair at 1.2 MHz cancelled by a zero pair 2 % away; the true pair is at 20 MHz
    s = 1j * TWO_PI * F
    wp, wz = TWO_PI * 1.2e6, TWO_PI * 1.224e6
    t = known_loop(F) * (1 + 2 * 0.3 * s / wz + (s / wz) ** 2) / (1 + 2 * 0.3 * s / wp + (s / wp) ** 2)
    poles, zeros, _ = pz_fit.fit(F, t, 3, 6, 1e9)
    assert pz_fit.least_damped_pair(poles) is not None and abs(pz_fit.least_damped_pair(poles)) / TWO_PI < 2e6
    wn, zeta = pz_fit.natural_frequency_damping(pz_fit.least_damped_pair(poles, zeros))
    assert wn / TWO_PI == pytest.approx(20e6, rel=0.01) and zeta == pytest.approx(0.45, abs=0.01)


def test_too_low_an_order_is_refused():
    with pytest.raises(LoopError, match="misses the sweep"):
        pz_fit.fit(F, known_loop(F), 0, 1, 1e9)


def test_too_few_points_are_refused():
    with pytest.raises(LoopError, match="too few"):
        pz_fit.fit(F, known_loop(F), 6, 7, 2.0)


def test_command_prints_the_pair_and_fails_on_a_garbled_file(tmp_path):
    path = write(tmp_path / "loop_gain.txt", F, known_loop(F))
    done = subprocess.run([sys.executable, str(ROOT / "tools/pz_fit.py"), str(path), "--zeros", "1", "--poles", "4"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and line.split()[0] not in ("pole", "zero"))
    assert float(figures["pair_wn_mhz"]) == pytest.approx(20.0, rel=0.01)
    assert float(figures["pair_zeta"]) == pytest.approx(0.45, abs=0.01)
    path.write_text("frequency tr ti\n1 2\n")
    bad = subprocess.run([sys.executable, str(ROOT / "tools/pz_fit.py"), str(path)], capture_output=True, text=True)
    assert bad.returncode == 1 and "error" in bad.stderr and "pair" not in bad.stdout
