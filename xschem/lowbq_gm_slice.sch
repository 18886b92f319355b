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
C {devices/iopin.sym} -560 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -560 -170 0 0 {name=p9 lab=vss}

N -300 -260 -180 -260 {lab=vdd}
N -180 -260 180 -260 {lab=vdd}
N -180 -260 -180 -230 {lab=vdd}
N 180 -260 180 -230 {lab=vdd}
C {devices/lab_pin.sym} -300 -260 0 0 {name=l1 lab=vdd}

T {Loads} 440 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=M5 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 1 {name=M6 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 units of 2/2, one per half tail unit pair} 440 -220 0 0 0.2 0.2 {}
T {gm/ID near 10, so the loads stay under the pair's noise} 440 -200 0 0 0.2 0.2 {}
N -220 -200 -260 -200 {lab=load_gate}
N 220 -200 260 -200 {lab=load_gate}
C {devices/lab_pin.sym} -260 -200 0 0 {name=l2 lab=load_gate}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l3 lab=load_gate}
N -180 -200 -150 -200 {lab=vdd}
N 180 -200 150 -200 {lab=vdd}
C {devices/lab_pin.sym} -150 -200 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 150 -200 0 0 {name=l5 lab=vdd}
N -180 -170 -180 -150 {lab=load_n}
N -180 -150 -180 -130 {lab=load_n}
N -180 -150 -120 -150 {lab=load_n}
C {devices/lab_pin.sym} -120 -150 0 1 {name=l22 lab=load_n}
N 180 -170 180 -150 {lab=load_p}
N 180 -150 180 -130 {lab=load_p}
N 180 -150 120 -150 {lab=load_p}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l23 lab=load_p}

T {Cascodes} 440 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=M7 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 1 {name=M8 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 units of 4/1} 440 -100 0 0 0.2 0.2 {}
T {cell gain Gm Rout above 150 at ff, 125 C} 440 -80 0 0 0.2 0.2 {}
N -220 -100 -260 -100 {lab=cascode_gate}
N 220 -100 260 -100 {lab=cascode_gate}
C {devices/lab_pin.sym} -260 -100 0 0 {name=l6 lab=cascode_gate}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l7 lab=cascode_gate}
N -180 -100 -150 -100 {lab=vdd}
N 180 -100 150 -100 {lab=vdd}
C {devices/lab_pin.sym} -150 -100 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 150 -100 0 0 {name=l9 lab=vdd}

N -180 -70 -180 -50 {lab=outn}
N -180 -50 -180 -30 {lab=outn}
N -400 -50 -180 -50 {lab=outn}
C {devices/lab_pin.sym} -400 -50 0 0 {name=l10 lab=outn}
N 180 -70 180 -50 {lab=outp}
N 180 -50 180 -30 {lab=outp}
N 180 -50 400 -50 {lab=outp}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l11 lab=outp}

T {Input pair} 440 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M1 L=4.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 1 {name=M2 L=4.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {8/4.5, gm/ID near 9 at 5.6 uA} 440 0 0 0 0.2 0.2 {}
T {gm near 56 uS at 5 uA into ib, so gm R/2 is about 0.42} 440 20 0 0 0.2 0.2 {}
N -220 0 -260 0 {lab=inp}
N 220 0 260 0 {lab=inn}
C {devices/lab_pin.sym} -260 0 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} 260 0 0 1 {name=l13 lab=inn}
N -180 0 -150 0 {lab=vss}
N 180 0 150 0 {lab=vss}
C {devices/lab_pin.sym} -150 0 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 150 0 0 0 {name=l15 lab=vss}

N -180 30 -180 70 {lab=source_p}
N -180 70 -180 170 {lab=source_p}
N -180 70 0 70 {lab=source_p}
C {devices/lab_pin.sym} -100 70 0 0 {name=l24 lab=source_p}
N 180 30 180 130 {lab=source_n}
N 180 130 180 170 {lab=source_n}
N 0 130 180 130 {lab=source_n}
C {devices/lab_pin.sym} 100 130 0 1 {name=l25 lab=source_n}

T {Degeneration} 440 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 100 0 0 {name=R1 L=30 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 15 kOhm, carries no DC current} 440 110 0 0 0.2 0.2 {}
T {VL 460 mV against 300 mV undegenerated, at the same Gm per uA} 440 130 0 0 0.2 0.2 {}
N -20 100 -50 100 {lab=vss}
C {devices/lab_pin.sym} -50 100 0 0 {name=l16 lab=vss}

T {Half tails} 440 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M3 L=4 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 1 {name=M4 L=4 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 units of 4/4 each, so each half tail carries ib} 440 200 0 0 0.2 0.2 {}
T {wide units keep Vdsat near 70 mV, 140 mV margin at ss, -40 C} 440 220 0 0 0.2 0.2 {}
N -220 200 -260 200 {lab=tail_gate}
N 220 200 260 200 {lab=tail_gate}
C {devices/lab_pin.sym} -260 200 0 0 {name=l17 lab=tail_gate}
C {devices/lab_pin.sym} 260 200 0 1 {name=l18 lab=tail_gate}
N -180 200 -150 200 {lab=vss}
N 180 200 150 200 {lab=vss}
C {devices/lab_pin.sym} -150 200 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 150 200 0 0 {name=l20 lab=vss}

N -300 260 -180 260 {lab=vss}
N -180 260 180 260 {lab=vss}
N -180 230 -180 260 {lab=vss}
N 180 230 180 260 {lab=vss}
C {devices/lab_pin.sym} -300 260 0 0 {name=l21 lab=vss}
