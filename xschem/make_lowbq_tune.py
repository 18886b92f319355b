#!/usr/bin/env python3
# =============================================================================
# make_lowbq_tune.py  types out the lowbq_tune schematic and symbol
# =============================================================================
# Devices, the wires of each stack and mirror, and the notes are placed by
# coordinates here; nets that run between groups are joined by labels. Edit
# this file, never the .sch itself, and run it again.
#
# The tuning loop: a master slice sees dV = I0 Ra across a res_high_po
# resistor, a comparison current (B_T + code) I0 / N0 is drawn from its outp,
# and a servo amplifier integrates the difference on the loop capacitor CL at
# ctl. ctl sets the control current in units of the DAC's reference device;
# PMOS mirrors of it feed the master's tail diode and ibias. So Gm Ra =
# (B_T + code) / N0 and f0 follows 1 / (Ra C) with the code applied linearly.

from pathlib import Path

HERE = Path(__file__).resolve().parent
SCH = HERE / "lowbq_tune.sch"
SYM = HERE / "lowbq_tune.sym"

B_T = 16            # always-on comparison legs: a reach of (B_T + 15) / (B_T + 1) = 1.82 for the tuned spread
N0          = 22     # legs of I0: with the fixed share IX, tt picks code 7, near the middle of the tuned spread
IX_W        = 1      # fixed share of I0 from iref, half a pb unit and half an MR unit, near 6 % of I0
W_LEG       = 0.51   # leg unit 0.51/20: dV = I0 Ra of 100 mV at least at ff, -40 C
L_LEG       = 20
RA_SEGMENTS = 17     # each half of Ra a chain of 17 segments, about 13 kOhm
RA_L        = 0.5    # short segments: the heads carry two thirds of Ra and drift a quarter as much as the body
LIMITER_W   = 3      # limiter units 3/4 saturate at 0.94 uA, three times a mirror unit: ss at 125 C needs 2.6 times
LEG_LIMITER_W = 1.5  # the legs' share stops at 1.5 times nominal, so dV cannot run away with the master's current
CL_SIDE     = 35     # loop capacitor 35 x 35 um, about 2.5 pF
CTL_UNITS   = 6      # DAC reference units at ctl: 2.5 uA when ctl sits at the DAC's 10 uA voltage
MIRROR_UNITS = {"control": 8, "ibias": 32, "master": 5, "legs": 12}   # 2.5 : 10 : 1.5625 : 3.75 uA

PORTS = [("ipin", "iref"), ("ipin", "tune"), ("ipin", "trim0"), ("ipin", "trim1"), ("ipin", "trim2"),
         ("ipin", "trim3"), ("opin", "ibias"), ("ipin", "vcm"), ("iopin", "vdd"), ("iopin", "vss")]

GEOM = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

STUB = 30           # pin to label, so a label clears its device's own texts

# xschem ends a left-facing label by its own estimate of the text's width, and
# these names render wider, so their text would run onto the wire. At a gate
# they hang below the pin and face right.
WIDE_NAMES = {"outpm", "outnm", "cascm"}

out = []
count = [0]


def lab(x, y, net, right=False):
    count[0] += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count[0]} lab={net}}}")


def wire(x1, y1, x2, y2, net):
    out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


def path(net, *points):
    # a wire from each point to the next, so a tap on any point is a wire end
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(x1, y1, x2, y2, net)


def stub(x, y, dx, dy, net, right=True):
    wire(x, y, x + dx, y + dy, net)
    lab(x + dx, y + dy, net, right)


def text(s, x, y, size=0.2):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


def notes(x, y, *lines):
    for i, line in enumerate(lines):
        text(line, x, y + 20 * i)


class Fet:
    def __init__(self, model, name, w, l, mult, d, g, s, b=None):
        self.model, self.name, self.w, self.l, self.mult = model, name, w, l, mult
        self.d, self.g, self.s = d, g, s
        self.b = b or ("vdd" if model.startswith("pfet") else "vss")

    @property
    def pmos(self):
        return self.model.startswith("pfet")

    @property
    def diode(self):
        return self.g == self.d

    @property
    def top(self):
        return self.s if self.pmos else self.d

    @property
    def bottom(self):
        return self.d if self.pmos else self.s


