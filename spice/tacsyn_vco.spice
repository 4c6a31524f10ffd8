* tacsyn_vco: gm-enhanced differential Colpitts core (gm-enhanced differential Colpitts VCO, sections II and III)
.subckt tacsyn_vco tank_p tank_n vctrl band0 band1 band2 band3 ib en vdd vss

* gm-enhanced pair, each gate on the opposite drain
xm3 tank_p tank_n src_p vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ lvt for tail headroom at 1.71 V
xm4 tank_n tank_p src_n vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ lvt for tail headroom at 1.71 V
xc1_p tank_p src_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF
xc1_n tank_n src_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF
xc2 src_p src_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF
cwire_src_p src_p vss 5f $ wire load
cwire_src_n src_n vss 5f $ wire load

* tail switching pair
xm1 src_p src_n tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xm2 src_n src_p tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xcb tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF blocks the mirror's noise
cwire_tail tail vss 5f $ wire load

* tail mirror 1:10, 5.0 mA from 500 uA
* l = 2 cuts xmtail's own flicker noise, which no gate filter reaches. w/l of
* 600 rather than the 1:50 mirror's 1600 keeps the drain junction small enough
* that the latched start-up margin holds at tt and slow.
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
xmtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1200 l=2 nf=300 ad=174 as=175.16 pd=1287 ps=1295.58 $ vdsat 0.23 V at tt, 14 pF of gate
cwire_ib ib vss 5f $ wire load
cwire_tail_gate tail_gate vss 5f $ wire load

* tail gate filter
* The bias block's and xmref's flicker noise reaches the tail only through
* xrfilt, with a corner near 1.5 kHz. Up to that corner the resistor's 4kTR
* times xmtail's gm squared stays under the mirror's noise, and at 1 MHz
* both are far under xmtail's own.
xrfilt ib tail_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=350 $ 2.6 Mohm at tt, its noise at 1 MHz 11 dB under xmtail's own
xcfilt vss tail_gate vss vss sky130_fd_pr__pfet_01v8 w=320 l=10 nf=32 ad=46.4 as=47.56 pd=343.2 ps=351.78 $ 25 pF in accumulation, 40 pF with the gates, which 500 uA charges in 70 ns

* filter bypass
* xbypass shorts xrfilt while en is low and for about 0.5 us after it rises,
* so the reference charges the gate at start-up instead of the filter's
* 100 us, and the gate has settled on ib before the release. en low closes
* it again at once, so the tail turns off with the bias.
xbypass ib bypass tail_gate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=12.58 ps=25.16
xinven_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinven_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdelay en delay vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 $ 0.9 Mohm at tt
xcdelay vss delay vss vss sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1 pF, with xrdelay a release 0.55 us after en at tt, once ib has settled at slow
xclear delay enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvby_p bypass delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvby_n bypass delay vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switched bank, a set bit switches its pair in
* The floating plates are pulled to the inverted bit, so an open switch
* sits with its junctions reverse biased at vdd.
xcb0_p tank_p bx0_p sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81 $ 49 fF
xcb0_n tank_n bx0_n sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81 $ 49 fF
xsw0 bx0_p band0 bx0_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrb0_p bx0_p bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb0_n bx0_n bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv0_p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcb1_p tank_p bx1_p sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86 $ 98 fF
xcb1_n tank_n bx1_n sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86 $ 98 fF
xsw1 bx1_p band1 bx1_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrb1_p bx1_p bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb1_n bx1_n bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv1_p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcb2_p tank_p bx2_p sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77 $ 197 fF
xcb2_n tank_n bx2_n sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77 $ 197 fF
xsw2 bx2_p band2 bx2_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xrb2_p bx2_p bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb2_n bx2_n bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv2_p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcb3_p tank_p bx3_p sky130_fd_pr__cap_mim_m3_1 w=13.88 l=13.88 $ 394 fF
xcb3_n tank_n bx3_n sky130_fd_pr__cap_mim_m3_1 w=13.88 l=13.88 $ 394 fF
xsw3 bx3_p band3 bx3_n vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xrb3_p bx3_p bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb3_n bx3_n bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv3_p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* centring capacitor and tank routing
xcfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ 281 fF
cwire_tank_p tank_p vss 15f $ wire load, bank and varactor bus
cwire_tank_n tank_n vss 15f $ wire load, bank and varactor bus

* varactor bias ladder
* The five varactor groups are biased from about 0.4 vdd up to vdd so that
* their transitions overlap and the summed slope stays nearly flat.
* The upper three resistors are n-diffusion. Against the poly below, their
* positive temperature coefficient lowers the taps as the varactors'
* threshold falls, which takes about 4.5 MHz off the drift at slow.
* ngspice ignores the kit's tref for res_generic_nd and refers its
* coefficient to 27 C instead of 30 C.
xrl0 vdd vtap3 vss sky130_fd_pr__res_generic_nd w=0.5 l=60
xrl1 vtap3 vtap2 vss sky130_fd_pr__res_generic_nd w=0.5 l=94
xrl2 vtap2 vtap1 vss sky130_fd_pr__res_generic_nd w=0.5 l=94
xrl3 vtap1 vtap0 vss sky130_fd_pr__res_high_po w=0.35 l=24
xrl4 vtap0 vss vss sky130_fd_pr__res_high_po w=0.35 l=63
xcl0 vtap0 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, keeps supply ripple off the taps
xcl1 vtap1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xcl2 vtap2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xcl3 vtap3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* varactor port filter
* The varactor channels carry 4 and 8 GHz current, which xrt and xct keep
* off the loop filter. The pole is 105 MHz at slow, over 20 times the loop
* bandwidth. xct goes to vdd because at the reference frequency the
* varactor gates follow the tank's common mode, which the coil holds at vdd.
xrt vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ 1.06 kohm at tt
xct vtune vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, the loop filter's C2 counts it

* inversion-mode varactors, source and drain on vtune so that a higher vctrl lowers the capacitance
xcc0_p tank_p vg0_p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 321 fF
xcc0_n tank_n vg0_n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 321 fF
xrv0_p vg0_p vtap0 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrv0_n vg0_n vtap0 vss sky130_fd_pr__res_high_po w=0.35 l=10
xvar0_p vtune vg0_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xvar0_n vtune vg0_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

xcc1_p tank_p vg1_p sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xcc1_n tank_n vg1_n sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xrv1_p vg1_p vtap1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrv1_n vg1_n vtap1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xvar1_p vtune vg1_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xvar1_n vtune vg1_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

xcc2_p tank_p vg2_p sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xcc2_n tank_n vg2_n sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xrv2_p vg2_p vtap2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrv2_n vg2_n vtap2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xvar2_p vtune vg2_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xvar2_n vtune vg2_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

xcc3_p tank_p vg3_p sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xcc3_n tank_n vg3_n sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xrv3_p vg3_p vtap3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrv3_n vg3_n vtap3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xvar3_p vtune vg3_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xvar3_n vtune vg3_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

xcc4_p tank_p vg4_p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 321 fF
xcc4_n tank_n vg4_n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 321 fF
xrv4_p vg4_p vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
xrv4_n vg4_n vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
xvar4_p vtune vg4_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xvar4_n vtune vg4_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

.ends tacsyn_vco
