#!/usr/bin/env python3
# =============================================================================
# noise.py  integrated output noise and the share of each device group
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, noise_shares, rawfile  # noqa: E402


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    total = setup.folder / "noise_total.raw"
    spectrum = setup.folder / "noise_spectrum.raw"
    devices = setup.folder / "noise_devices.raw"

    # KLU breaks .noise, so the default solver is kept
    control = bench.trim_alters(setup, found.code)
    control += bench.noise_analysis(setup, spectrum, total, devices)
    bench.simulate(setup, "noise", bench.circuit(setup, found.code, setup.rng), control, [total, spectrum, devices])

    integrated = rawfile.read_raw(total).vector("onoise_total")
    shares = noise_shares.figures(devices)
    bench.report({"vn_uv": float(abs(integrated[0])) * 1e6, "code": found.code, **shares})


if __name__ == "__main__":
    bench.guard(main)
