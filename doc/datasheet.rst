TACSYN datasheet
================

TACSYN multiplies a 125 MHz reference (122 to 128 MHz) by 32 to a 3.904 to
4.096 GHz clock from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 °C.
Every figure names the bench that made it. The VCO buffer and the CML ÷2
are drawn and simulated from their extracted layout (section Layout), and
every other block from its schematic, the transistor netlist in spice/ with
junction areas and estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - input
     - reference clock, 122 to 128 MHz, rail to rail and read at vdd/2,
       edges of 300 ps or faster (10 to 90%), duty 45 to 50% (the range
       the pump bench covers)
   * - en
     - input
     - enables the bias, and so the VCO, its buffer, the CML ÷2 and the
       pump; the two CML-to-CMOS converters and the detector's input
       squarers have no enable and draw supply current while en is low (no
       bench measures it)
   * - pfd_en
     - input
     - releases the detector; low holds both flip-flops in reset
   * - hold_ctrl, hold_c1
     - input
     - hold vctrl and the filter's C1 node at vmid
   * - force_up, force_dn
     - input
     - drive four pump units into or out of vctrl for the gain test
   * - band[3:0]
     - input
     - capacitor bank code; a higher code lowers the frequency
   * - trim[5:0]
     - input
     - pump current in units of 7.8 µA; 32 gives 250 µA
   * - clk_out
     - output
     - output clock, rail to rail
   * - fb
     - output
     - divided clock, 125 MHz, into the detector
   * - clk_logic
     - output
     - logic clock, 31.25 MHz
   * - mon_en
     - input
     - enables the control-voltage monitor; low turns it off with no supply
       current and holds vctrl_mon at vss
   * - vctrl_mon
     - output
     - vctrl through the unity-gain monitor, for a load of up to 1 pF
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

Loop
----

The loop is a type-II third-order charge-pump loop: R 11.8 kΩ and C1 25 pF
in series, about 0.7 pF on vctrl itself, and the varactor behind its own
1.06 kΩ and 0.5 pF inside tacsyn_vco. The calibration logic (doc/logic.rst)
holds vctrl and C1 at vmid for 104 reference cycles after en, searches the
band, counts the gain test and sets trim = round(Ctrim/Δ) with Ctrim 990,
which gives trim 26 to 32 over the corners and reference frequencies in the
logic's cold starts (doc/logic.rst), then releases the holds and watches
lock. Calibration fails where the quotient exceeds 63. The sampled model (doc/model.rst) takes
each parameter from the blocks at the corner, the pump's gain as charge per
reference cycle in 100 ps pulses into the loop's own filter network.

The loop bench runs the whole top on transistors. The band is found by the
logic's binary search over one-core oscillator decks at vmid and ends on
the band nearest 4 GHz, the trim comes from the gain test at that band as
the logic computes it, and the control voltage from one 20 ns free run of
the top. vctrl and C1 are held at the preset by a bench switch until 1 ns
before the detector is enabled. The step run is one ngspice session that
is paused and resumed: the top runs free until 60 ns, the preset is moved
by the frequency error of the last 8 ns, and the detector is enabled 2 ns
before a feedback edge that the reference leads by 200 ps, so the free run
is never simulated twice. The closed run lasts 34 reference cycles and its
last 16 give the lock figures. The trace against the model is taken about
the settled error, the feedback lag at which the detector and pump put no
net charge a cycle into the filter, from two lock runs of the fitted top
with its oscillator held. At tt a second staged run of ten reference cycles
at a 1.25 ps step gives the period spread. It measures its own frequency
at that step, which is 5.4 MHz above the 5 ps run's, corrects the control
voltage and starts at the settled error, so the ten cycles are in lock.
That run steps at 5 ps for its first 14 ns, which no figure reads, and at
1.25 ps from there; a larger step after 14 ns is refused. Against 1.25 ps
throughout, dj_ps moved from 0.05154 to 0.05164 ps on 8.4% fewer time
points (standalone runs at tt on 20c96f3).

Settling run
~~~~~~~~~~~~

A transistor run that settles would take over 30 minutes a corner, so the
model is judged on the settling run, a bench of its own (benches/settling.py)
that repeats the loop bench's preset. The coil, oscillator and divider are
one phase-domain stand-in (spice/behavioural/tacsyn_vcodiv.spice), fitted
in the same bench run at that corner: the frequency at the preset, the
oscillator's gain there from one-core oscillator decks, the varactor
port's network from the model bench's port runs and the divider's delay
from the tank to fb through every divider stage of the preset's 20 ns free
run of the top (857.5 ps at tt, against 857.4 ps from the 150 ns free run
that served before). The
detector, pump, filter, bias and monitor are on transistors with the top's
own wiring and loads. The run takes the same preset and 200 ps phase step,
lasts 1.5 times the model's settling time plus 17 cycles, and then the
reference moves from 125 to 125.5 MHz for twice the model's settling time
of that move plus 17 cycles. The model runs the same cycles from the same
first error. Settling is the time until the error stays within a tenth of
the step of its settled value, the mean of the last 16 errors, and
overshoot the largest swing past that value over the step. After the move
each feedback period less the new reference period is the response.

