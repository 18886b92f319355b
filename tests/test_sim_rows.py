# =============================================================================
# test_sim_rows.py  rows of one range from a log of signoff sim
# =============================================================================

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import sim_rows  # noqa: E402
from sim_rows import RowsError, judge, range_rows, read_rows  # noqa: E402

CONFIG = SCRIPTS.parent / "signoff" / "lowbq.toml"
BENCHES = ["ac", "noise", "thd"]
TRAILER = ("Not a sign-off. Schematic of lowbq_gm, lowbq_dac, lowbq_caps; "
           "runs in build/sim/ss_500k/spec")

# Rows as the configuration gives them
ROWS = [
    {"name": "noise_250k", "figure": "noise.vn_uv", "max": 200, "at": {"rng": 0}},
    {"name": "noise_500k", "figure": "noise.vn_uv", "max": 200, "at": {"rng": 2}},
    {"name": "thd_all", "figure": "thd.thd_dbc", "max": -46, "at": {"rng": [0, 1, 2]}, "stretch": True},
    {"name": "thd_500k_mismatch", "figure": "thd.thd_dbc", "max": -40, "at": {"rng": 2}, "samples": 10},
    {"name": "drift_500k", "figure": "ac.f0_drift_pct", "at": {"temp": [-40, 125], "rng": 2}, "stretch": True},
    {"name": "drift_tuned_500k", "figure": "ac.f0_drift_pct", "at": {"rng": 2, "tune": 1}, "stretch": True},
    {"name": "gain_any", "figure": "ac.gain_f0_db", "min": -3.6, "max": -2.4},
    {"name": "f0_500k", "figure": "trim.f0_khz", "min": 480, "max": 520, "at": {"rng": 2}},
]

RUNS = [
    "noise ss rng=2.0 tune=0.0: vn_uv=53.866, code=13",
    "thd ss rng=2.0 tune=0.0: thd_dbc=-63.998, code=13",
    "ac ss rng=2.0 tune=0.0: gain_f0_db=-3.3603, f0_drift_pct=14.066, code=13",
    "ac ss rng=2.0 temp=-40 tune=0.0: gain_f0_db=-3.3603, f0_drift_pct=14.066, code=13",
    "ac ss rng=2.0 temp=125 tune=0.0: gain_f0_db=-3.3704, f0_drift_pct=-14.944, code=13",
]


def row_line(name, status="met on the schematic", text="53.8662 uVrms (at most 200) at ss rng=2.0 tune=0.0"):
    return f"row {name}, {status}: {text}"


def log_lines(runs=RUNS, rows=None, trailer=True):
    rows = rows if rows is not None else {"noise_250k": "met on the schematic", "noise_500k": "met on the schematic",
                                          "thd_all": "met on the schematic", "drift_500k": "measured on the schematic",
                                          "drift_tuned_500k": "measured on the schematic",
                                          "gain_any": "met on the schematic"}
    return [*runs, *(row_line(name, status) for name, status in rows.items()), *[TRAILER] * trailer]


def plain_rows(rng=2):
    return range_rows(ROWS, BENCHES, rng)[0]


# -----------------------------------------------------------------------------
# Rows of a range
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rng, plain, sampled", [
    (2, ["noise_500k", "thd_all", "drift_500k", "gain_any"], ["thd_500k_mismatch"]),
    (0, ["noise_250k", "thd_all", "gain_any"], []),
    (1, ["thd_all", "gain_any"], []),
])
def test_range_rows(rng, plain, sampled):
    found = range_rows(ROWS, BENCHES, rng)
    assert [[row["name"] for row in part] for part in found] == [plain, sampled]


def test_range_rows_of_other_benches():
    plain, sampled = range_rows(ROWS, ["trim"], 2)
    assert [row["name"] for row in plain] == ["f0_500k"] and not sampled


def test_rows_of_the_project():
    rows = read_rows(CONFIG)
    names = {rng: [row["name"] for row in range_rows(rows, BENCHES, rng)[0]] for rng in (0, 1, 2)}
    assert sorted(names[2]) == ["gain_f0_500k", "noise_500k", "thd_500k", "thd_stretch_all"]
    assert "f0_drift_1m" in names[1] and "f0_drift_tuned_1m" not in names[1]
    assert not any(name.endswith("_mismatch") for part in names.values() for name in part)


def test_rows_of_the_tuning_mode():
    rows = read_rows(CONFIG)
    names = {rng: [row["name"] for row in range_rows(rows, BENCHES, rng, tune=1)[0]] for rng in (0, 1, 2)}
    assert "f0_drift_tuned_1m" in names[1] and "f0_drift_1m" not in names[1]
    assert "f0_drift_tuned" in names[2] and "thd_500k" not in names[2]


