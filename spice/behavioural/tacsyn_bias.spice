* behavioural stand-in for tacsyn_bias: ideal references
.subckt tacsyn_bias en ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 iunit vmid vdd vss
bon on vss v = v(en) > 0.5*v(vdd)
bvco vdd ib_vco i = 100u*v(on)
bcml0 vdd ib_cml0 i = 100u*v(on)
bcml1 vdd ib_cml1 i = 100u*v(on)
bcml2 vdd ib_cml2 i = 100u*v(on)
bcml3 vdd ib_cml3 i = 100u*v(on)
bunit vdd iunit i = 31.25u*v(on)
bmid vmid vss v = 0.5*v(vdd)
.ends tacsyn_bias
