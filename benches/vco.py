#!/usr/bin/env python3
"""VCO core with its coil and buffer: sixteen bands across the control window."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import filter as filter_bench  # noqa: E402
from tacsyn import measure, measure_vco, sim, stepping  # noqa: E402

CELLS = ("tacsyn_bias", "tacsyn_coil", "tacsyn_vco", "tacsyn_vcobuf")
BANDS = 16
TARGET = 4.0e9
F_MAX = 4.7e9
WINDOW_LOW = 0.45
WINDOW_TOP = 0.46
GAIN_DELTA = 0.1
DRIFT_TEMPS = (-40, 125)

# The varactor and bank bias nodes settle over tens of ns, so a band reads
# 1 to 5 MHz below its settled frequency at 16 ns.
STOP = 16e-9
LAST_PERIODS = 12
STEP = 1 / (50 * F_MAX)

# The bands and the gain are read over the 12 periods before 10 ns. A lone
# core started at 0 ns read within 0.35 MHz of its 12 ns value there, and
# its two halves differed by at most 0.29 MHz (standalone runs at tt, bands
# 0, 1 and 15 at each control voltage), far under a 46 MHz step.
BAND_STOP = 10e-9

# A read whose two halves differ by more than this has not settled. The
# band reads' halves differed by at most 0.21 MHz at 12 ns (signoff sim
# runs at tt, slow and fast).
SETTLED = 0.5e6

# a swing that ends under either figure counts as a dead oscillator
LEAST_SWING = 0.2
HOLD = 0.85
SWING_WINDOW = 1e-9

# supply pushing at the lock point
RIPPLE = 10e-3
RIPPLE_FREQUENCY = 125e6
SUPPLY_STEP = 50e-3
# The ripple's sideband, fitted from 20 to 39 ns, read within 0.03 dB of
# its fit from 30 to 59 ns at tt, slow and fast (signoff sim runs), which
# leaves two and a half ripple periods after the start.
SUPPLY_STOP = 40e-9
SUPPLY_FIT_START = 20e-9
# The steady steps still run to 60 ns: their pushing falls from 87 MHz/V
# read at 12 ns to 70.0 at 40 ns and rises again to 70.4 at 60 ns (lone
# cores at tt, standalone), and read at 40 ns it came out 0.1 to 0.4 MHz/V
# under the 60 ns figure at tt, slow and fast.
PUSHING_STOP = 60e-9

# The bias networks move a band over the first tens of ns, but both
# temperatures move together, and 40 ns runs read the drift within 0.1 MHz
# of 60 ns ones at tt, slow and fast (signoff sim runs).
DRIFT_STOP = SUPPLY_STOP

# the swing clamp's diode chains, each device's n-well on its source
CLAMP_CHAINS = {"p": ("tank_p", "clp1", "clp2", "tank_n"), "n": ("tank_n", "cln1", "cln2", "tank_p")}

# gate oxide stress, (gate, drain, source, body, polarity) of each thin-oxide device
OXIDE_GROUPS = {
    "core": {
        "xm1": ("src_n", "src_p", "tail", "vss", "n"),
        "xm2": ("src_p", "src_n", "tail", "vss", "n"),
        "xm3": ("tank_n", "tank_p", "src_p", "vss", "n"),
        "xm4": ("tank_p", "tank_n", "src_n", "vss", "n"),
        "xmref": ("ib", "ib", "vss", "vss", "n"),
        "xmtail": ("tail_gate", "tail", "vss", "vss", "n"),
        **{f"xcl{side}{j}": (gate, gate, source, source, "p")
           for side, chain in CLAMP_CHAINS.items()
           for j, (source, gate) in enumerate(zip(chain[:-1], chain[1:]), start=1)},
    },
    "varactors": {f"xvar{j}_{side}": (f"vg{j}_{side}", "vtune", "vtune", "vss", "n")
                  for j in range(5) for side in "pn"},
    "bank": {**{f"xsw{j}": (f"band{j}", f"bx{j}_p", f"bx{j}_n", "vss", "n") for j in range(4)},
             **{f"xinv{j}_p": (f"band{j}", f"bandb{j}", "vlad0", "vlad0", "p") for j in range(4)},
             **{f"xinv{j}_n": (f"band{j}", f"bandb{j}", "vlad_bank", "vss", "n") for j in range(4)}},
}

# latched tail pair: one source node low, the other near vdd with its side off
LATCHED_LOW = 0.9
LATCHED_DROP = 0.15
RELEASE = 0.6e-9
RAMP = 0.4e-9
HOLD_CONDUCTANCE = 20e-3
KICK = 60e-6
LATCHED_STOP = 3.5e-9
LATCHED_SETTLE = RELEASE + RAMP + 0.15e-9
SMALL_SIGNAL = 0.1

# The bench's own runs step at up to COARSE_STEP while they settle, and at STEP
# inside their fine windows: the swing's middle window, any span that a fit
# reads, and the last READ_SPAN of the run, which holds the read of
# LAST_PERIODS periods down to 3.3 GHz. A read must begin SWITCH_LEAD after
# its window opens, because the tank takes a few cycles to leave the coarse
# step's waveform. The coarse settle moved a band's read by 0.03 MHz and the
# supply, drift and gain reads by up to 0.1 MHz (standalone runs at tt).
COARSE_STEP = 4 * STEP
READ_SPAN = 4.5e-9
SWITCH_LEAD = 0.5e-9

# KLU factors and solves these decks in under half of Sparse's time, but .noise needs Sparse
OPTIONS = ".options method=trap klu"

AC_POINTS = 200
# Cores a deck with the tail off (ideal currents). The 48 cases took 26 to
# 29 s of CPU at 16 cores a deck, 20 s at 8, 19 s at 4 and 23 s at 2
# (standalone runs at tt).
AC_GROUP = 8
AC_START = 3.0e9
AC_STOP = 8.0e9


# CPU seconds spent by this process, by deck group
SPENT = {}


def run(folder, name, deck, group=None, steps=None):
    before = sim.cpu_seconds()
    sim.run(folder, name, deck, steps=steps)
    SPENT[group or name] = SPENT.get(group or name, 0.0) + sim.cpu_seconds() - before


def window(vdd):
    return WINDOW_LOW, vdd / 2, vdd - WINDOW_TOP


def bits(band):
    return " ".join("vdd" if band >> k & 1 else "0" for k in range(4))


def bias_block(k, supply="vdd"):
    """A bias block of the core's own, whose first two outputs feed the core and buffer as in the top.

    Its other outputs sink into diodes like their receivers.
    """
    spare = [f"ib_cml{j}_x{k}" for j in (1, 2, 3)]
    lines = [f"xbias{k} {supply} ib{k} ibuf{k} {' '.join(spare)} iunit_x{k} vmid_x{k} {supply} 0 tacsyn_bias"]
    lines += [f"xdiode_{pin} {pin} {pin} 0 0 {filter_bench.CML_LOAD}" for pin in spare]
    lines.append(f"xdiode_iunit_x{k} iunit_x{k} iunit_x{k} 0 0 {filter_bench.UNIT_LOAD}")
    return "\n".join(lines) + "\n"


def sources(k, vctrl, vdd, drive="", supply=None):
    return f"vcore{k} core{k} 0 {supply or vdd}\nvctrl{k} vctrl{k} 0 dc {vctrl:.4f} {drive}\n"


def core(k, band, en="0"):
    """The core with its coil and the top's tank wire loads, and the buffer with its loads, on one supply.

    en stays low unless given, which holds the tail's gate filter and the
    tap filters bypassed. The gate filter settles over about 100 us, so in a
    run of tens of ns an open bypass would keep the step that the swing's
    start couples onto the gate, where in steady operation the gate sits at
    ib as the bypass holds it.
    """
    return f"""xcoil{k} tp{k} tn{k} core{k} 0 tacsyn_coil
