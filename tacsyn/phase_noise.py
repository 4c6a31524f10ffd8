"""Oscillator phase noise from the impulse sensitivity function and device noise.

The method is the linear time-variant model of Hajimiri and Lee ("A General
Theory of Phase Noise in Electrical Oscillators", IEEE JSSC 33(2), 1998).
ngspice has no periodic noise analysis, so every result is an estimate.
"""

import numpy as np

from tacsyn.measure import MeasureError

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# noise components that ngspice lists after a device's name
COMPONENTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
              "rd", "rg", "rs", "thermal", "shot"}
FLICKER = "1overf"


def _rising(row, name, least=2):
    row = np.asarray(row, dtype=float)
    if row.ndim != 1 or row.size < least or not np.all(np.isfinite(row)) or np.any(np.diff(row) <= 0):
        raise MeasureError(f"{name} must be {least} or more rising finite values")
    return row


def phase_shifts(reference_edges, edges, frequency):
    """Phase of an oscillator against an equal, undisturbed one at each of the reference's edges.

    Each reference edge is paired with the nearest edge, and the delay
    between them must move by under a tenth of a period from edge to edge.
    A later edge is a lag and reads negative.
    """
    reference_edges = _rising(reference_edges, "reference edges")
    edges = _rising(edges, "edges")
    if not frequency > 0:
        raise MeasureError("frequency must be positive")
    index = np.clip(np.searchsorted(edges, reference_edges), 1, edges.size - 1)
    nearer = np.where(np.abs(edges[index - 1] - reference_edges) < np.abs(edges[index] - reference_edges),
                      index - 1, index)
    delay = edges[nearer] - reference_edges
    kept = np.abs(delay) * frequency < 0.25
    if kept.sum() < 2 or np.any(np.abs(np.diff(delay[kept])) * frequency > 0.1):
        raise MeasureError("edges do not follow the reference")
    return reference_edges[kept], -2 * np.pi * frequency * delay[kept]


def kick_phases(reference_edges, kicks):
    """Phase of the reference's cycle at each kick, zero at a rising edge."""
    reference_edges = _rising(reference_edges, "reference edges")
    kicks = _rising(kicks, "kick times", least=1)
    index = np.searchsorted(reference_edges, kicks, side="right") - 1
    if index[0] < 0 or index[-1] >= reference_edges.size - 1:
        raise MeasureError("a kick lies outside the reference's edges")
    start, stop = reference_edges[index], reference_edges[index + 1]
    return 2 * np.pi * (kicks - start) / (stop - start)


def kick_steps(times, shifts, kicks, window, end):
    """Phase left by each kick, against the run's own extrapolated phase.

    A line is fitted to the shift over the window before each kick and
    over the window before the next kick (or end, after the last). The
    step is the later line less the earlier, both taken at the kick, so a
    slow drift left by earlier kicks drops out.
    """
    times = _rising(times, "edge times")
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != times.shape or not np.all(np.isfinite(shifts)):
        raise MeasureError("one finite shift is needed at every edge time")
    kicks = _rising(kicks, "kick times", least=1)
    bounds = np.append(kicks, end)
    if np.any(np.diff(bounds) <= window):
        raise MeasureError("kicks must lie more than the window apart and before the end")
    lines = []
    for bound in bounds:
        inside = (times >= bound - window) & (times < bound)
        if inside.sum() < 3:
            raise MeasureError(f"fewer than three edges in the {window:.3g} s before {bound:.4g} s")
        lines.append(np.polyfit(times[inside] - bound, shifts[inside], 1))
    return np.array([np.polyval(after, kick - bound) - np.polyval(before, 0.0)
                     for kick, bound, before, after in zip(kicks, bounds[1:], lines[:-1], lines[1:])])


