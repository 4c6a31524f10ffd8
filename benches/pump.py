import argparse
import pathlib
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import filter as filter_bench  # noqa: E402
import trim_table  # noqa: E402
from tacsyn import measure, measure_pump, sim  # noqa: E402

WINDOW_LOW = 0.45
WINDOW_TOP_MARGIN = 0.46
SWEEP_POINTS = 8

PERIOD = 8e-9
START = 2e-9
# the detector is held in reset through the operating point, whose flip-flops could
# otherwise settle set
ENABLE = 1e-9
HOLD_CYCLES = 1
SETTLE_CYCLES = 1
CYCLES = 1
# The step follows the truncation error at trtol 0.01 (ngspice's default is 7)
# and runs long between the pulses. Against fixed 1 ps steps the static phase
# error reads within 0.03 ps at tt and fast, where fixed 5 ps steps were up to
# 0.22 ps out.
SOLVER = "klu trtol=0.01"
MAX_STEP = "100p"
# a lock run ends just after its measured cycle
TAIL = 0.1e-9
DRIVE_LOAD = "5f"
DRIVE_NETS = ("up", "upb", "dn", "dnb")

# reference fed straight onto the detector pin, as the top's ref_in is: 10 to 90%
# edges and duty
REFERENCE_EDGES = (50e-12, 300e-12)
REFERENCE_DUTY = 0.45
# the reference's mid-rail crossing, placed near the feedback inverter's
REFERENCE_LAG = 40e-12


def states(trim):
    """Pump states held at vmid: (name, trim, up, dn, force_up, force_dn)."""
    return (
        ("up", trim, 1, 0, 0, 0),
        ("dn", trim, 0, 1, 0, 0),
        ("force_up", trim, 0, 0, 1, 0),
        ("force_dn", trim, 0, 0, 0, 1),
        ("up_trim1", 1, 1, 0, 0, 0),
        ("dn_trim1", 1, 0, 1, 0, 0),
        ("up_trim63", 63, 1, 0, 0, 0),
        ("dn_trim63", 63, 0, 1, 0, 0),
    )


def level(bit):
    return "vdd" if bit else "0"


def window(vdd):
    """Control voltages at which lock is checked: vmid and both ends of the window."""
    return {"mid": vdd / 2, "low": WINDOW_LOW, "high": vdd - WINDOW_TOP_MARGIN}


def with_mismatch(header):
    return re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b", header) is not None


def static_pump(name, trim, up, dn, force_up, force_dn):
    trim_pins = " ".join(level(trim >> k & 1) for k in range(6))
    return (f"xpump_{name} {level(up)} {level(not up)} {level(dn)} {level(not dn)} {trim_pins} "
            f"{level(force_up)} {level(force_dn)} out_{name} iunit_{name} vdd 0 tacsyn_pump\n"
            f"vsense_{name} sweep out_{name} 0\n"
            + filter_bench.unit_current(name))


def static_deck(setup, held, sweep):
    """Operating point of each state at vmid, or a sweep of up and dn across the window."""
    top = setup.vdd - WINDOW_TOP_MARGIN
    step = (top - WINDOW_LOW) / SWEEP_POINTS
    body = f"vdd vdd 0 {setup.vdd}\nvsweep sweep 0 {setup.vdd / 2}\n"
    body += "".join(static_pump(*state) for state in held)
    if sweep:
        steps = [f"dc vsweep {WINDOW_LOW} {top + step / 2} {step}",
                 "wrdata window.txt -i(vsense_up) i(vsense_dn)"]
    else:
        # vsense carries current from the sweep node into out, so a pump that sources reads negative
        lets = [f"let cur_{name} = -i(vsense_{name})" for name, *_ in held]
        steps = ["op", *lets, "print " + " ".join(f"cur_{name}" for name, *_ in held)]
    return setup.header + setup.cells + body + sim.control(*steps) + ".end\n"


