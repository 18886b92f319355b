# =============================================================================
# datasheet.py  lowbq datasheet and its plots from sign-off runs
# =============================================================================

import argparse
import csv
import json
import math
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
from lowbq import bench, rawfile, trim  # noqa: E402

LIMITS = {"lowbq": ROOT / "signoff" / "lowbq.limits.toml", "lowbq_gm": ROOT / "signoff" / "lowbq_gm.limits.toml"}
CONFIGS = {"lowbq": "signoff/lowbq.toml", "lowbq_gm": "signoff/lowbq_gm.toml"}
CROSSINGS_CONFIG = ROOT / "crossings" / "lowbq_crossings.toml"
PENDING = ROOT / "signoff" / "pending"
TOP = ROOT / "spice" / "lowbq.spice"
LAYOUT_PNG = ROOT / "doc" / "lowbq_gm_layout.png"

CORNERS = ["tt", "ss", "ff"]
RANGES = {0: ("250 kHz", 250e3, "250k"), 1: ("1 MHz", 1e6, "1M")}
# The records that make model-records writes from the fits of the sign-off run
MODEL_RECORDS = ["tt_1M", "tt_250k"]
MODEL_FILES = {
    "fit.csv": ["name", "value", "unit"],
    "thd_amplitude.csv": ["amplitude_mvpp", "thd_dbc"],
    "thd_frequency.csv": ["tone_khz", "thd_dbc"],
    "thd_points.csv": ["amplitude_mvpp", "thd_model_dbc", "thd_transistor_dbc", "difference_db"],
    "noise_spectrum.csv": ["frequency_hz", "model_nv_rthz", "transistor_nv_rthz"],
    "noise_points.csv": ["name", "model_uv", "transistor_uv", "difference_pct"],
}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CROSSING_COLUMNS = ["run", "crossing", "rng", "temp", "samples", "figure", "least", "greatest", "sigma", "worst_sample"]

# Source labels of the tables
SOURCES = {
    "E": "extracted lowbq_gm in all four instances, with lowbq_dac and lowbq_caps from their schematics",
    "X": "extracted lowbq_gm alone",
    "M": "model against extracted, the Verilog-A model set beside source E",
}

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

PINS = [
    ("inp", "input", "Positive signal input"),
    ("inn", "input", "Negative signal input"),
    ("outp", "output", "Positive signal output"),
    ("outn", "output", "Negative signal output"),
    ("vcm", "input", "Common-mode reference of 0.9 V, which draws no current"),
    ("iref", "input", "Bias reference, 10 uA sourced into the pin"),
    ("rng", "input", "Range select, 0 for 250 kHz and 1 for 1 MHz, static CMOS level"),
    ("trim0", "input", "Trim code bit 0 (LSB), static CMOS level"),
    ("trim1", "input", "Trim code bit 1, static CMOS level"),
    ("trim2", "input", "Trim code bit 2, static CMOS level"),
    ("trim3", "input", "Trim code bit 3 (MSB), static CMOS level"),
    ("vdd", "supply", "Supply, 1.8 V nominal"),
    ("vss", "supply", "Ground"),
]


class SourceError(RuntimeError):
    pass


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


def read_report(folder, name):
    """The identity of a signoff run from its report.json."""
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
    return f"signoff run {CONFIGS[name]} (signoff {report['version']}, verdict {report['verdict']})"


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


