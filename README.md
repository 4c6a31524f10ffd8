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
            └──► TSPC ÷2 ×2 ──► clk_logic (31.25 MHz) ──► logic (not built yet)
bias (constant-gm, buffered vmid, pump unit current) feeds every analog block
```

Every block is one hand-written SPICE subcircuit in spice/, on the kit's
devices, with junction areas and estimated wire loads. The composite levels
are tacsyn_divider and tacsyn_top. The calibration logic, the loop model and
the layout are not built yet; they stand in signoff/pending with every row
that they carry.

## Results

Every figure below is from the schematic (transistor netlists with junction
areas and estimated wire loads; nothing is drawn yet). The VCO figures come
from the vco bench (`python3 benches/vco.py --corner C`) and the loop figures
from the loop bench (`python3 benches/loop.py --corner C`), one run at each
corner; CI repeats both through `signoff run`.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| lowest band frequency in the window (GHz) | at most 3.904 | 3.560 | 3.409 | 3.716 |
| highest band frequency in the window (GHz) | at least 4.096 | 4.440 | 4.275 | 4.611 |
| least band overlap (steps) | at least 0.30 | 1.98 | 1.58 | 2.43 |
| drift from -40 to 125 °C at a fixed band and vctrl (MHz) | at most 25 | 14.4 | 18.4 | 9.2 |
| start-up margin, worst band (stretch) | none | 4.21 | 2.52 | 6.06 |
| largest phase error over the last 16 reference cycles (ps) | at most 30 | 8.4 | 4.8 | 13.5 |
| VCO cycles in each feedback cycle | 32 | 32 | 32 | 32 |
| correction sign of the first pump pulses | 1 | 1 | 1 | 1 |
| supply power in lock (mW) | at most 36 at tt | 25.5 | 23.4 | 29.0 |
| clk_out duty into clkbuf_8 and 50 fF (%, stretch) | none | 51.3 | 50.6 | 51.4 |
| output period spread in lock, noiseless (ps, stretch) | at most 2 | 0.28 | 0.09 | 0.11 |

The loop runs start from the band and control voltage that the bench finds
with short free runs of the whole top, with a 200 ps phase error, and run 112
reference cycles. Each takes 7 to 11 minutes of one core. The loop figures
come from `signoff sim signoff/tacsyn.toml loop --corner C`, the VCO figures
from the vco bench run by hand; both simulate in ngspice's HSPICE-compatible
mode, which the kit's models need. The period spread
is deterministic jitter of a noiseless transient; random jitter and phase
noise are not estimated yet. The rows of the loop model, the spur bench, the
pump's mismatch samples, the logic and the flow are not built yet and stand
in signoff/pending. The block benches' figures are in doc/datasheet.rst.

![Lock transient at tt](doc/plots/lock_tt.png)

## Running

The main job runs the whole transistor loop at the typical corner and draws
its lock transient into doc/plots/lock_tt.png:

    make loop

The tests (measurement code and the simulation helpers):

    make test

The tuning curves in doc/plots/tuning_tt.png come from `make tuning`.

One block bench at one corner, for example the VCO at slow:

    make bench-vco CORNER=slow

`make crossings` runs every block bench at the crossings outside CI (slow and
cold, fast and hot at 1.71 V, and passives against transistors).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines, and ngspice. `signoff run signoff/tacsyn.toml` runs the benches at
the typical, slow and fast corners and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. While rows or
parts stand in signoff/pending the verdict is SIGNOFF OPEN, and CI prints that
list. `.ci/run` installs what it uses, runs the tests and then the sign-off of
each configuration in signoff/.

CI's wall time is recorded here for each landing. The last run took 706 s on
8 cores with an empty HOME: the tests, then `signoff run` with the vco and
loop benches at the three corners side by side, the loop at fast (704 s for the spec check)
being the longest.
