Loop model
==========

The loop model (tacsyn/model.py) is a sampled z-domain model of the type-II
third-order loop. Each reference edge the PFD and pump deliver a charge
Icp·e onto vctrl, where e is the feedback edge's delay behind the reference
edge. The charge lands as an impulse one PFD delay after the reference
edge, and the filter and oscillator states are carried exactly over the
rest of the period (a matrix exponential) and sampled at the next edge. The
open loop G(z) therefore holds the sampling and hold delay of the PFD
without a continuous-time approximation, and it approaches the continuous
loop as the reference frequency grows.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Element
   * - vctrl
     - C2, every capacitance on the node itself, fed by the pump
   * - C1 node
     - C1 through R
   * - port node
     - the varactor port's branch, r_port in series with c_port
   * - tuning voltage
     - vctrl through a first-order lag of port_lag, which tunes the oscillator
   * - oscillator phase
     - integrator of Kvco times the tuning voltage, in cycles

The output is the feedback edge's advance, the phase times Tref/N with
N = 32. The port's branch loads vctrl and the lag delays the tuning; both
are measured, so a port whose varactor sits behind its resistor and one
whose bias network merely hangs on vctrl are told apart.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Function
     - Figure
   * - bandwidth
     - closed-loop -3 dB frequency of H = G/(1 + G) on the unit circle
   * - unity_gain, phase_margin
     - frequency where \|G\| falls through 1, and 180° plus the phase of G there
   * - phase_step
     - phase error at each reference edge after a reference phase step
   * - step_figures
     - settling time (the error stays within 10% of the step about its final
       value) and overshoot (the largest swing past the final value over the
       step)
   * - hold_time
     - time for a hold to pull C1 and vctrl to vmid within 1%, slewing at the
       vmid amplifier's current limit and then settling through its output
       resistance
   * - from_corner
     - the loop of a parameter set of the logic bench at a band and trim code

Model bench
-----------

benches/model.py measures every parameter at its corner through the
sign-off's header and netlist, with every block on transistors, then runs
the logic and the model. Each step is one short ngspice run.

.. list-table::
   :header-rows: 1

   * - Run
     - Parameters
   * - gain_test
     - vmid, both ends of the forced swing (four units into R with C1 held),
       unit current; each pump is fed by its own bias block
   * - vmid_load
     - source and sink limits of the vmid amplifier (load at which vmid moves
       by 10%) and its output resistance
   * - bands_mid, bands_swing
     - every band at vmid, then the bands within 1.5 steps of 3.904 to
       4.096 GHz at both ends of the forced swing (running cores, 14 ns)
   * - small_signal, holds
     - R, C1 and the filter's own C2 from its admittance; hold resistance
   * - pfd
     - reference edge to the rise of UP
   * - loads
     - at vmid: the oscillator port fitted as a branch with a direct
       capacitance, the transfer from vctrl to the varactors' node (the lag),
       and the pump, the enabled monitor buffer and the top's wire as one
       capacitance
   * - port
     - the port's capacitance on a running oscillator, from three cores with
       vctrl stepped by -20, 0 and +20 mV
   * - cosim
     - cold start of the logic in Icarus around the event-level loop at the
       measured parameter set, at 122, 125 and 128 MHz
   * - local, pump
     - oscillator gain ±50 mV about the lock point, and the mean of the UP
       and DN currents at the trim code and lock point
   * - pump_gain
     - the pump's gain: the slope of its charge per reference cycle between
       feedback edges 100 ps late and 100 ps early, detector and pump on
       transistors fed by a bias block, the pump driving R, C1, C2 and the
       port as measured here from the lock point, in the second cycle

