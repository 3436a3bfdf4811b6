v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 500 {}
T {@symname} -75 505 0 0 0.2 0.2 {}
T {@name} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=tdc_en dir=in}
L 4 -100 40 -80 40 {}
T {tdc_en} -75 34 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim dir=in}
L 4 -100 60 -80 60 {}
T {trim} -75 54 0 0 0.12 0.12 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ref_clk dir=in}
L 4 -100 80 -80 80 {}
T {ref_clk} -75 74 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=fb_clk dir=in}
L 4 -100 100 -80 100 {}
T {fb_clk} -75 94 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=q00 dir=in}
L 4 -100 120 -80 120 {}
T {q00} -75 114 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=q01 dir=in}
L 4 -100 140 -80 140 {}
T {q01} -75 134 0 0 0.12 0.12 {}
B 5 -102.5 157.5 -97.5 162.5 {name=q02 dir=in}
L 4 -100 160 -80 160 {}
T {q02} -75 154 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=q10 dir=in}
L 4 -100 180 -80 180 {}
T {q10} -75 174 0 0 0.12 0.12 {}
B 5 -102.5 197.5 -97.5 202.5 {name=q11 dir=in}
L 4 -100 200 -80 200 {}
T {q11} -75 194 0 0 0.12 0.12 {}
B 5 -102.5 217.5 -97.5 222.5 {name=q12 dir=in}
L 4 -100 220 -80 220 {}
T {q12} -75 214 0 0 0.12 0.12 {}
B 5 -102.5 237.5 -97.5 242.5 {name=q20 dir=in}
L 4 -100 240 -80 240 {}
T {q20} -75 234 0 0 0.12 0.12 {}
B 5 -102.5 257.5 -97.5 262.5 {name=q21 dir=in}
L 4 -100 260 -80 260 {}
T {q21} -75 254 0 0 0.12 0.12 {}
B 5 -102.5 277.5 -97.5 282.5 {name=q22 dir=in}
L 4 -100 280 -80 280 {}
T {q22} -75 274 0 0 0.12 0.12 {}
B 5 -102.5 297.5 -97.5 302.5 {name=qb00 dir=in}
L 4 -100 300 -80 300 {}
T {qb00} -75 294 0 0 0.12 0.12 {}
B 5 -102.5 317.5 -97.5 322.5 {name=qb01 dir=in}
L 4 -100 320 -80 320 {}
T {qb01} -75 314 0 0 0.12 0.12 {}
B 5 -102.5 337.5 -97.5 342.5 {name=qb02 dir=in}
L 4 -100 340 -80 340 {}
T {qb02} -75 334 0 0 0.12 0.12 {}
B 5 -102.5 357.5 -97.5 362.5 {name=qb10 dir=in}
L 4 -100 360 -80 360 {}
T {qb10} -75 354 0 0 0.12 0.12 {}
B 5 -102.5 377.5 -97.5 382.5 {name=qb11 dir=in}
L 4 -100 380 -80 380 {}
T {qb11} -75 374 0 0 0.12 0.12 {}
B 5 -102.5 397.5 -97.5 402.5 {name=qb12 dir=in}
L 4 -100 400 -80 400 {}
T {qb12} -75 394 0 0 0.12 0.12 {}
B 5 -102.5 417.5 -97.5 422.5 {name=qb20 dir=in}
L 4 -100 420 -80 420 {}
T {qb20} -75 414 0 0 0.12 0.12 {}
B 5 -102.5 437.5 -97.5 442.5 {name=qb21 dir=in}
L 4 -100 440 -80 440 {}
T {qb21} -75 434 0 0 0.12 0.12 {}
B 5 -102.5 457.5 -97.5 462.5 {name=qb22 dir=in}
L 4 -100 460 -80 460 {}
T {qb22} -75 454 0 0 0.12 0.12 {}
B 5 97.5 -2.5 102.5 2.5 {name=en_s dir=out}
L 4 100 0 80 0 {}
T {en_s} 75 -6 0 1 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=en_s_b dir=out}
L 4 100 20 80 20 {}
T {en_s_b} 75 14 0 1 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=en_f dir=out}
L 4 100 40 80 40 {}
T {en_f} 75 34 0 1 0.12 0.12 {}
B 5 97.5 57.5 102.5 62.5 {name=en_f_b dir=out}
L 4 100 60 80 60 {}
T {en_f_b} 75 54 0 1 0.12 0.12 {}
B 5 97.5 77.5 102.5 82.5 {name=sign dir=out}
L 4 100 80 80 80 {}
T {sign} 75 74 0 1 0.12 0.12 {}
B 5 97.5 97.5 102.5 102.5 {name=done dir=out}
L 4 100 100 80 100 {}
T {done} 75 94 0 1 0.12 0.12 {}
B 5 97.5 117.5 102.5 122.5 {name=p0 dir=out}
L 4 100 120 80 120 {}
T {p0} 75 114 0 1 0.12 0.12 {}
B 5 97.5 137.5 102.5 142.5 {name=p1 dir=out}
L 4 100 140 80 140 {}
T {p1} 75 134 0 1 0.12 0.12 {}
B 5 97.5 157.5 102.5 162.5 {name=p2 dir=out}
L 4 100 160 80 160 {}
T {p2} 75 154 0 1 0.12 0.12 {}
B 5 97.5 177.5 102.5 182.5 {name=p3 dir=out}
L 4 100 180 80 180 {}
T {p3} 75 174 0 1 0.12 0.12 {}
B 5 97.5 197.5 102.5 202.5 {name=p4 dir=out}
L 4 100 200 80 200 {}
T {p4} 75 194 0 1 0.12 0.12 {}
B 5 97.5 217.5 102.5 222.5 {name=p5 dir=out}
L 4 100 220 80 220 {}
T {p5} 75 214 0 1 0.12 0.12 {}
B 5 97.5 237.5 102.5 242.5 {name=p6 dir=out}
L 4 100 240 80 240 {}
T {p6} 75 234 0 1 0.12 0.12 {}
B 5 97.5 257.5 102.5 262.5 {name=p7 dir=out}
L 4 100 260 80 260 {}
T {p7} 75 254 0 1 0.12 0.12 {}
B 5 97.5 277.5 102.5 282.5 {name=p8 dir=out}
L 4 100 280 80 280 {}
T {p8} 75 274 0 1 0.12 0.12 {}
