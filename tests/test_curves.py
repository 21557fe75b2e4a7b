"""doc/curves.py on synthetic runs with known answers, and on missing and garbled files."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "curves"
sys.path.insert(0, str(ROOT / "doc"))
import curves  # noqa: E402
import loop_margin  # noqa: E402

RUN = "pytest at no commit"
TITLE = "* run at tt, 3.3 V, 27 C\n"


def marked(figure, gid):
    found = figure.findobj(lambda artist: artist.get_gid() == gid)
    assert len(found) == 1, f"{gid}: {len(found)} artists"
    return found[0]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def write_wave(folder, names, columns):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(TITLE)
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    return folder, f"{' '.join(names)}\n{rows}\n"


def test_two_pole_loop_marks_its_unity_gain_frequency_and_margin(tmp_path):
    # T = 1e4 / ((1 + jf/300) (1 + jf/6e6)): |T| = 1 where x = f^2 solves a quadratic
    a0, f1, f2 = 1e4, 300.0, 6e6
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - a0**2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))
    path = tmp_path / "loop_tt.png"
    figure = curves.plot_loop([("20p", CASES / "loop_two_pole")], "tt", RUN, path)
    ugf = marked(figure, "ugf 20p")
    assert ugf.get_xdata()[0] == pytest.approx(fc, rel=0.01)
    assert ugf.get_ydata()[0] == 0.0
    margin = marked(figure, "pm 20p")
    assert margin.get_xdata()[0] == pytest.approx(fc, rel=0.01)
    assert margin.get_ydata()[0] + 180 == pytest.approx(pm, abs=0.5)
    assert f"UGF {fc / 1e6:.2f} MHz" in figure.axes[0].get_legend().get_texts()[0].get_text()
    width, height = png_size(path)
    assert width <= 640 and height <= 400 and path.stat().st_size < 80_000
    curves.plt.close(figure)


def test_missing_loop_gain_fails(tmp_path):
    with pytest.raises(loop_margin.LoopError, match="loop_missing/loop_gain.txt: no such file"):
        curves.plot_loop([("20p", CASES / "loop_missing")], "tt", RUN, tmp_path / "loop.png")
    assert not (tmp_path / "loop.png").exists()


def test_garbled_loop_gain_fails(tmp_path):
    with pytest.raises(loop_margin.LoopError, match="loop_garbled/loop_gain.txt, line 42: not a number"):
        curves.plot_loop([("20p", CASES / "loop_garbled")], "tt", RUN, tmp_path / "loop.png")


def test_loads_run_at_other_conditions_are_refused(tmp_path):
    other = tmp_path / "other"
    other.mkdir()
    for name in ("loop_gain.txt", "loop_dc.txt"):
        (other / name).write_text((CASES / "loop_two_pole" / name).read_text())
    (other / "run.sp").write_text("* run at ff, 3.6 V, -40 C, res bcs\n")
    with pytest.raises(curves.CurveError, match="another load of the plot"):
        curves.plot_loop([("2p", CASES / "loop_two_pole"), ("20p", other)], "tt", RUN, tmp_path / "loop.png")


def test_first_order_step_settles_at_tau_ln_1000(tmp_path):
    # input edges of 10 ns at 20 and 40 us; out follows each edge's end with tau = 50 ns
    tau = 50e-9
    t = np.arange(0, 70e-6, 2e-9)
    vin = np.interp(t, [0, 20e-6, 20.01e-6, 40e-6, 40.01e-6, 60e-6, 60.01e-6, 70e-6],
                    [0.8, 0.8, 1.8, 1.8, 0.8, 0.8, 0.81, 0.81])
    vout = np.full_like(t, 0.8)
    for end, old, new in ((20.01e-6, 0.8, 1.8), (40.01e-6, 1.8, 0.8)):
        after = t >= end
        vout[after] = old + (new - old) * (1 - np.exp(-(t[after] - end) / tau))
    vout[t >= 60.01e-6] = 0.81
    folder, text = write_wave(tmp_path / "tt", curves.STEP_COLUMNS, (t, vin, vout))
    (folder / "step_wave.txt").write_text(text)
    figure = curves.plot_step(folder, "tt", "20p", RUN, tmp_path / "step.png")
    assert figure.settles == pytest.approx([tau * math.log(1000)] * 2, rel=0.02)
    assert marked(figure, "settle 0").get_xdata()[0] == pytest.approx((0.01e-6 + tau * math.log(1000)) * 1e6, rel=0.02)
    curves.plt.close(figure)


def test_missing_and_garbled_step_waves_fail(tmp_path):
    (tmp_path / "run.sp").write_text(TITLE)
    with pytest.raises(curves.CurveError, match="step_wave.txt: no such file"):
        curves.plot_step(tmp_path, "tt", "20p", RUN, tmp_path / "step.png")
    with pytest.raises(curves.CurveError, match="step_wave.txt, line 14: needs 3 finite numbers"):
        curves.plot_step(CASES / "step_garbled", "tt", "20p", RUN, tmp_path / "step.png")


def test_wakeup_marks_ready_after_en(tmp_path):
    t = np.arange(0, 40e-6, 5e-9)
    edge = lambda at: np.interp(t, [0, at, at + 1e-9, 40e-6], [0, 0, 1.2, 1.2])  # noqa: E731
    out = np.where(t < 14e-6, 1.65, 0.5)
    folder, text = write_wave(tmp_path / "tt", curves.WAKEUP_COLUMNS,
                              (t, edge(10e-6), edge(10.5e-6), edge(18.5e-6), out, np.full_like(t, 0.5)))
    (folder / "wakeup_wave.txt").write_text(text)
    figure = curves.plot_wakeup(folder, "tt", "20p", RUN, tmp_path / "wakeup.png")
    assert figure.ready_us == pytest.approx(8.5, abs=0.01)
    assert marked(figure, "ready line").get_xdata()[0] == pytest.approx(8.5, abs=0.01)
    curves.plt.close(figure)


def test_wakeup_without_ready_fails(tmp_path):
    t = np.arange(0, 40e-6, 5e-9)
    high = np.interp(t, [0, 10e-6, 10.001e-6, 40e-6], [0, 0, 1.2, 1.2])
    folder, text = write_wave(tmp_path / "tt", curves.WAKEUP_COLUMNS, (t, high, high, 0 * t, 0 * t + 1.65, 0 * t + 0.5))
    (folder / "wakeup_wave.txt").write_text(text)
    with pytest.raises(curves.CurveError, match="READY never rises"):
        curves.plot_wakeup(folder, "tt", "20p", RUN, tmp_path / "wakeup.png")


def noise_file(path, f, density, header="frequency inoise_spectrum"):
    path.write_text(header + "\n" + "\n".join(f"{a:.8e} {b:.8e}" for a, b in zip(f, density)) + "\n")
    return path


def test_noise_plots_both_spectra_in_nv(tmp_path):
    f = np.logspace(0, 7, 71)
    transistors = 10e-9 * np.sqrt(1 + 1e4 / f)
    model = 12e-9 * np.sqrt(1 + 5e3 / f)
    figure = curves.plot_noise(noise_file(tmp_path / "noise.txt", f, transistors),
                               noise_file(tmp_path / "model.txt", f, model, "frequency en"),
                               "tt", "20p", RUN, tmp_path / "noise.png")
    assert marked(figure, ".noise (transistors)").get_ydata() == pytest.approx(transistors * 1e9)
    assert marked(figure, "model").get_ydata() == pytest.approx(model * 1e9)
    assert figure.axes[0].get_xscale() == figure.axes[0].get_yscale() == "log"
    assert figure.axes[0].get_xlim() == pytest.approx(curves.NOISE_SPAN)
    curves.plt.close(figure)


@pytest.mark.parametrize("density,header,message", [
    (None, "frequency inoise_spectrum", "no such file"),
    (-1e-9, "frequency inoise_spectrum", "must be positive"),
    (20.0, "frequency inoise_spectrum", "no density in V/rtHz"),
    (1e-8, "frequency", "header of two names"),
])
def test_missing_or_garbled_noise_fails(tmp_path, density, header, message):
    f = np.logspace(0, 7, 71)
    good = noise_file(tmp_path / "good.txt", f, np.full_like(f, 1e-8))
    bad = tmp_path / "bad.txt"
    if density is not None:
        noise_file(bad, f, np.full_like(f, density), header)
    with pytest.raises(curves.CurveError, match=message):
        curves.plot_noise(good, bad, "tt", "20p", RUN, tmp_path / "noise.png")


def test_command_fails_cleanly_on_a_missing_run(tmp_path, capsys):
    status = curves.main(["curves.py", "--run", RUN, "--out", str(tmp_path), "loop", "tt",
                          f"20p={CASES / 'loop_missing'}"])
    assert status == 1
    assert "no such file" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
