v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -140 50 0 0 {name=p1 lab=in}
C {devices/opin.sym} 160 50 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -60 0 1 {name=p3 lab=head}
C {devices/iopin.sym} -300 -30 0 1 {name=p4 lab=tail}
C {devices/iopin.sym} -300 0 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 30 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
T {small, so the clocked stage sets the latch at once, and it goes on resolving a grant not yet clean at the fall} 110 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 lab=vss}
T {lvt cross pair} 110 88 0 0 0.2 0.2 {}
N 20 30 20 50 {lab=out}
N 20 50 20 70 {lab=out}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=head}
C {devices/lab_pin.sym} 20 130 0 1 {name=l4 lab=tail}
N -20 0 -20 50 {lab=in}
N -20 50 -20 100 {lab=in}
N -20 50 -140 50 {lab=in}
N 20 50 160 50 {lab=out}
