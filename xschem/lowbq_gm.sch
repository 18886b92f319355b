v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1460 -520 3640 -520 {}
T {lowbq_gm.sch  sliced transconductor with DDA common-mode feedback} -1460 -510 0 0 0.4 0.4 {}
L 4 -1460 -470 3640 -470 {}
C {devices/ipin.sym} -1400 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1400 -400 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -1360 -380 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1360 -360 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1400 -340 0 0 {name=p5 lab=senp}
C {devices/ipin.sym} -1400 -320 0 0 {name=p6 lab=senn}
C {devices/ipin.sym} -1400 -300 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -1400 -280 0 0 {name=p8 lab=cmfb}
C {devices/ipin.sym} -1400 -260 0 0 {name=p9 lab=ib}
C {devices/ipin.sym} -1400 -240 0 0 {name=p10 lab=en1}
C {devices/ipin.sym} -1400 -220 0 0 {name=p11 lab=en2}
C {devices/iopin.sym} -1400 -200 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -1400 -180 0 0 {name=p13 lab=vss}

T {Bias} -1360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 150 0 0 {name=M10 L=4 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units at ib/4, a tail unit's own current} -1440 230 0 0 0.2 0.2 {}
N -1320 150 -1340 150 {lab=ib}
N -1340 150 -1340 90 {lab=ib}
N -1340 90 -1280 90 {lab=ib}
N -1280 90 -1280 120 {lab=ib}
N -1280 90 -1280 50 {lab=ib}
C {devices/lab_pin.sym} -1280 50 0 0 {name=l1 lab=ib}
N -1280 180 -1280 210 {lab=vss}
C {devices/lab_pin.sym} -1280 210 0 0 {name=l2 lab=vss}
N -1280 150 -1240 150 {lab=vss}
C {devices/lab_pin.sym} -1240 150 0 1 {name=l3 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 0 0 0 {name=M12 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 150 0 0 {name=M11 L=4 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ib/4 into a weak diode, 0.5/2} -1050 230 0 0 0.2 0.2 {}
T {sets the cascode gates near vdd - 0.9 V at tt;} -1050 250 0 0 0.2 0.2 {}
T {cascodes stay saturated at twice tt's current} -1050 270 0 0 0.2 0.2 {}
T {(tuning loop, ss, 125 C), loads at ff, -40 C} -1050 290 0 0 0.2 0.2 {}
N -1080 -30 -1080 -60 {lab=vdd}
C {devices/lab_pin.sym} -1080 -60 0 0 {name=l4 lab=vdd}
N -1080 0 -1040 0 {lab=vdd}
C {devices/lab_pin.sym} -1040 0 0 1 {name=l5 lab=vdd}
N -1080 30 -1080 70 {lab=cascode_bias}
N -1080 70 -1080 120 {lab=cascode_bias}
N -1120 0 -1120 70 {lab=cascode_bias}
N -1120 70 -1080 70 {lab=cascode_bias}
N -1080 70 -1040 70 {lab=cascode_bias}
C {devices/lab_pin.sym} -1040 70 0 1 {name=l6 lab=cascode_bias}
N -1120 150 -1150 150 {lab=ib}
C {devices/lab_pin.sym} -1150 150 0 0 {name=l7 lab=ib}
N -1080 180 -1080 210 {lab=vss}
C {devices/lab_pin.sym} -1080 210 0 0 {name=l8 lab=vss}
N -1080 150 -1040 150 {lab=vss}
C {devices/lab_pin.sym} -1040 150 0 1 {name=l9 lab=vss}

T {Load bias of slices 1 to 3} -880 -120 0 0 0.3 0.3 {}
T {one side of a slice, unit for unit} -880 -90 0 0 0.2 0.2 {}
T {slice 0 alone takes cmfb, so the common-mode} -880 -70 0 0 0.2 0.2 {}
T {loop gain is the same in every range} -880 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 40 0 0 {name=M16 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 140 0 0 {name=M15 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 340 0 0 {name=M14 L=3.3 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 340 0 0 {name=M24 L=3.3 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -820 340 -850 340 {lab=inn}
C {devices/lab_pin.sym} -850 340 0 0 {name=l135 lab=inn}
N -780 310 -780 270 {lab=replica_switch}
C {devices/lab_pin.sym} -780 270 0 1 {name=l136 lab=replica_switch}
N -780 370 -780 410 {lab=replica_source}
C {devices/lab_pin.sym} -780 410 0 1 {name=l137 lab=replica_source}
N -780 340 -760 340 {lab=vss}
C {devices/lab_pin.sym} -760 340 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -620 460 0 0 {name=M13 L=8 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 load units, one side's load} -300 30 0 0 0.2 0.2 {}
T {4 cascode units} -300 130 0 0 0.2 0.2 {}
T {one pair device as two halves, M14 on inp and M24 on inn:} -300 330 0 0 0.2 0.2 {}
T {it runs at the cell's own input common mode, so the loads} -300 350 0 0 0.2 0.2 {}
T {follow their pairs even where the tail leaves saturation} -300 370 0 0 0.2 0.2 {}
T {a half tail and half the middle tail behind R3,} -300 430 0 0 0.2 0.2 {}
T {ib: a whole side, so the replica matches the} -300 450 0 0 0.2 0.2 {}
T {loads it biases to within +-5 % (1 sigma)} -300 470 0 0 0.2 0.2 {}
N -600 10 -600 -20 {lab=vdd}
C {devices/lab_pin.sym} -600 -20 0 0 {name=l10 lab=vdd}
N -600 40 -560 40 {lab=vdd}
C {devices/lab_pin.sym} -560 40 0 1 {name=l11 lab=vdd}
N -600 70 -600 110 {lab=replica_drain}
C {devices/lab_pin.sym} -600 90 0 1 {name=l12 lab=replica_drain}
N -600 140 -560 140 {lab=vdd}
C {devices/lab_pin.sym} -560 140 0 1 {name=l13 lab=vdd}
N -640 140 -655 140 {lab=cascode_bias}
C {devices/lab_pin.sym} -655 140 0 0 {name=l14 lab=cascode_bias}
N -600 170 -600 190 {lab=load_bias}
N -600 190 -600 210 {lab=load_bias}
N -640 40 -790 40 {lab=load_bias}
N -790 40 -790 190 {lab=load_bias}
N -790 190 -600 190 {lab=load_bias}
C {devices/lab_pin.sym} -790 115 0 0 {name=l15 lab=load_bias}
N -600 270 -600 310 {lab=replica_switch}
C {devices/lab_pin.sym} -600 290 0 1 {name=l16 lab=replica_switch}
N -640 340 -655 340 {lab=vcm}
C {devices/lab_pin.sym} -655 340 0 0 {name=l17 lab=inp}
N -600 340 -560 340 {lab=vss}
C {devices/lab_pin.sym} -560 340 0 1 {name=l18 lab=vss}
N -600 370 -600 380 {lab=replica_source}
N -600 380 -600 430 {lab=replica_source}
N -600 380 -430 380 {lab=replica_source}
N -430 380 -430 510 {lab=replica_source}
C {devices/lab_pin.sym} -600 405 0 1 {name=l19 lab=replica_source}
N -640 460 -655 460 {lab=ib}
C {devices/lab_pin.sym} -655 460 0 0 {name=l20 lab=ib}
N -600 460 -560 460 {lab=vss}
C {devices/lab_pin.sym} -560 460 0 1 {name=l21 lab=vss}
N -600 490 -600 520 {lab=vss}
C {devices/lab_pin.sym} -600 520 0 0 {name=l22 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -620 240 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -640 240 -655 240 {lab=vdd}
C {devices/lab_pin.sym} -655 240 0 0 {name=l23 lab=vdd}
N -600 240 -560 240 {lab=vss}
C {devices/lab_pin.sym} -560 240 0 1 {name=l24 lab=vss}
T {a slice's steering switch, held on} -300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -430 540 0 0 {name=R3 L=15 model=res_high_po_0p69 spiceprefix=X mult=1}
N -450 540 -480 540 {lab=vss}
C {devices/lab_pin.sym} -480 540 0 0 {name=l25 lab=vss}
N -430 570 -430 630 {lab=replica_tail}
C {devices/lab_pin.sym} -430 600 0 1 {name=l26 lab=replica_tail}
T {one side's half of the degeneration} -300 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 660 0 0 {name=M18 L=4 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -470 660 -485 660 {lab=ib}
C {devices/lab_pin.sym} -485 660 0 0 {name=l27 lab=ib}
N -430 660 -390 660 {lab=vss}
C {devices/lab_pin.sym} -390 660 0 1 {name=l28 lab=vss}
N -430 690 -430 720 {lab=vss}
C {devices/lab_pin.sym} -430 720 0 0 {name=l29 lab=vss}
T {one side's half of the middle tail} -300 650 0 0 0.2 0.2 {}
T {Slices} 10 -180 0 0 0.3 0.3 {}
T {slice 0 always on, slice 1 on en1, slices 2 and 3 on en2} 10 -150 0 0 0.2 0.2 {}
T {Gm is the count of enabled slices times one slice's Gm} 10 -130 0 0 0.2 0.2 {}
C {lowbq_gm_slice.sym} 90 0 0 0 {name=xslice0}
C {devices/lab_pin.sym} 10 -60 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 10 -40 0 0 {name=l31 lab=inn}
C {devices/lab_pin.sym} 170 -40 0 1 {name=l32 lab=outp}
C {devices/lab_pin.sym} 170 -20 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 10 0 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 10 20 0 0 {name=l35 lab=ib}
C {devices/lab_pin.sym} 10 40 0 0 {name=l36 lab=cmfb}
C {devices/lab_pin.sym} 10 60 0 0 {name=l37 lab=cascode_bias}
C {devices/lab_pin.sym} 90 -100 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 90 120 0 0 {name=l39 lab=vss}
C {lowbq_gm_slice.sym} 430 0 0 0 {name=xslice1}
C {devices/lab_pin.sym} 350 -60 0 0 {name=l40 lab=inp}
C {devices/lab_pin.sym} 350 -40 0 0 {name=l41 lab=inn}
C {devices/lab_pin.sym} 510 -40 0 1 {name=l42 lab=outp}
C {devices/lab_pin.sym} 510 -20 0 1 {name=l43 lab=outn}
C {devices/lab_pin.sym} 350 0 0 0 {name=l44 lab=en1}
C {devices/lab_pin.sym} 350 20 0 0 {name=l45 lab=ib}
C {devices/lab_pin.sym} 350 40 0 0 {name=l46 lab=load1}
C {devices/lab_pin.sym} 350 60 0 0 {name=l47 lab=cascode_bias}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 430 120 0 0 {name=l49 lab=vss}
C {lowbq_gm_slice.sym} 770 0 0 0 {name=xslice2}
C {devices/lab_pin.sym} 690 -60 0 0 {name=l50 lab=inp}
C {devices/lab_pin.sym} 690 -40 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} 850 -40 0 1 {name=l52 lab=outp}
C {devices/lab_pin.sym} 850 -20 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 690 0 0 0 {name=l54 lab=en2}
C {devices/lab_pin.sym} 690 20 0 0 {name=l55 lab=ib}
C {devices/lab_pin.sym} 690 40 0 0 {name=l56 lab=load2}
C {devices/lab_pin.sym} 690 60 0 0 {name=l57 lab=cascode_bias}
C {devices/lab_pin.sym} 770 -100 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 770 120 0 0 {name=l59 lab=vss}
C {lowbq_gm_slice.sym} 1110 0 0 0 {name=xslice3}
C {devices/lab_pin.sym} 1030 -60 0 0 {name=l60 lab=inp}
C {devices/lab_pin.sym} 1030 -40 0 0 {name=l61 lab=inn}
C {devices/lab_pin.sym} 1190 -40 0 1 {name=l62 lab=outp}
C {devices/lab_pin.sym} 1190 -20 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l64 lab=en2}
C {devices/lab_pin.sym} 1030 20 0 0 {name=l65 lab=ib}
C {devices/lab_pin.sym} 1030 40 0 0 {name=l66 lab=load2}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l67 lab=cascode_bias}
C {devices/lab_pin.sym} 1110 -100 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1110 120 0 0 {name=l69 lab=vss}

T {Slice switches} 1320 -420 0 0 0.3 0.3 {}
T {every slice stays biased; en1 and en2 steer its current in the slice} 1320 -395 0 0 0.2 0.2 {}
T {and switch its load gates here, to vdd when the slice is off} 1320 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M21 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1380 -300 1360 -300 {lab=en1}
N 1360 -300 1360 -250 {lab=en1}
N 1360 -250 1360 -200 {lab=en1}
N 1360 -200 1380 -200 {lab=en1}
N 1360 -250 1330 -250 {lab=en1}
C {devices/lab_pin.sym} 1330 -250 0 0 {name=l70 lab=en1}
N 1420 -270 1420 -250 {lab=en1b}
N 1420 -250 1420 -230 {lab=en1b}
N 1420 -250 1460 -250 {lab=en1b}
C {devices/lab_pin.sym} 1460 -250 0 1 {name=l71 lab=en1b}
N 1420 -330 1420 -350 {lab=vdd}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l72 lab=vdd}
N 1420 -300 1460 -300 {lab=vdd}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l73 lab=vdd}
N 1420 -170 1420 -150 {lab=vss}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l74 lab=vss}
N 1420 -200 1460 -200 {lab=vss}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -200 0 0 {name=M23 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1640 -300 1620 -300 {lab=en2}
N 1620 -300 1620 -250 {lab=en2}
N 1620 -250 1620 -200 {lab=en2}
N 1620 -200 1640 -200 {lab=en2}
N 1620 -250 1590 -250 {lab=en2}
C {devices/lab_pin.sym} 1590 -250 0 0 {name=l76 lab=en2}
N 1680 -270 1680 -250 {lab=en2b}
N 1680 -250 1680 -230 {lab=en2b}
N 1680 -250 1720 -250 {lab=en2b}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l77 lab=en2b}
N 1680 -330 1680 -350 {lab=vdd}
C {devices/lab_pin.sym} 1680 -350 0 0 {name=l78 lab=vdd}
N 1680 -300 1720 -300 {lab=vdd}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l79 lab=vdd}
N 1680 -170 1680 -150 {lab=vss}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l80 lab=vss}
N 1680 -200 1720 -200 {lab=vss}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l81 lab=vss}


C {sky130_fd_pr/pfet_01v8.sym} 1400 50 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 150 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1420 20 1420 0 {lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l82 lab=vdd}
N 1420 80 1420 100 {lab=load1}
N 1420 100 1420 120 {lab=load1}
N 1420 100 1460 100 {lab=load1}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l83 lab=load1}
N 1420 180 1420 200 {lab=load_bias}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l84 lab=load_bias}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l85 lab=en1}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l86 lab=en1b}
N 1420 50 1460 50 {lab=vdd}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l87 lab=vdd}
N 1420 150 1460 150 {lab=vdd}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1660 50 0 0 {name=M31 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 150 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1680 20 1680 0 {lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l89 lab=vdd}
N 1680 80 1680 100 {lab=load2}
N 1680 100 1680 120 {lab=load2}
N 1680 100 1720 100 {lab=load2}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l90 lab=load2}
N 1680 180 1680 200 {lab=load_bias}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l91 lab=load_bias}
C {devices/lab_pin.sym} 1640 50 0 0 {name=l92 lab=en2}
C {devices/lab_pin.sym} 1640 150 0 0 {name=l93 lab=en2b}
N 1680 50 1720 50 {lab=vdd}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l94 lab=vdd}
N 1680 150 1720 150 {lab=vdd}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l95 lab=vdd}
T {1/0.5 switches, 0.5/0.5 inverter nfets} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 150 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1900 120 1900 90 {lab=load1}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l96 lab=load1}
N 1900 180 1900 210 {lab=load_bias}
C {devices/lab_pin.sym} 1900 210 0 1 {name=l97 lab=load_bias}
C {devices/lab_pin.sym} 1860 150 0 0 {name=l98 lab=en1}
N 1900 150 1940 150 {lab=vss}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 150 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2080 120 2080 90 {lab=load2}
C {devices/lab_pin.sym} 2080 90 0 1 {name=l100 lab=load2}
N 2080 180 2080 210 {lab=load_bias}
C {devices/lab_pin.sym} 2080 210 0 1 {name=l101 lab=load_bias}
C {devices/lab_pin.sym} 2040 150 0 0 {name=l102 lab=en2}
N 2080 150 2120 150 {lab=vss}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l103 lab=vss}
T {M26 with M32, and M30 with M33, are transmission gates} 1320 260 0 0 0.2 0.2 {}
T {load_bias sits near 0.8 V at ss, -40 C, where one pfet alone} 1320 280 0 0 0.2 0.2 {}
T {leaves the fixed loads starved after power-up} 1320 300 0 0 0.2 0.2 {}

