# Measured on the schematic by `python3 benches/model.py --corner cold --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "cold"
run = "benches/model.py at cold, schematic transistor blocks"
band_hz = [4.17886e+09, 4.11639e+09, 4.05824e+09, 4.00048e+09, 3.94812e+09, 3.89441e+09, 3.84401e+09, 3.79394e+09, 3.74977e+09, 3.70278e+09, 3.65833e+09, 3.6143e+09, 3.57347e+09, 3.53213e+09, 3.49294e+09, 3.45421e+09]
gain_hz_per_v = [2.24226e+08, 2.24226e+08, 2.16567e+08, 2.08725e+08, 2.02323e+08, 1.95227e+08, 1.89016e+08, 1.89016e+08, 1.89016e+08, 1.89016e+08, 1.89016e+08, 1.89016e+08, 1.89016e+08, 1.89016e+08, 1.89016e+08, 1.89016e+08]
vmid = 0.856116
window_low = 0.45
window_high = 1.25
i_unit = 6.58708e-06
r = 12954.1
c1 = 2.8139e-11
c2 = 7.30777e-13
port_r = 1202.71
port_c = 1.10939e-12
pfd_delay = 4.36398e-10
vmid_current = 7e-05
hold_r = 72.9372
vco_start = 5e-07
