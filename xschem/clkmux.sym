v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
B 5 37.5 237.5 42.5 242.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref_clk dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=d2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=d4 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=d8 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=sel dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=div0 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=div1 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=rst_n dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=init_n dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=clr_ref dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 117.5 17.5 122.5 22.5 {name=alive dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ref_on dir=out}
B 5 117.5 57.5 122.5 62.5 {name=pll_on dir=out}
P 4 5 -100 -40 100 -40 100 220 -100 220 -100 -40 {}
L 4 -40 -60 -40 -40 {}
T {vdd} -36 -36 0 0 0.15 0.15 {}
L 4 40 240 40 220 {}
T {vss} 44 206 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {ref_clk} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {d2} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {d4} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {d8} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {sel} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {div0} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {div1} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
T {rst_n} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
T {init_n} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
T {clr_ref} -95 174 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
T {out} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {alive} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {ref_on} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {pll_on} 95 54 0 1 0.15 0.15 {}
T {@symname} -60 -36 0 0 0.2 0.2 {}
T {@name} -60 204 0 0 0.2 0.2 {}
