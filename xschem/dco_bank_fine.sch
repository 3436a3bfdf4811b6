v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=f0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=f1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=f2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=f3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=f4}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=f5}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=f6}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=f7}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=f8}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=f9}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=f10}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=f11}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=f12}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=f13}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=f14}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=f15}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=f16}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=f17}
C {devices/ipin.sym} -400 800 0 0 {name=p21 lab=f18}
C {devices/ipin.sym} -400 840 0 0 {name=p22 lab=f19}
C {devices/ipin.sym} -400 880 0 0 {name=p23 lab=f20}
C {devices/ipin.sym} -400 920 0 0 {name=p24 lab=f21}
C {devices/ipin.sym} -400 960 0 0 {name=p25 lab=f22}
C {devices/ipin.sym} -400 1000 0 0 {name=p26 lab=f23}
C {devices/ipin.sym} -400 1040 0 0 {name=p27 lab=f24}
C {devices/ipin.sym} -400 1080 0 0 {name=p28 lab=f25}
C {devices/ipin.sym} -400 1120 0 0 {name=p29 lab=f26}
C {devices/ipin.sym} -400 1160 0 0 {name=p30 lab=f27}
C {devices/ipin.sym} -400 1200 0 0 {name=p31 lab=f28}
C {devices/ipin.sym} -400 1240 0 0 {name=p32 lab=f29}
C {devices/ipin.sym} -400 1280 0 0 {name=p33 lab=f30}
C {devices/ipin.sym} -400 1320 0 0 {name=p34 lab=f31}
C {devices/ipin.sym} -400 1360 0 0 {name=p35 lab=f32}
C {devices/ipin.sym} -400 1400 0 0 {name=p36 lab=f33}
C {devices/ipin.sym} -400 1440 0 0 {name=p37 lab=f34}
C {devices/ipin.sym} -400 1480 0 0 {name=p38 lab=f35}
C {devices/ipin.sym} -400 1520 0 0 {name=p39 lab=f36}
C {devices/ipin.sym} -400 1560 0 0 {name=p40 lab=f37}
C {devices/ipin.sym} -400 1600 0 0 {name=p41 lab=f38}
C {devices/ipin.sym} -400 1640 0 0 {name=p42 lab=f39}
C {devices/ipin.sym} -400 1680 0 0 {name=p43 lab=f40}
C {devices/ipin.sym} -400 1720 0 0 {name=p44 lab=f41}
C {devices/ipin.sym} -400 1760 0 0 {name=p45 lab=f42}
C {devices/ipin.sym} -400 1800 0 0 {name=p46 lab=f43}
C {devices/ipin.sym} -400 1840 0 0 {name=p47 lab=f44}
C {devices/ipin.sym} -400 1880 0 0 {name=p48 lab=f45}
C {devices/ipin.sym} -400 1920 0 0 {name=p49 lab=f46}
C {devices/ipin.sym} -400 1960 0 0 {name=p50 lab=f47}
C {devices/ipin.sym} -400 2000 0 0 {name=p51 lab=f48}
C {devices/ipin.sym} -400 2040 0 0 {name=p52 lab=f49}
C {devices/ipin.sym} -400 2080 0 0 {name=p53 lab=f50}
C {devices/ipin.sym} -400 2120 0 0 {name=p54 lab=f51}
C {devices/ipin.sym} -400 2160 0 0 {name=p55 lab=f52}
C {devices/ipin.sym} -400 2200 0 0 {name=p56 lab=f53}
C {devices/ipin.sym} -400 2240 0 0 {name=p57 lab=f54}
C {devices/ipin.sym} -400 2280 0 0 {name=p58 lab=f55}
C {devices/ipin.sym} -400 2320 0 0 {name=p59 lab=f56}
C {devices/ipin.sym} -400 2360 0 0 {name=p60 lab=f57}
C {devices/ipin.sym} -400 2400 0 0 {name=p61 lab=f58}
C {devices/ipin.sym} -400 2440 0 0 {name=p62 lab=f59}
C {devices/ipin.sym} -400 2480 0 0 {name=p63 lab=f60}
C {devices/ipin.sym} -400 2520 0 0 {name=p64 lab=f61}
C {devices/ipin.sym} -400 2560 0 0 {name=p65 lab=f62}
C {devices/ipin.sym} -400 2600 0 0 {name=p66 lab=f63}
C {devices/ipin.sym} -400 2640 0 0 {name=p67 lab=fd}
C {devices/iopin.sym} -400 2680 0 0 {name=p68 lab=outp}
C {devices/iopin.sym} -400 2720 0 0 {name=p69 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=f0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {minimum device, about 0.4 fF from off to inverted} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=f0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=f1}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=f1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=f2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=outp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=f2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=f3}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l30 lab=f3}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l31 lab=outn}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l34 lab=f4}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l38 lab=f4}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l42 lab=f5}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l46 lab=f5}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l50 lab=f6}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l51 lab=outp}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l54 lab=f6}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l55 lab=outn}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l58 lab=f7}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l62 lab=f7}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l66 lab=f8}
C {devices/lab_pin.sym} 20 330 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l70 lab=f8}
C {devices/lab_pin.sym} 220 330 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 220 300 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 480 300 0 0 {name=l74 lab=f9}
C {devices/lab_pin.sym} 520 330 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 520 300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 680 300 0 0 {name=l78 lab=f9}
C {devices/lab_pin.sym} 720 330 0 0 {name=l79 lab=outn}
C {devices/lab_pin.sym} 720 300 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l82 lab=f10}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l86 lab=f10}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l87 lab=outn}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l90 lab=f11}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l91 lab=outp}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l93 lab=outn}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l94 lab=f11}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l95 lab=outn}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l97 lab=outp}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l98 lab=f12}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l99 lab=outp}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l101 lab=outn}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l102 lab=f12}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l103 lab=outn}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l105 lab=outp}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l106 lab=f13}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l107 lab=outp}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l109 lab=outn}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l110 lab=f13}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l111 lab=outn}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l113 lab=outp}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l114 lab=f14}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l115 lab=outp}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l117 lab=outn}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l118 lab=f14}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l119 lab=outn}
C {devices/lab_pin.sym} 3220 300 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l122 lab=f15}
C {devices/lab_pin.sym} 3520 330 0 0 {name=l123 lab=outp}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 270 0 0 {name=l125 lab=outn}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l126 lab=f15}
C {devices/lab_pin.sym} 3720 330 0 0 {name=l127 lab=outn}
C {devices/lab_pin.sym} 3720 300 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l129 lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l130 lab=f16}
C {devices/lab_pin.sym} 20 630 0 0 {name=l131 lab=outp}
C {devices/lab_pin.sym} 20 600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l133 lab=outn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l134 lab=f16}
C {devices/lab_pin.sym} 220 630 0 0 {name=l135 lab=outn}
C {devices/lab_pin.sym} 220 600 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l137 lab=outp}
C {devices/lab_pin.sym} 480 600 0 0 {name=l138 lab=f17}
C {devices/lab_pin.sym} 520 630 0 0 {name=l139 lab=outp}
C {devices/lab_pin.sym} 520 600 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l141 lab=outn}
C {devices/lab_pin.sym} 680 600 0 0 {name=l142 lab=f17}
C {devices/lab_pin.sym} 720 630 0 0 {name=l143 lab=outn}
C {devices/lab_pin.sym} 720 600 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l145 lab=outp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l146 lab=f18}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l147 lab=outp}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l149 lab=outn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l150 lab=f18}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l151 lab=outn}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l153 lab=outp}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l154 lab=f19}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l155 lab=outp}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l157 lab=outn}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l158 lab=f19}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l159 lab=outn}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l161 lab=outp}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l162 lab=f20}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l163 lab=outp}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l165 lab=outn}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l166 lab=f20}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l167 lab=outn}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l169 lab=outp}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l170 lab=f21}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l171 lab=outp}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l173 lab=outn}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l174 lab=f21}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l175 lab=outn}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l177 lab=outp}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l178 lab=f22}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l179 lab=outp}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l181 lab=outn}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l182 lab=f22}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l183 lab=outn}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 570 0 0 {name=l185 lab=outp}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l186 lab=f23}
C {devices/lab_pin.sym} 3520 630 0 0 {name=l187 lab=outp}
C {devices/lab_pin.sym} 3520 600 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 600 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 570 0 0 {name=l189 lab=outn}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l190 lab=f23}
C {devices/lab_pin.sym} 3720 630 0 0 {name=l191 lab=outn}
C {devices/lab_pin.sym} 3720 600 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l193 lab=outp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l194 lab=f24}
C {devices/lab_pin.sym} 20 930 0 0 {name=l195 lab=outp}
C {devices/lab_pin.sym} 20 900 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l197 lab=outn}
C {devices/lab_pin.sym} 180 900 0 0 {name=l198 lab=f24}
C {devices/lab_pin.sym} 220 930 0 0 {name=l199 lab=outn}
C {devices/lab_pin.sym} 220 900 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l201 lab=outp}
C {devices/lab_pin.sym} 480 900 0 0 {name=l202 lab=f25}
C {devices/lab_pin.sym} 520 930 0 0 {name=l203 lab=outp}
C {devices/lab_pin.sym} 520 900 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 0 {name=l205 lab=outn}
C {devices/lab_pin.sym} 680 900 0 0 {name=l206 lab=f25}
C {devices/lab_pin.sym} 720 930 0 0 {name=l207 lab=outn}
C {devices/lab_pin.sym} 720 900 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l209 lab=outp}
C {devices/lab_pin.sym} 980 900 0 0 {name=l210 lab=f26}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l211 lab=outp}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l213 lab=outn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l214 lab=f26}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l215 lab=outn}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l217 lab=outp}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l218 lab=f27}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l219 lab=outp}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l221 lab=outn}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l222 lab=f27}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l223 lab=outn}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l225 lab=outp}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l226 lab=f28}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l227 lab=outp}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l229 lab=outn}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l230 lab=f28}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l231 lab=outn}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 870 0 0 {name=l233 lab=outp}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l234 lab=f29}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l235 lab=outp}
C {devices/lab_pin.sym} 2520 900 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l237 lab=outn}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l238 lab=f29}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l239 lab=outn}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l241 lab=outp}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l242 lab=f30}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l243 lab=outp}
C {devices/lab_pin.sym} 3020 900 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 900 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 870 0 0 {name=l245 lab=outn}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l246 lab=f30}
C {devices/lab_pin.sym} 3220 930 0 0 {name=l247 lab=outn}
C {devices/lab_pin.sym} 3220 900 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 900 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 870 0 0 {name=l249 lab=outp}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l250 lab=f31}
C {devices/lab_pin.sym} 3520 930 0 0 {name=l251 lab=outp}
C {devices/lab_pin.sym} 3520 900 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 900 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 870 0 0 {name=l253 lab=outn}
C {devices/lab_pin.sym} 3680 900 0 0 {name=l254 lab=f31}
C {devices/lab_pin.sym} 3720 930 0 0 {name=l255 lab=outn}
C {devices/lab_pin.sym} 3720 900 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l257 lab=outp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l258 lab=f32}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l259 lab=outp}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l261 lab=outn}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l262 lab=f32}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l263 lab=outn}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l265 lab=outp}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l266 lab=f33}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l267 lab=outp}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l269 lab=outn}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l270 lab=f33}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l271 lab=outn}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l273 lab=outp}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l274 lab=f34}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l275 lab=outp}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l277 lab=outn}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l278 lab=f34}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l279 lab=outn}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l281 lab=outp}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l282 lab=f35}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l283 lab=outp}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l285 lab=outn}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l286 lab=f35}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l287 lab=outn}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l289 lab=outp}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l290 lab=f36}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l291 lab=outp}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M73 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l293 lab=outn}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l294 lab=f36}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l295 lab=outn}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l297 lab=outp}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l298 lab=f37}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l299 lab=outp}
C {devices/lab_pin.sym} 2520 1200 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l301 lab=outn}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l302 lab=f37}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l303 lab=outn}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l305 lab=outp}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l306 lab=f38}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l307 lab=outp}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=M77 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 0 {name=l309 lab=outn}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l310 lab=f38}
C {devices/lab_pin.sym} 3220 1230 0 0 {name=l311 lab=outn}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=M78 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1170 0 0 {name=l313 lab=outp}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l314 lab=f39}
C {devices/lab_pin.sym} 3520 1230 0 0 {name=l315 lab=outp}
C {devices/lab_pin.sym} 3520 1200 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1200 0 0 {name=M79 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1170 0 0 {name=l317 lab=outn}
C {devices/lab_pin.sym} 3680 1200 0 0 {name=l318 lab=f39}
C {devices/lab_pin.sym} 3720 1230 0 0 {name=l319 lab=outn}
C {devices/lab_pin.sym} 3720 1200 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M80 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l321 lab=outp}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l322 lab=f40}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l323 lab=outp}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M81 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l325 lab=outn}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l326 lab=f40}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l327 lab=outn}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=M82 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l329 lab=outp}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l330 lab=f41}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l331 lab=outp}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=M83 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l333 lab=outn}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l334 lab=f41}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l335 lab=outn}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M84 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l337 lab=outp}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l338 lab=f42}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l339 lab=outp}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M85 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l341 lab=outn}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l342 lab=f42}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l343 lab=outn}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M86 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l345 lab=outp}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l346 lab=f43}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l347 lab=outp}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=M87 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l349 lab=outn}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l350 lab=f43}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l351 lab=outn}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M88 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l353 lab=outp}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l354 lab=f44}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l355 lab=outp}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=M89 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l357 lab=outn}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l358 lab=f44}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l359 lab=outn}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l360 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=M90 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l361 lab=outp}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l362 lab=f45}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l363 lab=outp}
C {devices/lab_pin.sym} 2520 1500 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1500 0 0 {name=M91 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l365 lab=outn}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l366 lab=f45}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l367 lab=outn}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=M92 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l369 lab=outp}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l370 lab=f46}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l371 lab=outp}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1500 0 0 {name=M93 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1470 0 0 {name=l373 lab=outn}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l374 lab=f46}
C {devices/lab_pin.sym} 3220 1530 0 0 {name=l375 lab=outn}
C {devices/lab_pin.sym} 3220 1500 0 0 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1500 0 0 {name=M94 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1470 0 0 {name=l377 lab=outp}
C {devices/lab_pin.sym} 3480 1500 0 0 {name=l378 lab=f47}
C {devices/lab_pin.sym} 3520 1530 0 0 {name=l379 lab=outp}
C {devices/lab_pin.sym} 3520 1500 0 0 {name=l380 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1500 0 0 {name=M95 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1470 0 0 {name=l381 lab=outn}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l382 lab=f47}
C {devices/lab_pin.sym} 3720 1530 0 0 {name=l383 lab=outn}
C {devices/lab_pin.sym} 3720 1500 0 0 {name=l384 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M96 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l385 lab=outp}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l386 lab=f48}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l387 lab=outp}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l388 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=M97 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l389 lab=outn}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l390 lab=f48}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l391 lab=outn}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l392 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=M98 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l393 lab=outp}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l394 lab=f49}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l395 lab=outp}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l396 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=M99 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l397 lab=outn}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l398 lab=f49}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l399 lab=outn}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l400 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=M100 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l401 lab=outp}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l402 lab=f50}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l403 lab=outp}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l404 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M101 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l405 lab=outn}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l406 lab=f50}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l407 lab=outn}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=M102 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l409 lab=outp}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l410 lab=f51}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l411 lab=outp}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l412 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1800 0 0 {name=M103 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1770 0 0 {name=l413 lab=outn}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l414 lab=f51}
C {devices/lab_pin.sym} 1720 1830 0 0 {name=l415 lab=outn}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l416 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=M104 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l417 lab=outp}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l418 lab=f52}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l419 lab=outp}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1800 0 0 {name=M105 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l421 lab=outn}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l422 lab=f52}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l423 lab=outn}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l424 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1800 0 0 {name=M106 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1770 0 0 {name=l425 lab=outp}
C {devices/lab_pin.sym} 2480 1800 0 0 {name=l426 lab=f53}
C {devices/lab_pin.sym} 2520 1830 0 0 {name=l427 lab=outp}
C {devices/lab_pin.sym} 2520 1800 0 0 {name=l428 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1800 0 0 {name=M107 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1770 0 0 {name=l429 lab=outn}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l430 lab=f53}
C {devices/lab_pin.sym} 2720 1830 0 0 {name=l431 lab=outn}
C {devices/lab_pin.sym} 2720 1800 0 0 {name=l432 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=M108 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l433 lab=outp}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l434 lab=f54}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l435 lab=outp}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l436 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1800 0 0 {name=M109 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1770 0 0 {name=l437 lab=outn}
C {devices/lab_pin.sym} 3180 1800 0 0 {name=l438 lab=f54}
C {devices/lab_pin.sym} 3220 1830 0 0 {name=l439 lab=outn}
C {devices/lab_pin.sym} 3220 1800 0 0 {name=l440 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1800 0 0 {name=M110 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1770 0 0 {name=l441 lab=outp}
C {devices/lab_pin.sym} 3480 1800 0 0 {name=l442 lab=f55}
C {devices/lab_pin.sym} 3520 1830 0 0 {name=l443 lab=outp}
C {devices/lab_pin.sym} 3520 1800 0 0 {name=l444 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1800 0 0 {name=M111 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1770 0 0 {name=l445 lab=outn}
C {devices/lab_pin.sym} 3680 1800 0 0 {name=l446 lab=f55}
C {devices/lab_pin.sym} 3720 1830 0 0 {name=l447 lab=outn}
C {devices/lab_pin.sym} 3720 1800 0 0 {name=l448 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M112 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l449 lab=outp}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l450 lab=f56}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l451 lab=outp}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l452 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=M113 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l453 lab=outn}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l454 lab=f56}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l455 lab=outn}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l456 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2100 0 0 {name=M114 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l457 lab=outp}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l458 lab=f57}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l459 lab=outp}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l460 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 2100 0 0 {name=M115 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 0 0 {name=l461 lab=outn}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l462 lab=f57}
C {devices/lab_pin.sym} 720 2130 0 0 {name=l463 lab=outn}
C {devices/lab_pin.sym} 720 2100 0 0 {name=l464 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=M116 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l465 lab=outp}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l466 lab=f58}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l467 lab=outp}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l468 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M117 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l469 lab=outn}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l470 lab=f58}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l471 lab=outn}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l472 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=M118 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l473 lab=outp}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l474 lab=f59}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l475 lab=outp}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l476 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2100 0 0 {name=M119 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2070 0 0 {name=l477 lab=outn}
C {devices/lab_pin.sym} 1680 2100 0 0 {name=l478 lab=f59}
C {devices/lab_pin.sym} 1720 2130 0 0 {name=l479 lab=outn}
C {devices/lab_pin.sym} 1720 2100 0 0 {name=l480 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=M120 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l481 lab=outp}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l482 lab=f60}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l483 lab=outp}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l484 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2100 0 0 {name=M121 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2070 0 0 {name=l485 lab=outn}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l486 lab=f60}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l487 lab=outn}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l488 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2100 0 0 {name=M122 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 2070 0 0 {name=l489 lab=outp}
C {devices/lab_pin.sym} 2480 2100 0 0 {name=l490 lab=f61}
C {devices/lab_pin.sym} 2520 2130 0 0 {name=l491 lab=outp}
C {devices/lab_pin.sym} 2520 2100 0 0 {name=l492 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2100 0 0 {name=M123 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2070 0 0 {name=l493 lab=outn}
C {devices/lab_pin.sym} 2680 2100 0 0 {name=l494 lab=f61}
C {devices/lab_pin.sym} 2720 2130 0 0 {name=l495 lab=outn}
C {devices/lab_pin.sym} 2720 2100 0 0 {name=l496 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2100 0 0 {name=M124 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=l497 lab=outp}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l498 lab=f62}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l499 lab=outp}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=l500 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2100 0 0 {name=M125 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 2070 0 0 {name=l501 lab=outn}
C {devices/lab_pin.sym} 3180 2100 0 0 {name=l502 lab=f62}
C {devices/lab_pin.sym} 3220 2130 0 0 {name=l503 lab=outn}
C {devices/lab_pin.sym} 3220 2100 0 0 {name=l504 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2100 0 0 {name=M126 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2070 0 0 {name=l505 lab=outp}
C {devices/lab_pin.sym} 3480 2100 0 0 {name=l506 lab=f63}
C {devices/lab_pin.sym} 3520 2130 0 0 {name=l507 lab=outp}
C {devices/lab_pin.sym} 3520 2100 0 0 {name=l508 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 2100 0 0 {name=M127 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 2070 0 0 {name=l509 lab=outn}
C {devices/lab_pin.sym} 3680 2100 0 0 {name=l510 lab=f63}
C {devices/lab_pin.sym} 3720 2130 0 0 {name=l511 lab=outn}
C {devices/lab_pin.sym} 3720 2100 0 0 {name=l512 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M128 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l513 lab=outp}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l514 lab=fd}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l515 lab=outp}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l516 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M129 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l517 lab=outn}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l518 lab=fd}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l519 lab=outn}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l520 lab=vss}
T {gate high inverts the channel, so a set bit adds capacitance} -100 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=C1 m=1 value=30f}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l521 lab=outp}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l522 lab=vss}
T {tank wire along the bank} 30 2950 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3000 0 0 {name=C2 m=1 value=30f}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l523 lab=outn}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l524 lab=vss}
