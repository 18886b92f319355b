# =============================================================================
# noise_shares.py  output noise power of each device group
# =============================================================================

import math
import re
from dataclasses import dataclass

from . import rawfile

TOTAL = "onoise_total"
PLOT = "Integrated Noise"
TOLERANCE = 0.005

# Generators inside one device, named after the device's own total. The
# BSIM4 MOSFETs of the kit add ".part", resistors "_part".
PARTS = {
    ".": {"rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "id", "1overf", "igs", "igd", "igb"},
    "_": {"thermal", "1overf"},
}

GROUPS = ("pair", "load", "cascode", "tail", "degeneration", "steering", "bias", "dac", "tune", "source")

# Devices of lowbq_gm_slice, by their names in the slice
SLICE = {
    "xm1": "pair",         "xm2": "pair",
    "xm5": "load",         "xm6": "load",
    "xm7": "cascode",      "xm8": "cascode",
    "xm3": "tail",         "xm4": "tail",         "xm19": "tail",
    "xr1a": "degeneration", "xr1b": "degeneration", "xr2a": "degeneration", "xr2b": "degeneration",
    "xm9": "steering",     "xm10": "steering",
    "xm11": "steering",    "xm12": "steering",
}
SLICE_INSTANCE = re.compile(r"xslice\d+")

# Instances of lowbq_core, under the bench's xdut and the top level's xcore
FILTER = ("xdut", "xcore")
CORE = {
    "xinput":   "lowbq_gm",
    "xdamping": "lowbq_gm",
    "xfeedbk":  "lowbq_gm",
    "xsecond":  "lowbq_gm",
    "xdac":     "lowbq_dac",
    "xtune":    "lowbq_tune",
}

TOKEN = re.compile(r"[a-z0-9_\[\]]+")


class ShareError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    instances: tuple    # subcircuit instances from the bench down
    element: str        # the element inside the innermost one
    part: str           # a generator inside the device, or "" for its total


# -----------------------------------------------------------------------------
# Vector names
# -----------------------------------------------------------------------------

def parse(name):
    """The device and generator of one integrated output noise vector, such as
    onoise_total.m.xdut.xcore.xinput.xslice0.xm1.msky130_fd_pr__nfet_01v8_lvt or
    onoise_total_r.xdut.xcore.xinput.xslice0.xr1a.x0.rbody_thermal."""
    separator, body = name[len(TOTAL):len(TOTAL) + 1], name[len(TOTAL) + 1:]
    if not name.startswith(TOTAL) or separator not in PARTS or not body:
        raise ShareError(f"cannot read noise vector {name!r}")

    # A flattened element is named by its letter, its instances and its own name
    flattened = body[1:2] == "."
    tokens = body[2:].split(".") if flattened else body.split(".")
    if not all(TOKEN.fullmatch(token) for token in tokens):
        raise ShareError(f"cannot read noise vector {name!r}")
    count = next((index for index, token in enumerate(tokens) if not token.startswith("x")), len(tokens))
    instances, tail = tuple(tokens[:count]), tokens[count:]
    if not tail or tail[0][0] != body[0] or (flattened and not instances):
        raise ShareError(f"cannot read noise vector {name!r}: no element after its instances")

    element, extra = tail[0], tail[1:]
    if separator == "_" and not extra:
        stem, _, suffix = element.rpartition("_")
        if stem and suffix in PARTS["_"]:
            return Device(instances, stem, suffix)
        return Device(instances, element, "")
    if separator == "." and len(extra) <= 1 and set(extra) <= PARTS["."]:
        return Device(instances, element, "".join(extra))
    raise ShareError(f"cannot read noise vector {name!r}: unknown generator {'.'.join(extra)!r}")


def group_of(device):
    """Device group of a device, by its name inside its own subcircuit."""
    instances = device.instances

    # Every element of the bench itself: the sources, and the vcm and logic-pin resistors
    if not instances:
        return "source"
    where = ".".join(instances + (device.element,))
    if instances[:len(FILTER)] != FILTER or len(instances) == len(FILTER):
        raise ShareError(f"no device group for {where}, which lies outside the cells of lowbq_core")
    cell = CORE.get(instances[len(FILTER)])
    if cell is None:
        raise ShareError(f"no device group for {where}: lowbq_core has no known cell {instances[len(FILTER)]}")
    if cell == "lowbq_dac":
        return "dac"
    if cell == "lowbq_tune":
        return "tune"
    inside = instances[len(FILTER) + 1:] + (device.element,)
    if SLICE_INSTANCE.fullmatch(inside[0]):
        if len(inside) < 3 or inside[1] not in SLICE:
            raise ShareError(f"no device group for {where}: lowbq_gm_slice has no known device {inside[1]}")
        return SLICE[inside[1]]
    return "bias"


# -----------------------------------------------------------------------------
# Shares
# -----------------------------------------------------------------------------

def power(raw, name):
    """Square of an integral of noise2, which ngspice stores in rms volts."""
    values = raw.vectors[name]
    if values.size != 1:
        raise ShareError(f"{raw.path}: {name} holds {values.size} points, where the integral has one")
    value = complex(values[0])
    if value.imag != 0 or not math.isfinite(value.real) or value.real < 0:
        raise ShareError(f"{raw.path}: {name} is {value.real if value.imag == 0 else value}, not a noise voltage")
    return value.real ** 2


def shares(path):
    """Percent of the integrated output noise power in each device group, from a raw file of noise2."""
    raw = rawfile.read_raw(path)
    if raw.plotname != PLOT:
        raise ShareError(f"{path} holds the plot {raw.plotname!r}, not {PLOT!r}")
    names = {rawfile.bare_name(stored): stored for stored in raw.variables}
    if TOTAL not in names:
        raise ShareError(f"{path} holds no {TOTAL}")
    total = power(raw, names[TOTAL])
    if total == 0:
        raise ShareError(f"{path}: {TOTAL} is zero")

    # The input-referred vectors of the same plot are left out
    groups = dict.fromkeys(GROUPS, 0.0)
    totals, parts = set(), {}
    for name, stored in names.items():
        if not name.startswith(TOTAL) or name == TOTAL:
            continue
        device = parse(name)
        key = (device.instances, device.element)
        if device.part:
            parts[key] = name
            continue
        groups[group_of(device)] += power(raw, stored)
        totals.add(key)
    if orphans := [name for key, name in parts.items() if key not in totals]:
        raise ShareError(f"{path}: {orphans[0]} is a generator of a device with no total")

    added = sum(groups.values()) / total
    if abs(added - 1) > TOLERANCE:
        raise ShareError(f"{path}: the device groups add up to {100 * added:.2f} % of {TOTAL}, "
                         f"outside {100 * TOLERANCE:g} %")
    return {group: 100 * value / total for group, value in groups.items()}


def figures(path):
    return {f"share_{group}_pct": value for group, value in shares(path).items()}
