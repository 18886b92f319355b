v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iref dir=in}
L 4 -100 -70 -80 -70 {}
T {iref} -75 -75 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rng dir=in}
L 4 -100 -50 -80 -50 {}
T {rng} -75 -55 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rng1 dir=in}
L 4 -100 -30 -80 -30 {}
T {rng1} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tune dir=in}
L 4 -100 -10 -80 -10 {}
T {tune} -75 -15 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim0 dir=in}
L 4 -100 10 -80 10 {}
T {trim0} -75 5 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=trim1 dir=in}
L 4 -100 30 -80 30 {}
T {trim1} -75 25 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=trim2 dir=in}
L 4 -100 50 -80 50 {}
T {trim2} -75 45 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=trim3 dir=in}
L 4 -100 70 -80 70 {}
T {trim3} -75 65 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ib1 dir=out}
L 4 80 -50 100 -50 {}
T {ib1} 50 -55 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ib2 dir=out}
L 4 80 -30 100 -30 {}
T {ib2} 50 -35 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ib3 dir=out}
L 4 80 -10 100 -10 {}
T {ib3} 50 -15 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=ib4 dir=out}
L 4 80 10 100 10 {}
T {ib4} 50 5 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=en1 dir=out}
L 4 80 30 100 30 {}
T {en1} 50 25 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=en2 dir=out}
L 4 80 50 100 50 {}
T {en2} 50 45 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -28 -5 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.25 0.25 {}
