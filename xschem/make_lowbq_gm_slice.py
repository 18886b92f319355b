#!/usr/bin/env python3
# =============================================================================
# make_lowbq_gm_slice.py  types out the lowbq_gm_slice schematic
# =============================================================================
# Devices, wires and notes are placed by coordinates here. Edit this file,
# never the .sch itself, and run it again.

from pathlib import Path

SCH = Path(__file__).resolve().parent / "lowbq_gm_slice.sch"
NOTES = 560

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

text("Loads", NOTES, -250, 0.3)
fet("pfet_01v8_lvt", -200, -200, 0, "M5", 2, 2, 4)
fet("pfet_01v8_lvt", 200, -200, 1, "M6", 2, 2, 4)
text("4 units of 2/2, one per pair of tail units", NOTES, -220)
text("gm/ID near 10; a longer gate slows the load-gate nodes", NOTES, -200)
text("and costs the common-mode loops their margin", NOTES, -180)
wire(-220, -200, -260, -200, "load_gate"); wire(220, -200, 260, -200, "load_gate")
lab(-260, -200, "load_gate"); lab(260, -200, "load_gate", True)
wire(-180, -200, -140, -200, "vdd"); wire(180, -200, 140, -200, "vdd")
lab(-140, -200, "vdd", True); lab(140, -200, "vdd")
wire(-180, -170, -180, -150, "load_n"); wire(-180, -150, -180, -130, "load_n"); lab(-180, -150, "load_n", True)
wire(180, -170, 180, -150, "load_p"); wire(180, -150, 180, -130, "load_p"); lab(180, -150, "load_p")
out.append("")

text("Cascodes", NOTES, -130, 0.3)
fet("pfet_01v8_lvt", -200, -100, 0, "M7", 4, 1, 4)
fet("pfet_01v8_lvt", 200, -100, 1, "M8", 4, 1, 4)
text("4 units of 4/1", NOTES, -100)
text("cell gain Gm Rout above 150 at ff, 125 C", NOTES, -80)
wire(-220, -100, -260, -100, "cascode_gate"); wire(220, -100, 260, -100, "cascode_gate")
lab(-260, -100, "cascode_gate"); lab(260, -100, "cascode_gate", True)
wire(-180, -100, -140, -100, "vdd"); wire(180, -100, 140, -100, "vdd")
lab(-140, -100, "vdd", True); lab(140, -100, "vdd")
wire(-180, -70, -180, -50, "outn"); wire(-180, -50, -180, -30, "outn"); wire(-400, -50, -180, -50, "outn")
lab(-400, -50, "outn")
wire(180, -70, 180, -50, "outp"); wire(180, -50, 180, -30, "outp"); wire(180, -50, 400, -50, "outp")
lab(400, -50, "outp", True)
out.append("")

text("Steering", NOTES, -20, 0.3)
fet("nfet_01v8", -200, 0, 0, "M9", 1, 0.5, 1)
fet("nfet_01v8", 200, 0, 1, "M10", 1, 0.5, 1)
fet("pfet_01v8", -460, 90, 0, "M11", 0.42, 0.5, 1)
fet("pfet_01v8", 460, 90, 1, "M12", 0.42, 0.5, 1)
text("on high: M9, M10 pass the pair's current to the outputs", NOTES, 10)
text("on low: M11, M12 dump it to vdd, and the pair stays biased,", NOTES, 30)
text("so its gate capacitance on the input nodes is the same in every range", NOTES, 50)
text("small switches: each on slice adds their junctions to the outputs", NOTES, 70)
wire(-220, 0, -260, 0, "on"); wire(220, 0, 260, 0, "on")
lab(-260, 0, "on"); lab(260, 0, "on", True)
wire(-180, 0, -140, 0, "vss"); wire(180, 0, 140, 0, "vss")
lab(-140, 0, "vss", True); lab(140, 0, "vss")
lab(-480, 90, "on"); lab(480, 90, "on", True)
wire(-440, 60, -440, 40, "vdd"); wire(440, 60, 440, 40, "vdd")
lab(-440, 40, "vdd"); lab(440, 40, "vdd", True)
wire(-440, 90, -400, 90, "vdd"); wire(440, 90, 400, 90, "vdd")
lab(-400, 90, "vdd", True); lab(400, 90, "vdd")
wire(-440, 120, -440, 140, "drain_n"); wire(440, 120, 440, 140, "drain_p")
lab(-440, 140, "drain_n", True); lab(440, 140, "drain_p")
wire(-180, 30, -180, 50, "drain_n"); wire(-180, 50, -180, 70, "drain_n")
wire(180, 30, 180, 50, "drain_p"); wire(180, 50, 180, 70, "drain_p")
lab(-180, 50, "drain_n"); lab(180, 50, "drain_p", True)
out.append("")