def place(fet, x, y, top=True, bottom=True):
    """One device with its gate, body, and unless wired by the caller, its top and bottom on labels."""
    out.append(f"C {{sky130_fd_pr/{fet.model}.sym}} {x} {y} 0 0 {{name={fet.name} L={fet.l} W={fet.w} nf=1 "
               f"mult={fet.mult}\n{GEOM} model={fet.model} spiceprefix=X}}")
    if fet.diode:
        # the gate loops round to the drain, whose label names both
        loop = y + 45 if fet.pmos else y - 45
        path(fet.g, (x - 20, y), (x - 40, y), (x - 40, loop), (x + 20, loop))
    elif fet.g in WIDE_NAMES:
        path(fet.g, (x - 20, y), (x - 60, y), (x - 60, y + 35))
        lab(x - 60, y + 35, fet.g, True)
    else:
        stub(x - 20, y, -STUB, 0, fet.g, right=False)
    stub(x + 20, y, 40, 0, fet.b)
    if top:
        taps = [y - 45] if fet.diode and not fet.pmos else []
        path(fet.top, *[(x + 20, level) for level in [y - 30] + taps + [y - 30 - STUB]])
        lab(x + 20, y - 30 - STUB, fet.top, True)
    if bottom:
        taps = [y + 45] if fet.diode and fet.pmos else []
        path(fet.bottom, *[(x + 20, level) for level in [y + 30] + taps + [y + 30 + STUB]])
        lab(x + 20, y + 30 + STUB, fet.bottom, True)


def stack(x, y, fets, pitch=100, top=True, bottom=True):
    """Devices one above the other, each shared net a wire with its label halfway."""
    for i, fet in enumerate(fets):
        place(fet, x, y + pitch * i, top=top if i == 0 else False, bottom=bottom if i == len(fets) - 1 else False)
    for i, (upper, lower) in enumerate(zip(fets, fets[1:])):
        assert upper.bottom == lower.top, f"{upper.name} and {lower.name} share no net"
        y_upper, y_lower = y + pitch * i, y + pitch * (i + 1)
        middle = (y_upper + y_lower) // 2
        levels = {y_upper + 30, middle, y_lower - 30}
        if upper.diode and upper.pmos:
            levels.add(y_upper + 45)
        if lower.diode and not lower.pmos:
            levels.add(y_lower - 45)
        path(upper.bottom, *[(x + 20, level) for level in sorted(levels)])
        lab(x + 20, middle, upper.bottom, True)


def two_terminal(symbol, x, y, name, props, plus, minus, body=None, top=True, bottom=True, mirrored=False):
    # mirrored: upside down, minus on top, texts still upright
    turn = "2 1" if mirrored else "0 0"
    out.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} {turn} {{name={name} {props} spiceprefix=X}}")
    upper, lower = (minus, plus) if mirrored else (plus, minus)
    if top:
        stub(x, y - 30, 0, -STUB, upper)
    if bottom:
        stub(x, y + 30, 0, STUB, lower)
    if body:
        stub(x - 20, y, -STUB, 0, body, right=False)


def res(x, y, name, kind, length, plus, minus):
    two_terminal(f"res_high_po_{kind}", x, y, name, f"L={length} model=res_high_po_{kind} mult=1",
                 plus, minus, "vss")


def cap(x, y, name, side, plus, minus, mult=1):
    two_terminal("cap_mim_m3_1", x, y, name, f"model=cap_mim_m3_1 W={side} L={side} MF={mult}", plus, minus)


N, P = "nfet_01v8", "pfet_01v8"
NL, PL = "nfet_01v8_lvt", "pfet_01v8_lvt"

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

# Sections side by side, each cut into its own picture at the x between them
X0, X1, X2, X3, X4 = 0, 1400, 2800, 4200, 5600
X_END = X4 + 1500

out += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
out.append(f"L 4 -380 -1000 {X_END} -1000 {{}}")
text("lowbq_tune.sch  master-slave tuning loop and mode switch", -380, -990, 0.4)
out.append(f"L 4 -380 -950 {X_END} -950 {{}}")
text("Generated by make_lowbq_tune.py", -380, -930, 0.2)
text(f"Gm_master Ra = (B_T + code) / N0, B_T = {B_T}, N0 = {N0}: f0 follows 1 / (Ra C), linear in the code", -380, -905, 0.25)
text("tune low: iref passes to ibias, the loop capacitor is held at ibias, master and servo carry no current", -380, -880, 0.25)
for i, (kind, net) in enumerate(PORTS):
    out.append(f"C {{devices/{kind}.sym}} {-300 if kind != 'opin' else -260} {-820 + 30 * i} 0 0 "
               f"{{name=p{i + 1} lab={net}}}")