The stand-in has no carrier, so the run steps at 10 ps only from 0.3 ns
before each rising and falling reference edge to 1 ns after a rising edge
and 0.5 ns after a falling one, and at up to 200 ps between, through ngspice's shared library (tacsyn/stepping.py). A
run with a feedback edge outside those windows is refused. With fine steps
at the rising edges alone, the phase errors on the settling deck of the CI
run of 988323d at tt moved by at most 0.04 ps against 10 ps throughout, on
4.2 times fewer time points, and the standalone settling bench read 11.64%
and 5.34% at tt and 27.99% and 31.45% at fast (11.55% and 5.33%, 28.21%
and 31.28% in that CI run) in 704 and 517 s of CPU. A lock-point run's
charge a cycle, though, moved by 0.16 fC at the falling edges, which the
falling edges' windows bring to 0.009 fC. With both, the settling deck's
phase errors moved by at most 0.005 ps on 2.7 times fewer time points. Ending
the falling edges' windows at 0.5 ns moved the phase errors by at most 0.15 ps
over 202 cycles and the settling bench's figures at tt from 11.559% and 5.328%
to 11.602% and 5.237%, on 15% fewer time points (standalone runs on 20c96f3).
The detector
delay and pump gain decks of the model step the same way at 2 ps around
every rising clock edge, the only edges that the detector acts on, and
at up to 100 ps elsewhere. Against windows at every edge, which read within
5 ppm of 2 ps throughout, the pump gain moved by 60 ppm at tt and 0.1% at
fast and the detector delay by under 0.01 ps (standalone model bench runs
on 20c96f3).

The figures below are from standalone runs of the loop bench before it was
split (``python3 benches/loop.py --corner C``) with the VCO buffer and the
CML ÷2 extracted. At tt the split benches read 11.42% and 5.31% for the
model rows against 11.49% and 5.16% before (standalone runs of
benches/settling.py and benches/loop.py), and the trace 6.93 ps, now about
the zero-charge lag of 10.99 ps rather than the settling run's last 16
errors, which were still creeping from 3.2 to 8.9 ps. The README's table
holds the CI run's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - phase step settling, run / model (ns)
     - 218 / 295
     - 222 / 234
     - 196 / 221
     - 248 / 322
   * - phase step overshoot, run / model (%)
     - 13.1 / 14.3
     - 13.6 / 11.6
     - 12.3 / 11.7
     - 13.7 / 17.7
   * - settled error of the run (ps)
     - 6.7
     - 6.7
     - 5.0
     - 7.5
   * - move to 125.5 MHz, settling, run / model (ns)
     - 344 / 325
     - 289 / 260
     - 260 / 246
     - 360 / 338
   * - move to 125.5 MHz, overshoot, run / model (%)
     - 17.7 / 15.9
     - 16.7 / 13.2
     - 15.5 / 13.2
     - 19.4 / 18.8
   * - transistor step run against the model, largest difference (ps)
     - 17.1
     - 10.5
     - 13.8
     - 15.2

.. image:: plots/settling_tt.png
   :alt: Settling run at tt against the sampled model, phase step and reference move

The plot is written by ``make loop`` (the settling bench at tt). At slow and
cold the model meets the run within 15% on both figures, and its overshoot
at tt within 10%. At tt and fast the detector and pump together bring the
loop back from its undershoot faster than the model, so the model's
settling time is 30 to 35% long there and its overshoot 29% high at fast; the
failure log (Model against the transistor loop, attempt 6) locates the term
by swapping blocks for their stand-ins, and the rows stand in the pending
list.

Blocks at tt
------------

Each row is from one run of the block's bench at tt
(``python3 benches/NAME.py --corner tt``), in ngspice's HSPICE-compatible mode.
Every block bench takes its currents from tacsyn_bias, as the top does; in the
oscillator bench each core has a bias block of its own.

