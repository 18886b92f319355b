v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1460 -520 2300 -520 {}
T {lowbq_gm.sch  sliced transconductor with DDA common-mode feedback} -1460 -510 0 0 0.4 0.4 {}
L 4 -1460 -470 2300 -470 {}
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

T {Bias} -1160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 300 0 0 {name=M10 L=4 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units at ib/4, a tail unit's own current} -1240 380 0 0 0.2 0.2 {}
N -1120 300 -1120 240 {lab=ib}
N -1120 240 -1080 240 {lab=ib}
N -1080 240 -1080 270 {lab=ib}
N -1080 240 -1080 200 {lab=ib}
C {devices/lab_pin.sym} -1080 200 0 0 {name=l1 lab=ib}
N -1080 330 -1080 360 {lab=vss}
C {devices/lab_pin.sym} -1080 360 0 0 {name=l2 lab=vss}
N -1080 300 -1050 300 {lab=vss}
C {devices/lab_pin.sym} -1050 300 0 1 {name=l3 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -950 150 0 0 {name=M12 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -950 300 0 0 {name=M11 L=4 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ib/4 into a weak diode} -900 380 0 0 0.2 0.2 {}
T {sets the cascode gates near vdd - 1.05 V} -900 400 0 0 0.2 0.2 {}
N -930 120 -930 90 {lab=vdd}
C {devices/lab_pin.sym} -930 90 0 0 {name=l4 lab=vdd}
N -930 150 -900 150 {lab=vdd}
C {devices/lab_pin.sym} -900 150 0 1 {name=l5 lab=vdd}
N -930 180 -930 220 {lab=cascode_bias}
N -930 220 -930 270 {lab=cascode_bias}
N -970 150 -970 220 {lab=cascode_bias}
N -970 220 -930 220 {lab=cascode_bias}
N -930 220 -880 220 {lab=cascode_bias}
C {devices/lab_pin.sym} -880 220 0 1 {name=l6 lab=cascode_bias}
N -970 300 -1000 300 {lab=ib}
C {devices/lab_pin.sym} -1000 300 0 0 {name=l7 lab=ib}
N -930 330 -930 360 {lab=vss}
C {devices/lab_pin.sym} -930 360 0 0 {name=l8 lab=vss}
N -930 300 -900 300 {lab=vss}
C {devices/lab_pin.sym} -900 300 0 1 {name=l9 lab=vss}

T {Load bias of slices 1 to 3} -840 -120 0 0 0.3 0.3 {}
T {one side of a slice, unit for unit} -840 -90 0 0 0.2 0.2 {}
T {slice 0 alone takes cmfb, so the common-mode} -840 -70 0 0 0.2 0.2 {}
T {loop gain is the same in every range} -840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -750 0 0 0 {name=M16 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -750 100 0 0 {name=M15 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -750 200 0 0 {name=M14 L=3.3 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -750 300 0 0 {name=M13 L=8 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 load units, one side's load} -690 10 0 0 0.2 0.2 {}
T {4 cascode units} -690 110 0 0 0.2 0.2 {}
T {one pair device, gate at vcm} -690 210 0 0 0.2 0.2 {}
T {a half tail and half the middle tail behind R3, ib: a whole side, so the replica} -690 310 0 0 0.2 0.2 {}
T {matches the loads it biases to within +-5 % (1 sigma)} -690 330 0 0 0.2 0.2 {}
N -730 -30 -730 -60 {lab=vdd}
C {devices/lab_pin.sym} -730 -60 0 0 {name=l10 lab=vdd}
N -730 0 -700 0 {lab=vdd}
C {devices/lab_pin.sym} -700 0 0 1 {name=l11 lab=vdd}
N -730 30 -730 70 {lab=replica_drain}
C {devices/lab_pin.sym} -730 50 0 1 {name=l12 lab=replica_drain}
N -730 100 -700 100 {lab=vdd}
C {devices/lab_pin.sym} -700 100 0 1 {name=l13 lab=vdd}
N -770 100 -785 100 {lab=cascode_bias}
C {devices/lab_pin.sym} -785 100 0 0 {name=l14 lab=cascode_bias}
N -730 130 -730 150 {lab=load_bias}
N -770 0 -820 0 {lab=load_bias}
N -820 0 -820 150 {lab=load_bias}
N -820 150 -730 150 {lab=load_bias}
C {devices/lab_pin.sym} -820 75 0 0 {name=l15 lab=load_bias}
N -770 200 -785 200 {lab=vcm}
C {devices/lab_pin.sym} -785 200 0 0 {name=l16 lab=vcm}
N -730 200 -700 200 {lab=vss}
C {devices/lab_pin.sym} -700 200 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -730 230 0 1 {name=l18 lab=replica_source}
C {devices/lab_pin.sym} -730 270 0 1 {name=l180 lab=replica_source}
C {devices/lab_pin.sym} -730 170 0 1 {name=l181 lab=replica_switch}
N -770 300 -785 300 {lab=ib}
C {devices/lab_pin.sym} -785 300 0 0 {name=l19 lab=ib}
N -730 300 -700 300 {lab=vss}
C {devices/lab_pin.sym} -700 300 0 1 {name=l20 lab=vss}
N -730 330 -730 360 {lab=vss}
C {devices/lab_pin.sym} -730 360 0 0 {name=l21 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -750 470 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -730 440 0 1 {name=l182 lab=load_bias}
C {devices/lab_pin.sym} -770 470 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} -730 500 0 1 {name=l184 lab=replica_switch}
C {devices/lab_pin.sym} -730 470 0 1 {name=l185 lab=vss}
T {a slice's steering switch, held on} -710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -750 580 0 0 {name=R3 L=15 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -750 550 0 1 {name=l186 lab=replica_source}
C {devices/lab_pin.sym} -750 610 0 1 {name=l187 lab=replica_tail}
C {devices/lab_pin.sym} -770 580 0 0 {name=l188 lab=vss}
T {one side's half of the degeneration} -710 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -750 680 0 0 {name=M18 L=4 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -730 650 0 1 {name=l189 lab=replica_tail}
C {devices/lab_pin.sym} -770 680 0 0 {name=l190 lab=ib}
C {devices/lab_pin.sym} -730 680 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} -730 710 0 1 {name=l192 lab=vss}
T {one side's half of the middle tail} -710 700 0 0 0.2 0.2 {}
T {Slices} -480 -180 0 0 0.3 0.3 {}
T {slice 0 always on, slice 1 on en1, slices 2 and 3 on en2} -480 -150 0 0 0.2 0.2 {}
T {Gm is the count of enabled slices times one slice's Gm} -480 -130 0 0 0.2 0.2 {}
C {lowbq_gm_slice.sym} -400 0 0 0 {name=xslice0}
C {devices/lab_pin.sym} -480 -60 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} -480 -40 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} -320 -40 0 1 {name=l24 lab=outp}
C {devices/lab_pin.sym} -320 -20 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} -480 0 0 0 {name=on600 lab=vdd}
C {devices/lab_pin.sym} -480 20 0 0 {name=l26 lab=ib}
C {devices/lab_pin.sym} -480 40 0 0 {name=l27 lab=cmfb}
C {devices/lab_pin.sym} -480 60 0 0 {name=l28 lab=cascode_bias}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -400 100 0 0 {name=l30 lab=vss}
C {lowbq_gm_slice.sym} -100 0 0 0 {name=xslice1}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l32 lab=inn}
C {devices/lab_pin.sym} -20 -40 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} -20 -20 0 1 {name=l34 lab=outn}
C {devices/lab_pin.sym} -180 0 0 0 {name=on900 lab=en1}
C {devices/lab_pin.sym} -180 20 0 0 {name=l35 lab=ib}
C {devices/lab_pin.sym} -180 40 0 0 {name=l36 lab=load1}
C {devices/lab_pin.sym} -180 60 0 0 {name=l37 lab=cascode_bias}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} -100 100 0 0 {name=l39 lab=vss}
C {lowbq_gm_slice.sym} 200 0 0 0 {name=xslice2}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l40 lab=inp}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l41 lab=inn}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l42 lab=outp}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l43 lab=outn}
C {devices/lab_pin.sym} 120 0 0 0 {name=on1200 lab=en2}
C {devices/lab_pin.sym} 120 20 0 0 {name=l44 lab=ib}
C {devices/lab_pin.sym} 120 40 0 0 {name=l45 lab=load2}
C {devices/lab_pin.sym} 120 60 0 0 {name=l46 lab=cascode_bias}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 200 100 0 0 {name=l48 lab=vss}
C {lowbq_gm_slice.sym} 500 0 0 0 {name=xslice3}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l49 lab=inp}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l50 lab=inn}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l52 lab=outn}
C {devices/lab_pin.sym} 420 0 0 0 {name=on1500 lab=en2}
C {devices/lab_pin.sym} 420 20 0 0 {name=l53 lab=ib}
C {devices/lab_pin.sym} 420 40 0 0 {name=l54 lab=load2}
C {devices/lab_pin.sym} 420 60 0 0 {name=l55 lab=cascode_bias}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 500 100 0 0 {name=l57 lab=vss}

