# Measured on the schematic by `python3 benches/model.py --corner cold --write-case`,
# which wrote this file. vco_start is the plan's figure, not measured here, and
# bands more than 1.5 steps from 3.904 to 4.096 GHz repeat the nearest measured band's gain.
corner = "cold"
run = "benches/model.py at cold, schematic transistor blocks"
band_hz = [4.16519e+09, 4.10351e+09, 4.04626e+09, 3.98933e+09, 3.9381e+09, 3.88525e+09, 3.83589e+09, 3.78672e+09, 3.74405e+09, 3.69798e+09, 3.65467e+09, 3.61152e+09, 3.57192e+09, 3.53132e+09, 3.4929e+09, 3.45468e+09]
gain_hz_per_v = [1.98014e+08, 1.98014e+08, 1.91081e+08, 1.84071e+08, 1.78271e+08, 1.71939e+08, 1.66324e+08, 1.66324e+08, 1.66324e+08, 1.66324e+08, 1.66324e+08, 1.66324e+08, 1.66324e+08, 1.66324e+08, 1.66324e+08, 1.66324e+08]
vmid = 0.856152
window_low = 0.45
window_high = 1.25
i_unit = 6.66558e-06
r = 12954.1
c1 = 2.8139e-11
c2 = 7.16702e-13
port_r = 1602.37
port_c = 9.35586e-13
pfd_delay = 3.59776e-10
vmid_current = 7e-05
hold_r = 72.9372
vco_start = 5e-07