.. list-table::
   :header-rows: 1

   * - Block
     - Figures
     - Current
     - Area, µm²
     - Wiring, fF
   * - VCO core (vco)
     - 16 bands from 3.541 to 4.370 GHz, step 48.5 MHz near 4 GHz, gain
       192.2 MHz/V, vctrl port 1115 fF, start-up margin 4.84 balanced and
       1.47 latched (the vco bench at tt in the CI run named in the README,
       core fed from its bias block, extracted buffer as its load)
     - 4.96 mA
     - not drawn
     -
   * - VCO buffer (vcobuf)
     - 0.38 V swing each side for a 0.3 V tank, 0.69 V for 1.2 V; input
       23.4 fF each side (extracted)
     - 1.86 mA
     - 2014
     - 108.9
   * - CML ÷2 (cmldiv2)
     - divides correctly from 0.5 to 8.9 GHz, 0.49 V swing (extracted)
     - 2.41 mA
     - 2480
     - 213.2
   * - CML-to-CMOS (cml2cmos)
     - duty 48.7% at 2 GHz and 48.7% at 4 GHz
     - 1.44 mA at 2 GHz, 2.45 mA at 4 GHz
     - not drawn
     -
   * - TSPC ÷2 (tspc_div2)
     - divides correctly to 6.4 GHz
     - 75 µA at 2 GHz
     - not drawn
     -
   * - divider (divider)
     - exactly 32 input cycles in every fb cycle and 128 in every
       clk_logic cycle, fb duty 48.4%, clk_out duty 48.7%
     - 8.40 mA, bias block apart
     - not drawn
     -
   * - PFD (pfd)
     - UP/DN overlap 126.6 ps, skew 2.6 ps, complement skew 5.3 ps, UP
       width 326.5 ps for a 200 ps lead, inputs squared against vdd/2
     - 1.15 mA
     - not drawn
     -
   * - pump (pump)
     - 250.6 µA up and down at vmid, mismatch at most 0.15% over the window,
       force 31.1 µA up and 31.3 µA down, trim 1 gives 8.0 µA and trim 63
       gives 436 µA up and 476 µA down; at trim 29 with the PFD driving it
       the static phase error is -7.5 ps at vmid, 0.0 ps at 0.45 V and
       -3.2 ps at 1.34 V, 5 fF on one drive net moves it by at most 0.9 ps,
       and 300 ps reference edges move it by 6.4 ps from 50 ps edges
     - 0.44 mA
     - not drawn
     -
   * - bias (bias)
     - 100.8 µA on each CML output, 505.3 µA to the VCO, Iunit 31.45 µA,
       vmid 0.901 V with 15 to 23 Ω output resistance, vmid within 1% 393 ns
       after en, starts from a supply ramp within 1.8 µs
     - 1.22 mA
     - not drawn
     -
   * - filter (filter)
     - R 11.8 kΩ, C1 25.05 pF, C2 1.21 pF with the VCO port and pump, hold
       path 38 Ω with the vmid buffer, forced swing ratio 1.011 up and 0.986
       down with the real pump
     -
     - not drawn
     -

Control-voltage monitor
-----------------------

vctrl stays inside the top and is observed at vctrl_mon through tacsyn_vmon,
a unity-gain amplifier for a load of up to 1 pF. Its input pair is native
(nfet_05v0_nvt, W 4 µm, L 4 µm), so the tail stays in saturation with vctrl
at 0.45 V, and its lvt PMOS mirror loads leave room for the top of the
window. A res_xhigh_po from vdd sets a bias branch of about 2.5 µA at tt,
which the tail copies 1:1. The input
reaches vctrl through a transmission gate that is closed only while mon_en
is high. With mon_en low the input gate is parked at vss, the bias branch
and a header above the loads are open, and vctrl_mon is pulled to vss.

Each column is one run of the monitor bench at that corner
(``python3 benches/vmon.py --corner C``), on the schematic. The error is
taken over the control window, 0.45 V to vdd - 0.46 V, and the input
capacitance at both ends of the window and at vmid.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - largest error over the window (mV), at most 10
     - 4.53
     - 6.26
     - 2.81
     - 4.02
   * - error at vmid (mV)
     - 2.08
     - 3.15
     - 0.70
     - 1.74
   * - gain
     - 0.9944
     - 0.9927
     - 0.9945
     - 0.9952
   * - input load enabled (fF), at most 24
     - 17.6
     - 18.8
     - 17.3
     - 16.7
   * - input load disabled (fF), at most 6
     - 1.25
     - 1.38
     - 1.34
     - 1.13
   * - supply current enabled (µA)
     - 4.91
     - 3.95
     - 3.84
     - 6.25
   * - supply current disabled (nA), at most 10
     - 0.016
     - 0.125
     - 0.014
     - 0.017
   * - vctrl_mon disabled (mV), at most 10
     - 0.0000
     - 0.0002
     - 0.0000
     - 0.0000
   * - 50 mV step settled to 0.5 mV (ns), at most 1000
     - 203
     - 307
     - 192
     - 137

Start-up
--------

