import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import loads, measure, measure_divider, sim

CELLS = ("tacsyn_vcobuf", "tacsyn_cmldiv2", "tacsyn_cml2cmos", "tacsyn_tspc_div2", "tacsyn_bias")

FREQUENCY = 4e9
SOURCE_OHM = 500
AMPLITUDES = {"min": 0.3, "max": 1.2}
CYCLES = 32
SETTLE_CYCLES = 12

CLK_OUT_LOAD = loads.clk_out_load()


def stages():
    """The buffer's real next stages on their own supply, as placed in the divider."""
    return (
        "cbuf_p out_p 0 10f\n"
        "cbuf_n out_n 0 10f\n"
        "xcml out_p out_n half_p half_n ib_div vload 0 tacsyn_cmldiv2\n"
        "xc2c half_p half_n half ib_c2c vload 0 tacsyn_cml2cmos\n"
        "xtspc half quarter quarter_b vload 0 tacsyn_tspc_div2\n"
        "xout out_p out_n clk_out ib_out vload 0 tacsyn_cml2cmos\n"
        + CLK_OUT_LOAD
        + loads.bias_feed({"ib_cml0": "ib", "ib_cml1": "ib_div", "ib_cml2": "ib_c2c",
                           "ib_cml3": "ib_out"})
    )


def swing_deck(setup, amplitude):
    period = 1 / FREQUENCY
    body = (
        f"vbuf vbuf 0 {setup.vdd}\n"
        f"vload vload 0 {setup.vdd}\n"
        f"vdd vdd 0 {setup.vdd}\n"
        f"vtank_p tank_p 0 dc {setup.vdd} sin({setup.vdd} {amplitude} {FREQUENCY} 0 0 0)\n"
        f"vtank_n tank_n 0 dc {setup.vdd} sin({setup.vdd} {amplitude} {FREQUENCY} 0 0 180)\n"
        f"rtank_p tank_p in_p {SOURCE_OHM}\n"
        f"rtank_n tank_n in_n {SOURCE_OHM}\n"
        "xbuf in_p in_n out_p out_n ib vbuf 0 tacsyn_vcobuf\n"
        + stages()
    )
    control = sim.control(
        f"tran {period / 50} {CYCLES * period} 0 {period / 50}",
        "wrdata swing.txt v(out_p) v(out_n) i(vbuf)")
    return (setup.header + setup.cells + own_cells(setup) + body + ".options method=trap\n"
            + control + ".end\n")


def capacitance_deck(setup):
    body = (
        f"vbuf vbuf 0 {setup.vdd}\n"
        f"vload vload 0 {setup.vdd}\n"
        f"vdd vdd 0 {setup.vdd}\n"
        f"vin_p in_p 0 dc {setup.vdd} ac 0.5\n"
        f"vin_n in_n 0 dc {setup.vdd} ac 0.5 180\n"
        "xbuf in_p in_n out_p out_n ib vbuf 0 tacsyn_vcobuf\n"
        + stages()
    )
    control = sim.control(
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let cur_re = real(-i(vin_p))",
        "let cur_im = imag(-i(vin_p))",
        "let volt_re = real(v(in_p))",
        "let volt_im = imag(v(in_p))",
        "print cur_re cur_im volt_re volt_im")
    return setup.header + setup.cells + own_cells(setup) + body + control + ".end\n"


def own_cells(setup):
    return loads.missing_cells(setup.cells, CELLS)


def printed(log, name):
    values = sim.measures(log)
    if name not in values:
        raise measure.MeasureError(f"{name} missing from the log")
    return values[name]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    corner = parser.parse_args().corner
    setup = sim.Setup("vcobuf", corner, CELLS)

    figures = {}
    for label, amplitude in AMPLITUDES.items():
        sim.run(setup.folder, f"swing_{label}", swing_deck(setup, amplitude))
        wave = sim.read_wrdata(setup.folder / "swing.txt", ["out_p", "out_n", "i_vbuf"])
        window = wave["time"] > SETTLE_CYCLES / FREQUENCY
        if np.count_nonzero(window) < 100:
            raise measure.MeasureError("too few points after settling")
        out_p = wave["out_p"][window]
        out_n = wave["out_n"][window]
        differential = out_p - out_n
        if measure.crossings(wave["time"][window], differential, 0.0, "rise").size < 10:
            raise measure.MeasureError(f"output does not follow the {amplitude} V input")
        figures[f"swing_{label}_input_v"] = min(np.ptp(out_p), np.ptp(out_n))
        figures[f"high_{label}_input_v"] = max(out_p.max(), out_n.max())
        if label == "min":
            figures["i_ma"] = -np.mean(wave["i_vbuf"][window]) * 1e3

    log = sim.run(setup.folder, "capacitance", capacitance_deck(setup))
    current = complex(printed(log, "cur_re"), printed(log, "cur_im"))
    voltage = complex(printed(log, "volt_re"), printed(log, "volt_im"))
    figures["cin_ff"] = measure_divider.input_capacitance(FREQUENCY, current, voltage) * 1e15

    for name in ("swing_min_input_v", "swing_max_input_v", "high_min_input_v",
                 "high_max_input_v", "cin_ff", "i_ma"):
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "vcobuf")
