#!/usr/bin/env python3
# =============================================================================
# cmfb_held.py  common-mode loop margins at the code of the 27 C trim search
# =============================================================================
# The cmfb deck runs codes 0 and 15 at the row's corner. Here the code is the
# one that the trim search picks at 27 C in the row's range and mode, held at
# the row's temperature, as the ac bench holds it for the drift. The deck's
# loops run unchanged, with its held parameter set to that code.

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench  # noqa: E402

DECK = bench.ROOT / "benches" / "cmfb.sp"
PM = re.compile(r"^pm_deg\s*=\s*(\S+)", re.MULTILINE)


def body(setup, code):
    """The cmfb deck on the handed-over netlist, at this corner, range, mode and code."""
    lines = ["* lowbq cmfb_held bench", f".include {setup.header}", f".include {setup.netlist}",
             *(f".include {path}" for path in bench.TOPS)]
    params = 0
    for line in DECK.read_text().splitlines():
        if line.startswith(".include"):
            continue
        if line.startswith(".param vdd="):
            line = f".param vdd={setup.vdd:g} rng={setup.rng} tune={setup.tune} held={code} loops=1"
            params += 1
        lines.append(line)
    if params != 1:
        raise bench.BenchError(f"{DECK} has {params} .param lines of vdd, rng and tune, not one")
    return "\n".join(lines) + "\n"


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    deck = setup.folder / "cmfb_held.sp"
    log = setup.folder / "cmfb_held.log"
    deck.write_text(body(setup, found.code))
    text = bench.run_deck(deck, log)
    margins = [float(value) for value in PM.findall(text)]
    if len(margins) != 2:
        raise bench.BenchError(f"{log} gives {len(margins)} margins, not those of the V1 and V2 loops")
    # both loops are judged by the row, each printed as pm_deg
    for value in margins:
        print(f"pm_deg = {value:.6g}")
    bench.report({"pm_v1_deg": margins[0], "pm_v2_deg": margins[1], "code": found.code})


if __name__ == "__main__":
    bench.guard(main)
