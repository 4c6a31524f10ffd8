#!/usr/bin/env python3
"""vctrl monitor: tracking over the control window, its gate load on vctrl, and the disabled state."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tacsyn import measure, measure_startup, sim  # noqa: E402

CELLS = ("tacsyn_vmon",)
WINDOW_LOW = 0.45
WINDOW_TOP = 0.46
POINTS = 41
# test multiplexer input and its wire
LOAD = 1e-12
PORT_FREQUENCIES = "ac lin 3 1e6 3e6"
STEP = 0.05
STEP_AT = 100e-9
STEP_STOP = 2e-6
SETTLE_TOLERANCE = 0.01


def deck(setup):
    """An enabled and a disabled monitor on one vctrl, each on its own supply."""
    vdd = setup.vdd
    low, top = WINDOW_LOW, vdd - WINDOW_TOP
    step = (top - low) / (POINTS - 1)
    ports = ["low", "mid", "top"]
    commands = [f"dc vin {low:.4f} {top + step / 2:.4f} {step:.5f}",
                "wrdata dc.txt v(vin) v(out_on) v(out_off) i(vsupply_on) i(vsupply_off)"]
    for name, value in zip(ports, (low, vdd / 2, top)):
        commands += [f"alter vin dc = {value:.4f}", PORT_FREQUENCIES,
                     f"wrdata port_{name}.txt imag(i(vsense_on)) imag(i(vsense_off))"]
    return f"""tacsyn vctrl monitor at {setup.corner}
{setup.header}
{setup.cells}
vin vin 0 dc {vdd / 2:.4f} ac 1
vsense_on vin in_on 0
vsense_off vin in_off 0
vsupply_on supply_on 0 {vdd}
vsupply_off supply_off 0 {vdd}
xon in_on supply_on out_on supply_on 0 tacsyn_vmon
xoff in_off 0 out_off supply_off 0 tacsyn_vmon
cload_on out_on 0 {LOAD:g}
cload_off out_off 0 {LOAD:g}
{sim.control(*commands)}.end
"""


def step_deck(setup):
    """The enabled monitor after a step on vctrl at vmid."""
    vmid = setup.vdd / 2
    return f"""tacsyn vctrl monitor step at {setup.corner}
{setup.header}
{setup.cells}
vin vin 0 pwl(0 {vmid:.4f} {STEP_AT:.4e} {vmid:.4f} {STEP_AT + 1e-9:.4e} {vmid + STEP:.4f})
vsupply supply 0 {setup.vdd}
xon vin supply out supply 0 tacsyn_vmon
cload out 0 {LOAD:g}
{sim.control(f"tran 1n {STEP_STOP:.4e} 0 1n", "wrdata step.txt v(out)")}.end
"""


def port_capacitance(path):
    """Capacitance into each monitor's input, from the current through its sense source."""
    table = sim.read_wrdata(path, ["on", "off"])
    omega = 2 * np.pi * table["time"]
    return tuple(float(np.mean(table[name] / omega)) for name in ("on", "off"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    setup = sim.Setup("vmon", args.corner, CELLS)
    sim.run(setup.folder, "vmon", deck(setup))

    sweep = sim.read_wrdata(setup.folder / "dc.txt", ["vin", "out_on", "out_off", "i_on", "i_off"])
    vin = sweep["vin"]
    if vin.size != POINTS or not np.allclose(np.diff(vin), np.diff(vin)[0], rtol=1e-3):
        raise measure.MeasureError(f"sweep holds {vin.size} points, expected {POINTS}")
    error = sweep["out_on"] - vin
    gain, _ = np.polyfit(vin, sweep["out_on"], 1)
    capacitances = np.array([port_capacitance(setup.folder / f"port_{name}.txt")
                             for name in ("low", "mid", "top")])

    # the step settles onto the sweep's own output at the new input
    sim.run(setup.folder, "step", step_deck(setup))
    step = sim.read_wrdata(setup.folder / "step.txt", ["out"])
    final = float(np.interp(setup.vdd / 2 + STEP, vin, sweep["out_on"]))
    settle = measure_startup.settling_time(step["time"], step["out"], STEP_AT, final,
                                           SETTLE_TOLERANCE * STEP)

    figures = {
        "error_mv": np.abs(error).max() * 1e3,
        "offset_mv": float(np.interp(setup.vdd / 2, vin, error)) * 1e3,
        "gain": gain,
        "input_on_ff": capacitances[:, 0].max() * 1e15,
        "input_off_ff": capacitances[:, 1].max() * 1e15,
        "settle_ns": settle * 1e9,
        "on_ua": (-sweep["i_on"]).max() * 1e6,
        "off_na": np.abs(sweep["i_off"]).max() * 1e9,
        "off_mv": np.abs(sweep["out_off"]).max() * 1e3,
        "cpu_s": sim.cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "vmon bench failed")