def top_pins():
    try:
        text = TOP.read_text()
    except OSError as error:
        raise SourceError(f"cannot read {TOP}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "lowbq":
            return words[2:]
    raise SourceError(f"{TOP} holds no .subckt lowbq")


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

    @property
    def bench(self):
        return self.spec["figure"].split(".")[0]

    @property
    def limited(self):
        return "min" in self.spec or "max" in self.spec

    @property
    def mismatch(self):
        return "samples" in self.spec


def read_values(folder, config, run):
    limits = read_toml(LIMITS[config])
    specs = {spec["name"]: spec for spec in limits.get("spec", [])}
    path = Path(folder) / "spec" / "values.csv"
    rows = {name: Row(name, spec, config, run, []) for name, spec in specs.items()}
    for line_number, entry in enumerate(read_csv(path, VALUE_COLUMNS), 2):
        where_line = f"{path}:{line_number}"
        if entry["row"] not in rows:
            raise SourceError(f"{where_line}: row {entry['row']!r} is not in {LIMITS[config].name}")
        row = rows[entry["row"]]
        unit = row.spec.get("unit", entry["unit"])
        if entry["unit"] != unit:
            raise SourceError(f"{where_line}: unit {entry['unit']!r} where {LIMITS[config].name} gives {unit!r}")
        row.values.append(Value(parse_where(entry["where"], where_line), number(entry["value"], where_line),
                                entry["unit"], entry["netlist"]))
    return list(rows.values()), path


def source_label(row):
    if row.config == "lowbq_gm":
        netlists = {value.netlist for value in row.values}
        if netlists - {"layout"}:
            raise SourceError(f"row {row.name} of {row.config} ran on {', '.join(sorted(netlists))}, not the layout")
        return "X"
    if row.bench == "model":
        return "M"

    # signoff reads schematic for lowbq, whose only drawn cell runs extracted in every instance
    netlists = {value.netlist for value in row.values}
    if netlists - {"schematic", "layout"}:
        raise SourceError(f"row {row.name} of {row.config} has netlist {', '.join(sorted(netlists))}")
    return "E"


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
    spec = row.spec
    met = ("min" not in spec or low >= spec["min"]) and ("max" not in spec or high <= spec["max"])
    return "met" if met else "missed"


# -----------------------------------------------------------------------------
# Run folders and raw files
# -----------------------------------------------------------------------------

def run_folders(folder, rows, bench, corner, rng, temp="corner"):
    """Run folders of a bench at a corner and range without mismatch.

    temp="corner" takes the run at the corner's own temperature, and temp=None
    any temperature (the trim search is at 27 C in every run).
    """
    found = []
    for row in rows:
        if row.bench != bench:
            continue
        for value in row.values:
            where = value.where
            if where.corner != corner or where.rng != rng or where.sample is not None:
                continue
            if temp == "corner" and where.temp is not None:
                continue
            path = Path(folder) / "spec" / bench / where.folder()
            if path not in found:
                found.append(path)
    if not found:
        condition = "its own temperature" if temp == "corner" else "any temperature"
        values = Path(folder) / "spec" / "values.csv"
        raise SourceError(f"no {bench} run at {corner} rng={rng} and {condition} in {values}")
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


# -----------------------------------------------------------------------------
# Model records
# -----------------------------------------------------------------------------

def read_models(folder):
    folder = Path(folder)
    names = MODEL_RECORDS
    for name in names:
        if not (folder / name).is_dir():
            raise SourceError(f"model record {folder / name} does not exist; run make model-records after make check")
    models = {}
    for name in names:
        record = {}
        for file, columns in MODEL_FILES.items():
            rows = read_csv(folder / name / file, columns)
            numeric = [column for column in columns if column not in ("name", "unit")]
            for index, entry in enumerate(rows, 2):
                for column in numeric:
                    entry[column] = number(entry[column], f"{folder / name / file}:{index} {column}")
            record[file] = rows
        fit = {entry["name"]: entry for entry in record["fit.csv"]}
        for key in ("f0_model_khz", "f0_transistor_khz", "f0_err_pct", "code"):
            if key not in fit:
                raise SourceError(f"{folder / name / 'fit.csv'} has no {key!r}")
        record["fit"] = fit
        models[name] = record
    return models


def model_title(name):
    corner, label = name.split("_")
    rng = next(rng for rng, (_, _, short) in RANGES.items() if short == label)
    return f"{corner}, {RANGES[rng][0]}"


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def read_crossings(path):
    header = Path(path).read_text().splitlines()[:1] if Path(path).is_file() else []
    if not header or "scripts/crossings_table.py" not in header[0]:
        raise SourceError(f"{path} does not start with the line of scripts/crossings_table.py; run make crossings")
    entries = []
    for index, entry in enumerate(read_csv(path, CROSSING_COLUMNS), 3):
        for column in ("least", "greatest"):
            entry[column] = number(entry[column], f"{path}:{index}")
        entry["rng"] = int(entry["rng"]) if entry["rng"] else None
        entry["samples"] = int(entry["samples"]) if entry["samples"] else None
        entries.append(entry)
    return entries


def pick(entries, run, crossing, figure, rng=None, mismatch=False):
    """The entry of a figure of a crossing at its own temperature."""
    found = [entry for entry in entries
             if entry["run"] == run and entry["crossing"] == crossing and entry["figure"] == figure
             and entry["rng"] == rng and entry["temp"] == "" and (entry["samples"] is not None) == mismatch]
    if len(found) != 1:
        kind = "mismatch entries" if mismatch else "entries"
        raise SourceError(f"crossings table has {len(found)} {kind} of {figure} of {run} at {crossing} rng={rng}, "
                          "where 1 belongs")
    return found[0]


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


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_magnitude(responses, path):
    fig, axes = plt.subplots(figsize=(6, 3.5))
    for (corner, rng), (frequency, gain) in responses.items():
        axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                      linestyle="-" if rng == 1 else "--", label=f"{corner}, {RANGES[rng][0]}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(top=3)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(fig, path)


def plot_noise(spectra, models, path):
    fig, axes = plt.subplots(figsize=(6, 3.5))
    for rng, (frequency, density) in spectra.items():
        axes.loglog(frequency, density * 1e9, color="tab:blue" if rng == 1 else "tab:red",
                    label=f"transistors, {RANGES[rng][0]}")
    for name, record in models.items():
        if not name.startswith("tt_"):
            continue
        rows = record["noise_spectrum.csv"]
        rng = 1 if name == "tt_1M" else 0
        axes.loglog([row["frequency_hz"] for row in rows], [row["model_nv_rthz"] for row in rows],
                    color="tab:blue" if rng == 1 else "tab:red", linestyle="--", label=f"model, {RANGES[rng][0]}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/\u221aHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, path)


def plot_thd(models, path):
    fig, axes = plt.subplots(figsize=(6, 3.5))
    for index, (name, record) in enumerate(models.items()):
        colour = f"C{index}"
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
    fig, panes = plt.subplots(1, 2, figsize=(6, 3.5))
    for pane, rng in zip(panes, (0, 1)):
        for corner in CORNERS:
            f0 = searches[(corner, rng)]
            pane.plot(list(f0), [f0[code] / 1e3 for code in f0], "o-", markersize=3, color=COLOURS[corner],
                      label=corner)
        pane.axhline(RANGES[rng][1] / 1e3, color="grey", linewidth=0.8)
        pane.set_title(f"{RANGES[rng][0]} range", fontsize=9)
        pane.set_xlabel("Trim code")
        pane.grid(True, alpha=0.3)
    panes[0].set_ylabel("f0 (kHz)")
    panes[0].legend(fontsize=7)
    save(fig, path)


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

def description(lines):
    lines += heading("1. Description")
    lines += paragraph(
        "lowbq is a fully differential second-order Butterworth low-pass filter on SKY130, the anti-alias stage "
        "ahead of the telemetry ADC of a power-management chip. Pin RNG selects a corner frequency of 250 kHz or "
        "1 MHz, and the 4-bit static code TRIM[3:0] trims it. The headline figure is low integrated output noise "
        "in either range.")
    lines += paragraph(
        "The filter is a gm-C loop of two integrators built from four identical transconductors (lowbq_gm) around "
        "floating MIM capacitors C1 and C2 = 2·C1. The capacitor ratio sets Q to 0.707, the DC gain is 1, and f0 "
        "is Gm / (2π·√(C1·C2)). A binary-weighted current DAC (lowbq_dac) fed from the 10 uA reference sets the "
        "tail current of every transconductor, so range and trim tune f0 through the bias current alone.")


def pins(lines):
    names = [pin for pin, _, _ in PINS]
    if top_pins() != names:
        raise SourceError(f"the pins of lowbq in {TOP} ({' '.join(top_pins())}) differ from the pin table")
    lines += heading("2. Pins")
    lines += paragraph("The pins of the top level lowbq are listed in the table below. RNG and TRIM[3:0] are "
                       "static CMOS levels between VSS and VDD.")
    lines += table(["Pin", "Direction", "Function"], PINS)


def conditions(lines, limits):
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
    rows = []
    for corner in limits.get("corner", []):
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner['res']}, cap {corner['cap']}"
        rows.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{fmt(corner['temp'], 0)} C",
                     passives))
    if [row[0] for row in rows] != CORNERS:
        raise SourceError(f"{LIMITS['lowbq']} lists corners {', '.join(row[0] for row in rows)}, not tt, ss and ff")
    lines += paragraph("Every figure of the specification is simulated at the three sign-off corners given in the "
                       "next table. Passives high or low is the corner of the resistors and capacitors.")
    lines += table(["Corner", "Process", "VDD", "Temp", "Passives"], rows)


