.subckt dco vdd vss vbp dco_en c0 c1 c2 c3 c4 m0 m1 m2 m3 m4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 fd
+ ck_div ck_post
xcore vdd vss vbp dco_en outp outn ck_div ck_post dco_core
xcoil outp outn vss coil
xcoarse vdd vss c0 c1 c2 c3 c4 outp outn dco_bank_coarse
xmedium vdd vss m0 m1 m2 m3 m4 outp outn dco_bank_medium
xfine vdd vss
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 fd
+ outp outn dco_bank_fine
.ends dco
