"""The whole top and its bench, the preset search, and the fitted top, for the loop and settling benches."""

import copy
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402
import trim_table  # noqa: E402
import vco as vco_bench  # noqa: E402
from tacsyn import (cosim, measure, measure_loop, measure_model, measure_noise,  # noqa: E402
                    measure_pump, sim)

LEAVES = ["tacsyn_bias", "tacsyn_coil", "tacsyn_vco", "tacsyn_vcobuf", "tacsyn_cmldiv2",
          "tacsyn_cml2cmos", "tacsyn_tspc_div2", "tacsyn_pfd", "tacsyn_pump", "tacsyn_filter",
          "tacsyn_vmon"]

F_REF = 125e6
RATIO = 32
F_OUT = F_REF * RATIO
PRESET_ERROR = 200e-12
# the pump idles in the free runs, whose detector is off; the step runs take
# the trim that the gain test gives at the corner
FREE_TRIM = 24
STEP = 5e-12
# KLU put the fb and tank edges of a 20 ns free run of the top, and the phase
# errors of the settling run's first 12 cycles, within 0.001 fs of the sparse
# solver's for 16% less CPU (standalone runs at tt, merged cells)
SOLVER = "klu"
# a transient operating point, ngspice's last resort, runs 10 us by default;
# bounded here so that an unsolved operating point fails in seconds
OPTRAN = "optran 1 1 1 10p 2n 0"
WAVES = ["ref", "fb", "vctrl", "supply", "clk_out", "tank", "up", "dn"]
PROBES = ("v(ref_in) v(fb) v(xtop.vctrl) i(vsupply) v(clk_out) v(xtop.tank_p)-v(xtop.tank_n) "
          "v(xtop.up) v(xtop.dn)")
# the held oscillator at tt moved 2.8 MHz from 5 to 15 ns after its kick and
# 0.1 MHz from 15 to 25 ns
FREE_START = 12e-9
FREE_STOP = 20e-9
# the top's feedback driver gives fb 30 ps edges
FB_EDGE = 30e-12
REPLACED = ("xcoil", "xvco", "xdivider", "cwire_tank_p", "cwire_tank_n")

# tank to fb, each stage's output in path order, for the divider's delay
DIVIDER_CHAIN = [("xtop.tank_p", "xtop.tank_n"), ("xtop.xdivider.buf_p", "xtop.xdivider.buf_n"),
                 ("xtop.xdivider.half_p", "xtop.xdivider.half_n")]
DIVIDER_CHAIN += [(f"xtop.xdivider.{node}",) for node in
                  ("half", "quarter", "eighth", "sixteenth", "fb_raw", "fb_mid")]
DIVIDER_CHAIN.append(("fb",))
# a stage's output follows its input by less than this
CHAIN_REACH = 0.5e-9

# The CML divider's outputs are ports of the extracted cell, so ngspice
# knows them only by the divider's nets half_p and half_n.
LATCHES = ["xtop.xdivider.xcml.m_p", "xtop.xdivider.xcml.m_n", "xtop.xdivider.half_p",
           "xtop.xdivider.half_n", "xtop.xdivider.fb_mid", "fb"]
LATCHES += [f"xtop.xdivider.xt{stage}.q" for stage in range(1, 7)]
LATCHED_HIGH = {"xtop.xdivider.xcml.m_p", "xtop.xdivider.half_p", "xtop.xdivider.fb_mid"}
LATCHED_LOW = {"xtop.xdivider.xcml.m_n", "xtop.xdivider.half_n"}