def characteristics(lines, rows, pending):
    lines += heading("4. Electrical characteristics")
    lines += paragraph(
        "The table below gives every row of the specification that has a limit. Min and max are taken over the "
        "corners, and for the mismatch rows over the fixed-seed samples, as the column Over says. Typ is the figure "
        "at tt, or the mean of the samples for a mismatch row. Where a bench gives several figures at tt (the CMFB "
        "margin of each loop and code), typ is the worst of them. Rows marked target are stretch goals, which gate "
        "nothing.")
    body = []
    for row in rows:
        if not row.limited:
            continue
        about = capitalised(row.spec.get("about", row.name).replace(" (stretch)", ""))
        unit = row.spec.get("unit", "")
        if not row.values:
            reason = pending.get(f"{row.config}:spec:{row.name}")
            if reason is None:
                raise SourceError(f"row {row.name} has no value in the run, and signoff/pending does not list it")
            label = "M" if row.bench == "model" else "E" if row.config == "lowbq" else "X"
            body.append((about, "", "", "", limit_text(row.spec), unit, "", label, row.run, "open"))
            continue
        low, typ, high, values = summary(row)
        places = decimals(row)
        body.append((about, fmt(low, places), fmt(typ, places), fmt(high, places), limit_text(row.spec), unit,
                     span_text(values), source_label(row), row.run, status(row, low, high)))
    lines += table(["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Over", "Source", "Run", "Status"], body)


