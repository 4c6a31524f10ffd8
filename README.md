# TACSYN

TACSYN is a 4.0 GHz integer-N charge-pump PLL on SKY130, the general clock
generator of a system on chip. A 125 MHz reference (122 to 128 MHz) is
multiplied by N = 32 to 3.904 to 4.096 GHz from one 1.8 V supply (1.71 to
1.89 V) over -40 to 125 °C. Its oscillator is a gm-enhanced differential
Colpitts LC VCO (gm-enhanced differential Colpitts VCO, sections II and III)
tuned by sixteen MIM bands and an inversion-mode MOS varactor, and its
calibration logic searches the band, trims the pump current for a 4 MHz
loop bandwidth and watches lock.

```
ref_in ──► PFD ──► pump ──► filter ──vctrl──► VCO core ◄── coil (pi model)
            ▲     (replica)   (holds)            │ band[3:0]
            │                                    ▼
            │                                 VCO buffer ──► CML-to-CMOS ──► clk_out
            │                                    ▼
           fb ◄── TSPC ÷2 ×4 ◄── CML-to-CMOS ◄── CML ÷2
            │
            └──► TSPC ÷2 ×2 ──► clk_logic (31.25 MHz) ──► logic (rtl/)
bias (V/R tails, constant-gm amplifiers, vmid, pump unit) feeds every analog block
```

## Results

<!-- results: written by doc/results.py -->

Configuration tacsyn, CI on commit 4f88673:

| Row | Bench | Limit | Unit | tt | slow | cold | fast |
|---|---|---|---|---|---|---|---|
| lock_typical | loop | ≤ 30 | ps | 17.84 |  |  |  |
| power | loop | ≤ 36 | mW | 29.33 |  |  |  |
| lock_corners | loop | ≤ 30 | ps | 17.84 | 24.52 | 15.19 | 22.21 |
| feedback_count | loop | 32 | cycles | 32 | 32 | 32 | 32 |
| correction_sign | loop | 1 |  | 1 | 1 | 1 | 1 |
| model_settling | loop | ≤ 20 | % | 11.49 | 5.563 | 7.979 | 26.63 |
| model_overshoot | loop | ≤ 20 | % | 5.159 | 6.465 | 0.8592 | 28.97 |
| band_low | vco | ≤ 3.904 | GHz | 3.546 | 3.413 | 3.406 | 3.673 |
| band_high | vco | ≥ 4.096 | GHz | 4.387 | 4.262 | 4.26 | 4.502 |
| band_overlap | vco | ≥ 0.3 | step | 2.575 | 2.083 | 2.077 | 2.888 |
| loop_bandwidth | model | 3 to 5 | MHz | 4.342 | 3.831 | 4.426 | 3.778 |
| phase_margin | model | ≥ 55 | deg | 60.34 | 58.49 | 58.72 | 59.41 |
| cold_start_lock | model | ≤ 20 | us | 17.77 | 17.77 | 17.77 | 17.74 |
| integrated_jitter | pn | ≤ 1.5 | ps | 0.2593 |  |  |  |
| vco_phase_noise (stretch) | pn | ≤ -113 | dBc/Hz | -112.5 |  |  |  |
| logic_bench | logic | ≤ 0 | tests | 0 |  |  |  |
| logic_reset | logic | ≤ 0 | outputs | 0 |  |  |  |
| flow_violations | flow | ≤ 0 | violations | not run |  |  |  |
| flow_setup_slack | flow | ≥ 0 | ns | not run |  |  |  |
| flow_hold_slack | flow | ≥ 0 | ns | not run |  |  |  |
| logic_power (stretch) | flow | none | mW | not run |  |  |  |
| reference_spur | spur | ≤ -42 | dBc | -91.54 | -94.86 | -86.3 | -91.14 |
| static_phase_error | pump | ≤ 25 | ps | 21.3 | 31.53 | 22.88 | 17.84 |
| deterministic_jitter (stretch) | loop | ≤ 2 | ps | 0.5502 |  |  |  |
| startup_margin (stretch) | vco | none | x | 1.456 | 1.078 | 1.426 | 1.853 |
| output_duty (stretch) | loop | none | % | 48.71 | 50.9 | 51.28 | 48.15 |
| control_ripple | loop | ≤ 10 | mV | 13.76 | 8.226 | 9.124 | 14.31 |
| model_trace | loop | ≤ 20 | ps | 11.77 | 12.32 | 17.22 | 13.92 |
| startup_feedback | loop | ≤ 0.8 | us | 0.3647 | 0.4449 | 0.5565 | 0.2895 |
| startup_vmid | loop | ≤ 0.8 | us | 0.2105 | 0.2521 | 0.1707 | 0.1682 |
| temperature_drift | vco | ≤ 25 | MHz | 2.731 | 2.61 | 2.696 | 5.234 |
| supply_spur | vco | ≤ -42 | dBc | -49.02 | -50.22 | -49.03 | -48.21 |
| vco_oxide | vco | ≤ 1.95 | V | 1.79 | 1.689 | 1.691 | 1.893 |
| dc_pushing | vco | ≤ 100 | MHz/V | 70.4 | 68.72 | 71.29 | 83.26 |
| drive_load_spe | pump | ≤ 5 | ps | 1.002 | 0.9224 | 2.013 | 0.9454 |
| reference_edge_spe | pump | ≤ 25 | ps | 6.395 | 12.36 | 8.709 | 4.65 |
| divider_feedback | divider | 1 |  | 1 | 1 | 1 | 1 |
| divider_logic_clock | divider | 1 |  | 1 | 1 | 1 | 1 |
| clk_out_swing | divider | ≥ 90 | % | 106 | 101.1 | 103.6 | 106.1 |
| cml_tail_low | bias | ≥ 70 | uA | 100.8 | 80.19 | 85.1 | 127.1 |
| cml_tail_high | bias | ≤ 140 | uA | 100.8 | 80.19 | 85.1 | 127.1 |
| vmid_enable | bias | ≤ 800 | ns | 393.3 | 418.2 | 519 | 299.9 |
| monitor_error | vmon | ≤ 10 | mV | 4.534 | 6.265 | 2.809 | 4.019 |
| monitor_load_disabled | vmon | ≤ 6 | fF | 1.254 | 1.378 | 1.336 | 1.125 |
| monitor_load_enabled | vmon | ≤ 24 | fF | 17.59 | 18.77 | 17.25 | 16.67 |
| monitor_off_current | vmon | ≤ 10 | nA | 0.0157 | 0.1247 | 0.0138 | 0.0167 |
| monitor_off_level | vmon | ≤ 10 | mV | 0 | 0.0002 | 0 | 0 |
| monitor_settling | vmon | ≤ 1000 | ns | 202.5 | 307.3 | 192 | 136.8 |

