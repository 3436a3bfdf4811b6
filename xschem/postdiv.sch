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
C {devices/opin.sym} 80 160 0 0 {name=p5 lab=d2}
C {devices/opin.sym} 80 200 0 0 {name=p6 lab=d4}
C {devices/opin.sym} 80 240 0 0 {name=p7 lab=d8}
T {reset} 340 -100 0 0 0.4 0.4 {}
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
T {every flop runs on ck and feeds the next directly, so no path has logic between flops} 1080 -20 0 0 0.25 0.25 {}
T {divide by 2: toggle} 340 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 180 0 0 {name=MPt1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 210 0 0 {name=l10 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 380 180 0 0 {name=l11 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 180 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {every flop at ck rate, one size} 450 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 180 0 0 {name=MPt2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l13 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 780 210 0 0 {name=l14 sig_type=std_logic lab=xt}
C {devices/lab_pin.sym} 740 180 0 0 {name=l15 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 180 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 180 0 0 {name=MNt1 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l17 sig_type=std_logic lab=xt}
C {devices/lab_pin.sym} 1140 210 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l19 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 180 0 0 {name=MPt3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l22 sig_type=std_logic lab=yt}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l23 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 180 0 0 {name=MNt2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 150 0 0 {name=l25 sig_type=std_logic lab=yt}
C {devices/lab_pin.sym} 1860 210 0 0 {name=l26 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l27 sig_type=std_logic lab=xt}
C {devices/lab_pin.sym} 1860 180 0 0 {name=l28 sig_type=std_logic lab=vss}
T {three-high stack, wide} 1890 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 180 0 0 {name=MPt4 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 210 0 0 {name=l30 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l31 sig_type=std_logic lab=yt}
C {devices/lab_pin.sym} 2220 180 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {drives next flop and buffer} 2250 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MNt4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l33 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 390 0 0 {name=l34 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 380 360 0 0 {name=l35 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 360 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 360 0 0 {name=MNt3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 330 0 0 {name=l37 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 780 390 0 0 {name=l38 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 740 360 0 0 {name=l39 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 360 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=MNt6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l41 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 1140 390 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l43 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1140 360 0 0 {name=l44 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 360 0 0 {name=MNt5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l45 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1500 390 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l47 sig_type=std_logic lab=yt}
C {devices/lab_pin.sym} 1500 360 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 360 0 0 {name=MPt5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 390 0 0 {name=l50 sig_type=std_logic lab=yt}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l51 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=MNt7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l53 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l55 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l56 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 340 0 0 0.2 0.2 {}
T {divide by 4: two-flop johnson} 340 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 540 0 0 {name=MPf11 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 570 0 0 {name=l58 sig_type=std_logic lab=af1}
C {devices/lab_pin.sym} 380 540 0 0 {name=l59 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 420 540 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 540 0 0 {name=MPf12 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 510 0 0 {name=l61 sig_type=std_logic lab=af1}
C {devices/lab_pin.sym} 780 570 0 0 {name=l62 sig_type=std_logic lab=xf1}
C {devices/lab_pin.sym} 740 540 0 0 {name=l63 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 540 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 540 0 0 {name=MNf11 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 510 0 0 {name=l65 sig_type=std_logic lab=xf1}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l67 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 1140 540 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 540 0 0 {name=MPf13 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l70 sig_type=std_logic lab=yf1}
C {devices/lab_pin.sym} 1460 540 0 0 {name=l71 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 540 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 540 0 0 {name=MNf12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 510 0 0 {name=l73 sig_type=std_logic lab=yf1}
C {devices/lab_pin.sym} 1860 570 0 0 {name=l74 sig_type=std_logic lab=bf1}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l75 sig_type=std_logic lab=xf1}
C {devices/lab_pin.sym} 1860 540 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 540 0 0 {name=MPf14 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 510 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l78 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l79 sig_type=std_logic lab=yf1}
C {devices/lab_pin.sym} 2220 540 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MNf14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l81 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l82 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 380 720 0 0 {name=l83 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 720 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 720 0 0 {name=MNf13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 690 0 0 {name=l85 sig_type=std_logic lab=bf1}
C {devices/lab_pin.sym} 780 750 0 0 {name=l86 sig_type=std_logic lab=ef1}
C {devices/lab_pin.sym} 740 720 0 0 {name=l87 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 720 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 720 0 0 {name=MNf16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 690 0 0 {name=l89 sig_type=std_logic lab=ef1}
C {devices/lab_pin.sym} 1140 750 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l91 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l92 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 720 0 0 {name=MNf15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l93 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l95 sig_type=std_logic lab=yf1}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 720 0 0 {name=MPf15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 690 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 750 0 0 {name=l98 sig_type=std_logic lab=yf1}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l99 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=MNf17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 690 0 0 {name=l101 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l103 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l104 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPf21 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 930 0 0 {name=l106 sig_type=std_logic lab=af2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l107 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 420 900 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 900 0 0 {name=MPf22 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 870 0 0 {name=l109 sig_type=std_logic lab=af2}
C {devices/lab_pin.sym} 780 930 0 0 {name=l110 sig_type=std_logic lab=xf2}
C {devices/lab_pin.sym} 740 900 0 0 {name=l111 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 900 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 900 0 0 {name=MNf21 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 870 0 0 {name=l113 sig_type=std_logic lab=xf2}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l115 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 900 0 0 {name=MPf23 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l118 sig_type=std_logic lab=yf2}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l119 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 900 0 0 {name=MNf22 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 870 0 0 {name=l121 sig_type=std_logic lab=yf2}
C {devices/lab_pin.sym} 1860 930 0 0 {name=l122 sig_type=std_logic lab=bf2}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l123 sig_type=std_logic lab=xf2}
C {devices/lab_pin.sym} 1860 900 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=MPf24 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l126 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l127 sig_type=std_logic lab=yf2}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=MNf24 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l129 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l130 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l131 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1080 0 0 {name=MNf23 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l133 sig_type=std_logic lab=bf2}
C {devices/lab_pin.sym} 780 1110 0 0 {name=l134 sig_type=std_logic lab=ef2}
C {devices/lab_pin.sym} 740 1080 0 0 {name=l135 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1080 0 0 {name=MNf26 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1050 0 0 {name=l137 sig_type=std_logic lab=ef2}
C {devices/lab_pin.sym} 1140 1110 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l139 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l140 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1080 0 0 {name=MNf25 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1050 0 0 {name=l141 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 1500 1110 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1080 0 0 {name=l143 sig_type=std_logic lab=yf2}
C {devices/lab_pin.sym} 1500 1080 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1080 0 0 {name=MPf25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1050 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 1110 0 0 {name=l146 sig_type=std_logic lab=yf2}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l147 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1860 1080 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1080 0 0 {name=MNf27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1050 0 0 {name=l149 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2220 1110 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1080 0 0 {name=l151 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 1080 0 0 {name=l152 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1260 0 0 {name=MPf W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l154 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 380 1260 0 0 {name=l155 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 420 1260 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {twist of the johnson ring} 450 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1260 0 0 {name=MNf W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l157 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 780 1290 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1260 0 0 {name=l159 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 780 1260 0 0 {name=l160 sig_type=std_logic lab=vss}
T {divide by 8: four-flop johnson} 340 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MPe11 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l162 sig_type=std_logic lab=ae1}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l163 sig_type=std_logic lab=e4n}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 1440 0 0 {name=MPe12 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1410 0 0 {name=l165 sig_type=std_logic lab=ae1}
C {devices/lab_pin.sym} 780 1470 0 0 {name=l166 sig_type=std_logic lab=xe1}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l167 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=MNe11 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1410 0 0 {name=l169 sig_type=std_logic lab=xe1}
C {devices/lab_pin.sym} 1140 1470 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1440 0 0 {name=l171 sig_type=std_logic lab=e4n}
C {devices/lab_pin.sym} 1140 1440 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1440 0 0 {name=MPe13 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1410 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l174 sig_type=std_logic lab=ye1}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=l175 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1440 0 0 {name=MNe12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1410 0 0 {name=l177 sig_type=std_logic lab=ye1}
C {devices/lab_pin.sym} 1860 1470 0 0 {name=l178 sig_type=std_logic lab=be1}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l179 sig_type=std_logic lab=xe1}
C {devices/lab_pin.sym} 1860 1440 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1440 0 0 {name=MPe14 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1410 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l182 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2180 1440 0 0 {name=l183 sig_type=std_logic lab=ye1}
C {devices/lab_pin.sym} 2220 1440 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1620 0 0 {name=MNe14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l185 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l186 sig_type=std_logic lab=ce1}
C {devices/lab_pin.sym} 380 1620 0 0 {name=l187 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1620 0 0 {name=MNe13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1590 0 0 {name=l189 sig_type=std_logic lab=be1}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l190 sig_type=std_logic lab=ee1}
C {devices/lab_pin.sym} 740 1620 0 0 {name=l191 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 1620 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1620 0 0 {name=MNe16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1590 0 0 {name=l193 sig_type=std_logic lab=ee1}
C {devices/lab_pin.sym} 1140 1650 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1620 0 0 {name=l195 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1140 1620 0 0 {name=l196 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1620 0 0 {name=MNe15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1590 0 0 {name=l197 sig_type=std_logic lab=ce1}
C {devices/lab_pin.sym} 1500 1650 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1620 0 0 {name=l199 sig_type=std_logic lab=ye1}
C {devices/lab_pin.sym} 1500 1620 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1620 0 0 {name=MPe15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1590 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 1650 0 0 {name=l202 sig_type=std_logic lab=ye1}
C {devices/lab_pin.sym} 1820 1620 0 0 {name=l203 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1860 1620 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1620 0 0 {name=MNe17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1590 0 0 {name=l205 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2220 1650 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1620 0 0 {name=l207 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 1620 0 0 {name=l208 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MPe21 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l210 sig_type=std_logic lab=ae2}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l211 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 1800 0 0 {name=MPe22 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l213 sig_type=std_logic lab=ae2}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l214 sig_type=std_logic lab=xe2}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l215 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=MNe21 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1770 0 0 {name=l217 sig_type=std_logic lab=xe2}
C {devices/lab_pin.sym} 1140 1830 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l219 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1800 0 0 {name=MPe23 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l222 sig_type=std_logic lab=ye2}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l223 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 1800 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1800 0 0 {name=MNe22 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1770 0 0 {name=l225 sig_type=std_logic lab=ye2}
C {devices/lab_pin.sym} 1860 1830 0 0 {name=l226 sig_type=std_logic lab=be2}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l227 sig_type=std_logic lab=xe2}
C {devices/lab_pin.sym} 1860 1800 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1800 0 0 {name=MPe24 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l230 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l231 sig_type=std_logic lab=ye2}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1980 0 0 {name=MNe24 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l233 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 420 2010 0 0 {name=l234 sig_type=std_logic lab=ce2}
C {devices/lab_pin.sym} 380 1980 0 0 {name=l235 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 1980 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1980 0 0 {name=MNe23 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l237 sig_type=std_logic lab=be2}
C {devices/lab_pin.sym} 780 2010 0 0 {name=l238 sig_type=std_logic lab=ee2}
C {devices/lab_pin.sym} 740 1980 0 0 {name=l239 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 1980 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1980 0 0 {name=MNe26 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1950 0 0 {name=l241 sig_type=std_logic lab=ee2}
C {devices/lab_pin.sym} 1140 2010 0 0 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1980 0 0 {name=l243 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1140 1980 0 0 {name=l244 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 1170 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1980 0 0 {name=MNe25 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1950 0 0 {name=l245 sig_type=std_logic lab=ce2}
C {devices/lab_pin.sym} 1500 2010 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1980 0 0 {name=l247 sig_type=std_logic lab=ye2}
C {devices/lab_pin.sym} 1500 1980 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1980 0 0 {name=MPe25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1950 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 2010 0 0 {name=l250 sig_type=std_logic lab=ye2}
C {devices/lab_pin.sym} 1820 1980 0 0 {name=l251 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1860 1980 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {reset holds y high} 1890 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1980 0 0 {name=MNe27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1950 0 0 {name=l253 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2220 2010 0 0 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1980 0 0 {name=l255 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 1980 0 0 {name=l256 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 2250 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2160 0 0 {name=MPe31 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2190 0 0 {name=l258 sig_type=std_logic lab=ae3}
C {devices/lab_pin.sym} 380 2160 0 0 {name=l259 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 420 2160 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {reset state 0 0 1 0 aligns d8} 450 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2160 0 0 {name=MPe32 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2130 0 0 {name=l261 sig_type=std_logic lab=ae3}
C {devices/lab_pin.sym} 780 2190 0 0 {name=l262 sig_type=std_logic lab=xe3}
C {devices/lab_pin.sym} 740 2160 0 0 {name=l263 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 2160 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2160 0 0 {name=MNe31 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2130 0 0 {name=l265 sig_type=std_logic lab=xe3}
C {devices/lab_pin.sym} 1140 2190 0 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2160 0 0 {name=l267 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1140 2160 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2160 0 0 {name=MPe33 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2130 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2190 0 0 {name=l270 sig_type=std_logic lab=ye3}
C {devices/lab_pin.sym} 1460 2160 0 0 {name=l271 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1500 2160 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2160 0 0 {name=MNe32 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2130 0 0 {name=l273 sig_type=std_logic lab=ye3}
C {devices/lab_pin.sym} 1860 2190 0 0 {name=l274 sig_type=std_logic lab=be3}
C {devices/lab_pin.sym} 1820 2160 0 0 {name=l275 sig_type=std_logic lab=xe3}
C {devices/lab_pin.sym} 1860 2160 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2160 0 0 {name=MPe34 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2190 0 0 {name=l278 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 2180 2160 0 0 {name=l279 sig_type=std_logic lab=ye3}
C {devices/lab_pin.sym} 2220 2160 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2340 0 0 {name=MNe34 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2310 0 0 {name=l281 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l282 sig_type=std_logic lab=ce3}
C {devices/lab_pin.sym} 380 2340 0 0 {name=l283 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 2340 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 2340 0 0 {name=MNe33 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2310 0 0 {name=l285 sig_type=std_logic lab=be3}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2340 0 0 {name=l287 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 2340 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2340 0 0 {name=MNe35 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2310 0 0 {name=l289 sig_type=std_logic lab=ce3}
C {devices/lab_pin.sym} 1140 2370 0 0 {name=l290 sig_type=std_logic lab=ee3}
C {devices/lab_pin.sym} 1100 2340 0 0 {name=l291 sig_type=std_logic lab=ye3}
C {devices/lab_pin.sym} 1140 2340 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2340 0 0 {name=MNe36 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2310 0 0 {name=l293 sig_type=std_logic lab=ee3}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2340 0 0 {name=l295 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1500 2340 0 0 {name=l296 sig_type=std_logic lab=vss}
T {reset opens the q pull-down} 1530 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2340 0 0 {name=MPe35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2310 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 2370 0 0 {name=l298 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1820 2340 0 0 {name=l299 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1860 2340 0 0 {name=l300 sig_type=std_logic lab=vdd}
T {reset pulls q high} 1890 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2340 0 0 {name=MPe41 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2310 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l302 sig_type=std_logic lab=ae4}
C {devices/lab_pin.sym} 2180 2340 0 0 {name=l303 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 2220 2340 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2520 0 0 {name=MPe42 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2490 0 0 {name=l305 sig_type=std_logic lab=ae4}
C {devices/lab_pin.sym} 420 2550 0 0 {name=l306 sig_type=std_logic lab=xe4}
C {devices/lab_pin.sym} 380 2520 0 0 {name=l307 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 2520 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 2520 0 0 {name=MNe41 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2490 0 0 {name=l309 sig_type=std_logic lab=xe4}
C {devices/lab_pin.sym} 780 2550 0 0 {name=l310 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2520 0 0 {name=l311 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 780 2520 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2520 0 0 {name=MPe43 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2490 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 2550 0 0 {name=l314 sig_type=std_logic lab=ye4}
C {devices/lab_pin.sym} 1100 2520 0 0 {name=l315 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1140 2520 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2520 0 0 {name=MNe42 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2490 0 0 {name=l317 sig_type=std_logic lab=ye4}
C {devices/lab_pin.sym} 1500 2550 0 0 {name=l318 sig_type=std_logic lab=be4}
C {devices/lab_pin.sym} 1460 2520 0 0 {name=l319 sig_type=std_logic lab=xe4}
C {devices/lab_pin.sym} 1500 2520 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2520 0 0 {name=MPe44 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2490 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 2550 0 0 {name=l322 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 1820 2520 0 0 {name=l323 sig_type=std_logic lab=ye4}
C {devices/lab_pin.sym} 1860 2520 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2520 0 0 {name=MNe44 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2490 0 0 {name=l325 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 2220 2550 0 0 {name=l326 sig_type=std_logic lab=ce4}
C {devices/lab_pin.sym} 2180 2520 0 0 {name=l327 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2220 2520 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MNe43 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l329 sig_type=std_logic lab=be4}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l330 sig_type=std_logic lab=ee4}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l331 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 2700 0 0 {name=MNe46 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2670 0 0 {name=l333 sig_type=std_logic lab=ee4}
C {devices/lab_pin.sym} 780 2730 0 0 {name=l334 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2700 0 0 {name=l335 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l336 sig_type=std_logic lab=vss}
T {reset opens the eval stack} 810 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2700 0 0 {name=MNe45 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2670 0 0 {name=l337 sig_type=std_logic lab=ce4}
C {devices/lab_pin.sym} 1140 2730 0 0 {name=l338 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2700 0 0 {name=l339 sig_type=std_logic lab=ye4}
C {devices/lab_pin.sym} 1140 2700 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2700 0 0 {name=MPe45 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2670 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2730 0 0 {name=l342 sig_type=std_logic lab=ye4}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l343 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1500 2700 0 0 {name=l344 sig_type=std_logic lab=vdd}
T {reset holds y high} 1530 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2700 0 0 {name=MNe47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2670 0 0 {name=l345 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 1860 2730 0 0 {name=l346 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2700 0 0 {name=l347 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1860 2700 0 0 {name=l348 sig_type=std_logic lab=vss}
T {holds q low with its clock stopped} 1890 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2700 0 0 {name=MPe W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2670 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2730 0 0 {name=l350 sig_type=std_logic lab=e4n}
C {devices/lab_pin.sym} 2180 2700 0 0 {name=l351 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 2220 2700 0 0 {name=l352 sig_type=std_logic lab=vdd}
T {twist of the johnson ring} 2250 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=MNe W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2850 0 0 {name=l353 sig_type=std_logic lab=e4n}
C {devices/lab_pin.sym} 420 2910 0 0 {name=l354 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 2880 0 0 {name=l355 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 420 2880 0 0 {name=l356 sig_type=std_logic lab=vss}
T {output buffers} 340 2960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3060 0 0 {name=MPd2a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l357 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 3090 0 0 {name=l358 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 380 3060 0 0 {name=l359 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 3060 0 0 {name=l360 sig_type=std_logic lab=vdd}
T {skewed, delays the early q fall} 450 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3060 0 0 {name=MNd2a W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3030 0 0 {name=l361 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 780 3090 0 0 {name=l362 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 3060 0 0 {name=l363 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 780 3060 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3060 0 0 {name=MPd2b W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 3030 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 3090 0 0 {name=l366 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1100 3060 0 0 {name=l367 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 1140 3060 0 0 {name=l368 sig_type=std_logic lab=vdd}
T {route to the mux and its flops} 1170 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3060 0 0 {name=MNd2b W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3030 0 0 {name=l369 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1500 3090 0 0 {name=l370 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 3060 0 0 {name=l371 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 1500 3060 0 0 {name=l372 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 3060 0 0 {name=MPd4a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 3030 0 0 {name=l373 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 3090 0 0 {name=l374 sig_type=std_logic lab=d4n}
C {devices/lab_pin.sym} 1820 3060 0 0 {name=l375 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1860 3060 0 0 {name=l376 sig_type=std_logic lab=vdd}
T {skewed, delays the early q fall} 1890 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3060 0 0 {name=MNd4a W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3030 0 0 {name=l377 sig_type=std_logic lab=d4n}
C {devices/lab_pin.sym} 2220 3090 0 0 {name=l378 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 3060 0 0 {name=l379 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2220 3060 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3240 0 0 {name=MPd4b W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3210 0 0 {name=l381 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 3270 0 0 {name=l382 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 380 3240 0 0 {name=l383 sig_type=std_logic lab=d4n}
C {devices/lab_pin.sym} 420 3240 0 0 {name=l384 sig_type=std_logic lab=vdd}
T {route to the mux and its flops} 450 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3240 0 0 {name=MNd4b W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3210 0 0 {name=l385 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 780 3270 0 0 {name=l386 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 3240 0 0 {name=l387 sig_type=std_logic lab=d4n}
C {devices/lab_pin.sym} 780 3240 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3240 0 0 {name=MPd8a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 3210 0 0 {name=l389 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 3270 0 0 {name=l390 sig_type=std_logic lab=d8n}
C {devices/lab_pin.sym} 1100 3240 0 0 {name=l391 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1140 3240 0 0 {name=l392 sig_type=std_logic lab=vdd}
T {skewed, delays the early q fall} 1170 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3240 0 0 {name=MNd8a W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3210 0 0 {name=l393 sig_type=std_logic lab=d8n}
C {devices/lab_pin.sym} 1500 3270 0 0 {name=l394 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 3240 0 0 {name=l395 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1500 3240 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 3240 0 0 {name=MPd8b W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 3210 0 0 {name=l397 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 3270 0 0 {name=l398 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1820 3240 0 0 {name=l399 sig_type=std_logic lab=d8n}
C {devices/lab_pin.sym} 1860 3240 0 0 {name=l400 sig_type=std_logic lab=vdd}
T {route to the mux and its flops} 1890 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3240 0 0 {name=MNd8b W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3210 0 0 {name=l401 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 2220 3270 0 0 {name=l402 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 3240 0 0 {name=l403 sig_type=std_logic lab=d8n}
C {devices/lab_pin.sym} 2220 3240 0 0 {name=l404 sig_type=std_logic lab=vss}
T {wire loads} 340 3320 0 0 0.4 0.4 {}
C {devices/capa.sym} 400 3420 0 0 {name=C1 m=1 value=15f}
C {devices/lab_pin.sym} 400 3390 0 0 {name=l405 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 400 3450 0 0 {name=l406 sig_type=std_logic lab=vss}
T {ck spine over seven flops est} 450 3400 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 3420 0 0 {name=C2 m=1 value=30f}
C {devices/lab_pin.sym} 760 3390 0 0 {name=l407 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 760 3450 0 0 {name=l408 sig_type=std_logic lab=vss}
T {route to mux est} 810 3400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 3420 0 0 {name=C3 m=1 value=30f}
C {devices/lab_pin.sym} 1120 3390 0 0 {name=l409 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1120 3450 0 0 {name=l410 sig_type=std_logic lab=vss}
T {route to mux est} 1170 3400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 3420 0 0 {name=C4 m=1 value=30f}
C {devices/lab_pin.sym} 1480 3390 0 0 {name=l411 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1480 3450 0 0 {name=l412 sig_type=std_logic lab=vss}
T {route to mux est} 1530 3400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 3420 0 0 {name=Ct1 m=1 value=3f}
C {devices/lab_pin.sym} 1840 3390 0 0 {name=l413 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1840 3450 0 0 {name=l414 sig_type=std_logic lab=vss}
T {local wire est} 1890 3400 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 3420 0 0 {name=Cf1 m=1 value=3f}
C {devices/lab_pin.sym} 2200 3390 0 0 {name=l415 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2200 3450 0 0 {name=l416 sig_type=std_logic lab=vss}
T {local wire est} 2250 3400 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 3600 0 0 {name=Cf2 m=1 value=3f}
C {devices/lab_pin.sym} 400 3570 0 0 {name=l417 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 400 3630 0 0 {name=l418 sig_type=std_logic lab=vss}
T {local wire est} 450 3580 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 3600 0 0 {name=Ce1 m=1 value=3f}
C {devices/lab_pin.sym} 760 3570 0 0 {name=l419 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 760 3630 0 0 {name=l420 sig_type=std_logic lab=vss}
T {local wire est} 810 3580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 3600 0 0 {name=Ce2 m=1 value=3f}
C {devices/lab_pin.sym} 1120 3570 0 0 {name=l421 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1120 3630 0 0 {name=l422 sig_type=std_logic lab=vss}
T {local wire est} 1170 3580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 3600 0 0 {name=Ce3 m=1 value=3f}
C {devices/lab_pin.sym} 1480 3570 0 0 {name=l423 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1480 3630 0 0 {name=l424 sig_type=std_logic lab=vss}
T {local wire est} 1530 3580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 3600 0 0 {name=Ce4 m=1 value=3f}
C {devices/lab_pin.sym} 1840 3570 0 0 {name=l425 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 1840 3630 0 0 {name=l426 sig_type=std_logic lab=vss}
T {local wire est} 1890 3580 0 0 0.2 0.2 {}
