# Written by `python3 -m tacsyn.behaviour CORNER` from the plan and the vco bench's
# published window ends, not measured at this corner. The model bench replaces it by
# measured values.
corner = "fast"
run = "plan figures and the vco bench's window ends at fast (schematic)"
band_hz = [4.48772e+09, 4.42895e+09, 4.37244e+09, 4.31804e+09, 4.26562e+09, 4.21506e+09, 4.16626e+09, 4.11911e+09, 4.07353e+09, 4.02943e+09, 3.98674e+09, 3.94537e+09, 3.90526e+09, 3.86635e+09, 3.82859e+09, 3.7919e+09]
gain_hz_per_v = [2.54196e+08, 2.44341e+08, 2.35106e+08, 2.26439e+08, 2.18292e+08, 2.10622e+08, 2.03391e+08, 1.96564e+08, 1.90111e+08, 1.84003e+08, 1.78215e+08, 1.72725e+08, 1.67511e+08, 1.62554e+08, 1.57837e+08, 1.53343e+08]
vmid = 0.945
window_low = 0.45
window_high = 1.43
i_unit = 9.78409e-06
r = 9900
c1 = 2.2125e-11
c2 = 5.31e-13
port_r = 1677.97
port_c = 6e-13
pfd_delay = 1e-10
vmid_current = 5e-05
hold_r = 38
vco_start = 5e-07
