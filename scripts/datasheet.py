# =============================================================================
# datasheet.py  lowbq datasheet and its plots from sign-off runs
# =============================================================================

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lowbq import bench, noise_shares, rawfile, trim  # noqa: E402

CONFIGS = {"lowbq": "signoff/lowbq.toml", "lowbq_gm": "signoff/lowbq_gm.toml"}
CROSSINGS_CONFIG = ROOT / "crossings" / "lowbq_crossings.toml"
PENDING = ROOT / "signoff" / "pending"
TOP = ROOT / "spice" / "lowbq.spice"
WIRES = ROOT / "spice" / "lowbq_wires.spice"
GM_SCHEMATIC_PNGS = [f"lowbq_gm_schematic_{part}.png" for part in range(1, 5)]
TUNE_SCHEMATIC_PNGS = [f"lowbq_tune_schematic_{part}.png" for part in range(1, 6)]
SCHEMATIC_PNGS = GM_SCHEMATIC_PNGS + ["lowbq_gm_slice_schematic.png"] + TUNE_SCHEMATIC_PNGS
LAYOUT_PNG = "lowbq_gm_layout.png"
LAYOUT_SCRIPT = "layout/lowbq_gm.tcl"
LAYOUT_GDS = "build/extracted/lowbq_gm.gds"

# Layers of Magic's DRC planes, which Magic leaves out of a cell's bounding box
MAG_CHECK_LAYERS = {"checkpaint", "error_p", "error_s", "error_ps"}

CORNERS = ["tt", "ss", "ff"]

# Ranges by rising f0, with the slices that en1 = rng or rng1 and en2 = rng enable
ORDER = sorted(bench.RANGES, key=lambda rng: bench.RANGES[rng].nominal)
SHORT = {0: "250k", 2: "500k", 1: "1M"}
SLICES = {0: 1, 2: 2, 1: 4}

# Bias modes by the level of TUNE
MODES = {0: "fixed reference", 1: "tuning loop"}
TUNING_RANGE = 1
DRIFT_TEMPS = (-40, 125)

# The records that make model-records writes from the fits of the sign-off run
MODEL_RECORDS = ["tt_250k", "tt_1M"]
MODEL_FILES = {
    "fit.csv": ["name", "value", "unit"],
    "thd_amplitude.csv": ["amplitude_mvpp", "thd_dbc"],
    "thd_frequency.csv": ["tone_khz", "thd_dbc"],
    "thd_points.csv": ["amplitude_mvpp", "thd_model_dbc", "thd_transistor_dbc", "difference_db"],
    "noise_spectrum.csv": ["frequency_hz", "model_nv_rthz", "transistor_nv_rthz"],
    "noise_points.csv": ["name", "model_uv", "transistor_uv", "difference_pct"],
}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
THD_TONE_KHZ = 50

DECIMALS = {"kHz": 1, "dB": 2, "dBc": 1, "deg": 1, "uVrms": 1, "uA": 1, "%": 1, "mV": 2}
FIGURE_DECIMALS = {"model.f0_err_pct": 2}

FIT_NAMES = {
    "code": "Trim code",
    "gm_us": "Transconductance gm",
    "gout_us": "Output conductance gout",
    "cin_ff": "Input capacitance cin",
    "cout_ff": "Output capacitance cout",
    "k3_per_v2": "Third-order coefficient k3",
    "vl_mv": "Linear range VL",
    "noise_white_pa_rthz": "White noise current density",
    "noise_corner_hz": "Flicker noise corner",
}

# Device groups of the noise bench, with the devices that each holds
NOISE_GROUPS = {
    "pair":         ("Input pairs", "slice"),
    "load":         ("Loads", "slice"),
    "cascode":      ("Load cascodes", "slice"),
    "tail":         ("Middle and half tails", "slice"),
    "degeneration": ("Degeneration resistors", "slice"),
    "steering":     ("Steering switches", "slice"),
    "bias":         ("Bias, replica, common-mode loop and switches", "the rest of lowbq_gm"),
    "dac":          ("Bias DAC", "lowbq_dac"),
    "tune":         ("Tuning block", "lowbq_tune"),
    "source":       ("Testbench", "2 kOhm sources, VCM and logic-pin resistors"),
}

PINS = [
    ("inp", "input", "Positive signal input"),
    ("inn", "input", "Negative signal input"),
    ("outp", "output", "Positive signal output"),
    ("outn", "output", "Negative signal output"),
    ("vcm", "input", "Common-mode reference of 0.9 V. With TUNE high it carries the current of the tuning block's "
                     "resistor chains, so drive it from a low impedance."),
    ("iref", "input", "Bias reference, 10 uA sourced into the pin"),
    ("rng", "input", "Range select, high for 1 MHz"),
    ("rng1", "input", "Range select while RNG is low, high for 500 kHz and low for 250 kHz"),
    ("tune", "input", "Bias mode, high for the tuning loop and low for the fixed reference"),
    ("trim0", "input", "Trim code bit 0 (LSB)"),
    ("trim1", "input", "Trim code bit 1"),
    ("trim2", "input", "Trim code bit 2"),
    ("trim3", "input", "Trim code bit 3 (MSB)"),
    ("vdd", "supply", "Supply, 1.8 V nominal"),
    ("vss", "supply", "Ground"),
]


class SourceError(RuntimeError):
    pass


def range_name(rng):
    return bench.RANGES[rng].name


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SourceError(f"cannot parse {path}: {error}") from None


def read_csv(path, columns):
    """Rows of a CSV as dicts; lines starting with # are comments."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip() and not line.startswith("#")]
    if not lines:
        raise SourceError(f"{path} is empty")
    reader = csv.DictReader(lines)
    if missing := [name for name in columns if name not in reader.fieldnames]:
        raise SourceError(f"{path} has no column {missing[0]!r} (holds {', '.join(reader.fieldnames)})")
    rows = list(reader)
    if not rows:
        raise SourceError(f"{path} holds no data row")
    return rows


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SourceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SourceError(f"{where}: value is {text}")
    return value


@dataclass
class Config:
    name: str
    specs: dict
    corners: list
    cells: list
    layouts: dict
    benches: dict = field(default_factory=dict)

    @property
    def drawn(self):
        return list(self.layouts)


def read_config(name):
    """Rows and corners of a sign-off configuration, with those of its locked include."""
    path = ROOT / CONFIGS[name]
    config = read_toml(path)
    included = read_toml(ROOT / config["include"]) if "include" in config else {}
    specs = {}
    for spec in included.get("spec", []) + config.get("spec", []):
        if spec["name"] in specs:
            raise SourceError(f"row {spec['name']} is given twice in {path} and its include")
        specs[spec["name"]] = spec
    corners = config.get("corner") or included.get("corner", [])
    library = config.get("library", {})
    cells = list(library.get("cells", []))
    layouts = {}
    if library.get("layout"):
        layouts = {cell: library["layout"].format(cell=cell) for cell in cells}
    layouts |= {cell["name"]: cell["layout"] for cell in config.get("cell", []) if cell.get("layout")}
    benches = {entry["name"]: list(entry.get("cell", []))
               for entry in included.get("bench", []) + config.get("bench", [])}
    return Config(name, specs, corners, cells, layouts, benches)


@dataclass
class Run:
    label: str
    config: str
    version: str
    verdict: str
    failed: list
    path: Path = None
    figures: dict = field(default_factory=dict)
    stale: list = field(default_factory=list)

    @property
    def text(self):
        return f"signoff run {CONFIGS[self.config]} (signoff {self.version}, verdict {self.verdict})"


def read_report(folder, name, label):
    """The identity of a signoff run and the spec rows that it did not pass."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SourceError(f"cannot parse {path}: {error}") from None
    if report.get("name") != name:
        raise SourceError(f"{path} is a run of {report.get('name')!r}, not {name!r}")

    # A run with --only that left out spec did not write the values beside it
    if "spec" in report.get("not_run", []):
        raise SourceError(f"{path} is of a run that left out the spec check, so it did not make spec/values.csv")
    for key in ("version", "verdict"):
        if key not in report:
            raise SourceError(f"{path} has no {key!r}")
    checks = report.get("checks", {})
    items = [item for item in checks.get("spec", {}).get("items", []) if item["status"] in ("fail", "error")]

    # signoff fails an open item under which every row passes, and names it pending/ROW
    stale = [item["name"].partition("/")[2] for item in items
             if item["name"].startswith("pending/") and item.get("text", "").startswith("nothing fails under")]
    failed = [item["name"] for item in items if item["name"].partition("/")[2] not in stale]
    failed += [f"check {check}" for check, result in checks.items() if check != "spec" and result["status"] == "fail"]
    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise SourceError(f"{path} holds figures that are not a name-to-value table")
    return Run(label, name, report["version"], report["verdict"], failed, path, figures, stale)


def run_figure(run, name):
    if name not in run.figures:
        raise SourceError(f"{run.path} has no figure {name}")
    return number(run.figures[name], f"{run.path} figure {name}")


def read_pending():
    try:
        lines = PENDING.read_text().splitlines()
    except OSError as error:
        raise SourceError(f"cannot read {PENDING}: {error.strerror}") from None
    pending = {}
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, name):
    """The open item of a row, by its own key or by a bare key that prefixes its name."""
    key = f"{config}:spec:{name}"
    if key in pending:
        return pending[key]
    for item, reason in pending.items():
        if ":" not in item and name.startswith(item + "_"):
            return reason
    return None


def top_pins():
    try:
        text = TOP.read_text()
    except OSError as error:
        raise SourceError(f"cannot read {TOP}: {error.strerror}") from None
    return subckt_pins(text, "lowbq")


