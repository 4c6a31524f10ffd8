.subckt tacsyn_pump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 force_up force_dn out iunit vdd vss

* unit reference
Xunit_cas iunit vcasn unit_ref vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same density as the array cascode
Xunit_diode unit_ref iunit vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ four units at 31.25 uA, drain held where the arrays sit
Xpbias_sink pbias iunit vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit for the amplifier tails
Xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail mirror, same size as each dummy tail unit

* trim decode
Xtrim0_inv_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xtrim0_inv_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xtrim1_inv_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xtrim1_inv_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xtrim2_inv_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xtrim2_inv_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xtrim3_inv_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xtrim3_inv_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xtrim4_inv_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xtrim4_inv_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xtrim5_inv_n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xtrim5_inv_p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xforce_up_inv_n force_up_b force_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xforce_up_inv_p force_up_b force_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xforce_dn_inv_n force_dn_b force_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xforce_dn_inv_p force_dn_b force_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control

* up sources, binary weighted
Xup_src0 up_array up_gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit pmos, low vdsat for the top of the window
Xup_on0 vbp trim0_b up_gate0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_on0_n vbp trim0 up_gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the pmos threshold
Xup_off0 vdd trim0 up_gate0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_src1 up_array up_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ unit pmos, low vdsat for the top of the window
Xup_on1 vbp trim1_b up_gate1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_on1_n vbp trim1 up_gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the pmos threshold
Xup_off1 vdd trim1 up_gate1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_src2 up_array up_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ unit pmos, low vdsat for the top of the window
Xup_on2 vbp trim2_b up_gate2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_on2_n vbp trim2 up_gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the pmos threshold
Xup_off2 vdd trim2 up_gate2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_src3 up_array up_gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ unit pmos, low vdsat for the top of the window
Xup_on3 vbp trim3_b up_gate3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_on3_n vbp trim3 up_gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the pmos threshold
Xup_off3 vdd trim3 up_gate3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_src4 up_array up_gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ unit pmos, low vdsat for the top of the window
Xup_on4 vbp trim4_b up_gate4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_on4_n vbp trim4 up_gate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the pmos threshold
Xup_off4 vdd trim4 up_gate4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_src5 up_array up_gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=32 mult=32 $ unit pmos, low vdsat for the top of the window
Xup_on5 vbp trim5_b up_gate5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch
Xup_on5_n vbp trim5 up_gate5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the pmos threshold
Xup_off5 vdd trim5 up_gate5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate switch

* dn sources, binary weighted
Xdn_src0 dn_array dn_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit nmos, low vdsat for the bottom of the window
Xdn_on0 iunit trim0 dn_gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_off0 vss trim0_b dn_gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_src1 dn_array dn_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ unit nmos, low vdsat for the bottom of the window
Xdn_on1 iunit trim1 dn_gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_off1 vss trim1_b dn_gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_src2 dn_array dn_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ unit nmos, low vdsat for the bottom of the window
Xdn_on2 iunit trim2 dn_gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_off2 vss trim2_b dn_gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_src3 dn_array dn_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8 $ unit nmos, low vdsat for the bottom of the window
Xdn_on3 iunit trim3 dn_gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_off3 vss trim3_b dn_gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_src4 dn_array dn_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16 $ unit nmos, low vdsat for the bottom of the window
Xdn_on4 iunit trim4 dn_gate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_off4 vss trim4_b dn_gate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_src5 dn_array dn_gate5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32 mult=32 $ unit nmos, low vdsat for the bottom of the window
Xdn_on5 iunit trim5 dn_gate5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
Xdn_off5 vss trim5_b dn_gate5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch

* steering switches
Xup_to_out out upb up_common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ half the former 16 um, since its gate charge on out set the filter-node ripple; lvt at its shortest length keeps the cascode's headroom
Xup_to_dummy dummy up up_common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ copy of the out side
Xdn_to_out out dn dn_common vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ the former w/l of 16/0.35 at the shortest length, a sixth of the gate charge on out
Xdn_to_dummy dummy dnb dn_common vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ copy of the out side

* cascodes
* both gates of a steering pair cross mid-rail, where neither switch conducts. The cascodes keep
* the arrays' drain capacitance off the common nodes, which then settle within the pulse.
Xup_cas up_common vcasp up_array vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ four replica cascodes
Xdn_cas dn_common vcasn dn_array vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ four replica cascodes
Xcasp_sink vcasp iunit vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit
Xcasp_diode vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leaves 0.18 to 0.23 v across the array
Xcasn_src vcasn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
Xcasn_diode vcasn vcasn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ leaves 0.2 to 0.32 v across the array
Xcasp_cap vdd vcasp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the gate against drain kicks
Xcasn_cap vcasn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the gate against drain kicks

