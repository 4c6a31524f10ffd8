"""Figures of a phase-step response and of the calibration counts."""

import re

import numpy as np

from tacsyn.measure import MeasureError, _checked

BAND = 0.1
SMOOTHING = 4
WINDOW_CYCLES = 512


def _step(step):
    if not np.isfinite(step) or step == 0:
        raise MeasureError("the phase step must be finite and nonzero")
    return float(step)


def final_error(errors, last=16):
    """Mean of the last `last` phase errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < last or last < 1:
        raise MeasureError(f"need at least {last} phase errors")
    if not np.all(np.isfinite(errors[-last:])):
        raise MeasureError("phase error holds a non-finite value")
    return float(np.mean(errors[-last:]))


def settling_time(times, errors, step, final, band=BAND):
    """Time from the first edge until the error stays within band*|step| of final.

    The exit from the band is interpolated between the last edge outside
    it and the next one. A response that ends outside the band is refused.
    """
    times, errors = _checked(times, errors)
    limit = band * abs(_step(step))
    outside = np.abs(errors - final) > limit
    if outside[-1]:
        raise MeasureError("the error is still outside the band at the last edge")
    if not outside.any():
        return 0.0
    k = np.nonzero(outside)[0][-1]
    side = np.sign(errors[k] - final)
    edge = final + side * limit
    share = (errors[k] - edge) / (errors[k] - errors[k + 1])
    return float(times[k] + share * (times[k + 1] - times[k]) - times[0])


def overshoot(errors, step, final):
    """Largest swing past final, away from the step's side, over |step|."""
    step = _step(step)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("need two or more finite phase errors")
    past = np.sign(step) * (final - errors)
    return float(max(past.max(), 0.0) / abs(step))


def settled_figures(times, errors, step, last=16, band=BAND):
    """Settling time, overshoot and settled value of a step response, about its own settled value.

    The settled value is the mean of the last `last` errors. A run that
    ended before its response had settled is refused: the mean of every
    SMOOTHING successive errors among those must stay within a quarter of
    the band, and the response must enter the band before them. A run cut
    short in its undershoot can sit within the band of its own mean, so
    the spread of the last errors is the test that catches it; the means
    keep cycle-to-cycle ripple out of it.
    """
    times, errors = _checked(times, errors)
    final = final_error(errors, last)
    means = np.convolve(errors[-last:], np.full(SMOOTHING, 1 / SMOOTHING), "valid")
    spread = float(np.ptp(means))
    if spread > band * abs(_step(step)) / 4:
        raise MeasureError(f"the last {last} errors spread over {spread:.3g} s, so the run "
                           "ended before the response had settled")
    settling = settling_time(times, errors, step, final, band)
    if settling > times[-last] - times[0]:
        raise MeasureError(f"the response settles at {settling:.4g} s, inside its last {last} "
                           "errors, so the run ended before it had settled")
    return settling, overshoot(errors, step, final), final


def settling_figures(times, errors, split, move, last=16):
    """Figures of a settling run's response: a phase step over its first split edges, then a
    step of the reference period by move.

    The phase step's size is the first error. After the move each feedback
    period less the new reference period is the response, so move is its
    step. Each part is taken about its own settled value.
    """
    times, errors = _checked(times, errors)
    if not last < split < times.size - last - 1:
        raise MeasureError(f"{split} edges of phase step in {times.size} leave a part "
                           f"shorter than {last} edges")
    settling, overshoot_share, final = settled_figures(times[:split], errors[:split], errors[0],
                                                       last)
    moved_settling, moved_overshoot, _ = settled_figures(times[split + 1:],
                                                         np.diff(errors[split:]), move, last)
    return dict(settling=settling, overshoot=overshoot_share, final=final,
                frequency_settling=moved_settling, frequency_overshoot=moved_overshoot)


def relative_error(predicted, measured):
    """|predicted - measured| / measured in percent; none at all when both are zero."""
    if not (np.isfinite(predicted) and np.isfinite(measured)):
        raise MeasureError("figures must be finite")
    if predicted == measured:
        return 0.0
    if measured == 0:
        raise MeasureError("the measured figure is zero and the predicted one is not")
    return float(abs(predicted - measured) / abs(measured) * 100)


