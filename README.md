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

Configuration tacsyn, .ci/run on a clean clone of commit e32d38f with an empty HOME, 2026-12-23 (VCO buffer and CML ÷2 extracted, other blocks schematic):

| Row | Bench | Limit | Unit | tt | slow | cold | fast |
|---|---|---|---|---|---|---|---|
| lock_typical | loop | ≤ 30 | ps | 19.51 |  |  |  |
| power | loop | ≤ 36 | mW | 26.33 |  |  |  |
| lock_corners | loop | ≤ 30 | ps | 19.51 | 26.52 | 22.73 | 19.16 |
| feedback_count | loop | 32 | cycles | 32 | 32 | 32 | 32 |
| correction_sign | loop | 1 |  | 1 | 1 | 1 | 1 |
| model_settling | loop | ≤ 20 | % | 35.32 | 5.734 | 12.86 | 29.71 |
| model_overshoot | loop | ≤ 20 | % | 9.105 | 14.52 | 5.107 | 28.62 |
| band_low | vco | ≤ 3.904 | GHz | 3.541 | 3.395 | 3.398 | 3.677 |
| band_high | vco | ≥ 4.096 | GHz | 4.37 | 4.237 | 4.262 | 4.492 |
| band_overlap | vco | ≥ 0.3 | step | 2.167 | 1.754 | 1.865 | 2.457 |
| loop_bandwidth | model | 3 to 5 | MHz | 3.765 | 3.573 | 4.39 | 4.268 |
| phase_margin | model | ≥ 55 | deg | 59.3 | 58.36 | 58.55 | 59.26 |
| cold_start_lock | model | ≤ 20 | us | 17.77 | 18.19 | 17.77 | 17.74 |
| integrated_jitter | pn | ≤ 1.5 | ps | 1.083 |  |  |  |
| vco_phase_noise (stretch) | pn | ≤ -113 | dBc/Hz | -91.84 |  |  |  |
| logic_bench | logic | ≤ 0 | tests | 0 |  |  |  |
| logic_reset | logic | ≤ 0 | outputs | 0 |  |  |  |
| flow_violations | flow | ≤ 0 | violations | not run |  |  |  |
| flow_setup_slack | flow | ≥ 0 | ns | not run |  |  |  |
| flow_hold_slack | flow | ≥ 0 | ns | not run |  |  |  |
| logic_power (stretch) | flow | none | mW | not run |  |  |  |
| reference_spur | spur | ≤ -42 | dBc | -77.38 | -81.63 | -73.09 | -79.38 |
| static_phase_error | pump | ≤ 25 | ps | 27.4 | 36.88 | 40.6 | 21.8 |
| deterministic_jitter (stretch) | loop | ≤ 2 | ps | 0.5943 |  |  |  |
| startup_margin (stretch) | vco | none | x | 1.465 | 1.071 | 1.41 | 1.875 |
| output_duty (stretch) | loop | none | % | 48.73 | 50.93 | 51.68 | 48.16 |
| control_ripple | loop | ≤ 10 | mV | 24.39 | 11.76 | 18.36 | 27.27 |
| model_trace | loop | ≤ 20 | ps | 17.07 | 10.5 | 13.78 | 15.23 |
| startup_feedback | loop | ≤ 0.8 | us | 0.05144 | 0.06348 | 0.05655 | 0.04016 |
| startup_vmid | loop | ≤ 0.8 | us | 0.2119 | 0.2539 | 0.1703 | 0.1696 |
| temperature_drift | vco | ≤ 25 | MHz | 8.398 | 23.53 | 21.86 | 0.7258 |
| supply_spur | vco | ≤ -42 | dBc | -46.1 | -48.61 | -45.57 | -45.57 |
| drive_load_spe | pump | ≤ 5 | ps | 0.9675 | 1.03 | 1.299 | 1.095 |
| divider_feedback | divider | 1 |  | 1 | 1 | 1 | 1 |
| divider_logic_clock | divider | 1 |  | 1 | 1 | 1 | 1 |
| clk_out_swing | divider | ≥ 90 | % | 106 | 101.1 | 103.6 | 106.1 |
| cml_tail_low | bias | ≥ 70 | uA | 100.8 | 80.19 | 85.1 | 127.1 |
| cml_tail_high | bias | ≤ 140 | uA | 100.8 | 80.19 | 85.1 | 127.1 |
| vmid_enable | bias | ≤ 800 | ns | 392.8 | 417.2 | 518.4 | 300.3 |
| monitor_error | vmon | ≤ 10 | mV | 4.534 | 6.265 | 2.809 | 4.019 |
| monitor_load_disabled | vmon | ≤ 6 | fF | 1.254 | 1.378 | 1.336 | 1.125 |
| monitor_load_enabled | vmon | ≤ 24 | fF | 17.59 | 18.77 | 17.25 | 16.67 |
| monitor_off_current | vmon | ≤ 10 | nA | 0.0157 | 0.1247 | 0.0138 | 0.0167 |
| monitor_off_level | vmon | ≤ 10 | mV | 0 | 0.0002 | 0 | 0 |
| monitor_settling | vmon | ≤ 1000 | ns | 202.5 | 307.3 | 192 | 136.8 |

