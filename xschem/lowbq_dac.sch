v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lowbq_dac.sch  range and trim bias DAC} 0 -760 0 0 0.4 0.4 {}
T {I_ib = I_unit (B + code) K_rng with B = 14 and K = 6} 0 -710 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=rng}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -300 -480 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -300 -440 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -300 -400 0 0 {name=p6 lab=trim3}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=ib1}
C {devices/opin.sym} -300 -320 0 0 {name=p8 lab=ib2}
C {devices/opin.sym} -300 -280 0 0 {name=p9 lab=ib3}
C {devices/opin.sym} -300 -240 0 0 {name=p10 lab=ib4}
C {devices/iopin.sym} -300 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p12 lab=vss}
T {Reference} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -450 0 0 {name=MR1[21:0] L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=MR2[109:0] L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l5 lab=nrange}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -450 0 0 {name=MSR L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l10 lab=nrange}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l11 lab=rngb}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l12 lab=vss}
T {22 units take iref, so a leg unit carries 10 uA / 22} 0 -600 0 0 0.2 0.2 {}
T {K set by the count of MR2, 22 (K - 1)} 0 -580 0 0 0.2 0.2 {}
T {rng = 0 adds MR2 for 1/6 of the unit current} 0 -560 0 0 0.2 0.2 {}
T {Measured K is 5.8 because the legs sit at higher Vds than the diode at rng = 0} 0 -540 0 0 0.2 0.2 {}
T {8.3 uA in MSR, drop under 10 mV} 480 -390 0 0 0.2 0.2 {}
T {Unit legs} 700 -640 0 0 0.3 0.3 {}
T {Every nfet mirror unit is W/L = 2/8, repeated as instances} 700 -600 0 0 0.2 0.2 {}
T {sigma(Vt) 0.84 mV per unit, worst DNL 0.15 LSB in 40 mismatch runs} 700 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MB[13:0] L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l16 lab=vss}
T {B set by the count of MB} 640 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MU0 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l17 lab=leg0}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l19 lab=iref}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MU1[1:0] L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l21 lab=leg1}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=MU2[3:0] L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l25 lab=leg2}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l27 lab=iref}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=MU3[7:0] L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l29 lab=leg3}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l31 lab=iref}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l32 lab=vss}
T {trim legs 1, 2, 4, 8 units} 900 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MS0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l34 lab=leg0}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l35 lab=en0}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l38 lab=leg1}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l39 lab=en1}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l42 lab=leg2}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l43 lab=en2}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l45 lab=pbias}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l46 lab=leg3}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l47 lab=en3}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l48 lab=vss}
T {L = 0.5 switches leak under 0.01 LSB at 125 C} 900 -480 0 0 0.2 0.2 {}
T {Fan-out} 1800 -640 0 0 0.3 0.3 {}
T {Scale set by W of MPD, I_ib near 5.0 uA x 16.1 / W} 1800 -600 0 0 0.2 0.2 {}
T {pfet_01v8_lvt leaves pbias at 0.6 V at ss, 1.7 V} 1800 -580 0 0 0.2 0.2 {}
T {W/L 16/16, mean output spread 0.6 % at rng = 0} 1800 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MPD[1:0] L=16 W=16.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l50 lab=pbias}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l51 lab=pbias}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l52 lab=vdd}
T {two diodes, each output half the leg sum} 1760 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=MP1 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l54 lab=ib1}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l55 lab=pbias}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=MP2 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l58 lab=ib2}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l59 lab=pbias}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=MP3 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l62 lab=ib3}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l63 lab=pbias}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -400 0 0 {name=MP4 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l66 lab=ib4}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l67 lab=pbias}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l68 lab=vdd}
T {Switch drive} 0 -100 0 0 0.3 0.3 {}
T {static inverters, pfet 1/0.5 and nfet 0.5/0.5} 0 -70 0 0 0.2 0.2 {}
T {two per trim bit so a high bit turns its leg on} 300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPR L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 120 30 0 1 {name=l70 lab=rngb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l71 lab=rng}
C {devices/lab_pin.sym} 120 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNR L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l73 lab=rngb}
C {devices/lab_pin.sym} 120 130 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 80 100 0 0 {name=l75 lab=rng}
C {devices/lab_pin.sym} 120 100 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPA0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l78 lab=trim0b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l79 lab=trim0}
C {devices/lab_pin.sym} 320 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNA0 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l81 lab=trim0b}
C {devices/lab_pin.sym} 320 130 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l83 lab=trim0}
C {devices/lab_pin.sym} 320 100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPB0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l86 lab=en0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l87 lab=trim0b}
C {devices/lab_pin.sym} 520 0 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNB0 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l89 lab=en0}
C {devices/lab_pin.sym} 520 130 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 480 100 0 0 {name=l91 lab=trim0b}
C {devices/lab_pin.sym} 520 100 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPA1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l94 lab=trim1b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l95 lab=trim1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNA1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l97 lab=trim1b}
C {devices/lab_pin.sym} 720 130 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l99 lab=trim1}
C {devices/lab_pin.sym} 720 100 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPB1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l102 lab=en1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l103 lab=trim1b}
C {devices/lab_pin.sym} 920 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNB1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l105 lab=en1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=l107 lab=trim1b}
C {devices/lab_pin.sym} 920 100 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPA2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l110 lab=trim2b}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l111 lab=trim2}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNA2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l113 lab=trim2b}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l115 lab=trim2}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPB2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l118 lab=en2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l119 lab=trim2b}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MNB2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l121 lab=en2}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l123 lab=trim2b}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPA3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l126 lab=trim3b}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l127 lab=trim3}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNA3 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l129 lab=trim3b}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l131 lab=trim3}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPB3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l134 lab=en3}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l135 lab=trim3b}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNB3 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l137 lab=en3}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l139 lab=trim3b}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l140 lab=vss}
