# ==================================================================
# conftest.py  ngspice reference raw files for the reader tests
# ==================================================================

import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "rlc.cir"
OUTPUTS = ["rlc_ac_binary.raw", "rlc_ac_ascii.raw", "rlc_dc_binary.raw", "rlc_dc_ascii.raw"]


@pytest.fixture(scope="session")
def rlc(tmp_path_factory):
    """Folder holding the four raw files that ngspice writes for cases/rlc.cir."""
    folder = tmp_path_factory.mktemp("rlc")
    subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, check=True, stdin=subprocess.DEVNULL,
                   stdout=subprocess.DEVNULL, timeout=120)
    missing = [name for name in OUTPUTS if not (folder / name).is_file()]
    if missing:
        raise RuntimeError(f"ngspice did not write {', '.join(missing)}")
    return folder
