"""Start-up figures of the whole top from one transient."""

import numpy as np

from tacsyn.measure import MeasureError


class Undecided(MeasureError):
    """The waveform so far cannot give the figure, but a longer run may.

    ready is the earliest end of run at which it can, where that is known.
    """

    def __init__(self, message, ready=None):
        super().__init__(message)
        self.ready = ready


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be a 1-d array")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges must be finite and rise strictly")
    if edges.size < 2:
        raise Undecided(f"fewer than two {name} edges")
    return edges


def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("waveform must be finite, in rising time")
    return t, v


def _inside(fast_edges, slow_edges):
    fast = _edges(fast_edges, "fast")
    slow = _edges(slow_edges, "slow")
    return fast, slow[(slow >= fast[0]) & (slow <= fast[-1])]


def cycle_counts(fast_edges, slow_edges):
    """Fast cycles in each slow cycle, from the fast phase interpolated between its edges.

    Only slow cycles with fast edges on both sides are counted. Returns the
    slow edges that open them and the counts. Because the phase is
    interpolated, a slow edge whose delay drifts across a fast edge moves
    the count by a fraction, not by a whole cycle.
    """
    fast, inside = _inside(fast_edges, slow_edges)
    phase = np.interp(inside, fast, np.arange(fast.size))
    return inside[:-1], np.diff(phase)


def swinging_edges(t, v, edges, swing):
    """The edges from the first cycle whose peak-to-peak swing reaches swing onward.

    Before the oscillator starts, the divider can run on its own and put a
    few mV on the tank, whose crossings would count as cycles.
    """
    t, v = _wave(t, v)
    if not swing > 0:
        raise MeasureError("swing must be positive")
    edges = _edges(edges, "tank")
    bounds = np.searchsorted(t, edges)
    for k in range(edges.size - 1):
        cycle = v[bounds[k]:bounds[k + 1] + 1]
        if cycle.size and np.ptp(cycle) >= swing:
            return edges[k:]
    raise Undecided(f"no cycle swings {swing:g} peak to peak")


def first_counted_run(fast_edges, slow_edges, ratio, cycles):
    """Slow edge that opens the first `cycles` successive slow cycles of `ratio` fast ones.

    A slow cycle holds ratio fast cycles when its count rounds to ratio,
    so a divider running before the oscillator or one that swallows a
    cycle cannot pass. Where there is no such run yet, Undecided gives
    the earliest time at which the good cycles at the end could complete
    one, from the last fast period.
    """
    if ratio < 1 or cycles < 1:
        raise MeasureError("ratio and cycles must be positive")
    starts, counts = cycle_counts(fast_edges, slow_edges)
    good = np.round(counts) == ratio
    total = np.concatenate([[0], np.cumsum(good)])
    runs = np.nonzero(total[cycles:] - total[:-cycles] == cycles)[0] if counts.size >= cycles else []
    if len(runs) > 0:
        return float(starts[runs[0]])

    fast, inside = _inside(fast_edges, slow_edges)
    trailing = good.size - (np.nonzero(~good)[0][-1] + 1 if np.any(~good) else 0)
    ready = None
    if inside.size:
        # the closing slow edge is counted once a fast edge follows it
        ready = inside[-1] + ((cycles - trailing) * ratio + 2) * (fast[-1] - fast[-2])
    raise Undecided(f"no {cycles} successive slow cycles of {ratio} fast cycles", ready)


def settling_time(t, v, start, final, band):
    """Time from start until v last enters final ± band.

    A run that ends outside the band has not settled, and fails.
    """
    t, v = _wave(t, v)
    if not t[0] <= start < t[-1]:
        raise MeasureError("start outside the waveform")
    if not band > 0:
        raise MeasureError("band must be positive")
    times, values = t[t >= start], v[t >= start]
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise Undecided("not settled by the end of the run")
    # entry into the band between the last sample outside and the next
    edge = final + np.sign(values[last] - final) * band
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def held_settling_time(t, v, start, final, band, hold):
    """settling_time, once the end of the run shows that v stays in the band.

    v must have been inside final ± band for at least hold before the end,
    and its peak-to-peak movement over that last hold must be less than
    its margin to the band's edge at the end. Until then the figure is
    Undecided, because a later exit would move it.
    """
    if not hold > 0:
        raise MeasureError("hold must be positive")
    settle = settling_time(t, v, start, final, band)
    t, v = _wave(t, v)
    entered = start + settle
    if t[-1] - entered < hold:
        raise Undecided(f"in the band for only {t[-1] - entered:.3e} s", entered + hold)
    window = v[t >= t[-1] - hold]
    if np.ptp(window) >= band - abs(v[-1] - final):
        raise Undecided("still moving by more than its margin to the band's edge")
    return settle
