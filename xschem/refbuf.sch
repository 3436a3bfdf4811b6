v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 80 80 0 0 {name=p3 lab=ref_in}
C {devices/opin.sym} 80 120 0 0 {name=p4 lab=ref_clk}
T {pad load} 340 -100 0 0 0.4 0.4 {}
C {devices/capa.sym} 400 0 0 0 {name=C1 m=1 value=300f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {pad metal and bond est} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MNE W=20.0 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l3 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 780 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {grounded-gate clamp, esd-like drain junction} 810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MPE W=40.0 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l8 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {gate-at-vdd clamp, esd-like drain junction} 1170 -20 0 0 0.2 0.2 {}
T {buffer} 340 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 180 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 210 0 0 {name=l12 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 380 180 0 0 {name=l13 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 420 180 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {2x pull-up, switches near mid-rail} 450 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 180 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l15 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 780 210 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 180 0 0 {name=l17 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 780 180 0 0 {name=l18 sig_type=std_logic lab=vss}
T {light load on the pad} 810 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 180 0 0 {name=MP2 W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 210 0 0 {name=l20 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l21 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {fanout 4 into tdc, mux and logic} 1170 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 180 0 0 {name=MN2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l23 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l25 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 180 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 1840 150 0 0 {name=l27 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1840 210 0 0 {name=l28 sig_type=std_logic lab=vss}
T {local wire est} 1890 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 180 0 0 {name=C4 m=1 value=60f}
C {devices/lab_pin.sym} 2200 150 0 0 {name=l29 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 2200 210 0 0 {name=l30 sig_type=std_logic lab=vss}
T {route to tdc, mux and logic est} 2250 160 0 0 0.2 0.2 {}
