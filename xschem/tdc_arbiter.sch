v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -270 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -700 -210 0 0 {name=p4 lab=f}
C {devices/ipin.sym} -700 -180 0 0 {name=p5 lab=clr}
C {devices/opin.sym} 3500 0 0 0 {name=p6 lab=sf}
C {devices/opin.sym} 3500 240 0 0 {name=p7 lab=ff}
T {slow phase arbiter} -300 -300 0 0 0.4 0.4 {}
C {tdc_arbiter_nand.sym} 0 0 0 0 {name=xa}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 lab=s}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 80 40 0 1 {name=l3 lab=vss}
C {tdc_arbiter_nand.sym} 0 240 0 0 {name=xb}
C {devices/lab_pin.sym} -80 220 0 0 {name=l4 lab=f}
C {devices/lab_pin.sym} 80 200 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 80 280 0 1 {name=l6 lab=vss}
N 80 0 200 0 {lab=a}
N 200 0 300 0 {lab=a}
C {devices/lab_pin.sym} 300 0 0 1 {name=l7 lab=a}
N 200 0 200 100 {lab=a}
N 200 100 -140 100 {lab=a}
N -140 100 -140 260 {lab=a}
N -140 260 -80 260 {lab=a}
N 80 240 240 240 {lab=b}
N 240 240 300 240 {lab=b}
C {devices/lab_pin.sym} 300 240 0 1 {name=l8 lab=b}
N 240 240 240 140 {lab=b}
N 240 140 -180 140 {lab=b}
N -180 140 -180 20 {lab=b}
N -180 20 -80 20 {lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M1 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 560 0 0 {name=l9 lab=s}
C {devices/lab_pin.sym} 20 530 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 590 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M2 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 680 0 0 {name=l13 lab=s}
C {devices/lab_pin.sym} 20 650 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 710 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 680 0 1 {name=l16 lab=vss}
T {dummies: the slow input carries the fast input's extra gates, sized for a centred threshold} -60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 560 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 560 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 660 0 0 {name=M4 W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 660 0 1 {name=l18 lab=vss}
N 720 590 720 610 {lab=fb}
N 720 610 720 630 {lab=fb}
C {devices/lab_pin.sym} 720 530 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 720 690 0 1 {name=l20 lab=vss}
N 680 560 680 610 {lab=f}
N 680 610 680 660 {lab=f}
N 680 610 600 610 {lab=f}
C {devices/lab_pin.sym} 600 610 0 0 {name=l21 lab=f}
N 720 610 860 610 {lab=fb}
C {devices/lab_pin.sym} 860 610 0 1 {name=l22 lab=fb}
T {fast phase complement: opens the clocked stage, then the hold tail} 640 470 0 0 0.2 0.2 {}
T {clocked stage and hold latch} 1000 -300 0 0 0.4 0.4 {}
C {tdc_arbiter_clocked.sym} 1200 0 0 0 {name=xp}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l24 lab=f}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l25 lab=fb}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l27 lab=vss}
C {tdc_arbiter_clocked.sym} 1200 240 0 0 {name=xq}
C {devices/lab_pin.sym} 1120 240 0 0 {name=l28 lab=a}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l29 lab=f}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l30 lab=fb}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1280 280 0 1 {name=l32 lab=vss}
N 1280 0 1400 0 {lab=p}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l33 lab=p}
N 1280 240 1400 240 {lab=q}
C {devices/lab_pin.sym} 1400 240 0 1 {name=l34 lab=q}
T {p = not b and q = not a while the fast phase is high} 1100 -120 0 0 0.2 0.2 {}
C {tdc_arbiter_keeper.sym} 1800 120 0 0 {name=xk0}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1720 160 0 0 {name=l36 lab=vss}
C {tdc_arbiter_keeper.sym} 2200 120 0 0 {name=xk1}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l38 lab=vss}
N 1880 120 2000 120 {lab=p}
N 2000 120 2120 120 {lab=p}
N 2000 120 2000 80 {lab=p}
C {devices/lab_pin.sym} 2000 80 0 1 {name=l39 lab=p}
N 2280 120 2340 120 {lab=q}
N 2340 120 2340 380 {lab=q}
N 2340 380 1620 380 {lab=q}
N 1620 380 1620 120 {lab=q}
N 1620 120 1720 120 {lab=q}
N 1620 380 1560 380 {lab=q}
C {devices/lab_pin.sym} 1560 380 0 0 {name=l40 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -60 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -90 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2000 -60 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1960 -60 0 0 {name=l43 lab=f}
N 2000 -30 2000 0 {lab=head}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l44 lab=head}
N 1800 40 1800 0 {lab=head}
N 1800 0 2000 0 {lab=head}
N 2000 0 2200 0 {lab=head}
N 2200 0 2200 40 {lab=head}
T {hold head, on as soon as the fast phase falls} 2090 -72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 300 0 0 {name=M6 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l47 lab=fb}
N 2000 270 2000 240 {lab=tail}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l48 lab=tail}
N 1800 200 1800 240 {lab=tail}
N 1800 240 2000 240 {lab=tail}
N 2000 240 2200 240 {lab=tail}
N 2200 240 2200 200 {lab=tail}
T {hold tail, on once fb rises} 2090 288 0 0 0.2 0.2 {}
T {dual-rail outputs} 2700 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 560 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 560 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 660 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 660 0 1 {name=l50 lab=vss}
N 2920 590 2920 610 {lab=clr_b}
N 2920 610 2920 630 {lab=clr_b}
C {devices/lab_pin.sym} 2920 530 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2920 690 0 1 {name=l52 lab=vss}
N 2880 560 2880 610 {lab=clr}
N 2880 610 2880 660 {lab=clr}
N 2880 610 2800 610 {lab=clr}
C {devices/lab_pin.sym} 2800 610 0 0 {name=l53 lab=clr}
N 2920 610 3060 610 {lab=clr_b}
C {devices/lab_pin.sym} 3060 610 0 1 {name=l54 lab=clr_b}
T {clear complement} 2840 470 0 0 0.2 0.2 {}
C {tdc_arbiter_clear_nand.sym} 2900 0 0 0 {name=xn0}
C {devices/lab_pin.sym} 2820 -20 0 0 {name=l55 lab=p}
C {devices/lab_pin.sym} 2820 20 0 0 {name=l56 lab=clr_b}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l57 lab=np}
C {devices/lab_pin.sym} 2980 -40 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2980 40 0 1 {name=l59 lab=vss}
C {tdc_arbiter_clear_nand.sym} 2900 240 0 0 {name=xn1}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l60 lab=q}
C {devices/lab_pin.sym} 2820 260 0 0 {name=l61 lab=clr_b}
C {devices/lab_pin.sym} 2980 240 0 1 {name=l62 lab=nq}
C {devices/lab_pin.sym} 2980 200 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2980 280 0 1 {name=l64 lab=vss}
T {np = not p and nq = not q, forced high by the clear} 2800 -120 0 0 0.2 0.2 {}
C {tdc_arbiter_nor.sym} 3300 0 0 0 {name=xs}
C {devices/lab_pin.sym} 3220 -20 0 0 {name=l65 lab=p}
C {devices/lab_pin.sym} 3220 20 0 0 {name=l66 lab=nq}
C {devices/lab_pin.sym} 3380 -40 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3380 40 0 1 {name=l68 lab=vss}
C {tdc_arbiter_nor.sym} 3300 240 0 0 {name=xf}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 3220 260 0 0 {name=l70 lab=np}
C {devices/lab_pin.sym} 3380 200 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3380 280 0 1 {name=l72 lab=vss}
N 3380 0 3500 0 {lab=sf}
N 3380 240 3500 240 {lab=ff}
T {slow first: p low and q high. p falls through nfets, so it goes direct and q through its inverse} 3240 -170 0 0 0.2 0.2 {}
T {fast first: q low and p high} 3240 330 0 0 0.2 0.2 {}
T {estimated wire loads} -300 850 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 m=1 value=0.5f}
C {devices/lab_pin.sym} 0 970 0 0 {name=l73 lab=a}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 300 1000 0 0 {name=C2 m=1 value=0.5f}
C {devices/lab_pin.sym} 300 970 0 0 {name=l75 lab=b}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 600 1000 0 0 {name=C3 m=1 value=0.3f}
C {devices/lab_pin.sym} 600 970 0 0 {name=l77 lab=p}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 900 1000 0 0 {name=C4 m=1 value=0.3f}
C {devices/lab_pin.sym} 900 970 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1200 1000 0 0 {name=C5 m=1 value=0.5f}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l81 lab=fb}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1500 1000 0 0 {name=C6 m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l83 lab=sf}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 1800 1000 0 0 {name=C7 m=1 value=0.5f}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l85 lab=ff}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l86 lab=vss}
