# =============================================================================
# test_worst_crossing.py  least-margin crossings and the crossings' logs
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
# Crossing and temperature nearest a limit of f0_drift_tuned
# -----------------------------------------------------------------------------

TEMPS = (-40, 125)
OWN_TEMP = {"ss_hot": 125, "ff_cold_low": -40, "ss_passives_low": -40, "ff_passives_high": 125, "ff_hot_low": 125}


def drift_values(changes=()):
    """f0_drift_pct by crossing, range and temperature, at least 1.7 % inside +3 and -6 %."""
    values = {(crossing, rng, temp): (1.2 if temp < 0 else -4.1) + 0.01 * rng
              for crossing in CROSSINGS for rng in (0, 1, 2) for temp in TEMPS}
    values.update(changes)
    return values


def drift_log(path, values, tune="1.0", extra=()):
    """A log of the tuned ac run: each range at the crossing's own temperature, then at both of the rows'."""
    lines = []
    for crossing in CROSSINGS:
        for rng in (0, 1, 2):
            own = values.get((crossing, rng, OWN_TEMP[crossing]))
            if own is not None:
                lines.append(f"ac {crossing} rng={rng}.0 tune={tune}: gain_f0_db=-3.2, f0_drift_pct={own}, code=5")
    for (crossing, rng, temp), value in values.items():
        lines.append(f"ac {crossing} rng={rng}.0 temp={temp} tune={tune}: gain_f0_db=-3.2, f0_drift_pct={value}, "
                     f"code=5")
    lines += [*extra, "Not a sign-off. Schematic of lowbq_dac, lowbq_caps, lowbq_tune; "
                      "runs in build/crossings/ac_tuned/spec"]
    path.write_text("\n".join(lines) + "\n")
    return path


def pick_tuned(path, row="f0_drift_tuned", ranges=()):
    return subprocess.run([sys.executable, str(SCRIPTS / "worst_crossing.py"), str(path), "--row", row,
                           *(f"--rng={rng}" for rng in ranges)], capture_output=True, text=True)


def window_rows(values):
    return [{"crossing": crossing, "rng": str(rng), "temp": str(temp), "tune": "1", "samples": "",
             "figure": "f0_drift_pct", "least": str(value), "greatest": str(value)}
            for (crossing, rng, temp), value in values.items()]