def legend(lines, runs, open_rows, pending):
    text = " ".join(f"Source {label} is the {words}." for label, words in SOURCES.items())
    text += " " + " ".join(f"Run {label} is {run}." for label, run in runs.items())
    lines += paragraph(text)
    reasons = {}
    for row in open_rows:
        reasons.setdefault(pending[f"{row.config}:spec:{row.name}"], []).append(row.name)
    for reason, names in reasons.items():
        lines += paragraph(f"The rows marked open have no figure in the run. The open items of the project give "
                           f"the reason for {' and '.join(names)}: {reason}.")


def reported(lines, rows):
    lines += heading("5. Reported figures")
    lines += paragraph(
        "The figures in the table below are reported with no limit, from the same runs. The untrimmed f0 is at "
        "code 8 and 27 C, and the drift is the change of f0 from 27 C at −40 and 125 C with the code picked at "
        "27 C held. For the offset, min and max are mean − 3 sigma and mean + 3 sigma of the samples in each "
        "range, and typ is the mean.")
    body = []
    for row in rows:
        if row.limited:
            continue
        about = capitalised(row.spec.get("about", row.name))
        if not row.values:
            raise SourceError(f"reported row {row.name} has no value in the run")
        places = decimals(row)
        if row.spec.get("statistic") == "3sigma":
            # signoff gives mean - 3 sigma and mean + 3 sigma for each range
            for rng in sorted({value.where.rng for value in row.values}, key=str):
                pair = sorted(value.value for value in row.values if value.where.rng == rng)
                if len(pair) != 2 or any(value.where.statistic != "3sigma" for value in row.values):
                    raise SourceError(f"row {row.name} holds {len(pair)} values at rng={rng}, where signoff gives "
                                      "mean - 3 sigma and mean + 3 sigma")
                name = about.split(",")[0]
                label = f"{name}, {RANGES[rng][0]} range" if rng in RANGES else name
                body.append((label, fmt(pair[0], places), fmt(sum(pair) / 2, places), fmt(pair[1], places),
                             row.spec.get("unit", ""), span_text([value for value in row.values
                                                                  if value.where.rng == rng]),
                             source_label(row), row.run))
        else:
            low, typ, high, values = summary(row)
            body.append((about, fmt(low, places), fmt(typ, places), fmt(high, places), row.spec.get("unit", ""),
                         span_text(values), source_label(row), row.run))
    lines += table(["Figure", "Min", "Typ", "Max", "Unit", "Over", "Source", "Run"], body)


