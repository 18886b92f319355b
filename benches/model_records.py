#!/usr/bin/env python3
# =============================================================================
# model_records.py  long model records against transistor points
# =============================================================================

import argparse
import csv
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, model, rawfile  # noqa: E402

AMPLITUDES_MVPP = [100, 150, 200, 250, 300, 400, 500, 600, 700, 800, 900, 1000]
TRANSISTOR_MVPP = [200, 400]
TONE_HZ = 50e3
TONES_PER_NOMINAL = [0.01, 0.02, 0.05, 0.1, 0.2, 0.3]
FREQUENCY_MVPP = 200
SETTLE_S = 20e-6


# -----------------------------------------------------------------------------
# Conditions of the sign-off run
# -----------------------------------------------------------------------------

def conditions(run, folder):
    """The corner of a model bench run, read back from its header."""
    header = run / "header.spice"
    try:
        text = header.read_text()
    except OSError:
        raise bench.BenchError(f"{header} does not exist; run the model bench first") from None
    values = {}
    for key, pattern in (("SIGNOFF_VDD", r"^\.param vdd=(\S+)"), ("SIGNOFF_TEMP", r"^\.temp (\S+)"),
                         ("SIGNOFF_RNG", r"^\.param rng=(\S+)")):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise bench.BenchError(f"{header} gives no {key[8:].lower()}")
        values[key] = match.group(1)
    if match := re.search(r"^\.param tune=(\S+)", text, re.MULTILINE):
        values["SIGNOFF_TUNE"] = match.group(1)
    folder.mkdir(parents=True, exist_ok=True)
    return bench.Setup({**values, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                        "SIGNOFF_DIR": str(folder)})


# -----------------------------------------------------------------------------
# Runs on the model filter or, given a code, on the transistors
# -----------------------------------------------------------------------------

def run(setup, name, control, expected, fit=None, code=None, inputs=None):
    if fit is None:
        deck = bench.circuit(setup, code, setup.rng, inputs=inputs)
        control = bench.trim_alters(setup, code) + control
    else:
        deck = model.filter_circuit(setup, fit, inputs=inputs)
        control = model.loaded(control)
    bench.simulate(setup, name, deck, control, expected)


def thd(setup, name, mvpp, tone, **dut):
    """THD of one tone, over at least two of its periods after the filter settles."""
    stop = SETTLE_S + max(40e-6, 2 / tone)
    wave = setup.folder / f"{name}.raw"
    run(setup, name, bench.tone_transient(wave, stop), [wave], inputs=bench.sine(mvpp / 4e3, tone), **dut)
    return bench.thd_dbc(wave, tone, SETTLE_S, stop)


def output_noise(setup, name, **dut):
    """Output noise spectrum and its integral from 1 kHz to ten times nominal f0."""
    spectrum = setup.folder / f"{name}_spectrum.raw"
    total = setup.folder / f"{name}_total.raw"
    run(setup, name, bench.noise_analysis(setup, spectrum, total), [spectrum, total], **dut)
    raw = rawfile.read_raw(spectrum)
    integrated = float(abs(rawfile.read_raw(total).vector("onoise_total")[0]))
    return raw.vector("frequency").real, raw.vector("onoise_spectrum").real, integrated


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows([[f"{value:.6g}" if isinstance(value, float) else value for value in row] for row in rows])


def main():
    parser = argparse.ArgumentParser(description="Long records of the lowbq model at one corner.")
    parser.add_argument("run", type=Path, help="folder of a model bench run")
    parser.add_argument("out", type=Path, help="folder for the records")
    arguments = parser.parse_args()

    arguments.run, arguments.out = arguments.run.resolve(), arguments.out.resolve()
    setup = conditions(arguments.run, arguments.out / "runs")
    fit = model.Fit.load(arguments.run / "fit.json")
    try:
        figures = json.loads((arguments.run / "figures.json").read_text())
        code = int(figures["code"])
    except (OSError, ValueError, KeyError) as error:
        raise bench.BenchError(f"{arguments.run} holds no figures of the model bench: {error}") from None
    out = arguments.out

    # fit and f0, as the bench printed them
    units = {"f0_err_pct": "%", "f0_model_khz": "kHz", "f0_transistor_khz": "kHz", "code": "",
             "gm_us": "uS", "k3_per_v2": "1/V^2", "vl_mv": "mV", "gout_us": "uS", "cin_ff": "fF",
             "cout_ff": "fF", "noise_white_pa_rthz": "pA/rtHz", "noise_corner_hz": "Hz"}
    write_csv(out / "fit.csv", ["name", "value", "unit"],
              [[name, float(value), units.get(name, "")] for name, value in figures.items()])

    # THD against amplitude
    curve = {mvpp: thd(setup, f"model_thd_{mvpp}mvpp", mvpp, TONE_HZ, fit=fit) for mvpp in AMPLITUDES_MVPP}
    write_csv(out / "thd_amplitude.csv", ["amplitude_mvpp", "thd_dbc"], [[mvpp, value] for mvpp, value in curve.items()])
    points = []
    for mvpp in TRANSISTOR_MVPP:
        transistor = thd(setup, f"transistor_thd_{mvpp}mvpp", mvpp, TONE_HZ, code=code)
        points.append([mvpp, curve[mvpp], transistor, curve[mvpp] - transistor])
    write_csv(out / "thd_points.csv", ["amplitude_mvpp", "thd_model_dbc", "thd_transistor_dbc", "difference_db"], points)

    # THD against tone frequency
    tones = [factor * setup.nominal for factor in TONES_PER_NOMINAL]
    write_csv(out / "thd_frequency.csv", ["tone_khz", "thd_dbc"],
              [[tone / 1e3, thd(setup, f"model_thd_{tone / 1e3:g}khz", FREQUENCY_MVPP, tone, fit=fit)]
               for tone in tones])

    # noise spectrum and integral
    frequency, model_density, model_total = output_noise(setup, "model_noise", fit=fit)
    transistor_frequency, transistor_density, transistor_total = output_noise(setup, "transistor_noise", code=code)
    if transistor_frequency.shape != frequency.shape or not (abs(transistor_frequency / frequency - 1) < 1e-9).all():
        raise bench.BenchError("the model and transistor noise sweeps differ in frequency")
    write_csv(out / "noise_spectrum.csv", ["frequency_hz", "model_nv_rthz", "transistor_nv_rthz"],
              [[float(f), float(m) * 1e9, float(t) * 1e9] for f, m, t in zip(frequency, model_density, transistor_density)])
    write_csv(out / "noise_points.csv", ["name", "model_uv", "transistor_uv", "difference_pct"],
              [["integrated", model_total * 1e6, transistor_total * 1e6, 100 * (model_total / transistor_total - 1)]])

    print(f"records of {out.name}, model against transistors at code {code}:")
    print(f"  f0          {figures['f0_model_khz']:8.1f} kHz  {figures['f0_transistor_khz']:8.1f} kHz"
          f"  {figures['f0_err_pct']:+6.2f} %")
    for mvpp, model_dbc, transistor_dbc, difference in points:
        print(f"  THD {mvpp:4d} mVpp {model_dbc:8.1f} dBc  {transistor_dbc:8.1f} dBc  {difference:+6.1f} dB")
    print(f"  noise       {model_total * 1e6:8.1f} uV   {transistor_total * 1e6:8.1f} uV"
          f"  {100 * (model_total / transistor_total - 1):+6.1f} %")


if __name__ == "__main__":
    bench.guard(main)
