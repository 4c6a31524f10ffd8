* behavioural stand-in for tacsyn_vco: a phase integrator with linear band and tuning laws
.subckt tacsyn_vco tank_p tank_n vctrl band0 band1 band2 band3 ib en vdd vss
+ f8=4.0e9 step=50e6 kvco=180e6 amp=0.6

* band code from the switch inputs
bcode code vss v = (v(band0) > 0.5*v(vdd)) + 2*(v(band1) > 0.5*v(vdd))
+ + 4*(v(band2) > 0.5*v(vdd)) + 8*(v(band3) > 0.5*v(vdd))

* phase in cycles, one farad integrating the frequency in hertz
cphase phase vss 1
bphase vss phase i = {f8} - {step}*(v(code) - 8) + {kvco}*(v(vctrl) - 0.5*v(vdd))
rleak phase vss 1e15
.ic v(phase)=0

btank_p tank_p vss v = v(vdd) + {amp}*sin(2*pi*v(phase))
btank_n tank_n vss v = v(vdd) - {amp}*sin(2*pi*v(phase))
rib ib vss 7k
.ends tacsyn_vco
