# ==================================================================
# test_trim.py  f0 finder, code picker, range tracking and command line
# ==================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lowbq.rawfile import RawError, read_raw
from lowbq.trim import TrimError, TrimResult, f0_from_response, pick_code, search, tracking

ROOT = Path(__file__).resolve().parents[1]
OUT = ("v(outp)", "v(outn)")
INP = ("v(inp_src)", "v(inn_src)")
FREQ = 1e3 * 10 ** (np.arange(101) / 20)

# f0 of each code in a synthetic search, not monotonic on purpose
SEARCH_F0 = {code: 222e3 + 4.1e3 * code for code in range(16)}
SEARCH_F0[3], SEARCH_F0[12] = SEARCH_F0[12], SEARCH_F0[3]
NOMINAL = 250e3


# ------------------------------------------------------------------
# Synthetic raw files
# ------------------------------------------------------------------

def butterworth(freq, f0):
    s = 1j * freq / f0
    return 1 / (s * s + np.sqrt(2) * s + 1)


def write_response(path, f0, freq=FREQ):
    """Binary AC raw file in ngspice's layout, plain node names."""
    h = butterworth(freq, f0)
    common = 0.3 / (1 + 1j * freq / 2e6)
    columns = [freq + 0j, 0.5 * h + common, -0.5 * h + common,
               np.full(len(freq), 0.5 + 0j), np.full(len(freq), -0.5 + 0j)]
    names = ["frequency", "outp", "outn", "inp_src", "inn_src"]
    header = ["Title: lowbq synthetic Butterworth response",
              "Plotname: AC Analysis",
              "Flags: complex",
              f"No. Variables: {len(names)}",
              f"No. Points: {len(freq)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\t{'frequency' if i == 0 else 'voltage'}"
               for i, name in enumerate(names)]
    header += ["Binary:", ""]
    data = np.column_stack(columns).astype("<c16").tobytes()
    path.write_bytes("\n".join(header).encode() + data)


def write_search(folder, order=range(16)):
    folder.mkdir()
    for code in order:
        write_response(folder / f"trim_code{code:02d}.raw", SEARCH_F0[code])
    return folder


def response(raw, out=OUT, inp=INP):
    outp, outn, inp_p, inp_n = (raw.vector(name) for name in out + inp)
    return raw.vector("frequency").real, (outp - outn) / (inp_p - inp_n)