Configuration cmldiv2, CI on commit 4f88673:

| Row | Bench | Limit | Unit | tt | slow | cold | fast |
|---|---|---|---|---|---|---|---|
| divide_fmax | cmldiv2 | ≥ 5 | GHz | 8.9 | 6.55 | 8.55 | 11.45 |
| divide_fmin | cmldiv2 | ≤ 3 | GHz | 0.5 | 0.5 | 0.5 | 0.5 |

<!-- results end -->

## How the figures were made

The table is written by doc/results.py from the figures of the CI run named
above it. Each column is the worst over that corner's runs, and a row with
samples is the worst of its 20 mismatch samples. Rows marked stretch gate
nothing, and what is not met stands in signoff/pending with its reason,
which CI prints.

In every bench the VCO buffer and the CML ÷2 are their extracted layout
(capacitance only), drawn by layout/tacsyn_layout.py, and every other block
is its schematic: a hand-written SPICE subcircuit in spice/ on the kit's
devices, with junction areas and estimated wire loads. The composite levels
are tacsyn_divider and tacsyn_top, and vctrl is seen only through the
monitor tacsyn_vmon. The calibration logic (start-up sequencer, band search,
gain test and trim, lock detector and APB3 registers) is synthesisable
SystemVerilog in rtl/, described in doc/logic.rst. The sampled z-domain loop
model is tacsyn/model.py, described in doc/model.rst.

The loop bench runs the whole transistor top from preset codes with a
200 ps phase step, closed 60 ns after the oscillator starts in the same
ngspice session as its free run, for the lock, count, correction, power,
duty and ripple rows, and traces it against the model about the lag at
which the detector and pump put no net charge into the filter
(model_trace). At tt it also runs ten reference cycles started in lock at
a 1.25 ps step. The settling bench gives the model rows: the oscillator
and divider as one phase-domain stand-in fitted at that corner
(spice/behavioural/tacsyn_vcodiv.spice), every other block on
transistors, run until settled and then through a reference move to
125.5 MHz, beside the model over the same cycles. The startup bench powers
the top from 0 V with no initial condition and ends once its two figures
are decided. The model bench gives bandwidth, margin and the logic's cold
start in cocotb around the event-level loop. The pn bench gives the VCO
phase noise and, through the sampled loop at tt, the integrated jitter;
both are estimates from device noise and the impulse sensitivity function,
never from a noiseless transient. The other benches are the vco bench
(bands, drift, supply pushing and sideband, oxide stress), the pump bench
(static phase error at vmid and both window ends), the spur bench
(detector, pump and filter in lock with the oscillator's gain at its worst
band), and the logic, bias, divider and monitor benches. Under the
sign-off every bench runs one ngspice at a time and prints its CPU time
(cpu_s). doc/datasheet.rst gives every figure with its run.

