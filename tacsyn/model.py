"""Sampled z-domain model of the charge-pump loop."""

from dataclasses import dataclass

import control
import numpy as np
import scipy.linalg
import scipy.optimize

from tacsyn import measure_model

RATIO = 32


@dataclass(frozen=True)
class Loop:
    """One loop in SI units.

    c2 is the capacitance on vctrl itself, and r_port with c_port a
    series branch from vctrl to ground (the varactor port). The varactor
    follows vctrl through a first-order lag of port_lag seconds.
    delay runs from the reference edge to the pump's charge.
    """

    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    fref: float
    ratio: int = RATIO
    r_port: float = 0.0
    c_port: float = 0.0
    port_lag: float = 0.0
    delay: float = 0.0

    def __post_init__(self):
        values = (self.icp, self.kvco, self.r, self.c1, self.c2, self.fref, self.ratio)
        if not all(np.isfinite(v) and v > 0 for v in values):
            raise ValueError(f"loop values must be positive: {self}")
        if self.r_port < 0 or self.c_port < 0 or (self.r_port > 0) != (self.c_port > 0):
            raise ValueError("the port needs both its resistance and its capacitance, or neither")
        if not (np.isfinite(self.port_lag) and self.port_lag >= 0):
            raise ValueError("the port lag must be zero or positive")
        if not 0 <= self.delay < self.period:
            raise ValueError("the pump delay must lie within one reference period")

    @property
    def period(self):
        return 1 / self.fref


def from_corner(corner, band, trim, fref):
    """The loop of a parameter set of the logic bench at a band and trim code.

    The varactor follows the node behind the port's resistor, as in the
    event-level loop.
    """
    return Loop(icp=trim * corner.i_unit, kvco=corner.gain_hz_per_v[band], r=corner.r,
                c1=corner.c1, c2=corner.c2, fref=fref, r_port=corner.port_r,
                c_port=corner.port_c, port_lag=corner.port_r * corner.port_c,
                delay=corner.pfd_delay)


def continuous(loop):
    """State space from pump current to the feedback edge's advance in seconds.

    States are vctrl, the C1 node, the port's node, the varactor's
    tuning voltage and the oscillator phase in cycles; the port and the
    lag drop out when absent. N oscillator cycles move the feedback edge
    by one reference period.
    """
    r, c1, c2 = loop.r, loop.c1, loop.c2
    names = ["vctrl", "c1"] + (["port"] if loop.c_port else []) + (["tune"] if loop.port_lag else [])
    names.append("phase")
    at = {name: k for k, name in enumerate(names)}
    a = np.zeros((len(names), len(names)))
    b = np.zeros((len(names), 1))

    def conductance(node, other, g, cap):
        a[at[node], at[node]] -= g / cap
        a[at[node], at[other]] += g / cap

    conductance("vctrl", "c1", 1 / r, c2)
    conductance("c1", "vctrl", 1 / r, c1)
    if loop.c_port:
        conductance("vctrl", "port", 1 / loop.r_port, c2)
        conductance("port", "vctrl", 1 / loop.r_port, loop.c_port)
    b[at["vctrl"], 0] = 1 / c2

    tune = "vctrl"
    if loop.port_lag:
        conductance("tune", "vctrl", 1 / loop.port_lag, 1.0)
        tune = "tune"
    a[at["phase"], at[tune]] = loop.kvco

    c = np.zeros((1, len(names)))
    c[0, at["phase"]] = loop.period / loop.ratio
    return a, b, c


def open_loop(loop):
    """G(z) from the phase error in seconds to the feedback edge's advance.

    The pump's charge icp*e lands as an impulse at the delay after the
    reference edge, and the state is sampled at the next edge. Exact
    propagation over the period gives the sampling and hold delay
    without a continuous-time approximation.
    """
    a, b, c = continuous(loop)
    t = loop.period
    phi = scipy.linalg.expm(a * t)
    gamma = scipy.linalg.expm(a * (t - loop.delay)) @ b * loop.icp
    return control.ss(phi, gamma, c, 0, dt=t)


def response(system, freq):
    """Complex frequency response of a sampled system at freq in Hz."""
    z = np.exp(2j * np.pi * np.asarray(freq, float) * system.dt)
    return np.asarray(system(z), complex).reshape(np.shape(freq))


