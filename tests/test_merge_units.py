# =============================================================================
# test_merge_units.py  folding of parallel units in an extracted netlist
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_units.py"
spec = importlib.util.spec_from_file_location("merge_units", SCRIPT)
merge_units = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_units)

SCHEMATIC = """\
.subckt top a b out vdd vss
XM1 out a tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=2 m=2
xs0 a b out vdd vss half
.ends
.subckt half p n o vdd vss
XM5 o p inner vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
XR1 inner vss vss sky130_fd_pr__res_high_po_0p69 L=15 mult=1 m=1
.ends
"""

EXTRACTED = """\
* top, extracted by Magic
.subckt top a b out vdd vss
X0 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=1
X1 tail a out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=1
X3 out a xs0_inner vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1
+ 
X4 xs0_inner vss vss sky130_fd_pr__res_high_po_0p69 l=15
Cw0 out vss 1.5e-15
.ends top
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.lower().startswith("x")}


def test_parallel_units_fold_into_one_device():
    names = merge_units.schematic_names(SCHEMATIC.splitlines(), "top")
    found = devices(merge_units.merge(EXTRACTED.splitlines(), names))
    assert "xm1" in found
    assert "mult=2 m=2" in found["xm1"]
    assert "w=1 l=1" in found["xm1"]


def test_dummies_are_dropped_and_capacitors_kept():
    names = merge_units.schematic_names(SCHEMATIC.splitlines(), "top")
    lines = merge_units.merge(EXTRACTED.splitlines(), names)
    assert all("vss vss vss vss" not in line for line in lines)
    assert "Cw0 out vss 1.5e-15" in lines
    assert "2 dummies" not in lines[1] and "1 dummies dropped" in lines[1]


def test_slice_devices_take_their_schematic_path():
    names = merge_units.schematic_names(SCHEMATIC.splitlines(), "top")
    found = devices(merge_units.merge(EXTRACTED.splitlines(), names))
    assert "xs0.xm5" in found
    assert "xs0.xr1" in found


def test_junction_areas_are_the_mean_of_the_units():
    lines = [
        ".subckt top c g vss",
        "X0 c g c c sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=0 ps=0 w=20 l=10",
        "X1 c g c c sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=11.6 ps=81.16 w=20 l=10",
        ".ends",
    ]
    found = devices(merge_units.merge(lines, {}))
    assert len(found) == 1
    line = next(iter(found.values()))
    assert "ad=5.8" in line and "as=5.8" in line and "ps=40.58" in line
    assert "mult=2 m=2" in line



def test_a_junction_with_a_scale_suffix_is_read():
    lines = [
        ".subckt top c g vss",
        "X0 c g c c sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.58 as=145 ps=1.0116k w=25 l=10",
        "X1 c g c c sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.58 as=0 ps=0 w=25 l=10",
        ".ends",
    ]
    line = next(iter(devices(merge_units.merge(lines, {})).values()))
    assert "ps=505.8" in line and "as=72.5" in line


def test_a_junction_that_is_not_a_number_is_refused():
    lines = [
        ".subckt top c g vss",
        "X0 c g c c sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.58 as=145 ps=1.0x w=25 l=10",
        ".ends",
    ]
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(lines, {})

def test_a_continuation_line_first_is_refused():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(["+ w=1", ".subckt top a", ".ends"], {})


def test_an_unknown_model_is_refused():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge([".subckt top a b", "X0 a b sky130_fd_pr__ind_01 l=1", ".ends"], {})


def test_a_netlist_without_ends_is_refused():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge([".subckt top a b", "Cw0 a b 1e-15"], {})


def test_a_device_with_a_multiplier_is_refused():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge([".subckt top a b vss",
                           "X0 a b a vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2", ".ends"], {})


def test_two_devices_on_one_schematic_name_are_refused():
    names = {merge_units.key("sky130_fd_pr__nfet_01v8", ["a", "b", "c", "vss"]): "xm1"}
    lines = [
        ".subckt top a b c vss",
        "X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X1 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=1",
        ".ends",
    ]
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(lines, names)


def test_the_command_writes_the_merged_netlist(tmp_path):
    extracted = tmp_path / "top.spice"
    schematic = tmp_path / "top.sch.spice"
    merged = tmp_path / "top.merged.spice"
    extracted.write_text(EXTRACTED)
    schematic.write_text(SCHEMATIC)
    assert merge_units.main(["merge_units.py", str(extracted), str(schematic), str(merged)]) == 0
    assert "xm1" in merged.read_text()


def test_the_command_fails_on_a_missing_file(tmp_path):
    missing = tmp_path / "none.spice"
    assert merge_units.main(["merge_units.py", str(missing), str(missing), str(tmp_path / "out")]) == 1