# ---------------------------------------------------------------- mode
text("Mode", X0, -830, 0.3)
text("transmission gates, 2/0.5 and 4/0.5: 10 uA at under 30 mV", X0, -800)
stack(X0 + 120, -700, [Fet(P, "MT1", 1, 0.5, 1, "tuneb", "tune", "vdd"), Fet(N, "MT2", 0.5, 0.5, 1, "tuneb", "tune", "vss")])
text("tuneb", X0 + 80, -515)
place(Fet(N, "MS1N", 2, 0.5, 1, "ibias", "tuneb", "iref"), X0 + 120, -400)
place(Fet(P, "MS1P", 4, 0.5, 1, "ibias", "tune", "iref"), X0 + 380, -400)
text("iref to ibias while tune is low", X0, -315)
place(Fet(N, "MS2N", 2, 0.5, 1, "nref", "tune", "iref"), X0 + 120, -210)
place(Fet(P, "MS2P", 4, 0.5, 1, "nref", "tuneb", "iref"), X0 + 380, -210)
text("iref to the reference MR while tune is high", X0, -125)
place(Fet(N, "MS3N", 1, 0.5, 1, "ctl", "tuneb", "ibias"), X0 + 120, -20)
place(Fet(P, "MS3P", 2, 0.5, 1, "ctl", "tune", "ibias"), X0 + 380, -20)
notes(X0, 65, "ctl held at the DAC's 10 uA gate voltage while tune is low", "(start near the operating point)")
place(Fet(N, "MS4", 0.5, 0.5, 1, "nref", "tuneb", "vss"), X0 + 120, 190)
place(Fet(P, "MS5", 1, 0.5, 1, "pb", "tune", "vdd"), X0 + 380, 190)
notes(X0, 275, "tune low: nref to vss and pb to vdd, so every leg,", "the servo and the master are off")

# start-up: until the master's diode carries current, ctl is held at nref
XS = X0 + 640
text("Start-up", XS, -830, 0.3)
notes(XS, -800, "su is high while the master's diode (ibm) is off: MSU3 then holds ctl at nref, 3.75 uA in MC,",
      "so a power-up with tune high starts near the operating point; MSU1 at ibm takes over the",
      "0.16 uA of MSU2 once the master runs, and MSU4 keeps su low while tune is low")
stack(XS + 120, -640, [Fet(PL, "MSU2", 0.5, 4, 1, "su", "pb", "vdd"), Fet(N, "MSU1", 4, 4, 1, "su", "ibm", "vss")])
place(Fet(N, "MSU4", 0.5, 0.5, 1, "su", "tuneb", "vss"), XS + 380, -640)
place(Fet(N, "MSU3", 1, 0.5, 1, "ctl", "su", "nref"), XS + 380, -440)

# ---------------------------------------------------------------- reference
text("Reference", X1, -830, 0.3)
text("MR: 16 of the DAC's 2/8 units take iref, 0.625 uA each", X1, -800)
place(Fet(N, "MR", 2, 8, 16, "nref", "nref", "vss"), X1 + 120, -650)
stack(X1 + 380, -700, [Fet(PL, "MLD", 2, 4, 1, "pb", "pb", "vdd"), Fet(N, "MLN", 2, 8, 1, "pb", "nref", "vss")])
notes(X1 + 520, -720, "pb: the gate of a 2/4 unit at 0.625 uA; a 3/4 limiter", "unit saturates at three times a mirror unit")
text("I0 and the comparison legs: units at nleg, about 0.2 uA", X1, -490)
place(Fet(N, "MI0N", W_LEG, L_LEG, N0, "inb", "nleg", "vss"), X1 + 120, -340)
text(f"{N0} legs draw I0 out of inb", X1, -255)
stack(X1 + 380, -390, [Fet(PL, "MP0D", 2, 4, 2, "p0", "p0", "vdd"), Fet(N, "MI0D", W_LEG, L_LEG, 6, "p0", "nleg", "vss")])
place(Fet(PL, "MP0O", 2, 4, 8, "ina", "p0", "vdd"), X1 + 640, -390)
text("6 legs into a 2-unit diode, 8 units out: I0 into ina", X1 + 280, -205)
place(Fet(PL, "MXP", IX_W, 4, 1, "ina", "pb", "vdd"), X1 + 900, -390)
place(Fet(N, "MXN", IX_W, 8, 1, "inb", "nref", "vss"), X1 + 1160, -390)
notes(X1 + 800, -305, "Ix: about 0.3 uA from iref on both sides of Ra, a fixed share of I0 near 6 %",
      "that lowers Gm at -40 C and raises it at 125 C by about 1 %")
