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
Xt4 sixteenth fb_raw fb_b vdd vss tacsyn_tspc_div2
Cfb_raw fb_raw vss 1f $ wire load

* feedback driver
* The detector's delay follows its input edge, and the reference arrives with
* 50 ps edges, so fb is driven as sharply to keep the two paths alike.
Xfb1_n fb_mid fb_raw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the divider
Xfb1_p fb_mid fb_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the divider
Xfb2_n fb fb_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 ps edge into the detector
Xfb2_p fb fb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 ps edge into the detector
Cfb_mid fb_mid vss 1f $ wire load
Cfb fb vss 5f $ wire load

* logic clock at 31.25 MHz
* clocked from fb_b so that fb carries only the pfd load
Xt5 fb_b logic_half logic_half_b vdd vss tacsyn_tspc_div2
Xt6 logic_half clk_logic clk_logic_b vdd vss tacsyn_tspc_div2
Cclk_logic clk_logic vss 5f $ wire load

.ends tacsyn_divider
