# =============================================================================
# test_noise_shares.py  device groups of the integrated output noise
# =============================================================================

import math
from types import SimpleNamespace

import numpy as np
import pytest

from lowbq import bench, noise_shares
from lowbq.noise_shares import ShareError
from lowbq.rawfile import RawError

NFET = "msky130_fd_pr__nfet_01v8"
LVT = "msky130_fd_pr__nfet_01v8_lvt"
PFET = "msky130_fd_pr__pfet_01v8_lvt"
CELL = "xdut.xcore"

# Output noise power of each device total, in uV^2, with the group that it belongs to
DEVICES = [
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm1.{LVT}",        30.0, "pair"),
    (f"onoise_total.m.{CELL}.xsecond.xslice3.xm2.{LVT}",       10.0, "pair"),
    (f"onoise_total.m.{CELL}.xsecond.xslice3.xm5.{PFET}",      12.0, "load"),
    (f"onoise_total.m.{CELL}.xdamping.xslice1.xm6.{PFET}",      8.0, "load"),
    (f"onoise_total.m.{CELL}.xfeedbk.xslice2.xm7.{PFET}",       1.5, "cascode"),
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm8.{PFET}",        0.5, "cascode"),
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm3.{NFET}",       15.0, "tail"),
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm9.{NFET}",        5.0, "steering"),
    (f"onoise_total_r.{CELL}.xinput.xslice0.xr1a.x0.rbody",      6.0, "degeneration"),
    (f"onoise_total_r.{CELL}.xinput.xslice0.xr1a.x0.rhead",      2.0, "degeneration"),
    (f"onoise_total.m.{CELL}.xsecond.xm10.{NFET}",              2.0, "bias"),
    (f"onoise_total_r.{CELL}.xsecond.xr2.x0.rbody",             1.0, "bias"),
    (f"onoise_total.m.{CELL}.xdac.xmr[3].{NFET}",               0.5, "dac"),
    (f"onoise_total.m.{CELL}.xtune.xmc.{NFET}",                 0.5, "tune"),
    ("onoise_total_rsrcp",                                      3.0, "source"),
    ("onoise_total_rsrcn",                                      2.0, "source"),
    ("onoise_total_rvcm",                                       0.5, "source"),
    ("onoise_total_rtrim0",                                     0.5, "source"),
]
SHARES = {"pair": 40.0, "load": 20.0, "cascode": 2.0, "tail": 15.0, "degeneration": 8.0, "steering": 5.0,
          "bias": 3.0, "dac": 0.5, "tune": 0.5,
          "source": 6.0}

# Generators inside the devices and input-referred vectors, which must not be counted
PARTS = [
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm1.{LVT}.id",      25.0),
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm1.{LVT}.1overf",   5.0),
    (f"onoise_total.m.{CELL}.xdac.xmr[3].{NFET}.rbdb",           1.0),
    (f"onoise_total_r.{CELL}.xinput.xslice0.xr1a.x0.rbody_thermal", 6.0),
    ("onoise_total_rsrcp_thermal",                               3.0),
    ("inoise_total",                                           900.0),
    (f"inoise_total.m.{CELL}.xinput.xslice0.xm1.{LVT}",        400.0),
]


def write_noise2(path, entries, total=100.0, plotname="Integrated Noise"):
    """A binary raw file of noise2, each entry a name and its power in uV^2, stored as rms volts."""
    entries = list(entries) + ([("onoise_total", total)] if total is not None else [])
    header = ["Title: lowbq synthetic noise", "Date: today", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    header += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(entries)]
    header += ["Binary:", ""]
    values = np.array([math.sqrt(value) * 1e-6 if value >= 0 else -1e-6 for _, value in entries], dtype="<f8")
    path.write_bytes("\n".join(header).encode() + values.tobytes())
    return path


def entries(devices=DEVICES, parts=PARTS):
    return [(name, value) for name, value, *_ in parts[:1] + devices + parts[1:]]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_known_shares_of_every_group(tmp_path):
    shares = noise_shares.shares(write_noise2(tmp_path / "noise2.raw", entries()))
    assert list(shares) == list(noise_shares.GROUPS)
    assert shares == pytest.approx(SHARES, abs=1e-9)


def test_order_of_the_vectors_does_not_matter(tmp_path):
    forward = noise_shares.shares(write_noise2(tmp_path / "forward.raw", entries()))
    backward = noise_shares.shares(write_noise2(tmp_path / "backward.raw", entries()[::-1]))
    assert backward == pytest.approx(forward, abs=1e-9)
    assert forward["pair"] != pytest.approx(forward["load"], abs=1)


@pytest.mark.parametrize("name, group", [(name, group) for name, _, group in DEVICES])
def test_each_device_falls_in_its_group(name, group):
    assert noise_shares.group_of(noise_shares.parse(name)) == group


