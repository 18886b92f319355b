#!/usr/bin/env python3
# =============================================================================
# make_lowbq_gm_slice.py  types out the lowbq_gm_slice schematic
# =============================================================================
# Devices, wires and notes are placed by coordinates here. Edit this file,
# never the .sch itself, and run it again.

from pathlib import Path

SCH = Path(__file__).resolve().parent / "lowbq_gm_slice.sch"

GEOM = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
out = []
n = [0]


def lab(x, y, net, right=False):
    n[0] += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{n[0]} lab={net}}}")


def fet(model, x, y, flip, name, w, l, mult):
    out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 {flip} {{name={name} L={l} W={w} nf=1 mult={mult}\n{GEOM} model={model} spiceprefix=X}}")


def wire(x1, y1, x2, y2, net):
    out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


def text(s, x, y, size=0.2):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

out += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
        "L 4 -620 -420 1000 -420 {}"]
text("lowbq_gm_slice.sch  one slice of the transconductor", -620, -410, 0.4)
out.append("L 4 -620 -370 1000 -370 {}")
pins = [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "tail_gate"),
        ("ipin", "load_gate"), ("ipin", "cascode_gate"), ("ipin", "on"), ("iopin", "vdd"), ("iopin", "vss")]
for i, (kind, net) in enumerate(pins):
    x = -520 if kind == "opin" else -560
    out.append(f"C {{devices/{kind}.sym}} {x} {-330 + 20 * i} 0 0 {{name=p{i + 1} lab={net}}}")
out.append("")

# supply rail
wire(-300, -260, -180, -260, "vdd"); wire(-180, -260, 180, -260, "vdd")
wire(-180, -260, -180, -230, "vdd"); wire(180, -260, 180, -230, "vdd")
lab(-300, -260, "vdd")
out.append("")

text("Loads", 440, -250, 0.3)
fet("pfet_01v8_lvt", -200, -200, 0, "M5", 2, 2, 4)
fet("pfet_01v8_lvt", 200, -200, 1, "M6", 2, 2, 4)
text("4 units of 2/2, one per pair of tail units", 440, -220)
text("gm/ID near 10; a longer gate slows the load-gate nodes", 440, -200)
text("and costs the common-mode loops their margin", 440, -180)
wire(-220, -200, -260, -200, "load_gate"); wire(220, -200, 260, -200, "load_gate")
lab(-260, -200, "load_gate"); lab(260, -200, "load_gate", True)
wire(-180, -200, -150, -200, "vdd"); wire(180, -200, 150, -200, "vdd")
lab(-150, -200, "vdd", True); lab(150, -200, "vdd")
wire(-180, -170, -180, -150, "load_n"); wire(-180, -150, -180, -130, "load_n"); lab(-180, -150, "load_n", True)
wire(180, -170, 180, -150, "load_p"); wire(180, -150, 180, -130, "load_p"); lab(180, -150, "load_p")
out.append("")

text("Cascodes", 440, -130, 0.3)
fet("pfet_01v8_lvt", -200, -100, 0, "M7", 4, 1, 4)
fet("pfet_01v8_lvt", 200, -100, 1, "M8", 4, 1, 4)
text("4 units of 4/1", 440, -100)
text("cell gain Gm Rout above 150 at ff, 125 C", 440, -80)
wire(-220, -100, -260, -100, "cascode_gate"); wire(220, -100, 260, -100, "cascode_gate")
lab(-260, -100, "cascode_gate"); lab(260, -100, "cascode_gate", True)
wire(-180, -100, -150, -100, "vdd"); wire(180, -100, 150, -100, "vdd")
lab(-150, -100, "vdd", True); lab(150, -100, "vdd")
wire(-180, -70, -180, -50, "outn"); wire(-180, -50, -180, -30, "outn"); wire(-400, -50, -180, -50, "outn")
lab(-400, -50, "outn")
wire(180, -70, 180, -50, "outp"); wire(180, -50, 180, -30, "outp"); wire(180, -50, 400, -50, "outp")
lab(400, -50, "outp", True)
out.append("")

text("Steering", 440, -20, 0.3)
fet("nfet_01v8", -200, 0, 0, "M9", 1, 0.5, 1)
fet("nfet_01v8", 200, 0, 1, "M10", 1, 0.5, 1)
fet("pfet_01v8", -400, 80, 0, "M11", 0.42, 0.5, 1)
fet("pfet_01v8", 400, 80, 1, "M12", 0.42, 0.5, 1)
text("on high: M9, M10 pass the pair's current to the outputs", 440, 10)
text("on low: M11, M12 dump it to vdd, and the pair stays biased,", 440, 30)
text("so its gate capacitance on the input nodes is the same in every range", 440, 50)
text("small switches: each on slice adds their junctions to the outputs", 440, 70)
wire(-220, 0, -260, 0, "on"); wire(220, 0, 260, 0, "on")
lab(-260, 0, "on"); lab(260, 0, "on", True)
wire(-180, 0, -150, 0, "vss"); wire(180, 0, 150, 0, "vss")
lab(-150, 0, "vss", True); lab(150, 0, "vss")
lab(-420, 80, "on"); lab(420, 80, "on", True)
lab(-380, 50, "vdd", True); lab(380, 50, "vdd")
wire(-380, 80, -350, 80, "vdd"); wire(380, 80, 350, 80, "vdd")
lab(-350, 80, "vdd", True); lab(350, 80, "vdd")
lab(-380, 110, "drain_n", True); lab(380, 110, "drain_p")
wire(-180, 30, -180, 50, "drain_n"); wire(-180, 50, -180, 70, "drain_n")
wire(180, 30, 180, 50, "drain_p"); wire(180, 50, 180, 70, "drain_p")
lab(-180, 50, "drain_n"); lab(180, 50, "drain_p", True)
out.append("")

