v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 140 {}
T {@symname} -55 145 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.12 0.12 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=c0 dir=in}
L 4 -80 40 -60 40 {}
T {c0} -55 34 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=c1 dir=in}
L 4 -80 60 -60 60 {}
T {c1} -55 54 0 0 0.12 0.12 {}
B 5 -82.5 77.5 -77.5 82.5 {name=c2 dir=in}
L 4 -80 80 -60 80 {}
T {c2} -55 74 0 0 0.12 0.12 {}
B 5 -82.5 97.5 -77.5 102.5 {name=c3 dir=in}
L 4 -80 100 -60 100 {}
T {c3} -55 94 0 0 0.12 0.12 {}
B 5 -82.5 117.5 -77.5 122.5 {name=c4 dir=in}
L 4 -80 120 -60 120 {}
T {c4} -55 114 0 0 0.12 0.12 {}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=inout}
L 4 80 0 60 0 {}
T {outp} 55 -6 0 1 0.12 0.12 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=inout}
L 4 80 20 60 20 {}
T {outn} 55 14 0 1 0.12 0.12 {}
