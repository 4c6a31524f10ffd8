#!/usr/bin/env python3
"""Whole loop on transistors: preset codes and control voltage, a phase error, and its settling."""

import argparse
import concurrent.futures
import copy
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402
import startup as startup_bench  # noqa: E402
import trim_table  # noqa: E402
import vco as vco_bench  # noqa: E402
from tacsyn import (cosim, measure, measure_model, measure_noise, measure_spur,  # noqa: E402
                    measure_vco, model, sim)

LEAVES = ["tacsyn_bias", "tacsyn_coil", "tacsyn_vco", "tacsyn_vcobuf", "tacsyn_cmldiv2",
          "tacsyn_cml2cmos", "tacsyn_tspc_div2", "tacsyn_pfd", "tacsyn_pump", "tacsyn_filter",
          "tacsyn_vmon"]
STAND_INS = {"bias", "vco", "divider", "pfd", "pump", "filter"}

F_REF = 125e6
RATIO = 32
F_OUT = F_REF * RATIO
PRESET_ERROR = 200e-12
# the pump idles in the free runs, whose detector is off; the step runs take
# the trim that the gain test gives at the corner
FREE_TRIM = 24
STEP = 5e-12
FINE_STEP = 1.25e-12
SETTLE_CYCLES = 34
LAST_CYCLES = 16
JITTER_CYCLES = 10
# the output's phase at the reference frequency over the lock run's last cycles
SPUR_CYCLES = 8
MODEL_CYCLES = 400
RIPPLE_CORNER = 1e9
PREP_TIME = 40e-9
RELEASE_AHEAD = 1e-9
# The varactor gates rectify the starting tank's swing, and their bias taps
# recover over about 100 ns, so the top's oscillator drifted by -1 MHz over
# 140 ns after its kick (free run at tt, schematic). The step run's detector
# waits for that, and the frequency is read over the windows before enable.
STEP_ENABLE = 150e-9
DRIFT_WINDOW = 8e-9
# the held oscillator at tt moved 2.8 MHz from 5 to 15 ns after its kick and
# 0.1 MHz from 15 to 25 ns
FREE_START = 12e-9
FREE_STOP = 20e-9
# a transient operating point, ngspice's last resort, runs 10 us by default;
# bounded here so that an unsolved operating point fails in seconds
OPTRAN = "optran 1 1 1 10p 2n 0"
WAVES = ["ref", "fb", "vctrl", "supply", "clk_out", "tank", "up", "dn"]
# the specification holds deterministic jitter at the typical corner only
JITTER_CORNERS = {"tt"}

# settling run: the model's settling time stretched by these, for a slower
# transistor loop, then the cycles its settled value is taken over; the
# frequency step's period errors carry the pump's cycle ripple, so they run longer
SETTLING_MARGINS = (1.5, 2.0)
SETTLING_START = 16e-9
# at 20 ps the trapezoidal run stopped on a reference edge at slow; gear at
# 20 ps read up to 3.4 ps off trapezoidal at 10 ps
SETTLING_STEP = 10e-12
F_REF_MOVED = 125.5e6
MOVE = 1 / F_REF - 1 / F_REF_MOVED
# the top's feedback driver gives fb 30 ps edges
FB_EDGE = 30e-12
REPLACED = ("xcoil", "xvco", "xdivider", "cwire_tank_p", "cwire_tank_n")


def kit_cell(name):
    """One cell of the kit's standard-cell netlist, for the output load."""
    path = sim.COMBINED.parent.parent / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = path.read_text()
    start = text.index(f".subckt {name} ")
    stop = text.index(".ends", start)
    return text[start:stop] + ".ends\n"


def bits(value, width, prefix, vdd):
    return "".join(f"v{prefix}{k} {prefix}{k} 0 {vdd if value >> k & 1 else 0}\n"
                   for k in range(width))


# tank to fb, each stage's output in path order, for the divider's delay
DIVIDER_CHAIN = [("xtop.tank_p", "xtop.tank_n"), ("xtop.xdivider.buf_p", "xtop.xdivider.buf_n"),
                 ("xtop.xdivider.half_p", "xtop.xdivider.half_n")]
DIVIDER_CHAIN += [(f"xtop.xdivider.{node}",) for node in
                  ("half", "quarter", "eighth", "sixteenth", "fb_raw", "fb_mid")]
DIVIDER_CHAIN.append(("fb",))
# a stage's output follows its input by less than this
CHAIN_REACH = 0.5e-9

