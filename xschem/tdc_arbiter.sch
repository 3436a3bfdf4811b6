v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 370 0 1 {name=l2 lab=a_n}
C {devices/lab_pin.sym} -20 340 0 0 {name=l3 lab=s}
C {devices/lab_pin.sym} 20 340 0 1 {name=l4 lab=vss}
T {lvt 2u input on top, so the stack node is at vss whatever the last lap was} 45 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 510 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 370 20 480 {lab=a_n}
C {devices/lab_pin.sym} 20 540 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -20 510 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l7 lab=vss}
T {lvt 2u cross device, sets the time constant} 45 450 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 340 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l8 lab=b}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l9 lab=b_n}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l10 lab=f}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 510 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1040 370 1040 480 {lab=b_n}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 170 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 140 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 360 200 0 1 {name=l16 lab=a}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 360 170 0 1 {name=l18 lab=vdd}
T {cross pull-up, 1u keeps the node light} 385 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 170 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 140 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=a}
C {devices/lab_pin.sym} -20 170 0 0 {name=l21 lab=s}
C {devices/lab_pin.sym} 20 170 0 1 {name=l22 lab=vdd}
T {input pull-up, 2u: the node is back at vdd before the phase rises again} 45 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 170 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 140 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 700 200 0 1 {name=l24 lab=b}
C {devices/lab_pin.sym} 660 170 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 700 170 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 170 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l28 lab=b}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l29 lab=f}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 170 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l32 lab=a1}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l34 lab=vdd}
T {node buffer, keeps the latch off the arbiter nodes, 2u drives the clocked stage} 1405 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 340 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1380 200 1380 310 {lab=a1}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1340 340 0 0 {name=l36 lab=a}
C {devices/lab_pin.sym} 1380 340 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 170 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l39 lab=b1}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l40 lab=b}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 340 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 200 1720 310 {lab=b1}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} 1720 340 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 170 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 140 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l46 lab=f1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l47 lab=f}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l48 lab=vdd}
T {fast phase complement} 2085 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 340 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2060 200 2060 310 {lab=f1}
C {devices/lab_pin.sym} 2060 370 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2020 340 0 0 {name=l50 lab=f}
C {devices/lab_pin.sym} 2060 340 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2380 170 0 0 {name=M15 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 140 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2400 200 0 1 {name=l53 lab=s1}
C {devices/lab_pin.sym} 2360 170 0 0 {name=l54 lab=s}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l55 lab=vdd}
T {dummy: the slow input sees the fast input's load} 2425 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 340 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 200 2400 310 {lab=s1}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2360 340 0 0 {name=l57 lab=s}
C {devices/lab_pin.sym} 2400 340 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 170 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 140 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2740 200 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l61 lab=s}
C {devices/lab_pin.sym} 2740 170 0 1 {name=l62 lab=vdd}
T {dummy of the hold head} 2765 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 340 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 310 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2740 370 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2700 340 0 0 {name=l65 lab=s}
C {devices/lab_pin.sym} 2740 340 0 1 {name=l66 lab=vss}
T {dummies of the clocked pull-downs} 2765 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 340 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 310 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3080 370 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 3040 340 0 0 {name=l69 lab=s}
C {devices/lab_pin.sym} 3080 340 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M20 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l72 lab=p_u}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l73 lab=a1}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l74 lab=vdd}
T {clocked inverter, p follows a while the fast phase is high} 3445 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 170 0 0 {name=M21 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3420 30 3420 140 {lab=p_u}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l75 lab=p}
C {devices/lab_pin.sym} 3380 170 0 0 {name=l76 lab=f1}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 340 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3420 200 3420 310 {lab=p}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l78 lab=p_d}
C {devices/lab_pin.sym} 3380 340 0 0 {name=l79 lab=f}
C {devices/lab_pin.sym} 3420 340 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 510 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3420 370 3420 480 {lab=p_d}
C {devices/lab_pin.sym} 3420 540 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 3380 510 0 0 {name=l82 lab=a1}
C {devices/lab_pin.sym} 3420 510 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3740 0 0 0 {name=M24 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3760 -30 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 3760 30 0 1 {name=l85 lab=q_u}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l86 lab=b1}
C {devices/lab_pin.sym} 3760 0 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3740 170 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3760 30 3760 140 {lab=q_u}
C {devices/lab_pin.sym} 3760 200 0 1 {name=l88 lab=q}
C {devices/lab_pin.sym} 3720 170 0 0 {name=l89 lab=f1}
C {devices/lab_pin.sym} 3760 170 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3740 340 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3760 200 3760 310 {lab=q}
C {devices/lab_pin.sym} 3760 370 0 1 {name=l91 lab=q_d}
C {devices/lab_pin.sym} 3720 340 0 0 {name=l92 lab=f}
C {devices/lab_pin.sym} 3760 340 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3740 510 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3760 370 3760 480 {lab=q_d}
C {devices/lab_pin.sym} 3760 540 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 3720 510 0 0 {name=l95 lab=b1}
C {devices/lab_pin.sym} 3760 510 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4080 0 0 0 {name=M28 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4100 -30 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 4100 30 0 1 {name=l98 lab=head}
C {devices/lab_pin.sym} 4060 0 0 0 {name=l99 lab=f}
C {devices/lab_pin.sym} 4100 0 0 1 {name=l100 lab=vdd}
T {hold head, on as soon as the fast phase falls} 4125 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4080 170 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4100 30 4100 140 {lab=head}
C {devices/lab_pin.sym} 4100 200 0 1 {name=l101 lab=p}
C {devices/lab_pin.sym} 4060 170 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 4100 170 0 1 {name=l103 lab=vdd}
T {hold loop, small so the clocked inverters can turn it} 4125 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4420 170 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4440 140 0 1 {name=l104 lab=head}
C {devices/lab_pin.sym} 4440 200 0 1 {name=l105 lab=q}
C {devices/lab_pin.sym} 4400 170 0 0 {name=l106 lab=p}
C {devices/lab_pin.sym} 4440 170 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 340 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4100 200 4100 310 {lab=p}
C {devices/lab_pin.sym} 4100 370 0 1 {name=l108 lab=tail}
C {devices/lab_pin.sym} 4060 340 0 0 {name=l109 lab=q}
C {devices/lab_pin.sym} 4100 340 0 1 {name=l110 lab=vss}
T {lvt cross pair} 4125 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4420 340 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4440 200 4440 310 {lab=q}
C {devices/lab_pin.sym} 4440 370 0 1 {name=l111 lab=tail}
C {devices/lab_pin.sym} 4400 340 0 0 {name=l112 lab=p}
C {devices/lab_pin.sym} 4440 340 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4080 510 0 0 {name=M33 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4100 370 4100 480 {lab=tail}
C {devices/lab_pin.sym} 4100 540 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 4060 510 0 0 {name=l115 lab=f1}
C {devices/lab_pin.sym} 4100 510 0 1 {name=l116 lab=vss}
T {hold tail} 4125 450 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4760 170 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 140 0 1 {name=l117 lab=q}
C {devices/lab_pin.sym} 4780 200 0 1 {name=l118 lab=sf}
C {devices/lab_pin.sym} 4740 170 0 0 {name=l119 lab=p}
C {devices/lab_pin.sym} 4780 170 0 1 {name=l120 lab=vdd}
T {filter: high only once p is a threshold under q, 2u drives the catch gates} 4805 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 340 0 0 {name=M35 W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4780 200 4780 310 {lab=sf}
C {devices/lab_pin.sym} 4780 370 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 4740 340 0 0 {name=l122 lab=p}
C {devices/lab_pin.sym} 4780 340 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 340 0 0 {name=M36 W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 310 0 1 {name=l124 lab=sf}
C {devices/lab_pin.sym} 5120 370 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 5080 340 0 0 {name=l126 lab=clr}
C {devices/lab_pin.sym} 5120 340 0 1 {name=l127 lab=vss}
T {clear to undecided} 5145 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5440 170 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5460 140 0 1 {name=l128 lab=p}
C {devices/lab_pin.sym} 5460 200 0 1 {name=l129 lab=ff}
C {devices/lab_pin.sym} 5420 170 0 0 {name=l130 lab=q}
C {devices/lab_pin.sym} 5460 170 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5440 340 0 0 {name=M38 W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5460 200 5460 310 {lab=ff}
C {devices/lab_pin.sym} 5460 370 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 5420 340 0 0 {name=l133 lab=q}
C {devices/lab_pin.sym} 5460 340 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5780 340 0 0 {name=M39 W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5800 310 0 1 {name=l135 lab=ff}
C {devices/lab_pin.sym} 5800 370 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 5760 340 0 0 {name=l137 lab=clr}
C {devices/lab_pin.sym} 5800 340 0 1 {name=l138 lab=vss}
C {devices/capa.sym} 0 850 0 0 {name=C1 m=1 value=0.5f}
C {devices/lab_pin.sym} 0 820 0 1 {name=l139 lab=a}
C {devices/lab_pin.sym} 0 880 0 1 {name=l140 lab=vss}
T {estimated wire load} 30 780 0 0 0.16 0.16 {}
C {devices/capa.sym} 340 850 0 0 {name=C2 m=1 value=0.5f}
C {devices/lab_pin.sym} 340 820 0 1 {name=l141 lab=b}
C {devices/lab_pin.sym} 340 880 0 1 {name=l142 lab=vss}
C {devices/capa.sym} 680 850 0 0 {name=C3 m=1 value=0.3f}
C {devices/lab_pin.sym} 680 820 0 1 {name=l143 lab=a1}
C {devices/lab_pin.sym} 680 880 0 1 {name=l144 lab=vss}
C {devices/capa.sym} 1020 850 0 0 {name=C4 m=1 value=0.3f}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l145 lab=b1}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l146 lab=vss}
C {devices/capa.sym} 1360 850 0 0 {name=C5 m=1 value=0.5f}
C {devices/lab_pin.sym} 1360 820 0 1 {name=l147 lab=f1}
C {devices/lab_pin.sym} 1360 880 0 1 {name=l148 lab=vss}
C {devices/capa.sym} 1700 850 0 0 {name=C6 m=1 value=0.5f}
C {devices/lab_pin.sym} 1700 820 0 1 {name=l149 lab=p}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l150 lab=vss}
C {devices/capa.sym} 2040 850 0 0 {name=C7 m=1 value=0.5f}
C {devices/lab_pin.sym} 2040 820 0 1 {name=l151 lab=q}
C {devices/lab_pin.sym} 2040 880 0 1 {name=l152 lab=vss}
C {devices/capa.sym} 2380 850 0 0 {name=C8 m=1 value=0.5f}
C {devices/lab_pin.sym} 2380 820 0 1 {name=l153 lab=sf}
C {devices/lab_pin.sym} 2380 880 0 1 {name=l154 lab=vss}
C {devices/capa.sym} 2720 850 0 0 {name=C9 m=1 value=0.5f}
C {devices/lab_pin.sym} 2720 820 0 1 {name=l155 lab=ff}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l156 lab=vss}
C {devices/iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -340 170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -340 340 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -340 510 0 0 {name=p4 lab=f}
C {devices/ipin.sym} -340 680 0 0 {name=p5 lab=clr}
C {devices/opin.sym} 6180 850 0 0 {name=p6 lab=sf}
C {devices/opin.sym} 6180 1020 0 0 {name=p7 lab=ff}
T {slow phase arbiter} 0 -160 0 0 0.3 0.3 {}
T {dual-rail latch} 3400 -160 0 0 0.3 0.3 {}
