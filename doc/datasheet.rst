TACSYN datasheet
================

TACSYN multiplies a 125 MHz reference (122 to 128 MHz) by 32 to a 3.904 to
4.096 GHz clock from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 °C.
Every figure here is from the schematic, that is the transistor netlists in
spice/ with junction areas and estimated wire loads, and names the bench that
made it. Nothing is drawn or extracted yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - input
     - reference clock, 125 MHz, CMOS levels
   * - en
     - input
     - enables the bias and so every analog block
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
   * - vctrl
     - analog
     - control voltage, observable
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

Loop
----

The loop figures are in the README's table, from the loop bench at each
corner. The loop starts from preset codes and control voltage with a 200 ps
phase error and settles in about 250 ns at tt. The static phase error in lock
is 8.4 ps at tt, 4.8 ps at slow and 13.5 ps at fast, without mismatch.

Blocks at tt
------------

Each row is from one run of the block's bench at tt
(``python3 benches/NAME.py --corner tt``), in ngspice's HSPICE-compatible mode.

.. list-table::
   :header-rows: 1

   * - Block
     - Figures
     - Current
   * - VCO core (vco)
     - 16 bands from 3.560 to 4.440 GHz, step 50.4 MHz near 4 GHz, gain
       181.2 MHz/V, vctrl port 599 fF, start-up margin 4.21
     - 4.93 mA
   * - VCO buffer (vcobuf)
     - 0.41 V swing each side for a 0.3 V tank, 0.66 V for 1.2 V; input
       22.7 fF each side
     - 1.95 mA
   * - CML ÷2 (cmldiv2)
     - divides correctly from 0.5 to 11.2 GHz, 0.51 V swing
     - 2.49 mA
   * - CML-to-CMOS (cml2cmos)
     - duty 51.8% at 2 GHz and 51.0% at 4 GHz
     - 1.43 mA at 2 GHz, 2.46 mA at 4 GHz
   * - TSPC ÷2 (tspc_div2)
     - divides correctly to 6.4 GHz
     - 75 µA at 2 GHz
   * - divider (divider)
     - exactly 32 input cycles in every fb cycle and 128 in every
       clk_logic cycle, fb duty 50.6%
     - 8.55 mA with its four bias feeds
   * - PFD (pfd)
     - UP/DN overlap 149 ps, skew 3.7 ps, complement skew 5.5 ps, UP width
       349 ps for a 200 ps lead
     - 110 µA
   * - pump (pump)
     - 250.6 µA up and down at vmid, mismatch at most 0.15% over the window,
       force 31.1 µA up and 31.3 µA down, trim 1 gives 8.0 µA and trim 63
       gives 436 µA up and 476 µA down, static phase error -13.1 ps at vmid,
       -3.7 ps at 0.45 V and -14.1 ps at 1.34 V with the PFD driving it, 5 fF
       on one drive net moves it by at most 1.0 ps
     - 0.44 mA
   * - bias (bias)
     - 100.0 µA on each bias output, Iunit 31.45 µA, vmid 0.899 V with 14 to
       21 Ω output resistance, starts from a supply ramp within 1.8 µs
     - 0.74 mA
   * - filter (filter)
     - R 11.8 kΩ, C1 25.05 pF, C2 1.21 pF with the VCO port and pump, hold
       path 38 Ω with the vmid buffer, forced swing ratio 1.011 up and 0.986
       down with the real pump
     -

Start-up margin and output duty
-------------------------------

The Colpitts core's start-up margin is its negative conductance over the
tank's loss at the small-signal resonance, taken from two AC runs with the
tail on and off. At the slow corner its worst band gives 2.52 (vco bench at
slow). The output buffer's duty cycle into sky130_fd_sc_hd__clkbuf_8 and
50 fF is 51.3% at tt, 50.6% at slow and 51.4% at fast in the loop bench. In
the designer's first runs, before the benches ran in ngspice's
HSPICE-compatible mode, the divider bench read 39.3% at slow and cold and
46.1% with slow transistors and fast passives at 1.8 V, where the driver's
edges become uneven. In that mode the divider bench at slow and cold stops
with "fewer than two periods", which is listed as open.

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
