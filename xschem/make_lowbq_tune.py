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
N0 = 23             # legs of I0, so code 7 compares I0 itself, near the middle of the tuned spread
IX_W = 1            # the fixed share of I0: half a pb unit and half an MR unit
W_LEG, L_LEG = 0.45, 20   # leg unit: dV = I0 Ra of 100 mV at least at ff, -40 C
RA_SEGMENTS = 17    # each half of Ra a chain of 17 segments, about 13 kOhm: tt near code 7
RA_L = 0.5          # short segments: the heads carry 40 % of Ra and have no temperature coefficient
CL_SIDE = 35         # loop capacitor, MIM side in um
CTL_UNITS = 6       # DAC reference units at ctl: 2.5 uA when ctl sits at the DAC's 10 uA voltage
MIRROR_UNITS = {"control": 8, "ibias": 32, "master": 5, "legs": 12}   # 2.5 : 10 : 1.5625 : 3.75 uA

PORTS = [("ipin", "iref"), ("ipin", "tune"), ("ipin", "trim0"), ("ipin", "trim1"), ("ipin", "trim2"),
         ("ipin", "trim3"), ("opin", "ibias"), ("ipin", "vcm"), ("iopin", "vdd"), ("iopin", "vss")]

GEOM = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

out = []
count = [0]


def lab(x, y, net, right=False):
    count[0] += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count[0]} lab={net}}}")


def wire(x1, y1, x2, y2, net):
    out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


def text(s, x, y, size=0.2):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


class Fet:
    def __init__(self, model, name, w, l, mult, d, g, s, b=None):
        self.model, self.name, self.w, self.l, self.mult = model, name, w, l, mult
        self.d, self.g, self.s = d, g, s
        self.b = b or ("vdd" if model.startswith("pfet") else "vss")

    @property
    def top(self):
        return self.s if self.model.startswith("pfet") else self.d

    @property
    def bottom(self):
        return self.d if self.model.startswith("pfet") else self.s


def place(fet, x, y, top_wired=False, bottom_wired=False):
    out.append(f"C {{sky130_fd_pr/{fet.model}.sym}} {x} {y} 0 0 {{name={fet.name} L={fet.l} W={fet.w} nf=1 "
               f"mult={fet.mult}\n{GEOM} model={fet.model} spiceprefix=X}}")
    if fet.g == fet.d:
        # diode: gate to drain by a wire
        dy = -30 if not fet.model.startswith("pfet") else 30
        wire(x - 20, y, x - 40, y, fet.g)
        wire(x - 40, y, x - 40, y + dy, fet.g)
        wire(x - 40, y + dy, x + 20, y + dy, fet.g)
    lab(x - 20, y, fet.g)
    lab(x + 20, y, fet.b, True)
    # a wired pin keeps its label, so the net has its name at every end
    lab(x + 20, y - 30, fet.top, True)
    lab(x + 20, y + 30, fet.bottom, True)


def stack(x, y, fets):
    """Devices one above the other; a net shared by neighbours is a wire."""
    for i, fet in enumerate(fets):
        above = i > 0 and fets[i - 1].bottom == fet.top
        below = i + 1 < len(fets) and fet.bottom == fets[i + 1].top
        place(fet, x, y + 100 * i, top_wired=above, bottom_wired=below)
        if below:
            wire(x + 20, y + 100 * i + 30, x + 20, y + 100 * i + 70, fet.bottom)


def two_terminal(symbol, x, y, name, props, plus, minus, body=None):
    out.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {props} spiceprefix=X}}")
    lab(x, y - 30, plus, True)
    lab(x, y + 30, minus, True)
    if body:
        lab(x - 20, y, body)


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

out += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
text("lowbq_tune.sch  master-slave tuning loop and mode switch", 0, -900, 0.4)
text("Generated by make_lowbq_tune.py", 0, -870, 0.2)
text(f"Gm_master Ra = (B_T + code) / N0, B_T = {B_T}, N0 = {N0}: f0 follows 1 / (Ra C), linear in the code", 0, -845, 0.25)
text("tune low: iref passes to ibias, the loop capacitor is held at ibias, master and servo carry no current", 0, -820, 0.25)
for i, (kind, net) in enumerate(PORTS):
    out.append(f"C {{devices/{kind}.sym}} {-300 if kind != 'opin' else -260} {-760 + 30 * i} 0 0 "
               f"{{name=p{i + 1} lab={net}}}")

