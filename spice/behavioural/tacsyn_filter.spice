* behavioural stand-in for tacsyn_filter: ideal network and hold switches
.subckt tacsyn_filter vctrl vmid hold_ctrl hold_c1 vdd vss r=11.8k c1=25p c2=1.2p
rzero vctrl zero {r}
czero zero vss {c1}
cpole vctrl vss {c2}
bhold_ctrl vctrl vmid i = (v(hold_ctrl) > 0.5*v(vdd))*(v(vctrl) - v(vmid))/50
bhold_c1 zero vmid i = (v(hold_c1) > 0.5*v(vdd))*(v(zero) - v(vmid))/50
.ends tacsyn_filter
