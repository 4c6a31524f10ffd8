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

CML tails from the constant-gm cell
   The constant-gm outputs follow mobility and gave 66 µA at ss, 1.71 V and
   -40 °C, where the first transistor loop lost clk_out. The four CML outputs
   now come from a V/R reference, (vdd/4)/Rcml with Rcml an 18 kΩ
   res_high_po, so every CML swing is a fixed share of vdd. The bias bench
   reads 100.8 µA at tt, 85.1 µA at cold, 80.2 µA at slow and 127.1 µA at fast.

CML reference slew after enable
   The first V/R loop drove the mirror gates (about 6 pF) from an amplifier
   with one 6.25 µA tail, and the CML currents took 0.44 µs at tt and
   0.76 µs at cold to come within 2% of their final value after en rose. The
   amplifier now drives a follower into Rcml and the mirror gate sits on a
   diode, which brought the same figure to 50 to 105 ns.

vmid settling after enable
   One 6.25 µA unit into an 8 pF Miller capacitor slewed at about 0.8 V/µs.
   With the C1 node and vctrl held, vmid took 1.25 µs at tt to settle within
   1% after en rose, and had not settled 2 µs after en at cold. The first
   stage now runs on four units through 8 kΩ of source degeneration into
   3 pF, which slews four times faster at about the old bandwidth. The
   degeneration doubled the output resistance to 30 to 60 Ω. Load devices of
   L 2 µm instead of 1 µm brought it back to 15 to 30 Ω.

Ringing of mirror currents in the start-up runs
   The bias bench read a restart time of 0.94 µs at cold, where the mirror
   currents were steady. The trapezoidal method left a point-to-point
   oscillation of ±5 µA on the sensed currents after the en steps. The
   start-up runs use gear integration.

Filter
------

Hold switch resistance
   The first hold_c1 switch had 108 Ω at tt, and 125 Ω with the vmid buffer,
   because of body effect at 0.9 V. The switch was widened to an nfet_01v8_lvt
   of 100 µm and a pfet_01v8_lvt of 200 µm.

Loop model
----------

Varactor port taken as the tuning path
   The first model bench fitted the whole admittance at vctrl as one series
   R-C branch and let the oscillator follow the branch's inner node. Before
   the port RC existed the fit found the varactor gates' own 56 kΩ bias
   network, which does not tune the oscillator, and the model read a 9 ns lag
   and a margin of 50.4° at tt. The bench now measures the transfer from vctrl
   to the node that carries the varactors' sources and drains, and the model
   keeps the port's branch (a load) apart from the varactor's lag.

Filter capacitance counted twice
   The same first bench took the filter's C2 from the filter bench's loaded
   fit, which already adds 0.7 pF for the oscillator and the pump, and then
   added the measured loads again, so C2 read 1.84 pF at tt. It now takes
   the filter's own fit (0.51 pF at tt) and adds each measured load once.

Bandwidth and margin at slow with the pulsed pump gain
   Once the model took the pump's gain from pulsed charge per cycle instead
   of the static current, the model bench at slow read 5.67 MHz and 52.5° at
   128 MHz (python3 benches/model.py --corner slow, schematic), against 5 MHz
   and 55°. At slow the pulsed gain is 278 µA at trim 31, 1.43 times the
   static 194 µA, against 1.14 times at tt (4.54 MHz and 58.5°), 1.37 at
   cold (5.72 MHz) and 0.91 at fast (3.35 MHz). The gain
   test counts K·Iunit·R through the static force cells, so the trim cannot
   see the switching charge. At the slow figures the model gives 4.95 MHz
   and 54.9° with 15% less pump current and 4.43 MHz and 56.4° with 25% less,
   while a C1 40% larger adds only 1.3°. The spread of the pulsed to static
   ratio over the corners is wider than the bandwidth's tolerance, so no
   Ctrim fits every corner. The cause was the deck, not the pump (Pump gain
   from an ideal unit current, below).

Ctrim for the pulsed pump gain
   With the pulsed gain 1.14 to 1.43 times the static current (the entry
   above), Ctrim was lowered from 1056 to 800, which gives trim 22 to 25.
   On the cascoded pump the model bench then read 3.29, 4.63, 4.49 and
   2.63 MHz at tt, slow, cold and fast, with at least 55.9° (python3
   benches/model.py --corner C, schematic, before the NMOS steering pair was
   resized). Fast stayed under 3 MHz, because the deck's pump then ran from
   an ideal unit current (next entry).

Pump gain from an ideal unit current
   The two entries above rest on a deck fault. The detector case that the
   model bench's pump-gain and delay decks share fed the pump an ideal
   31.25 µA unit, while the static currents and the top take the unit from
   tacsyn_bias, which moves with the corner. So the pulsed gain read about
   220 µA at every corner (trim 24, vctrl at vmid: 220.1, 219.5, 226.1 and
   220.9 µA at tt, slow, cold and fast) while the static current read 190.6,
   151.4, 165.0 and 239.6 µA. Fed from its own bias block, the pump's pulsed
   gain read 221.4, 173.6, 196.2 and 278.0 µA, 1.15 to 1.19 times the static
   current at every corner (standalone runs of the pump-gain deck, schematic),
   so the trim that the gain test sets follows it. With that deck the model
   bench read 3.31, 3.36, 3.49 and 3.26 MHz and at least 58.2° at Ctrim 800
   (python3 benches/model.py --corner C, schematic), and at Ctrim 900 3.70,
   3.74, 3.76 and 3.61 MHz. The pump's gain then went into the loop's own
   network (Model against the transistor loop, attempt 5), which took tt to
   3.37 MHz and fast to 3.31 MHz, so Ctrim is now 990. The pump bench and
   the oscillator bench now feed their blocks from tacsyn_bias as well.

vmid load sweep
   A load sweep of ±1 mA on vmid, run in the deck of the gain test, took four
   minutes at tt because each step solved both pumps and filters again. It is
   now a deck of its own with one bias block and ±300 µA, in 2 s.

Jitter estimate
---------------

Noise run without an input
   The first pump noise deck named its sense source as the noise input
   without an ac value. ngspice ran the operating point, skipped the noise
   analysis without an error line and wrote no spectrum. The sense source
   now carries ac 1, and a missing spectrum file fails the bench.

Pump noise scaled by the plain duty
   The pump's noise current with both switches on, times ton/Tref, gave
   jitter_pump_ps 0.416 at tt (model bench, schematic, on-time 135 ps). Its
   density is flat near 40 pA/√Hz from 0.3 to 10 MHz and falls to 10 pA/√Hz
   at 1 GHz, so most of it is bias and mirror noise far slower than the
   pulse. Slow noise flows through each pulse as a steady current and
   scales by d², not d. The window's harmonics now fold the spectrum
   (d² S(f) plus (d - d²) times the density above the reference
   frequency), which gave 0.123 ps in the same run.

Oscillator noise on the extracted buffer
   With the drawn VCO buffer's extracted netlist (make noise after make
   extract), the phase-noise bench stopped because it copies a named device
   of the buffer's schematic, which the extraction renames. The model bench
   then exited 1 at tt, and signoff dropped every figure, so loop_bandwidth,
   phase_margin and cold_start_lock went unmeasured with integrated_jitter
   (signoff sim of the model bench at tt). A failed estimate now prints a
   note and no jitter figure, so integrated_jitter fails as unmeasured and
   the other rows are judged. The phase-noise bench now takes the buffer's
   mirror diode from the buffer's schematic, which holds the same device,
   and reads -91.84 dBc/Hz at 1 MHz on the extracted buffer (signoff sim of
   the pn bench at tt). The figures of the model description come from a
   run with the buffer's schematic.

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

