#!/usr/bin/env python3
# =============================================================================
# overload.py  output common mode after input common-mode overloads
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, measure  # noqa: E402

RAMP_S = 1e-6
EDGE_S = 100e-9
KICK_S = 5e-6
SETTLE_S = 25e-6
WINDOW_S = 5e-6
NOMINAL_V = 0.9

# Input common mode during each kick, and when it starts
KICKS = ((0.2, 10e-6), (1.6, 45e-6))


def input_source(name, node):
    points = [(0, NOMINAL_V)]
    for level, start in KICKS:
        points += [(start, NOMINAL_V), (start + EDGE_S, level),
                   (start + KICK_S, level), (start + KICK_S + EDGE_S, NOMINAL_V)]
    return f"{name} {node} 0 pwl({' '.join(f'{time:g} {value:g}' for time, value in points)})"


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    wave = setup.folder / "overload.raw"
    stop = KICKS[-1][1] + KICK_S + SETTLE_S + WINDOW_S

    # Both inputs move together, so only the common mode is overdriven
    supply = [f"vvdd vdd 0 pwl(0 0 {RAMP_S:g} {setup.vdd:g})"]
    inputs = [input_source("vinp", "srcp"), input_source("vinn", "srcn")]
    control = [f"tran 20n {stop:g} 0 50n", f"write {wave} {' '.join(bench.OUTPUT)}"]
    body = bench.circuit(setup, found.code, setup.rng, supply=supply, inputs=inputs)
    bench.simulate(setup, "overload", body, control, [wave])

    # A common-mode loop that slews into a limit cycle never returns to vcm
    time, (plus, minus) = bench.waveform(wave, bench.OUTPUT)
    errors = []
    for level, start in KICKS:
        begin = start + KICK_S + SETTLE_S
        grid, common = measure.window(time, (plus + minus) / 2, begin, begin + WINDOW_S)
        errors.append(float(np.max(np.abs(common - NOMINAL_V))) * 1e3)
    bench.report({"cm_error_mv": max(errors), "code": found.code})


if __name__ == "__main__":
    bench.guard(main)