# ---------------------------------------------------------------- mode
X0 = 0
text("Mode", X0, -560, 0.3)
text("transmission gates, 2/0.5 and 4/0.5: 10 uA at under 30 mV", X0, -530)
stack(X0 + 40, -440, [Fet(P, "MT1", 1, 0.5, 1, "tuneb", "tune", "vdd"), Fet(N, "MT2", 0.5, 0.5, 1, "tuneb", "tune", "vss")])
text("tuneb", X0 + 80, -310)
place(Fet(N, "MS1N", 2, 0.5, 1, "ibias", "tuneb", "iref"), X0 + 40, -200)
place(Fet(P, "MS1P", 4, 0.5, 1, "ibias", "tune", "iref"), X0 + 180, -200)
text("iref to ibias while tune is low", X0, -130)
place(Fet(N, "MS2N", 2, 0.5, 1, "nref", "tune", "iref"), X0 + 40, -40)
place(Fet(P, "MS2P", 4, 0.5, 1, "nref", "tuneb", "iref"), X0 + 180, -40)
text("iref to the reference MR while tune is high", X0, 30)
place(Fet(N, "MS3N", 1, 0.5, 1, "ctl", "tuneb", "ibias"), X0 + 40, 120)
place(Fet(P, "MS3P", 2, 0.5, 1, "ctl", "tune", "ibias"), X0 + 180, 120)
text("ctl held at the DAC's 10 uA gate voltage while tune is low (start near the operating point)", X0, 190)
place(Fet(N, "MS4", 0.5, 0.5, 1, "nref", "tuneb", "vss"), X0 + 40, 280)
place(Fet(P, "MS5", 1, 0.5, 1, "pb", "tune", "vdd"), X0 + 180, 280)
text("tune low: nref to vss and pb to vdd, so every leg, the servo and the master are off", X0, 350)

# start-up: until the master's diode carries current, ctl is held at nref
text("Start-up", X0, 430, 0.3)
text("su is high while the master's diode (ibm) is off: MSU3 then holds ctl at nref, 3.75 uA in MC,", X0, 460)
text("so a power-up with tune high starts near the operating point; MSU1 at ibm takes over the", X0, 480)
text("0.16 uA of MSU2 once the master runs, and MSU4 keeps su low while tune is low", X0, 500)
place(Fet(PL, "MSU2", 0.5, 4, 1, "su", "pb", "vdd"), X0 + 40, 580)
place(Fet(N, "MSU1", 4, 4, 1, "su", "ibm", "vss"), X0 + 180, 580)
place(Fet(N, "MSU4", 0.5, 0.5, 1, "su", "tuneb", "vss"), X0 + 320, 580)
place(Fet(N, "MSU3", 1, 0.5, 1, "ctl", "su", "nref"), X0 + 460, 580)

# ---------------------------------------------------------------- reference
X1 = 700
text("Reference", X1, -560, 0.3)
text("MR: 16 of the DAC's 2/8 units take iref, 0.625 uA each", X1, -530)
place(Fet(N, "MR", 2, 8, 16, "nref", "nref", "vss"), X1 + 40, -440)
stack(X1 + 240, -540, [Fet(PL, "MLD", 2, 4, 1, "pb", "pb", "vdd"), Fet(N, "MLN", 2, 8, 1, "pb", "nref", "vss")])
text("pb: one limiter unit's gate at 0.625 uA,", X1 + 300, -470)
text("twice the 0.3125 uA of a mirror unit", X1 + 300, -450)
text("I0 and the comparison legs: units at nleg, about 0.25 uA", X1, -330)
place(Fet(N, "MI0N", W_LEG, L_LEG, N0, "inb", "nleg", "vss"), X1 + 40, -240)
text(f"{N0} legs draw I0 out of inb", X1 + 80, -180)
stack(X1 + 240, -340, [Fet(PL, "MP0D", 2, 4, 2, "p0", "p0", "vdd"), Fet(N, "MI0D", W_LEG, L_LEG, 6, "p0", "nleg", "vss")])
place(Fet(PL, "MP0O", 2, 4, 8, "ina", "p0", "vdd"), X1 + 440, -340)
text("6 legs into a 2-unit diode, 8 units out: I0 into ina", X1 + 240, -180)
place(Fet(PL, "MXP", IX_W, 4, 1, "ina", "pb", "vdd"), X1 + 640, -340)
place(Fet(N, "MXN", IX_W, 8, 1, "inb", "nref", "vss"), X1 + 640, -240)
text("Ix: about 0.3 uA from iref on both sides of Ra, a fixed share of I0 near 6 %", X1 + 700, -300)
text("that lowers Gm at -40 C and raises it at 125 C by about 1 %", X1 + 700, -280)
text("Comparison current, drawn from outpm", X1, -100, 0.3)
text(f"B_T = {B_T} legs always on, 1, 2, 4, 8 legs switched by trim", X1, -70)
place(Fet(N, "MCB", W_LEG, L_LEG, B_T, "outpm", "nleg", "vss"), X1 + 40, 20)
for k, x in enumerate((X1 + 180, X1 + 320, X1 + 460, X1 + 600)):
    stack(x, -20, [Fet(N, f"MCS{k}", 1, 0.5, 1, "outpm", f"trim{k}", f"leg{k}"),
                   Fet(N, f"MCU{k}", W_LEG, L_LEG, 1 << k, f"leg{k}", "nleg", "vss")])
