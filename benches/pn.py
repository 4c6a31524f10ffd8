#!/usr/bin/env python3
"""VCO phase noise and integrated jitter at 4.0 GHz, estimates from the ISF and .noise."""

import argparse
import functools
import io
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import divider as divider_bench  # noqa: E402
import filter as filter_bench  # noqa: E402
import model as model_bench  # noqa: E402
import pfd as pfd_bench  # noqa: E402
import vco  # noqa: E402
from tacsyn import (cosim, measure, measure_model, measure_noise, measure_pump, measure_vco,  # noqa: E402
                    model, phase_noise, sim)

CELLS = model_bench.LEAVES
SEARCH_BANDS = (3, 7, 11)
SEARCH_DELTA = 0.2
SEARCH_TRIES = 3

REPORT = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}
SPAN = (10e3, 62.5e6)
NOISE_SWEEP = "dec 10 1e3 1e10"

# charge kicks, one core a node and an unkicked reference
KICKS = 30
KICK_START = 10e-9
# 10.618 periods apart, so that the kicks fall across the whole cycle
KICK_SPACING = 10.618
KICK_FLAT = 10e-12
KICK_EDGE = 3e-12
WINDOW = 1.2e-9
STEPS_PER_PERIOD = 100
HARMONICS = 6
# kick charge and dc current of each node. A kick is about 1% of a side's
# charge swing; the coil's node kicks its 2.5 ohm loss, which passes only
# a small share into the tank. A bank plate floats on about 100 kohm, so
# its current is small.
KICKED = {"tank_p": (20e-15, 100e-6), "src_p": (20e-15, 100e-6), "tail": (50e-15, 100e-6),
          "loss_p": (300e-15, 100e-6)}
BANK_KICK = (20e-15, 0.1e-6)
PHASES = 16

# a slow node takes its dc current from the node its bias comes through
SLOW_NODES = {"vtune": ("vctrl", 10e-6)}
SLOW_NODES.update({f"vg{j}_p": (f"vtap{j}", 1e-6) for j in range(5)})
DC_STOP = 24e-9
DC_FIT_START = 10e-9
SLOW_DEVICES = ("xrv", "xrf", "xrl", "xmlad", "xrt", "xvar")

# group, cell, device, isf between (drain, source), instances by symmetry
SOURCES = [
    ("gm-enhanced pair", "tacsyn_vco", "xm3", "tank_p", "src_p", 2),
    ("tail pair", "tacsyn_vco", "xm1", "src_p", "tail", 2),
    ("tail mirror", "tacsyn_vco", "xmtail", "tail", "vss", 1),
    ("coil", "tacsyn_coil", "r_p", "loss_p", "ct", 2),
]
GROUNDS = ("vss", "vdd", "ct")
# the tail device's gate network by group, copied with each phase's tail device;
# the bypass is open once the oscillator runs
GATE_NETWORK = {"xmref": "tail mirror", "xrfilt": "tail filter", "xcfilt": "tail filter",
                "xbypass": "tail filter"}

# jitter estimate at 125 MHz through the sampled loop
REFERENCE = 125e6
OFFSETS = np.logspace(4, np.log10(62.5e6), 600)
EDGE_SWEEP = "dec 10 10k 1g"
REFERENCE_FLOOR = -150.0
EDGE_REACH = 0.5e-9
EDGE_STEP = 2e-12
PFD_STOP_CYCLES = 3
# the pump's up switch follows upb, its down switch dn, and the reset edge moves both alike
PFD_PATHS = {
    "reference": ("fall", [("xpfd_a", ("ref_a_n", "ref_a_p")), ("xpfd_a", ("ref_b_d", "ref_b"))]
                  + [("xpfd_a", (node,)) for node in (
                      "ref_buf1", "ref_buf2", "clk_ref", "qb_ref", "q_ref", "up_tg", "upb_s1",
                      "upb_s2", "upb")]),
    "feedback": ("rise", [("xpfd_a", ("fb_a_n", "fb_a_p")), ("xpfd_a", ("fb_b_d", "fb_b"))]
                 + [("xpfd_a", (node,)) for node in (
                     "fb_buf1", "fb_buf2", "clk_fb", "qb_fb", "q_fb", "dn_pre", "dn_s1", "dn_s2",
                     "dn")]),
}
# from the buffered tank to fb; the tank buffer is common to clk_out and fb, so it
# belongs with the oscillator
DIVIDER_PATH = ("rise", [("xdivider.xcml", ("out_p", "out_n")),
                         ("xdivider.xc2c", ("pre_p", "pre_n"))]
                + [("xdivider.xc2c", (node,)) for node in ("side_a", "mid_a", "drive", "out")]
                + [(f"xdivider.xt{k}", (node,)) for k in range(1, 5) for node in ("q", "out")]
                + [("xdivider", (node,)) for node in ("fb_mid", "fb")])
DIVIDER_STOP = 30e-9
DIVIDER_SAVE = 18e-9


