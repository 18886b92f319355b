v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xtune"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iref dir=in}
L 4 -100 -70 -80 -70 {}
T {iref} -75 -75 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=tune dir=in}
L 4 -100 -50 -80 -50 {}
T {tune} -75 -55 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim0 dir=in}
L 4 -100 -30 -80 -30 {}
T {trim0} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim1 dir=in}
L 4 -100 -10 -80 -10 {}
T {trim1} -75 -15 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim2 dir=in}
L 4 -100 10 -80 10 {}
T {trim2} -75 5 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=trim3 dir=in}
L 4 -100 30 -80 30 {}
T {trim3} -75 25 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ibias dir=out}
L 4 80 0 100 0 {}
T {ibias} 40 -5 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vcm dir=in}
L 4 -100 50 -80 50 {}
T {vcm} -75 45 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 -110 0 -90 {}
T {vdd} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 0 110 0 90 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {@symname} -30 -15 0 0 0.2 0.2 {}
T {@name} -40 -110 0 0 0.25 0.25 {}
