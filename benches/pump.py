import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import measure, measure_pump, sim

IUNIT = 31.25e-6
TRIM = 32
WINDOW_LOW = 0.45
WINDOW_TOP_MARGIN = 0.46
SWEEP_POINTS = 40

PERIOD = 8e-9
START = 2e-9
HOLD_CYCLES = 2
SETTLE_CYCLES = 4
CYCLES = 8
ALIGN_TOLERANCE = 0.5e-12
ALIGN_TRIES = 4

# pump states held at vmid: (name, trim, up, dn, force_up, force_dn)
STATES = (
    ("up", TRIM, 1, 0, 0, 0),
    ("dn", TRIM, 0, 1, 0, 0),
    ("force_up", TRIM, 0, 0, 1, 0),
    ("force_dn", TRIM, 0, 0, 0, 1),
    ("up_trim1", 1, 1, 0, 0, 0),
    ("dn_trim1", 1, 0, 1, 0, 0),
    ("up_trim63", 63, 1, 0, 0, 0),
    ("dn_trim63", 63, 0, 1, 0, 0),
)


def level(bit):
    return "vdd" if bit else "0"


def static_pump(name, trim, up, dn, force_up, force_dn):
    trim_pins = " ".join(level(trim >> k & 1) for k in range(6))
    return (f"xpump_{name} {level(up)} {level(not up)} {level(dn)} {level(not dn)} {trim_pins} "
            f"{level(force_up)} {level(force_dn)} out_{name} iunit_{name} vdd 0 tacsyn_pump\n"
            f"vsense_{name} sweep out_{name} 0\n"
            f"iunit_{name} 0 iunit_{name} {IUNIT}\n")


def static_deck(setup):
    top = setup.vdd - WINDOW_TOP_MARGIN
    step = (top - WINDOW_LOW) / SWEEP_POINTS
    body = f"vdd vdd 0 {setup.vdd}\nvsweep sweep 0 {setup.vdd / 2}\n"
    body += "".join(static_pump(*state) for state in STATES)
    # vsense carries current from the sweep node into out, so a pump that sources reads negative
    lets = [f"let cur_{name} = -i(vsense_{name})" for name, *_ in STATES]
    steps = ["op", *lets, "print " + " ".join(f"cur_{name}" for name, *_ in STATES),
             f"dc vsweep {WINDOW_LOW} {top + step / 2} {step}",
             "wrdata window.txt -i(vsense_up) i(vsense_dn)"]
    return setup.header + setup.cells + body + sim.control(*steps) + ".end\n"


def static(setup):
    log = sim.run(setup.folder, "static", static_deck(setup))
    found = sim.measures(log)
    missing = [name for name, *_ in STATES if f"cur_{name}" not in found]
    if missing:
        raise measure.MeasureError(f"operating point lacks {missing}")
    at_mid = {name: found[f"cur_{name}"] for name, *_ in STATES}
    for name in ("dn", "force_dn", "dn_trim1", "dn_trim63"):
        at_mid[name] = -at_mid[name]

    sweep = sim.read_wrdata(setup.folder / "window.txt", ["up", "dn"])
    if sweep["time"].size != SWEEP_POINTS + 1:
        raise measure.MeasureError(f"window sweep has {sweep['time'].size} points")
    return at_mid, sweep


