v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 40 {}
T {@symname} -55 45 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.12 0.12 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.12 0.12 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbp dir=out}
L 4 80 0 60 0 {}
T {vbp} 55 -6 0 1 0.12 0.12 {}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=out}
L 4 80 20 60 20 {}
T {vbn} 55 14 0 1 0.12 0.12 {}
