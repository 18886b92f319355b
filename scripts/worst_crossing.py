# =============================================================================
# worst_crossing.py  crossing of least margin in each range
# =============================================================================

import argparse
import sys
from pathlib import Path

from crossings_table import CONFIG, TableError, parse_number, read_config, read_log

RANGES = (0, 1, 2)


def worst_crossings(rows, figure, crossings, ranges=RANGES):
    """The crossing of the greatest value of figure in each range, from the rows of a log without samples.

    A tie goes to the crossing listed first in the configuration.
    """
    found = {}
    for row in rows:
        if row["figure"] != figure or row["samples"]:
            continue
        where = f"{row['crossing']} rng={row['rng']}"
        if row["rng"] == "" or int(row["rng"]) not in ranges:
            raise TableError(f"{figure} at {where}: not a result of rng {', '.join(map(str, ranges))}")
        key = (int(row["rng"]), row["crossing"])
        if key in found:
            raise TableError(f"{figure} at {where} appears twice")
        found[key] = parse_number(row["greatest"], figure, where)

    picks = {}
    for rng in ranges:
        if missing := [name for name in crossings if (rng, name) not in found]:
            raise TableError(f"no {figure} at rng={rng} for {', '.join(missing)}")
        picks[rng] = max(crossings, key=lambda name: found[(rng, name)])
    return picks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print RNG:CROSSING for the greatest figure of each range in a "
                                                 "log of make crossings-each.")
    parser.add_argument("log", type=Path, help="log of a run without samples, build/crossings/thd.log")
    parser.add_argument("--bench", default="thd", help="bench that wrote the log")
    parser.add_argument("--figure", default="thd_dbc", help="figure whose greatest value has the least margin")
    options = parser.parse_args(argv)

    try:
        crossings, figures = read_config(CONFIG)
        if not crossings:
            raise TableError(f"{CONFIG} lists no crossing")
        rows = read_log(options.log, options.log.stem, options.bench, crossings, figures)
        picks = worst_crossings(rows, options.figure, crossings)
    except TableError as error:
        print(f"worst_crossing.py: {error}", file=sys.stderr)
        return 1
    for rng, crossing in picks.items():
        print(f"{rng}:{crossing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