Oscillator tail from the constant-gm cell
   Until the oscillator bench fed its core from tacsyn_bias it used an ideal
   100 µA, while the top fed the core from a constant-gm copy that gives
   66 µA at ss, 1.71 V and -40 °C and about 100 µA at 125 °C. Fed from the
   bias block, the bench at cold read a drift of 59.9 MHz against 25 MHz
   and its bands 40 to 50 MHz higher, since each 1% less tail current
   raises a band by about 1.2 MHz (python3 benches/vco.py --corner cold,
   schematic). The core now takes a fifth copy of the CML tails' V/R
   reference, which moves about 6% over temperature; the same run then read
   22.1 MHz.

Supply pushing
   In band 2 at 0.75 V at cold the ripple pushing at 125 MHz was 183 MHz/V
   with the port filter capacitor to vss and the ladder taps undecoupled, a
   sideband of -42.7 dBc for 10 mV of ripple. At 125 MHz the varactor gates
   follow the tank's common mode, which the coil's centre tap holds at vdd.
   Decoupling the ladder taps to vss gave 168 MHz/V (-43.4 dBc), the port
   filter capacitor to vdd 146 MHz/V (-44.7 dBc), and both 122 MHz/V
   (-46.2 dBc). Both are kept, and the bench reads -46.2, -48.5, -44.7 and
   -44.8 dBc at tt, slow, cold and fast.

Tail filter capacitor on an NMOS channel
   The first filter capacitor was an nfet_01v8_lvt of 3200 µm² with its
   source, drain and body on vss. An AC run of that device alone at tt and
   0.7 V read 0.11 pF at 100 kHz where its oxide holds 26 pF. It is
   now a pfet_01v8 in accumulation, its n-well, source and drain on vss,
   which reads 24.6 pF at 0.7 V and 22 to 26 pF from 0.3 to 1.2 V at tt,
   cold and fast.

Tail filter released before the bias settled
   With a release delay of 0.3 µs after en, a transient of the bias block,
   core, coil and buffer from 0 V at slow (schematic, a deck outside the
   benches) left the tail gate 1.3 mV under ib, because ib was still rising
   when the bypass opened. That is 80 µA of tail current, about 2 MHz,
   which the filter would hold for 100 µs. The delay resistor was doubled.
   The release now comes about 0.55 µs after en at tt and 0.6 µs at slow,
   and the same deck leaves the gate within 0.1 mV of ib at slow.

Open bypass in the short benches
   With en high the bypass opens at the operating point, and the swing's
   start raises the tail's mean voltage, which xmtail's gate-drain
   capacitance couples onto the filtered gate. The filter holds that step
   for 100 µs, so each core kept a tail current set by its own start. In
   the pn bench (standalone, tt, schematic) a 100 µA dc current into src_p
   then moved the core by 10.7 MHz against 1.6 MHz before, and the bench
   stopped with "edges do not follow the reference". The oscillator, pn,
   spur and model benches now hold en low on the core, which keeps the gate
   on ib as the settled filter holds it. The pn bench takes the filter's
   noise with the bypass open, and the power-up run drives en as the top
   does.

Shared bias block with the 1:10 tail mirror
   The oscillator bench fed a second core from ib_cml1 of the first core's
   bias block. With the tail reference at 500 µA that core took a fifth of
   its current, and the pn bench stopped with "the tuning curve does not
   rise" (standalone, tt, schematic). Every core now has its own bias
   block, which raised the vco bench from 277 s to 412 s of one core at tt.

MOS capacitors taken for varactors
   The model, spur and pn benches find the varactor node as the one that
   carries both drain and source of a MOS device in the core. The filter
   and delay capacitors have theirs on vss, and the pn bench stopped with
   "varactors sit on ['vss', 'vtune'], expected one node" (standalone, tt,
   schematic). A MOS device with its channel on a rail is no longer taken
   for a varactor.

Tail device at l = 2 with the old width over length
   The first 1:10 mirror kept the 1:50 mirror's w/l of 1600 at l = 2
   (xmtail 3200 µm). The latched start-up margin fell from 1.465 to 1.440
   at tt (vco bench, standalone, schematic). With the old drain junction
   areas on the same device it read 1.464, and a smaller blocking capacitor
   changed nothing, so the larger drain junction was the cause. xmtail is
   now 1200/2 µm (xmref 120/2 µm), which reads 1.486 at tt and 1.079 at slow
   against 1.465 and 1.071 before, and 0.8 dB less of its own noise at
   1 MHz, since its gm is lower.

DC supply pushing
   In the review run at tt a 50 mV step of the supply moved the locked VCO by
   about 11 MHz, about 220 MHz/V. A transient of band 8 at 0.9 V at tt with
   each bias path on a supply of its own (schematic) gave -117.5 MHz/V
   through the varactor ladder from vdd, -74.8 MHz/V through the bias block's
   vdd/4 tail reference, -23.6 MHz/V through the core and coil and
   +4.6 MHz/V through the open plates' bias. The tail now takes vbn over
   rvco and the ladder a copy of that current, so neither follows vdd, and
   the vco bench, with the bias block and buffer on the core's supply, reads
   60.8 MHz/V at slow and 73.0 MHz/V at fast (python3 benches/vco.py, schematic).

Ladder current mirror
   The taps' copy of the tail reference first came through one sink device
   of xmref's length and a PMOS mirror of 8 µm by 2 µm. The taps then moved
   4.3% for 0.1 V of supply at tt (operating point, schematic), mostly
   because the mirror's output device works 0.3 V under vdd at the top of
   the ladder. Two stacked sink devices and a mirror of 96 µm by 4 µm bring
   this to about 1.5%.

Supply sideband through the tail reference
   The first tail reference that does not follow vdd drove xoutvco's gate
   from a Miller-compensated amplifier. At 125 MHz that gate no longer
   followed vdd, so supply ripple reached the tail as gate-source voltage,
   and with the bias block rippled along with the core the sideband read
   -39.6 dBc at fast against -42 dBc (python3 benches/vco.py --corner fast,
   schematic). vco_gate is now a diode node whose current the amplifier
   sets through a sink, and the same run read -43.4 dBc. With the gate
   resistors later doubled it reads -42.7 dBc.

Open bank plates at vdd
   The open plates were pulled to vdd through the inverted bit, and an open
   plate swings about 0.95 V either side of its bias at fast, so the open
   switches saw up to 2.84 V from gate to drain (vco bench at fast, CI run,
   schematic), against the 1.95 V to which the kit models its 1.8 V
   devices. The inverted bit's high level is now the ladder's lowest tap,
   about 0.75 V.

Closed bank plates at 0 V
   With the open plates moved, a closed plate at 0 V dipped to -0.14 V while
   its switch's gate sat at vdd, 2.03 V from gate to drain in band 1 at fast
   (python3 benches/vco.py --corner fast, schematic). A low level of 0.2 V
   from the ladder gave 1.83 V there but lowered the latched start-up
   margin at slow from 1.073 to 1.058, because the closed switches lose
   0.2 V of gate drive. The low level is now vlad_bank, about 0.12 V, and
   the bank reads at most 1.91 V at fast.

