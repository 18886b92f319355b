#!/usr/bin/env python3
# =============================================================================
# powerup.py  output common mode after a slow supply ramp
# =============================================================================
# VDD rises from 0 V over RAMP_S with tune, range and trim pins rising with it
# (tied to their levels), the inputs held at 0.9 V, at the code that the trim
# search picks at 27 C. The output common mode must then stay at 0.9 V: the
# figure is its largest distance from 0.9 V in the window from SETTLE_S to
# SETTLE_S + WINDOW_S after the ramp has ended. A common-mode limit cycle
# shows as hundreds of mV.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench  # noqa: E402

RAMP_S = 100e-6
SETTLE_S = 20e-6
WINDOW_S = 30e-6
STEP_S = 20e-9
CM_V = 0.9


def ramped(name, node, level):
    """A logic or supply source that rises with vdd to its level."""
    return f"{name} {node} 0 pwl(0 0 {RAMP_S:g} {level:g})"


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    wave = setup.folder / "powerup.raw"
    level = [0, setup.vdd]
    supply = [ramped("vvdd", "vdd", setup.vdd)]
    controls = [ramped(f"v{pin}", f"{pin}src", level[value])
                for pin, value in zip(bench.PINS, bench.RANGES[setup.rng].levels)]
    controls += [ramped("vtune", "tunesrc", level[setup.tune])]
    controls += [ramped(f"vtrim{bit}", f"trimsrc{bit}", level[value]) for bit, value in enumerate(bench.bits(found.code))]
    inputs = ["vinp srcp 0 dc 0.9", "vinn srcn 0 dc 0.9"]
    stop = RAMP_S + SETTLE_S + WINDOW_S
    control = [f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}", f"write {wave} v(outp) v(outn)"]
    body = bench.circuit(setup, found.code, setup.rng, supply=supply, inputs=inputs, controls=controls)
    bench.simulate(setup, "powerup", body, control, [wave])

    time, (plus, minus) = bench.waveform(wave, ["v(outp)", "v(outn)"])
    window = (time >= RAMP_S + SETTLE_S) & (time <= stop)
    if window.sum() < 100:
        raise bench.BenchError(f"{wave} holds {window.sum()} points in the window, too few to judge")
    common = (plus[window] + minus[window]) / 2
    bench.report({"cm_error_mv": 1e3 * float(np.max(np.abs(common - CM_V))),
                  "cm_mean_v": float(np.mean(common)), "code": found.code})


if __name__ == "__main__":
    bench.guard(main)