def bank_sources(band):
    """Each switched-in bank pair: its switch across the pair and its bias resistors."""
    sources = []
    for j in range(4):
        if band >> j & 1:
            sources.append(("bank", "tacsyn_vco", f"xsw{j}", f"bx{j}_p", f"bx{j}_n", 1))
            sources.append(("bank", "tacsyn_vco", f"xrb{j}_p", f"bx{j}_p", f"bandb{j}", 2))
    return sources


def kicked_nodes(band):
    nodes = dict(KICKED)
    nodes.update({f"bx{j}_p": BANK_KICK for j in range(4) if band >> j & 1})
    return nodes


def node_name(k, node):
    if node in ("tank_p", "tank_n"):
        return f"t{node[-1]}{k}"
    if node in ("loss_p", "loss_n", "ct"):
        return f"xcoil{k}.{node}"
    return f"xvco{k}.{node}"


def device_line(cells, cell, device):
    """A device's line in its cell, without its comment, as tokens."""
    inside = False
    for line in cells.splitlines():
        tokens = line.split("$")[0].split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1] == cell
        elif inside and tokens[0].lower() == device.lower():
            return tokens
    raise measure.MeasureError(f"{device} not found in {cell}")


def terminals(tokens):
    """Node tokens of a device line: up to the model of a subcircuit, two for a primitive."""
    if tokens[0][0].lower() != "x":
        return tokens[1:3]
    count = next(k for k, token in enumerate(tokens) if token.startswith("sky130_fd_pr__"))
    return tokens[1:count]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def search(setup):
    """Band and control voltage that meet 4.0 GHz, from a few cores, one a deck.

    A case that the search has run already is not run again.
    """
    mid = setup.vdd / 2
    known = {}

    def frequencies(name, cases):
        fresh = [case for case in cases if case not in known]
        for case, (frequency, _, _) in zip(fresh, model_bench.core_runs(setup, name, fresh, vco.STOP)):
            known[case] = frequency
        return [known[case] for case in cases]

    found = np.array(frequencies("pn_search", [(band, mid) for band in SEARCH_BANDS]))
    # the frequency falls nearly evenly with the code
    band = int(np.clip(round(np.interp(vco.TARGET, found[::-1], SEARCH_BANDS[::-1])), 0, vco.BANDS - 1))
    for attempt in range(SEARCH_TRIES):
        points = (mid - SEARCH_DELTA, mid, mid + SEARCH_DELTA)
        curve = frequencies(f"pn_tune_{attempt}", [(band, vctrl) for vctrl in points])
        if curve[0] <= vco.TARGET <= curve[-1]:
            return band, measure_vco.lock_point(points, curve, vco.TARGET)
        band += 1 if vco.TARGET < curve[0] else -1
        if not 0 <= band < vco.BANDS:
            break
    raise measure.MeasureError(f"no band meets 4.0 GHz within {SEARCH_DELTA} V of vmid")


def kick_times():
    spacing = KICK_SPACING / vco.TARGET
    return KICK_START + spacing * np.arange(KICKS), spacing


def kick_source(k, node, charge, kicks):
    height = charge / (KICK_FLAT + KICK_EDGE)
    points = []
    for kick in kicks:
        start = kick - KICK_FLAT / 2 - KICK_EDGE
        points += [(start, 0), (start + KICK_EDGE, height), (start + KICK_EDGE + KICK_FLAT, height),
                   (start + 2 * KICK_EDGE + KICK_FLAT, 0)]
    table = " ".join(f"{t:.6e} {value:.6g}" for t, value in points)
    return f"ikick{k} 0 {node_name(k, node)} pwl(0 0 {table})\n"


def reference_nodes(band):
    nodes = ["tank_p", "tank_n", "src_p", "src_n", "tail", "loss_p"]
    for j in range(4):
        if band >> j & 1:
            nodes += [f"bx{j}_p", f"bx{j}_n", f"bandb{j}"]
    return nodes


