#!/usr/bin/env python3
# =============================================================================
# model.py  model filter f0 against the transistor filter
# =============================================================================

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, model, trim  # noqa: E402


def main():
    setup = bench.Setup()
    # The block runs bias lowbq_gm from the DAC in the iref mode, so the model is fitted in that mode only
    if setup.tune != 0:
        raise bench.BenchError(f"tune is {setup.tune}; the model is fitted to block runs in the iref mode, so only tune = 0 runs")
    found = bench.search(setup)

    # transistor filter at the held code and the corner's temperature
    response = setup.folder / "filter_transistor.raw"
    control = bench.trim_alters(setup, found.code)
    control += [f"option temp={setup.temp:g}", bench.ac_sweep(setup.nominal), f"write {response} {bench.VECTORS}"]
    bench.simulate(setup, "filter_transistor", bench.circuit(setup, found.code, setup.rng), control, [response])
    f0_transistor = trim.f0_from_response(*bench.response(response))

    fit = model.characterise(setup, found.code)
    fit.save(setup.folder / "fit.json")
    f0_model = model.filter_f0(setup, fit)

    figures = {
        "f0_err_pct": 100 * (f0_model / f0_transistor - 1),
        "f0_model_khz": f0_model / 1e3,
        "f0_transistor_khz": f0_transistor / 1e3,
        "code": found.code,
        **fit.figures(),
    }
    (setup.folder / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    bench.report(figures)


if __name__ == "__main__":
    bench.guard(main)
