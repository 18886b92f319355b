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
SCHEMATIC_PNGS = GM_SCHEMATIC_PNGS + ["lowbq_gm_slice_schematic.png"]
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
    ("vcm", "input", "Common-mode reference of 0.9 V, which draws no current"),
    ("iref", "input", "Bias reference, 10 uA sourced into the pin"),
    ("rng", "input", "Range select, high for 1 MHz"),
    ("rng1", "input", "Range select while RNG is low, high for 500 kHz and low for 250 kHz"),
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
    return Config(name, specs, corners, cells, layouts)


@dataclass
class Run:
    label: str
    config: str
    version: str
    verdict: str
    failed: list
    path: Path = None
    figures: dict = field(default_factory=dict)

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
    failed = [item["name"] for item in checks.get("spec", {}).get("items", []) if item["status"] in ("fail", "error")]
    failed += [f"check {check}" for check, result in checks.items() if check != "spec" and result["status"] == "fail"]
    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise SourceError(f"{path} holds figures that are not a name-to-value table")
    return Run(label, name, report["version"], report["verdict"], failed, path, figures)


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
        return (figures.index(row.spec["figure"]), row.spec.get("at", {}).get("tune", 0),
                bool(row.spec.get("stretch")), row.mismatch, position)
    return key


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def join(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def netlist_text(config):
    """How the cells of a configuration are simulated, from its [library] and [[cell]] entries."""
    schematic = [cell for cell in config.cells if cell not in config.drawn]
    parts = []
    if config.drawn:
        parts.append(f"extracted {join(config.drawn)}" + ("," if schematic else ""))
    if schematic:
        parts.append(f"{join(schematic)} from {'its' if len(schematic) == 1 else 'their'} "
                     f"schematic{'' if len(schematic) == 1 else 's'}")
    return " and ".join(parts)


def sources(configs):
    """Source labels of the tables, each with its words."""
    filter_label = "E" if configs["lowbq"].drawn else "S"
    cell_label, cell_words = ("X", "extracted") if configs["lowbq_gm"].drawn else ("G", "from its schematic")
    return {
        "lowbq": (filter_label, f"the filter with {netlist_text(configs['lowbq'])}"),
        "lowbq_gm": (cell_label, f"lowbq_gm alone, {cell_words}"),
        "model": ("M", f"the Verilog-A model filter against source {filter_label} at the same corner and code"),
    }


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


def f0_limits(rows):
    """The limits of f0 after trim with the fixed reference, for each range."""
    limits = {}
    for row in rows:
        at = row.spec.get("at", {})
        if row.spec["figure"] == "trim.f0_khz" and row.limited and not at.get("tune") and len(row.ranges) == 1:
            limits[row.ranges[0]] = row.spec
    if missing := [range_name(rng) for rng in ORDER if rng not in limits]:
        raise SourceError(f"no trim.f0_khz row limits f0 in the {join(missing)} range")
    return limits


# -----------------------------------------------------------------------------
# Run folders and raw files
# -----------------------------------------------------------------------------

def run_folders(folder, rows, bench_name, corner, rng, temp="corner"):
    """Run folders of a bench at a corner and range without mismatch.

    temp="corner" takes the run at the corner's own temperature, and temp=None
    any temperature (the trim search is at 27 C in every run).
    """
    found = []
    for row in rows:
        if row.bench != bench_name or row.spec.get("at", {}).get("tune"):
            continue
        for value in row.values:
            where = value.where
            if where.corner != corner or where.rng != rng or where.sample is not None:
                continue
            if temp == "corner" and where.temp is not None:
                continue
            path = Path(folder) / "spec" / bench_name / where.folder()
            if path not in found:
                found.append(path)
    if not found:
        condition = "its own temperature" if temp == "corner" else "any temperature"
        values = Path(folder) / "spec" / "values.csv"
        raise SourceError(f"no {bench_name} run at {corner} rng={rng} and {condition} in {values}")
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


def printed_figures(folder):
    """The name = value lines that a command bench printed into command.log."""
    path = Path(folder) / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line_number, line in enumerate(lines, 1):
        name, equals, value = line.partition(" = ")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            continue
        if name in figures:
            raise SourceError(f"{path}:{line_number}: {name} is printed twice")
        figures[name] = number(value, f"{path}:{line_number}")
    return figures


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
        for corner in CORNERS:
            f0 = searches[(corner, rng)]
            pane.plot(list(f0), [f0[code] / 1e3 for code in f0], "o-", markersize=3, color=COLOURS[corner],
                      label=corner)
        pane.axhline(bench.RANGES[rng].nominal / 1e3, color="grey", linewidth=0.8)
        pane.set_title(f"{range_name(rng)} range", fontsize=9)
        pane.set_xlabel("Trim code")
        pane.tick_params(labelsize=8)
        pane.grid(True, alpha=0.3)
    panes[0].set_ylabel("f0 (kHz)")
    panes[0].legend(fontsize=7)
    save(fig, path)


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

def description(lines, configs, labels):
    lines += heading("1. Description")
    lines += paragraph(
        "lowbq is a fully differential second-order Butterworth low-pass filter on SKY130, the anti-alias stage "
        "ahead of the telemetry ADC of a power-management chip. Pins RNG and RNG1 select a corner frequency of "
        "250 kHz, 500 kHz or 1 MHz, and the 4-bit static code TRIM[3:0] trims it. The headline figure is low "
        "integrated output noise in every range.")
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
        "A differential-difference amplifier compares the output common mode with VCM and drives the loads of "
        "slice 0. The loads of slices 1 to 3 take a replica bias built as one whole side of a slice, so the "
        "common-mode loop has the same gain in every range. The loop is compensated by a series resistor and "
        "capacitor returned to the diode of one load unit, so the capacitor starts near its working point at "
        "power-up.")
    filter_config = configs["lowbq"]
    if not filter_config.drawn and not configs["lowbq_gm"].drawn:
        lines += paragraph(
            "The sliced lowbq_gm is not drawn yet, and lowbq_dac and lowbq_caps have no layout. Every figure in "
            f"this datasheet is therefore simulated on the schematics (sources {labels['lowbq'][0]}, "
            f"{labels['lowbq_gm'][0]} and {labels['model'][0]} in the tables).")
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
    lines += paragraph("The pins of the top level lowbq are listed in the table below. RNG, RNG1 and TRIM[3:0] "
                       "are static CMOS levels between VSS and VDD.")
    lines += table(["Pin", "Direction", "Function"], PINS)

    level = ["low", "high"]
    body = []
    for rng in ORDER:
        select, select1 = bench.RANGES[rng].levels
        body.append((level[select], "either" if select else level[select1], range_name(rng), SLICES[rng]))
    lines += paragraph("The range is selected as the next table gives. RNG1 is ignored while RNG is high.")
    lines += table(["RNG", "RNG1", "Range", "Slices enabled"], body)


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
        "margin of each loop and code), typ is the worst of them. Rows marked target are stretch goals, which gate "
        "nothing, and rows marked open are not signed off, for the reasons given in section 6.")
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
        if not run.failed:
            continue
        covered = [name for name in run.failed if pending_reason(pending, run.config, name) is not None]
        others = [name for name in run.failed if name not in covered]
        if covered and not others:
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
            "picked at 27 C held. The untrimmed f0 of every range is also given in section 7. For the offset, min "
            "and max are mean \u2212 3 sigma and mean + 3 sigma of the samples in each range, and typ is the mean.")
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


