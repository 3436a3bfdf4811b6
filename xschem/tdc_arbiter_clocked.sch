v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 150 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -30 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=clk_b}
C {devices/iopin.sym} -300 30 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 60 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
T {3u pull-up: the output's rise is the slow edge of a decision} 110 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {0.84u: the output's fall at the rise kicks the core less, so the threshold hardly follows the last lap} 110 288 0 0 0.2 0.2 {}
N 20 30 20 50 {lab=up}
N 20 50 20 70 {lab=up}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 lab=up}
N 20 130 20 150 {lab=out}
N 20 150 20 170 {lab=out}
N 20 230 20 250 {lab=down}
N 20 250 20 270 {lab=down}
C {devices/lab_pin.sym} 20 250 0 1 {name=l6 lab=down}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=clk_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=in}
N 20 150 200 150 {lab=out}
T {input devices on the rails, so the output's swing at the rise barely kicks the core} -60 -100 0 0 0.2 0.2 {}
