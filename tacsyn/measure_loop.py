"""Band search, edge placement and lock point of the whole-loop benches."""

import numpy as np

from tacsyn import measure, measure_spur
from tacsyn.measure import MeasureError


def band_search(frequency, bands, target):
    """The logic's binary search over band codes, whose frequency falls as the code rises.

    frequency(band) gives a band's frequency. Returns every band visited
    with its frequency, and always both bands either side of the target,
    so that the nearest band is among them. A visited frequency that does
    not fall with the code is refused.
    """
    if bands < 2:
        raise MeasureError("need two or more bands")
    found = {}

    def visit(band):
        if band not in found:
            value = float(frequency(band))
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"band {band} gives {value} Hz")
            found[band] = value
        return found[band]

    low, high = 0, bands - 1
    while low <= high:
        band = (low + high) // 2
        if visit(band) > target:
            low = band + 1
        else:
            high = band - 1
    for band in (high, low):
        if 0 <= band < bands:
            visit(band)
    codes = sorted(found)
    values = np.array([found[band] for band in codes])
    if np.any(np.diff(values) >= 0):
        raise MeasureError(f"band frequencies do not fall with the code: {found}")
    return found


def nearest_band(found, target):
    """The band whose frequency is nearest the target, the lower code on a tie."""
    if not found:
        raise MeasureError("no bands")
    return min(sorted(found), key=lambda band: abs(found[band] - target))


def edges_after_move(edges, move, period_before, period_after, count):
    """The next count rising edges of a clock moved to a new period at time move.

    edges are the clock's rising edges up to move, the last of them before
    it. The share of a period run at move is kept, and the rest of that
    period and every later one runs at the new period.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("need the clock's edges before the move")
    if not (period_before > 0 and period_after > 0) or count < 1:
        raise MeasureError("periods must be positive and count one or more")
    last = edges[edges <= move]
    if last.size == 0:
        raise MeasureError("no edge before the move")
    run = (move - last[-1]) / period_before
    if run >= 1:
        raise MeasureError(f"the clock missed an edge before the move ({run:.2f} periods)")
    return move + ((1 - run) + np.arange(count)) * period_after


def pin_lag(t, ref, fb, level, start, period, cycles):
    """Mean lag of fb's rising edges behind ref's over the cycles from start."""
    if period <= 0 or cycles < 1:
        raise MeasureError("period must be positive and cycles one or more")
    ref_edges = measure.crossings(t, ref, level, "rise")
    fb_edges = measure.crossings(t, fb, level, "rise")
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < start + cycles * period)]
    if ref_edges.size != cycles:
        raise MeasureError(f"{ref_edges.size} reference edges in {cycles} cycles")
    if fb_edges.size == 0:
        raise MeasureError("fb has no rising edge")
    lags = measure.phase_errors(ref_edges, fb_edges)
    if np.any(np.abs(lags) > period / 2):
        raise MeasureError("fb has no edge within half a period of the reference")
    return float(np.mean(lags))


def zero_charge_lag(lags, charges):
    """The lag at which the pump's net charge a cycle is zero, from two or more runs."""
    return measure_spur.lock_offset(lags, charges)

