#!/usr/bin/env python3
# =============================================================================
# noise.py  integrated output noise, 1 kHz to ten times nominal f0
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, rawfile  # noqa: E402


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    total = setup.folder / "noise_total.raw"
    spectrum = setup.folder / "noise_spectrum.raw"

    # KLU breaks .noise, so the default solver is kept
    control = bench.trim_alters(setup, found.code)
    control += bench.noise_analysis(setup, spectrum, total)
    bench.simulate(setup, "noise", bench.circuit(setup, found.code, setup.rng), control, [total, spectrum])

    integrated = rawfile.read_raw(total).vector("onoise_total")
    bench.report({"vn_uv": float(abs(integrated[0])) * 1e6, "code": found.code})


if __name__ == "__main__":
    bench.guard(main)
