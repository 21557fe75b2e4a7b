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


def with_parameters(folder, *lines):
    (folder / "run.sp").write_text((folder / "run.sp").read_text() + "".join(line + "\n" for line in lines))
    return folder


def two_pole_run(folder, *lines):
    folder.mkdir(parents=True)
    for name in ("loop_gain.txt", "loop_dc.txt", "run.sp"):
        (folder / name).write_text((CASES / "loop_two_pole" / name).read_text())
    return with_parameters(folder, *lines)


def test_ab_loop_names_the_runs_last_load_resistor(tmp_path):
    # the last .param at the top level holds; the one inside a subcircuit is its own
    a0, f1, f2 = 1e4, 300.0, 6e6
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - a0**2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    folder = two_pole_run(tmp_path / "tt", ".param ab=0 rload=20k", ".param cload=2p", ".param rload=1k",
                          ".subckt stage a b", ".param rload=5k", ".ends stage")
    path = tmp_path / "ab_loop_tt.png"
    figure = curves.plot_ab_loop([("20p", folder)], "tt", RUN, path)
    assert marked(figure, "ugf 20p").get_xdata()[0] == pytest.approx(fc, rel=0.01)
    title = figure._suptitle.get_text()
    assert title.startswith("class-AB loop gain") and title.endswith("20 pF || 1 kΩ")
    assert path.is_file()
    curves.plt.close(figure)


@pytest.mark.parametrize("order", [("1k", "20k"), ("20k", "1k")])
def test_ab_loop_refuses_loads_with_other_resistors(tmp_path, order):
    runs = [(load, two_pole_run(tmp_path / load, f".param rload={ohms}")) for load, ohms in zip(("2p", "20p"), order)]
    with pytest.raises(curves.CurveError, match=f"20p: run with rload {order[1][:-1]} kΩ"):
        curves.plot_ab_loop(runs, "tt", RUN, tmp_path / "loop.png")


def test_ab_loop_without_a_load_resistor_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no .param rload"):
        curves.plot_ab_loop([("20p", CASES / "loop_two_pole")], "tt", RUN, tmp_path / "loop.png")
    assert not (tmp_path / "loop.png").exists()


@pytest.mark.parametrize("text,value", [("1k", 1e3), ("20K", 20e3), ("1meg", 1e6), ("2.2", 2.2), ("20p", 20e-12),
                                        ("1e3", 1e3), ("470ohm", 470.0)])
def test_spice_numbers(text, value):
    assert curves.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{vdd/2}", "k1", "", "1.2.3"])
def test_spice_number_refuses_expressions_and_words(text):
    with pytest.raises(curves.CurveError, match="not a SPICE number"):
        curves.spice_number(text)


def follow_run(folder, vdd, error_mv, ohms="1k"):
    # input over 0.3 V to vdd - 1.3 V as the bench sweeps it, out below the input by error_mv(x)
    x = np.linspace(0, 1, 101)
    vin = 0.3 + (vdd - 1.6) * x
    vout = vin - error_mv(x) * 1e-3
    folder, text = write_wave(folder, curves.FOLLOW_COLUMNS, (x, vin, vout, np.full_like(x, vdd / 2)))
    (folder / "run.sp").write_text(f"* run at tt, {vdd:g} V, 27 C\n.param ab=0 rload=20k\n.param rload={ohms}\n")
    (folder / "follow_sweep.txt").write_text(text)
    return folder, vout


def test_output_current_is_sunk_positive_and_worst_errors_in_both_orders(tmp_path):
    # 3.3 V into 1 kOhm to 1.65 V: out at 0.3 V sinks 1.35 mA, out at 2.0 V sources 0.35 mA
    falling, out_tt = follow_run(tmp_path / "tt", 3.3, lambda x: 0.5 - 0.3 * x)
    rising, _ = follow_run(tmp_path / "ff_cold", 3.6, lambda x: 0.2 + 0.6 * x)
    path = tmp_path / "ab_output_current.png"
    figure = curves.plot_output_current([("tt", falling), ("ff_cold", rising)], RUN, path)
    current = marked(figure, "current tt")
    assert current.get_xdata() == pytest.approx(out_tt)
    assert current.get_ydata() == pytest.approx((1.65 - out_tt) / 1e3 / 1e-3)
    assert current.get_ydata()[0] == pytest.approx(1.35, abs=0.001)
    assert current.get_ydata()[-1] == pytest.approx(-0.35, abs=0.001)
    assert marked(figure, "current ff_cold").get_ydata()[0] == pytest.approx(1.5, abs=0.001)
    assert figure.worst_error_mv == pytest.approx({"tt": 0.5, "ff_cold": 0.8})
    assert marked(figure, "error tt").get_ydata()[-1] == pytest.approx(0.2)
    assert "into 1 kΩ" in figure._suptitle.get_text()
    width, height = png_size(path)
    assert width <= 640 and height <= 400
    curves.plt.close(figure)


def test_output_current_scales_with_the_runs_resistor(tmp_path):
    folder, _ = follow_run(tmp_path / "tt", 3.3, lambda x: 0 * x, ohms="2k")
    figure = curves.plot_output_current([("tt", folder)], RUN, tmp_path / "current.png")
    assert marked(figure, "current tt").get_ydata()[0] == pytest.approx(0.675, abs=0.001)
    assert "into 2 kΩ" in figure._suptitle.get_text()
    curves.plt.close(figure)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_output_current_refuses_corners_with_other_resistors(tmp_path, order):
    runs = [follow_run(tmp_path / name, 3.3, lambda x: 0 * x, ohms)[0] for name, ohms in (("a", "1k"), ("b", "20k"))]
    runs = [(f"corner{index}", runs[index]) for index in order]
    with pytest.raises(curves.CurveError, match="run with rload"):
        curves.plot_output_current(runs, RUN, tmp_path / "current.png")


