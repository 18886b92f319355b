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
#
# Each merged device takes the name of the schematic device on the same nets,
# with the slice's instance name in front (xslice0.xm1), so that a bench
# reads the same device by the same name in either netlist.

import re
import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq.netlist import NetlistError, joined  # noqa: E402

TERMINALS = {"fet": 4, "res": 3, "cap": 2}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# Magic may give one unit the whole diffusion of a net that several share,
# so junction areas and perimeters are summed over the units and written
# as their mean.
JUNCTION = ("ad", "as", "pd", "ps")

# Magic writes a large value with a scale suffix (ps=1.0116k)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", re.I)


def number(name, text):
    """A SPICE number, with its scale suffix if it has one."""
    found = NUMBER.fullmatch(text)
    if found is None:
        raise NetlistError(f"{name}: {text} is not a number")
    value, suffix = found.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


def kind(model):
    if re.search(r"__[np]fet_", model):
        return "fet"
    if "__res_" in model:
        return "res"
    if "__cap_" in model:
        return "cap"
    raise NetlistError(f"unknown device model {model}")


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


def key(model, nodes):
    """What a device connects, the same for a unit and its schematic device."""
    if kind(model) == "fet":
        return (model, tuple(sorted((nodes[0], nodes[2]))), nodes[1], nodes[3])
    if kind(model) == "res":
        return (model, tuple(sorted(nodes[:2])), nodes[2])
    return (model, tuple(nodes))


def schematic_names(lines, top):
    """Key of every device of cell top, flattened one level, to its name."""
    cells, name, body = {}, None, []
    for line in joined(lines):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name, ports, body = fields[1], fields[2:], []
        elif fields[0].lower() == ".ends":
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(fields)
    if top not in cells:
        raise NetlistError(f"the schematic has no subcircuit {top}")

    names = {}

    def add(dev_key, dev_name):
        names[dev_key] = None if dev_key in names else dev_name

    for fields in cells[top][1]:
        if fields[-1] in cells:
            instance = fields[0].lower()
            ports, body = cells[fields[-1]]
            outer = dict(zip(ports, fields[1:-1]))
            for inner in body:
                model_at = next(i for i, f in enumerate(inner) if f.startswith("sky130_"))
                nodes = [outer.get(n, f"{instance}_{n}") for n in inner[1:model_at]]
                add(key(inner[model_at], nodes), f"{instance}.{inner[0].lower()}")
        else:
            model_at = next(i for i, f in enumerate(fields) if f.startswith("sky130_"))
            add(key(fields[model_at], fields[1:model_at]), fields[0].lower())
    return names


def merge(lines, names):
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
        shape = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        group = (model, tuple(nodes), shape)
        if group in devices:
            devices[group][1] += 1
            merged = devices[group][4]
            for k in JUNCTION:
                if k in params:
                    merged[k] += number(name, params[k])
        else:
            params = OrderedDict((k, number(name, v) if k in JUNCTION else v) for k, v in params.items())
            devices[group] = [name, 1, model, nodes, params]

    body, used, unnamed = [], set(), 0
    for name, count, model, nodes, params in devices.values():
        own = names.get(key(model, nodes))
        if own is None:
            unnamed += 1
        elif own in used:
            raise NetlistError(f"{own} matches more than one merged device")
        else:
            used.add(own)
            name = own if own.startswith("x") else "x" + own
        text = " ".join(f"{k}={v / count:.6g}" if k in JUNCTION else f"{k}={v}" for k, v in params.items())
        body.append(f"{name} {' '.join(nodes)} {model} {text} mult={count} m={count}")

    ends = next((i for i, line in enumerate(out) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise NetlistError("no .ends line")
    head = out[:ends]
    note = (f"* {sum(d[1] for d in devices.values())} units merged into {len(devices)} devices, "
            f"{dropped} dummies dropped, {unnamed} devices with no schematic name")
    return head[:1] + [note] + head[1:] + body + out[ends:]


def main(argv):
    if len(argv) != 4:
        print("usage: merge_units.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        extracted = Path(argv[1]).read_text().splitlines()
        top = next(line.split()[1] for line in extracted if line.lower().startswith(".subckt"))
        names = schematic_names(Path(argv[2]).read_text().splitlines(), top)
        lines = merge(extracted, names)
    except (OSError, NetlistError) as error:
        print(f"merge_units.py: {error}", file=sys.stderr)
        return 1
    except StopIteration:
        print(f"merge_units.py: {argv[1]} has no .subckt line", file=sys.stderr)
        return 1
    Path(argv[3]).write_text("\n".join(lines) + "\n")
    print(f"merge_units.py: {argv[3]}: {lines[1][2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
