v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 80 {}
T {@symname} -55 85 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.12 0.12 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=in}
L 4 -80 40 -60 40 {}
T {vbp} -55 34 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=dco_en dir=in}
L 4 -80 60 -60 60 {}
T {dco_en} -55 54 0 0 0.12 0.12 {}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=inout}
L 4 80 0 60 0 {}
T {outp} 55 -6 0 1 0.12 0.12 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=inout}
L 4 80 20 60 20 {}
T {outn} 55 14 0 1 0.12 0.12 {}
B 5 77.5 37.5 82.5 42.5 {name=ck_div dir=out}
L 4 80 40 60 40 {}
T {ck_div} 55 34 0 1 0.12 0.12 {}
B 5 77.5 57.5 82.5 62.5 {name=ck_post dir=out}
L 4 80 60 60 60 {}
T {ck_post} 55 54 0 1 0.12 0.12 {}
