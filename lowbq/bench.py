# =============================================================================
# bench.py  lowbq testbench, ngspice runs and the 27 C trim search
# =============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure, rawfile, trim

ROOT = Path(__file__).resolve().parent.parent
TOPS = [ROOT / "spice" / name for name in ("lowbq_wires.spice", "lowbq_core.spice", "lowbq.spice")]
TRIM_TEMP = 27
OUTPUT = ("v(outp)", "v(outn)")
SOURCE = ("v(srcp)", "v(srcn)")
VECTORS = " ".join(OUTPUT + SOURCE)

# Lines of an ngspice log that void its results
FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|singular matrix",
                   re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def guard(main):
    """Run a bench; any failure exits non-zero with its reason, and prints no figure."""
    try:
        main()
    except (BenchError, trim.TrimError, rawfile.RawError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)


# -----------------------------------------------------------------------------
# Ranges
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Range:
    name: str
    nominal: float      # Hz
    levels: tuple       # logic levels of the pins in PINS


PINS = ("rng", "rng1")
RANGES = {
    0: Range("250 kHz", 250e3, (0, 0)),
    1: Range("1 MHz",   1e6,   (1, 0)),
    2: Range("500 kHz", 500e3, (0, 1)),
}
# The bias modes: 0 takes the fixed 10 uA reference, 1 the master-slave tuning loop
MODES = {0: "iref", 1: "tuning loop"}

# The range in which a code shared by every range is picked
TRIM_RANGE = 0


def whole(name, text):
    """A parameter that signoff may hand over as 1 or as 1.0."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is {text!r}, not a number") from None
    if not value.is_integer():
        raise BenchError(f"{name} is {text}, not a whole number")
    return int(value)


def range_of(text):
    rng = whole("rng", text)
    if rng not in RANGES:
        known = ", ".join(f"{key} ({entry.name})" for key, entry in RANGES.items())
        raise BenchError(f"rng is {rng}; it takes {known}")
    return rng


def tune_of(text):
    tune = whole("tune", text)
    if tune not in MODES:
        known = ", ".join(f"{key} ({name})" for key, name in MODES.items())
        raise BenchError(f"tune is {tune}; it takes {known}")
    return tune


# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

class Setup:
    """The corner and files that signoff hands a command bench."""

    def __init__(self, environment=os.environ):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None
        # A row that names no range or mode runs the default of each, 0
        self.rng = range_of(environment.get("SIGNOFF_RNG", "0"))
        self.tune = tune_of(environment.get("SIGNOFF_TUNE", "0"))
        for path in (self.header, self.netlist, *TOPS):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")

    @property
    def nominal(self):
        return RANGES[self.rng].nominal


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

def bits(code):
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def surroundings(inputs=None):
    """Sources, loads and the vcm reference, the same around any filter."""
    inputs = inputs or ["vinp srcp 0 dc 0.9 ac 0.5", "vinn srcn 0 dc 0.9 ac 0.5 180"]
    return [
        "* inputs through the 2 kOhm source, outputs into the 2 pF ADC load",
        *inputs,
        "rsrcp srcp inp 2k",
        "rsrcn srcn inn 2k",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        "",
        "* common-mode reference",
        "vvcm vcmsrc 0 dc 0.9",
        "rvcm vcmsrc vcm 1k",
    ]


def range_sources(setup, rng):
    """Sources of the range pins, ahead of their 1 kOhm resistors."""
    level = [0, setup.vdd]
    return [f"v{pin} {pin}src 0 dc {level[value]}" for pin, value in zip(PINS, RANGES[rng].levels)]


def tune_source(setup, tune=None):
    """Source of the tune pin, ahead of its 1 kOhm resistor."""
    tune = setup.tune if tune is None else tune
    return [f"vtune tunesrc 0 dc {[0, setup.vdd][tune]}"]


def trim_sources(setup, code):
    """Sources of the trim pins, ahead of their 1 kOhm resistors."""
    level = [0, setup.vdd]
    return [f"vtrim{bit} trimsrc{bit} 0 dc {level[value]}" for bit, value in enumerate(bits(code))]


def circuit(setup, code, rng, supply=None, inputs=None, controls=None):
    """The filter with its bench loads. Each source may be replaced by its own lines."""
    supply = supply or ["vvdd vdd 0 {vdd}"]
    controls = controls or (range_sources(setup, rng) + tune_source(setup) + trim_sources(setup, code))
    lines = [
        f".include {setup.header}",
        f".include {setup.netlist}",
        *(f".include {path}" for path in TOPS),
        "",
        "xdut inp inn outp outn vcm iref rng rng1 tune trim0 trim1 trim2 trim3 vdd vss lowbq",
        *supply,
        "vvss vss 0 0",
        "",
        *surroundings(inputs),
        "",
        "* reference current, from a supply other than vdd",
        "vrefsupply refsupply 0 dc 3.3",
        "iiref refsupply iref dc 10u",
        "",
        "* logic levels through 1 kOhm",
        *controls,
        *pin_resistors(),
    ]
    return "\n".join(lines)


def pin_resistors():
    """The 1 kOhm resistors between the logic sources and the range, mode and trim pins."""
    return [*(f"r{pin} {pin}src {pin} 1k" for pin in (*PINS, "tune")),
            *(f"rtrim{bit} trimsrc{bit} trim{bit} 1k" for bit in range(4))]


def trim_alters(setup, code):
    return [f"alter vtrim{bit} dc={[0, setup.vdd][value]}" for bit, value in enumerate(bits(code))]


def range_alters(setup, rng):
    return [f"alter v{pin} dc={[0, setup.vdd][value]}" for pin, value in zip(PINS, RANGES[rng].levels)]


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def simulate(setup, name, body, control, expected=()):
    """Run one deck in the bench folder. Any error, or a missing result file, stops the bench."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text("\n".join([f"* lowbq {name} bench", body, "", ".control", "set num_threads=1",
                               *control, "quit", ".endc", ".end", ""]))
    return run_deck(deck, log, expected)


