#!/usr/bin/env python3
# ==================================================================
# make_rlc.py  regenerates the ngspice RLC reference raw files
# ==================================================================

import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUTS = ["rlc_ac_binary.raw", "rlc_ac_ascii.raw",
           "rlc_dc_binary.raw", "rlc_dc_ascii.raw"]


def main():
    for name in OUTPUTS:
        (HERE / name).unlink(missing_ok=True)

    subprocess.run(["ngspice", "-b", "rlc.cir"], cwd=HERE, check=True,
                   stdout=subprocess.DEVNULL)

    missing = [name for name in OUTPUTS if not (HERE / name).is_file()]
    if missing:
        raise SystemExit(f"ngspice did not write {', '.join(missing)}")


if __name__ == "__main__":
    main()
