Design failures
===============

Each entry is a failure met while the blocks were designed: what failed, its
cause and its fix. Figures are from the schematic at the corner named.

Bias
----

Mirror headroom
   pfet_01v8 mirrors at L of 0.5 µm or more needed about 1.3 V of source-gate
   voltage at 25 µA, which left the constant-gm core no headroom at 1.71 V.
   The mirrors and the core now use pfet_01v8_lvt.

Unit current generator headroom
   A source follower with Rref at vmid did not fit in 1.71 V. The amplifier
   now drives the PMOS mirror gate directly, with Rref (28.8 kΩ) to ground.

Unit current offset
   Unequal current densities in the amplifier's load gave 10 mV of
   systematic offset, 1.1% of Iunit. The load devices were matched
   (W 1.6 µm, L 2 µm).

vmid output resistance
   Short (L 0.5 µm) PMOS devices had too little gain at fast and hot, and the
   output resistance reached 84 Ω. L of 1 µm in the load and output devices
   brought it to 31 Ω or less at every corner and crossing.

vmid sink current
   The first sink gave only 48 µA at slow and cold, under the 50 µA needed.
   It was raised from 12 to 16 units.

Unit current loop ringing
   A step test showed 25% overshoot. The compensation capacitor was raised
   from 0.8 pF to 1.6 pF.

Filter
------

Hold switch resistance
   The first hold_c1 switch had 108 Ω at tt, and 125 Ω with the vmid buffer,
   because of body effect at 0.9 V. The switch was widened to an nfet_01v8_lvt
   of 100 µm and a pfet_01v8_lvt of 200 µm.

VCO
---

Kit varactor
   sky130_fd_pr__cap_var_lvt aborted the transient at an early operating
   point with "out of range for cosh", and where it converged it drifted 38 to
   40 MHz over -40 to 125 °C, against the 25 MHz margin. The tuning element is
   an inversion-mode nfet_01v8_lvt with source and drain on vctrl, split in
   five groups biased from 0.42 vdd to vdd, which keeps the gain within about
   ±6% over vmid ± 0.36 V and the drift at 4 to 19 MHz.

Tail headroom at slow
   At the DC operating point at slow the tail node sits at 0.13 V, under the
   mirror's 0.185 V saturation voltage. Widening M1 to M4 to 120 µm raised the
   margin from 2.56 to 3.3 but lowered every band by about 4% and raised the
   drift at slow to 33 MHz, so the 80 µm devices were kept. While oscillating
   the tail averages 0.39 to 0.52 V.

Start-up at low bias
   With 45 to 60 µA into ib the kicked oscillation died and restarted after
   about 60 ns. It does not happen at the nominal 100 µA, and the start-up
   margin at slow is 2.56.

Divider path
------------

CML divide-by-2 at rest
   The symmetric netlist stayed at its balanced DC operating point and never
   toggled. A 100 kΩ bleed on one master node gives a 6 mV offset, which the
   latches regenerate within about four input cycles.

CML divide-by-2 output swing
   A regular-vt clock pair of W 12 µm did not switch with 0.5 V of clock, and
   the output was nearly zero. The clock and data pairs are now lvt and wider.

CML divide-by-2 at low input frequency
   It failed at 1 GHz everywhere, 3 GHz at slow and below 5 GHz at fast and
   hot at 1.71 V. Slow sine edges let both latches be transparent at once, so
   the signal raced through. The hold pair is now wider than the track pair
   (24 µm against 12 µm), with a 28 µm clock pair.

Kit model error on some geometries
   BSIM4 stopped with "u0 at current temperature is not positive" for
   nfet_01v8 of W 6 µm with 2, 3 or 4 fingers and nfet_01v8_lvt of W 4 µm with
   2 or 4 fingers at ff. Every geometry in the divider path was run at five
   corners and only ones that pass are used.

CML-to-CMOS relaxation oscillation
   Cross-coupled keepers with AC-coupled self-biased inverters made an
   astable circuit at about 0.4 GHz. The keepers were removed.