def subckt_pins(text, name):
    """Pins of a .subckt, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                pins += following[1:].split()
            return [pin for pin in pins if "=" not in pin]
    raise SourceError(f"{TOP} holds no .subckt {name}")


def integers(words, count, where):
    if len(words) < count:
        raise SourceError(f"{where}: {count} numbers expected, found {' '.join(words)!r}")
    try:
        return [int(word) for word in words[:count]]
    except ValueError:
        raise SourceError(f"{where}: {' '.join(words)!r} holds a word that is not an integer") from None


def mag_size(path):
    """Width and height in um of a Magic cell over its own paint and the boxes of its instances."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SourceError(f"cannot read {shown(path)}: {error.strerror}; run make layout") from None

    # Without magscale a unit is 10 nm, and magscale 1 2 halves it
    unit = 0.01
    layer, transform, boxes = None, None, []
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{shown(path)}:{line_number}"
        if not words:
            continue
        key = words[0]
        if key == "magscale":
            numerator, denominator = integers(words[1:], 2, where)
            if numerator <= 0 or denominator <= 0:
                raise SourceError(f"{where}: magscale {numerator} {denominator}")
            unit = 0.01 * numerator / denominator
        elif key == "<<":
            layer = words[1] if len(words) > 1 else None
        elif key == "rect" and layer not in MAG_CHECK_LAYERS:
            boxes.append(integers(words[1:], 4, where))
        elif key == "use":
            transform = None
        elif key == "transform":
            transform = integers(words[1:], 6, where)
        elif key == "array":
            # Arrayed instances are not used by the layout scripts, so their spacing is not read
            raise SourceError(f"{where}: an arrayed instance, which the datasheet does not read")
        elif key == "box":
            if transform is None:
                raise SourceError(f"{where}: an instance box with no transform ahead of it")
            x1, y1, x2, y2 = integers(words[1:], 4, where)
            a, b, c, d, e, f = transform
            corners = [(a * x + b * y + c, d * x + e * y + f) for x in (x1, x2) for y in (y1, y2)]
            boxes.append([min(x for x, _ in corners), min(y for _, y in corners),
                          max(x for x, _ in corners), max(y for _, y in corners)])
    if not boxes:
        raise SourceError(f"{shown(path)} holds no paint and no instance")
    width = max(box[2] for box in boxes) - min(box[0] for box in boxes)
    height = max(box[3] for box in boxes) - min(box[1] for box in boxes)
    return width * unit, height * unit


@dataclass
class Layout:
    mag: Path
    width: float
    height: float
    area: float
    run: str


def read_layout(config, run, name="lowbq_gm"):
    """Size of a drawn cell from its .mag, and its area from the run's lvs check."""
    if name not in config.layouts:
        raise SourceError(f"{CONFIGS[config.name]} gives no layout of {name}")
    mag = ROOT / config.layouts[name]
    width, height = mag_size(mag)
    return Layout(mag, width, height, run_figure(run, f"{name}.area_um2"), run.label)


# -----------------------------------------------------------------------------
# Sign-off values
# -----------------------------------------------------------------------------

@dataclass
class Where:
    text: str
    corner: str
    params: dict = field(default_factory=dict)
    sample: int = None
    statistic: str = None
    count: int = None

    @property
    def rng(self):
        return int(self.params["rng"]) if "rng" in self.params else None

    @property
    def temp(self):
        return self.params.get("temp")

    @property
    def tune(self):
        return int(self.params.get("tune", 0))

    def folder(self):
        """The run folder that signoff names after the row's conditions."""
        return self.text.replace(" ", "_").replace("=", "_")


def parse_where(text, where_line):
    """Corner, parameters and sample of a value, or the statistic that it is of the samples."""
    conditions, comma, statistic = text.partition(", ")
    tokens = conditions.split()
    if not tokens:
        raise SourceError(f"{where_line}: empty 'where'")
    where = Where(text, tokens[0])
    if comma:
        match = re.fullmatch(r"(\S+) of (\d+) samples", statistic)
        if not match:
            raise SourceError(f"{where_line}: cannot read {statistic!r} in 'where' {text!r}")
        where.statistic, where.count = match[1], int(match[2])
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        key, equals, value = token.partition("=")
        if equals:
            where.params[key] = number(value, where_line)
        elif token == "sample" and rest and rest[0].isdigit():
            where.sample = int(rest.pop(0))
        else:
            raise SourceError(f"{where_line}: cannot read {token!r} in 'where' {text!r}")
    return where


@dataclass
class Value:
    where: Where
    value: float
    unit: str
    netlist: str


@dataclass
class Row:
    name: str
    spec: dict
    config: str
    run: str
    values: list
    reason: str = None

    @property
    def bench(self):
        return self.spec["figure"].split(".")[0]

    @property
    def limited(self):
        return "min" in self.spec or "max" in self.spec

    @property
    def mismatch(self):
        return "samples" in self.spec

    @property
    def ranges(self):
        rng = self.spec.get("at", {}).get("rng")
        return rng if isinstance(rng, list) else [] if rng is None else [rng]

    @property
    def modes(self):
        tune = self.spec.get("at", {}).get("tune", 0)
        return tune if isinstance(tune, list) else [tune]


def read_values(folder, config, run, pending):
    path = Path(folder) / "spec" / "values.csv"
    rows = {name: Row(name, spec, config.name, run, [], pending_reason(pending, config.name, name))
            for name, spec in config.specs.items()}
    for line_number, entry in enumerate(read_csv(path, VALUE_COLUMNS), 2):
        where_line = f"{path}:{line_number}"
        if entry["row"] not in rows:
            raise SourceError(f"{where_line}: row {entry['row']!r} is not in {CONFIGS[config.name]} or its include")
        row = rows[entry["row"]]
        unit = row.spec.get("unit", entry["unit"])
        if entry["unit"] != unit:
            raise SourceError(f"{where_line}: unit {entry['unit']!r} where {CONFIGS[config.name]} gives {unit!r}")
        row.values.append(Value(parse_where(entry["where"], where_line), number(entry["value"], where_line),
                                entry["unit"], entry["netlist"]))
    return sorted(rows.values(), key=row_order(config.specs)), path