# settled error: the fitted top held at one frequency, fb at a lag behind the
# reference, and the pump's net charge a cycle after the detector has run a while
LOCK_SETTLE_CYCLES = 2
LOCK_CYCLES = 2
LOCK_LEAST_SPACING = 3e-12
# the fitted top has no 4 GHz carrier; at 20 ps the trapezoidal settling run
# stopped on a reference edge at slow, and gear at 20 ps read up to 3.4 ps off
# trapezoidal at 10 ps
FITTED_STEP = 10e-12
# The fitted top moves fast only at the clocks' edges, so its runs step at
# FITTED_STEP from EDGE_BEFORE ahead of each rising and falling reference edge
# to EDGE_AFTER behind it, and at up to FITTED_COARSE_STEP between. Against
# FITTED_STEP throughout, the settling run's phase errors at tt moved by at
# most 0.04 ps over its 202 cycles with fine steps at the rising edges alone,
# on 4.2 times fewer time points, but a lock-point run's charge a cycle moved
# by 0.16 fC at the falling edges, and by 0.009 fC with both, which hold the
# settling run's errors to 0.005 ps on 2.7 times fewer points (decks of the CI
# run of 988323d, standalone). A run with a feedback edge outside its fine
# windows is refused.
FITTED_COARSE_STEP = 200e-12
EDGE_BEFORE = 0.3e-9
EDGE_AFTER = 1.0e-9
# a crossing and its neighbouring points
EDGE_SPAN = 20e-12
LOCK_START = 16e-9


class Stages:
    """CPU seconds of each named stage of a bench, from sim.cpu_seconds()."""

    def __init__(self):
        self.spent = {}
        self.mark = sim.cpu_seconds()

    def done(self, name):
        now = sim.cpu_seconds()
        self.spent[name] = self.spent.get(name, 0.0) + now - self.mark
        self.mark = now

    def line(self):
        return "# cpu by stage: " + ", ".join(f"{name} {value:.0f} s"
                                              for name, value in self.spent.items())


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


def latch_states(vdd):
    """Initial states of the divider's latches, held through the operating point.

    Without them the operating point at slow and fast found no solution by
    gmin or source stepping, and ngspice fell back to a transient operating
    point that never ended with the oscillator running.
    """
    values = [vdd if node in LATCHED_HIGH else vdd - 0.5 if node in LATCHED_LOW else 0.0
              for node in LATCHES]
    return ".ic " + " ".join(f"v({node})={value:.3f}" for node, value in zip(LATCHES, values))


# far beyond any run, for an edge that a staged run places later
NEVER = 1.0


def fixture(setup, vctrl, release, enable, reference, trim, band):
    """Supply, codes, controls, reference, holds and output load around the top.

    The detector is off until enable. The bench holds vctrl and the C1
    node at the preset until release, just before enable, so the varactor's
    charge as the tank starts does not move them. release and enable are
    pulse delays, so that a staged run can set them later.
    """
    vdd = setup.vdd
    return f"""{kit_cell("sky130_fd_sc_hd__clkbuf_8")}
vdd vdd 0 {vdd}
vsupply vdd supply 0
ven en 0 {vdd}
vhold_ctrl hold_ctrl 0 0
vhold_c1 hold_c1 0 0
vforce_up force_up 0 0
vforce_dn force_dn 0 0
{bits(band, 4, "band", vdd)}{bits(trim, 6, "trim", vdd)}vpfd_en pfd_en 0 pulse(0 {vdd} {enable:.6e} 50p 50p {NEVER} {2 * NEVER})
vpreset preset 0 {vctrl:.4f}
vrelease release 0 pulse(1 0 {release:.6e} 10p 10p {NEVER} {2 * NEVER})
shold_vctrl xtop.vctrl preset release 0 preset_hold
shold_c1 xtop.xfilter.zero preset release 0 preset_hold
.model preset_hold sw vt=0.5 vh=0 ron=1 roff=1e12
{reference}rsource ref_src ref_in 50
xtop ref_in en pfd_en hold_ctrl hold_c1 force_up force_dn band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 clk_out fb clk_logic mon_en vctrl_mon supply 0 tacsyn_top
vmon_en mon_en 0 0

* output load: clock buffer and its wire
xload clk_out 0 0 supply supply clk_buf sky130_fd_sc_hd__clkbuf_8
cload clk_buf 0 50f
cfb_load fb 0 2f
"""