def gain_count(f_up, f_down, fref, ratio=32, cycles=WINDOW_CYCLES):
    """Δ: both edges of the feedback clock counted over `cycles` reference cycles, up minus down."""
    if not all(np.isfinite(v) and v > 0 for v in (f_up, f_down, fref)):
        raise MeasureError("frequencies must be positive")
    return int(np.floor(2 * cycles * (f_up - f_down) / (ratio * fref) + 0.5))


def edge_delays(first, later):
    """Delay from each edge of first to the next edge of later within one period."""
    first = np.asarray(first, dtype=float)
    later = np.asarray(later, dtype=float)
    if first.size < 2 or later.size < 1:
        raise MeasureError("need two or more first edges and a later edge")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(later))):
        raise MeasureError("edge times must be finite")
    period = np.min(np.diff(first))
    delays = []
    for edge in first:
        after = later[(later >= edge) & (later < edge + period)]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise MeasureError("no later edge follows a first edge within a period")
    return np.array(delays)


def _spectrum(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise MeasureError("need equal 1-d arrays of two or more frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))) or np.any(freq <= 0):
        raise MeasureError("frequencies must be positive and the values finite")
    return freq, values


def capacitance(freq, admittance, tolerance=0.02, low_share=0.01):
    """Capacitance of a plainly capacitive admittance, refused if it is not one.

    Im(Y)/w must stay within tolerance of its median over the sweep, and
    the real part below low_share of |Y|. Returns the largest Im(Y)/w.
    """
    freq, admittance = _spectrum(freq, admittance)
    each = admittance.imag / (2 * np.pi * freq)
    value = float(np.median(each))
    if value <= 0 or np.max(np.abs(each / value - 1)) > tolerance:
        raise MeasureError("admittance is not one capacitance over the sweep")
    if np.max(np.abs(admittance.real) / np.abs(admittance)) > low_share:
        raise MeasureError("admittance has a real part")
    return float(each.max())


def current_limit(load, v, share):
    """Load currents at which v leaves its unloaded value by share of it, sourcing and sinking.

    load is the current drawn from the node, rising through zero. A side
    that stays within the band gives the sweep's end, a lower bound.
    Also returns the output resistance from the two steps about zero.
    """
    load, v = _checked(load, v)
    if not load[0] < 0 < load[-1]:
        raise MeasureError("the sweep must run through zero load")
    rest = float(np.interp(0.0, load, v))
    centre = int(np.abs(load).argmin())
    if not 0 < centre < load.size - 1:
        raise MeasureError("the sweep needs a step on each side of zero")
    r_out = -(v[centre + 1] - v[centre - 1]) / (load[centre + 1] - load[centre - 1])
    if r_out <= 0:
        raise MeasureError(f"output resistance {r_out:.3g} ohm is not positive")
    limits = []
    for side in (load > 0, load < 0):
        currents = np.abs(load[side])
        moved = np.abs(v[side] - rest) > share * abs(rest)
        limits.append(currents[moved].min() if moved.any() else currents.max())
    return float(limits[0]), float(limits[1]), float(r_out)


def varactor_nodes(netlist, cell="tacsyn_vco", rails=("vdd", "vss")):
    """Nodes that carry both drain and source of a MOS device in cell: its varactors.

    A MOS capacitor with its channel on a rail is a fixed capacitor, not a
    varactor.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist)
    if match is None:
        raise MeasureError(f"no subcircuit {cell}")
    nodes = set()
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xXmM" and "fet" in fields[5].lower():
            if fields[1].lower() == fields[3].lower() and fields[1].lower() not in rails:
                nodes.add(fields[1].lower())
    if not nodes:
        raise MeasureError(f"{cell} has no MOS varactor")
    return nodes


def lag(freq, transfer, tolerance=0.15):
    """Time constant of a first-order lag 1/(1 + jw*tau) from its transfer.

    1/H must keep a real part of 1 within tolerance, and the time
    constant, the median of Im(1/H)/w, must hold within tolerance where
    it is large enough to read.
    """
    freq, transfer = _spectrum(freq, transfer)
    if np.any(transfer == 0):
        raise MeasureError("the transfer is zero")
    inverse = 1 / transfer
    if np.max(np.abs(inverse.real - 1)) > tolerance:
        raise MeasureError("the transfer is not a lag of unity gain")
    each = inverse.imag / (2 * np.pi * freq)
    readable = inverse.imag > tolerance
    if not readable.any():
        return 0.0
    tau = float(np.median(each[readable]))
    if tau <= 0 or np.max(np.abs(each[readable] / tau - 1)) > tolerance:
        raise MeasureError("the transfer is not one first-order lag")
    return tau


def fill_nearest(values):
    """Each NaN replaced by the nearest measured value, the lower one on a tie."""
    values = np.asarray(values, dtype=float)
    measured = np.nonzero(np.isfinite(values))[0]
    if values.ndim != 1 or measured.size == 0:
        raise MeasureError("no measured value")
    index = np.arange(values.size)
    nearest = measured[np.abs(index[:, None] - measured[None, :]).argmin(axis=1)]
    return values[nearest]


def search_trials(mid, target):
    """Codes that the logic's binary search tries for target, and the code it keeps.

    mid holds each band's frequency at vmid, NaN where not measured, and a
    higher code must lower the frequency. The search tries 8 first and sets
    one bit a trial, keeping a trial that runs above target. Where it
    reaches an unmeasured trial it stops there: the last code tried is the
    one to measure next, and the kept code is None.
    """
    mid = np.asarray(mid, dtype=float)
    if mid.ndim != 1 or mid.size != 16:
        raise MeasureError("need a frequency or NaN for each of 16 bands")
    if not np.isfinite(target) or target <= 0:
        raise MeasureError("the target must be a positive frequency")
    if np.any(np.diff(mid[np.isfinite(mid)]) >= 0):
        raise MeasureError("band frequencies do not fall with the code")
    code, tried = 0, []
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        tried.append(trial)
        if not np.isfinite(mid[trial]):
            return tried, None
        if mid[trial] > target:
            code = trial
    return tried, code


def search_bands(mid, targets, ambiguity=0.0):
    """Bands still to measure at vmid so that the search for every target runs on measured bands.

    Each target needs its trials and, once the search has kept a code, the
    code's neighbours: the search ends on the code or the next, and the
    count that decides between them may pick either neighbour. A trial
    within ambiguity of its target can count either way, so the search is
    followed down both.
    """
    mid = np.asarray(mid, dtype=float)
    if not np.isfinite(ambiguity) or ambiguity < 0:
        raise MeasureError("the ambiguity must be finite and not negative")
    wanted = set()
    for target in targets:
        search_trials(mid, target)
        paths = [(0, 3)]
        while paths:
            code, bit = paths.pop()
            if bit < 0:
                wanted.update(band for band in range(code - 1, code + 3)
                              if 0 <= band < mid.size and not np.isfinite(mid[band]))
                continue
            trial = code | 1 << bit
            if not np.isfinite(mid[trial]):
                wanted.add(trial)
                continue
            if mid[trial] > target - ambiguity:
                paths.append((trial, bit - 1))
            if mid[trial] <= target + ambiguity:
                paths.append((code, bit - 1))
    return sorted(wanted)


def fill_bands(mid):
    """Each NaN band frequency from its measured neighbours, linear in 1/f^2 with the code.

    An LC tank's 1/f^2 goes with its capacitance, which the bank steps
    evenly. Bands beyond the measured ones follow the nearest two.
    """
    mid = np.asarray(mid, dtype=float)
    measured = np.flatnonzero(np.isfinite(mid))
    if mid.ndim != 1 or measured.size < 2 or np.any(mid[measured] <= 0):
        raise MeasureError("need two or more positive measured bands")
    if np.any(np.diff(mid[measured]) >= 0):
        raise MeasureError("band frequencies do not fall with the code")
    inverse = mid[measured] ** -2.0
    codes = np.arange(mid.size)
    filled = np.interp(codes, measured, inverse)
    for end, pair in ((codes < measured[0], measured[:2]), (codes > measured[-1], measured[-2:])):
        slope = (mid[pair[1]] ** -2.0 - mid[pair[0]] ** -2.0) / (pair[1] - pair[0])
        filled[end] = mid[pair[0]] ** -2.0 + slope * (codes[end] - pair[0])
    if np.any(filled <= 0):
        raise MeasureError("the bands' extrapolation leaves the positive frequencies")
    result = filled ** -0.5
    result[measured] = mid[measured]
    return result