def row_order(specs):
    """Rows grouped by figure, the fixed bias ahead of the tuning loop, and by rising range."""
    figures = list(dict.fromkeys(spec["figure"] for spec in specs.values()))

    def key(row):
        ranges = row.ranges
        position = ORDER.index(ranges[0]) if len(ranges) == 1 and ranges[0] in ORDER else len(ORDER)
        return (figures.index(row.spec["figure"]), max(row.modes),
                bool(row.spec.get("stretch")), row.mismatch, position)
    return key


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def join(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def netlist_text(config, cells=None):
    """How the cells of a configuration, or the named ones, are simulated, from its [library] and [[cell]] entries."""
    cells = config.cells if cells is None else cells
    drawn = [cell for cell in cells if cell in config.drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    parts = []
    if drawn:
        parts.append(f"extracted {join(drawn)}" + ("," if schematic else ""))
    if schematic:
        parts.append(f"{join(schematic)} from {'its' if len(schematic) == 1 else 'their'} "
                     f"schematic{'' if len(schematic) == 1 else 's'}")
    return " and ".join(parts)


def sources(configs):
    """Source labels of the tables, each with its words."""
    filter_label = "E" if configs["lowbq"].drawn else "S"
    cell_label, cell_words = ("X", "extracted") if configs["lowbq_gm"].drawn else ("G", "from its schematic")
    labels = {
        "lowbq": (filter_label, f"the filter with {netlist_text(configs['lowbq'])}"),
        "lowbq_gm": (cell_label, f"lowbq_gm alone, {cell_words}"),
        "model": ("M", f"the Verilog-A model filter against source {filter_label} at the same corner and code"),
    }

    # The tune bench runs the tuning block and the DAC without the filter
    if cells := configs["lowbq"].benches.get("tune"):
        if any(cell in configs["lowbq"].drawn for cell in cells):
            words = f"with {netlist_text(configs['lowbq'], cells)}"
        else:
            words = f"from {'its' if len(cells) == 1 else 'their'} schematic{'' if len(cells) == 1 else 's'}"
        labels["tune"] = ("T", f"{join(cells)} alone, {words}")
    return labels


def source_label(row, labels, configs):
    netlists = {value.netlist for value in row.values}
    if row.config == "lowbq_gm":
        expected = "layout" if configs["lowbq_gm"].drawn else "schematic"
        if netlists - {expected}:
            raise SourceError(f"row {row.name} of {row.config} ran on {', '.join(sorted(netlists))}, "
                              f"where {CONFIGS[row.config]} gives the {expected}")
        return labels["lowbq_gm"][0]
    if row.bench == "model":
        return labels["model"][0]
    if row.bench == "tune" and "tune" in labels:
        return labels["tune"][0]

    # signoff reads schematic for lowbq as a whole, and the [library] says which cells are extracted
    if netlists - {"schematic", "layout"}:
        raise SourceError(f"row {row.name} of {row.config} has netlist {', '.join(sorted(netlists))}")
    return labels["lowbq"][0]


# -----------------------------------------------------------------------------
# Summaries
# -----------------------------------------------------------------------------

def decimals(row):
    return FIGURE_DECIMALS.get(row.spec["figure"], DECIMALS.get(row.spec.get("unit", ""), None))


def fmt(value, places=None):
    if value is None:
        return ""
    if places is None:
        text = np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")
    else:
        text = f"{value:.{places}f}"
    if text.startswith("-") and float(text) == 0:
        text = text[1:]
    return text.replace("-", "\u2212")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{fmt(low)} to {fmt(high)}"
    elif low is not None:
        text = f"\u2265 {fmt(low)}"
    else:
        text = f"\u2264 {fmt(high)}"
    return text + " (target)" if spec.get("stretch") else text


def within(value, spec):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def worst(values, spec):
    if "min" in spec and "max" not in spec:
        return min(values)
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return None


def span_text(values):
    """Which corners, temperatures and samples a row's values cover."""
    corners = list(dict.fromkeys(value.where.corner for value in values))
    parts = [", ".join(corners)]
    temps = sorted({value.where.temp for value in values if value.where.temp is not None})
    if temps:
        parts.append(" and ".join(f"{fmt(temp, 0)} C" for temp in temps))
    sampled = [value.where for value in values if value.where.sample is not None or value.where.count]
    if sampled:
        counts = {where.count for where in sampled if where.count} or \
                 {len({where.sample for where in sampled})}
        text = f"{'/'.join(str(count) for count in sorted(counts))} samples"
        if sampled[0].statistic:
            text = f"{sampled[0].statistic} of {text}"
        each = []
        if len({where.rng for where in sampled}) > 1:
            each.append("range")
        if len({where.corner for where in sampled}) > 1:
            each.append("corner")
        parts.append(text + (f" in each {' and '.join(each)}" if each else ""))
    return ", ".join(parts)


def summary(row):
    """Min, typ and max of a row, with the values they cover.

    typ is the figure at tt, the worst of several at tt, or the mean of the
    samples of a mismatch row. It is left blank for several figures at tt
    with no limit to rank them.
    """
    values = row.values
    if row.mismatch:
        values = [value for value in values if value.where.sample is not None]
        if not values:
            raise SourceError(f"row {row.name} is a mismatch row, and its values hold no sample")
        typ = float(np.mean([value.value for value in values]))
    else:
        typical = [value.value for value in values if value.where.corner == "tt" and value.where.sample is None]
        if len(typical) == 1:
            typ = typical[0]
        elif typical:
            typ = worst(typical, row.spec)
        else:
            typ = None
    figures = [value.value for value in values]
    return min(figures), typ, max(figures), values


def status(row, low, high):
    if row.reason is not None:
        return "open"
    return "met" if within(low, row.spec) and within(high, row.spec) else "missed"


def f0_limits(rows, tune=0):
    """The limits of f0 after trim in one bias mode, for each range, from the rows without mismatch."""
    limits = {}
    for row in rows:
        if (row.spec["figure"] == "trim.f0_khz" and row.limited and not row.mismatch and row.modes == [tune]
                and len(row.ranges) == 1):
            if row.ranges[0] in limits and limits[row.ranges[0]] != row.spec:
                raise SourceError(f"two trim.f0_khz rows limit f0 in the {range_name(row.ranges[0])} range with "
                                  f"the {MODES[tune]}")
            limits[row.ranges[0]] = row.spec
    if missing := [range_name(rng) for rng in ORDER if rng not in limits]:
        raise SourceError(f"no trim.f0_khz row limits f0 in the {join(missing)} range with the {MODES[tune]}")
    return limits


# -----------------------------------------------------------------------------
# Run folders and raw files
# -----------------------------------------------------------------------------

def run_folders(folder, rows, bench_name, corner, rng, temp="corner", tune=0):
    """Run folders of a bench at a corner, range and bias mode without mismatch.

    temp="corner" takes the run at the corner's own temperature, temp=None
    any temperature (the trim search is at 27 C in every run), and a number
    the run at that temperature. rng=None takes a bench that names no range.
    """
    found = []
    for row in rows:
        if row.bench != bench_name:
            continue
        for value in row.values:
            where = value.where
            if where.corner != corner or where.rng != rng or where.tune != tune or where.sample is not None:
                continue
            if temp == "corner" and where.temp is not None:
                continue
            if temp not in ("corner", None) and where.temp != temp:
                continue
            path = Path(folder) / "spec" / bench_name / where.folder()
            if path not in found:
                found.append(path)
    if not found:
        if temp in ("corner", None):
            condition = "its own temperature" if temp == "corner" else "any temperature"
        else:
            condition = f"{fmt(temp, 0)} C"
        values = Path(folder) / "spec" / "values.csv"
        raise SourceError(f"no {bench_name} run at {corner} rng={rng}, tune={tune} and {condition} in {values}")
    for path in found:
        if not path.is_dir():
            raise SourceError(f"run folder {path} does not exist")
    return found


def trim_search(folder, rng):
    """f0 of every code from the 16 raw files of a trim search."""
    search = Path(folder) / f"search{rng}"
    f0 = {}
    for code in trim.CODES:
        frequency, gain = bench.response(search / trim.FILE_NAME.format(code))
        f0[code] = trim.f0_from_response(frequency, gain)
    return f0


def noise_spectrum(path):
    raw = rawfile.read_raw(path)
    return np.real(raw.vector("frequency")), np.abs(raw.vector("onoise_spectrum"))


def printed_figures(folder, repeated=()):
    """The name = value lines that a command bench printed into command.log.

    A name in repeated is the figure of a row that the bench prints once for
    each of its measurements, and is returned as the list of them.
    """
    path = Path(folder) / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error.strerror}") from None
    figures = {name: [] for name in repeated}
    for line_number, line in enumerate(lines, 1):
        name, equals, value = line.partition(" = ")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            continue
        value = number(value, f"{path}:{line_number}")
        if name in repeated:
            figures[name].append(value)
        elif name in figures:
            raise SourceError(f"{path}:{line_number}: {name} is printed twice")
        else:
            figures[name] = value
    return figures


def agreed_values(rows, figure, corner, rng, tune, temp="any"):
    """The values of a figure at one condition without mismatch, which every row of that figure must give alike."""
    found = {}
    for row in rows:
        if row.spec["figure"] != figure:
            continue
        values = sorted(value.value for value in row.values
                        if value.where.corner == corner and value.where.rng == rng and value.where.tune == tune
                        and value.where.sample is None and (temp == "any" or value.where.temp == temp))
        if values:
            found[row.name] = values
    condition = f"{corner} rng={rng}, tune={tune}" + ("" if temp == "any" else f" and {fmt(temp, 0)} C")
    if not found:
        raise SourceError(f"no {figure} value at {condition} in the table")
    (first, values), *others = found.items()
    for name, other in others:
        if len(other) != len(values) or not all(same(a, b) for a, b in zip(values, other)):
            raise SourceError(f"rows {first} and {name} give {figure} differently at {condition}")
    return values


def printed(figures, names, path):
    """The named figures of a command log, each of which must be there."""
    if missing := [name for name in names if name not in figures]:
        raise SourceError(f"{path} has no {join(missing)}")
    return [figures[name] for name in names]


def same(first, second):
    """Two figures agree to the six significant digits that a bench prints."""
    return abs(first - second) <= 1e-5 * max(abs(first), abs(second)) + 1e-4


def same_set(found, expected):
    """Every figure of each list is also in the other. The table holds a figure printed twice alike only once."""
    return bool(found) and all(any(same(a, b) for b in expected) for a in found) \
        and all(any(same(a, b) for b in found) for a in expected)


def printed_shares(folder, values):
    """Shares of the device groups that the noise bench printed, in the run whose vn_uv the table gives as values."""
    path = Path(folder) / "command.log"
    figures = printed_figures(folder)
    if "vn_uv" not in figures:
        raise SourceError(f"{path} has no vn_uv")
    if any(abs(value - figures["vn_uv"]) > 1e-4 * abs(value) for value in values):
        raise SourceError(f"{path} gives vn_uv = {figures['vn_uv']:g}, and the table {values[0]:g}")
    shares = {}
    for group in noise_shares.GROUPS:
        name = f"share_{group}_pct"
        if name not in figures:
            raise SourceError(f"{path} has no {name}; the noise bench of this run printed no shares")
        shares[group] = figures[name]
    return shares


# -----------------------------------------------------------------------------
# Tuning mode
# -----------------------------------------------------------------------------

TUNE_FIGURES = ["pm_loop_deg", "fc_loop_khz", "pm_cmfb_deg", "fc_cmfb_khz", "settle_us", "ibias_ua"]


def drift_f0(runs, printed_drift, where):
    """f0 at 27 C and at each temperature of the drift runs of one corner, range and mode.

    runs maps each temperature to the responses of its run folder, the 27 C
    reference and the run at that temperature, and printed_drift maps it to
    the drift that the table gives.
    """
    references = {temp: trim.f0_from_response(*reference) for temp, (reference, _) in runs.items()}
    first = min(references)
    f0 = {bench.TRIM_TEMP: references[first]}
    for temp, (_, response) in runs.items():
        # Every run holds the same code and seed, so its 27 C rerun must give the same f0
        if abs(references[temp] / references[first] - 1) > 1e-4:
            raise SourceError(f"{where}: the 27 C reference of the {fmt(temp, 0)} C run gives "
                              f"{references[temp] / 1e3:.3f} kHz, and that of the {fmt(first, 0)} C run "
                              f"{references[first] / 1e3:.3f} kHz")
        f0[temp] = trim.f0_from_response(*response)
        drift = 100 * (f0[temp] / references[temp] - 1)
        if temp not in printed_drift:
            raise SourceError(f"{where}: the table gives no drift at {fmt(temp, 0)} C")
        if not same(drift, printed_drift[temp]):
            raise SourceError(f"{where}: the raw files give a drift of {drift:.4f} % at {fmt(temp, 0)} C, and the "
                              f"table {printed_drift[temp]:g} %")
    return dict(sorted(f0.items()))


def tune_loop(folder, margins, settling):
    """Margins, crossovers, settling and ibias that the tune bench printed at one corner.

    margins are the tune.pm_deg values of the table at that corner (the
    tuning loop's and the master CMFB's), and settling is its tune.settle_us
    value.
    """
    path = Path(folder) / "command.log"
    figures = printed_figures(folder, repeated=("pm_deg",))
    loop = dict(zip(TUNE_FIGURES, printed(figures, TUNE_FIGURES, path)))
    pair = [loop["pm_loop_deg"], loop["pm_cmfb_deg"]]
    for name, found in (("pm_deg", figures["pm_deg"]), ("the table's margins", margins)):
        if not same_set(found, pair):
            raise SourceError(f"{path} gives pm_loop_deg and pm_cmfb_deg of {join(fmt(value) for value in pair)} "
                              f"deg, and {name} {', '.join(fmt(value) for value in found) or 'nothing'}")
    if not same(loop["settle_us"], settling):
        raise SourceError(f"{path} gives settle_us = {loop['settle_us']:g}, and the table {settling:g}")
    return loop


def deck_code(path, vdd):
    """The trim code that a deck sets on its vtrim sources, each at 0 or at vdd."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error.strerror}") from None
    bits = {}
    for match in re.finditer(r"^vtrim(\d)\s+\S+\s+0\s+dc\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE):
        level = number(match[2], f"{path} vtrim{match[1]}")
        if not (level == 0 or abs(level - vdd) < 1e-9):
            raise SourceError(f"{path}: vtrim{match[1]} is at {level:g} V, neither 0 nor {vdd:g} V")
        bits[int(match[1])] = int(level > 0)
    if sorted(bits) != [0, 1, 2, 3]:
        raise SourceError(f"{path} sets trim bits {', '.join(map(str, sorted(bits))) or 'none'}, not 0 to 3")
    return sum(bit << index for index, bit in bits.items())


def startups(folder, values):
    """Rejection after each start-up of the tuning loop as the func bench printed it, and its code.

    values are the func.reject_db values of the table for the same run,
    which holds each printed value once.
    """
    path = Path(folder) / "command.log"
    figures = printed_figures(folder, repeated=("reject_db",))
    powerup, toggled, code = printed(figures, ["reject_powerup_db", "reject_tune_db", "code"], path)
    pair = [powerup, toggled]
    for name, found in (("reject_db", figures["reject_db"]), ("the table", values)):
        if not same_set(found, pair):
            raise SourceError(f"{path} gives reject_powerup_db = {powerup:g} and reject_tune_db = {toggled:g}, and "
                              f"{name} {', '.join(f'{value:g}' for value in found) or 'nothing'}")
    return powerup, toggled, int(code)


def printed_code(folder, name, values):
    """The code of a command bench's run, whose printed figure must be the table's value."""
    path = Path(folder) / "command.log"
    figure, code = printed(printed_figures(folder), [name, "code"], path)
    if not values or any(not same(value, figure) for value in values):
        raise SourceError(f"{path} gives {name} = {figure:g}, and the table "
                          f"{', '.join(f'{value:g}' for value in values) or 'nothing'}")
    return int(code)


@dataclass
class Tuning:
    drift: dict       # (tune, corner): {temperature: f0 in Hz}
    loop: dict        # corner: figures of the tune bench
    loop_code: dict   # corner: code of the tune bench's decks
    startups: dict    # (rng, corner): rejection after power-up and after TUNE is raised again, and the code
    supply: dict      # tune: row, supply current and code


def read_tuning(folder, rows, config):
    """The figures of the tuning-mode section from the run folders, each checked against the table."""
    drift = {}
    for tune in MODES:
        for corner in CORNERS:
            runs, printed_drift = {}, {}
            for temp in DRIFT_TEMPS:
                run = run_folders(folder, rows, "ac", corner, TUNING_RANGE, temp=temp, tune=tune)[0]
                runs[temp] = (bench.response(run / "ac_27c.raw"), bench.response(run / "ac_corner.raw"))
                printed_drift[temp], = agreed_values(rows, "ac.f0_drift_pct", corner, TUNING_RANGE, tune, temp)
            drift[(tune, corner)] = drift_f0(runs, printed_drift, f"ac at {corner} rng={TUNING_RANGE}, tune={tune}")

    vdd = {corner["name"]: corner["vdd"] for corner in config.corners}
    loop, loop_code = {}, {}
    for corner in CORNERS:
        run = run_folders(folder, rows, "tune", corner, None, tune=1)[0]
        settling, = agreed_values(rows, "tune.settle_us", corner, None, 1)
        loop[corner] = tune_loop(run, agreed_values(rows, "tune.pm_deg", corner, None, 1), settling)
        codes = {deck_code(run / f"{name}.sp", vdd[corner]) for name in ("servo", "cmfb", "powerup")}
        if len(codes) != 1:
            raise SourceError(f"the decks of {run} set codes {join(str(code) for code in sorted(codes))}")
        loop_code[corner] = codes.pop()

    startups_found = {}
    ranges = {value.where.rng for row in rows if row.spec["figure"] == "func.reject_db" for value in row.values
              if value.where.tune == 1}
    for rng in [rng for rng in ORDER if rng in ranges]:
        for corner in CORNERS:
            run = run_folders(folder, rows, "func", corner, rng, tune=1)[0]
            startups_found[(rng, corner)] = startups(run, agreed_values(rows, "func.reject_db", corner, rng, 1))

    supply = {}
    for tune in MODES:
        limited = [row for row in rows if row.spec["figure"] == "idd.idd_ua" and row.limited
                   and not row.spec.get("stretch") and row.modes == [tune] and row.ranges == [TUNING_RANGE]]
        if len(limited) != 1:
            raise SourceError(f"{len(limited)} idd.idd_ua rows limit the supply current in the "
                              f"{range_name(TUNING_RANGE)} range with the {MODES[tune]}, where one is read")
        value, = agreed_values(rows, "idd.idd_ua", "tt", TUNING_RANGE, tune)
        run = run_folders(folder, rows, "idd", "tt", TUNING_RANGE, tune=tune)[0]
        supply[tune] = (limited[0], value, printed_code(run, "idd_ua", [value]))
    return Tuning(drift, loop, loop_code, startups_found, supply)


# -----------------------------------------------------------------------------
# Model records
# -----------------------------------------------------------------------------

def read_models(folder):
    folder = Path(folder)
    for name in MODEL_RECORDS:
        if not (folder / name).is_dir():
            raise SourceError(f"model record {folder / name} does not exist; run make model-records")
    models = {}
    for name in MODEL_RECORDS:
        record = {}
        for file, columns in MODEL_FILES.items():
            rows = read_csv(folder / name / file, columns)
            numeric = [column for column in columns if column not in ("name", "unit")]
            for index, entry in enumerate(rows, 2):
                for column in numeric:
                    entry[column] = number(entry[column], f"{folder / name / file}:{index} {column}")
            record[file] = rows
        fit = {entry["name"]: entry for entry in record["fit.csv"]}
        for key in ("f0_model_khz", "f0_transistor_khz", "f0_err_pct", "code", "vl_mv"):
            if key not in fit:
                raise SourceError(f"{folder / name / 'fit.csv'} has no {key!r}")
        record["fit"] = fit
        models[name] = record
    return models


def model_range(name):
    label = name.split("_")[1]
    return next(rng for rng, short in SHORT.items() if short == label)


def model_title(name):
    return f"{name.split('_')[0]}, {range_name(model_range(name))}"


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------

def table(header, rows):
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    for row in cells:
        if not row[0]:
            raise SourceError("a table row has an empty first cell")
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule, ""]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


def figure(image, caption):
    return [f".. figure:: {image}", "", f"   {caption}", ""]


def shown(path):
    """A path as the project names it, relative to its root where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def capitalised(text):
    """Sentence case, except for a symbol such as f0 at the start."""
    if text.startswith("f0 "):
        return text
    return text[:1].upper() + text[1:]


def count_word(count):
    return ["no", "one", "two", "three", "four"][count] if count < 5 else str(count)


def ranges_text(ranges):
    names = [range_name(rng) for rng in ORDER if rng in ranges]
    return f"{join(names)} range{'s' if len(names) > 1 else ''}"


def percent(value):
    return f"{'+' if value > 0 else ''}{fmt(100 * value, 1)} %"


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
RANGE_COLOURS = {0: "tab:red", 2: "tab:purple", 1: "tab:blue"}
RANGE_STYLES = {0: ":", 2: "--", 1: "-"}
MODE_STYLES = {0: "-", 1: "--"}


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_magnitude(responses, path):
    fig, axes = plt.subplots(figsize=(6, 3.5))
    for rng in ORDER:
        for corner in CORNERS:
            frequency, gain = responses[(corner, rng)]
            axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                          linestyle=RANGE_STYLES[rng], label=f"{corner}, {range_name(rng)}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(top=3)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(fig, path)


def plot_noise(spectra, models, path):
    fig, axes = plt.subplots(figsize=(6, 3.5))
    for rng in ORDER:
        frequency, density = spectra[rng]
        axes.loglog(frequency, density * 1e9, color=RANGE_COLOURS[rng], label=f"transistors, {range_name(rng)}")
    for name, record in models.items():
        rng = model_range(name)
        rows = record["noise_spectrum.csv"]
        axes.loglog([row["frequency_hz"] for row in rows], [row["model_nv_rthz"] for row in rows],
                    color=RANGE_COLOURS[rng], linestyle="--", label=f"model, {range_name(rng)}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/\u221aHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, path)


def plot_thd(models, path):
    fig, axes = plt.subplots(figsize=(6, 3.5))
    for name, record in models.items():
        colour = RANGE_COLOURS[model_range(name)]
        curve = record["thd_amplitude.csv"]
        points = record["thd_points.csv"]
        axes.plot([row["amplitude_mvpp"] for row in curve], [row["thd_dbc"] for row in curve], color=colour,
                  label=f"model, {model_title(name)}")
        axes.plot([row["amplitude_mvpp"] for row in points], [row["thd_transistor_dbc"] for row in points], "o",
                  color=colour, label=f"transistors, {model_title(name)}")
    axes.set_xlabel("Amplitude (mVpp differential)")
    axes.set_ylabel("THD (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, path)


def plot_trim(searches, path):
    fig, panes = plt.subplots(1, len(ORDER), figsize=(7.5, 3.2))
    for pane, rng in zip(panes, ORDER):
        for tune in MODES:
            for corner in CORNERS:
                f0 = searches[tune][(corner, rng)]
                pane.plot(list(f0), [f0[code] / 1e3 for code in f0], marker="o", markersize=2.5,
                          linestyle=MODE_STYLES[tune], color=COLOURS[corner], label=f"{corner}, {MODES[tune]}")
        pane.axhline(bench.RANGES[rng].nominal / 1e3, color="grey", linewidth=0.8)
        pane.set_title(f"{range_name(rng)} range", fontsize=9)
        pane.set_xlabel("Trim code")
        pane.tick_params(labelsize=8)
        pane.grid(True, alpha=0.3)
    panes[0].set_ylabel("f0 (kHz)")
    panes[0].legend(fontsize=5.5)
    save(fig, path)


def plot_drift(drift, path):
    fig, axes = plt.subplots(figsize=(6, 3.5))
    for tune in MODES:
        for corner in CORNERS:
            f0 = drift[(tune, corner)]
            axes.plot(list(f0), [value / 1e3 for value in f0.values()], marker="o", markersize=3,
                      linestyle=MODE_STYLES[tune], color=COLOURS[corner], label=f"{corner}, {MODES[tune]}")
    axes.axhline(bench.RANGES[TUNING_RANGE].nominal / 1e3, color="grey", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("f0 (kHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(fig, path)


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

def description(lines, configs, labels):
    lines += heading("1. Description")
    lines += paragraph(
        "lowbq is a fully differential second-order Butterworth low-pass filter on SKY130, the anti-alias stage "
        "ahead of the telemetry ADC of a power-management chip. Pins RNG and RNG1 select a corner frequency of "
        "250 kHz, 500 kHz or 1 MHz, and the 4-bit static code TRIM[3:0] trims it. Pin TUNE selects the bias, "
        "either a fixed 10 uA reference or a master-slave tuning loop that makes f0 follow an on-chip resistor and "
        "capacitor. The headline figure is low integrated output noise in every range.")
    lines += paragraph(
        "The filter is a gm-C loop of two integrators built from four identical transconductors (lowbq_gm) around "
        "floating MIM capacitors C1 and C2, with an effective C2 = 2·C1. The capacitor ratio sets Q to 0.707, the "
        "DC gain is 1, and f0 is Gm / (2π·√(C1·C2)).")
    lines += paragraph(
        "Each transconductor is made of four identical slices. A slice is an nfet_01v8_lvt pair degenerated by two "
        "res_high_po resistors in series between its sources, with a middle tail where they meet, a half tail on "
        "each source and cascoded pfet_01v8_lvt loads. Every slice stays biased in every range, and the range "
        "steers the drain current of one, two or four slices to the outputs and that of the others to VDD, so Gm "
        "follows the slice count while the input capacitance and the bias point stay the same. The current DAC "
        "(lowbq_dac) sets the current of each slice side by one law in every range, I = iref/24 · (7 + code), "
        "feeds each transconductor a quarter of it, and decodes RNG and RNG1 into the slice enables en1 and en2. "
        "The range therefore acts through the slice count alone, and the trim through the bias current alone.")
    lines += paragraph(
        "With TUNE high the bias comes from the master-slave loop of lowbq_tune instead of the fixed reference, so "
        "f0 follows 1/(Ra·C) rather than the temperature of the devices. A master slice, built from the devices of "
        "a lowbq_gm slice and degenerated as they are, sees ΔV = I0·Ra across two chains of short res_high_po "
        "segments about VCM. A comparison current of 16 + code leg units is drawn from one of its outputs, where I0 "
        "is 22 leg units and a fixed share from IREF. A servo amplifier integrates the difference of the master's "
        "outputs on a 2.5 pF loop capacitor, whose voltage sets the control current, and PMOS mirrors of it bias "
        "the master's tail and feed the DAC's reference. The loop thus holds the master's Gm·Ra in proportion to "
        "16 + code, so the code acts on f0 linearly in this mode, while the DAC holds its own legs at code 8. Every "
        "mirror branch is limited at three times its nominal current and the legs' branch at 1.5 times, which "
        "bounds the loop's second stable state. At power-up with TUNE high a detector holds the control voltage at "
        "the reference's until the master conducts. While TUNE is low lowbq_tune passes IREF to the DAC, holds the "
        "loop capacitor at the DAC's 10 uA gate voltage and draws no current.")
    lines += paragraph(
        "A differential-difference amplifier compares the output common mode with VCM and drives the loads of "
        "slice 0. The loads of slices 1 to 3 take a replica bias built as one whole side of a slice, so the "
        "common-mode loop has the same gain in every range. The replica's pair device is two halves, one on each "
        "input, so it runs at the cell's own input common mode and the loads follow their pairs even where the "
        "tuning loop's current at ss and 125 C takes the tails out of saturation. The loop is compensated by a "
        "series resistor and "
        "capacitor returned to the diode of one load unit, so the capacitor starts near its working point at "
        "power-up.")
    filter_config = configs["lowbq"]
    if not filter_config.drawn and not configs["lowbq_gm"].drawn:
        others = [cell for cell in filter_config.cells if cell != "lowbq_gm"]
        lines += paragraph(
            f"The sliced lowbq_gm is not drawn yet, and {join(others)} have no layout. Every figure in this datasheet "
            f"is therefore simulated on the schematics (sources {join(label for label, _ in labels.values())} in the "
            "tables).")
        return

    # The top level is not drawn, so its wires are always the estimate
    if not WIRES.is_file():
        raise SourceError(f"{WIRES} does not exist, and the description names its wire loads")
    drawn = filter_config.drawn
    schematic = [cell for cell in filter_config.cells if cell not in drawn]
    text = ""
    if drawn and schematic:
        text = (f"{join(drawn)} {'is' if len(drawn) == 1 else 'are'} drawn, and {join(schematic)} "
                f"{'has' if len(schematic) == 1 else 'have'} no layout yet. ")
    parts = [f"the extracted {cell}" + (" in all four instances" if cell == "lowbq_gm" else "") for cell in drawn]
    if schematic:
        parts.append(f"the schematic{'s' if len(schematic) > 1 else ''} of {join(schematic)}")
    text += (f"The filter's figures come from {join(parts)} with the estimated top-level wire loads of "
             f"{shown(WIRES)} (source {labels['lowbq'][0]} in the tables). The figures of lowbq_gm alone come from "
             f"{'its extracted netlist' if configs['lowbq_gm'].drawn else 'its schematic'} "
             f"(source {labels['lowbq_gm'][0]}).")
    lines += paragraph(text)


def pins(lines):
    names = [pin for pin, _, _ in PINS]
    if top_pins() != names:
        raise SourceError(f"the pins of lowbq in {TOP} ({' '.join(top_pins())}) differ from the pin table")
    lines += heading("2. Pins")
    lines += paragraph("The pins of the top level lowbq are listed in the table below. RNG, RNG1, TUNE and "
                       "TRIM[3:0] are static CMOS levels between VSS and VDD.")
    lines += table(["Pin", "Direction", "Function"], PINS)

    level = ["low", "high"]
    body = []
    for rng in ORDER:
        select, select1 = bench.RANGES[rng].levels
        body.append((level[select], "either" if select else level[select1], range_name(rng), SLICES[rng]))
    lines += paragraph("The range is selected as the next table gives. RNG1 is ignored while RNG is high.")
    lines += table(["RNG", "RNG1", "Range", "Slices enabled"], body)
    lines += paragraph("TUNE selects the bias mode as the next table gives.")
    lines += table(["TUNE", "Mode", "Bias of the slices", "f0 follows"], [
        ("low", MODES[0], "IREF through the DAC at the trimmed code", "the devices at the 27 C current"),
        ("high", MODES[1], "the master's current through the DAC at code 8",
         "1/(Ra·C), with the code on the comparison current"),
    ])


def conditions(lines, config):
    lines += heading("3. Operating conditions")
    lines += paragraph("The filter is specified over the conditions in the table below. The source resistance and "
                       "load are those of every testbench.")
    lines += table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ("Supply voltage VDD", "1.7", "1.8", "1.9", "V"),
        ("Temperature", "\u221240", "27", "125", "C"),
        ("Input common mode", "", "0.9", "", "V"),
        ("Output common mode", "", "0.9", "", "V"),
        ("Reference current into IREF", "", "10", "", "uA"),
        ("Source resistance, each input", "", "2", "", "kOhm"),
        ("Load capacitance, each output", "", "2", "", "pF"),
    ])
    lines += paragraph("Every figure of the specification is simulated at the three sign-off corners given in the "
                       "next table. Passives high or low is the corner of the resistors and capacitors.")
    lines += table(["Corner", "Process", "VDD", "Temp", "Passives"], corner_rows(config.corners, CORNERS))


def corner_rows(corners, names):
    rows = []
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner['res']}, cap {corner['cap']}"
        rows.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{fmt(corner['temp'], 0)} C",
                     passives))
    if names and [row[0] for row in rows] != names:
        raise SourceError(f"the corners are {', '.join(row[0] for row in rows)}, not {join(names)}")
    return rows