T {Common-mode feedback} 2200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -300 0 0 {name=M46 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -300 0 0 {name=M47 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1/1 mirror: a small gate, so its pole} 2680 -310 0 0 0.2 0.2 {}
T {stays far above the crossover} 2680 -290 0 0 0.2 0.2 {}
N 2280 -330 2280 -350 {lab=vdd}
C {devices/lab_pin.sym} 2280 -350 0 0 {name=l104 lab=vdd}
N 2280 -300 2320 -300 {lab=vdd}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l105 lab=vdd}
N 2580 -330 2580 -350 {lab=vdd}
C {devices/lab_pin.sym} 2580 -350 0 0 {name=l106 lab=vdd}
N 2580 -300 2620 -300 {lab=vdd}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l107 lab=vdd}
N 2240 -300 2240 -250 {lab=mirror}
N 2240 -250 2280 -250 {lab=mirror}
N 2280 -270 2280 -250 {lab=mirror}
N 2280 -250 2510 -250 {lab=mirror}
N 2510 -250 2510 -300 {lab=mirror}
N 2510 -300 2540 -300 {lab=mirror}
N 2280 -250 2280 -160 {lab=mirror}
N 2280 -160 2280 -130 {lab=mirror}
N 2280 -160 2680 -160 {lab=mirror}
N 2680 -160 2680 -130 {lab=mirror}
C {devices/lab_pin.sym} 2280 -205 0 1 {name=l108 lab=mirror}

