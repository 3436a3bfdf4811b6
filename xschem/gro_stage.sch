v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -120 150 0 0 {name=p1 lab=in}
C {devices/opin.sym} 160 150 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -30 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -300 0 0 1 {name=p5 lab=vt}
C {devices/iopin.sym} -300 30 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 60 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
T {enable, wide so the unstarved rise stays fast} 110 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 lab=vdd}
T {unstarved pull-up} 110 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {enable foot to the starved rail} 110 288 0 0 0.2 0.2 {}
N 20 30 20 50 {lab=head}
N 20 50 20 70 {lab=head}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 lab=head}
N 20 130 20 150 {lab=out}
N 20 150 20 170 {lab=out}
N 20 230 20 250 {lab=foot}
N 20 250 20 270 {lab=foot}
C {devices/lab_pin.sym} 20 250 0 1 {name=l6 lab=foot}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l8 lab=vt}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=en_b}
N -20 100 -20 150 {lab=in}
N -20 150 -20 200 {lab=in}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=en}
N -20 150 -120 150 {lab=in}
N 20 150 160 150 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l12 lab=head}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=head}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 lab=vdd}
T {half-size dummy of the header} 410 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l15 lab=en_b}
C {devices/lab_pin.sym} 320 270 0 1 {name=l16 lab=foot}
C {devices/lab_pin.sym} 320 330 0 1 {name=l17 lab=foot}
C {devices/lab_pin.sym} 320 300 0 1 {name=l18 lab=vss}
T {half-size dummy, cancels the foot's charge at the enable edges} 410 288 0 0 0.2 0.2 {}