def characteristics(lines, rows, labels, configs):
    lines += heading("4. Electrical characteristics")
    lines += paragraph(
        "The table below gives every row of the specification that has a limit. Min and max are taken over the "
        "corners, and for the mismatch rows over the fixed-seed samples, as the column Over says. Typ is the figure "
        "at tt, or the mean of the samples for a mismatch row. Where a bench gives several figures at tt (the CMFB "
        "margin of each loop and code, or the margins of the tuning loop and of its master's CMFB), typ is the "
        "worst of them. Rows marked target are stretch goals, which gate nothing, and rows marked open are not "
        "signed off, for the reasons given in section 6.")
    body = []
    for row in rows:
        if not row.limited:
            continue
        about = capitalised(row.spec.get("about", row.name).replace(" (stretch)", ""))
        unit = row.spec.get("unit", "")
        if not row.values:
            if row.reason is None:
                raise SourceError(f"row {row.name} has no value in the run, and signoff/pending does not list it")
            body.append((about, "", "", "", limit_text(row.spec), unit, "", "", row.run, "open"))
            continue
        low, typ, high, values = summary(row)
        places = decimals(row)
        body.append((about, fmt(low, places), fmt(typ, places), fmt(high, places), limit_text(row.spec), unit,
                     span_text(values), source_label(row, labels, configs), row.run, status(row, low, high)))
    lines += table(["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Over", "Source", "Run", "Status"], body)


