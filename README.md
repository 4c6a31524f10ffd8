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
bias (V/R tails, constant-gm amplifiers, vmid, pump unit) feeds the VCO, divider and pump
```

## Results

<!-- results: written by doc/results.py -->

Configuration tacsyn, CI on commit 431521f:

| Row | Bench | Limit | Unit | tt | slow | cold | fast |
|---|---|---|---|---|---|---|---|
| lock_typical | loop | ≤ 30 | ps | 18.2 |  |  |  |
| power | loop | ≤ 36 | mW | 29.33 |  |  |  |
| lock_corners | loop | ≤ 30 | ps | 18.2 | 24.89 | 14.87 | 22.33 |
| feedback_count | loop | 32 | cycles | 32 | 32 | 32 | 32 |
| correction_sign | loop | 1 |  | 1 | 1 | 1 | 1 |
| model_settling | settling | ≤ 20 | % | 11.61 | 5.76 | 6.821 | 28.34 |
| model_overshoot | settling | ≤ 20 | % | 5.237 | 6.393 | 1.484 | 31.32 |
| startup_feedback | startup | ≤ 0.8 | us | 0.3643 | 0.4374 | 0.5491 | 0.287 |
| startup_vmid | startup | ≤ 0.8 | us | 0.2105 | 0.2521 | 0.1707 | 0.1682 |
| band_low | vco | ≤ 3.904 | GHz | 3.546 | 3.412 | 3.406 | 3.673 |
| band_high | vco | ≥ 4.096 | GHz | 4.387 | 4.262 | 4.261 | 4.502 |
| band_overlap | vco | ≥ 0.3 | step | 2.569 | 2.081 | 2.072 | 2.878 |
| loop_bandwidth | model | 3 to 5 | MHz | 4.342 | 3.831 | 4.423 | 3.78 |
| phase_margin | model | ≥ 55 | deg | 60.32 | 58.49 | 58.74 | 59.43 |
| cold_start_lock | model | ≤ 20 | us | 17.77 | 17.77 | 17.77 | 17.74 |
| integrated_jitter | pn | ≤ 1.5 | ps | 0.2592 |  |  |  |
| vco_phase_noise (stretch) | pn | ≤ -113 | dBc/Hz | -112.5 |  |  |  |
| logic_bench | logic | ≤ 0 | tests | 0 |  |  |  |
| logic_reset | logic | ≤ 0 | outputs | 0 |  |  |  |
| flow_violations | flow | ≤ 0 | violations | not run |  |  |  |
| flow_setup_slack | flow | ≥ 0 | ns | not run |  |  |  |
| flow_hold_slack | flow | ≥ 0 | ns | not run |  |  |  |
| logic_power (stretch) | flow | none | mW | not run |  |  |  |
| reference_spur | spur | ≤ -42 | dBc | -91.01 | -87.91 | -85.31 | -94.09 |
| static_phase_error | pump | ≤ 25 | ps | 21.39 | 31.42 | 22.88 | 17.92 |
| deterministic_jitter (stretch) | loop | ≤ 2 | ps | 0.05164 |  |  |  |
| startup_margin (stretch) | vco | none | x | 1.456 | 1.078 | 1.427 | 1.853 |
| output_duty (stretch) | loop | none | % | 48.7 | 50.89 | 51.28 | 48.14 |
| control_ripple | loop | ≤ 10 | mV | 13.88 | 8.341 | 8.972 | 14.77 |
| model_trace | loop | ≤ 20 | ps | 6.838 | 8.091 | 8.56 | 5.655 |
| temperature_drift | vco | ≤ 25 | MHz | 2.593 | 2.914 | 3.018 | 5.018 |
| supply_spur | vco | ≤ -42 | dBc | -48.97 | -50.19 | -48.93 | -48.19 |
| vco_oxide | vco | ≤ 1.95 | V | 1.791 | 1.69 | 1.692 | 1.897 |
| dc_pushing | vco | ≤ 100 | MHz/V | 70.84 | 68.23 | 71.34 | 83.29 |
| drive_load_spe | pump | ≤ 5 | ps | 0.9978 | 0.9041 | 1.985 | 0.9308 |
| reference_edge_spe | pump | ≤ 25 | ps | 6.616 | 12.47 | 8.813 | 4.588 |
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

Configuration cmldiv2, CI on commit 431521f:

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
which CI prints. loop_bandwidth is judged on the model. At fast the
transistor detector and pump move the loop faster than the model does, as
the pending rows model_settling and model_overshoot show, so the fast
column understates the loop's own bandwidth.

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

CI's wall time is recorded here for each landing. .ci/run on a clean clone of 431521f with an empty HOME took 3018 s (50.3 minutes) on 8 cores and passed (SIGNOFF PASS for cmldiv2, SIGNOFF OPEN for tacsyn with only pending rows failing), and the results table above and the CPU table below are written from it by doc/results.py. Its benches printed 303 CPU minutes for tacsyn and 11 for cmldiv2. Since e816301 only documents, tests and the place of one measurement function have changed. That commit's .ci/run took 5504 s with 612 and 34 CPU minutes on another machine, and every figure of the results table is the same in both runs, so the halving is the machine's. The 45 minutes and 300 CPU minutes are not met and stand in signoff/pending (ci_wall_time).

<!-- cpu: written by doc/results.py -->

Configuration tacsyn, CI on commit 431521f, CPU seconds of each bench's runs (cpu_s):

| Bench | runs | tt (s) | slow (s) | cold (s) | fast (s) | total (min) |
|---|---|---|---|---|---|---|
| loop | 4 | 1978 | 883 | 1001 | 1008 | 81.2 |
| spur | 80 | 1099 | 919 | 955 | 1014 | 66.4 |
| startup | 4 | 502 | 525 | 608 | 717 | 39.2 |
| pump | 84 | 504 | 487 | 491 | 520 | 33.4 |
| pn | 1 | 1362 |  |  |  | 22.7 |
| settling | 4 | 319 | 293 | 336 | 339 | 21.4 |
| vco | 4 | 239 | 226 | 256 | 272 | 16.6 |
| model | 4 | 236 | 220 | 228 | 249 | 15.5 |
| divider | 4 | 66 | 62 | 81 | 64 | 4.5 |
| logic | 1 | 50 |  |  |  | 0.8 |
| bias | 4 | 12 | 9 | 10 | 12 | 0.7 |
| vmon | 4 | 2 | 1 | 1 | 2 | 0.1 |
| all | 198 |  |  |  |  | 302.6 |

Configuration cmldiv2, CI on commit 431521f, CPU seconds of each bench's runs (cpu_s):

| Bench | runs | tt (s) | slow (s) | cold (s) | fast (s) | total (min) |
|---|---|---|---|---|---|---|
| cmldiv2 | 4 | 159 | 125 | 172 | 197 | 10.9 |
| all | 4 |  |  |  |  | 10.9 |

<!-- cpu end -->
