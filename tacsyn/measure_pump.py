"""Figures of the phase detector and the charge pump."""

import numpy as np

from tacsyn.measure import MeasureError, _checked, crossings


def pulses(t, v, level):
    """Rise and fall times of every whole high pulse of v, as an (n, 2) array.

    A pulse already high at the start or still high at the end is left out.
    """
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0]))
    if not found:
        raise MeasureError("no whole pulse")
    return np.array(found)


def overlaps(first, second):
    """Time that each pulse of first spends high together with a pulse of second.

    Both are arrays of (rise, fall) rows. A pulse of first that meets no
    pulse of second is refused, because aligned inputs must give both.
    """
    first = _pulse_rows(first)
    second = _pulse_rows(second)
    shared = []
    for rise, fall in first:
        both = np.minimum(fall, second[:, 1]) - np.maximum(rise, second[:, 0])
        if np.max(both) <= 0:
            raise MeasureError(f"pulse at {rise:.4g} s has no partner")
        shared.append(np.max(both))
    return np.array(shared)


def rise_offsets(first, second):
    """Rise of each pulse of first minus the rise of the nearest pulse of second."""
    first = _pulse_rows(first)
    second = _pulse_rows(second)
    nearest = np.abs(second[:, 0][None, :] - first[:, 0][:, None]).argmin(axis=1)
    return first[:, 0] - second[nearest, 0]


def charge_per_cycle(t, current, start, period, cycles):
    """Mean charge that current carries over each of `cycles` whole periods from start."""
    t, current = _checked(t, current)
    if period <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("period must be positive and cycles a whole count")
    stop = start + cycles * period
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("cycles run outside the waveform")
    window = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[window], [stop]])
    iw = np.interp(tw, t, current)
    return float(np.trapezoid(iw, tw) / cycles)


def worst_mismatch(i_up, i_dn):
    """Largest |I_up - I_dn| over their mean, with the sign of I_up - I_dn."""
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if i_up.ndim != 1 or i_up.shape != i_dn.shape or i_up.size == 0:
        raise MeasureError("need equal 1-d arrays of currents")
    if not (np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise MeasureError("non-finite current")
    mean = (i_up + i_dn) / 2
    if np.any(mean <= 0):
        raise MeasureError("currents must be positive")
    ratio = (i_up - i_dn) / mean
    return float(ratio[np.abs(ratio).argmax()])


def _pulse_rows(rows):
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] == 0:
        raise MeasureError("pulses must be rows of rise and fall")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 1] <= rows[:, 0]):
        raise MeasureError("each pulse must fall after it rises")
    return rows


def static_phase_error(charge, current, offset):
    """Input offset at which the pump would put no net charge into the filter.

    charge is the net charge a cycle with the feedback lagging the reference
    by offset at the detector pins. A lag widens UP by the same time, so it
    is taken off.
    """
    values = np.array([charge, current, offset], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite charge, current or offset")
    if current <= 0:
        raise MeasureError("pump current must be positive")
    return float(charge / current - offset)


def largest_shift(base, loaded):
    """Largest magnitude of loaded[net] - base over the loaded cases."""
    if not loaded:
        raise MeasureError("no loaded cases")
    shifts = np.array([value - base for value in loaded.values()], dtype=float)
    if not np.all(np.isfinite(shifts)):
        raise MeasureError("non-finite static phase error")
    return float(np.max(np.abs(shifts)))