xvco{k} tp{k} tn{k} vctrl{k} {bits(band)} ib{k} {en} core{k} 0 tacsyn_vco
cwire_tank_p{k} tp{k} 0 10f
cwire_tank_n{k} tn{k} 0 10f
xbuf{k} tp{k} tn{k} bp{k} bn{k} ibuf{k} core{k} 0 tacsyn_vcobuf
cload_p{k} bp{k} 0 50f
cload_n{k} bn{k} 0 50f
"""


def instance(k, band, vctrl, vdd, drive="", ib=None, supply=None, en="0"):
    """One core with its coil, the top's tank wire loads, and the buffer with its loads.

    The core and buffer currents come from a bias block as in the top;
    a given ib feeds the core that ideal current instead (0 turns the tail
    off), and the buffer 100 uA.
    """
    if ib is None:
        currents = bias_block(k)
    else:
        currents = f"iib{k} vdd ib{k} {ib:g}\niibuf{k} vdd ibuf{k} 100u\n"
    return sources(k, vctrl, vdd, drive, supply) + currents + core(k, band, en)


def cores(cases, vdd, supplies=None):
    """Every (band, vctrl) case as its own core with its own bias block, and the blocks' names.

    The core's reference takes five times a CML tail's current, so no other
    output of a bias block can feed a second core. The bias block shares
    the core's supply, as in the top.
    """
    body = ""
    for k, ((band, vctrl), supply) in enumerate(zip(cases, supplies or [None] * len(cases))):
        body += sources(k, vctrl, vdd, supply=supply) + bias_block(k, f"core{k}") + core(k, band)
    return body, [f"xbias{k}" for k in range(len(cases))]


# bias of an open bank plate, the ladder's lowest tap
OPEN_PLATE = 0.75

# operating points of a lone bias block, by corner, temperature and supply
GUESSES = {}


def bias_guess(setup):
    """Inner node voltages of a bias block whose outputs sink into diodes, at the setup's corner."""
    key = (setup.header, setup.cells, setup.vdd)
    if key not in GUESSES:
        loads = "".join(f"xdiode_{pin} {pin} {pin} 0 0 {filter_bench.CML_LOAD}\n" for pin in ("ib0", "ibuf0"))
        deck = (f"tacsyn vco bias guess at {setup.corner}\n{setup.header}\n{setup.cells}\n"
                f"vdd vdd 0 {setup.vdd}\n{bias_block(0)}{loads}\n"
                + sim.control("op", "print all > guess.txt") + ".end\n")
        folder = setup.folder / f"bias_guess_{len(GUESSES)}"
        run(folder, "bias_guess", deck)
        text = (folder / "guess.txt").read_text()
        GUESSES[key] = measure_vco.operating_point(text, "xbias0")
    return GUESSES[key]