def reference_pulse(vdd, delay):
    """A 125 MHz reference whose rising edges cross vdd/2 at delay and each period after."""
    half = 0.5 / F_REF
    return (f"vref ref_src 0 pulse(0 {vdd} {delay - 25e-12:.6e} 50p 50p "
            f"{half - 50e-12:.6e} {1 / F_REF:.6e})\n")


def deck(setup, behavioural, band, vctrl, guess=None, shunt=None, trim=FREE_TRIM,
         solver=SOLVER):
    """The top with its bench around it, the detector off and the holds on until a
    staged run places the reference; no .control block."""
    vdd = setup.vdd
    if behavioural:
        cells = "".join(sim.cell_text(f"tacsyn_{name}", True) for name in sorted(behavioural))
        cells += setup.cells
    else:
        cells = setup.cells
    composites = setup.composite(*[name for name in ("tacsyn_divider", "tacsyn_top")
                                   if name[len("tacsyn_"):] not in behavioural])
    kick = "" if "vco" in behavioural else f" v(xtop.tank_p)={vdd + 0.05:.3f}"
    latches = "" if "divider" in behavioural else latch_states(vdd)
    reference = f"vref ref_src 0 pulse(0 {vdd} {NEVER} 50p 50p {NEVER} {2 * NEVER})\n"
    options = " ".join(["method=trap", solver] + ([] if shunt is None else [f"rshunt={shunt:.0e}"]))
    return f"""tacsyn loop at {setup.corner}
{setup.header}
{cells}
{composites}
{fixture(setup, vctrl, NEVER, NEVER, reference, trim, band)}
.options {options}
.ic v(xtop.vctrl)={vctrl:.4f} v(xtop.xfilter.zero)={vctrl:.4f}{kick}
{latches}
{guess or ""}
.end
"""


# A guess from the first solved run, then a shunt to ground on every node,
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


def start(setup, behavioural, name, band, vctrl, first_stop, last_stop, step, trim=FREE_TRIM,
          solver=SOLVER, steps=None):
    """A staged run of the top, stopped at first_stop; returns the open session.

    The operating point is tried with each way of ATTEMPTS in turn, from
    the one that last solved at this corner; an attempt that needs ngspice's
    transient operating point, except the last, is dropped for the next.
    With steps, a stepping.Schedule whose fine step is step, the run steps
    under that schedule.
    """
    largest = step
    if steps is not None:
        if steps.fine != step:
            raise ValueError(f"the schedule's fine step {steps.fine:.3e} is not the run's "
                             f"{step:.3e}")
        largest = steps.coarse
    from tacsyn import staged
    first = solved_with.get(setup.folder, 0)
    for attempt in ATTEMPTS[first:] + ATTEMPTS[:first]:
        guess = setup_guess.get(setup.folder) if attempt["guess"] else None
        text = deck(setup, behavioural, band, vctrl, guess=guess, shunt=attempt["shunt"],
                    trim=trim, solver=solver)
        session = staged.Session(setup.folder, name, text, steps)
        try:
            stops = [f"stop when time > {first_stop:.6e}"] if first_stop < last_stop else []
            session.send(attempt.get("optran", OPTRAN), *stops,
                         f"tran {step:.3e} {last_stop:.6e} 0 {largest:.3e}")
            log = session.wait()
        except BaseException:
            session.stop()
            raise
        if "optran" in attempt or "Transient op started" not in log:
            solved_with[setup.folder] = ATTEMPTS.index(attempt)
            if "optran" in attempt:
                transient_starts.append(name)
            return session
        session.stop()
    raise sim.SimulationError(f"{name}: no operating point by iteration, gmin or source "
                              f"stepping in any of {len(ATTEMPTS)} attempts")


