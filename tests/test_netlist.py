# =============================================================================
# test_netlist.py  netlist step stops on a missing kit or symbol
# =============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    """A copy of what make netlist reads, so the real build/ stays untouched."""
    for folder in ("xschem", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    return tmp_path


def netlist(folder, **changes):
    environment = dict(os.environ)
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run(["make", "--no-print-directory", "build/netlist/lowbq_caps.spice"], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_netlist_is_written_with_the_kit(project):
    done = netlist(project)
    assert done.returncode == 0, done.stderr
    text = (project / "build/netlist/lowbq_caps.spice").read_text()
    assert ".subckt lowbq_caps" in text
    assert "IS MISSING" not in text


def test_unset_pdk_root_stops_with_its_name(project):
    done = netlist(project, PDK_ROOT=None)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
    assert not (project / "build/netlist/lowbq_caps.spice").exists()


def test_unknown_kit_stops_with_its_path(project):
    done = netlist(project, PDK="nokit")
    assert done.returncode != 0
    assert "no xschem library" in done.stderr and "nokit" in done.stderr


def test_missing_symbol_stops_with_its_instance(project):
    schematic = project / "xschem/lowbq_caps.sch"
    schematic.write_text(schematic.read_text().replace("cap_mim_m3_1.sym", "cap_mim_nokit.sym"))
    done = netlist(project)
    assert done.returncode != 0
    assert "C1A (cap_mim_nokit)" in done.stderr
    assert not (project / "build/netlist/lowbq_caps.spice").exists()