def legend(lines, runs, labels, pending):
    text = " ".join(f"Source {label} is {words}." for label, words in labels.values())
    text += " " + " ".join(f"Run {run.label} is {run.text}." for run in runs.values())
    lines += paragraph(text)

    # The verdict of each run, against the rows that the open items account for
    notes = []
    for run in runs.values():
        if not run.failed and not run.stale:
            continue
        covered = [name for name in run.failed if pending_reason(pending, run.config, name) is not None]
        others = [name for name in run.failed if name not in covered]
        if run.stale:
            listed = [name for name in run.stale if pending_reason(pending, run.config, name) is not None]
            text = (f"Run {run.label} gives {run.verdict} because signoff/pending still listed the "
                    f"row{'s' if len(run.stale) > 1 else ''} {join(run.stale)} as open when it ran, and "
                    f"{'they' if len(run.stale) > 1 else 'it'} passed.")
            if listed:
                text += f" signoff/pending still lists {join(listed)}."
            else:
                text += f" signoff/pending no longer lists {'them' if len(run.stale) > 1 else 'it'}."
            if covered:
                text += f" The other failing rows of the run, {join(covered)}, are open (section 6)."
            notes.append(text)
            if others:
                notes.append(f"Run {run.label} also fails {join(others)}, which signoff/pending does not list.")
        elif covered and not others:
            notes.append(f"The verdict {run.verdict} of run {run.label} comes only from the open "
                         f"row{'s' if len(covered) > 1 else ''} {join(covered)}.")
        elif others:
            notes.append(f"Run {run.label} gives {run.verdict} on {join(others)}, which signoff/pending does not "
                         "list" + (f", and on the open rows {join(covered)}." if covered else "."))
    if notes:
        lines += paragraph(" ".join(notes))


def reported(lines, rows, labels, configs):
    lines += heading("5. Reported figures")
    open_rows = [row for row in rows if not row.limited and not row.values]
    text = ("The figures in the table below are reported with no limit, from the same runs. The untrimmed f0 is at "
            "code 8 and 27 C, and the drift is the change of f0 from 27 C at \u221240 and 125 C with the code "
            "picked at 27 C held, in either bias mode (section 11 plots it for the "
            f"{range_name(TUNING_RANGE)} range). The untrimmed f0 of every range is also given in section 7. For the "
            "offset, min and max are mean \u2212 3 sigma and mean + 3 sigma of the samples in each range, and typ is "
            "the mean.")
    if open_rows:
        text += f" The rows {join(row.name for row in open_rows)} are open (section 6)."
    lines += paragraph(text)
    body = []
    for row in rows:
        if row.limited or not row.values:
            continue
        about = capitalised(row.spec.get("about", row.name))
        places = decimals(row)
        label = source_label(row, labels, configs)
        if row.spec.get("statistic") == "3sigma":
            # signoff gives mean - 3 sigma and mean + 3 sigma for each range
            for rng in sorted({value.where.rng for value in row.values}, key=str):
                pair = sorted(value.value for value in row.values if value.where.rng == rng)
                if len(pair) != 2 or any(value.where.statistic != "3sigma" for value in row.values):
                    raise SourceError(f"row {row.name} holds {len(pair)} values at rng={rng}, where signoff gives "
                                      "mean - 3 sigma and mean + 3 sigma")
                name = about.split(",")[0]
                title = f"{name}, {range_name(rng)} range" if rng in bench.RANGES else name
                body.append((title, fmt(pair[0], places), fmt(sum(pair) / 2, places), fmt(pair[1], places),
                             row.spec.get("unit", ""),
                             span_text([value for value in row.values if value.where.rng == rng]), label, row.run))
        else:
            low, typ, high, values = summary(row)
            body.append((about, fmt(low, places), fmt(typ, places), fmt(high, places), row.spec.get("unit", ""),
                         span_text(values), label, row.run))
    lines += table(["Figure", "Min", "Typ", "Max", "Unit", "Over", "Source", "Run"], body)


