#!/usr/bin/env python3
# =============================================================================
# thd.py  THD at 200 mVpp differential and 50 kHz
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, measure  # noqa: E402

TONE_HZ = 50e3
PEAK_V = 0.05        # per side, so 200 mVpp differential
SETTLE_S = 20e-6
RECORD_S = 40e-6


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    wave = setup.folder / "thd.raw"
    inputs = [f"vinp srcp 0 dc 0.9 sin(0.9 {PEAK_V} {TONE_HZ:g})",
              f"vinn srcn 0 dc 0.9 sin(0.9 {-PEAK_V} {TONE_HZ:g})"]

    # Tight tolerances, so truncation error stays far below the harmonics
    stop = SETTLE_S + RECORD_S
    control = ["option reltol=1e-5 abstol=1e-14 vntol=1e-9", f"tran 5n {stop:g} 0 5n",
               f"write {wave} v(outp) v(outn)"]
    bench.simulate(setup, "thd", bench.circuit(setup, found.code, setup.rng, inputs=inputs), control, [wave])

    time, (plus, minus) = bench.waveform(wave, ["v(outp)", "v(outn)"])
    bench.report({"thd_dbc": measure.thd_dbc(time, plus - minus, TONE_HZ, SETTLE_S, stop), "code": found.code})


if __name__ == "__main__":
    bench.guard(main)
