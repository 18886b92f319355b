v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------
* lowbq_gm.sym  transconductor cell symbol
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inp dir=in}
L 4 -80 -80 -60 -80 {}
T {inp} -55 -85 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inn dir=in}
L 4 -80 -60 -60 -60 {}
T {inn} -55 -65 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=outp dir=out}
L 4 60 -60 80 -60 {}
T {outp} 55 -65 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=outn dir=out}
L 4 60 -40 80 -40 {}
T {outn} 55 -45 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=senp dir=in}
L 4 -80 -20 -60 -20 {}
T {senp} -55 -25 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=senn dir=in}
L 4 -80 0 -60 0 {}
T {senn} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=in}
L 4 -80 20 -60 20 {}
T {vcm} -55 15 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=cmfb dir=inout}
L 4 60 20 80 20 {}
T {cmfb} 55 15 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ib dir=in}
L 4 -80 40 -60 40 {}
T {ib} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=en1 dir=in}
L 4 -80 60 -60 60 {}
T {en1} -55 55 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=en2 dir=in}
L 4 -80 80 -60 80 {}
T {en2} -55 75 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} -10 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} -10 82 0 0 0.2 0.2 {}
T {@symname} 10 105 0 0 0.2 0.2 {}
T {@name} 10 -120 0 0 0.2 0.2 {}