def run_deck(deck, log, expected=()):
    """Run a written deck in its own folder. Any error, or a missing result file, stops the bench."""
    for path in expected:
        Path(path).unlink(missing_ok=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=1500)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    if match := FATAL.search(text):
        raise BenchError(f"ngspice: {match.group(0).strip()}; see {log}")
    if missing := [str(path) for path in expected if not Path(path).is_file()]:
        raise BenchError(f"ngspice wrote no {missing[0]}; see {log}")
    return text


def ac_sweep(nominal):
    """From a hundredth of nominal f0, where the gain is the DC gain, to three times nominal."""
    return f"ac dec 100 {nominal / 100:g} {nominal * 3:g}"


def noise_analysis(setup, spectrum, total, devices=None):
    """Output noise from 1 kHz to ten times nominal f0, as density and integral, with each device's integral
    in devices when it is given."""
    # ngspice keeps the integral of each device in noise2 only when the sweep is given a summary count
    summary = " 1" if devices else ""
    control = [f"noise v(outp,outn) vinp dec 50 1k {10 * setup.nominal:g}{summary}",
               "setplot noise1", f"write {spectrum} onoise_spectrum",
               "setplot noise2", f"write {total} onoise_total"]
    if devices:
        control.append(f"write {devices} all")
    return control


def sine(peak, tone):
    """A differential tone about 0.9 V, given as its peak on each side."""
    return [f"vinp srcp 0 dc 0.9 sin(0.9 {peak:g} {tone:g})",
            f"vinn srcn 0 dc 0.9 sin(0.9 {-peak:g} {tone:g})"]


def tone_transient(wave, stop, step=5e-9):
    # Tight tolerances, so truncation error stays far below the harmonics. At tt
    # in the 1 MHz range on the schematic of lowbq_gm, the thd deck reads
    # -61.9285 dBc at a 5 ns step and reltol 1e-5, and the same to within
    # 0.0001 dB at a 2.5 ns step and reltol 1e-6, in about twice the run time.
    return ["option reltol=1e-5 abstol=1e-14 vntol=1e-9", f"tran {step:g} {stop:g} 0 {step:g}",
            f"write {wave} {' '.join(OUTPUT)}"]


def thd_dbc(wave, tone, start, stop):
    time, (plus, minus) = waveform(wave, OUTPUT)
    return measure.thd_dbc(time, plus - minus, tone, start, stop)