LATCHES = ["xtop.xdivider.xcml.m_p", "xtop.xdivider.xcml.m_n", "xtop.xdivider.xcml.out_p",
           "xtop.xdivider.xcml.out_n", "xtop.xdivider.fb_mid", "fb"]
LATCHES += [f"xtop.xdivider.xt{stage}.q" for stage in range(1, 7)]


def latch_states(vdd):
    """Initial states of the divider's latches, held through the operating point.

    Without them the operating point at slow and fast found no solution by
    gmin or source stepping, and ngspice fell back to a transient operating
    point that never ended with the oscillator running.
    """
    high = {"xtop.xdivider.xcml.m_p", "xtop.xdivider.xcml.out_p", "xtop.xdivider.fb_mid"}
    low = {"xtop.xdivider.xcml.m_n", "xtop.xdivider.xcml.out_n"}
    values = [vdd if node in high else vdd - 0.5 if node in low else 0.0 for node in LATCHES]
    return ".ic " + " ".join(f"v({node})={value:.3f}" for node, value in zip(LATCHES, values))


def bench(setup, band, vctrl, stop, enable, reference, trim):
    """Supply, codes, controls, reference, holds and output load around the top.

    The detector is off until enable. The bench holds vctrl and the C1
    node at the preset until just before enable, so the varactor's charge
    as the tank starts does not move them.
    """
    vdd = setup.vdd
    release = stop + 1e-9 if enable is None else enable - RELEASE_AHEAD
    fixture = (f"vpreset preset 0 {vctrl:.4f}\n"
               f"vrelease release 0 pwl(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)\n"
               "shold_vctrl xtop.vctrl preset release 0 preset_hold\n"
               "shold_c1 xtop.xfilter.zero preset release 0 preset_hold\n"
               ".model preset_hold sw vt=0.5 vh=0 ron=1 roff=1e12\n")
    if enable is None:
        pfd_en = "vpfd_en pfd_en 0 0\n"
    else:
        pfd_en = f"vpfd_en pfd_en 0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {vdd})\n"
    return f"""{kit_cell("sky130_fd_sc_hd__clkbuf_8")}
vdd vdd 0 {vdd}
vsupply vdd supply 0
ven en 0 {vdd}
vhold_ctrl hold_ctrl 0 0
vhold_c1 hold_c1 0 0
vforce_up force_up 0 0
vforce_dn force_dn 0 0
{bits(band, 4, "band", vdd)}{bits(trim, 6, "trim", vdd)}{pfd_en}{fixture}{reference}rsource ref_src ref_in 50
xtop ref_in en pfd_en hold_ctrl hold_c1 force_up force_dn band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 clk_out fb clk_logic mon_en vctrl_mon supply 0 tacsyn_top
vmon_en mon_en 0 0

* output load: clock buffer and its wire
xload clk_out 0 0 supply supply clk_buf sky130_fd_sc_hd__clkbuf_8
cload clk_buf 0 50f
cfb_load fb 0 2f
"""


def deck(setup, behavioural, band, vctrl, stop, enable=None, ref_delay=None, guess=None,
         step=STEP, shunt=None, optran=None, trim=FREE_TRIM, chain=False):
    """The top with its bench around it; the detector is off until enable."""
    vdd = setup.vdd
    if behavioural:
        cells = "".join(sim.cell_text(f"tacsyn_{name}", True) for name in sorted(behavioural))
        cells += setup.cells
    else:
        cells = setup.cells
    composites = setup.composite(*[name for name in ("tacsyn_divider", "tacsyn_top")
                                   if name[len("tacsyn_"):] not in behavioural])
    kick = "" if "vco" in behavioural else f" v(xtop.tank_p)={vdd + 0.05:.3f}"
    nodeset = guess or ""
    latches = "" if "divider" in behavioural else latch_states(vdd)
    if ref_delay is None:
        reference = "vref ref_src 0 0\n"
    else:
        half = 0.5 / F_REF
        reference = (f"vref ref_src 0 pulse(0 {vdd} {ref_delay - 25e-12:.6e} 50p 50p "
                     f"{half - 50e-12:.6e} {1 / F_REF:.6e})\n")
    probes = " ".join(f"v({node})" for stage in DIVIDER_CHAIN for node in stage) if chain else ""
    return f"""tacsyn loop at {setup.corner}
{setup.header}
{cells}
{composites}
{bench(setup, band, vctrl, stop, enable, reference, trim)}
.options method=trap{"" if shunt is None else f" rshunt={shunt:.0e}"}
.ic v(xtop.vctrl)={vctrl:.4f} v(xtop.xfilter.zero)={vctrl:.4f}{kick}
{latches}
{nodeset}
{sim.control(optran or OPTRAN, f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
             "wrdata waves.txt v(ref_in) v(fb) v(xtop.vctrl) i(vsupply) v(clk_out) "
             "v(xtop.tank_p)-v(xtop.tank_n) v(xtop.up) v(xtop.dn)",
             *([f"wrdata chain.txt {probes}"] if probes else []), "op", "print all > op.txt")}
.end
"""


