# =============================================================================
# test_datasheet.py  readers, noise shares, trim and layout text of the datasheet
# =============================================================================

import importlib.util
import json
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


def test_missing_area_fails(tmp_path):
    config = datasheet.Config("lowbq_gm", {}, [], ["lowbq_gm"], {"lowbq_gm": str(mag_file(tmp_path, CELL))})
    run = datasheet.read_report(report_json(tmp_path, {}), "lowbq_gm", "R2")
    with pytest.raises(datasheet.SourceError, match="has no figure lowbq_gm.area_um2"):
        datasheet.read_layout(config, run)


def test_layout_follows_the_schematics():
    layout = datasheet.Layout(Path(GM), 162.94, 356.635, 58175.0694, "R2")
    lines = []
    datasheet.transconductor_section(lines, IMAGES, layout, {})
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
    datasheet.transconductor_section(lines, IMAGES, None, {"layout_lowbq_gm": "not drawn"})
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
        datasheet.transconductor_section([], IMAGES, layout, pending)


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