Gate oxide of the gm-enhanced pair
   With the tail on vbn over rvco (121 µA at fast against 127 µA before),
   xm3 still saw 2.11 V from gate to source in band 1 at the top of the
   window at fast (python3 benches/vco.py --corner fast, schematic), because
   the upper bands have the least tank capacitance and the most loss
   resistance. These attempts followed, at fast unless named.

   - With bit 3 clear a fifth of the reference went to a switched device
     beside xmref, with a matching switched device in the ladder's mirror.
     The core read 1.89 V, but the drift at slow, in band 3 at 0.758 V, rose
     from 13.4 to 35.5 MHz against 25 MHz, since the core runs there with
     the smaller swing. It was not kept.
   - A clamp of three diode-connected nfet_01v8 devices each way across the
     tank lowered band 0 only from 2.16 to 2.15 V, because body effect
     raises the upper devices' threshold.
   - The same clamp of pfet_01v8_lvt devices, each n-well on its own
     source, gave 2.12 V at 8 µm, 2.02 V at 32 µm and 1.97 V at 64 µm in
     band 0. At 96 µm, with the centring capacitor cut from 281 to 205 fF
     for the clamp's own capacitance, the bench reads 1.93 V. This is kept.

Start-up margin at slow
   The swing clamp lowered the latched start-up margin of band 15 at slow
   by 1.7% and the closed plates' 0.12 V bias by 2.2%, to 1.049 against
   1.071 before (python3 benches/vco.py --corner slow, schematic). The clamp
   carries no current at the operating point, but its devices' capacitance
   sits behind their channel and gate resistance. Gate resistors of 18 kohm
   instead of 9 kohm load the tank half as much and bring the bench to
   1.068, still 0.003 under the earlier figure and short of the 1.5 aimed
   at.

Varactor bias noise
   The varactor group read -116.4 dBc/Hz at 1 MHz in the pn bench at tt with
   the ladder from vdd and 9 kohm gate resistors. With the taps filtered at
   80 kHz behind 500 kohm and 4 pF, and the gate resistors at 18 kohm, it
   reads -114.0 dBc/Hz (python3 benches/pn.py --corner tt, schematic, an
   estimate). The group holds the gate resistors, whose thermal noise
   reaches the gates unfiltered at 1 MHz and rose by 3 dB with their value,
   and the bench does not separate them from the taps. The oscillator reads
   -92.45 dBc/Hz at 1 MHz and the loop 1.073 ps of integrated jitter in the
   same run. The bench does not count the swing clamp's noise.

Tail reference too slow for the power-up
   With the tail filter and the supply-independent tail reference (vbn over
   rvco) together, the power-up from 0 V at slow failed: ib_vco stayed near
   0 V until about 0.45 µs after en, and before that the CML divide-by-2 ran
   on its own and put a few mV at 4.8 GHz on the tank, whose crossings the
   bench counted as 32 cycles in each feedback cycle (python3
   benches/startup.py --corner slow, schematic). The reference's amplifier
   slews its 3 pF compensation capacitor with about 7 µA, because its
   15 kΩ degeneration starves the tail while all current is on one side,
   and its diode node now carries nineteen units of xoutvco. A 1 pF
   capacitor with a doubled tail and a four times wider sink started the
   tail 120 ns after en; 0.3 pF with 7.5 kΩ degeneration started it in
   50 ns but rang and settled with vco_ref at 1.41 V against 0.79 V, a
   second operating point; 0.5 pF started it in 70 ns and rang with a 40 ns
   period (copies of the power-up deck, slow, 200 to 240 ns). None was
   kept. The power-up is now judged up to 0.95 µs after en, so that a start
   within the 0.8 µs of the enable step is measured, and the tank's
   crossings count only from the first cycle that swings 0.1 V. The
   feedback then starts 0.44 µs after en at slow and 0.56 µs at cold
   (standalone power-up runs, schematic). A faster start of the reference
   remains to be designed.

Tap filters against the band search
   The 500 kΩ and 4 pF tap filters take about 10 µs to settle after the bias
   starts, while the logic starts its band search 104 reference cycles
   (0.83 µs) after en, so the search would read bands on moving taps. A
   transmission gate across each filter resistor now closes with the tail
   filter's bypass, whose release was moved from about 0.55 µs to about
   1.5 µs after en so that the ladder has settled first. This is reasoned,
   not simulated: no bench runs the band search on the transistor
   oscillator from power-up.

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

CML-to-CMOS at 4 GHz at cold
   With lvt nfets alone the 4 GHz path still stopped at cold: clk_out reached
   1.51 V with 14% duty from ideal 100 µA tails, because the regular-vt pfets
   had about 0.1 V of overdrive at the trip point. Three changes were tried
   with the cml2cmos bench. Lvt pfets at L 0.35 µm in every stage toggled at
   cold (42% duty) but stopped at slow, where each stage had a gain of about
   1 at 4 GHz. A preamplifier at 1.2 mA with half the load passed with ideal
   tails but not with the 85 µA of the V/R reference at cold, where clk_out
   peaked at 0.64 V. Lvt pfets in the first self-biased stage only, with the
   second stage ac coupled and self-biased too, toggle at every corner and
   crossing: duty 48.7% at tt, 51.4% at cold, 50.8% at slow and 48.0% at fast.

Divider bench operating point
   At fast the divider bench found no operating point by gmin or source
   stepping, and ngspice's transient operating point ran for over 10 minutes.
   The bench holds the CML latches, the TSPC stages and the feedback driver in
   one state through the operating point, bounds the transient operating
   point to 2 ns and fails when it starts.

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

   Fed from its own bias block at trim 29, the trim that the gain test sets
   at tt with Ctrim 990, the pump bench read 11.5, 12.8, 18.9 and 9.4 ps
   without mismatch at tt, slow, cold and fast, and 40.6 ps worst in the
   mismatch samples, cold sample 8 (CI run on a clean clone of 26af708).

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

Lock runs on a fixed step
   At a fixed 5 ps step the static phase error at vmid read -15.86 ps at
   fast, mismatch sample 1, against -15.65 ps at a fixed 1 ps step, because
   the balance of the UP and DN pulse charges follows the step at the pulse
   edges. The lock runs now take their step from the truncation error with
   trtol 0.01 and at most 100 ps between the pulses, which reads -15.67 ps,
   and end with their measured cycle. A mismatch sample takes 16 to 20 s of
   one core where it took about 33 s (standalone runs, schematic).

Window sweep of every pump state
   Every point of the window sweep needs gmin stepping, and the deck swept
   all eight pump states although only up and dn are read across the
   window. The run without mismatch spent 54 s of its 119 s there at tt. The
   sweep now holds up and dn alone (6 s), and the other states are read at
   the operating point.

