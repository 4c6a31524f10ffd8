.subckt tacsyn_vcobuf in_p in_n out_p out_n ib vdd vss

* ac coupling from the tank
* the tank sits at vdd and swings up to 1.2 V each side, so the gates are
* biased from their own node and never see the tank dc level
Xcc_p gate_p in_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, the tank sees about 23 fF
Xcc_n gate_n in_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, the tank sees about 23 fF
Xrg_p gate_p vbias vss sky130_fd_pr__res_high_po w=0.35 l=19.3 $ 20 kohm, corner near 120 MHz
Xrg_n gate_n vbias vss sky130_fd_pr__res_high_po w=0.35 l=19.3 $ 20 kohm, corner near 120 MHz

* gate bias at 0.65 vdd
Xrb_top vdd vbias vss sky130_fd_pr__res_high_po w=0.35 l=11.7 $ 12.6 kohm, 50 uA divider
Xrb_bot vbias vss vss sky130_fd_pr__res_high_po w=0.35 l=22.5 $ 23.4 kohm, 50 uA divider
Xcb vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds vbias against gate kickback

* input pair
Xin_p out_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ lvt and wide for tail headroom
Xin_n out_p gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ lvt and wide for tail headroom

* loads
Xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=3.6 $ 277 ohm, 0.5 V swing at 1.8 mA
Xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=3.6 $ 277 ohm, 0.5 V swing at 1.8 mA

* tail mirror 1:19
Xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit of the tail mirror
Xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=19 mult=19 $ 1.8 mA, long for output resistance

.ends tacsyn_vcobuf
