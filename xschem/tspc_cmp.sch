v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=d}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input stage, wide pull-up so a falling d settles fast} -20 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=clk_b}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
T {precharge from a delayed clock, so y rises only after the output stack is off} 700 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=clk_b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=clk_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=clk_d}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=clk_d}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=clk_b}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M8 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=clk_d}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l36 lab=vss}
T {evaluate stack wide so y falls first} 1900 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l37 lab=b}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l42 lab=s}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l44 lab=vdd}
T {keeper on y closes a loop with the output stage, so a marginal sample regenerates} 2380 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=M12 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l46 lab=y}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l47 lab=s}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l48 lab=vdd}
T {output stage strong enough to flip the latch} 2620 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l49 lab=s}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l51 lab=c}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 -30 0 0 {name=l53 lab=c}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l58 lab=s}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l59 lab=n}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l60 lab=vdd}
T {minimum latch regenerates a near-coincident sample} 3340 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l61 lab=n}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l62 lab=s}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l66 lab=n}
C {devices/lab_pin.sym} 20 190 0 0 {name=l67 lab=s}
C {devices/lab_pin.sym} 20 160 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 0 {name=l69 lab=s}
C {devices/lab_pin.sym} 220 160 0 0 {name=l70 lab=n}
C {devices/lab_pin.sym} 260 190 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 260 160 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 160 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 130 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 460 160 0 0 {name=l74 lab=n}
C {devices/lab_pin.sym} 500 190 0 0 {name=l75 lab=qb}
C {devices/lab_pin.sym} 500 160 0 0 {name=l76 lab=vdd}
T {output buffers off the latch} 460 98 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 700 160 0 0 {name=l78 lab=n}
C {devices/lab_pin.sym} 740 190 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 740 160 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 160 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 130 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 940 160 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 980 190 0 0 {name=l83 lab=q}
C {devices/lab_pin.sym} 980 160 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 0 480 0 0 {name=C1 m=1 value=0.5f}
C {devices/lab_pin.sym} 0 450 0 0 {name=l89 lab=s}
C {devices/lab_pin.sym} 0 510 0 0 {name=l90 lab=vss}
T {local wire} 20 460 0 0 0.16 0.16 {}
C {devices/capa.sym} 240 480 0 0 {name=C2 m=1 value=0.5f}
C {devices/lab_pin.sym} 240 450 0 0 {name=l91 lab=n}
C {devices/lab_pin.sym} 240 510 0 0 {name=l92 lab=vss}
T {local wire} 260 460 0 0 0.16 0.16 {}
C {devices/capa.sym} 480 480 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 480 450 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 480 510 0 0 {name=l94 lab=vss}
T {wire to the front end} 500 460 0 0 0.16 0.16 {}
C {devices/capa.sym} 720 480 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 720 450 0 0 {name=l95 lab=qb}
C {devices/lab_pin.sym} 720 510 0 0 {name=l96 lab=vss}
T {wire to the front end} 740 460 0 0 0.16 0.16 {}