def simulate(setup, behavioural, name, band, vctrl, stop, **timing):
    """One run of the top and, with chain set, the divider chain's waves; timing holds
    enable, ref_delay, step, trim and chain.

    The operating point is tried with each way of ATTEMPTS in turn, from
    the one that last solved at this corner.
    """
    first = solved_with.get(setup.folder, 0)
    for attempt in ATTEMPTS[first:] + ATTEMPTS[:first]:
        guess = setup_guess.get(setup.folder) if attempt["guess"] else None
        text = deck(setup, behavioural, band, vctrl, stop, guess=guess, shunt=attempt["shunt"],
                    optran=attempt.get("optran"), **timing)
        log = sim.run(setup.folder, name, text)
        transient, _, after = log.partition("No. of Data Rows")
        if "optran" in attempt or "Transient op started" not in transient:
            solved_with[setup.folder] = ATTEMPTS.index(attempt)
            if "optran" in attempt:
                transient_starts.append(name)
            break
    else:
        raise sim.SimulationError(f"{name}: no operating point by iteration, gmin or source "
                                  f"stepping in any of {len(ATTEMPTS)} attempts")
    waves = sim.read_wrdata(setup.folder / "waves.txt", WAVES)
    (setup.folder / "waves.txt").rename(setup.folder / f"{name}.txt")
    chain = None
    if timing.get("chain"):
        chain = sim.read_wrdata(setup.folder / "chain.txt",
                                [node for stage in DIVIDER_CHAIN for node in stage])
    # the separate op runs without the latches' initial states, and its
    # solution seeds later runs only where it converged without a transient
    if setup.folder not in setup_guess and "Transient op started" not in after:
        setup_guess[setup.folder] = operating_point(setup.folder / "op.txt")
    return waves, chain


# A guess from the first solved band, then a shunt to ground on every node,
# which gmin stepping at fast needed once the varactor port had its own RC.
# Last, a transient operating point of 60 ns, which the whole top at fast
# needed for some presets. The bias has then nearly settled (vmid 0.960 V
# against 0.945 V at fast); the run is counted in transient_starts, and a
# start with the bias off cannot pass, because the tank and fb then stay still.
ATTEMPTS = [dict(guess=True, shunt=None), dict(guess=True, shunt=1e9),
            dict(guess=False, shunt=1e9, optran="optran 1 1 1 100p 60n 0")]
transient_starts = []
solved_with = {}


# nodes that each run sets itself through .ic; the oscillator's own nodes
# follow the band code, and a guess from another band stopped the solution
FORCED = {"xtop.vctrl", "xtop.xfilter.zero", "xtop.tank_p", *LATCHES}

# the first operating point found at a corner seeds every later run there
setup_guess = {}


def operating_point(path):
    """A .nodeset of every node voltage of a solved operating point."""
    values = []
    for line in pathlib.Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        name = name.strip()
        if (not value or "#" in name or "." not in name or name in FORCED
                or name.startswith("xtop.xvco.")):
            continue
        values.append(f"v({name})={float(value):.6g}")
    if not values:
        raise sim.SimulationError(f"{path}: no node voltages")
    return ".nodeset " + "\n+ ".join(" ".join(values[k:k + 6]) for k in range(0, len(values), 6))


def oscillator(waves, after):
    keep = waves["time"] >= after
    return measure.frequency(waves["time"][keep], waves["tank"][keep], 0.0)


