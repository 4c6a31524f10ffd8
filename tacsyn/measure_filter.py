"""Figures of the loop filter from small-signal and transient runs."""

import numpy as np

from tacsyn.measure import MeasureError, _checked, crossings


def fit_filter(freq, admittance, tolerance=0.02):
    """R, C1 and C2 of a series R-C1 branch in parallel with C2.

    admittance is the complex input admittance at each frequency in Hz.
    The model Y = jwC2 + jwC1/(1 + jwRC1) is rearranged into
    Y = -jwY*a + jw*b - w^2*c with a = RC1, b = C1 + C2, c = RC1C2,
    which is linear in a, b and c. Each row is weighted by 1/|Y| so
    every frequency counts by its relative error, and none may miss by
    more than tolerance.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 3:
        raise MeasureError("need equal 1-d arrays of three or more frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise MeasureError("non-finite frequency or admittance")
    if np.any(freq <= 0) or np.any(admittance == 0):
        raise MeasureError("frequencies and admittances must be nonzero")

    omega = 2 * np.pi * freq
    weight = 1 / np.abs(admittance)
    columns = np.stack([-1j * omega * admittance, 1j * omega, -omega**2 + 0j], axis=1)
    columns *= weight[:, None]
    target = admittance * weight
    matrix = np.concatenate([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    # a, b and c differ by twelve decades, so solve on unit-norm columns
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, rhs, rcond=None)
    a, b, c = solution / scale

    if a <= 0 or b <= 0 or c <= 0:
        raise MeasureError("admittance does not fit a series R-C1 with C2")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise MeasureError("admittance does not fit a series R-C1 with C2")
    resistance = a / c1

    model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)
    residual = np.max(np.abs(model / admittance - 1))
    if residual > tolerance:
        raise MeasureError(f"fit misses the admittance by {residual:.1%}")
    return float(resistance), float(c1), float(c2)


def settled_value(t, v, start, stop, tolerance):
    """Mean of v over [start, stop], refused if it still moves by more than tolerance."""
    t, v = _checked(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("window outside the waveform")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two points in the window")
    values = v[window]
    if np.ptp(values) > tolerance:
        raise MeasureError(f"not settled: moves {np.ptp(values):.3g} in the window")
    return float(np.mean(values))


def entry_time(t, v, low, high, start, stop):
    """Time after start at which v enters [low, high] and stays there until stop."""
    t, v = _checked(t, v)
    if not low < high:
        raise MeasureError("band must have low below high")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("window outside the waveform")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two points in the window")
    times, values = t[window], v[window]
    if not low <= values[-1] <= high:
        raise MeasureError("signal is outside the band at the end of the window")
    edges = np.concatenate([crossings(times, values, low, "both"),
                            crossings(times, values, high, "both")])
    if edges.size == 0:
        if not low <= values[0] <= high:
            raise MeasureError("signal never enters the band")
        return 0.0
    return float(edges.max() - start)