def isf_run(setup, band, vctrl):
    """ISF of every kicked node, and the reference core's carrier, swing and node voltages."""
    charges = {node: charge for node, (charge, _) in kicked_nodes(band).items()}
    kicks, spacing = kick_times()
    stop = kicks[-1] + spacing
    body = ""
    for k in range(len(charges) + 1):
        body += vco.instance(k, band, vctrl, setup.vdd)
        body += f".ic v(tp{k})={setup.vdd + 0.05:.4f} v(tn{k})={setup.vdd - 0.05:.4f}\n"
    for k, (node, charge) in enumerate(charges.items(), start=1):
        body += kick_source(k, node, charge, kicks)
    inner = [node_name(0, node) for node in reference_nodes(band)]
    differential = " ".join(f"v(tp{k},tn{k})" for k in range(len(charges) + 1))
    saves = " ".join(f"v(tp{k}) v(tn{k})" for k in range(len(charges) + 1)) + " " \
        + " ".join(f"v({node})" for node in inner)
    step = 1 / (STEPS_PER_PERIOD * vco.TARGET)
    start = KICK_START - 2e-9
    deck = (f"tacsyn vco impulse sensitivity at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f"{model_bench.OPTIONS}\nvdd vdd 0 {setup.vdd}\n{body}\n.save {saves}\n"
            + sim.control(f"tran {step:.4e} {stop:.4e} {start:.4e} {step:.4e}",
                          f"wrdata kicks.txt {differential}",
                          "wrdata inner.txt " + " ".join(f"v({node})" for node in inner))
            + ".end\n")
    folder = setup.folder / "pn_isf"
    sim.run(folder, "isf", deck)
    table = sim.read_wrdata(folder / "kicks.txt", [f"v{k}" for k in range(len(charges) + 1)])
    t = table["time"]
    edges = [measure.crossings(t, table[f"v{k}"], 0.0, "both") for k in range(len(charges) + 1)]
    carrier = measure.frequency(t, table["v0"], 0.0)
    rising = measure.crossings(t, table["v0"], 0.0, "rise")
    for k in range(len(charges) + 1):
        measure_vco.held_amplitude(t, table[f"v{k}"], (start + stop) / 2, vco.SWING_WINDOW,
                                   vco.LEAST_SWING, vco.HOLD)

    # q_max from a side's swing and the capacitance that tunes the coil's side
    waves = sim.read_wrdata(folder / "inner.txt", reference_nodes(band))
    swing = waves["tank_p"][waves["time"] >= rising[-2]]
    amplitude = np.ptp(swing) / 2
    inductance = spice_number(device_line(setup.cells, "tacsyn_coil", "l_p")[3])
    q_max = amplitude / ((2 * np.pi * carrier) ** 2 * inductance)

    fits, residuals = {}, {}
    phases = phase_noise.kick_phases(rising, kicks)
    for k, (node, charge) in enumerate(charges.items(), start=1):
        times, shifts = phase_noise.phase_shifts(edges[0], edges[k], carrier)
        steps = phase_noise.kick_steps(times, shifts, kicks, WINDOW, times[-1] + 1e-15)
        gamma = phase_noise.isf(steps, charge, q_max)
        fits[node] = phase_noise.fourier_fit(phases, gamma, HARMONICS)
        residuals[node] = np.std(gamma - phase_noise.fourier_value(fits[node], phases))

    # one late cycle of the reference, at equally spaced phases
    first, last = rising[-3], rising[-2]
    moments = first + (last - first) * np.arange(PHASES) / PHASES
    voltages = [{node: float(np.interp(moment, waves["time"], waves[node])) for node in waves if node != "time"}
                for moment in moments]
    return carrier, q_max, fits, residuals, voltages


def node_gamma(fits, node, phases):
    """Gamma of a node at phases; an n-side node is its p-side twin half a cycle on."""
    if node in GROUNDS or node.startswith("bandb"):
        return np.zeros_like(phases)
    if node in fits:
        return phase_noise.fourier_value(fits[node], phases)
    twin = node[:-2] + "_p" if node.endswith("_n") else None
    if twin in fits:
        return phase_noise.fourier_value(fits[twin], phases + np.pi)
    raise measure.MeasureError(f"no ISF for node {node}")


def held(name, volts):
    return f"v{name} {name} 0 dc {volts:.6f}\n"


def frozen_deck(setup, band, sources, voltages):
    """Every noisy device at each phase, its terminals held at that phase's voltages.

    Each drain holder's current is summed into one 1 ohm output, so that
    ngspice's per-device output noise is each copy's own current density.
    The tail device keeps its gate network and a bias block of its own, so
    their noise reaches the tail through the gate filter as in the core.
    """
    lines = []
    for k, volts in enumerate(voltages):
        volts = dict(volts, vss=0.0, vdd=setup.vdd, ct=setup.vdd)
        volts.update({f"band{j}": setup.vdd if band >> j & 1 else 0.0 for j in range(4)})
        for _, cell, device, drain, _, _ in sources:
            tokens = device_line(setup.cells, cell, device)
            copy = f"{device}_{k}"
            nodes = []
            for node in terminals(tokens):
                if node == "tail_gate":
                    nodes.append(f"tail_gate_{k}")
                elif node == "vss":
                    nodes.append("0")
                else:
                    nodes.append(f"{node}_{copy}")
                    if node != drain:
                        lines.append(held(nodes[-1], volts[node]))
            lines.append(" ".join([copy, *nodes, *tokens[1 + len(nodes):]]))
            lines.append(held(f"{drain}_{copy}", volts[drain]))
            lines.append(f"f{copy} sum 0 v{drain}_{copy} 1")
            if device == "xmtail":
                lines += gate_network(setup, k)
                # the drawn buffer's extraction renames its devices, and its
                # schematic holds the same diode
                buffer = (sim.SPICE / "tacsyn_vcobuf.spice").read_text()
                diode = device_line(buffer, "tacsyn_vcobuf", "xdiode")
                lines.append(" ".join([f"xdiode_{k}", f"ibuf{100 + k}", f"ibuf{100 + k}", "0", "0", *diode[5:]]))
                lines.append(vco.bias_block(100 + k).rstrip())
    return "\n".join(lines) + "\n"


