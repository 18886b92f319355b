# ==================================================================
# test_rawfile.py  raw reader on ngspice's own files
# ==================================================================


import numpy as np
import pytest

from lowbq.rawfile import RawError, read_raw

NAMES = ["v(outp)", "v(outn)", "v(inp_src)", "v(inn_src)"]

# Element values of cases/rlc.cir
R, L, C = 2.2e3, 1e-3, 200e-12


def rlc_response(freq):
    s = 2j * np.pi * freq
    return 1 / (1 + s * R * 2 * C + s * s * L * 2 * C)


def damaged(rlc, tmp_path, name, edit):
    path = tmp_path / name
    path.write_bytes(edit((rlc / name).read_bytes()))
    return path


# ------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------

def test_ac_binary_matches_circuit(rlc):
    raw = read_raw(rlc / "rlc_ac_binary.raw")
    assert raw.plotname == "AC Analysis"
    assert raw.variables == ["frequency"] + NAMES
    assert raw.types == ["frequency"] + ["voltage"] * 4

    freq = raw.vectors["frequency"].real
    assert len(freq) == 31
    assert freq[0] == pytest.approx(10e3, rel=1e-12)
    assert freq[-1] == pytest.approx(10e6, rel=1e-12)

    outp, outn, inp, inn = (raw.vectors[name] for name in NAMES)
    assert np.iscomplexobj(outp)
    np.testing.assert_allclose((outp - outn) / (inp - inn),
                               rlc_response(freq), rtol=1e-9)


def test_ac_ascii_matches_binary(rlc):
    binary_raw = read_raw(rlc / "rlc_ac_binary.raw")
    ascii_raw = read_raw(rlc / "rlc_ac_ascii.raw")
    assert ascii_raw.variables == binary_raw.variables
    for name in binary_raw.variables:
        np.testing.assert_allclose(ascii_raw.vectors[name],
                                   binary_raw.vectors[name],
                                   rtol=1e-14, atol=1e-15)


@pytest.mark.parametrize("name", ["rlc_dc_binary.raw", "rlc_dc_ascii.raw"])
def test_dc_real(rlc, name):
    raw = read_raw(rlc / name)
    assert raw.variables == ["v(v-sweep)"] + NAMES
    sweep = raw.vectors["v(v-sweep)"]
    assert not np.iscomplexobj(sweep)
    np.testing.assert_allclose(sweep, [0.8, 0.85, 0.9, 0.95, 1.0], rtol=1e-12)
    np.testing.assert_allclose(raw.vector("outp"), sweep, rtol=1e-12)
    np.testing.assert_allclose(raw.vector("outn"), 0.9, rtol=1e-12)


def test_name_spellings(rlc):
    raw = read_raw(rlc / "rlc_ac_binary.raw")
    assert raw.vector("outp") is raw.vectors["v(outp)"]
    assert raw.vector("V(OUTP)") is raw.vectors["v(outp)"]
    assert raw.vector("inn_src") is raw.vectors["v(inn_src)"]


# ------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------

def test_missing_vector(rlc):
    with pytest.raises(RawError,
                       match=r"rlc_ac_binary\.raw: no vector 'v\(outx\)'"):
        read_raw(rlc / "rlc_ac_binary.raw").vector("v(outx)")


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match=r"absent\.raw: cannot read"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("name", ["rlc_ac_binary.raw", "rlc_ac_ascii.raw",
                                  "rlc_dc_binary.raw", "rlc_dc_ascii.raw"])
def test_truncated_data(rlc, tmp_path, name):
    path = damaged(rlc, tmp_path, name, lambda data: data[:-40])
    with pytest.raises(RawError, match=rf"{name}: truncated, \d+ of \d+"):
        read_raw(path)


def test_truncated_header(rlc, tmp_path):
    path = damaged(rlc, tmp_path, "rlc_ac_binary.raw", lambda data: data[:200])
    with pytest.raises(RawError, match=r"truncated, header ends"):
        read_raw(path)


def test_garbled_point_count(rlc, tmp_path):
    path = damaged(rlc, tmp_path, "rlc_ac_binary.raw",
                   lambda data: data.replace(b"No. Points: 31",
                                             b"No. Points: 3x"))
    with pytest.raises(RawError, match=r"rlc_ac_binary\.raw: garbled"):
        read_raw(path)


def test_garbled_ascii_value(rlc, tmp_path):
    path = damaged(rlc, tmp_path, "rlc_ac_ascii.raw",
                   lambda data: data.replace(b"e+04,", b"e+0q,", 1))
    with pytest.raises(RawError, match=r"rlc_ac_ascii\.raw: garbled"):
        read_raw(path)


def test_variable_count_mismatch(rlc, tmp_path):
    path = damaged(rlc, tmp_path, "rlc_ac_binary.raw",
                   lambda data: data.replace(b"No. Variables: 5",
                                             b"No. Variables: 6"))
    with pytest.raises(RawError, match=r"garbled header"):
        read_raw(path)
