#!/usr/bin/env python3
# =============================================================================
# func.py  power-up, range switch and two-tone rejection
# =============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, measure  # noqa: E402

RAMP_S = 2e-6
SWITCH_S = 20e-6
EDGE_S = 10e-9
PEAK_V = 0.025       # per side and tone, so 100 mV differential peak for both tones together
HOLD_S = 10e-6       # tune held low between the two start-ups of the tuning mode

# Range at power-up, before the switch into the range under test
START_RANGE = {0: 1, 1: 0, 2: 1}

# Settling after the switch, and a whole number of periods of the low tone.
# The 1 MHz range runs at a 5 ns step with ngspice's default tolerances. At tt
# on the extracted lowbq_gm it gives reject_db = 40.208 dB in 75 s, against
# 40.051 dB at 2.5 ns in 122 s (0.157 dB apart) and 40.847 dB at 10 ns. On the
# schematic, 2.5 ns gave 39.734 dB and a 1.25 ns step with reltol 1e-6, abstol
# 1e-14 and vntol 1e-9 gave 39.694 dB (the func deck at rng 1, rerun at each).
TIMING = {0: (40e-6, 80e-6, 10e-9), 1: (30e-6, 40e-6, 5e-9), 2: (40e-6, 40e-6, 5e-9)}

# The tuning mode records each of its two windows over one period of the low tone, because it runs two
RECORD_TUNED = {0: 40e-6, 1: 10e-6, 2: 20e-6}


def step(name, node, before, after, at=SWITCH_S):
    return f"{name} {node} 0 pwl(0 {before:g} {at:g} {before:g} {at + EDGE_S:g} {after:g})"


def tune_steps(setup, low_from, high_from):
    """The tune source: high from power-up, low from low_from, high again from high_from."""
    vdd = setup.vdd
    return (f"vtune tunesrc 0 pwl(0 0 {RAMP_S:g} {vdd:g} {low_from:g} {vdd:g} {low_from + EDGE_S:g} 0 "
            f"{high_from:g} 0 {high_from + EDGE_S:g} {vdd:g})")


def main():
    setup = bench.Setup()
    other = START_RANGE[setup.rng]
    found = bench.search(setup, bench.TRIM_RANGE)
    low, high = setup.nominal / 10, setup.nominal * 10
    settle, record, most = TIMING[setup.rng]
    start = SWITCH_S + settle
    stop = start + record
    windows = {"reject_db": (start, stop)}
    wave = setup.folder / "func.raw"

    # Power up in the other range at the 250 kHz code, then switch the range pins alone
    level = [0, setup.vdd]
    supply = [f"vvdd vdd 0 pwl(0 0 {RAMP_S:g} {setup.vdd:g})"]
    controls = [step(f"v{pin}", f"{pin}src", level[before], level[after])
                for pin, before, after in zip(bench.PINS, bench.RANGES[other].levels, bench.RANGES[setup.rng].levels)]
    controls += bench.trim_sources(setup, found.code)
    if setup.tune:
        # The loop's start-up from both states: power-up with tune high (the tune pin rises with vdd), and,
        # after the first window, tune held low for HOLD_S and raised again, the loop capacitor starting
        # from the voltage that iref set
        record = RECORD_TUNED[setup.rng]
        stop = start + record
        again = stop + HOLD_S
        controls += [tune_steps(setup, stop, again)]
        windows = {"reject_powerup_db": (start, stop), "reject_tune_db": (again + settle, again + settle + record)}
        stop = again + settle + record
    else:
        controls += bench.tune_source(setup)

    # Both tones in series on each side
    inputs = [f"vlowp lowp 0 dc 0 sin(0 {PEAK_V} {low:g})",
              f"vhighp srcp lowp dc 0.9 sin(0.9 {PEAK_V} {high:g})",
              f"vlown lown 0 dc 0 sin(0 {-PEAK_V} {low:g})",
              f"vhighn srcn lown dc 0.9 sin(0.9 {-PEAK_V} {high:g})"]
    control = [f"tran {most:g} {stop:g} 0 {most:g}", f"write {wave} v(outp) v(outn)"]
    body = bench.circuit(setup, found.code, setup.rng, supply=supply, inputs=inputs, controls=controls)
    bench.simulate(setup, "func", body, control, [wave])

    time, (plus, minus) = bench.waveform(wave, ["v(outp)", "v(outn)"])
    out = plus - minus
    figures = {}
    for name, (begin, end) in windows.items():
        passed = measure.tone(time, out, low, begin, end)
        stopped = measure.tone(time, out, high, begin, end)
        figures[name] = 20 * math.log10(passed / stopped)
    # the row judges every start-up: each window is also printed as reject_db
    for value in figures.values():
        print(f"reject_db = {value:.6g}")
    bench.report({**{name: value for name, value in figures.items() if name != "reject_db"}, "code": found.code})


if __name__ == "__main__":
    bench.guard(main)
