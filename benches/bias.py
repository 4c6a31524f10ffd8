import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import loads, measure, sim
from tacsyn.measure_filter import entry_time

OUTPUTS = loads.BIAS_OUTPUTS

STEP_UA = 50
RAMP_US = 2.0
EN_LOW_US = (12.0, 16.0)
STOP_US = 26.0
SETTLE_MV = 1.0

# enable step: supply up with en low, then en rising with vmid near 0 V
ENABLE_US = 3.0
ENABLE_STOP_US = 5.0
ENABLE_BAND = 0.01


def receivers():
    lines = []
    for pin in OUTPUTS:
        lines.append(f"vsense_{pin} {pin} diode_{pin} 0")
        lines.append(f"xdiode_{pin} diode_{pin} diode_{pin} 0 0 sky130_fd_pr__nfet_01v8 "
                     f"{loads.receiver(pin)}")
    return "\n".join(lines) + "\n"


def block():
    # vmid drives the loop filter with both holds closed, its heaviest load
    return (
        "xbias en ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 iunit vmid vdd 0 tacsyn_bias\n"
        "xfilter vctrl vmid hold hold vdd 0 tacsyn_filter\n"
        "rhold hold vdd 1k\n"
        "cload vctrl 0 0.7p\n"
    ) + receivers()


def steady_deck(setup, enabled=True):
    body = (
        f"vdd vdd 0 {setup.vdd}\n"
        f"ren en {'vdd' if enabled else '0'} 1k\n"
        f"iload vmid 0 dc 0 pulse(0 {STEP_UA}u 1u 1n 1n 4u 10u)\n"
        + block()
    )
    lets = [f"let cur_{pin} = i(vsense_{pin})" for pin in OUTPUTS]
    lets += ["let cur_vdd = -i(vdd)", "let volt_vmid = v(vmid)"]
    steps = [
        "op",
        *lets,
        "print " + " ".join(f"cur_{pin}" for pin in OUTPUTS) + " cur_vdd volt_vmid",
    ]
    if enabled:
        steps += [
            f"dc iload -{STEP_UA}u {STEP_UA}u {STEP_UA}u",
            "wrdata rout.txt v(vmid)",
            "tran 1n 10u",
            "wrdata step.txt v(vmid)",
        ]
    return (setup.header + setup.cells + body
            + ".options method=trap maxstep=1n klu\n" + sim.control(*steps) + ".end\n")


def start_deck(setup, en_points, step, stop, probes, extra=""):
    """Supply ramp from 0 V with en driven through its own points, all nodes from 0 V."""
    points = " ".join(f"{time * 1e-6:.6g} {level * setup.vdd:.6g}" for time, level in en_points)
    body = (
        f"vdd vdd 0 pwl(0 0 {RAMP_US * 1e-6} {setup.vdd})\n"
        f"ven en_drive 0 pwl({points})\n"
        "ren en en_drive 1k\n"
        "iload vmid 0 0\n"
        + extra
        + block()
    )
    steps = [f"tran {step} {stop * 1e-6} uic", "wrdata start.txt " + " ".join(probes)]
    # trap leaves point-to-point ringing on the mirror currents after the en
    # steps, which reads as a slow start, so these runs use gear
    return (setup.header + setup.cells + body
            + f".options method=gear maxstep={step} klu\n" + sim.control(*steps) + ".end\n")


def power_up_deck(setup):
    off, on = EN_LOW_US
    edge = 1e-3
    points = [(0, 0), (RAMP_US, 1), (off, 1), (off + edge, 0), (on, 0), (on + edge, 1)]
    probes = [f"i(vsense_{pin})" for pin in OUTPUTS]
    return start_deck(setup, points, "5n", STOP_US, probes)


def enable_deck(setup):
    rise = ENABLE_US * 1e-6
    points = [(0, 0), (ENABLE_US, 0), (ENABLE_US + 1e-3, 1)]
    probes = ["v(vmid)"] + [f"i(vsense_{pin})" for pin in OUTPUTS]
    # the output device charges vmid during the supply ramp, so a bench
    # switch empties vmid and the held filter nodes until en rises
    clear = (
        f"vclear clear 0 pwl(0 1 {rise - 20e-9} 1 {rise - 19e-9} 0)\n"
        "sclear vmid 0 clear 0 discharge\n"
        ".model discharge sw vt=0.5 vh=0.1 ron=10 roff=1e12\n"
    )
    return start_deck(setup, points, "1n", ENABLE_STOP_US, probes, clear)


