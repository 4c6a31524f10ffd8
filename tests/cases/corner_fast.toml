# Measured on the schematic by `python3 benches/model.py --corner fast --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "fast"
run = "benches/model.py at fast, schematic transistor blocks"
band_hz = [4.44246e+09, 4.38638e+09, 4.33247e+09, 4.28037e+09, 4.22943e+09, 4.1809e+09, 4.13408e+09, 4.0887e+09, 4.04296e+09, 4.00047e+09, 3.95936e+09, 3.91944e+09, 3.88012e+09, 3.84253e+09, 3.80605e+09, 3.77056e+09]
gain_hz_per_v = [1.81217e+08, 1.81217e+08, 1.81217e+08, 1.81217e+08, 1.81217e+08, 1.81217e+08, 1.81217e+08, 1.75566e+08, 1.70523e+08, 1.65395e+08, 1.60662e+08, 1.56041e+08, 1.5178e+08, 1.47552e+08, 1.47552e+08, 1.47552e+08]
vmid = 0.946561
window_low = 0.45
window_high = 1.43
i_unit = 9.7344e-06
r = 9857.72
c1 = 2.21322e-11
c2 = 6.31918e-13
port_r = 921.823
port_c = 9.66578e-13
pfd_delay = 2.75664e-10
vmid_current = 0.00011
hold_r = 27.3171
vco_start = 5e-07
