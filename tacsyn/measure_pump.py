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


def _cycle_span(t, current, start, period, cycles):
    """Checked waveform and the stop of `cycles` whole periods from start."""
    t, current = _checked(t, current)
    if period <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("period must be positive and cycles a whole count")
    stop = start + cycles * period
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("cycles run outside the waveform")
    return t, current, stop


def charge_per_cycle(t, current, start, period, cycles):
    """Mean charge that current carries over each of `cycles` whole periods from start."""
    t, current, stop = _cycle_span(t, current, start, period, cycles)
    window = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[window], [stop]])
    iw = np.interp(tw, t, current)
    return float(np.trapezoid(iw, tw) / cycles)


def summed_charge(t, current, start, period, cycles):
    """Mean charge that current carries over each of `cycles` whole periods from start,
    read off its running trapezoid sum at the waveform's own points.

    Trapezoidal integration can leave a stiff node's current alternating about its
    mean from one time point to the next. Summed over whole steps it carries the
    simulator's own charge, but interpolated inside a long step it does not, so a
    span that ends between points is cut on the running sum instead.
    """
    t, current, stop = _cycle_span(t, current, start, period, cycles)
    total = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    return float((np.interp(stop, t, total) - np.interp(start, t, total)) / cycles)


def charge_drift(t, current, start, period, cycles, shift):
    """Charge a cycle over `cycles` periods from start, and how much more the same span
    moved by shift carries, both by summed_charge.

    A shift of a fraction of a period takes in one more pump pulse and leaves
    one out, so the change is the charge's drift from pulse to pulse.
    """
    if shift == 0:
        raise MeasureError("shift must be nonzero")
    charge = summed_charge(t, current, start, period, cycles)
    moved = summed_charge(t, current, start + shift, period, cycles)
    return charge, moved - charge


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


def switch_timing(t, ref, fb, up, upb, dn, dnb, start, stop):
    """Delays from the detector's inputs to the pump's steering over one cycle.

    Each steering pair moves its current where its two gates cross, so UP
    is taken as the pulse of up - upb above zero and DN as that of
    dn - dnb. Returns the reference's rise to UP's start, the feedback's
    rise to DN's start, and the widths of the two pulses, from the first
    pulses after the input edges in [start, stop). ref and fb are read at
    their mid-rail crossings.
    """
    found = {}
    for name, source, high, low in (("up", ref, up, upb), ("dn", fb, dn, dnb)):
        source = np.asarray(source, dtype=float)
        level = (np.max(source) + np.min(source)) / 2
        edges = crossings(t, source, level, "rise")
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size != 1:
            raise MeasureError(f"{edges.size} input edges for {name} in the cycle")
        steering = pulses(t, np.asarray(high, dtype=float) - np.asarray(low, dtype=float), 0.0)
        after = steering[steering[:, 0] > edges[0]]
        if not after.size or after[0, 0] - edges[0] >= stop - start:
            raise MeasureError(f"no {name} pulse after its input edge")
        found[name] = (after[0, 0] - edges[0], after[0, 1] - after[0, 0])
    return {"ref_to_up": found["up"][0], "fb_to_dn": found["dn"][0],
            "up_width": found["up"][1], "dn_width": found["dn"][1]}


def error_budget(errors, skews, mismatches):
    """Least-squares fit of errors on path skew and current mismatch, and each one's share.

    Returns the fit's offset, its two slopes, and the shares of the
    errors' variance that the skew term, the mismatch term and the
    residual carry; the two terms' covariance is split evenly between them.
    """
    columns = [np.asarray(values, dtype=float) for values in (errors, skews, mismatches)]
    if any(column.ndim != 1 for column in columns) or len({c.size for c in columns}) != 1:
        raise MeasureError("need equal 1-d arrays of errors, skews and mismatches")
    errors, skews, mismatches = columns
    if errors.size < 4:
        raise MeasureError("a budget needs four samples or more")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("non-finite sample")
    design = np.column_stack([np.ones_like(errors), skews, mismatches])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasureError("skews or mismatches do not vary, or vary together")
    (offset, per_skew, per_mismatch), *_ = np.linalg.lstsq(design, errors, rcond=None)
    variance = np.var(errors)
    if variance <= 0:
        raise MeasureError("errors do not vary")
    skew_part = per_skew * (skews - skews.mean())
    mismatch_part = per_mismatch * (mismatches - mismatches.mean())
    shared = np.mean(skew_part * mismatch_part)
    residual = errors - design @ np.array([offset, per_skew, per_mismatch])
    return {"offset": float(offset), "per_skew": float(per_skew),
            "per_mismatch": float(per_mismatch),
            "skew_share": float((np.var(skew_part) + shared) / variance),
            "mismatch_share": float((np.var(mismatch_part) + shared) / variance),
            "residual_share": float(np.var(residual) / variance)}