def nodesets(setup, cases, blocks):
    """.nodeset lines that start each bias block at its lone operating point and each bank plate at its bias.

    From zero ngspice finds a bias block's operating point, and at -40 C
    that of an open bank plate (a reverse-biased junction behind its bias
    resistor), only after hundreds of iterations of gmin stepping, the
    longest part of a short run. The guess only starts the iteration,
    which then converges on the whole deck.
    """
    lines = [".nodeset " + " ".join(f"v(xvco{k}.bx{j}_{side})={0.0 if band >> j & 1 else OPEN_PLATE:.4f}"
                                    for j in range(4) for side in "pn")
             for k, (band, _) in enumerate(cases)]
    if blocks:
        guess = bias_guess(setup)
        lines += [".nodeset " + " ".join(f"v({block}.{node})={value:.5f}" for node, value in guess.items())
                  for block in blocks]
    return "\n".join(lines) + "\n"


def inner_nodes(k, band):
    """ngspice names of every node that OXIDE_GROUPS uses, for core k."""
    names = {"tank_p": f"tp{k}", "tank_n": f"tn{k}", "ib": f"ib{k}", "vss": "0", "vdd": "vdd"}
    names.update({f"band{j}": "vdd" if band >> j & 1 else "0" for j in range(4)})
    for devices in OXIDE_GROUPS.values():
        for *terminals, _ in devices.values():
            for node in terminals:
                names.setdefault(node, f"xvco{k}.{node}")
    return names


def probed_nodes(cases):
    """Inner node names of every case, in the order the deck writes them."""
    return sorted({node for k, (band, _) in enumerate(cases) for node in inner_nodes(k, band).values()
                   if node not in ("0", "vdd")})


def fine_windows(stop, fit_start=None, probe=False):
    """Spans of a run of the bench's own that step at STEP: the swing's middle window,
    the last READ_SPAN, and from fit_start on when given.

    A probed run steps at STEP over all of its output, so that the oxide
    stress is read over as many cycles as before. Its largest voltages
    differ by up to 15 mV from one nanosecond to the next, because the
    sampled peaks are sharp.
    """
    if probe:
        return ((stop / 2 - SWING_WINDOW, stop),)
    windows = [(stop / 2 - SWING_WINDOW, stop / 2 + SWING_WINDOW / 2), (stop - READ_SPAN, stop)]
    if fit_start is not None:
        windows.append((fit_start - SWITCH_LEAD, stop))
    return tuple(windows)