def open_items(lines, rows):
    lines += heading("6. Open rows")
    body = [(row.name, row.run, "has figures" if row.values else "no figure", row.reason)
            for row in rows if row.reason is not None]
    for row in rows:
        if row.reason is None and not row.values:
            raise SourceError(f"row {row.name} has no value in run {row.run}, and signoff/pending does not list it")
    if not body:
        lines += paragraph("Every row of the specification is signed off in the runs named above.")
        return
    lines += paragraph(
        "The rows in the table below are not signed off. The reason of each is taken from the open items of the "
        "project (signoff/pending). A row with figures is shown with them in section 4, and is still open.")
    lines += table(["Row", "Run", "Figures", "Reason"], body)


def trim_codes(rows, searches, tune=0):
    """The code that the search picks at each corner and range, checked against the table of the run."""
    codes = {corner: {} for corner in CORNERS}
    for corner in CORNERS:
        for rng in ORDER:
            f0 = searches[(corner, rng)]
            code = trim.pick_code(f0, bench.RANGES[rng].nominal)

            # The f0 of the search must be the figure that the bench printed into the table
            printed = [value.value for row in rows if row.spec["figure"] == "trim.f0_khz" for value in row.values
                       if value.where.corner == corner and value.where.rng == rng and value.where.tune == tune
                       and value.where.sample is None]
            if not printed:
                raise SourceError(f"no trim.f0_khz value at {corner} rng={rng}, tune={tune} to check the search "
                                  "against")
            if any(abs(value - f0[code] / 1e3) > 0.01 * max(1, abs(value)) / 100 for value in printed):
                raise SourceError(f"the search at {corner} rng={rng} gives {f0[code] / 1e3:.3f} kHz at code {code}, "
                                  f"and the table {printed[0]:g} kHz")
            codes[corner][rng] = code
    return codes


def code_agreement(codes, searches, limits):
    """Sentences that say whether one trim code serves every range at each corner."""
    same = [corner for corner in CORNERS if len(set(codes[corner].values())) == 1]
    differ = [corner for corner in CORNERS if corner not in same]
    if not differ:
        listed = join(f"{corner} ({codes[corner][ORDER[0]]})" for corner in CORNERS)
        return [f"The picked code is the same in all three ranges at every corner, {listed}, so one trim code "
                "serves every range at 27 C."]

    # Where the codes differ, which ranges pick which code
    groups = {}
    for corner in differ:
        groups[corner] = {}
        for rng in ORDER:
            groups[corner].setdefault(codes[corner][rng], []).append(rng)
    spread = max(max(codes[corner].values()) - min(codes[corner].values()) for corner in CORNERS)
    parts = [f"at {corner} the search picks "
             + join(f"{code} in the {ranges_text(ranges)}" for code, ranges in sorted(groups[corner].items()))
             for corner in differ]
    text = f"The picked codes differ by at most {count_word(spread)} between ranges at every corner. "
    if same:
        text += (f"They agree at {join(f'{corner} ({codes[corner][ORDER[0]]})' for corner in same)}, and "
                 f"{join(parts)}.")
    else:
        text = text + capitalised(join(parts)) + "."
    sentences = [text]

    # Each code of a corner tried in the ranges that picked another one
    kept, errors = {}, []
    for corner in differ:
        kept[corner] = []
        for index, (code, ranges) in enumerate(sorted(groups[corner].items())):
            others = [rng for rng in ORDER if rng not in ranges]
            figures = {rng: searches[(corner, rng)][code] / 1e3 for rng in others}
            outside = [rng for rng in others if not within(figures[rng], limits[rng])]
            text = (f"At {corner}, code {code}" if index == 0 else f"Code {code}") + " gives " \
                + join(f"{fmt(figures[rng], 1)} kHz in the {range_name(rng)} range" for rng in others)
            bounds = join(f"{limit_text(limits[rng])} kHz" for rng in (outside or others))
            if outside:
                text += f", outside the limit of the {ranges_text(outside)} ({bounds})."
            else:
                text += f", inside its limit of {bounds}." if len(others) == 1 else f", inside their limits ({bounds})."
                kept[corner].append(code)
                errors += [(figures[rng] * 1e3 / bench.RANGES[rng].nominal - 1, rng, corner, code) for rng in others]
            sentences.append(text)

    if all(len(kept[corner]) == len(groups[corner]) for corner in differ):
        largest = max(errors, key=lambda item: abs(item[0]))
        sentences.append(
            "A code picked in any range therefore holds f0 within the limits of the other two at the same corner, "
            f"so one trim code serves every range at {join(CORNERS)} at 27 C. The largest error of f0 with a code "
            f"picked in another range is {percent(largest[0])} of nominal, in the {range_name(largest[1])} range at "
            f"{largest[2]} with code {largest[3]}.")
    elif all(kept[corner] for corner in differ):
        for corner in differ:
            if len(kept[corner]) < len(groups[corner]):
                refused = [rng for code, ranges in groups[corner].items() if code not in kept[corner] for rng in ranges]
                sentences.append(
                    f"At {corner} only code {join(str(code) for code in kept[corner])} holds every range within its "
                    f"limit, so the code picked in the {ranges_text(refused)} must not be kept when the range "
                    "changes.")
    else:
        failing = [corner for corner in differ if not kept[corner]]
        sentences.append(
            f"No code picked at {join(failing)} holds every range within its limit, so the code of the selected "
            "range must be loaded whenever RNG or RNG1 changes.")
    return sentences


def trim_section(lines, rows, searches, label, run):
    """searches holds the f0 of every code for each bias mode, corner and range."""
    lines += heading("7. Trim")
    lines += paragraph(
        "The trim bench simulates all 16 codes at 27 C in each bias mode and picks the code whose f0 lies nearest "
        "the nominal. The codes that it picks at each corner are given in the table below, found in the raw files "
        f"of the search (source {label}, run {run}).")
    codes = {tune: trim_codes(rows, searches[tune], tune) for tune in MODES}
    lines += table(["Mode", "Corner", *(range_name(rng) for rng in ORDER)],
                   [(MODES[tune], corner, *(codes[tune][corner][rng] for rng in ORDER))
                    for tune in MODES for corner in CORNERS])
    for tune in MODES:
        sentences = code_agreement(codes[tune], searches[tune], f0_limits(rows, tune))
        sentences[0] = f"With the {MODES[tune]}, {sentences[0][:1].lower()}{sentences[0][1:]}"
        lines += paragraph(" ".join(sentences))

    lines += paragraph("The next table gives f0 at the picked code of each range in each mode, with f0 at codes 0, 8 "
                       "and 15 for the reach of the trim.")
    body = []
    for tune in MODES:
        for rng in ORDER:
            for corner in CORNERS:
                f0 = searches[tune][(corner, rng)]
                code = codes[tune][corner][rng]
                body.append((MODES[tune], range_name(rng), corner, code,
                             *(f"{f0[key] / 1e3:.1f}" for key in (code, 0, 8, 15))))
    lines += table(["Mode", "Range", "Corner", "Code", "f0 (kHz)", "Code 0 (kHz)", "Code 8 (kHz)", "Code 15 (kHz)"],
                   body)
    return codes


def noise_values(rows, corner, rng, tune=0):
    """vn_uv of the table at a corner, range and bias mode, without mismatch."""
    values = [value.value for row in rows if row.spec["figure"] == "noise.vn_uv" for value in row.values
              if value.where.corner == corner and value.where.rng == rng and value.where.tune == tune
              and value.where.sample is None]
    if not values:
        raise SourceError(f"no noise.vn_uv value at {corner} rng={rng}, tune={tune} to check the noise bench's "
                          "output against")
    return values


def noise_section(lines, shares, labels, configs, run):
    lines += heading("8. Noise")
    lines += paragraph(
        "The table below gives each device group's share of the output noise power, integrated from 1 kHz to ten "
        f"times nominal f0, at tt with the fixed reference and the picked code, in percent, as the noise bench "
        f"printed it in run {run} (source {labels['lowbq'][0]}, {netlist_text(configs['lowbq'])}).")
    body = []
    for group in noise_shares.GROUPS:
        title, devices = NOISE_GROUPS[group]
        if devices == "slice":
            devices = join(name for name, owner in noise_shares.SLICE.items() if owner == group) + " of each slice"
        body.append((title, devices, *(f"{shares[rng][group]:.1f}" for rng in ORDER)))
    lines += table(["Group", "Devices", *(range_name(rng) for rng in ORDER)], body)


def crossings_section(lines, configs):
    config = read_toml(CROSSINGS_CONFIG)
    if not config.get("corner"):
        raise SourceError(f"{CROSSINGS_CONFIG} lists no [[corner]]")
    lines += heading("9. Crossings")
    lines += paragraph(
        "The sign-off corners tie each process corner to one supply, temperature and passive corner. The crossings "
        f"in the table below separate them ({shown(CROSSINGS_CONFIG)}).")
    lines += table(["Crossing", "Process", "VDD", "Temp", "Passives"], corner_rows(config["corner"], None))
    lines += paragraph(
        f"The crossings of this revision are run by make crossings on {netlist_text(configs['lowbq'])}, and "
        "doc/crossings.rst gives their figures with the run that made them, so none of them is repeated here.")


