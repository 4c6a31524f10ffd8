"""Figures of the reference spur: ripple harmonics, narrowband FM and the lock condition."""

import numpy as np

from tacsyn.measure import MeasureError, _checked


def harmonic(t, v, start, period, cycles, order):
    """Complex peak amplitude of the order-th multiple of 1/period in v over whole periods from start.

    A straight line through the first and last periods' means is taken off
    first, so a steady drift of the node (charge left over each cycle)
    does not leak into the harmonics.
    """
    t, v = _checked(t, v)
    if not period > 0 or cycles < 2 or int(cycles) != cycles:
        raise MeasureError("period must be positive and cycles a whole count of two or more")
    if order < 1 or int(order) != order:
        raise MeasureError("the harmonic's order must be a whole number from 1")
    stop = start + cycles * period
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("cycles run outside the waveform")

    bounds = start + np.arange(cycles + 1) * period
    knots = np.union1d(t[(t > start) & (t < stop)], bounds)
    values = np.interp(knots, t, v)
    areas = [np.trapezoid(values[(knots >= a) & (knots <= b)], knots[(knots >= a) & (knots <= b)])
             for a, b in zip(bounds[:-1], bounds[1:])]
    slope = (areas[-1] - areas[0]) / ((cycles - 1) * period ** 2)
    values = values - slope * (knots - start)

    # the waveform is linear between knots, so each piece integrates exactly
    omega = 2 * np.pi * order / period
    turn = np.exp(-1j * omega * (knots - start))
    rise = np.diff(values) / np.diff(knots)
    pieces = (np.diff(values * turn) / (-1j * omega) + rise * np.diff(turn) / omega ** 2)
    return complex(2 * pieces.sum() / (cycles * period))


def harmonic_amplitude(t, v, start, period, cycles, order):
    return abs(harmonic(t, v, start, period, cycles, order))


def harmonics(t, v, start, period, cycles, orders):
    return np.array([harmonic(t, v, start, period, cycles, n) for n in orders])


def at_zero_charge(charges, values):
    """values (rows of complex harmonics) taken linearly to where the net charge a cycle is zero.

    Two runs at unequal feedback lags give the rows; the pump's charge and
    each harmonic of the ripple follow the lag in proportion over a few tens
    of ps.
    """
    charges = np.asarray(charges, dtype=float)
    values = np.asarray(values, dtype=complex)
    if charges.shape != (2,) or values.ndim != 2 or values.shape[0] != 2:
        raise MeasureError("need two runs, each with a charge and a row of values")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite charge or value")
    if charges[0] == charges[1]:
        raise MeasureError("the two runs put the same charge into the filter")
    share = charges[0] / (charges[0] - charges[1])
    return values[0] + share * (values[1] - values[0])