def tran_deck(setup, cases, stop=STOP, supplies=None, probe=False, windows=None, admittance=False,
              retunes=()):
    """Every (band, vctrl) case as its own core in one transient.

    With windows the transient steps at up to COARSE_STEP outside them, for
    the stepping runner. With admittance an AC sweep of a test current
    across each tank runs first at the DC operating point, as in ac_deck.
    Each control voltage of retunes then reruns the lone case's sweep and
    transient from its own operating point, with vctrl0 set to it, and
    writes its files with the suffix _1, _2 and so on.
    """
    body, blocks = cores(cases, setup.vdd, supplies)
    # the tank starts 0.1 V apart so that every core starts at once
    body += "".join(f".ic v(tp{k})={setup.vdd + 0.05:.4f} v(tn{k})={setup.vdd - 0.05:.4f}\n"
                    for k in range(len(cases)))
    names = " ".join(f"v(tp{k},tn{k}) i(vcore{k})" for k in range(len(cases)))
    saves = " ".join(f"v(tp{k}) v(tn{k}) i(vcore{k})" for k in range(len(cases)))
    if admittance:
        # a zero current source, so the transient is the same with it
        body += "".join(f"iac{k} tn{k} tp{k} dc 0 ac 1\n" for k in range(len(cases)))
    if probe:
        inner = " ".join(f"v({node})" for node in probed_nodes(cases))
        saves += " " + inner
    if retunes and len(cases) != 1:
        raise ValueError("only a lone case is retuned")
    start = stop / 2 - SWING_WINDOW
    largest = STEP if windows is None else COARSE_STEP
    commands = []
    for j, vctrl in enumerate((None, *retunes)):
        suffix = f"_{j}" if j else ""
        if vctrl is not None:
            commands.append(f"alter vctrl0 dc = {vctrl:.4f}")
        if admittance:
            commands += [f"ac lin {AC_POINTS} {AC_START:.4e} {AC_STOP:.4e}",
                         f"wrdata ac{suffix}.txt " + " ".join(f"real(v(tp{k},tn{k})) imag(v(tp{k},tn{k}))"
                                                             for k in range(len(cases)))]
        commands += [f"tran {STEP:.4e} {stop:.4e} {start:.4e} {largest:.4e}",
                     f"wrdata waves{suffix}.txt {names}"]
        if probe:
            commands.append(f"wrdata inner{suffix}.txt {inner}")
    return (f"tacsyn vco bands at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f"{OPTIONS}\nvdd vdd 0 {setup.vdd}\n{body}{nodesets(setup, cases, blocks)}\n.save {saves}\n"
            + sim.control(*commands)
            + ".end\n")


def run_tran(setup, name, cases, stop=STOP, supplies=None, probe=False, group=None, settle=None):
    """Frequency, core current and rising tank crossings of each case, once its swing has held.

    With probe set, also the largest gate oxide voltage of each device group
    over every case. With settle given, a frequency whose read still drifts
    by more than settle (Hz) is refused.
    """
    ((results, stress, _),) = tran_results(setup, name, cases, stop, supplies, probe, group, settle)
    return results, stress


def tran_results(setup, name, cases, stop=STOP, supplies=None, probe=False, group=None, settle=None,
                 windows=None, admittance=False, retunes=()):
    """run_tran's results, and with admittance each case's sweep and admittance across its tank,
    for the deck's own control voltage and then for each of retunes.

    With windows the run steps at STEP only inside them. Every read must
    then begin SWITCH_LEAD or more after its fine window opens, and the
    oxide stress counts only the time points inside a window.
    """
    folder = setup.folder / name
    steps = None
    if windows is not None:
        steps = stepping.Schedule(STEP, COARSE_STEP, windows, stop=float(f"{stop:.4e}"))
    run(folder, name, tran_deck(setup, cases, stop, supplies, probe, windows, admittance, retunes), group, steps)
    runs = []
    for j, vctrl in enumerate((None, *retunes)):
        suffix = f"_{j}" if j else ""
        tuned = cases if vctrl is None else [(cases[0][0], vctrl)]
        runs.append(read_tran(setup, folder, suffix, tuned, stop, probe, settle, windows, admittance))
    return runs


