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
* xbypass shorts xrfilt while en is low and for about 1.5 us after it rises,
* so the reference charges the gate at start-up instead of the filter's
* 100 us, and the gate has settled on ib before the release. en low closes
* it again at once, so the tail turns off with the bias. The same release
* opens the tap filters' bypass, because the band search needs settled taps.
xbypass ib bypass tail_gate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=12.58 ps=25.16
xinven_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinven_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdelay en delay vss sky130_fd_pr__res_xhigh_po w=0.35 l=330 $ 2.5 Mohm at tt
xcdelay vss delay vss vss sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1 pF, with xrdelay a release about 1.5 us after en at tt, once the bias and the ladder have settled at every corner
xclear delay enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvby_p bypass delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvby_n bypass delay vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* swing clamp
* Three diode-connected PMOS devices each way across the tank, each n-well on
* its own source, conduct only near the largest swings. At fast bands 0 to 5
* put up to 2.16 V across xm3's gate oxide at the top of the window, and the
* clamp holds them under 1.9 V. It carries no current at the operating
* point, so the start-up margin does not see it. The kit's model leaves out
* the n-wells' capacitance to the substrate.
xclp1 clp1 clp1 tank_p tank_p sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xclp2 clp2 clp2 clp1 clp1 sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xclp3 tank_n tank_n clp2 clp2 sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xcln1 cln1 cln1 tank_n tank_n sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xcln2 cln2 cln2 cln1 cln1 sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xcln3 tank_p tank_p cln2 cln2 sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54

* switched bank, a set bit switches its pair in
* The floating plates are pulled to the inverted bit, whose high level is
* vlad0 (about 0.75 V) and low level vlad_bank (about 0.12 V). An open plate
* swings about 0.95 V either side of its bias at fast, which from vdd put
* 2.84 V across the open switch's gate oxide, and a closed plate dips about
* 0.14 V, which from 0 V put 2.03 V across it. The inverters' n-wells sit on
* vlad0 so that they still turn on at ss and -40 C.
xcb0_p tank_p bx0_p sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81 $ 49 fF
xcb0_n tank_n bx0_n sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81 $ 49 fF
xsw0 bx0_p band0 bx0_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrb0_p bx0_p bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb0_n bx0_n bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv0_p bandb0 band0 vlad0 vlad0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_n bandb0 band0 vlad_bank vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcb1_p tank_p bx1_p sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86 $ 98 fF
xcb1_n tank_n bx1_n sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86 $ 98 fF
xsw1 bx1_p band1 bx1_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrb1_p bx1_p bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb1_n bx1_n bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv1_p bandb1 band1 vlad0 vlad0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_n bandb1 band1 vlad_bank vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcb2_p tank_p bx2_p sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77 $ 197 fF
xcb2_n tank_n bx2_n sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77 $ 197 fF
xsw2 bx2_p band2 bx2_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xrb2_p bx2_p bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb2_n bx2_n bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv2_p bandb2 band2 vlad0 vlad0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n bandb2 band2 vlad_bank vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcb3_p tank_p bx3_p sky130_fd_pr__cap_mim_m3_1 w=13.88 l=13.88 $ 394 fF
xcb3_n tank_n bx3_n sky130_fd_pr__cap_mim_m3_1 w=13.88 l=13.88 $ 394 fF
xsw3 bx3_p band3 bx3_n vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xrb3_p bx3_p bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb3_n bx3_n bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv3_p bandb3 band3 vlad0 vlad0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_n bandb3 band3 vlad_bank vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* centring capacitor and tank routing
xcfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 $ 205 fF, less the swing clamp
cwire_tank_p tank_p vss 15f $ wire load, bank and varactor bus
cwire_tank_n tank_n vss 15f $ wire load, bank and varactor bus

