#!/usr/bin/env python3
"""VCO phase noise at 4.0 GHz, an estimate from the impulse sensitivity function and .noise."""

import argparse
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import vco  # noqa: E402
from tacsyn import measure, measure_vco, phase_noise, sim  # noqa: E402

CELLS = vco.CELLS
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
WINDOW = 0.8e-9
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
SLOW_NODES.update({f"vg{j}_p": (f"vtap{j}" if j < 4 else "vdd", 1e-6) for j in range(5)})
DC_STOP = 24e-9
DC_FIT_START = 10e-9
SLOW_DEVICES = ("xrv", "xrl", "xrt", "xvar")

# group, cell, device, isf between (drain, source), instances by symmetry
SOURCES = [
    ("gm-enhanced pair", "tacsyn_vco", "xm3", "tank_p", "src_p", 2),
    ("tail pair", "tacsyn_vco", "xm1", "src_p", "tail", 2),
    ("tail mirror", "tacsyn_vco", "xmtail", "tail", "vss", 1),
    ("coil", "tacsyn_coil", "r_p", "loss_p", "ct", 2),
]
GROUNDS = ("vss", "vdd", "ct")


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
    """Band and control voltage that meet 4.0 GHz, from a few cores."""
    mid = setup.vdd / 2
    results, _ = vco.run_tran(setup, "search", [(band, mid) for band in SEARCH_BANDS])
    frequencies = np.array([frequency for frequency, _, _ in results])
    # the frequency falls nearly evenly with the code
    band = int(np.clip(round(np.interp(vco.TARGET, frequencies[::-1], SEARCH_BANDS[::-1])), 0, vco.BANDS - 1))
    for attempt in range(SEARCH_TRIES):
        points = (mid - SEARCH_DELTA, mid, mid + SEARCH_DELTA)
        results, _ = vco.run_tran(setup, f"tune_{attempt}", [(band, vctrl) for vctrl in points])
        curve = [frequency for frequency, _, _ in results]
        if curve[0] <= vco.TARGET <= curve[-1]:
            return band, measure_vco.lock_point(points, curve, vco.TARGET)
        band += 1 if vco.TARGET < curve[0] else -1
        if not 0 <= band < vco.BANDS:
            break
    raise measure.MeasureError("no band meets 4.0 GHz within 0.2 V of vmid")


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
            f".options method=trap\nvdd vdd 0 {setup.vdd}\n{body}\n.save {saves}\n"
            + sim.control(f"tran {step:.4e} {stop:.4e} {start:.4e} {step:.4e}",
                          f"wrdata kicks.txt {differential}",
                          "wrdata inner.txt " + " ".join(f"v({node})" for node in inner))
            + ".end\n")
    folder = setup.folder / "isf"
    sim.run(folder, "isf", deck)
    table = sim.read_wrdata(folder / "kicks.txt", [f"v{k}" for k in range(len(charges) + 1)])
    t = table["time"]
    edges = [measure.crossings(t, table[f"v{k}"], 0.0, "both") for k in range(len(charges) + 1)]
    carrier = measure.frequency(t, table["v0"], 0.0)
    rising = measure.crossings(t, table["v0"], 0.0, "rise")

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
    The tail mirror keeps its gate on its reference device and a bias
    block of its own, so their noise reaches the tail as in the core.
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
                if node == "ib":
                    nodes.append(f"ib{100 + k}")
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
                reference = device_line(setup.cells, "tacsyn_vco", "xmref")
                lines.append(" ".join([f"xmref_{k}", f"ib{100 + k}", f"ib{100 + k}", "0", "0", *reference[5:]]))
                diode = device_line(setup.cells, "tacsyn_vcobuf", "xdiode")
                lines.append(" ".join([f"xdiode_{k}", f"ibuf{100 + k}", f"ibuf{100 + k}", "0", "0", *diode[5:]]))
                lines.append(vco.bias_block(100 + k).rstrip())
    return "\n".join(lines) + "\n"


def copy_index(key, copies):
    """The (device, phase) of a noise key, from the copy name it holds as one of its parts."""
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
    folder = setup.folder / "frozen"
    sim.run(folder, "frozen", deck)
    frequency, rows = phase_noise.read_noise(folder / "frozen.txt")

    copies = {}
    for index, (_, _, device, _, _, _) in enumerate(sources):
        for k in range(len(voltages)):
            copies[f"{device}_{k}"] = (index, sources[index][0], k)
            if device == "xmtail":
                copies[f"xmref_{k}"] = (index, sources[index][0], k)
                copies[f"xbias{100 + k}"] = (index, "bias", k)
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