text("L = 0.5 switches; one leg geometry for I0 and comparison, so their ratio is a count", X1, 150)

# ---------------------------------------------------------------- Ra
X2 = 700
text("Ra", X2, 240, 0.3)
# each half a serpentine chain from its end to vcm: neighbours share a top or a bottom pin
for half, (end, y) in enumerate((("ina", 350), ("inb", 450))):
    nets = [end] + [f"ra{half + 1}_{k}" for k in range(1, RA_SEGMENTS)] + ["vcm"]
    for k in range(RA_SEGMENTS):
        x = X2 + 40 + 40 * k
        top, bottom = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
        two_terminal("res_high_po_0p69", x, y, f"RA{half + 1}_{k}", f"L={RA_L} model=res_high_po_0p69 mult=1",
                     top, bottom, "vss")
        if k:
            edge = y - 30 if k % 2 == 0 else y + 30
            wire(x - 40, edge, x, edge, nets[k])
text(f"two halves of {RA_SEGMENTS} res_high_po 0.69 x {RA_L} segments about vcm: dV = I0 Ra near 100 mV", X2, 270)
text("vcm carries only the difference of the two I0 mirrors", X2, 290)

# ---------------------------------------------------------------- control
X3 = 1600
text("Control", X3, -560, 0.3)
text(f"ctl sets the current of {CTL_UNITS} DAC units (2/8), 2.5 uA at the DAC's 10 uA voltage", X3, -530)
text("each PMOS branch is a 2/4 mirror under a 2/4 limiter at pb, in triode at half its", X3, -510)
text("saturated current: every branch, so the master tail too, stops near twice nominal", X3, -490)
branches = [("C", "pcd", "pcs", MIRROR_UNITS["control"]), ("B", "ibias", "pbs", MIRROR_UNITS["ibias"]),
            ("M", "ibm", "pms", MIRROR_UNITS["master"]), ("G", "nleg", "pgs", MIRROR_UNITS["legs"])]
for i, (tag, drain, mid, units) in enumerate(branches):
    x = X3 + 40 + 200 * i
    stack(x, -420, [Fet(PL, f"ML{tag}", 2, 4, units, mid, "pb", "vdd"), Fet(PL, f"MP{tag}", 2, 4, units, drain, "pcd", mid)])
text("control 8 : ibias 32 : master 5 units", X3 + 40, -280)
place(Fet(N, "MC", 2, 8, CTL_UNITS, "pcd", "ctl", "vss"), X3 + 40, -180)
# the legs' reference: a fixed part from iref and a part that follows the master's current
place(Fet(PL, "MLF", 2, 4, 1, "nleg", "pb", "vdd"), X3 + 840, -420)
place(Fet(N, "MNL", 2, 8, 1, "nleg", "nleg", "vss"), X3 + 840, -180)
text("nleg: one pb unit (0.625 uA, fixed) and 2 mirror units (0.625 uA at nominal)", X3 + 640, -100)
text("so dV grows with the master's current about as the slice's linear range VL does,", X3 + 640, -80)
text("and the master's compression at dV holds its value over temperature", X3 + 640, -60)
cap(X3 + 240, -180, "CL", CL_SIDE, "ctl", "vss")
text("CL 5 pF MIM to vss: the loop's integrator, crossover 60 to 190 kHz", X3 + 300, -190)