text("Input pair", 440, 100, 0.3)
fet("nfet_01v8_lvt", -200, 100, 0, "M1", 5, 3.3, 1)
fet("nfet_01v8_lvt", 200, 100, 1, "M2", 5, 3.3, 1)
text("5/3.3, gm/ID near 10 at 5 uA", 440, 130)
text("16.5 um2: a shorter channel for less excess phase at 1 MHz", 440, 150)
wire(-220, 100, -260, 100, "inp"); wire(220, 100, 260, 100, "inn")
lab(-260, 100, "inp"); lab(260, 100, "inn", True)
wire(-180, 100, -150, 100, "vss"); wire(180, 100, 150, 100, "vss")
lab(-150, 100, "vss", True); lab(150, 100, "vss")
wire(-180, 130, -180, 150, "source_p"); wire(-180, 150, -180, 170, "source_p"); wire(-180, 170, -100, 170, "source_p")
wire(180, 130, 180, 150, "source_n"); wire(180, 150, 180, 170, "source_n"); wire(100, 170, 180, 170, "source_n")
lab(-180, 150, "source_p", True); lab(180, 150, "source_n")
out.append("")

text("Degeneration", 440, 180, 0.3)
out.append("C {sky130_fd_pr/res_high_po_0p69.sym} -100 200 0 0 {name=R1 L=15 model=res_high_po_0p69 spiceprefix=X mult=1}")
out.append("C {sky130_fd_pr/res_high_po_0p69.sym} 100 200 0 0 {name=R2 L=15 model=res_high_po_0p69 spiceprefix=X mult=1}")
text("about 7.5 kOhm a side, gm R/2 near 0.4, so ib still sets Gm", 440, 210)
text("each carries ib/2, so the drop is half that of one tail", 440, 230)
lab(-120, 200, "vss"); lab(80, 200, "vss")
wire(-100, 230, -100, 260, "tail"); wire(100, 230, 100, 260, "tail")
wire(-100, 260, 0, 260, "tail"); wire(0, 260, 100, 260, "tail"); wire(0, 260, 0, 290, "tail")
lab(0, 260, "tail")
out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} -80 40 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}")
out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} 80 40 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}")
lab(-80, 10, "source_p"); lab(-80, 70, "source_n")
lab(80, 10, "source_n", True); lab(80, 70, "source_p", True)
text("Lead", 440, 260, 0.3)
text("C1 and C2, 0.10 pF each, plates crossed", 440, 290)
text("a zero near 80 MHz offsets the excess phase of the cell, so", 440, 310)
text("the 1 MHz range tracks four times the 250 kHz range", 440, 330)
out.append("")

text("Tails", 440, 370, 0.3)
fet("nfet_01v8", -20, 320, 0, "M19", 4, 4, 8)
fet("nfet_01v8", -300, 320, 0, "M3", 4, 8, 8)
fet("nfet_01v8", 300, 320, 1, "M4", 4, 8, 8)
text("M19: 8 units of 4/4 at ib, its noise common mode", 440, 400)
text("M3, M4: 8 long units of 4/8 each at ib/2 on the sources, so only", 440, 420)
text("half the tail current is noise across R", 440, 440)
wire(-40, 320, -80, 320, "tail_gate"); lab(-80, 320, "tail_gate")
wire(0, 320, 30, 320, "vss"); lab(30, 320, "vss", True)
wire(0, 350, 0, 380, "vss"); lab(0, 380, "vss")
wire(-180, 170, -180, 250, "source_p"); wire(-180, 250, -280, 250, "source_p"); wire(-280, 250, -280, 290, "source_p")
wire(180, 170, 180, 250, "source_n"); wire(180, 250, 280, 250, "source_n"); wire(280, 250, 280, 290, "source_n")
wire(-320, 320, -360, 320, "tail_gate"); lab(-360, 320, "tail_gate")
wire(320, 320, 360, 320, "tail_gate"); lab(360, 320, "tail_gate", True)
wire(-280, 320, -250, 320, "vss"); lab(-250, 320, "vss", True)
wire(280, 320, 250, 320, "vss"); lab(250, 320, "vss")
wire(-280, 350, -280, 380, "vss"); lab(-280, 380, "vss")
wire(280, 350, 280, 380, "vss"); lab(280, 380, "vss")
SCH.write_text("\n".join(out) + "\n")