def gate_network(setup, k):
    """One copy of the tail device's gate network, fed at ib from the bias block of copy k."""
    names = {"ib": f"ib{100 + k}", "tail_gate": f"tail_gate_{k}", "vss": "0", "bypass": "0"}
    lines = []
    for device in GATE_NETWORK:
        tokens = device_line(setup.cells, "tacsyn_vco", device)
        nodes = terminals(tokens)
        if not set(nodes) <= set(names):
            raise measure.MeasureError(f"{device} reaches nodes outside the tail's gate network: {nodes}")
        lines.append(" ".join([f"{device}_{k}", *[names[node] for node in nodes], *tokens[1 + len(nodes):]]))
    return lines


def copy_names(sources, phases):
    """Source, group and phase of every device copy in the frozen deck, by copy name.

    The tail device's gate network and bias block count towards the source
    of the tail device, each in its own group.
    """
    copies = {}
    for index, (group, _, device, _, _, _) in enumerate(sources):
        for k in range(phases):
            copies[f"{device}_{k}"] = (index, group, k)
            if device == "xmtail":
                copies.update({f"{part}_{k}": (index, part_group, k) for part, part_group in GATE_NETWORK.items()})
                copies[f"xbias{100 + k}"] = (index, "bias", k)
    return copies


def copy_index(key, copies):
    """Source, group and phase of a noise key, from the copy name that is one of its parts."""
    for part in key.split("."):
        if part in copies:
            return copies[part]
    return None


def frozen_noise(setup, band, sources, voltages, offsets, carrier):
    """Density (A^2/Hz) of each group of each source at each phase, at each offset and at the carrier."""
    deck = (f"tacsyn vco noise at frozen phases at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f".options sparse\nvdd vdd 0 {setup.vdd}\nrsum sum 0 1 noisy=0\nvin in 0 dc 0 ac 1\nrin in 0 1k\n"
            + frozen_deck(setup, band, sources, voltages)
            + sim.control(f"noise v(sum) vin {NOISE_SWEEP} 1", "setplot noise1", "wrdata frozen.txt all")
            + ".end\n")
    folder = setup.folder / "pn_frozen"
    sim.run(folder, "frozen", deck)
    frequency, rows = phase_noise.read_noise(folder / "frozen.txt")

    copies = copy_names(sources, len(voltages))
    low, high = {}, {}
    for key, (total, _) in phase_noise.device_noise(rows).items():
        found = copy_index(key, copies)
        if found is None:
            continue
        index, group, k = found
        low.setdefault((index, group), np.zeros((len(voltages), offsets.size)))
        high.setdefault((index, group), np.zeros(len(voltages)))
        low[(index, group)][k] += log_interp(offsets, frequency, total)
        high[(index, group)][k] += log_interp(np.array([carrier]), frequency, total)[0]
    if not low:
        raise measure.MeasureError("the frozen noise run names none of the copies")
    return low, high


def log_interp(offsets, frequency, density):
    if density.max() <= 0:
        return np.zeros(offsets.size)
    if offsets.min() < frequency[0] or offsets.max() > frequency[-1]:
        raise measure.MeasureError("offsets outside the noise sweep")
    floor = density.max() * 1e-30
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, floor))))


def dc_run(setup, band, vctrl, k, nodes, injection=None):
    """Differential tank voltage of core k, alone in its deck, and the voltages of its nodes.

    injection, a (origin, node, current), drives a dc current from origin
    into node.
    """
    body = vco.instance(k, band, vctrl, setup.vdd)
    body += f".ic v(tp{k})={setup.vdd + 0.05:.4f} v(tn{k})={setup.vdd - 0.05:.4f}\n"
    if injection is not None:
        origin, node, current = injection
        origin = {"0": "0", "vctrl": f"vctrl{k}", "vdd": f"core{k}"}.get(origin) or node_name(k, origin)
        body += f"iinject{k} {origin} {node_name(k, node)} dc {current:g}\n"
    probes = " ".join(f"v({node_name(k, node)})" for node in nodes)
    deck = (f"tacsyn vco dc sensitivity at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f"{model_bench.OPTIONS}\nvdd vdd 0 {setup.vdd}\n{body}\n"
            + sim.control(f"tran {vco.STEP:.4e} {DC_STOP:.4e} {DC_FIT_START - 1e-9:.4e} {vco.STEP:.4e}",
                          f"wrdata dc.txt v(tp{k},tn{k}) {probes}")
            + ".end\n")
    folder = setup.folder / "pn_dc" / f"core{k}"
    sim.run(folder, "dc", deck)
    return sim.read_wrdata(folder / "dc.txt", ["tank", *nodes])