* force cells
Xforce_up_cas force_up_common vcasp force_up_array vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same density as the array cascode
Xforce_up_src force_up_array vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ four units
Xforce_up_out out force_up_b force_up_common vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch
Xforce_up_dummy dummy force_up force_up_common vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch
Xforce_dn_cas force_dn_common vcasn force_dn_array vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same density as the array cascode
Xforce_dn_src force_dn_array iunit vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ four units
Xforce_dn_out out force_dn force_dn_common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch
Xforce_dn_dummy dummy force_dn_b force_dn_common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch

* replica leg
Xrep_up_src rep_up_array vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ eight units for matching
Xrep_up_cas rep_up vcasp rep_up_array vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of the main cascode
Xrep_up_sw rep vss rep_up vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the main switch
Xrep_dn_sw rep vdd rep_dn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter of the main switch
Xrep_dn_cas rep_dn vcasn rep_dn_array vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of the main cascode
Xrep_dn_src rep_dn_array iunit vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8 $ eight units for matching

* replica amplifier
Xrep_amp_ntail rep_amp_ntail iunit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 uA sets the loop bandwidth with the miller cap
Xrep_amp_nin_p rep_amp_pa rep rep_amp_ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair covers the top of the window
Xrep_amp_nin_m rep_amp_pb out rep_amp_ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair covers the top of the window
Xrep_amp_pa_d rep_amp_pa rep_amp_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair drains high
Xrep_amp_pb_d rep_amp_pb rep_amp_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair drains high
Xrep_amp_ptail rep_amp_ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.0 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 uA sets the loop bandwidth with the miller cap
Xrep_amp_pin_p rep_amp_na rep rep_amp_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.0 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair covers the bottom of the window
Xrep_amp_pin_m rep_amp_nb out rep_amp_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.0 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair covers the bottom of the window
Xrep_amp_na_d rep_amp_na rep_amp_na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt load keeps the pair drains low
Xrep_amp_nb_d rep_amp_nb rep_amp_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt load keeps the pair drains low
Xrep_amp_src_a vbp rep_amp_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
Xrep_amp_sink_a vbp rep_amp_na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirror
Xrep_amp_copy_b rep_amp_flip_n rep_amp_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the pb current around
Xrep_amp_flip_n_d rep_amp_flip_n rep_amp_flip_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the pb current around
Xrep_amp_sink_b vbp rep_amp_flip_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirror
Xrep_amp_copy_nb rep_amp_flip_p rep_amp_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the nb current around
Xrep_amp_flip_p_d rep_amp_flip_p rep_amp_flip_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the nb current around
Xrep_amp_src_b vbp rep_amp_flip_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror

* dummy buffer
Xdummy_amp_ntail dummy_amp_ntail iunit vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ two units
Xdummy_amp_nin_p dummy_amp_pa out dummy_amp_ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair covers the top of the window
Xdummy_amp_nin_m dummy_amp_pb dummy dummy_amp_ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair covers the top of the window
Xdummy_amp_pa_d dummy_amp_pa dummy_amp_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair drains high
Xdummy_amp_pb_d dummy_amp_pb dummy_amp_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair drains high
Xdummy_amp_ptail dummy_amp_ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two units
Xdummy_amp_pin_p dummy_amp_na out dummy_amp_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.0 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair covers the bottom of the window
Xdummy_amp_pin_m dummy_amp_nb dummy dummy_amp_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.0 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair covers the bottom of the window
Xdummy_amp_na_d dummy_amp_na dummy_amp_na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt load keeps the pair drains low
Xdummy_amp_nb_d dummy_amp_nb dummy_amp_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt load keeps the pair drains low
Xdummy_amp_src_a dummy dummy_amp_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror
Xdummy_amp_sink_a dummy dummy_amp_na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirror
Xdummy_amp_copy_b dummy_amp_flip_n dummy_amp_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the pb current around
Xdummy_amp_flip_n_d dummy_amp_flip_n dummy_amp_flip_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the pb current around
Xdummy_amp_sink_b dummy dummy_amp_flip_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirror
Xdummy_amp_copy_nb dummy_amp_flip_p dummy_amp_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the nb current around
Xdummy_amp_flip_p_d dummy_amp_flip_p dummy_amp_flip_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the nb current around
Xdummy_amp_src_b dummy dummy_amp_flip_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output mirror

* loop compensation
Xmiller_cap rep vbp sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ miller across the replica pmos, 2 pf
Xvbp_cap vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds vbp against switching kicks
Xdummy_cap dummy vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds dummy through switching

* wire loads
Cw_out out vss 15f $ wire load
Cw_dummy dummy vss 10f $ wire load
Cw_up_common up_common vss 10f $ wire load
Cw_dn_common dn_common vss 10f $ wire load
Cw_up_array up_array vss 10f $ wire load
Cw_dn_array dn_array vss 10f $ wire load
Cw_vbp vbp vss 20f $ wire load
Cw_rep rep vss 5f $ wire load
Cw_iunit iunit vss 10f $ wire load
.ends tacsyn_pump
