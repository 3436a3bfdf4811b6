v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en_b}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=boost}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=t0}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=t1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=t2}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=t3}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=t4}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=t5}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=t6}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=t7}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=q0}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=q1}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=q2}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=h0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable switch, wide so the unstarved rise stays fast} -20 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=h0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=c}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
T {pull-up at minimum L, the rise is not starved} 220 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=f0}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {starved pull-down, minimum L: at L 0.3 the load misses 90 ps} 460 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=f0}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vt}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {gate to the shared starved rail vt} 700 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=h1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=h1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=f1}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=f1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=vt}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l35 lab=h2}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l37 lab=h2}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l39 lab=c}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l41 lab=c}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l42 lab=b}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l43 lab=f2}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 0 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l45 lab=f2}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l47 lab=vt}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l50 lab=a}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l51 lab=r0}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l52 lab=vdd}
T {phase buffer, high threshold trims the duty below 2/3} 2860 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 -30 0 0 {name=l53 lab=r0}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l54 lab=a}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=M15 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l58 lab=r0}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l59 lab=q0}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l60 lab=vdd}
T {second stage: sharp edges, the TSPC needs them} 3340 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M16 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l61 lab=q0}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l62 lab=r0}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l66 lab=c}
C {devices/lab_pin.sym} 20 190 0 0 {name=l67 lab=r1}
C {devices/lab_pin.sym} 20 160 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 0 {name=l69 lab=r1}
C {devices/lab_pin.sym} 220 160 0 0 {name=l70 lab=c}
C {devices/lab_pin.sym} 260 190 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 260 160 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 160 0 0 {name=M19 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 130 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 460 160 0 0 {name=l74 lab=r1}
C {devices/lab_pin.sym} 500 190 0 0 {name=l75 lab=q1}
C {devices/lab_pin.sym} 500 160 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=M20 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l77 lab=q1}
C {devices/lab_pin.sym} 700 160 0 0 {name=l78 lab=r1}
C {devices/lab_pin.sym} 740 190 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 740 160 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 160 0 0 {name=M21 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 130 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 940 160 0 0 {name=l82 lab=b}
C {devices/lab_pin.sym} 980 190 0 0 {name=l83 lab=r2}
C {devices/lab_pin.sym} 980 160 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l85 lab=r2}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l86 lab=b}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 160 0 0 {name=M23 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l90 lab=r2}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l91 lab=q2}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 160 0 0 {name=M24 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l93 lab=q2}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l94 lab=r2}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1700 160 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 160 0 0 {name=M25 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 130 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l98 lab=q1}
C {devices/lab_pin.sym} 1940 190 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1940 160 0 0 {name=l100 lab=vdd}
T {dummy of the lap counter clock load, q1} 1900 98 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 160 0 0 {name=M26 W=1.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 130 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2140 160 0 0 {name=l102 lab=q1}
C {devices/lab_pin.sym} 2180 190 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 160 0 0 {name=M27 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l106 lab=q2}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2420 160 0 0 {name=l108 lab=vdd}
T {dummy of the lap counter clock load, q2} 2380 98 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 160 0 0 {name=M28 W=1.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 130 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l110 lab=q2}
C {devices/lab_pin.sym} 2660 190 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2660 160 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 160 0 0 {name=M29 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 130 0 0 {name=l113 lab=vt}
C {devices/lab_pin.sym} 2860 160 0 0 {name=l114 lab=vbn}
C {devices/lab_pin.sym} 2900 190 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2900 160 0 0 {name=l116 lab=vss}
T {base current, 3 units of the 1/1 mirror, about 30 uA} 2860 98 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 160 0 0 {name=M30 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 130 0 0 {name=l117 lab=vt}
C {devices/lab_pin.sym} 3100 160 0 0 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 3140 190 0 0 {name=l119 lab=s_boost}
C {devices/lab_pin.sym} 3140 160 0 0 {name=l120 lab=vss}
T {boost strap, one unit (10 uA) for the fast ring} 3100 98 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 160 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 130 0 0 {name=l121 lab=s_boost}
C {devices/lab_pin.sym} 3340 160 0 0 {name=l122 lab=boost}
C {devices/lab_pin.sym} 3380 190 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3380 160 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 160 0 0 {name=M32 W=0.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l125 lab=vt}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 3620 190 0 0 {name=l127 lab=s0}
C {devices/lab_pin.sym} 3620 160 0 0 {name=l128 lab=vss}
T {trim lsb 0.31 uA, each bit twice the last by W/L} 3580 98 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l129 lab=s0}
C {devices/lab_pin.sym} -20 320 0 0 {name=l130 lab=t0}
C {devices/lab_pin.sym} 20 350 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 320 0 0 {name=M34 W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 290 0 0 {name=l133 lab=vt}
C {devices/lab_pin.sym} 220 320 0 0 {name=l134 lab=vbn}
C {devices/lab_pin.sym} 260 350 0 0 {name=l135 lab=s1}
C {devices/lab_pin.sym} 260 320 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 290 0 0 {name=l137 lab=s1}
C {devices/lab_pin.sym} 460 320 0 0 {name=l138 lab=t1}
C {devices/lab_pin.sym} 500 350 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 500 320 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=M36 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l141 lab=vt}
C {devices/lab_pin.sym} 700 320 0 0 {name=l142 lab=vbn}
C {devices/lab_pin.sym} 740 350 0 0 {name=l143 lab=s2}
C {devices/lab_pin.sym} 740 320 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 0 {name=l145 lab=s2}
C {devices/lab_pin.sym} 940 320 0 0 {name=l146 lab=t2}
C {devices/lab_pin.sym} 980 350 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 980 320 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M38 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l149 lab=vt}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l150 lab=vbn}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l151 lab=s3}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 320 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l153 lab=s3}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l154 lab=t3}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=M40 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l157 lab=vt}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l158 lab=vbn}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l159 lab=s4}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 320 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 290 0 0 {name=l161 lab=s4}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l162 lab=t4}
C {devices/lab_pin.sym} 1940 350 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 320 0 0 {name=M42 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 290 0 0 {name=l165 lab=vt}
C {devices/lab_pin.sym} 2140 320 0 0 {name=l166 lab=vbn}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l167 lab=s5}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l169 lab=s5}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l170 lab=t5}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 320 0 0 {name=M44 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 290 0 0 {name=l173 lab=vt}
C {devices/lab_pin.sym} 2620 320 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 2660 350 0 0 {name=l175 lab=s6}
C {devices/lab_pin.sym} 2660 320 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 320 0 0 {name=M45 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 290 0 0 {name=l177 lab=s6}
C {devices/lab_pin.sym} 2860 320 0 0 {name=l178 lab=t6}
C {devices/lab_pin.sym} 2900 350 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2900 320 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 320 0 0 {name=M46 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 290 0 0 {name=l181 lab=vt}
C {devices/lab_pin.sym} 3100 320 0 0 {name=l182 lab=vbn}
C {devices/lab_pin.sym} 3140 350 0 0 {name=l183 lab=s7}
C {devices/lab_pin.sym} 3140 320 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 320 0 0 {name=M47 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 290 0 0 {name=l185 lab=s7}
C {devices/lab_pin.sym} 3340 320 0 0 {name=l186 lab=t7}
C {devices/lab_pin.sym} 3380 350 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 3380 320 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 0 640 0 0 {name=C1 m=1 value=1f}
C {devices/lab_pin.sym} 0 610 0 0 {name=l189 lab=a}
C {devices/lab_pin.sym} 0 670 0 0 {name=l190 lab=vss}
T {ring wire} 20 620 0 0 0.16 0.16 {}
C {devices/capa.sym} 240 640 0 0 {name=C2 m=1 value=1f}
C {devices/lab_pin.sym} 240 610 0 0 {name=l191 lab=b}
C {devices/lab_pin.sym} 240 670 0 0 {name=l192 lab=vss}
T {ring wire} 260 620 0 0 0.16 0.16 {}
C {devices/capa.sym} 480 640 0 0 {name=C3 m=1 value=1f}
C {devices/lab_pin.sym} 480 610 0 0 {name=l193 lab=c}
C {devices/lab_pin.sym} 480 670 0 0 {name=l194 lab=vss}
T {ring wire} 500 620 0 0 0.16 0.16 {}
C {devices/capa.sym} 720 640 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 720 610 0 0 {name=l195 lab=vt}
C {devices/lab_pin.sym} 720 670 0 0 {name=l196 lab=vss}
T {starved rail wire} 740 620 0 0 0.16 0.16 {}
C {devices/capa.sym} 960 640 0 0 {name=C5 m=1 value=3f}
C {devices/lab_pin.sym} 960 610 0 0 {name=l197 lab=en}
C {devices/lab_pin.sym} 960 670 0 0 {name=l198 lab=vss}
T {enable wire} 980 620 0 0 0.16 0.16 {}
C {devices/capa.sym} 1200 640 0 0 {name=C6 m=1 value=3f}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l199 lab=en_b}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l200 lab=vss}
T {enable wire} 1220 620 0 0 0.16 0.16 {}
C {devices/capa.sym} 1440 640 0 0 {name=C7 m=1 value=4f}
C {devices/lab_pin.sym} 1440 610 0 0 {name=l201 lab=q0}
C {devices/lab_pin.sym} 1440 670 0 0 {name=l202 lab=vss}
T {phase wire to comparators} 1460 620 0 0 0.16 0.16 {}
C {devices/capa.sym} 1680 640 0 0 {name=C8 m=1 value=4f}
C {devices/lab_pin.sym} 1680 610 0 0 {name=l203 lab=q1}
C {devices/lab_pin.sym} 1680 670 0 0 {name=l204 lab=vss}
T {phase wire to comparators} 1700 620 0 0 0.16 0.16 {}
C {devices/capa.sym} 0 840 0 0 {name=C9 m=1 value=4f}
C {devices/lab_pin.sym} 0 810 0 0 {name=l205 lab=q2}
C {devices/lab_pin.sym} 0 870 0 0 {name=l206 lab=vss}
T {phase wire to comparators} 20 820 0 0 0.16 0.16 {}