def trim_codes(rows, searches):
    """The code that the search picks at each corner and range, checked against the table of the run."""
    codes = {corner: {} for corner in CORNERS}
    for corner in CORNERS:
        for rng in ORDER:
            f0 = searches[(corner, rng)]
            code = trim.pick_code(f0, bench.RANGES[rng].nominal)

            # The f0 of the search must be the figure that the bench printed into the table
            printed = [value.value for row in rows if row.spec["figure"] == "trim.f0_khz"
                       and not row.spec.get("at", {}).get("tune") for value in row.values
                       if value.where.corner == corner and value.where.rng == rng and value.where.sample is None]
            if not printed:
                raise SourceError(f"no trim.f0_khz value at {corner} rng={rng} to check the search against")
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
    lines += heading("7. Trim")
    lines += paragraph(
        "The trim bench simulates all 16 codes at 27 C and picks the code whose f0 lies nearest the nominal. The "
        "codes that it picks at each corner are given in the table below, found in the raw files of the search "
        f"(source {label}, run {run}).")
    codes = trim_codes(rows, searches)
    lines += table(["Corner", *(range_name(rng) for rng in ORDER)],
                   [(corner, *(codes[corner][rng] for rng in ORDER)) for corner in CORNERS])
    sentences = code_agreement(codes, searches, f0_limits(rows))
    lines += paragraph(" ".join(sentences))

    lines += paragraph("The next table gives f0 at the picked code of each range, with f0 at codes 0, 8 and 15 for "
                       "the reach of the trim.")
    body = []
    for rng in ORDER:
        for corner in CORNERS:
            f0 = searches[(corner, rng)]
            code = codes[corner][rng]
            body.append((range_name(rng), corner, code, *(f"{f0[key] / 1e3:.1f}" for key in (code, 0, 8, 15))))
    lines += table(["Range", "Corner", "Code", "f0 (kHz)", "Code 0 (kHz)", "Code 8 (kHz)", "Code 15 (kHz)"], body)
    return codes


def noise_values(rows, corner, rng):
    """vn_uv of the table at a corner and range, without mismatch."""
    values = [value.value for row in rows
              if row.spec["figure"] == "noise.vn_uv" and not row.spec.get("at", {}).get("tune")
              for value in row.values
              if value.where.corner == corner and value.where.rng == rng and value.where.sample is None]
    if not values:
        raise SourceError(f"no noise.vn_uv value at {corner} rng={rng} to check the noise bench's output against")
    return values