def model_section(lines, models, rows, label, run, configs):
    lines += heading("10. Model")
    compared = sorted({rng for row in rows if row.bench == "model" for rng in row.ranges}, key=ORDER.index)
    missing = [rng for rng in ORDER if rng not in compared]
    cell = "extracted cell" if configs["lowbq_gm"].drawn else "cell's schematic"
    text = (f"The Verilog-A model of lowbq_gm is fitted to block runs of the {cell} at the corner and "
            "picked code of each run, and the filter built from four model cells is compared with the transistor "
            f"filter (source {label}).")
    if missing:
        text += (f" The model rows of the specification name the {ranges_text(compared)}, so the "
                 f"{ranges_text(missing)} {'has' if len(missing) == 1 else 'have'} no model comparison.")
    text += (f" The fits in the table below are those of the model bench at tt in run {run}, and the long records "
             "were made from them by make model-records.")
    lines += paragraph(text)

    # The f0 figures of fit.csv go to the comparison table
    names = list(models)
    skipped = ("f0_model_khz", "f0_transistor_khz", "f0_err_pct")
    found = [key for name in names for key in models[name]["fit"] if key not in skipped]
    fit_names = [key for key in FIT_NAMES if key in found]
    fit_names += [key for key in dict.fromkeys(found) if key not in FIT_NAMES]
    body = []
    for key in fit_names:
        units = {models[name]["fit"][key]["unit"] for name in names if key in models[name]["fit"]}
        cells = [fmt(models[name]["fit"][key]["value"]) if key in models[name]["fit"] else "" for name in names]
        body.append((FIT_NAMES.get(key, key), *cells, "/".join(sorted(units))))
    lines += table(["Parameter", *(model_title(name) for name in names), "Unit"], body)

    lines += paragraph("The model is compared with the transistors in the next table, for f0, the integrated output "
                       "noise and the THD of a 50 kHz tone at each amplitude of the comparison.")
    body = []
    for name in names:
        record = models[name]
        fit = record["fit"]
        title = model_title(name)
        body.append((title, "f0 (kHz)", fmt(fit["f0_model_khz"]["value"], 1), fmt(fit["f0_transistor_khz"]["value"], 1),
                     f"{fmt(fit['f0_err_pct']['value'], 2)} %"))
        for point in record["noise_points.csv"]:
            body.append((title, f"Noise, {point['name']} (uVrms)", f"{point['model_uv']:.1f}",
                         f"{point['transistor_uv']:.1f}", f"{fmt(point['difference_pct'], 1)} %"))
        for point in record["thd_points.csv"]:
            body.append((title, f"THD at {point['amplitude_mvpp']:g} mVpp (dBc)", fmt(point["thd_model_dbc"], 1),
                         fmt(point["thd_transistor_dbc"], 1), f"{fmt(point['difference_db'], 1)} dB"))
    lines += table(["Record", "Figure", "Model", "Transistors", "Difference"], body)
    lines += paragraph(thd_text(models))


def thd_text(models):
    """THD of the model at the same fraction of f0 in each record, and at the 50 kHz tone of the THD rows."""
    top = max(models, key=lambda name: bench.RANGES[model_range(name)].nominal)
    scale = {name: bench.RANGES[model_range(name)].nominal / bench.RANGES[model_range(top)].nominal for name in models}
    fraction = round(bench.RANGES[model_range(top)].nominal / (THD_TONE_KHZ * 1e3))
    tones = {name: {row["tone_khz"]: row["thd_dbc"] for row in models[name]["thd_frequency.csv"]} for name in models}
    same = {}
    for name in models:
        tone = THD_TONE_KHZ * scale[name]
        if tone not in tones[name]:
            raise SourceError(f"the THD record of {name} has no tone at {tone:g} kHz (f0/{fraction})")
        if THD_TONE_KHZ not in tones[name]:
            raise SourceError(f"the THD record of {name} has no tone at {THD_TONE_KHZ} kHz")
        same[name] = (tone, tones[name][tone])
    vl = {name: models[name]["fit"]["vl_mv"]["value"] for name in models}
    text = ("The fitted linear range VL is " + join(f"{fmt(vl[name])} mV in the {range_name(model_range(name))} "
                                                     "range" for name in models) + ". ")
    text += (f"With the tone at f0/{fraction} and 200 mVpp the model gives "
             + join(f"{fmt(same[name][1], 1)} dBc in the {range_name(model_range(name))} range "
                    f"({same[name][0]:g} kHz)" for name in models) + ".")
    if max(value for _, value in same.values()) - min(value for _, value in same.values()) < 1:
        text += " THD therefore follows the tone's place against f0 rather than the range."
    lower = [name for name in models if name != top]
    text += (f" The {THD_TONE_KHZ} kHz tone of the THD rows lies at "
             + join(f"f0/{round(fraction * scale[name])} in the {range_name(model_range(name))} range, where the "
                    f"model reads {fmt(tones[name][THD_TONE_KHZ], 1)} dBc" for name in lower) + ".")
    return text


def spread_text(drift, tune):
    """The lowest and highest change of f0 from 27 C over the corners and drift temperatures of one mode."""
    changes = [100 * (f0[temp] / f0[bench.TRIM_TEMP] - 1) for (mode, _), f0 in drift.items() if mode == tune
               for temp in DRIFT_TEMPS]
    return f"{percent(min(changes) / 100)} to {percent(max(changes) / 100)}"


def tuning_section(lines, image, tuning, labels, configs, run, number):
    lines += heading("11. Tuning mode")
    lines += paragraph(
        "With TUNE high the master-slave loop of lowbq_tune sets the bias of every slice, as section 1 describes. "
        "The loop capacitor integrates the output of the servo amplifier, so the loop settles where the comparison "
        "current equals the master's output current at ΔV = I0·Ra. A resistor across the master's outputs puts "
        "their pole near 8 MHz (an estimate from its 67 kOhm and about 0.6 pF on each output), far above the "
        "loop's crossover. The master keeps a common-mode loop of its own, "
        "the DDA of lowbq_gm with Miller capacitors to the master's outputs, which carry no filter capacitor.")

    filter_label = labels["lowbq"][0]
    netlists = netlist_text(configs["lowbq"])
    rng = range_name(TUNING_RANGE)
    lines += paragraph(
        f"Figure {number} gives f0 of the {rng} range against temperature in both modes, with the code picked at "
        f"27 C held. Over {fmt(DRIFT_TEMPS[0], 0)} to {fmt(DRIFT_TEMPS[-1], 0)} C, f0 moves by "
        f"{spread_text(tuning.drift, 0)} from its 27 C value with the fixed reference and by "
        f"{spread_text(tuning.drift, 1)} with the tuning loop.")
    temps = join(fmt(temp, 0) for temp in sorted((bench.TRIM_TEMP, *DRIFT_TEMPS)))
    lines += figure(image,
                    f"Figure {number}. f0 of the {rng} range at {temps} C at {join(CORNERS)}, solid with the fixed "
                    "reference and dashed with the tuning loop, each with the code picked at 27 C held, from "
                    "ac_27c.raw and ac_corner.raw of the ac bench runs of the ac.f0_drift_pct rows, run "
                    f"{run}, source {filter_label} ({netlists}). The grey line is the nominal f0.")

    codes = set(tuning.loop_code.values())
    code_text = f"code {codes.pop()}" if len(codes) == 1 else \
        "codes " + join(f"{tuning.loop_code[corner]} at {corner}" for corner in CORNERS)
    lines += paragraph(
        "The tune bench runs lowbq_tune and the DAC alone with TUNE high. It opens the tuning loop at the servo "
        "output and the master's CMFB at the sense gates of its DDA, takes each loop gain by Middlebrook's two "
        "injections, and times a power-up until the current into the DAC's reference stays within 0.5 % of its "
        "final value. The next table gives its margins, crossover frequencies, settling time and final reference "
        f"current at each corner, at {code_text} (source {labels['tune'][0]}, run {run}).")
    body = []
    for corner in CORNERS:
        loop = tuning.loop[corner]
        body.append((corner, fmt(loop["pm_loop_deg"], 1), fmt(loop["fc_loop_khz"], 0), fmt(loop["pm_cmfb_deg"], 1),
                     fmt(loop["fc_cmfb_khz"], 0), fmt(loop["settle_us"], 2), fmt(loop["ibias_ua"], 2)))
    lines += table(["Corner", "Loop margin (deg)", "Loop crossover (kHz)", "CMFB margin (deg)",
                    "CMFB crossover (kHz)", "Settling (us)", "Reference (uA)"], body)

    if tuning.startups:
        lines += paragraph(
            "The main function is checked after two start-ups of the loop, at power-up with TUNE high and after TUNE "
            "is taken low and raised again. The next table gives the rejection of a 10 f0 tone against an f0/10 tone "
            f"after each, as the func bench printed it, with the code picked in the {range_name(bench.TRIM_RANGE)} "
            f"range (source {filter_label}, run {run}).")
        body = [(range_name(rng), corner, code, fmt(powerup, 2), fmt(toggled, 2))
                for (rng, corner), (powerup, toggled, code) in tuning.startups.items()]
        lines += table(["Range", "Corner", "Code", "After power-up (dB)", "After TUNE is raised again (dB)"], body)
        difference = max(abs(powerup - toggled) for powerup, toggled, _ in tuning.startups.values())
        if difference < 0.005:
            lines += paragraph("Both start-ups give the same rejection within 0.01 dB in every range and corner, so "
                               "the loop returns to the same operating point from either state.")
        else:
            lines += paragraph(f"The two start-ups differ by at most {fmt(difference, 2)} dB.")

    lines += paragraph(
        f"The supply current at tt in the {rng} range is given for each mode in the next table, with the code that "
        f"each mode picks (source {filter_label}, run {run}).")
    body = []
    for tune in MODES:
        row, value, code = tuning.supply[tune]
        body.append((MODES[tune], ["low", "high"][tune], code, fmt(value, 1), limit_text(row.spec), row.name))
    lines += table(["Mode", "TUNE", "Code", "Supply current (uA)", "Limit (uA)", "Row"], body)
    extra = tuning.supply[1][1] - tuning.supply[0][1]
    lines += paragraph(f"The tuning mode draws {fmt(abs(extra), 1)} uA {'more' if extra > 0 else 'less'} than the "
                       "fixed reference.")
    return number + 1


def tuning_block_section(lines, images, configs, pending, number):
    lines += heading("14. Tuning block")

    # signoff/pending must agree with the configuration on whether the block is drawn
    drawn = "lowbq_tune" in configs["lowbq"].drawn
    listed = "layout_lowbq_tune" in pending
    if drawn == listed:
        raise SourceError(f"{CONFIGS['lowbq']} {'gives' if drawn else 'gives no'} layout of lowbq_tune, and "
                          f"signoff/pending {'lists' if listed else 'does not list'} layout_lowbq_tune")
    text = "" if drawn else "lowbq_tune is not drawn yet, so it is simulated and shown by its schematic. "
    text += ("Its schematic, xschem/lowbq_tune.sch, is typed out by xschem/make_lowbq_tune.py, which holds the "
             "sizes and the reason for each. It is shown below in five parts, from left to right.")
    lines += paragraph(text)
    parts = ["its pins, the mode switches that pass IREF to the DAC while TUNE is low, and the start-up detector",
             "the reference from IREF, the legs that draw I0 and the comparison legs that TRIM[3:0] switches",
             "the resistor Ra, two chains of res_high_po segments about VCM",
             "the control mirrors with their limiters, the loop capacitor CL and the servo amplifier",
             "the master slice and its common-mode loop"]
    return schematic_figures(lines, images, "lowbq_tune", TUNE_SCHEMATIC_PNGS, parts, number)


def schematic_figures(lines, images, cell, pictures, parts, number):
    """One figure for each part of a cell's schematic, with its caption."""
    if len(parts) != len(pictures):
        raise SourceError(f"{len(pictures)} pictures of {cell}, and {len(parts)} captions")
    for part, (name, words) in enumerate(zip(pictures, parts), start=1):
        lines += figure(images[name],
                        f"Figure {number}. Schematic of {cell}, xschem/{cell}.sch, part {part} of "
                        f"{len(parts)}, with {words} (make schematic-png).")
        number += 1
    return number


