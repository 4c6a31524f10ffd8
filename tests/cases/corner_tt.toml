# Measured on the schematic by `python3 benches/model.py --corner tt --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "tt"
run = "benches/model.py at tt, schematic transistor blocks"
band_hz = [4.28149e+09, 4.22351e+09, 4.1686e+09, 4.11494e+09, 4.06435e+09, 4.01443e+09, 3.96699e+09, 3.92047e+09, 3.87669e+09, 3.83318e+09, 3.79162e+09, 3.7508e+09, 3.71197e+09, 3.67358e+09, 3.63681e+09, 3.60063e+09]
gain_hz_per_v = [1.94541e+08, 1.94541e+08, 1.94541e+08, 1.94541e+08, 1.8853e+08, 1.82201e+08, 1.76479e+08, 1.70797e+08, 1.65974e+08, 1.65974e+08, 1.65974e+08, 1.65974e+08, 1.65974e+08, 1.65974e+08, 1.65974e+08, 1.65974e+08]
vmid = 0.901557
window_low = 0.45
window_high = 1.34
i_unit = 7.81115e-06
r = 11800.1
c1 = 2.50531e-11
c2 = 6.68694e-13
port_r = 1033.37
port_c = 1.11773e-12
pfd_delay = 2.82213e-10
vmid_current = 0.000105
hold_r = 40.2682
vco_start = 5e-07
