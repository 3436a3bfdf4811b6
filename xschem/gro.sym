v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 300 {}
T {@symname} -75 305 0 0 0.2 0.2 {}
T {@name} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
L 4 -100 40 -80 40 {}
T {vbn} -75 34 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
L 4 -100 60 -80 60 {}
T {en} -75 54 0 0 0.12 0.12 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en_b dir=in}
L 4 -100 80 -80 80 {}
T {en_b} -75 74 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=boost dir=in}
L 4 -100 100 -80 100 {}
T {boost} -75 94 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=t0 dir=in}
L 4 -100 120 -80 120 {}
T {t0} -75 114 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=t1 dir=in}
L 4 -100 140 -80 140 {}
T {t1} -75 134 0 0 0.12 0.12 {}
B 5 -102.5 157.5 -97.5 162.5 {name=t2 dir=in}
L 4 -100 160 -80 160 {}
T {t2} -75 154 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=t3 dir=in}
L 4 -100 180 -80 180 {}
T {t3} -75 174 0 0 0.12 0.12 {}
B 5 -102.5 197.5 -97.5 202.5 {name=t4 dir=in}
L 4 -100 200 -80 200 {}
T {t4} -75 194 0 0 0.12 0.12 {}
B 5 -102.5 217.5 -97.5 222.5 {name=t5 dir=in}
L 4 -100 220 -80 220 {}
T {t5} -75 214 0 0 0.12 0.12 {}
B 5 -102.5 237.5 -97.5 242.5 {name=t6 dir=in}
L 4 -100 240 -80 240 {}
T {t6} -75 234 0 0 0.12 0.12 {}
B 5 -102.5 257.5 -97.5 262.5 {name=t7 dir=in}
L 4 -100 260 -80 260 {}
T {t7} -75 254 0 0 0.12 0.12 {}
B 5 97.5 -2.5 102.5 2.5 {name=q0 dir=out}
L 4 100 0 80 0 {}
T {q0} 75 -6 0 1 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=q1 dir=out}
L 4 100 20 80 20 {}
T {q1} 75 14 0 1 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=q2 dir=out}
L 4 100 40 80 40 {}
T {q2} 75 34 0 1 0.12 0.12 {}