def dc_sensitivity(setup, band, vctrl, q_max):
    """Gamma's dc value at each kicked node, and the frequency shift per volt on each slow node.

    Both come from a dc current into the node against a reference core.
    The current flows from t = 0, so the operating point already holds it
    and even a node that settles over tens of ns is at its shifted level.
    Every core runs alone in its deck, because a deck's CPU per core grows
    with its core count. Once the tanks swing, every deck takes the largest
    step, so the fit after DC_FIT_START reads only the current.
    """
    nodes = {node: ("0", current) for node, (_, current) in kicked_nodes(band).items()}
    nodes.update(SLOW_NODES)
    calls = [functools.partial(dc_run, setup, band, vctrl, 0, list(nodes))]
    calls += [functools.partial(dc_run, setup, band, vctrl, k, [node], (origin, node, current))
              for k, (node, (origin, current)) in enumerate(nodes.items(), start=1)]
    reference, *runs = model_bench.concurrently(calls)
    reference_edges = measure.crossings(reference["time"], reference["tank"], 0.0, "both")
    carrier = measure.frequency(reference["time"], reference["tank"], 0.0)
    gamma_dc, gains = {}, {}
    for (node, (_, current)), run in zip(nodes.items(), runs):
        t = run["time"]
        edges = measure.crossings(t, run["tank"], 0.0, "both")
        times, shifts = phase_noise.phase_shifts(reference_edges, edges, carrier)
        late = times >= DC_FIT_START
        omega = np.polyfit(times[late], shifts[late], 1)[0]
        if node in SLOW_NODES:
            inside = t >= DC_FIT_START
            moved = np.mean(run[node][inside] - np.interp(t[inside], reference["time"], reference[node]))
            if not abs(moved) > 0:
                raise measure.MeasureError(f"{node} does not move under its dc current")
            gains[node] = omega / (2 * np.pi) / moved
        else:
            gamma_dc[node] = omega * q_max / current
    return gamma_dc, gains


def slow_noise(setup, band, vctrl, gains, offsets):
    """Frequency noise (Hz^2/Hz) at each offset from the varactor bias network.

    The slow nodes' voltages, each weighted by its sensitivity, are summed
    in one output, so that ngspice keeps the correlation of noise that
    reaches several nodes. An n-side gate node has its p-side twin's gain.
    en is high, so the tap filters' bypass is open as in operation.
    """
    weights = dict(gains)
    weights.update({node[:-2] + "_n": gain for node, gain in gains.items() if node.endswith("_p")})
    chain = []
    previous = "0"
    for k, (node, gain) in enumerate(weights.items()):
        chain.append(f"esum{k} fm{k} {previous} {node_name(0, node)} 0 {gain / 1e6:.6e}")
        previous = f"fm{k}"
    deck = (f"tacsyn vco slow node noise at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f".options sparse\nvdd vdd 0 {setup.vdd}\n{vco.instance(0, band, vctrl, setup.vdd, en='vdd')}\n"
            "vin in 0 dc 0 ac 1\nrin in 0 1k\n" + "\n".join(chain) + "\n"
            + sim.control(f"noise v({previous}) vin {NOISE_SWEEP} 1", "setplot noise1",
                          "wrdata slow_noise.txt all")
            + ".end\n")
    folder = setup.folder / "pn_slow_noise"
    sim.run(folder, "slow_noise", deck)
    frequency, rows = phase_noise.read_noise(folder / "slow_noise.txt")
    total = np.zeros(offsets.size)
    for key, (density, _) in phase_noise.device_noise(rows).items():
        if any(f".{prefix}" in f".{key}" for prefix in SLOW_DEVICES):
            total += log_interp(offsets, frequency, density)
    # the sum is in MHz
    return total * 1e12


def vco_noise(setup, offsets, band, vctrl):
    """Carrier (Hz) and single-sideband phase noise (dBc/Hz) of the free-running VCO by source, at offsets.

    An estimate: the core runs at a band and control voltage that meet
    4.0 GHz, with its own bias block and buffer load.
    """
    offsets = np.asarray(offsets, dtype=float)
    carrier, q_max, fits, residuals, voltages = isf_run(setup, band, vctrl)
    gamma_dc, gains = dc_sensitivity(setup, band, vctrl, q_max)
    print(f"# band {band} at vctrl {vctrl:.3f} V, {carrier / 1e9:.4f} GHz, q_max {q_max * 1e12:.3f} pC")
    for node, fit in fits.items():
        print(f"# {node}: Gamma rms {phase_noise.fourier_rms(fit):.3f} from the kicks, "
              f"fit residual {residuals[node]:.3f}, dc {fit[0]:.3f} from the kicks "
              f"and {gamma_dc[node]:.3f} from a dc current")
    for node, gain in gains.items():
        print(f"# {node}: {gain / 1e6:.1f} MHz/V")
    # the kicks see only the fast part of the dc value
    for node, value in gamma_dc.items():
        fits[node][0] = value

    sources = SOURCES + bank_sources(band)
    low, high = frozen_noise(setup, band, sources, voltages, offsets, carrier)
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    result = {}
    for (index, group), density in low.items():
        _, _, _, drain, source, count = sources[index]
        gamma = node_gamma(fits, drain, phases) - node_gamma(fits, source, phases)
        noise = count * phase_noise.ssb_phase_noise(offsets, gamma, density, high[(index, group)], q_max)
        result[group] = result.get(group, 0) + noise
    result["varactor"] = phase_noise.fm_phase_noise(offsets, slow_noise(setup, band, vctrl, gains, offsets))
    return carrier, {group: phase_noise.dbc(value) for group, value in result.items()}