The start-up bench (``python3 benches/startup.py --corner C``) powers the
whole top from 0 V with no initial condition and no node set, as a bench
of its own under the sign-off. The supply and every input that is set rise
together over 20 ns with en low, pfd_en low, both holds on, trim 32 and
band 15, the band with the least start-up margin. en rises 10 ns later. fb
counts correctly from the first of 16 feedback cycles that each hold 32
tank cycles, counted from the tank's differential zero crossings with the
phase interpolated between them, once the tank swings 0.1 V, because the
CML divider runs on its own before the oscillator starts. vmid has settled
when it last enters 1% of the bias block's own operating point, and counts
as decided after 100 ns inside that band with less movement than its
margin to the band's edge. The run steps at up to 50 ps, with trtol 20,
until the tank's two sides first differ by 0.2 mV, and at 5 ps, at least 50
points a tank cycle, from then on, through ngspice's shared library
(tacsyn/stepping.py), in one session that is paused and judged at chosen
points and ends as soon as both figures are decided. Before the tank
swings, the divider running on its own puts some 50 µV peak to peak on
it, and at ngspice's default trtol of 7 its edges held the step near 20 ps,
more than half of the run. A tank counted before the fine step fails the
bench. Against the run at up to 25 ps with trtol 7 and a 1 mV latch, the
standalone bench counted the same 32 cycles in every fb cycle at tt and
cold and moved vmid by at most 0.04 mV. fb moved by 2.4 ns at tt (0.3643
µs, against 0.365 µs at 5 ps throughout) and by 5.1 ns at cold, less than
one fb cycle, because the divider's phase when the tank starts comes from
its own run, in 552 and 725 s of CPU against 1172 and 1220 s (standalone
runs on 20c96f3). A figure still
undecided 0.95 µs after en fails the bench, so fb is judged up to the
0.8 µs of the enable step with its 16 cycles after it. The runs at tt,
slow and cold ended 0.50, 0.59 and 0.70 µs after en with the same figures
as the full run (signoff sim at tt and slow, standalone at cold). The
oscillator's tail reference takes 0.2 to 0.45 µs to come up from 0 V,
which sets fb's start. The figures below are from the startup bench in
.ci/run on a clean clone of e816301, with the VCO buffer and CML ÷2
extracted and the other blocks schematic. Its CPU is that run's, on cores
shared by eight to twelve simulations, against 1039 to 1275 s a corner at
up to 25 ps with trtol 7 in .ci/run on 15f7e4f.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - en to 16 correct fb cycles (µs), at most 0.8
     - 0.364
     - 0.437
     - 0.549
     - 0.287
   * - en to vmid within 1% (µs), at most 0.8
     - 0.210
     - 0.252
     - 0.171
     - 0.168
   * - vmid operating point (V)
     - 0.9009
     - 0.8558
     - 0.8555
     - 0.9459
   * - vmid when en rises (V)
     - 0.370
     - 0.344
     - 0.290
     - 0.433
   * - band 15 over the run's last 64 cycles (GHz)
     - 3.674
     - 3.529
     - 3.520
     - 3.816
   * - run's end after en (µs)
     - 0.504
     - 0.583
     - 0.695
     - 0.421
   * - CPU of one core (s)
     - 916
     - 901
     - 1120
     - 1361

vmid does not start from 0 V in this run. While en is still low the supply
ramp leaves it at the level in the table, so a start after vmid has leaked
to 0 V is not covered by this bench.

VCO
---

The oscillator is the gm-enhanced differential Colpitts core (gm-enhanced
differential Colpitts VCO, section III) on a centre-tapped coil of 2 × 1.0 nH
and Q 10, whose tap is at vdd. A binary bank of MIM pairs with switches of 16
to 128 µm sets sixteen bands, and five groups of inversion-mode varactors
tune within a band. The varactor channels are fed from vctrl through
1.06 kΩ with 0.5 pF to vdd inside the block, which keeps their 4 and 8 GHz
current off the loop filter. The vctrl port therefore presents 0.9 to 1.1 pF
at low frequency, and the loop filter's C2 must count it.

