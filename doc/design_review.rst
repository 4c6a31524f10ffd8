Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a case that failed on the
plan's own numbers, the fix that the plan now carries, and the run or test
that covers it. A second reading of the plan added the cases R2-1 to R2-3.
Nothing was eased to close a finding.

Coverage is stated as it stands in this tree. "Covered in CI" means that the
named bench runs under signoff in CI and prints the figure; "by hand" means
that a block bench prints it when run with make and is not part of CI;
"waits" means that the part that carries the test is not built yet and the
case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - DR-1
     - A PFD of kit flip-flops overlaps UP and DN for its whole reset path,
       0.4 ns at tt and 0.9 ns at slow, so 5% pump mismatch gives 28 ps of
       static phase error at tt and over 50 ps at slow.
     - serious
     - Own transistor flip-flops with a reset delay, overlap 100 ps at fast
       and at most 250 ps at slow, UP/DN skew at most 8 ps, pump mismatch at
       most 3% over 20 samples.
     - pump bench (static_phase_error, 20 samples at each corner); the PFD
       block bench prints overlap and skew at each corner
     - pump bench in CI, 20 samples at each corner; open at cold (see the
       pending list)
   * - DR-2
     - Trimming the unity-gain frequency to 4 MHz gives a closed-loop
       bandwidth of 6.65 MHz once the sampling delay is counted.
     - serious
     - Bandwidth is the closed-loop -3 dB of the sampled loop. Icp 250 µA,
       K 180 MHz/V, R 11.8 kΩ, C1 25 pF, C2 1.2 pF give 4.0 MHz with 62°.
     - model bench (loop_bandwidth at 122, 125 and 128 MHz); a model test on
       a loop whose -3 dB and unity-gain frequencies differ
     - covered in CI (model bench)
   * - DR-3
     - The gain test pushes the unit current through R into the vmid ladder,
       so the count reads 38 instead of 27 and the trimmed bandwidth falls to
       2.75 MHz.
     - serious
     - vmid through a unity-gain amplifier (50 µA, under 100 Ω with the
       switch); Iunit = vmid/Rref with Rref matched to R; the test forces
       4 units.
     - filter bench prints (vctrl - vmid)/(4·Iunit·R) with C1 held, within
       2%; the model's gain-test step
     - filter bench by hand; the model bench in CI runs the gain test on the
       transistor pump, filter and bias at each corner
   * - DR-4
     - A search that keeps the last fast code ends up to a step plus a count
       from the target, which leaves vctrl below the window at 1.71 V.
     - serious
     - The search ends on the bracketing code that counted nearer; vmid at
       the window's centre; 72 MHz of reach each side at 1.71 V.
     - logic case 12 MHz above a band boundary; model cold start printing the
       lock vctrl's distance from the window's ends
     - covered in CI (logic case nearer_code; model bench prints the lock
       vctrl's margins)
   * - DR-5
     - A lock test on lone 128-cycle windows misses offsets under 32 MHz, so
       a railed loop slips while STATUS reads locked.
     - moderate
     - A running count of feedback edges minus twice the reference cycles
       across windows, lost when it leaves ±3.
     - logic cases: 0.3% offset sets lost within 10 µs; no offset never sets
       it in 100 µs
     - covered in CI (logic cases slow_slip and steady_lock)
   * - DR-6
     - The lock step was booked at 1 µs for two 1.02 µs windows, so the cold
       start ran past its budget.
     - moderate
     - 2.05 µs for lock, 1 µs for the closed-loop wait, 64-cycle windows for
       the first two search steps, 15.8 to 17.3 µs in all.
     - model bench, cold_start_lock at each corner and at 122 and 128 MHz
     - covered in CI (model bench, cold_start_lock)
   * - DR-7
     - The bandwidth budget added terms that multiply, so 128 MHz with a 5%
       high gain gives 5.21 MHz.
     - moderate
     - A product budget over 122 to 128 MHz, ratiometric Iunit·R, ±0.42 vmid
       test swing, 6-bit trim at code 32.
     - model bench, loop_bandwidth at each corner and reference frequency,
       printing the count and the trim code
     - covered in CI (model bench); loop_bandwidth open at fast
   * - DR-8
     - The CPU budget left out the fault reruns and the drawn block, and the
       transistor lock run must then run at every corner.
     - moderate
     - The loop bench runs at every corner and starts first; the model bench
       is separate.
     - the loop bench prints its run time (cpu_s); the README records CI's
       wall time
     - covered in CI
   * - R2-1
     - Writing en = 0 stops the VCO and so clk_logic before the sequencer
       sees it; the sequencer keeps its locked state and resumes it after a
       reference change with no new search.
     - serious
     - en low resets the sequencer, lock detector and feedback counters
       asynchronously, with synchronised release.
     - logic case: disable with the model's clocks really stopped, change the
       reference from 122 to 128 MHz, re-enable, expect a full cold start
     - covered in CI (logic case disable_and_reenable)
   * - R2-2
     - An automatic recalibration counts the first band while the vmid
       amplifier (50 µA into 26 pF) is still pulling vctrl back from the
       rail, which can pick a band that cannot reach the target.
     - moderate
     - A restart goes through the enable step, with both holds on for at
       least 0.8 µs before the first count.
     - model with the amplifier's current limit; logic and model cases of a
       restart from each rail
     - covered in CI (logic cases restart_from_low_rail and
       restart_from_high_rail; the model bench prints the hold time from a rail)
   * - R2-3
     - No run carries a band chosen at one temperature to the other, so a
       VCO that drifts 40 MHz over temperature passes every row and loses
       lock as the chip warms.
     - moderate
     - The VCO bench holds the band and vctrl nearest 4 GHz and reruns at
       -40 and 125 °C; the drift must stay within the 25 MHz margin.
     - vco bench, row temperature_drift at each corner
     - covered in CI

Review of the first transistor loop
-----------------------------------

The first transistor loop was reviewed from its netlists, its plots, a CI
run on a clean clone and one loop run at ss, 1.71 V and -40 °C. Each finding
below names the run that now covers it; the state is that of the CI run
recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - RV-1
     - At ss, 1.71 V and -40 °C the loop locked but clk_out stayed at ground,
       and the divider bench stopped there.
     - serious
     - The CML tails take (vdd/4)/18 kΩ from a V/R reference in the bias
       block. The output CML-to-CMOS chain has lvt PMOS devices in its first
       self-biased stage and an AC-coupled second stage. Every block bench,
       the oscillator's, detector's and pump's included, feeds its block
       from tacsyn_bias, and the oscillator's tail takes the same V/R
       reference.
     - loop bench at every corner (duty_pct, count); divider and bias
       benches in CI (divider_feedback, clk_out_swing, cml_tail_low,
       cml_tail_high)
     - covered in CI
   * - RV-2
     - The pump's UP/DN balance rested on a skewed upb driver, and 5 fF on
       one drive net moved the loop's error by 25 ps.
     - serious
     - up and dn leave the detector through four inverters, upb and dnb
       through a pass gate and three inverters, tapered alike. The current
       arrays are cascoded. The steering pairs had equal gate area until
       their gate charge was cut for the filter-node ripple, which leaves
       the NMOS pair a third of the PMOS pair's. Static phase error is taken
       at vmid and at both window ends, as a magnitude.
     - pump bench in CI: static_phase_error (20 samples at each corner) and
       drive_load_spe
     - drive_load_spe met; static_phase_error open at cold
   * - RV-3
     - vmid took 1.9 to 3 µs to settle, against the 0.8 µs enable step.
     - serious
     - The buffer's first stage runs four units through 8 kΩ degeneration
       into 3 pF.
     - bias bench (vmid_enable) and the loop bench's power-up run
       (startup_vmid) at every corner
     - covered in CI
   * - RV-4
     - No run showed the IP starting by itself.
     - serious
     - A start-up bench powers the top from 0 V with no initial condition,
       holds on and the detector off, at band 15.
     - the power-up run, which the loop bench runs beside its first runs,
       at every corner (startup_feedback, startup_vmid)
     - covered in CI
   * - RV-5
     - The varactor gates followed the supply through an undecoupled ladder,
       about -130 MHz/V of pushing.
     - serious
     - The varactor port's capacitor goes to vdd, where the tank's common
       mode sits, and every varactor tap has 4 pF to vss behind 500 kΩ.
     - vco bench: pushing, and supply_spur (10 mV at 125 MHz) at every corner
     - covered in CI
   * - RV-6
     - About 60 mV of 4 and 8 GHz ripple sat on vctrl.
     - moderate
     - 1.06 kΩ and 0.5 pF inside tacsyn_vco, a pole of 105 to 176 MHz, which
       the model carries as the port's resistance, capacitance and lag.
     - loop bench: control_ripple at every corner
     - see the pending list
   * - RV-7
     - With a dead tank the CML divider runs by itself and the search would
       count it.
     - moderate
     - Calibration fails when a count lies outside what any band can reach.
     - logic cases dead_tank_no_fb, dead_tank_divider_running,
       target_above_every_band and target_below_every_band
     - covered in CI
   * - RV-8
     - Only the pump carried mult, so other blocks drew one mismatch sample
       per instance.
     - moderate
     - mult equals m on every multiplied device.
     - the pump bench's mismatch samples
     - covered in CI
   * - RV-9
     - vctrl left the top bare, and a probe would halve C1/C2.
     - moderate
     - vctrl stays inside, observed through tacsyn_vmon, which mon_en turns
       off.
     - vmon bench rows; the model bench counts the monitor's input load
     - covered in CI
   * - RV-10
     - The tank swings about vdd, so gates in the core see more than vdd.
     - moderate
     - The vco bench prints the largest gate-source and gate-drain voltage
       at fast. With the tail on the V/R reference (127 µA at fast) the
       core's devices reach 2.13 V, the varactors 2.11 V and the open bank
       switches 2.84 V, against the 1.8 V rating.
     - vco bench at every corner (vco_oxide)
     - covered in CI (see SR-3)
   * - RV-11
     - Deterministic jitter was read on a 5 ps step.
     - moderate
     - Ten reference cycles started in lock at a 1.25 ps step.
     - loop bench at tt (deterministic_jitter)
     - covered in CI; until the loop bench was split the run started about
       76 ps off lock, because the tank runs 5.4 MHz faster at 1.25 ps than
       at 5 ps, and now starts at the settled error on its own frequency
       (failure log, section Loop)

Review of the calibrated loop
-----------------------------

The logic, the model, the drawn cells and the noise and spur benches were
read against the plan, CI was run on a clean clone, the pump bench's
mismatch samples were read one by one, and held-out cases were run on the
transistor loop and around the logic. SR-2, SR-3, SR-6, SR-10 and SR-11 are
taken up by the circuit repairs of the VCO core, the bank, the detector and
the pump; the rows they still miss stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - SR-1
     - The model rows compared a 34-cycle transistor run, taken about the
       mean of its last 16 errors in the undershoot, with 400 model cycles
       taken about zero.
     - serious
     - The settling run of the specification: the oscillator and divider
       fitted at the corner as one phase-domain stand-in, every other block
       on transistors, run for 1.5 times the model's settling time plus 17
       cycles and then through a reference move to 125.5 MHz. The run and
       the model go through the same functions about their own settled
       values, and a response still drifting over its last 16 errors is
       refused. The transistor step run closes its loop at 150 ns, on the
       target frequency, and is traced against the model.
     - loop bench (model_settling, model_overshoot, model_trace) at every
       corner; unit tests of the model against itself through the bench's
       rule (0%) and of a response cut short of settling (refused)
     - met at tt, slow and cold (CI on 4f88673: 11.5, 5.6 and 8.0% for
       settling); open at fast, where the detector and pump together return
       the loop from its undershoot faster than the model (failure log,
       attempt 6)
   * - SR-2
     - VCO phase noise is -91.8 dBc/Hz at 1 MHz, 21 dB over the stretch
       row, from the tail mirror's and the bias block's flicker noise.
     - serious
     - Low-pass the tail mirror's gate well below 1 MHz with a start-up
       bypass, a larger reference device, filtered varactor taps.
     - pn bench (vco_phase_noise, integrated_jitter with the noise by
       source)
     - -112.47 dBc/Hz at 1 MHz and 0.259 ps at tt (pn bench standalone on
       the merged core, schematic), 0.5 dB over the stretch row; the tail
       mirror is filtered at 1.5 kHz, and the varactor network (-117.6),
       the bank (-118.9) and the tail device itself (-118.3) now set it
   * - SR-3
     - At fast the open bank switches see 2.84 V gate to drain, the
       varactors 2.11 V and the core's pair 2.13 V, against 1.8 V devices.
     - serious
     - Bias the open plates and size the swing so no thin-oxide device
       exceeds its rating at any corner.
     - vco bench, a project row on the largest gate-oxide voltage
       (vco_oxide, at most 1.95 V at every corner)
     - met in CI on 4f88673: 1.790, 1.689, 1.691 and 1.894 V at tt, slow,
       cold and fast
   * - SR-4
     - With auto_recal low and the loop railed 0.3% short, locked was set
       again after each loss and read 1 in two thirds of a 50 µs run.
     - serious
     - After a loss, relock needs the running count within ±1 over 16
       successive slots.
     - logic bench, slow_slip_no_relock (locked low for 50 µs) and
       relock_after_slip
     - covered in CI; both pass
   * - SR-5
     - At a third of the VCO gain the trim clamped to 63 and the loop locked
       near 2.7 MHz with cal_done set.
     - moderate
     - Calibration fails whenever round(Ctrim/Δ) exceeds 63.
     - logic bench, gain_saturates_trim (cal_fail set)
     - covered in CI; passes
   * - SR-6
     - The static phase error's spread is path skew of minimum-size detector
       and driver devices, not current mismatch.
     - serious
     - Larger matched devices, the systematic offset removed by
       construction, a mismatch budget by block.
     - pump bench (static_phase_error, 20 samples at every corner)
     - open: with the squared, six-times-wider detector CI on 4f88673 reads
       21.3, 31.5, 22.9 and 17.8 ps at tt, slow, cold and fast, against
       40.6 ps; the budget in the failure log puts the rest on the pump's
       dummy buffer
   * - SR-7
     - CI took 3577 s, and 400 CPU minutes in a review run, with the
       mismatch samples ahead of the loop bench.
     - moderate
     - The lock lists the loop rows first and the samples last, the jitter
       estimate moved to the pn bench, the largest benches cheaper with
       every sample, corner and band kept, every bench's minutes at least
       twice its CPU time.
     - CI's wall and CPU time in the README
     - CI on f0e0c11 took 2503 s; after the circuit repairs CI on 4f88673
       took 4284 s and 546 CPU minutes, over 45 minutes, which stands in
       signoff/pending (README, sign-off section)
   * - SR-8
     - The cold-start table of the logic manual came from Ctrim 1050 and
       older parameter sets.
     - moderate
     - The table is generated by doc/cold_start_table.py from the committed
       logic and parameter sets.
     - tests/test_cold_start_table.py, which checks every printed trim
       against round(Ctrim/Δ)
     - covered by make test
   * - SR-9
     - The README's results table started 3,840 characters in.
     - moderate
     - One paragraph, the diagram, then the table; notes follow it.
     - the README
     - done
   * - SR-10
     - With 300 ps reference edges the lock point moved by 54 ps.
     - moderate
     - Square the reference at the detector's input with the same stage on
       the feedback side.
     - pump bench, a project row on the change from 50 to 300 ps edges
     - met with input squarers on both inputs: 6.4, 12.4, 8.7 and 4.7 ps at
       tt, slow, cold and fast (CI on 4f88673)
   * - SR-11
     - A 50 mV supply step moved the VCO by 11 MHz, about 220 MHz/V of
       pushing.
     - moderate
     - Bias the taps, the open plates and the tail from sources that do not
       follow vdd; ripple the bias block's supply in the supply-spur bench.
     - vco bench, a project row on DC pushing (dc_pushing, at most
       100 MHz/V at every corner)
     - met in CI on 4f88673: 70.4, 68.7, 71.3 and 83.3 MHz/V at tt, slow,
       cold and fast

Review of the repaired circuits
-------------------------------

The oscillator, detector and pump repairs were read against the plan, CI was
run on a clean clone of 04128b4, and held-out cases were run: another draw of
pump samples, the oscillator at slow with the coil's Q at 8, the oscillator
and bias block from en rising until the varactor taps settle, and a part of
the step run on the KLU solver. RC-6, RC-10 and RC-11 are taken up by the
work on the sign-off's run time; the others wait for the oscillator start-up
and the static phase error work and stand in signoff/pending where a row
carries them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - RC-1
     - The band search starts 0.83 µs after en while the varactor taps are
       still charging, so the first search window reads up to 47.6 MHz
       high at fast.
     - serious
     - Charge the ladder and taps fast while bypassed, gate both halves of
       each bypass from logic levels, release on a condition that holds at
       every corner.
     - a short bench of the oscillator and bias block from en rising
       (first search window within 2 MHz, gain test drift within 1 MHz)
     - not yet covered (oscillator start-up work)
   * - RC-2
     - The swing clamp's floating n-wells have no junction or substrate
       resistance in the kit's transistor model.
     - serious
     - Model each well's junction and substrate resistance, or hold the
       oxide voltage without a floating well on the tank.
     - vco bench with the wells in
     - not yet covered (oscillator start-up work)
   * - RC-3
     - The drive nets carry 2.8 µm² of gate on up and upb against 0.9 µm²
       on dn and dnb.
     - moderate
     - Balance the loads or scale the drivers, whichever gives the smaller
       static phase error with the ripple row held.
     - pump bench without mismatch, both ways
     - not yet covered (static phase error work)
   * - RC-4
     - Static phase error reads 31.5 ps at slow, from UP 13.7% above DN at
       the top of the window and the dummy buffer's offset at the bottom.
     - serious
     - Hold UP and DN equal at both window ends, size the dummy buffer for
       its offset.
     - pump bench, static_phase_error
     - not yet covered (static phase error work); the pump bench also reads
       its cycle before the dummy buffer has settled (failure log, section
       Phase detector and pump)
   * - RC-5
     - The model rows miss at fast because the detector and pump's charge
       per cycle is not linear in the error near zero.
     - serious
     - The model runs cycle by cycle on the measured charge curve.
     - settling bench, model_settling and model_overshoot
     - not yet covered (static phase error work); the rows now come from
       the settling bench
   * - RC-6
     - CI on 04128b4 failed: the vco bench at fast and the model bench at
       tt ran out of time on crowded cores; 600 CPU minutes in all.
     - serious
     - The loop bench split into loop, settling and startup, which the lock
       names and signoff starts side by side; one ngspice at a time in every
       bench under signoff (sim.runs_at_once); KLU on the transient decks;
       staged runs that never simulate a free run twice and a power-up that
       ends once its figures are decided; one oscillator core a deck, since a
       deck's cost grows faster than its cores; each bench prints cpu_s.
       The power-up, the settling and lock-point runs and the model's
       detector and pump decks set their largest step by time or by the
       tank's swing through ngspice's shared library (tacsyn/stepping.py).
     - CI on a clean clone, wall time and each bench's CPU in the README
     - open: .ci/run on a clean clone of 988323d took 7276 s, and the
       benches printed 855 CPU minutes (loop 155, spur 143, startup 129,
       settling 115, pump 100, vco 58, model 45, pn 36) on a machine that
       ran the old benches about twice as slowly as the one of 4f88673;
       the vco, pump and spur benches took 40 to 70% less CPU than before on
       one machine, but loop and settling each repeat the preset. Stepped
       by time and swing, .ci/run on a clean clone of 15f7e4f passed in
       5966 s with 648 CPU minutes (startup 74, settling 65). With each
       bench's decks cut further (one session for the spur oscillator
       cases, one deck a vco band, the power-up coarse until the tank
       swings, trtol 0.3 on the pump), .ci/run on a clean clone of e816301
       passed in 5504 s with 612 CPU minutes on a machine that ran the
       unchanged benches 2 to 17% slower, still over the 45 minutes and
       300 CPU minutes
   * - RC-7
     - Texts that the circuits left behind (start-up section, taps settled
       before the search, SR-1's state, the pump's cascode comment, the
       ladder comment, the varactor gate resistors).
     - moderate
     - Each text says what the netlist and the named run show.
     - reading
     - the start-up section of the datasheet and SR-1's state are rewritten;
       the netlist comments wait for the oscillator start-up work
   * - RC-8
     - control_ripple reads 13.8 and 14.3 mV at tt and fast.
     - moderate
     - A port filter with more attenuation at 4 and 8 GHz, counted in the
       model, and drive edges that end together.
     - loop bench, control_ripple
     - not yet covered (static phase error work)
   * - RC-9
     - With the coil's Q at 8 the core at slow stops in bands 14 and 15;
       the latched start-up margin is 1.078 at slow.
     - serious
     - Raise the latched start-up margin to at least 1.5 at every corner.
     - vco bench, a project row on the latched start-up margin
     - not yet covered (oscillator start-up work)
   * - RC-10
     - The step run set initial conditions on out_p and out_n of the CML
       divide-by-2, which its extracted netlist has only as ports, and
       ngspice dropped them with a warning.
     - moderate
     - The latch states name the divider's own nets (half_p, half_n), and
       the run helper refuses an initial condition or node set on a
       missing node.
     - tests/test_sim.py (missing node refused, present node run); the
       loop bench's decks at every corner
     - covered by make test; the step run's operating point solved at the
       first attempt at tt, slow, cold and fast (standalone runs)
   * - RC-11
     - The loop and pump benches took the trim table's corner trim at any
       supply and temperature, so they could not run under --at.
     - moderate
     - The trim table is keyed by the corner's supply and temperature;
       elsewhere both benches run their own gain test and say so (the pump
       bench prints trim_from_table).
     - tests/test_trim_table.py; signoff sim of the pump bench at fast,
       1.71 V, 125 °C
     - the pump bench there took trim 28 from its own gain test
       (trim_from_table 0), spe 10.55 ps; the loop bench's path at another
       condition is tested by unit test only
