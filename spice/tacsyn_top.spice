* tacsyn_top: the whole IP; the logic appears as its ports
.subckt tacsyn_top ref_in en pfd_en hold_ctrl hold_c1 force_up force_dn
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5
+ clk_out fb clk_logic mon_en vctrl_mon vdd vss

xbias en ib_vco ib_buf ib_div ib_c2c ib_out iunit vmid vdd vss tacsyn_bias

* oscillator and coil
xcoil tank_p tank_n vdd vss tacsyn_coil
xvco tank_p tank_n vctrl band0 band1 band2 band3 ib_vco en vdd vss tacsyn_vco
cwire_tank_p tank_p vss 10f $ wire load
cwire_tank_n tank_n vss 10f $ wire load

xdivider tank_p tank_n ib_buf ib_div ib_c2c ib_out clk_out fb clk_logic vdd vss tacsyn_divider

* detector, pump and filter
xpfd ref_in fb pfd_en up upb dn dnb vdd vss tacsyn_pfd
* the pump balances its steering on equal loads, so all four drive nets carry the same wire
cwire_up up vss 2f $ wire load
cwire_upb upb vss 2f $ wire load
cwire_dn dn vss 2f $ wire load
cwire_dnb dnb vss 2f $ wire load
xpump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 force_up force_dn vctrl iunit vdd vss tacsyn_pump
xfilter vctrl vmid hold_ctrl hold_c1 vdd vss tacsyn_filter
cwire_vctrl vctrl vss 20f $ wire load

* vctrl is seen only through its monitor
xvmon vctrl mon_en vctrl_mon vdd vss tacsyn_vmon
cwire_vctrl_mon vctrl_mon vss 20f $ wire load
.ends tacsyn_top