def isf(steps, charge, q_max):
    """Gamma at each kick: the phase it left, times q_max over its charge."""
    steps = np.asarray(steps, dtype=float)
    if not (charge != 0 and q_max > 0) or not np.all(np.isfinite(steps)):
        raise MeasureError("need finite phase steps, a nonzero charge and a positive q_max")
    return steps * q_max / charge


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series [a0, a1, b1, a2, b2, ...] of a periodic function from samples."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or not np.all(np.isfinite(phases)) \
            or not np.all(np.isfinite(values)):
        raise MeasureError("phases and values must be equal finite 1-d arrays")
    if phases.size < 2 * harmonics + 3:
        raise MeasureError(f"{phases.size} samples cannot fit {harmonics} harmonics with a check")
    if np.ptp(np.unique(np.round(np.mod(phases, 2 * np.pi), 6))) < np.pi:
        raise MeasureError("samples cover less than half a cycle")
    return np.linalg.lstsq(_basis(phases, harmonics), values, rcond=None)[0]


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or coefficients.size % 2 != 1:
        raise MeasureError("a Fourier series needs a0 and pairs of coefficients")
    phases = np.asarray(phases, dtype=float)
    return _basis(phases.ravel(), coefficients.size // 2) @ coefficients


def fourier_rms(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


def _densities(low, high, count, offsets):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if high.shape != (count,) or low.shape != (count, offsets.size):
        raise MeasureError("need a density at each phase near the harmonics, and at each phase and offset")
    for density in (low, high):
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasureError("a noise density is negative or not finite")
    return low, high


def _alpha(density, peak):
    return np.sqrt(np.divide(density, peak, out=np.zeros_like(density), where=peak > 0))


def ssb_phase_noise(offsets, gamma, low, high, q_max):
    """Single-sideband phase noise L (1/Hz) of one cyclostationary current source.

    gamma is the ISF at equally spaced phases of one cycle. low is the
    source's density (A^2/Hz) at each phase and offset, which reaches the
    phase through the dc value c0 of Gamma_eff = Gamma alpha. high is its
    density at each phase near the carrier and its harmonics, which reaches
    it through the other Fourier terms of Gamma_eff. With one white density
    for both the sum is Gamma_eff_rms^2 i_n^2 / (2 q_max^2 dw^2).
    """
    offsets = np.asarray(offsets, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets <= 0) or not np.all(np.isfinite(offsets)):
        raise MeasureError("offsets must be positive finite frequencies")
    if gamma.ndim != 1 or gamma.size < 4 or not np.all(np.isfinite(gamma)) or not q_max > 0:
        raise MeasureError("need a finite ISF at four or more phases and a positive q_max")
    low, high = _densities(low, high, gamma.size, offsets)
    delta_omega = 2 * np.pi * offsets

    low_peak = low.max(axis=0)
    c0 = 2 * np.mean(gamma[:, None] * _alpha(low, low_peak), axis=0)
    baseband = c0 ** 2 * low_peak / (8 * q_max ** 2 * delta_omega ** 2)

    high_peak = high.max()
    gamma_eff = gamma * _alpha(high, high_peak)
    harmonics = np.mean(gamma_eff ** 2) - np.mean(gamma_eff) ** 2
    return baseband + harmonics * high_peak / (2 * q_max ** 2 * delta_omega ** 2)


def fm_phase_noise(offsets, frequency_density):
    """L (1/Hz) from a slow frequency noise density (Hz^2/Hz): S_f / (2 df^2)."""
    offsets = np.asarray(offsets, dtype=float)
    frequency_density = np.asarray(frequency_density, dtype=float)
    if offsets.shape != frequency_density.shape or np.any(offsets <= 0) \
            or not np.all(np.isfinite(frequency_density)) or np.any(frequency_density < 0):
        raise MeasureError("need a non-negative frequency noise density at each positive offset")
    return frequency_density / (2 * offsets ** 2)


def leeson(offsets, carrier, quality, power, temperature):
    """Leeson's L (1/Hz) in the 1/f^2 region, with the tank's own loss as the only noise (F = 1)."""
    offsets = np.asarray(offsets, dtype=float)
    if not (carrier > 0 and quality > 0 and power > 0) or np.any(offsets <= 0):
        raise MeasureError("carrier, quality, power and offsets must be positive")
    thermal = BOLTZMANN * (temperature + CELSIUS)
    return 2 * thermal / power * (carrier / (2 * quality * offsets)) ** 2


def dbc(value):
    value = np.asarray(value, dtype=float)
    if np.any(value <= 0) or not np.all(np.isfinite(value)):
        raise MeasureError("phase noise must be positive and finite")
    return 10 * np.log10(value)


def read_noise(path):
    """Frequencies and named rows of an ngspice wrdata file of a noise plot.

    Each row keeps its name from the file's header; the scale repeated as a
    vector is dropped.
    """
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, ndmin=2, skiprows=1)
    if len(names) < 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape} values under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    rows = {name: data[:, k] for k, name in enumerate(names[1:], start=1) if name != names[0]}
    return _rising(data[:, 0], "noise frequencies"), rows


def device_noise(rows):
    """Output noise density (unit^2/Hz) of each device as (total, flicker).

    ngspice gives each device's contribution as a root density named
    onoise.<device> or onoise_<device>, and its parts under the same name
    with a component suffix. A device without a flicker part gets zero.
    """
    found = {}
    for name, row in rows.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or len(name) < 8:
            continue
        if np.any(row < 0):
            raise MeasureError(f"negative noise in {name}")
        found[name[7:]] = row
    totals = {}
    for key, row in found.items():
        for separator in "._":
            device, _, component = key.rpartition(separator)
            if component in COMPONENTS and device in found:
                break
        else:
            totals[key] = row
    if not totals:
        raise MeasureError("the noise plot names no device")
    result = {}
    for device, row in totals.items():
        flicker = found.get(f"{device}.{FLICKER}", found.get(f"{device}_{FLICKER}"))
        flicker = np.zeros_like(row) if flicker is None else flicker
        result[device] = (row ** 2, flicker ** 2)
    return result
