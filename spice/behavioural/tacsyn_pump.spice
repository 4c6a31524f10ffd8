* behavioural stand-in for tacsyn_pump: ideal switched currents, binary trim
.subckt tacsyn_pump up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 force_up force_dn out iunit vdd vss
+ unit=7.8125u
bcode code vss v = (v(trim0) > 0.5*v(vdd)) + 2*(v(trim1) > 0.5*v(vdd))
+ + 4*(v(trim2) > 0.5*v(vdd)) + 8*(v(trim3) > 0.5*v(vdd))
+ + 16*(v(trim4) > 0.5*v(vdd)) + 32*(v(trim5) > 0.5*v(vdd))
bup vss out i = {unit}*v(code)*(0.5 + 0.5*tanh(20*(v(up)/v(vdd) - 0.5)))
+ + 4*{unit}*(v(force_up) > 0.5*v(vdd))
bdn out vss i = {unit}*v(code)*(0.5 + 0.5*tanh(20*(v(dn)/v(vdd) - 0.5)))
+ + 4*{unit}*(v(force_dn) > 0.5*v(vdd))
riunit iunit vss 20k
.ends tacsyn_pump
