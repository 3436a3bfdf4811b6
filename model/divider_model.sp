* behavioural divide-by-32 for model decks that carry the DCO waveform

.subckt divider_model vdd vss ck rst_n fb_clk delay=300p vdd_level=1.8
abridge [ck rst_n] [ck_d run] input_bridge
areset run reset inverter
ahigh high pullup

* ripple of toggles held set, so the first clock edge after release raises fb_clk
a1 high ck_d reset null q1 n1 toggle
a2 high n1 reset null q2 n2 toggle
a3 high n2 reset null q3 n3 toggle
a4 high n3 reset null q4 n4 toggle
a5 high n4 reset null q5 n5 last

aout [n5] [fb_clk] output_bridge

.model input_bridge adc_bridge in_low={vdd_level/2} in_high={vdd_level/2} rise_delay=1e-12 fall_delay=1e-12
.model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model pullup d_pullup
.model toggle d_tff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model last d_tff clk_delay={delay - 8e-12} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model output_bridge dac_bridge out_low=0 out_high={vdd_level} t_rise=30p t_fall=30p
.ends divider_model
