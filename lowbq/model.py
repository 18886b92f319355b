# =============================================================================
# model.py  transconductor fit and the model filter
# =============================================================================

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import bench, rawfile, trim

OSDI = bench.ROOT / "build" / "model" / "lowbq_gm.osdi"
MODEL_TOP = bench.ROOT / "model" / "lowbq_model.spice"
WIRES = bench.ROOT / "spice" / "lowbq_wires.spice"
CARD = "gm_fit"

# The cubic is fitted inside +-120 mV, with a fifth-order term to take up
# the rest of the curve. The DC sweep reaches +-400 mV, where the model
# saturates and the pair has long since left its square law.
FIT_SPAN_V = 0.12
SWEEP_SPAN_V = 0.4
SWEEP_STEP_V = 0.005
MIN_FIT_POINTS = 9
START_HZ = 10


class FitError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@dataclass
class Fit:
    gm: float          # S
    k3: float          # 1/V^2
    gout: float        # S, per side in differential mode
    cin: float         # F, per input
    cout: float        # F, per output
    iwhite: float      # A^2/Hz, differential output current
    iflicker: float    # A^2/Hz at 1 Hz

    @property
    def vl(self):
        return 1 / math.sqrt(3 * self.k3)

    def card(self):
        values = " ".join(f"{name}={value:.6e}" for name, value in asdict(self).items())
        return f".model {CARD} lowbq_gm {values}"

    def figures(self):
        corner = self.iflicker / self.iwhite if self.iwhite > 0 else 0.0
        return {
            "gm_us": self.gm * 1e6,
            "k3_per_v2": self.k3,
            "vl_mv": self.vl * 1e3,
            "gout_us": self.gout * 1e6,
            "cin_ff": self.cin * 1e15,
            "cout_ff": self.cout * 1e15,
            "noise_white_pa_rthz": math.sqrt(self.iwhite) * 1e12,
            "noise_corner_hz": corner,
        }

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, TypeError, json.JSONDecodeError) as error:
            raise FitError(f"{path} holds no fit: {error}") from None


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def _vectors(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise FitError("the vectors of a run differ in shape")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("a run holds a value that is not finite")
    return arrays


def cubic(vd, current, span=FIT_SPAN_V):
    """Gm and k3 of current = Gm*v*(1 - k3*v^2) from a DC sweep of the differential input.

    Only the odd part of the curve is fitted, so an input offset leaves Gm and k3 alone.
    """
    vd, current = _vectors(np.real(vd), np.real(current))
    if np.any(np.diff(vd) <= 0):
        raise FitError("the input sweep does not rise")
    if vd[0] > -span or vd[-1] < span:
        raise FitError(f"the sweep runs from {vd[0]:g} to {vd[-1]:g} V and does not cover +-{span:g} V")

    inside = vd[np.abs(vd) <= span]
    if inside.size < MIN_FIT_POINTS:
        raise FitError(f"{inside.size} points lie within +-{span:g} V, where at least {MIN_FIT_POINTS} are needed")
    odd = (np.interp(inside, vd, current) - np.interp(-inside, vd, current)) / 2
    terms = np.column_stack([inside, inside ** 3, inside ** 5])
    (a1, a3, _), *_ = np.linalg.lstsq(terms, odd, rcond=None)

    if a1 <= 0:
        raise FitError(f"the transconductance is {a1:g} S; the outputs or inputs are swapped")
    k3 = -a3 / a1
    if k3 <= 0:
        raise FitError(f"the cubic coefficient is {k3:g} 1/V^2; the cell expands instead of compressing")
    return float(a1), float(k3)


def at(frequency, values, where):
    """Complex value at one frequency, interpolated against log frequency."""
    frequency, values = _vectors(np.real(frequency), values)
    if not frequency[0] <= where <= frequency[-1]:
        raise FitError(f"{where:g} Hz lies outside the sweep")
    x = np.log10(frequency)
    return complex(np.interp(math.log10(where), x, values.real), np.interp(math.log10(where), x, values.imag))


def terminals(frequency, y_in, y_out, where):
    """Output conductance at the lowest frequency, capacitances at the frequency given."""
    omega = 2 * math.pi * where
    gout = float(np.real(y_out[0]))
    if gout <= 0:
        raise FitError(f"the output conductance is {gout:g} S")
    cin = at(frequency, y_in, where).imag / omega
    cout = at(frequency, y_out, where).imag / omega
    if cin <= 0 or cout <= 0:
        raise FitError(f"the terminal capacitances are {cin:g} and {cout:g} F")
    return gout, cin, cout


def noise(frequency, density, gm):
    """White and flicker PSD of the output current, from the input-referred noise density.

    The fit weighs every point by its own size, so the flicker floor counts
    as much as the white plateau.
    """
    frequency, density, gm = _vectors(np.real(frequency), np.real(density), np.abs(gm))
    if frequency.size < MIN_FIT_POINTS or np.any(frequency <= 0):
        raise FitError("the noise sweep is empty or not positive")
    psd = (gm * density) ** 2
    if np.any(psd <= 0):
        raise FitError("the noise density is zero")
    terms = np.column_stack([1 / psd, 1 / (frequency * psd)])
    (white, flicker), *_ = np.linalg.lstsq(terms, np.ones_like(psd), rcond=None)
    if white <= 0:
        raise FitError(f"the white current noise fits as {white:g} A^2/Hz")
    return float(white), float(max(flicker, 0.0))


# -----------------------------------------------------------------------------
# Block runs of lowbq_gm
# -----------------------------------------------------------------------------

def block(setup, code, outputs):
    """One lowbq_gm, biased by the DAC at the held code, with its inputs driven about 0.9 V."""
    level = [0, setup.vdd]
    lines = [
        f".include {setup.header}",
        f".include {setup.netlist}",
        "",
        "* cell under test, sensing its own outputs, with the slices of the range",
        "xdut inp inn outp outn outp outn vcm cmfb ib1 en1 en2 vdd vss lowbq_gm",
        "",
        "* bias and slice enables, each DAC output into a cell as in the filter",
        "xdac iref rng rng1 vss trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 en1 en2 vdd vss lowbq_dac",
        *(f"xbias{n} vcm vcm idle idle idle idle vcm idle{n}cmfb ib{n} en1 en2 vdd vss lowbq_gm"
          for n in (2, 3, 4)),
        # Free outputs of an idle cell leave its differential mode to the solver,
        # which then needs gmin stepping at every point of the DC sweep
        "vidle idle 0 dc 0.9",
        "vrefsupply refsupply 0 dc 3.3",
        "iiref refsupply iref dc 10u",
        *(f"v{pin} {pin} 0 dc {level[value]}" for pin, value in zip(bench.PINS, bench.RANGES[setup.rng].levels)),
        *(f"vtrim{bit} trim{bit} 0 dc {level[value]}" for bit, value in enumerate(bench.bits(code))),
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vvcm vcm 0 dc 0.9",
        "",
        "* differential drive about vcm, with current sense",
        "vdiff drive 0 dc 0 ac 1",
        "edrivep drivep vcm drive 0 0.5",
        "edriven driven vcm drive 0 -0.5",
        "vsensep drivep inp 0",
        "vsensen driven inn 0",
        "",
        *outputs,
    ]
    return "\n".join(lines)


HELD = ["* outputs held at 0.9 V",
        "voutp outp 0 dc 0.9 ac 0",
        "voutn outn 0 dc 0.9 ac 0"]

# Controlled sources are noiseless, so only the cell's own noise reaches the output
QUIET = ["* noiseless 1 mS loads to vcm",
         "gloadp outp vcm outp vcm 1m",
         "gloadn outn vcm outn vcm 1m"]


def characterise(setup, code):
    """Run the block decks at the corner and fit the model's parameters."""
    stop = 10 * setup.nominal
    sweep = f"ac dec 20 {START_HZ} {stop:g}"
    files = {name: setup.folder / f"block_{name}.raw" for name in ("dc", "forward", "reverse", "noise")}

    control = [
        f"option temp={setup.temp:g}",
        f"dc vdiff {-SWEEP_SPAN_V} {SWEEP_SPAN_V} {SWEEP_STEP_V}",
        f"write {files['dc']} i(voutp) i(voutn)",
        sweep,
        f"write {files['forward']} i(voutp) i(voutn) i(vsensep) i(vsensen)",
        "alter vdiff acmag=0",
        "alter voutp acmag=0.5",
        "alter voutn acmag=0.5",
        "alter voutn acphase=180",
        sweep,
        f"write {files['reverse']} i(voutp) i(voutn)",
    ]
    bench.simulate(setup, "block", block(setup, code, HELD), control, [files[name] for name in ("dc", "forward", "reverse")])

    control = [f"option temp={setup.temp:g}", f"noise v(outp,outn) vdiff dec 20 {START_HZ} {stop:g}",
               "setplot noise1", f"write {files['noise']} inoise_spectrum"]
    bench.simulate(setup, "block_noise", block(setup, code, QUIET), control, [files["noise"]])

    return fit_runs(files, setup.nominal)


def fit_runs(files, nominal):
    """The fit from the four raw files of the block decks."""
    for path in files.values():
        if not Path(path).is_file():
            raise FitError(f"{path} does not exist")

    dc = rawfile.read_raw(files["dc"])
    gm, k3 = cubic(dc.vector(dc.variables[0]), (dc.vector("i(voutp)") - dc.vector("i(voutn)")) / 2)

    forward = rawfile.read_raw(files["forward"])
    frequency = forward.vector("frequency").real
    y_forward = (forward.vector("i(voutp)") - forward.vector("i(voutn)")) / 2
    y_in = forward.vector("i(vsensep)") - forward.vector("i(vsensen)")

    reverse = rawfile.read_raw(files["reverse"])
    if not np.array_equal(reverse.vector("frequency").real, frequency):
        raise FitError("the forward and reverse sweeps differ in frequency")
    y_out = -(reverse.vector("i(voutp)") - reverse.vector("i(voutn)"))
    gout, cin, cout = terminals(frequency, y_in, y_out, nominal)

    spectrum = rawfile.read_raw(files["noise"])
    noise_frequency = spectrum.vector("frequency").real
    if noise_frequency[0] < frequency[0] * (1 - 1e-9) or noise_frequency[-1] > frequency[-1] * (1 + 1e-9):
        raise FitError("the noise sweep reaches outside the AC sweep")
    gm_magnitude = np.interp(np.log10(noise_frequency), np.log10(frequency), np.abs(y_forward))
    iwhite, iflicker = noise(noise_frequency, spectrum.vector("inoise_spectrum"), gm_magnitude)

    ac_gm = float(np.real(y_forward[0]))
    if not 0.9 < ac_gm / gm < 1.1:
        raise FitError(f"Gm reads {gm:g} S from the DC sweep and {ac_gm:g} S from the AC sweep")
    return Fit(gm, k3, gout, cin, cout, iwhite, iflicker)


# -----------------------------------------------------------------------------
# Model filter
# -----------------------------------------------------------------------------

def filter_circuit(setup, fit, inputs=None):
    """The model filter in the same bench, with the kit's caps from the sign-off netlist."""
    lines = [
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {WIRES}",
        f".include {MODEL_TOP}",
        fit.card(),
        "",
        "xdut inp inn outp outn vcm vss lowbq_model",
        "vvss vss 0 0",
        "",
        *bench.surroundings(inputs),
    ]
    return "\n".join(lines)


def loaded(control):
    """Control lines with the compiled model loaded ahead of the first analysis.

    The header that signoff hands a command bench does not load it, so every model deck does.
    """
    if not OSDI.is_file():
        raise FitError(f"{OSDI} does not exist; run make model-build")
    return [f"pre_osdi {OSDI}", *control]


def filter_f0(setup, fit, name="model_filter"):
    response = setup.folder / f"{name}.raw"
    control = loaded([f"option temp={setup.temp:g}", bench.ac_sweep(setup.nominal),
                      f"write {response} {bench.VECTORS}"])
    bench.simulate(setup, name, filter_circuit(setup, fit), control, [response])
    return trim.f0_from_response(*bench.response(response))