The running oscillator adds varactor charge that the operating point does
not show, and it is placed behind the port's resistor. The trim is the
logic's rule, round(Ctrim/Δ), with Δ counted from the
transistors' frequencies at the ends of the forced swing; where the
quotient exceeds 63 or Δ is under 8 the logic fails calibration and the
bench stops. The cold start
gives the band and the lock time. A start that never locks is printed as
the whole cold start it was given, which the specification's limit refuses.
``--write-case`` writes the parameter set to tests/cases/corner_CORNER.toml
for the logic bench.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - bw_mhz
     - bandwidth at 122, 125 and 128 MHz, the one farthest from 4 MHz
   * - pm_deg
     - least phase margin at the three reference frequencies
   * - peaking_db
     - largest closed-loop peaking at the three reference frequencies
   * - lock_us
     - longest cold start at the three reference frequencies
   * - delta, trim
     - gain count and trim code at 125 MHz
   * - vctrl_low_margin_v, vctrl_high_margin_v
     - least distance of the lock point from each end of the control window
   * - force_up_ua, force_dn_ua
     - the four force units' current, from the forced swing over R and the hold
   * - hold_from_rail_us
     - longer hold_time from either rail

Results
-------

Each column is one run of ``python3 benches/model.py --corner C
--write-case`` on the schematic (transistor blocks with junction areas and
estimated wire loads, nothing drawn), with the monitor buffer enabled on
vctrl, Ctrim 990, every block fed from its own bias block and the pump's
gain taken into the loop's network. bw_mhz is the figure farthest from
4 MHz and pm_deg the least over 122, 125 and 128 MHz. The README's table
holds the CI run's figures. At fast the transistor detector and pump move
the loop faster than the model does, as the pending rows model_settling and
model_overshoot show, so bw_mhz at fast understates the loop's own
bandwidth.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - cold
     - fast
   * - bw_mhz
     - 3 to 5
     - 3.93
     - 3.56
     - 4.38
     - 4.27
   * - pm_deg
     - at least 55
     - 59.3
     - 58.3
     - 58.5
     - 59.2
   * - peaking_db
     -
     - 1.50
     - 1.30
     - 1.25
     - 1.88
   * - lock_us
     - at most 20
     - 17.77
     - 18.19
     - 17.74
     - 17.74
   * - delta, trim at 125 MHz
     -
     - 34, 29
     - 34, 29
     - 37, 27
     - 32, 31
   * - pump gain into the network and static current at 125 MHz (µA)
     -
     - 240, 229
     - 190, 182
     - 204, 185
     - 324, 308
   * - vctrl_low_margin_v
     -
     - 0.36
     - 0.29
     - 0.32
     - 0.35
   * - vctrl_high_margin_v
     -
     - 0.27
     - 0.28
     - 0.34
     - 0.49

Jitter estimate
---------------

At tt the phase-noise bench (benches/pn.py) estimates the output's random
jitter from 10 kHz to 62.5 MHz (row integrated_jitter), so the model bench
stays short for the planted fault that reruns it. ngspice has no periodic
noise analysis, so every source is an estimate from .noise at operating
points and, for the oscillator, from its impulse sensitivity function.
Each source passes through its own transfer of the sampled loop at
125 MHz, which the phase-noise bench measures itself through the model
bench's functions: the gain test, the band nearest 4.0 GHz, the trim the
logic sets there, the lock point, the varactor network, the pump's pulsed
gain and the detector delay. The row is held at tt only, where the bench runs.

.. list-table::
   :header-rows: 1

   * - Source
     - Noise
     - Transfer to the output edge
   * - reference
     - a -150 dBc/Hz floor at 125 MHz, listed apart from the IP's own noise
     - H, so N² H² in phase
   * - pfd, divider
     - edge jitter of each stage from the rising reference input to upb and
       from fb to dn, and from the CML ÷2 to fb
     - H, referred to the reference input
   * - pump
     - output noise current with both steering switches on, over the on-time
     - H·Tref/Icp
   * - filter
     - short-circuit noise current of the filter at vctrl, holds open, turned
       into a voltage in series with R through R + 1/(sC1)
     - the continuous path from that voltage to the phase, times 1 - H
   * - vco
     - free-running L(f) by source from the phase-noise bench
     - 1 - H

The tank buffer is common to clk_out and fb and is counted with the
oscillator. The pulse's end is set by the common reset and moves UP and DN
alike, so only the rising edges are counted.

