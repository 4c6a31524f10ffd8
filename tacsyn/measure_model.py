"""Figures of a phase-step response and of the calibration counts."""

import numpy as np

from tacsyn.measure import MeasureError, _checked

BAND = 0.1
WINDOW_CYCLES = 512
TRIM_CODES = (1, 63)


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


def gain_count(f_up, f_down, fref, ratio=32, cycles=WINDOW_CYCLES):
    """Δ: both edges of the feedback clock counted over `cycles` reference cycles, up minus down."""
    if not all(np.isfinite(v) and v > 0 for v in (f_up, f_down, fref)):
        raise MeasureError("frequencies must be positive")
    return int(np.floor(2 * cycles * (f_up - f_down) / (ratio * fref) + 0.5))


def trim_code(constant, delta):
    """round(Ctrim/Δ), clamped to the pump's codes."""
    if delta <= 0:
        raise MeasureError(f"gain count {delta} is not positive")
    return int(np.clip(np.floor(constant / delta + 0.5), *TRIM_CODES))
