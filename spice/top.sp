* thoroughlock analog top

.subckt top vdd vss ref_in dco_en div_rst_n c0 c1 c2 c3 c4 m0 m1 m2 m3 m4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 fd
+ tdc_en trim ts0 ts1 ts2 ts3 ts4 ts5 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7
+ sign h0 h1 h2 h3 h4 h5 h6 h7 h8 ps0 ps1 ps2 pf0 pf1 pf2
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11
+ lf0 lf1 lf2 lf3 lf4 lf5 lf6 lf7 lf8 lf9 lf10 lf11 done
+ pd_rst_n sel div0 div1 rst_n init_n clr_ref alive ref_on pll_on
+ ref_clk fb_clk ck_div clk_out

xrefbuf vdd vss ref_in ref_clk refbuf
xbias vdd vss vbp vbn bias

xdco vdd vss vbp dco_en c0 c1 c2 c3 c4 m0 m1 m2 m3 m4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 fd
+ ck_div ck_post dco
xdivider vdd vss ck_div div_rst_n fb_clk divider

xtdc vdd vss vbn tdc_en trim ref_clk fb_clk ts0 ts1 ts2 ts3 ts4 ts5 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7
+ sign h0 h1 h2 h3 h4 h5 h6 h7 h8 ps0 ps1 ps2 pf0 pf1 pf2
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11
+ lf0 lf1 lf2 lf3 lf4 lf5 lf6 lf7 lf8 lf9 lf10 lf11 done tdc

xpostdiv vdd vss ck_post pd_rst_n d2 d4 d8 postdiv
xclkmux vdd vss ref_clk d2 d4 d8 sel div0 div1 rst_n init_n clr_ref out alive ref_on pll_on clkmux
xoutbuf vdd vss out clk_out outbuf

* clock-tree root
xroot1 clk_out vss vss vdd vdd root1 sky130_fd_sc_hd__clkinv_16
xroot2 clk_out vss vss vdd vdd root2 sky130_fd_sc_hd__clkinv_16
cwire clk_out vss 100f
.ends top