def find_preset(setup, behavioural):
    """Band nearest the target at vmid, the control voltage for the target, and the trim.

    With the oscillator on transistors the band and its gain come from the
    oscillator bench's cores, the trim from the gain test at that band (a
    delta of -1 where a stand-in leaves no gain test), and two free runs
    of the top set the control voltage; the top's frequency sits a few MHz
    from the bench's.
    """
    if "vco" in behavioural:
        return search_preset(setup, behavioural) + (-1, FREE_TRIM)
    vmid = setup.vdd / 2
    cases = [(band, vmid) for band in range(vco_bench.BANDS)]
    # one core a deck, as the model bench runs its bands: cheaper than one deck of 16
    bands = np.array([result[0] for result in model_bench.core_runs(setup, "bands", cases)])
    for band in np.argsort(np.abs(bands - F_OUT))[:2]:
        band = int(band)
        gain = model_bench.local_gain(setup, [(band, vmid)])[0]
        if gain <= 0:
            raise measure.MeasureError(f"oscillator gain {gain:.3e} Hz/V is not positive")
        # every run of the top takes the same trim, so that one operating point seeds them all
        if behavioural & {"bias", "pump", "filter"}:
            delta, trim = -1, FREE_TRIM
        else:
            delta, trim = calibrated_trim(setup, band)
            # the pump bench runs at the table's trim, so a stale table fails here
            trim_table.check(setup, band, delta, trim)
        vctrl = vmid + (F_OUT - free_run(setup, behavioural, band, vmid, trim)) / gain
        vctrl += (F_OUT - free_run(setup, behavioural, band, vctrl, trim)) / gain
        if model_bench.WINDOW_LOW <= vctrl <= setup.vdd - model_bench.WINDOW_TOP:
            return band, vctrl, gain, delta, trim
    raise measure.MeasureError(f"no band of the two nearest reaches {F_OUT / 1e9:g} GHz "
                               "inside the control window")


def free_run(setup, behavioural, band, vctrl, trim=FREE_TRIM):
    """The top's oscillator frequency, detector off, at a band and control voltage."""
    waves, _ = simulate(setup, behavioural, f"free_b{band}_{vctrl:.3f}", band, vctrl, FREE_STOP,
                        trim=trim)
    return oscillator(waves, FREE_START)


def search_preset(setup, behavioural):
    """A search of the top's own free runs, for a behavioural oscillator."""
    vmid = setup.vdd / 2
    found = {}
    band, low, high = 8, 0, 15
    for _ in range(4):
        found[band] = free_run(setup, behavioural, band, vmid)
        if found[band] > F_OUT:
            low = band + 1
        else:
            high = band - 1
        if low > high:
            break
        band = (low + high) // 2
    for neighbour in (min(found, key=lambda b: abs(found[b] - F_OUT)) + d for d in (-1, 1)):
        if 0 <= neighbour <= 15 and neighbour not in found:
            found[neighbour] = free_run(setup, behavioural, neighbour, vmid)
    band = min(found, key=lambda b: abs(found[b] - F_OUT))

    upper = free_run(setup, behavioural, band, vmid + 0.15)
    gain = (upper - found[band]) / 0.15
    if gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain:.3e} Hz/V is not positive")
    vctrl = vmid + (F_OUT - found[band]) / gain
    vctrl += (F_OUT - free_run(setup, behavioural, band, vctrl)) / gain
    return band, vctrl, gain


def calibrated_trim(setup, band):
    """The gain test as the logic counts it at this band, and the trim it sets.

    The forced swing's ends come from the pumps' force cells into the
    filter, and the band's frequency at each end from the oscillator bench.
    """
    swing = model_bench.gain_test(setup)
    cases = [(band, swing["v_dn"]), (band, swing["v_up"])]
    results, _ = vco_bench.run_tran(setup, "gain_count", cases, model_bench.VCO_STOP)
    delta = measure_model.gain_count(results[1][0], results[0][0], F_REF, RATIO)
    return delta, cosim.expected_trim(delta)


def step_run(setup, behavioural, name, band, vctrl, phase_error, cycles, step, trim,
             enable_after=PREP_TIME, gain=None, alongside=None):
    """A free run up to enable_after for the feedback edges, then the loop closed on a
    reference that leads the next feedback edge by phase_error, for cycles reference cycles.

    With gain given, the control voltage is first moved by the free run's
    frequency error over its last DRIFT_WINDOW, so the closed run starts at
    the target frequency, and the feedback edges are carried on with that
    move. The run's own first error is measured, not assumed. alongside,
    given the free run's divider chain, runs in a second ngspice beside the
    closed run. Returns the waves, the reference edges after enable, their
    phase errors, the enable time, the control voltage and what alongside
    returned.
    """
    prep, chain = simulate(setup, behavioural, f"{name}_prep", band, vctrl, enable_after,
                           trim=trim, chain="divider" not in behavioural)
    t = prep["time"]
    fb_edges = measure.crossings(t, prep["fb"], setup.vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > enable_after - DRIFT_WINDOW * 2]
    if fb_edges.size < 2:
        raise measure.MeasureError("feedback clock is not running in the free run")
    period = float(np.mean(np.diff(fb_edges)))
    last = fb_edges[-1]
    if gain is not None:
        late = t >= enable_after - DRIFT_WINDOW
        offset = F_OUT - measure.frequency(t[late], prep["tank"][late], 0.0)
        vctrl += offset / gain
        # the moved oscillator runs ahead by offset/F_OUT of each second since the start
        last -= last * offset / F_OUT
        period /= 1 + offset / F_OUT
    first_edge = last + period * 2
    enable = first_edge - 2e-9
    ref_delay = first_edge - phase_error
    stop = ref_delay + (cycles + 0.5) / F_REF

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        beside = pool.submit(alongside, chain, vctrl) if alongside else None
        waves, _ = simulate(setup, behavioural, name, band, vctrl, stop,
                            enable=enable, ref_delay=ref_delay, step=step, trim=trim)
        other = beside.result() if beside else None
    half = setup.vdd / 2
    ref = measure.crossings(waves["time"], waves["ref"], half, "rise")
    fb = measure.crossings(waves["time"], waves["fb"], half, "rise")
    ref = ref[ref > enable]
    if ref.size < cycles:
        raise measure.MeasureError(f"only {ref.size} reference edges after enable")
    return waves, ref, measure.phase_errors(ref, fb), enable, vctrl, other