def read_tran(setup, folder, suffix, cases, stop, probe, settle, windows, admittance):
    """tran_results of one run of a deck, from its files with the given suffix."""
    name = folder.name + suffix
    columns = [f"{kind}{k}" for k in range(len(cases)) for kind in ("v", "i")]
    table = sim.read_wrdata(folder / f"waves{suffix}.txt", columns)
    t = table["time"]
    results = []
    for k in range(len(cases)):
        v = table[f"v{k}"]
        try:
            measure_vco.held_amplitude(t, v, stop / 2, SWING_WINDOW, LEAST_SWING, HOLD)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: case {k} {cases[k]}: {error}") from None
        edges = measure.crossings(t, v, 0.0, "rise")
        try:
            if windows is not None:
                measure_vco.check_fine_read(edges, LAST_PERIODS, windows, SWITCH_LEAD)
            if settle is None:
                frequency = measure.frequency(t, v, 0.0, last=LAST_PERIODS)
            else:
                frequency = measure_vco.settled_frequency(edges, LAST_PERIODS, settle)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: case {k} {cases[k]}: {error}") from None
        if frequency > F_MAX:
            raise measure.MeasureError(f"{name}: case {k} runs above {F_MAX / 1e9} GHz, "
                                       "beyond 50 steps a period")
        last = edges[-(LAST_PERIODS + 1):]
        current = -measure.mean_power(t, table[f"i{k}"], 1.0, last[0], last[-1])
        results.append((frequency, current, edges))
    admittances = None
    if admittance:
        columns = [f"{part}{k}" for k in range(len(cases)) for part in ("re", "im")]
        sweep = sim.read_wrdata(folder / f"ac{suffix}.txt", columns)
        admittances = (sweep["time"], [1 / (sweep[f"re{k}"] + 1j * sweep[f"im{k}"]) for k in range(len(cases))])
    if not probe:
        return results, None, admittances
    stress = {group: (-1.0, "", "", None) for group in OXIDE_GROUPS}
    waves = sim.read_wrdata(folder / f"inner{suffix}.txt", probed_nodes(cases))
    if windows is not None:
        inside = measure_vco.inside_windows(waves["time"], windows)
        waves = {node: wave[inside] for node, wave in waves.items()}
    waves["0"] = np.zeros_like(waves["time"])
    waves["vdd"] = np.full_like(waves["time"], setup.vdd)
    for k, (band, _) in enumerate(cases):
        local = {node: waves[ngspice] for node, ngspice in inner_nodes(k, band).items()}
        for group, devices in OXIDE_GROUPS.items():
            value, device, kind = measure_vco.oxide_stress(devices, local)
            if value > stress[group][0]:
                stress[group] = (value, device, kind, cases[k])
    return results, stress, admittances


# results of the decks this process has run, by deck
DONE = {}


def each_case(setup, name, cases, stop=STOP, supplies=None, probe=False, settle=SETTLED, fit_start=None):
    """run_tran's results with every case in a deck of its own, and the worst oxide stress over them.

    A deck's CPU per core grows with its core count. At tt a 16-core band
    deck of 16 ns took 286 to 318 s, four cores 58 s and a lone core 8 to
    10 s, with the same iterations a time point (signoff sim and standalone
    runs on a loaded machine), and lone cores read the same frequencies to
    20 kHz. A deck equal to one already run is not run again. Each read
    must have settled to within settle, unless that is None. Every run
    steps finely only in fine_windows(stop, fit_start, probe).
    """
    windows = fine_windows(stop, fit_start, probe)
    results = []
    worst = {group: (-1.0, "", "", None) for group in OXIDE_GROUPS}
    for k, (case, supply) in enumerate(zip(cases, supplies or [None] * len(cases))):
        key = (tran_deck(setup, [case], stop, [supply], probe, windows), settle, windows)
        if key not in DONE:
            (DONE[key],) = tran_results(setup, f"{name}_{k}", [case], stop, [supply], probe, name, settle,
                                        windows)
        (result,), stress, _ = DONE[key]
        results.append(result)
        for group, value in (stress or {}).items():
            if value[0] > worst[group][0]:
                worst[group] = value
    return results, worst if probe else None


def band_table(setup, vctrls, stop=BAND_STOP):
    """Every band at each control voltage: per voltage the results, the worst oxide stress and
    each band's sweep and admittance across its tank, as each_case gives them.

    A band's voltages run in turn in one deck, with vctrl0 altered between
    them, so that ngspice reads the deck once. Reading it took about 1 s of
    CPU and each run 7 s (standalone run at tt, band 15), and the runs
    read the same figures as decks of their own.
    """
    windows = fine_windows(stop, probe=True)
    results = [[] for _ in vctrls]
    sweeps = [[] for _ in vctrls]
    worst = [{group: (-1.0, "", "", None) for group in OXIDE_GROUPS} for _ in vctrls]
    for band in range(BANDS):
        runs = tran_results(setup, f"bands_{band}", [(band, vctrls[0])], stop, None, True, "bands", SETTLED,
                            windows, True, tuple(vctrls[1:]))
        for j, ((result,), stress, (frequency, (admittance,))) in enumerate(runs):
            results[j].append(result)
            sweeps[j].append((frequency, admittance))
            for group, value in stress.items():
                if value[0] > worst[j][group][0]:
                    worst[j][group] = value
    return list(zip(results, worst, sweeps))


