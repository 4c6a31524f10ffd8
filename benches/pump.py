import argparse
import pathlib
import re
import sys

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
# The charge a cycle is still moving when it is measured, because the dummy
# buffer's output and the pump's common nodes settle under the pulses for some
# 100 ns and vctrl drifts with the net charge. At slow, sample 3, 0.45 V the
# error went from -13.2 ps in the measured cycle to -17.4 ps 130 ns later
# (standalone run of 20 cycles). The period moved on by CHECK_SHIFT, which swaps
# the measured pump pulse for the next, gives the change as spe_drift_ps, the
# largest over vmid and the window's ends. The moved period ends between time
# points, where a stiff node's current still alternates from step to step, so
# every period is cut on the running charge instead of the interpolated current.
# The drive-load and reference-edge cases are differences at vmid and end after
# their measured cycle.
CHECK_SHIFT = 0.75 * PERIOD
# The step follows the truncation error at trtol 0.3 (ngspice's default is 7)
# and runs long between the pulses. Against trtol 0.1 this took 28% of the
# transient iterations off a sample and moved its static phase errors by at most
# 0.07 ps at tt sample 1 and slow sample 14, and by 0.13 ps at cold and fast
# sample 1 (standalone). Without mismatch at tt the window's low end moved by
# 0.17 ps and edge_spe_ps by 0.29 ps. trtol 0.5 moved slow sample 14 by up to
# 0.27 ps, and a 400 ps largest step saved another 5 to 7% of the iterations but
# moved the low end at tt by 0.36 ps. Earlier runs read trtol 0.1 within 0.12 ps
# of trtol 0.01, and trtol 0.01 within 0.03 ps of fixed 1 ps steps.
SOLVER = "klu trtol=0.3"
MAX_STEP = "100p"
# Newton from the junction guesses never finds the bias cell's operating point
# (tt, slow, cold and fast, with and without mismatch), so both decks go straight
# to gmin stepping and skip 100 lost iterations each time.
OPERATING_POINT = "noopiter"
# a lock run ends just after its last measured period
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
    return (setup.header + setup.cells + body + f".options {OPERATING_POINT}\n"
            + sim.control(*steps) + ".end\n")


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
    return f"vref ref_src 0 pulse({reference_pulse(vdd, edge)})\nrref ref_src ref 50\n"


def reference_pulse(vdd, edge):
    ramp = edge / 0.8
    start = START + REFERENCE_LAG - ramp / 2
    high = REFERENCE_DUTY * PERIOD - ramp
    return f"0 {vdd} {start:.6e} {ramp:.6e} {ramp:.6e} {high:.6e} {PERIOD}"


def lock_deck(setup, trim, cases, edged=False, checked=()):
    """Detector, pump and filter held at a level until release, one transient for each case.

    cases maps a run's name to its control voltage, its loaded drive net (or
    None) and its reference edge (or None for the clock drive). The cases of one
    deck are altered in place (the level, loads of zero or DRIVE_LOAD, the
    reference's ramps) so that they share one parse and, in a mismatch sample,
    the same device draws. The cases named in checked run on through the check
    period.
    """
    vdd = setup.vdd
    trim_pins = " ".join(level(trim >> k & 1) for k in range(6))
    release = START + HOLD_CYCLES * PERIOD - PERIOD / 2
    measured = START + (HOLD_CYCLES + SETTLE_CYCLES + CYCLES) * PERIOD - PERIOD / 2
    if edged:
        ref = reference_drive(vdd, next(iter(cases.values()))[2])
    else:
        ref = clock_drive("ref", vdd, START)
    loads = sorted({case[1] for case in cases.values() if case[1]}, key=DRIVE_NETS.index)
    body = f"""vdd vdd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vhold_level level 0 {vdd / 2}
{ref}{clock_drive("fb", vdd, START)}ven en 0 pwl(0 0 {ENABLE} 0 {ENABLE + 100e-12} {vdd})
xpfd ref fb en up upb dn dnb vdd 0 tacsyn_pfd
xpump up upb dn dnb {trim_pins} 0 0 out iunit_lock vdd_pump 0 tacsyn_pump
{filter_bench.unit_current("lock")}vsense out vctrl 0
xfilter vctrl level hold hold vdd 0 tacsyn_filter
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 100e-12} 0)
cvco vctrl 0 0.2p $ varactor port of the vco
"""
    body += "".join(f"cextra_{net} {net} 0 0\n" for net in loads)
    probes = "v(ref) v(fb) i(vsense) i(vdd_pump) v(up) v(upb) v(dn) v(dnb)"
    steps = []
    for name, (vctrl, load_net, edge) in cases.items():
        steps.append(f"alter vhold_level dc = {vctrl:.6f}")
        steps += [f"alter cextra_{net} = {DRIVE_LOAD if net == load_net else 0}" for net in loads]
        if edged:
            steps.append(f"alter @vref[pulse] = [ {reference_pulse(vdd, edge)} ]")
        stop = measured + (CHECK_SHIFT if name in checked else 0) + TAIL
        steps += [f"tran 1p {stop:.6e} 0 {MAX_STEP}", f"wrdata {name}.txt {probes}",
                  "rusage trantime traniter tranpoints"]
    return (setup.header + setup.cells + body + f".options method=trap {SOLVER} {OPERATING_POINT}\n"
            + sim.control(*steps) + ".end\n")


