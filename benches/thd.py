#!/usr/bin/env python3
# =============================================================================
# thd.py  THD at 200 mVpp differential and 50 kHz
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench  # noqa: E402

TONE_HZ = 50e3
PEAK_V = 0.05        # per side, so 200 mVpp differential
SETTLE_S = 20e-6
RECORD_S = 40e-6

# At tt in the 1 MHz range on the extracted lowbq_gm, the thd deck reads
# -62.031 dBc at a 10 ns step and at the 5 ns step of tone_transient, both with
# reltol 1e-5, and at 10 ns with reltol 1e-4 too, the first in 28 s against
# 50 s (the deck of a signoff run, rerun at each setting).
STEP_S = 10e-9


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    wave = setup.folder / "thd.raw"
    stop = SETTLE_S + RECORD_S
    deck = bench.circuit(setup, found.code, setup.rng, inputs=bench.sine(PEAK_V, TONE_HZ))
    bench.simulate(setup, "thd", deck, bench.tone_transient(wave, stop, STEP_S), [wave])
    bench.report({"thd_dbc": bench.thd_dbc(wave, TONE_HZ, SETTLE_S, stop), "code": found.code})


if __name__ == "__main__":
    bench.guard(main)
