import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import loads, measure, measure_divider, sim

CELLS = ("tacsyn_vcobuf", "tacsyn_cmldiv2", "tacsyn_cml2cmos", "tacsyn_tspc_div2", "tacsyn_bias")

FREQUENCY = 4e9
AMPLITUDE = 0.3
SOURCE_OHM = 500
STOP = 140e-9
RATIO = 32
LOGIC_RATIO = 128
# ngspice's transient operating point, its last resort, runs 10 us by
# default; bounded here so that an unsolved operating point fails in seconds
OPTRAN = "optran 1 1 1 10p 2n 0"

LOADS = loads.clk_out_load("vload") + (
    "cfb fb 0 10f\n"
    "xfb_n fb_y fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    "xfb_p fb_y fb vload vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    "xlogic_n logic_y clk_logic 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    "xlogic_p logic_y clk_logic vload vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 "
    "ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
)


def deck(setup, amplitude, phase):
    period = 1 / FREQUENCY
    body = (
        f"vdd vdd 0 {setup.vdd}\n"
        f"vload vload 0 {setup.vdd}\n"
        f"vbias vbias 0 {setup.vdd}\n"
        + loads.bias_feed({"ib_cml0": "ib_buf", "ib_cml1": "ib_div", "ib_cml2": "ib_c2c",
                           "ib_cml3": "ib_out"}, supply="vbias")
        + f"vtank_p tank_p 0 dc {setup.vdd} sin({setup.vdd} {amplitude} {FREQUENCY} 0 0 {phase})\n"
        f"vtank_n tank_n 0 dc {setup.vdd} sin({setup.vdd} {amplitude} {FREQUENCY} 0 0 {phase + 180})\n"
        f"rtank_p tank_p in_p {SOURCE_OHM}\n"
        f"rtank_n tank_n in_n {SOURCE_OHM}\n"
        "xdivider in_p in_n ib_buf ib_div ib_c2c ib_out clk_out fb clk_logic vdd 0 tacsyn_divider\n"
        + LOADS
    )
    control = sim.control(
        OPTRAN,
        f"tran {period / 50} {STOP} 0 {period / 50}",
        "wrdata divider.txt v(in_p) v(in_n) v(fb) v(clk_logic) v(clk_out) i(vdd)")
    return (setup.header + setup.cells + loads.missing_cells(setup.cells, CELLS)
            + setup.composite("tacsyn_divider") + body + loads.divider_states(setup.vdd)
            + ".options method=trap klu\n" + control + ".end\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE,
                        help="peak tank swing on each side, V")
    parser.add_argument("--phase", type=float, default=0.0,
                        help="tank phase at the dc start, degrees")
    args = parser.parse_args()
    setup = sim.Setup("divider", args.corner, CELLS)

    log = sim.run(setup.folder, "divider", deck(setup, args.amplitude, args.phase))
    if "Transient op started" in log:
        raise sim.SimulationError("no operating point by iteration, gmin or source stepping")
    wave = sim.read_wrdata(setup.folder / "divider.txt",
                           ["in_p", "in_n", "fb", "clk_logic", "clk_out", "i_vdd"])
    t = wave["time"]
    level = setup.vdd / 2

    tank = measure.crossings(t, wave["in_p"] - wave["in_n"], 0.0, "rise")
    fb = measure.crossings(t, wave["fb"], level, "rise")
    counts = measure_divider.division_counts(tank, fb)
    if counts.size < 3:
        raise measure.MeasureError("fewer than three fb periods")
    logic = measure.crossings(t, wave["clk_logic"], level, "rise")
    logic = logic[logic >= fb[1]]
    logic_counts = measure_divider.division_counts(tank, logic)

    settled = t > fb[1]
    out_ghz = measure.frequency(t[settled], wave["clk_out"][settled], level) / 1e9
    if abs(out_ghz * 1e9 / FREQUENCY - 1) > 0.01:
        raise measure.MeasureError(f"clk_out runs at {out_ghz:.4g} GHz")

    # the first fb period can hold one extra cycle while the cml divider
    # leaves its balanced dc state, so it is reported on its own
    steady = counts[1:]
    print(f"first_fb_ns = {fb[0] * 1e9:.4g}")
    print(f"first_count = {counts[0]}")
    print(f"fb_cycles = {steady.size}")
    print(f"count_min = {steady.min()}")
    print(f"count_max = {steady.max()}")
    print(f"exact_32 = {int(np.all(steady == RATIO))}")
    print(f"f_fb_mhz = {measure.frequency(t[settled], wave['fb'][settled], level) / 1e6:.5g}")
    print(f"logic_cycles = {logic_counts.size}")
    print(f"exact_128 = {int(np.all(logic_counts == LOGIC_RATIO))}")
    print(f"f_logic_mhz = {measure.frequency(t[settled], wave['clk_logic'][settled], level) / 1e6:.5g}")
    print(f"duty_fb_pct = {measure.duty(t, wave['fb'], level) * 100:.4g}")
    print(f"duty_out_pct = {measure.duty(t[settled], wave['clk_out'][settled], level) * 100:.4g}")
    # the output buffer's coupling capacitors charge over the first few ns
    late = t > STOP / 2
    swing = measure_divider.cycle_swings(t[late], wave["clk_out"][late], level).min()
    print(f"clk_out_swing_pct = {swing / setup.vdd * 100:.4g}")
    print(f"i_total_ma = {-np.mean(wave['i_vdd'][settled]) * 1e3:.4g}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "divider")