T {Slice switches} 820 -420 0 0 0.3 0.3 {}
T {every slice stays biased; en1 and en2 steer its current in the slice} 820 -390 0 0 0.2 0.2 {}
T {and switch its load gates here, to vdd when the slice is off} 820 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M21 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 -300 880 -250 {lab=en1}
N 880 -250 880 -200 {lab=en1}
N 880 -250 850 -250 {lab=en1}
C {devices/lab_pin.sym} 850 -250 0 0 {name=l58 lab=en1}
N 920 -270 920 -250 {lab=en1b}
N 920 -250 920 -230 {lab=en1b}
N 920 -250 960 -250 {lab=en1b}
C {devices/lab_pin.sym} 960 -250 0 1 {name=l59 lab=en1b}
N 920 -330 920 -350 {lab=vdd}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l60 lab=vdd}
N 920 -300 950 -300 {lab=vdd}
C {devices/lab_pin.sym} 950 -300 0 1 {name=l61 lab=vdd}
N 920 -170 920 -150 {lab=vss}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l62 lab=vss}
N 920 -200 950 -200 {lab=vss}
C {devices/lab_pin.sym} 950 -200 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M23 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 -300 1080 -250 {lab=en2}
N 1080 -250 1080 -200 {lab=en2}
N 1080 -250 1050 -250 {lab=en2}
C {devices/lab_pin.sym} 1050 -250 0 0 {name=l64 lab=en2}
N 1120 -270 1120 -250 {lab=en2b}
N 1120 -250 1120 -230 {lab=en2b}
N 1120 -250 1160 -250 {lab=en2b}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l65 lab=en2b}
N 1120 -330 1120 -350 {lab=vdd}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=l66 lab=vdd}
N 1120 -300 1150 -300 {lab=vdd}
C {devices/lab_pin.sym} 1150 -300 0 1 {name=l67 lab=vdd}
N 1120 -170 1120 -150 {lab=vss}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l68 lab=vss}
N 1120 -200 1150 -200 {lab=vss}
C {devices/lab_pin.sym} 1150 -200 0 1 {name=l69 lab=vss}


