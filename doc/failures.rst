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

Static phase error without a skewed driver
   The skewed upb driver gave way to drive nets made alike: up and dn each
   come from their flip-flop output through four inverters, upb and dnb
   through a pass gate and three inverters, tapered 0.65, 1.5, 3 and 6 µm.
   The pump bench now reads the error at vmid and at both ends of the
   window. Each attempt below is the schematic without mismatch at cold
   (mid, low, high) unless a sample is named.

   1. The upb driver made equal to dnb on the old pump gave -0.2, -41.4 and
      +3.0 ps. The arrays' drain capacitance sits on the steering pairs'
      common nodes, which settle over nanoseconds, so the balance moves with
      vctrl.
   2. Cascodes between the arrays and the steering pairs, lvt pairs of equal
      gate area (W 16 µm, L 0.35 µm, both types) and 2.5/5 µm final drivers
      gave -25, -13 and -47 ps. With ideal 40 ps ramps the pump alone read
      -6 ps, but dn and dnb rose and fell in 74 to 78 ps against 46 to 49 ps
      on up and upb. Loading every drive net with one gate of each type
      matched the pairs' crossings within 1.5 ps but slowed the edges to
      100 to 120 ps, and the error grew to -54, -93 and +11 ps.
   3. Kept: the cascoded pump with an lvt PMOS pair of 16 µm by 0.35 µm and
      the tapered drivers above. With an NMOS pair of 8 µm by 0.15 µm it
      read -15.7, -10.7 and -24.8 ps, and three mismatch samples at cold
      read 34.2 to 37.5 ps at the top of the window. up, loaded by the larger
      PMOS gates, then rose 9.5 ps after dn at fast and 10.6 ps at slow in
      the PFD bench, so the NMOS pair now has the PMOS pair's gate area
      (16 µm by 0.35 µm). The skew is 4.3 ps at fast and 3.0 ps at slow, and
      the error reads -15.5, -10.2 and -26.2 ps at cold, 16.2 ps worst at
      slow, 14.1 ps at tt and 8.7 ps at fast. The limit is still missed at
      cold. With ideal 25 ps ramps in the same deck the pump with the 8 µm
      NMOS pair read -2.7 ps at vmid, and the pairs' crossings under the real
      drivers differ by only 0.5 ps in width, so about 13 ps comes from the
      shape of the driven edges around the switches' thresholds, which is
      not yet understood. The pass-gate paths still trail or lead their
      inverter paths: the complement skew is 12.9 ps at slow and 4.6 ps at
      fast. With the shorter bench below, signoff sim at cold reads 25.9 ps without
      mismatch and 35.4 to 38.3 ps in mismatch samples 1 to 3.

   These figures come from the pump bench with two settling and two measured
   cycles at a 2 ps step. It now uses one of each at a 5 ps step, which takes
   a mismatch sample at cold from 84 s to 26 s of one core and moves the
   error by 0.5 ps.

   5 fF on any one drive net now moves the error by at most 1.0 ps at tt and
   slow and 1.3 ps at fast. The cascode of the PMOS array has little
   headroom with twice the current, so trim 63 gives 406.8 µA up against
   478.7 µA down at slow (474.9 and 485.1 µA at cold before).

Detector set at the operating point
   Under mismatch the DC operating point could settle with the reference
   flip-flop set, so UP steered into out and the dummy buffer railed to
   0.03 V. It took tens of nanoseconds to recover and the pump bench read
   -434 ps at cold, sample 1. The bench holds en low through the operating
   point and the first nanosecond.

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