def sensed_noise(setup, name, body):
    """Noise current density (A^2/Hz) into a node held by vsense, with its frequencies.

    A current-controlled source turns vsense's current into a noiseless
    voltage that .noise can read.
    """
    steps = ["op", "print i(vsense)", f"noise v(sense) vsense {EDGE_SWEEP}", "setplot noise1",
             f"wrdata {name}.txt onoise_spectrum"]
    deck = (setup.header + setup.cells + body + "hsense sense 0 vsense 1\n"
            + sim.control(*steps) + ".end\n")
    log = sim.run(setup.folder / "noise", name, deck)
    if "i(vsense)" not in log.lower():
        raise measure.MeasureError(f"{name}: no operating point")
    table = sim.read_wrdata(setup.folder / "noise" / f"{name}.txt", ["density"])
    return table["time"], table["density"] ** 2


def pump_noise(setup, trim, vctrl):
    """Output noise current of the pump with both steering switches on, out held at vctrl."""
    body = (f"vdd vdd 0 {setup.vdd}\n"
            + model_bench.pump_line("", True, True, trim, False, False, "out")
            + f"vsense out 0 dc {vctrl:.4f} ac 1\n")
    return sensed_noise(setup, "pump_noise", body)


def filter_noise(setup, vctrl):
    """Short-circuit noise current at vctrl of the filter with both holds open."""
    body = (f"vdd vdd 0 {setup.vdd}\n" + filter_bench.bias("")
            + "xfilter vctrl vmid 0 0 vdd 0 tacsyn_filter\n"
            + f"vsense vctrl 0 dc {vctrl:.4f} ac 1\n")
    return sensed_noise(setup, "filter_noise", body)


def edge_noise(setup, name, netlist, tran, chains, offsets, fref, extra=(), steps=None, alone=False):
    """Time density (s^2/Hz) of each chain's last edge from its stages frozen at their crossings.

    netlist is the deck without its control and tran its transient's
    commands, run under steps (a stepping.Schedule) if given. chains maps
    a name to (last edge, stages), with stages (instance path, outputs) in
    path order. Returns each chain's density and rms white jitter per
    edge, and the transient with the extra vectors.

    The frozen stages share one deck, or with alone set each has a deck of
    its own. Every .noise solves its whole deck, so a deck of many large
    stages costs the square of their count.
    """
    cells, top = measure_noise.parse(netlist)
    plans = []
    for chain, (edge, stages) in chains.items():
        for path, outputs in stages:
            cell = measure_noise.cell_of(cells, top, path)
            nodes = measure_noise.held_nodes(cell, outputs)
            plans.append((chain, cell, outputs,
                          {n: measure_noise.vector(cells, top, path, n) for n in nodes}))
    probes = sorted({v for *_, vectors in plans for v in vectors.values() if v is not None}
                    | set(extra))
    folder = setup.folder / "noise"
    sim.run(folder, f"{name}_tran", netlist + sim.control(
        *tran, f"wrdata {name}_tran.txt " + " ".join(f"v({v})" for v in probes)) + ".end\n",
        steps=steps)
    wave = sim.read_wrdata(folder / f"{name}_tran.txt", probes)
    t = wave["time"]

    signals = [measure_noise.signal({n: wave[vectors[n]] for n in outputs}, outputs)
               for _, _, outputs, vectors in plans]
    pairs = [len(outputs) == 2 for _, _, outputs, _ in plans]
    times = np.zeros(len(plans))
    for chain, (edge, _) in chains.items():
        index = [k for k, plan in enumerate(plans) if plan[0] == chain]
        times[index] = measure_noise.edge_chain(t, [signals[k] for k in index],
                                                [pairs[k] for k in index], edge, EDGE_REACH)

    stages, windows = [], []
    for k, ((_, cell, outputs, vectors), crossing) in enumerate(zip(plans, times)):
        held = {n: None if v is None else float(np.interp(crossing, t, wave[v]))
                for n, v in vectors.items()}
        stages.append(measure_noise.stage_lines(k, cell, outputs, held))
        windows.append(measure_noise.edge_window(t, signals[k], crossing, pairs[k]))
    found = {}
    for group in ([[k] for k in range(len(plans))] if alone else [list(range(len(plans)))]):
        commands = ["op"]
        for k in group:
            commands += [f"let current{k} = v(sense{k})", f"print current{k}"]
        for index, k in enumerate(group):
            commands += [f"noise v(sense{k}) vsense{k}_0 {EDGE_SWEEP}", f"setplot noise{2 * index + 1}",
                         f"wrdata {name}_{k}.txt onoise_spectrum"]
        deck = setup.header + "".join(stages[k] for k in group) + sim.control(*commands) + ".end\n"
        deck_name = f"{name}_frozen" if len(group) == len(plans) else f"{name}_frozen{group[0]}"
        found.update(sim.measures(sim.run(folder, deck_name, deck)))

    results = {chain: [np.zeros(len(offsets)), 0.0] for chain in chains}
    for k, ((chain, *_), window) in enumerate(zip(plans, windows)):
        if f"current{k}" not in found:
            raise measure.MeasureError(f"{name}: stage {k} has no charging current in the log")
        current = found[f"current{k}"]
        table = sim.read_wrdata(folder / f"{name}_{k}.txt", ["density"])
        freq, density = measure_noise.stage_density(table["time"], table["density"] ** 2,
                                                    window, current, fref)
        results[chain][0] += measure_noise.on_offsets(freq, density, offsets)
        results[chain][1] += measure_noise.stage_sigma(table["density"][-1] ** 2, window,
                                                       current) ** 2
    return {chain: (density, float(np.sqrt(variance)))
            for chain, (density, variance) in results.items()}, wave


