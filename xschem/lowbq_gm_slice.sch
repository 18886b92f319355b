v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -620 -420 1000 -420 {}
T {lowbq_gm_slice.sch  one slice of the transconductor} -620 -410 0 0 0.4 0.4 {}
L 4 -620 -370 1000 -370 {}
C {devices/ipin.sym} -560 -330 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -310 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -520 -290 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -520 -270 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -560 -250 0 0 {name=p5 lab=tail_gate}
C {devices/ipin.sym} -560 -230 0 0 {name=p6 lab=load_gate}
C {devices/ipin.sym} -560 -210 0 0 {name=p7 lab=cascode_gate}
C {devices/ipin.sym} -560 -190 0 0 {name=p8 lab=on}
C {devices/iopin.sym} -560 -170 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -560 -150 0 0 {name=p10 lab=vss}

N -300 -260 -180 -260 {lab=vdd}
N -180 -260 180 -260 {lab=vdd}
N -180 -260 -180 -230 {lab=vdd}
N 180 -260 180 -230 {lab=vdd}
C {devices/lab_pin.sym} -300 -260 0 0 {name=l1 lab=vdd}

T {Loads} 560 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=M5 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 1 {name=M6 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 units of 2/2, one per pair of tail units} 560 -220 0 0 0.2 0.2 {}
T {gm/ID near 10; a longer gate slows the load-gate nodes} 560 -200 0 0 0.2 0.2 {}
T {and costs the common-mode loops their margin} 560 -180 0 0 0.2 0.2 {}
N -220 -200 -260 -200 {lab=load_gate}
N 220 -200 260 -200 {lab=load_gate}
C {devices/lab_pin.sym} -260 -200 0 0 {name=l2 lab=load_gate}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l3 lab=load_gate}
N -180 -200 -140 -200 {lab=vdd}
N 180 -200 140 -200 {lab=vdd}
C {devices/lab_pin.sym} -140 -200 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l5 lab=vdd}
N -180 -170 -180 -150 {lab=load_n}
N -180 -150 -180 -130 {lab=load_n}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l6 lab=load_n}
N 180 -170 180 -150 {lab=load_p}
N 180 -150 180 -130 {lab=load_p}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l7 lab=load_p}

T {Cascodes} 560 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=M7 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 1 {name=M8 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 units of 4/1} 560 -100 0 0 0.2 0.2 {}
T {cell gain Gm Rout above 150 at ff, 125 C} 560 -80 0 0 0.2 0.2 {}
N -220 -100 -260 -100 {lab=cascode_gate}
N 220 -100 260 -100 {lab=cascode_gate}
C {devices/lab_pin.sym} -260 -100 0 0 {name=l8 lab=cascode_gate}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l9 lab=cascode_gate}
N -180 -100 -140 -100 {lab=vdd}
N 180 -100 140 -100 {lab=vdd}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l11 lab=vdd}
N -180 -70 -180 -50 {lab=outn}
N -180 -50 -180 -30 {lab=outn}
N -400 -50 -180 -50 {lab=outn}
C {devices/lab_pin.sym} -400 -50 0 0 {name=l12 lab=outn}
N 180 -70 180 -50 {lab=outp}
N 180 -50 180 -30 {lab=outp}
N 180 -50 400 -50 {lab=outp}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l13 lab=outp}