def test_output_current_refuses_a_sweep_short_of_the_input_range(tmp_path):
    folder, _ = follow_run(tmp_path / "tt", 3.3, lambda x: 0 * x)
    (folder / "run.sp").write_text("* run at tt, 3.6 V, 27 C\n.param rload=1k\n")
    with pytest.raises(curves.CurveError, match="not the input range 0.300 V to 2.300 V"):
        curves.plot_output_current([("tt", folder)], RUN, tmp_path / "current.png")


def test_missing_and_garbled_follow_sweeps_fail(tmp_path):
    with pytest.raises(curves.CurveError, match="follow_sweep.txt: no such file"):
        curves.plot_output_current([("tt", CASES / "ab_follow_missing")], RUN, tmp_path / "current.png")
    with pytest.raises(curves.CurveError, match="follow_sweep.txt, line 9: needs 4 finite numbers"):
        curves.plot_output_current([("tt", CASES / "ab_follow_garbled")], RUN, tmp_path / "current.png")
    assert not (tmp_path / "current.png").exists()


def thd_run(folder, levels_db, printed=None, step=10e3):
    # 0.5 V peak about 1.35 V; harmonic k at levels_db[k - 2] under it
    magnitude = [1.35, 0.5] + [0.5 * 10 ** (level / 20) for level in levels_db]
    thd = 10 * math.log10(sum(10 ** (level / 10) for level in levels_db))
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(TITLE + ".param ab=0 rload=20k\n.param cload=20p rload=1k\n")
    (folder / "run.log").write_text(f"thd_db = {thd if printed is None else printed:.9e}\nh2_db = {levels_db[0]:.9e}\n")
    (folder / "thd_harmonics.txt").write_text(
        "frequency magnitude\n" + "".join(f"{k * step:.10e} {m:.10e}\n" for k, m in enumerate(magnitude)))
    return folder, thd


def test_thd_bars_stand_at_each_harmonics_level(tmp_path):
    levels = [-80.0, -90.0, -100.0, -97.0, -110.0, -120.0, -125.0, -118.0]
    folder, thd = thd_run(tmp_path / "tt", levels)
    path = tmp_path / "ab_thd_tt.png"
    figure = curves.plot_thd(folder, "tt", RUN, path)
    assert figure.levels_db == pytest.approx(dict(zip(range(2, 10), levels)), abs=1e-6)
    assert figure.thd_db == pytest.approx(thd) and thd == pytest.approx(-79.46, abs=0.01)
    for harmonic, level in zip(range(2, 10), levels):
        bar = marked(figure, f"h{harmonic}")
        assert bar.get_x() + bar.get_width() / 2 == pytest.approx(harmonic)
        assert bar.get_y() + bar.get_height() == pytest.approx(level, abs=1e-6)
    assert marked(figure, "thd").get_ydata()[0] == pytest.approx(thd)
    title = figure._suptitle.get_text()
    assert "20 pF || 1 kΩ" in title and title.endswith("THD −79.5 dB")
    assert "1.00 Vpp at 10 kHz about 1.35 V" in figure.axes[0].get_xlabel()
    width, height = png_size(path)
    assert width <= 640 and height <= 400
    curves.plt.close(figure)


def test_thd_refuses_a_spectrum_that_disagrees_with_the_printed_figure(tmp_path):
    folder, _ = thd_run(tmp_path / "tt", [-80.0] + [-120.0] * 7, printed=-74.0)
    with pytest.raises(curves.CurveError, match="the spectrum is not this run's"):
        curves.plot_thd(folder, "tt", RUN, tmp_path / "thd.png")


def test_thd_refuses_frequencies_that_are_no_harmonics(tmp_path):
    folder, _ = thd_run(tmp_path / "tt", [-80.0] * 8)
    path = folder / "thd_harmonics.txt"
    path.write_text(path.read_text().replace("3.0000000000e+04", "3.5000000000e+04"))
    with pytest.raises(curves.CurveError, match="not the harmonics of 10000 Hz"):
        curves.plot_thd(folder, "tt", RUN, tmp_path / "thd.png")


def test_missing_short_and_unprinted_thd_fail(tmp_path):
    (tmp_path / "run.sp").write_text(TITLE)
    with pytest.raises(curves.CurveError, match="thd_harmonics.txt: no such file"):
        curves.plot_thd(tmp_path, "tt", RUN, tmp_path / "thd.png")
    with pytest.raises(curves.CurveError, match="6 rows; a curve needs at least 10"):
        curves.plot_thd(CASES / "ab_thd_short", "tt", RUN, tmp_path / "thd.png")
    with pytest.raises(curves.CurveError, match="0 lines `thd_db = number`"):
        curves.plot_thd(CASES / "ab_thd_no_figure", "tt", RUN, tmp_path / "thd.png")
    assert not (tmp_path / "thd.png").exists()


def test_ab_commands_fail_cleanly_and_write_nothing(tmp_path, capsys):
    assert curves.main(["curves.py", "--run", RUN, "--out", str(tmp_path), "ab-thd", "tt",
                        str(CASES / "ab_thd_short")]) == 1
    assert "needs at least 10" in capsys.readouterr().err
    assert curves.main(["curves.py", "--run", RUN, "--out", str(tmp_path), "ab-current",
                        str(CASES / "ab_follow_garbled")]) == 1
    assert "expected CORNER=FOLDER" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