def free_drift(waves, enable):
    """The top's frequency over the window before enable, and its move from the window before."""
    t = waves["time"]
    late, early = ((t >= enable - k * DRIFT_WINDOW) & (t < enable - (k - 1) * DRIFT_WINDOW)
                   for k in (1, 2))
    now, before = (measure.frequency(t[keep], waves["tank"][keep], 0.0) for keep in (late, early))
    return now, now - before


def divider_delay(chain):
    """Tank rising crossing to the feedback edge it starts, through every divider stage."""
    t = chain["time"]
    signals = [chain[stage[0]] - chain[stage[1]] if len(stage) == 2 else chain[stage[0]]
               for stage in DIVIDER_CHAIN]
    times = measure_noise.edge_chain(t, signals, [len(stage) == 2 for stage in DIVIDER_CHAIN],
                                     "rise", CHAIN_REACH)
    tank = measure.crossings(t, signals[0], 0.0, "rise")
    tank = tank[tank <= times[0]]
    if tank.size == 0:
        raise measure.MeasureError("no rising tank crossing before the divider's first stage")
    return float(times[-1] - tank[-1])


def settling_top(setup, fit):
    """The top with its coil, oscillator and divider replaced by the fitted stand-in."""
    parameters = " ".join(f"{name}={value:.6g}" for name, value in fit.items())
    lines, found = [], set()
    for line in setup.composite("tacsyn_top").splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in REPLACED:
            found.add(name)
            if name == "xvco":
                lines.append("xvcodiv vctrl ib_vco ib_buf ib_div ib_c2c ib_out clk_out fb clk_logic "
                             f"vdd vss tacsyn_vcodiv {parameters}")
            continue
        lines.append(line)
    if found != set(REPLACED):
        raise sim.SimulationError(f"the top has no {sorted(set(REPLACED) - found)} to replace")
    return "\n".join(lines) + "\n"


def reference_pwl(edges, vdd):
    """A reference whose rising edges cross vdd/2 at edges, high for half of each period."""
    points = ["0 0"]
    for rise, fall in zip(edges[:-1], edges[:-1] + np.diff(edges) / 2):
        for time, level in ((rise - 25e-12, 0), (rise + 25e-12, vdd),
                            (fall - 25e-12, vdd), (fall + 25e-12, 0)):
            points.append(f"{time:.9e} {level}")
    lines = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return "vref ref_src 0 pwl(" + "\n+ ".join(lines) + ")\n"


def settling_deck(setup, fit, band, vctrl, trim, edges, enable):
    """The settling run: detector, pump, filter, bias and monitor on transistors, the
    oscillator and divider fitted, on a reference with the given rising edges."""
    stop = edges[-1] - 0.5 / F_REF
    return f"""tacsyn settling run at {setup.corner}
{setup.header}
{setup.cells}
{sim.cell_text("tacsyn_vcodiv", True)}
{settling_top(setup, fit)}
{bench(setup, band, vctrl, stop, enable, reference_pwl(edges, setup.vdd), trim)}
.options method=trap
.ic v(xtop.vctrl)={vctrl:.4f} v(xtop.xfilter.zero)={vctrl:.4f}
{sim.control(OPTRAN, f"tran {SETTLING_STEP:.3e} {stop:.6e} 0 {SETTLING_STEP:.3e}",
             "wrdata settling.txt v(ref_in) v(fb) v(xtop.vctrl)")}
.end
"""


