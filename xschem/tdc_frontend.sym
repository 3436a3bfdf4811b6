v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=tdc_en dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=trim dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=ref_clk dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=fb_clk dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=q00 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=q01 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=q02 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=q10 dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=q11 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=q12 dir=in}
B 5 -82.5 237.5 -77.5 242.5 {name=q20 dir=in}
B 5 -82.5 257.5 -77.5 262.5 {name=q21 dir=in}
B 5 -82.5 277.5 -77.5 282.5 {name=q22 dir=in}
B 5 -82.5 297.5 -77.5 302.5 {name=qb00 dir=in}
B 5 -82.5 317.5 -77.5 322.5 {name=qb01 dir=in}
B 5 -82.5 337.5 -77.5 342.5 {name=qb02 dir=in}
B 5 -82.5 357.5 -77.5 362.5 {name=qb10 dir=in}
B 5 -82.5 377.5 -77.5 382.5 {name=qb11 dir=in}
B 5 -82.5 397.5 -77.5 402.5 {name=qb12 dir=in}
B 5 -82.5 417.5 -77.5 422.5 {name=qb20 dir=in}
B 5 -82.5 437.5 -77.5 442.5 {name=qb21 dir=in}
B 5 -82.5 457.5 -77.5 462.5 {name=qb22 dir=in}
B 5 -82.5 477.5 -77.5 482.5 {name=sq0 dir=in}
B 5 -82.5 497.5 -77.5 502.5 {name=sq1 dir=in}
B 5 -82.5 517.5 -77.5 522.5 {name=sq2 dir=in}
B 5 -82.5 537.5 -77.5 542.5 {name=fq0 dir=in}
B 5 -82.5 557.5 -77.5 562.5 {name=fq1 dir=in}
B 5 -82.5 577.5 -77.5 582.5 {name=fq2 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=en_s dir=out}
B 5 77.5 17.5 82.5 22.5 {name=en_s_b dir=out}
B 5 77.5 37.5 82.5 42.5 {name=en_f dir=out}
B 5 77.5 57.5 82.5 62.5 {name=en_f_b dir=out}
B 5 77.5 77.5 82.5 82.5 {name=sign dir=out}
B 5 77.5 97.5 82.5 102.5 {name=done dir=out}
B 5 77.5 117.5 82.5 122.5 {name=h0 dir=out}
B 5 77.5 137.5 82.5 142.5 {name=h1 dir=out}
B 5 77.5 157.5 82.5 162.5 {name=h2 dir=out}
B 5 77.5 177.5 82.5 182.5 {name=h3 dir=out}
B 5 77.5 197.5 82.5 202.5 {name=h4 dir=out}
B 5 77.5 217.5 82.5 222.5 {name=h5 dir=out}
B 5 77.5 237.5 82.5 242.5 {name=h6 dir=out}
B 5 77.5 257.5 82.5 262.5 {name=h7 dir=out}
B 5 77.5 277.5 82.5 282.5 {name=h8 dir=out}
B 5 77.5 297.5 82.5 302.5 {name=ps0 dir=out}
B 5 77.5 317.5 82.5 322.5 {name=ps1 dir=out}
B 5 77.5 337.5 82.5 342.5 {name=ps2 dir=out}
B 5 77.5 357.5 82.5 362.5 {name=pf0 dir=out}
B 5 77.5 377.5 82.5 382.5 {name=pf1 dir=out}
B 5 77.5 397.5 82.5 402.5 {name=pf2 dir=out}
B 4 -60 -20 60 600 {}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
T {tdc_en} -55 34 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
T {trim} -55 54 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
T {ref_clk} -55 74 0 0 0.12 0.12 {}
L 4 -80 100 -60 100 {}
T {fb_clk} -55 94 0 0 0.12 0.12 {}
L 4 -80 120 -60 120 {}
T {q00} -55 114 0 0 0.12 0.12 {}
L 4 -80 140 -60 140 {}
T {q01} -55 134 0 0 0.12 0.12 {}
L 4 -80 160 -60 160 {}
T {q02} -55 154 0 0 0.12 0.12 {}
L 4 -80 180 -60 180 {}
T {q10} -55 174 0 0 0.12 0.12 {}
L 4 -80 200 -60 200 {}
T {q11} -55 194 0 0 0.12 0.12 {}
L 4 -80 220 -60 220 {}
T {q12} -55 214 0 0 0.12 0.12 {}
L 4 -80 240 -60 240 {}
T {q20} -55 234 0 0 0.12 0.12 {}
L 4 -80 260 -60 260 {}
T {q21} -55 254 0 0 0.12 0.12 {}
L 4 -80 280 -60 280 {}
T {q22} -55 274 0 0 0.12 0.12 {}
L 4 -80 300 -60 300 {}
T {qb00} -55 294 0 0 0.12 0.12 {}
L 4 -80 320 -60 320 {}
T {qb01} -55 314 0 0 0.12 0.12 {}
L 4 -80 340 -60 340 {}
T {qb02} -55 334 0 0 0.12 0.12 {}
L 4 -80 360 -60 360 {}
T {qb10} -55 354 0 0 0.12 0.12 {}
L 4 -80 380 -60 380 {}
T {qb11} -55 374 0 0 0.12 0.12 {}
L 4 -80 400 -60 400 {}
T {qb12} -55 394 0 0 0.12 0.12 {}
L 4 -80 420 -60 420 {}
T {qb20} -55 414 0 0 0.12 0.12 {}
L 4 -80 440 -60 440 {}
T {qb21} -55 434 0 0 0.12 0.12 {}
L 4 -80 460 -60 460 {}
T {qb22} -55 454 0 0 0.12 0.12 {}
L 4 -80 480 -60 480 {}
T {sq0} -55 474 0 0 0.12 0.12 {}
L 4 -80 500 -60 500 {}
T {sq1} -55 494 0 0 0.12 0.12 {}
L 4 -80 520 -60 520 {}
T {sq2} -55 514 0 0 0.12 0.12 {}
L 4 -80 540 -60 540 {}
T {fq0} -55 534 0 0 0.12 0.12 {}
L 4 -80 560 -60 560 {}
T {fq1} -55 554 0 0 0.12 0.12 {}
L 4 -80 580 -60 580 {}
T {fq2} -55 574 0 0 0.12 0.12 {}
L 4 80 0 60 0 {}
T {en_s} 55 -6 0 1 0.12 0.12 {}
L 4 80 20 60 20 {}
T {en_s_b} 55 14 0 1 0.12 0.12 {}
L 4 80 40 60 40 {}
T {en_f} 55 34 0 1 0.12 0.12 {}
L 4 80 60 60 60 {}
T {en_f_b} 55 54 0 1 0.12 0.12 {}
L 4 80 80 60 80 {}
T {sign} 55 74 0 1 0.12 0.12 {}
L 4 80 100 60 100 {}
T {done} 55 94 0 1 0.12 0.12 {}
L 4 80 120 60 120 {}
T {h0} 55 114 0 1 0.12 0.12 {}
L 4 80 140 60 140 {}
T {h1} 55 134 0 1 0.12 0.12 {}
L 4 80 160 60 160 {}
T {h2} 55 154 0 1 0.12 0.12 {}
L 4 80 180 60 180 {}
T {h3} 55 174 0 1 0.12 0.12 {}
L 4 80 200 60 200 {}
T {h4} 55 194 0 1 0.12 0.12 {}
L 4 80 220 60 220 {}
T {h5} 55 214 0 1 0.12 0.12 {}
L 4 80 240 60 240 {}
T {h6} 55 234 0 1 0.12 0.12 {}
L 4 80 260 60 260 {}
T {h7} 55 254 0 1 0.12 0.12 {}
L 4 80 280 60 280 {}
T {h8} 55 274 0 1 0.12 0.12 {}
L 4 80 300 60 300 {}
T {ps0} 55 294 0 1 0.12 0.12 {}
L 4 80 320 60 320 {}
T {ps1} 55 314 0 1 0.12 0.12 {}
L 4 80 340 60 340 {}
T {ps2} 55 334 0 1 0.12 0.12 {}
L 4 80 360 60 360 {}
T {pf0} 55 354 0 1 0.12 0.12 {}
L 4 80 380 60 380 {}
T {pf1} 55 374 0 1 0.12 0.12 {}
L 4 80 400 60 400 {}
T {pf2} 55 394 0 1 0.12 0.12 {}
T {@symname} -55 605 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
T {generated by xschem/gen/tdc.py, do not edit} -55 625 0 0 0.1 0.1 {hide=instance}
