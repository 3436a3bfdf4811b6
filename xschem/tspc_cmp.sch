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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input stage, transparent while clk low} -20 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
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
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
T {precharge, minimum to load clk little} 700 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
T {evaluate stack wide so y falls before qb can dip} 940 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=qb}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=c}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
T {output stack minimum, limits the qb glitch} 1660 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l33 lab=c}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l40 lab=vdd}
T {low threshold so a qb dip does not flip q} 2140 -62 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 0 320 0 0 {name=C1 m=1 value=1f}
C {devices/lab_pin.sym} 0 290 0 0 {name=l45 lab=qb}
C {devices/lab_pin.sym} 0 350 0 0 {name=l46 lab=vss}
T {local wire} 20 300 0 0 0.16 0.16 {}
C {devices/capa.sym} 240 320 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 240 290 0 0 {name=l47 lab=q}
C {devices/lab_pin.sym} 240 350 0 0 {name=l48 lab=vss}
T {wire to the front end} 260 300 0 0 0.16 0.16 {}
