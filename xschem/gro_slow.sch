v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -270 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -700 -210 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -700 -180 0 0 {name=p5 lab=en_b}
C {devices/ipin.sym} -700 -150 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -700 -120 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -700 -90 0 0 {name=p8 lab=t0}
C {devices/ipin.sym} -700 -60 0 0 {name=p9 lab=t1}
C {devices/ipin.sym} -700 -30 0 0 {name=p10 lab=t2}
C {devices/ipin.sym} -700 0 0 0 {name=p11 lab=t3}
C {devices/ipin.sym} -700 30 0 0 {name=p12 lab=t4}
C {devices/ipin.sym} -700 60 0 0 {name=p13 lab=t5}
C {devices/opin.sym} 1900 0 0 0 {name=p14 lab=q0}
C {devices/opin.sym} 1900 140 0 0 {name=p15 lab=q1}
C {devices/opin.sym} 1900 280 0 0 {name=p16 lab=q2}
T {ring} -200 -300 0 0 0.4 0.4 {}
C {gro_stage.sym} 0 0 0 0 {name=xs0}
C {devices/lab_pin.sym} -80 40 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} 80 40 0 1 {name=l3 lab=vt}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 80 60 0 1 {name=l5 lab=vss}
C {gro_stage.sym} 480 0 0 0 {name=xs1}
C {devices/lab_pin.sym} 400 40 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l7 lab=en_b}
C {devices/lab_pin.sym} 560 40 0 1 {name=l8 lab=vt}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 560 60 0 1 {name=l10 lab=vss}
C {gro_stage.sym} 960 0 0 0 {name=xs2}
C {devices/lab_pin.sym} 880 40 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l12 lab=en_b}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l13 lab=vt}
C {devices/lab_pin.sym} 1040 -40 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l15 lab=vss}
N 80 0 200 0 {lab=a}
N 200 0 400 0 {lab=a}
C {devices/capa.sym} 200 -70 2 0 {name=C1 m=1 value=1f}
N 200 -40 200 0 {lab=a}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l16 lab=vss}
T {ring wire} 215 -62 0 0 0.16 0.16 {}
N 200 0 200 40 {lab=a}
C {devices/lab_pin.sym} 200 40 0 1 {name=l17 lab=a}
N 560 0 680 0 {lab=b}
N 680 0 880 0 {lab=b}
C {devices/capa.sym} 680 -70 2 0 {name=C2 m=1 value=1f}
N 680 -40 680 0 {lab=b}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l18 lab=vss}
T {ring wire} 695 -62 0 0 0.16 0.16 {}
N 680 0 680 40 {lab=b}
C {devices/lab_pin.sym} 680 40 0 1 {name=l19 lab=b}
N 1040 0 1160 0 {lab=c}
N 1160 0 1240 0 {lab=c}
N 1240 0 1240 -180 {lab=c}
N 1240 -180 -160 -180 {lab=c}
N -160 -180 -160 0 {lab=c}
N -160 0 -80 0 {lab=c}
C {devices/capa.sym} 1160 -70 2 0 {name=C3 m=1 value=1f}
N 1160 -40 1160 0 {lab=c}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l20 lab=vss}
T {ring wire} 1175 -62 0 0 0.16 0.16 {}
N 1160 0 1160 40 {lab=c}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l21 lab=c}
T {phase buffers} 1420 -300 0 0 0.4 0.4 {}
C {gro_slow_buffer.sym} 1600 0 0 0 {name=xq0}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l24 lab=vss}
N 1680 0 1900 0 {lab=q0}
C {gro_slow_buffer.sym} 1600 140 0 0 {name=xq1}
C {devices/lab_pin.sym} 1520 140 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l27 lab=vss}
N 1680 140 1900 140 {lab=q1}
C {gro_slow_buffer.sym} 1600 280 0 0 {name=xq2}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l28 lab=c}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l30 lab=vss}
N 1680 280 1900 280 {lab=q2}
T {bias and trim dac} -200 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M1 W=0.42 L=2 nf=1 mult=576 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 600 0 1 {name=l31 lab=vdd}
T {local diode, 576 units on two legs from vbn, so that pd settles twice as fast} 110 588 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M2 W=1 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 700 0 1 {name=l32 lab=vss}
T {own legs from vbn, the bias diode's unit} 110 688 0 0 0.2 0.2 {}
N 20 630 20 650 {lab=pd}
N 20 650 20 670 {lab=pd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l33 lab=pd}
C {devices/lab_pin.sym} 20 570 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l35 lab=vss}
N -20 600 -20 650 {lab=pd}
N -20 650 20 650 {lab=pd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l36 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M3 W=0.42 L=2 nf=1 mult=687 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 600 0 1 {name=l37 lab=vdd}
T {base current, always on} 710 588 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M4 W=1 L=0.25 nf=1 mult=25 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 700 0 1 {name=l38 lab=vss}
T {starving mirror diode} 710 688 0 0 0.2 0.2 {}
N 620 630 620 650 {lab=ng}
N 620 650 620 670 {lab=ng}
C {devices/lab_pin.sym} 620 650 0 1 {name=l39 lab=ng}
C {devices/lab_pin.sym} 620 570 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 620 730 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l42 lab=pd}
N 580 700 580 650 {lab=ng}
N 580 650 620 650 {lab=ng}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M5 W=0.42 L=2 nf=1 mult=17 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l43 lab=vdd}
T {trim bit, the unit device repeated} 1210 588 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 2 1 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l44 lab=vss}
T {bit switch} 1210 688 0 0 0.2 0.2 {}
N 1120 630 1120 650 {lab=st0}
N 1120 650 1120 670 {lab=st0}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l45 lab=st0}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l47 lab=ng}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l48 lab=pd}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l49 lab=t0}
C {sky130_fd_pr/pfet_01v8.sym} 1540 600 0 0 {name=M7 W=0.42 L=2 nf=1 mult=34 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 600 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 700 2 1 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 700 0 1 {name=l51 lab=vss}
N 1560 630 1560 650 {lab=st1}
N 1560 650 1560 670 {lab=st1}
C {devices/lab_pin.sym} 1560 650 0 1 {name=l52 lab=st1}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1560 730 0 1 {name=l54 lab=ng}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l55 lab=pd}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l56 lab=t1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M9 W=0.42 L=2 nf=1 mult=68 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 2 1 {name=M10 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l58 lab=vss}
N 1820 630 1820 650 {lab=st2}
N 1820 650 1820 670 {lab=st2}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l59 lab=st2}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l61 lab=ng}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l62 lab=pd}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l63 lab=t2}
C {sky130_fd_pr/pfet_01v8.sym} 2060 600 0 0 {name=M11 W=0.42 L=2 nf=1 mult=136 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2060 700 2 1 {name=M12 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 700 0 1 {name=l65 lab=vss}
N 2080 630 2080 650 {lab=st3}
N 2080 650 2080 670 {lab=st3}
C {devices/lab_pin.sym} 2080 650 0 1 {name=l66 lab=st3}
C {devices/lab_pin.sym} 2080 570 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2080 730 0 1 {name=l68 lab=ng}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l69 lab=pd}
C {devices/lab_pin.sym} 2040 700 0 0 {name=l70 lab=t3}
C {sky130_fd_pr/pfet_01v8.sym} 2320 600 0 0 {name=M13 W=0.42 L=2 nf=1 mult=272 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 600 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 700 2 1 {name=M14 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 700 0 1 {name=l72 lab=vss}
N 2340 630 2340 650 {lab=st4}
N 2340 650 2340 670 {lab=st4}
C {devices/lab_pin.sym} 2340 650 0 1 {name=l73 lab=st4}
C {devices/lab_pin.sym} 2340 570 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 2340 730 0 1 {name=l75 lab=ng}
C {devices/lab_pin.sym} 2300 600 0 0 {name=l76 lab=pd}
C {devices/lab_pin.sym} 2300 700 0 0 {name=l77 lab=t4}
C {sky130_fd_pr/pfet_01v8.sym} 2580 600 0 0 {name=M15 W=0.42 L=2 nf=1 mult=544 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 600 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2580 700 2 1 {name=M16 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 700 0 1 {name=l79 lab=vss}
N 2600 630 2600 650 {lab=st5}
N 2600 650 2600 670 {lab=st5}
C {devices/lab_pin.sym} 2600 650 0 1 {name=l80 lab=st5}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2600 730 0 1 {name=l82 lab=ng}
C {devices/lab_pin.sym} 2560 600 0 0 {name=l83 lab=pd}
C {devices/lab_pin.sym} 2560 700 0 0 {name=l84 lab=t5}
T {starving mirror and range bands} -200 950 0 0 0.4 0.4 {}
T {The bands are parallel legs of the mirror, so a band scales every trim step alike.} -200 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M17 W=1 L=0.25 nf=1 mult=90 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l85 lab=vss}
T {starving mirror, wide and short for a low rail at full code} 110 1088 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l86 lab=vt}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l88 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M18 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l89 lab=vss}
T {band switch, wide to keep the rail low} 750 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=M19 W=1 L=0.25 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l90 lab=vss}
T {range band leg} 750 1188 0 0 0.2 0.2 {}
N 660 1130 660 1150 {lab=sb0}
N 660 1150 660 1170 {lab=sb0}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l91 lab=sb0}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l92 lab=vt}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l94 lab=b0}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l95 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1100 0 0 {name=M20 W=13 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1100 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M21 W=1 L=0.25 nf=1 mult=70 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l97 lab=vss}
N 1140 1130 1140 1150 {lab=sb1}
N 1140 1150 1140 1170 {lab=sb1}
C {devices/lab_pin.sym} 1140 1150 0 1 {name=l98 lab=sb1}
C {devices/lab_pin.sym} 1140 1070 0 1 {name=l99 lab=vt}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l101 lab=b1}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l102 lab=ng}
T {freeze load} -200 1450 0 0 0.4 0.4 {}
T {A tenth of the mirror, its drain held at vt by a matched pair on one gate, takes the current that the mirror takes at the rail's level, triode or not.} -200 1500 0 0 0.2 0.2 {}
T {The pair's second leg returns that tenth to the rail, so the ring takes nine tenths of the mirror. While the ring is frozen, a copy of its stages runs on the same rail and takes the ring's share, so the rail keeps its running level at every code, corner and duty cycle.} -200 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M22 W=1 L=0.25 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l103 lab=vss}
T {replica leg, a tenth} 110 1688 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l104 lab=x}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l106 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 320 1700 0 0 {name=M23 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1700 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=M24 W=1 L=0.25 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l108 lab=vss}
N 340 1730 340 1750 {lab=rb0}
N 340 1750 340 1770 {lab=rb0}
C {devices/lab_pin.sym} 340 1750 0 1 {name=l109 lab=rb0}
C {devices/lab_pin.sym} 340 1670 0 1 {name=l110 lab=x}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 300 1700 0 0 {name=l112 lab=b0}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l113 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 520 1700 0 0 {name=M25 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M26 W=1 L=0.25 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l115 lab=vss}
N 540 1730 540 1750 {lab=rb1}
N 540 1750 540 1770 {lab=rb1}
C {devices/lab_pin.sym} 540 1750 0 1 {name=l116 lab=rb1}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l117 lab=x}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l119 lab=b1}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l120 lab=ng}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1700 0 0 {name=M27 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 1700 0 1 {name=l121 lab=vdd}
T {replica mirror, lvt for headroom} 930 1688 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1800 0 0 {name=M28 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1800 0 1 {name=l122 lab=vss}
T {holds the replica drain at vt} 930 1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1900 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1900 0 1 {name=l123 lab=vss}
N 840 1730 840 1750 {lab=rn}
N 840 1750 840 1770 {lab=rn}
C {devices/lab_pin.sym} 840 1750 0 1 {name=l124 lab=rn}
N 840 1830 840 1850 {lab=ys}
N 840 1850 840 1870 {lab=ys}
C {devices/lab_pin.sym} 840 1850 0 1 {name=l125 lab=ys}
C {devices/lab_pin.sym} 840 1670 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 840 1930 0 1 {name=l127 lab=x}
N 800 1700 800 1750 {lab=rn}
N 800 1750 840 1750 {lab=rn}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l128 lab=g}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1700 0 0 {name=M30 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1700 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1800 0 0 {name=M31 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1800 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1900 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1900 0 1 {name=l132 lab=vss}
T {matches the series switch of the replica leg} 1370 1888 0 0 0.2 0.2 {}
N 1280 1730 1280 1750 {lab=g}
N 1280 1750 1280 1770 {lab=g}
C {devices/lab_pin.sym} 1280 1750 0 1 {name=l133 lab=g}
N 1280 1830 1280 1850 {lab=rs}
N 1280 1850 1280 1870 {lab=rs}
C {devices/lab_pin.sym} 1280 1850 0 1 {name=l134 lab=rs}
C {devices/lab_pin.sym} 1280 1670 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l136 lab=vt}
C {devices/lab_pin.sym} 1240 1700 0 0 {name=l137 lab=rn}
N 1240 1800 1240 1750 {lab=g}
N 1240 1750 1280 1750 {lab=g}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l138 lab=vdd}
T {dummy ring, a copy of the ring's stages and node loads} 1580 1560 0 0 0.2 0.2 {}
C {gro_stage.sym} 1660 1750 0 0 {name=xd0}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l300 lab=dc}
C {devices/lab_pin.sym} 1740 1750 0 1 {name=l301 lab=da}
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l302 lab=en_b}
C {devices/lab_pin.sym} 1580 1710 0 0 {name=l303 lab=en}
C {devices/lab_pin.sym} 1740 1790 0 1 {name=l304 lab=vt}
C {devices/lab_pin.sym} 1740 1710 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1740 1810 0 1 {name=l306 lab=vss}
C {gro_stage.sym} 1960 1750 0 0 {name=xd1}
C {devices/lab_pin.sym} 1880 1750 0 0 {name=l307 lab=da}
C {devices/lab_pin.sym} 2040 1750 0 1 {name=l308 lab=db}
C {devices/lab_pin.sym} 1880 1790 0 0 {name=l309 lab=en_b}
C {devices/lab_pin.sym} 1880 1710 0 0 {name=l310 lab=en}
C {devices/lab_pin.sym} 2040 1790 0 1 {name=l311 lab=vt}
C {devices/lab_pin.sym} 2040 1710 0 1 {name=l312 lab=vdd}
C {devices/lab_pin.sym} 2040 1810 0 1 {name=l313 lab=vss}
C {gro_stage.sym} 2260 1750 0 0 {name=xd2}
C {devices/lab_pin.sym} 2180 1750 0 0 {name=l314 lab=db}
C {devices/lab_pin.sym} 2340 1750 0 1 {name=l315 lab=dc}
C {devices/lab_pin.sym} 2180 1790 0 0 {name=l316 lab=en_b}
C {devices/lab_pin.sym} 2180 1710 0 0 {name=l317 lab=en}
C {devices/lab_pin.sym} 2340 1790 0 1 {name=l318 lab=vt}
C {devices/lab_pin.sym} 2340 1710 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 2340 1810 0 1 {name=l320 lab=vss}
T {the enables swapped: runs while the ring is frozen} 1580 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 1700 0 0 {name=M42 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1700 0 0 {name=l321 lab=da}
C {devices/lab_pin.sym} 2600 1670 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 2600 1700 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 2600 1730 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1820 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1820 0 0 {name=l325 lab=da}
C {devices/lab_pin.sym} 2600 1790 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 2600 1820 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 2600 1850 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1700 0 0 {name=M44 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 1700 0 0 {name=l329 lab=db}
C {devices/lab_pin.sym} 2900 1670 0 1 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 2900 1700 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 2900 1730 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1820 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 1820 0 0 {name=l333 lab=db}
C {devices/lab_pin.sym} 2900 1790 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 2900 1820 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 2900 1850 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3180 1700 0 0 {name=M46 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1700 0 0 {name=l337 lab=dc}
C {devices/lab_pin.sym} 3200 1670 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 3200 1700 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 3200 1730 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3180 1820 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1820 0 0 {name=l341 lab=dc}
C {devices/lab_pin.sym} 3200 1790 0 1 {name=l342 lab=vss}
C {devices/lab_pin.sym} 3200 1820 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 3200 1850 0 1 {name=l344 lab=vss}
T {gate load of a phase buffer's input, pfet and nfet} 2580 1600 0 0 0.2 0.2 {}
T {no start device: one that holds a node while the ring runs restarts the copy from a set state at every freeze, and its first edge comes late.} 3460 1738 0 0 0.2 0.2 {}
T {start-up} -200 2030 0 0 0.4 0.4 {}
T {The replica loop also rests with no current at all, as a DC solve at ss_hot found it, so a skewed inverter pulls the replica diode down until the pair's gate is up.} -200 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M38 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l156 lab=vdd}
T {start-up sense, weak pull-up for a low threshold} 110 2188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l157 lab=vss}
N 20 2230 20 2250 {lab=su}
N 20 2250 20 2270 {lab=su}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l159 lab=vss}
N -20 2200 -20 2250 {lab=g}
N -20 2250 -20 2300 {lab=g}
N -20 2250 -100 2250 {lab=g}
C {devices/lab_pin.sym} -100 2250 0 0 {name=l160 lab=g}
N 20 2250 200 2250 {lab=su}
C {devices/lab_pin.sym} 200 2250 0 1 {name=l161 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} 560 2250 0 0 {name=M40 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2250 0 1 {name=l162 lab=vss}
T {start-up pull on the replica diode} 670 2238 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 2220 0 1 {name=l163 lab=rn}
C {devices/lab_pin.sym} 580 2280 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 540 2250 0 0 {name=l165 lab=su}
T {estimated wire loads} -200 2450 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2600 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l166 lab=vt}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l167 lab=vss}
T {starved rail wire} 15 2608 0 0 0.16 0.16 {}
C {devices/capa.sym} 300 2600 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l168 lab=ng}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l169 lab=vss}
T {mirror wire} 315 2608 0 0 0.16 0.16 {}
C {devices/capa.sym} 1500 2600 0 0 {name=C9 m=1 value=1f}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l349 lab=da}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l350 lab=vss}
T {dummy ring wire} 1515 2608 0 0 0.16 0.16 {}
C {devices/capa.sym} 1800 2600 0 0 {name=C10 m=1 value=1f}
C {devices/lab_pin.sym} 1800 2570 0 0 {name=l351 lab=db}
C {devices/lab_pin.sym} 1800 2630 0 0 {name=l352 lab=vss}
T {dummy ring wire} 1815 2608 0 0 0.16 0.16 {}
C {devices/capa.sym} 2100 2600 0 0 {name=C11 m=1 value=1f}
C {devices/lab_pin.sym} 2100 2570 0 0 {name=l353 lab=dc}
C {devices/lab_pin.sym} 2100 2630 0 0 {name=l354 lab=vss}
T {dummy ring wire} 2115 2608 0 0 0.16 0.16 {}
C {devices/capa.sym} 900 2600 0 0 {name=C7 m=1 value=3f}
C {devices/lab_pin.sym} 900 2570 0 0 {name=l172 lab=en}
C {devices/lab_pin.sym} 900 2630 0 0 {name=l173 lab=vss}
T {enable wire} 915 2608 0 0 0.16 0.16 {}
C {devices/capa.sym} 1200 2600 0 0 {name=C8 m=1 value=3f}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l174 lab=en_b}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l175 lab=vss}
T {enable wire} 1215 2608 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=M100 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l600 lab=nd}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l601 lab=t0_b}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l602 lab=st0}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l603 lab=vss}
C {gro_band_inverter.sym} 1160 450 0 0 {name=xit0}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l604 lab=t0}
C {devices/lab_pin.sym} 1240 450 0 1 {name=l605 lab=t0_b}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l606 lab=vdd}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l607 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 820 0 0 {name=M101 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 790 0 1 {name=l608 lab=nd}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l609 lab=t1_b}
C {devices/lab_pin.sym} 1660 850 0 1 {name=l610 lab=st1}
C {devices/lab_pin.sym} 1660 820 0 1 {name=l611 lab=vss}
C {gro_band_inverter.sym} 1600 450 0 0 {name=xit1}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l612 lab=t1}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l613 lab=t1_b}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l614 lab=vdd}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l615 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 820 0 0 {name=M102 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 790 0 1 {name=l616 lab=nd}
C {devices/lab_pin.sym} 1880 820 0 0 {name=l617 lab=t2_b}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l618 lab=st2}
C {devices/lab_pin.sym} 1920 820 0 1 {name=l619 lab=vss}
C {gro_band_inverter.sym} 1860 450 0 0 {name=xit2}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l620 lab=t2}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l621 lab=t2_b}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l622 lab=vdd}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l623 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 820 0 0 {name=M103 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 790 0 1 {name=l624 lab=nd}
C {devices/lab_pin.sym} 2140 820 0 0 {name=l625 lab=t3_b}
C {devices/lab_pin.sym} 2180 850 0 1 {name=l626 lab=st3}
C {devices/lab_pin.sym} 2180 820 0 1 {name=l627 lab=vss}
C {gro_band_inverter.sym} 2120 450 0 0 {name=xit3}
C {devices/lab_pin.sym} 2040 450 0 0 {name=l628 lab=t3}
C {devices/lab_pin.sym} 2200 450 0 1 {name=l629 lab=t3_b}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l630 lab=vdd}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l631 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 820 0 0 {name=M104 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 790 0 1 {name=l632 lab=nd}
C {devices/lab_pin.sym} 2400 820 0 0 {name=l633 lab=t4_b}
C {devices/lab_pin.sym} 2440 850 0 1 {name=l634 lab=st4}
C {devices/lab_pin.sym} 2440 820 0 1 {name=l635 lab=vss}
C {gro_band_inverter.sym} 2380 450 0 0 {name=xit4}
C {devices/lab_pin.sym} 2300 450 0 0 {name=l636 lab=t4}
C {devices/lab_pin.sym} 2460 450 0 1 {name=l637 lab=t4_b}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l638 lab=vdd}
C {devices/lab_pin.sym} 2300 470 0 0 {name=l639 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 820 0 0 {name=M105 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 790 0 1 {name=l640 lab=nd}
C {devices/lab_pin.sym} 2660 820 0 0 {name=l641 lab=t5_b}
C {devices/lab_pin.sym} 2700 850 0 1 {name=l642 lab=st5}
C {devices/lab_pin.sym} 2700 820 0 1 {name=l643 lab=vss}
C {gro_band_inverter.sym} 2640 450 0 0 {name=xit5}
C {devices/lab_pin.sym} 2560 450 0 0 {name=l644 lab=t5}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l645 lab=t5_b}
C {devices/lab_pin.sym} 2560 430 0 0 {name=l646 lab=vdd}
C {devices/lab_pin.sym} 2560 470 0 0 {name=l647 lab=vss}
T {steering switch: an idle leg keeps its current, into nd, so its drain and pd stay put} 1310 808 0 0 0.2 0.2 {}
T {one switch unit for each 34 units of leg, so that a switch drops under about 20 mV at ss_hot} 1310 728 0 0 0.2 0.2 {}
T {trim bit inverted for its steering switch} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 820 0 0 {name=M106 W=1 L=0.25 nf=1 mult=11 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 790 0 1 {name=l648 lab=nd}
C {devices/lab_pin.sym} 2960 820 0 0 {name=l649 lab=nd}
C {devices/lab_pin.sym} 3000 850 0 1 {name=l650 lab=vss}
C {devices/lab_pin.sym} 3000 820 0 1 {name=l651 lab=vss}
T {dump diode, the starving diode's unit, sized to sit near ng at mid code} 3090 808 0 0 0.2 0.2 {}
