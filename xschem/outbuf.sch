v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 80 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} 80 120 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {p/n 2 sets the threshold for equal high time} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MN1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 780 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {strong n, out rise is the slow edge} 810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MP2 W=16.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives 2 clkinv_16 and 100 fF} 1170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MN2 W=6.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {p/n near 2.7 for equal edges} 1530 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 0 0 0 {name=C1 m=1 value=4f}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {local wire est} 1890 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 0 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l19 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {input wire est} 2250 -20 0 0 0.2 0.2 {}