N 2580 -270 2580 -220 {lab=cmfb}
N 2480 -220 2580 -220 {lab=cmfb}
N 2580 -220 2880 -220 {lab=cmfb}
N 2880 -220 3020 -220 {lab=cmfb}
N 2480 -130 2480 -220 {lab=cmfb}
N 2880 -130 2880 -220 {lab=cmfb}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 -100 0 0 {name=M40 L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -100 0 1 {name=M41 L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 -100 0 0 {name=M42 L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -100 0 1 {name=M43 L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1.5/8 lvt at ib/4 each: twice the slew of ib/8,} 2200 100 0 0 0.2 0.2 {}
T {and 54 mV above saturation for the tails at ss, code 15} 2200 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2240 -100 0 0 {name=l109 lab=senp}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l110 lab=vcm}
N 2280 -100 2320 -100 {lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l111 lab=vss}
N 2480 -100 2440 -100 {lab=vss}
C {devices/lab_pin.sym} 2440 -100 0 0 {name=l112 lab=vss}
N 2280 -70 2280 -50 {lab=dda_a}
N 2280 -50 2380 -50 {lab=dda_a}
N 2380 -50 2480 -50 {lab=dda_a}
N 2480 -50 2480 -70 {lab=dda_a}
N 2380 -50 2380 -30 {lab=dda_a}
N 2380 -30 2380 -10 {lab=dda_a}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l113 lab=dda_a}
C {devices/lab_pin.sym} 2640 -100 0 0 {name=l114 lab=senn}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l115 lab=vcm}
N 2680 -100 2720 -100 {lab=vss}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l116 lab=vss}
N 2880 -100 2840 -100 {lab=vss}
C {devices/lab_pin.sym} 2840 -100 0 0 {name=l117 lab=vss}
N 2680 -70 2680 -50 {lab=dda_b}
N 2680 -50 2780 -50 {lab=dda_b}
N 2780 -50 2880 -50 {lab=dda_b}
N 2880 -50 2880 -70 {lab=dda_b}
N 2780 -50 2780 -30 {lab=dda_b}
N 2780 -30 2780 -10 {lab=dda_b}
C {devices/lab_pin.sym} 2780 -30 0 1 {name=l118 lab=dda_b}
C {sky130_fd_pr/nfet_01v8.sym} 2360 20 0 0 {name=M44 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 20 0 0 {name=M45 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/8 x2, ib/4 each} 2200 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 20 0 0 {name=l119 lab=ib}
N 2380 20 2420 20 {lab=vss}
C {devices/lab_pin.sym} 2420 20 0 1 {name=l120 lab=vss}
N 2380 50 2380 70 {lab=vss}
C {devices/lab_pin.sym} 2380 70 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2740 20 0 0 {name=l122 lab=ib}
N 2780 20 2820 20 {lab=vss}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l123 lab=vss}
N 2780 50 2780 70 {lab=vss}
C {devices/lab_pin.sym} 2780 70 0 0 {name=l124 lab=vss}