def static(setup, trim, sweep=True):
    held = states(trim) if sweep else states(trim)[:2]
    found = sim.measures(sim.run(setup.folder, "static", static_deck(setup, held, False)))
    missing = [name for name, *_ in held if f"cur_{name}" not in found]
    if missing:
        raise measure.MeasureError(f"operating point lacks {missing}")
    at_mid = {name: found[f"cur_{name}"] for name, *_ in held}
    for name in at_mid:
        if name.startswith("dn") or name == "force_dn":
            at_mid[name] = -at_mid[name]
    if not sweep:
        return at_mid, None

    # the sweep holds up and dn alone, because every point needs gmin stepping
    # and the other six states took it from 6 s to 53 s of one core
    sim.run(setup.folder, "window", static_deck(setup, states(trim)[:2], True))
    table = sim.read_wrdata(setup.folder / "window.txt", ["up", "dn"])
    if table["time"].size != SWEEP_POINTS + 1:
        raise measure.MeasureError(f"window sweep has {table['time'].size} points")
    return at_mid, table


def clock_drive(name, vdd, delay):
    """A reference-rate clock through 50 ohm and a kit inverter, falling at delay at its source."""
    width = PERIOD / 2 - 50e-12
    return (f"v{name} {name}_src 0 pulse({vdd} 0 {delay} 50p 50p {width} {PERIOD})\n"
            f"r{name} {name}_src {name}_in 50\n"
            f"x{name}_n {name} {name}_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 "
            "pd=2.58 ps=2.58\n"
            f"x{name}_p {name} {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 "
            "as=0.58 pd=4.58 ps=4.58\n")


def reference_drive(vdd, edge):
    """The reference straight from a 50 ohm source, edge being its 10 to 90% time."""
    ramp = edge / 0.8
    start = START + REFERENCE_LAG - ramp / 2
    high = REFERENCE_DUTY * PERIOD - ramp
    return (f"vref ref_src 0 pulse(0 {vdd} {start:.6e} {ramp:.6e} {ramp:.6e} {high:.6e} {PERIOD})\n"
            "rref ref_src ref 50\n")


def lock_deck(setup, trim, vctrl, load_net=None, edge=None):
    vdd = setup.vdd
    trim_pins = " ".join(level(trim >> k & 1) for k in range(6))
    release = START + HOLD_CYCLES * PERIOD - PERIOD / 2
    stop = START + (HOLD_CYCLES + SETTLE_CYCLES + CYCLES) * PERIOD - PERIOD / 2 + TAIL
    body = f"""vdd vdd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vhold_level level 0 {vctrl}
{clock_drive("ref", vdd, START) if edge is None else reference_drive(vdd, edge)}{clock_drive("fb", vdd, START)}ven en 0 pwl(0 0 {ENABLE} 0 {ENABLE + 100e-12} {vdd})
xpfd ref fb en up upb dn dnb vdd 0 tacsyn_pfd
xpump up upb dn dnb {trim_pins} 0 0 out iunit_lock vdd_pump 0 tacsyn_pump
{filter_bench.unit_current("lock")}vsense out vctrl 0
xfilter vctrl level hold hold vdd 0 tacsyn_filter
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 100e-12} 0)
cvco vctrl 0 0.2p $ varactor port of the vco
"""
    if load_net:
        body += f"cextra {load_net} 0 {DRIVE_LOAD}\n"
    probes = "v(ref) v(fb) i(vsense) i(vdd_pump) v(up) v(upb) v(dn) v(dnb)"
    return (setup.header + setup.cells + body + f".options method=trap {SOLVER}\n"
            + sim.control(f"tran 1p {stop:.6e} 0 {MAX_STEP}", f"wrdata lock.txt {probes}")
            + ".end\n")


