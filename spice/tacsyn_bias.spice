.subckt tacsyn_bias en ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 iunit vmid vdd vss

* enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only gates
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only gates
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the mirror diode
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the core diode
xoffbuf buf_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns off the vmid output device
xoffunit unit_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns off the iunit mirror
xoffcml cml_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns off the cml mirrors

* constant-gm core
* the cell holds gm constant, so its current follows mobility: a copy gave
* about 66 ua at ss and -40 c and 160 ua at ff and 125 c (1.71 v), so it
* biases only the amplifiers here and the pump's unit tail
xcore1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four 6.25 ua units
xcore2 vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ k = 4 against xcore1
xrs degen vss vss sky130_fd_pr__res_high_po w=1.41 l=16.30 $ sets 25 ua per branch
xcore3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 25 ua unit, lvt for headroom at 1.71 v
xcore4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 25 ua unit
cwire_vbp vbp vss 30f $ wire load
cwire_vbn vbn vss 15f $ wire load

* start-up
xstart_pull kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 ua pull-up
xstart_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outpulls the pull-up once vbn is up
xstart_kick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates down from zero
xstart_clear kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds kick low while disabled

* vdd/2 reference
xdivsw ladder_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ drop under 0.1% of the ladder
xladder1 ladder_top ladder1 vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15 k segments, 7.5 ua
xladder2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15 k
xladder3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15 k
xladder4 ladder3 vref vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15 k
xladder5 vref ladder5 vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15 k
xladder6 ladder5 vquarter vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15 k
xladder7 vquarter ladder7 vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15 k
xladder8 ladder7 vss vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15 k

* vmid buffer
* four units through degenerated inputs slew the 3 pf miller capacitor at
* about 6 v/us with the bandwidth of one plain unit, so vmid settles within
* the enable step with the c1 node and vctrl held on it
xbuftail buf_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four 6.25 ua units
xbufdegp buf_src_p buf_tail vss sky130_fd_pr__res_high_po w=0.69 l=16.4 $ 8 k
xbufdegn buf_src_n buf_tail vss sky130_fd_pr__res_high_po w=0.69 l=16.4 $ 8 k
xbufinp buf_gate vref buf_src_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt and wide keep the tail out of triode at 0.855 v
xbufinn buf_mirror vmid buf_src_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xbufinp
xbufloadp buf_gate buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same current density as xbufout
xbufloadn buf_mirror buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same current density as xbufout
xbufout vmid buf_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ 100 ua, l = 1 for output resistance
xbufsink vmid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 ua, still 64 ua at slow and cold for the 50 ua sink
xbufrz buf_gate buf_comp vss sky130_fd_pr__res_high_po w=0.69 l=5.25 $ 3 k, moves the miller zero into the lhp
xbufcc vmid buf_comp sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pf
cwire_vmid vmid vss 20f $ wire load

* pump unit current
xunittail unit_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 6.25 ua unit
xunitinp unit_gate vref unit_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt keeps the tail out of triode at 0.855 v
xunitinn unit_mirror unit_ref unit_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xunitinp
xunitloadp unit_gate unit_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same current density as xunitref
xunitloadn unit_mirror unit_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same current density as xunitref
xunitref unit_ref unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 31.25 ua into rref
xunitout iunit unit_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ copies xunitref into the pump
xrref unit_ref vss vss sky130_fd_pr__res_high_po w=1.41 l=123.84 $ 28.8 k, filter resistor width
xunitcc unit_gate vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ 1.6 pf dominant pole

* cml tail reference
* the cml loads are res_high_po too, so a tail current of (vdd/4)/rcml keeps
* every cml swing at a fixed share of vdd. the amplifier drives a follower
* into rcml and the mirror gate sits on a diode, so only small nodes slew when
* en rises.
xcmltail cml_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the 25 ua unit
xcmlinp cml_first vquarter cml_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide, leaves the tail headroom above a 0.43 v input
xcmlinn cml_mirror cml_ref cml_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches xcmlinp
xcmlloadp cml_first cml_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of xcmlgain
xcmlloadn cml_mirror cml_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of xcmlgain
xcmlgain cml_drive cml_first vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second stage, lifts the follower gate near vdd
xcmlsrc cml_drive vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 25 ua unit
xcmlcc cml_first cml_drive sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf miller capacitor
xcmloff cml_drive enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the follower off while disabled
xcmlfollow cml_gate cml_drive cml_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the mirror diode headroom at 1.71 v
xrcml cml_ref vss vss sky130_fd_pr__res_high_po w=1.41 l=77.4 $ 18 k, 25 ua at vdd/4
xcmlref cml_gate cml_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 25 ua diode
xoutcml0 ib_cml0 cml_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 m=4 mult=4 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 100 ua, short for a small gate to charge
xoutcml1 ib_cml1 cml_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 m=4 mult=4 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 100 ua
xoutcml2 ib_cml2 cml_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 m=4 mult=4 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 100 ua
xoutcml3 ib_cml3 cml_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 m=4 mult=4 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 100 ua
* oscillator tail reference
* the tail takes vbn over rvco rather than vdd/4 over rcml, which pushed the
* oscillator by about 75 mhz/v. vbn, the constant-gm core's gate, stays
* within 0.745 to 0.82 v over 1.7 to 1.9 v, process and -40 to 125 c. the
* amplifier sets the current of the diode xvcodiode through xvcosink until
* its copy xvcosrc, at about xoutvco's drain voltage, puts vbn on rvco.
* vco_gate stays a diode node so that at the reference frequency it follows
* vdd, and supply ripple does not reach the tail
xvcotail vco_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two 6.25 ua units
xvcodegp vco_src_p vco_tail vss sky130_fd_pr__res_high_po w=0.69 l=30 $ 15 k, keeps the crossover near 20 mhz
xvcodegn vco_src_n vco_tail vss sky130_fd_pr__res_high_po w=0.69 l=30 $ 15 k
xvcoinp vco_mirror vbn vco_src_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xvcoinn vco_drive vco_ref vco_src_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xvcoloadp vco_mirror vco_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcoloadn vco_drive vco_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcocc vco_drive vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pf dominant pole
xvcooff vco_drive enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink off while disabled
xvcosink vco_gate vco_drive vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcodiode vco_gate vco_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit of xoutvco
xvcosrc vco_ref vco_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit of xoutvco
xrvco vco_ref vss vss sky130_fd_pr__res_high_po w=1.41 l=128 $ 29.9 k, 26.4 ua at vbn
xoffvco vco_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns off the oscillator tail
cwire_vco_gate vco_gate vss 20f $ wire load

* oscillator bias: vbn over rvco moves about 8% from -40 to 125 c where the
* constant-gm copy moved 50%, and each 1% less tail current raises a band by
* about 1.2 mhz
xoutvco ib_vco vco_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 m=19 mult=19 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 500 ua, nineteen units of xvcosrc for the 1:10 tail mirror
cwire_cml_gate cml_gate vss 20f $ wire load
.ends tacsyn_bias