@pytest.mark.parametrize("changes, expected", [
    ({("ff_passives_high", 2, 125): -5.2}, "ff_passives_high:125"),
    ({("ss_passives_low", 0, -40): 2.4}, "ss_passives_low:-40"),
    ({("ff_cold_low", 1, 125): -6.3, ("ss_hot", 1, -40): 2.9}, "ff_cold_low:125"),
    ({("ss_hot", 0, -40): 3.4, ("ff_hot_low", 2, 125): -6.1}, "ss_hot:-40"),
])
def test_nearest_to_either_limit(tmp_path, changes, expected):
    done = pick_tuned(drift_log(tmp_path / "ac_tuned.log", drift_values(changes)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == [expected]


def test_one_range_alone(tmp_path):
    values = drift_values({("ss_hot", 2, 125): -5.5, ("ff_passives_high", 1, -40): 2.3})
    path = drift_log(tmp_path / "ac_tuned.log", values)
    assert pick_tuned(path).stdout.split() == ["ss_hot:125"]
    done = pick_tuned(path, ranges=[1])
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["ff_passives_high:-40"]


def test_margin_is_negative_outside_the_window():
    rows = window_rows(drift_values({("ff_hot_low", 1, 125): -7.0}))
    row, margin = worst_crossing.nearest_to_window(rows, "f0_drift_pct", CROSSINGS, -6, 3, temps=TEMPS, tune="1")
    assert (row["crossing"], row["rng"], row["temp"]) == ("ff_hot_low", "1", "125")
    assert margin == pytest.approx(-1.0)


def test_window_tie_takes_the_first_crossing_of_the_configuration():
    rows = window_rows(drift_values({("ff_hot_low", 1, 125): -5.0, ("ff_cold_low", 2, -40): 2.0}))
    row, margin = worst_crossing.nearest_to_window(rows, "f0_drift_pct", CROSSINGS, -6, 3, temps=TEMPS)
    assert row["crossing"] == "ff_cold_low"
    assert margin == pytest.approx(1.0)


def test_window_spread_is_judged_by_both_ends():
    rows = [{"crossing": "ss_hot", "rng": "1", "temp": "", "tune": "1", "samples": "", "figure": "f0_drift_pct",
             "least": "-5.5", "greatest": "2.0"},
            {"crossing": "ff_cold_low", "rng": "1", "temp": "", "tune": "1", "samples": "", "figure": "f0_drift_pct",
             "least": "-1.0", "greatest": "2.8"}]
    row, margin = worst_crossing.nearest_to_window(rows, "f0_drift_pct", ["ss_hot", "ff_cold_low"], -6, 3, ranges=(1,))
    assert row["crossing"] == "ff_cold_low"
    assert margin == pytest.approx(0.2)


def test_one_sided_window():
    rows = window_rows({("ss_hot", 0, 125): -3.0, ("ff_cold_low", 0, 125): 40.0})
    row, _ = worst_crossing.nearest_to_window(rows, "f0_drift_pct", ["ss_hot", "ff_cold_low"], None, 45, ranges=(0,))
    assert row["crossing"] == "ff_cold_low"


def test_result_without_temperature(tmp_path):
    from crossings_table import read_log
    path = tmp_path / "ac_tuned.log"
    drift = {crossing: -5.9 if crossing == "ff_cold_low" else 0.0 for crossing in CROSSINGS}
    path.write_text("".join(f"ac {crossing} rng={rng}.0 tune=1.0: f0_drift_pct={drift[crossing]}\n"
                            for crossing in CROSSINGS for rng in (0, 1, 2)))
    rows = read_log(path, "ac_tuned", "ac", CROSSINGS, {})
    row, margin = worst_crossing.nearest_to_window(rows, "f0_drift_pct", CROSSINGS, -6, 3, tune="1")
    assert (row["crossing"], row["rng"], row["temp"]) == ("ff_cold_low", "0", "")
    assert margin == pytest.approx(0.1)


def test_own_temperature_is_printed_for_a_result_without_one(tmp_path):
    values = drift_values({("ff_passives_high", 2, 125): -5.2})
    path = drift_log(tmp_path / "ac_tuned.log", values)
    assert path.read_text().index("ff_passives_high rng=2.0 tune=1.0") < path.read_text().index(
        "ff_passives_high rng=2.0 temp=125")
    done = pick_tuned(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["ff_passives_high:125"]


def test_window_needs_a_limit():
    with pytest.raises(TableError, match="no limit"):
        worst_crossing.nearest_to_window(window_rows(drift_values()), "f0_drift_pct", CROSSINGS, None, None)


# -----------------------------------------------------------------------------
# Tuned drift logs that must fail
# -----------------------------------------------------------------------------

def test_missing_temperature(tmp_path):
    values = drift_values()
    del values[("ss_passives_low", 2, -40)]
    assert_fails(pick_tuned(drift_log(tmp_path / "ac_tuned.log", values)),
                 "no f0_drift_pct at ss_passives_low rng=2 temp=-40")


def test_fixed_reference_log_is_refused(tmp_path):
    assert_fails(pick_tuned(drift_log(tmp_path / "ac.log", drift_values(), tune="0.0")), "not a result of tune=1")


def test_temperature_outside_the_row(tmp_path):
    path = drift_log(tmp_path / "ac_tuned.log", drift_values(),
                     extra=["ac ss_hot rng=1.0 temp=27 tune=1.0: f0_drift_pct=0"])
    assert_fails(pick_tuned(path), "not a result at -40, 125 C")


def test_garbled_drift(tmp_path):
    assert_fails(pick_tuned(drift_log(tmp_path / "ac_tuned.log", drift_values({("ss_hot", 1, 125): "nan"}))),
                 "f0_drift_pct is nan")


def test_range_outside_the_row(tmp_path):
    assert_fails(pick_tuned(drift_log(tmp_path / "ac_tuned.log", drift_values()), ranges=[1, 3]),
                 "row f0_drift_tuned has no rng=3")


def test_missing_result_of_the_judged_range(tmp_path):
    values = {key: value for key, value in drift_values().items() if key[:2] != ("ff_hot_low", 1)}
    path = drift_log(tmp_path / "ac_tuned.log", values)
    assert_fails(pick_tuned(path, ranges=[1]),
                 "no f0_drift_pct at ff_hot_low rng=1 temp=-40, ff_hot_low rng=1 temp=125")
    assert pick_tuned(path, ranges=[0, 2]).returncode == 0


def test_unknown_row(tmp_path):
    assert_fails(pick_tuned(drift_log(tmp_path / "ac_tuned.log", drift_values()), row="f0_drift_tuned_2m"),
                 "row 'f0_drift_tuned_2m' is not in the configuration")


# -----------------------------------------------------------------------------
# Modes and sample folders of the crossings' logs
# -----------------------------------------------------------------------------

def test_fixed_reference_mode_is_read():
    from crossings_table import parse_where
    assert parse_where("ss_hot rng=1.0 temp=-40 tune=0.0", CROSSINGS, "ac.log:1") == \
        ("ss_hot", "1", "-40", "0", "", False)


def test_tuning_mode_is_read():
    from crossings_table import parse_where
    assert parse_where("ff_hot_low tune=1.0", CROSSINGS, "tune.log:1") == ("ff_hot_low", "", "", "1", "", False)


def test_unknown_mode_fails():
    from crossings_table import parse_where
    with pytest.raises(TableError, match="tune is 2"):
        parse_where("ss_hot rng=1.0 temp=-40 tune=2", CROSSINGS, "ac.log:1")


def test_samples_at_a_temperature_and_mode(tmp_path):
    from crossings_table import read_config, read_log
    runs = tmp_path / "ac_tuned_mismatch"
    for sample in range(1, 11):
        (runs / "spec" / "ac" / f"ff_hot_low_rng_1.0_temp_125.0_tune_1.0_sample_{sample}").mkdir(parents=True)
    (runs / "spec" / "ac" / "ff_hot_low_rng_1.0_temp_125.0_tune_1.0").mkdir()
    log = tmp_path / "ac_tuned_mismatch.log"
    log.write_text("\n".join([
        "ac ff_hot_low rng=1.0 temp=125.0 tune=1.0: gain_f0_db=-3.18, f0_drift_pct=-4.2",
        "ac ff_hot_low rng=1.0 temp=125.0 tune=1.0 mismatch: gain_f0_db=-3.3..-3.1(sigma 0.05), "
        "f0_drift_pct=-4.9..-3.6(sigma 0.4)",
        "row gain_f0_mismatch, met on the schematic: -3.3 dB (at least -3.6, at most -2.4) at ff_hot_low rng=1.0 "
        "temp=125.0 tune=1.0 sample 7; 10 values from -3.3 to -3.1",
        f"Not a sign-off. Schematic of lowbq_dac, lowbq_caps, lowbq_tune; runs in {runs}/spec",
    ]) + "\n")
    crossings, figures = read_config(worst_crossing.CONFIG)
    rows = read_log(log, "ac_tuned_mismatch", "ac", crossings, figures)
    sampled = {row["figure"]: row for row in rows if row["samples"]}
    assert {row["tune"] for row in rows} == {"1"}
    assert sampled["f0_drift_pct"]["samples"] == "10"
    assert (sampled["gain_f0_db"]["worst_sample"], sampled["f0_drift_pct"]["worst_sample"]) == ("7", "")


def test_missing_sample_folders(tmp_path):
    from crossings_table import read_config, read_log
    log = tmp_path / "ac_tuned_mismatch.log"
    log.write_text("ac ss_hot rng=1.0 temp=-40.0 tune=1.0 mismatch: f0_drift_pct=1.9..2.6(sigma 0.2)\n"
                   f"Not a sign-off. Schematic of lowbq_dac; runs in {tmp_path}/spec\n")
    crossings, figures = read_config(worst_crossing.CONFIG)
    with pytest.raises(TableError, match="no sample folder ss_hot_rng_1.0_temp_-40.0_tune_1.0_sample_N"):
        read_log(log, "ac_tuned_mismatch", "ac", crossings, figures)


@pytest.mark.parametrize("run, modes, message", [
    ("ac_tuned", ["1", "0"], "tune=0"),
    ("ac", ["0", ""], "no tune"),
    ("tune", ["0"], "where the run sets tune=1"),
])
def test_run_in_the_wrong_mode(run, modes, message):
    from crossings_table import check_mode
    with pytest.raises(TableError, match=message):
        check_mode(Path(f"{run}.log"), run, [{"tune": mode} for mode in modes])


def test_run_in_its_mode():
    from crossings_table import check_mode
    check_mode(Path("ac_tuned.log"), "ac_tuned", [{"tune": "1"}, {"tune": "1"}])
    check_mode(Path("thd.log"), "thd", [{"tune": ""}])