def ac_deck(setup, cases, ib):
    """A differential test current across each tank at the DC operating point, each core fed ideal current ib."""
    body = "".join(instance(k, band, vctrl, setup.vdd, ib=ib) for k, (band, vctrl) in enumerate(cases))
    body += "".join(f"iac{k} tn{k} tp{k} dc 0 ac 1\n" for k in range(len(cases)))
    names = [f"v(tp{k},tn{k})" for k in range(len(cases))]
    return (f"tacsyn vco start-up at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f".options klu\nvdd vdd 0 {setup.vdd}\n{body}{nodesets(setup, cases, [])}\n"
            + sim.control(f"ac lin {AC_POINTS} {AC_START:.4e} {AC_STOP:.4e}",
                          "wrdata ac.txt " + " ".join(f"real({n}) imag({n})" for n in names))
            + ".end\n")


def latched_deck(setup, cases):
    """Every case from the tail pair's latched state.

    A conductance across each tank holds it while the core settles and is
    then ramped away, slowly enough to leave no kick of its own. A short
    current pulse then starts the swing at a few mV.
    """
    kick = RELEASE + RAMP
    body, blocks = cores(cases, setup.vdd)
    body += "".join(f"bhold{k} tp{k} tn{k} i=v(tp{k},tn{k})*v(hold)*{HOLD_CONDUCTANCE:g}\n"
                    + f"ikick{k} tn{k} tp{k} pwl(0 0 {kick:.4e} 0 {kick + 10e-12:.4e} {KICK:g} "
                    f"{kick + 60e-12:.4e} {KICK:g} {kick + 70e-12:.4e} 0)\n"
                    + f".ic v(xvco{k}.src_p)={LATCHED_LOW:.3f} v(xvco{k}.src_n)={setup.vdd - LATCHED_DROP:.3f}\n"
                    for k in range(len(cases)))
    names = " ".join(f"v(tp{k},tn{k})" for k in range(len(cases)))
    saves = " ".join(f"v(tp{k}) v(tn{k})" for k in range(len(cases)))
    return (f"tacsyn vco latched start at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f"{OPTIONS}\nvdd vdd 0 {setup.vdd}\n"
            f"vhold hold 0 pwl(0 1 {RELEASE:.4e} 1 {RELEASE + RAMP:.4e} 0)\n"
            f"{body}{nodesets(setup, cases, blocks)}\n.save {saves}\n"
            + sim.control(f"tran {STEP:.4e} {LATCHED_STOP:.4e} {kick:.4e} {STEP:.4e}",
                          f"wrdata latched.txt {names}")
            + ".end\n")


def latched_margins(setup, cases, passive):
    """Start-up margin of each case from the small-signal growth of its swing in the latched state, one core a deck."""
    margins = []
    for k, case in enumerate(cases):
        name = f"latched_{k}"
        run(setup.folder / name, name, latched_deck(setup, [case]), "latched")
        table = sim.read_wrdata(setup.folder / name / "latched.txt", ["v0"])
        t, v = table["time"], table["v0"]
        growth = measure_vco.growth_rate(t, v, LATCHED_SETTLE, t[-1], SMALL_SIGNAL)
        frequency = measure.frequency(t, v - np.median(v), 0.0, last=LAST_PERIODS)
        margins.append(measure_vco.margin_from_growth(growth, frequency, passive[k][0], passive[k][1]))
    return margins


def sweeps(setup, cases, on):
    """Frequency and each case's admittance across the tank, with the tail on and off.

    on holds each case's (frequency, admittance) with the tail on, from the
    band runs, whose decks run the sweep before their transient. The decks
    with the tail off have no bias blocks and go AC_GROUP cores to a deck.
    """
    if len(on) != len(cases):
        raise measure.MeasureError(f"{len(on)} sweeps with the tail on for {len(cases)} cases")
    frequency = on[0][0]
    if any(not np.array_equal(frequency, swept) for swept, _ in on):
        raise measure.MeasureError("the band runs' sweeps differ")
    admittances = {"on": [admittance for _, admittance in on], "off": []}
    for start in range(0, len(cases), AC_GROUP):
        group = cases[start:start + AC_GROUP]
        name = f"startup_off_{start // AC_GROUP}"
        run(setup.folder / name, name, ac_deck(setup, group, 0.0), "startup_off")
        columns = [f"{part}{k}" for k in range(len(group)) for part in ("re", "im")]
        table = sim.read_wrdata(setup.folder / name / "ac.txt", columns)
        if not np.array_equal(frequency, table["time"]):
            raise measure.MeasureError(f"{name}: its sweep differs from the band runs'")
        admittances["off"] += [1 / (table[f"re{k}"] + 1j * table[f"im{k}"]) for k in range(len(group))]
    return frequency, admittances


