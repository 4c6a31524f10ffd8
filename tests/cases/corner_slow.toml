# Measured on the schematic by `python3 benches/model.py --corner slow --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "slow"
run = "benches/model.py at slow, schematic transistor blocks"
band_hz = [4.13445e+09, 4.0748e+09, 4.01911e+09, 3.96398e+09, 3.9139e+09, 3.86269e+09, 3.81465e+09, 3.76699e+09, 3.72527e+09, 3.68059e+09, 3.63848e+09, 3.59658e+09, 3.55798e+09, 3.51845e+09, 3.48089e+09, 3.44345e+09]
gain_hz_per_v = [2.00792e+08, 1.93432e+08, 1.86813e+08, 1.80129e+08, 1.74469e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08, 1.68438e+08]
vmid = 0.856477
window_low = 0.45
window_high = 1.25
i_unit = 6.18996e-06
r = 14131.1
c1 = 2.8142e-11
c2 = 7.19719e-13
port_r = 1572.42
port_c = 1.08518e-12
pfd_delay = 3.67084e-10
vmid_current = 0.000105
hold_r = 61.5421
vco_start = 5e-07
