v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lowbq_caps.sch  integrating, common-mode and balancing MIM capacitors} 0 -560 0 0 0.4 0.4 {}
T {Every capacitor is made of 19.8 x 19.8 um units of 0.799 pF} 0 -510 0 0 0.25 0.25 {}
T {Each floating cap is two halves, top plates on opposite sides, to balance the bottom-plate load} 0 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=c1p}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=c1n}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=c2p}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=c2n}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=vss}
T {C1} 200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C1A model=cap_mim_m3_1 W=19.8 L=19.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 lab=c1p}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 lab=c1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=C1B model=cap_mim_m3_1 W=19.8 L=19.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l3 lab=c1n}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l4 lab=c1p}
T {6.52 pF, 8 units} 200 -230 0 0 0.2 0.2 {}
T {V1 common mode} 460 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -300 0 0 {name=C4P model=cap_mim_m3_1 W=19.8 L=19.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l13 lab=c1p}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -300 0 0 {name=C4N model=cap_mim_m3_1 W=19.8 L=19.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l15 lab=c1n}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l16 lab=vss}
T {4 units per side} 460 -230 0 0 0.2 0.2 {}
T {V1 carries three cells' loads, so it needs about the output's} 460 -210 0 0 0.2 0.2 {}
T {common-mode capacitance for the same loop crossover} 460 -190 0 0 0.2 0.2 {}
T {they add 1.63 pF to C1 in differential mode} 460 -170 0 0 0.2 0.2 {}
T {C2} 720 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C2A model=cap_mim_m3_1 W=19.8 L=19.8 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l5 lab=c2p}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l6 lab=c2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=C2B model=cap_mim_m3_1 W=19.8 L=19.8 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 840 -330 0 0 {name=l7 lab=c2n}
C {devices/lab_pin.sym} 840 -270 0 0 {name=l8 lab=c2p}
T {16.3 pF, 20 units} 720 -230 0 0 0.2 0.2 {}
T {with the output load, twice the V1 capacitance} 720 -210 0 0 0.2 0.2 {}
T {Output balance} 980 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -300 0 0 {name=C3P model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l9 lab=c2p}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=C3N model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l11 lab=c2n}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l12 lab=vss}
T {One unit per side sets the gain at f0 near -3.0 dB} 980 -230 0 0 0.2 0.2 {}
