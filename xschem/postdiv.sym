v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ck dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=rst_n dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=d2 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=d4 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=d8 dir=out}
P 4 5 -100 -40 100 -40 100 80 -100 80 -100 -40 {}
L 4 -40 -60 -40 -40 {}
T {vdd} -36 -36 0 0 0.15 0.15 {}
L 4 40 100 40 80 {}
T {vss} 44 66 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {ck} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {rst_n} -95 14 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
T {d2} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {d4} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {d8} 95 34 0 1 0.15 0.15 {}
T {@symname} -60 -36 0 0 0.2 0.2 {}
T {@name} -60 64 0 0 0.2 0.2 {}
