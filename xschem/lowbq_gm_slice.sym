v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------
* lowbq_gm_slice.sym  transconductor slice symbol
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xslice0"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -65 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 4 -80 -40 -60 -40 {}
T {inn} -55 -45 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
L 4 60 -40 80 -40 {}
T {outp} 55 -45 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
L 4 60 -20 80 -20 {}
T {outn} 55 -25 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=tail_gate dir=in}
L 4 -80 20 -60 20 {}
T {tail_gate} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=load_gate dir=in}
L 4 -80 40 -60 40 {}
T {load_gate} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cascode_gate dir=in}
L 4 -80 60 -60 60 {}
T {cascode_gate} -55 55 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=on dir=in}
L 4 -80 0 -60 0 {}
T {on} -55 -5 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} -10 -78 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} -10 82 0 0 0.2 0.2 {}
T {@symname} 10 105 0 0 0.2 0.2 {}
T {@name} 10 -100 0 0 0.2 0.2 {}