def startup_margins(setup, cases, on):
    """Start-up margin of each case at the balanced operating point, and latched at the window's bottom.

    With the tail off the transistors add no gain, so that admittance is
    the loss of the coil, bank, varactors and loads alone. At the balanced
    operating point the core's conductance is the drop from it to the
    admittance with the tail on. The tail pair can also rest latched, with
    one side off, where ngspice finds no operating point, so that margin
    comes from the swing's growth in a transient started there. To save
    run time that is run only where the tank capacitance is largest.
    """
    frequency, admittances = sweeps(setup, cases, on)
    margins = [measure_vco.startup_margin(frequency, active, passive)
               for active, passive in zip(admittances["on"], admittances["off"])]
    bottom = [k for k, (_, vctrl) in enumerate(cases) if vctrl == min(vctrl for _, vctrl in cases)]
    passives = [(frequency, admittances["off"][k]) for k in bottom]
    latched = latched_margins(setup, [cases[k] for k in bottom], passives)
    return margins, dict(zip(bottom, latched))


def control_port(setup, band):
    """Capacitance seen from vctrl and the pole from vctrl to the varactors, at vmid."""
    body = instance(0, band, setup.vdd / 2, setup.vdd, drive="ac 1")
    deck = (f"tacsyn vco control port at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f"vdd vdd 0 {setup.vdd}\n{body}\n"
            + sim.control("ac dec 20 1e6 4e9", "wrdata port.txt imag(i(vctrl0)) vm(xvco0.vtune)")
            + ".end\n")
    run(setup.folder / "port", "port", deck)
    table = sim.read_wrdata(setup.folder / "port" / "port.txt", ["susceptance", "varactors"])
    frequency = table["time"]
    low = frequency < 3.1e6
    # the source's current flows in at its positive node, so the port draws its negative
    capacitance = float(np.mean(-table["susceptance"][low] / (2 * np.pi * frequency[low])))
    return capacitance, measure_vco.corner_frequency(frequency, table["varactors"])


