v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=m0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=m1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=m2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=m3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=m4}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=outp}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=outn}
T {bit 0, weight 1} -50 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C0 model=cap_mim_m3_1 W=2.14 L=2.14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=plate0p}
T {unit 10.5 fF} 30 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=2.14 L=2.14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l4 lab=plate0n}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=plate0p}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=m0}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=plate0n}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
T {1.5 um a unit, scaled with the cap} 140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=plate0p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=m0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {plates to 0 V when set, one a unit} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=plate0n}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=m0}
C {devices/lab_pin.sym} 320 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=m0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 lab=plate0p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=vdd}
T {L 2 pull-up: less gate capacitance on the plate} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M4 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 lab=m0}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 lab=plate0n}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 lab=vdd}
T {bit 1, weight 2} 550 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C2 model=cap_mim_m3_1 W=2.14 L=2.14 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l26 lab=plate1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C3 model=cap_mim_m3_1 W=2.14 L=2.14 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l28 lab=plate1n}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M10 W=3.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l29 lab=plate1p}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=m1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l31 lab=plate1n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=plate1p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=m1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 lab=plate1n}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=m1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M13 W=0.42 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=m1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l43 lab=plate1p}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M14 W=0.42 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 lab=m1}
C {devices/lab_pin.sym} 920 430 0 0 {name=l47 lab=plate1n}
C {devices/lab_pin.sym} 920 400 0 0 {name=l48 lab=vdd}
T {bit 2, weight 4} 1150 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=C4 model=cap_mim_m3_1 W=2.14 L=2.14 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l50 lab=plate2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=C5 model=cap_mim_m3_1 W=2.14 L=2.14 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l52 lab=plate2n}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M20 W=6.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l53 lab=plate2p}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l54 lab=m2}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l55 lab=plate2n}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l57 lab=plate2p}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=m2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l61 lab=plate2n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l62 lab=m2}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M23 W=0.42 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 lab=m2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l67 lab=plate2p}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M24 W=0.42 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l70 lab=m2}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l71 lab=plate2n}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l72 lab=vdd}
T {bit 3, weight 8} 1750 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=C6 model=cap_mim_m3_1 W=2.14 L=2.14 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l74 lab=plate3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=C7 model=cap_mim_m3_1 W=2.14 L=2.14 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l75 lab=outn}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l76 lab=plate3n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M30 W=12.0 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l77 lab=plate3p}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l78 lab=m3}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l79 lab=plate3n}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l81 lab=plate3p}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l82 lab=m3}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l85 lab=plate3n}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l86 lab=m3}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M33 W=0.42 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l90 lab=m3}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l91 lab=plate3p}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=M34 W=0.42 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l94 lab=m3}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l95 lab=plate3n}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdd}
T {bit 4, weight 16} 2350 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -200 0 0 {name=C8 model=cap_mim_m3_1 W=2.14 L=2.14 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l97 lab=outp}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l98 lab=plate4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -200 0 0 {name=C9 model=cap_mim_m3_1 W=2.14 L=2.14 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l99 lab=outn}
C {devices/lab_pin.sym} 2700 -170 0 0 {name=l100 lab=plate4n}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M40 W=24.0 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l101 lab=plate4p}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l102 lab=m4}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l103 lab=plate4n}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l105 lab=plate4p}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l106 lab=m4}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l109 lab=plate4n}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l110 lab=m4}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M43 W=0.42 L=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l114 lab=m4}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l115 lab=plate4p}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=M44 W=0.42 L=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l118 lab=m4}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l119 lab=plate4n}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l120 lab=vdd}
C {devices/capa.sym} 0 700 0 0 {name=C100 m=1 value=25f}
C {devices/lab_pin.sym} 0 670 0 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 0 730 0 0 {name=l122 lab=vss}
T {tank wire along the bank} 30 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 700 0 0 {name=C101 m=1 value=25f}
C {devices/lab_pin.sym} 300 670 0 0 {name=l123 lab=outn}
C {devices/lab_pin.sym} 300 730 0 0 {name=l124 lab=vss}
