.subckt tacsyn_cml2cmos in_p in_n out ib vdd vss

* preamplifier
Xpre_p pre_n in_p pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches 0.6 mA with 0.5 V of input
Xpre_n pre_p in_n pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches 0.6 mA with 0.5 V of input
Xrpre_p vdd pre_p vss sky130_fd_pr__res_high_po w=1.41 l=4.59 $ 1.33 kohm, 0.8 V swing at 0.6 mA
Xrpre_n vdd pre_n vss sky130_fd_pr__res_high_po w=1.41 l=4.59 $ 1.33 kohm, 0.8 V swing at 0.6 mA
Xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit of the tail mirror
Xtail pre_tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=6 mult=6 $ 0.6 mA
Cpre_p pre_p vss 4f $ wire load
Cpre_n pre_n vss 4f $ wire load
Cib ib vss 3f $ wire load

* first inverters, self-biased
* each side is ac coupled and held at its own trip point by a feedback
* resistor, so the duty cycle does not depend on the preamplifier common
* mode. side b only loads pre_n the way side a loads pre_p.
* at ss, -40 C and 1.71 V a regular-vt pfet has about 0.1 V of overdrive at
* the trip point, so these take lvt pfets. lvt pfets down the whole chain
* were too slow at 4 GHz at 125 C, hence the second coupling below.
Xcc_a gate_a pre_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 0.8 of the swing reaches the gate
Xcc_b gate_b pre_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 0.8 of the swing reaches the gate
Xrf_a gate_a side_a vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kohm, corner near 50 MHz
Xrf_b gate_b side_b vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kohm, corner near 50 MHz
Xn1a side_a gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, keeps gain at 4 GHz when ss and cold
Xp1a side_a gate_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt at its shortest length, gain of about 2 at cold
Xn1b side_b gate_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches side a
Xp1b side_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches side a
Cgate_a gate_a vss 2f $ wire load
Cgate_b gate_b vss 2f $ wire load
Cside_a side_a vss 3f $ wire load
Cside_b side_b vss 3f $ wire load

* second inverters, self-biased
* ac coupled again because the lvt stage above trips higher than these
Xcc2_a second_a side_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
Xcc2_b second_b side_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
Xrf2_a second_a mid_a vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kohm, corner near 50 MHz
Xrf2_b second_b dummy_b vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kohm, corner near 50 MHz
Xn2a mid_a second_a vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of 1.5 to 2 a stage
Xp2a mid_a second_a vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ taper of 1.5 to 2 a stage
Xn2b dummy_b second_b vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the load of side a
Xp2b dummy_b second_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ matches the load of side a
Csecond_a second_a vss 2f $ wire load
Csecond_b second_b vss 2f $ wire load
Cmid_a mid_a vss 3f $ wire load

* taper
* dc coupled with the same devices and p/n ratio as the second inverters,
* so it idles near their trip point
Xn3 drive mid_a vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of 1.5 to 2 a stage
Xp3 drive mid_a vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ taper of 1.5 to 2 a stage
Cdrive drive vss 3f $ wire load

* output driver
Xn4 out drive vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ drives 70 fF at 4 GHz
Xp4 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ ratio 3 keeps the edges even at slow
Cout out vss 5f $ wire load

.ends tacsyn_cml2cmos