def plot(path, window_points, points, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    curves = np.array([points["low"], points["mid"], points["top"]]) / 1e9
    for band in range(BANDS):
        axes.plot(window_points, curves[:, band], ".-", linewidth=0.8, markersize=3)
        axes.annotate(str(band), (window_points[-1], curves[-1, band]), fontsize=6,
                      xytext=(3, -2), textcoords="offset points")
    axes.axhspan(3.904, 4.096, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO bands at {corner}, control window, transistors (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    args = parser.parse_args()
    setup = sim.Setup("vco", args.corner, CELLS)
    low, mid, top = window(setup.vdd)

    # every band at both window ends and vmid
    points = {}
    stresses = []
    swept = {}
    for label, (results, stress, swept[label]) in zip(("low", "mid", "top"), band_table(setup, (low, mid, top))):
        points[label] = np.array([frequency for frequency, _, _ in results])
        stresses.append(stress)
        if label == "mid":
            currents = np.array([current for _, current, _ in results])
    oxide = {group: max((stress[group] for stress in stresses), key=lambda worst: worst[0])
             for group in OXIDE_GROUPS}
    steps = measure_vco.band_steps(points["mid"])

    # band nearest the target: gain at vmid, step and lock point
    nearest = int(np.abs(points["mid"] - TARGET).argmin())
    (below, above), _ = each_case(setup, "gain", [(nearest, mid - GAIN_DELTA), (nearest, mid + GAIN_DELTA)],
                                  BAND_STOP)
    gain = (above[0] - below[0]) / (2 * GAIN_DELTA)
    neighbours = [k for k in (nearest - 1, nearest) if 0 <= k < BANDS - 1]
    curve = ([low, mid - GAIN_DELTA, mid, mid + GAIN_DELTA, top],
             [points["low"][nearest], below[0], points["mid"][nearest], above[0], points["top"][nearest]])
    lock = measure_vco.lock_point(*curve, TARGET)

    # supply pushing: a steady step each way, and a ripple against an equal core without it,
    # each core with its bias block and buffer on its own supply
    vdd = setup.vdd
    (under, over), _ = each_case(setup, "supply", [(nearest, lock)] * 2, PUSHING_STOP,
                                 [f"{vdd - SUPPLY_STEP:.4f}", f"{vdd + SUPPLY_STEP:.4f}"])
    (steady,), _ = each_case(setup, "steady", [(nearest, lock)], SUPPLY_STOP, fit_start=SUPPLY_FIT_START)
    # the ripple moves the frequency by up to 1 MHz within a read, so only its edges count
    (rippled,), _ = each_case(setup, "ripple", [(nearest, lock)], SUPPLY_STOP,
                              [f"dc {vdd} sin({vdd} {RIPPLE:g} {RIPPLE_FREQUENCY:g})"], settle=None,
                              fit_start=SUPPLY_FIT_START)
    pushing = measure_vco.pushing(under[0], over[0], SUPPLY_STEP)
    deviation = measure_vco.phase_deviation(rippled[2], steady[2], RIPPLE_FREQUENCY,
                                            SUPPLY_FIT_START, SUPPLY_STOP - 1e-9)
    ripple_pushing = deviation * RIPPLE_FREQUENCY / RIPPLE

    # same process and supply at both ends of the temperature range
    drift = {}
    for temp in DRIFT_TEMPS:
        hot_or_cold = sim.Setup("vco", args.corner, CELLS, temp=temp)
        drift[temp] = each_case(hot_or_cold, f"drift_{temp}", [(nearest, lock)], DRIFT_STOP)[0][0][0]

    # margin: core conductance over tank loss at the small-signal resonance, above 1 starts
    balanced, latched = startup_margins(setup, [(band, vctrl) for band in range(BANDS)
                                                for vctrl in (low, mid, top)],
                                        [swept[label][band] for band in range(BANDS)
                                         for label in ("low", "mid", "top")])
    worst = int(np.argmin(balanced))
    worst_latched = min(latched, key=latched.get)

    port_capacitance, port_pole = control_port(setup, nearest)

    for label in ("low", "mid", "top"):
        print(f"# {label} GHz: " + " ".join(f"{f / 1e9:.4f}" for f in points[label]))
    reach = measure_vco.reach(points["low"], points["mid"], points["top"])
    reach_nearest = min(points["mid"][nearest] - points["low"][nearest],
                        points["top"][nearest] - points["mid"][nearest])
    print(f"# least reach either side of vmid: {reach / 1e6:.1f} MHz over every band, "
          f"{reach_nearest / 1e6:.1f} MHz in band {nearest}")
    print(f"# band {nearest} meets 4.0 GHz at vctrl {lock:.3f} V, {drift[-40] / 1e9:.4f} GHz at -40 C "
          f"and {drift[125] / 1e9:.4f} GHz at 125 C")
    print(f"# least start-up margin {balanced[worst]:.2f} balanced at band {worst // 3}, "
          f"vctrl {('low', 'mid', 'top')[worst % 3]}, and {latched[worst_latched]:.2f} latched "
          f"at band {worst_latched // 3}, vctrl low")
    print(f"# pushing in band {nearest} at {lock:.3f} V: {pushing / 1e6:.1f} MHz/V steady, "
          f"{ripple_pushing / 1e6:.1f} MHz/V at {RIPPLE_FREQUENCY / 1e6:g} MHz")
    for group, (value, device, kind, (band, vctrl)) in oxide.items():
        print(f"# largest gate oxide voltage of the {group}: {value:.3f} V, {kind} of {device} "
              f"in band {band} at vctrl {vctrl:.3f} V")
    figures = {
        "f_low_ghz": points["low"].min() / 1e9,
        "f_high_ghz": points["top"].max() / 1e9,
        "overlap_min": measure_vco.least_overlap(points["low"], points["mid"], points["top"]),
        "startup_margin": min(min(balanced), latched[worst_latched]),
        "gain_mhz_per_v": gain / 1e6,
        "band_step_mhz": steps[neighbours].mean() / 1e6,
        "vctrl_cap_ff": port_capacitance * 1e15,
        "port_pole_mhz": port_pole / 1e6,
        "current_ma": currents.mean() * 1e3,
        "drift_mhz": abs(drift[125] - drift[-40]) / 1e6,
        "pushing_mhz_per_v": abs(pushing) / 1e6,
        "ripple_pushing_mhz_per_v": ripple_pushing / 1e6,
        "supply_spur_dbc": measure_vco.sideband_dbc(deviation),
        "oxide_max_v": max(value for value, _, _, _ in oxide.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if args.plot:
        plot(args.plot, (low, mid, top), points, setup.corner)
    for name, seconds in SPENT.items():
        print(f"# cpu {name} {seconds:.1f} s")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "vco bench failed")
