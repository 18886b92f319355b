#!/usr/bin/env python3
# =============================================================================
# tune.py  margins of the tuning loop and of the master's CMFB, and start-up
# =============================================================================
# lowbq_tune runs alone with tune high, ibias into the DAC's reference input
# and the DAC's outputs into the bias diodes of four cells. The bench copies
# the netlist of lowbq_tune and opens one loop in the copy: the tuning loop at
# the servo output (the gate of MC), the master's CMFB at the sense gates of
# its DDA (MD0, MD2). Each loop gain is taken by Middlebrook's two injections,
# a series voltage and a shunt current at the break, because neither side of
# either break is high in impedance against the other (CL against the gate of
# MC, the Miller capacitors against the DDA's gates):
#
#     T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -v(y) / v(x),  Ti = i(y) / i(x)
#
# with x the loop's input (the gate side), y its output, and i(x), i(y) the
# parts of the injected current that flow into each side. While the CMFB is
# measured the tuning loop is held at its operating point by an inductor of
# 1 GH into a 1 F capacitor at the gate of MC, so the two loops are read apart.
# A power-up transient then gives the time after which the current of ibias
# stays within 0.5 % of its final value.

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench, rawfile  # noqa: E402
from lowbq.netlist import joined  # noqa: E402

CELL = "lowbq_tune"
# The loop breaks: the device, the pin it is opened at, and the net it is taken off
SERVO_BREAK = [("xmc", 1, "ctl")]
CMFB_BREAK = [("xmd0", 1, "outpm"), ("xmd2", 1, "outnm")]

CODE = 7            # the middle of the tuned spread at tt
RAMP_S = 2e-6
STOP_S = 60e-6
SETTLE_BAND = 0.005
FINAL_S = 5e-6      # the final current is the mean of the last 5 us
# The sweeps start three decades and more below the master CMFB's dominant pole,
# so that their first point, where the phase is read from, is the loop at DC
START_HZ = 0.01


class Break:
    """A copy of the lowbq_tune subcircuit with the named device pins moved onto new nets."""

    def __init__(self, text, pins, suffix, nets=None):
        self.suffix = suffix
        lines = text.splitlines()
        start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\b", line, re.I)), None)
        if start is None:
            raise bench.BenchError(f"the netlist holds no subcircuit {CELL}")
        end = next((n for n in range(start, len(lines)) if re.match(r"\.ends\b", lines[n], re.I)), None)
        if end is None:
            raise bench.BenchError(f"the subcircuit {CELL} has no .ends")
        body = [line.strip() for line in joined(lines[start + 1:end]) if line.strip() and not line.startswith("*")]
        moved = set()
        for number, line in enumerate(body):
            words = line.split()
            for device, pin, net in pins:
                if words and words[0].lower() == device:
                    if words[1 + pin] != net:
                        raise bench.BenchError(f"{device} pin {pin} is on {words[1 + pin]}, not {net}")
                    words[1 + pin] = f"{net}_{suffix}"
                    body[number] = " ".join(words)
                    moved.add(device)
        if missing := [device for device, _, _ in pins if device not in moved]:
            raise bench.BenchError(f"{CELL} has no device {', '.join(missing)}")
        self.nets = nets if nets is not None else sorted({net for _, _, net in pins})
        self.lines = [lines[start], *body]
        self.tail = lines[end]

    def subcircuit(self, extra):
        return "\n".join([*self.lines, *extra, self.tail])


def block(setup, subckt, stimulus, supply=None):
    """lowbq_tune with its loop opened as given, ibias into the DAC, the DAC into four bias diodes."""
    supply = supply or ["vvdd vdd 0 {vdd}", "vtune tunesrc 0 {vdd}"]
    return "\n".join([
        f".include {setup.header}",
        f".include {setup.netlist}",
        "* the tuning block with its loop opened",
        subckt.replace(f".subckt {CELL}", f".subckt {CELL}_open", 1),
        "",
        f"xtune iref tune trim0 trim1 trim2 trim3 ibias vcm vdd vss {CELL}_open",
        "vibias ibias dacref dc 0",
        "xdac dacref rng rng1 tune trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 en1 en2 vdd vss lowbq_dac",
        *(f"xl{n} ib{n} ib{n} vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2"
          for n in range(1, 5)),
        *supply,
        "vvss vss 0 0",
        "vvcm vcmsrc 0 dc 0.9",
        "rvcm vcmsrc vcm 1k",
        "vrefsupply refsupply 0 dc 3.3",
        "iiref refsupply iref dc 10u",
        *bench.range_sources(setup, 0),
        *bench.trim_sources(setup, CODE),
        *bench.pin_resistors(),
        *stimulus,
    ])


def injections(opened, hold=()):
    """Series voltage and shunt current sources at each opened net, both off until altered."""
    lines = list(hold)
    for net in opened.nets:
        lines += [f"vbrk_{net} {net}_{opened.suffix} {net} dc 0 ac 0",
                  f"ibrk_{net} 0 {net}_{opened.suffix} dc 0 ac 0"]
    return lines


