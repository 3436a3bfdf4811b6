v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en_b dir=in}
B 5 77.5 37.5 82.5 42.5 {name=vt dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
P 4 5 -60 -60 60 -60 60 80 -60 80 -60 -60 {}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.12 0.12 {}
L 4 -80 40 -60 40 {}
T {en} -55 34 0 0 0.12 0.12 {}
L 4 -80 -40 -60 -40 {}
T {en_b} -55 -46 0 0 0.12 0.12 {}
L 4 60 40 80 40 {}
T {vt} 55 34 0 1 0.12 0.12 {}
L 4 60 -40 80 -40 {}
T {vdd} 55 -46 0 1 0.12 0.12 {}
L 4 60 60 80 60 {}
T {vss} 55 54 0 1 0.12 0.12 {}
L 4 -25 -20 -25 20 {}
L 4 -25 -20 15 0 {}
L 4 -25 20 15 0 {}
A 4 20 0 5 0 360 {}
T {@symname} -60 85 0 0 0.16 0.16 {}
T {@name} -60 -80 0 0 0.16 0.16 {}