CML-to-CMOS swing at slow
   The 4 GHz output stopped at 1.54 V with 37% duty at slow. A four-stage
   chain with a p/n ratio of 3 now reaches the rails.

CML-to-CMOS at slow and cold
   Regular-vt inverters had almost no overdrive at their trip point at ss,
   -40 °C and 1.71 V, and the chain did not toggle. The chain uses
   nfet_01v8_lvt throughout.

Phase detector and pump
-----------------------

Overlap too long
   The first reset path had seven stages, and UP and DN overlapped 417 ps at
   tt and 565 ps at slow. q_ref and q_fb (with en) now drive rstb through one
   gate.

UP stuck high at slow
   With ref leading, UP stayed high for about 3.9 ns at slow because the
   master latches cleared after the reset had already released. rst is now an
   inverter of rstb, so the masters clear a stage earlier. The PFD bench fails
   on any cycle with more than one pulse.

Lead case off the aligned case
   The reset gate's single series stack answered one input differently from
   both, which moved the UP width by 9 ps. Two stacks with the inputs in
   swapped order fixed it.

Replica amplifier at the top of the window
   vbp sits near 0.6 V and the NMOS input pair ran out of headroom there. A
   complementary current-summing amplifier with lvt loads replaced it.

Pass gate for vbp
   A PMOS pass device could not pass vbp of about 0.6 V, with its threshold
   near 1 V. It is a transmission gate now.

Replica loop oscillation
   The replica loop had two high-impedance poles and oscillated with a 30 ns
   period, rep swinging from 0.2 to 1.5 V. A 2 pF Miller capacitor from rep
   to vbp and amplifier tails of about 1 µA settle a 0.2 V step on out
   without ringing at tt, slow and fast.

Static phase error from the steering switches
   The pump bench read -16 ps at tt and -32 ps at slow. The steering switches
   act as cascodes and conduct only in the outer 0.3 V of their gate swing,
   so upb (through a pass gate) and dn (through an inverter) open different
   windows. A cross-coupled overlap generator and an AND/OR make-before-break
   used up the 150 ps pulse, 4x skewed drivers did not reach the rails, lvt
   switches gave -54 ps, cascoded arrays -41 ps, stronger drivers -63 ps and
   switches sized for equal overdrive -16 ps. The upb driver is skewed
   (NMOS 1.25 µm, PMOS 1.65 µm), which gives -4.6 to +3.8 ps at tt, slow and
   fast but +24.7 ps at slow and cold, where the skew overcorrects.

Mismatch of multiplied devices
   With m= alone the kit draws one mismatch sample for the whole instance,
   because it scales by 1/sqrt(l·w·mult), and a 20-seed run read 9.6%
   worst. Every multiplied pump device also carries mult= equal to m.

Loop
----

Behavioural phase integrator at the operating point
   The stand-in oscillator's phase node integrates a constant current, so the
   DC operating point put it at 4e24 cycles and the first step failed. The
   stand-in holds its phase at zero through an initial condition.

Correction sign read on the tank ripple
   The first transistor loop at tt printed correction = -1 although the loop
   locked. The tank couples about 60 mV of ripple at 4 and 8 GHz onto vctrl,
   and single samples before and after the first pump pulse read that ripple.
   The sign is now taken from means over windows before and after the pulse.

Static phase error of the first transistor loop
   The loop at tt locked with fb 39 ps ahead of ref (38.6 ps at slow), while
   the pump bench read +3.8 ps with aligned inputs. Two causes were found by
   swapping stand-ins. First, the top carried 5 fF wire loads on up and dn
   but none on upb and dnb, which upset the steering balance that the pump
   sets with a skewed upb driver; removing them brought the error to 14 ps,
   and to 0.6 ps with the behavioural divider. Second, fb left the last TSPC
   stage with a 103 ps edge against the reference's 40 ps, and the detector's
   delay follows its input edge. The four drive nets now carry equal 2 fF
   wire loads and the divider drives fb through its own two-inverter driver.