T {Steering} 560 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -460 90 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 90 0 1 {name=M12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {on high: M9, M10 pass the pair's current to the outputs} 560 10 0 0 0.2 0.2 {}
T {on low: M11, M12 dump it to vdd, and the pair stays biased,} 560 30 0 0 0.2 0.2 {}
T {so its gate capacitance on the input nodes is the same in every range} 560 50 0 0 0.2 0.2 {}
T {small switches: each on slice adds their junctions to the outputs} 560 70 0 0 0.2 0.2 {}
N -220 0 -260 0 {lab=on}
N 220 0 260 0 {lab=on}
C {devices/lab_pin.sym} -260 0 0 0 {name=l14 lab=on}
C {devices/lab_pin.sym} 260 0 0 1 {name=l15 lab=on}
N -180 0 -140 0 {lab=vss}
N 180 0 140 0 {lab=vss}
C {devices/lab_pin.sym} -140 0 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -480 90 0 0 {name=l18 lab=on}
C {devices/lab_pin.sym} 480 90 0 1 {name=l19 lab=on}
N -440 60 -440 40 {lab=vdd}
N 440 60 440 40 {lab=vdd}
C {devices/lab_pin.sym} -440 40 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 440 40 0 1 {name=l21 lab=vdd}
N -440 90 -400 90 {lab=vdd}
N 440 90 400 90 {lab=vdd}
C {devices/lab_pin.sym} -400 90 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 400 90 0 0 {name=l23 lab=vdd}
N -440 120 -440 140 {lab=drain_n}
N 440 120 440 140 {lab=drain_p}
C {devices/lab_pin.sym} -440 140 0 1 {name=l24 lab=drain_n}
C {devices/lab_pin.sym} 440 140 0 0 {name=l25 lab=drain_p}
N -180 30 -180 50 {lab=drain_n}
N -180 50 -180 70 {lab=drain_n}
N 180 30 180 50 {lab=drain_p}
N 180 50 180 70 {lab=drain_p}
C {devices/lab_pin.sym} -180 50 0 0 {name=l26 lab=drain_n}
C {devices/lab_pin.sym} 180 50 0 1 {name=l27 lab=drain_p}

T {Input pair} 560 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=M1 L=3.3 W=2.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 1 {name=M2 L=3.3 W=2.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {2 units of 2.5/3.3, gm/ID near 10 at 5 uA, a quad in the layout} 560 130 0 0 0.2 0.2 {}
T {16.5 um2: a shorter channel for less excess phase at 1 MHz} 560 150 0 0 0.2 0.2 {}
N -220 100 -260 100 {lab=inp}
N 220 100 260 100 {lab=inn}
C {devices/lab_pin.sym} -260 100 0 0 {name=l28 lab=inp}
C {devices/lab_pin.sym} 260 100 0 1 {name=l29 lab=inn}
N -180 100 -140 100 {lab=vss}
N 180 100 140 100 {lab=vss}
C {devices/lab_pin.sym} -140 100 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 140 100 0 0 {name=l31 lab=vss}
N -180 130 -180 170 {lab=source_p}
N -180 170 -180 210 {lab=source_p}
N -180 210 -130 210 {lab=source_p}
N 180 130 180 170 {lab=source_n}
N 180 170 180 210 {lab=source_n}
N 130 210 180 210 {lab=source_n}
N -130 210 -130 230 {lab=source_p}
N 130 210 130 230 {lab=source_n}
C {devices/lab_pin.sym} -180 170 0 1 {name=l32 lab=source_p}
C {devices/lab_pin.sym} 180 170 0 0 {name=l33 lab=source_n}

T {Degeneration} 560 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -130 260 0 0 {name=R1A L=6.75 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} -70 260 0 1 {name=R1B L=6.75 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 130 260 0 1 {name=R2A L=6.75 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 70 260 0 0 {name=R2B L=6.75 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 7.5 kOhm a side, gm R/2 near 0.4, so ib still sets Gm} 560 230 0 0 0.2 0.2 {}
T {each carries ib/2, so the drop is half that of one tail} 560 250 0 0 0.2 0.2 {}
T {each side two halves of 6.75 um, common-centroid in the layout;} 560 270 0 0 0.2 0.2 {}
T {the two extra heads make up the 1.5 um taken off the body} 560 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -150 260 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -50 260 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 150 260 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 50 260 0 0 {name=l37 lab=vss}
N -130 290 -70 290 {lab=mid_p}
N 70 290 130 290 {lab=mid_n}
C {devices/lab_pin.sym} -100 290 0 1 {name=l38 lab=mid_p}
C {devices/lab_pin.sym} 100 290 0 0 {name=l39 lab=mid_n}
N -70 230 -70 215 {lab=tail}
N -70 215 -30 215 {lab=tail}
N -30 215 -30 320 {lab=tail}
N 70 230 70 215 {lab=tail}
N 30 215 70 215 {lab=tail}
N 30 215 30 320 {lab=tail}
N -30 320 0 320 {lab=tail}
N 0 320 30 320 {lab=tail}
N 0 320 0 345 {lab=tail}
N 0 345 0 370 {lab=tail}
C {devices/lab_pin.sym} 0 345 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 140 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=source_p}
N 0 30 0 50 {lab=source_n}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l41 lab=source_p}
C {devices/lab_pin.sym} 0 50 0 1 {name=l42 lab=source_n}
N 0 110 0 90 {lab=source_n}
N 0 170 0 190 {lab=source_p}
C {devices/lab_pin.sym} 0 90 0 1 {name=l43 lab=source_n}
C {devices/lab_pin.sym} 0 190 0 1 {name=l44 lab=source_p}
T {Lead} 560 290 0 0 0.3 0.3 {}
T {C1 and C2, 0.10 pF each, plates crossed} 560 320 0 0 0.2 0.2 {}
T {a zero near 80 MHz offsets the excess phase of the cell, so} 560 340 0 0 0.2 0.2 {}
T {the 1 MHz range tracks four times the 250 kHz range} 560 360 0 0 0.2 0.2 {}

T {Tails} 560 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 400 0 0 {name=M19 L=4 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=M3 L=8 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 1 {name=M4 L=8 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M19: 8 units of 4/4 at ib, its noise common mode} 560 430 0 0 0.2 0.2 {}
T {M3, M4: 8 long units of 4/8 each at ib/2 on the sources, so only} 560 450 0 0 0.2 0.2 {}
T {half the tail current is noise across R} 560 470 0 0 0.2 0.2 {}
N -40 400 -80 400 {lab=tail_gate}
C {devices/lab_pin.sym} -80 400 0 0 {name=l45 lab=tail_gate}
N 0 400 40 400 {lab=vss}
C {devices/lab_pin.sym} 40 400 0 1 {name=l46 lab=vss}
N 0 430 0 460 {lab=vss}
C {devices/lab_pin.sym} 0 460 0 0 {name=l47 lab=vss}
N -280 210 -180 210 {lab=source_p}
N -280 210 -280 370 {lab=source_p}
N 180 210 280 210 {lab=source_n}
N 280 210 280 370 {lab=source_n}
N -320 400 -360 400 {lab=tail_gate}
C {devices/lab_pin.sym} -360 400 0 0 {name=l48 lab=tail_gate}
N 320 400 360 400 {lab=tail_gate}
C {devices/lab_pin.sym} 360 400 0 1 {name=l49 lab=tail_gate}
N -280 400 -240 400 {lab=vss}
C {devices/lab_pin.sym} -240 400 0 1 {name=l50 lab=vss}
N 280 400 240 400 {lab=vss}
C {devices/lab_pin.sym} 240 400 0 0 {name=l51 lab=vss}
N -280 430 -280 460 {lab=vss}
C {devices/lab_pin.sym} -280 460 0 0 {name=l52 lab=vss}
N 280 430 280 460 {lab=vss}
C {devices/lab_pin.sym} 280 460 0 0 {name=l53 lab=vss}