def settling_run(setup, fit, band, vctrl, trim, sampled):
    """The phase step, then the reference's move, on the fitted oscillator, and the model beside it.

    Both responses go through the same functions over the same cycles,
    each about its own settled value. Returns the figures and the
    responses for the plot.
    """
    phase_cycles, frequency_cycles = model.settling_cycles(
        sampled, PRESET_ERROR, MOVE, SETTLING_MARGINS, LAST_CYCLES, MODEL_CYCLES)
    ratio_period = fit["ratio"] / fit["fpreset"]
    first_edge = fit["delay"] + ratio_period * np.ceil((SETTLING_START - fit["delay"]) / ratio_period)
    periods = np.r_[np.full(phase_cycles, 1 / F_REF), np.full(frequency_cycles + 1, 1 / F_REF_MOVED)]
    edges = first_edge - PRESET_ERROR + np.r_[0.0, np.cumsum(periods)]
    enable = first_edge - 2e-9

    run = copy.copy(setup)
    run.folder = setup.folder / "settling"
    sim.run(run.folder, "settling", settling_deck(run, fit, band, vctrl, trim, edges, enable))
    waves = sim.read_wrdata(run.folder / "settling.txt", ["ref", "fb", "vctrl"])
    half = setup.vdd / 2
    ref = measure.crossings(waves["time"], waves["ref"], half, "rise")
    ref = ref[ref > enable]
    count = phase_cycles + frequency_cycles + 1
    if ref.size != count:
        raise measure.MeasureError(f"{ref.size} reference edges in the settling run, expected {count}")
    errors = measure.phase_errors(ref, measure.crossings(waves["time"], waves["fb"], half, "rise"))

    lateness = errors[0] + np.maximum(np.arange(count) - phase_cycles, 0) * MOVE
    responses = dict(run=errors, model=model.error_response(sampled, lateness))
    figures = {kind: measure_model.settling_figures(ref, response, phase_cycles, MOVE, LAST_CYCLES)
               for kind, response in responses.items()}
    return figures, ref, responses, phase_cycles


