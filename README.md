# TACSYN

TACSYN is a 4.0 GHz integer-N charge-pump PLL on SKY130, the general clock
generator of a system on chip. A 125 MHz reference (122 to 128 MHz) is
multiplied by N = 32, so the output runs from 3.904 to 4.096 GHz. It works
from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 °C.

The oscillator is a gm-enhanced differential Colpitts LC VCO (gm-enhanced
differential Colpitts VCO, sections II and III): a tail cross-coupled NMOS
pair switches the current each half period, a second cross-coupled pair wired
gate to opposite drain raises the negative conductance without a bias
resistor, one capacitor sits between the sources, and a blocking capacitor
isolates the current source's noise. Sixteen MIM bands and an inversion-mode
MOS varactor tune it.

```
ref_in ──► PFD ──► pump ──► filter ──vctrl──► VCO core ◄── coil (pi model)
            ▲     (replica)   (holds)            │ band[3:0]
            │                                    ▼
            │                                 VCO buffer ──► CML-to-CMOS ──► clk_out
            │                                    ▼
           fb ◄── TSPC ÷2 ×4 ◄── CML-to-CMOS ◄── CML ÷2
            │
            └──► TSPC ÷2 ×2 ──► clk_logic (31.25 MHz) ──► logic (rtl/)
bias (constant-gm, buffered vmid, pump unit current) feeds every analog block
```

Every block is one hand-written SPICE subcircuit in spice/, on the kit's
devices, with junction areas and estimated wire loads. The composite levels
are tacsyn_divider and tacsyn_top. vctrl stays inside the top and is seen
only through the monitor tacsyn_vmon. The calibration logic (start-up
sequencer, band search, gain test and trim, lock detector and APB3
registers) is synthesisable SystemVerilog in rtl/, described in
doc/logic.rst. The sampled z-domain loop model is tacsyn/model.py, described
in doc/model.rst. Nothing is drawn yet.

## Results

The table is written by doc/results.py from the figures of the CI run named
above it; every figure there is from the schematic (transistor netlists with
junction areas and estimated wire loads). Each column is the worst over that
corner's runs, and a row with samples is the worst of its 20 mismatch
samples. Rows marked stretch gate nothing. What is not met stands in
signoff/pending with its reason, and CI prints that list. The benches are
the vco bench (bands, drift, pushing, supply sideband, oxide stress), the
loop bench (the whole transistor loop from preset codes with a 200 ps phase
step, then the same step through the model at that corner's blocks, and at
tt ten reference cycles started in lock at a 1.25 ps step), the model bench
(the loop model with the logic's cold start in cocotb around it), the pump
bench (static phase error at vmid and both window ends), the start-up bench
(the top from 0 V), and the logic, bias, divider and monitor benches.

<!-- results: written by doc/results.py -->
<!-- results end -->

![Lock transient at tt](doc/plots/lock_tt.png)

The lock transient is from `make loop` (the loop bench at tt, standalone, on
the schematic) on the tree of the CI run above: the transistor loop's phase
error against the sampled model's at the same corner's measured blocks.

## Running

The main job runs the whole transistor loop at the typical corner and draws
its lock transient into doc/plots/lock_tt.png:

    make loop

The tests (measurement code, the model, the simulation helpers and the
logic's cocotb harness):

    make test

Both targets install requirements.txt first. `make lint` runs Verilator and
Yosys over rtl/, and `make logic` runs the logic bench (cocotb on Icarus
around the event-level loop, and the reset test).

The tuning curves in doc/plots/tuning_tt.png come from `make tuning`.

One block bench at one corner, for example the VCO at slow:

    make bench-vco CORNER=slow

`make crossings` runs every block bench at the crossings outside CI (slow and
cold, fast and hot at 1.71 V, and passives against transistors).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines, ngspice, Icarus Verilog, Verilator and Yosys.
`signoff run signoff/tacsyn.toml` runs the benches at the four corners (tt,
slow, cold and fast) and holds each figure to the specification;
`signoff run signoff/cmldiv2.toml` holds the CML divide-by-2 and its buffer
to their own row, on the schematic until they are drawn. Only a last line of SIGNOFF PASS is signed off. While rows or
parts stand in signoff/pending the verdict is SIGNOFF OPEN, and CI prints that
list. `.ci/run` installs what it uses, runs the tests and then the sign-off of
each configuration in signoff/.

CI's wall time is recorded here for each landing.