C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 350 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 920 220 920 200 {lab=vdd}
C {devices/lab_pin.sym} 920 200 0 0 {name=l84 lab=vdd}
N 920 280 920 300 {lab=load1}
N 920 300 920 320 {lab=load1}
N 920 300 960 300 {lab=load1}
C {devices/lab_pin.sym} 960 300 0 1 {name=l85 lab=load1}
N 920 380 920 400 {lab=load_bias}
C {devices/lab_pin.sym} 920 400 0 0 {name=l86 lab=load_bias}
C {devices/lab_pin.sym} 880 250 0 0 {name=l87 lab=en1}
C {devices/lab_pin.sym} 880 350 0 0 {name=l88 lab=en1b}
C {devices/lab_pin.sym} 920 250 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 920 350 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=M31 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 350 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1120 220 1120 200 {lab=vdd}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l91 lab=vdd}
N 1120 280 1120 300 {lab=load2}
N 1120 300 1120 320 {lab=load2}
N 1120 300 1160 300 {lab=load2}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l92 lab=load2}
N 1120 380 1120 400 {lab=load_bias}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l93 lab=load_bias}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l94 lab=en2}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l95 lab=en2b}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l97 lab=vdd}
T {1/0.5 switches, 0.5/0.5 inverter nfets} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 350 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l124 lab=load1}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l125 lab=load_bias}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l126 lab=en1}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 350 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 320 0 1 {name=l128 lab=load2}
C {devices/lab_pin.sym} 1470 380 0 1 {name=l129 lab=load_bias}
C {devices/lab_pin.sym} 1430 350 0 0 {name=l130 lab=en2}
C {devices/lab_pin.sym} 1470 350 0 1 {name=l131 lab=vss}
T {M26 with M32, and M30 with M33, are transmission gates} 820 460 0 0 0.2 0.2 {}
T {load_bias sits near 0.8 V at ss, -40 C, where one pfet alone} 820 480 0 0 0.2 0.2 {}
T {leaves the fixed loads starved after power-up} 820 500 0 0 0.2 0.2 {}