Configuration cmldiv2, .ci/run on a clean clone of commit e32d38f with an empty HOME, 2026-12-23 (VCO buffer and CML ÷2 extracted, other blocks schematic):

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
200 ps phase step, closed 150 ns after the oscillator starts, for the lock,
count, correction, power, duty and ripple rows, and traces it against the
model (model_trace). The model rows come from its settling run: the
oscillator and divider as one phase-domain stand-in fitted at that corner
(spice/behavioural/tacsyn_vcodiv.spice), every other block on transistors,
run until settled and then through a reference move to 125.5 MHz, beside
the model over the same cycles. At tt it also runs ten reference cycles
started in lock at a 1.25 ps step. The model bench gives bandwidth, margin
and the logic's cold start in cocotb around the event-level loop. The pn
bench gives the VCO phase noise and, through the sampled loop at tt, the
integrated jitter; both are estimates from device noise and the impulse
sensitivity function, never from a noiseless transient. The other benches
are the vco bench (bands, drift, supply pushing and sideband, oxide stress), the pump
bench (static phase error at vmid and both window ends), the spur bench
(detector, pump and filter in lock with the oscillator's gain at its worst
band), the power-up of the top from 0 V (benches/startup.py, run by the
loop bench beside its first runs), and the logic, bias, divider
and monitor benches. doc/datasheet.rst gives every figure with its run.

![Settling run at tt against the model](doc/plots/settling_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

Both plots are from `make loop` (the loop bench at tt, standalone) on this
tree, VCO buffer and CML ÷2 extracted. The layout picture is written by
`make layout` (layout/tacsyn_layout.py).

![Layout of the VCO buffer and the CML ÷2](doc/plots/layout.png)

## Running

On a fresh machine the two commands are:

    make loop
    make test

`make loop` runs the loop bench at tt and draws doc/plots/lock_tt.png and
doc/plots/settling_tt.png; `make test` runs the tests of the measurement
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
test at the band nearest 4 GHz (about 100 s of two cores for the four
corners). The loop bench fails at a corner where its own gain test gives
another trim, so the table must be written again after any change to the
oscillator, the filter or the pump's force cells. `make pump-budget
CORNER=cold` runs the pump bench's 20 mismatch samples at one corner and fits
the static phase error to the detector's skew and the pump's current
mismatch (Design failures, section Phase detector and pump).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines, ngspice, Icarus Verilog, Verilator and Yosys.
`signoff run signoff/tacsyn.toml` runs the benches at the four corners (tt,
slow, cold and fast) and holds each figure to the specification;
`signoff run signoff/cmldiv2.toml` holds the drawn CML divide-by-2 and its
buffer to DRC, LVS and their own rows after extraction. Only a last line of SIGNOFF PASS is signed off. While rows or
parts stand in signoff/pending the verdict is SIGNOFF OPEN, and CI prints that
list. `.ci/run` installs what it uses, runs the tests and then the sign-off of
each configuration in signoff/.

CI's wall time is recorded here for each landing. The last run took 2503 s (41.7 minutes) and 314 CPU minutes (308 user, 6 system) on 8 cores with an empty HOME, on a clean clone of commit f0e0c11: the tests and the logic's lint, `make extract`, then `signoff run` of both configurations side by side, with the verdicts PASS cmldiv2 and OPEN tacsyn, faults 3 of 3 in tacsyn and 1 of 1 in cmldiv2, and only pending rows failing; every figure equals that of the run on e32d38f, from which the table above was written. That is within 45 minutes and over the 30 the specification aims at, which stands in signoff/pending. The loop bench at tt sets the critical path: it started 21 s in and took 2225 s (2638 s of CPU) for its step run with the settling run beside it, the ten-cycle run, and the power-up from 0 V beside its first runs; the fault on the filter resistor then reran the model bench at every corner, two at a time, in 218 s. The run on e32d38f took 2629 s. Two earlier runs on the same machine the same day took 3003 s on 5ef159d (the power-up a bench of its own and started last, and the fault's reruns of the model bench one deck at a time, 568 s) and 2736 s on bfa3cdc (the model bench forcing four decks at once on busy cores, which cost it half again its CPU).
