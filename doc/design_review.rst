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
     - PFD bench by hand at tt, slow and fast; pump mismatch bench waits
   * - DR-2
     - Trimming the unity-gain frequency to 4 MHz gives a closed-loop
       bandwidth of 6.65 MHz once the sampling delay is counted.
     - serious
     - Bandwidth is the closed-loop -3 dB of the sampled loop. Icp 250 µA,
       K 180 MHz/V, R 11.8 kΩ, C1 25 pF, C2 1.2 pF give 4.0 MHz with 62°.
     - model bench (loop_bandwidth at 122, 125 and 128 MHz); a model test on
       a loop whose -3 dB and unity-gain frequencies differ
     - waits (model)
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
     - filter bench by hand, at tt with the real pump (ratio 1.011 and 0.986), at slow and fast with a bench copy of Iunit; model waits
   * - DR-4
     - A search that keeps the last fast code ends up to a step plus a count
       from the target, which leaves vctrl below the window at 1.71 V.
     - serious
     - The search ends on the bracketing code that counted nearer; vmid at
       the window's centre; 72 MHz of reach each side at 1.71 V.
     - logic case 12 MHz above a band boundary; model cold start printing the
       lock vctrl's distance from the window's ends
     - waits (logic, model)
   * - DR-5
     - A lock test on lone 128-cycle windows misses offsets under 32 MHz, so
       a railed loop slips while STATUS reads locked.
     - moderate
     - A running count of feedback edges minus twice the reference cycles
       across windows, lost when it leaves ±3.
     - logic cases: 0.3% offset sets lost within 10 µs; no offset never sets
       it in 100 µs
     - waits (logic)
   * - DR-6
     - The lock step was booked at 1 µs for two 1.02 µs windows, so the cold
       start ran past its budget.
     - moderate
     - 2.05 µs for lock, 1 µs for the closed-loop wait, 64-cycle windows for
       the first two search steps, 15.8 to 17.3 µs in all.
     - model bench, cold_start_lock at each corner and at 122 and 128 MHz
     - waits (model)
   * - DR-7
     - The bandwidth budget added terms that multiply, so 128 MHz with a 5%
       high gain gives 5.21 MHz.
     - moderate
     - A product budget over 122 to 128 MHz, ratiometric Iunit·R, ±0.42 vmid
       test swing, 6-bit trim at code 32.
     - model bench, loop_bandwidth at each corner and reference frequency,
       printing the count and the trim code
     - waits (model)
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
     - waits (logic)
   * - R2-2
     - An automatic recalibration counts the first band while the vmid
       amplifier (50 µA into 26 pF) is still pulling vctrl back from the
       rail, which can pick a band that cannot reach the target.
     - moderate
     - A restart goes through the enable step, with both holds on for at
       least 0.8 µs before the first count.
     - model with the amplifier's current limit; logic and model cases of a
       restart from each rail
     - waits (logic, model)
   * - R2-3
     - No run carries a band chosen at one temperature to the other, so a
       VCO that drifts 40 MHz over temperature passes every row and loses
       lock as the chip warms.
     - moderate
     - The VCO bench holds the band and vctrl nearest 4 GHz and reruns at
       -40 and 125 °C; the drift must stay within the 25 MHz margin.
     - vco bench, row temperature_drift at each corner
     - covered in CI
