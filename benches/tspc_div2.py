import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import measure, measure_divider, sim

CELLS = ("tacsyn_tspc_div2",)

CYCLES = 40
SETTLE_CYCLES = 8
PERIODS = 12
START_GHZ = 2.0
GRID_GHZ = np.arange(0.5, 12.01, 0.5)
RESOLUTION_GHZ = 0.05
REQUIRED_GHZ = 2.5
EDGE_PS = 25


def deck(setup, frequency):
    """Pulse through a resistor into a kit inverter sized like the cml2cmos driver."""
    period = 1 / frequency
    edge = EDGE_PS * 1e-12
    body = (
        f"vdd vdd 0 {setup.vdd}\n"
        f"vdiv vdiv 0 {setup.vdd}\n"
        f"vsrc src 0 pulse({setup.vdd} 0 {period / 4} {edge} {edge} {period / 2 - edge} {period})\n"
        "rsrc src drive 200\n"
        "xdrive_n clk drive 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16\n"
        "xdrive_p clk drive vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32\n"
        "cclk clk 0 3f\n"
        "xdiv clk out outb vdiv 0 tacsyn_tspc_div2\n"
        "xnext out next next_b vdd 0 tacsyn_tspc_div2\n"
    )
    control = sim.control(
        f"tran {period / 50} {CYCLES * period} 0 {period / 50}",
        "wrdata tspc.txt v(clk) v(out) v(outb) i(vdiv)")
    return setup.header + setup.cells + body + ".options method=trap\n" + control + ".end\n"


def trial(setup, ghz):
    frequency = ghz * 1e9
    name = f"tspc_{ghz:g}ghz".replace(".", "p")
    sim.run(setup.folder, name, deck(setup, frequency))
    wave = sim.read_wrdata(setup.folder / "tspc.txt", ["clk", "out", "outb", "i_div"])
    t = wave["time"]
    level = setup.vdd / 2
    clock = measure.crossings(t, wave["clk"], level, "rise")
    settled = t > SETTLE_CYCLES / frequency
    output = measure.crossings(t[settled], wave["out"][settled], level, "rise")
    complement = measure.crossings(t[settled], wave["outb"][settled], level, "rise")
    passed = (measure_divider.divides(clock, output, 2, PERIODS)
              and measure_divider.divides(clock, complement, 2, PERIODS))
    return passed, wave


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    corner = parser.parse_args().corner
    setup = sim.Setup("tspc_div2", corner, CELLS)
    sweep = measure_divider.FrequencySweep(lambda ghz: trial(setup, ghz), RESOLUTION_GHZ)

    grid = [round(float(f), 4) for f in GRID_GHZ]
    if not sweep.test(START_GHZ):
        raise measure.MeasureError(f"does not divide at {START_GHZ} GHz")
    sweep.walk(grid, START_GHZ, +1)
    frequencies, passed = sweep.table()
    _, high = measure_divider.passing_range(frequencies, passed, START_GHZ)

    wave = sweep.waves[START_GHZ]
    window = wave["time"] > SETTLE_CYCLES / (START_GHZ * 1e9)
    current = -np.mean(wave["i_div"][window])

    print(f"f_max_ghz = {high:.4g}")
    print(f"f_max_at_sweep_end = {int(high >= grid[-1])}")
    print(f"meets_2p5_ghz = {int(high >= REQUIRED_GHZ)}")
    print(f"i_2g_ua = {current * 1e6:.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "tspc_div2")