def fm_spur_dbc(gain, amplitude, harmonic, fref):
    """Sideband of a tone of amplitude (V) at harmonic * fref on a tuning port of gain (Hz/V).

    Narrowband FM: the modulation index is gain * amplitude / (harmonic * fref)
    and each sideband holds half of it.
    """
    values = np.array([gain, amplitude, harmonic, fref], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite gain, amplitude or frequency")
    if gain <= 0 or amplitude <= 0 or harmonic < 1 or fref <= 0:
        raise MeasureError("gain, amplitude, harmonic and frequency must be positive")
    return float(20 * np.log10(gain * amplitude / (2 * harmonic * fref)))


def lock_offset(offsets, charges):
    """Feedback lag at which the pump puts no net charge into the filter a cycle.

    offsets are feedback lags behind the reference and charges the net
    charge a cycle at each. A later feedback edge widens UP, so the charge
    must rise with the lag; a straight line through the points gives the zero.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("need two or more offsets with a charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("non-finite offset or charge")
    if np.ptp(offsets) == 0:
        raise MeasureError("the offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"the charge does not rise with a lagging feedback ({slope:.3g} C/s)")
    return float(-intercept / slope)


def worst_gain(gains):
    """The (key, gain) of the highest gain in a mapping of key to gain (Hz/V)."""
    if not gains:
        raise MeasureError("no gains")
    values = np.array(list(gains.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"every gain must be positive: {gains}")
    key = list(gains)[int(values.argmax())]
    return key, gains[key]


def pair_gain(below, above, delta, periods, tolerance):
    """Gain (Hz/V) of one oscillator run twice, delta (V) below and above a control voltage.

    below and above are the rising edges of the two runs, each read over
    its last periods. The gain is taken again from each half of the read,
    and the two may differ by at most tolerance (a share of the gain), so a
    pair read while its start-up still moves the runs apart is refused.
    """
    if not delta > 0 or not tolerance > 0:
        raise MeasureError("delta and tolerance must be positive")
    if periods < 2 or periods % 2:
        raise MeasureError("the read needs an even number of periods, two or more")
    reads = []
    for edges in (below, above):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError("edges must be rising finite times")
        if edges.size < periods + 1:
            raise MeasureError(f"{edges.size - 1} periods, {periods} needed")
        reads.append(edges[-(periods + 1):])

    def gain(first, last):
        period_below, period_above = ((read[last] - read[first]) / (last - first) for read in reads)
        return (1 / period_above - 1 / period_below) / (2 * delta)

    half = periods // 2
    whole, early, late = gain(0, periods), gain(0, half), gain(half, periods)
    if not whole > 0:
        raise MeasureError(f"the frequency does not rise with the control voltage ({whole:.4g} Hz/V)")
    if abs(late - early) > tolerance * whole:
        raise MeasureError(f"gain still moves from {early / 1e6:.2f} to {late / 1e6:.2f} MHz/V "
                           "across the read")
    return float(whole)


def bank_curves(first, last, f_first, f_last, bands):
    """Each band's frequency at each control voltage, from the two end bands alone.

    The tank's 1/f**2 is linear in the bank code at a fixed control voltage,
    so every band follows from bands first and last. f_first and f_last hold
    the two end bands' frequencies at the same control voltages.
    """
    f_first = np.asarray(f_first, dtype=float)
    f_last = np.asarray(f_last, dtype=float)
    if f_first.ndim != 1 or f_first.shape != f_last.shape or f_first.size == 0:
        raise MeasureError("need equal rows of frequencies for both end bands")
    if not (np.all(np.isfinite(f_first)) and np.all(f_first > 0) and np.all(f_last > 0)):
        raise MeasureError("frequencies must be positive")
    if first == last:
        raise MeasureError("the end bands must differ")
    codes = np.asarray(bands, dtype=float)[:, None]
    share = (codes - first) / (last - first)
    inverse = (1 - share) / f_first ** 2 + share / f_last ** 2
    if np.any(inverse <= 0):
        raise MeasureError("a band lies beyond the end bands' reach")
    return 1 / np.sqrt(inverse)


def reaching_bands(curves, target, margin):
    """Bands whose curve (rows of frequencies at rising control voltages) spans target within margin."""
    curves = np.asarray(curves, dtype=float)
    if curves.ndim != 2 or curves.shape[1] < 2:
        raise MeasureError("need a curve of two or more points for each band")
    low = curves.min(axis=1)
    high = curves.max(axis=1)
    return [int(band) for band in np.nonzero((low - margin <= target) & (target <= high + margin))[0]]


def phase_deviation(edges, ratio, fref, start, cycles):
    """Peak phase deviation (rad) at fref of an oscillator running at ratio * fref.

    edges are the oscillator's rising edge times. Its phase against an ideal
    clock at ratio * fref is taken at each edge, and its component at fref
    over whole reference periods from start.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be rising finite times, three or more")
    if not (ratio > 0 and fref > 0):
        raise MeasureError("ratio and reference frequency must be positive")
    period = 1 / fref
    if start < edges[0] or start + cycles * period > edges[-1]:
        raise MeasureError("the reference periods are not covered by the edges")
    phase = 2 * np.pi * (np.arange(edges.size) - ratio * fref * (edges - edges[0]))
    return harmonic_amplitude(edges, phase, start, period, cycles, 1)


def cycle_charges(t, current, start, period, cycles, orders):
    """Complex charge at each order that current carries in each whole period from start.

    Row k holds period k, each order taken as the integral of current times
    exp(-j 2 pi order (t - start) / period) over that period, so order 0
    is the net charge.
    """
    t, current = _checked(t, current)
    if not period > 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("period must be positive and cycles a whole count")
    if any(order < 0 or int(order) != order for order in orders) or not len(orders):
        raise MeasureError("orders must be whole numbers from 0")
    if not t[0] <= start < start + cycles * period <= t[-1]:
        raise MeasureError("cycles run outside the waveform")

    rows = []
    for k in range(int(cycles)):
        a, b = start + k * period, start + (k + 1) * period
        knots = np.union1d(t[(t > a) & (t < b)], [a, b])
        values = np.interp(knots, t, current)
        turns = [np.exp(-2j * np.pi * order * (knots - start) / period) for order in orders]
        rows.append([np.trapezoid(values * turn, knots) for turn in turns])
    return np.array(rows)


def settled_charges(t, current, start, period, cycles, orders, tolerance):
    """cycle_charges, refused if any order moves by more than tolerance (C) over the periods.

    The movement is taken between the first period and the last.
    """
    if cycles < 2:
        raise MeasureError("settling needs two periods or more")
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    rows = cycle_charges(t, current, start, period, cycles, orders)
    moves = np.abs(rows[-1] - rows[0])
    if not np.all(np.isfinite(moves)):
        raise MeasureError("non-finite charge")
    worst = int(moves.argmax())
    if moves[worst] > tolerance:
        raise MeasureError(f"charge at order {orders[worst]} still moves by "
                           f"{moves[worst] * 1e15:.3f} fC across the read, over {tolerance * 1e15:.3f} fC")
    return rows


def initial_solution(log):
    """Node voltages of the table that ngspice prints as a transient's initial solution.

    Branch currents are left out. A log without the table, a table without
    nodes and a row that does not read as a name and a finite value are
    refused.
    """
    lines = log.splitlines()
    try:
        first = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise MeasureError("the log holds no initial transient solution") from None
    rules = [k for k in range(first + 1, len(lines)) if lines[k].startswith("----")][:2]
    if len(rules) < 2:
        raise MeasureError("the initial transient solution has no table")
    nodes = {}
    for line in lines[rules[1] + 1:]:
        if not line.strip():
            break
        fields = line.split()
        try:
            value = float(fields[1]) if len(fields) == 2 else np.nan
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            raise MeasureError(f"unread initial solution line: {line.strip()}")
        if "#" not in fields[0]:
            nodes[fields[0].lower()] = value
    if not nodes:
        raise MeasureError("the initial transient solution lists no node")
    return nodes