def finish(setup, session, name, chain=False, seed=True):
    """Writes the run's waves and, with chain set, the divider chain's, and ends the session.

    The first run at a corner with seed set also solves the operating point
    without the latches' initial states, whose solution seeds later runs
    where it converged without a transient. A bench with no later run of
    the top clears seed.
    """
    writes = [f"wrdata {name}.txt {PROBES}"]
    if chain:
        writes.append("wrdata chain.txt " + " ".join(f"v({node})" for stage in DIVIDER_CHAIN
                                                     for node in stage))
    guessing = seed and setup.folder not in setup_guess
    if guessing:
        # a stop condition left set would be tested in the operating point too
        writes += ["delete all", "op", "print all > op.txt"]
    with session:
        session.send(*writes)
        log = session.close()
    waves = sim.read_wrdata(setup.folder / f"{name}.txt", WAVES)
    probed = None
    if chain:
        probed = sim.read_wrdata(setup.folder / "chain.txt",
                                 [node for stage in DIVIDER_CHAIN for node in stage])
    op = log.rpartition("op.txt")[2] if guessing else ""
    if guessing and "Transient op started" not in op:
        setup_guess[setup.folder] = operating_point(setup.folder / "op.txt")
    return waves, probed


def free_run(setup, behavioural, band, vctrl, trim=FREE_TRIM, chain=False, solver=SOLVER,
             seed=True):
    """The top's oscillator frequency, detector off, at a band and control voltage, and with
    chain set the divider chain's waves."""
    name = f"free_b{band}_{vctrl:.3f}"
    session = start(setup, behavioural, name, band, vctrl, FREE_STOP, FREE_STOP, STEP, trim,
                    solver)
    waves, probed = finish(setup, session, name, chain, seed)
    return oscillator(waves, FREE_START), waves, probed


def oscillator(waves, after):
    keep = waves["time"] >= after
    return measure.frequency(waves["time"][keep], waves["tank"][keep], 0.0)


def band_frequencies(setup, target):
    """The bands at vmid that the logic's binary search visits, and those either side of the
    target, from the oscillator bench's cores."""
    vmid = setup.vdd / 2

    def frequency(band):
        return model_bench.core_runs(setup, f"bands_{band}", [(band, vmid)])[0][0]

    return measure_loop.band_search(frequency, vco_bench.BANDS, target)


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


def find_preset(setup, behavioural, chain=False, seed=True):
    """Band nearest the target at vmid, the control voltage for the target, the trim, and the
    free run's divider chain when chain is set.

    With the oscillator on transistors the band and its gain come from the
    oscillator bench's cores, the trim from the gain test at that band (a
    delta of -1 where a stand-in leaves no gain test), and one free run of
    the top, at the control voltage that the bench's core gives, sets the
    control voltage; the top's frequency sits a few MHz from the bench's.
    seed goes to the free run's finish.
    """
    vmid = setup.vdd / 2
    if "vco" in behavioural:
        band, vctrl, gain = search_preset(setup, behavioural)
        return dict(band=band, vctrl=vctrl, gain=gain, delta=-1, trim=FREE_TRIM, chain=None,
                    table=False, bands=0)
    found = band_frequencies(setup, F_OUT)
    for band in sorted(found, key=lambda b: abs(found[b] - F_OUT))[:2]:
        gain = model_bench.local_gain(setup, [(band, vmid)])[0]
        if gain <= 0:
            raise measure.MeasureError(f"oscillator gain {gain:.3e} Hz/V is not positive")
        # every run of the top takes the same trim, so that one operating point seeds them all
        table = False
        if behavioural & {"bias", "pump", "filter"}:
            delta, trim = -1, FREE_TRIM
        else:
            delta, trim = calibrated_trim(setup, band)
            # the pump bench runs at the table's trim, so a stale table fails here
            table = trim_table.check(setup, band, delta, trim)
            if not table:
                print(f"# the trim table holds no entry for {setup.corner} at {setup.vdd:g} V and "
                      f"{setup.temp:g} C: the bench's own gain test sets trim {trim} "
                      f"(delta {delta})", file=sys.stderr)
        guess = vmid + (F_OUT - found[band]) / gain
        top, _, probed = free_run(setup, behavioural, band, guess, trim, chain, seed=seed)
        vctrl = guess + (F_OUT - top) / gain
        if model_bench.WINDOW_LOW <= vctrl <= setup.vdd - model_bench.WINDOW_TOP:
            return dict(band=band, vctrl=vctrl, gain=gain, delta=delta, trim=trim, chain=probed,
                        table=table, bands=len(found), free_offset=top - F_OUT)
    raise measure.MeasureError(f"no band of the two nearest reaches {F_OUT / 1e9:g} GHz "
                               "inside the control window")


