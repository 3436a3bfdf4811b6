v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=f0 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=f1 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=f2 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=f3 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=f4 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=f5 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=f6 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=f7 dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=f8 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=f9 dir=in}
B 5 -82.5 237.5 -77.5 242.5 {name=f10 dir=in}
B 5 -82.5 257.5 -77.5 262.5 {name=f11 dir=in}
B 5 -82.5 277.5 -77.5 282.5 {name=f12 dir=in}
B 5 -82.5 297.5 -77.5 302.5 {name=f13 dir=in}
B 5 -82.5 317.5 -77.5 322.5 {name=f14 dir=in}
B 5 -82.5 337.5 -77.5 342.5 {name=f15 dir=in}
B 5 -82.5 357.5 -77.5 362.5 {name=f16 dir=in}
B 5 -82.5 377.5 -77.5 382.5 {name=f17 dir=in}
B 5 -82.5 397.5 -77.5 402.5 {name=f18 dir=in}
B 5 -82.5 417.5 -77.5 422.5 {name=f19 dir=in}
B 5 -82.5 437.5 -77.5 442.5 {name=f20 dir=in}
B 5 -82.5 457.5 -77.5 462.5 {name=f21 dir=in}
B 5 -82.5 477.5 -77.5 482.5 {name=f22 dir=in}
B 5 -82.5 497.5 -77.5 502.5 {name=f23 dir=in}
B 5 -82.5 517.5 -77.5 522.5 {name=f24 dir=in}
B 5 -82.5 537.5 -77.5 542.5 {name=f25 dir=in}
B 5 -82.5 557.5 -77.5 562.5 {name=f26 dir=in}
B 5 -82.5 577.5 -77.5 582.5 {name=f27 dir=in}
B 5 -82.5 597.5 -77.5 602.5 {name=f28 dir=in}
B 5 -82.5 617.5 -77.5 622.5 {name=f29 dir=in}
B 5 -82.5 637.5 -77.5 642.5 {name=f30 dir=in}
B 5 -82.5 657.5 -77.5 662.5 {name=f31 dir=in}
B 5 -82.5 677.5 -77.5 682.5 {name=f32 dir=in}
B 5 -82.5 697.5 -77.5 702.5 {name=f33 dir=in}
B 5 -82.5 717.5 -77.5 722.5 {name=f34 dir=in}
B 5 -82.5 737.5 -77.5 742.5 {name=f35 dir=in}
B 5 -82.5 757.5 -77.5 762.5 {name=f36 dir=in}
B 5 -82.5 777.5 -77.5 782.5 {name=f37 dir=in}
B 5 -82.5 797.5 -77.5 802.5 {name=f38 dir=in}
B 5 -82.5 817.5 -77.5 822.5 {name=f39 dir=in}
B 5 -82.5 837.5 -77.5 842.5 {name=f40 dir=in}
B 5 -82.5 857.5 -77.5 862.5 {name=f41 dir=in}
B 5 -82.5 877.5 -77.5 882.5 {name=f42 dir=in}
B 5 -82.5 897.5 -77.5 902.5 {name=f43 dir=in}
B 5 -82.5 917.5 -77.5 922.5 {name=f44 dir=in}
B 5 -82.5 937.5 -77.5 942.5 {name=f45 dir=in}
B 5 -82.5 957.5 -77.5 962.5 {name=f46 dir=in}
B 5 -82.5 977.5 -77.5 982.5 {name=f47 dir=in}
B 5 -82.5 997.5 -77.5 1002.5 {name=f48 dir=in}
B 5 -82.5 1017.5 -77.5 1022.5 {name=f49 dir=in}
B 5 -82.5 1037.5 -77.5 1042.5 {name=f50 dir=in}
B 5 -82.5 1057.5 -77.5 1062.5 {name=f51 dir=in}
B 5 -82.5 1077.5 -77.5 1082.5 {name=f52 dir=in}
B 5 -82.5 1097.5 -77.5 1102.5 {name=f53 dir=in}
B 5 -82.5 1117.5 -77.5 1122.5 {name=f54 dir=in}
B 5 -82.5 1137.5 -77.5 1142.5 {name=f55 dir=in}
B 5 -82.5 1157.5 -77.5 1162.5 {name=f56 dir=in}
B 5 -82.5 1177.5 -77.5 1182.5 {name=f57 dir=in}
B 5 -82.5 1197.5 -77.5 1202.5 {name=f58 dir=in}
B 5 -82.5 1217.5 -77.5 1222.5 {name=f59 dir=in}
B 5 -82.5 1237.5 -77.5 1242.5 {name=f60 dir=in}
B 5 -82.5 1257.5 -77.5 1262.5 {name=f61 dir=in}
B 5 -82.5 1277.5 -77.5 1282.5 {name=f62 dir=in}
B 5 -82.5 1297.5 -77.5 1302.5 {name=f63 dir=in}
B 5 -82.5 1317.5 -77.5 1322.5 {name=fd dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=inout}
B 4 -60 -20 60 1340 {}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
T {f0} -55 34 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
T {f1} -55 54 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
T {f2} -55 74 0 0 0.12 0.12 {}
L 4 -80 100 -60 100 {}
T {f3} -55 94 0 0 0.12 0.12 {}
L 4 -80 120 -60 120 {}
T {f4} -55 114 0 0 0.12 0.12 {}
L 4 -80 140 -60 140 {}
T {f5} -55 134 0 0 0.12 0.12 {}
L 4 -80 160 -60 160 {}
T {f6} -55 154 0 0 0.12 0.12 {}
L 4 -80 180 -60 180 {}
T {f7} -55 174 0 0 0.12 0.12 {}
L 4 -80 200 -60 200 {}
T {f8} -55 194 0 0 0.12 0.12 {}
L 4 -80 220 -60 220 {}
T {f9} -55 214 0 0 0.12 0.12 {}
L 4 -80 240 -60 240 {}
T {f10} -55 234 0 0 0.12 0.12 {}
L 4 -80 260 -60 260 {}
T {f11} -55 254 0 0 0.12 0.12 {}
L 4 -80 280 -60 280 {}
T {f12} -55 274 0 0 0.12 0.12 {}
L 4 -80 300 -60 300 {}
T {f13} -55 294 0 0 0.12 0.12 {}
L 4 -80 320 -60 320 {}
T {f14} -55 314 0 0 0.12 0.12 {}
L 4 -80 340 -60 340 {}
T {f15} -55 334 0 0 0.12 0.12 {}
L 4 -80 360 -60 360 {}
T {f16} -55 354 0 0 0.12 0.12 {}
L 4 -80 380 -60 380 {}
T {f17} -55 374 0 0 0.12 0.12 {}
L 4 -80 400 -60 400 {}
T {f18} -55 394 0 0 0.12 0.12 {}
L 4 -80 420 -60 420 {}
T {f19} -55 414 0 0 0.12 0.12 {}
L 4 -80 440 -60 440 {}
T {f20} -55 434 0 0 0.12 0.12 {}
L 4 -80 460 -60 460 {}
T {f21} -55 454 0 0 0.12 0.12 {}
L 4 -80 480 -60 480 {}
T {f22} -55 474 0 0 0.12 0.12 {}
L 4 -80 500 -60 500 {}
T {f23} -55 494 0 0 0.12 0.12 {}
L 4 -80 520 -60 520 {}
T {f24} -55 514 0 0 0.12 0.12 {}
L 4 -80 540 -60 540 {}
T {f25} -55 534 0 0 0.12 0.12 {}
L 4 -80 560 -60 560 {}
T {f26} -55 554 0 0 0.12 0.12 {}
L 4 -80 580 -60 580 {}
T {f27} -55 574 0 0 0.12 0.12 {}
L 4 -80 600 -60 600 {}
T {f28} -55 594 0 0 0.12 0.12 {}
L 4 -80 620 -60 620 {}
T {f29} -55 614 0 0 0.12 0.12 {}
L 4 -80 640 -60 640 {}
T {f30} -55 634 0 0 0.12 0.12 {}
L 4 -80 660 -60 660 {}
T {f31} -55 654 0 0 0.12 0.12 {}
L 4 -80 680 -60 680 {}
T {f32} -55 674 0 0 0.12 0.12 {}
L 4 -80 700 -60 700 {}
T {f33} -55 694 0 0 0.12 0.12 {}
L 4 -80 720 -60 720 {}
T {f34} -55 714 0 0 0.12 0.12 {}
L 4 -80 740 -60 740 {}
T {f35} -55 734 0 0 0.12 0.12 {}
L 4 -80 760 -60 760 {}
T {f36} -55 754 0 0 0.12 0.12 {}
L 4 -80 780 -60 780 {}
T {f37} -55 774 0 0 0.12 0.12 {}
L 4 -80 800 -60 800 {}
T {f38} -55 794 0 0 0.12 0.12 {}
L 4 -80 820 -60 820 {}
T {f39} -55 814 0 0 0.12 0.12 {}
L 4 -80 840 -60 840 {}
T {f40} -55 834 0 0 0.12 0.12 {}
L 4 -80 860 -60 860 {}
T {f41} -55 854 0 0 0.12 0.12 {}
L 4 -80 880 -60 880 {}
T {f42} -55 874 0 0 0.12 0.12 {}
L 4 -80 900 -60 900 {}
T {f43} -55 894 0 0 0.12 0.12 {}
L 4 -80 920 -60 920 {}
T {f44} -55 914 0 0 0.12 0.12 {}
L 4 -80 940 -60 940 {}
T {f45} -55 934 0 0 0.12 0.12 {}
L 4 -80 960 -60 960 {}
T {f46} -55 954 0 0 0.12 0.12 {}
L 4 -80 980 -60 980 {}
T {f47} -55 974 0 0 0.12 0.12 {}
L 4 -80 1000 -60 1000 {}
T {f48} -55 994 0 0 0.12 0.12 {}
L 4 -80 1020 -60 1020 {}
T {f49} -55 1014 0 0 0.12 0.12 {}
L 4 -80 1040 -60 1040 {}
T {f50} -55 1034 0 0 0.12 0.12 {}
L 4 -80 1060 -60 1060 {}
T {f51} -55 1054 0 0 0.12 0.12 {}
L 4 -80 1080 -60 1080 {}
T {f52} -55 1074 0 0 0.12 0.12 {}
L 4 -80 1100 -60 1100 {}
T {f53} -55 1094 0 0 0.12 0.12 {}
L 4 -80 1120 -60 1120 {}
T {f54} -55 1114 0 0 0.12 0.12 {}
L 4 -80 1140 -60 1140 {}
T {f55} -55 1134 0 0 0.12 0.12 {}
L 4 -80 1160 -60 1160 {}
T {f56} -55 1154 0 0 0.12 0.12 {}
L 4 -80 1180 -60 1180 {}
T {f57} -55 1174 0 0 0.12 0.12 {}
L 4 -80 1200 -60 1200 {}
T {f58} -55 1194 0 0 0.12 0.12 {}
L 4 -80 1220 -60 1220 {}
T {f59} -55 1214 0 0 0.12 0.12 {}
L 4 -80 1240 -60 1240 {}
T {f60} -55 1234 0 0 0.12 0.12 {}
L 4 -80 1260 -60 1260 {}
T {f61} -55 1254 0 0 0.12 0.12 {}
L 4 -80 1280 -60 1280 {}
T {f62} -55 1274 0 0 0.12 0.12 {}
L 4 -80 1300 -60 1300 {}
T {f63} -55 1294 0 0 0.12 0.12 {}
L 4 -80 1320 -60 1320 {}
T {fd} -55 1314 0 0 0.12 0.12 {}
L 4 80 0 60 0 {}
T {outp} 55 -6 0 1 0.12 0.12 {}
L 4 80 20 60 20 {}
T {outn} 55 14 0 1 0.12 0.12 {}
T {@symname} -55 1345 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
T {generated by xschem/gen/dco.py, do not edit} -55 1365 0 0 0.1 0.1 {hide=instance}
