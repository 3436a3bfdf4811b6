v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dco_en}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ck_div}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ck_post}
T {cross-coupled pair} -100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {lvt and wide: 2.25 mA at vgs near 0.75 V leaves headroom for the tail} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 W=160 L=0.35 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
T {lvt at its minimum length: 2.25 mA at vsg near 0.75 V} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 W=160 L=0.35 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -400 0 0 {name=M5 W=500 L=0.35 nf=100 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l18 lab=tail_gate}
C {devices/lab_pin.sym} 170 -370 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 170 -400 0 0 {name=l20 lab=vdd}
T {tail, 100 units of 5/0.35 against 3 in the bias diode: 4.3 mA at its lower vds} 190 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -400 0 0 {name=C1 m=1 value=15f}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l22 lab=vss}
T {tail wire} 530 -450 0 0 0.2 0.2 {}
T {tail enable} 600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l24 lab=dco_en}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l25 lab=tail_gate}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l26 lab=vss}
T {pass gate to vbp, small: the tail gate settles in a few ns} 740 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l28 lab=dco_enb}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l29 lab=tail_gate}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l32 lab=dco_en}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l33 lab=tail_gate}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l34 lab=vdd}
T {standby: tail gate to vdd} 1340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l36 lab=dco_en}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l37 lab=dco_enb}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l38 lab=vdd}
T {enable inverter} 1640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l39 lab=dco_enb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l40 lab=dco_en}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l42 lab=vss}
T {fixed tank capacitance} 600 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C2 model=cap_mim_m3_1 W=10.91 L=10.91 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 700 330 0 0 {name=l44 lab=outn}
T {sets 3.2 GHz at mid codes with the coil} 730 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 300 0 0 {name=C3 m=1 value=25f}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l46 lab=vss}
T {bottom plate of C2 to substrate} 1030 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=C4 m=1 value=40f}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l48 lab=vss}
T {tank wire, core to banks} 1230 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 300 0 0 {name=C5 m=1 value=40f}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l50 lab=vss}
T {tank wire, core to banks} 1430 250 0 0 0.2 0.2 {}
T {ck_div buffer} -100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C10 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l51 lab=outp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l52 lab=ck_div_in}
T {ac coupling, 34 fF against 5 fF of gate} 30 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 600 0 0 {name=R10 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l53 lab=ck_div_1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l54 lab=ck_div_in}
C {devices/lab_pin.sym} 180 600 0 0 {name=l55 lab=vss}
T {130 kohm self-bias at the inverter threshold} 230 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l57 lab=ck_div_in}
C {devices/lab_pin.sym} 420 530 0 0 {name=l58 lab=ck_div_1}
C {devices/lab_pin.sym} 420 500 0 0 {name=l59 lab=vdd}
T {small first stage, light tank load} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l60 lab=ck_div_1}
C {devices/lab_pin.sym} 380 700 0 0 {name=l61 lab=ck_div_in}
C {devices/lab_pin.sym} 420 730 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M22 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 680 500 0 0 {name=l65 lab=ck_div_1}
C {devices/lab_pin.sym} 720 530 0 0 {name=l66 lab=ck_div_2}
C {devices/lab_pin.sym} 720 500 0 0 {name=l67 lab=vdd}
T {taper of 3} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=M23 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l68 lab=ck_div_2}
C {devices/lab_pin.sym} 680 700 0 0 {name=l69 lab=ck_div_1}
C {devices/lab_pin.sym} 720 730 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M24 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l73 lab=ck_div_2}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l74 lab=ck_div}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l75 lab=vdd}
T {drives the next stage and its wire} 1040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M25 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l76 lab=ck_div}
C {devices/lab_pin.sym} 980 700 0 0 {name=l77 lab=ck_div_2}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l79 lab=vss}
C {devices/capa.sym} 1300 600 0 0 {name=C11 m=1 value=20f}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l80 lab=ck_div}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l81 lab=vss}
T {wire to the next stage} 1330 550 0 0 0.2 0.2 {}
T {ck_post buffer} -100 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C20 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l82 lab=outn}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l83 lab=ck_post_in}
T {ac coupling, 34 fF against 5 fF of gate} 30 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1000 0 0 {name=R20 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l84 lab=ck_post_1}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l85 lab=ck_post_in}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l86 lab=vss}
T {130 kohm self-bias at the inverter threshold} 230 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l88 lab=ck_post_in}
C {devices/lab_pin.sym} 420 930 0 0 {name=l89 lab=ck_post_1}
C {devices/lab_pin.sym} 420 900 0 0 {name=l90 lab=vdd}
T {small first stage, light tank load} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l91 lab=ck_post_1}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l92 lab=ck_post_in}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=M32 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 680 900 0 0 {name=l96 lab=ck_post_1}
C {devices/lab_pin.sym} 720 930 0 0 {name=l97 lab=ck_post_2}
C {devices/lab_pin.sym} 720 900 0 0 {name=l98 lab=vdd}
T {taper of 3} 740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=M33 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l99 lab=ck_post_2}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l100 lab=ck_post_1}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M34 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 980 900 0 0 {name=l104 lab=ck_post_2}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l105 lab=ck_post}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l106 lab=vdd}
T {drives the next stage and its wire} 1040 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=M35 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l107 lab=ck_post}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l108 lab=ck_post_2}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 1300 1000 0 0 {name=C21 m=1 value=20f}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l111 lab=ck_post}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l112 lab=vss}
T {wire to the next stage} 1330 950 0 0 0.2 0.2 {}
