* tacsyn_coil: centre-tapped differential coil as an ideal pi model
.subckt tacsyn_coil tank_p tank_n ct vss

* 2 x 1.0 nH, series loss for Q = 10 at 4 GHz
l_p tank_p loss_p 1.0n
r_p loss_p ct 2.513
l_n tank_n loss_n 1.0n
r_n loss_n ct 2.513

* substrate
csub_p tank_p vss 30f
csub_n tank_n vss 30f
csub_ct ct vss 15f

.ends tacsyn_coil
