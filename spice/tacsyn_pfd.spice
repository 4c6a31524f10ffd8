.subckt tacsyn_pfd ref fb en up upb dn dnb vdd vss

* input squarers
* A resistor-loaded pair compares each input with vdd/2, and its crossing follows the input's
* by nearly the same delay for 50 ps and 300 ps edges, where an inverter's follows the ramp.
* The feedback passes through an identical stage so that both paths keep equal delays.
Xsq_ref_top vdd sq_vref vss sky130_fd_pr__res_high_po w=0.69 l=60 $ vdd/2 threshold
Xsq_ref_bot sq_vref vss vss sky130_fd_pr__res_high_po w=0.69 l=60 $ vdd/2 threshold
Xsq_ref_cap sq_vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the threshold against the pairs' kicks
Xsq_bias_res vdd sq_bias vss sky130_fd_pr__res_high_po w=0.69 l=60 $ sets the tail unit, with no bias pin on the block
Xsq_bias_diode sq_bias sq_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long tail units, so their currents match
Xsq_bias_cap sq_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps one side's tail kicks off the other
Xsq_ref_tail_a ref_tail_a sq_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=3 mult=3 $ three units
Xsq_ref_in ref_a_n ref ref_tail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair keeps the tail out of triode at cold
Xsq_ref_ref ref_a_p sq_vref ref_tail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair keeps the tail out of triode at cold
Xsq_ref_load_n vdd ref_a_n vss sky130_fd_pr__res_high_po w=0.69 l=14 $ 1.3 v swing at cold switches stage b fully
Xsq_ref_load_p vdd ref_a_p vss sky130_fd_pr__res_high_po w=0.69 l=14 $ 1.3 v swing at cold switches stage b fully
Xsq_ref_tail_b ref_tail_b sq_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=8 mult=8 $ eight units keep b's falling edge steep
Xsq_ref_mir_in ref_b_d ref_a_n ref_tail_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ mirror side
Xsq_ref_out_in ref_b ref_a_p ref_tail_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ pulls b down on a rising input, the timed edge
Xsq_ref_mir_d ref_b_d ref_b_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt keeps the on side of the pair out of triode at cold
Xsq_ref_mir_out ref_b ref_b_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt keeps the on side of the pair out of triode at cold
Xref_buf1_n ref_buf1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ high threshold, so b is read on the steep top of its fall
Xref_buf1_p ref_buf1 ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ high threshold, so b is read on the steep top of its fall
Xref_buf2_n ref_buf2 ref_buf1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper
Xref_buf2_p ref_buf2 ref_buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ taper
Xref_clk_n clk_ref ref_buf2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives both latch stages
Xref_clk_p clk_ref ref_buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ drives both latch stages
Xsq_fb_tail_a fb_tail_a sq_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=3 mult=3 $ copy of the reference side
Xsq_fb_in fb_a_n fb fb_tail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference side
Xsq_fb_ref fb_a_p sq_vref fb_tail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference side
Xsq_fb_load_n vdd fb_a_n vss sky130_fd_pr__res_high_po w=0.69 l=14 $ copy of the reference side
Xsq_fb_load_p vdd fb_a_p vss sky130_fd_pr__res_high_po w=0.69 l=14 $ copy of the reference side
Xsq_fb_tail_b fb_tail_b sq_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=8 mult=8 $ copy of the reference side
Xsq_fb_mir_in fb_b_d fb_a_n fb_tail_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of the reference side
Xsq_fb_out_in fb_b fb_a_p fb_tail_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of the reference side
Xsq_fb_mir_d fb_b_d fb_b_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the reference side
Xsq_fb_mir_out fb_b fb_b_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the reference side
Xfb_buf1_n fb_buf1 fb_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the reference side
Xfb_buf1_p fb_buf1 fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the reference side
Xfb_buf2_n fb_buf2 fb_buf1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the reference side
Xfb_buf2_p fb_buf2 fb_buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of the reference side
Xfb_clk_n clk_fb fb_buf2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of the reference side
Xfb_clk_p clk_fb fb_buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of the reference side

* reference flip-flop, master
Xref_m_rst_n master_ref rst vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ clears before the slave releases
Xref_m_clk_n master_ref clk_ref ref_m_pd vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ hold path, not timed
Xref_m_hold_n ref_m_pd master_ref_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ hold path, not timed
Xref_m_rst_p ref_m_pu rst vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ set path, a half period to finish
Xref_m_clk_p master_ref clk_ref ref_m_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ set path, a half period to finish
Xref_m_hold_p master_ref master_ref_b ref_m_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ holds the set state
Xref_mb_n master_ref_b master_ref vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ keeper inverter
Xref_mb_p master_ref_b master_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ keeper inverter

* reference flip-flop, slave
Xref_s_clk_n qb_ref clk_ref ref_s_pd vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ clock edge to q, three high stack
Xref_s_set_n ref_s_pd master_ref ref_s_rst vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ three high stack
Xref_s_hold_n qb_ref q_ref ref_s_rst vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ static hold of the set state
Xref_s_rstb_n ref_s_rst rstb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ shared foot of both branches
Xref_s_rstb_p qb_ref rstb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ reset to q sets the overlap
Xref_s_clk_p ref_s_pu clk_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ static hold of the reset state
Xref_s_set_p ref_s_pu master_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ static hold of the reset state
Xref_s_hold_p qb_ref q_ref ref_s_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ static hold of the reset state
Xref_q_n q_ref qb_ref vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ drives reset gate and outputs
Xref_q_p q_ref qb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ drives reset gate and outputs

