# Measured on the schematic by `python3 benches/model.py --corner tt --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "tt"
run = "benches/model.py at tt, schematic transistor blocks"
band_hz = [4.28146e+09, 4.22348e+09, 4.16858e+09, 4.11492e+09, 4.06433e+09, 4.01441e+09, 3.96698e+09, 3.92045e+09, 3.87667e+09, 3.83316e+09, 3.7916e+09, 3.75078e+09, 3.71195e+09, 3.67356e+09, 3.6368e+09, 3.60062e+09]
gain_hz_per_v = [1.94748e+08, 1.94748e+08, 1.94748e+08, 1.94748e+08, 1.88709e+08, 1.82378e+08, 1.76632e+08, 1.70935e+08, 1.66107e+08, 1.66107e+08, 1.66107e+08, 1.66107e+08, 1.66107e+08, 1.66107e+08, 1.66107e+08, 1.66107e+08]
vmid = 0.901525
window_low = 0.45
window_high = 1.34
i_unit = 7.70612e-06
r = 11800.1
c1 = 2.50531e-11
c2 = 6.73842e-13
port_r = 1033.48
port_c = 1.11761e-12
pfd_delay = 3.5047e-10
vmid_current = 0.000105
hold_r = 40.2682
vco_start = 5e-07
