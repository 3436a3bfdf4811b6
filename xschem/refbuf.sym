v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref_in dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=ref_clk dir=out}
P 4 5 -100 -40 100 -40 100 60 -100 60 -100 -40 {}
L 4 -40 -60 -40 -40 {}
T {vdd} -36 -36 0 0 0.15 0.15 {}
L 4 40 80 40 60 {}
T {vss} 44 46 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {ref_in} -95 -6 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
T {ref_clk} 95 -6 0 1 0.15 0.15 {}
T {@symname} -60 -36 0 0 0.2 0.2 {}
T {@name} -60 44 0 0 0.2 0.2 {}
