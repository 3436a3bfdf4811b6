v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
T {a} -55 -26 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {b} -55 14 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
T {y} 55 -6 0 1 0.12 0.12 {}
L 4 60 -40 80 -40 {}
T {vdd} 55 -46 0 1 0.12 0.12 {}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.12 0.12 {}
L 4 -30 -25 -30 25 {}
L 4 -30 -25 0 -25 {}
L 4 -30 25 0 25 {}
A 4 0 0 25 270 180 {}
A 4 30 0 5 0 360 {}
T {@symname} -60 65 0 0 0.16 0.16 {}
T {@name} -60 -80 0 0 0.16 0.16 {}
