# Measured on the schematic by `python3 benches/model.py --corner tt --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "tt"
run = "benches/model.py at tt, schematic transistor blocks"
band_hz = [4.28817e+09, 4.2299e+09, 4.17471e+09, 4.12078e+09, 4.06992e+09, 4.0198e+09, 3.97212e+09, 3.92539e+09, 3.88138e+09, 3.83768e+09, 3.79594e+09, 3.75497e+09, 3.71593e+09, 3.6774e+09, 3.64047e+09, 3.60416e+09]
gain_hz_per_v = [1.87673e+08, 1.87673e+08, 1.87673e+08, 1.87673e+08, 1.81763e+08, 1.75615e+08, 1.70025e+08, 1.64491e+08, 1.59761e+08, 1.59761e+08, 1.59761e+08, 1.59761e+08, 1.59761e+08, 1.59761e+08, 1.59761e+08, 1.59761e+08]
vmid = 0.901557
window_low = 0.45
window_high = 1.34
i_unit = 7.81115e-06
r = 11800.1
c1 = 2.50531e-11
c2 = 6.62117e-13
port_r = 1303.36
port_c = 1.00718e-12
pfd_delay = 2.82213e-10
vmid_current = 0.000105
hold_r = 40.2682
vco_start = 5e-07
