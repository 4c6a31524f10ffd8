#!/usr/bin/env python3
"""Loop model fitted from block runs at one corner: bandwidth, margin and cold start."""

import argparse
import concurrent.futures
import functools
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import filter as filter_bench  # noqa: E402
import pfd as pfd_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from tacsyn import (behaviour, cosim, measure, measure_filter, measure_model,  # noqa: E402
                    measure_pump, measure_vco, model, sim, stepping)

LEAVES = ["tacsyn_bias", "tacsyn_coil", "tacsyn_vco", "tacsyn_vcobuf", "tacsyn_cmldiv2",
          "tacsyn_cml2cmos", "tacsyn_tspc_div2", "tacsyn_pfd", "tacsyn_pump", "tacsyn_filter"]
if (sim.SPICE / "tacsyn_vmon.spice").exists():
    LEAVES.append("tacsyn_vmon")
REFERENCES = (122e6, 125e6, 128e6)
RATIO = 32
BANDS = 16
WINDOW_LOW = 0.45
WINDOW_TOP = 0.46
TRIM_START = 32
FORCE_UNITS = 4

# time from en to a running feedback clock, the plan's figure
VCO_START = 0.5e-6

PFD_CYCLES = 2
PFD_LAG = 1e-9
# the runs stop this long after the last reference edge that they measure
CYCLE_TAIL = 0.5e-9
# one count of the search's 2-slot window (64 reference cycles, both fb edges)
# at the oscillator, so a trial nearer than this to its target can count either way
SEARCH_COUNT = REFERENCES[-1] / 4
LOCAL_DELTA = 0.05
PUMP_OFFSET = 100e-12
# the charge of the second cycle, before the replica amplifier follows the moved output
PUMP_CYCLES = 2
PORT_STEP = 0.02
PORT_START = 8e-9
PORT_STOP = 18e-9
VMID_SHARE = 0.1
LOAD_SWEEP_UA = 300
LOAD_STEP_UA = 5
AC_SPAN = ("1meg", "1g")
LOOP_BAND = 100e6
OTHER_TOLERANCE = 0.3
LAG_BAND = 300e6
# the varactor gates' own bias network bends the port off one R-C branch by about 5%
PORT_TOLERANCE = 0.08
# shorter than the vco bench's runs, which read bands 1 to 5 MHz closer to settled
VCO_STOP = 14e-9
# KLU gives these transients the waveforms of the sparse solver in less time,
# but .noise needs the sparse one
OPTIONS = ".options method=trap klu"

# The detector and pump decks step at EDGE_STEP from EDGE_BEFORE ahead of each
# rising edge of either clock to EDGE_AFTER behind it, and at up to
# EDGE_COARSE_STEP between, falling edges included, since the detector acts on
# rising edges only. Against fine steps around the falling edges too, each deck
# took about 30% less CPU, the detector's delay moved by under 0.01 ps, and the
# pump gain (lag and lead in decks of their own) by 60 ppm at tt and 0.1% at
# fast (model at tt and fast, standalone).
EDGE_STEP = 2e-12
EDGE_COARSE_STEP = 100e-12
EDGE_BEFORE = 0.3e-9
EDGE_AFTER = 1.0e-9


def edge_steps(delays, stop):
    """Fine steps around every rising clock edge whose source starts at one of delays.

    The reference source rises at its delay, and the feedback source falls
    there, so that the feedback inverter's output rises.
    """
    period = pfd_bench.PERIOD
    edges = [delay + k * period for delay in delays for k in range(int(stop / period) + 1)]
    return stepping.Schedule(EDGE_STEP, EDGE_COARSE_STEP,
                             [(edge - EDGE_BEFORE, edge + EDGE_AFTER) for edge in edges
                              if edge < stop], stop=float(f"{stop}"))

# ngspice runs at once at most, each on one thread: the band, gain and pump
# runs are independent decks in folders of their own. Under signoff, which
# already fills the cores with corners and benches, one at a time. Elsewhere
# only idle cores are taken, because where every core is busy more runs at
# once only slow each other, and where cores are idle, four halve the wall time.
WORKERS = 4


