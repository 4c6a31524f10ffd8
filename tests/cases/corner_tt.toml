# Written by `python3 -m tacsyn.behaviour CORNER` from the plan and the vco bench's
# published window ends, not measured at this corner. The model bench replaces it by
# measured values.
corner = "tt"
run = "plan figures and the vco bench's window ends at tt (schematic)"
band_hz = [4.33828e+09, 4.2766e+09, 4.21747e+09, 4.16073e+09, 4.10622e+09, 4.0538e+09, 4.00333e+09, 3.9547e+09, 3.90781e+09, 3.86254e+09, 3.81881e+09, 3.77653e+09, 3.73563e+09, 3.69603e+09, 3.65766e+09, 3.62046e+09]
gain_hz_per_v = [2.31171e+08, 2.21449e+08, 2.1239e+08, 2.03933e+08, 1.96022e+08, 1.8861e+08, 1.81653e+08, 1.75114e+08, 1.68958e+08, 1.63154e+08, 1.57675e+08, 1.52496e+08, 1.47595e+08, 1.4295e+08, 1.38544e+08, 1.3436e+08]
vmid = 0.9
window_low = 0.45
window_high = 1.34
i_unit = 7.8178e-06
r = 11800
c1 = 2.5e-11
c2 = 6e-13
port_r = 2000
port_c = 6e-13
pfd_delay = 1.47e-10
vmid_current = 5e-05
hold_r = 38
vco_start = 5e-07