def trim_section(lines, rows, searches, run):
    lines += heading("6. Trim")
    lines += paragraph(
        "Each range has its own trim code, found at 27 C. The code of the selected range must be loaded whenever "
        "RNG changes, because f0 follows the bias current with a different exponent in each range and the code of "
        "one range does not centre the other.")
    lines += paragraph(
        "The trim bench simulates all 16 codes at 27 C and picks the code whose f0 lies nearest the nominal. The "
        "table below gives the picked code and its f0 at each corner, with f0 at codes 0 and 15, found in the raw "
        f"files of the search (source E, run {run}).")
    body = []
    for rng in RANGES:
        for corner in CORNERS:
            f0 = searches[(corner, rng)]
            code = trim.pick_code(f0, RANGES[rng][1])

            # The f0 of the search must be the figure that the bench printed into the table
            printed = [value.value for row in rows if row.spec["figure"] == "trim.f0_khz" for value in row.values
                       if value.where.corner == corner and value.where.rng == rng and value.where.sample is None]
            if not printed:
                raise SourceError(f"no trim.f0_khz value at {corner} rng={rng} to check the search against")
            if any(abs(value - f0[code] / 1e3) > 0.01 * max(1, abs(value)) / 100 for value in printed):
                raise SourceError(f"the search at {corner} rng={rng} gives {f0[code] / 1e3:.3f} kHz at code {code}, "
                                  f"and the table {printed[0]:g} kHz")
            body.append((corner, RANGES[rng][0], code, f"{f0[code] / 1e3:.1f}", f"{f0[0] / 1e3:.1f}",
                         f"{f0[15] / 1e3:.1f}"))
    lines += table(["Corner", "Range", "Code", "f0 (kHz)", "Code 0 (kHz)", "Code 15 (kHz)"], body)


