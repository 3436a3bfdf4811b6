v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -30 0 0 {name=p2 lab=b}
C {devices/opin.sym} 360 80 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 0 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 30 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
N 20 30 20 80 {lab=y}
N 20 80 20 130 {lab=y}
N 20 80 220 80 {lab=y}
N 220 80 220 30 {lab=y}
N 220 80 360 80 {lab=y}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} -20 260 0 0 {name=l8 lab=b}
C {devices/lab_pin.sym} 20 160 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l10 lab=vss}
N 20 190 20 210 {lab=mid}
N 20 210 20 230 {lab=mid}
C {devices/lab_pin.sym} 20 210 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 20 290 0 1 {name=l12 lab=vss}