text("Comparison current, drawn from outpm", X1, -130, 0.3)
text(f"B_T = {B_T} legs always on, 1, 2, 4, 8 legs switched by trim", X1, -100)
place(Fet(N, "MCB", W_LEG, L_LEG, B_T, "outpm", "nleg", "vss"), X1 + 120, 40)
for k in range(4):
    stack(X1 + 380 + 260 * k, -10, [Fet(N, f"MCS{k}", 1, 0.5, 1, "outpm", f"trim{k}", f"leg{k}"),
                                    Fet(N, f"MCU{k}", W_LEG, L_LEG, 1 << k, f"leg{k}", "nleg", "vss")])
text("L = 0.5 switches; one leg geometry for I0 and comparison, so their ratio is a count", X1, 200)

# ---------------------------------------------------------------- Ra
text("Ra", X2, -830, 0.3)
text(f"two halves of {RA_SEGMENTS} res_high_po 0.69 x {RA_L} segments about vcm: dV = I0 Ra, 130 mV at tt, 100 mV at ff and -40 C", X2, -800)
text("vcm carries only the difference of the two I0 mirrors", X2, -780)
# each half a chain from its end to vcm in columns of RA_ROWS, every other segment upside down so that
# neighbours share a pin; a column's bodies share a rail to vss
RA_ROWS = 6
for half, end in enumerate(("ina", "inb")):
    nets = [end] + [f"ra{half + 1}_{k}" for k in range(1, RA_SEGMENTS)] + ["vcm"]
    for k in range(RA_SEGMENTS):
        column, row = divmod(k, RA_ROWS)
        x = X2 + 120 + 200 * (3 * half + column)
        y = -640 + 100 * row
        upright = k % 2 == 0
        plus, minus = (nets[k], nets[k + 1]) if upright else (nets[k + 1], nets[k])
        two_terminal("res_high_po_0p69", x, y, f"RA{half + 1}_{k}", f"L={RA_L} model=res_high_po_0p69 mult=1",
                     plus, minus, top=row == 0, bottom=False, mirrored=not upright)
        last = row == RA_ROWS - 1 or k == RA_SEGMENTS - 1
        if last:
            stub(x, y + 30, 0, STUB, nets[k + 1])
        else:
            path(nets[k + 1], (x, y + 30), (x, y + 50), (x, y + 70))
            lab(x, y + 50, nets[k + 1], True)
        wire(x - 20, y, x - 40, y, "vss")
        if row == 0:
            stub(x - 40, y, 0, -STUB - 20, "vss", right=False)
        else:
            wire(x - 40, y - 100, x - 40, y, "vss")

# ---------------------------------------------------------------- control
text("Control", X3, -830, 0.3)
notes(X3, -800, f"ctl sets the current of {CTL_UNITS} DAC units (2/8), 2.5 uA at the DAC's 10 uA voltage",
      "each PMOS branch is a 2/4 mirror under a 3/4 limiter at pb, in triode at a third of its",
      "saturated current: every branch, so the master tail too, stops at three times nominal;",
      "the legs' branch has 1.5/4 limiters and stops at 1.5 times")
branches = [("C", "pcd", "pcs", MIRROR_UNITS["control"]), ("B", "ibias", "pbs", MIRROR_UNITS["ibias"]),
            ("M", "ibm", "pms", MIRROR_UNITS["master"]), ("G", "nleg", "pgs", MIRROR_UNITS["legs"])]