text("Input pair", NOTES, 100, 0.3)
fet("nfet_01v8_lvt", -200, 100, 0, "M1", 2.5, 3.3, 2)
fet("nfet_01v8_lvt", 200, 100, 1, "M2", 2.5, 3.3, 2)
text("2 units of 2.5/3.3, gm/ID near 10 at 5 uA, a quad in the layout", NOTES, 130)
text("16.5 um2: a shorter channel for less excess phase at 1 MHz", NOTES, 150)
wire(-220, 100, -260, 100, "inp"); wire(220, 100, 260, 100, "inn")
lab(-260, 100, "inp"); lab(260, 100, "inn", True)
wire(-180, 100, -140, 100, "vss"); wire(180, 100, 140, 100, "vss")
lab(-140, 100, "vss", True); lab(140, 100, "vss")
wire(-180, 130, -180, 170, "source_p"); wire(-180, 170, -180, 210, "source_p"); wire(-180, 210, -130, 210, "source_p")
wire(180, 130, 180, 170, "source_n"); wire(180, 170, 180, 210, "source_n"); wire(130, 210, 180, 210, "source_n")
wire(-130, 210, -130, 230, "source_p"); wire(130, 210, 130, 230, "source_n")
lab(-180, 170, "source_p", True); lab(180, 170, "source_n")
out.append("")

text("Degeneration", NOTES, 200, 0.3)
for name, x, flip in (("R1A", -130, 0), ("R1B", -70, 1), ("R2A", 130, 1), ("R2B", 70, 0)):
    out.append(f"C {{sky130_fd_pr/res_high_po_0p69.sym}} {x} 260 0 {flip} "
               f"{{name={name} L=6.75 model=res_high_po_0p69 spiceprefix=X mult=1}}")
text("about 7.5 kOhm a side, gm R/2 near 0.4, so ib still sets Gm", NOTES, 230)
text("each carries ib/2, so the drop is half that of one tail", NOTES, 250)
text("each side two halves of 6.75 um, common-centroid in the layout;", NOTES, 270)
text("the two extra heads make up the 1.5 um taken off the body", NOTES, 290)
lab(-150, 260, "vss"); lab(-50, 260, "vss", True); lab(150, 260, "vss", True); lab(50, 260, "vss")
wire(-130, 290, -70, 290, "mid_p"); wire(70, 290, 130, 290, "mid_n")
lab(-100, 290, "mid_p", True); lab(100, 290, "mid_n")
wire(-70, 230, -70, 215, "tail"); wire(-70, 215, -30, 215, "tail"); wire(-30, 215, -30, 320, "tail")
wire(70, 230, 70, 215, "tail"); wire(30, 215, 70, 215, "tail"); wire(30, 215, 30, 320, "tail")
wire(-30, 320, 0, 320, "tail"); wire(0, 320, 30, 320, "tail"); wire(0, 320, 0, 345, "tail"); wire(0, 345, 0, 370, "tail")
lab(0, 345, "tail", True)

# crossed lead capacitors
out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}")
out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} 0 140 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}")
wire(0, -30, 0, -50, "source_p"); wire(0, 30, 0, 50, "source_n")
lab(0, -50, "source_p", True); lab(0, 50, "source_n", True)
wire(0, 110, 0, 90, "source_n"); wire(0, 170, 0, 190, "source_p")
lab(0, 90, "source_n", True); lab(0, 190, "source_p", True)
text("Lead", NOTES, 290, 0.3)
text("C1 and C2, 0.10 pF each, plates crossed", NOTES, 320)
text("a zero near 80 MHz offsets the excess phase of the cell, so", NOTES, 340)
text("the 1 MHz range tracks four times the 250 kHz range", NOTES, 360)
out.append("")

text("Tails", NOTES, 400, 0.3)
fet("nfet_01v8", -20, 400, 0, "M19", 4, 4, 8)
fet("nfet_01v8", -300, 400, 0, "M3", 4, 8, 8)
fet("nfet_01v8", 300, 400, 1, "M4", 4, 8, 8)
text("M19: 8 units of 4/4 at ib, its noise common mode", NOTES, 430)
text("M3, M4: 8 long units of 4/8 each at ib/2 on the sources, so only", NOTES, 450)
text("half the tail current is noise across R", NOTES, 470)
wire(-40, 400, -80, 400, "tail_gate"); lab(-80, 400, "tail_gate")
wire(0, 400, 40, 400, "vss"); lab(40, 400, "vss", True)
wire(0, 430, 0, 460, "vss"); lab(0, 460, "vss")
wire(-280, 210, -180, 210, "source_p"); wire(-280, 210, -280, 370, "source_p")
wire(180, 210, 280, 210, "source_n"); wire(280, 210, 280, 370, "source_n")
wire(-320, 400, -360, 400, "tail_gate"); lab(-360, 400, "tail_gate")
wire(320, 400, 360, 400, "tail_gate"); lab(360, 400, "tail_gate", True)
wire(-280, 400, -240, 400, "vss"); lab(-240, 400, "vss", True)
wire(280, 400, 240, 400, "vss"); lab(240, 400, "vss")
wire(-280, 430, -280, 460, "vss"); lab(-280, 460, "vss")
wire(280, 430, 280, 460, "vss"); lab(280, 460, "vss")
SCH.write_text("\n".join(out) + "\n")
