"""Poles and zeros of the follower's loop gain, fitted to the loop bench's AC sweep.

ngspice's pz gives up on the kit's OSDI devices, so a rational fit (Sanathanan-Koerner iteration) of the
swept T(f) stands in for it.
"""

import argparse
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from loop_margin import LoopError, read_return_ratio  # noqa: E402

FIT_LIMIT = 0.02
W0 = 2 * np.pi * 1e6  # scale of x = s/w0, so that the coefficients stay near 1 over the sweep


def design_matrix(x, t, zeros, poles):
    """Columns x^0 .. x^zeros (numerator) and -T x^1 .. -T x^poles (denominator, a_0 = 1)."""
    return np.array([x**k for k in range(zeros + 1)] + [-t * x**k for k in range(1, poles + 1)]).T


def sanathanan_koerner(s, t, zeros, poles, passes=40):
    """(b, a): numerator and denominator coefficients in x = s/w0, lowest power first, a[0] = 1."""
    x = s / W0
    weight = np.ones(len(s))
    for _ in range(passes):
        a_matrix = design_matrix(x, t, zeros, poles) * weight[:, None]
        rhs = t * weight
        solution = np.linalg.lstsq(np.vstack([a_matrix.real, a_matrix.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]
        b, a = solution[: zeros + 1], np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(a[::-1], x))
    return b, a


def response(b, a, s):
    """N(s)/D(s) of the fitted coefficients."""
    x = s / W0
    return np.polyval(b[::-1], x) / np.polyval(a[::-1], x)


def roots_rad_s(coefficients):
    """Roots in rad/s of a polynomial in x = s/w0 given lowest power first."""
    return np.roots(coefficients[::-1]) * W0


def natural_frequency_damping(p):
    """wn = |p| (rad/s) and zeta = -Re(p)/|p| of a pole."""
    return abs(p), -p.real / abs(p)


def fit(f, t, zeros, poles, fmax):
    """Poles and zeros (rad/s, sorted by size) and the worst relative error of the fit up to fmax."""
    keep = f <= fmax
    if keep.sum() < 3 * (zeros + poles):
        raise LoopError(f"{keep.sum()} points up to {fmax:g} Hz are too few for a {zeros}/{poles} fit")
    s = 2j * np.pi * f[keep]
    b, a = sanathanan_koerner(s, t[keep], zeros, poles)
    error = float(np.max(np.abs(response(b, a, s) - t[keep]) / np.abs(t[keep])))
    if not np.isfinite(error) or error > FIT_LIMIT:
        raise LoopError(f"the {zeros}/{poles} fit misses the sweep by {100 * error:.2g} % (limit {100 * FIT_LIMIT:g} %): "
                        "change the order or the range")
    return sorted(roots_rad_s(a), key=abs), sorted(roots_rad_s(b), key=abs), error


def cancelled(p, zeros, within=0.05):
    """A pole is cancelled when a zero lies within 5 % of |p| of it (a pole-zero doublet)."""
    return any(abs(z - p) < within * abs(p) for z in zeros)


def least_damped_pair(poles, zeros=()):
    """The complex pole pair of least zeta (its upper half-plane member) that no zero cancels, or None."""
    pairs = [p for p in poles if p.imag > 0.1 * abs(p) and not cancelled(p, zeros)]
    return min(pairs, key=lambda p: natural_frequency_damping(p)[1]) if pairs else None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file")
    parser.add_argument("--zeros", type=int, default=6)
    parser.add_argument("--poles", type=int, default=7)
    parser.add_argument("--fmax", type=float, default=1e8)
    args = parser.parse_args(argv[1:])
    if not 0 <= args.zeros <= args.poles <= 12:
        parser.error("needs 0 <= zeros <= poles <= 12")
    try:
        poles, zeros, error = fit(*read_return_ratio(args.file), args.zeros, args.poles, args.fmax)
    except (LoopError, np.linalg.LinAlgError) as problem:
        print(f"pz_fit.py: error: {problem}", file=sys.stderr)
        return 1
    for kind, found in (("pole", poles), ("zero", zeros)):
        for p in found:
            wn, zeta = natural_frequency_damping(p)
            print(f"{kind} {p.real:+.4g} {p.imag:+.4g}j rad/s: |p|/2pi = {wn / 2 / np.pi / 1e6:.4g} MHz, zeta = {zeta:+.3f}")
    pair = least_damped_pair(poles, zeros)
    if pair is not None:
        wn, zeta = natural_frequency_damping(pair)
        print(f"pair_wn_mhz = {wn / 2 / np.pi / 1e6:.5g}")
        print(f"pair_zeta = {zeta:.4g}")
    print(f"fit_err_pct = {100 * error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