def search_preset(setup, behavioural):
    """A search of the top's own free runs, for a behavioural oscillator."""
    vmid = setup.vdd / 2

    def frequency(band):
        return free_run(setup, behavioural, band, vmid)[0]

    found = measure_loop.band_search(frequency, vco_bench.BANDS, F_OUT)
    band = min(found, key=lambda b: abs(found[b] - F_OUT))
    upper = frequency_at(setup, behavioural, band, vmid + 0.15)
    gain = (upper - found[band]) / 0.15
    if gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain:.3e} Hz/V is not positive")
    vctrl = vmid + (F_OUT - found[band]) / gain
    vctrl += (F_OUT - frequency_at(setup, behavioural, band, vctrl)) / gain
    return band, vctrl, gain


def frequency_at(setup, behavioural, band, vctrl):
    return free_run(setup, behavioural, band, vctrl)[0]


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


def fit(network, sampled, vctrl, delay=0.0, kvco=None):
    """The fitted oscillator and divider's parameters: the target at vctrl, the model's gain,
    and the varactor port's network."""
    port = network["port"]
    return dict(fpreset=F_OUT, vpreset=vctrl, kvco=sampled.kvco if kvco is None else kvco,
                ratio=RATIO, delay=delay,
                cdirect=network["c2"] - network["c2_filter"] - port["other"],
                rport=max(port["r_port"], 1.0), cport=max(network["c_port"], 1e-18),
                lag=max(port["lag"], 1e-15), edge=FB_EDGE)


def fitted_top(setup, fit, sense=False):
    """The top with its coil, oscillator and divider replaced by the fitted stand-in; with
    sense set, the pump drives vctrl through a zero-volt source for its current."""
    parameters = " ".join(f"{name}={value:.6g}" for name, value in fit.items())
    lines, found = [], set()
    for line in setup.composite("tacsyn_top").splitlines():
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name in REPLACED:
            found.add(name)
            if name == "xvco":
                lines.append("xvcodiv vctrl ib_vco ib_buf ib_div ib_c2c ib_out clk_out fb clk_logic "
                             f"vdd vss tacsyn_vcodiv {parameters}")
            continue
        if sense and name == "xpump":
            found.add(name)
            if fields[13].lower() != "vctrl":
                raise sim.SimulationError(f"the pump drives {fields[13]}, not vctrl")
            fields[13] = "pump_out"
            lines += [" ".join(fields), "vsense_pump pump_out vctrl 0"]
            continue
        lines.append(line)
    expected = set(REPLACED) | ({"xpump"} if sense else set())
    if found != expected:
        raise sim.SimulationError(f"the top has no {sorted(expected - found)} to replace")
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


def fitted_deck(setup, fit, band, vctrl, trim, edges, enable, probes, title, sense=False,
                solver=SOLVER):
    """Detector, pump, filter, bias and monitor on transistors, the oscillator and divider
    fitted, on a reference with the given rising edges, until half a period after the last."""
    stop = fitted_stop(edges)
    reference = reference_pwl(edges, setup.vdd)
    return f"""tacsyn {title} at {setup.corner}
{setup.header}
{setup.cells}
{sim.cell_text("tacsyn_vcodiv", True)}
{fitted_top(setup, fit, sense)}
{fixture(setup, vctrl, enable - 1e-9, enable, reference, trim, band)}
.options method=trap {solver}
.ic v(xtop.vctrl)={vctrl:.4f} v(xtop.xfilter.zero)={vctrl:.4f}
{sim.control(OPTRAN, f"tran {FITTED_STEP:.3e} {stop:.6e} 0 {FITTED_COARSE_STEP:.3e}", f"wrdata waves.txt {probes}")}
.end
"""