T {Common-mode feedback} 1540 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M46 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=M47 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1/1 mirror: a small gate, so its pole} 1960 -310 0 0 0.2 0.2 {}
T {stays far above the crossover} 1960 -290 0 0 0.2 0.2 {}
N 1620 -330 1620 -350 {lab=vdd}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l98 lab=vdd}
N 1920 -330 1920 -350 {lab=vdd}
C {devices/lab_pin.sym} 1920 -350 0 0 {name=l99 lab=vdd}
N 1620 -300 1650 -300 {lab=vdd}
C {devices/lab_pin.sym} 1650 -300 0 1 {name=l100 lab=vdd}
N 1920 -300 1950 -300 {lab=vdd}
C {devices/lab_pin.sym} 1950 -300 0 1 {name=l101 lab=vdd}
N 1580 -300 1580 -250 {lab=mirror}
N 1580 -250 1620 -250 {lab=mirror}
N 1620 -270 1620 -250 {lab=mirror}
N 1620 -250 1850 -250 {lab=mirror}
N 1850 -250 1850 -300 {lab=mirror}
N 1850 -300 1880 -300 {lab=mirror}
N 1620 -250 1620 -160 {lab=mirror}
N 1620 -160 1620 -130 {lab=mirror}
N 1620 -160 1920 -160 {lab=mirror}
N 1920 -160 1920 -130 {lab=mirror}
C {devices/lab_pin.sym} 1770 -160 0 1 {name=l102 lab=mirror}

N 1920 -270 1920 -220 {lab=cmfb}
N 1730 -220 1920 -220 {lab=cmfb}
N 1920 -220 2030 -220 {lab=cmfb}
N 2030 -220 2150 -220 {lab=cmfb}
N 1730 -130 1730 -220 {lab=cmfb}
N 2030 -130 2030 -220 {lab=cmfb}
C {devices/lab_pin.sym} 2090 -220 0 1 {name=l103 lab=cmfb}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -100 0 0 {name=M40 L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 -100 0 1 {name=M41 L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=M42 L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 -100 0 1 {name=M43 L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1.5/8 lvt at ib/4 each: twice the slew of ib/8,} 1540 -60 0 0 0.2 0.2 {}
T {and 54 mV above saturation for the tails at ss, code 15} 1540 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l104 lab=senp}
C {devices/lab_pin.sym} 1770 -100 0 1 {name=l105 lab=vcm}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l106 lab=senn}
C {devices/lab_pin.sym} 2070 -100 0 1 {name=l107 lab=vcm}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1730 -100 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2030 -100 0 0 {name=l111 lab=vss}
N 1620 -70 1620 -50 {lab=dda_a}
N 1620 -50 1720 -50 {lab=dda_a}
N 1720 -50 1730 -50 {lab=dda_a}
N 1730 -50 1730 -70 {lab=dda_a}
N 1720 -50 1720 -30 {lab=dda_a}
C {devices/lab_pin.sym} 1670 -50 0 1 {name=l112 lab=dda_a}
N 1920 -70 1920 -50 {lab=dda_b}
N 1920 -50 2020 -50 {lab=dda_b}
N 2020 -50 2030 -50 {lab=dda_b}
N 2030 -50 2030 -70 {lab=dda_b}
N 2020 -50 2020 -30 {lab=dda_b}
C {devices/lab_pin.sym} 1970 -50 0 1 {name=l113 lab=dda_b}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M44 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M45 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/8 x2, ib/4 each} 1540 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l114 lab=ib}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l115 lab=ib}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l117 lab=vss}
N 1720 30 1720 50 {lab=vss}
C {devices/lab_pin.sym} 1720 50 0 0 {name=l118 lab=vss}
N 2020 30 2020 50 {lab=vss}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l119 lab=vss}

