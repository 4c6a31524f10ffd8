.subckt tacsyn_divider in_p in_n ib_buf ib_div ib_c2c ib_out clk_out fb clk_logic vdd vss

* tank buffer
Xbuf in_p in_n buf_p buf_n ib_buf vdd vss tacsyn_vcobuf
Cbuf_p buf_p vss 10f $ wire load
Cbuf_n buf_n vss 10f $ wire load

* output clock at the VCO frequency
Xout buf_p buf_n clk_out ib_out vdd vss tacsyn_cml2cmos
Cclk_out clk_out vss 5f $ wire load

* feedback path, 2 GHz
Xcml buf_p buf_n half_p half_n ib_div vdd vss tacsyn_cmldiv2
Chalf_p half_p vss 5f $ wire load
Chalf_n half_n vss 5f $ wire load
Xc2c half_p half_n half ib_c2c vdd vss tacsyn_cml2cmos
Chalf half vss 3f $ wire load

* TSPC chain to fb at 125 MHz
Xt1 half quarter quarter_b vdd vss tacsyn_tspc_div2
Xt2 quarter eighth eighth_b vdd vss tacsyn_tspc_div2
Xt3 eighth sixteenth sixteenth_b vdd vss tacsyn_tspc_div2
Xt4 sixteenth fb fb_b vdd vss tacsyn_tspc_div2
Cfb fb vss 5f $ wire load

* logic clock at 31.25 MHz
* clocked from fb_b so that fb carries only the pfd load
Xt5 fb_b logic_half logic_half_b vdd vss tacsyn_tspc_div2
Xt6 logic_half clk_logic clk_logic_b vdd vss tacsyn_tspc_div2
Cclk_logic clk_logic vss 5f $ wire load

.ends tacsyn_divider
