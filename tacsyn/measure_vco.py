"""Band plan and start-up figures of the VCO from its runs."""

import re

import numpy as np

from tacsyn.measure import MeasureError


def _bands(*rows):
    rows = [np.asarray(row, dtype=float) for row in rows]
    if any(row.ndim != 1 or row.shape != rows[0].shape for row in rows) or rows[0].size < 2:
        raise MeasureError("band rows must be equal 1-d arrays of two or more bands")
    if not all(np.all(np.isfinite(row)) for row in rows):
        raise MeasureError("band row holds a non-finite value")
    return rows


def band_steps(mid):
    """Frequency drop from each band to the next at vmid; a higher code must be lower."""
    (mid,) = _bands(mid)
    steps = mid[:-1] - mid[1:]
    if np.any(steps <= 0):
        raise MeasureError("band frequencies do not fall with the code")
    return steps


def least_overlap(low, mid, top):
    """Least overlap of bands k and k+1, as a share of their step at vmid.

    low and top are each band's frequency at the bottom and top of the
    control window, mid at vmid.
    """
    low, mid, top = _bands(low, mid, top)
    if np.any(top <= low):
        raise MeasureError("a band does not rise with vctrl")
    return float(((top[1:] - low[:-1]) / band_steps(mid)).min())


def reach(low, mid, top):
    """Least tuning of any band on either side of vmid."""
    low, mid, top = _bands(low, mid, top)
    return float(np.minimum(mid - low, top - mid).min())


def lock_point(vctrl, frequency, target):
    """Control voltage at which a band's tuning curve meets target.

    The curve is the parabola through three or more (vctrl, frequency)
    points. Outside the points' span the nearer end is returned.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.shape != frequency.shape or vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("need three or more rising control voltages with a frequency each")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the tuning curve does not rise")
    if target <= frequency[0]:
        return float(vctrl[0])
    if target >= frequency[-1]:
        return float(vctrl[-1])
    curve = np.polyfit(vctrl, frequency, 2)
    curve[-1] -= target
    roots = np.roots(curve)
    roots = roots[np.abs(roots.imag) < 1e-12].real
    roots = roots[(roots >= vctrl[0]) & (roots <= vctrl[-1])]
    if roots.size == 0:
        return float(np.interp(target, frequency, vctrl))
    return float(roots[np.abs(roots - np.interp(target, frequency, vctrl)).argmin()])


def startup_margin(frequency, active, passive):
    """Negative conductance of the core over the loss of the tank.

    active is the differential admittance across the tank with the core
    biased, passive the same with the tail current off, both complex over
    the rising frequency sweep. At the frequency where the active
    susceptance rises through zero the core's conductance is
    passive.real - active.real, and the margin is that over passive.real.
    """
    frequency = np.asarray(frequency, dtype=float)
    active = np.asarray(active, dtype=complex)
    passive = np.asarray(passive, dtype=complex)
    if frequency.ndim != 1 or active.shape != frequency.shape or passive.shape != frequency.shape:
        raise MeasureError("frequency and admittances must be equal 1-d arrays")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if not (np.all(np.isfinite(active)) and np.all(np.isfinite(passive))):
        raise MeasureError("admittance holds a non-finite value")
    susceptance = active.imag
    turns = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if turns.size != 1:
        raise MeasureError(f"{turns.size} resonances in the sweep, expected one")
    i = turns[0]
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    loss = passive.real[i] + share * (passive.real[i + 1] - passive.real[i])
    net = active.real[i] + share * (active.real[i + 1] - active.real[i])
    if loss <= 0:
        raise MeasureError(f"tank loss {loss:.3g} S is not positive")
    return float((loss - net) / loss)


def held_amplitude(t, v, middle, window, least, hold):
    """Peak-to-peak swing over the last window, refused if it has died or is dying.

    The swing over the last window must be at least least and at least
    hold times the swing over the window centred on middle.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasureError("time and swing must be equal finite 1-d arrays")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise")
    early = (t >= middle - window / 2) & (t <= middle + window / 2)
    late = t >= t[-1] - window
    if t[0] > middle - window / 2 or middle + window / 2 > t[-1] - window or early.sum() < 2:
        raise MeasureError("the middle window is not inside the run before its last window")
    first, last = np.ptp(v[early]), np.ptp(v[late])
    if last < least:
        raise MeasureError(f"swing {last:.3f} V at the end, under {least} V")
    if last < hold * first:
        raise MeasureError(f"swing fell from {first:.3f} V to {last:.3f} V")
    return float(last)


