* behavioural stand-in for tacsyn_pfd: event-driven flip-flops with a reset delay
.subckt tacsyn_pfd ref fb en up upb dn dnb vdd vss treset=150p
.model tacsyn_sense adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model tacsyn_drive dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=20p t_fall=20p)
.model tacsyn_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model tacsyn_and d_and(rise_delay={treset} fall_delay=10p)
.model tacsyn_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model tacsyn_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model tacsyn_one d_pullup(load=1e-15)

asense [ref fb en] [dref dfb den] tacsyn_sense
aone one tacsyn_one
aoff den doff tacsyn_inv
aboth [dup ddn] dboth tacsyn_and
areset [dboth doff] dreset tacsyn_or
aup one dref NULL dreset dup dupb tacsyn_flop
adn one dfb NULL dreset ddn ddnb tacsyn_flop
adrive [dup dupb ddn ddnb] [up upb dn dnb] tacsyn_drive
.ends tacsyn_pfd