def lock_deck(setup, fb_delay):
    vdd = setup.vdd
    width = PERIOD / 2 - 50e-12
    trim_pins = " ".join(level(TRIM >> k & 1) for k in range(6))
    release = START + HOLD_CYCLES * PERIOD - PERIOD / 2
    stop = START + (HOLD_CYCLES + SETTLE_CYCLES + CYCLES) * PERIOD
    body = f"""vdd vdd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vmid vmid 0 {vdd / 2}
vref ref_src 0 pulse(0 {vdd} {START} 50p 50p {width} {PERIOD})
rref ref_src ref 50
vfb fb_src 0 pulse({vdd} 0 {START + fb_delay} 50p 50p {width} {PERIOD})
rfb fb_src fb_in 50
xfb_n fb fb_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd ref fb vdd up upb dn dnb vdd 0 tacsyn_pfd
xpump up upb dn dnb {trim_pins} 0 0 out iunit vdd_pump 0 tacsyn_pump
iunit 0 iunit {IUNIT}
vsense out vctrl 0
xfilter vctrl vmid hold hold vdd 0 tacsyn_filter
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 100e-12} 0)
cvco vctrl 0 0.2p $ varactor port of the vco
"""
    probes = "v(ref) v(fb) i(vsense) i(vdd_pump) v(vctrl)"
    return (setup.header + setup.cells + body + ".options method=trap\n"
            + sim.control(f"tran 1p {stop} 0 2p", f"wrdata lock.txt {probes}") + ".end\n")


def lock(setup):
    """Aligned inputs at the detector pins, pump into the loop filter."""
    fb_delay = 0.0
    for _ in range(ALIGN_TRIES):
        sim.run(setup.folder, "lock", lock_deck(setup, fb_delay))
        wave = sim.read_wrdata(setup.folder / "lock.txt", ["ref", "fb", "out", "idd", "vctrl"])
        half = setup.vdd / 2
        ref = measure.crossings(wave["time"], wave["ref"], half, "rise")
        fb = measure.crossings(wave["time"], wave["fb"], half, "rise")
        offset = np.mean(measure.phase_errors(ref, fb))
        if abs(offset) < ALIGN_TOLERANCE:
            break
        fb_delay -= offset
    else:
        raise measure.MeasureError(f"inputs still {offset * 1e12:.2f} ps apart")

    # integrate from mid-cycle, away from the pump pulses
    start = START + (HOLD_CYCLES + SETTLE_CYCLES) * PERIOD - PERIOD / 2
    charge = measure_pump.charge_per_cycle(wave["time"], wave["out"], start, PERIOD, CYCLES)
    supply = measure_pump.charge_per_cycle(wave["time"], -wave["idd"], start, PERIOD, CYCLES)
    vctrl_drift = np.interp(start + CYCLES * PERIOD, wave["time"], wave["vctrl"]) \
        - np.interp(start, wave["time"], wave["vctrl"])
    return charge, supply / PERIOD, vctrl_drift


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    args = parser.parse_args()
    setup = sim.Setup("pump", args.corner, cells=("tacsyn_pump", "tacsyn_pfd", "tacsyn_filter"))

    at_mid, sweep = static(setup)
    mismatch = measure_pump.worst_mismatch(sweep["up"], sweep["dn"])
    icp = (at_mid["up"] + at_mid["dn"]) / 2
    charge, current, drift = lock(setup)

    figures = {
        "i_up_low_ua": sweep["up"][0] * 1e6,
        "i_dn_low_ua": sweep["dn"][0] * 1e6,
        "i_up_mid_ua": at_mid["up"] * 1e6,
        "i_dn_mid_ua": at_mid["dn"] * 1e6,
        "i_up_high_ua": sweep["up"][-1] * 1e6,
        "i_dn_high_ua": sweep["dn"][-1] * 1e6,
        "mismatch_worst_pct": mismatch * 100,
        "i_force_up_ua": at_mid["force_up"] * 1e6,
        "i_force_dn_ua": at_mid["force_dn"] * 1e6,
        "i_up_trim1_ua": at_mid["up_trim1"] * 1e6,
        "i_dn_trim1_ua": at_mid["dn_trim1"] * 1e6,
        "i_up_trim63_ua": at_mid["up_trim63"] * 1e6,
        "i_dn_trim63_ua": at_mid["dn_trim63"] * 1e6,
        "charge_per_cycle_fc": charge * 1e15,
        "spe_ps": charge / icp * 1e12,
        "vctrl_drift_mv": drift * 1e3,
        "current_ua": current * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