N 2150 -220 2150 -180 {lab=cmfb}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 -150 0 0 {name=R2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2130 -150 2100 -150 {lab=vss}
C {devices/lab_pin.sym} 2100 -150 0 0 {name=l120 lab=vss}
N 2150 -120 2150 -80 {lab=compensation}
N 2150 -80 2170 -80 {lab=compensation}
N 2170 -80 2220 -80 {lab=compensation}
N 2170 -80 2170 -50 {lab=compensation}
N 2220 -80 2220 -20 {lab=compensation}
N 2220 -20 2220 30 {lab=compensation}
N 2170 -20 2220 -20 {lab=compensation}
N 2170 10 2170 30 {lab=compensation}
N 2170 30 2220 30 {lab=compensation}
C {devices/lab_pin.sym} 2195 -80 0 1 {name=l121 lab=compensation}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -20 0 0 {name=M48 L=10 W=20 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2130 -20 0 0 {name=l122 lab=comp_ref}
T {M48 about 15 pF in accumulation, gate at comp_ref, well at the node} 2000 80 0 0 0.2 0.2 {}
T {R2 (9 kOhm) plus the 1/gm of M51 (near 65 kOhm) set the zero} 2000 100 0 0 0.2 0.2 {}
T {comp_ref is a load unit's diode to vdd, so the load gates follow vdd} 2000 120 0 0 0.2 0.2 {}
T {above the loop bandwidth and the outputs reject the supply.} 2000 140 0 0 0.2 0.2 {}
T {comp_ref sits at the load gate's own voltage, so the capacitor} 2000 160 0 0 0.2 0.2 {}
T {starts charged near its working point at power-up, and M52 (ib/4)} 2000 180 0 0 0.2 0.2 {}
T {bounds what it takes while the loop slews after an overload} 2000 200 0 0 0.2 0.2 {}

T {Compensation reference} 2340 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=M51 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one load unit as a diode} 2460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M52 L=4 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 tail units, ib/4} 2460 -160 0 0 0.2 0.2 {}
N 2420 -330 2420 -350 {lab=vdd}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l140 lab=vdd}
N 2420 -300 2450 -300 {lab=vdd}
C {devices/lab_pin.sym} 2450 -300 0 1 {name=l141 lab=vdd}
N 2380 -300 2380 -250 {lab=comp_ref}
N 2380 -250 2420 -250 {lab=comp_ref}
N 2420 -270 2420 -250 {lab=comp_ref}
N 2420 -250 2420 -180 {lab=comp_ref}
C {devices/lab_pin.sym} 2420 -215 0 1 {name=l142 lab=comp_ref}
N 2380 -150 2350 -150 {lab=ib}
C {devices/lab_pin.sym} 2350 -150 0 0 {name=l143 lab=ib}
N 2420 -150 2450 -150 {lab=vss}
C {devices/lab_pin.sym} 2450 -150 0 1 {name=l144 lab=vss}
N 2420 -120 2420 -100 {lab=vss}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l145 lab=vss}
