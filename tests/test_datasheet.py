# =============================================================================
# test_datasheet.py  readers, noise shares and trim sentences of the datasheet
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

LIMITS = {0: {"min": 240, "max": 260}, 2: {"min": 480, "max": 520}, 1: {"min": 960, "max": 1040}}
NOMINAL = {0: 250e3, 2: 500e3, 1: 1e6}


def searches(step, offsets):
    """f0 of every code, rising by step per code, with the nominal at code 5 plus an offset per corner and range."""
    return {(corner, rng): {code: NOMINAL[rng] * (1 + step * (code - 5 - offsets.get((corner, rng), 0)))
                            for code in range(16)}
            for corner in datasheet.CORNERS for rng in datasheet.ORDER}


def picked(found):
    return {corner: {rng: datasheet.trim.pick_code(found[(corner, rng)], NOMINAL[rng]) for rng in datasheet.ORDER}
            for corner in datasheet.CORNERS}


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def test_pins_run_on_over_continuation_lines():
    text = ".subckt lowbq inp inn rng\n+ rng1 vdd\n+ vss\nx1 a b c\n.ends lowbq\n"
    assert datasheet.subckt_pins(text, "lowbq") == ["inp", "inn", "rng", "rng1", "vdd", "vss"]


def test_where_of_a_sample_and_of_a_statistic():
    where = datasheet.parse_where("tt rng=2 sample 7", "values.csv:2")
    assert (where.corner, where.rng, where.sample) == ("tt", 2, 7)
    where = datasheet.parse_where("tt rng=0, 3sigma of 20 samples", "values.csv:3")
    assert (where.statistic, where.count) == ("3sigma", 20)


def test_open_item_by_row_key_and_by_bare_prefix():
    pending = {"lowbq:spec:tune_pm": "no tune deck", "f0_drift_tuned": "not measured", "crossings": "not rerun"}
    assert datasheet.pending_reason(pending, "lowbq", "tune_pm") == "no tune deck"
    assert datasheet.pending_reason(pending, "lowbq", "f0_drift_tuned_1m") == "not measured"
    assert datasheet.pending_reason(pending, "lowbq", "f0_drift_1m") is None
    assert datasheet.pending_reason(pending, "lowbq_gm", "tune_pm") is None


# -----------------------------------------------------------------------------
# Noise shares printed by the bench
# -----------------------------------------------------------------------------

SHARES = {"pair": 36.4, "load": 27.8, "cascode": 0.004, "tail": 20.9, "degeneration": 12.5, "steering": 0.1,
          "bias": 0.007, "dac": 2e-22, "source": 2.2}


def command_log(folder, shares=SHARES, vn_uv=57.5601, extra=()):
    lines = [f"vn_uv = {vn_uv}", "code = 6", *(f"share_{group}_pct = {value:.6g}" for group, value in shares.items()),
             *extra]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_shares_as_the_bench_printed_them(tmp_path):
    shares = datasheet.printed_shares(command_log(tmp_path), [57.5601])
    assert list(shares) == list(datasheet.noise_shares.GROUPS)
    assert shares == pytest.approx(SHARES, rel=1e-6)


def test_missing_share_fails(tmp_path):
    shares = {group: value for group, value in SHARES.items() if group != "degeneration"}
    with pytest.raises(datasheet.SourceError, match="no share_degeneration_pct"):
        datasheet.printed_shares(command_log(tmp_path, shares), [57.5601])


def test_shares_of_another_run_fail(tmp_path):
    with pytest.raises(datasheet.SourceError, match="gives vn_uv = 60.117, and the table 57.5601"):
        datasheet.printed_shares(command_log(tmp_path, vn_uv=60.117), [57.5601])


def test_share_printed_twice_fails(tmp_path):
    with pytest.raises(datasheet.SourceError, match="share_pair_pct is printed twice"):
        datasheet.printed_shares(command_log(tmp_path, extra=["share_pair_pct = 1"]), [57.5601])


def test_missing_command_log_fails(tmp_path):
    with pytest.raises(datasheet.SourceError, match="cannot read"):
        datasheet.printed_shares(tmp_path, [57.5601])


def test_noise_groups_of_the_datasheet_are_those_of_the_bench():
    assert list(datasheet.NOISE_GROUPS) == list(datasheet.noise_shares.GROUPS)


# -----------------------------------------------------------------------------
# One trim code for every range
# -----------------------------------------------------------------------------

def test_same_code_everywhere():
    found = searches(0.03, {})
    text = " ".join(datasheet.code_agreement(picked(found), found, LIMITS))
    assert "same in all three ranges at every corner" in text
    assert "tt (5), ss (5) and ff (5)" in text


def test_codes_one_apart_and_inside_the_limits():
    found = searches(0.03, {("ss", 1): 1})
    codes = picked(found)
    assert codes["ss"] == {0: 5, 2: 5, 1: 6}
    text = " ".join(datasheet.code_agreement(codes, found, LIMITS))
    assert "differ by at most one" in text
    assert "They agree at tt (5) and ff (5)" in text
    assert "one trim code serves every range" in text
    assert "3.0 % of nominal" in text


def test_codes_whose_borrowed_code_falls_outside_a_limit():
    found = searches(0.03, {("ff", 0): 3})
    text = " ".join(datasheet.code_agreement(picked(found), found, LIMITS))
    assert "differ by at most three" in text
    assert "outside the limit" in text
    assert "must be loaded whenever RNG or RNG1 changes" in text


@pytest.mark.parametrize("words, text", [(["a"], "a"), (["a", "b"], "a and b"), (["a", "b", "c"], "a, b and c")])
def test_join(words, text):
    assert datasheet.join(words) == text
