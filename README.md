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

RESULTS_TABLE

## Running

The main job runs the whole transistor loop at the typical corner and draws
its lock transient into doc/plots/lock_tt.png:

    make loop

The tests (measurement code and the simulation helpers):

    make test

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

CI_TIME
