# =============================================================================
# test_psrr.py  supply rejection read from AC raw files
# =============================================================================

import math

import numpy as np
import pytest

from lowbq import bench
from lowbq.measure import MeasureError, rejection_db
from lowbq.rawfile import RawError

FREQ = 1e3 * 10 ** (np.arange(149) / 37)
AT = (100e3, 1e6)
RIPPLE = 0.5


def common(freq):
    """0.01 with a pole at 1 MHz: 40.043 dB of rejection at 100 kHz and 43.010 dB at 1 MHz."""
    return 0.01 / (1 + 1j * freq / 1e6)


def differential(freq):
    """2e-3 with a zero at 1 MHz: 53.936 dB at 100 kHz and 50.969 dB at 1 MHz."""
    return 2e-3 * (1 + 1j * freq / 1e6)


def write_ac(path, freq=FREQ, names=("frequency", "v(outp)", "v(outn)", "v(vdd)"), cut=0, scale="frequency",
             dm=differential):
    """A complex binary raw file in ngspice's layout, ripple RIPPLE on vdd."""
    supply = np.full(freq.size, RIPPLE + 0j)
    columns = {"frequency": freq + 0j, "v(vdd)": supply,
               "v(outp)": supply * (common(freq) + dm(freq) / 2),
               "v(outn)": supply * (common(freq) - dm(freq) / 2)}
    header = ["Title: lowbq synthetic supply response", "Plotname: AC Analysis", "Flags: complex",
              f"No. Variables: {len(names)}", f"No. Points: {freq.size}", "Variables:"]
    header += [f"\t{i}\t{name}\t{scale if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    header += ["Binary:", ""]
    data = np.column_stack([columns[name] for name in names]).astype("<c16").tobytes()
    path.write_bytes("\n".join(header).encode() + data[:len(data) - cut])
    return path


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_known_rejection_at_both_frequencies(tmp_path):
    figures = bench.supply_rejection(write_ac(tmp_path / "psrr.raw"), AT)
    assert figures["psrr_cm_db"] == pytest.approx([40 + 10 * math.log10(1.01), 40 + 10 * math.log10(2)], abs=0.01)
    assert figures["psrr_dm_db"] == pytest.approx([53.979 - 10 * math.log10(1.01), 53.979 - 10 * math.log10(2)],
                                                  abs=0.01)


def test_values_follow_the_order_asked(tmp_path):
    path = write_ac(tmp_path / "psrr.raw")
    forward = bench.supply_rejection(path, AT)
    backward = bench.supply_rejection(path, AT[::-1])
    for name in forward:
        assert forward[name][0] != pytest.approx(forward[name][1], abs=1)
        assert backward[name] == forward[name][::-1]


def test_rejection_is_positive_and_read_against_the_supply():
    freq = np.geomspace(1e3, 1e7, 41)
    assert rejection_db(freq, np.full(41, 1e-3), np.full(41, 1.0), [1e5]) == pytest.approx([60.0])
    assert rejection_db(freq, np.full(41, 1e-3), np.full(41, 2.0), [1e5]) == pytest.approx([66.0206])


def test_balanced_output_reads_at_the_floor(tmp_path):
    figures = bench.supply_rejection(write_ac(tmp_path / "psrr.raw", dm=lambda freq: 0 * freq), AT)
    assert figures["psrr_dm_db"] == pytest.approx([200.0, 200.0])


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        bench.supply_rejection(tmp_path / "absent.raw", AT)


def test_missing_supply_vector_fails(tmp_path):
    path = write_ac(tmp_path / "psrr.raw", names=("frequency", "v(outp)", "v(outn)"))
    with pytest.raises(RawError, match=r"no vector 'v\(vdd\)'"):
        bench.supply_rejection(path, AT)


def test_truncated_file_fails(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        bench.supply_rejection(write_ac(tmp_path / "psrr.raw", cut=40), AT)


def test_transient_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not frequency"):
        bench.supply_rejection(write_ac(tmp_path / "psrr.raw", scale="time"), AT)


def test_sweep_that_stops_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the sweep"):
        bench.supply_rejection(write_ac(tmp_path / "psrr.raw", freq=FREQ[:100]), AT)


def test_dead_supply_fails():
    freq = np.geomspace(1e3, 1e7, 41)
    with pytest.raises(MeasureError, match="no AC signal"):
        rejection_db(freq, np.full(41, 1e-3), np.zeros(41), [1e5])


def test_not_finite_response_fails():
    freq = np.geomspace(1e3, 1e7, 41)
    output = np.full(41, 1e-3 + 0j)
    output[20] = complex(math.nan, 0)
    with pytest.raises(MeasureError, match="not finite"):
        rejection_db(freq, output, np.ones(41), [1e5])
