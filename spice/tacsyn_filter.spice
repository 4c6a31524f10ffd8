.subckt tacsyn_filter vctrl vmid hold_ctrl hold_c1 vdd vss

* loop filter
* r follows the res corner, from 9.9 k at fast to 14.1 k at slow and 125 c. rref in the
* bias block moves with it, so the forced swing iunit*r stays near 0.41*vmid.
xr vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=50.03 $ 11.8 k, same width as rref in the bias block
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=24.82 l=24.82 m=20 $ 20 x 1.25 pf, switch junctions make up the rest
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pf, the vco varactor port adds about 0.6 pf and the pump 0.1 pf
cwire_zero zero vss 10f $ wire load

* vctrl hold
xctrlinvp ctrl_b hold_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the gate
xctrlinvn ctrl_b hold_ctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only the gate
xctrln vctrl hold_ctrl vmid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ carries no dc, kept small for leakage
xctrlp vctrl ctrl_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ carries no dc, kept small for leakage

* c1 hold
xc1invp c1_b hold_c1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives 0.9 pf of switch gates
xc1invn c1_b hold_c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.9 pf of switch gates
xc1n zero hold_c1 vmid vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ with xc1p and the vmid buffer stays under 100 ohm at slow and cold
xc1p zero c1_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ body effect leaves both halves about equal at vmid
.ends tacsyn_filter