def fitted_stop(edges):
    """The fitted runs' stop, half a period after the last reference edge, as the deck gives it."""
    return float(f"{edges[-1] - 0.5 / F_REF:.6e}")


def fitted_steps(edges, rising=(EDGE_BEFORE, EDGE_AFTER), falling=(EDGE_BEFORE, EDGE_AFTER)):
    """The fitted runs' step schedule around the reference's rising and falling edges, each
    window given by its reach before and after its edge."""
    from tacsyn import stepping
    falls = edges[:-1] + np.diff(edges) / 2
    windows = [(edge - rising[0], edge + rising[1]) for edge in edges]
    windows += [(edge - falling[0], edge + falling[1]) for edge in falls]
    return stepping.Schedule(FITTED_STEP, FITTED_COARSE_STEP, windows, stop=fitted_stop(edges))


def fitted_edges(waves, vdd, edges):
    """Rising reference and feedback edges of a fitted run, the feedback's checked to fall
    where the run stepped finely."""
    half = vdd / 2
    ref = measure.crossings(waves["time"], waves["ref"], half, "rise")
    fb = measure.crossings(waves["time"], waves["fb"], half, "rise")
    inside = fb[(fb > edges[0] - EDGE_BEFORE) & (fb < edges[-1] + EDGE_AFTER)]
    if inside.size and measure.largest_step_near(waves["time"], inside, EDGE_SPAN) > 1.01 * FITTED_STEP:
        raise measure.MeasureError("a feedback edge fell outside the fine steps around the "
                                   "reference edges")
    return ref, fb


def lock_run(setup, network, sampled, band, vctrl, trim, lag, name):
    """The fitted top held at the target frequency with fb lagging the reference by lag at the
    stand-in: the mean lag at the pins and the pump's net charge a cycle over LOCK_CYCLES."""
    period = 1 / F_REF
    cycles = LOCK_SETTLE_CYCLES + LOCK_CYCLES
    edges = LOCK_START + np.arange(cycles + 2) * period
    held = fit(network, sampled, vctrl, delay=edges[0] + lag, kvco=0.0)
    enable = edges[0] - 2e-9
    run = copy.copy(setup)
    run.folder = setup.folder / "lock" / name
    probes = "v(ref_in) v(fb) i(v.xtop.vsense_pump)"
    sim.run(run.folder, name, fitted_deck(run, held, band, vctrl, trim, edges, enable, probes,
                                          "lock point", sense=True), steps=fitted_steps(edges))
    waves = sim.read_wrdata(run.folder / "waves.txt", ["ref", "fb", "pump"])
    fitted_edges(waves, setup.vdd, edges)
    start = edges[LOCK_SETTLE_CYCLES] - period / 2
    pins = measure_loop.pin_lag(waves["time"], waves["ref"], waves["fb"], setup.vdd / 2, start,
                                period, LOCK_CYCLES)
    # the source carries the pump's current into vctrl
    charge = measure_pump.charge_per_cycle(waves["time"], waves["pump"], start, period,
                                           LOCK_CYCLES)
    return pins, charge


def settled_error(setup, network, sampled, band, vctrl, trim):
    """The lag of fb behind the reference at the pins at which the detector and pump put no
    net charge into the filter: a run at no lag, then one at the lag that its charge and the
    model's pump gain put at zero, and the line through both."""
    lags, charges = [], []
    first = lock_run(setup, network, sampled, band, vctrl, trim, 0.0, "lag_0")
    step = -first[1] / sampled.icp
    step = step if abs(step) >= LOCK_LEAST_SPACING else np.copysign(LOCK_LEAST_SPACING, step)
    second = lock_run(setup, network, sampled, band, vctrl, trim, step, "lag_1")
    for pins, charge in (first, second):
        lags.append(pins)
        charges.append(charge)
    return measure_loop.zero_charge_lag(lags, charges), lags, charges