The pump's density is taken at its lock voltage and trim. Its window of
duty d = ton/Tref folds the spectrum about every harmonic of the
reference, which gives d² S(f) plus (d - d²) times the density above the
reference frequency. White noise therefore scales by d and noise slower
than the pulse by d². The on-time is the overlap of UP (upb low) and DN
in the detector run with aligned inputs.

Each logic or current-mode stage on an edge's path is frozen at the
instant its output crosses the middle of its swing (a pair at its
crossing). The transient gives every gate, port and output voltage at
that instant. A copy of the cell's devices has those nodes held by
sources, stack nodes left to the operating point, and the output held by
a source whose current is read through a noiseless current-controlled
source. Its operating-point current I is the stage's charging current,
and .noise gives the noise current S into the output. The white part of S
(its value at 1 GHz) gathered over the edge's window Δt, from a tenth of
the swing to the crossing, moves the crossing by σ² = S·Δt/(2I²). One
edge a period spreads 2σ²/fref over the half band, and the excess of S at
low offsets moves every edge alike by (Δt/I)² times that excess.

.. list-table:: Printed figures (tt only)
   :header-rows: 1

   * - Figure
     - Meaning
   * - jitter_ps
     - total rms jitter of every source, reference included, estimate
   * - jitter_reference_ps, jitter_pfd_ps, jitter_divider_ps,
       jitter_pump_ps, jitter_filter_ps, jitter_vco_ps
     - each source's own rms jitter over the same band, estimate
   * - pn_out_1mhz_dbc
     - total output phase noise at 1 MHz in lock
   * - pump_on_ps
     - overlap of UP and DN in lock
   * - pfd_reference_edge_fs, pfd_feedback_edge_fs, divider_edge_fs
     - white rms jitter of one edge along each path

The figures below are one run of the model bench at tt, made before the
estimate moved to the phase-noise bench (``python3 benches/model.py
--corner tt --plot doc/plots/phase_noise_tt.png``, model, estimate). Its
blocks were schematic transistors except the CML ÷2, which was its
extracted netlist. The phase-noise bench on this tree, with both drawn
cells extracted and the VCO's tail gate filtered, gives 0.259 ps in total,
0.094 ps of it from the VCO (``make noise``, 528 s of one core).

.. list-table::
   :header-rows: 1

   * - Source
     - rms jitter (ps)
   * - reference
     - 0.130
   * - pfd
     - 0.113
   * - divider
     - 0.078
   * - pump
     - 0.123
   * - filter
     - 0.081
   * - vco
     - 1.060
   * - total (jitter_ps), limit 1.5
     - 1.087

In that run the oscillator dominated. Its free-running estimate was about
-92 dBc/Hz at 1 MHz, mostly flicker noise of the bias and the tail mirror,
which the loop leaves in from about 1 to 4 MHz, where the total peaked at
-99 dBc/Hz. With the tail gate filtered the oscillator reads -113.4 dBc/Hz
at 1 MHz, and the total in lock is -112.5 dBc/Hz there.
The pump's on-time in lock is 135 ps. One edge carries 0.30 ps (reference
path to upb), 0.16 ps (fb to dn) and 0.26 ps (divider) of white jitter.

``make noise`` runs the bench at tt and plots the output phase noise by
source with the total in lock and the free-running oscillator
(doc/plots/phase_noise_tt.png).

Planted fault
-------------

The fault fault_circuit_model (tests/faults/filter_resistor_width.patch)
draws R at the kit's minimum width of 0.35 µm, which gives 50.7 kΩ at tt.
The gain test sees the larger swing (Δ of 62 at tt) and the trim halves the
pump current, so the bandwidth only rises to 5.12 MHz at tt. The zero and
the C2 pole move, and the phase margin falls to 27.0° at tt, 24.4° at slow,
26.1° at cold and 30.6° at fast, so phase_margin catches it at every
corner. Each figure is one run of the model bench on a patched copy, made
while the model still took the static pump current.