def crossings_section(lines, entries, path):
    config = read_toml(CROSSINGS_CONFIG)
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise SourceError(f"{CROSSINGS_CONFIG} lists no [[corner]]")
    lines += heading("7. Crossings")
    lines += paragraph(
        "The sign-off corners tie each process corner to one supply, temperature and passive corner. The crossings "
        "in the table below separate them, and are run by make crossings (source E, with the trim code picked at "
        f"27 C). The figures are from {shown(path)}.")
    body = []
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        body.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{fmt(corner['temp'], 0)} C",
                     passives))
    lines += table(["Crossing", "Process", "VDD", "Temp", "Passives"], body)

    lines += paragraph(
        "The table below gives the picked code in each range, the gain at f0 relative to DC, the THD at 200 mVpp "
        "and 50 kHz in the 1 MHz range, and the lowest CMFB phase margin of the V1 and V2 loops at codes 0 and 15, "
        "each at the crossing's own temperature.")
    body = []
    margins = []
    for name in names:
        codes = [int(pick(entries, "trim_codes", name, "code", rng)["least"]) for rng in RANGES]
        gains = [pick(entries, "ac", name, "gain_f0_db", rng)["least"] for rng in RANGES]
        thd = pick(entries, "thd", name, "thd_dbc", 1)["greatest"]
        pm = {rng: pick(entries, "cmfb", name, "pm_deg", rng)["least"] for rng in RANGES}
        margins.append((name, thd, pm))
        body.append((name, f"{codes[0]} / {codes[1]}", fmt(gains[0], 2), fmt(gains[1], 2), fmt(thd, 1),
                     fmt(pm[0], 1), fmt(pm[1], 1)))
    lines += table(["Crossing", "Code, 250k / 1M", "Gain, 250 kHz (dB)", "Gain, 1 MHz (dB)", "THD (dBc)",
                    "PM, 250 kHz (deg)", "PM, 1 MHz (deg)"], body)

    mismatch = list(dict.fromkeys(entry["crossing"] for entry in entries if entry["samples"] is not None))
    if not mismatch:
        raise SourceError(f"{path} holds no mismatch result")
    for name in mismatch:
        thd = pick(entries, "thd_mismatch", name, "thd_dbc", 1, mismatch=True)
        codes = pick(entries, "thd_mismatch", name, "code", 1, mismatch=True)
        pm = {rng: pick(entries, "cmfb_mismatch", name, "pm_deg", rng, mismatch=True) for rng in RANGES}
        where = f"sample {thd['worst_sample']}" if thd["worst_sample"] else "\u2013"
        counts = {thd["samples"], *(pm[rng]["samples"] for rng in RANGES)}
        count = f"{thd['samples']}" if len(counts) == 1 else f"{thd['samples']} (THD) and {pm[0]['samples']} (CMFB)"
        lines += paragraph(
            f"The mismatch runs are made at {name}, over {count} fixed-seed samples. Their figures are given in "
            "the next table, where the CMFB margin spans every loop and code of every sample.")
        body = [("THD, 1 MHz range", f"{fmt(thd['least'], 1)} to {fmt(thd['greatest'], 1)} dBc", where),
                ("Picked code, 1 MHz range", f"{int(codes['least'])} to {int(codes['greatest'])}", "\u2013")]
        for rng in RANGES:
            body.append((f"CMFB phase margin, {RANGES[rng][0]}",
                         f"{fmt(pm[rng]['least'], 1)} to {fmt(pm[rng]['greatest'], 1)} deg", "\u2013"))
        lines += table(["Figure", "Over the samples", "Worst"], body)
        margins.append((f"{name} under mismatch" + (f" (sample {thd['worst_sample']})" if thd["worst_sample"] else ""),
                        thd["greatest"], {}))
        margins.append((f"{name} under mismatch", None, {rng: pm[rng]["least"] for rng in RANGES}))

    worst_thd = max((item for item in margins if item[1] is not None), key=lambda item: item[1])
    worst_pm = min(((name, rng, pm[rng]) for name, _, pm in margins for rng in pm), key=lambda item: item[2])
    lines += paragraph(
        f"Over the crossings, the highest THD is {fmt(worst_thd[1], 1)} dBc, at {worst_thd[0]}, and the lowest "
        f"CMFB phase margin is {fmt(worst_pm[2], 1)} deg, at {worst_pm[0]} in the {RANGES[worst_pm[1]][0]} range.")
    return worst_thd, worst_pm


