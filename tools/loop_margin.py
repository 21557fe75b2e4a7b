"""Loop-gain margins of the follower, read from the loop bench's AC sweep.

The sweep file holds T(f) = -v(out)/v(inn) as `frequency tr ti`. Every 0 dB crossing is read, because a
loop that comes back above 0 dB near a resonance would hide behind the first one.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("frequency", "tr", "ti")
LEAST_POINTS = 20
DC_LIMIT_MV = 50.0


class LoopError(Exception):
    """The sweep can't be read, or gives no margin to report."""


def read_return_ratio(path):
    """(f in Hz, T complex) from a wrdata file with the header `frequency tr ti`."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file (did the loop bench's wrdata run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(word.lower() for word in lines[0]) != COLUMNS:
        raise LoopError(f"{path}: the first line must be the header {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}, line {number}: not a number in {' '.join(words)!r}") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise LoopError(f"{path}, line {number}: needs three finite numbers, has {' '.join(words)!r}")
        rows.append(values)
    if len(rows) < LEAST_POINTS:
        raise LoopError(f"{path}: {len(rows)} points; a sweep needs at least {LEAST_POINTS}")
    table = np.array(rows)
    f = table[:, 0]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise LoopError(f"{path}: frequencies must be positive and rise strictly")
    return f, table[:, 1] + 1j * table[:, 2]


def read_dc_error_mv(path):
    """out minus the input level in mV, from the line `out_dc_mv = number` of loop_dc.txt."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file (the loop bench prints out_dc_mv into it)")
    found = [line.split("=", 1)[1].strip() for line in path.read_text().splitlines() if line.strip().startswith("out_dc_mv")]
    if len(found) != 1:
        raise LoopError(f"{path}: needs one line `out_dc_mv = number`")
    try:
        value = float(found[0])
    except ValueError:
        raise LoopError(f"{path}: out_dc_mv is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise LoopError(f"{path}: out_dc_mv is {value}")
    return value


def check_dc_closed(error_mv):
    """The break keeps DC closed: |out - vin| <= 50 mV, else the margins are read off a railed stage.

    The bench sets the input level (VDDA/2 unless a row moves it to an end of the input range), so the
    check follows the input, not mid-supply.
    """
    if not math.isfinite(error_mv):
        raise LoopError(f"out minus the input level is {error_mv}")
    if abs(error_mv) > DC_LIMIT_MV:
        raise LoopError(f"out sits {error_mv:.1f} mV from the input level (limit {DC_LIMIT_MV:g} mV): "
                        "the loop's DC is not closed, so no margin is read")
    return error_mv


def magnitude_db(t):
    """|T| in dB: 20 log10 |T|."""
    return 20 * np.log10(np.abs(t))


def phase_deg(t):
    """arg T in degrees, unwrapped along the sweep and anchored at DC, where T must be real and positive."""
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 45:
        raise LoopError(f"arg T at the lowest frequency is {phase[0]:.1f} deg: T is not positive at DC, "
                        "so the loop is not broken with negative feedback (a swapped sign or input)")
    return phase


def crossings(f, y, level):
    """Every frequency where y(f) crosses level, either way, interpolated linearly in log f."""
    found = []
    above = y > level
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - y[i]) / (y[i + 1] - y[i])
        found.append(10 ** (math.log10(f[i]) + share * (math.log10(f[i + 1]) - math.log10(f[i]))))
    return found


def interpolate_log(f, y, at):
    """y at frequency at, linear in log f."""
    return float(np.interp(math.log10(at), np.log10(f), y))


def phase_margins(f, t):
    """[(f_c, 180 + arg T(f_c))] at every 0 dB crossing."""
    mag, phase = magnitude_db(t), phase_deg(t)
    return [(fc, 180 + interpolate_log(f, phase, fc)) for fc in crossings(f, mag, 0.0)]


def gain_margins(f, t):
    """[(f_180, -|T(f_180)| in dB)] at every frequency where arg T crosses -180 deg plus a multiple of 360."""
    mag, phase = magnitude_db(t), phase_deg(t)
    found = []
    low, high = math.floor((phase.min() + 180) / 360), math.ceil((phase.max() + 180) / 360)
    for turn in range(low, high + 1):
        for fx in crossings(f, phase, -180 + 360 * turn):
            found.append((fx, -interpolate_log(f, mag, fx)))
    return sorted(found)


def figures(f, t):
    """The bench's figures: DC gain, first unity-gain frequency, worst phase and gain margins."""
    margins = phase_margins(f, t)
    if not margins:
        raise LoopError(f"|T| never crosses 0 dB between {f[0]:g} and {f[-1]:g} Hz: no unity-gain frequency")
    mag = magnitude_db(t)
    falling = [fc for fc in crossings(f, mag, 0.0) if interpolate_log(f, mag, fc * 1.001) < 0]
    gains = gain_margins(f, t)
    return {
        "gain_db": float(mag[0]),
        "ugf_mhz": (falling[0] if falling else margins[0][0]) / 1e6,
        "pm_deg": min(pm for _, pm in margins),
        "gm_db": min(gm for _, gm in gains) if gains else math.inf,
        "crossings": len(margins),
        "f180_mhz": gains[0][0] / 1e6 if gains else math.inf,
    }


def main(argv):
    if len(argv) > 2:
        print("usage: loop_margin.py [FILE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"], "loop_gain.txt")
    else:
        print("loop_margin.py: give the sweep file, or run under signoff (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        check_dc_closed(read_dc_error_mv(Path(path).with_name("loop_dc.txt")))
        found = figures(*read_return_ratio(path))
    except LoopError as error:
        print(f"loop_margin.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"note: {name} has no crossing in the sweep", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
