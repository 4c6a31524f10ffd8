* behavioural stand-in for the coil, tacsyn_vco and tacsyn_divider together, in the phase domain
* The settling run fits it at each corner. fb is a function of the oscillator's
* phase, so its edges fall at exact phase crossings and the 4 GHz carrier never
* sets the time step. clk_out and clk_logic are held low, because the run reads fb only.
.subckt tacsyn_vcodiv vctrl ib_vco ib_buf ib_div ib_c2c ib_out clk_out fb clk_logic vdd vss
+ fpreset=4e9 vpreset=0.9 kvco=180e6 ratio=32 delay=400p
+ cdirect=0.5p rport=1k cport=0.1p lag=0.1n edge=30p

* varactor port
cdirect vctrl vss {cdirect}
rport vctrl port {rport}
cport port vss {cport}

* tuning voltage behind the varactor's lag
etune follow vss vctrl vss 1
rtune follow tune 1k
ctune tune vss {lag/1k}

* phase in cycles away from fpreset, scaled by 1 nF to keep the currents small
cphase phase vss 1n
bphase vss phase i = 1e-9*{kvco}*(v(tune) - {vpreset})
rleak phase vss 1e15
.ic v(phase)=0

* fb rises each ratio cycles, delay after the tank crossing that starts it
bfb fb vss v = 0.5*v(vdd)*(1 + tanh(2.197/(2*pi*{fpreset}/{ratio}*{edge})
+ * sin(2*pi*({fpreset}*(time - {delay}) + v(phase))/{ratio})))
rclk_out clk_out vss 1k
rclk_logic clk_logic vss 1k

* bias outputs into loads of about a receiver's drop
rib_vco ib_vco vss 7k
rib_buf ib_buf vss 7k
rib_div ib_div vss 7k
rib_c2c ib_c2c vss 7k
rib_out ib_out vss 7k
.ends tacsyn_vcodiv