def settled_frequency(edges, periods, tolerance):
    """Mean frequency over the last periods of rising edges, refused while it still drifts.

    The read is split in two halves, and their frequencies may differ by
    at most tolerance (Hz). A run read before its start drift has died
    away fails here instead of giving a shifted band.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be rising finite times")
    if periods < 2 or periods % 2:
        raise MeasureError("the read needs an even number of periods, two or more")
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size - 1} periods, {periods} needed")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    read = edges[-(periods + 1):]
    half = periods // 2
    first = half / (read[half] - read[0])
    second = half / (read[-1] - read[half])
    if abs(second - first) > tolerance:
        raise MeasureError(f"frequency still moves {(second - first) / 1e6:+.3f} MHz across the read, "
                           f"over {tolerance / 1e6:g} MHz")
    return float(periods / (read[-1] - read[0]))


def phase_deviation(edges, reference_edges, modulation, start, stop):
    """Peak phase deviation in radians at the modulation frequency.

    edges are the rising crossings of the modulated oscillator and
    reference_edges those of an equal one without modulation. Their cycle
    counts are compared at the reference's edges between start and stop,
    and the difference is fitted with an offset, a slope and a sinusoid
    at modulation.
    """
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    for row in (edges, reference_edges):
        if row.ndim != 1 or row.size < 3 or not np.all(np.isfinite(row)) or np.any(np.diff(row) <= 0):
            raise MeasureError("edges must be rising finite times, three or more")
    if (stop - start) * modulation < 2:
        raise MeasureError("fewer than two modulation periods between start and stop")
    if start < max(edges[0], reference_edges[0]) or stop > min(edges[-1], reference_edges[-1]):
        raise MeasureError("the fitted span is not covered by both edge rows")
    inside = (reference_edges >= start) & (reference_edges <= stop)
    times = reference_edges[inside]
    counts = np.interp(times, edges, np.arange(edges.size)) - np.nonzero(inside)[0]
    angle = 2 * np.pi * modulation * times
    basis = np.column_stack([np.ones_like(times), times - times[0], np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, counts, rcond=None)[0]
    return float(2 * np.pi * np.hypot(fit[2], fit[3]))


def sideband_dbc(deviation):
    """Each sideband of a small sinusoidal phase modulation, relative to the carrier."""
    if not deviation > 0:
        raise MeasureError("phase deviation must be positive")
    return float(20 * np.log10(deviation / 2))


def pushing(under, over, step):
    """DC supply pushing in Hz/V, from the frequencies at the supply lowered and raised by step.

    The sign is kept: a frequency that falls as the supply rises gives a
    negative figure.
    """
    if not (np.isfinite(under) and np.isfinite(over) and under > 0 and over > 0):
        raise MeasureError("both frequencies must be positive and finite")
    if not step > 0:
        raise MeasureError("the supply step must be positive")
    return float((over - under) / (2 * step))


def oxide_stress(devices, voltages):
    """Largest gate oxide voltage over every device, and where it falls.

    devices maps a name to its (gate, drain, source, body, polarity) with
    polarity "n" or "p", voltages a node to its waveform on a common time
    grid. Gate to source and gate to drain count at every instant. Gate to
    body counts only while the gate is below both source and drain (above
    both for "p"), because otherwise a channel or depletion layer lies
    between gate and body and the oxide sees no more than gate to source or
    drain. Returns the voltage, the device and "vgs", "vgd" or "vgb".
    """
    if not devices:
        raise MeasureError("no devices")
    worst = (-1.0, "", "")
    for name, terminals in devices.items():
        if len(terminals) != 5 or terminals[4] not in ("n", "p"):
            raise MeasureError(f"{name}: expected gate, drain, source, body and polarity n or p")
        *nodes, polarity = terminals
        missing = [node for node in nodes if node not in voltages]
        if missing:
            raise MeasureError(f"{name}: no waveform for {', '.join(missing)}")
        gate, drain, source, body = (np.asarray(voltages[node], dtype=float) for node in nodes)
        if gate.size == 0 or any(wave.shape != gate.shape or not np.all(np.isfinite(wave))
                                 for wave in (gate, drain, source, body)):
            raise MeasureError(f"{name}: empty, unequal or non-finite waveform")
        if polarity == "n":
            off = gate < np.minimum(drain, source)
        else:
            off = gate > np.maximum(drain, source)
        for label, difference in (("vgs", gate - source), ("vgd", gate - drain),
                                  ("vgb", np.where(off, gate - body, 0.0))):
            value = float(np.abs(difference).max())
            if value > worst[0]:
                worst = (value, name, label)
    return worst


def growth_rate(t, v, start, stop, ceiling=np.inf):
    """Exponential growth rate (1/s) of a swing's envelope between start and stop.

    The envelope is half the step between successive extremes, so a steady
    offset is ignored, and it is fitted up to its first value above
    ceiling. A decaying swing gives a negative rate.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time and swing must be equal finite 1-d arrays over rising time")
    inside = (t >= start) & (t <= stop)
    tw, vw = t[inside], v[inside]
    slope = np.sign(np.diff(vw))
    turns = np.nonzero(slope[1:] * slope[:-1] < 0)[0] + 1
    if turns.size < 7:
        raise MeasureError(f"{turns.size} extremes between start and stop, seven or more needed")
    halves = np.abs(np.diff(vw[turns])) / 2
    times = (tw[turns][1:] + tw[turns][:-1]) / 2
    above = np.nonzero(halves > ceiling)[0]
    if above.size:
        halves, times = halves[:above[0]], times[:above[0]]
    if halves.size < 6:
        raise MeasureError(f"{halves.size} envelope points under the ceiling, six or more needed")
    if np.any(halves <= 0):
        raise MeasureError("envelope touches zero")
    return float(np.polyfit(times, np.log(halves), 1)[0])