def model_section(lines, models):
    lines += heading("8. Model")
    names = list(models)
    lines += paragraph(
        "The Verilog-A model of lowbq_gm is fed by block runs of the extracted cell at the same corner and "
        "trimmed code, and the filter built from it is compared with the transistors (source M). The fits are "
        "those of the model bench in run R1, and the long records were made from them by make model-records, "
        "which runs benches/model_records.py as make model does. The fitted parameters are given in the table "
        "below.")
    # The f0 figures of fit.csv go to the comparison table
    compared = ("f0_model_khz", "f0_transistor_khz", "f0_err_pct")
    found = [key for name in names for key in models[name]["fit"] if key not in compared]
    fit_names = [key for key in FIT_NAMES if key in found]
    fit_names += [key for key in dict.fromkeys(found) if key not in FIT_NAMES]
    body = []
    for key in fit_names:
        units = {models[name]["fit"][key]["unit"] for name in names if key in models[name]["fit"]}
        cells = [fmt(models[name]["fit"][key]["value"]) if key in models[name]["fit"] else "" for name in names]
        body.append((FIT_NAMES.get(key, key), *cells, "/".join(sorted(units))))
    lines += table(["Parameter", *(model_title(name) for name in names), "Unit"], body)

    lines += paragraph("The model is compared with the transistors in the next table, for f0, the integrated output "
                       "noise and the THD at each amplitude of the comparison.")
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

    tones = {row["tone_khz"]: row["thd_dbc"] for row in models["tt_250k"]["thd_frequency.csv"]}
    low = min(tones)
    if 12.5 not in tones:
        raise SourceError("the THD record of tt_250k has no tone at 12.5 kHz")
    lines += paragraph(
        "The specification sets THD in the 1 MHz range only. In the 250 kHz range the same 50 kHz tone lies at "
        "f0/5 rather than f0/20, and the cells run at a quarter of the Gm, where the pair's linear range VL is "
        "a third of that in the 1 MHz range. THD there is therefore far higher, as the table shows. On the "
        f"model at 200 mVpp it falls to {fmt(tones[12.5], 1)} dBc at 12.5 kHz "
        f"(f0/20) and {fmt(tones[low], 1)} dBc at {low:g} kHz.")


