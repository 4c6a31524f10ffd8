Calibration logic
=================

The calibration logic (``tacsyn_logic`` in rtl/) is synthesisable
SystemVerilog. It brings the loop up from en, picks the capacitor band,
measures the loop gain and trims the pump current for the loop bandwidth,
then watches lock. Its codes and controls drive the ports of tacsyn_top
directly, and the registers are read and written over APB3.

Clock domains
-------------

.. list-table::
   :header-rows: 1

   * - Domain
     - Clock
     - Contents
   * - reference
     - ref_in
     - APB registers, slot timer, enable-step timer, watchdog
   * - feedback
     - fb, both edges
     - edge counters
   * - logic
     - clk_logic
     - sequencer, trim division, lock detector

The reference never stops, so every timer that must run without a VCO
lives in its domain. Reset is asserted asynchronously by presetn low or by
CTRL.en low, and released on two flip-flops of each domain's own clock. A
domain whose clock has not started therefore stays in reset, and every
output is defined with only the reference running. en low resets the
sequencer, the lock detector and the feedback counters at once, whether or
not their clocks still run.

Signals cross between domains in only three ways. A single-bit level or
toggle passes two flip-flops. A count crosses as a held value beside a
toggle that is synchronised, and it is read only once the toggle has been
seen. The calibrated band, trim and gain are published to the reference
domain in the same way, at most once every four clk_logic cycles.

Counting
--------

The reference domain toggles a slot phase every 32 reference cycles. Each
edge of fb synchronises the phase on its own, so a rising-edge counter and a
falling-edge counter each close their window on their own edge, and the sum
of both counts has half-period resolution (4 ns at 125 MHz). Windows follow
each other without a gap, so every fb edge is counted in exactly one slot.
At lock a slot holds 64 edges, whatever the reference frequency.

A measurement is a run of whole slots. The slot in which a band, force or
hold changed is discarded, so the first slot counted starts after the
change. The target of a run of n slots is 64 n.

Calibration
-----------

.. list-table::
   :header-rows: 1

   * - Step
     - Outputs
     - Length
   * - enable
     - hold_ctrl and hold_c1 high, band 8, trim 32, pfd_en low
     - 104 reference cycles after the request (0.81 µs at 128 MHz)
   * - band search
     - holds on; trial codes 8, then ±4, ±2, ±1
     - 2, 2, 4 and 4 slots, each after one discarded slot
   * - code 0
     - holds on; band 0
     - 4 slots, only when every trial counted slow
   * - gain test
     - hold_c1 high, force_up, then force_dn
     - 16 slots each (512 reference cycles)
   * - trim
     - trim = round(Ctrim/Δ), at least 1
     - 9 clk_logic cycles
   * - closed loop
     - holds released, pfd_en high, cal_done set
     - 4 slots after a discarded one (at least 1.0 µs)
   * - lock
     - locked set
     - two successive 4-slot windows within ±1 count of 256 (16 slots
       after a loss of lock, see below)

A trial code is kept when it counts more than the target, because a higher
code lowers the frequency. The search then ends on the code just above the
last kept code or on that code itself, whichever counted nearer the target.
Both were counted in the search, with the 2-slot counts doubled to compare
them with the 4-slot counts. Code 0 is never a trial, so it gets its own
count when every trial was slow.

Δ is the force_up count less the force_dn count. Ctrim is the parameter
CTRIM of tacsyn_logic, 990 by default, which gives trim 30 at Δ = 33. The
loop model sets its value for a 4 MHz bandwidth. Rounding is half up, by a
restoring division. A quotient above 63 is not clamped. Calibration fails
instead, because trim 63 at such a low gain leaves the bandwidth under its
range (at a third of the VCO gain, Δ = 11 would give about 2.7 MHz).

The enable step is timed in the reference domain. The sequencer asks for it
by a toggle and waits for the acknowledging toggle, so both holds are on for
at least 104 reference cycles before the first count, also after a restart.

Lock and loss of lock
---------------------

