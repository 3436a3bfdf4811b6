v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 80 80 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} 80 120 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} 80 160 0 0 {name=p5 lab=fb_clk}
T {reset: asserted at once, released on a falling ck edge} 340 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPr W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {local reset, slow is fine} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MNr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l5 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 780 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MPk W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l10 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {must pass the highest ck} 1170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MNk W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l15 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=MPsma W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 30 0 0 {name=l18 sig_type=std_logic lab=sm_p}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l19 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {c2mos master, open while ck is high} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPsmb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l21 sig_type=std_logic lab=sm_p}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l22 sig_type=std_logic lab=rsm}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MNsmb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l25 sig_type=std_logic lab=rsm}
C {devices/lab_pin.sym} 420 210 0 0 {name=l26 sig_type=std_logic lab=sm_n}
C {devices/lab_pin.sym} 380 180 0 0 {name=l27 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 180 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 180 0 0 {name=MNsma W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l29 sig_type=std_logic lab=sm_n}
C {devices/lab_pin.sym} 780 210 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 180 0 0 {name=l31 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 780 180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 180 0 0 {name=MPssa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 210 0 0 {name=l34 sig_type=std_logic lab=ss_p}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l35 sig_type=std_logic lab=rsm}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {c2mos slave: a held tspc output dips on every edge, this one does not} 1170 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 180 0 0 {name=MPssb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l37 sig_type=std_logic lab=ss_p}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l38 sig_type=std_logic lab=rsync}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l39 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 180 0 0 {name=MNssb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 150 0 0 {name=l41 sig_type=std_logic lab=rsync}
C {devices/lab_pin.sym} 1860 210 0 0 {name=l42 sig_type=std_logic lab=ss_n}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l43 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1860 180 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 180 0 0 {name=MNssa W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l45 sig_type=std_logic lab=ss_n}
C {devices/lab_pin.sym} 2220 210 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l47 sig_type=std_logic lab=rsm}
C {devices/lab_pin.sym} 2220 180 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=MPe0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 390 0 0 {name=l50 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 380 360 0 0 {name=l51 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 420 360 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {fans out to every stage} 450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 360 0 0 {name=MPe1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 330 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 390 0 0 {name=l54 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 740 360 0 0 {name=l55 sig_type=std_logic lab=rsync}
C {devices/lab_pin.sym} 780 360 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=MNe0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l57 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 1140 390 0 0 {name=l58 sig_type=std_logic lab=e_s0}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l59 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1140 360 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 360 0 0 {name=MNe1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l61 sig_type=std_logic lab=e_s0}
C {devices/lab_pin.sym} 1500 390 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l63 sig_type=std_logic lab=rsync}
C {devices/lab_pin.sym} 1500 360 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 360 0 0 {name=MPe W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 390 0 0 {name=l66 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l67 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=MNe W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l69 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l71 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l72 sig_type=std_logic lab=vss}
T {stage 1 is held with q1 high, so after any release q1 falls on the first rising ck edge and rises on the second} 360 520 0 0 0.25 0.25 {}
T {stage 1} 340 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=MP11 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 750 0 0 {name=l74 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 380 720 0 0 {name=l75 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 420 720 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {stack of two, sized for 3.75 GHz} 450 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 720 0 0 {name=MP12 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 690 0 0 {name=l77 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 780 750 0 0 {name=l78 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 740 720 0 0 {name=l79 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 720 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 720 0 0 {name=MN11 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 690 0 0 {name=l81 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1140 750 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l83 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l84 sig_type=std_logic lab=vss}
T {x pull-down, half the stack} 1170 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=MP13 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l86 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l87 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {precharge within half a cycle} 1530 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 720 0 0 {name=MN12 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 690 0 0 {name=l89 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1860 750 0 0 {name=l90 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l91 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l92 sig_type=std_logic lab=vss}
T {three-high stack, 2x for speed} 1890 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 720 0 0 {name=MP14 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 690 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l94 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l95 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {q rise drives next stage and feedback} 2250 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN14 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l97 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l98 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l99 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 900 0 0 {name=l100 sig_type=std_logic lab=vss}
T {two-high stack} 450 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 900 0 0 {name=MN13 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 870 0 0 {name=l101 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 780 930 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 900 0 0 {name=l103 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 900 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 900 0 0 {name=MN15 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 870 0 0 {name=l105 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l106 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l107 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 900 0 0 {name=MN16 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l109 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l111 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l112 sig_type=std_logic lab=vss}
T {reset opens the q pull-down} 1530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 900 0 0 {name=MP15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 870 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 930 0 0 {name=l114 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l115 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1860 900 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {reset pulls q high} 1890 880 0 0 0.2 0.2 {}
T {stage 2} 340 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1080 0 0 {name=MP21 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l118 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l119 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {smaller at 1.6 GHz} 450 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1080 0 0 {name=MP22 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l121 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 780 1110 0 0 {name=l122 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 740 1080 0 0 {name=l123 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1080 0 0 {name=MN21 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1050 0 0 {name=l125 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1140 1110 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l127 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1080 0 0 {name=MP23 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1050 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1110 0 0 {name=l130 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1460 1080 0 0 {name=l131 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1500 1080 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1080 0 0 {name=MN22 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1050 0 0 {name=l133 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1860 1110 0 0 {name=l134 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l135 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1860 1080 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1080 0 0 {name=MP24 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1050 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1110 0 0 {name=l138 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2180 1080 0 0 {name=l139 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2220 1080 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {wide q pull-up for restart lag} 2250 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=MN24 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l141 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l142 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 380 1260 0 0 {name=l143 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 420 1260 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1260 0 0 {name=MN23 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l145 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 780 1290 0 0 {name=l146 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 740 1260 0 0 {name=l147 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 780 1260 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1260 0 0 {name=MN26 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1230 0 0 {name=l149 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1140 1290 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1260 0 0 {name=l151 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1140 1260 0 0 {name=l152 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1260 0 0 {name=MN25 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l153 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1500 1290 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1260 0 0 {name=l155 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1500 1260 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1260 0 0 {name=MP25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1230 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 1290 0 0 {name=l158 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1820 1260 0 0 {name=l159 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1860 1260 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1260 0 0 {name=MN27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l161 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2220 1290 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1260 0 0 {name=l163 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 2220 1260 0 0 {name=l164 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MN2x W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l165 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l167 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l168 sig_type=std_logic lab=vss}
T {holds x2 low, so stage 2 cannot fire on release while q1 is high} 450 1420 0 0 0.2 0.2 {}
T {stage 3} 340 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1620 0 0 {name=MP31 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l170 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 380 1620 0 0 {name=l171 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {small, 800 MHz and below} 450 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1620 0 0 {name=MP32 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1590 0 0 {name=l173 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l174 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 740 1620 0 0 {name=l175 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 780 1620 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1620 0 0 {name=MN31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1590 0 0 {name=l177 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1140 1650 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1620 0 0 {name=l179 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1140 1620 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1620 0 0 {name=MP33 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1590 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1650 0 0 {name=l182 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1460 1620 0 0 {name=l183 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1500 1620 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1620 0 0 {name=MN32 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1590 0 0 {name=l185 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1860 1650 0 0 {name=l186 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1820 1620 0 0 {name=l187 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1860 1620 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1620 0 0 {name=MP34 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1590 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1650 0 0 {name=l190 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2180 1620 0 0 {name=l191 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 2220 1620 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {wide q pull-up for restart lag} 2250 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MN34 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l193 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l194 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l195 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1800 0 0 {name=MN33 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l197 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l198 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l199 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=MN36 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1770 0 0 {name=l201 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1140 1830 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l203 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l204 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1800 0 0 {name=MN35 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l205 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l207 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1500 1800 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1800 0 0 {name=MP35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1770 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 1830 0 0 {name=l210 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l211 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1860 1800 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1800 0 0 {name=MN37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l213 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l215 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l216 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 1780 0 0 0.2 0.2 {}
T {stage 4} 340 1880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1980 0 0 {name=MP41 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2010 0 0 {name=l218 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 380 1980 0 0 {name=l219 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 420 1980 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {small, 800 MHz and below} 450 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1980 0 0 {name=MP42 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l221 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 780 2010 0 0 {name=l222 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 740 1980 0 0 {name=l223 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 780 1980 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1980 0 0 {name=MN41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1950 0 0 {name=l225 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1140 2010 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1980 0 0 {name=l227 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1140 1980 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1980 0 0 {name=MP43 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1950 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2010 0 0 {name=l230 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 1460 1980 0 0 {name=l231 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1500 1980 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1980 0 0 {name=MN42 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1950 0 0 {name=l233 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 1860 2010 0 0 {name=l234 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1820 1980 0 0 {name=l235 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1860 1980 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1980 0 0 {name=MP44 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1950 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2010 0 0 {name=l238 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2180 1980 0 0 {name=l239 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 2220 1980 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {wide q pull-up for restart lag} 2250 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=MN44 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l241 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 420 2190 0 0 {name=l242 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 380 2160 0 0 {name=l243 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 420 2160 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 2160 0 0 {name=MN43 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2130 0 0 {name=l245 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 780 2190 0 0 {name=l246 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 740 2160 0 0 {name=l247 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 780 2160 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2160 0 0 {name=MN46 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2130 0 0 {name=l249 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 1140 2190 0 0 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2160 0 0 {name=l251 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1140 2160 0 0 {name=l252 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2160 0 0 {name=MN45 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2130 0 0 {name=l253 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1500 2190 0 0 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2160 0 0 {name=l255 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 1500 2160 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2160 0 0 {name=MP45 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2130 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 2190 0 0 {name=l258 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 1820 2160 0 0 {name=l259 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1860 2160 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2160 0 0 {name=MN47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l261 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2220 2190 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 2160 0 0 {name=l263 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 2220 2160 0 0 {name=l264 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 2140 0 0 0.2 0.2 {}
T {stage 5} 340 2240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2340 0 0 {name=MP51 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2310 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l266 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 380 2340 0 0 {name=l267 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 420 2340 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {small, 800 MHz and below} 450 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2340 0 0 {name=MP52 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2310 0 0 {name=l269 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l270 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 740 2340 0 0 {name=l271 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 780 2340 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2340 0 0 {name=MN51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2310 0 0 {name=l273 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1140 2370 0 0 {name=l274 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2340 0 0 {name=l275 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 1140 2340 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2340 0 0 {name=MP53 W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2310 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l278 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 1460 2340 0 0 {name=l279 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1500 2340 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2340 0 0 {name=MN52 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2310 0 0 {name=l281 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 1860 2370 0 0 {name=l282 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1820 2340 0 0 {name=l283 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1860 2340 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2340 0 0 {name=MP54 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2310 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l286 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 2180 2340 0 0 {name=l287 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 2220 2340 0 0 {name=l288 sig_type=std_logic lab=vdd}
T {wide q pull-up for restart lag} 2250 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2520 0 0 {name=MN54 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2490 0 0 {name=l289 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 420 2550 0 0 {name=l290 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 380 2520 0 0 {name=l291 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 420 2520 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 2520 0 0 {name=MN53 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2490 0 0 {name=l293 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 780 2550 0 0 {name=l294 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 740 2520 0 0 {name=l295 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 780 2520 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2520 0 0 {name=MN56 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2490 0 0 {name=l297 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 1140 2550 0 0 {name=l298 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2520 0 0 {name=l299 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1140 2520 0 0 {name=l300 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2520 0 0 {name=MN55 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2490 0 0 {name=l301 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 1500 2550 0 0 {name=l302 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2520 0 0 {name=l303 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 1500 2520 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2520 0 0 {name=MP55 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2490 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 2550 0 0 {name=l306 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 1820 2520 0 0 {name=l307 sig_type=std_logic lab=rst_ne}
C {devices/lab_pin.sym} 1860 2520 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2520 0 0 {name=MN57 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2490 0 0 {name=l309 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 2220 2550 0 0 {name=l310 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 2520 0 0 {name=l311 sig_type=std_logic lab=rst_e}
C {devices/lab_pin.sym} 2220 2520 0 0 {name=l312 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 2500 0 0 0.2 0.2 {}
T {output buffer and loads} 340 2600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=MPo1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l314 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l315 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l316 sig_type=std_logic lab=vdd}
T {fanout 3 into the output stage} 450 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2700 0 0 {name=MNo1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2670 0 0 {name=l317 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 780 2730 0 0 {name=l318 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2700 0 0 {name=l319 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2700 0 0 {name=MPo2 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2670 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 2730 0 0 {name=l322 sig_type=std_logic lab=fb_clk}
C {devices/lab_pin.sym} 1100 2700 0 0 {name=l323 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1140 2700 0 0 {name=l324 sig_type=std_logic lab=vdd}
T {drives tdc front end, logic and route} 1170 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2700 0 0 {name=MNo2 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2670 0 0 {name=l325 sig_type=std_logic lab=fb_clk}
C {devices/lab_pin.sym} 1500 2730 0 0 {name=l326 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l327 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1500 2700 0 0 {name=l328 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 2700 0 0 {name=C1 m=1 value=4f}
C {devices/lab_pin.sym} 1840 2670 0 0 {name=l329 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1840 2730 0 0 {name=l330 sig_type=std_logic lab=vss}
T {wire q1 est} 1890 2680 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2700 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 2200 2670 0 0 {name=l331 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l332 sig_type=std_logic lab=vss}
T {wire q2 est} 2250 2680 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2880 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 400 2850 0 0 {name=l333 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 400 2910 0 0 {name=l334 sig_type=std_logic lab=vss}
T {wire q3 est} 450 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 2880 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 760 2850 0 0 {name=l335 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 760 2910 0 0 {name=l336 sig_type=std_logic lab=vss}
T {wire q4 est} 810 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 2880 0 0 {name=C5 m=1 value=3f}
C {devices/lab_pin.sym} 1120 2850 0 0 {name=l337 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 1120 2910 0 0 {name=l338 sig_type=std_logic lab=vss}
T {wire q5 est} 1170 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 2880 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 1480 2850 0 0 {name=l339 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1480 2910 0 0 {name=l340 sig_type=std_logic lab=vss}
T {wire ck est} 1530 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 2880 0 0 {name=C7 m=1 value=2f}
C {devices/lab_pin.sym} 1840 2850 0 0 {name=l341 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1840 2910 0 0 {name=l342 sig_type=std_logic lab=vss}
T {wire fbn est} 1890 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2880 0 0 {name=C8 m=1 value=20f}
C {devices/lab_pin.sym} 2200 2850 0 0 {name=l343 sig_type=std_logic lab=fb_clk}
C {devices/lab_pin.sym} 2200 2910 0 0 {name=l344 sig_type=std_logic lab=vss}
T {route to tdc and logic est} 2250 2860 0 0 0.2 0.2 {}