N 3020 -220 3020 -200 {lab=cmfb}
N 3020 -200 3020 -180 {lab=cmfb}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l125 lab=cmfb}
C {sky130_fd_pr/res_high_po_0p35.sym} 3020 -150 0 0 {name=R2 L=27.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3000 -150 2970 -150 {lab=vss}
C {devices/lab_pin.sym} 2970 -150 0 0 {name=l126 lab=vss}
N 3020 -120 3020 -85 {lab=compensation}
N 3020 -85 3020 -50 {lab=compensation}
N 3020 -85 3140 -85 {lab=compensation}
N 3140 -85 3140 -20 {lab=compensation}
N 3140 -20 3140 40 {lab=compensation}
N 3020 10 3020 40 {lab=compensation}
N 3020 40 3140 40 {lab=compensation}
N 3020 -50 3020 -20 {lab=compensation}
C {devices/lab_pin.sym} 3140 -20 0 1 {name=l127 lab=compensation}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -20 0 0 {name=M48 L=10 W=25 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -20 0 0 {name=l128 lab=comp_ref}
T {M48 about 19 pF in accumulation, gate at comp_ref, well at the node} 2660 100 0 0 0.2 0.2 {}
T {R2 (28 kOhm at tt) plus the 1/gm of M51 (near 16 kOhm) set the zero} 2660 120 0 0 0.2 0.2 {}
T {comp_ref is four load units' diode to vdd, so the load gates follow vdd} 2660 140 0 0 0.2 0.2 {}
T {above the loop bandwidth and the outputs reject the supply.} 2660 160 0 0 0.2 0.2 {}
T {comp_ref sits at the load gate's own voltage, so the capacitor} 2660 180 0 0 0.2 0.2 {}
T {starts charged near its working point at power-up, and M52 (ib)} 2660 200 0 0 0.2 0.2 {}
T {bounds what it takes while the loop slews after an overload} 2660 220 0 0 0.2 0.2 {}

T {Compensation reference} 3320 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 -300 0 0 {name=M51 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {four load units as a diode; a low 1/gm keeps the pole of M48's well (0.5 pF) above 10 MHz} 3500 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -150 0 0 {name=M52 L=4 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 tail units, ib} 3500 -160 0 0 0.2 0.2 {}
N 3400 -330 3400 -350 {lab=vdd}
C {devices/lab_pin.sym} 3400 -350 0 0 {name=l129 lab=vdd}
N 3400 -300 3440 -300 {lab=vdd}
C {devices/lab_pin.sym} 3440 -300 0 1 {name=l130 lab=vdd}
N 3360 -300 3360 -250 {lab=comp_ref}
N 3360 -250 3400 -250 {lab=comp_ref}
N 3400 -270 3400 -250 {lab=comp_ref}
N 3400 -250 3400 -180 {lab=comp_ref}
C {devices/lab_pin.sym} 3400 -215 0 1 {name=l131 lab=comp_ref}
N 3360 -150 3330 -150 {lab=ib}
C {devices/lab_pin.sym} 3330 -150 0 0 {name=l132 lab=ib}
N 3400 -150 3440 -150 {lab=vss}
C {devices/lab_pin.sym} 3440 -150 0 1 {name=l133 lab=vss}
N 3400 -120 3400 -100 {lab=vss}
C {devices/lab_pin.sym} 3400 -100 0 0 {name=l134 lab=vss}
