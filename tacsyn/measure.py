"""Figures from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    t, v = _checked(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, last=None):
    """Mean frequency from rising crossings, over the last `last` periods."""
    edges = crossings(t, v, level, "rise")
    if last is not None:
        edges = edges[-(last + 1):]
    if edges.size < 3:
        raise MeasureError("fewer than two periods")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, last=None):
    """Mean share of each period that v spends above level."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if last is not None:
        rises = rises[-(last + 1):]
    if rises.size < 2:
        raise MeasureError("fewer than one whole period")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasureError("period without exactly one falling edge")
        highs.append((fall[0] - start) / (stop - start))
    return float(np.mean(highs))


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time minus its reference edge time, for each reference edge.

    Each reference edge is paired with the nearest feedback edge, so a
    positive value means the feedback lags the reference.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 1 or fb.size < 1:
        raise MeasureError("no edges")
    nearest = np.abs(fb[None, :] - ref[:, None]).argmin(axis=1)
    return fb[nearest] - ref


def _time_base(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time must be a finite, rising 1-d array of two or more points")
    return t


def largest_step_near(t, times, span):
    """Largest time step of t that starts or ends within span of any of times."""
    t = _time_base(t)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or not span > 0:
        raise MeasureError("no finite times, or a span that is not positive")
    steps = np.diff(t)
    # each time's span as a range of step indices
    first = np.clip(np.searchsorted(t, times - span, "right") - 1, 0, steps.size - 1)
    last = np.clip(np.searchsorted(t, times + span, "left"), 1, steps.size) - 1
    return float(max(steps[a:b + 1].max() for a, b in zip(first, last)))


def largest_step_after(t, since):
    """Largest time step of t from the first point at or after since to the end."""
    late = _time_base(t)
    late = late[late >= since]
    if late.size < 2:
        raise MeasureError(f"fewer than two points after {since:.4g} s")
    return float(np.max(np.diff(late)))


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(values[np.abs(values).argmax()])


def cycles_between(fast_edges, slow_edges):
    """Fast edges counted in each interval between successive slow edges."""
    fast = np.asarray(fast_edges, dtype=float)
    slow = np.asarray(slow_edges, dtype=float)
    if slow.size < 2:
        raise MeasureError("fewer than two slow edges")
    if fast.size == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("fast edges do not span the slow ones")
    counts = np.searchsorted(fast, slow[1:]) - np.searchsorted(fast, slow[:-1])
    return counts.astype(int)


def mean_power(t, current, vdd, start=None, stop=None):
    """Mean supply power over [start, stop] from the current drawn from vdd."""
    t, current = _checked(t, current)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("window outside the waveform")
    window = (t >= start) & (t <= stop)
    tw = np.concatenate([[start], t[window], [stop]])
    iw = np.interp(tw, t, current)
    return float(vdd * np.trapezoid(iw, tw) / (stop - start))


def farthest(values, target):
    """The value farthest from target."""
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError("no values")
    return values[np.abs(values - target).argmax()].item()


def correction_sign(t, control, first_edge, first_error, period):
    """1 where the control voltage moves against the first phase error, else -1.

    A lagging feedback edge (positive error) needs a faster oscillator,
    so a rising control voltage over the first reference cycle. Each side
    is a mean over a window, because the tank couples a ripple at twice
    its frequency onto the control node.
    """
    t, control = _checked(t, control)

    def mean(start, stop):
        if start < t[0] or stop > t[-1]:
            raise MeasureError("window outside the waveform")
        grid = np.linspace(start, stop, 201)
        return float(np.mean(np.interp(grid, t, control)))

    before = mean(first_edge - 0.25 * period, first_edge - 0.025 * period)
    after = mean(first_edge + 0.5 * period, first_edge + 0.9 * period)
    if after == before or first_error == 0:
        raise MeasureError("no control voltage step on the first pump pulse")
    return 1 if np.sign(after - before) == np.sign(first_error) else -1


def ripple_above(t, v, corner, start, stop, step=2e-12):
    """Peak-to-peak of the part of v above corner (Hz) over [start, stop].

    The waveform is resampled on a uniform grid from ten corner periods
    before start and high-passed forward and backward by a fourth-order
    Butterworth section, so neither edge of the window rings.
    """
    from scipy import signal

    t, v = _checked(t, v)
    if corner <= 0 or (stop - start) * corner < 4:
        raise MeasureError("window holds fewer than four periods of the corner frequency")
    lead = 10 / corner
    if not t[0] <= start - lead < stop + lead <= t[-1]:
        raise MeasureError("window and its margins outside the waveform")
    grid = np.arange(start - lead, stop + lead, step)
    values = np.interp(grid, t, v)
    sections = signal.butter(4, corner, "highpass", fs=1 / step, output="sos")
    high = signal.sosfiltfilt(sections, values - values.mean())
    high = high[(grid >= start) & (grid <= stop)]
    return float(high.max() - high.min())