def test_include_chain(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[[spec]]\nname = "one"\nfigure = "ac.gain_f0_db"\n')
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{base}"\n[[spec]]\nname = "two"\nfigure = "ac.gain_f0_db"\n')
    assert [row["name"] for row in read_rows(top)] == ["one", "two"]


def test_include_loop(tmp_path):
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{top}"\n')
    with pytest.raises(RowsError, match="includes itself"):
        read_rows(top)


def test_unreadable_config(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("[[spec]\n")
    with pytest.raises(RowsError, match="cannot read"):
        read_rows(broken)
    with pytest.raises(RowsError, match="cannot read"):
        read_rows(tmp_path / "absent.toml")


# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

def test_rows_of_other_ranges_and_tuning_are_dropped():
    shown, faults = judge(log_lines(), plain_rows(), BENCHES)
    assert not faults
    assert shown == [*RUNS, row_line("noise_500k"), row_line("thd_all"),
                     row_line("drift_500k", "measured on the schematic"), row_line("gain_any"), TRAILER]


def test_missed_binding_row_fails():
    lines = log_lines(rows={"noise_500k": "missed on the schematic", "thd_all": "met on the schematic",
                            "drift_500k": "measured on the schematic", "gain_any": "met on the schematic"})
    assert judge(lines, plain_rows(), BENCHES)[1] == ["row noise_500k is missed on the schematic"]


def test_missed_stretch_row_passes():
    lines = log_lines(rows={"noise_500k": "met on the schematic", "thd_all": "missed on the schematic",
                            "drift_500k": "measured on the schematic", "gain_any": "met on the schematic"})
    shown, faults = judge(lines, plain_rows(), BENCHES)
    assert not faults and row_line("thd_all", "missed on the schematic") in shown


def test_row_of_another_range_missed_passes():
    lines = log_lines(rows={"noise_250k": "missed on the schematic", "noise_500k": "met on the schematic",
                            "thd_all": "met on the schematic", "drift_500k": "measured on the schematic",
                            "gain_any": "met on the schematic"})
    assert not judge(lines, plain_rows(), BENCHES)[1]


def test_unmeasured_stretch_row_fails():
    lines = log_lines(rows={"noise_500k": "met on the schematic", "thd_all": "met on the schematic",
                            "drift_500k": "not measured", "gain_any": "met on the schematic"})
    assert judge(lines, plain_rows(), BENCHES)[1] == ["row drift_500k is not measured"]


def test_failed_run_fails():
    failed = ("ac ss rng=2.0 temp=125 tune=0.0: the command of bench ac exited with 1: bench error: "
              "ngspice exited with 1; see build/sim/ss_500k/spec/ac/ss_rng_2.0_temp_125_tune_0.0/command.log")
    shown, faults = judge(log_lines(runs=[*RUNS[:-1], failed]), plain_rows(), BENCHES)
    assert failed in shown
    assert faults == ["the ac run at ss rng=2.0 temp=125 tune=0.0 failed"]


def test_missing_row_fails():
    lines = log_lines(rows={"noise_500k": "met on the schematic", "thd_all": "met on the schematic",
                            "gain_any": "met on the schematic"})
    assert judge(lines, plain_rows(), BENCHES)[1] == ["row drift_500k was not printed"]


def test_unfinished_log_fails():
    faults = judge(log_lines(trailer=False), plain_rows(), BENCHES)[1]
    assert faults == ["the log has no closing line, so signoff sim did not finish"]


def test_error_of_signoff_is_shown():
    error = "SIGNOFF ERROR: there is no bench acx; there are: trim, ac, noise"
    shown, faults = judge([error], plain_rows(), BENCHES)
    assert shown == [error]
    assert faults == [*(f"row {row['name']} was not printed" for row in plain_rows()),
                      "the log has no closing line, so signoff sim did not finish"]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def project_log(path, missed=""):
    """A log of make sim in the 1 MHz range, with every row of the project that signoff sim prints."""
    names = ["noise_250k", "noise_1m", "noise_250k_stretch", "noise_1m_stretch", "thd_1m", "thd_1m_stretch",
             "gain_f0_250k", "gain_f0_1m", "f0_drift_250k", "f0_drift_1m", "f0_drift_tuned_250k", "f0_drift_tuned_1m",
             "thd_250k", "thd_500k", "gain_f0_500k", "noise_500k", "thd_stretch_all"]
    rows = {name: "missed on the schematic" if name == missed else "met on the schematic" for name in names}
    path.write_text("\n".join(log_lines(rows=rows)) + "\n")
    return path


def run(path, capsys, status=0, rng=1):
    code = sim_rows.main([str(CONFIG), str(path), "--rng", str(rng), "--status", str(status), "--benches", *BENCHES])
    return code, *capsys.readouterr()


def test_cli_passes_and_names_the_sampled_rows(tmp_path, capsys):
    code, out, err = run(project_log(tmp_path / "sim.log"), capsys)
    assert code == 0, err
    lines = out.splitlines()
    assert lines[-1] == TRAILER
    assert lines[-2] == "Not run, as --samples 0 leaves out rows with mismatch samples: thd_1m_mismatch, gain_f0_mismatch"
    shown = [line.split(",")[0].removeprefix("row ") for line in lines if line.startswith("row ")]
    assert shown == ["noise_1m", "noise_1m_stretch", "thd_1m", "thd_1m_stretch", "gain_f0_1m", "f0_drift_1m",
                     "thd_stretch_all"]


def test_cli_status_of_another_range(tmp_path, capsys):
    code, _, err = run(project_log(tmp_path / "sim.log", missed="noise_250k"), capsys, status=1)
    assert code == 0, err


def test_cli_fails_on_a_miss(tmp_path, capsys):
    code, _, err = run(project_log(tmp_path / "sim.log", missed="thd_1m"), capsys, status=1)
    assert code == 1
    assert "row thd_1m is missed on the schematic" in err


def test_cli_fails_on_an_error_of_signoff(tmp_path, capsys):
    code, _, err = run(project_log(tmp_path / "sim.log"), capsys, status=2)
    assert code == 1
    assert "signoff sim exited with 2" in err


def test_cli_fails_without_a_log(tmp_path, capsys):
    code, out, err = run(tmp_path / "absent.log", capsys)
    assert code == 1 and not out
    assert "absent.log" in err
