#!/usr/bin/env python3
"""The datasheet's curves, drawn from the wrdata files that the benches leave in their signoff run folders."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop_margin  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
LOAD_RESISTOR = "20 kΩ"
SOURCE_RESISTOR = "1 kΩ"
SETTLE_BAND = 1e-3
FINAL_LEAD = 0.1e-6
LEAST_SAMPLES = 20
STEP_COLUMNS = ("time", "v(ins)", "v(out)")
WAKEUP_COLUMNS = ("time", "v(en_a)", "v(run)", "v(ready_a)", "v(out)", "v(inp)")
NOISE_SPAN = (1.0, 10e6)
COLOURS = ("C0", "C3", "C2", "C1", "C4")
FOLLOW_COLUMNS = ("v-sweep", "v(ins)", "v(out)", "v(mid)")
INPUT_LOW = 0.3
INPUT_HEADROOM = 1.3
INPUT_TOLERANCE = 1e-3
HARMONIC_COLUMNS = ("frequency", "magnitude")
HARMONICS = range(2, 10)
THD_AGREEMENT_DB = 0.1
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}


class CurveError(Exception):
    """A run folder or data file that can't be drawn."""


# readers

def read_columns(path, names, least=LEAST_SAMPLES):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames under the given header."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file (did the bench's wrdata run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(word.lower() for word in lines[0]) != tuple(names):
        raise CurveError(f"{path}: the first line must be the header {' '.join(names)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path}, line {number}: not a number in {' '.join(words)!r}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise CurveError(f"{path}, line {number}: needs {len(names)} finite numbers, has {' '.join(words)!r}")
        rows.append(values)
    if len(rows) < least:
        raise CurveError(f"{path}: {len(rows)} rows; a curve needs at least {least}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0) or table[-1, 0] <= table[0, 0]:
        raise CurveError(f"{path}: the first column, {names[0]}, must rise")
    return {name: table[:, i] for i, name in enumerate(names)}


def read_spectrum(path):
    """(f in Hz, noise in V/rtHz) from a two-column file whose header begins with frequency."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0].lower() != "frequency":
        raise CurveError(f"{path}: the first line must be a header of two names, frequency and the noise")
    names = (lines[0][0].lower(), lines[0][1].lower())
    columns = read_columns(path, names)
    f, noise = columns[names[0]], columns[names[1]]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise CurveError(f"{path}: frequencies must be positive and rise strictly")
    if np.any(noise <= 0):
        raise CurveError(f"{path}: a noise density must be positive, the least is {noise.min():g}")
    if np.max(noise) > 1e-3:
        raise CurveError(f"{path}: {np.max(noise):g} is no density in V/rtHz (nV/rtHz written as V?)")
    return f, noise


def run_deck(folder):
    """The text of a run folder's run.sp."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise CurveError(f"{deck}: no such file (is {folder} a signoff run folder?)")
    return deck, deck.read_text()


def title_fields(folder):
    """[process, 'VDD V', 'TEMP C', ...] from the title line that signoff gives each run.sp."""
    deck, text = run_deck(folder)
    first = text.split("\n", 1)[0]
    if not first.startswith("* run at "):
        raise CurveError(f"{deck}: the first line is not '* run at PROCESS, VDD V, TEMP C': {first!r}")
    fields = [field.strip() for field in first[len("* run at "):].split(",")]
    if len(fields) < 3 or not fields[1].endswith(" V") or not fields[2].endswith(" C"):
        raise CurveError(f"{deck}: no supply and temperature in {first!r}")
    return fields


def conditions(folder):
    """Process, supply and temperature of a run, from the title line that signoff gives each run.sp."""
    fields = title_fields(folder)
    return f"{fields[0]}, {fields[1]}, {fields[2][:-2]} °C".replace("-", "−")


def supply(folder):
    """VDDA of a run in volts, from its title line."""
    text = title_fields(folder)[1][:-2]
    try:
        return float(text)
    except ValueError:
        raise CurveError(f"{Path(folder) / 'run.sp'}: the supply {text!r} is not a number") from None


def run_parameter(folder, name):
    """The value that a run gives the parameter name, as written: its last .param outside a subcircuit,
    since ngspice keeps the last of several (signoff appends the corner's and --at's after the deck's)."""
    deck, text = run_deck(folder)
    found, depth = None, 0
    pattern = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    for line in text.splitlines():
        word = line.split(None, 1)[0].lower() if line.strip() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth = max(depth - 1, 0)
        elif word == ".param" and depth == 0:
            match = pattern.search(line[len(".param"):])
            if match:
                found = match.group(1)
    if found is None:
        raise CurveError(f"{deck}: no .param {name}, so the plot can't say what the run had")
    return found


def spice_number(text):
    """A SPICE value such as 1k, 20p or 1meg as a number."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*", text.lower())
    if not match:
        raise CurveError(f"{text!r} is not a SPICE number such as 1k or 20p")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def load_resistance(folder):
    """The run's load resistor rload in ohms; it must be positive."""
    ohms = spice_number(run_parameter(folder, "rload"))
    if ohms <= 0:
        raise CurveError(f"{Path(folder) / 'run.sp'}: rload is {ohms:g} ohm")
    return ohms


def resistor_text(ohms):
    """1000 as 1 kΩ, 470 as 470 Ω."""
    if ohms >= 1e6:
        return f"{ohms / 1e6:g} MΩ"
    if ohms >= 1e3:
        return f"{ohms / 1e3:g} kΩ"
    return f"{ohms:g} Ω"


def printed_figure(folder, name):
    """A figure that the deck printed as `name = number` in the run's run.log; exactly one such line."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise CurveError(f"{log}: no such file (is {folder} a signoff run folder?)")
    found = [line.split("=", 1)[1].strip() for line in log.read_text().splitlines()
             if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise CurveError(f"{log}: {len(found)} lines `{name} = number`; the bench prints one")
    try:
        value = float(found[0])
    except ValueError:
        raise CurveError(f"{log}: {name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise CurveError(f"{log}: {name} is {value}")
    return value


def load_text(load):
    """A load as the benches give it (20p) in words (20 pF)."""
    if not load.endswith("p"):
        raise CurveError(f"load {load!r}: expected picofarads, such as 20p")
    return f"{load[:-1]} pF"


def crossing_times(t, y, level, rising):
    """Times where y crosses level in one direction, interpolated linearly."""
    above = y > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        if above[i + 1] == rising:
            found.append(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i]))
    return found


# page furniture

def new_figure(rows, columns, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, squeeze=False, **options)
    for ax in axes.flat:
        ax.tick_params(labelsize=8)
        ax.grid(True, which="major", alpha=0.4)
    return figure, axes


def finish(figure, title, run, path):
    figure.suptitle(title, fontsize=9.5, x=0.01, y=0.985, ha="left")
    figure.text(0.01, 0.008, run, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, 0.96), pad=0.5, h_pad=0.4, w_pad=0.8)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    figure.saved_to = path
    return figure


# loop gain

def plot_loop(runs, corner, run, path, resistor=LOAD_RESISTOR, macro=""):
    """Bode plot of T at each load of one corner, runs = [(load, folder)], UGF and worst PM marked."""
    if not runs:
        raise CurveError("the loop plot needs at least one load")
    sweeps = []
    for load, folder in runs:
        loop_margin.check_dc_closed(loop_margin.read_dc_error_mv(Path(folder) / "loop_dc.txt"))
        f, t = loop_margin.read_return_ratio(Path(folder) / "loop_gain.txt")
        f_pm, pm = min(loop_margin.phase_margins(f, t), key=lambda margin: margin[1])
        sweeps.append((load, f, t, loop_margin.figures(f, t)["ugf_mhz"] * 1e6, f_pm, pm, conditions(folder)))
    where = sweeps[0][-1]
    for (load, *_, here), (_, folder) in zip(sweeps, runs):
        if here != where:
            raise CurveError(f"{folder}: run at {here}, another load of the plot at {where}")

    figure, axes = new_figure(2, 1, sharex=True)
    magnitude, phase = axes[:, 0]
    for index, (load, f, t, f_ugf, f_pm, pm, _) in enumerate(sweeps):
        colour = COLOURS[index % len(COLOURS)]
        label = f"{load_text(load)}: UGF {f_ugf / 1e6:.2f} MHz, PM {pm:.1f}°"
        magnitude.semilogx(f, loop_margin.magnitude_db(t), colour, lw=1.2, label=label)
        magnitude.plot([f_ugf], [0.0], "o", color=colour, ms=5, gid=f"ugf {load}")
        phase.semilogx(f, loop_margin.phase_deg(t), colour, lw=1.2)
        phase.plot([f_pm], [pm - 180], "o", color=colour, ms=5, gid=f"pm {load}")
        phase.vlines(f_pm, -180, pm - 180, colors=colour, lw=2.5, alpha=0.6)
    magnitude.axhline(0, color="0.3", lw=0.8)
    magnitude.set_ylabel("|T| (dB)", fontsize=8.5)
    magnitude.legend(fontsize=7.5, loc="lower left")
    phase.axhline(-180, color="0.3", lw=0.8)
    phase.set_ylabel("arg T (deg)", fontsize=8.5)
    phase.set_yticks(np.arange(-450, 1, 90))
    phase.set_ylim(min(-200, phase.get_ylim()[0]), 15)
    phase.set_xlabel("frequency (Hz)", fontsize=8.5)
    phase.set_xlim(min(sweep[1][0] for sweep in sweeps), max(sweep[1][-1] for sweep in sweeps))
    loads = " and ".join(load_text(load) for load, _ in runs)
    title = f"{macro}loop gain T = −v(out)/v(inn), {corner} ({where}), {loads} || {resistor}"
    return finish(figure, title, run, path)


def plot_ab_loop(runs, corner, run, path):
    """The class-AB variant's Bode plot, with the load resistor that every run had."""
    if not runs:
        raise CurveError("the loop plot needs at least one load")
    resistors = {folder: load_resistance(folder) for _, folder in runs}
    first = runs[0][1]
    for folder, ohms in resistors.items():
        if ohms != resistors[first]:
            raise CurveError(f"{folder}: run with rload {resistor_text(ohms)}, {first} with "
                             f"{resistor_text(resistors[first])}")
    return plot_loop(runs, corner, run, path, resistor_text(resistors[first]), "class-AB ")


# follower step

def step_edges(t, vin):
    """[(rising, start, end, final time)] of the large steps, in time order: the input leaves one level at
    start, reaches the next at end and holds it until FINAL_LEAD before it moves again."""
    low, high = vin.min(), vin.max()
    if high - low < 0.1:
        raise CurveError(f"the input spans {1e3 * (high - low):.1f} mV: no large step")
    edges = []
    for rising, old, new in ((True, low, high), (False, high, low)):
        found = crossing_times(t, vin, (low + high) / 2, rising)
        name = "rising" if rising else "falling"
        if len(found) != 1:
            raise CurveError(f"{len(found)} {name} large steps in the input; the bench makes one")
        before = t < found[0]
        left = t[before & (np.abs(vin - old) <= SETTLE_BAND)]
        reached = t[~before & (np.abs(vin - new) <= SETTLE_BAND)]
        if not len(left) or not len(reached):
            raise CurveError(f"the {name} input step has no flat level before or after it")
        leaves = t[(t > reached[0]) & (np.abs(vin - new) > SETTLE_BAND)]
        final = (leaves[0] if len(leaves) else t[-1]) - FINAL_LEAD
        if final <= reached[0]:
            raise CurveError(f"the {name} input step holds its level for less than {FINAL_LEAD * 1e6:g} us")
        edges.append((rising, left[-1], reached[0], final))
    return sorted(edges, key=lambda edge: edge[1])


def settling(t, vout, end, final_time):
    """(final value, time from end until out stays within SETTLE_BAND of it); final is out at final_time."""
    final = float(np.interp(final_time, t, vout))
    span = (t >= end) & (t <= final_time)
    entries = crossing_times(t[span], np.abs(vout[span] - final), SETTLE_BAND, rising=False)
    return final, (entries[-1] - end if entries else 0.0)


def plot_step(folder, corner, load, run, path, window=1.0e-6):
    """Follower 1 V step, both edges: input and output above, the error to the final value and the 1 mV
    band below. The settling times are kept on the figure as figure.settles."""
    wave = read_columns(Path(folder) / "step_wave.txt", STEP_COLUMNS)
    t, vin, vout = wave["time"], wave["v(ins)"], wave["v(out)"]
    edges = step_edges(t, vin)
    where = conditions(folder)
    figure, axes = new_figure(2, 2, sharex="col", sharey="row", height_ratios=(3, 2))
    figure.settles = []
    for column, (rising, start, end, final_time) in enumerate(edges):
        final, settle = settling(t, vout, end, final_time)
        figure.settles.append(settle)
        shown = (t >= start - 0.1 * window) & (t <= start + window)
        micro = (t[shown] - start) * 1e6
        top, bottom = axes[0, column], axes[1, column]
        top.plot(micro, vin[shown], "0.55", lw=1.2, label="input")
        top.plot(micro, vout[shown], "C0", lw=1.3, label="output")
        top.set_title(f"{'rising' if rising else 'falling'} edge, within 1 mV after {settle * 1e6:.2f} µs",
                      fontsize=8)
        bottom.plot(micro, (vout[shown] - final) * 1e3, "C0", lw=1.3, label="output − final")
        bottom.axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="C2", alpha=0.2, label="±1 mV")
        bottom.axvline((end + settle - start) * 1e6, color="C3", lw=1, ls="--", gid=f"settle {column}")
        bottom.set_ylim(-5, 5)
        bottom.set_xlim(micro[0], micro[-1])
        bottom.set_xlabel("time after the input edge (µs)", fontsize=8.5)
    axes[0, 0].set_ylabel("voltage (V)", fontsize=8.5)
    axes[1, 0].set_ylabel("error (mV)", fontsize=8.5)
    axes[0, 0].legend(fontsize=7.5, loc="center right")
    axes[1, 0].legend(fontsize=7.5, loc="lower right")
    title = f"step, {corner} ({where}), {load_text(load)} || {LOAD_RESISTOR}, 1 V steps, {SOURCE_RESISTOR} source"
    return finish(figure, title, run, path)


# wake-up

def plot_wakeup(folder, corner, load, run, path):
    """EN, run and READY as logic traces over out and inp, READY time after EN marked."""
    wave = read_columns(Path(folder) / "wakeup_wave.txt", WAKEUP_COLUMNS)
    t = wave["time"]
    logic_high = wave["v(en_a)"].max()
    if logic_high < 0.5:
        raise CurveError(f"{folder}: EN never rises (its highest level is {logic_high:.3f} V)")
    threshold = logic_high / 2
    edges = {}
    for name, column in (("EN", "v(en_a)"), ("run", "v(run)"), ("READY", "v(ready_a)")):
        found = crossing_times(t, wave[column], threshold, rising=True)
        if not found:
            raise CurveError(f"{folder}: {name} never rises through {threshold:.2f} V")
        edges[name] = found[0]
    t_en, t_ready = edges["EN"], edges["READY"]
    if t_ready <= t_en:
        raise CurveError(f"{folder}: READY rises at {t_ready * 1e6:.3f} us, before EN")
    where = conditions(folder)

    margin = 0.3 * (t_ready - t_en)
    shown = (t >= t_en - margin) & (t <= t_ready + 2 * margin)
    micro = (t[shown] - t_en) * 1e6
    figure, axes = new_figure(2, 1, sharex=True, height_ratios=(2, 3))
    logic, analog = axes[:, 0]
    names = ("EN", "run", "READY")
    for row, column in enumerate(("v(en_a)", "v(run)", "v(ready_a)")):
        offset = 2 * (len(names) - 1 - row)
        logic.plot(micro, offset + wave[column][shown] / logic_high * 1.4, "k", lw=1.2)
    logic.set_yticks([2 * (len(names) - 1 - row) + 0.7 for row in range(len(names))], names, fontsize=8.5)
    logic.set_ylim(-0.5, 2 * len(names) - 0.3)
    logic.grid(False, axis="y")
    ready_us = (t_ready - t_en) * 1e6
    logic.annotate("", xy=(ready_us, 0.7), xytext=(0, 0.7),
                   arrowprops={"arrowstyle": "<->", "color": "C3", "lw": 1.2, "shrinkA": 0, "shrinkB": 0})
    logic.text(ready_us / 2, 1.0, f"READY {ready_us:.2f} µs after EN", color="C3", fontsize=8, ha="center",
               va="bottom")
    v_ready = float(np.interp(t_ready, t, wave["v(out)"]))
    analog.plot(micro, wave["v(inp)"][shown], "0.55", lw=1.2, label="input (inp)")
    analog.plot(micro, wave["v(out)"][shown], "C0", lw=1.3, label="output")
    analog.plot([ready_us], [v_ready], "o", color="C3", ms=5, gid="ready")
    for ax in axes[:, 0]:
        ax.axvline(0, color="0.5", lw=0.8, ls=":")
        ax.axvline(ready_us, color="C3", lw=1, ls="--", gid="ready line" if ax is analog else None)
    analog.set_ylabel("voltage (V)", fontsize=8.5)
    analog.set_xlabel("time after EN (µs)", fontsize=8.5)
    analog.set_xlim(micro[0], micro[-1])
    analog.legend(fontsize=7.5, loc="upper right")
    vin = float(wave["v(inp)"][-1])
    title = (f"wakeup, {corner} ({where}), {load_text(load)} || {LOAD_RESISTOR}, "
             f"input {vin:.2f} V, sequencer cosimulated")
    figure = finish(figure, title, run, path)
    figure.ready_us = ready_us
    return figure


# noise

def plot_noise(spectrum, model, corner, load, run, path):
    """Input-referred noise density from .noise against the model's, log-log in nV/rtHz."""
    curves = [(read_spectrum(spectrum), ".noise (transistors)", "C0"), (read_spectrum(model), "model", "C3--")]
    figure, axes = new_figure(1, 1)
    ax = axes[0, 0]
    for (f, noise), label, style in curves:
        ax.loglog(f, noise * 1e9, style, lw=1.4, label=label, gid=label)
    ax.grid(True, which="minor", alpha=0.15)
    ax.set_xlim(*NOISE_SPAN)
    ax.set_xlabel("frequency (Hz)", fontsize=8.5)
    ax.set_ylabel("input-referred noise (nV/√Hz)", fontsize=8.5)
    ax.legend(fontsize=7.5, loc="upper right")
    title = f"noise, {corner}, {load_text(load)} || {LOAD_RESISTOR}, input-referred density"
    return finish(figure, title, run, path)


# class-AB output current

def read_follow(folder):
    """The follow bench's sweep with the load current, sink positive, and the error, checked to span the
    input range 0.3 V to VDDA − 1.3 V."""
    wave = read_columns(Path(folder) / "follow_sweep.txt", FOLLOW_COLUMNS)
    vin, vout, vmid = wave["v(ins)"], wave["v(out)"], wave["v(mid)"]
    vdd = supply(folder)
    ends = (INPUT_LOW, vdd - INPUT_HEADROOM)
    if abs(vin.min() - ends[0]) > INPUT_TOLERANCE or abs(vin.max() - ends[1]) > INPUT_TOLERANCE:
        raise CurveError(f"{folder}: the input spans {vin.min():.3f} V to {vin.max():.3f} V, not the input "
                         f"range {ends[0]:.3f} V to {ends[1]:.3f} V at {vdd:g} V")
    ohms = load_resistance(folder)
    return {"out": vout, "sink_ma": (vmid - vout) / ohms * 1e3, "error_mv": np.abs(vout - vin) * 1e3,
            "ohms": ohms}


def plot_output_current(runs, run, path):
    """Load current against the output over the input range, runs = [(corner, folder)], one curve a corner,
    and the follower's error below. The worst error of each corner is kept as figure.worst_error_mv."""
    if not runs:
        raise CurveError("the output current plot needs at least one corner")
    corners = [corner for corner, _ in runs]
    if len(set(corners)) != len(corners):
        raise CurveError(f"a corner is given twice in {' '.join(corners)}")
    sweeps = [(corner, read_follow(folder), conditions(folder)) for corner, folder in runs]
    ohms = sweeps[0][1]["ohms"]
    for (_, sweep, _), (_, folder) in zip(sweeps, runs):
        if sweep["ohms"] != ohms:
            raise CurveError(f"{folder}: run with rload {resistor_text(sweep['ohms'])}, "
                             f"{runs[0][1]} with {resistor_text(ohms)}")

    figure, axes = new_figure(2, 1, sharex=True, height_ratios=(3, 2))
    current, error = axes[:, 0]
    figure.worst_error_mv = {}
    for index, (corner, sweep, where) in enumerate(sweeps):
        colour = COLOURS[index % len(COLOURS)]
        worst = float(sweep["error_mv"].max())
        figure.worst_error_mv[corner] = worst
        current.plot(sweep["out"], sweep["sink_ma"], colour, lw=1.3, gid=f"current {corner}",
                     label=f"{corner} ({where}), error at most {worst:.2f} mV")
        error.plot(sweep["out"], sweep["error_mv"], colour, lw=1.2, gid=f"error {corner}")
    current.axhline(0, color="0.3", lw=0.8)
    current.set_ylabel("current into out (mA)", fontsize=8.5)
    current.legend(fontsize=7, loc="upper right")
    error.set_ylabel("|out − in| (mV)", fontsize=8.5)
    error.set_ylim(bottom=0)
    error.set_xlabel("output (V)", fontsize=8.5)
    title = (f"class-AB output current into {resistor_text(ohms)} to VDDA/2, input 0.3 V to VDDA − 1.3 V, "
             f"{SOURCE_RESISTOR} source")
    return finish(figure, title, run, path)


# class-AB distortion

def read_harmonics(path):
    """(fundamental in Hz, magnitudes indexed by harmonic, DC first) from the thd bench's spectrum, whose
    rows must run from DC through the ninth harmonic."""
    columns = read_columns(path, HARMONIC_COLUMNS, least=HARMONICS[-1] + 1)
    f, magnitude = columns["frequency"], columns["magnitude"]
    fundamental = f[1]
    if f[0] != 0 or fundamental <= 0:
        raise CurveError(f"{path}: the rows must start at DC and then the fundamental")
    if np.any(np.abs(f - fundamental * np.arange(len(f))) > 1e-6 * fundamental):
        raise CurveError(f"{path}: the frequencies are not the harmonics of {fundamental:g} Hz")
    if np.any(magnitude[1:] <= 0):
        raise CurveError(f"{path}: a harmonic's magnitude must be positive, the least is {magnitude[1:].min():g}")
    return fundamental, magnitude


def plot_thd(folder, corner, run, path):
    """Harmonics 2 to 9 in dB under the fundamental as bars, the printed thd_db in the title, which must
    agree with the harmonics. The levels are kept as figure.levels_db and the THD as figure.thd_db."""
    fundamental, magnitude = read_harmonics(Path(folder) / "thd_harmonics.txt")
    levels = 20 * np.log10(magnitude[list(HARMONICS)] / magnitude[1])
    thd = printed_figure(folder, "thd_db")
    from_bars = 10 * math.log10(np.sum(10 ** (levels / 10)))
    if abs(from_bars - thd) > THD_AGREEMENT_DB:
        raise CurveError(f"{folder}: harmonics 2 to 9 add up to {from_bars:.2f} dB, the bench printed thd_db = "
                         f"{thd:.2f} dB: the spectrum is not this run's")
    where = conditions(folder)
    ohms = load_resistance(folder)
    load = load_text(run_parameter(folder, "cload"))

    thd_text = f"{thd:.1f}".replace("-", "−")
    figure, axes = new_figure(1, 1)
    ax = axes[0, 0]
    floor = 20 * math.floor((levels.min() - 10) / 20)
    for harmonic, level in zip(HARMONICS, levels):
        ax.bar(harmonic, level - floor, bottom=floor, width=0.6, color="C0", gid=f"h{harmonic}")
        ax.text(harmonic, level + 1, f"{level:.1f}".replace("-", "−"), fontsize=7.5, ha="center", va="bottom")
    ax.axhline(thd, color="C3", lw=1, ls="--", gid="thd", label=f"THD {thd_text} dB")
    ax.set_xticks(list(HARMONICS))
    ax.set_ylim(floor, max(0.0, thd + 15))
    ax.grid(False, axis="x")
    ax.set_xlabel(f"harmonic of {2 * magnitude[1]:.2f} Vpp at {fundamental / 1e3:g} kHz about {magnitude[0]:.2f} V",
                  fontsize=8.5)
    ax.set_ylabel("level under the fundamental (dB)", fontsize=8.5)
    ax.legend(fontsize=7.5, loc="upper right")
    title = f"class-AB distortion, {corner} ({where}), {load} || {resistor_text(ohms)}, THD {thd_text} dB"
    figure = finish(figure, title, run, path)
    figure.levels_db = dict(zip(HARMONICS, levels.tolist()))
    figure.thd_db = thd
    return figure


# command line

def pairs(words, name="LOAD", example="20p=build/curves/step/spec/step/tt"):
    """[(load, folder)] from LOAD=FOLDER words, or [(corner, folder)] from CORNER=FOLDER."""
    found = []
    for word in words:
        load, _, folder = word.partition("=")
        if not load or not folder:
            raise CurveError(f"{word!r}: expected {name}=FOLDER, such as {example}")
        found.append((load, folder))
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="curves.py", description="Draws one datasheet curve into a PNG.")
    parser.add_argument("--run", required=True, help="the command and commit that made the runs, for the footer")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG")
    curves = parser.add_subparsers(dest="curve", required=True)
    loop = curves.add_parser("loop", help="Bode plot of the loop gain, every load of one corner in one PNG")
    loop.add_argument("corner")
    loop.add_argument("runs", nargs="+", metavar="LOAD=FOLDER")
    step = curves.add_parser("step", help="1 V follower step, one PNG a load")
    step.add_argument("corner")
    step.add_argument("runs", nargs="+", metavar="LOAD=FOLDER")
    wakeup = curves.add_parser("wakeup", help="wake-up timing")
    wakeup.add_argument("corner")
    wakeup.add_argument("run_folder", metavar="LOAD=FOLDER")
    noise = curves.add_parser("noise", help="noise density from .noise and from the model")
    noise.add_argument("corner")
    noise.add_argument("load")
    noise.add_argument("spectrum")
    noise.add_argument("model")
    ab_loop = curves.add_parser("ab-loop", help="the class-AB variant's Bode plot, every load of one corner")
    ab_loop.add_argument("corner")
    ab_loop.add_argument("runs", nargs="+", metavar="LOAD=FOLDER")
    ab_current = curves.add_parser("ab-current", help="the class-AB variant's load current and error, by corner")
    ab_current.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    ab_thd = curves.add_parser("ab-thd", help="the class-AB variant's harmonics and THD")
    ab_thd.add_argument("corner")
    ab_thd.add_argument("folder")
    options = parser.parse_args(argv[1:])
    out = Path(options.out)

    try:
        if options.curve == "loop":
            drawn = [plot_loop(pairs(options.runs), options.corner, options.run, out / f"loop_{options.corner}.png")]
        elif options.curve == "step":
            drawn = [plot_step(folder, options.corner, load, options.run, out / f"step_{options.corner}_{load}.png")
                     for load, folder in pairs(options.runs)]
        elif options.curve == "wakeup":
            (load, folder), = pairs([options.run_folder])
            drawn = [plot_wakeup(folder, options.corner, load, options.run, out / f"wakeup_{options.corner}.png")]
        elif options.curve == "noise":
            drawn = [plot_noise(options.spectrum, options.model, options.corner, options.load, options.run,
                                out / f"noise_{options.corner}.png")]
        elif options.curve == "ab-loop":
            drawn = [plot_ab_loop(pairs(options.runs), options.corner, options.run,
                                  out / f"ab_loop_{options.corner}.png")]
        elif options.curve == "ab-current":
            runs = pairs(options.runs, "CORNER", "tt=build/curves/ab_follow/spec/follow/tt_rload_1k")
            drawn = [plot_output_current(runs, options.run, out / "ab_output_current.png")]
        else:
            drawn = [plot_thd(options.folder, options.corner, options.run, out / f"ab_thd_{options.corner}.png")]
    except (CurveError, loop_margin.LoopError) as error:
        print(f"curves.py: error: {error}", file=sys.stderr)
        return 1
    for figure in drawn:
        print(f"wrote {figure.saved_to}")
        plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