for i, (tag, drain, mid, units) in enumerate(branches):
    limiter = LEG_LIMITER_W if tag == "G" else LIMITER_W
    stack(X3 + 120 + 260 * i, -620, [Fet(PL, f"ML{tag}", limiter, 4, units, mid, "pb", "vdd"),
                                     Fet(PL, f"MP{tag}", 2, 4, units, drain, "pcd", mid)])
text("control 8 : ibias 32 : master 5 : legs 12 units", X3, -410)
place(Fet(N, "MC", 2, 8, CTL_UNITS, "pcd", "ctl", "vss"), X3 + 120, -280)
# the legs' reference: a fixed part from iref and a part that follows the master's current
place(Fet(PL, "MLF", 2, 4, 1, "nleg", "pb", "vdd"), X3 + 1160, -620)
place(Fet(N, "MNL", 2, 8, 1, "nleg", "nleg", "vss"), X3 + 1160, -420)
notes(X3 + 700, -300, "nleg: one pb unit (0.625 uA, fixed) and 12 mirror units (3.75 uA at nominal)",
      "so dV grows with the master's current about as the slice's linear range VL does,",
      "and the master's compression at dV holds its value over temperature")
cap(X3 + 380, -280, "CL", CL_SIDE, "ctl", "vss")
notes(X3 + 260, -190, "CL 2.5 pF MIM to vss: the loop's integrator,", "crossover 110 to 160 kHz, 72 deg or more")

# ---------------------------------------------------------------- servo
text("Servo amplifier", X3, -100, 0.3)
notes(X3, -70, "pfet lvt pair 2/4 on one limiter unit at pb, 0.625 uA; nfet mirror of DAC units 2/8,",
      "whose diode sits near ctl's voltage, so the systematic offset is small; outpm high pulls ctl down")
place(Fet(PL, "MV5", 2, 4, 1, "svt", "pb", "vdd"), X3 + 250, 60, bottom=False)
path("svt", (X3 + 270, 90), (X3 + 270, 110), (X3 + 270, 130), (X3 + 140, 130), (X3 + 140, 210))
path("svt", (X3 + 270, 130), (X3 + 400, 130), (X3 + 400, 210))
lab(X3 + 270, 110, "svt", True)
# one step longer, so the gate label below MV1 clears the loop of MV3
stack(X3 + 120, 240, [Fet(PL, "MV1", 2, 4, 1, "sva", "outnm", "svt"), Fet(N, "MV3", 2, 8, 1, "sva", "sva", "vss")],
      pitch=120, top=False)
stack(X3 + 380, 240, [Fet(PL, "MV2", 2, 4, 1, "ctl", "outpm", "svt"), Fet(N, "MV4", 2, 8, 1, "ctl", "sva", "vss")],
      pitch=120, top=False)
res(X3 + 680, 240, "RO", "0p35", 60, "outpm", "outnm")
notes(X3 + 800, 200, "RO, about 67 kOhm across the master's outputs, puts their pole near 8 MHz", "with about 0.6 pF on each, far above the crossover")

# ---------------------------------------------------------------- master
text("Master slice", X4, -830, 0.3)
text("the devices of a lowbq_gm slice, degenerated as it is; its steering switches held on", X4, -800)
place(Fet(N, "MDM", 4, 4, 2, "ibm", "ibm", "vss"), X4 + 120, -640)
text("MDM: the 2-unit bias diode of lowbq_gm", X4, -550)
stack(X4 + 380, -680, [Fet(PL, "MCB1", 0.5, 4, 1, "cascm", "cascm", "vdd"), Fet(N, "MCB2", 2, 8, 2, "cascm", "nref", "vss")])
for side, (dn, load, out_, inp, src, tail_h) in enumerate(
        (("drain_n", "load_n", "outnm", "ina", "source_p", "MM3"),
         ("drain_p", "load_p", "outpm", "inb", "source_n", "MM4"))):
    stack(X4 + 720 + 300 * side, -680, [Fet(PL, f"MM{5 + side}", 2, 2, 4, load, "cmfbm", "vdd"),
                                        Fet(PL, f"MM{7 + side}", 4, 1, 4, out_, "cascm", load),
                                        Fet(N, f"MM{9 + side}", 1, 0.5, 1, out_, "vdd", dn),
                                        Fet(NL, f"MM{1 + side}", 2.5, 3.3, 2, dn, inp, src),
                                        Fet(N, tail_h, 4, 8, 8, src, "ibm", "vss")])
