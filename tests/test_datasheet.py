# =============================================================================
# test_datasheet.py  readers, noise shares, trim, tuning and layout text of the datasheet
# =============================================================================

import importlib.util
import json
from pathlib import Path

import numpy as np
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


def test_pin_table_is_that_of_the_top_level():
    assert [pin for pin, _, _ in datasheet.PINS] == datasheet.top_pins()
    assert "tune" in datasheet.top_pins()


def test_where_of_the_tuning_mode():
    where = datasheet.parse_where("ss rng=1 temp=-40 tune=1", "values.csv:4")
    assert (where.rng, where.temp, where.tune) == (1, -40, 1)
    assert where.folder() == "ss_rng_1_temp_-40_tune_1"
    assert datasheet.parse_where("tt rng=1", "values.csv:5").tune == 0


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
          "bias": 0.007, "dac": 2e-22, "tune": 1e-6, "source": 2.2}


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


# -----------------------------------------------------------------------------
# Layout of lowbq_gm
# -----------------------------------------------------------------------------

GM = "build/layout/lowbq_gm.mag"
IMAGES = {name: name for name in datasheet.SCHEMATIC_PNGS} | {"layout": datasheet.LAYOUT_PNG}


def mag_file(folder, body, scale="magscale 1 2"):
    path = folder / "lowbq_gm.mag"
    path.write_text("\n".join(["magic", "tech sky130A", scale, "timestamp 1", *body, "<< end >>"]) + "\n")
    return path


def report_json(folder, figures):
    report = {"version": "1.6c", "name": "lowbq_gm", "verdict": "OPEN", "not_run": [],
              "checks": {"lvs": {"status": "pass", "items": [], "figures": {}}}, "figures": figures}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def configs(drawn):
    filter_layouts = {"lowbq_gm": GM} if drawn else {}
    return {"lowbq": datasheet.Config("lowbq", {}, [], ["lowbq_gm", "lowbq_dac", "lowbq_caps"], filter_layouts),
            "lowbq_gm": datasheet.Config("lowbq_gm", {}, [], ["lowbq_gm"], dict(filter_layouts))}


# A rect of 0..1000 by 0..2000, and a unit turned by 90 degrees to x 2800..3200, y -100..100
CELL = ["<< checkpaint >>", "rect -5000 -5000 9000 9000", "<< metal1 >>", "rect 0 0 1000 2000",
        "use sky130_fd_pr__nfet_01v8_AAAAAA  unit1", "timestamp 1", "transform 0 -1 3000 1 0 0",
        "box -100 -200 100 200", "<< labels >>", "rlabel metal1 0 0 10 10 0 vss"]


def test_size_over_paint_and_turned_instances(tmp_path):
    width, height = datasheet.mag_size(mag_file(tmp_path, CELL))
    assert (width, height) == pytest.approx((16.0, 10.5))


def test_size_without_magscale_is_in_10_nm_units(tmp_path):
    width, height = datasheet.mag_size(mag_file(tmp_path, ["<< metal1 >>", "rect 0 0 100 50"], scale=""))
    assert (width, height) == pytest.approx((1.0, 0.5))


@pytest.mark.parametrize("body, message", [
    (["<< metal1 >>", "rect 0 0 100"], "4 numbers expected"),
    (["<< metal1 >>", "rect 0 0 100 x"], "not an integer"),
    (["use cell unit1", "box 0 0 10 10"], "no transform"),
    (["use cell unit1", "array 0 3 200 0 0 0", "transform 1 0 0 0 1 0", "box 0 0 10 10"], "arrayed instance"),
    (["<< checkpaint >>", "rect 0 0 100 100"], "holds no paint and no instance"),
])
def test_unread_cell_fails(tmp_path, body, message):
    with pytest.raises(datasheet.SourceError, match=message):
        datasheet.mag_size(mag_file(tmp_path, body))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(datasheet.SourceError, match="run make layout"):
        datasheet.mag_size(tmp_path / "lowbq_gm.mag")


