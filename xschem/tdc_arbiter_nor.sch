v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -30 0 0 {name=p2 lab=b}
C {devices/opin.sym} 360 180 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 0 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 30 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 lab=vdd}
N 20 30 20 50 {lab=mid}
N 20 50 20 70 {lab=mid}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 130 20 180 {lab=y}
N 20 180 20 230 {lab=y}
N 20 180 220 180 {lab=y}
N 220 180 220 230 {lab=y}
N 220 180 360 180 {lab=y}
C {devices/lab_pin.sym} -20 260 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 180 260 0 0 {name=l8 lab=b}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 220 290 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l12 lab=vss}
