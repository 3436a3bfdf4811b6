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
C {devices/ipin.sym} -700 90 0 0 {name=p14 lab=t6}
C {devices/ipin.sym} -700 120 0 0 {name=p15 lab=t7}
C {devices/opin.sym} 1900 0 0 0 {name=p16 lab=q0}
C {devices/opin.sym} 1900 140 0 0 {name=p17 lab=q1}
C {devices/opin.sym} 1900 280 0 0 {name=p18 lab=q2}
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
C {gro_fast_buffer.sym} 1600 0 0 0 {name=xq0}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l24 lab=vss}
N 1680 0 1900 0 {lab=q0}
C {gro_fast_buffer.sym} 1600 140 0 0 {name=xq1}
C {devices/lab_pin.sym} 1520 140 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l27 lab=vss}
N 1680 140 1900 140 {lab=q1}
C {gro_fast_buffer.sym} 1600 280 0 0 {name=xq2}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l28 lab=c}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l30 lab=vss}
N 1680 280 1900 280 {lab=q2}
T {bias and trim dac} -200 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M1 W=0.42 L=2 nf=1 mult=954 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 600 0 1 {name=l31 lab=vdd}
T {local diode, 954 units on two legs from vbn, so that pd settles twice as fast} 110 588 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1005 model=pfet_01v8 spiceprefix=X}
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
C {gro_band_inverter.sym} 1100 450 0 0 {name=xb0}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l43 lab=b0}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l44 lab=b0_b}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l46 lab=vss}
T {band bit inverted for its cut} 1020 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M5 W=0.42 L=2 nf=1 mult=110 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l47 lab=vdd}
T {base units that a band bit turns off, so higher bands take larger steps} 1210 588 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 2 1 {name=M6 W=0.42 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l48 lab=vss}
N 1120 630 1120 650 {lab=sc0}
N 1120 650 1120 670 {lab=sc0}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l49 lab=sc0}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l51 lab=ng}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l52 lab=pd}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l53 lab=b0_b}
C {gro_band_inverter.sym} 1820 450 0 0 {name=xb1}
C {devices/lab_pin.sym} 1740 450 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 1900 450 0 1 {name=l55 lab=b1_b}
C {devices/lab_pin.sym} 1740 430 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1740 470 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=M7 W=0.42 L=2 nf=1 mult=145 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 700 2 1 {name=M8 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 700 0 1 {name=l59 lab=vss}
N 1840 630 1840 650 {lab=sc1}
N 1840 650 1840 670 {lab=sc1}
C {devices/lab_pin.sym} 1840 650 0 1 {name=l60 lab=sc1}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1840 730 0 1 {name=l62 lab=ng}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l63 lab=pd}
C {devices/lab_pin.sym} 1800 700 0 0 {name=l64 lab=b1_b}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=M9 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l65 lab=vdd}
T {trim bit, the unit device repeated} 2190 588 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 700 2 1 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 700 0 1 {name=l66 lab=vss}
T {bit switch} 2190 688 0 0 0.2 0.2 {}
N 2100 630 2100 650 {lab=st0}
N 2100 650 2100 670 {lab=st0}
C {devices/lab_pin.sym} 2100 650 0 1 {name=l67 lab=st0}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2100 730 0 1 {name=l69 lab=ng}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l70 lab=pd}
C {devices/lab_pin.sym} 2060 700 0 0 {name=l71 lab=t0}
C {sky130_fd_pr/pfet_01v8.sym} 2520 600 0 0 {name=M11 W=0.42 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 700 2 1 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 700 0 1 {name=l73 lab=vss}
N 2540 630 2540 650 {lab=st1}
N 2540 650 2540 670 {lab=st1}
C {devices/lab_pin.sym} 2540 650 0 1 {name=l74 lab=st1}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2540 730 0 1 {name=l76 lab=ng}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l77 lab=pd}
C {devices/lab_pin.sym} 2500 700 0 0 {name=l78 lab=t1}
C {sky130_fd_pr/pfet_01v8.sym} 2780 600 0 0 {name=M13 W=0.42 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 600 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2780 700 2 1 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 700 0 1 {name=l80 lab=vss}
N 2800 630 2800 650 {lab=st2}
N 2800 650 2800 670 {lab=st2}
C {devices/lab_pin.sym} 2800 650 0 1 {name=l81 lab=st2}
C {devices/lab_pin.sym} 2800 570 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2800 730 0 1 {name=l83 lab=ng}
C {devices/lab_pin.sym} 2760 600 0 0 {name=l84 lab=pd}
C {devices/lab_pin.sym} 2760 700 0 0 {name=l85 lab=t2}
C {sky130_fd_pr/pfet_01v8.sym} 3040 600 0 0 {name=M15 W=0.42 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 600 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3040 700 2 1 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 700 0 1 {name=l87 lab=vss}
N 3060 630 3060 650 {lab=st3}
N 3060 650 3060 670 {lab=st3}
C {devices/lab_pin.sym} 3060 650 0 1 {name=l88 lab=st3}
C {devices/lab_pin.sym} 3060 570 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 3060 730 0 1 {name=l90 lab=ng}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l91 lab=pd}
C {devices/lab_pin.sym} 3020 700 0 0 {name=l92 lab=t3}
C {sky130_fd_pr/pfet_01v8.sym} 3300 600 0 0 {name=M17 W=0.42 L=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 700 2 1 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 700 0 1 {name=l94 lab=vss}
N 3320 630 3320 650 {lab=st4}
N 3320 650 3320 670 {lab=st4}
C {devices/lab_pin.sym} 3320 650 0 1 {name=l95 lab=st4}
C {devices/lab_pin.sym} 3320 570 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 3320 730 0 1 {name=l97 lab=ng}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l98 lab=pd}
C {devices/lab_pin.sym} 3280 700 0 0 {name=l99 lab=t4}
C {sky130_fd_pr/pfet_01v8.sym} 3560 600 0 0 {name=M19 W=0.42 L=2 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 600 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3560 700 2 1 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 700 0 1 {name=l101 lab=vss}
N 3580 630 3580 650 {lab=st5}
N 3580 650 3580 670 {lab=st5}
C {devices/lab_pin.sym} 3580 650 0 1 {name=l102 lab=st5}
C {devices/lab_pin.sym} 3580 570 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 3580 730 0 1 {name=l104 lab=ng}
C {devices/lab_pin.sym} 3540 600 0 0 {name=l105 lab=pd}
C {devices/lab_pin.sym} 3540 700 0 0 {name=l106 lab=t5}
C {sky130_fd_pr/pfet_01v8.sym} 3820 600 0 0 {name=M21 W=0.42 L=2 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 600 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3820 700 2 1 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 700 0 1 {name=l108 lab=vss}
N 3840 630 3840 650 {lab=st6}
N 3840 650 3840 670 {lab=st6}
C {devices/lab_pin.sym} 3840 650 0 1 {name=l109 lab=st6}
C {devices/lab_pin.sym} 3840 570 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 3840 730 0 1 {name=l111 lab=ng}
C {devices/lab_pin.sym} 3800 600 0 0 {name=l112 lab=pd}
C {devices/lab_pin.sym} 3800 700 0 0 {name=l113 lab=t6}
C {sky130_fd_pr/pfet_01v8.sym} 4080 600 0 0 {name=M23 W=0.42 L=2 nf=1 mult=128 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4100 600 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4080 700 2 1 {name=M24 W=0.42 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4100 700 0 1 {name=l115 lab=vss}
N 4100 630 4100 650 {lab=st7}
N 4100 650 4100 670 {lab=st7}
C {devices/lab_pin.sym} 4100 650 0 1 {name=l116 lab=st7}
C {devices/lab_pin.sym} 4100 570 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 4100 730 0 1 {name=l118 lab=ng}
C {devices/lab_pin.sym} 4060 600 0 0 {name=l119 lab=pd}
C {devices/lab_pin.sym} 4060 700 0 0 {name=l120 lab=t7}
T {starving mirror and range bands} -200 950 0 0 0.4 0.4 {}
T {The bands are parallel legs of the mirror, so a band scales every trim step alike.} -200 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M25 W=1 L=0.25 nf=1 mult=110 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l121 lab=vss}
T {starving mirror, wide and short for a low rail at full code} 110 1088 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l122 lab=vt}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l124 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M26 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l125 lab=vss}
T {band switch, wide to keep the rail low} 750 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=M27 W=1 L=0.25 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l126 lab=vss}
T {range band leg} 750 1188 0 0 0.2 0.2 {}
N 660 1130 660 1150 {lab=sb0}
N 660 1150 660 1170 {lab=sb0}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l127 lab=sb0}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l128 lab=vt}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l130 lab=b0}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l131 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1100 0 0 {name=M28 W=11 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1100 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M29 W=1 L=0.25 nf=1 mult=60 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l133 lab=vss}
N 1140 1130 1140 1150 {lab=sb1}
N 1140 1150 1140 1170 {lab=sb1}
C {devices/lab_pin.sym} 1140 1150 0 1 {name=l134 lab=sb1}
C {devices/lab_pin.sym} 1140 1070 0 1 {name=l135 lab=vt}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l137 lab=b1}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l138 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1100 0 0 {name=M30 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l139 lab=vss}
T {series switches of the leg for both band bits, each twice as wide} 1470 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1200 0 0 {name=M31 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=M32 W=1 L=0.25 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l141 lab=vss}
N 1380 1130 1380 1150 {lab=sw2_0}
N 1380 1150 1380 1170 {lab=sw2_0}
C {devices/lab_pin.sym} 1380 1150 0 1 {name=l142 lab=sw2_0}
N 1380 1230 1380 1250 {lab=sb2}
N 1380 1250 1380 1270 {lab=sb2}
C {devices/lab_pin.sym} 1380 1250 0 1 {name=l143 lab=sb2}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l144 lab=vt}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l146 lab=b0}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l147 lab=b1}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l148 lab=ng}
T {freeze load} -200 1450 0 0 0.4 0.4 {}
T {A tenth of the mirror, its drain held at vt by a matched pair on one gate, takes the current that the mirror takes at the rail's level, triode or not.} -200 1500 0 0 0.2 0.2 {}
T {The pair's second leg returns that tenth to the rail, so the ring takes nine tenths of the mirror. While the ring is frozen, a copy of its stages runs on the same rail and takes the ring's share, so the rail keeps its running level at every code, corner and duty cycle.} -200 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M33 W=1 L=0.25 nf=1 mult=11 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l149 lab=vss}
T {replica leg, a tenth} 110 1688 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l150 lab=x}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l152 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 320 1700 0 0 {name=M34 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1700 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=M35 W=1 L=0.25 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l154 lab=vss}
N 340 1730 340 1750 {lab=rb0}
N 340 1750 340 1770 {lab=rb0}
C {devices/lab_pin.sym} 340 1750 0 1 {name=l155 lab=rb0}
C {devices/lab_pin.sym} 340 1670 0 1 {name=l156 lab=x}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 300 1700 0 0 {name=l158 lab=b0}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l159 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 520 1700 0 0 {name=M36 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M37 W=1 L=0.25 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l161 lab=vss}
N 540 1730 540 1750 {lab=rb1}
N 540 1750 540 1770 {lab=rb1}
C {devices/lab_pin.sym} 540 1750 0 1 {name=l162 lab=rb1}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l163 lab=x}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l165 lab=b1}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l166 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=M38 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=M39 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1900 0 0 {name=M40 W=1 L=0.25 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1900 0 1 {name=l169 lab=vss}
N 740 1730 740 1750 {lab=rw2_0}
N 740 1750 740 1770 {lab=rw2_0}
C {devices/lab_pin.sym} 740 1750 0 1 {name=l170 lab=rw2_0}
N 740 1830 740 1850 {lab=rb2}
N 740 1850 740 1870 {lab=rb2}
C {devices/lab_pin.sym} 740 1850 0 1 {name=l171 lab=rb2}
C {devices/lab_pin.sym} 740 1670 0 1 {name=l172 lab=x}
C {devices/lab_pin.sym} 740 1930 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l174 lab=b0}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l175 lab=b1}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l176 lab=ng}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1700 0 0 {name=M41 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1700 0 1 {name=l177 lab=vdd}
T {replica mirror, lvt for headroom} 1130 1688 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1800 0 0 {name=M42 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1800 0 1 {name=l178 lab=vss}
T {holds the replica drain at vt} 1130 1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1900 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1900 0 1 {name=l179 lab=vss}
N 1040 1730 1040 1750 {lab=rn}
N 1040 1750 1040 1770 {lab=rn}
C {devices/lab_pin.sym} 1040 1750 0 1 {name=l180 lab=rn}
N 1040 1830 1040 1850 {lab=ys}
N 1040 1850 1040 1870 {lab=ys}
C {devices/lab_pin.sym} 1040 1850 0 1 {name=l181 lab=ys}
C {devices/lab_pin.sym} 1040 1670 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1040 1930 0 1 {name=l183 lab=x}
N 1000 1700 1000 1750 {lab=rn}
N 1000 1750 1040 1750 {lab=rn}
C {devices/lab_pin.sym} 1000 1800 0 0 {name=l184 lab=g}
C {devices/lab_pin.sym} 1000 1900 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1700 0 0 {name=M44 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 1700 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1800 0 0 {name=M45 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1800 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1900 0 0 {name=M46 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1900 0 1 {name=l188 lab=vss}
T {matches the series switch of the replica leg} 1570 1888 0 0 0.2 0.2 {}
N 1480 1730 1480 1750 {lab=g}
N 1480 1750 1480 1770 {lab=g}
C {devices/lab_pin.sym} 1480 1750 0 1 {name=l189 lab=g}
N 1480 1830 1480 1850 {lab=rs}
N 1480 1850 1480 1870 {lab=rs}
C {devices/lab_pin.sym} 1480 1850 0 1 {name=l190 lab=rs}
C {devices/lab_pin.sym} 1480 1670 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1480 1930 0 1 {name=l192 lab=vt}
C {devices/lab_pin.sym} 1440 1700 0 0 {name=l193 lab=rn}
N 1440 1800 1440 1750 {lab=g}
N 1440 1750 1480 1750 {lab=g}
C {devices/lab_pin.sym} 1440 1900 0 0 {name=l194 lab=vdd}
T {dummy ring, a copy of the ring's stages and node loads} 1780 1560 0 0 0.2 0.2 {}
C {gro_stage.sym} 1860 1750 0 0 {name=xd0}
C {devices/lab_pin.sym} 1780 1750 0 0 {name=l300 lab=dc}
C {devices/lab_pin.sym} 1940 1750 0 1 {name=l301 lab=da}
C {devices/lab_pin.sym} 1780 1790 0 0 {name=l302 lab=en_b}
C {devices/lab_pin.sym} 1780 1710 0 0 {name=l303 lab=en}
C {devices/lab_pin.sym} 1940 1790 0 1 {name=l304 lab=vt}
C {devices/lab_pin.sym} 1940 1710 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1940 1810 0 1 {name=l306 lab=vss}
C {gro_stage.sym} 2160 1750 0 0 {name=xd1}
C {devices/lab_pin.sym} 2080 1750 0 0 {name=l307 lab=da}
C {devices/lab_pin.sym} 2240 1750 0 1 {name=l308 lab=db}
C {devices/lab_pin.sym} 2080 1790 0 0 {name=l309 lab=en_b}
C {devices/lab_pin.sym} 2080 1710 0 0 {name=l310 lab=en}
C {devices/lab_pin.sym} 2240 1790 0 1 {name=l311 lab=vt}
C {devices/lab_pin.sym} 2240 1710 0 1 {name=l312 lab=vdd}
C {devices/lab_pin.sym} 2240 1810 0 1 {name=l313 lab=vss}
C {gro_stage.sym} 2460 1750 0 0 {name=xd2}
C {devices/lab_pin.sym} 2380 1750 0 0 {name=l314 lab=db}
C {devices/lab_pin.sym} 2540 1750 0 1 {name=l315 lab=dc}
C {devices/lab_pin.sym} 2380 1790 0 0 {name=l316 lab=en_b}
C {devices/lab_pin.sym} 2380 1710 0 0 {name=l317 lab=en}
C {devices/lab_pin.sym} 2540 1790 0 1 {name=l318 lab=vt}
C {devices/lab_pin.sym} 2540 1710 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 2540 1810 0 1 {name=l320 lab=vss}
T {the enables swapped: runs while the ring is frozen} 1780 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 1700 0 0 {name=M56 W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1700 0 0 {name=l321 lab=da}
C {devices/lab_pin.sym} 2800 1670 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 2800 1700 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 2800 1730 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1820 0 0 {name=M57 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1820 0 0 {name=l325 lab=da}
C {devices/lab_pin.sym} 2800 1790 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 2800 1820 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 2800 1850 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1700 0 0 {name=M58 W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 1700 0 0 {name=l329 lab=db}
C {devices/lab_pin.sym} 3100 1670 0 1 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 3100 1700 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 3100 1730 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1820 0 0 {name=M59 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 1820 0 0 {name=l333 lab=db}
C {devices/lab_pin.sym} 3100 1790 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 3100 1820 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 3100 1850 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3380 1700 0 0 {name=M60 W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 1700 0 0 {name=l337 lab=dc}
C {devices/lab_pin.sym} 3400 1670 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 3400 1700 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 3400 1730 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3380 1820 0 0 {name=M61 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 1820 0 0 {name=l341 lab=dc}
C {devices/lab_pin.sym} 3400 1790 0 1 {name=l342 lab=vss}
C {devices/lab_pin.sym} 3400 1820 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 3400 1850 0 1 {name=l344 lab=vss}
T {gate load of a phase buffer's input, pfet and nfet} 2780 1600 0 0 0.2 0.2 {}
T {no start device: one that holds a node while the ring runs restarts the copy from a set state at every freeze, and its first edge comes late.} 3660 1738 0 0 0.2 0.2 {}
T {start-up} -200 2030 0 0 0.4 0.4 {}
T {The replica loop also rests with no current at all, as a DC solve at ss_hot found it, so a skewed inverter pulls the replica diode down until the pair's gate is up.} -200 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M52 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l212 lab=vdd}
T {start-up sense, weak pull-up for a low threshold} 110 2188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l213 lab=vss}
N 20 2230 20 2250 {lab=su}
N 20 2250 20 2270 {lab=su}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l215 lab=vss}
N -20 2200 -20 2250 {lab=g}
N -20 2250 -20 2300 {lab=g}
N -20 2250 -100 2250 {lab=g}
C {devices/lab_pin.sym} -100 2250 0 0 {name=l216 lab=g}
N 20 2250 200 2250 {lab=su}
C {devices/lab_pin.sym} 200 2250 0 1 {name=l217 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} 560 2250 0 0 {name=M54 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2250 0 1 {name=l218 lab=vss}
T {start-up pull on the replica diode} 670 2238 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 2220 0 1 {name=l219 lab=rn}
C {devices/lab_pin.sym} 580 2280 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 540 2250 0 0 {name=l221 lab=su}
T {estimated wire loads} -200 2450 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2600 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l222 lab=vt}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l223 lab=vss}
T {starved rail wire} 15 2608 0 0 0.16 0.16 {}
C {devices/capa.sym} 300 2600 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l224 lab=ng}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l225 lab=vss}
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
C {devices/lab_pin.sym} 900 2570 0 0 {name=l228 lab=en}
C {devices/lab_pin.sym} 900 2630 0 0 {name=l229 lab=vss}
T {enable wire} 915 2608 0 0 0.16 0.16 {}
C {devices/capa.sym} 1200 2600 0 0 {name=C8 m=1 value=3f}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l230 lab=en_b}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l231 lab=vss}
T {enable wire} 1215 2608 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=M100 W=0.42 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l600 lab=nd}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l601 lab=b0}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l602 lab=sc0}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l603 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 820 0 0 {name=M101 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 790 0 1 {name=l604 lab=nd}
C {devices/lab_pin.sym} 1900 820 0 0 {name=l605 lab=b1}
C {devices/lab_pin.sym} 1940 850 0 1 {name=l606 lab=sc1}
C {devices/lab_pin.sym} 1940 820 0 1 {name=l607 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 820 0 0 {name=M102 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 790 0 1 {name=l608 lab=nd}
C {devices/lab_pin.sym} 2160 820 0 0 {name=l609 lab=t0_b}
C {devices/lab_pin.sym} 2200 850 0 1 {name=l610 lab=st0}
C {devices/lab_pin.sym} 2200 820 0 1 {name=l611 lab=vss}
C {gro_band_inverter.sym} 2140 460 0 0 {name=xit0}
C {devices/lab_pin.sym} 2060 460 0 0 {name=l612 lab=t0}
C {devices/lab_pin.sym} 2220 460 0 1 {name=l613 lab=t0_b}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l614 lab=vdd}
C {devices/lab_pin.sym} 2060 480 0 0 {name=l615 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 820 0 0 {name=M103 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 790 0 1 {name=l616 lab=nd}
C {devices/lab_pin.sym} 2600 820 0 0 {name=l617 lab=t1_b}
C {devices/lab_pin.sym} 2640 850 0 1 {name=l618 lab=st1}
C {devices/lab_pin.sym} 2640 820 0 1 {name=l619 lab=vss}
C {gro_band_inverter.sym} 2580 460 0 0 {name=xit1}
C {devices/lab_pin.sym} 2500 460 0 0 {name=l620 lab=t1}
C {devices/lab_pin.sym} 2660 460 0 1 {name=l621 lab=t1_b}
C {devices/lab_pin.sym} 2500 440 0 0 {name=l622 lab=vdd}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l623 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 820 0 0 {name=M104 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 790 0 1 {name=l624 lab=nd}
C {devices/lab_pin.sym} 2860 820 0 0 {name=l625 lab=t2_b}
C {devices/lab_pin.sym} 2900 850 0 1 {name=l626 lab=st2}
C {devices/lab_pin.sym} 2900 820 0 1 {name=l627 lab=vss}
C {gro_band_inverter.sym} 2840 460 0 0 {name=xit2}
C {devices/lab_pin.sym} 2760 460 0 0 {name=l628 lab=t2}
C {devices/lab_pin.sym} 2920 460 0 1 {name=l629 lab=t2_b}
C {devices/lab_pin.sym} 2760 440 0 0 {name=l630 lab=vdd}
C {devices/lab_pin.sym} 2760 480 0 0 {name=l631 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3140 820 0 0 {name=M105 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 790 0 1 {name=l632 lab=nd}
C {devices/lab_pin.sym} 3120 820 0 0 {name=l633 lab=t3_b}
C {devices/lab_pin.sym} 3160 850 0 1 {name=l634 lab=st3}
C {devices/lab_pin.sym} 3160 820 0 1 {name=l635 lab=vss}
C {gro_band_inverter.sym} 3100 460 0 0 {name=xit3}
C {devices/lab_pin.sym} 3020 460 0 0 {name=l636 lab=t3}
C {devices/lab_pin.sym} 3180 460 0 1 {name=l637 lab=t3_b}
C {devices/lab_pin.sym} 3020 440 0 0 {name=l638 lab=vdd}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l639 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 820 0 0 {name=M106 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 790 0 1 {name=l640 lab=nd}
C {devices/lab_pin.sym} 3380 820 0 0 {name=l641 lab=t4_b}
C {devices/lab_pin.sym} 3420 850 0 1 {name=l642 lab=st4}
C {devices/lab_pin.sym} 3420 820 0 1 {name=l643 lab=vss}
C {gro_band_inverter.sym} 3360 460 0 0 {name=xit4}
C {devices/lab_pin.sym} 3280 460 0 0 {name=l644 lab=t4}
C {devices/lab_pin.sym} 3440 460 0 1 {name=l645 lab=t4_b}
C {devices/lab_pin.sym} 3280 440 0 0 {name=l646 lab=vdd}
C {devices/lab_pin.sym} 3280 480 0 0 {name=l647 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3660 820 0 0 {name=M107 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 790 0 1 {name=l648 lab=nd}
C {devices/lab_pin.sym} 3640 820 0 0 {name=l649 lab=t5_b}
C {devices/lab_pin.sym} 3680 850 0 1 {name=l650 lab=st5}
C {devices/lab_pin.sym} 3680 820 0 1 {name=l651 lab=vss}
C {gro_band_inverter.sym} 3620 460 0 0 {name=xit5}
C {devices/lab_pin.sym} 3540 460 0 0 {name=l652 lab=t5}
C {devices/lab_pin.sym} 3700 460 0 1 {name=l653 lab=t5_b}
C {devices/lab_pin.sym} 3540 440 0 0 {name=l654 lab=vdd}
C {devices/lab_pin.sym} 3540 480 0 0 {name=l655 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 820 0 0 {name=M108 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3940 790 0 1 {name=l656 lab=nd}
C {devices/lab_pin.sym} 3900 820 0 0 {name=l657 lab=t6_b}
C {devices/lab_pin.sym} 3940 850 0 1 {name=l658 lab=st6}
C {devices/lab_pin.sym} 3940 820 0 1 {name=l659 lab=vss}
C {gro_band_inverter.sym} 3880 460 0 0 {name=xit6}
C {devices/lab_pin.sym} 3800 460 0 0 {name=l660 lab=t6}
C {devices/lab_pin.sym} 3960 460 0 1 {name=l661 lab=t6_b}
C {devices/lab_pin.sym} 3800 440 0 0 {name=l662 lab=vdd}
C {devices/lab_pin.sym} 3800 480 0 0 {name=l663 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4180 820 0 0 {name=M109 W=0.42 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4200 790 0 1 {name=l664 lab=nd}
C {devices/lab_pin.sym} 4160 820 0 0 {name=l665 lab=t7_b}
C {devices/lab_pin.sym} 4200 850 0 1 {name=l666 lab=st7}
C {devices/lab_pin.sym} 4200 820 0 1 {name=l667 lab=vss}
C {gro_band_inverter.sym} 4140 460 0 0 {name=xit7}
C {devices/lab_pin.sym} 4060 460 0 0 {name=l668 lab=t7}
C {devices/lab_pin.sym} 4220 460 0 1 {name=l669 lab=t7_b}
C {devices/lab_pin.sym} 4060 440 0 0 {name=l670 lab=vdd}
C {devices/lab_pin.sym} 4060 480 0 0 {name=l671 lab=vss}
T {steering switch: an idle leg keeps its current, into nd, so its drain and pd stay put} 2290 808 0 0 0.2 0.2 {}
T {trim bit inverted for its steering switch} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 820 0 0 {name=M110 W=1 L=0.25 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4500 790 0 1 {name=l672 lab=nd}
C {devices/lab_pin.sym} 4460 820 0 0 {name=l673 lab=nd}
C {devices/lab_pin.sym} 4500 850 0 1 {name=l674 lab=vss}
C {devices/lab_pin.sym} 4500 820 0 1 {name=l675 lab=vss}
T {dump diode, the starving diode's unit, sized to sit near ng at mid code} 4590 808 0 0 0.2 0.2 {}
T {one switch unit for each 34 units of leg, so that a switch drops under about 20 mV at ss_hot} 2190 728 0 0 0.2 0.2 {}