After lock the detector keeps a running count of feedback edges less twice
the reference cycles, summed over every slot. Because slots follow each
other without a gap, a slow slip adds up. A loop 0.3% off its target gains
about 0.2 count a slot and leaves ±3 within 5 µs. When the count leaves ±3,
locked clears and STATUS.lost is set. With CTRL.auto_recal set the
sequencer restarts through the enable step, and the new calibration locks on
two good windows as a cold start does.

Without auto_recal the loop is left as it is, and the detector sets locked
again only when the running count, started from zero, stays within ±1 for
16 successive slots (4.1 µs at 125 MHz). A slot that takes it past ±1
starts the 16 slots again. Two 4-slot windows cannot be used here, because a
loop that slips a count every five slots passes them between slips. A 0.3%
offset gives 3.1 counts in 16 slots and is refused.

Failures
--------

Calibration stops with the holds on and pfd_en low, and sets cal_fail, in
these cases:

- a count lies more than a quarter from its target, which no band reaches,
  for example fb from the self-oscillating CML ÷2 (about 260 MHz at tt);
- the search ends on code 15 still fast, or on code 0 still slow, by more
  than 4 counts of a 4-slot window (62.5 MHz at 4 GHz, under the least
  reach of a band from vmid);
- Δ is below 8;
- round(Ctrim/Δ) exceeds 63, which at Ctrim 990 is every Δ of 15 or less.

The watchdog sets no_clock when clk_logic has not toggled for 500
reference cycles (4 µs at 125 MHz) while en is high. cal_fail also reads
high while no_clock does, since calibration cannot proceed without a clock.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - input
     - reference clock, also the APB clock
   * - fb, clk_logic
     - input
     - feedback clock and logic clock from the divider
   * - presetn, psel, penable, pwrite, paddr[3:0], pwdata[7:0]
     - input
     - APB3
   * - prdata[7:0], pready, pslverr
     - output
     - APB3; pready is always high, pslverr flags an unmapped address
   * - en, pfd_en, hold_ctrl, hold_c1, force_up, force_dn, band[3:0], trim[5:0]
     - output
     - to the ports of tacsyn_top of the same names (en is CTRL.en)
   * - locked, cal_done, cal_fail, no_clock, lost
     - output
     - the STATUS bits in the reference domain

Registers
---------

Data is 8 bits wide. Unused bits read 0.

.. list-table::
   :header-rows: 1

   * - Register
     - Address
     - Bits
     - Reset
     - Access
   * - CTRL
     - 0x0
     - 0 en, 1 auto_recal, 2 manual_band, 3 manual_trim
     - 0x00
     - read, write
   * - BAND
     - 0x1
     - 3:0 band
     - 0x08
     - a write sets the manual band; a read returns the band in use
   * - TRIM
     - 0x2
     - 5:0 trim
     - 0x20
     - a write sets the manual trim; a read returns the trim in use
   * - STATUS
     - 0x3
     - 0 locked, 1 cal_done, 2 cal_fail, 3 no_clock, 4 lost
     - 0x00
     - read; writing 1 to bit 4 clears lost, which is sticky
   * - GAIN
     - 0x4
     - 7:0 last Δ, saturated at 255
     - 0x00
     - read
   * - MODE
     - 0x5
     - 0 integer mode, always 1; the other bits are reserved for the
       fractional mode
     - 0x01
     - read

With manual_band the search is skipped, and with manual_trim the gain test
is skipped, so GAIN keeps 0.

Verification
------------

``make lint`` runs Verilator with -Wall and Yosys synthesis with a check for
latches. Verilator's waivers are in rtl/lint.vlt and Yosys's in
rtl/yosys.waivers, each with its reason. No latch is inferred.

