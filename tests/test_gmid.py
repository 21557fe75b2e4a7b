"""Known answers for tools/gmid.py, without ngspice: a square-law device written in the sweep format.

    ID    = (kp/2) (W/L) (VGS - VT)^2 (1 + lam VDS),  VT = VT0 + gam VSB
    gm    = kp (W/L) (VGS - VT) (1 + lam VDS)          so gm/ID = 2/(VGS - VT)
    gds   = (kp/2) (W/L) (VGS - VT)^2 lam
    Cgg   = (2/3) Cox W L,  Cgs,ol = Cgd,ol = Cov W,  Cgd = -0.01 Cgg (intrinsic, slightly negative)
    fT    = gm / (2 pi (Cgg + 2 Cov W))
The ngspice known-answer test of the real device is the command `python3 tools/gmid.py check`.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gmid  # noqa: E402

KP, VT0, GAM, LAM, COX, COV = 200e-6, 0.40, 0.25, 0.05, 5e-3, 0.4e-9
W = gmid.W_REF
L_GRID = tuple(l * 1e-6 for l in gmid.DEVICES["sg13_hv_nmos"]["l_um"])  # the real sweep's lengths
VSB_GRID = (0.0, 0.3, 0.6, 0.9)
VDS_GRID = tuple(np.round(np.arange(0.5, 2.0001, 0.25), 6))
VGS_GRID = tuple(np.round(np.arange(0.7, 1.6001, 0.025), 6))


def square_law(l, vsb, vds, vgs):
    """(id, gm, gds, cgg, cgd, cgsol, cgdol) of the square-law device of width W_REF."""
    vov = vgs - (VT0 + GAM * vsb)
    beta = KP * W / l
    cgg = 2 / 3 * COX * W * l
    return (beta / 2 * vov ** 2 * (1 + LAM * vds), beta * vov * (1 + LAM * vds), beta / 2 * vov ** 2 * LAM,
            cgg, -0.01 * cgg, COV * W, COV * W)


def write_square_law(path):
    rows = [(l, vsb, vds, vgs) + square_law(l, vsb, vds, vgs)
            for l in L_GRID for vsb in VSB_GRID for vds in VDS_GRID for vgs in VGS_GRID]
    path.write_text(gmid.sweep_text("sg13_hv_nmos", "synthetic square law", rows))
    return path


@pytest.fixture
def square(tmp_path):
    return write_square_law(tmp_path / "sg13_hv_nmos.txt")


def test_gm_over_id_and_ft_of_square_law(square):
    tables = gmid.load_tables(square)
    l, vgs, vds, vsb = 1.3e-6, 0.93, 1.37, 0.21  # every value off the grid
    i_d, gm, _, cgg, _, cgsol, cgdol = square_law(l, vsb, vds, vgs)
    vov = vgs - VT0 - GAM * vsb
    assert gmid.lookup(tables, "gm_id", l, vgs, vds, vsb) == pytest.approx(2 / vov, rel=0.005)
    ft = gm / (2 * math.pi * (cgg + cgsol + cgdol))
    assert gmid.lookup(tables, "ft", l, vgs, vds, vsb) == pytest.approx(ft, rel=0.005)
    assert gmid.lookup(tables, "id_w", l, vgs, vds, vsb) == pytest.approx(i_d / W, rel=0.005)
    assert gmid.lookup(tables, "gm_ro", l, vgs, vds, vsb) == pytest.approx(2 * (1 + LAM * vds) / (vov * LAM), rel=0.005)
    assert gmid.lookup(tables, "cgg_w", l, vgs, vds, vsb) == pytest.approx(2 / 3 * COX * l, rel=0.005)


def test_cgd_keeps_printed_sign_and_adds_overlap(square):
    tables = gmid.load_tables(square)
    l, vgs, vds, vsb = 2.7e-6, 1.11, 0.8, 0.0
    cgd_w = -0.01 * 2 / 3 * COX * l
    assert gmid.lookup(tables, "cgd_w", l, vgs, vds, vsb) == pytest.approx(cgd_w, rel=0.005)
    assert gmid.lookup(tables, "cgdt_w", l, vgs, vds, vsb) == pytest.approx(cgd_w + COV, rel=0.005)


def test_vgs_for_density_inverts_square_law(square):
    tables = gmid.load_tables(square)
    l, vds, vsb, vov = 3e-6, 1.0, 0.3, 0.37
    id_w = KP / 2 / l * vov ** 2 * (1 + LAM * vds)
    assert gmid.vgs_for_density(tables, l, id_w, vds, vsb) == pytest.approx(VT0 + GAM * vsb + vov, abs=1e-3)


def test_equations():
    assert gmid.gm_over_id(2e-4, 1e-5) == pytest.approx(20.0)
    assert gmid.transit_frequency(2 * math.pi * 1e-4, 1e-13) == pytest.approx(1e9)
    assert gmid.intrinsic_gain(1e-4, 1e-6) == pytest.approx(100.0)
    assert gmid.total_gate_capacitance(10e-15, 1e-15, 2e-15) == pytest.approx(13e-15)
    assert gmid.total_gate_drain_capacitance(-0.1e-15, 2.8e-15) == pytest.approx(2.7e-15)
    assert gmid.relative_error_pct(102.0, 100.0) == pytest.approx(2.0)
    assert gmid.relative_error_pct(-0.0975, -0.0974) == pytest.approx(0.1027, rel=1e-3)


def test_known_answer_reports_each_error_and_the_worst_in_either_order(square):
    tables = gmid.load_tables(square)
    k = gmid.KAT
    l, vgs, vds, vsb, w = k["l"], k["vgs"], k["vds"], -k["vbs"], k["w"]
    _, gm, _, cgg, cgd, _, _ = (q * w / W for q in square_law(l, vsb, vds, vgs))
    for gm_off, cgg_off in ((1.03, 1.01), (1.01, 1.03)):
        printed = {"kat_gm": gm * gm_off, "kat_cgg": cgg * cgg_off, "kat_cgd": cgd}
        result = gmid.known_answer(tables, printed)
        worst = gmid.worst_error_pct(result)
        assert worst == pytest.approx(100 * (1 - 1 / 1.03), abs=0.1)
        assert result["gm"][2] == pytest.approx(100 * abs(1 / gm_off - 1), abs=0.1)
        assert result["cgg"][2] == pytest.approx(100 * abs(1 / cgg_off - 1), abs=0.1)


def test_point_off_the_table(square):
    tables = gmid.load_tables(square)
    with pytest.raises(gmid.GmidError, match="off the table"):
        gmid.lookup(tables, "gm_id", 1e-6, 2.5, 1.0, 0.0)
    with pytest.raises(gmid.GmidError, match="off the table"):
        gmid.lookup(tables, "gm_id", 0.3e-6, 1.0, 1.0, 0.0)
    with pytest.raises(gmid.GmidError, match="unknown table"):
        gmid.lookup(tables, "gain", 1e-6, 1.0, 1.0, 0.0)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="not found"):
        gmid.read_sweep(tmp_path / "nothing.txt")


@pytest.mark.parametrize("garble, message", [
    (lambda lines: ["# something else"] + lines[1:], "not a gmid sweep file"),
    (lambda lines: lines[:-1], "do not fill the grid"),
    (lambda lines: lines[:-1] + [lines[-1].replace("e-", "x-", 1)], "not a number"),
    (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:-1])], "finite numbers"),
    (lambda lines: lines[:-1] + [lines[-1] + " nan"], "finite numbers"),
    (lambda lines: lines[:6], "no data rows"),
    (lambda lines: [line.replace("device sg13_hv_nmos", "device nosuch") for line in lines], "unknown device"),
    (lambda lines: lines[:-2] + [lines[-1], lines[-1]], "holes"),
])
def test_garbled_sweep_file(square, garble, message):
    lines = square.read_text().splitlines()
    square.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read_sweep(square)


def test_negative_current_is_refused(square):
    lines = square.read_text().splitlines()
    words = lines[-1].split()
    words[4] = "-" + words[4]
    square.write_text("\n".join(lines[:-1] + [" ".join(words)]) + "\n")
    with pytest.raises(gmid.GmidError, match="id is not positive"):
        gmid.read_sweep(square)


def test_failed_sweep_keeps_the_old_file(tmp_path, monkeypatch):
    old = write_square_law(tmp_path / "sg13_hv_nmos.txt")
    before = old.read_bytes()

    def fail(*args):
        raise gmid.GmidError("ngspice failed (test)")

    monkeypatch.setattr(gmid, "run_ngspice", fail)
    with pytest.raises(gmid.GmidError):
        gmid.sweep("sg13_hv_nmos", tmp_path / "header.lib", tmp_path, {})
    assert old.read_bytes() == before


def cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "gmid.py"), *args],
                          capture_output=True, text=True, timeout=120)


def test_cli_size_on_square_law(square):
    done = cli("size", "sg13_hv_nmos", "--l", "2u", "--id-per-w", "20", "--vds", "1", "--dir", str(square.parent))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    vov = math.sqrt(20 / (KP / 2 / 2e-6) / (1 + LAM))  # 20 uA/um = 20 A/m
    assert float(figures["vgs"]) == pytest.approx(VT0 + vov, abs=1e-3)
    assert float(figures["gm_id"]) == pytest.approx(2 / vov, rel=0.005)


def test_cli_errors_are_clear(tmp_path, square):
    done = cli("point", "sg13_hv_nmos", "--l", "2u", "--vgs", "1", "--vds", "1", "--dir", str(tmp_path / "none"))
    assert done.returncode == 1 and "not found" in done.stderr and "Traceback" not in done.stderr
    done = cli("point", "sg13_hv_nmos", "--l", "2u", "--vgs", "3", "--vds", "1", "--dir", str(square.parent))
    assert done.returncode == 1 and "off the table" in done.stderr and "Traceback" not in done.stderr
    done = cli("point", "nosuch", "--l", "2u", "--vgs", "1", "--vds", "1", "--dir", str(square.parent))
    assert done.returncode == 2 and "nosuch" in done.stderr
    done = cli("sweep", "--device", "nosuch", "--dir", str(tmp_path))
    assert done.returncode == 2 and "nosuch" in done.stderr
