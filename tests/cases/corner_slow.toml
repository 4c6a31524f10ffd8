# Measured on the schematic by `python3 benches/model.py --corner slow --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "slow"
run = "benches/model.py at slow, schematic transistor blocks"
band_hz = [4.12867e+09, 4.06928e+09, 4.01383e+09, 3.95892e+09, 3.90908e+09, 3.85807e+09, 3.81022e+09, 3.76275e+09, 3.72121e+09, 3.6767e+09, 3.63475e+09, 3.59299e+09, 3.55454e+09, 3.51513e+09, 3.4777e+09, 3.44037e+09]
gain_hz_per_v = [2.06996e+08, 1.99517e+08, 1.92793e+08, 1.85965e+08, 1.80242e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08, 1.74078e+08]
vmid = 0.856477
window_low = 0.45
window_high = 1.25
i_unit = 6.18996e-06
r = 14131.1
c1 = 2.8142e-11
c2 = 7.23615e-13
port_r = 1233.16
port_c = 1.21445e-12
pfd_delay = 3.67084e-10
vmid_current = 0.000105
hold_r = 61.5421
vco_start = 5e-07
