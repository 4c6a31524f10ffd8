# Measured on the schematic by `python3 benches/model.py --corner fast --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "fast"
run = "benches/model.py at fast, schematic transistor blocks"
band_hz = [4.44865e+09, 4.39228e+09, 4.33809e+09, 4.28576e+09, 4.23456e+09, 4.18582e+09, 4.13879e+09, 4.09324e+09, 4.04725e+09, 4.00461e+09, 3.96334e+09, 3.92327e+09, 3.88379e+09, 3.84607e+09, 3.80946e+09, 3.77384e+09]
gain_hz_per_v = [1.75792e+08, 1.75792e+08, 1.75792e+08, 1.75792e+08, 1.75792e+08, 1.75792e+08, 1.75792e+08, 1.7029e+08, 1.65383e+08, 1.60392e+08, 1.55799e+08, 1.51286e+08, 1.47163e+08, 1.43048e+08, 1.43048e+08, 1.43048e+08]
vmid = 0.946592
window_low = 0.45
window_high = 1.43
i_unit = 9.84592e-06
r = 9857.72
c1 = 2.21322e-11
c2 = 6.15534e-13
port_r = 1158.79
port_c = 8.76821e-13
pfd_delay = 2.23289e-10
vmid_current = 0.00011
hold_r = 27.3171
vco_start = 5e-07
