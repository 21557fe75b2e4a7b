"""Known answers for tools/loop_margin.py: textbook networks written as the loop bench writes its sweep."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop_margin as lm  # noqa: E402

F = np.logspace(0, 9, 9 * 50 + 1)  # 1 Hz to 1 GHz, 50 points a decade, as the bench sweeps


def write(path, f, t, header="frequency tr ti"):
    rows = "\n".join(f"{a:.8e} {b.real:.8e} {b.imag:.8e}" for a, b in zip(f, t))
    path.write_text(f"{header}\n{rows}\n")
    return path


def poles(f, a0, *corners):
    s = 1j * f
    t = a0 * np.ones_like(s)
    for fp in corners:
        t = t / (1 + s / fp)
    return t


def test_two_pole_textbook_margin(tmp_path):
    a0, f1, f2 = 1e4, 100.0, 5e6
    fc = brentq(lambda x: a0 / math.hypot(1, x / f1) / math.hypot(1, x / f2) - 1, 1e3, 1e8)
    pm = 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))
    found = lm.figures(*lm.read_return_ratio(write(tmp_path / "t.txt", F, poles(F, a0, f1, f2))))
    assert found["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert found["ugf_mhz"] == pytest.approx(fc / 1e6, rel=0.01)
    assert found["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert found["crossings"] == 1


def test_one_pole_unity_gain_frequency_is_not_off_by_two(tmp_path):
    a0, f1 = 1e4, 100.0
    found = lm.figures(*lm.read_return_ratio(write(tmp_path / "t.txt", F, poles(F, a0, f1))))
    assert found["ugf_mhz"] == pytest.approx(math.sqrt(a0**2 - 1) * f1 / 1e6, rel=0.005)
    assert found["pm_deg"] == pytest.approx(90.0, abs=0.5)


def test_three_pole_gain_and_phase_margin(tmp_path):
    # T = 4/(1 + s/w)^3: arg T = -180 at f = sqrt(3) fp, where |T| = 4/8, so gm = 6.02 dB;
    # |T| = 1 at f = fp sqrt(4^(2/3) - 1), so pm = 180 - 3 atan(sqrt(4^(2/3) - 1)).
    fp = 1e5
    x = math.sqrt(4 ** (2 / 3) - 1)
    found = lm.figures(*lm.read_return_ratio(write(tmp_path / "t.txt", F, poles(F, 4.0, fp, fp, fp))))
    assert found["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert found["f180_mhz"] == pytest.approx(math.sqrt(3) * fp / 1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=1.0)


def test_second_crossing_near_a_resonance_is_read(tmp_path):
    # One pole to 1 MHz, then an underdamped pair at 5 MHz (zeta 0.05) that lifts |T| back above 0 dB.
    s = 1j * F
    fn, zeta = 5e6, 0.05
    t = poles(F, 1e4, 100.0) / (1 + 2 * zeta * s / fn + (s / fn) ** 2)
    margins = lm.phase_margins(F, t)
    assert len(margins) == 3
    assert margins[0][1] > 70  # the first crossing alone looks healthy
    found = lm.figures(F, t)
    assert found["pm_deg"] < 55
    assert found["crossings"] == 3


def shaped(points_db, points_deg):
    """A return ratio whose |T| and arg T follow the given (f, value) points, linear in log f."""
    lf = np.log10(F)
    mag = np.interp(lf, *zip(*[(math.log10(f), v) for f, v in points_db]))
    phase = np.interp(lf, *zip(*[(math.log10(f), v) for f, v in points_deg]))
    return 10 ** (mag / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first,second", [(-110.0, -140.0), (-140.0, -110.0)])
def test_worst_of_two_margins_in_both_orders(first, second):
    # |T| falls through 0 dB at 1e5 Hz, rises at 1e6 and falls again at 1e7.
    t = shaped([(1, 60), (1e5, 0), (3e5, -10), (1e6, 0), (3e6, 10), (1e7, 0), (1e9, -60)],
               [(1, 0), (1e5, first), (1e6, -120), (1e7, second), (1e9, -150)])
    margins = lm.phase_margins(F, t)
    assert [round(pm) for _, pm in margins] == [round(180 + first), 60, round(180 + second)]
    assert lm.figures(F, t)["pm_deg"] == pytest.approx(40.0, abs=0.5)


def test_swapped_sign_is_refused(tmp_path):
    with pytest.raises(lm.LoopError, match="not positive at DC"):
        lm.figures(*lm.read_return_ratio(write(tmp_path / "t.txt", F, -poles(F, 1e4, 100.0, 5e6))))


def test_no_crossing_is_refused(tmp_path):
    with pytest.raises(lm.LoopError, match="never crosses 0 dB"):
        lm.figures(*lm.read_return_ratio(write(tmp_path / "t.txt", F[:200], poles(F[:200], 1e4, 100.0))))


def test_missing_file_fails(tmp_path):
    with pytest.raises(lm.LoopError, match="no such file"):
        lm.read_return_ratio(tmp_path / "absent.txt")


def test_garbled_header_fails(tmp_path):
    with pytest.raises(lm.LoopError, match="header"):
        lm.read_return_ratio(write(tmp_path / "t.txt", F, poles(F, 10.0, 1e3), header="frequency a b"))


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "t.txt", F, poles(F, 10.0, 1e3))
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(lm.LoopError, match="line 31: not a number"):
        lm.read_return_ratio(path)


def test_falling_frequency_fails(tmp_path):
    with pytest.raises(lm.LoopError, match="rise strictly"):
        lm.read_return_ratio(write(tmp_path / "t.txt", F[::-1], poles(F[::-1], 10.0, 1e3)))


def test_short_sweep_fails(tmp_path):
    with pytest.raises(lm.LoopError, match="at least"):
        lm.read_return_ratio(write(tmp_path / "t.txt", F[:5], poles(F[:5], 10.0, 1e3)))


def test_dc_error_is_read_and_bounded(tmp_path):
    (tmp_path / "loop_dc.txt").write_text("out_dc_mv = -12.5\n")
    assert lm.check_dc_closed(lm.read_dc_error_mv(tmp_path / "loop_dc.txt")) == -12.5
    for bad in (60.0, -60.0):
        with pytest.raises(lm.LoopError, match="from the input level"):
            lm.check_dc_closed(bad)


@pytest.mark.parametrize("error_mv,closed", [(49.9, True), (-49.9, True), (50.1, False), (-50.1, False)])
def test_dc_limit_is_50_mv_either_way(error_mv, closed):
    if closed:
        assert lm.check_dc_closed(error_mv) == error_mv
    else:
        with pytest.raises(lm.LoopError, match="not closed"):
            lm.check_dc_closed(error_mv)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_dc_error_not_finite_fails(value):
    with pytest.raises(lm.LoopError, match="input level is"):
        lm.check_dc_closed(value)


@pytest.mark.parametrize("text,message", [(None, "no such file"), ("out_dc_mv = abc\n", "not a number"),
                                          ("nothing here\n", "needs one line"), ("out_dc_mv = nan\n", "is nan"),
                                          ("out_dc_mv =\n", "not a number"),
                                          ("out_dc_mv = 1\nout_dc_mv = 2\n", "needs one line")])
def test_dc_file_missing_or_garbled_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "loop_dc.txt").write_text(text)
    with pytest.raises(lm.LoopError, match=message):
        lm.read_dc_error_mv(tmp_path / "loop_dc.txt")


def test_command_prints_figures_and_fails_cleanly(tmp_path):
    path = write(tmp_path / "loop_gain.txt", F, poles(F, 1e4, 100.0, 5e6))
    (tmp_path / "loop_dc.txt").write_text("out_dc_mv = 3.0\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools/loop_margin.py"), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["gain_db", "ugf_mhz", "pm_deg", "crossings"]  # two poles never reach -180 deg: no gm_db
    bad = subprocess.run([sys.executable, str(ROOT / "tools/loop_margin.py"), str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "no such file" in bad.stderr and bad.stdout == ""
    (tmp_path / "loop_dc.txt").write_text("out_dc_mv = 75.0\n")
    railed = subprocess.run([sys.executable, str(ROOT / "tools/loop_margin.py"), str(path)], capture_output=True, text=True)
    assert railed.returncode == 1 and "not closed" in railed.stderr and railed.stdout == ""


# The loop bench itself, with an ideal amplifier in place of the macro: A0 = 1e4 with poles at 100 Hz and
# 5 MHz. The deck's own source, break and control lines run unchanged, so the input level reaches the DC
# check as a row sets it.
IDEAL_MACRO = """.subckt liege_buffer vdda vddl vss inp inn out run
egain g vss {sign} 1e4
rp1 g p1 1k
cp1 p1 vss 1.5915494u
ebuf b vss p1 vss 1
rp2 b p2 1k
cp2 p2 vss 31.830989p
eout out vss p2 vss 1
.ends liege_buffer
"""


def run_loop_bench(folder, vin, sign="inp inn"):
    deck = (ROOT / "benches/loop.sp").read_text()
    macro = IDEAL_MACRO.format(sign=sign)
    deck = deck.replace(".include dut.inc\n", ".param vdd=3.6 vddl=1.32 ab=0 rload=20k\n" + macro
                        + macro.replace("liege_buffer", "liege_buffer_ab"))
    deck = re.sub(r"vin=\{vdd/2\}", f"vin={{{vin}}}", deck, count=1)
    (folder / "loop.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, check=True)
    return subprocess.run([sys.executable, str(ROOT / "tools/loop_margin.py"), str(folder / "loop_gain.txt")],
                          capture_output=True, text=True)


def printed(done):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@ngspice
@pytest.mark.parametrize("vin", ["0.3", "vdd/2", "vdd-1.3"])
def test_bench_reads_the_loop_at_each_input_level(tmp_path, vin):
    done = run_loop_bench(tmp_path, vin)
    assert done.returncode == 0, done.stderr
    found = printed(done)
    assert found["gain_db"] == pytest.approx(80.0, abs=0.01)
    fc = brentq(lambda x: 1e4 / math.hypot(1, x / 100.0) / math.hypot(1, x / 5e6) - 1, 1e3, 1e8)
    assert found["ugf_mhz"] == pytest.approx(fc / 1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(fc / 100.0) + math.atan(fc / 5e6)), abs=1.0)
    error_mv = lm.read_dc_error_mv(tmp_path / "loop_dc.txt")
    level = {"0.3": 0.3, "vdd/2": 1.8, "vdd-1.3": 2.3}[vin]
    assert error_mv == pytest.approx(-1000 * level / (1 + 1e4), rel=0.01)


@ngspice
def test_bench_with_swapped_inputs_fails(tmp_path):
    done = run_loop_bench(tmp_path, "0.3", sign="inn inp")
    assert done.returncode == 1 and "not positive at DC" in done.stderr and done.stdout == ""


@ngspice
def test_bench_without_its_sweep_fails(tmp_path):
    run_loop_bench(tmp_path, "0.3")
    (tmp_path / "loop_gain.txt").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "tools/loop_margin.py"), str(tmp_path / "loop_gain.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no such file" in done.stderr and done.stdout == ""


@ngspice
def test_bench_with_garbled_dc_file_fails(tmp_path):
    run_loop_bench(tmp_path, "vdd-1.3")
    (tmp_path / "loop_dc.txt").write_text("out_dc_mv = -0.2.3\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools/loop_margin.py"), str(tmp_path / "loop_gain.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not a number" in done.stderr and done.stdout == ""