The tail is a 1:10 NMOS mirror at l = 2 µm that takes 500 µA from the bias
block (vbn over rvco, see Bias and divider path), 5.0 mA at tt. Its gate is
filtered by a 2.6 MΩ res_xhigh_po and about 40 pF (a 25 pF pfet_01v8 in
accumulation and the tail device's own gate), a corner near 1.5 kHz, so the
flicker noise of the bias block and of the reference device does not reach
the tail. A copy of the reference current runs down a resistor ladder whose
taps bias the five varactor groups, each tap behind 500 kΩ and 4 pF
(80 kHz) and each gate behind 18 kΩ. The bank's inverted bits take their
levels from the same ladder, about 0.75 V for an open plate and 0.12 V for a
closed one. Three diode-connected PMOS devices each way across the tank
limit the largest swings, which occur at fast in the upper bands.

Switches across the gate filter's resistor and the five tap filters are
closed while en is low and for about 1.5 µs after it rises, timed inside the
block, so at start-up the reference charges the gate and the taps quickly
and both have settled before the band search. en low closes them again at
once, so the tail turns off with the bias. The block's en is the top's
enable. The oscillator, phase-noise, spur and model benches hold it low,
which keeps the switches closed, because the gate filter settles over about
100 µs and in a run of tens of ns an open switch would keep the step that
the swing's start couples onto the gate. The phase-noise bench takes the
filters' noise with the switches open, and the power-up run drives en as the
top does.

Each column is from the vco bench at that corner in the CI run on commit
4f88673 (schematic, buffer extracted). The drift is taken at the band and
control voltage that meet 4.0 GHz at the corner's own temperature, with the
process and supply of the corner at -40 and 125 °C. Pushing and the supply
sideband are taken at the same point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - lowest frequency in the window (GHz)
     - 3.546
     - 3.413
     - 3.406
     - 3.673
   * - highest frequency in the window (GHz)
     - 4.387
     - 4.262
     - 4.260
     - 4.502
   * - least overlap of adjacent bands (step)
     - 2.57
     - 2.08
     - 2.08
     - 2.89
   * - gain at vmid near 4 GHz (MHz/V)
     - 217.8
     - 239.2
     - 230.5
     - 200.7
   * - band step near 4 GHz (MHz)
     - 46.5
     - 53.5
     - 53.3
     - 42.9
   * - band and vctrl at 4.0 GHz
     - 6, 0.996 V
     - 3, 0.832 V
     - 3, 0.819 V
     - 8, 0.872 V
   * - drift from -40 to 125 °C (MHz)
     - 2.7
     - 2.6
     - 2.7
     - 5.2
   * - steady supply pushing (MHz/V)
     - -70.4
     - -68.7
     - -71.3
     - -83.3
   * - supply pushing at 125 MHz, magnitude (MHz/V)
     - 88.5
     - 77.1
     - 88.4
     - 97.2
   * - sideband from 10 mV of supply ripple at 125 MHz (dBc)
     - -49.0
     - -50.2
     - -49.0
     - -48.2
   * - start-up margin at the balanced operating point
     - 4.68
     - 2.56
     - 3.47
     - 7.14
   * - start-up margin from the latched state
     - 1.456
     - 1.078
     - 1.426
     - 1.853
   * - largest gate oxide voltage (V)
     - 1.790
     - 1.689
     - 1.691
     - 1.894
   * - vctrl port capacitance at vmid (fF)
     - 1016
     - 1105
     - 1039
     - 962
   * - port filter pole at vmid (MHz)
     - 148
     - 114
     - 130
     - 189
   * - core and buffer current at vmid (mA)
     - 8.21
     - 6.79
     - 7.25
     - 10.04
   * - bench CPU time (s)
     - 888
     - 867
     - 1089
     - 1170

The supply sideband comes from a transient in which the supply of the core,
its bias block and its buffer carries 10 mV of ripple at 125 MHz, compared
with an equal core without it. The loop corrects pushing only within its
bandwidth, and at 125 MHz the varactor gates follow the tank's common mode,
which the coil holds at vdd. The port filter's capacitor therefore goes to
vdd, so that the varactor channels follow the gates, and the taps are
filtered to vss. The supply_spur row holds the sideband to -42 dBc at every
corner.

Start-up margin
~~~~~~~~~~~~~~~

The start-up margin is the core's negative conductance over the tank's loss at
the small-signal resonance. At the balanced operating point it comes from two
AC runs with the tail on and off. The tail pair can also rest latched, with one
source node near vdd and that side off, a state that ngspice does not find as
an operating point. From that state the margin comes from the growth of a kick
of a few mV in a transient, over the loss and susceptance slope of the passive
tank. Run once from the balanced point of band 15 at tt, that transient method
read 4.00 where the AC reads 4.81, so the latched figure errs low. The latched
start runs at the bottom of the window only, where the balanced margin is
least at every corner. The worst case is band 15 at the bottom of the window
at every corner, and from the latched state its margin is 1.456, 1.078,
1.426 and 1.853 at tt, slow, cold and fast (CI run on 4f88673), against
1.465, 1.071, 1.41 and 1.875 before the tail, oxide and pushing repairs, so
slow and cold rose and tt and fast fell by 0.6% and 1.2%.

Gate oxide voltage
~~~~~~~~~~~~~~~~~~

The tank swings about vdd, so the devices on it see more than vdd across
their gate oxide. Every transistor in the block is a thin-oxide 1.8 V device
(nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt), which the kit models
for at most 1.95 V from gate to source and from drain to source (SkyWater
SKY130 PDK documentation, Device Details, sections 1.8V NMOS FET, 1.8V
low-VT NMOS FET, 1.8V PMOS FET and 1.8V low-VT PMOS FET, Operating Voltages
where SPICE models are valid). The vco_oxide row holds the largest gate
oxide voltage of the core, bank and varactors to 1.95 V at the four corners.
At the crossing of slow transistors with low-resistance passives
(slow_passives_fast) the core pair exceeds that limit from gate to source in
band 0 at the top of the control window, because the low resistor raises
the tail current that vbn sets over rvco while the lvt PMOS swing clamps
conduct less, so nothing limits the swing. The vco bench does not run at
the crossings in CI, and its figure there is not recorded.

The bench takes, over every band at both window ends and vmid, the largest
gate-source and gate-drain voltage of each device, and its gate-body
voltage at the instants when the gate lies below both source and drain (above
both for a PMOS device). While the gate is above either of them a channel or
depletion layer lies between gate and body, and the oxide sees no more than
the gate-source or gate-drain voltage. The gate-body figure is therefore
conservative for a depleted surface. Each figure is from the runs of the
table above.

.. list-table::
   :header-rows: 1

   * - Devices
     - tt
     - slow
     - cold
     - fast
     - Worst at fast
   * - core (xm1 to xm4, tail mirror, swing clamp)
     - 1.69 V
     - 1.65 V
     - 1.61 V
     - 1.89 V
     - gate-source of xm3, band 0, vctrl 1.43 V
   * - varactors
     - 1.60 V
     - 1.42 V
     - 1.54 V
     - 1.79 V
     - gate-source of xvar4_p, band 0, vctrl 0.45 V
   * - bank (switches and their inverters)
     - 1.79 V
     - 1.69 V
     - 1.69 V
     - 1.89 V
     - gate-drain of xsw1, band 2, vctrl 0.945 V

Supply pushing
~~~~~~~~~~~~~~

The dc_pushing row holds the steady pushing to 100 MHz/V at every corner.
The bench moves the supply of the core, its bias block and its buffer
50 mV either side of nominal at the band and control voltage that meet
4.0 GHz, and the table above gives the figure at each corner. A supply step
moves the oscillator by the pushing times the step, and the loop removes
that error within its bandwidth. For a frequency step Δf at the oscillator
the phase error of a loop of bandwidth f_c peaks near Δf/f_c radians of the
oscillator's phase. With the 3.3 MHz bandwidth of the review run this gives
3.3 rad, 132 ps at 4.0 GHz, for the 11 MHz of that run's 50 mV step, where
the run showed 124 ps. A 10 mV step at the 70.4 MHz/V of tt moves the
oscillator by 0.70 MHz, for a phase excursion of about 0.21 rad or 8.4 ps
with the 3.3 MHz bandwidth, and at the 83.3 MHz/V of fast about 0.25 rad or
10 ps (pushing from the CI run on 4f88673). These are estimates from the
bench's pushing and the loop's bandwidth; the loop bench has not been run
with a supply step.

Start-up margin and output duty
-------------------------------

The Colpitts core's start-up margin is described under VCO. At the slow
corner its worst band gives 2.56 at the balanced operating point and 1.078
from the latched state (vco bench at slow, CI run on 4f88673). The output buffer's duty cycle
into sky130_fd_sc_hd__clkbuf_8 and 50 fF is printed by the loop bench at
every corner (duty_pct in the README's table). The divider bench reads
48.7% at tt, 51.3% at cold, 51.1% at slow and 48.0% at fast.

Bias and divider path
---------------------

The CML tails (VCO buffer, CML ÷2 and both CML-to-CMOS converters) take
(vdd/4)/Rcml from the bias block, with Rcml an 18 kΩ res_high_po. The CML loads
are res_high_po too, so every CML swing stays a fixed share of vdd while the
tail current follows the resistor corner. The VCO's tail takes vbn over
rvco, 26.4 µA a unit at tt and 500 µA in nineteen units, through an
amplifier that sets a diode's current until a copy of it puts vbn on rvco.
vbn, the gate of the constant-gm core, stays within 0.745 to 0.82 V over
supply, process and temperature, so the tail does not follow vdd, and it
moves about 8% from -40 to 125 °C where a constant-gm copy moved about 50%
(failure log, Oscillator tail from the constant-gm cell and DC supply
pushing). vmid is driven by a two-stage amplifier whose first stage runs on
four 6.25 µA units through degenerated inputs, so it settles from 0 V
with the filter's C1 node and vctrl held on it within the enable step.

Each figure is from one run of the bench named, on the schematic. The bias
bench's rows are from runs of this tree.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - cold
     - slow
     - fast
   * - CML tail current, µA (bias)
     - 100.8
     - 85.1
     - 80.2
     - 127.1
   * - vmid within 1% after en from 0 V, ns (bias)
     - 393
     - 519
     - 418
     - 300
   * - vmid output resistance, source and sink, Ω (bias)
     - 15, 23
     - 15, 30
     - 19, 32
     - 13, 18
   * - every bias output within 10% after en, ns (bias)
     - 329
     - 503
     - 403
     - 257
   * - bias supply current, mA (bias)
     - 0.89
     - 0.72
     - 0.75
     - 1.07
   * - CML-to-CMOS duty at 4 GHz, % (cml2cmos)
     - 48.7
     - 51.4
     - 50.8
     - 48.0
   * - tank cycles in every fb cycle (divider)
     - 32
     - 32
     - 32
     - 32
   * - smallest clk_out cycle swing, % of vdd (divider)
     - 106
     - 105
     - 102
     - 106
   * - divider supply current, mA (divider)
     - 8.40
     - 6.71
     - 6.89
     - 10.32

The divider bench also counts exactly 32 and 128 at the crossings (fast and
hot at 1.71 V, slow and hot at 1.89 V, and passives against transistors at
1.8 V), where the CML tail current runs from 89 to 118 µA and clk_out's duty
from 48.9% to 50.7%.

At cold the whole transistor loop (``python3 benches/loop.py --corner cold``)
locks with 18.5 ps of phase error over its last 16 cycles and clk_out toggles
with 52.3% duty, where the first transistor loop had lost its output clock.

Reference spur, phase noise and jitter
--------------------------------------

The spur bench (benches/spur.py) runs the PFD, the pump and the filter in
lock on transistors, fed from their own bias block and loaded by the VCO's
varactor port with its RC and the disabled monitor. fb is placed where the
net charge per reference cycle is zero, at the trim that a short gain test
in the same run gives. The oscillator's gain is measured in the same run,
every oscillator case a lone core run in turn in one ngspice session that
alters its bank and control sources, so that each sample is one oscillator
with its own mismatch and the kit's models load once. The lock runs after
the first start their operating point from the first one's. Bands 0 and 15 at both
ends of the gain test's swing give every band's curve. Each band that
reaches 4.0 GHz inside the control window is then run 0.1 V below and
above its lock point, from the lowest lock point up until the gain falls,
and the highest gain is used. That is the band that locks nearest vmid,
because the varactor's slope falls off at the window's ends. A lock run
whose net charge or 125 MHz charge moves by over 0.1 fC between its two
measured cycles is refused. The spur is 20 log10(K·A/(2·fref)) by narrowband FM,
with A the 125 MHz component of the ripple at the varactor port. The pump's
up/down mismatch and its overlap are in the ripple, and each corner runs 20
mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure (spur bench)
     - tt
     - slow
     - cold
     - fast
   * - reference spur, worst of 20 samples, dBc
     - -77.4
     - -81.5
     - -73.0
     - -79.4
   * - band and its gain, MHz/V (sample 1)
     - 5, 180
     - 3, 197
     - 3, 215
     - 8, 165
   * - 125 MHz ripple at the varactor port, µV (sample 1)
     - 138
     - 31
     - 184
     - 123

The loop bench prints the same sideband from the transistor loop's own
output edges over the last cycles of its ten-cycle run at tt (loop.spur_dbc
in the README's run). That run starts from the first run's final vctrl and
phase error, not from a settled loop, and its feedback edge still moves by
tens of picoseconds with vctrl falling by about 30 mV, so it shows the
remaining settling and bounds the spur from above (-55.4 dBc at tt in the
README's run).

Phase noise and jitter are estimates. ngspice has no periodic noise
analysis, and a noiseless transient shows only deterministic jitter. The
phase-noise bench (benches/pn.py) takes the impulse sensitivity function of
each noisy node from 30 small charge kicks in one transient, and each
device's noise at 16 frozen phases of the cycle from .noise. It agrees with
Leeson's result within 0.3 dB on an ideal tank with one noisy resistor
(tests/test_phase_noise.py). At tt, band 6 and 4.0 GHz, the free-running VCO reads the figures below
(pn bench at tt in the CI run on commit 4f88673, schematic core with the
VCO buffer and CML ÷2 extracted).

.. list-table::
   :header-rows: 1

   * - Source
     - 100 kHz, dBc/Hz
     - 1 MHz, dBc/Hz
     - 10 MHz, dBc/Hz
   * - total
     - -77.0
     - -112.5
     - -134.0
   * - tail mirror
     - -92.0
     - -118.3
     - -141.1
   * - varactor bias network
     - -77.2
     - -117.6
     - -140.5
   * - bank
     - -98.9
     - -118.9
     - -138.9
   * - gm-enhanced pair
     - -96.0
     - -123.1
     - -144.3
   * - tail pair
     - -104.5
     - -125.2
     - -144.9
   * - coil
     - -105.7
     - -125.7
     - -145.7
   * - tail gate filter
     - -109.8
     - -129.8
     - -149.8
   * - bias block
     - -110.0
     - -153.8
     - -191.0

The stretch row of -113 dBc/Hz at 1 MHz is missed by 0.5 dB. Before the tail
gate was filtered the bench read -91.8 dBc/Hz, set by the flicker noise of
the tail mirror's reference device and of the bias block, which moved the
frequency through the tail current (about 27 MHz/mA). The filter leaves the
bias block at -153.8 dBc/Hz, and its own resistor gives -129.8 dBc/Hz. The
tail mirror's figure is now almost all the tail device's own noise, which no
gate filter reaches. The varactor bias network, the tail device and the
bank's switched-in pairs set the total within 1.5 dB of each other.

The phase-noise bench integrates the output's jitter from 10 kHz to
62.5 MHz at tt, each source through its own transfer of the sampled loop
(doc/model.rst, Jitter estimate), at the band, trim, lock point and pump
gain that it measures itself. The reference is taken at a -150 dBc/Hz
floor and is listed apart. Figures are from the same run as the table
above.

.. list-table::
   :header-rows: 1

   * - Source
     - rms jitter, ps
   * - reference
     - 0.128
   * - pump
     - 0.119
   * - VCO
     - 0.120
   * - PFD
     - 0.092
   * - filter resistor
     - 0.089
   * - divider
     - 0.077
   * - total, estimate (limit 1.5)
     - 0.259

.. image:: plots/phase_noise_tt.png
   :alt: Output phase noise at tt by source, with the closed-loop total

The plot is written by ``make noise``, a standalone run of the phase-noise
bench at tt (``python3 benches/pn.py --corner tt --plot
doc/plots/phase_noise_tt.png``) with the VCO buffer and the CML ÷2 extracted
and the other blocks schematic, on commit ff92a96, whose circuits are those
of the CI run. It gave -112.47 dBc/Hz at 1 MHz and 0.259 ps in total,
equal to the CI run's pn bench, an estimate.

Layout
------

The VCO buffer (tacsyn_vcobuf) and the CML ÷2 (tacsyn_cmldiv2) are drawn by
layout/tacsyn_layout.py, a klayout.db script that ``make layout`` runs. It
writes build/gds/ and the picture below, and every device keeps its
schematic's W, L, nf and m. The buffer's input pair is interdigitated
(ABBAABBA) with dummies, and its 1:19 tail mirror is one row with the diode
near the middle. In the divider the clock, track and hold pairs are each
ABBA with dummies, both tail mirrors share one common-centroid row around
their diode, and the two clock lines have the same length. Loads and bias
resistors sit in one bank in each cell, MIMs beside it, and each cell is
enclosed by a 1 µm p+ tap ring on vss. The estimated wire loads of these two
cells were removed from their schematics, and every bench now simulates
their capacitance-only extraction, with the fingers of each transistor
merged into one device of the same total size and junctions
(tacsyn/extraction.py, run by ``make extract``). The other blocks are not drawn and keep their estimated
wire loads.

Figures are from ``signoff run signoff/cmldiv2.toml`` on the extracted
layout. The divider is driven from a 0.3 V tank-like source through 500 Ω and
loaded by tacsyn_cml2cmos; the sweep starts at 0.5 GHz, so the lowest
frequency divided lies at or below it. Area and wiring capacitance are in
the block table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - highest frequency divided, extracted, GHz
     - 8.9
     - 6.55
     - 8.55
     - 11.45
   * - the same on the schematic with estimated wire loads, GHz
     - 11.45
     - 8.5
     - 11.05
     - 14
   * - lowest frequency divided, extracted, GHz
     - 0.5
     - 0.5
     - 0.5
     - 0.5

The extracted buffer moves the slow corner's top band by 2.4 MHz (vco bench
at slow, 4.2366 against 4.239 GHz on the schematic), so the tank barely
feels its wiring.

.. image:: plots/layout.png
   :alt: Layout of tacsyn_vcobuf (left) and tacsyn_cmldiv2 (right)

Closing order
-------------

The loop was closed on behavioural stand-ins first (spice/behavioural/, same
ports as the blocks) and the blocks were then swapped in. Each line is one run
of the loop bench at tt with the stand-ins named.

.. list-table::
   :header-rows: 1

   * - Stand-ins
     - Phase error over the last 16 cycles
   * - bias, VCO, divider, PFD, pump, filter
     - 3 ps
   * - VCO, divider
     - 7 ps (first PFD and pump)
   * - VCO
     - 36 ps, then 44 ps with the final PFD and pump
   * - divider
     - 25 ps, then 0.6 ps with equal drive-net loads
   * - none
     - 39 ps, then 14 ps with equal drive-net loads, then 10 ps with the
       feedback driver (8.4 ps in the HSPICE-compatible mode)

The closing runs were made before the standalone benches ran in the
HSPICE-compatible mode that signoff uses.
