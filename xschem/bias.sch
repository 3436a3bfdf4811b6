v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=15 L=0.35 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {reference diode, 3 units of the tail's 5/0.35} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R1 L=6.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=vss}
T {6.7 kohm: 165 uA at vsg near 0.68 V} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l11 lab=vdd}
T {one unit, about 60 uA into the nfet diode} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3 W=1 L=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l15 lab=vss}
T {6 units of 1/1: a 1-unit mirror gives about 10 uA} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l17 lab=vbp}
T {vbp decoupling, 0.81 pF} 630 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 600 230 0 0 {name=l19 lab=vss}
T {vbn decoupling, 0.46 pF} 630 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=C3 m=1 value=30f}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 900 30 0 0 {name=l21 lab=vss}
T {vbp wire to the DCO tail} 930 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 200 0 0 {name=C4 m=1 value=40f}
C {devices/lab_pin.sym} 900 170 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 900 230 0 0 {name=l23 lab=vss}
T {vbn wire to the TDC trim DACs} 930 150 0 0 0.2 0.2 {}
