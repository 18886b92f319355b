# =============================================================================
# sim_rows.py  rows of one range from a log of signoff sim
# =============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ROW = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[^:]+): ")
RUN = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<summary>.*)$")
FIGURE = re.compile(r"^[A-Za-z_]\w*=")
TRAILER = re.compile(r"^Not a sign-off\. ")


class RowsError(RuntimeError):
    pass


def listed(value):
    return value if isinstance(value, list) else [value]


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def read_rows(path, seen=()):
    """The [[spec]] rows of a configuration, with those of the files it includes."""
    if path in seen:
        raise RowsError(f"{path} includes itself")
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"cannot read {path}: {error}") from None
    rows = [row for name in listed(config.get("include", [])) for row in read_rows(ROOT / name, (*seen, path))]
    return rows + config.get("spec", [])


def range_rows(rows, benches, rng, tune=0):
    """The rows of these benches that belong to range rng in bias mode tune (0 the fixed reference, 1 the
    tuning loop), as the rows that run without samples and those that need mismatch samples.

    A row that names no range belongs to every range, and one that names no tune runs with tune = 0.
    """
    plain, sampled = [], []
    for row in rows:
        at = row.get("at", {})
        if row.get("figure", "").rpartition(".")[0] not in benches:
            continue
        if rng in listed(at.get("rng", rng)) and tune in listed(at.get("tune", 0)):
            (sampled if row.get("samples") else plain).append(row)
    return plain, sampled


# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

def judge(lines, rows, benches):
    """The lines to print, without the rows of other ranges, and what fails: a failed run, a row of the
    range that is missing or not measured, or a binding one that is missed."""
    wanted = {row["name"]: row for row in rows}
    shown, faults, judged, finished = [], [], set(), False
    for line in lines:
        if row := ROW.match(line):
            if row["name"] not in wanted:
                continue
            judged.add(row["name"])
            status = row["status"]
            if status.startswith("not measured") or status.startswith("missed") and not wanted[row["name"]].get("stretch"):
                faults.append(f"row {row['name']} is {status}")
        elif (run := RUN.match(line)) and run["bench"] in benches and not FIGURE.match(run["summary"]):
            faults.append(f"the {run['bench']} run at {run['where']} failed")
        finished = finished or bool(TRAILER.match(line))
        shown.append(line)
    faults += [f"row {name} was not printed" for name in wanted if name not in judged]
    if not finished:
        faults.append("the log has no closing line, so signoff sim did not finish")
    return shown, faults


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the rows of one range from a log of signoff sim, which "
                                                 "judges every row of its benches at the range given by --at.")
    parser.add_argument("config", type=Path, help="configuration that signoff sim ran, signoff/lowbq.toml")
    parser.add_argument("log", type=Path, help="its output, both streams")
    parser.add_argument("--rng", type=int, required=True, help="the range that it ran")
    parser.add_argument("--tune", type=int, default=0, choices=(0, 1), help="the bias mode that it ran")
    parser.add_argument("--status", type=int, required=True, help="its exit code")
    parser.add_argument("--benches", nargs="+", required=True, help="the benches that it ran")
    options = parser.parse_args(argv)

    try:
        plain, sampled = range_rows(read_rows(options.config), options.benches, options.rng, options.tune)
        if not plain:
            raise RowsError(f"{options.config} has no row of {', '.join(options.benches)} at rng = {options.rng}"
                            f" and tune = {options.tune}")
        lines = options.log.read_text(errors="replace").splitlines()
    except (RowsError, OSError) as error:
        print(f"sim_rows.py: {error}", file=sys.stderr)
        return 1
    shown, faults = judge(lines, plain, options.benches)

    # Exit code 1 may come from a row of another range, judged on this range's figures
    if options.status not in (0, 1):
        faults.append(f"signoff sim exited with {options.status}")

    # signoff's closing line stays last
    if sampled:
        place = len(shown) - bool(shown and TRAILER.match(shown[-1]))
        shown.insert(place, "Not run, as --samples 0 leaves out rows with mismatch samples: "
                            + ", ".join(row["name"] for row in sampled))

    print("\n".join(shown))
    for fault in faults:
        print(f"sim_rows.py: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