def test_layout_from_the_cell_and_the_run(tmp_path):
    mag = mag_file(tmp_path, CELL)
    config = datasheet.Config("lowbq_gm", {}, [], ["lowbq_gm"], {"lowbq_gm": str(mag)})
    run = datasheet.read_report(report_json(tmp_path, {"lowbq_gm.area_um2": 58175.0694}), "lowbq_gm", "R2")
    layout = datasheet.read_layout(config, run)
    assert (layout.width, layout.height, layout.area) == pytest.approx((16.0, 10.5, 58175.0694))
    assert layout.run == "R2"


def test_open_items_that_passed_are_kept_apart(tmp_path):
    items = [{"name": "psrr_dm", "status": "fail", "text": "57.5 dB"},
             {"name": "pending/tune_pm", "status": "fail",
              "text": "nothing fails under the pending row lowbq:spec:tune_pm: remove the row"}]
    report = {"version": "1.6c", "name": "lowbq", "verdict": "FAIL", "not_run": [],
              "checks": {"spec": {"status": "fail", "items": items}}, "figures": {}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    run = datasheet.read_report(tmp_path, "lowbq", "R1")
    assert (run.failed, run.stale) == (["psrr_dm"], ["tune_pm"])

    lines = []
    datasheet.legend(lines, {"lowbq": run}, {}, {"lowbq:spec:psrr_dm": "open"})
    text = lines[-2]
    assert text.startswith("Run R1 gives FAIL because signoff/pending still listed the row tune_pm")
    assert "signoff/pending no longer lists it." in text
    assert "The other failing rows of the run, psrr_dm, are open" in text


def test_missing_area_fails(tmp_path):
    config = datasheet.Config("lowbq_gm", {}, [], ["lowbq_gm"], {"lowbq_gm": str(mag_file(tmp_path, CELL))})
    run = datasheet.read_report(report_json(tmp_path, {}), "lowbq_gm", "R2")
    with pytest.raises(datasheet.SourceError, match="has no figure lowbq_gm.area_um2"):
        datasheet.read_layout(config, run)


def test_layout_follows_the_schematics():
    layout = datasheet.Layout(Path(GM), 162.94, 356.635, 58175.0694, "R2")
    lines = []
    assert datasheet.transconductor_section(lines, IMAGES, layout, {}, 5) == 11
    text = "\n".join(lines)
    assert "not drawn" not in text
    assert text.index("lowbq_gm_slice_schematic.png") < text.index("cross-coupled quads") \
        < text.index(f".. figure:: {datasheet.LAYOUT_PNG}")
    caption = lines[lines.index(f".. figure:: {datasheet.LAYOUT_PNG}") + 2]
    assert caption.startswith("   Figure 10. Layout of lowbq_gm, drawn by layout/lowbq_gm.tcl")
    assert "(make layout-png)" in caption
    assert "162.9 um wide and 356.6 um high" in caption
    assert "run R2 gives an area of 0.0582 mm2" in caption


def test_undrawn_cell_has_only_its_schematics():
    lines = []
    assert datasheet.transconductor_section(lines, IMAGES, None, {"layout_lowbq_gm": "not drawn"}, 5) == 10
    text = "\n".join(lines)
    assert "The sliced lowbq_gm is not drawn yet" in text
    assert datasheet.LAYOUT_PNG not in text


@pytest.mark.parametrize("drawn, pending, message", [
    (True, {"layout_lowbq_gm": "not drawn"}, "pending lists layout_lowbq_gm"),
    (False, {}, "does not list layout_lowbq_gm"),
])
def test_pending_that_disagrees_with_the_configuration_fails(drawn, pending, message):
    layout = datasheet.Layout(Path(GM), 1, 1, 1, "R2") if drawn else None
    with pytest.raises(datasheet.SourceError, match=message):
        datasheet.transconductor_section([], IMAGES, layout, pending, 5)


def test_description_of_the_drawn_cell():
    cells = configs(drawn=True)
    lines = []
    datasheet.description(lines, cells, datasheet.sources(cells))
    text = lines[-2]
    assert text.startswith("lowbq_gm is drawn, and lowbq_dac and lowbq_caps have no layout yet.")
    assert ("The filter's figures come from the extracted lowbq_gm in all four instances and the schematics of "
            "lowbq_dac and lowbq_caps with the estimated top-level wire loads of spice/lowbq_wires.spice "
            "(source E in the tables).") in text
    assert "lowbq_gm alone come from its extracted netlist (source X)" in text


def test_description_of_the_undrawn_cell():
    cells = configs(drawn=False)
    lines = []
    datasheet.description(lines, cells, datasheet.sources(cells))
    assert lines[-2].startswith("The sliced lowbq_gm is not drawn yet")
    assert "sources S, G and M" in lines[-2]


def test_tuning_block_is_shown_by_its_schematic():
    lines = []
    assert datasheet.tuning_block_section(lines, IMAGES, configs(drawn=True), {"layout_lowbq_tune": "no layout"},
                                          12) == 17
    text = "\n".join(lines)
    assert "lowbq_tune is not drawn yet" in text
    assert "Figure 16. Schematic of lowbq_tune, xschem/lowbq_tune.sch, part 5 of 5" in text
    with pytest.raises(datasheet.SourceError, match="does not list layout_lowbq_tune"):
        datasheet.tuning_block_section([], IMAGES, configs(drawn=True), {}, 12)


def test_sources_name_the_tune_bench():
    cells = configs(drawn=True)
    cells["lowbq"].cells.append("lowbq_tune")
    cells["lowbq"].benches = {"ac": list(cells["lowbq"].cells), "tune": ["lowbq_tune", "lowbq_dac"]}
    labels = datasheet.sources(cells)
    assert labels["tune"] == ("T", "lowbq_tune and lowbq_dac alone, from their schematics")
    assert labels["lowbq"][1] == ("the filter with extracted lowbq_gm, and lowbq_dac, lowbq_caps and lowbq_tune from "
                                  "their schematics")


# -----------------------------------------------------------------------------
# Tuning mode
# -----------------------------------------------------------------------------

def row(name, figure, at, values, **spec):
    """A row of the table with its values as (where, value) pairs."""
    entries = [datasheet.Value(datasheet.parse_where(where, "values.csv"), value, "", "schematic")
               for where, value in values]
    return datasheet.Row(name, {"figure": figure, "at": at, **spec}, "lowbq", "R1", entries)


def test_limits_of_f0_in_each_mode():
    rows = [row("f0_250k", "trim.f0_khz", {"rng": 0}, [], min=240, max=260),
            row("f0_tuned_250k", "trim.f0_khz", {"rng": 0, "tune": 1}, [], min=245, max=255),
            row("f0_tuned_mismatch", "trim.f0_khz", {"rng": 0, "tune": 1}, [], min=200, max=300, samples=10),
            row("search_agrees", "trim.bisect_code_diff", {"rng": [0, 1, 2], "tune": [0, 1]}, [], min=0, max=0)]
    for name, found in (("f0_250k", 0), ("f0_tuned_250k", 1)):
        rows.append(row(name.replace("250k", "1m"), "trim.f0_khz", {"rng": 1, "tune": found}, [], min=960, max=1040))
        rows.append(row(name.replace("250k", "500k"), "trim.f0_khz", {"rng": 2, "tune": found}, [], min=480, max=520))
    assert datasheet.f0_limits(rows, 0)[0]["min"] == 240
    assert datasheet.f0_limits(rows, 1)[0]["min"] == 245
    with pytest.raises(datasheet.SourceError, match="in the 500 kHz range with the tuning loop"):
        datasheet.f0_limits([entry for entry in rows if entry.name != "f0_tuned_500k"], 1)


def test_run_folders_by_mode_and_temperature(tmp_path):
    rows = [row("f0_drift_1m", "ac.f0_drift_pct", {"rng": 1},
                [("tt rng=1 temp=-40", 13.9), ("tt rng=1 temp=125", -14)]),
            row("f0_drift_tuned", "ac.f0_drift_pct", {"rng": 1, "tune": 1},
                [("tt rng=1 temp=-40 tune=1", 1.9), ("tt rng=1 temp=125 tune=1", -3)]),
            row("gain_f0_1m", "ac.gain_f0_db", {"rng": 1}, [("tt rng=1", -3.3)])]
    for name in ("tt_rng_1_temp_-40", "tt_rng_1_temp_-40_tune_1", "tt_rng_1"):
        (tmp_path / "spec" / "ac" / name).mkdir(parents=True)
    folder = lambda **options: datasheet.run_folders(tmp_path, rows, "ac", "tt", 1, **options)  # noqa: E731
    assert folder() == [tmp_path / "spec" / "ac" / "tt_rng_1"]
    assert folder(temp=-40, tune=1) == [tmp_path / "spec" / "ac" / "tt_rng_1_temp_-40_tune_1"]
    assert folder(temp=-40) == [tmp_path / "spec" / "ac" / "tt_rng_1_temp_-40"]
    with pytest.raises(datasheet.SourceError, match="run folder .* does not exist"):
        folder(temp=125)
    with pytest.raises(datasheet.SourceError, match="no ac run at tt rng=1, tune=1 and its own temperature"):
        folder(tune=1)


def test_values_that_rows_give_alike():
    rows = [row("tune_pm", "tune.pm_deg", {"tune": 1}, [("tt tune=1", 72.2417), ("tt tune=1", 87.9467)]),
            row("tune_pm_target", "tune.pm_deg", {"tune": 1}, [("tt tune=1", 87.9467), ("tt tune=1", 72.2417)])]
    assert datasheet.agreed_values(rows, "tune.pm_deg", "tt", None, 1) == [72.2417, 87.9467]
    rows.append(row("tune_pm_other", "tune.pm_deg", {"tune": 1}, [("tt tune=1", 70.0)]))
    with pytest.raises(datasheet.SourceError, match="rows tune_pm and tune_pm_other give tune.pm_deg differently"):
        datasheet.agreed_values(rows, "tune.pm_deg", "tt", None, 1)
    with pytest.raises(datasheet.SourceError, match="no tune.pm_deg value at ss"):
        datasheet.agreed_values(rows, "tune.pm_deg", "ss", None, 1)


def test_figures_printed_once_for_each_measurement(tmp_path):
    (tmp_path / "command.log").write_text("pm_deg = 72.2\npm_deg = 87.9\nsettle_us = 5.4\n")
    assert datasheet.printed_figures(tmp_path, repeated=("pm_deg",)) == {"pm_deg": [72.2, 87.9], "settle_us": 5.4}
    with pytest.raises(datasheet.SourceError, match="pm_deg is printed twice"):
        datasheet.printed_figures(tmp_path)


def butterworth(f0):
    frequency = np.logspace(4, 7, 600)
    s = 1j * frequency / f0
    return frequency, 1 / (1 + s * np.sqrt(2) + s * s)


def drift_runs(reference=1e6, hot=1e6):
    runs = {-40: (butterworth(reference), butterworth(1.02e6)), 125: (butterworth(hot), butterworth(0.97e6))}
    f0 = datasheet.trim.f0_from_response
    printed = {temp: 100 * (f0(*corner) / f0(*start) - 1) for temp, (start, corner) in runs.items()}
    return runs, printed


def test_f0_over_temperature_from_the_drift_runs():
    runs, printed = drift_runs()
    f0 = datasheet.drift_f0(runs, printed, "ac at tt")
    assert list(f0) == [-40, 27, 125]
    assert [f0[temp] for temp in f0] == pytest.approx([1.02e6, 1e6, 0.97e6], rel=1e-4)


def test_drift_that_is_not_the_table_fails():
    runs, printed = drift_runs()
    with pytest.raises(datasheet.SourceError, match="drift of .* at 125 C, and the table -2.5 %"):
        datasheet.drift_f0(runs, printed | {125: -2.5}, "ac at tt")


def test_references_of_another_draw_fail():
    runs, printed = drift_runs(hot=1.01e6)
    with pytest.raises(datasheet.SourceError, match="27 C reference of the 125 C run"):
        datasheet.drift_f0(runs, printed, "ac at tt")


TUNE_LOG = ["pm_deg = 72.2417", "pm_deg = 87.9467", "pm_loop_deg = 72.2417", "fc_loop_khz = 158.701",
            "pm_cmfb_deg = 87.9467", "fc_cmfb_khz = 2356.64", "settle_us = 5.48495", "ibias_ua = 7.58441"]


def test_tune_bench_figures(tmp_path):
    (tmp_path / "command.log").write_text("\n".join(TUNE_LOG) + "\n")
    loop = datasheet.tune_loop(tmp_path, [72.2417, 87.9467], 5.48495)
    assert loop == {"pm_loop_deg": 72.2417, "fc_loop_khz": 158.701, "pm_cmfb_deg": 87.9467, "fc_cmfb_khz": 2356.64,
                    "settle_us": 5.48495, "ibias_ua": 7.58441}


@pytest.mark.parametrize("log, margins, settling, message", [
    (TUNE_LOG, [72.2417, 80.0], 5.48495, "and the table's margins 72.24, 80"),
    (TUNE_LOG, [72.2417, 87.9467], 6.0, "settle_us = 5.48495, and the table 6"),
    (TUNE_LOG[:3] + TUNE_LOG[4:], [72.2417, 87.9467], 5.48495, "has no fc_loop_khz"),
    (TUNE_LOG[1:], [72.2417, 87.9467], 5.48495, "and pm_deg 87.95"),
])
def test_tune_bench_figures_of_another_run_fail(tmp_path, log, margins, settling, message):
    (tmp_path / "command.log").write_text("\n".join(log) + "\n")
    with pytest.raises(datasheet.SourceError, match=message):
        datasheet.tune_loop(tmp_path, margins, settling)


def test_code_of_a_deck(tmp_path):
    deck = tmp_path / "servo.sp"
    deck.write_text("vvdd vdd 0 {vdd}\nvtrim0 trimsrc0 0 dc 1.7\nvtrim1 trimsrc1 0 dc 1.7\n"
                    "vtrim2 trimsrc2 0 dc 1.7\nvtrim3 trimsrc3 0 dc 0\n")
    assert datasheet.deck_code(deck, 1.7) == 7
    with pytest.raises(datasheet.SourceError, match="vtrim0 is at 1.7 V, neither 0 nor 1.8 V"):
        datasheet.deck_code(deck, 1.8)
    deck.write_text("vtrim0 trimsrc0 0 dc 0\n")
    with pytest.raises(datasheet.SourceError, match="sets trim bits 0, not 0 to 3"):
        datasheet.deck_code(deck, 1.8)


def test_start_ups_of_the_tuning_loop(tmp_path):
    (tmp_path / "command.log").write_text("reject_db = 39.98\nreject_db = 40.02\nreject_powerup_db = 39.98\n"
                                          "reject_tune_db = 40.02\ncode = 7\n")
    assert datasheet.startups(tmp_path, [39.98, 40.02]) == (39.98, 40.02, 7)
    with pytest.raises(datasheet.SourceError, match="and the table 39.98$"):
        datasheet.startups(tmp_path, [39.98])


def test_same_start_ups_are_one_value_of_the_table(tmp_path):
    (tmp_path / "command.log").write_text("reject_db = 40.0809\nreject_db = 40.0809\nreject_powerup_db = 40.0809\n"
                                          "reject_tune_db = 40.0809\ncode = 7\n")
    assert datasheet.startups(tmp_path, [40.0809]) == (40.0809, 40.0809, 7)


def test_code_of_the_supply_run(tmp_path):
    (tmp_path / "command.log").write_text("idd_ua = 277.123\ncode = 7\n")
    assert datasheet.printed_code(tmp_path, "idd_ua", [277.123]) == 7
    with pytest.raises(datasheet.SourceError, match="idd_ua = 277.123, and the table 246.63"):
        datasheet.printed_code(tmp_path, "idd_ua", [246.63])