def pfd_noise(setup, trim, vctrl, offsets, fref):
    """Edge time density of both detector paths, and the steering switches' common on-time."""
    netlist = (setup.header + setup.cells + f"vdd vdd 0 {setup.vdd}\n"
               + pfd_bench.case("a", setup.vdd, 0.0, trim=trim, out=vctrl)
               + model_bench.OPTIONS + "\n")
    start = pfd_bench.START + pfd_bench.PERIOD
    stop = pfd_bench.START + PFD_STOP_CYCLES * pfd_bench.PERIOD
    # fine steps around the clocks' rising edges, where every stage of both
    # paths crosses and both pump pulses begin and end
    tran = [f"tran {EDGE_STEP} {stop} {start} {model_bench.EDGE_COARSE_STEP}"]
    results, wave = edge_noise(setup, "pfd", netlist, tran, PFD_PATHS, offsets, fref,
                               extra=("upb_a", "dn_a"),
                               steps=model_bench.edge_steps((pfd_bench.START,), stop), alone=True)
    half = setup.vdd / 2
    up = measure_pump.pulses(wave["time"], setup.vdd - wave["upb_a"], half)
    dn = measure_pump.pulses(wave["time"], wave["dn_a"], half)
    on_time = float(np.mean(measure_pump.overlaps(up, dn)))
    return results, on_time


def divider_noise(setup, offsets, fref):
    """Edge time density of fb from the buffered tank through the divider."""
    full = divider_bench.deck(setup, divider_bench.AMPLITUDE, 0.0)
    netlist = full[:full.lower().index(".control")]
    period = 1 / divider_bench.FREQUENCY
    tran = [divider_bench.OPTRAN,
            f"tran {period / 50:.4e} {DIVIDER_STOP:.4e} {DIVIDER_SAVE:.4e} {period / 50:.4e}"]
    results, _ = edge_noise(setup, "divider", netlist, tran, {"divider": DIVIDER_PATH},
                            offsets, fref)
    return results["divider"]


def jitter_estimate(setup, loop, trim, vctrl, network, carrier, vco_sources):
    """Output phase noise of each source through the sampled loop at the lock point, an estimate.

    vco_sources is the free-running oscillator's L (dBc/Hz) by source on
    OFFSETS at its carrier. Returns each source's time density at the
    output (s^2/Hz on OFFSETS), the free-running oscillator's, and the
    figures.
    """
    offsets = OFFSETS
    reference = np.abs(model.reference_transfer(loop, offsets)) ** 2

    edges, on_time = pfd_noise(setup, trim, vctrl, offsets, loop.fref)
    divider, divider_sigma = divider_noise(setup, offsets, loop.fref)
    freq, density = pump_noise(setup, trim, vctrl)
    pump = measure_noise.on_offsets(
        freq, measure_noise.duty_density(freq, density, on_time, loop.period), offsets)
    freq, density = filter_noise(setup, vctrl)
    resistor = measure_noise.series_density(measure_noise.on_offsets(freq, density, offsets),
                                            offsets, network["r"], network["c1"])

    free = {name: model.time_density(level, carrier) for name, level in vco_sources.items()}
    free_total = sum(free.values())

    densities = {
        "reference": reference * model.time_density(REFERENCE_FLOOR, loop.fref),
        "pfd": reference * (edges["reference"][0] + edges["feedback"][0]),
        "divider": reference * divider,
        "pump": np.abs(model.pump_transfer(loop, offsets)) ** 2 * pump,
        "filter": np.abs(model.resistor_transfer(loop, offsets)) ** 2 * resistor,
        "vco": np.abs(model.vco_transfer(loop, offsets)) ** 2 * free_total,
    }
    carrier_out = loop.ratio * loop.fref
    print("# jitter figures are estimates: device noise from .noise at frozen operating points, "
          "the oscillator's from its impulse sensitivity")
    figures = {}
    for name, density in densities.items():
        level = model.phase_noise(density, carrier_out)
        figures[f"jitter_{name}_ps"] = model.integrated_jitter(offsets, level, carrier_out) * 1e12
    total = model.phase_noise(sum(densities.values()), carrier_out)
    figures["jitter_ps"] = model.integrated_jitter(offsets, total, carrier_out) * 1e12
    for name, density in free.items():
        level = model.phase_noise(np.abs(model.vco_transfer(loop, offsets)) ** 2 * density,
                                  carrier_out)
        sigma = model.integrated_jitter(offsets, level, carrier_out)
        print(f"# oscillator source {name}: {sigma * 1e12:.4f} ps in lock")
    figures.update({
        "pn_out_1mhz_dbc": float(np.interp(np.log(1e6), np.log(offsets), total)),
        "pump_on_ps": on_time * 1e12,
        "pfd_reference_edge_fs": edges["reference"][1] * 1e15,
        "pfd_feedback_edge_fs": edges["feedback"][1] * 1e15,
        "divider_edge_fs": divider_sigma * 1e15,
    })
    return densities, free_total, figures