# ---------------------------------------------------------------- servo
text("Servo amplifier", X3, -60, 0.3)
text("pfet lvt pair 2/4 on one limiter unit at pb, 0.625 uA; nfet mirror of DAC units 2/8,", X3, -30)
text("whose diode sits near ctl's voltage, so the systematic offset is small; outpm high pulls ctl down", X3, -10)
stack(X3 + 140, 40, [Fet(PL, "MV5", 2, 4, 1, "svt", "pb", "vdd")])
stack(X3 + 40, 140, [Fet(PL, "MV1", 2, 4, 1, "sva", "outnm", "svt"), Fet(N, "MV3", 2, 8, 1, "sva", "sva", "vss")])
stack(X3 + 240, 140, [Fet(PL, "MV2", 2, 4, 1, "ctl", "outpm", "svt"), Fet(N, "MV4", 2, 8, 1, "ctl", "sva", "vss")])
res(X3 + 440, 140, "RO", "0p35", 60, "outpm", "outnm")
text("RO 55 kOhm across the master's outputs:", X3 + 500, 120)
text("puts their pole near 10 MHz, above the crossover", X3 + 500, 140)

# ---------------------------------------------------------------- master
X4 = 2500
text("Master slice", X4, -560, 0.3)
text("the devices of a lowbq_gm slice, degenerated as it is; its steering switches held on", X4, -530)
place(Fet(N, "MDM", 4, 4, 2, "ibm", "ibm", "vss"), X4 + 40, -440)
text("MDM: the 2-unit bias diode of lowbq_gm", X4 + 80, -380)
stack(X4 + 240, -540, [Fet(PL, "MCB1", 0.5, 4, 1, "cascm", "cascm", "vdd"), Fet(N, "MCB2", 2, 8, 2, "cascm", "nref", "vss")])
for side, (pol, dn, load, out_, inp, src, tail_h) in enumerate(
        (("n", "drain_n", "load_n", "outnm", "ina", "source_p", "MM3"),
         ("p", "drain_p", "load_p", "outpm", "inb", "source_n", "MM4"))):
    x = X4 + 500 + 300 * side
    stack(x, -500, [Fet(PL, f"MM{5 + side}", 2, 2, 4, load, "cmfbm", "vdd"),
                    Fet(PL, f"MM{7 + side}", 4, 1, 4, out_, "cascm", load),
                    Fet(N, f"MM{9 + side}", 1, 0.5, 1, out_, "vdd", dn),
                    Fet(NL, f"MM{1 + side}", 2.5, 3.3, 2, dn, inp, src),
                    Fet(N, tail_h, 4, 8, 8, src, "ibm", "vss")])
text("loads 4 x 2/2, cascodes 4 x 4/1, pair 2 x 2.5/3.3, half tails 8 x 4/8", X4 + 500, 30)
res(X4 + 540, 130, "RM1A", "0p69", 6.75, "mid_p", "source_p")
res(X4 + 640, 130, "RM1B", "0p69", 6.75, "mid_p", "tail")
res(X4 + 740, 130, "RM2A", "0p69", 6.75, "mid_n", "source_n")
res(X4 + 840, 130, "RM2B", "0p69", 6.75, "mid_n", "tail")
place(Fet(N, "MM19", 4, 4, 8, "tail", "ibm", "vss"), X4 + 940, 130)
cap(X4 + 1040, 130, "CM1", 7, "source_p", "source_n")
cap(X4 + 1140, 130, "CM2", 7, "source_n", "source_p")
text("degeneration 4 x 6.75 um, middle tail 8 x 4/4, lead capacitors crossed", X4 + 500, 210)

# ---------------------------------------------------------------- master CMFB
text("Master CMFB", X4, 280, 0.3)
text("the DDA of lowbq_gm; Miller capacitors 15 x 15 to the outputs, which carry no filter capacitor", X4, 310)
stack(X4 + 40, 390, [Fet(PL, "MD6", 1, 1, 1, "mirm", "mirm", "vdd"), Fet(NL, "MD0", 1.5, 8, 1, "mirm", "outpm", "ddaa"),
                     Fet(N, "MD4", 2, 8, 2, "ddaa", "nref", "vss")])
place(Fet(NL, "MD2", 1.5, 8, 1, "mirm", "outnm", "ddab"), X4 + 240, 490)
place(Fet(N, "MD5", 2, 8, 2, "ddab", "nref", "vss"), X4 + 240, 590)
stack(X4 + 440, 390, [Fet(PL, "MD7", 1, 1, 1, "cmfbm", "mirm", "vdd"), Fet(NL, "MD1", 1.5, 8, 1, "cmfbm", "vcm", "ddaa")])
place(Fet(NL, "MD3", 1.5, 8, 1, "cmfbm", "vcm", "ddab"), X4 + 640, 490)
cap(X4 + 840, 450, "CCP", 15, "cmfbm", "outpm")
cap(X4 + 960, 450, "CCN", 15, "cmfbm", "outnm")
text("about 75 deg at 3 MHz", X4 + 1000, 520)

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