text("loads 4 x 2/2, cascodes 4 x 4/1, pair 2 x 2.5/3.3, half tails 8 x 4/8", X4 + 600, -170)
res(X4 + 120, -40, "RM1A", "0p69", 6.75, "mid_p", "source_p")
res(X4 + 340, -40, "RM1B", "0p69", 6.75, "mid_p", "tail")
res(X4 + 560, -40, "RM2A", "0p69", 6.75, "mid_n", "source_n")
res(X4 + 780, -40, "RM2B", "0p69", 6.75, "mid_n", "tail")
place(Fet(N, "MM19", 4, 4, 8, "tail", "ibm", "vss"), X4 + 1040, -40)
cap(X4 + 1300, -40, "CM1", 7, "source_p", "source_n")
cap(X4 + 1300, 140, "CM2", 7, "source_n", "source_p")
text("degeneration 4 x 6.75 um, middle tail 8 x 4/4, lead capacitors crossed", X4, 60)

# ---------------------------------------------------------------- master CMFB
text("Master CMFB", X4, 250, 0.3)
text("the DDA of lowbq_gm; Miller capacitors 15 x 15 to the outputs, which carry no filter capacitor", X4, 280)
stack(X4 + 120, 400, [Fet(PL, "MD6", 1, 1, 1, "mirm", "mirm", "vdd"), Fet(NL, "MD0", 1.5, 8, 1, "mirm", "outpm", "ddaa"),
                      Fet(N, "MD4", 2, 8, 2, "ddaa", "nref", "vss")])
stack(X4 + 380, 500, [Fet(NL, "MD2", 1.5, 8, 1, "mirm", "outnm", "ddab"), Fet(N, "MD5", 2, 8, 2, "ddab", "nref", "vss")])
stack(X4 + 640, 400, [Fet(PL, "MD7", 1, 1, 1, "cmfbm", "mirm", "vdd"), Fet(NL, "MD1", 1.5, 8, 1, "cmfbm", "vcm", "ddaa")])
place(Fet(NL, "MD3", 1.5, 8, 1, "cmfbm", "vcm", "ddab"), X4 + 900, 500)
cap(X4 + 1160, 440, "CCP", 15, "cmfbm", "outpm")
cap(X4 + 1380, 440, "CCN", 15, "cmfbm", "outnm")
text("81 to 94 deg at 2.3 to 2.4 MHz", X4 + 1160, 540)

SCH.write_text("\n".join(out) + "\n")

# -----------------------------------------------------------------------------
# Symbol
# -----------------------------------------------------------------------------

sym = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
       'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=xtune"\n}',
       "V {}", "S {}", "E {}",
       "L 4 -80 -90 80 -90 {}", "L 4 80 -90 80 90 {}", "L 4 80 90 -80 90 {}", "L 4 -80 90 -80 -90 {}"]
# pins in the order of PORTS, which is the order of the subcircuit's ports
left = 0
for kind, name in PORTS:
    if kind == "ipin":
        y = -70 + 20 * left
        left += 1
        sym += [f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={name} dir=in}}", f"L 4 -100 {y} -80 {y} {{}}",
                f"T {{{name}}} -75 {y - 5} 0 0 0.2 0.2 {{}}"]
    elif kind == "opin":
        sym += [f"B 5 97.5 -2.5 102.5 2.5 {{name={name} dir=out}}", "L 4 80 0 100 0 {}",
                f"T {{{name}}} 40 -5 0 0 0.2 0.2 {{}}"]
    else:
        y = -110 if name == "vdd" else 110
        sym += [f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={name} dir=inout}}",
                f"L 4 0 {y} 0 {y + 20 if y < 0 else y - 20} {{}}",
                f"T {{{name}}} 5 {y + 25 if y < 0 else y - 40} 0 0 0.2 0.2 {{}}"]
sym += ["T {@symname} -30 -15 0 0 0.2 0.2 {}", "T {@name} -40 -110 0 0 0.25 0.25 {}"]
SYM.write_text("\n".join(sym) + "\n")
