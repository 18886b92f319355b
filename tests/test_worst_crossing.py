# =============================================================================
# test_worst_crossing.py  pick of the least-margin crossing of each range
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import worst_crossing  # noqa: E402
from crossings_table import TableError  # noqa: E402

CROSSINGS = ["ss_hot", "ff_cold_low", "ss_passives_low", "ff_passives_high", "ff_hot_low"]
TRAILER = ("Not a sign-off. Schematic of lowbq_gm, lowbq_dac, lowbq_caps; "
           "runs in build/crossings/thd/spec")

# thd_dbc of each crossing, by range; every range has its own highest
THD = {
    0: {"ss_hot": -45.2, "ff_cold_low": -41.0, "ss_passives_low": -38.7, "ff_passives_high": -47.9, "ff_hot_low": -44.3},
    1: {"ss_hot": -60.1, "ff_cold_low": -52.6, "ss_passives_low": -52.8, "ff_passives_high": -63.1, "ff_hot_low": -58.4},
    2: {"ss_hot": -50.3, "ff_cold_low": -46.5, "ss_passives_low": -47.0, "ff_passives_high": -55.2, "ff_hot_low": -45.9},
}
PICKS = {0: "ss_passives_low", 1: "ff_cold_low", 2: "ff_hot_low"}


def result(crossing, rng, value):
    return f"thd {crossing} rng={rng}.0: thd_dbc={value}, code=3"


def write_log(path, thd=THD, order=CROSSINGS, extra=()):
    lines = [result(crossing, rng, values[crossing]) for rng, values in thd.items() for crossing in order
             if crossing in values]
    lines += [f"row thd_250k, missed on the schematic: {THD[0]['ss_passives_low']} dBc (at most -40) "
              f"at ss_passives_low rng=0.0", *extra, TRAILER]
    path.write_text("\n".join(lines) + "\n")
    return path


def pick(path):
    return subprocess.run([sys.executable, str(SCRIPTS / "worst_crossing.py"), str(path)],
                          capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Picks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [CROSSINGS, CROSSINGS[::-1]])
def test_highest_thd_of_each_range(tmp_path, order):
    done = pick(write_log(tmp_path / "thd.log", order=order))
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == [f"{rng}:{crossing}" for rng, crossing in PICKS.items()]


def test_unequal_values_in_both_orders():
    first = {"ss_hot": -50.0, "ff_cold_low": -42.0}
    second = {"ss_hot": -42.0, "ff_cold_low": -50.0}
    for values, crossing in [(first, "ff_cold_low"), (second, "ss_hot")]:
        rows = [{"crossing": name, "rng": "0", "samples": "", "figure": "thd_dbc", "least": str(value),
                 "greatest": str(value)} for name, value in values.items()]
        picks = worst_crossing.worst_crossings(rows, "thd_dbc", ["ss_hot", "ff_cold_low"], ranges=(0,))
        assert picks == {0: crossing}


def test_tie_takes_the_first_crossing_of_the_configuration():
    rows = [{"crossing": name, "rng": "1", "samples": "", "figure": "thd_dbc", "least": "-45", "greatest": "-45"}
            for name in ("ff_cold_low", "ss_hot")]
    assert worst_crossing.worst_crossings(rows, "thd_dbc", ["ss_hot", "ff_cold_low"], ranges=(1,)) == {1: "ss_hot"}


def test_spread_is_judged_by_its_greatest_value():
    rows = [{"crossing": "ss_hot", "rng": "2", "samples": "", "figure": "thd_dbc", "least": "-60", "greatest": "-40"},
            {"crossing": "ff_cold_low", "rng": "2", "samples": "", "figure": "thd_dbc", "least": "-45", "greatest": "-45"}]
    assert worst_crossing.worst_crossings(rows, "thd_dbc", ["ss_hot", "ff_cold_low"], ranges=(2,)) == {2: "ss_hot"}


# -----------------------------------------------------------------------------
# Logs that must fail
# -----------------------------------------------------------------------------

def assert_fails(done, message):
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_missing_log(tmp_path):
    assert_fails(pick(tmp_path / "thd.log"), "cannot read")


def test_garbled_line(tmp_path):
    path = write_log(tmp_path / "thd.log", extra=["thd ff_hot_low rng=1.0 thd_dbc -50"])
    assert_fails(pick(path), "not a result line")


def test_garbled_value(tmp_path):
    thd = {rng: dict(values) for rng, values in THD.items()}
    thd[2]["ss_hot"] = "nan"
    assert_fails(pick(write_log(tmp_path / "thd.log", thd=thd)), "thd_dbc is nan")


def test_missing_crossing(tmp_path):
    thd = {rng: dict(values) for rng, values in THD.items()}
    del thd[1]["ff_cold_low"]
    assert_fails(pick(write_log(tmp_path / "thd.log", thd=thd)), "no thd_dbc at rng=1 for ff_cold_low")


def test_missing_range(tmp_path):
    thd = {rng: values for rng, values in THD.items() if rng != 2}
    assert_fails(pick(write_log(tmp_path / "thd.log", thd=thd)), "no thd_dbc at rng=2")


def test_repeated_result(tmp_path):
    path = write_log(tmp_path / "thd.log", extra=[result("ss_hot", 0, -60.0)])
    assert_fails(pick(path), "appears twice")


def test_empty_log(tmp_path):
    path = tmp_path / "thd.log"
    path.write_text("")
    assert_fails(pick(path), "holds no result line")


def test_rows_of_another_figure_only():
    rows = [{"crossing": "ss_hot", "rng": "0", "samples": "", "figure": "code", "least": "3", "greatest": "3"}]
    with pytest.raises(TableError, match="no thd_dbc at rng=0 for ss_hot"):
        worst_crossing.worst_crossings(rows, "thd_dbc", ["ss_hot"], ranges=(0,))


# -----------------------------------------------------------------------------
# Mode of the crossings' ac run
# -----------------------------------------------------------------------------

def test_fixed_reference_mode_is_read():
    from crossings_table import parse_where
    assert parse_where("ss_hot rng=1.0 temp=-40 tune=0.0", CROSSINGS, "ac.log:1") == ("ss_hot", "1", "-40", "", False)


def test_tuning_mode_fails():
    from crossings_table import parse_where
    with pytest.raises(TableError, match="tune is 1"):
        parse_where("ss_hot rng=1.0 temp=-40 tune=1", CROSSINGS, "ac.log:1")