def test_figures_are_named_after_the_groups(tmp_path):
    figures = noise_shares.figures(write_noise2(tmp_path / "noise2.raw", entries()))
    assert figures["share_pair_pct"] == pytest.approx(40.0)
    assert figures["share_degeneration_pct"] == pytest.approx(8.0)
    assert set(figures) == {f"share_{group}_pct" for group in noise_shares.GROUPS}


@pytest.mark.parametrize("name, device", [
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm1.{LVT}.1overf",
     (("xdut", "xcore", "xinput", "xslice0", "xm1"), LVT, "1overf")),
    (f"onoise_total_r.{CELL}.xinput.xslice2.xr1.x0.rhead_thermal",
     (("xdut", "xcore", "xinput", "xslice2", "xr1", "x0"), "rhead", "thermal")),
    ("onoise_total_rvcm", ((), "rvcm", "")),
])
def test_names_split_into_device_and_generator(name, device):
    parsed = noise_shares.parse(name)
    assert (parsed.instances, parsed.element, parsed.part) == device


def test_sweep_keeps_device_integrals_only_when_asked():
    setup = SimpleNamespace(nominal=1e6)
    plain = bench.noise_analysis(setup, "spectrum.raw", "total.raw")
    assert plain[0] == "noise v(outp,outn) vinp dec 50 1k 1e+07"
    assert not any(line.endswith(" all") for line in plain)
    shared = bench.noise_analysis(setup, "spectrum.raw", "total.raw", "devices.raw")
    assert shared[0] == "noise v(outp,outn) vinp dec 50 1k 1e+07 1"
    assert shared[1:] == plain[1:] + ["write devices.raw all"]


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm29.{NFET}", "lowbq_gm_slice has no known device xm29"),
    (f"onoise_total.m.{CELL}.xtuner.xm1.{NFET}", "no known cell xtuner"),
    (f"onoise_total_r.{CELL}.rstray", "outside the cells of lowbq_core"),
    (f"onoise_total.m.{CELL}.xinput..xm1.{NFET}", "cannot read noise vector"),
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm1", "no element after its instances"),
    (f"onoise_total.m.{CELL}.xinput.xslice0.xm1.{LVT}.shot", "unknown generator 'shot'"),
    ("onoise_totalxyz", "cannot read noise vector"),
])
def test_unknown_or_garbled_device_fails(tmp_path, name, message):
    path = write_noise2(tmp_path / "noise2.raw", entries() + [(name, 1.0)])
    with pytest.raises(ShareError, match=message):
        noise_shares.shares(path)


def test_missing_total_fails(tmp_path):
    with pytest.raises(ShareError, match="holds no onoise_total"):
        noise_shares.shares(write_noise2(tmp_path / "noise2.raw", entries(), total=None))


def test_zero_total_fails(tmp_path):
    with pytest.raises(ShareError, match="is zero"):
        noise_shares.shares(write_noise2(tmp_path / "noise2.raw", entries(), total=0.0))


@pytest.mark.parametrize("total", [99.4, 100.6, 50.0, 200.0])
def test_groups_that_do_not_add_up_fail(tmp_path, total):
    with pytest.raises(ShareError, match="add up to"):
        noise_shares.shares(write_noise2(tmp_path / "noise2.raw", entries(), total=total))


@pytest.mark.parametrize("total", [99.6, 100.4])
def test_groups_within_half_a_percent_pass(tmp_path, total):
    shares = noise_shares.shares(write_noise2(tmp_path / "noise2.raw", entries(), total=total))
    assert shares["pair"] == pytest.approx(4000 / total, abs=1e-9)


def test_device_counted_twice_fails(tmp_path):
    doubled = entries() + [(f"onoise_total.m.{CELL}.xinput.xslice1.xm1.{LVT}", 30.0)]
    with pytest.raises(ShareError, match="add up to 130.00 %"):
        noise_shares.shares(write_noise2(tmp_path / "noise2.raw", doubled))


def test_generator_without_its_device_fails(tmp_path):
    orphan = entries() + [(f"onoise_total.m.{CELL}.xinput.xslice1.xm2.{LVT}.id", 0.0)]
    with pytest.raises(ShareError, match="generator of a device with no total"):
        noise_shares.shares(write_noise2(tmp_path / "noise2.raw", orphan))


def test_spectrum_plot_fails(tmp_path):
    path = write_noise2(tmp_path / "noise1.raw", entries(), plotname="Noise Spectral Density Curves")
    with pytest.raises(ShareError, match="not 'Integrated Noise'"):
        noise_shares.shares(path)


def test_negative_device_noise_fails(tmp_path):
    path = write_noise2(tmp_path / "noise2.raw", entries() + [(f"onoise_total.m.{CELL}.xsecond.xm11.{NFET}", -1.0)])
    with pytest.raises(ShareError, match="not a noise voltage"):
        noise_shares.shares(path)


def test_truncated_file_fails(tmp_path):
    path = write_noise2(tmp_path / "noise2.raw", entries())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawError, match="truncated"):
        noise_shares.shares(path)