def noise_section(lines, shares, labels, configs, run):
    lines += heading("8. Noise")
    lines += paragraph(
        "The table below gives each device group's share of the output noise power, integrated from 1 kHz to ten "
        f"times nominal f0, at tt with the picked code, in percent, as the noise bench printed it in run {run} "
        f"(source {labels['lowbq'][0]}, {netlist_text(configs['lowbq'])}).")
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


def plots_section(lines, images, labels, run_text, configs, models, records):
    lines += heading("11. Typical characteristics")
    lines += paragraph("The plots below are drawn from the raw files and model records of the runs named in each "
                       "caption.")
    filter_label = labels["lowbq"][0]
    netlists = netlist_text(configs["lowbq"])
    records = join(records)
    lines += figure(images["magnitude"],
                    "Figure 1. Magnitude response of the three ranges at tt, ss and ff, each at the corner's own "
                    "temperature with the code picked at 27 C, from ac_corner.raw of the ac bench, "
                    f"{run_text}, source {filter_label} ({netlists}).")
    lines += figure(images["noise"],
                    "Figure 2. Differential output noise density of the three ranges at tt with the picked code, from "
                    f"noise_spectrum.raw of the noise bench, {run_text}, source {filter_label} ({netlists}). Dashed "
                    f"lines are the model, from the model records ({records}).")
    places = join(f"f0/{round(bench.RANGES[rng].nominal / (THD_TONE_KHZ * 1e3))} in the {range_name(rng)} range"
                  for rng in ORDER if rng in {model_range(name) for name in models})
    lines += figure(images["thd"],
                    f"Figure 3. THD of a {THD_TONE_KHZ} kHz tone against differential amplitude at tt, at {places}. "
                    f"Lines are the model and points the transistors, from the model records ({records}), source "
                    f"{labels['model'][0]}.")
    lines += figure(images["trim"],
                    "Figure 4. f0 of every trim code at 27 C, at tt, ss and ff in the three ranges, from the search "
                    f"raw files of the trim bench, {run_text}, source {filter_label} ({netlists}). The grey line is "
                    "the nominal f0.")


def transconductor_section(lines, images, layout, pending):
    lines += heading("12. Transconductor")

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
    if len(parts) != len(GM_SCHEMATIC_PNGS):
        raise SourceError(f"{len(GM_SCHEMATIC_PNGS)} pictures of lowbq_gm, and {len(parts)} captions")
    for number, (name, part) in enumerate(zip(GM_SCHEMATIC_PNGS, parts), start=5):
        lines += figure(images[name],
                        f"Figure {number}. Schematic of lowbq_gm, xschem/lowbq_gm.sch, part {number - 4} of "
                        f"{len(parts)}, with {part} (make schematic-png).")
    lines += figure(images["lowbq_gm_slice_schematic.png"],
                    f"Figure {5 + len(parts)}. Schematic of one slice, xschem/lowbq_gm_slice.sch, with its loads, "
                    "cascodes, steering switches, degenerated input pair, lead capacitors and tails "
                    "(make schematic-png).")
    if layout:
        layout_figure(lines, images["layout"], layout, 6 + len(parts))


def layout_figure(lines, image, layout, number):
    lines += paragraph(
        "From the bottom up, lowbq_gm holds the tail array, the pairs with their switches and sense devices, the "
        "PMOS group and the compensation capacitor M48, which has an n-well of its own. The input pairs of the four "
        "slices are cross-coupled quads in one pair of rows, with the quad of slice 0 in the middle, the replica "
        "pair at the end and dummies at both ends. Each side of a slice's degeneration is two resistor halves in "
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
    responses, spectra, searches, shares = {}, {}, {}, {}
    for rng in ORDER:
        for corner in CORNERS:
            folder = run_folders(options.signoff, rows, "ac", corner, rng)[0]
            responses[(corner, rng)] = bench.response(folder / "ac_corner.raw")
            folder = run_folders(options.signoff, rows, "trim", corner, rng, temp=None)[0]
            searches[(corner, rng)] = trim_search(folder, rng)
        folder = run_folders(options.signoff, rows, "noise", "tt", rng)[0]
        spectra[rng] = noise_spectrum(folder / "noise_spectrum.raw")
        shares[rng] = printed_shares(folder, noise_values(rows, "tt", rng))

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

    images = {key: f"datasheet_{key}.png" for key in ("magnitude", "noise", "thd", "trim")}
    for name, path in schematics.items():
        images[name] = Path(os.path.relpath(path, doc)).as_posix()
    images["layout"] = Path(os.path.relpath(ROOT / "doc" / LAYOUT_PNG, doc)).as_posix()
    plots_section(lines, images, labels, "run R1", configs, models, records)
    transconductor_section(lines, images, layout, pending)

    # Files
    doc.mkdir(parents=True, exist_ok=True)
    plot_magnitude(responses, doc / images["magnitude"])
    plot_noise(spectra, models, doc / images["noise"])
    plot_thd(models, doc / images["thd"])
    plot_trim(searches, doc / images["trim"])
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(f"datasheet.py: {out} and 4 plots from {values_path}, {gm_values_path} and {options.model}")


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
