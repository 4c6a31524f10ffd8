* behavioural stand-in for tacsyn_divider: event-driven divide-by-2 stages
.subckt tacsyn_divider in_p in_n ib_buf ib_div ib_c2c ib_out clk_out fb clk_logic vdd vss
.model tacsyn_sense adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model tacsyn_drive dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=30p t_fall=30p)
.model tacsyn_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model tacsyn_one d_pullup(load=1e-15)

bdiff diff vss v = v(in_p) - v(in_n)
asense [diff] [dclk] tacsyn_sense
aone one tacsyn_one
a1 one dclk NULL NULL d2 d2b tacsyn_toggle
a2 one d2 NULL NULL d4 d4b tacsyn_toggle
a3 one d4 NULL NULL d8 d8b tacsyn_toggle
a4 one d8 NULL NULL d16 d16b tacsyn_toggle
a5 one d16 NULL NULL d32 d32b tacsyn_toggle
a6 one d32 NULL NULL d64 d64b tacsyn_toggle
a7 one d64 NULL NULL d128 d128b tacsyn_toggle
adrive [dclk d32 d128] [clk_out fb clk_logic] tacsyn_drive

rib_buf ib_buf vss 7k
rib_div ib_div vss 7k
rib_c2c ib_c2c vss 7k
rib_out ib_out vss 7k
.ends tacsyn_divider
