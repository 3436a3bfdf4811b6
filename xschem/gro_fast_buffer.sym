v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.12 0.12 {}
L 4 -80 -20 -60 -20 {}
T {vdd} -55 -26 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.12 0.12 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
T {@symname} -60 45 0 0 0.16 0.16 {}
T {@name} -60 -60 0 0 0.16 0.16 {}
