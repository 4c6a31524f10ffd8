# Measured on the schematic by `python3 benches/model.py --corner slow --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "slow"
run = "benches/model.py at slow, schematic transistor blocks"
band_hz = [4.15236e+09, 4.0914e+09, 4.03426e+09, 3.97788e+09, 3.92622e+09, 3.87381e+09, 3.8245e+09, 3.77573e+09, 3.7326e+09, 3.68703e+09, 3.64389e+09, 3.60117e+09, 3.56161e+09, 3.52149e+09, 3.48365e+09, 3.44628e+09]
gain_hz_per_v = [2.17375e+08, 2.09209e+08, 2.01841e+08, 1.94452e+08, 1.88042e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08, 1.81333e+08]
vmid = 0.856442
window_low = 0.45
window_high = 1.25
i_unit = 6.07855e-06
r = 14131.1
c1 = 2.8142e-11
c2 = 7.3458e-13
port_r = 1366.4
port_c = 1.09602e-12
pfd_delay = 4.57167e-10
vmid_current = 0.000105
hold_r = 61.5421
vco_start = 5e-07