def margin_from_growth(growth, frequency, passive_frequency, passive):
    """Start-up margin from the small-signal growth rate of the swing.

    passive is the differential admittance across the tank with the tail
    off over passive_frequency. Near resonance the envelope grows at
    (G_core - G) / (dB/domega), so the margin G_core / G is
    1 + growth * (dB/domega) / G, both read at the oscillation frequency.
    """
    passive_frequency = np.asarray(passive_frequency, dtype=float)
    passive = np.asarray(passive, dtype=complex)
    if passive_frequency.ndim != 1 or passive.shape != passive_frequency.shape or passive.size < 3:
        raise MeasureError("frequency and admittance must be equal 1-d arrays of three or more points")
    if np.any(np.diff(passive_frequency) <= 0) or not np.all(np.isfinite(passive)):
        raise MeasureError("frequency must rise and the admittance be finite")
    if not passive_frequency[0] < frequency < passive_frequency[-1] or not np.isfinite(growth):
        raise MeasureError("oscillation frequency outside the admittance sweep")
    loss = np.interp(frequency, passive_frequency, passive.real)
    slope = np.interp(frequency, passive_frequency, np.gradient(passive.imag, 2 * np.pi * passive_frequency))
    if loss <= 0 or slope <= 0:
        raise MeasureError("the passive tank has no loss or no rising susceptance there")
    return float(1 + growth * slope / loss)


def corner_frequency(frequency, gain):
    """Frequency at which a low-pass magnitude first falls 3 dB under its first value.

    Interpolated on log frequency and dB between the sweep points.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if frequency.ndim != 1 or gain.shape != frequency.shape or frequency.size < 2:
        raise MeasureError("frequency and gain must be equal 1-d arrays of two or more points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("frequency must be positive and rise, and the gain finite")
    if gain[0] <= 0:
        raise MeasureError("no gain at the first frequency")
    level = 20 * np.log10(np.maximum(gain, 1e-300) / gain[0])
    below = np.nonzero(level <= -10 * np.log10(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the gain does not fall 3 dB inside the sweep")
    i = below[0]
    share = (-10 * np.log10(2) - level[i - 1]) / (level[i] - level[i - 1])
    return float(10 ** (np.log10(frequency[i - 1]) + share * np.log10(frequency[i] / frequency[i - 1])))


def operating_point(text, instance):
    """Voltages of one subcircuit instance's own nodes, from ngspice's `print all` of an operating point.

    Nodes of the devices and subcircuits inside it are left out. A line of
    the instance that does not read as `name = value`, a value that is not
    finite, and an instance with no nodes are refused.
    """
    prefix = instance.lower() + "."
    nodes = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.lower().startswith(prefix):
            continue
        match = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line)
        try:
            value = float(match.group(2)) if match else np.nan
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            raise MeasureError(f"unread operating point line: {line}")
        name = match.group(1).lower()[len(prefix):]
        if "." not in name and "#" not in name:
            nodes[name] = value
    if not nodes:
        raise MeasureError(f"no node of {instance} in the operating point")
    return nodes


def _windows(windows):
    spans = [tuple(float(x) for x in span) for span in windows]
    if not spans or any(len(span) != 2 or not span[0] < span[1] for span in spans):
        raise MeasureError("windows must be one or more (start, stop) spans, each starting before it stops")
    return spans


def inside_windows(t, windows):
    """Mask of the times that lie inside any (start, stop) window."""
    t = np.asarray(t, dtype=float)
    inside = np.zeros(t.shape, dtype=bool)
    for start, stop in _windows(windows):
        inside |= (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError("no time point inside the windows")
    return inside


def check_fine_read(edges, periods, windows, lead):
    """Refuses a read of the last periods that does not lie in one window, lead or more after it opens.

    A run steps finely only inside its windows, and its tank needs some
    cycles after a window opens to leave the coarse steps' waveform.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < periods + 1 or periods < 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} periods, {periods} needed")
    first, last = edges[-(periods + 1)], edges[-1]
    if not any(start + lead <= first and last <= stop for start, stop in _windows(windows)):
        raise MeasureError(f"the read from {first * 1e9:.3f} to {last * 1e9:.3f} ns does not lie in a fine "
                           f"window, {lead * 1e9:g} ns or more after it opens")
