v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=s dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=f dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=clr dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=sf dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ff dir=out}
B 4 -60 -20 60 100 {}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
T {s} -55 34 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
T {f} -55 54 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
T {clr} -55 74 0 0 0.12 0.12 {}
L 4 80 0 60 0 {}
T {sf} 55 -6 0 1 0.12 0.12 {}
L 4 80 20 60 20 {}
T {ff} 55 14 0 1 0.12 0.12 {}
T {@symname} -55 105 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
