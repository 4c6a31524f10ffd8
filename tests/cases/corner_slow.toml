# Measured on the schematic by `python3 benches/model.py --corner slow --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "slow"
run = "benches/model.py at slow, schematic transistor blocks"
band_hz = [4.12865e+09, 4.06926e+09, 4.01381e+09, 3.9589e+09, 3.90906e+09, 3.85805e+09, 3.8102e+09, 3.76273e+09, 3.7212e+09, 3.67668e+09, 3.63474e+09, 3.59298e+09, 3.55453e+09, 3.51512e+09, 3.47769e+09, 3.44036e+09]
gain_hz_per_v = [2.07287e+08, 1.99791e+08, 1.9305e+08, 1.86194e+08, 1.80444e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08, 1.74266e+08]
vmid = 0.856442
window_low = 0.45
window_high = 1.25
i_unit = 6.07832e-06
r = 14131.1
c1 = 2.8142e-11
c2 = 7.28645e-13
port_r = 1233.26
port_c = 1.21434e-12
pfd_delay = 4.57732e-10
vmid_current = 0.000105
hold_r = 61.5421
vco_start = 5e-07
