#!/usr/bin/env python3
# =============================================================================
# psrr.py  rejection of VDD at the output, trimmed code
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench  # noqa: E402

FREQUENCIES_HZ = (100e3, 1e6)


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    response = setup.folder / "psrr.raw"

    # Ripple on VDD alone, the inputs held at 0.9 V
    supply = ["vvdd vdd 0 dc {vdd} ac 1"]
    inputs = ["vinp srcp 0 dc 0.9", "vinn srcn 0 dc 0.9"]
    control = [f"option temp={setup.temp:g}", "ac dec 50 1k 10meg",
               f"write {response} {' '.join(bench.OUTPUT)} v(vdd)"]
    body = bench.circuit(setup, found.code, setup.rng, supply=supply, inputs=inputs)
    bench.simulate(setup, "psrr", body, control, [response])

    # Each name is printed once for each frequency, 100 kHz first
    for name, values in bench.supply_rejection(response, FREQUENCIES_HZ).items():
        for value in values:
            print(f"{name} = {value:.6g}")
    print(f"code = {found.code}")


if __name__ == "__main__":
    bench.guard(main)
