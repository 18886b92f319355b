# ==================================================================
# test_model.py  transconductor fit on synthetic block runs
# ==================================================================

import math

import numpy as np
import pytest

from lowbq.model import Fit, FitError, cubic, fit_runs, noise
from lowbq.rawfile import RawError

GM = 97e-6
K3 = 2.4
GOUT = 1.3e-6
CIN = 415e-15
COUT = 740e-15
IWHITE = 3.7e-24
IFLICKER = 1.2e-19
NOMINAL = 1e6

SWEEP = np.round(np.arange(-0.4, 0.4001, 0.005), 6)
FREQ = 10 * 10 ** (np.arange(121) / 20)


# ------------------------------------------------------------------
# Synthetic block runs
# ------------------------------------------------------------------

def saturating(vd, gm=GM, k3=K3):
    vl = 1 / math.sqrt(3 * k3)
    return gm * vl * np.tanh(vd / vl)


def write_raw(path, plot, names, columns, complex_values):
    kind = ["voltage" if name.startswith("v") else "current" for name in names]
    kind[0] = "frequency" if complex_values or plot == "Noise Spectral Density Curves" else "voltage"
    header = ["Title: lowbq synthetic block run",
              f"Plotname: {plot}",
              f"Flags: {'complex' if complex_values else 'real'}",
              f"No. Variables: {len(names)}",
              f"No. Points: {len(columns[0])}",
              "Variables:"]
    header += [f"\t{i}\t{name}\t{kind[i]}" for i, name in enumerate(names)]
    header += ["Binary:", ""]
    dtype = "<c16" if complex_values else "<f8"
    data = np.column_stack(columns).astype(dtype).tobytes()
    path.write_bytes("\n".join(header).encode() + data)


def write_block(folder, gm=GM, k3=K3, offset=0.0):
    """The four raw files of the block decks, for a cell with known parameters.

    Each output carries half the differential current, on top of a common
    current and an even-order term that the fit must ignore.
    """
    files = {name: folder / f"block_{name}.raw" for name in ("dc", "forward", "reverse", "noise")}
    omega = 2 * np.pi * FREQ

    half = saturating(SWEEP - offset, gm, k3)
    even = 5e-6 + 20e-6 * SWEEP ** 2
    write_raw(files["dc"], "DC transfer characteristic", ["v-sweep", "i(voutp)", "i(voutn)"],
              [SWEEP, even + half, even - half], False)

    forward = gm / (1 + 1j * FREQ / 200e6)
    y_in = 1j * omega * CIN
    write_raw(files["forward"], "AC Analysis", ["frequency", "i(voutp)", "i(voutn)", "i(vsensep)", "i(vsensen)"],
              [FREQ + 0j, forward, -forward, y_in / 2, -y_in / 2], True)

    y_out = GOUT + 1j * omega * COUT
    write_raw(files["reverse"], "AC Analysis", ["frequency", "i(voutp)", "i(voutn)"],
              [FREQ + 0j, -y_out / 2, y_out / 2], True)

    density = np.sqrt(IWHITE + IFLICKER / FREQ) / np.abs(forward)
    write_raw(files["noise"], "Noise Spectral Density Curves", ["frequency", "inoise_spectrum"],
              [FREQ, density], False)
    return files


# ------------------------------------------------------------------
# Cubic
# ------------------------------------------------------------------

def test_cubic_finds_known_gm_and_k3():
    gm, k3 = cubic(SWEEP, saturating(SWEEP))
    assert gm == pytest.approx(GM, rel=1e-3)
    assert k3 == pytest.approx(K3, rel=2e-2)


def test_cubic_ignores_offset_and_even_order():
    current = GM * SWEEP * (1 - K3 * SWEEP ** 2) + 3e-6 + 40e-6 * SWEEP ** 2
    gm, k3 = cubic(SWEEP, current)
    assert gm == pytest.approx(GM, rel=1e-6)
    assert k3 == pytest.approx(K3, rel=1e-6)


def test_cubic_scales_with_gm():
    gm, k3 = cubic(SWEEP, 2 * saturating(SWEEP))
    assert gm == pytest.approx(2 * GM, rel=1e-3)
    assert k3 == pytest.approx(K3, rel=2e-2)


def test_cubic_rejects_swapped_sign():
    with pytest.raises(FitError, match="swapped"):
        cubic(SWEEP, -saturating(SWEEP))


def test_cubic_rejects_short_sweep():
    short = SWEEP[np.abs(SWEEP) <= 0.05]
    with pytest.raises(FitError, match="does not cover"):
        cubic(short, saturating(short))


def test_cubic_rejects_unfinished_values():
    current = saturating(SWEEP)
    current[40] = np.nan
    with pytest.raises(FitError, match="not finite"):
        cubic(SWEEP, current)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def test_noise_finds_white_and_flicker():
    density = np.sqrt(IWHITE + IFLICKER / FREQ) / GM
    white, flicker = noise(FREQ, density, np.full(FREQ.size, GM))
    assert white == pytest.approx(IWHITE, rel=1e-6)
    assert flicker == pytest.approx(IFLICKER, rel=1e-6)


# ------------------------------------------------------------------
# Whole fit from raw files
# ------------------------------------------------------------------

def test_fit_recovers_every_parameter(tmp_path):
    fit = fit_runs(write_block(tmp_path), NOMINAL)
    assert fit.gm == pytest.approx(GM, rel=1e-3)
    assert fit.k3 == pytest.approx(K3, rel=2e-2)
    assert fit.gout == pytest.approx(GOUT, rel=1e-3)
    assert fit.cin == pytest.approx(CIN, rel=1e-3)
    assert fit.cout == pytest.approx(COUT, rel=1e-3)
    assert fit.iwhite == pytest.approx(IWHITE, rel=1e-2)
    assert fit.iflicker == pytest.approx(IFLICKER, rel=1e-2)


def test_fit_holds_through_an_offset(tmp_path):
    fit = fit_runs(write_block(tmp_path, offset=5e-3), NOMINAL)
    assert fit.gm == pytest.approx(GM, rel=5e-3)


def test_fit_rejects_swapped_outputs(tmp_path):
    with pytest.raises(FitError, match="swapped"):
        fit_runs(write_block(tmp_path, gm=-GM), NOMINAL)


def test_fit_fails_on_a_missing_run(tmp_path):
    files = write_block(tmp_path)
    files["noise"].unlink()
    with pytest.raises(FitError, match="does not exist"):
        fit_runs(files, NOMINAL)


def test_fit_fails_on_a_truncated_run(tmp_path):
    files = write_block(tmp_path)
    data = files["reverse"].read_bytes()
    files["reverse"].write_bytes(data[:len(data) - 100])
    with pytest.raises(RawError, match="truncated"):
        fit_runs(files, NOMINAL)


def test_fit_round_trips_through_its_file(tmp_path):
    fit = Fit(GM, K3, GOUT, CIN, COUT, IWHITE, IFLICKER)
    fit.save(tmp_path / "fit.json")
    assert Fit.load(tmp_path / "fit.json") == fit
    assert "gm=9.700000e-05" in fit.card()


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="holds no fit"):
        Fit.load(tmp_path / "fit.json")
