.subckt tacsyn_cmldiv2 in_p in_n out_p out_n ib vdd vss

* master latch, tracks while in_p is high
Xmt_p m_n out_n mst vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ lvt keeps the clock pair out of deep triode
Xmt_n m_p out_p mst vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ lvt keeps the clock pair out of deep triode
Xmh_p m_n m_p msh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wider than the track pair so a slow clock edge cannot race through
Xmh_n m_p m_n msh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wider than the track pair so a slow clock edge cannot race through
Xmc_t mst in_p mtail vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ wide for the small clock swing at ff, hot and low R
Xmc_h msh in_n mtail vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ wide for the small clock swing at ff, hot and low R
Xmrl_p vdd m_p vss sky130_fd_pr__res_high_po w=5.73 l=6.1 $ 417 ohm, 0.5 V swing at 1.2 mA
Xmrl_n vdd m_n vss sky130_fd_pr__res_high_po w=5.73 l=6.1 $ 417 ohm, 0.5 V swing at 1.2 mA
Xmtail mtail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=12 mult=12 $ 1.2 mA from the 100 uA unit

* start-up offset
* from a dc operating point both latches sit balanced, and a symmetric
* netlist never leaves that point. a 15 uA bleed on m_n gives a 6 mV offset
* that the latches regenerate within a few input cycles.
Xstart m_n vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ 100 kohm, offset well below the swing

* slave latch, tracks while in_n is high
Xst_p out_n m_p sst vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ lvt keeps the clock pair out of deep triode
Xst_n out_p m_n sst vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ lvt keeps the clock pair out of deep triode
Xsh_p out_n out_p ssh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wider than the track pair so a slow clock edge cannot race through
Xsh_n out_p out_n ssh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wider than the track pair so a slow clock edge cannot race through
Xsc_t sst in_n stail vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ wide for the small clock swing at ff, hot and low R
Xsc_h ssh in_p stail vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ wide for the small clock swing at ff, hot and low R
Xsrl_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=6.1 $ 417 ohm, 0.5 V swing at 1.2 mA
Xsrl_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=6.1 $ 417 ohm, 0.5 V swing at 1.2 mA
Xstail stail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=12 mult=12 $ 1.2 mA from the 100 uA unit

* bias
Xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit of both tail mirrors

.ends tacsyn_cmldiv2