def plots_section(lines, images, run, model_names, gm_run):
    lines += heading("9. Typical characteristics")
    lines += paragraph("The plots below are drawn from the raw files and model records of the runs named in each "
                       "caption.")
    models = ", ".join(model_names)
    lines += figure(images["magnitude"],
                    "Figure 1. Magnitude response of both ranges at tt, ss and ff, each at the corner's own "
                    "temperature with the code picked at 27 C, from "
                    f"ac_corner.raw of the ac bench, {run}, extracted lowbq_gm with schematic DAC and caps.")
    lines += figure(images["noise"],
                    "Figure 2. Differential output noise density of both ranges at tt with the trimmed code, from "
                    f"noise_spectrum.raw of the noise bench, {run}, extracted lowbq_gm with schematic DAC and caps. "
                    f"Dashed lines are the model ({models}).")
    lines += figure(images["thd"],
                    "Figure 3. THD of a 50 kHz tone against differential amplitude, at f0/20 in the 1 MHz range and "
                    "f0/5 in the 250 kHz range. Lines are the model and points "
                    f"the transistors, from the model records ({models}), model against extracted.")
    lines += figure(images["trim"],
                    "Figure 4. f0 of every trim code at 27 C, at tt, ss and ff in both ranges, from the search raw "
                    f"files of the trim bench, {run}, extracted lowbq_gm with schematic DAC and caps. The grey line "
                    "is the nominal f0.")
    lines += heading("10. Layout")
    lines += paragraph(f"The layout of lowbq_gm is shown below. It passes DRC and LVS in {gm_run}.")
    lines += figure(images["layout"], "Figure 5. Layout of lowbq_gm, drawn by layout/lowbq_gm.tcl, picture made by "
                    "make layout-png from the extracted GDS.")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def build(options):
    out = options.out.resolve()
    doc = out.parent
    runs = {"R1": read_report(options.signoff, "lowbq"), "R2": read_report(options.gm_signoff, "lowbq_gm")}
    rows, values_path = read_values(options.signoff, "lowbq", "R1")
    gm_rows, gm_values_path = read_values(options.gm_signoff, "lowbq_gm", "R2")
    pending = read_pending()
    limits = read_toml(LIMITS["lowbq"])
    models = read_models(options.model)
    entries = read_crossings(options.crossings)
    if not LAYOUT_PNG.is_file():
        raise SourceError(f"{LAYOUT_PNG} does not exist; run make layout-png")

    # Raw files of the plots and the trim table
    responses, spectra, searches = {}, {}, {}
    for rng in RANGES:
        for corner in CORNERS:
            folder = run_folders(options.signoff, rows, "ac", corner, rng)[0]
            responses[(corner, rng)] = bench.response(folder / "ac_corner.raw")
            folder = run_folders(options.signoff, rows, "trim", corner, rng, temp=None)[0]
            searches[(corner, rng)] = trim_search(folder, rng)
        folder = run_folders(options.signoff, rows, "noise", "tt", rng)[0]
        spectra[rng] = noise_spectrum(folder / "noise_spectrum.raw")

    # Text
    lines = [
        ".. Generated by scripts/datasheet.py; do not edit by hand.",
        f"   Made from {runs['R1']},",
        f"   {runs['R2']},",
        f"   make crossings ({shown(options.crossings)}) and make model-records "
        f"({', '.join(shown(Path(options.model) / name) for name in models)}).",
        "",
    ]
    title = "lowbq datasheet"
    lines += ["=" * len(title), title, "=" * len(title), ""]
    lines += paragraph("Fully differential gm-C second-order Butterworth low-pass filter, 250 kHz or 1 MHz, "
                       "SKY130.")
    description(lines)
    pins(lines)
    conditions(lines, limits)
    characteristics(lines, rows + gm_rows, pending)
    legend(lines, runs, [row for row in rows + gm_rows if row.limited and not row.values], pending)
    reported(lines, rows + gm_rows)
    trim_section(lines, rows, searches, "R1")
    worst_thd, worst_pm = crossings_section(lines, entries, options.crossings.resolve())
    model_section(lines, models)

    images = {key: f"datasheet_{key}.png" for key in ("magnitude", "noise", "thd", "trim")}
    images["layout"] = Path(LAYOUT_PNG).relative_to(doc).as_posix() if LAYOUT_PNG.is_relative_to(doc) \
        else str(LAYOUT_PNG)
    plots_section(lines, images, runs["R1"], [shown(Path(options.model) / name) for name in models], runs["R2"])

    # Files
    doc.mkdir(parents=True, exist_ok=True)
    plot_magnitude(responses, doc / images["magnitude"])
    plot_noise(spectra, models, doc / images["noise"])
    plot_thd(models, doc / images["thd"])
    plot_trim(searches, doc / images["trim"])
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(f"datasheet.py: {out} and {len(images) - 1} plots from {values_path}, {gm_values_path}, "
          f"{options.crossings} and {options.model}")


def main():
    parser = argparse.ArgumentParser(description="Write the lowbq datasheet and its plots.")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "lowbq",
                        help="folder of signoff run signoff/lowbq.toml")
    parser.add_argument("--gm-signoff", type=Path, default=ROOT / "build" / "signoff" / "lowbq_gm",
                        help="folder of signoff run signoff/lowbq_gm.toml")
    parser.add_argument("--crossings", type=Path, default=ROOT / "crossings" / "results.csv",
                        help="table of make crossings")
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