def loop_gain(setup, name, opened, hold=()):
    """Middlebrook's loop gain at the opened nets, summed over them (a common-mode loop has two)."""
    volt, curr = setup.folder / f"{name}_v.raw", setup.folder / f"{name}_i.raw"
    sources = [f"vbrk_{net}" for net in opened.nets]
    inject = [f"ibrk_{net}" for net in opened.nets]
    x = [f"v(xtune.{net}_{opened.suffix})" for net in opened.nets]
    y = [f"v(xtune.{net})" for net in opened.nets]
    branch = [f"i(v.xtune.{source})" for source in sources]
    control = [*(f"alter @v.xtune.{source}[acmag] = 1" for source in sources),
               f"ac dec 40 {START_HZ:g} 1g", f"write {volt} {' '.join(x + y)}",
               *(f"alter @v.xtune.{source}[acmag] = 0" for source in sources),
               *(f"alter @i.xtune.{source}[acmag] = 1" for source in inject),
               f"ac dec 40 {START_HZ:g} 1g", f"write {curr} {' '.join(branch)}"]
    subckt = opened.subcircuit(injections(opened, hold))
    bench.simulate(setup, name, block(setup, subckt, []), control, [volt, curr])

    raw_v, raw_i = rawfile.read_raw(volt), rawfile.read_raw(curr)
    frequency = raw_v.vector("frequency").real
    vx = sum(raw_v.vector(name) for name in x)
    vy = sum(raw_v.vector(name) for name in y)
    # i(vbrk) runs from the gate side through the source into the output side, which is i(y);
    # the injected unit current less it flows into the gates, which is i(x)
    iy = sum(raw_i.vector(name) for name in branch)
    ix = len(inject) - iy
    tv = -vy / vx
    ti = iy / ix
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Phase margin at the first fall of |T| through one, with the phase taken from the lowest frequency,
    where a negative-feedback loop gain is real and positive."""
    if not gain[0].real > 0:
        return -180.0, math.nan
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise bench.BenchError(f"the loop gain never falls through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")
    i = falls[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= phase[0]
    x0, x1 = np.log10(frequency[i:i + 2])
    m0, m1 = np.log10(magnitude[i:i + 2])
    at = x0 + (0 - m0) * (x1 - x0) / (m1 - m0)
    lag = phase[i] + (phase[i + 1] - phase[i]) * (at - x0) / (x1 - x0)
    return 180 + lag, 10 ** at


def settling(setup, text):
    """Power-up with tune high: the time after which the ibias current stays within the band."""
    wave = setup.folder / "powerup.raw"
    supply = [f"vvdd vdd 0 pwl(0 0 {RAMP_S:g} {setup.vdd:g})", f"vtune tunesrc 0 pwl(0 0 {RAMP_S:g} {setup.vdd:g})"]
    control = [f"tran 20n {STOP_S:g} 0 20n", f"write {wave} i(vibias)"]
    whole = Break(text, [], "none")
    bench.simulate(setup, "powerup", block(setup, whole.subcircuit([]), [], supply), control, [wave])
    time, (current,) = bench.waveform(wave, ["i(vibias)"])
    final = np.mean(current[time >= STOP_S - FINAL_S])
    if not final > 0:
        raise bench.BenchError(f"ibias carries {final:g} A at the end of the power-up, not a current into the DAC")
    outside = np.nonzero(np.abs(current - final) > SETTLE_BAND * final)[0]
    if len(outside) and time[outside[-1]] >= STOP_S - FINAL_S:
        # Not settled within the run: the run's length is printed, which fails any settling row
        print(f"tune.py: ibias is still moving {STOP_S * 1e6:g} us after power-up", file=sys.stderr)
        return STOP_S, final
    settled = time[outside[-1] + 1] if len(outside) else 0.0
    return settled, final


def main():
    setup = bench.Setup()
    if setup.tune != 1:
        raise bench.BenchError(f"tune is {setup.tune}; the tune bench runs the tuning loop, which only tune = 1 powers")
    text = setup.netlist.read_text()

    servo = Break(text, SERVO_BREAK, "open")
    pm_loop, fc_loop = margin(*loop_gain(setup, "servo", servo))

    cmfb = Break(text, CMFB_BREAK + SERVO_BREAK, "open", nets=[net for _, _, net in CMFB_BREAK])
    hold = ["lhold ctl_open ctl 1g", "chold ctl_open 0 1"]
    pm_cmfb, fc_cmfb = margin(*loop_gain(setup, "cmfb", cmfb, hold))

    settled, final = settling(setup, text)
    for name, value in (("pm_deg", pm_loop), ("pm_deg", pm_cmfb)):
        print(f"{name} = {value:.6g}")
    bench.report({"pm_loop_deg": pm_loop, "fc_loop_khz": fc_loop / 1e3, "pm_cmfb_deg": pm_cmfb,
                  "fc_cmfb_khz": fc_cmfb / 1e3, "settle_us": settled * 1e6, "ibias_ua": final * 1e6})


if __name__ == "__main__":
    bench.guard(main)
