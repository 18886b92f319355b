# ==================================================================
# trim.py  f0 finder and trim-code picker
# ==================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .rawfile import read_raw

CODES = range(16)
UNTRIMMED_CODE = 8
MIN_POINTS = 10
FILE_NAME = "trim_code{:02d}.raw"


class TrimError(ValueError):
    pass


# ------------------------------------------------------------------
# f0 finder
# ------------------------------------------------------------------

def f0_from_response(freq_hz, h_complex):
    """Frequency in Hz where the phase of h first falls through -90 deg.

    The phase is unwrapped from its value at the lowest frequency and
    interpolated linearly against log frequency.
    """
    freq = np.real(np.asarray(freq_hz)).astype(float)
    h = np.asarray(h_complex, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise TrimError(f"frequency and response differ in shape "
                        f"({freq.shape} and {h.shape})")
    if len(freq) < MIN_POINTS:
        raise TrimError(f"too few points, {len(freq)} where at least "
                        f"{MIN_POINTS} are needed")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise TrimError("frequency is not positive and rising")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise TrimError("response holds zero or non-finite points")

    phase = np.degrees(np.unwrap(np.angle(h)))
    crossings = np.nonzero((phase[:-1] > -90) & (phase[1:] <= -90))[0]
    if len(crossings) == 0:
        raise TrimError(f"phase never crosses -90 deg between "
                        f"{freq[0]:g} and {freq[-1]:g} Hz (runs from "
                        f"{phase[0]:.1f} to {phase[-1]:.1f} deg)")

    i = crossings[0]
    x0, x1 = np.log10(freq[i:i + 2])
    p0, p1 = phase[i:i + 2]
    return float(10 ** (x0 + (-90 - p0) * (x1 - x0) / (p1 - p0)))


# ------------------------------------------------------------------
# Code picker
# ------------------------------------------------------------------

def pick_code(f0_by_code, nominal_hz):
    """Code whose f0 lies nearest nominal_hz, by absolute difference in Hz.

    On an exact tie the lower code is taken.
    """
    if not f0_by_code:
        raise TrimError("no codes to pick from")
    return min(sorted(f0_by_code),
               key=lambda code: abs(f0_by_code[code] - nominal_hz))


@dataclass
class TrimResult:
    code: int
    nominal_hz: float
    f0_by_code: dict

    def figures(self):
        def khz(code):
            return f"{self.f0_by_code[code] / 1e3:.3f}"
        return [("code", str(self.code)),
                ("f0_khz", khz(self.code)),
                ("f0_untrimmed_khz", khz(UNTRIMMED_CODE)),
                ("f0_code0_khz", khz(CODES[0])),
                ("f0_code15_khz", khz(CODES[-1]))]

    def table(self):
        """f0 of every code and its error from nominal, as lines of a
        table with the picked code marked."""
        lines = ["code  f0 (kHz)  error (%)"]
        for code in sorted(self.f0_by_code):
            f0 = self.f0_by_code[code]
            mark = "  picked" if code == self.code else ""
            lines.append(f"{code:4d}  {f0 / 1e3:8.3f}  "
                         f"{100 * (f0 / self.nominal_hz - 1):+9.2f}{mark}")
        return lines


def differential(raw, pair):
    positive, negative = (raw.vector(name) for name in pair)
    return positive - negative


def raw_f0(path, out, inp):
    """f0 of the differential response in one AC raw file.

    out and inp are (positive, negative) vector names of the output and
    of the input source.
    """
    raw = read_raw(path)
    if raw.types[0] != "frequency":
        raise TrimError(f"{path}: scale is {raw.variables[0]!r}, "
                        f"not frequency")
    inp_diff = differential(raw, inp)
    if np.any(inp_diff == 0):
        raise TrimError(f"{path}: differential input "
                        f"{inp[0]} - {inp[1]} is zero")
    freq = raw.vectors[raw.variables[0]]
    try:
        return f0_from_response(freq, differential(raw, out) / inp_diff)
    except TrimError as err:
        raise TrimError(f"{path}: {err}") from None


def search(folder, nominal_hz, out, inp, codes=CODES):
    """Find f0 in trim_code00.raw to trim_code15.raw, or in the files of
    the codes given, and pick the code."""
    f0_by_code = {code: raw_f0(Path(folder) / FILE_NAME.format(code),
                               out, inp)
                  for code in codes}
    code = pick_code(f0_by_code, nominal_hz)
    return TrimResult(code, nominal_hz, f0_by_code)


# ------------------------------------------------------------------
# Tracking of the ranges at one code
# ------------------------------------------------------------------

def tracking(f0_250k_hz, raw_500k, raw_1m, out, inp):
    """f0 of the 500 kHz and 1 MHz ranges at the code picked in the
    250 kHz range, and their error against 2 and 4 times its f0.

    The ranges enable 1, 2 and 4 identical slices, so f0 should scale
    with the slice count.
    """
    if not np.isfinite(f0_250k_hz) or f0_250k_hz <= 0:
        raise TrimError(f"f0 of the 250 kHz range is {f0_250k_hz}, "
                        f"not a positive frequency")
    f0_500k = raw_f0(raw_500k, out, inp)
    f0_1m = raw_f0(raw_1m, out, inp)
    return {"track_500k_pct": 100 * (f0_500k / (2 * f0_250k_hz) - 1),
            "track_1m_pct": 100 * (f0_1m / (4 * f0_250k_hz) - 1),
            "f0_500k_khz": f0_500k / 1e3,
            "f0_1m_khz": f0_1m / 1e3}


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def name_pair(text):
    names = [name.strip() for name in text.split(",")]
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(
            f"expected two vector names joined by a comma, got {text!r}")
    return tuple(names)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lowbq.trim",
        description="Pick the trim code from the 16 AC raw files of a "
                    "trim search.")
    parser.add_argument("folder", help="folder holding trim_codeNN.raw")
    parser.add_argument("--nominal", type=float, required=True, metavar="HZ",
                        help="nominal f0 in Hz")
    parser.add_argument("--out", type=name_pair, required=True,
                        metavar="P,N", help="output vectors (v(outp),v(outn))")
    parser.add_argument("--in", dest="inp", type=name_pair, required=True,
                        metavar="P,N", help="input source vectors")
    args = parser.parse_args(argv)
    if not args.nominal > 0:
        parser.error("--nominal must be a positive frequency in Hz")

    try:
        result = search(args.folder, args.nominal, args.out, args.inp)
    except ValueError as err:
        print(f"lowbq.trim: error: {err}", file=sys.stderr)
        return 1

    for name, value in result.figures():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