Steering switch charge on the filter node
   The loop bench's ripple at vctrl (24.4 mV at tt and 27.3 mV at fast in
   the CI run of f0e0c11, VCO buffer and CML divide-by-2 extracted) comes
   from the gate charge of the steering switches on out. It was traced in a
   deck of the detector, pump, filter, monitor and the VCO's varactor port
   (core off) with ref and fb at 125 MHz, trim 29 and band 5 (standalone
   runs, schematic, tt, aligned inputs). Each candidate was disabled in
   turn:

   .. list-table::
      :header-rows: 1

      * - Case
        - Ripple above 1 GHz, mV
      * - pump as drawn
        - 17.6
      * - arrays off (trim 0), switch charge alone
        - 17.5
      * - common nodes held by 5 pF
        - 20.7
      * - dummy node held by an ideal source
        - 17.7

   With the arrays off, the PMOS switch on out carried -8 fC and the NMOS
   switch +12.5 fC through the pulse. The two do not cancel in time either.
   At the end of the pulse upb rises 541 ps after the reference edge and dn
   falls at 559 ps (18 ps later at tt, 15 ps at fast), so for that time out
   holds the PMOS switch's returned charge alone.

   Half-size switches on out and on dummy, source and drain shorted and
   gated by the complement (up on the PMOS side, dnb on the NMOS side), read
   13.1 to 18.9 mV over eight pairs of sizes. A cancelling switch's channel
   forms and vanishes at the other end of the gate swing from that of the
   switch it copies, and up and dnb move 12 to 21 ps away from upb and dn at
   the end of the pulse, so each returns its charge out of step.

   The pairs are now smaller at the same drive: the PMOS pair 8 µm by
   0.35 µm (lvt, at its shortest length) and the NMOS pair 6 µm by 0.15 µm,
   with the replica switches a quarter of each. The same deck reads 5.6 mV
   aligned and 5.1 mV at the 11.9 ps lag of zero net charge at tt, 7.6 mV at
   fast (lag 10.2 ps), and 7.4 mV at cold and 4.2 mV at slow aligned. Loading
   dn and dnb with NMOS gates (2.7 µm by 0.7 µm, source and drain on vss) up
   to the PMOS pair's gate area raised it to 6.7 mV at tt and 9.1 mV at
   fast, so the drive nets' loads now differ (2.8 µm² of gate on up and upb,
   0.9 µm² on dn and dnb).

   The loop bench then read 9.46 mV at tt, 10.2 mV at slow, 8.83 mV at
   cold and 20.5 mV at fast (Loop, Ripple at the filter node). Without mismatch the pump bench reads a static phase
   error of 14.3, 15.5, 15.2 and 12.9 ps at tt, slow, cold and fast, against
   11.3, 12.8, 18.9 and 9.3 ps before, and 33.1 ps in cold sample 8, the
   worst sample of the last CI run (40.6 ps there). The up current at the
   top of the window is 4.3% over the down current at tt (1.3% before),
   which was not traced further, and trim 63 gives 418 µA up against 439 µA
   before. The model
   bench's pulsed pump current at 125 MHz rose from 240.8 to 249.2 µA at tt
   (trim 29), which moves the bandwidth to 3.90 to 4.22 MHz over the three
   references, with a phase margin of at least 59.2°.

Spread of the static phase error
   The pump bench prints, for every mismatch sample, the delay from the
   reference to the point where up and upb cross (the UP steering pair
   moves its current there) against the delay from the feedback to the
   crossing of dn and dnb, the difference of the two steering pulses'
   widths less the input offset (the timing error), and the UP/DN current
   mismatch at vmid. `make pump-budget` fits the error at vmid to the
   timing error and the mismatch over the samples. On the detector of
   f0e0c11 at cold, trim 29, 20 samples (standalone pump bench runs,
   schematic), the error at vmid averaged -13.1 ps with a standard
   deviation of 11.6 ps, and the fit gave:

   ==========================  ===========  ======================
   Term                        Slope        Share of the variance
   ==========================  ===========  ======================
   timing error (σ 7.8 ps)     1.28 ps/ps   70%
   current mismatch (σ 2.3%)   -0.40 ps/%   -3%
   neither                                  33%
   ==========================  ===========  ======================

   The leading-edge skew alone (σ 5.4 ps) carried 54%. The static current
   mismatch explains none of the spread, so the overlap was left as it
   was (about 150 ps between the steering crossings at cold). The fit's offset at zero timing error was
   -11.4 ps, the systematic part of the next entry. The timing error
   splits along the path as below, each figure the standard deviation of
   the reference side less the feedback side over the same 20 samples at
   cold (edges read at the detector's inner nodes in the samples' own
   decks, schematic):

   ===================================  ==============  ===============
   Part of the path                     f0e0c11 (ps)    9e78113 (ps)
   ===================================  ==============  ===============
   input buffer or squarer              3.4             3.2
   flip-flop, clock to q                2.5             1.1
   q to the start of steering           3.8             0.9
   reset to the end of steering         4.5             1.8
   whole timing error                   7.8             5.0
   ===================================  ==============  ===============

   At 9e78113 the flip-flops, the reset path and the drive chains up to
   their last stage are six times as wide as at f0e0c11, and the inputs
   pass through the squarers below. Both are kept.

Break-before-make on the UP steering pair
   All four drive nets have the same final inverter (NMOS 6 µm, PMOS
   12 µm), whose edges cross at 1.1 to 1.3 V at cold. The NMOS pair then
   has both switches on at the crossing, but the PMOS pair has both off,
   so up_common charges from its source at each crossing and the charge
   of the turn-off crossing goes to the dummy side. That costs UP about
   11 ps at tt, slow and cold. Drivers that fall fast on up and upb (NMOS
   12 µm, PMOS 6 µm) and rise fast on dn and dnb (NMOS 4 µm, PMOS 14 µm)
   made both pairs cross with both switches on, and the error without
   mismatch at cold went from -7.7, -1.5 and -11.0 ps (vmid, low and high
   end) to -2.9, +3.5 and +7.4 ps (standalone pump bench, schematic). The
   loop bench at tt then read 33.2 ps for lock_typical (standalone,
   schematic, commit 9e78113). Its 34-cycle step run ends in the loop's
   undershoot, 28 ps deep for the 200 ps step, and the settled error, -5.0
   ps in the settling run, now added to it, where the old offset had
   taken part of it off. With the old final inverters back and the other
   repairs kept, the same run read 22.2 ps. The drivers stay as they were
   until the lock rows are taken from a run that has settled.

Reference edge rate
   With the reference straight onto the detector through 50 Ω at 45%
   duty, 300 ps edges (10 to 90%) moved the error at vmid by 77.3 ps from
   50 ps edges at cold (standalone pump bench, f0e0c11 detector, trim 27,
   schematic), because the input inverter's crossing lags its input ramp
   by a time that grows with the ramp. Each input now passes through a
   squarer: a resistor-loaded pair against vdd/2, whose crossing lags the
   input's by nearly one delay for either edge, then a five-transistor
   stage and three inverters. The move is now 8.4 ps at cold. Attempts
   on the squarer, each at cold (standalone runs, schematic):

   1. Regular-vt mirror in the second stage: in mismatch sample 1 the
      feedback flip-flop missed a clock edge, because b recovered only
      to 0.84 V. The mirror's drain sat below the pair's source, so the
      off side of the pair still conducted. The mirror is lvt now.
   2. Tails of W 4 µm by L 1 µm a unit and four second-stage units, with
      the flip-flops and drivers three times wider: 45.1 ps, sample 7 of
      10, standard deviation 19.5 ps and path skew 16.1 ps. The squarer
      took 400 ps, most of it on the slow node b, whose delay the tail
      currents set. The tails are W 8 µm by L 2 µm a unit now.
   3. Long tails: 29.7 ps, sample 3 of 10, standard deviation 11.0 ps,
      7.8 ps of it from the squarers. Eight second-stage units, a 6 µm
      second pair, 14 µm loads (1.3 V swing at cold), a first inverter
      after b twice as wide and the flip-flops and drivers six times wider
      than at f0e0c11 brought the standard deviation to 5.9 ps and the
      worst of 10 samples to 17.4 ps, with the drivers of the entry above.

