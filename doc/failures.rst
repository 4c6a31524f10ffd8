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
   an inversion-mode nfet_01v8_lvt with source and drain on the control node,
   split in five groups biased from about 0.4 vdd to vdd, which kept the gain
   within about ±6% over vmid ± 0.36 V and the drift at 4 to 19 MHz.

Tail headroom at slow
   At the DC operating point at slow the tail node sits at 0.13 V, under the
   mirror's 0.185 V saturation voltage. Widening M1 to M4 to 120 µm raised the
   margin from 2.56 to 3.3 but lowered every band by about 4% and raised the
   drift at slow to 33 MHz, so the 80 µm devices were kept. While oscillating
   the tail averages 0.39 to 0.52 V.

Start-up at low bias
   With 45 to 60 µA into ib the kicked oscillation died and restarted after
   about 60 ns. It does not happen at the nominal 100 µA.

Bank switch loss at slow
   With switches of 8, 16, 32 and 64 µm the swing of band 15 at the bottom of
   the window at slow fell from 0.89 V at 10 ns to 0.70 V at 20 ns and 0.57 V
   at 55 ns, because the closed switches dominate the tank's loss there. The
   bench then read the swing after 9 ns only and passed it. Every switch was
   doubled (16, 32, 64 and 128 µm), after which band 15 swings 1.53 V at 8 ns
   and 1.46 V at 16 ns at slow. The bench now fails a case whose swing over the
   last nanosecond of a 16 ns run is under 0.85 of its swing at 8 ns.

Latched tail pair
   The tail pair has a second resting state with one source node near vdd and
   that side off. With the tank shorted it held for 400 ns at tt, and the
   kicked oscillator runs lopsided in it (source nodes at 1.01 and 1.41 V in
   band 3 at tt). ngspice finds only the balanced operating point, where the
   AC start-up margin of band 15 at tt is 4.81, while the swing's growth from
   the latched state gives 1.46. Coupling each gate to the opposite drain
   through 1 pF, with 20 kΩ to its own drain, removed the latched state at dc
   but made the core flip between its two lopsided states several times in
   30 ns at slow, so it was not kept. The bench reports the lesser margin.

Temperature drift with the varactor port filter
   With a port filter capacitor of 0.4 pF to vss the drift in band 2 at
   0.753 V at slow rose from 22.0 to 25.6 MHz (25.2 MHz at cold), because
   the bench's vctrl source no longer holds the varactor channels free of
   ripple. These attempts followed, each at slow in the same band and at the
   same control voltage.

   - 0.5 pF to vdd, which takes the place of the filter's own 0.5 pF, with
     0.8 pF on each ladder tap gave 25.0 MHz.
   - 1.8 pF in the same place gave 23.1 MHz but is larger than the whole
     filter C2.
   - The upper three ladder resistors in res_generic_nd, whose positive
     temperature coefficient lowers the taps as the varactors' threshold
     falls, gave 20.5 MHz. This is kept, and the bench reads 16.5, 21.3,
     22.4 and 12.9 MHz at tt, slow, cold and fast.

Filter node ripple with the port filter
   In the loop bench at tt, with the filter's own 0.5 pF still on vctrl, the
   loop locked to 5.3 ps. Over its last 16 reference cycles the part of vctrl
   above 1 GHz was 14.2 mV peak to peak, over the 10 mV that the design review
   asks. The 4 GHz line was 1.9 mV and the 8 GHz line 0.5 mV in amplitude, and
   away from the pump pulses the ripple was 5.2 mV. The largest excursions fall
   from 0.07 to 0.63 ns after each reference edge, around the 0.15 ns UP and DN
   pulses, so the pump's switching now sets the figure. This was taken from the
   bench's waveform by a separate analysis, since the loop bench does not yet
   print it.

Supply pushing
   In band 2 at 0.75 V at cold the ripple pushing at 125 MHz was 183 MHz/V
   with the port filter capacitor to vss and the ladder taps undecoupled, a
   sideband of -42.7 dBc for 10 mV of ripple. At 125 MHz the varactor gates
   follow the tank's common mode, which the coil's centre tap holds at vdd.
   Decoupling the ladder taps to vss gave 168 MHz/V (-43.4 dBc), the port
   filter capacitor to vdd 146 MHz/V (-44.7 dBc), and both 122 MHz/V
   (-46.2 dBc). Both are kept, and the bench reads -46.2, -48.5, -44.7 and
   -44.8 dBc at tt, slow, cold and fast.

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
