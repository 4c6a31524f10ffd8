# Measured on the schematic by `python3 benches/model.py --corner cold --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "cold"
run = "benches/model.py at cold, schematic transistor blocks"
band_hz = [4.15513e+09, 4.09391e+09, 4.03711e+09, 3.98059e+09, 3.92974e+09, 3.87725e+09, 3.82823e+09, 3.77938e+09, 3.73702e+09, 3.69125e+09, 3.64821e+09, 3.60531e+09, 3.56598e+09, 3.52561e+09, 3.48743e+09, 3.44942e+09]
gain_hz_per_v = [2.22591e+08, 2.14393e+08, 2.07223e+08, 1.9983e+08, 1.93877e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08, 1.87186e+08]
vmid = 0.856116
window_low = 0.45
window_high = 1.25
i_unit = 6.58676e-06
r = 12954.1
c1 = 2.8139e-11
c2 = 7.2481e-13
port_r = 1258.91
port_c = 1.05987e-12
pfd_delay = 4.36762e-10
vmid_current = 7e-05
hold_r = 72.9372
vco_start = 5e-07