def lock(setup, trim, name, cases, icp, edged=False, checked=()):
    """Static phase error of each case, the inputs' offset at the detector pins, the charge
    into the filter a cycle, the pump's supply current, the delays from the inputs to the
    pump's switch gates, and for the checked cases the error's change into the next cycle."""
    sim.run(setup.folder, name, lock_deck(setup, trim, cases, edged, checked))
    half = setup.vdd / 2
    start = START + (HOLD_CYCLES + SETTLE_CYCLES) * PERIOD - PERIOD / 2
    stop = start + CYCLES * PERIOD
    found = {}
    for case in cases:
        wave = sim.read_wrdata(setup.folder / f"{case}.txt",
                               ["ref", "fb", "out", "idd", "up", "upb", "dn", "dnb"])
        ref = measure.crossings(wave["time"], wave["ref"], half, "rise")
        fb = measure.crossings(wave["time"], wave["fb"], half, "rise")
        ref = ref[(ref > start) & (ref < stop)]
        if ref.size != CYCLES:
            raise measure.MeasureError(f"{case}: {ref.size} reference edges in {CYCLES} cycles")
        offset = float(np.mean(measure.phase_errors(ref, fb)))

        # integrate from mid-cycle, away from the pump pulses
        if case in checked:
            charge, drift = measure_pump.charge_drift(wave["time"], wave["out"], start, PERIOD,
                                                      CYCLES, CHECK_SHIFT)
        else:
            charge = measure_pump.summed_charge(wave["time"], wave["out"], start, PERIOD, CYCLES)
            drift = None
        supply = measure_pump.summed_charge(wave["time"], -wave["idd"], start, PERIOD, CYCLES)
        timing = measure_pump.switch_timing(wave["time"], *(wave[net] for net in (
            "ref", "fb", "up", "upb", "dn", "dnb")), start, stop)
        found[case] = dict(error=measure_pump.static_phase_error(charge, icp, offset),
                           drift=None if drift is None else drift / icp, charge=charge,
                           offset=offset, current=supply / PERIOD, timing=timing)
    return found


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

    # the gain test runs in place where the table has no entry for the supply and temperature
    from_table = trim_table.entry_for(setup) is not None
    if not from_table:
        import model as model_bench
        model_bench.WORKERS = sim.runs_at_once(2)
    trim = trim_table.trim(setup)

    # the window sweep, the drive-load and the reference-edge cases are judged without mismatch only
    at_mid, sweep = static(setup, trim, sweep=nominal)
    icp = (at_mid["up"] + at_mid["dn"]) / 2
    figures = {"trim": trim, "trim_from_table": int(from_table),
               "i_up_mid_ua": at_mid["up"] * 1e6, "i_dn_mid_ua": at_mid["dn"] * 1e6}

    points = window(setup.vdd)
    cases = {f"lock_{point}": (vctrl, None, None) for point, vctrl in points.items()}
    if nominal:
        cases.update({f"lock_{net}_load": (points["mid"], net, None) for net in DRIVE_NETS})
    found = lock(setup, trim, "lock", cases, icp, checked=[f"lock_{point}" for point in points])
    errors = {point: found[f"lock_{point}"]["error"] for point in points}
    for point, error in errors.items():
        figures[f"spe_{point}_ps"] = error * 1e12
    mid = found["lock_mid"]
    timing = mid["timing"]
    figures.update({
        "charge_per_cycle_fc": mid["charge"] * 1e15,
        "current_ua": mid["current"] * 1e6,
        "ref_to_up_ps": timing["ref_to_up"] * 1e12,
        "fb_to_dn_ps": timing["fb_to_dn"] * 1e12,
        "path_skew_ps": (timing["ref_to_up"] - timing["fb_to_dn"]) * 1e12,
        "gate_width_error_ps": (timing["up_width"] - timing["dn_width"] - mid["offset"]) * 1e12,
        "mismatch_mid_pct": (at_mid["up"] - at_mid["dn"]) / icp * 100,
    })
    figures["spe_ps"] = abs(measure.worst_abs(list(errors.values()))) * 1e12
    drifts = [found[f"lock_{point}"]["drift"] for point in points]
    figures["spe_drift_ps"] = measure.worst_abs(drifts) * 1e12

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
        loaded = {net: found[f"lock_{net}_load"]["error"] for net in DRIVE_NETS}
        for net, error in loaded.items():
            figures[f"spe_{net}_load_ps"] = error * 1e12
        figures["drive_load_spe_ps"] = measure_pump.largest_shift(errors["mid"], loaded) * 1e12

        names = {edge: f"lock_edge_{edge * 1e12:.0f}ps" for edge in REFERENCE_EDGES}
        edged = lock(setup, trim, "lock_edge",
                     {name: (points["mid"], None, edge) for edge, name in names.items()}, icp,
                     edged=True)
        for edge, name in names.items():
            figures[f"spe_edge_{edge * 1e12:.0f}ps_ps"] = edged[name]["error"] * 1e12
            figures[f"ref_to_up_edge_{edge * 1e12:.0f}ps_ps"] = (
                edged[name]["timing"]["ref_to_up"] * 1e12)
        first, second = (edged[names[edge]]["error"] for edge in REFERENCE_EDGES)
        figures["edge_spe_ps"] = abs(second - first) * 1e12

    figures["cpu_s"] = sim.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "pump")