def trace_difference(sampled, errors, settled):
    """Largest difference of the transistor run's errors from the model's over the same
    cycles, the model started from the same first error about the settled error."""
    predicted = settled + model.error_response(sampled, np.full(errors.size, errors[0] - settled))
    return float(np.max(np.abs(errors - predicted))), predicted


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks run as behavioural stand-ins")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--settling-plot", help="write the settling run's responses to this PNG")
    args = parser.parse_args()
    behavioural = {name for name in args.behavioural.split(",") if name}
    if behavioural - STAND_INS:
        parser.error(f"no stand-in for {sorted(behavioural - STAND_INS)}")
    if behavioural and "SIGNOFF_HEADER" in os.environ:
        parser.error("stand-ins are for design work, never under signoff")
    started = time.time()

    leaves = [leaf for leaf in LEAVES if leaf[len("tacsyn_"):] not in behavioural]
    if "divider" in behavioural:
        leaves = [leaf for leaf in leaves
                  if leaf not in ("tacsyn_vcobuf", "tacsyn_cmldiv2", "tacsyn_cml2cmos",
                                  "tacsyn_tspc_div2")]
    folder = "loop" + "".join(f"_{name}" for name in sorted(behavioural))
    setup = sim.Setup(folder, args.corner, leaves)

    # The power-up of the same top from 0 V (benches/startup.py, which also
    # runs alone) goes in a second ngspice beside this bench's first runs, in
    # a folder of its own: under signoff the bench starts first, so its
    # longest single run no longer comes last.
    beside = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    powerup = None
    if not behavioural:
        powered = copy.copy(setup)
        powered.folder = setup.folder / "startup"
        powered.folder.mkdir(parents=True, exist_ok=True)
        powerup = beside.submit(startup_bench.power_up, powered)

    band, vctrl, gain, delta, trim = find_preset(setup, behavioural)

    # the model at this corner's blocks, at the preset
    network = model_bench.vctrl_network(setup, band, vctrl)
    sampled = model_bench.sampled_loop(setup, network, band, vctrl, trim, F_REF)

    # Settling run: the oscillator and divider fitted at the preset, where the
    # step run moves the oscillator to the target, the rest on transistors.
    port = network["port"]
    fit = dict(fpreset=F_OUT, vpreset=vctrl, kvco=sampled.kvco,
               ratio=RATIO, delay=0.0, cdirect=network["c2"] - network["c2_filter"] - port["other"],
               rport=max(port["r_port"], 1.0), cport=max(network["c_port"], 1e-18),
               lag=max(port["lag"], 1e-15), edge=FB_EDGE)

    def settle(chain, moved):
        fit.update(vpreset=moved, delay=divider_delay(chain))
        return settling_run(setup, fit, band, moved, trim, sampled)

    # the fit needs the transistor divider's delay, so stand-ins leave the settling run out
    waves, ref, errors, enable, vctrl, settled_run = step_run(
        setup, behavioural, "loop", band, vctrl, PRESET_ERROR, SETTLE_CYCLES, STEP, trim,
        STEP_ENABLE, sampled.kvco, None if behavioural else settle)
    if settled_run is None:
        parser.exit(message=f"# stand-ins for {sorted(behavioural)}: no settling run, so no model "
                    f"rows; transistor run error {np.max(np.abs(errors[-LAST_CYCLES:])) * 1e12:.2f} ps\n")
    settled, settling_ref, responses, split = settled_run
    t = waves["time"]
    half = setup.vdd / 2
    last = ref[-LAST_CYCLES - 1:]
    window = (last[0], last[-1])
    free_frequency, drift = free_drift(waves, enable)

    error_ps = abs(measure.worst_abs(errors[-LAST_CYCLES:])) * 1e12
    power_mw = measure.mean_power(t, waves["supply"], setup.vdd, *window) * 1e3
    fb = measure.crossings(t, waves["fb"], half, "rise")
    tank_edges = measure.crossings(t, waves["tank"], 0.0, "rise")
    fb_window = fb[(fb >= ref[0] - 1e-9)]
    counts = measure.cycles_between(tank_edges[tank_edges > enable - 1e-9], fb_window)
    count = measure.farthest(counts, RATIO)
    correction = measure.correction_sign(t, waves["vctrl"], ref[0], errors[0], 1 / F_REF)
    clk = t >= window[0]
    duty_pct = measure.duty(t[clk], waves["clk_out"][clk], half) * 100
    # the filter node is read short of the run's end, for the ripple filter's margin
    ripple_stop = t[-1] - 10 / RIPPLE_CORNER
    ripple_mv = measure.ripple_above(t, waves["vctrl"], RIPPLE_CORNER, ripple_stop - 4 / F_REF,
                                     ripple_stop) * 1e3
    final_error = measure_model.final_error(errors, LAST_CYCLES)
    final_vctrl = float(np.mean(waves["vctrl"][clk]))

    run, predicted = settled["run"], settled["model"]
    trace_ps, trace = trace_difference(sampled, errors, run["final"])

    figures = {
        "error_ps": error_ps, "power_mw": power_mw, "count": count,
        "correction": correction, "duty_pct": duty_pct, "ripple_mv": ripple_mv,
        "settling_error_pct": measure_model.relative_error(predicted["settling"], run["settling"]),
        "overshoot_error_pct": measure_model.relative_error(predicted["overshoot"],
                                                            run["overshoot"]),
        "settling_ns": run["settling"] * 1e9, "overshoot_pct": run["overshoot"] * 100,
        "model_settling_ns": predicted["settling"] * 1e9,
        "model_overshoot_pct": predicted["overshoot"] * 100,
        "settled_error_ps": run["final"] * 1e12, "model_settled_error_ps": predicted["final"] * 1e12,
        "frequency_settling_ns": run["frequency_settling"] * 1e9,
        "frequency_overshoot_pct": run["frequency_overshoot"] * 100,
        "model_frequency_settling_ns": predicted["frequency_settling"] * 1e9,
        "model_frequency_overshoot_pct": predicted["frequency_overshoot"] * 100,
        "settling_cycles": len(settling_ref), "trace_ps": trace_ps * 1e12,
        "fit_frequency_ghz": fit["fpreset"] / 1e9, "fit_gain_mhz_per_v": fit["kvco"] / 1e6,
        "fit_vctrl_v": fit["vpreset"], "divider_delay_ps": fit["delay"] * 1e12,
        "fit_port_direct_pf": fit["cdirect"] * 1e12, "fit_port_r_kohm": port["r_port"] / 1e3,
        "fit_port_behind_pf": network["c_port"] * 1e12, "fit_port_lag_ns": port["lag"] * 1e9,
        "model_bw_mhz": model.bandwidth(sampled) / 1e6, "model_pm_deg": model.phase_margin(sampled),
        "model_icp_ua": sampled.icp * 1e6, "model_kvco_mhz_per_v": sampled.kvco / 1e6,
        "model_c2_pf": sampled.c2 * 1e12, "model_port_pf": sampled.c_port * 1e12,
        "band": band, "delta": delta, "trim": trim, "preset_vctrl_v": vctrl,
        "gain_mhz_per_v": gain / 1e6, "enable_ns": enable * 1e9,
        "free_offset_mhz": (free_frequency - F_OUT) / 1e6, "free_drift_mhz": drift / 1e6,
        "preset_error_ps": errors[0] * 1e12, "final_error_ps": final_error * 1e12,
        "error_sum_ns": float(np.sum(errors)) * 1e9,
        "model_error_sum_ns": float(np.sum(trace)) * 1e9,
        "final_vctrl_v": final_vctrl,
    }

    if setup.corner in JITTER_CORNERS:
        locked, lock_ref, _, _, _, _ = step_run(setup, behavioural, "lock", band, final_vctrl,
                                             final_error, JITTER_CYCLES, FINE_STEP, trim)
        keep = locked["time"] >= lock_ref[0]
        out_edges = measure.crossings(locked["time"][keep], locked["clk_out"][keep], half, "rise")
        out_periods = measure.periods(out_edges)
        figures["dj_ps"] = (out_periods.max() - out_periods.min()) * 1e12
        deviation = measure_spur.phase_deviation(out_edges, RATIO, F_REF,
                                                 lock_ref[-1] - SPUR_CYCLES / F_REF, SPUR_CYCLES)
        figures["spur_dbc"] = measure_vco.sideband_dbc(deviation)

    if powerup is not None:
        figures.update({f"startup_{name}": value for name, value in powerup.result().items()})
    beside.shutdown()
    figures["transient_starts"] = len(transient_starts)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["wall_s"] = time.time() - started
    print(f"# settling run fit: band {band} at {fit['fpreset'] / 1e9:.6f} GHz and "
          f"{fit['kvco'] / 1e6:.1f} MHz/V at {vctrl:.4f} V, divider delay {fit['delay'] * 1e12:.1f} ps")
    print(f"# free run before enable at {enable * 1e9:.1f} ns: {free_frequency / 1e9:.6f} GHz, "
          f"moved {drift / 1e6:+.3f} MHz over the {DRIFT_WINDOW * 1e9:g} ns before")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        plot(args.plot, t, waves["vctrl"], ref, errors, setup, behavioural, ref, trace)
    if args.settling_plot:
        plot_settling(args.settling_plot, settling_ref, responses, split, setup)