def closed_loop(loop):
    """H(z) = G/(1 + G), from reference phase to feedback phase."""
    return control.feedback(open_loop(loop), 1)


def _grid(loop, points=4000):
    return np.logspace(np.log10(loop.fref * 1e-5), np.log10(loop.fref * 0.499), points)


def _first_crossing(function, freq):
    """First frequency of the grid where function falls through zero, refined."""
    values = function(freq)
    below = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    if below.size == 0:
        raise ValueError("no crossing below half the reference frequency")
    k = below[0]
    return scipy.optimize.brentq(lambda f: function(np.array([f]))[0], freq[k], freq[k + 1],
                                 xtol=freq[k] * 1e-9)


def bandwidth(loop):
    """Closed-loop -3 dB frequency of the sampled loop, in Hz."""
    system = closed_loop(loop)
    return _first_crossing(lambda f: np.abs(response(system, f)) ** 2 - 0.5, _grid(loop))


def unity_gain(loop):
    """Frequency where the sampled open loop's gain falls through 1, in Hz."""
    system = open_loop(loop)
    return _first_crossing(lambda f: np.abs(response(system, f)) - 1, _grid(loop))


def phase_margin(loop):
    """180° plus the sampled open loop's phase at its unity-gain frequency."""
    gain = response(open_loop(loop), np.array([unity_gain(loop)]))[0]
    return float(np.degrees(np.angle(-gain)))


def peaking(loop):
    """Largest closed-loop gain in dB."""
    return float(20 * np.log10(np.abs(response(closed_loop(loop), _grid(loop))).max()))


def error_response(loop, lateness):
    """Phase error at each reference edge for a feedback made late by lateness[k] at edge k.

    lateness is what the error would be with the loop open: a constant
    for a phase step, a ramp for a step of the reference frequency.
    """
    lateness = np.asarray(lateness, dtype=float)
    if lateness.ndim != 1 or lateness.size < 2 or not np.all(np.isfinite(lateness)):
        raise ValueError("lateness needs two or more finite values")
    error_system = control.feedback(1, open_loop(loop))
    times = np.arange(lateness.size) * loop.period
    result = control.forced_response(error_system, times, lateness)
    return np.asarray(result.outputs, float).reshape(times.size)


def phase_step(loop, step=200e-12, cycles=200):
    """Phase error after a reference phase step, one value per reference edge.

    The error is the feedback edge minus the reference edge, so a step
    of +200 ps starts with the feedback 200 ps late. Returns the edge
    times from the first edge and the error at each.
    """
    if cycles < 2 or int(cycles) != cycles:
        raise ValueError("cycles must be a whole count of two or more")
    times = np.arange(int(cycles)) * loop.period
    return times, error_response(loop, np.full(times.size, step))


def step_figures(loop, step=200e-12, cycles=200):
    """Settling time and overshoot of the phase error after a reference phase step.

    Settling is the time until the error stays within a tenth of the step
    of zero, and overshoot the largest swing past zero over the step.
    """
    times, errors = phase_step(loop, step, cycles)
    return (measure_model.settling_time(times, errors, step, 0.0),
            measure_model.overshoot(errors, step, 0.0))


def settling_cycles(loop, step, move, margins, last, cycles):
    """Reference cycles for a phase step to settle, then for a move of the reference period.

    Each is the loop's own settling time about zero over `cycles` cycles,
    stretched by its margin for a slower loop, plus the `last` cycles that
    a settled value is taken over and one more.
    """
    phase, _ = step_figures(loop, step, cycles)
    times = np.arange(cycles) * loop.period
    moved = np.diff(error_response(loop, np.arange(cycles) * move))
    frequency = measure_model.settling_time(times[1:], moved, move, 0.0)
    return [int(np.ceil(margin * value / loop.period)) + last + 1
            for margin, value in zip(margins, (phase, frequency))]


