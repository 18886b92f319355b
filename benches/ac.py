#!/usr/bin/env python3
# =============================================================================
# ac.py  gain at f0 and f0 drift at the held code
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, measure, trim  # noqa: E402


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    reference = setup.folder / "ac_27c.raw"
    corner = setup.folder / "ac_corner.raw"

    # Same seed, same draw: the 27 C rerun must give the search's f0 again
    control = bench.trim_alters(setup, found.code)
    control += [f"option temp={bench.TRIM_TEMP}", bench.ac_sweep(setup.nominal), f"write {reference} {bench.VECTORS}"]
    control += [f"option temp={setup.temp:g}", bench.ac_sweep(setup.nominal), f"write {corner} {bench.VECTORS}"]
    bench.simulate(setup, "ac", bench.circuit(setup, found.code, setup.rng), control, [reference, corner])

    f0_reference = trim.f0_from_response(*bench.response(reference))
    frequency, gain = bench.response(corner)
    f0 = trim.f0_from_response(frequency, gain)
    bench.report({
        "gain_f0_db": measure.gain_db(frequency, gain, f0),
        "f0_drift_pct": 100 * (f0 / f0_reference - 1),
        "f0_khz": f0 / 1e3,
        "code": found.code,
        "draw_check_pct": 100 * (f0_reference / found.f0_by_code[found.code] - 1),
    })


if __name__ == "__main__":
    bench.guard(main)
