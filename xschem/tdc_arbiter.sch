v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 170 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 140 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} -20 170 0 0 {name=l3 lab=s}
C {devices/lab_pin.sym} 20 170 0 1 {name=l4 lab=vdd}
T {input pull-up, 2u: the node is back at vdd before the phase rises again} 45 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 200 20 310 {lab=a}
C {devices/lab_pin.sym} 20 370 0 1 {name=l5 lab=a_n}
C {devices/lab_pin.sym} -20 340 0 0 {name=l6 lab=s}
C {devices/lab_pin.sym} 20 340 0 1 {name=l7 lab=vss}
T {lvt 2u input on top, so the stack node is at vss whatever the last lap was} 45 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 510 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 370 20 480 {lab=a_n}
C {devices/lab_pin.sym} 20 540 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -20 510 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l10 lab=vss}
T {lvt 2u cross device, sets the time constant} 45 450 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 170 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 140 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 360 200 0 1 {name=l12 lab=a}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 360 170 0 1 {name=l14 lab=vdd}
T {cross pull-up, 2u: the losing node is back up in time for the clocked stage} 385 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 170 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 140 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 700 200 0 1 {name=l16 lab=b}
C {devices/lab_pin.sym} 660 170 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 700 170 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 170 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l20 lab=b}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l21 lab=f}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 340 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1040 200 1040 310 {lab=b}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l23 lab=b_n}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l24 lab=f}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 510 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1040 370 1040 480 {lab=b_n}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l27 lab=a}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 170 0 0 {name=M9 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l30 lab=fb}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l31 lab=f}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l32 lab=vdd}
T {fast phase complement: opens the clocked stage, then the hold tail} 1405 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 340 0 0 {name=M10 W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1380 200 1380 310 {lab=fb}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1340 340 0 0 {name=l34 lab=f}
C {devices/lab_pin.sym} 1380 340 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 170 0 0 {name=M11 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l38 lab=s}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l39 lab=vdd}
T {dummies: the slow input carries the fast input's extra gates, sized for a centred threshold} 1745 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 510 0 0 {name=M12 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1680 510 0 0 {name=l42 lab=s}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=M13 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l45 lab=p_u}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l46 lab=b}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l47 lab=vdd}
T {clocked inverter, p = not b while the fast phase is high; the input devices sit on the rails, so p's swing at the rise barely kicks b} 2085 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 170 0 0 {name=M14 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2060 30 2060 140 {lab=p_u}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l48 lab=p}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l49 lab=fb}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 340 0 0 {name=M15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2060 200 2060 310 {lab=p}
C {devices/lab_pin.sym} 2060 370 0 1 {name=l51 lab=p_d}
C {devices/lab_pin.sym} 2020 340 0 0 {name=l52 lab=f}
C {devices/lab_pin.sym} 2060 340 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 510 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2060 370 2060 480 {lab=p_d}
C {devices/lab_pin.sym} 2060 540 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l55 lab=b}
C {devices/lab_pin.sym} 2060 510 0 1 {name=l56 lab=vss}
T {0.84u: p falling at the rise kicks b less, so the threshold hardly follows the last lap} 2085 450 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l58 lab=q_u}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l59 lab=a}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l60 lab=vdd}
T {q = not a, 3u pull-up: q's rise is the slow edge of a decision} 2425 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 170 0 0 {name=M18 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2400 30 2400 140 {lab=q_u}
C {devices/lab_pin.sym} 2400 200 0 1 {name=l61 lab=q}
C {devices/lab_pin.sym} 2360 170 0 0 {name=l62 lab=fb}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 340 0 0 {name=M19 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 200 2400 310 {lab=q}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l64 lab=q_d}
C {devices/lab_pin.sym} 2360 340 0 0 {name=l65 lab=f}
C {devices/lab_pin.sym} 2400 340 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2380 510 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 370 2400 480 {lab=q_d}
C {devices/lab_pin.sym} 2400 540 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2360 510 0 0 {name=l68 lab=a}
C {devices/lab_pin.sym} 2400 510 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 0 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l71 lab=head}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l72 lab=f}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l73 lab=vdd}
T {hold head, on as soon as the fast phase falls} 2765 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 170 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2740 30 2740 140 {lab=head}
C {devices/lab_pin.sym} 2740 200 0 1 {name=l74 lab=p}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l75 lab=q}
C {devices/lab_pin.sym} 2740 170 0 1 {name=l76 lab=vdd}
T {hold loop, small so the clocked stage sets it at once; it goes on resolving a grant not yet clean at the fall} 2765 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 340 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2740 200 2740 310 {lab=p}
C {devices/lab_pin.sym} 2740 370 0 1 {name=l77 lab=tail}
C {devices/lab_pin.sym} 2700 340 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 2740 340 0 1 {name=l79 lab=vss}
T {lvt cross pair} 2765 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 510 0 0 {name=M24 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2740 370 2740 480 {lab=tail}
C {devices/lab_pin.sym} 2740 540 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2700 510 0 0 {name=l81 lab=fb}
C {devices/lab_pin.sym} 2740 510 0 1 {name=l82 lab=vss}
T {hold tail, on once fb rises} 2765 450 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 170 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 140 0 1 {name=l83 lab=head}
C {devices/lab_pin.sym} 3080 200 0 1 {name=l84 lab=q}
C {devices/lab_pin.sym} 3040 170 0 0 {name=l85 lab=p}
C {devices/lab_pin.sym} 3080 170 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 340 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3080 200 3080 310 {lab=q}
C {devices/lab_pin.sym} 3080 370 0 1 {name=l87 lab=tail}
C {devices/lab_pin.sym} 3040 340 0 0 {name=l88 lab=p}
C {devices/lab_pin.sym} 3080 340 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 170 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 140 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l91 lab=clr_b}
C {devices/lab_pin.sym} 3380 170 0 0 {name=l92 lab=clr}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l93 lab=vdd}
T {clear complement} 3445 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 340 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3420 200 3420 310 {lab=clr_b}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 3380 340 0 0 {name=l95 lab=clr}
C {devices/lab_pin.sym} 3420 340 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3740 170 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3760 140 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 3760 200 0 1 {name=l98 lab=np}
C {devices/lab_pin.sym} 3720 170 0 0 {name=l99 lab=p}
C {devices/lab_pin.sym} 3760 170 0 1 {name=l100 lab=vdd}
T {not p, forced high by the clear} 3785 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 340 0 0 {name=M30 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3760 200 3760 310 {lab=np}
C {devices/lab_pin.sym} 3760 370 0 1 {name=l101 lab=np_n}
C {devices/lab_pin.sym} 3720 340 0 0 {name=l102 lab=p}
C {devices/lab_pin.sym} 3760 340 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3740 510 0 0 {name=M31 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3760 370 3760 480 {lab=np_n}
C {devices/lab_pin.sym} 3760 540 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 3720 510 0 0 {name=l105 lab=clr_b}
C {devices/lab_pin.sym} 3760 510 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4080 170 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4100 140 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 4100 200 0 1 {name=l108 lab=np}
C {devices/lab_pin.sym} 4060 170 0 0 {name=l109 lab=clr_b}
C {devices/lab_pin.sym} 4100 170 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4420 170 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4440 140 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 4440 200 0 1 {name=l112 lab=nq}
C {devices/lab_pin.sym} 4400 170 0 0 {name=l113 lab=q}
C {devices/lab_pin.sym} 4440 170 0 1 {name=l114 lab=vdd}
T {not q, forced high by the clear} 4465 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 340 0 0 {name=M34 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4440 200 4440 310 {lab=nq}
C {devices/lab_pin.sym} 4440 370 0 1 {name=l115 lab=nq_n}
C {devices/lab_pin.sym} 4400 340 0 0 {name=l116 lab=q}
C {devices/lab_pin.sym} 4440 340 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4420 510 0 0 {name=M35 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4440 370 4440 480 {lab=nq_n}
C {devices/lab_pin.sym} 4440 540 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 4400 510 0 0 {name=l119 lab=clr_b}
C {devices/lab_pin.sym} 4440 510 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4760 170 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 140 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 4780 200 0 1 {name=l122 lab=nq}
C {devices/lab_pin.sym} 4740 170 0 0 {name=l123 lab=clr_b}
C {devices/lab_pin.sym} 4780 170 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5100 0 0 0 {name=M37 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l126 lab=sf_p}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l127 lab=p}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l128 lab=vdd}
T {slow first: p low and q high; p falls through nfets, so it goes direct and q through its inverse} 5145 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 170 0 0 {name=M38 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 5120 30 5120 140 {lab=sf_p}
C {devices/lab_pin.sym} 5120 200 0 1 {name=l129 lab=sf}
C {devices/lab_pin.sym} 5080 170 0 0 {name=l130 lab=nq}
C {devices/lab_pin.sym} 5120 170 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 340 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5120 200 5120 310 {lab=sf}
C {devices/lab_pin.sym} 5120 370 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 5080 340 0 0 {name=l133 lab=p}
C {devices/lab_pin.sym} 5120 340 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5440 340 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5460 310 0 1 {name=l135 lab=sf}
C {devices/lab_pin.sym} 5460 370 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 5420 340 0 0 {name=l137 lab=nq}
C {devices/lab_pin.sym} 5460 340 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5780 0 0 0 {name=M41 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5800 -30 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 5800 30 0 1 {name=l140 lab=ff_p}
C {devices/lab_pin.sym} 5760 0 0 0 {name=l141 lab=q}
C {devices/lab_pin.sym} 5800 0 0 1 {name=l142 lab=vdd}
T {fast first: q low and p high} 5825 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5780 170 0 0 {name=M42 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 5800 30 5800 140 {lab=ff_p}
C {devices/lab_pin.sym} 5800 200 0 1 {name=l143 lab=ff}
C {devices/lab_pin.sym} 5760 170 0 0 {name=l144 lab=np}
C {devices/lab_pin.sym} 5800 170 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5780 340 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5800 200 5800 310 {lab=ff}
C {devices/lab_pin.sym} 5800 370 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 5760 340 0 0 {name=l147 lab=q}
C {devices/lab_pin.sym} 5800 340 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6120 340 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6140 310 0 1 {name=l149 lab=ff}
C {devices/lab_pin.sym} 6140 370 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 6100 340 0 0 {name=l151 lab=np}
C {devices/lab_pin.sym} 6140 340 0 1 {name=l152 lab=vss}
C {devices/capa.sym} 0 850 0 0 {name=C1 m=1 value=0.5f}
C {devices/lab_pin.sym} 0 820 0 1 {name=l153 lab=a}
C {devices/lab_pin.sym} 0 880 0 1 {name=l154 lab=vss}
T {estimated wire load} 30 780 0 0 0.16 0.16 {}
C {devices/capa.sym} 340 850 0 0 {name=C2 m=1 value=0.5f}
C {devices/lab_pin.sym} 340 820 0 1 {name=l155 lab=b}
C {devices/lab_pin.sym} 340 880 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 680 850 0 0 {name=C3 m=1 value=0.3f}
C {devices/lab_pin.sym} 680 820 0 1 {name=l157 lab=p}
C {devices/lab_pin.sym} 680 880 0 1 {name=l158 lab=vss}
C {devices/capa.sym} 1020 850 0 0 {name=C4 m=1 value=0.3f}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l159 lab=q}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 1360 850 0 0 {name=C5 m=1 value=0.5f}
C {devices/lab_pin.sym} 1360 820 0 1 {name=l161 lab=fb}
C {devices/lab_pin.sym} 1360 880 0 1 {name=l162 lab=vss}
C {devices/capa.sym} 1700 850 0 0 {name=C6 m=1 value=0.5f}
C {devices/lab_pin.sym} 1700 820 0 1 {name=l163 lab=sf}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 2040 850 0 0 {name=C7 m=1 value=0.5f}
C {devices/lab_pin.sym} 2040 820 0 1 {name=l165 lab=ff}
C {devices/lab_pin.sym} 2040 880 0 1 {name=l166 lab=vss}
C {devices/iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -340 170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -340 340 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -340 510 0 0 {name=p4 lab=f}
C {devices/ipin.sym} -340 680 0 0 {name=p5 lab=clr}
C {devices/opin.sym} 6800 850 0 0 {name=p6 lab=sf}
C {devices/opin.sym} 6800 1020 0 0 {name=p7 lab=ff}
T {slow phase arbiter} 0 -160 0 0 0.3 0.3 {}
T {clocked stage and hold latch} 2040 -160 0 0 0.3 0.3 {}
T {dual-rail outputs} 3400 -160 0 0 0.3 0.3 {}