def enable(setup):
    """Times from en rising until vmid holds within 1% and every output within 10%."""
    sim.run(setup.folder, "enable", enable_deck(setup))
    wave = sim.read_wrdata(setup.folder / "start.txt", ["vmid", *OUTPUTS])
    t = wave["time"]
    stop = ENABLE_STOP_US * 1e-6
    if t[-1] < stop * 0.999:
        raise measure.MeasureError("enable run ended early")
    rise = ENABLE_US * 1e-6
    start_vmid = np.interp(rise, t, wave["vmid"])
    final = np.interp(stop, t, wave["vmid"])
    vmid_time = entry_time(t, wave["vmid"], final * (1 - ENABLE_BAND),
                           final * (1 + ENABLE_BAND), rise, stop)
    output_time = 0.0
    for pin in OUTPUTS:
        value = np.interp(stop, t, wave[pin])
        low, high = sorted((0.9 * value, 1.1 * value))
        output_time = max(output_time, entry_time(t, wave[pin], low, high, rise, stop))
    return vmid_time, start_vmid, output_time


def operating_point(setup, enabled):
    name = "steady" if enabled else "disabled"
    found = sim.measures(sim.run(setup.folder, name, steady_deck(setup, enabled)))
    names = [f"cur_{pin}" for pin in OUTPUTS] + ["cur_vdd", "volt_vmid"]
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{name} operating point lacks {missing}")
    return {pin: found[f"cur_{pin}"] for pin in OUTPUTS}, found


def steady(setup):
    currents, found = operating_point(setup, enabled=True)

    sweep = sim.read_wrdata(setup.folder / "rout.txt", ["vmid"])
    if sweep["time"].size != 3:
        raise measure.MeasureError("output resistance sweep needs three points")
    sink, rest, source = sweep["vmid"]
    step = STEP_UA * 1e-6
    # iload is drawn out of vmid, so a positive step sources current
    r_source = (rest - source) / step
    r_sink = (sink - rest) / step

    wave = sim.read_wrdata(setup.folder / "step.txt", ["vmid"])
    t, v = wave["time"], wave["vmid"]
    band = SETTLE_MV * 1e-3
    settle = 0.0
    for start, stop in ((1e-6, 4.9e-6), (5e-6, 9.9e-6)):
        final = np.interp(stop, t, v)
        settle = max(settle, entry_time(t, v, final - band, final + band, start, stop))
    return currents, found["cur_vdd"], found["volt_vmid"], r_source, r_sink, settle


def power_up(setup, dc):
    sim.run(setup.folder, "power_up", power_up_deck(setup))
    wave = sim.read_wrdata(setup.folder / "start.txt", list(OUTPUTS))
    t = wave["time"]
    if t[-1] < STOP_US * 1e-6 * 0.999:
        raise measure.MeasureError("power-up run ended early")
    off, on = (time * 1e-6 for time in EN_LOW_US)
    stop = STOP_US * 1e-6

    def within(start, end):
        """Time until every output holds within 10% of its dc value, and the worst error at end."""
        entry, error = 0.0, 0.0
        for pin in OUTPUTS:
            low, high = sorted((0.9 * dc[pin], 1.1 * dc[pin]))
            entry = max(entry, entry_time(t, wave[pin], low, high, start, end))
            error = max(error, abs(np.interp(end, t, wave[pin]) / dc[pin] - 1))
        return entry, error

    start_time, start_error = within(t[0], off - 0.1e-6)
    restart_time, restart_error = within(on, stop - 0.1e-6)
    return start_time, start_error, restart_time, restart_error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    args = parser.parse_args()
    setup = sim.Setup("bias", args.corner, cells=("tacsyn_bias", "tacsyn_filter"))

    currents, idd, vmid, r_source, r_sink, settle = steady(setup)
    start_time, start_error, restart_time, restart_error = power_up(setup, currents)
    vmid_enable, vmid_before, outputs_enable = enable(setup)
    off_currents, off_found = operating_point(setup, enabled=False)

    figures = {f"i_{pin}_ua": currents[pin] * 1e6 for pin in OUTPUTS}
    cml = [currents[pin] * 1e6 for pin in OUTPUTS if pin.startswith("ib_cml")]
    figures.update({"i_cml_min_ua": min(cml), "i_cml_max_ua": max(cml)})
    figures.update({
        "vmid_v": vmid,
        "vmid_error_mv": (vmid - setup.vdd / 2) * 1e3,
        "vmid_rout_source_ohm": r_source,
        "vmid_rout_sink_ohm": r_sink,
        "vmid_settle_ns": settle * 1e9,
        "vmid_enable_ns": vmid_enable * 1e9,
        "vmid_before_enable_v": vmid_before,
        "outputs_enable_ns": outputs_enable * 1e9,
        "idd_ma": idd * 1e3,
        "startup_us": start_time * 1e6,
        "startup_error_pct": start_error * 100,
        "restart_us": restart_time * 1e6,
        "restart_error_pct": restart_error * 100,
        "disabled_output_ua": measure.worst_abs(list(off_currents.values())) * 1e6,
        "disabled_idd_ua": off_found["cur_vdd"] * 1e6,
        "cpu_s": sim.cpu_seconds(),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "bias")
