v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=en_b dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=b0 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=b1 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=t0 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=t1 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=t2 dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=t3 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=t4 dir=in}
B 5 -82.5 237.5 -77.5 242.5 {name=t5 dir=in}
B 5 -82.5 257.5 -77.5 262.5 {name=t6 dir=in}
B 5 -82.5 277.5 -77.5 282.5 {name=t7 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q0 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=q1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=q2 dir=out}
P 4 5 -60 -20 60 -20 60 300 -60 300 -60 -20 {}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
T {vbn} -55 34 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
T {en} -55 54 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
T {en_b} -55 74 0 0 0.12 0.12 {}
L 4 -80 100 -60 100 {}
T {b0} -55 94 0 0 0.12 0.12 {}
L 4 -80 120 -60 120 {}
T {b1} -55 114 0 0 0.12 0.12 {}
L 4 -80 140 -60 140 {}
T {t0} -55 134 0 0 0.12 0.12 {}
L 4 -80 160 -60 160 {}
T {t1} -55 154 0 0 0.12 0.12 {}
L 4 -80 180 -60 180 {}
T {t2} -55 174 0 0 0.12 0.12 {}
L 4 -80 200 -60 200 {}
T {t3} -55 194 0 0 0.12 0.12 {}
L 4 -80 220 -60 220 {}
T {t4} -55 214 0 0 0.12 0.12 {}
L 4 -80 240 -60 240 {}
T {t5} -55 234 0 0 0.12 0.12 {}
L 4 -80 260 -60 260 {}
T {t6} -55 254 0 0 0.12 0.12 {}
L 4 -80 280 -60 280 {}
T {t7} -55 274 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
T {q0} 55 -6 0 1 0.12 0.12 {}
L 4 60 20 80 20 {}
T {q1} 55 14 0 1 0.12 0.12 {}
L 4 60 40 80 40 {}
T {q2} 55 34 0 1 0.12 0.12 {}
T {@symname} -60 305 0 0 0.16 0.16 {}
T {@name} -60 -40 0 0 0.16 0.16 {}