def search(setup, rng=None, every=False, tag=""):
    """Pick the code whose f0 at 27 C lies nearest nominal, in one ngspice run.

    every=True simulates all 16 codes (the trim bench, which prints each). Otherwise the run bisects:
    f0 rises with the code, so 4 runs find the lowest code whose f0 is at or above nominal (the phase
    at nominal is then at or above -90 deg), and that code and the one below it are simulated if the
    bisection did not already. Those two bracket nominal, so the nearest of the simulated codes is the
    code the 16-code search picks, from 5 or 6 runs in place of 16."""
    rng = setup.rng if rng is None else rng
    nominal = RANGES[rng].nominal
    name = f"search{rng}{tag}"
    folder = setup.folder / name
    folder.mkdir(exist_ok=True)
    for old in folder.glob(trim.FILE_NAME.replace("{:02d}", "*")):
        old.unlink()
    files = {code: folder / trim.FILE_NAME.format(code) for code in trim.CODES}
    control = [f"option temp={TRIM_TEMP}"]
    if every:
        for code, path in files.items():
            control += trim_alters(setup, code)
            control += [ac_sweep(nominal), f"write {path} {VECTORS}"]
        simulate(setup, name, circuit(setup, trim.UNTRIMMED_CODE, rng), control, files.values())
        return trim.search(folder, nominal, OUTPUT, SOURCE)

    def evaluate(variable):
        """Simulate the code held in the variable, once, and leave the phase at nominal in phn."""
        lines = []
        for code, path in files.items():
            lines += [f"if ${variable} = {code}", f"if $done{code} = 0",
                      *trim_alters(setup, code), ac_sweep(nominal),
                      f"let phase = 180 / pi * cph(({OUTPUT[0]} - {OUTPUT[1]}) / ({SOURCE[0]} - {SOURCE[1]}))",
                      f"meas ac phn find phase at={nominal:g}",
                      f"write {path} {VECTORS}", f"set done{code} = 1", "end", "end"]
        return lines

    control += [*(f"set done{code} = 0" for code in trim.CODES), "set lo = 0", f"set hi = {trim.CODES[-1]}",
                "while $lo < $hi",
                "let middle = floor(($lo + $hi) / 2)", "set mid = $&middle",
                *evaluate("mid"),
                "if phn >= -90", "set hi = $mid", "else", "let above = $mid + 1", "set lo = $&above", "end",
                "end",
                # the lowest code at or above nominal, and the code below it
                "set mid = $lo", *evaluate("mid"),
                "let below = $lo - 1", "set mid = $&below", *evaluate("mid")]
    simulate(setup, name, circuit(setup, trim.UNTRIMMED_CODE, rng), control)
    simulated = [code for code, path in files.items() if path.is_file()]
    if len(simulated) < 2 and simulated != [trim.CODES[0]]:
        raise BenchError(f"the bisection of {name} simulated only codes {simulated}; see its log")
    return trim.search(folder, nominal, OUTPUT, SOURCE, codes=simulated)


def response(path):
    """Frequency and differential gain of an AC raw file."""
    raw = rawfile.read_raw(path)
    out = raw.vector(OUTPUT[0]) - raw.vector(OUTPUT[1])
    drive = raw.vector(SOURCE[0]) - raw.vector(SOURCE[1])
    return raw.vector("frequency").real, out / drive


def supply_rejection(path, frequencies, supply="v(vdd)"):
    """Rejection of the supply at the output common mode and at the differential output of an AC raw file."""
    raw = rawfile.read_raw(path)
    if raw.types[0] != "frequency":
        raise BenchError(f"{path}: scale is {raw.variables[0]!r}, not frequency")
    frequency = raw.vector("frequency").real
    plus, minus = (raw.vector(name) for name in OUTPUT)
    ripple = raw.vector(supply)
    return {"psrr_cm_db": measure.rejection_db(frequency, (plus + minus) / 2, ripple, frequencies),
            "psrr_dm_db": measure.rejection_db(frequency, plus - minus, ripple, frequencies)}


def waveform(path, names):
    raw = rawfile.read_raw(path)
    return raw.vector("time").real, [raw.vector(name).real for name in names]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