* varactor bias ladder
* A copy of the tail reference (vbn over rvco in the bias block, 1/38 of
* xmref's current in two stacked devices) runs down the ladder, so the
* taps follow neither vdd nor the resistors' process. Fed from vdd they
* pushed the oscillator by about 118 MHz/V. The top tap stays 0.3 V under
* vdd at 1.71 V to keep the current source out of triode, which also keeps
* the top group's gates under 1.95 V above the window's bottom.
* The x-high poly at the bottom and the n-diffusion segment lower the taps
* as the varactors' threshold falls with temperature.
xmladcas lad_gate ib lad_mid vss sky130_fd_pr__nfet_01v8 w=6.27 l=2 ad=1.818 as=1.818 pd=13.12 ps=13.12 $ with xmladsink a 6.27/4 device, 13 uA from xmref's 500 uA
xmladsink lad_mid ib vss vss sky130_fd_pr__nfet_01v8 w=6.27 l=2 ad=1.818 as=1.818 pd=13.12 ps=13.12
xmladdiode lad_gate lad_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=8 ad=13.92 as=15.66 pd=102.96 ps=115.83
xmladsrc vlad4 lad_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=8 ad=13.92 as=15.66 pd=102.96 ps=115.83 $ wide and long for its 0.3 V
xrl0 vlad4 vlad3 vss sky130_fd_pr__res_high_po w=0.35 l=6.64
xrl1 vlad3 vlad2 vss sky130_fd_pr__res_high_po w=0.35 l=11.57
xrl2 vlad2 vlad1 vss sky130_fd_pr__res_generic_nd w=0.5 l=78.7
xrl3 vlad1 vlad0 vss sky130_fd_pr__res_high_po w=0.35 l=23.2
xrl4 vlad0 vlad_low vss sky130_fd_pr__res_high_po w=0.35 l=31
xrl5 vlad_low vlad_bank vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.9
xrl6 vlad_bank vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.14
xcl0 vlad0 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, holds the open plates' bias and keeps the ladder's noise off them
xcl_bank vlad_bank vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, the same for the closed plates

* tap filters
* 500 kohm and 4 pF put the corner at 80 kHz. At 1 MHz the filter resistor's
* own noise at the tap is about 7 nV/rtHz, under the 17 nV/rtHz of an 18 kohm
* gate resistor. The filters would take about 10 us to settle after the bias
* starts, so each is shorted by a transmission gate until the tail filter's
* bypass releases.
xrf0 vlad0 vtap0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrf1 vlad1 vtap1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrf2 vlad2 vtap2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrf3 vlad3 vtap3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrf4 vlad4 vtap4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xcf0 vtap0 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF
xcf1 vtap1 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF
xcf2 vtap2 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF
xcf3 vtap3 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF
xcf4 vtap4 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF

* tap filter bypass
xtbn0 vlad0 bypass vtap0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm against 4 pF, the lower taps
xtbp0 vlad0 delay vtap0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the upper taps, near vdd
xtbn1 vlad1 bypass vtap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp1 vlad1 delay vtap1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn2 vlad2 bypass vtap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp2 vlad2 delay vtap2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn3 vlad3 bypass vtap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp3 vlad3 delay vtap3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn4 vlad4 bypass vtap4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp4 vlad4 delay vtap4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactor port filter
* The varactor channels carry 4 and 8 GHz current, which xrt and xct keep
* off the loop filter. The pole is 105 MHz at slow, over 20 times the loop
* bandwidth. xct goes to vdd because at the reference frequency the
* varactor gates follow the tank's common mode, which the coil holds at vdd.
xrt vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ 1.06 kohm at tt
xct vtune vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, the loop filter's C2 counts it

* inversion-mode varactors, source and drain on vtune so that a higher vctrl lowers the capacitance
* Each gate takes its tap through 18 kohm, which loads the tank half as much
* as 9 kohm did and gives back the 3% of start-up margin at slow that the
* swing clamp and the closed plates' bias took.
xcc0_p tank_p vg0_p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 321 fF
xcc0_n tank_n vg0_n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 321 fF
xrv0_p vg0_p vtap0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrv0_n vg0_n vtap0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvar0_p vtune vg0_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xvar0_n vtune vg0_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

xcc1_p tank_p vg1_p sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xcc1_n tank_n vg1_n sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xrv1_p vg1_p vtap1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrv1_n vg1_n vtap1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvar1_p vtune vg1_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xvar1_n vtune vg1_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

xcc2_p tank_p vg2_p sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xcc2_n tank_n vg2_n sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xrv2_p vg2_p vtap2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrv2_n vg2_n vtap2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvar2_p vtune vg2_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xvar2_n vtune vg2_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

xcc3_p tank_p vg3_p sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xcc3_n tank_n vg3_n sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85 $ 162 fF
xrv3_p vg3_p vtap3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrv3_n vg3_n vtap3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvar3_p vtune vg3_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xvar3_n vtune vg3_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

xcc4_p tank_p vg4_p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 321 fF
xcc4_n tank_n vg4_n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 321 fF
xrv4_p vg4_p vtap4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrv4_n vg4_n vtap4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvar4_p vtune vg4_p vtune vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xvar4_n vtune vg4_n vtune vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

.ends tacsyn_vco
