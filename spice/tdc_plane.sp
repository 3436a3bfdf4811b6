* comparator plane of the TDC: nine arbiters and the catch

.subckt tdc_plane vdd vss sq0 sq1 sq2 fq0 fq1 fq2 en_f en_f_b clr_catch
+ h0 h1 h2 h3 h4 h5 h6 h7 h8 caught

* arbiter (i, m) takes fast phase i and slow phase m; its latches stay clear until row i's first edge
xa00 vdd vss sq0 fq0 clr0 sf0 ff0 tdc_arbiter
xa01 vdd vss sq1 fq0 clr0 sf1 ff1 tdc_arbiter
xa02 vdd vss sq2 fq0 clr0 sf2 ff2 tdc_arbiter
xa10 vdd vss sq0 fq1 clr1 sf3 ff3 tdc_arbiter
xa11 vdd vss sq1 fq1 clr1 sf4 ff4 tdc_arbiter
xa12 vdd vss sq2 fq1 clr1 sf5 ff5 tdc_arbiter
xa20 vdd vss sq0 fq2 clr2 sf6 ff6 tdc_arbiter
xa21 vdd vss sq1 fq2 clr2 sf7 ff7 tdc_arbiter
xa22 vdd vss sq2 fq2 clr2 sf8 ff8 tdc_arbiter

* catch gates, freshness flags, row arms and catch latches
xcatch vdd vss sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8
+ ff0 ff1 ff2 ff3 ff4 ff5 ff6 ff7 ff8 fq0 fq1 fq2 en_f clr_catch
+ h0 h1 h2 h3 h4 h5 h6 h7 h8 caught clr0 clr1 clr2 tdc_catch

* en_f_b stays on the shared port list; the catch makes its own complement of en_f
.ends tdc_plane