def dc_sensitivity(setup, band, vctrl, q_max):
    """Gamma's dc value at each kicked node, and the frequency shift per volt on each slow node.

    Both come from a dc current into the node against a reference core.
    The current flows from t = 0, so the operating point already holds it
    and even a node that settles over tens of ns is at its shifted level.
    """
    nodes = {node: ("0", current) for node, (_, current) in kicked_nodes(band).items()}
    nodes.update(SLOW_NODES)
    body = ""
    for k in range(len(nodes) + 1):
        body += vco.instance(k, band, vctrl, setup.vdd)
        body += f".ic v(tp{k})={setup.vdd + 0.05:.4f} v(tn{k})={setup.vdd - 0.05:.4f}\n"
    probes = []
    for k, (node, (origin, current)) in enumerate(nodes.items(), start=1):
        origin = {"0": "0", "vctrl": f"vctrl{k}", "vdd": f"core{k}"}.get(origin) or node_name(k, origin)
        body += f"iinject{k} {origin} {node_name(k, node)} dc {current:g}\n"
        probes += [f"v({node_name(k, node)})", f"v({node_name(0, node)})"]
    differential = " ".join(f"v(tp{k},tn{k})" for k in range(len(nodes) + 1))
    deck = (f"tacsyn vco dc sensitivity at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f".options method=trap\nvdd vdd 0 {setup.vdd}\n{body}\n"
            + sim.control(f"tran {vco.STEP:.4e} {DC_STOP:.4e} {DC_FIT_START - 1e-9:.4e} {vco.STEP:.4e}",
                          f"wrdata dc.txt {differential} {' '.join(probes)}")
            + ".end\n")
    folder = setup.folder / "dc"
    sim.run(folder, "dc", deck)
    names = [f"v{k}" for k in range(len(nodes) + 1)]
    names += [f"{kind}{k}" for k in range(1, len(nodes) + 1) for kind in ("node", "reference")]
    table = sim.read_wrdata(folder / "dc.txt", names)
    t = table["time"]
    inside = t >= DC_FIT_START
    reference = measure.crossings(t, table["v0"], 0.0, "both")
    carrier = measure.frequency(t, table["v0"], 0.0)
    gamma_dc, gains = {}, {}
    for k, (node, (_, current)) in enumerate(nodes.items(), start=1):
        edges = measure.crossings(t, table[f"v{k}"], 0.0, "both")
        times, shifts = phase_noise.phase_shifts(reference, edges, carrier)
        late = times >= DC_FIT_START
        omega = np.polyfit(times[late], shifts[late], 1)[0]
        if node in SLOW_NODES:
            gains[node] = omega / (2 * np.pi) / np.mean(table[f"node{k}"][inside] - table[f"reference{k}"][inside])
        else:
            gamma_dc[node] = omega * q_max / current
    return gamma_dc, gains


def slow_noise(setup, band, vctrl, gains, offsets):
    """Frequency noise (Hz^2/Hz) at each offset from the varactor bias network.

    The slow nodes' voltages, each weighted by its sensitivity, are summed
    in one output, so that ngspice keeps the correlation of noise that
    reaches several nodes. An n-side gate node has its p-side twin's gain.
    """
    weights = dict(gains)
    weights.update({node[:-2] + "_n": gain for node, gain in gains.items() if node.endswith("_p")})
    chain = []
    previous = "0"
    for k, (node, gain) in enumerate(weights.items()):
        chain.append(f"esum{k} fm{k} {previous} {node_name(0, node)} 0 {gain / 1e6:.6e}")
        previous = f"fm{k}"
    deck = (f"tacsyn vco slow node noise at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f".options sparse\nvdd vdd 0 {setup.vdd}\n{vco.instance(0, band, vctrl, setup.vdd)}\n"
            "vin in 0 dc 0 ac 1\nrin in 0 1k\n" + "\n".join(chain) + "\n"
            + sim.control(f"noise v({previous}) vin {NOISE_SWEEP} 1", "setplot noise1",
                          "wrdata slow_noise.txt all")
            + ".end\n")
    folder = setup.folder / "slow_noise"
    sim.run(folder, "slow_noise", deck)
    frequency, rows = phase_noise.read_noise(folder / "slow_noise.txt")
    total = np.zeros(offsets.size)
    for key, (density, _) in phase_noise.device_noise(rows).items():
        if any(f".{prefix}" in f".{key}" for prefix in SLOW_DEVICES):
            total += log_interp(offsets, frequency, density)
    # the sum is in MHz
    return total * 1e12


def vco_noise(setup, offsets):
    """Carrier (Hz) and single-sideband phase noise (dBc/Hz) of the free-running VCO by source, at offsets.

    An estimate: the core runs at the band and control voltage that meet
    4.0 GHz, with its own bias block and buffer load.
    """
    offsets = np.asarray(offsets, dtype=float)
    band, vctrl = search(setup)
    carrier, q_max, fits, _, voltages = isf_run(setup, band, vctrl)
    gamma_dc, gains = dc_sensitivity(setup, band, vctrl, q_max)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    args = parser.parse_args()
    setup = sim.Setup("pn", args.corner, CELLS)
    offsets = np.unique(np.concatenate([np.geomspace(*SPAN, 25), list(REPORT.values())]))
    carrier, sources = vco_noise(setup, offsets)
    total = phase_noise.dbc(sum(10 ** (value / 10) for value in sources.values()))
    print(f"# estimate at {carrier / 1e9:.4f} GHz from the ISF and .noise, transistors (schematic)")
    for offset, value in zip(offsets, total):
        print(f"# L({offset / 1e3:.4g} kHz) = {value:.1f} dBc/Hz")
    figures = {"pn_1mhz_dbc": float(np.interp(1e6, offsets, total))}
    for label, offset in REPORT.items():
        index = int(np.argmin(np.abs(offsets - offset)))
        figures[f"pn_{label}_dbc"] = float(total[index])
        for group, value in sources.items():
            figures[f"pn_{label}_{group.replace('-', '_').replace(' ', '_')}_dbc"] = float(value[index])
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {time.process_time() + children.ru_utime + children.ru_stime:.0f} s")


if __name__ == "__main__":
    sim.exit_on_failure(main, "pn bench failed")