def idle_workers():
    """How many runs to start at once: the idle cores now, from 1 to WORKERS.

    The kernel's count of runnable tasks (the fourth field of
    /proc/loadavg) includes this bench's own process.
    """
    try:
        runnable = int(pathlib.Path("/proc/loadavg").read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 1
    return max(1, min(WORKERS, (os.cpu_count() or 1) - runnable + 1))


def concurrently(calls):
    """The results of calls (functions of no argument) in order, one at a time under signoff."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=sim.runs_at_once(idle_workers())) as pool:
        runs = [pool.submit(call) for call in calls]
        return [run.result() for run in runs]


# stand-in for the monitor buffer's input until its cell exists: one small gate
MONITOR_GATE = "sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def trim_pins(code):
    return " ".join("vdd" if code >> k & 1 else "0" for k in range(6))


def pump_line(tag, up, dn, code, force_up, force_dn, out):
    """A pump fed from its own bias block's unit current."""
    level = {True: "vdd", False: "0"}
    return (filter_bench.bias(tag, iunit_sense=False)
            + f"vsense_iunit{tag} iunit{tag} iunit_pump{tag} 0\n"
            f"xpump{tag} {level[up]} {level[not up]} {level[dn]} {level[not dn]} {trim_pins(code)} "
            f"{level[force_up]} {level[force_dn]} {out} iunit_pump{tag} vdd 0 tacsyn_pump\n")


def gain_test(setup):
    """Force up and force down into R with C1 held."""
    body = f"vdd vdd 0 {setup.vdd}\n"
    for tag, up in (("_up", True), ("_dn", False)):
        body += pump_line(tag, False, False, TRIM_START, up, not up, f"vctrl{tag}")
        body += f"xfilter{tag} vctrl{tag} vmid{tag} 0 vdd vdd 0 tacsyn_filter\n"
    steps = [
        "op",
        "let swing_up = v(vctrl_up) - v(vmid_up)",
        "let swing_dn = v(vmid_dn) - v(vctrl_dn)",
        "let vmid_rest = v(vmid_up)",
        "let iunit_pin = i(vsense_iunit_up)",
        "print swing_up swing_dn vmid_rest iunit_pin",
    ]
    deck = setup.header + setup.cells + body + sim.control(*steps) + ".end\n"
    found = sim.measures(sim.run(setup.folder, "gain_test", deck))
    names = ("swing_up", "swing_dn", "vmid_rest", "iunit_pin")
    if any(name not in found for name in names):
        raise measure.MeasureError(f"gain test lacks {[n for n in names if n not in found]}")
    vmid = found["vmid_rest"]
    return dict(vmid=vmid, v_up=vmid + found["swing_up"], v_dn=vmid - found["swing_dn"],
                iunit=found["iunit_pin"])


def vmid_drive(setup):
    """Source and sink limits and output resistance of the vmid amplifier."""
    body = f"vdd vdd 0 {setup.vdd}\n" + filter_bench.bias("_load") + "iload vmid_load 0 dc 0\n"
    steps = [f"dc iload -{LOAD_SWEEP_UA}u {LOAD_SWEEP_UA}u {LOAD_STEP_UA}u",
             "wrdata vmid_load.txt v(vmid_load)"]
    sim.run(setup.folder, "vmid_load", setup.header + setup.cells + body + ".options klu\n"
            + sim.control(*steps) + ".end\n")
    sweep = sim.read_wrdata(setup.folder / "vmid_load.txt", ["vmid"])
    return measure_model.current_limit(sweep["time"], sweep["vmid"], VMID_SHARE)


def core_runs(setup, name, cases, stop=VCO_STOP):
    """vco_bench.run_tran's results for each (band, vctrl), one core a deck.

    A deck of many cores costs more than its cores apart: the 16 bands at
    vmid took 86 s of one core at tt as one deck and 34 s as 16. The bias
    block's starting guess is found once, before the decks that share it.
    """
    vco_bench.bias_guess(setup)
    calls = [functools.partial(vco_bench.run_tran, setup, f"{name}_{k}", [case], stop)
             for k, case in enumerate(cases)]
    return [results[0][0] for results in concurrently(calls)]


def band_points(setup, voltages, every=False):
    """The bands that the logic's searches try at vmid, and the band nearest 4.0 GHz at the forced
    swing's ends.

    The searches for the three references try ten of the sixteen bands
    at tt, and a band that no search tries changes no figure. The logic's
    parameter set takes such a band from its neighbours in 1/f^2, within
    1 MHz of its measured frequency (tt, every band measured). With every
    set, every band is measured at vmid. Rows are the voltages; a band
    left out is NaN.
    """
    points = np.full((3, BANDS), np.nan)
    targets = [RATIO * fref for fref in REFERENCES]
    wanted = list(range(BANDS)) if every else measure_model.search_bands(points[1], targets, SEARCH_COUNT)
    while wanted:
        mid_points(setup, voltages[1], points, wanted)
        wanted = measure_model.search_bands(points[1], targets, SEARCH_COUNT)
    nearest = int(np.nanargmin(np.abs(points[1] - RATIO * REFERENCES[1])))
    swing_points(setup, voltages, points, [nearest])
    return points


def mid_points(setup, vmid, points, bands):
    """Fill in bands at vmid, a deck each."""
    vco_bench.bias_guess(setup)
    calls = [functools.partial(vco_bench.run_tran, setup, f"bands_mid_{band}", [(band, vmid)], VCO_STOP)
             for band in bands]
    for band, (results, _) in zip(bands, concurrently(calls)):
        points[1, band] = results[0][0]


def swing_points(setup, voltages, points, bands, name="bands_swing"):
    """Fill in the forced swing's ends of bands, a deck each."""
    cases = [(band, v) for v in (voltages[0], voltages[2]) for band in bands]
    results = core_runs(setup, name, cases)
    swing = np.array([result[0] for result in results]).reshape(2, len(bands))
    points[0, bands], points[2, bands] = swing


def local_gain(setup, points):
    """Slope at each (band, vctrl) from two cores LOCAL_DELTA either side."""
    cases = [(band, v + d) for band, v in points for d in (-LOCAL_DELTA, LOCAL_DELTA)]
    results = core_runs(setup, "local", cases)
    freq = np.array([result[0] for result in results])
    return (freq[1::2] - freq[0::2]) / (2 * LOCAL_DELTA)


def running_port(setup, band, vctrl):
    """Capacitance from vctrl into the running oscillator, from a step of PORT_STEP each way.

    The two cores share one deck, so that the difference of their charges
    keeps out what the time steps add to each.
    """
    vdd = setup.vdd
    body = ""
    for k, sign in enumerate((-1, 1)):
        after = vctrl + sign * PORT_STEP
        drive = f"pwl(0 {vctrl:.4f} {PORT_START:.4e} {vctrl:.4f} {PORT_START + 50e-12:.4e} {after:.4f})"
        body += vco_bench.instance(k, band, vctrl, vdd, drive=drive)
        body += f".ic v(tp{k})={vdd + 0.05:.4f} v(tn{k})={vdd - 0.05:.4f}\n"
    start = PORT_START - 1e-9
    deck = (f"tacsyn vco port running at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f"{OPTIONS}\nvdd vdd 0 {vdd}\n{body}\n"
            + sim.control(f"tran {vco_bench.STEP:.4e} {PORT_STOP:.4e} {start:.4e} {vco_bench.STEP:.4e}",
                          "wrdata port.txt i(vctrl0) i(vctrl1) v(tp0,tn0) v(tp1,tn1)")
            + ".end\n")
    sim.run(setup.folder / "port", "port", deck)
    wave = sim.read_wrdata(setup.folder / "port" / "port.txt", ["low", "high", "tank_low", "tank_high"])
    t = wave["time"]
    for name in ("tank_low", "tank_high"):
        if np.ptp(wave[name][t > PORT_STOP - 1e-9]) < 0.2:
            raise measure.MeasureError("the oscillator is not running in the port run")
    # the source current flows into its positive node, so the port draws its negative
    charge = {name: -measure.mean_power(t, wave[name], 1.0) * (t[-1] - t[0])
              for name in ("low", "high")}
    capacitance = (charge["high"] - charge["low"]) / (2 * PORT_STEP)
    if capacitance <= 0:
        raise measure.MeasureError(f"the running port took {capacitance:.3g} F")
    return capacitance


def top_wire_lines(node):
    """The top's own capacitors on vctrl, moved onto node."""
    text = (sim.SPICE / "tacsyn_top.spice").read_text()
    lines = []
    for match in re.finditer(r"(?im)^(c\w*)\s+(\S+)\s+(\S+)\s+(\S+)", text):
        name, a, b, value = match.groups()
        if "vctrl" in (a.lower(), b.lower()):
            nodes = [node if n.lower() == "vctrl" else "0" if n.lower() == "vss" else n
                     for n in (a, b)]
            lines.append(f"{name}_copy {nodes[0]} {nodes[1]} {value}\n")
    return "".join(lines)


def vctrl_loads(setup, band):
    """The vco port and the other loads on vctrl at vmid, and the varactor's lag behind the port."""
    mid = setup.vdd / 2
    monitor = "tacsyn_vmon" in setup.cells.lower()
    varactor = measure_model.varactor_nodes(setup.cells)
    if len(varactor) != 1:
        raise measure.MeasureError(f"varactors sit on {sorted(varactor)}, expected one node")
    varactor = varactor.pop()
    tune = "v(vctrl0)" if varactor == "vctrl" else f"v(xvco0.{varactor})"
    body = (f"vdd vdd 0 {setup.vdd}\n"
            + vco_bench.instance(0, band, mid, setup.vdd, drive="ac 1")
            + pump_line("", False, False, TRIM_START, False, False, "other")
            + top_wire_lines("other")
            + f"vother other 0 dc {mid} ac 1\n")
    if monitor:
        # enabled, so its input switch adds the sense gate
        body += "xmonitor other vdd monitor_out vdd 0 tacsyn_vmon\ncmonitor_out monitor_out 0 20f\n"
    else:
        body += f"xmonitor 0 other 0 0 {MONITOR_GATE}\n"
    steps = [f"ac dec 20 {AC_SPAN[0]} {AC_SPAN[1]}",
             "let port_re = real(-i(vctrl0))", "let port_im = imag(-i(vctrl0))",
             "let other_im = imag(-i(vother))",
             f"let tune_re = real({tune})", f"let tune_im = imag({tune})",
             "wrdata loads.txt port_re port_im other_im tune_re tune_im"]
    deck = setup.header + setup.cells + body + sim.control(*steps) + ".end\n"
    sim.run(setup.folder, "loads", deck)
    columns = ["port_re", "port_im", "other_im", "tune_re", "tune_im"]
    table = sim.read_wrdata(setup.folder / "loads.txt", columns)
    freq = table["time"]
    port = table["port_re"] + 1j * table["port_im"]
    # the pump's replica amplifier adds 0.02 to 0.03 pF above 10 MHz
    loop_band = freq <= LOOP_BAND
    other = measure_model.capacitance(freq[loop_band], 1j * table["other_im"][loop_band],
                                      OTHER_TOLERANCE)
    lag_band = freq <= LAG_BAND
    tune = table["tune_re"] + 1j * table["tune_im"]
    lag = measure_model.lag(freq[lag_band], tune[lag_band])
    try:
        r_port, c_behind, c_direct = measure_filter.fit_filter(freq[lag_band], port[lag_band],
                                                               PORT_TOLERANCE)
    except measure.MeasureError:
        r_port, c_behind, c_direct = 0.0, 0.0, measure_model.capacitance(freq, port)
    return dict(r_port=r_port, c_behind=c_behind, c_direct=c_direct, other=other, lag=lag,
                monitor=monitor)


def pfd_delay(setup):
    """Reference edge to the rise of UP, with the feedback edge well behind."""
    stop = pfd_bench.START + (PFD_CYCLES - 1) * pfd_bench.PERIOD + PFD_LAG + CYCLE_TAIL
    deck = (setup.header + setup.cells + f"vdd vdd 0 {setup.vdd}\n"
            + pfd_bench.case("a", setup.vdd, PFD_LAG)
            + OPTIONS + "\n"
            + sim.control(f"tran {EDGE_STEP:g} {stop} 0 {EDGE_COARSE_STEP:g}",
                          "wrdata pfd.txt v(ref_a) v(up_a)")
            + ".end\n")
    start = pfd_bench.START
    sim.run(setup.folder, "pfd", deck, steps=edge_steps((start, start + PFD_LAG), stop))
    wave = sim.read_wrdata(setup.folder / "pfd.txt", ["ref", "up"])
    half = setup.vdd / 2
    ref = measure.crossings(wave["time"], wave["ref"], half, "rise")
    up = measure.crossings(wave["time"], wave["up"], half, "rise")
    return float(np.mean(measure_model.edge_delays(ref, up)))


def pump_gain(setup, vctrl, trim, network, subfolder=None):
    """Charge a reference cycle per second of phase error, detector and pump on transistors.

    The feedback edge lags and then leads by PUMP_OFFSET; the slope takes
    out the feedback inverter's own delay. The pump drives the loop's own
    network (R, C1, C2 and the varactor port as measured here) from vctrl,
    because its steering pairs' common nodes follow the output's jump in
    each pulse and keep some of the charge: into the network it gave 0.91
    of its charge into a held output (tt, trim 24, second cycle, standalone
    run on the schematic). The model's pump gain is this
    pulsed slope, not the static current: with the pump fed from its bias
    block it read 1.15 to 1.19 times the static current over the corners
    (trim 24, vctrl at vmid). Given a subfolder, the run goes there, so
    that several can go at once.

    The lagging and the leading detector run in decks of their own, under
    the same steps, because one deck of both took 1.6 times the CPU of the
    two apart (tt, standalone).
    """
    load = dict(r=network["r"], c1=network["c1"], c2=network["c2"],
                r_port=network["port"]["r_port"], c_port=network["c_port"])
    # the charge from half a period before the measured cycle's reference edge
    start = pfd_bench.START + (PUMP_CYCLES - 1.5) * pfd_bench.PERIOD
    stop = start + pfd_bench.PERIOD + CYCLE_TAIL
    folder = setup.folder if subfolder is None else setup.folder / subfolder
    delays = [pfd_bench.START + offset for offset in (0, PUMP_OFFSET, -PUMP_OFFSET)]
    charge = {}
    for name, offset in (("lag", PUMP_OFFSET), ("lead", -PUMP_OFFSET)):
        deck = (setup.header + setup.cells + f"vdd vdd 0 {setup.vdd}\n"
                + pfd_bench.case(name, setup.vdd, offset, trim=trim, out=vctrl, load=load)
                + OPTIONS + "\n"
                + sim.control(f"tran {EDGE_STEP:g} {stop} 0 {EDGE_COARSE_STEP:g}",
                              f"wrdata pump_gain_{name}.txt i(vout_{name})")
                + ".end\n")
        sim.run(folder, f"pump_gain_{name}", deck, steps=edge_steps(delays, stop))
        wave = sim.read_wrdata(folder / f"pump_gain_{name}.txt", [name])
        charge[name] = measure_pump.charge_per_cycle(wave["time"], wave[name], start,
                                                     pfd_bench.PERIOD, 1)
    gain = (charge["lag"] - charge["lead"]) / (2 * PUMP_OFFSET)
    if gain <= 0:
        raise measure.MeasureError(f"the pump's charge falls with a lagging feedback: {charge}")
    return gain


def pump_currents(setup, cases):
    """UP and DN current of each (code, vctrl), each pump from its own bias block."""
    body = f"vdd vdd 0 {setup.vdd}\n"
    names = []
    for k, (code, vctrl) in enumerate(cases):
        for side in ("up", "dn"):
            tag = f"_{side}{k}"
            body += pump_line(tag, side == "up", side == "dn", code, False, False, f"out{tag}")
            body += f"vout{tag} out{tag} 0 {vctrl:.4f}\n"
            names.append(tag)
    # the pump sources into out when up, so its source carries that current out of out
    lets = [f"let cur{tag} = i(vout{tag})" for tag in names]
    deck = (setup.header + setup.cells + body
            + sim.control("op", *lets, "print " + " ".join(f"cur{tag}" for tag in names))
            + ".end\n")
    found = sim.measures(sim.run(setup.folder, "pump", deck))
    if any(f"cur{tag}" not in found for tag in names):
        raise measure.MeasureError("pump currents missing from the log")
    up = np.array([found[f"cur_up{k}"] for k in range(len(cases))])
    dn = np.array([-found[f"cur_dn{k}"] for k in range(len(cases))])
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError(f"pump currents have the wrong sign: up {up}, dn {dn}")
    return (up + dn) / 2


def vctrl_network(setup, band, vctrl):
    """Filter, other loads and the running varactor port at a band and control voltage."""
    _, (resistance, c1, c2_filter) = filter_bench.small_signal(setup)
    port = vctrl_loads(setup, band)
    c_running = running_port(setup, band, vctrl)

    # what the running oscillator adds is varactor charge, behind the port's lag if it has one
    c2 = c2_filter + port["other"] + port["c_direct"]
    c_port = port["c_behind"]
    extra = c_running - port["c_direct"] - port["c_behind"]
    if port["lag"] > 0 and port["r_port"] > 0:
        c_port += extra
    else:
        c2 += extra
    if c2 <= 0 or c_port < 0:
        raise measure.MeasureError(f"vctrl loads of {c2:.3g} F and {c_port:.3g} F behind the port")
    return dict(r=resistance, c1=c1, c2=c2, c2_filter=c2_filter, c_port=c_port,
                c_running=c_running, port=port)


def sampled_loop(setup, network, band, vctrl, trim, fref):
    """The model at one band, control voltage and trim code, every figure measured here."""
    delay = pfd_delay(setup)
    gain = local_gain(setup, [(band, vctrl)])[0]
    current = pump_gain(setup, vctrl, trim, network)
    port = network["port"]
    return model.Loop(icp=current, kvco=gain, r=network["r"], c1=network["c1"], c2=network["c2"],
                      fref=fref, r_port=port["r_port"], c_port=network["c_port"],
                      port_lag=port["lag"], delay=delay)


def behaviour_corner(setup, measured):
    """The logic bench's parameter set from this corner's runs."""
    bias = measured["bias"]
    # the force cells' unit is taken from the forced swing, so the cosimulated gain test
    # counts what the transistors would
    swing = (bias["v_up"] - bias["v_dn"]) / 2
    unit = swing / (FORCE_UNITS * (measured["r"] + measured["hold_r"]))
    return behaviour.Corner(
        name=setup.corner,
        run=f"benches/model.py at {setup.corner}, schematic transistor blocks",
        band_hz=[float(f) for f in measure_model.fill_bands(measured["points"][1])],
        gain_hz_per_v=[float(k) for k in measure_model.fill_nearest(measured["chord"])],
        vmid=bias["vmid"], window_low=measured["window"][0], window_high=measured["window"][1],
        i_unit=unit, r=measured["r"], c1=measured["c1"], c2=measured["c2"],
        port_r=measured["behaviour_port_r"], port_c=measured["behaviour_port_c"],
        pfd_delay=measured["delay"], vmid_current=min(bias["vmid_source"], bias["vmid_sink"]),
        hold_r=measured["hold_r"], vco_start=VCO_START)


def cold_starts(setup, corner):
    """The logic in Icarus around the corner's loop, once at each reference frequency.

    A start that never locks is given the whole run it had, which the
    row's limit refuses.
    """
    results = []
    for fref in REFERENCES:
        folder = setup.folder / "cosim" / f"ref_{fref / 1e6:g}"
        result = cosim.cold_start(corner, fref, cosim.CTRIM, folder)
        if result["lock_us"] is None:
            result["lock_us"] = cosim.COLD_START_CYCLES / fref * 1e6
            print(f"# no lock at {fref / 1e6:g} MHz within {cosim.COLD_START_CYCLES} reference "
                  "cycles", file=sys.stderr)
        results.append(result)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--write-case", action="store_true",
                        help="write the measured parameters to tests/cases/corner_CORNER.toml")
    args = parser.parse_args()
    started = time.time()
    setup = sim.Setup("model", args.corner, LEAVES)
    vdd = setup.vdd
    window = (WINDOW_LOW, vdd - WINDOW_TOP)

    # blocks
    bias = gain_test(setup)
    bias["vmid_source"], bias["vmid_sink"], bias["vmid_rout"] = vmid_drive(setup)
    vmid = bias["vmid"]
    voltages = (bias["v_dn"], vmid, bias["v_up"])
    holds, delay = concurrently([functools.partial(filter_bench.hold_resistance, setup),
                                 functools.partial(pfd_delay, setup)])
    hold_r = holds[2]
    points = band_points(setup, voltages, every=args.write_case)
    chord = (points[2] - points[0]) / (voltages[2] - voltages[0])
    nearest = int(np.nanargmin(np.abs(points[1] - RATIO * REFERENCES[1])))
    lock_nearest = measure_vco.lock_point(voltages, points[:, nearest], RATIO * REFERENCES[1])
    network = vctrl_network(setup, nearest, lock_nearest)
    resistance, c1, c2, c_port = (network[name] for name in ("r", "c1", "c2", "c_port"))
    c2_filter, c_running, port = network["c2_filter"], network["c_running"], network["port"]

    # cold start of the logic at this corner's parameters
    lag_r = port["lag"] / c_port if port["lag"] > 0 and c_port > 0 else port["r_port"]
    measured = dict(bias=bias, points=points, chord=chord, window=window, r=resistance, c1=c1,
                    c2=c2, hold_r=hold_r, delay=delay,
                    behaviour_port_r=lag_r or 1.0, behaviour_port_c=c_port or 1e-18)
    corner = behaviour_corner(setup, measured)

    # The search's counts, not the nearest frequency, pick between the two
    # bands about a target, and the forced swing of the band picked sets the
    # gain test. So the cold starts run first with the swing of the band
    # nearest 4.0 GHz alone, then again once the bands they ended on, and
    # those bands' neighbours at vmid, have been measured.
    starts = cold_starts(setup, corner)
    for _ in range(BANDS):
        ends = sorted({start["band"] for start in starts})
        near = [band for band in range(BANDS)
                if np.isnan(points[1, band]) and any(abs(band - end) <= 1 for end in ends)]
        unswung = [end for end in ends if np.isnan(points[0, end])]
        if not near and not unswung:
            break
        if near:
            mid_points(setup, vmid, points, near)
        if unswung:
            swing_points(setup, voltages, points, unswung, f"bands_swing_{'_'.join(map(str, unswung))}")
        measured["chord"] = chord = (points[2] - points[0]) / (voltages[2] - voltages[0])
        corner = behaviour_corner(setup, measured)
        starts = cold_starts(setup, corner)

    # sampled loop at the band and trim that the logic chose
    cases = []
    for fref, start in zip(REFERENCES, starts):
        target = RATIO * fref
        if not np.all(np.isfinite(points[:, start["band"]])):
            raise measure.MeasureError(f"the search ended on band {start['band']}, which was "
                                       "not measured at the swing's ends")
        lock = measure_vco.lock_point(voltages, points[:, start["band"]], target)
        # the count that the transistors' forced swing gives, which the event-level
        # loop can miss where the swing leaves the control window
        delta = measure_model.gain_count(points[2, start["band"]], points[0, start["band"]],
                                         fref, RATIO)
        if abs(delta - start["delta"]) > 1:
            print(f"# {fref / 1e6:g} MHz: the logic counted {start['delta']} on the event-level "
                  f"loop, the transistors' swing gives {delta}", file=sys.stderr)
        cases.append(dict(fref=fref, band=start["band"], delta=delta,
                          trim=cosim.expected_trim(delta, cosim.CTRIM), lock=lock,
                          lock_us=start["lock_us"], logic_delta=start["delta"],
                          logic_trim=start["trim"]))
    # the pulsed pump runs each in a folder of its own
    *currents, static_currents = concurrently(
        [functools.partial(pump_gain, setup, c["lock"], c["trim"], network, f"pump_gain_{k}")
         for k, c in enumerate(cases)]
        + [functools.partial(pump_currents, setup, [(c["trim"], c["lock"]) for c in cases])])
    gains = local_gain(setup, [(c["band"], c["lock"]) for c in cases])
    for case, gain, current in zip(cases, gains, currents):
        loop = model.Loop(icp=current, kvco=gain, r=resistance, c1=c1, c2=c2, fref=case["fref"],
                          r_port=port["r_port"], c_port=c_port, port_lag=port["lag"], delay=delay)
        case.update(bw=model.bandwidth(loop), pm=model.phase_margin(loop),
                    peaking=model.peaking(loop), kvco=gain, icp=current)

    hold_c = c1 + c2 + c_port
    # from ground the amplifier sources, from vdd it sinks
    hold_us = max(model.hold_time(hold_c, 0.0, vmid, bias["vmid_source"], bias["vmid_rout"]),
                  model.hold_time(hold_c, vdd, vmid, bias["vmid_sink"], bias["vmid_rout"])) * 1e6

    if not port["monitor"]:
        print("# monitor buffer cell absent: one nfet_01v8 gate (2/0.5 um) stands in", file=sys.stderr)
    for case in cases:
        print(f"# {case['fref'] / 1e6:.0f} MHz: band {case['band']}, delta {case['delta']} "
              f"(logic {case['logic_delta']}), trim {case['trim']} (logic {case['logic_trim']}), "
              f"lock {case['lock']:.3f} V in {case['lock_us']:.2f} us, "
              f"K {case['kvco'] / 1e6:.1f} MHz/V, Icp {case['icp'] * 1e6:.1f} uA, "
              f"bw {case['bw'] / 1e6:.3f} MHz, pm {case['pm']:.2f} deg")
    figures = {
        "bw_mhz": measure.farthest([c["bw"] for c in cases], 4e6) / 1e6,
        "pm_deg": min(c["pm"] for c in cases),
        "peaking_db": max(c["peaking"] for c in cases),
        "lock_us": max(c["lock_us"] for c in cases),
        "delta": cases[1]["delta"],
        "trim": cases[1]["trim"],
        "vctrl_low_margin_v": min(c["lock"] for c in cases) - window[0],
        "vctrl_high_margin_v": window[1] - max(c["lock"] for c in cases),
        "r_kohm": resistance / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "c2_filter_pf": c2_filter * 1e12,
        "port_r_kohm": port["r_port"] / 1e3,
        "port_c_pf": c_port * 1e12,
        "port_lag_ns": port["lag"] * 1e9,
        "port_running_pf": c_running * 1e12,
        "vctrl_other_pf": port["other"] * 1e12,
        "pfd_delay_ps": delay * 1e12,
        "iunit_ua": bias["iunit"] * 1e6,
        "icp_ua": cases[1]["icp"] * 1e6,
        "icp_static_ua": static_currents[1] * 1e6,
        "force_up_ua": (bias["v_up"] - vmid) / (resistance + hold_r) * 1e6,
        "force_dn_ua": (vmid - bias["v_dn"]) / (resistance + hold_r) * 1e6,
        "vmid_source_ua": bias["vmid_source"] * 1e6,
        "vmid_sink_ua": bias["vmid_sink"] * 1e6,
        "hold_from_rail_us": hold_us,
        "cpu_s": sim.cpu_seconds(),
        "wall_s": time.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.write_case:
        path = sim.ROOT / "tests" / "cases" / f"corner_{args.corner}.toml"
        path.write_text(behaviour.corner_text(corner, comment=(
            f"Measured on the schematic by `python3 benches/model.py --corner {args.corner} "
            "--write-case`,\nwhich wrote this file. vco_start is the plan's figure, not measured "
            "here, and\nbands that no search for 3.904 to 4.096 GHz ends on repeat the nearest "
            "measured band's gain.")))


if __name__ == "__main__":
    sim.exit_on_failure(main, "model bench failed")