def plots_section(lines, images, labels, run_text, configs, models, records, number):
    lines += heading("12. Typical characteristics")
    lines += paragraph("The plots below are drawn from the raw files and model records of the runs named in each "
                       "caption.")
    filter_label = labels["lowbq"][0]
    netlists = netlist_text(configs["lowbq"])
    records = join(records)
    lines += figure(images["magnitude"],
                    f"Figure {number}. Magnitude response of the three ranges at tt, ss and ff with the fixed "
                    "reference, each at the corner's own temperature with the code picked at 27 C, from "
                    f"ac_corner.raw of the ac bench, {run_text}, source {filter_label} ({netlists}).")
    lines += figure(images["noise"],
                    f"Figure {number + 1}. Differential output noise density of the three ranges at tt with the fixed "
                    f"reference and the picked code, from noise_spectrum.raw of the noise bench, {run_text}, source "
                    f"{filter_label} ({netlists}). Dashed lines are the model, from the model records ({records}).")
    places = join(f"f0/{round(bench.RANGES[rng].nominal / (THD_TONE_KHZ * 1e3))} in the {range_name(rng)} range"
                  for rng in ORDER if rng in {model_range(name) for name in models})
    lines += figure(images["thd"],
                    f"Figure {number + 2}. THD of a {THD_TONE_KHZ} kHz tone against differential amplitude at tt, at "
                    f"{places}. Lines are the model and points the transistors, from the model records ({records}), "
                    f"source {labels['model'][0]}.")
    lines += figure(images["trim"],
                    f"Figure {number + 3}. f0 of every trim code at 27 C, at tt, ss and ff in the three ranges, solid "
                    "with the fixed reference and dashed with the tuning loop, from the search raw files of the trim "
                    f"bench, {run_text}, source {filter_label} ({netlists}). The grey line is the nominal f0.")
    return number + 4


def transconductor_section(lines, images, layout, pending, number):
    lines += heading("13. Transconductor")

    # signoff/pending must agree with the configuration on whether the cell is drawn
    listed = "layout_lowbq_gm" in pending
    if layout and listed:
        raise SourceError(f"signoff/pending lists layout_lowbq_gm, and {CONFIGS['lowbq_gm']} gives its layout")
    if not layout and not listed:
        raise SourceError(f"{CONFIGS['lowbq_gm']} gives no layout, and signoff/pending does not list layout_lowbq_gm")
    text = "" if layout else "The sliced lowbq_gm is not drawn yet, so it is shown by its schematics below. "
    text += ("The middle tail of each slice carries I and each half tail I/2. A disabled slice keeps its bias, its "
             "drain current goes to VDD through its steering switches, and its load gates sit at VDD. The schematic "
             "of lowbq_gm is shown in four parts, from left to right.")
    if layout:
        text += " Its layout follows the schematic of one slice."
    lines += paragraph(text)
    parts = ["its pins, its bias and the replica that biases the loads of slices 1 to 3",
             "the four slices and the nets that enable them",
             "the slice switches, which invert en1 and en2 and switch the load gates of slices 1 to 3",
             "the common-mode loop and its compensation reference"]
    number = schematic_figures(lines, images, "lowbq_gm", GM_SCHEMATIC_PNGS, parts, number)
    lines += figure(images["lowbq_gm_slice_schematic.png"],
                    f"Figure {number}. Schematic of one slice, xschem/lowbq_gm_slice.sch, with its loads, "
                    "cascodes, steering switches, degenerated input pair, lead capacitors and tails "
                    "(make schematic-png).")
    number += 1
    if layout:
        layout_figure(lines, images["layout"], layout, number)
        number += 1
    return number


def layout_figure(lines, image, layout, number):
    lines += paragraph(
        "From the bottom up, lowbq_gm holds the tail array, the pairs with their switches and sense devices, the "
        "PMOS group and the compensation capacitor M48, which has an n-well of its own. The input pairs of the four "
        "slices are cross-coupled quads in one pair of rows, with the quad of slice 0 in the middle, the replica "
        "pair's two halves at the ends, one in each row, and dummies at both ends. Each side of a slice's degeneration is two resistor halves in "
        "series, and the four halves stand ABBA in the row below, under its quad. The tail units of each slice fill "
        "two rows, one above and one below the "
        "bias diode row, and the replica's rows are outermost. The loads and cascodes alternate row by row in one n-well, each row a "
        "mirrored quad arrangement of the slices with the replica units at its ends. A column of metal3 trunks runs "
        "along the left edge, each cut to the span of its tracks. The outp and outn trunks are mirrored about cmfb, "
        "and grounded shield strips run beside the outputs, cmfb, the inputs and the sense inputs. The drain nets "
        "of each slice stay off the trunks, on short local risers.")
    lines += figure(image,
                    f"Figure {number}. Layout of lowbq_gm, drawn by {LAYOUT_SCRIPT} and rendered from "
                    f"{LAYOUT_GDS} (make layout-png). The bounding box of {shown(layout.mag)} is "
                    f"{layout.width:.1f} um wide and {layout.height:.1f} um high, and the lvs check of run "
                    f"{layout.run} gives an area of {layout.area / 1e6:.4f} mm2 (figure lowbq_gm.area_um2).")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def build(options):
    out = options.out.resolve()
    doc = out.parent
    if set(SHORT) != set(bench.RANGES) or set(SLICES) != set(bench.RANGES):
        raise SourceError(f"lowbq/bench.py lists ranges {sorted(bench.RANGES)}, and the datasheet knows "
                          f"{sorted(SHORT)}")
    if list(NOISE_GROUPS) != list(noise_shares.GROUPS):
        raise SourceError(f"lowbq/noise_shares.py lists groups {', '.join(noise_shares.GROUPS)}, and the datasheet "
                          f"knows {', '.join(NOISE_GROUPS)}")
    configs = {name: read_config(name) for name in CONFIGS}
    pending = read_pending()
    runs = {"lowbq": read_report(options.signoff, "lowbq", "R1"),
            "lowbq_gm": read_report(options.gm_signoff, "lowbq_gm", "R2")}
    rows, values_path = read_values(options.signoff, configs["lowbq"], "R1", pending)
    gm_rows, gm_values_path = read_values(options.gm_signoff, configs["lowbq_gm"], "R2", pending)
    labels = sources(configs)
    models = read_models(options.model)
    schematics = {name: ROOT / "doc" / name for name in SCHEMATIC_PNGS}
    for path in schematics.values():
        if not path.is_file():
            raise SourceError(f"{path} does not exist; run make schematic-png")
    layout = None
    if configs["lowbq_gm"].drawn:
        layout = read_layout(configs["lowbq_gm"], runs["lowbq_gm"])
        if not (ROOT / "doc" / LAYOUT_PNG).is_file():
            raise SourceError(f"{ROOT / 'doc' / LAYOUT_PNG} does not exist; run make layout-png")

    # Run folders of the plots and of the trim and noise tables
    responses, spectra, shares = {}, {}, {}
    searches = {tune: {} for tune in MODES}
    for rng in ORDER:
        for corner in CORNERS:
            folder = run_folders(options.signoff, rows, "ac", corner, rng)[0]
            responses[(corner, rng)] = bench.response(folder / "ac_corner.raw")
            for tune in MODES:
                folder = run_folders(options.signoff, rows, "trim", corner, rng, temp=None, tune=tune)[0]
                searches[tune][(corner, rng)] = trim_search(folder, rng)
        folder = run_folders(options.signoff, rows, "noise", "tt", rng)[0]
        spectra[rng] = noise_spectrum(folder / "noise_spectrum.raw")
        shares[rng] = printed_shares(folder, noise_values(rows, "tt", rng))
    tuning = read_tuning(options.signoff, rows, configs["lowbq"])

    # Text
    records = [shown(Path(options.model) / name) for name in models]
    lines = [
        ".. Generated by scripts/datasheet.py; do not edit by hand.",
        f"   Made from {runs['lowbq'].text},",
        f"   {runs['lowbq_gm'].text}",
        f"   and make model-records ({', '.join(records)}).",
        "",
    ]
    title = "lowbq datasheet"
    lines += ["=" * len(title), title, "=" * len(title), ""]
    lines += paragraph("Fully differential gm-C second-order Butterworth low-pass filter, 250 kHz, 500 kHz or "
                       "1 MHz, SKY130.")
    description(lines, configs, labels)
    pins(lines)
    conditions(lines, configs["lowbq"])
    characteristics(lines, rows + gm_rows, labels, configs)
    legend(lines, runs, labels, pending)
    reported(lines, rows + gm_rows, labels, configs)
    open_items(lines, rows + gm_rows)
    trim_section(lines, rows, searches, labels["lowbq"][0], "R1")
    noise_section(lines, shares, labels, configs, "R1")
    crossings_section(lines, configs)
    model_section(lines, models, rows, labels["model"][0], "R1", configs)

    images = {key: f"datasheet_{key}.png" for key in ("drift", "magnitude", "noise", "thd", "trim")}
    for name, path in schematics.items():
        images[name] = Path(os.path.relpath(path, doc)).as_posix()
    images["layout"] = Path(os.path.relpath(ROOT / "doc" / LAYOUT_PNG, doc)).as_posix()
    number = tuning_section(lines, images["drift"], tuning, labels, configs, "R1", 1)
    number = plots_section(lines, images, labels, "run R1", configs, models, records, number)
    number = transconductor_section(lines, images, layout, pending, number)
    tuning_block_section(lines, images, configs, pending, number)

    # Files
    doc.mkdir(parents=True, exist_ok=True)
    plot_drift(tuning.drift, doc / images["drift"])
    plot_magnitude(responses, doc / images["magnitude"])
    plot_noise(spectra, models, doc / images["noise"])
    plot_thd(models, doc / images["thd"])
    plot_trim(searches, doc / images["trim"])
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(f"datasheet.py: {out} and 5 plots from {values_path}, {gm_values_path} and {options.model}")


def main():
    parser = argparse.ArgumentParser(description="Write the lowbq datasheet and its plots.")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "lowbq",
                        help="folder of signoff run signoff/lowbq.toml")
    parser.add_argument("--gm-signoff", type=Path, default=ROOT / "build" / "signoff" / "lowbq_gm",
                        help="folder of signoff run signoff/lowbq_gm.toml")
    parser.add_argument("--model", type=Path, default=ROOT / "build" / "model", help="folder of the model records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst", help="datasheet to write")
    options = parser.parse_args()
    try:
        build(options)
    except (SourceError, rawfile.RawError, trim.TrimError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