Operating point of the whole top
   Under signoff the first free runs at slow and fast found no operating
   point by gmin or source stepping, and ngspice fell back to its transient
   operating point, which runs 10 µs by default and never ended with the
   oscillator running. Signoff runs ngspice in its HSPICE-compatible mode
   (ngbehavior=hsa), which the kit's models need, and the standalone runs did
   not, so they had converged. Every run now sets that mode. The loop bench
   holds the CML divider's latches, every TSPC stage and the feedback driver
   at chosen states through the operating point, seeds each later run at a
   corner with the first solution found there (less the oscillator's own
   nodes, whose guess from another band stopped the solution), and bounds the
   transient operating point to 2 ns and fails on it, since once it finished
   "successfully" with the bias block off.

Loop run time
   In CI the loop bench took 13.4 minutes at tt and slow and 23.5 minutes at
   fast, against 20, with 112 reference cycles after the phase step. The
   step settles within 88 ns at tt and fast, so the run now holds 56 cycles
   and judges the last 16. The loop bench then took 14.1 minutes of one core
   at tt, with the jitter run, and 17.3 minutes at fast, with the retried
   operating points below (standalone runs, schematic).

Operating point at fast after the varactor port RC
   The first free run at fast after the varactor port gained its RC (band 12,
   seeded with the band 8 solution) found no operating point by gmin or
   source stepping. The bench now tries the seeded solution, then a 1 GΩ
   shunt on every node, then both without the seed, and keeps the first way
   that solved at that corner for the later runs.

Deterministic jitter on a coarse step
   The period spread was read from the settling run's 5 ps step, 50 points a
   VCO cycle. It now comes from a second run of ten reference cycles started
   in lock (the settled control voltage and phase error of the first run) at
   a 1.25 ps step, at tt only, where the row is held. It read 0.71 ps.

Ripple at the filter node
   With the varactor channel on vctrl the filter node carried 64.6 mV peak to
   peak above 1 GHz at tt. Behind the port RC it read 24.1 mV at fast, of
   which 6.4 mV lies away from the reference edges; the rest is one spike
   about 280 ps after each reference edge, at the end of the pump pulses.

Control-voltage monitor
-----------------------

Tracking error from the input pair's common mode
   With a native pair of L 1 µm the output read vctrl plus 11.0 mV at the
   bottom of the window and minus 1.3 mV at the top (gain 0.986, tt),
   because the diode side's drain-source voltage moves with vctrl and the
   pair's intrinsic gain was only about 70. L of 4 µm brought the error to
   4.5 mV at tt and 6.3 mV at slow.

Supply current while disabled
   The disabled monitor drew 243 nA at fast and hot with 1.71 V (53 nA at
   slow). A minimum-length bias switch leaked into the resistor, and the lvt
   loads leaked into the output pull-down. The bias switch is now L 1 µm,
   and a regular-vt header of L 0.5 µm cuts the loads off, which leaves
   0.14 nA.

Gate load on vctrl while disabled
   With the loads cut off, the native input's channel coupled vctrl to the
   floating mirror node and its 0.3 pF of load gates, so the disabled
   monitor loaded vctrl with 33 to 39 fF at slow. A transmission gate of
   L 0.5 µm now takes the input off vctrl and a pull-down parks the gate,
   which leaves 1.1 to 1.4 fF disabled and at most 18.8 fF enabled.

Start-up
--------

A count of 33 while the divider ran correctly
   The first start-up runs counted whole tank edges between fb edges and
   read one cycle of 33 at tt about 150 ns after en, so fb_us came out as
   0.173 µs. fb's period stayed at 8.89 ns throughout. The divider's delay
   drifted while the bias settled and its edge passed a tank crossing, which
   moves a whole-edge count by one with no cycle lost. The tank's phase is
   now interpolated between its crossings and each count rounded, which gives
   0.029 µs on the same waveform, while a swallowed cycle still reads 33.
