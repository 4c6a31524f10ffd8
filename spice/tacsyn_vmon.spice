* tacsyn_vmon: unity-gain monitor of vctrl that can be disabled
.subckt tacsyn_vmon vctrl mon_en vctrl_mon vdd vss

* enable
xinvp mon_enb mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only gates
xinvn mon_enb mon_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, for leakage while disabled

* bias, vdd over a resistor
xbiassw bias_top mon_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for leakage while disabled
xrbias bias_top nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ about 370 k, 2.5 ua at tt
xbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xtail
xbiasoff nbias mon_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tail off
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the bias 1:1, long for output resistance

* load header
* the lvt loads alone leak about 100 na into xoutoff at ff and 125 c, so a
* regular-vt header cuts them off while disabled
xheader load_top mon_enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, for a small drop below the loads

* input switch
* while disabled the native gate's channel couples vctrl to the floating mirror
* node (33 to 39 ff at slow), so the gate is switched off vctrl
xswn sense mon_en vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for leakage from vctrl
xswp sense mon_enb vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for leakage from vctrl
xsenseoff sense mon_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the input gate

* input pair
* native devices keep the tail above its saturation voltage with vctrl at
* 0.45 v, which a regular or lvt pair cannot
xinp mirror sense tail vss sky130_fd_pr__nfet_05v0_nvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l = 4 for intrinsic gain, so the error stays small across the window
xinn vctrl_mon vctrl_mon tail vss sky130_fd_pr__nfet_05v0_nvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinp
xloadp mirror mirror load_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide for a low source-gate drop at the window top
xloadn vctrl_mon mirror load_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xloadp

* output held while disabled
xoutoff vctrl_mon mon_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls the output to vss
cwire_mirror mirror vss 2f $ wire load
cwire_tail tail vss 2f $ wire load
.ends tacsyn_vmon
