v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lowbq_caps.sch  integrating and balancing MIM capacitors} 0 -560 0 0 0.4 0.4 {}
T {C1 and C2 in 20 x 20 um units of 0.815 pF, so C2/C1 = 24/12 exactly} 0 -510 0 0 0.25 0.25 {}
T {Each floating cap is two halves, top plates on opposite sides, to balance the bottom-plate load} 0 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=c1p}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=c1n}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=c2p}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=c2n}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=vss}
T {C1} 200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C1A model=cap_mim_m3_1 W=20 L=20 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 lab=c1p}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 lab=c1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=C1B model=cap_mim_m3_1 W=20 L=20 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l3 lab=c1n}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l4 lab=c1p}
T {9.78 pF, 12 units} 200 -230 0 0 0.2 0.2 {}
T {C2 = 2 C1} 460 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -300 0 0 {name=C2A model=cap_mim_m3_1 W=20 L=20 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l5 lab=c2p}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l6 lab=c2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -300 0 0 {name=C2B model=cap_mim_m3_1 W=20 L=20 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l7 lab=c2n}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l8 lab=c2p}
T {19.56 pF, 24 units} 460 -230 0 0 0.2 0.2 {}
T {Output balance} 720 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C3P model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l9 lab=c2p}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=C3N model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -330 0 0 {name=l11 lab=c2n}
C {devices/lab_pin.sym} 840 -270 0 0 {name=l12 lab=vss}
T {V1 carries three cell outputs with their Miller caps and two cell inputs, which outweigh the 2 pF output load} 720 -230 0 0 0.2 0.2 {}
T {One unit per side on the output restores C2/C1 = 2 in differential mode (gain at f0 -3.0 dB at tt)} 720 -210 0 0 0.2 0.2 {}
