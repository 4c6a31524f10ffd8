# Measured on the schematic by `python3 benches/model.py --corner tt --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "tt"
run = "benches/model.py at tt, schematic transistor blocks"
band_hz = [4.27924e+09, 4.22134e+09, 4.16652e+09, 4.11291e+09, 4.06241e+09, 4.01257e+09, 3.9652e+09, 3.91874e+09, 3.87506e+09, 3.83161e+09, 3.79012e+09, 3.74937e+09, 3.71063e+09, 3.6723e+09, 3.63561e+09, 3.5995e+09]
gain_hz_per_v = [1.94092e+08, 1.94092e+08, 1.94092e+08, 1.94092e+08, 1.88107e+08, 1.81796e+08, 1.76093e+08, 1.70411e+08, 1.65617e+08, 1.65617e+08, 1.65617e+08, 1.65617e+08, 1.65617e+08, 1.65617e+08, 1.65617e+08, 1.65617e+08]
vmid = 0.901525
window_low = 0.45
window_high = 1.34
i_unit = 7.70618e-06
r = 11800.1
c1 = 2.50531e-11
c2 = 6.79172e-13
port_r = 1039.31
port_c = 1.11134e-12
pfd_delay = 3.50519e-10
vmid_current = 0.000105
hold_r = 40.2682
vco_start = 5e-07
