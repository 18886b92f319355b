#!/usr/bin/env python3
# =============================================================================
# idd.py  VDD pin current after power-up, trimmed code
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, measure  # noqa: E402

RAMP_S = 1e-6
STOP_S = 30e-6
AVERAGE_S = 5e-6


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    wave = setup.folder / "idd.raw"

    # An operating point can settle where a transient would not, so the idle current comes from power-up
    supply = [f"vvdd vdd 0 pwl(0 0 {RAMP_S:g} {setup.vdd:g})"]
    control = [f"tran 10n {STOP_S:g} 0 20n", f"write {wave} i(vvdd)"]
    bench.simulate(setup, "idd", bench.circuit(setup, found.code, setup.rng, supply=supply), control, [wave])

    time, (current,) = bench.waveform(wave, ["i(vvdd)"])
    drawn = -measure.average(time, current, STOP_S - AVERAGE_S, STOP_S)
    bench.report({"idd_ua": drawn * 1e6, "code": found.code})


if __name__ == "__main__":
    bench.guard(main)
