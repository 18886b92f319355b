# =============================================================================
# measure.py  tone, distortion and gain figures of simulated waveforms
# =============================================================================

import math

import numpy as np


# Output over supply below this reads as this, 200 dB of rejection
REJECTION_FLOOR = 1e-10


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def window(time, value, start, stop, points=8192):
    """Resample a transient onto a uniform grid over [start, stop).

    ngspice steps are uneven, so the record is interpolated linearly. With the
    bench's maximum step the interpolation error stays near -100 dBc.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 16:
        raise MeasureError("the waveform is empty or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time vector is not monotonic")
    if stop <= start or start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def average(time, value, start, stop):
    """Mean over a window, as the time integral over its length."""
    grid, samples = window(time, value, start, stop)
    return float(np.mean(samples))


def tone(time, value, frequency, start, stop):
    """Peak amplitude of one frequency over a window of whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    grid, samples = window(time, value, start, stop)
    if frequency * (grid[1] - grid[0]) > 0.25:
        raise MeasureError(f"{frequency:g} Hz is too close to the Nyquist limit of the resampled window")
    phase = 2 * math.pi * frequency * grid
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


def thd_dbc(time, value, frequency, start, stop, harmonics=9):
    """Total harmonic distortion, harmonics 2 to N against the fundamental."""
    fundamental = tone(time, value, frequency, start, stop)
    if fundamental <= 0:
        raise MeasureError("the fundamental is absent")
    rest = [tone(time, value, order * frequency, start, stop) for order in range(2, harmonics + 1)]
    return 10 * math.log10(sum(part * part for part in rest) / fundamental ** 2)


# -----------------------------------------------------------------------------
# Responses
# -----------------------------------------------------------------------------

def gain_db(frequency, response, at):
    """Gain at one frequency relative to the first point of the sweep, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(np.asarray(response)))
    if frequency.size < 2 or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the response is empty or not finite")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), magnitude) - magnitude[0])


def rejection_db(frequency, output, supply, at):
    """Rejection of the supply at an output, -20 log10 |output/supply| in dB, at each frequency of at.

    The magnitude is interpolated in dB against log frequency, and the values come in the order of at.
    """
    frequency = np.real(np.asarray(frequency)).astype(float)
    output = np.asarray(output, dtype=complex)
    supply = np.asarray(supply, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or not frequency.shape == output.shape == supply.shape:
        raise MeasureError("the response is empty or its vectors differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(output)) and np.all(np.isfinite(supply))):
        raise MeasureError("the response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency is not positive and rising")
    if np.any(supply == 0):
        raise MeasureError("the supply carries no AC signal")

    # An exactly balanced output is read at the floor, so the figure stays finite
    ratio = np.maximum(np.abs(output / supply), REJECTION_FLOOR)
    magnitude = 20 * np.log10(ratio)
    values = []
    for where in at:
        if not frequency[0] <= where <= frequency[-1]:
            raise MeasureError(f"{where:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
        values.append(-float(np.interp(math.log10(where), np.log10(frequency), magnitude)))
    return values