def hold_time(capacitance, start, vmid, current_limit, r_out, tolerance=0.01):
    """Time for a hold to pull capacitance from start to within tolerance*vmid of vmid.

    The vmid amplifier slews at its current limit until the error falls to
    current_limit*r_out, then settles exponentially through r_out.
    """
    if capacitance <= 0 or current_limit <= 0 or r_out <= 0 or not 0 < tolerance < 1:
        raise ValueError("capacitance, current limit, resistance and tolerance must be positive")
    error = abs(start - vmid)
    band = tolerance * vmid
    if error <= band:
        return 0.0
    knee = current_limit * r_out
    slewing = max(error - knee, 0) * capacitance / current_limit
    settling = r_out * capacitance * np.log(min(error, knee) / band) if min(error, knee) > band else 0
    return float(slewing + settling)


def reference_transfer(loop, freq):
    """Output edge time per reference edge time, H of the sampled loop.

    The detector's and the divider's edge jitter enter here too, and the
    output's phase is N times the reference's at this transfer.
    """
    return response(closed_loop(loop), freq)


def vco_transfer(loop, freq):
    """Output phase per free-running oscillator phase, 1 - H."""
    return 1 - reference_transfer(loop, freq)


def pump_transfer(loop, freq):
    """Output edge time per ampere of pump noise current, in s/A.

    The pump's noise flows only while its switches conduct, as charge at
    the same instant as its correction, so it enters like a reference
    error of T/icp seconds per ampere averaged over the period.
    """
    return reference_transfer(loop, freq) * loop.period / loop.icp


def _continuous_response(loop, freq, inputs):
    a, _, c = continuous(loop)
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freq, float))
    eye = np.eye(a.shape[0])
    values = [(c @ np.linalg.solve(1j * w * eye - a, inputs))[0, 0] for w in omega]
    return np.asarray(values, complex).reshape(np.shape(freq))


def resistor_transfer(loop, freq):
    """Output edge time per volt of noise in series with the filter resistor, in s/V.

    The resistor's noise reaches the oscillator without sampling, and the
    loop corrects it like the oscillator's own noise.
    """
    names = ["vctrl", "c1"]
    a, _, _ = continuous(loop)
    inputs = np.zeros((a.shape[0], 1))
    inputs[names.index("vctrl"), 0] = -1 / (loop.r * loop.c2)
    inputs[names.index("c1"), 0] = 1 / (loop.r * loop.c1)
    return _continuous_response(loop, freq, inputs) * vco_transfer(loop, freq)


def _spectrum(freq, values):
    freq = np.asarray(freq, float)
    values = np.asarray(values, float)
    if freq.ndim != 1 or freq.size < 2 or values.shape != freq.shape:
        raise ValueError("a spectrum needs two or more offsets and one value at each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError("a spectrum holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("offsets must be positive and rising")
    return freq, values


def phase_noise(time_density, carrier):
    """L in dBc/Hz of a carrier whose edges move by time_density (s^2/Hz, one-sided)."""
    density = np.asarray(time_density, float)
    if np.any(density < 0) or not np.all(np.isfinite(density)) or carrier <= 0:
        raise ValueError("a time jitter density must be finite and not negative")
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi * carrier) ** 2 * density / 2)


def time_density(l_dbc, carrier):
    """Edge time density in s^2/Hz (one-sided) of L in dBc/Hz on a carrier."""
    if carrier <= 0:
        raise ValueError("the carrier must be positive")
    return 2 * 10 ** (np.asarray(l_dbc, float) / 10) / (2 * np.pi * carrier) ** 2


def edge_density(sigma, fref):
    """One-sided time density of independent edge errors of sigma rms, one per period."""
    if not (np.isfinite(sigma) and sigma >= 0 and fref > 0):
        raise ValueError("edge jitter must be finite and not negative")
    return 2 * sigma**2 / fref


def integrated_jitter(freq, l_dbc, carrier):
    """rms jitter in seconds of L(f) in dBc/Hz over the offsets given.

    sigma = sqrt(2 * integral of 10^(L/10) df) / (2 pi f0), by the
    trapezoid rule on the offsets as given.
    """
    freq, l_dbc = _spectrum(freq, l_dbc)
    if carrier <= 0:
        raise ValueError("the carrier must be positive")
    power = 10 ** (l_dbc / 10)
    area = np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))
    return float(np.sqrt(2 * area) / (2 * np.pi * carrier))
