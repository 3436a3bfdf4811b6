* two-dimensional gated-ring-oscillator Vernier TDC

.subckt tdc vdd vss vbn tdc_en trim ref_clk fb_clk ts0 ts1 ts2 ts3 ts4 ts5
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 sign h0 h1 h2 h3 h4 h5 h6 h7 h8 ps0 ps1 ps2 pf0 pf1 pf2
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11
+ lf0 lf1 lf2 lf3 lf4 lf5 lf6 lf7 lf8 lf9 lf10 lf11 done

* front end, arbiter, catch latches and phase read-out
xfront vdd vss tdc_en trim ref_clk fb_clk q00 q01 q02 q10 q11 q12 q20 q21 q22
+ qb00 qb01 qb02 qb10 qb11 qb12 qb20 qb21 qb22 sq0 sq1 sq2 fq0 fq1 fq2
+ en_s en_s_b en_f en_f_b sign done h0 h1 h2 h3 h4 h5 h6 h7 h8 ps0 ps1 ps2 pf0 pf1 pf2 tdc_frontend

* slow ring uses the upper six trim bits, fast ring all eight and the boost strap
xslow vdd vss vbn en_s en_s_b vss vss vss ts0 ts1 ts2 ts3 ts4 ts5 sq0 sq1 sq2 gro
xfast vdd vss vbn en_f en_f_b vdd tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 fq0 fq1 fq2 gro

* vernier plane, fast phase i samples slow phase m
xc00 vdd vss fq0 sq0 q00 qb00 tspc_cmp
xc01 vdd vss fq0 sq1 q01 qb01 tspc_cmp
xc02 vdd vss fq0 sq2 q02 qb02 tspc_cmp
xc10 vdd vss fq1 sq0 q10 qb10 tspc_cmp
xc11 vdd vss fq1 sq1 q11 qb11 tspc_cmp
xc12 vdd vss fq1 sq2 q12 qb12 tspc_cmp
xc20 vdd vss fq2 sq0 q20 qb20 tspc_cmp
xc21 vdd vss fq2 sq1 q21 qb21 tspc_cmp
xc22 vdd vss fq2 sq2 q22 qb22 tspc_cmp

* lap counters, never reset
xlaps vdd vss sq0 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 lap_counter
xlapf vdd vss fq0 lf0 lf1 lf2 lf3 lf4 lf5 lf6 lf7 lf8 lf9 lf10 lf11 lap_counter
.ends tdc