def run_cli(folder, *names):
    command = [sys.executable, "-m", "lowbq.trim", str(folder),
               "--nominal", str(NOMINAL),
               "--out", ",".join(names[:2] or OUT),
               "--in", ",".join(names[2:] or INP)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------
# f0 finder
# ------------------------------------------------------------------

@pytest.mark.parametrize("f0", [250e3, 1e6])
def test_butterworth_f0(tmp_path, f0):
    path = tmp_path / "response.raw"
    write_response(path, f0)
    assert f0_from_response(*response(read_raw(path))) == pytest.approx(
        f0, rel=1e-3)


def test_swapped_output_fails(tmp_path):
    # With the pair swapped the phase runs from +180 to 0 deg, so the
    # finder must fail rather than report the +90 deg point.
    path = tmp_path / "response.raw"
    write_response(path, 250e3)
    with pytest.raises(TrimError, match=r"never crosses -90 deg"):
        f0_from_response(*response(read_raw(path), out=OUT[::-1]))


def test_rlc_from_ngspice(rlc):
    # Element values of cases/rlc.cir, output across C seen as 2C per side
    inductance, capacitance = 1e-3, 200e-12
    f0 = 1 / (2 * np.pi * np.sqrt(inductance * 2 * capacitance))
    raw = read_raw(rlc / "rlc_ac_binary.raw")
    assert f0_from_response(*response(raw)) == pytest.approx(f0, rel=1e-3)


def test_first_crossing_wins():
    # A zero pair lifts the phase back above -90 deg near 2.5 MHz and a
    # second pole pair pulls it through again near 20 MHz.
    h = (butterworth(FREQ, 250e3) * (1 + 1j * FREQ / 2.5e6) ** 2
         * butterworth(FREQ, 25e6))
    assert 250e3 < f0_from_response(FREQ, h) < 400e3


def test_too_few_points(tmp_path):
    path = tmp_path / "response.raw"
    write_response(path, 250e3, freq=np.geomspace(1e4, 1e7, 5))
    with pytest.raises(TrimError, match=r"too few points, 5"):
        f0_from_response(*response(read_raw(path)))


def test_sweep_ending_early(tmp_path):
    path = tmp_path / "response.raw"
    write_response(path, 250e3, freq=FREQ[:40])
    with pytest.raises(TrimError, match=r"never crosses -90 deg"):
        f0_from_response(*response(read_raw(path)))


# ------------------------------------------------------------------
# Code picker
# ------------------------------------------------------------------

@pytest.mark.parametrize("nominal, code", [(244e3, 1), (250e3, 2)])
def test_pick_nearest(nominal, code):
    f0_by_code = {0: 200e3, 1: 230e3, 2: 262e3, 3: 290e3}
    reversed_order = dict(reversed(f0_by_code.items()))
    assert pick_code(f0_by_code, nominal) == code
    assert pick_code(reversed_order, nominal) == code


def test_pick_tie_takes_lower_code():
    assert pick_code({3: 240e3, 5: 260e3}, 250e3) == 3
    assert pick_code({5: 260e3, 3: 240e3}, 250e3) == 3


# ------------------------------------------------------------------
# Search and command line
# ------------------------------------------------------------------

def test_search_either_file_order(tmp_path):
    forward = search(write_search(tmp_path / "forward"), NOMINAL, OUT, INP)
    backward = search(write_search(tmp_path / "backward", range(15, -1, -1)),
                      NOMINAL, OUT, INP)
    assert forward.code == backward.code == 7
    assert forward.f0_by_code == backward.f0_by_code
    for code, f0 in SEARCH_F0.items():
        assert forward.f0_by_code[code] == pytest.approx(f0, rel=1e-3)


def test_cli_figures(tmp_path):
    result = run_cli(write_search(tmp_path / "search"), "outp", "outn")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["code", "f0_khz", "f0_untrimmed_khz",
                             "f0_code0_khz", "f0_code15_khz"]
    assert figures["code"] == "7"
    for name, code in [("f0_khz", 7), ("f0_untrimmed_khz", 8),
                       ("f0_code0_khz", 0), ("f0_code15_khz", 15)]:
        assert float(figures[name]) == pytest.approx(SEARCH_F0[code] / 1e3,
                                                     rel=1e-3)


def test_table_of_every_code(tmp_path):
    lines = search(write_search(tmp_path / "search"), NOMINAL, OUT, INP).table()
    assert lines[0].split() == ["code", "f0", "(kHz)", "error", "(%)"]
    assert len(lines) == 17
    for code, line in enumerate(lines[1:]):
        words = line.split()
        assert int(words[0]) == code
        assert float(words[1]) == pytest.approx(SEARCH_F0[code] / 1e3, abs=0.2)
        assert float(words[2]) == pytest.approx(100 * (SEARCH_F0[code] / NOMINAL - 1), abs=0.1)
        assert words[3:] == (["picked"] if code == 7 else [])


def test_table_columns():
    result = TrimResult(1, 1e6, {0: 811.797e3, 1: 1008.6e3, 2: 1231.787e3})
    assert result.table() == ["code  f0 (kHz)  error (%)",
                              "   0   811.797     -18.82",
                              "   1  1008.600      +0.86  picked",
                              "   2  1231.787     +23.18"]


def test_missing_file(tmp_path):
    folder = write_search(tmp_path / "search")
    (folder / "trim_code11.raw").unlink()
    with pytest.raises(RawError, match=r"trim_code11\.raw: cannot read"):
        search(folder, NOMINAL, OUT, INP)
    result = run_cli(folder)
    assert result.returncode != 0
    assert "trim_code11.raw" in result.stderr
    assert " = " not in result.stdout


def test_truncated_file(tmp_path):
    folder = write_search(tmp_path / "search")
    path = folder / "trim_code05.raw"
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(RawError, match=r"trim_code05\.raw: truncated"):
        search(folder, NOMINAL, OUT, INP)
    result = run_cli(folder)
    assert result.returncode != 0
    assert "trim_code05.raw: truncated" in result.stderr
    assert " = " not in result.stdout


def test_missing_vector(tmp_path):
    folder = write_search(tmp_path / "search")
    with pytest.raises(RawError, match=r"trim_code00\.raw: no vector"):
        search(folder, NOMINAL, ("outp", "outx"), INP)


def test_swapped_output_search_fails(tmp_path):
    folder = write_search(tmp_path / "search")
    with pytest.raises(TrimError, match=r"trim_code00\.raw: phase never"):
        search(folder, NOMINAL, OUT[::-1], INP)


# ------------------------------------------------------------------
# Range tracking
# ------------------------------------------------------------------

def write_ranges(folder, f0_500k, f0_1m):
    paths = folder / "track_500k.raw", folder / "track_1m.raw"
    write_response(paths[0], f0_500k)
    write_response(paths[1], f0_1m)
    return paths


# f0 of the 250 kHz search, of the 500 kHz and 1 MHz ranges, and the
# two errors; a factor of 2, a swapped ratio or the nominal in place of
# the search's f0 each moves an error by a whole percent or more
@pytest.mark.parametrize("f0_250k, f0_500k, f0_1m, track_500k, track_1m", [
    (250e3, 506e3, 972e3, 1.2, -2.8),
    (243e3, 492e3, 950e3, 1.2346, -2.2634),
])
def test_tracking_known_answers(tmp_path, f0_250k, f0_500k, f0_1m,
                                track_500k, track_1m):
    figures = tracking(f0_250k, *write_ranges(tmp_path, f0_500k, f0_1m),
                       OUT, INP)
    assert list(figures) == ["track_500k_pct", "track_1m_pct",
                             "f0_500k_khz", "f0_1m_khz"]
    assert figures["track_500k_pct"] == pytest.approx(track_500k, abs=0.02)
    assert figures["track_1m_pct"] == pytest.approx(track_1m, abs=0.02)
    assert figures["f0_500k_khz"] == pytest.approx(f0_500k / 1e3, rel=1e-3)
    assert figures["f0_1m_khz"] == pytest.approx(f0_1m / 1e3, rel=1e-3)


def test_tracking_swapped_files(tmp_path):
    raw_500k, raw_1m = write_ranges(tmp_path, 506e3, 972e3)
    figures = tracking(250e3, raw_1m, raw_500k, OUT, INP)
    assert figures["track_500k_pct"] == pytest.approx(94.4, abs=0.1)
    assert figures["track_1m_pct"] == pytest.approx(-49.4, abs=0.1)


def test_tracking_missing_file(tmp_path):
    raw_500k, raw_1m = write_ranges(tmp_path, 506e3, 972e3)
    raw_1m.unlink()
    with pytest.raises(RawError, match=r"track_1m\.raw: cannot read"):
        tracking(250e3, raw_500k, raw_1m, OUT, INP)


def test_tracking_truncated_file(tmp_path):
    raw_500k, raw_1m = write_ranges(tmp_path, 506e3, 972e3)
    raw_500k.write_bytes(raw_500k.read_bytes()[:-40])
    with pytest.raises(RawError, match=r"track_500k\.raw: truncated"):
        tracking(250e3, raw_500k, raw_1m, OUT, INP)


def test_tracking_garbled_file(tmp_path):
    raw_500k, raw_1m = write_ranges(tmp_path, 506e3, 972e3)
    raw_1m.write_bytes(b"Title: lowbq\nNo. Variables: two\nBinary:\n")
    with pytest.raises(RawError, match=r"track_1m\.raw"):
        tracking(250e3, raw_500k, raw_1m, OUT, INP)


def test_tracking_swapped_output(tmp_path):
    raw_500k, raw_1m = write_ranges(tmp_path, 506e3, 972e3)
    with pytest.raises(TrimError, match=r"track_500k\.raw: phase never"):
        tracking(250e3, raw_500k, raw_1m, OUT[::-1], INP)


@pytest.mark.parametrize("f0_250k", [0.0, -250e3, float("nan")])
def test_tracking_needs_a_positive_f0(tmp_path, f0_250k):
    with pytest.raises(TrimError, match=r"not a positive frequency"):
        tracking(f0_250k, *write_ranges(tmp_path, 506e3, 972e3), OUT, INP)