def plot_noise(path, offsets, densities, free, carrier, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, density in densities.items():
        axes.semilogx(offsets, model.phase_noise(density, carrier), label=name)
    axes.semilogx(offsets, model.phase_noise(sum(densities.values()), carrier), "k",
                  linewidth=2, label="total in lock")
    axes.semilogx(offsets, model.phase_noise(free, carrier), "k--", label="free-running VCO")
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise at {corner} by source, estimate")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    # a 64-colour palette keeps the committed picture small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"written by benches/pn.py --corner {corner} --plot (make noise), "
                  "an estimate from device noise and the impulse sensitivity function through the "
                  "sampled loop model")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)


def lock_loop(setup, band):
    """The sampled loop at 125 MHz in a band, measured as the model bench measures it.

    The trim is the logic's for the gain count that the forced swing gives
    in that band, and the lock point is where the band meets 4.0 GHz.
    """
    bias = model_bench.gain_test(setup)
    voltages = (bias["v_dn"], bias["vmid"], bias["v_up"])
    results = model_bench.core_runs(setup, "loop_band", [(band, v) for v in voltages])
    curve = [frequency for frequency, _, _ in results]
    target = model_bench.RATIO * REFERENCE
    lock = measure_vco.lock_point(voltages, curve, target)
    delta = measure_model.gain_count(curve[2], curve[0], REFERENCE, model_bench.RATIO)
    trim = cosim.expected_trim(delta, cosim.CTRIM)
    network = model_bench.vctrl_network(setup, band, lock)
    loop = model_bench.sampled_loop(setup, network, band, lock, trim, REFERENCE)
    print(f"# loop at 125 MHz: band {band}, delta {delta}, trim {trim}, lock {lock:.3f} V, "
          f"K {loop.kvco / 1e6:.1f} MHz/V, Icp {loop.icp * 1e6:.1f} uA, "
          f"bw {model.bandwidth(loop) / 1e6:.3f} MHz, pm {model.phase_margin(loop):.2f} deg")
    return loop, trim, lock, network


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--plot", type=pathlib.Path,
                        help="plot the output phase noise by source to this file")
    args = parser.parse_args()
    setup = sim.Setup("pn", args.corner, CELLS)

    # both rows stand at tt only
    if setup.corner != "tt":
        print(f"# phase noise and jitter are estimated at tt only, not at {setup.corner}")
        print("estimated = 0")
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        return

    # free-running oscillator
    band, vctrl = search(setup)
    listed = np.unique(np.concatenate([np.geomspace(*SPAN, 25), list(REPORT.values())]))
    offsets = np.unique(np.concatenate([listed, OFFSETS]))
    carrier, sources = vco_noise(setup, offsets, band, vctrl)
    total = phase_noise.dbc(sum(10 ** (value / 10) for value in sources.values()))
    print(f"# estimate at {carrier / 1e9:.4f} GHz from the ISF and .noise, transistors (schematic)")
    for offset, value in zip(offsets, total):
        if offset in listed:
            print(f"# L({offset / 1e3:.4g} kHz) = {value:.1f} dBc/Hz")
    figures = {"pn_1mhz_dbc": float(np.interp(1e6, offsets, total))}
    for label, offset in REPORT.items():
        index = int(np.argmin(np.abs(offsets - offset)))
        figures[f"pn_{label}_dbc"] = float(total[index])
        for group, value in sources.items():
            figures[f"pn_{label}_{group.replace('-', '_').replace(' ', '_')}_dbc"] = float(value[index])
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")

    # the loop's jitter in the same band
    loop, trim, lock, network = lock_loop(setup, band)
    on_grid = np.isin(offsets, OFFSETS)
    densities, free, jitter = jitter_estimate(setup, loop, trim, lock, network, carrier,
                                              {name: value[on_grid] for name, value in sources.items()})
    for name, value in jitter.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot_noise(args.plot, OFFSETS, densities, free, model_bench.RATIO * REFERENCE, setup.corner)
    print("estimated = 1")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "pn bench failed")
