#!/usr/bin/env python3
# =============================================================================
# merge_units.py  folds parallel unit devices of an extracted netlist
# =============================================================================
# Magic writes every drawn unit as a device of its own, so the four cells of
# the filter carry about four times the transistors of the schematic. Units of
# one model and size on the same nets are written here as one device with
# m = mult = N, as the schematic writes them: the kit scales each device's
# mismatch by 1/sqrt(l * w * mult), so one draw of the merged device has the
# spread of N independent units. Dummies, whose every terminal is on one net,
# are dropped. Every parasitic capacitor is kept.

import re
import sys
from collections import OrderedDict
from pathlib import Path

TERMINALS = {"fet": 4, "res": 3, "cap": 2}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def kind(model):
    if re.search(r"__[np]fet_", model):
        return "fet"
    if "__res_" in model:
        return "res"
    if "__cap_" in model:
        return "cap"
    raise NetlistError(f"unknown device model {model}")


def joined(lines):
    """Lines with their '+' continuations appended."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def device(line):
    fields = line.split()
    name = fields[0]
    model_at = next((i for i, f in enumerate(fields[1:], 1) if f.startswith("sky130_")), None)
    if model_at is None:
        raise NetlistError(f"no kit model on line: {line}")
    model = fields[model_at]
    nodes = fields[1:model_at]
    if len(nodes) != TERMINALS[kind(model)]:
        raise NetlistError(f"{name}: {len(nodes)} terminals for {model}")
    params = OrderedDict()
    for field in fields[model_at + 1:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"{name}: parameter without a value: {field}")
        params[key.lower()] = value
    if "m" in params or "mult" in params:
        raise NetlistError(f"{name}: already has a multiplier")
    return name, model, nodes, params


def merge(lines):
    out, devices, dropped = [], OrderedDict(), 0
    for line in joined(lines):
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, model, nodes, params = device(line)
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if kind(model) == "fet" and nodes[0] > nodes[2]:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            params = OrderedDict((SWAPPED.get(k, k), v) for k, v in params.items())
        key = (model, tuple(nodes), tuple(sorted(params.items())))
        if key in devices:
            devices[key][1] += 1
        else:
            devices[key] = [name, 1, model, nodes, params]

    body = []
    for name, count, model, nodes, params in devices.values():
        text = " ".join(f"{k}={v}" for k, v in params.items())
        body.append(f"{name} {' '.join(nodes)} {model} {text} mult={count} m={count}")

    ends = next((i for i, line in enumerate(out) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise NetlistError("no .ends line")
    head = out[:ends]
    note = f"* {sum(d[1] for d in devices.values())} units merged into {len(devices)} devices, {dropped} dummies dropped"
    return head[:1] + [note] + head[1:] + body + out[ends:]


def main(argv):
    if len(argv) != 3:
        print("usage: merge_units.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        lines = merge(Path(argv[1]).read_text().splitlines())
    except (OSError, NetlistError) as error:
        print(f"merge_units.py: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text("\n".join(lines) + "\n")
    print(f"merge_units.py: {argv[2]}: {lines[1][2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