![Settling run at tt against the model](doc/plots/settling_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

Both plots are from `make loop` (the settling and loop benches at tt,
standalone) on this tree, VCO buffer and CML ÷2 extracted. The layout picture is written by
`make layout` (layout/tacsyn_layout.py).

![Layout of the VCO buffer and the CML ÷2](doc/plots/layout.png)

## Running

On a fresh machine the two commands are:

    make loop
    make test

`make loop` runs the loop and settling benches at tt and draws
doc/plots/lock_tt.png and doc/plots/settling_tt.png; `make test` runs the tests of the measurement
code, the model, the simulation helpers and the logic's cocotb harness.
Both install requirements.txt first. `make lint` runs Verilator and Yosys
over rtl/, `make logic` runs the logic bench, `make tuning` draws
doc/plots/tuning_tt.png and `make noise` doc/plots/phase_noise_tt.png.

`make layout` draws the two drawn cells into build/gds/ and writes
doc/plots/layout.png. `make extract` leaves Magic's netlists of them in
build/extracted/ and the same netlists with each transistor's fingers merged
in build/merged/, which the sign-off and the standalone benches simulate in
place of the schematics. The loop, tuning and block-bench targets make both
first.

One block bench at one corner, for example the VCO at slow:

    make bench-vco CORNER=slow

`make crossings` runs every block bench at the crossings outside CI (slow and
cold, fast and hot at 1.71 V, and passives against transistors).

The pump bench runs at the trim that the gain test sets at its corner, read
from benches/trim_table.toml, which `make trim-table` writes from the gain
test at the band nearest 4 GHz, keyed by the corner's supply and
temperature. The loop bench fails at a corner where its own gain test gives
another trim, so the table must be written again after any change to the
oscillator, the filter or the pump's force cells. At any other supply or
temperature (`signoff sim signoff/tacsyn.toml pump --corner fast --at
vdd=1.71 --at temp=125`) both benches run their own gain test, and the pump
bench prints trim_from_table 0. `make pump-budget
CORNER=cold` runs the pump bench's 20 mismatch samples at one corner and fits
the static phase error to the detector's skew and the pump's current
mismatch (Design failures, section Phase detector and pump).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines, ngspice with its shared library (libngspice, through which the
startup and settling runs and the model's detector and pump decks set their
time step by time and by the waves), Icarus Verilog, Verilator and Yosys.
`signoff run signoff/tacsyn.toml` runs the benches at the four corners (tt,
slow, cold and fast) and holds each figure to the specification;
`signoff run signoff/cmldiv2.toml` holds the drawn CML divide-by-2 and its
buffer to DRC, LVS and their own rows after extraction. Only a last line of SIGNOFF PASS is signed off. While rows or
parts stand in signoff/pending the verdict is SIGNOFF OPEN, and CI prints that
list. `.ci/run` installs what it uses, runs the tests and then the sign-off of
each configuration in signoff/.

CI's wall time is recorded here for each landing. The last landed run took 4284 s (71.4 minutes) and 546 CPU minutes on 8 cores with an empty HOME, on a clean clone of commit 4f88673, and the table above is written from it. Since then the loop bench has been split into loop, settling and startup, every bench runs one ngspice at a time under the sign-off and prints its CPU (cpu_s), and the vco, pump, spur, model and pn benches were made cheaper. .ci/run on a clean clone of 988323d took 7276 s and failed: the divide-by-2 bench at fast stalled on KLU (reverted) and two spur samples were refused as unsettled (such a run is now repeated with more cycles), and its benches printed 855 CPU minutes on a machine that ran the old benches about twice as slowly. The 45 minutes stand in signoff/pending (ci_wall_time), and the table below is written by doc/results.py from the next passing run.

<!-- cpu: written by doc/results.py -->
<!-- cpu end -->
