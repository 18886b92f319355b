# =============================================================================
# worst_crossing.py  crossings of least margin, by range or by row
# =============================================================================

import argparse
import itertools
import math
import sys
from pathlib import Path

from crossings_table import CONFIG, TableError, parse_number, read_log, read_specs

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


def nearest_to_window(rows, figure, crossings, low, high, ranges=RANGES, temps=(), tune=""):
    """The row of figure nearest either limit of low..high over the given ranges and every temperature,
    from a log without samples, and its margin, negative outside the window.

    Results of other ranges are passed over. A result without a temperature is that of its crossing's
    own. With temps every crossing must have a result at each of them in every range. A tie goes to the
    crossing listed first in the configuration, then to the result first in the log.
    """
    if low is None and high is None:
        raise TableError(f"{figure} has no limit to come near")
    low = -math.inf if low is None else low
    high = math.inf if high is None else high
    wanted = {f"{temp:g}" for temp in temps}

    found, margins = set(), []
    for row in rows:
        if row["figure"] != figure or row["samples"]:
            continue
        conditions = [f"{name}={row[name]}" for name in ("rng", "temp", "tune") if row[name]]
        where = " ".join([row["crossing"], *conditions])
        if row["rng"] == "":
            raise TableError(f"{figure} at {where}: not a result of one range")
        if int(row["rng"]) not in ranges:
            continue
        if tune and row["tune"] != tune:
            raise TableError(f"{figure} at {where}: not a result of tune={tune}")
        if wanted and row["temp"] not in wanted | {""}:
            raise TableError(f"{figure} at {where}: not a result at {', '.join(sorted(wanted))} C")
        key = (row["crossing"], int(row["rng"]), row["temp"])
        if key in found:
            raise TableError(f"{figure} at {where} appears twice")
        found.add(key)
        least = parse_number(row["least"], figure, where)
        greatest = parse_number(row["greatest"], figure, where)
        margins.append((min(least - low, high - greatest), crossings.index(row["crossing"]), len(margins), row))

    needed = itertools.product(crossings, ranges, sorted(wanted) or [None])
    if missing := [(name, rng, temp) for name, rng, temp in needed
                   if not any(key[:2] == (name, rng) and (temp is None or key[2] == temp) for key in found)]:
        listed = ", ".join(f"{name} rng={rng}" + (f" temp={temp}" if temp else "") for name, rng, temp in missing)
        raise TableError(f"no {figure} at {listed}")
    margin, _, _, row = min(margins, key=lambda entry: entry[:3])
    return row, margin


def row_pick(log, name, corners, specs, only=None):
    """CROSSING:TEMP of the result in a log nearest a limit of the named row, at the row's conditions."""
    if name not in specs:
        raise TableError(f"row {name!r} is not in the configuration")
    spec = specs[name]
    bench, _, figure = spec["figure"].partition(".")
    at = {key: value if isinstance(value, list) else [value] for key, value in spec.get("at", {}).items()}
    tune = f"{at['tune'][0]:g}" if len(at.get("tune", [])) == 1 else ""
    ranges = tuple(at.get("rng", RANGES))
    if only:
        if stray := [rng for rng in only if rng not in ranges]:
            raise TableError(f"row {name} has no rng={', '.join(map(str, stray))}")
        ranges = tuple(only)

    crossings = [corner["name"] for corner in corners]
    figures = {key: entry["figure"] for key, entry in specs.items()}
    rows = read_log(log, log.stem, bench, crossings, figures)
    row, _ = nearest_to_window(rows, figure, crossings, spec.get("min"), spec.get("max"), ranges,
                               tuple(at.get("temp", ())), tune)
    own = {corner["name"]: corner["temp"] for corner in corners}
    return f"{row['crossing']}:{row['temp'] or format(own[row['crossing']], 'g')}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print RNG:CROSSING for the greatest figure of each range in a "
                                                 "log of make crossings-each, or with --row CROSSING:TEMP of the "
                                                 "result nearest a limit of that row.")
    parser.add_argument("log", type=Path, help="log of a run without samples, build/crossings/thd.log")
    parser.add_argument("--bench", default="thd", help="bench that wrote the log")
    parser.add_argument("--figure", default="thd_dbc", help="figure whose greatest value has the least margin")
    parser.add_argument("--row", help="row of the configuration whose figure, limits, ranges, temperatures and "
                                      "mode are judged")
    parser.add_argument("--rng", type=int, action="append", help="with --row, judge this range of the row's alone")
    options = parser.parse_args(argv)

    try:
        corners, specs = read_specs(CONFIG)
        crossings = [corner["name"] for corner in corners]
        if not crossings:
            raise TableError(f"{CONFIG} lists no crossing")
        if options.row is None:
            figures = {name: spec["figure"] for name, spec in specs.items()}
            rows = read_log(options.log, options.log.stem, options.bench, crossings, figures)
            picks = worst_crossings(rows, options.figure, crossings)
            lines = [f"{rng}:{crossing}" for rng, crossing in picks.items()]
        else:
            lines = [row_pick(options.log, options.row, corners, specs, options.rng)]
    except TableError as error:
        print(f"worst_crossing.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