* feedback flip-flop, master
Xfb_m_rst_n master_fb rst vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ copy of the reference side
Xfb_m_clk_n master_fb clk_fb fb_m_pd vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ copy of the reference side
Xfb_m_hold_n fb_m_pd master_fb_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ copy of the reference side
Xfb_m_rst_p fb_m_pu rst vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ copy of the reference side
Xfb_m_clk_p master_fb clk_fb fb_m_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ copy of the reference side
Xfb_m_hold_p master_fb master_fb_b fb_m_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ copy of the reference side
Xfb_mb_n master_fb_b master_fb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ copy of the reference side
Xfb_mb_p master_fb_b master_fb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ copy of the reference side

* feedback flip-flop, slave
Xfb_s_clk_n qb_fb clk_fb fb_s_pd vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ copy of the reference side
Xfb_s_set_n fb_s_pd master_fb fb_s_rst vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ copy of the reference side
Xfb_s_hold_n qb_fb q_fb fb_s_rst vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ copy of the reference side
Xfb_s_rstb_n fb_s_rst rstb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of the reference side
Xfb_s_rstb_p qb_fb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of the reference side
Xfb_s_clk_p fb_s_pu clk_fb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ copy of the reference side
Xfb_s_set_p fb_s_pu master_fb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ copy of the reference side
Xfb_s_hold_p qb_fb q_fb fb_s_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ copy of the reference side
Xfb_q_n q_fb qb_fb vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ copy of the reference side
Xfb_q_p q_fb qb_fb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of the reference side

* reset path
Xrst_n rst rstb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ clears both masters a stage before release
Xrst_p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ clears both masters a stage before release
Xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ static control
Xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ static control
Xrstb_n1 rstb q_ref rstb_mid1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ split stacks keep both inputs alike
Xrstb_n2 rstb_mid1 q_fb vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ split stacks keep both inputs alike
Xrstb_n3 rstb q_fb rstb_mid2 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ split stacks keep both inputs alike
Xrstb_n4 rstb_mid2 q_ref vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ split stacks keep both inputs alike
Xrstb_n5 rstb enb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ static control
Xrstb_p1 rstb_pu enb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ slow release so both masters clear first
Xrstb_p2 rstb q_ref rstb_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ slow release so both masters clear first
Xrstb_p3 rstb q_fb rstb_pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ slow release so both masters clear first

* up and upb drivers
Xup_pre_n up_pre q_ref vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ first stage of the drive chain
Xup_pre_p up_pre q_ref vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76 $ first stage of the drive chain
Xup_tg_n q_ref vdd up_tg vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ matches the delay of the first inverter
Xup_tg_p q_ref vss up_tg vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76 $ matches the delay of the first inverter
Xup_s1_n up_s1 up_pre vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ taper of two
Xup_s1_p up_s1 up_pre vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ taper of two
Xup_s2_n up_s2 up_s1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ taper of two
Xup_s2_p up_s2 up_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=10 ad=5.22 as=6.264 pd=38.9 ps=46.68 $ taper of two
Xup_out_n up up_s2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ pump switch gates
Xup_out_p up up_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ pump switch gates
Xupb_s1_n upb_s1 up_tg vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ taper of two
Xupb_s1_p upb_s1 up_tg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ taper of two
Xupb_s2_n upb_s2 upb_s1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ taper of two
Xupb_s2_p upb_s2 upb_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=10 ad=5.22 as=6.264 pd=38.9 ps=46.68 $ taper of two
Xupb_out_n upb upb_s2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ pump switch gates
Xupb_out_p upb upb_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ pump switch gates

* dn and dnb drivers
Xdn_pre_n dn_pre q_fb vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ copy of the up side
Xdn_pre_p dn_pre q_fb vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76 $ copy of the up side
Xdn_tg_n q_fb vdd dn_tg vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ copy of the up side
Xdn_tg_p q_fb vss dn_tg vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76 $ copy of the up side
Xdn_s1_n dn_s1 dn_pre vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ copy of the up side
Xdn_s1_p dn_s1 dn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ copy of the up side
Xdn_s2_n dn_s2 dn_s1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ copy of the up side
Xdn_s2_p dn_s2 dn_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=10 ad=5.22 as=6.264 pd=38.9 ps=46.68 $ copy of the up side
Xdn_out_n dn dn_s2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ pump switch gates
Xdn_out_p dn dn_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ pump switch gates
Xdnb_s1_n dnb_s1 dn_tg vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24 $ copy of the up side
Xdnb_s1_p dnb_s1 dn_tg vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ copy of the up side
Xdnb_s2_n dnb_s2 dnb_s1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ copy of the up side
Xdnb_s2_p dnb_s2 dnb_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=10 ad=5.22 as=6.264 pd=38.9 ps=46.68 $ copy of the up side
Xdnb_out_n dnb dnb_s2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ pump switch gates
Xdnb_out_p dnb dnb_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ pump switch gates

* wire loads
Cw_clk_ref clk_ref vss 3f $ wire load
Cw_clk_fb clk_fb vss 3f $ wire load
Cw_q_ref q_ref vss 3f $ wire load
Cw_q_fb q_fb vss 3f $ wire load
Cw_rst rst vss 4f $ wire load
Cw_rstb rstb vss 4f $ wire load
Cw_up up vss 5f $ wire load
Cw_upb upb vss 5f $ wire load
Cw_dn dn vss 5f $ wire load
Cw_dnb dnb vss 5f $ wire load
.ends tacsyn_pfd
