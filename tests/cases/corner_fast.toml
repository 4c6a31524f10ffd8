# Measured on the schematic by `python3 benches/model.py --corner fast --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "fast"
run = "benches/model.py at fast, schematic transistor blocks"
band_hz = [4.39814e+09, 4.34339e+09, 4.29065e+09, 4.23979e+09, 4.18988e+09, 4.14248e+09, 4.09667e+09, 4.05234e+09, 4.00759e+09, 3.96607e+09, 3.92584e+09, 3.8868e+09, 3.84834e+09, 3.81157e+09, 3.77588e+09, 3.74115e+09]
gain_hz_per_v = [1.75948e+08, 1.75948e+08, 1.75948e+08, 1.75948e+08, 1.75948e+08, 1.75948e+08, 1.70841e+08, 1.65688e+08, 1.6129e+08, 1.56592e+08, 1.52305e+08, 1.47992e+08, 1.4416e+08, 1.4416e+08, 1.4416e+08, 1.4416e+08]
vmid = 0.946561
window_low = 0.45
window_high = 1.43
i_unit = 9.73406e-06
r = 9857.72
c1 = 2.21322e-11
c2 = 6.36817e-13
port_r = 885.855
port_c = 1.00582e-12
pfd_delay = 2.75976e-10
vmid_current = 0.00011
hold_r = 27.3171
vco_start = 5e-07