def lock(setup, trim, name, vctrl, load_net=None, edge=None):
    """Charge into the filter a cycle, the inputs' offset at the detector pins, the pump's
    supply current, and the delays from the inputs to the pump's switch gates."""
    sim.run(setup.folder, name, lock_deck(setup, trim, vctrl, load_net, edge))
    wave = sim.read_wrdata(setup.folder / "lock.txt", ["ref", "fb", "out", "idd", "up", "upb", "dn", "dnb"])
    half = setup.vdd / 2
    start = START + (HOLD_CYCLES + SETTLE_CYCLES) * PERIOD - PERIOD / 2
    stop = start + CYCLES * PERIOD
    ref = measure.crossings(wave["time"], wave["ref"], half, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], half, "rise")
    ref = ref[(ref > start) & (ref < stop)]
    if ref.size != CYCLES:
        raise measure.MeasureError(f"{name}: {ref.size} reference edges in {CYCLES} cycles")
    offset = float(np.mean(measure.phase_errors(ref, fb)))

    # integrate from mid-cycle, away from the pump pulses
    charge = measure_pump.charge_per_cycle(wave["time"], wave["out"], start, PERIOD, CYCLES)
    supply = measure_pump.charge_per_cycle(wave["time"], -wave["idd"], start, PERIOD, CYCLES)
    timing = measure_pump.switch_timing(wave["time"], *(wave[name] for name in (
        "ref", "fb", "up", "upb", "dn", "dnb")), start, stop)
    return charge, offset, supply / PERIOD, timing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--sample", type=int, default=None,
                        help="mismatch sample, seeded as signoff seeds it")
    args = parser.parse_args()
    setup = sim.Setup("pump", args.corner, cells=("tacsyn_bias", "tacsyn_pump", "tacsyn_pfd",
                                                    "tacsyn_filter", "tacsyn_coil", "tacsyn_vco",
                                                    "tacsyn_vcobuf"),
                      sample=args.sample)
    nominal = not with_mismatch(setup.header)
    trim = trim_table.trim(setup)

    # the window sweep, the drive-load and the reference-edge cases are judged without mismatch only
    at_mid, sweep = static(setup, trim, sweep=nominal)
    icp = (at_mid["up"] + at_mid["dn"]) / 2
    figures = {"trim": trim, "i_up_mid_ua": at_mid["up"] * 1e6, "i_dn_mid_ua": at_mid["dn"] * 1e6}

    errors = {}
    for point, vctrl in window(setup.vdd).items():
        charge, offset, current, timing = lock(setup, trim, f"lock_{point}", vctrl)
        errors[point] = measure_pump.static_phase_error(charge, icp, offset)
        figures[f"spe_{point}_ps"] = errors[point] * 1e12
        if point == "mid":
            figures["charge_per_cycle_fc"] = charge * 1e15
            figures["current_ua"] = current * 1e6
            figures["ref_to_up_ps"] = timing["ref_to_up"] * 1e12
            figures["fb_to_dn_ps"] = timing["fb_to_dn"] * 1e12
            figures["path_skew_ps"] = (timing["ref_to_up"] - timing["fb_to_dn"]) * 1e12
            figures["gate_width_error_ps"] = (timing["up_width"] - timing["dn_width"]
                                              - offset) * 1e12
            figures["mismatch_mid_pct"] = (at_mid["up"] - at_mid["dn"]) / icp * 100
    figures["spe_ps"] = abs(measure.worst_abs(list(errors.values()))) * 1e12

    if nominal:
        figures.update({
            "i_up_low_ua": sweep["up"][0] * 1e6,
            "i_dn_low_ua": sweep["dn"][0] * 1e6,
            "i_up_high_ua": sweep["up"][-1] * 1e6,
            "i_dn_high_ua": sweep["dn"][-1] * 1e6,
            "mismatch_worst_pct": measure_pump.worst_mismatch(sweep["up"], sweep["dn"]) * 100,
            "i_force_up_ua": at_mid["force_up"] * 1e6,
            "i_force_dn_ua": at_mid["force_dn"] * 1e6,
            "i_up_trim1_ua": at_mid["up_trim1"] * 1e6,
            "i_dn_trim1_ua": at_mid["dn_trim1"] * 1e6,
            "i_up_trim63_ua": at_mid["up_trim63"] * 1e6,
            "i_dn_trim63_ua": at_mid["dn_trim63"] * 1e6,
        })
        loaded = {}
        for net in DRIVE_NETS:
            charge, offset, _, _ = lock(setup, trim, f"lock_{net}_load", setup.vdd / 2, net)
            loaded[net] = measure_pump.static_phase_error(charge, icp, offset)
            figures[f"spe_{net}_load_ps"] = loaded[net] * 1e12
        figures["drive_load_spe_ps"] = measure_pump.largest_shift(errors["mid"], loaded) * 1e12

        edged = []
        for edge in REFERENCE_EDGES:
            charge, offset, _, timing = lock(setup, trim, f"lock_edge_{edge * 1e12:.0f}ps",
                                             setup.vdd / 2, edge=edge)
            edged.append(measure_pump.static_phase_error(charge, icp, offset))
            figures[f"spe_edge_{edge * 1e12:.0f}ps_ps"] = edged[-1] * 1e12
            figures[f"ref_to_up_edge_{edge * 1e12:.0f}ps_ps"] = timing["ref_to_up"] * 1e12
        figures["edge_spe_ps"] = abs(edged[1] - edged[0]) * 1e12

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime + time.process_time()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "pump")