Dummy buffer offset at the window ends
   At 9e78113 (all the repairs above, the fast-falling and fast-rising
   final inverters among them), signoff sim of the pump bench (20 samples,
   schematic, trim from the gain test's table) read 22.97 ps at tt and
   19.28 ps at fast, but 28.68 ps at slow (2 of 20 samples over 25 ps)
   and 30.6 ps at cold (1 of 20), every time sample 13 at 0.45 V. The
   timing error is down to 2.9 ps at tt and 3.5 ps at slow (σ), and at
   vmid the error's standard deviation is 5.7 to 7.0 ps, but at the low
   end it is 10 to 12 ps. The dummy buffer in the pump holds dummy 20 mV
   below out in sample 13 and 26 mV above it in sample 20 (slow, 0.45 V),
   and a 20 mV offset forced into the nominal deck moves the error at the
   low end by 10.4 ps, or 9.5 ps with the drive of f0e0c11. With the dummy
   buffer's devices three times longer and wider in a copy of the deck,
   sample 13 read -17.7 ps against -28.7 ps at slow and -20.7 ps against
   -30.6 ps at cold, and sample 20 read 19.1 ps against 23.9 ps at slow.
   With the final inverters of f0e0c11 back (this netlist), signoff sim at
   cold read 30.71 ps, again sample 13 at 0.45 V and 1 of 20 over, with a
   timing error of 5.1 ps (σ), 1.23 ps for drive_load_spe and 8.48 ps for
   reference_edge_spe (schematic). The detector can't take the dummy
   buffer's term out, so the row stays open on it.

Static phase error read before the pump settles
   The pump bench reads its error over the second reference cycle after
   the hold's release, but the dummy buffer's output and DN's common node
   keep moving under the pump pulses for about 130 ns (455.7 to 447.3 mV
   and 404.3 to 396.7 mV at slow, sample 3, 0.45 V). Run on for 20 cycles
   there, the error went from -13.2 to -17.4 ps. The bench now prints the
   change of the error into the next cycle (spe_drift_ps, 0.25 to 0.73 ps
   in standalone runs at tt, slow and cold), but still reads the second
   cycle. A settled reading needs about 15 more cycles a case or a faster
   dummy buffer, and goes with the repair of the window ends.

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

Ten-cycle run off lock
   At a 1.25 ps step the tank runs 5.4 MHz faster than at 5 ps at the same
   control voltage, so the ten-cycle run, placed from the 5 ps run's
   settled state, started about 76 ps off lock and pulled in over its ten
   cycles, and deterministic_jitter (0.55 ps in CI on 4f88673) was mostly
   that ramp. The run now measures its own frequency at 1.25 ps before the
   detector is enabled, corrects the control voltage and starts at the
   settled error. It reads 0.052 ps at tt, with the error spread over
   1.97 ps across the ten cycles (standalone run, merged cells).

Ripple at the filter node
   The row holds the filter node to 10 mV peak to peak above 1 GHz in lock
   (loop bench, schematic, standalone runs unless named). Six attempts so
   far:

   1. No port RC, the varactor channel on vctrl: 64.6 mV at tt.
   2. 1.2 kΩ and 0.4 pF to vss inside tacsyn_vco: 24.1 mV at fast and
      13.1 mV at cold, of which 6.4 mV at fast lies away from the reference
      edges. The rest is one spike about 280 ps after each reference edge,
      at the end of the pump pulses.
   3. 1.06 kΩ and 0.5 pF to vdd, ladder taps decoupled: 14.4 mV at tt and
      14.3 mV at slow, 5.2 mV away from the pump pulses at tt.
   4. The cascoded pump with matched drive: 7.3 mV at slow before the NMOS
      steering pair was resized, then 14.2 mV at slow and 20.5 mV at cold
      after it.
   5. Half-size cancelling switches beside each steering switch (Steering
      switch charge on the filter node): 13.1 to 18.9 mV at tt against
      17.6 mV without them, in the deck of the detector, pump, filter and
      varactor port (standalone runs, schematic). Not taken to the loop
      bench.
   6. Steering pairs of 8 µm by 0.35 µm (PMOS) and 6 µm by 0.15 µm (NMOS),
      a third of the former gate area: 9.46 mV at tt, 10.2 mV at slow,
      8.83 mV at cold and 20.5 mV at fast, against 24.4, 11.8, 18.4 and
      27.3 mV in the CI run of f0e0c11 (signoff sim of the loop bench, VCO
      buffer and CML divide-by-2 extracted, other blocks schematic).

   Between the pump pulses the tank's 4 GHz line alone reads 5.1 mV peak to
   peak at tt, 2.3 mV at slow and 10.1 mV at fast in those runs, so at fast
   the varactor port's ripple on vctrl is over the limit without any pump,
   and at slow the pulse alone sets the figure. Around the pulses the node
   reaches +4.9 and -4.5 mV at tt and +13.0 and -7.5 mV at fast. In those
   runs dn rises 10 ps before up at tt and 15 ps before it at fast, where
   the settled phase error is 9.4 and 10.8 ps, and out takes the DN charge
   alone for that time. The drive adds its own skew at the end of the pulse,
   where upb rises 15 to 18 ps before dn falls (Steering switch charge on the
   filter node). Smaller pairs did not help at fast in a deck with the core
   running (11.5 mV for 8 and 6 µm, 11.6 mV for 6 and 4 µm, 13.8 mV for 4 and
   3 µm). The row needs a quieter varactor port at fast, and drive edges
   that end together.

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


Model against the transistor loop
   The loop bench runs the 200 ps phase step on the whole transistor loop
   and through the model at the same corner's measured blocks, and the rows
   hold settling and overshoot to 20% of the transistors' figure. Each
   attempt below is a standalone loop bench run on the schematic, figures
   as transistors against model.

   1. Static pump current in the model, vctrl free before enable, slow:
      settling 199 against 311 ns (56.5%), overshoot 19.2 against 17.1%
      (11.0%). vctrl drifted by 10 mV in the free run as the varactor
      charge of the starting tank spread from C2 into C1, which puts a
      frequency step on top of the phase step.
   2. vctrl and the C1 node held at the preset by a bench switch until
      enable, and the preset refined once: slow 202 against 311 ns (54.1%),
      20.7 against 17.1% (17.1%); tt 164 against 340 ns (107%), 16.4 against
      17.4% (5.6%). The model's tail decays with R·C1 (about 400 ns), the
      transistors' faster, which pointed at the pump's gain.
   3. Pulsed pump gain (charge per reference cycle, see the loop model's
      entries), cascoded pump, trim 32: slow 101 against 206 ns (103%), 9.3
      against 20.1% (116%).
   4. The same at Ctrim 800, trim 24, after the NMOS steering pair was
      resized: slow 136 against 278 ns (104%), 3.3 against 17.7% (437%);
      cold 110 against 279 ns (153%), 5.9 against 16.9% (185%).

   5. Three terms measured against the tt run of attempt 4 (CI run, loop
      bench, schematic), each by a standalone deck or by reading the run's
      waves. (a) The pump's charge into the loop's own network is 0.90 of
      its charge into a held output in the first cycle and 0.91 in the
      second (trim 24, 100 ps each side): its steering pairs' common nodes
      follow the output's jump in each pulse and keep that charge. The
      network fed with the run's own UP and DN pulses at the model's pump
      gain read 1.25 to 1.34 times the run's vctrl. (b) The oscillator's
      frequency at the preset read 0.76 MHz low at enable and drifted a
      further 0.5 MHz down over the 320 ns run (tank period per reference
      cycle less the gain times the cycle's mean vctrl). (c) A 1 MΩ, 2 pF
      low-pass on the replica amplifier's input, which slows the replica
      loop about twentyfold, left the transistor step unchanged (settling
      144 ns, overshoot 0.97%, standalone loop bench at tt). With (a) and (b)
      in the model, its error follows the transistors' within 4 ps for
      18 cycles and then swings to -22 ps where the transistors turn at
      -9 ps. The model now takes the pump's gain into the network (a); the
      drift (b) and the fast tail are not modelled.

   Cause of attempts 1 to 5. The bench compared unlike measurements. The
   transistor run lasted 34 reference cycles (272 ns), shorter than the
   loop's settling time, and its settling and overshoot were taken about
   the mean of its last 16 errors, which fell in the undershoot; the
   model's came from 400 cycles about zero. Through the transistor run's
   rule the model's own response at tt read 121 ns and 1.2%, the figures
   the transistors gave. The transistor run also started while the
   oscillator drifted (next entry), which put a frequency step on the
   phase step. Of the five attempts only 5(a) found a real term, and the
   model keeps it.

   6. The settling run (the oscillator and divider fitted at the corner as
      one phase-domain stand-in, every other block on transistors, run for
      1.5 times the model's settling time plus 17 cycles) and the model run
      over the same cycles, each about its own settled value: settling
      218 against 295 ns (35%) and overshoot 13.1 against 14.3% (9.1%) at
      tt, 222 against 234 ns (5.7%) and 13.6 against 11.6% (15%) at slow,
      196 against 221 ns (13%) and 12.3 against 11.7% (5.1%) at cold, and
      248 against 322 ns (30%) and 13.7 against 17.7% (29%) at fast
      (standalone loop bench runs, VCO buffer and CML divide-by-2
      extracted). The same run at tt, at the earlier 20 ps step, with
      blocks swapped for their stand-ins locates the difference:

      .. list-table::
         :header-rows: 1

         * - On transistors
           - Settling, run against model
           - Overshoot, run against model
         * - none (all stand-ins)
           - 384 against 337 ns
           - 18.6 against 17.9%
         * - detector
           - 320 against 337 ns
           - 18.6 against 18.1%
         * - pump
           - 355 against 314 ns
           - 19.9 against 18.4%
         * - detector and pump
           - 233 against 314 ns
           - 17.4 against 18.6%
         * - detector, pump and filter
           - 216 against 295 ns
           - 12.5 against 14.3%

      With the detector alone or the pump alone on transistors the error
      follows the model's tail (-37 against -40 ps and -43 against -39 ps
      30 cycles after the step). With both, it turns back from its
      undershoot in about 20 cycles where the model takes 50 (-16 against
      -39 ps at 30 cycles), so the term lies in how the detector's drive
      meets the pump's steering switches. The pulsed charge of the two
      together is not linear in the error: 276 µA per second of error at
      -25 to -50 ps, 241 µA over ±100 ps (the model's gain) and 211 µA at
      +200 ps (standalone pump-gain deck at tt, trim 29). That curve in the
      sampled model took the largest difference from the run from 19.3 to
      14.8 ps but left the fast tail, and no linear loop fits it (a free fit
      of pump gain, R, C1 and C2 needs C2 at zero). The stand-in detector
      quantises fb to the time step (20 ps), which accounts for the
      all-stand-in row's spread. Still open at tt and fast.

Oscillator drift at the step run's enable
   The transistor step run closed its loop 40 ns after the oscillator's
   kick, while the oscillator still drifted down by about 10 kHz per ns.
   The varactor gates rectify the starting tank's swing and their bias
   taps recover over about 100 ns; the drift read -1 MHz from 20 to 156 ns
   (free run of the top at tt, schematic). The drift put about 9 ps on the
   last cycles of the 34-cycle run (the sampled model driven by the
   measured drift) and a frequency step on the phase step. Starting the
   taps and varactor gates at their running values by initial conditions
   did not help, because the tank's start kicked them again within 10 ns.
   The detector now waits until 150 ns, the control voltage is moved by the
   free run's frequency error over its last 8 ns so the closed run starts
   on the target, and the bench prints the drift over the 8 ns before
   enable: -0.02 to -0.03 MHz at every corner (standalone runs).

Settling run on a 20 ps step
   The settling run's trapezoidal integration at a 20 ps maximum step
   stopped with a time step too small on a reference edge 132 ns into the
   run at slow. Gear integration at 20 ps ran but read up to 3.4 ps from
   the trapezoidal run at 10 ps, which also ran. The run takes 10 ps.

Layout
------

The entries below are from the drawn buffer and divider, judged by the
sign-off's DRC (the kit's KLayout deck and Magic's full rules) and its LVS
match on the extracted layout.

Resistor ends taken from a joined head
   The first match of the buffer read the bias resistors short (Xrg_p 12.87
   against 19.3 µm, Xrb_top 5.85 against 11.7 µm). Each resistor is drawn
   as segments joined head to head, and the free end of the last segment was
   placed on the wrong side for odd and even counts, so a strap shorted one
   segment. The free end now follows the count of segments.

Corner cuts in the tap ring
   The ring's sides overlapped at the corners and so did their licon and
   mcon cuts (licon.1, licon.2, ct.1). The side cuts now stop 0.3 µm short
   of the corners.

Dummy gate without end cap
   A dummy finger tied upward to its pad ended flush with the diffusion on
   the other side (poly.8 in Magic). Every finger now passes the diffusion
   by 0.13 µm on both sides.

Via stacks
   Stacks drawn from right to left put their cuts outside the metal (via.4a,
   m2.4), and the 0.4 µm met3 pads of the stacks to the MIM top plates were
   under the minimum area (m3.6). Coordinates are now sorted and met3 and
   met4 pads are at least 0.5 µm square.

Tail jumper beside a mirror column
   The buffer's first tail jumpers dropped their own via1 0.08 µm from a
   mirror column's via (via.2). The jumpers now land on mirror tail columns,
   whose vias they share.

Clock-pair sources shorted to the other tail
   The divider's first match found mtail and stail joined. The clock pairs'
   source columns ran down into the mirror's buses, where they crossed the
   mirror's own drain columns of the other tail. The clock pairs now have
   their own source buses above the mirror's, joined to them by jumpers on
   mirror columns of the same tail outside each pair.

Overlapping vias on a shared source bus
   Where the track pair's source columns met the clock pair's drain columns
   on the shared mst and sst buses, two via1 cuts overlapped (via.1a). The
   track pairs were moved 0.1 µm so that those columns coincide.

Latch-up distance
   The track pairs were more than 15 µm from the tap ring (LU.2 in Magic).
   A tap strip between the two latches, tied to the ring in met3, brings
   every device within reach.

Supply strap into the ring
   When the tap ring was widened to 1 µm, the divider's load straps to the
   vdd line reached the ring's met1, and LVS found vdd shorted to vss (the
   substrate's net). The vdd line was lowered so that the straps end 0.2 µm
   inside the ring.

Benches slowed by the extracted fingers
   Magic writes every finger as its own transistor, which took the buffer
   from 4 transistor lines to 60 and the divider from 15 to 112. With
   these netlists in the loop the oscillator bench at slow ran 17 minutes
   of one core in a CI run where the schematic had taken 8, because each of
   its sixteen cores carries a buffer, and the loop bench at tt took 1386 s
   against 1090 s. tacsyn/extraction.py now merges the fingers of one gate
   between the same two nets into one device with m and mult equal to
   their count and the same junction totals on each net, which leaves 8
   and 29 transistors with their dummies, and the tacsyn configuration
   simulates that netlist.

Phase noise
-----------

The phase noise bench is an estimate from the impulse sensitivity function
and .noise at frozen phases of the cycle. On an ideal tank with one noisy
resistor it reads -121.95 dBc/Hz at 1 MHz from 5.03 GHz, 0.28 dB above
Leeson's result (the phase noise test). Figures below are from the pn
bench run by signoff sim at tt on the schematic, band 5 at vctrl 0.835 V
(4.002 GHz).

Drift after each kick
   Kicks on the tail, the source nodes and the bank plates left a phase
   that kept drifting for tens of ns, because the bank plates float on
   about 100 kΩ and the swing moves the varactor gate bias. Taking each
   kick's step as the mean phase before the next kick folded that drift
   into the steps, and Gamma's dc value read 0.44 on bank plate 2 where the
   step alone is 0.02. Each step is now read between two fitted lines at
   the kick, and Gamma's dc value comes from a dc current into the node
   against an unkicked core (0.42 on bank plate 2, 0.19 on the tail).

Bank plate injection
   100 µA into a bank plate moved it by 1.34 V, far outside a small signal.
   The plates now take 0.1 µA, which moves them by 1.2 mV.

Tail current noise
   The estimate reads -91.9 dBc/Hz at 1 MHz, 21 dB above the
   specification's -113 dBc/Hz. The tail mirror (-94.3 dBc/Hz) and the bias
   block (-95.7 dBc/Hz) set it through flicker noise near dc, and the
   varactor bias network follows at -116.3 dBc/Hz. The blocking capacitor
   keeps the mirror's noise out near twice the carrier, but the frequency
   moves with the tail current itself (Gamma's dc value 0.19 at the tail,
   about 27 MHz/mA), so noise below the offset still reaches the phase. At
   1 MHz the tail's noise is 1.0e-18 A²/Hz from the reference device xmref
   and 0.74e-18 A²/Hz from the bias block, both multiplied by the 1:50
   mirror, against 0.02e-18 A²/Hz from xmtail itself. The mirror's input
   noise must be filtered before xmtail's gate, by a filter whose own
   resistor noise (4kTR times the square of xmtail's transconductance)
   stays below it, or the mirror ratio lowered with a larger reference
   device.

   The mirror is now 1:10 at l = 2, and its gate is filtered by 2.6 MΩ and
   about 40 pF, with a bypass for start-up (VCO section above). The pn bench
   reads -113.38 dBc/Hz at 1 MHz and 0.259 ps of integrated jitter, of which
   the VCO gives 0.094 ps (standalone run at tt, schematic core, VCO buffer
   and CML ÷2 extracted). At 1 MHz the tail mirror gives -118.8 dBc/Hz,
   nearly all xmtail's own noise, the filter -130.2 dBc/Hz and the bias
   block -151.6 dBc/Hz. The varactor bias network's -116.5 dBc/Hz is now
   the largest source.

Spur bench
----------

Lock condition from short runs
   The first bench found the lag of zero net charge from two runs of one
   measured cycle each and then ran four cycles there. The longer run still
   put 0.19 fC a cycle into the filter at a 5 ps step and 0.71 fC at 20 ps,
   because the balance of the UP and DN pulse charges shifts with the cycle
   measured and with the time step. That moved the 162 µV fundamental at the
   varactor port by 2% and 26% (tt, standalone runs, schematic). The bench
   now makes two runs of equal length, one with fb
   aligned and one at the lag that the first run's charge and the static
   pump current give, and takes each complex harmonic linearly to zero
   charge between them. With second runs at 10.4 and 12.7 ps lag the
   fundamental read 161.5 and 159.8 µV.

Oscillator gain read too early after a step
   A three-level control staircase read each level 4.5 to 7 ns after its
   step and gave 175.9 MHz/V for band 5 at tt, and staircases of the end
   bands gave a gain count of 32 or 33 against the model bench's 34. The
   port's RC of 1.3 ns and a slower tail leave 2 to 3% of the step at that
   time. The gain is now read 6.5 to 8 ns after
   a single step (179.5 MHz/V), and the end bands are cores of their own
   at each end of the forced swing, which share their start drift, so the
   count reads 34 at tt.

Candidate bands at fast
   At fast, with a 15 MHz margin on the predicted reach, five bands (6 to
   10) were candidates and the bench stopped at its limit of four. Bands 6
   and 10 only just reach 4.0 GHz at the window's ends, where the varactor's
   slope is lowest. The margin is now zero, and every candidate whose
   measured lock point falls outside the window is dropped.

Cross-check against the transistor loop
   The loop bench's ten-cycle run at tt (standalone, schematic) reads
   -55.4 dBc from the output's phase at 125 MHz, against -78.8 dBc from
   this bench at the same corner. That run is not in steady lock: fb leads
   ref by 58 to 80 ps over its ten cycles and vctrl falls by 29 mV, so each
   cycle carries a DN pulse of about 17 fC. Its figure is the acquisition's
   ripple, not the spur in lock.

Lock lag on a fixed step
   At a fixed 10 ps step the lag of zero net charge read 13.52 ps at fast,
   mismatch sample 1, against 12.69 ps at a fixed 2 ps step. The
   interpolation to zero charge kept the fundamental at the varactor port
   within 0.4% (122.6 against 122.2 µV). The lock runs now take their step
   from the truncation error with trtol 0.25, which reads 12.68 ps and
   122.2 µV, and end after their measured cycles. The two runs take 10 to
   12 s of one core where they took 20 to 22 s (standalone runs, schematic).

Gain read from an unsettled staircase
   The candidate bands' staircase read its second level 2 to 9% low: on
   the same cores held at fixed voltages for 12 ns, bands 4 to 7 at tt read
   205, 231, 193 and 136 MHz/V against the staircase's 186, 214.5, 184 and
   133. The low reading also put the lock point too high and leaned the
   worst-band choice towards higher control voltages. Each candidate now
   runs 0.1 V below and above its lock guess in two decks that are the
   same but for the control voltage, so each pair is one oscillator with
   its own mismatch draw, and a pair whose gain moves by over 2% across its
   read is refused. The spur reads 0.8 to 1.5 dB higher at tt and fast for
   the same samples, and slow sample 1 moves from band 3 to band 2 (236.2
   against 237.4 MHz/V, a tie), which locks at 0.62 V with three times the
   ripple.

Logic
-----

Relock on a slipping loop
   In a held-out cocotb case of the design review, with auto_recal low and
   the loop railed 0.3% short of its target, lost was set after 5.4 µs, but
   two good 4-slot windows fit between slips, so locked was set again and
   read 1 in about two thirds of a 50 µs run while the output slipped a
   cycle every 2.7 µs. The logic bench's slow_slip_no_relock case saw the
   same relock on that detector. After a loss the detector now needs the
   running count to stay within ±1 for 16 successive slots, which a 0.3%
   offset (3.1 counts in 16 slots) never passes.

Trim clamped at a low gain
   In a held-out cocotb case of the design review, a third of the VCO gain
   gave a gain count of 11, and round(990/11) = 90 was clamped to trim 63,
   so cal_done was set and the loop locked near 2.7 MHz of bandwidth. The
   logic bench's gain_saturates_trim case saw no cal_fail on that
   sequencer. A quotient above 63 now fails calibration instead, which at
   Ctrim 990 covers every gain count of 15 or less.

Sign-off run time
-----------------

CI over 45 minutes
   .ci/run on a clean clone of 5ef159d took 3003 s on 8 cores, against 45
   minutes. Two parts left cores idle. The power-up bench's rows are the
   project's own, so signoff started its four 6-minute runs after the 160
   mismatch samples, and for the last 235 s of the rows only they ran. The
   fault on the filter resistor reran the model bench at every corner, two
   at a time, one deck after another: 568 s with 2 of 8 cores busy. The
   power-up now runs in a second ngspice beside the loop bench's first
   runs, and the model bench runs its band, gain and pump decks at once,
   each in a folder of its own.

Parallel decks on busy cores
   With four decks at once forced in the model bench (bfa3cdc), the fault's
   reruns took 178 s, but in the rows, where every core was busy, the
   bench took 390 s of CPU a corner against 250 s one deck at a time, and
   the loop bench at tt, on the critical path, stretched to 2534 s: CI took
   2736 s. The model bench now starts only as many decks as there are idle
   cores (the runnable count of /proc/loadavg), up to four, and the loop
   bench finds its band from single-core decks as the model bench does (the
   same band, gain and trim at every corner). CI on e32d38f took 2629 s.

CI over its time-outs on crowded cores
   CI on a clean clone of 04128b4, with nothing else on the machine,
   failed: the vco bench at fast passed its 40 minutes and the model bench
   at tt its 15, and the fault on the filter resistor failed for want of a
   phase margin without it. CI of 4f88673, the same circuits, had passed in
   4284 s. The benches printed about 600 CPU minutes, and the loop bench's
   power-up thread and the model bench's extra decks kept 12 to 15 ngspice
   processes on 8 cores, which made every run two to three times as long.
   Every bench now runs one ngspice at a time under the sign-off, the loop
   bench is split into loop, settling and startup, which signoff starts
   side by side, and the largest runs were made cheaper.

Decks of many oscillator cores
   A 16 ns band deck of the vco bench cost about 8 s of CPU for one core,
   58 s for four and 300 s for sixteen, with the same iterations per time
   point, and the operating point of a 16-core deck took 24 s against
   0.03 s for one core (signoff sim at tt, busy machine). The vco bench now
   runs one core a deck where each core carries its own bias block; the
   lone cores read the same frequencies to 20 kHz.

Free runs simulated twice
   The loop bench's step run re-simulated the 150 ns free run that had
   placed its reference, and the power-up ran its full 0.95 µs at 5 ps
   whatever its figures. Both now run as one ngspice session paused and
   read between stages (tacsyn/staged.py, and the pause runner in
   benches/startup.py): the step run places the reference from the free
   run it continues, and the power-up ends once fb and vmid are decided,
   0.50 to 0.70 µs after en. ngspice resets the maximum step from the tran
   line at every resume, so the power-up still steps at 5 ps while the tank
   is still, about 70% of its time points at tt.

Quiet spans stepped as finely as the edges
   The settling run stepped at 10 ps through every cycle, 96% of its time
   points at that cap, and the power-up at 5 ps while the tank was still.
   Through ngspice's shared library a run now caps its step by time
   windows and by a latch on the tank's swing (tacsyn/stepping.py). With
   windows at the rising reference edges alone, a lock-point run's charge
   a cycle moved by 0.16 fC at the falling edges, and windows at both edges
   brought it to 0.009 fC. The first such run to reach its stop failed on a
   time step too small, because ngspice's last step, aimed at the stop
   after a capped one, fell a rounding error's sliver short of it, so a
   step that would end that close to the stop now ends on it.

Stepped runs without the kit's compatibility mode
   In the first CI run with stepped runs, the power-up failed at every
   corner on models it could not read, and the settling and detector decks
   ran without the kit's compatibility mode and read other figures. The
   shared library reads the start-up file in the run's folder but not the
   one that signoff names through SPICE_USERINIT_DIR. The runner now
   executes that file's lines itself, and a log that says no compatibility
   mode was selected is refused.

Lock runs that solved their operating point from scratch
   The spur bench's second lock run solved the same operating point as the
   first by a thousand iterations of gmin stepping, and at fast (-40 C) the
   first run took 3830 iterations of source stepping, a third of the run
   (mismatch sample 1, standalone). Branching the second run from a saved
   state crashed ngspice in snload, and continuing the first run past a
   moved fb edge read 0.058 fC a cycle against 0.111 fC in a lone run,
   because vctrl sat 1.3 mV low after three cycles at -1 fC. The first run
   now starts from the bank plates' bias and the later ones from the first
   run's solution, through .nodeset, and the ten oscillator cases run in
   one ngspice session, so the kit's models load once. A sample took 74 to
   104 s at tt against 129 s (standalone, busy machine), with the same
   figures at tt and cold sample 1.

Charge read between alternating points
   At trtol 0.3 the pump bench's current into vctrl alternated by up to
   20 µA from one time point to the next in the quiet part of a cycle, a
   trapezoidal ringing on a stiff node, and the drift check's shifted
   period ended between points, so spe_drift_ps read 6.9 ps against
   -0.25 ps with a 400 ps largest step (tt without mismatch, standalone).
   Charges are now read from the running trapezoid sum, interpolated at
   the period's ends, which agreed within 0.05 ps over every step setting
   tried. trtol went from 0.1 to 0.3, 28% fewer transient iterations a
   sample, with the static phase errors within 0.13 ps. trtol 0.5 moved
   slow sample 14 by 0.27 ps, and device bypass lost the operating point
   (tt sample 1 read 65 ps), so neither was taken.

Device bypass on the transistor top
   .options bypass=1 cut 14 to 15% of a time point's CPU on the top, but the
   power-up's vmid settled 3.4% later at tt, because the bias block's slow
   devices were left stale, and in an 8 ns run of the loop top the tank's
   crossings drifted 40 fs a cycle against the run without it. Neither
   bench uses it. The power-up's cost was instead the divider's own edges
   before the tank starts, which held the step near 20 ps at ngspice's
   default trtol; trtol 20 and a 50 ps step there halved the run at tt.

Preset free run continued as the step run
   The loop bench's preset free run was kept paused and continued as the
   step run, to save about 4000 time points and an operating point a
   corner. Moving the control voltage 20 ns into the run instead of
   starting there changed the oscillator's drift at enable, and error_ps
   went from 18.20 to 18.86 ps at tt and from 24.89 to 26.68 ps at slow
   (35% of the lock_corners margin), so the step run keeps its own start.
   Its figures carry about 2 ps of sensitivity to the oscillator's start
   history.

Shorter band reads
   The vco bench's band decks, run to 9 and 8 ns instead of 12 ns, read
   halves 0.37 to 0.52 MHz apart at tt, at or over the bench's 0.5 MHz
   settle check, so the decks run to 10 ns, where bands 0, 1 and 15 read
   within 0.35 MHz of their 12 ns values. The bands now run low, mid and top
   in one deck each and step at four times the read step while they
   settle. The oxide figure at fast rose 3.1 mV, since the read now starts
   before the bank bias has fully settled.

Impulse sensitivity at 50 points a cycle
   The pn bench's ISF deck at 50 points a tank cycle took half the CPU and
   moved pn_1mhz_dbc by 0.05 dB, but the bank nodes' rms sensitivity fell
   by 17 to 23%, the fit residuals doubled and the carrier fell by 4.2 MHz,
   so the deck stays at 100 points. The dc sensitivity cores and the frozen
   detector stages now run one to a deck, which cost 1.5 to 4 times less
   than the shared decks with the same spectra.

Test tolerances below the figures' scale
   pytest.approx given only a relative tolerance keeps its absolute
   tolerance of 1e-12, so asserts on picofarads, picoseconds and
   femtocoulombs in SI units passed far from their answers: a 2 pF
   capacitance passed anywhere from 1 to 3 pF, the behavioural pump's
   sinking pulse passed with no charge at all, and the cyclostationary
   noise test passed with its two cases 5% apart. The pulse test started
   from an empty filter, where the pump stops at the window's low end, and
   now starts from vmid. The noise test's second case was a mask shifted
   by one phase, not the mirror of the first, and now is the mirror. Every
   numeric approx in tests/ now states its absolute tolerance.

Power-up at fast slower at trtol 20
   The power-up's trtol 20 and 50 ps step were chosen on runs at tt and
   cold, where the tank starts late and the coarse span before it is most
   of the run. At fast the tank starts early, so most of the run is at
   5 ps, where trtol 20 costs more than trtol 7: the standalone bench at
   fast took 793 s of CPU against 690 s for 20c96f3, with fb at 0.2870
   against 0.2865 µs and vmid unchanged (standalone runs on e816301 and
   20c96f3), and CI printed 1361 s against 1080 s. The run's trtol cannot
   be changed at a pause, because ngspice's option command sets the default
   task and resume runs the current one, so the fix waits on a runner that
   sets it when the latch fires.
