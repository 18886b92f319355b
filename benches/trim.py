#!/usr/bin/env python3
# =============================================================================
# trim.py  16-code trim search at 27 C, and range tracking at one code
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, trim  # noqa: E402

RANGE_500K = 2
RANGE_1M = 1
TABLE = "trim_codes.txt"


def track(setup, found):
    """The 500 kHz and 1 MHz ranges at the picked code, run at 27 C with the search's draw."""
    files = {rng: setup.folder / f"track_rng{rng}.raw" for rng in (RANGE_500K, RANGE_1M)}
    control = [f"option temp={bench.TRIM_TEMP}"]
    for rng, path in files.items():
        control += bench.range_alters(setup, rng)
        control += [bench.ac_sweep(bench.RANGES[rng].nominal), f"write {path} {bench.VECTORS}"]
    body = bench.circuit(setup, found.code, bench.TRIM_RANGE)
    bench.simulate(setup, "track", body, control, files.values())
    return trim.tracking(found.f0_by_code[found.code], files[RANGE_500K], files[RANGE_1M],
                         bench.OUTPUT, bench.SOURCE)


def main():
    setup = bench.Setup()
    found = bench.search(setup, every=True)
    tracked = track(setup, found) if setup.rng == bench.TRIM_RANGE else {}
    # The other benches bisect; their pick must be this search's
    bisected = bench.search(setup, tag="_bisect")
    tracked["bisect_code_diff"] = bisected.code - found.code

    # Every code, for make trim
    title = (f"f0 of every trim code at {bench.TRIM_TEMP} C, {bench.RANGES[setup.rng].name} range, "
             f"corner {os.environ['SIGNOFF_CORNER']}")
    (setup.folder / TABLE).write_text("\n".join([title, *found.table()]) + "\n")

    for name, value in found.figures():
        print(f"{name} = {value}")
    bench.report(tracked)


if __name__ == "__main__":
    bench.guard(main)