def plot(path, t, vctrl, ref, errors, setup, behavioural, model_times, model_errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(t * 1e9, vctrl, linewidth=0.4, color="0.75", label="vctrl")
    bins = np.arange(t[0], t[-1], 1e-9)
    means = [np.mean(np.interp(np.linspace(a, a + 1e-9, 64), t, vctrl)) for a in bins[:-1]]
    top.plot((bins[:-1] + 0.5e-9) * 1e9, means, linewidth=0.9, label="mean over 1 ns")
    top.legend(fontsize=7, loc="upper right")
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.6, label="transistors")
    bottom.plot(model_times * 1e9, model_errors * 1e12, "-", linewidth=0.9,
                label="sampled model, same corner's blocks")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    kind = f"stand-ins for {', '.join(sorted(behavioural))}" if behavioural else "transistors"
    top.set_title(f"Lock transient at {setup.corner}, {kind}, drawn cells extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_settling(path, ref, responses, split, setup):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (phase, frequency) = plt.subplots(2, 1, figsize=(6.4, 4.8))
    start = ref[0]
    for kind, style, label in (("run", ".-", "settling run"), ("model", "-", "sampled model")):
        response = responses[kind]
        phase.plot((ref[:split] - start) * 1e9, response[:split] * 1e12, style, markersize=3,
                   linewidth=0.8, label=label)
        moved = RATIO / (1 / F_REF_MOVED + np.diff(response[split:])) - RATIO * F_REF
        frequency.plot((ref[split + 1:] - ref[split]) * 1e9, moved / 1e6, style, markersize=3,
                       linewidth=0.8, label=label)
    phase.set_ylabel("phase error (ps)")
    phase.set_xlabel("time from the 200 ps phase step (ns)")
    frequency.set_ylabel("output frequency - 4 GHz (MHz)")
    frequency.set_xlabel("time from the reference's move to 125.5 MHz (ns)")
    for axes in (phase, frequency):
        axes.legend(fontsize=7, loc="upper right")
    phase.set_title(f"Settling run at {setup.corner}: fitted oscillator and divider, "
                    "other blocks on transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    sim.exit_on_failure(main, "loop bench failed")
