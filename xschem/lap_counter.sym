v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 260 {}
T {@symname} -75 265 0 0 0.2 0.2 {}
T {@name} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 4 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.12 0.12 {}
B 5 97.5 -2.5 102.5 2.5 {name=c0 dir=out}
L 4 100 0 80 0 {}
T {c0} 75 -6 0 1 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=c1 dir=out}
L 4 100 20 80 20 {}
T {c1} 75 14 0 1 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=c2 dir=out}
L 4 100 40 80 40 {}
T {c2} 75 34 0 1 0.12 0.12 {}
B 5 97.5 57.5 102.5 62.5 {name=c3 dir=out}
L 4 100 60 80 60 {}
T {c3} 75 54 0 1 0.12 0.12 {}
B 5 97.5 77.5 102.5 82.5 {name=c4 dir=out}
L 4 100 80 80 80 {}
T {c4} 75 74 0 1 0.12 0.12 {}
B 5 97.5 97.5 102.5 102.5 {name=c5 dir=out}
L 4 100 100 80 100 {}
T {c5} 75 94 0 1 0.12 0.12 {}
B 5 97.5 117.5 102.5 122.5 {name=c6 dir=out}
L 4 100 120 80 120 {}
T {c6} 75 114 0 1 0.12 0.12 {}
B 5 97.5 137.5 102.5 142.5 {name=c7 dir=out}
L 4 100 140 80 140 {}
T {c7} 75 134 0 1 0.12 0.12 {}
B 5 97.5 157.5 102.5 162.5 {name=c8 dir=out}
L 4 100 160 80 160 {}
T {c8} 75 154 0 1 0.12 0.12 {}
B 5 97.5 177.5 102.5 182.5 {name=c9 dir=out}
L 4 100 180 80 180 {}
T {c9} 75 174 0 1 0.12 0.12 {}
B 5 97.5 197.5 102.5 202.5 {name=c10 dir=out}
L 4 100 200 80 200 {}
T {c10} 75 194 0 1 0.12 0.12 {}
B 5 97.5 217.5 102.5 222.5 {name=c11 dir=out}
L 4 100 220 80 220 {}
T {c11} 75 214 0 1 0.12 0.12 {}
