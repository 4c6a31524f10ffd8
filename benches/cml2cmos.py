import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import loads, measure, sim

CELLS = ("tacsyn_vcobuf", "tacsyn_cmldiv2", "tacsyn_cml2cmos", "tacsyn_tspc_div2", "tacsyn_bias")

FREQUENCY = 4e9
AMPLITUDE = 0.3
SOURCE_OHM = 500
CYCLES = 48
SETTLE_CYCLES = 16

CLK_OUT_LOAD = loads.clk_out_load()


def deck(setup):
    period = 1 / FREQUENCY
    body = (
        f"vdd vdd 0 {setup.vdd}\n"
        f"vhalf vhalf 0 {setup.vdd}\n"
        f"vfull vfull 0 {setup.vdd}\n"
        + loads.bias_feed({"ib_cml0": "ib_buf", "ib_cml1": "ib_div", "ib_cml2": "ib_half",
                           "ib_cml3": "ib_full"})
        + f"vtank_p tank_p 0 dc {setup.vdd} sin({setup.vdd} {AMPLITUDE} {FREQUENCY} 0 0 0)\n"
        f"vtank_n tank_n 0 dc {setup.vdd} sin({setup.vdd} {AMPLITUDE} {FREQUENCY} 0 0 180)\n"
        f"rtank_p tank_p in_p {SOURCE_OHM}\n"
        f"rtank_n tank_n in_n {SOURCE_OHM}\n"
        "xbuf in_p in_n buf_p buf_n ib_buf vdd 0 tacsyn_vcobuf\n"
        "cbuf_p buf_p 0 10f\n"
        "cbuf_n buf_n 0 10f\n"
        "xcml buf_p buf_n div_p div_n ib_div vdd 0 tacsyn_cmldiv2\n"
        "cdiv_p div_p 0 5f\n"
        "cdiv_n div_n 0 5f\n"
        "xhalf div_p div_n half ib_half vhalf 0 tacsyn_cml2cmos\n"
        "xtspc half quarter quarter_b vdd 0 tacsyn_tspc_div2\n"
        "xfull buf_p buf_n clk_out ib_full vfull 0 tacsyn_cml2cmos\n"
        + CLK_OUT_LOAD
    )
    control = sim.control(
        f"tran {period / 50} {CYCLES * period} 0 {period / 50}",
        "wrdata c2c.txt v(half) v(clk_out) i(vhalf) i(vfull)")
    return (setup.header + setup.cells + loads.missing_cells(setup.cells, CELLS) + body
            + ".options method=trap\n" + control + ".end\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    corner = parser.parse_args().corner
    setup = sim.Setup("cml2cmos", corner, CELLS)

    sim.run(setup.folder, "c2c", deck(setup))
    wave = sim.read_wrdata(setup.folder / "c2c.txt", ["half", "clk_out", "i_half", "i_full"])
    window = wave["time"] > SETTLE_CYCLES / FREQUENCY
    t = wave["time"][window]
    level = setup.vdd / 2

    half_ghz = measure.frequency(t, wave["half"][window], level) / 1e9
    full_ghz = measure.frequency(t, wave["clk_out"][window], level) / 1e9
    for name, ghz, expected in (("half", half_ghz, FREQUENCY / 2e9), ("clk_out", full_ghz, FREQUENCY / 1e9)):
        if abs(ghz / expected - 1) > 0.01:
            raise measure.MeasureError(f"{name} runs at {ghz:.4g} GHz, not {expected:.4g}")

    print(f"duty_2g_pct = {measure.duty(t, wave['half'][window], level) * 100:.4g}")
    print(f"duty_4g_pct = {measure.duty(t, wave['clk_out'][window], level) * 100:.4g}")
    print(f"low_4g_v = {wave['clk_out'][window].min():.4g}")
    print(f"high_4g_v = {wave['clk_out'][window].max():.4g}")
    print(f"i_2g_ma = {-np.mean(wave['i_half'][window]) * 1e3:.4g}")
    print(f"i_4g_ma = {-np.mean(wave['i_full'][window]) * 1e3:.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "cml2cmos")
