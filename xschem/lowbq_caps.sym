v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=c1p dir=inout}
L 4 -80 -40 -60 -40 {}
T {c1p} -55 -45 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=c1n dir=inout}
L 4 -80 -20 -60 -20 {}
T {c1n} -55 -25 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=c2p dir=inout}
L 4 60 -40 80 -40 {}
T {c2p} 25 -45 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=c2n dir=inout}
L 4 60 -20 80 -20 {}
T {c2n} 25 -25 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 0 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.25 0.25 {}
