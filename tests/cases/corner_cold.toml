# Written by `python3 -m tacsyn.behaviour CORNER` from the plan and the vco bench's
# published window ends, not measured at this corner. The model bench replaces it by
# measured values.
corner = "cold"
run = "plan figures and the vco bench's window ends at cold (schematic)"
band_hz = [4.1931e+09, 4.12864e+09, 4.06706e+09, 4.00817e+09, 3.95175e+09, 3.89766e+09, 3.84572e+09, 3.79581e+09, 3.7478e+09, 3.70156e+09, 3.65699e+09, 3.61399e+09, 3.57248e+09, 3.53236e+09, 3.49356e+09, 3.45602e+09]
gain_hz_per_v = [2.07347e+08, 1.97931e+08, 1.89206e+08, 1.81105e+08, 1.73565e+08, 1.66534e+08, 1.59966e+08, 1.53818e+08, 1.48054e+08, 1.42641e+08, 1.37551e+08, 1.32756e+08, 1.28233e+08, 1.23961e+08, 1.19922e+08, 1.16097e+08]
vmid = 0.855
window_low = 0.45
window_high = 1.25
i_unit = 6.21543e-06
r = 14100
c1 = 2.7875e-11
c2 = 6.69e-13
port_r = 2389.83
port_c = 6e-13
pfd_delay = 2.5e-10
vmid_current = 5e-05
hold_r = 38
vco_start = 5e-07
