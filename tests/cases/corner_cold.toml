# Measured on the schematic by `python3 benches/model.py --corner cold --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "cold"
run = "benches/model.py at cold, schematic transistor blocks"
band_hz = [4.15515e+09, 4.09393e+09, 4.03713e+09, 3.98061e+09, 3.92976e+09, 3.87727e+09, 3.82825e+09, 3.7794e+09, 3.73704e+09, 3.69127e+09, 3.64823e+09, 3.60533e+09, 3.56599e+09, 3.52562e+09, 3.48744e+09, 3.44943e+09]
gain_hz_per_v = [2.21819e+08, 2.13658e+08, 2.06516e+08, 1.99149e+08, 1.93212e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08, 1.86542e+08]
vmid = 0.856152
window_low = 0.45
window_high = 1.25
i_unit = 6.66558e-06
r = 12954.1
c1 = 2.8139e-11
c2 = 7.20833e-13
port_r = 1259.08
port_c = 1.05972e-12
pfd_delay = 3.59776e-10
vmid_current = 7e-05
hold_r = 72.9372
vco_start = 5e-07