``python3 benches/logic.py`` (bench logic, also ``make logic``) runs the
cocotb cases in Icarus around the event-level loop of tacsyn/behaviour.py and
then the reset test, and prints failures and reset_unknowns. The loop makes
the fb and clk_logic edges from the VCO phase, and obeys the band, trim,
holds, forces and pfd_en. Its pump charge flows into R, C1, C2 and the
varactor port's RC, and the vmid amplifier's current limit bounds the holds.
Each corner's parameters are in tests/cases/corner_CORNER.toml, which names
the run that made them.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - cold_start, each corner at 122, 125 and 128 MHz
     - lock within 20 µs, band within 46 MHz of the target, trim from Δ,
       vctrl inside the window, filter within 1% of vmid and 0.8 µs from
       en at the first count (starting from 0 V)
   * - nearer_code
     - target 12 MHz above band 7 ends on band 7
   * - slow_slip
     - a loop railed 0.3% short sets lost within 10 µs
   * - slow_slip_no_relock
     - the same loop with auto_recal low keeps locked low for 50 µs after
       lost, and lost stays set
   * - relock_after_slip
     - with the offset removed after lost, locked returns no sooner than 16
       slots later and within 20 µs, without a restart
   * - steady_lock
     - no lost and no drop of locked in 100 µs
   * - disable_and_reenable
     - en low stops the loop's clocks and clears STATUS; the reference moves
       from 122 to 128 MHz; en high gives a full search and lock
   * - restart_from_high_rail, restart_from_low_rail
     - loss of lock at a rail with auto_recal; holds on for the enable step
       and the filter within 1% of vmid at the first count; relock; lost
       sticky until written
   * - target_below_every_band, target_above_every_band
     - cal_fail at an end code, never locked
   * - dead_tank_no_fb
     - no_clock and cal_fail, never locked
   * - dead_tank_divider_running
     - cal_fail from a count out of range, never locked
   * - gain_too_low
     - a sixth of the VCO gain gives Δ under 8, so cal_fail, never locked
   * - gain_saturates_trim
     - a third of the VCO gain gives Δ of 8 or more with round(Ctrim/Δ)
       above 63, so cal_fail, cal_done low, never locked
   * - registers
     - reset values, read back, manual codes on the outputs, MODE read-only,
       pslverr on an unmapped address
   * - manual_band_and_trim
     - the written codes throughout, no gain test, lock

The reset test holds fb and clk_logic still, runs the reference, resets,
enables, lets the watchdog fire, reads every register and resets again. It
counts the outputs that were ever X or Z.

Results
-------

One run of ``python3 benches/logic.py`` passed all 28 cases with no unknown
output, and its cpu line read 39 s of one core. Its cases and the cold
starts below run the logic around the event-level loop, not the
transistors.

.. cold-start table: written by doc/cold_start_table.py

This table is generated by ``python3 doc/cold_start_table.py``, which runs
``tacsyn.cosim.cold_start`` (the committed logic in Icarus around the
event-level loop, Ctrim 990) for each corner and reference frequency. It
refuses a start that does not lock and a trim other than round(Ctrim/Δ). The
parameter sets tests/cases/corner_CORNER.toml were measured on the schematic
and written by ``python3 benches/model.py --corner CORNER --write-case``.
The lock time runs from the CTRL write that sets en.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference (MHz)
     - Lock (µs)
     - Δ
     - trim
     - band
     - vctrl above low end (V)
     - vctrl below high end (V)
   * - tt
     - 122 / 125 / 128
     - 17.77 / 17.34 / 16.91
     - 32 / 34 / 36
     - 31 / 29 / 28
     - 8 / 5 / 3
     - 0.626 / 0.382 / 0.364
     - 0.264 / 0.508 / 0.526
   * - slow
     - 122 / 125 / 128
     - 17.74 / 17.34 / 18.19
     - 33 / 34 / 36
     - 30 / 29 / 28
     - 4 / 3 / 1
     - 0.288 / 0.520 / 0.428
     - 0.512 / 0.280 / 0.372
   * - cold
     - 122 / 125 / 128
     - 17.74 / 17.34 / 16.94
     - 35 / 37 / 38
     - 28 / 27 / 26
     - 5 / 3 / 1
     - 0.455 / 0.404 / 0.315
     - 0.345 / 0.396 / 0.485
   * - fast
     - 122 / 125 / 128
     - 17.74 / 17.34 / 16.94
     - 31 / 31 / 32
     - 32 / 32 / 31
     - 10 / 8 / 6
     - 0.353 / 0.450 / 0.493
     - 0.627 / 0.530 / 0.487

.. cold-start table end

The planted fault tests/faults/logic_nearer_code.patch makes the search end
on its last fast code. On a patched copy the bench reported 4 failures:
nearer_code and the cold starts at cold (125 MHz) and fast (125 and
128 MHz).
