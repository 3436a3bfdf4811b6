* two-dimensional gated-ring-oscillator Vernier TDC

.subckt vernier_tdc vdd vss vbn tdc_en trim cnt_clr ref_clk fb_clk bs0 bs1 ts0 ts1 ts2 ts3 ts4 ts5
+ bf0 bf1 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 sign h0 h1 h2 h3 h4 h5 h6 h7 h8 ps0 ps1 ps2 pf0 pf1 pf2
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ms0 ms1 ms2 ms3 ms4 ns0 ns1 ns2 ns3 ns4
+ lf0 lf1 lf2 lf3 lf4 lf5 lf6 lf7 lf8 lf9 lf10 lf11 mf0 mf1 mf2 mf3 mf4 nf0 nf1 nf2 nf3 nf4 done

* edge capture, sign, freeze and phase latch clock
xcontrol vdd vss tdc_en trim ref_clk fb_clk caught en_s en_s_b en_f en_f_b clr_catch sign done phase_clk
+ tdc_control

* rings, each on its own mirror leg
xslow vdd vss vbn en_s en_s_b bs0 bs1 ts0 ts1 ts2 ts3 ts4 ts5 sq0 sq1 sq2 gro_slow
xfast vdd vss vbn en_f en_f_b bf0 bf1 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 fq0 fq1 fq2 gro_fast

* vernier plane and catch latches
xplane vdd vss sq0 sq1 sq2 fq0 fq1 fq2 en_f en_f_b clr_catch h0 h1 h2 h3 h4 h5 h6 h7 h8 caught tdc_plane

* frozen phases
xlatch vdd vss phase_clk sq0 sq1 sq2 fq0 fq1 fq2 ps0 ps1 ps2 pf0 pf1 pf2 phase_latch

* a counter on every phase, never reset between conversions
xls vdd vss sq0 cnt_clr ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 lap_counter12
xms vdd vss sq1 cnt_clr ms0 ms1 ms2 ms3 ms4 lap_counter5
xns vdd vss sq2 cnt_clr ns0 ns1 ns2 ns3 ns4 lap_counter5
xlf vdd vss fq0 cnt_clr lf0 lf1 lf2 lf3 lf4 lf5 lf6 lf7 lf8 lf9 lf10 lf11 lap_counter12
xmf vdd vss fq1 cnt_clr mf0 mf1 mf2 mf3 mf4 lap_counter5
xnf vdd vss fq2 cnt_clr nf0 nf1 nf2 nf3 nf4 lap_counter5
.ends vernier_tdc
