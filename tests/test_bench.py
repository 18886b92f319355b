# =============================================================================
# test_bench.py  range table and the refusals of the bench setup
# =============================================================================

import pytest

from lowbq import bench


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_RNG": "1"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# -----------------------------------------------------------------------------
# Ranges
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, rng, nominal", [("0", 0, 250e3), ("1", 1, 1e6), ("1.0", 1, 1e6), ("2.0", 2, 500e3)])
def test_range_and_its_nominal(tmp_path, text, rng, nominal):
    setup = bench.Setup(environment(tmp_path, SIGNOFF_RNG=text))
    assert setup.rng == rng
    assert setup.nominal == nominal


def test_pin_levels_of_each_range():
    levels = {rng: entry.levels for rng, entry in bench.RANGES.items()}
    assert levels == {0: (0, 0), 1: (1, 0), 2: (0, 1)}


def test_range_sources_drive_both_pins(tmp_path):
    setup = bench.Setup(environment(tmp_path))
    assert bench.range_sources(setup, 2) == ["vrng rngsrc 0 dc 0", "vrng1 rng1src 0 dc 1.8"]
    assert bench.range_sources(setup, 1) == ["vrng rngsrc 0 dc 1.8", "vrng1 rng1src 0 dc 0"]


@pytest.mark.parametrize("text", ["3", "-1", "1.5", "fast"])
def test_unknown_range_is_refused(tmp_path, text):
    with pytest.raises(bench.BenchError, match="rng is"):
        bench.Setup(environment(tmp_path, SIGNOFF_RNG=text))


# -----------------------------------------------------------------------------
# Tuning
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [None, "0", "0.0"])
def test_tune_zero_runs(tmp_path, text):
    assert bench.Setup(environment(tmp_path, SIGNOFF_TUNE=text)).tune == 0


@pytest.mark.parametrize("text", ["1", "1.0"])
def test_tune_one_runs(tmp_path, text):
    assert bench.Setup(environment(tmp_path, SIGNOFF_TUNE=text)).tune == 1


@pytest.mark.parametrize("text", ["2", "-1", "0.5", "loop"])
def test_unknown_tune_is_refused(tmp_path, text):
    with pytest.raises(bench.BenchError, match="tune is"):
        bench.Setup(environment(tmp_path, SIGNOFF_TUNE=text))


def test_tune_source_follows_the_mode(tmp_path):
    setup = bench.Setup(environment(tmp_path, SIGNOFF_TUNE="1"))
    assert bench.tune_source(setup) == ["vtune tunesrc 0 dc 1.8"]
    assert bench.tune_source(setup, 0) == ["vtune tunesrc 0 dc 0"]


def test_refusal_exits_non_zero_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    for name, value in environment(tmp_path, SIGNOFF_TUNE="2.0").items():
        monkeypatch.setenv(name, value)

    def main():
        bench.report({"f0_khz": 500.0, "code": bench.Setup().rng})

    with pytest.raises(SystemExit) as stop:
        bench.guard(main)
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "tune is 2; it takes 0 (iref), 1 (tuning loop)" in err
