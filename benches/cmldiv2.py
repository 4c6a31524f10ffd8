import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import loads, measure, measure_divider, sim

# the drawn block; its load and its bias are not cells of its configuration
CELLS = ("tacsyn_vcobuf", "tacsyn_cmldiv2")
STAGES = ("tacsyn_cml2cmos", "tacsyn_tspc_div2", "tacsyn_bias")

# smallest tank swing, through a source impedance like the tank's
AMPLITUDE = 0.3
SOURCE_OHM = 500

CYCLES = 48
SETTLE_CYCLES = 12
PERIODS = 15
CENTRE_GHZ = 4.0
GRID_GHZ = np.arange(0.5, 14.01, 0.5)
RESOLUTION_GHZ = 0.05
REQUIRED_GHZ = (3.0, 5.0)


def deck(setup, frequency):
    period = 1 / frequency
    body = (
        f"vdd vdd 0 {setup.vdd}\n"
        f"vdiv vdiv 0 {setup.vdd}\n"
        + loads.bias_feed({"ib_cml0": "ib_buf", "ib_cml1": "ib_div", "ib_cml2": "ib_c2c"})
        + f"vtank_p tank_p 0 dc {setup.vdd} sin({setup.vdd} {AMPLITUDE} {frequency} 0 0 0)\n"
        f"vtank_n tank_n 0 dc {setup.vdd} sin({setup.vdd} {AMPLITUDE} {frequency} 0 0 180)\n"
        f"rtank_p tank_p in_p {SOURCE_OHM}\n"
        f"rtank_n tank_n in_n {SOURCE_OHM}\n"
        "xbuf in_p in_n clk_p clk_n ib_buf vdd 0 tacsyn_vcobuf\n"
        "cclk_p clk_p 0 10f\n"
        "cclk_n clk_n 0 10f\n"
        "xcml clk_p clk_n out_p out_n ib_div vdiv 0 tacsyn_cmldiv2\n"
        "cout_p out_p 0 5f\n"
        "cout_n out_n 0 5f\n"
        "xc2c out_p out_n half ib_c2c vdd 0 tacsyn_cml2cmos\n"
        "xtspc half quarter quarter_b vdd 0 tacsyn_tspc_div2\n"
    )
    control = sim.control(
        f"tran {period / 50} {CYCLES * period} 0 {period / 50}",
        "wrdata div.txt v(clk_p) v(clk_n) v(out_p) v(out_n) i(vdiv)")
    return (setup.header + setup.cells + loads.missing_cells(setup.cells, STAGES) + body
            + ".options method=trap\n" + control + ".end\n")


def trial(setup, ghz):
    frequency = ghz * 1e9
    name = f"div_{ghz:g}ghz".replace(".", "p")
    sim.run(setup.folder, name, deck(setup, frequency))
    wave = sim.read_wrdata(setup.folder / "div.txt", ["clk_p", "clk_n", "out_p", "out_n", "i_div"])
    t = wave["time"]
    clock = measure.crossings(t, wave["clk_p"] - wave["clk_n"], 0.0, "rise")
    output = measure.crossings(t, wave["out_p"] - wave["out_n"], 0.0, "rise")
    output = output[output > SETTLE_CYCLES / frequency]
    return measure_divider.divides(clock, output, 2, PERIODS), wave


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    corner = parser.parse_args().corner
    setup = sim.Setup("cmldiv2", corner, CELLS)
    sweep = measure_divider.FrequencySweep(lambda ghz: trial(setup, ghz), RESOLUTION_GHZ)

    # upward from the centre until the first failure, then downward
    grid = [round(float(f), 4) for f in GRID_GHZ]
    if not sweep.test(CENTRE_GHZ):
        raise measure.MeasureError(f"does not divide at {CENTRE_GHZ} GHz")
    sweep.walk(grid, CENTRE_GHZ, +1)
    sweep.walk(grid, CENTRE_GHZ, -1)

    frequencies, passed = sweep.table()
    low, high = measure_divider.passing_range(frequencies, passed, CENTRE_GHZ)

    wave = sweep.waves[CENTRE_GHZ]
    window = wave["time"] > SETTLE_CYCLES / (CENTRE_GHZ * 1e9)
    current = -np.mean(wave["i_div"][window])
    swing = min(np.ptp(wave["out_p"][window]), np.ptp(wave["out_n"][window]))

    print(f"f_max_ghz = {high:.4g}")
    print(f"f_max_at_sweep_end = {int(high >= grid[-1])}")
    print(f"f_min_ghz = {low:.4g}")
    print(f"f_min_at_sweep_start = {int(low == grid[0])}")
    print(f"covers_3_to_5_ghz = {int(low <= REQUIRED_GHZ[0] and high >= REQUIRED_GHZ[1])}")
    print(f"swing_v = {swing:.4g}")
    print(f"i_ma = {current * 1e3:.4g}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "cmldiv2")
