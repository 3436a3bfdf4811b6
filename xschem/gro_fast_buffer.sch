v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -140 50 0 0 {name=p1 lab=in}
C {devices/opin.sym} 700 50 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -60 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -30 0 1 {name=p4 lab=vss}
T {low first threshold: the phase rises late and falls early} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 lab=vss}
N 20 30 20 50 {lab=d0}
N 20 50 20 70 {lab=d0}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 lab=d0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=vss}
N -20 0 -20 50 {lab=in}
N -20 50 -20 100 {lab=in}
N -20 50 -140 50 {lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 1 {name=l7 lab=vss}
N 320 30 320 50 {lab=d1}
N 320 50 320 70 {lab=d1}
C {devices/lab_pin.sym} 320 50 0 0 {name=l8 lab=d1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 130 0 1 {name=l10 lab=vss}
N 280 0 280 50 {lab=d0}
N 280 50 280 100 {lab=d0}
N 20 50 280 50 {lab=d0}
T {60 ps edges into 40 fF at ss_hot} 540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 lab=vss}
N 620 30 620 50 {lab=out}
N 620 50 620 70 {lab=out}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 1 {name=l14 lab=vss}
N 580 0 580 50 {lab=d1}
N 580 50 580 100 {lab=d1}
N 320 50 580 50 {lab=d1}
N 620 50 700 50 {lab=out}
