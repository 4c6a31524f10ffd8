"""Figures of the divider path from simulated edges and sweeps."""

import numpy as np

from tacsyn import measure
from tacsyn.measure import MeasureError, cycles_between


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges must be a 1-d array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges must rise strictly")
    return edges


def division_counts(fast_edges, slow_edges):
    """Fast edges in each slow period, over the slow periods the fast edges span.

    Slow edges outside the span of the fast edges are dropped first, so a
    run that ends between two input edges still counts whole periods only.
    """
    fast = _edges(fast_edges, "fast")
    slow = _edges(slow_edges, "slow")
    if fast.size < 2:
        raise MeasureError("fewer than two fast edges")
    slow = slow[(slow >= fast[0]) & (slow <= fast[-1])]
    if slow.size < 2:
        raise MeasureError("fewer than two slow edges inside the fast edges")
    return cycles_between(fast, slow)


def divides(fast_edges, slow_edges, ratio, periods):
    """True when at least `periods` slow periods each hold exactly `ratio` fast edges.

    An output that does not toggle inside the input edges does not divide.
    """
    if ratio < 1 or periods < 1:
        raise MeasureError("ratio and periods must be positive")
    fast = _edges(fast_edges, "fast")
    slow = _edges(slow_edges, "slow")
    if fast.size < 2:
        raise MeasureError("fewer than two fast edges")
    if np.count_nonzero((slow >= fast[0]) & (slow <= fast[-1])) < 2:
        return False
    counts = division_counts(fast, slow)
    return bool(counts.size >= periods and np.all(counts == ratio))


def passing_range(frequencies, passed, inside):
    """Lowest and highest frequency of the unbroken passing run that holds `inside`.

    frequencies must rise strictly and include `inside`; a failure at
    `inside` raises, because then there is no range to report.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    passed = np.asarray(passed)
    if frequencies.ndim != 1 or frequencies.size == 0 or passed.shape != frequencies.shape:
        raise MeasureError("frequencies and results must be equal 1-d arrays")
    if passed.dtype != bool:
        raise MeasureError("results must be booleans")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise strictly")
    where = np.nonzero(np.isclose(frequencies, inside, rtol=0, atol=1e-9 * abs(inside)))[0]
    if where.size != 1:
        raise MeasureError(f"{inside} is not one of the swept frequencies")
    centre = int(where[0])
    if not passed[centre]:
        raise MeasureError(f"fails at {inside}")
    low = centre
    while low > 0 and passed[low - 1]:
        low -= 1
    high = centre
    while high < frequencies.size - 1 and passed[high + 1]:
        high += 1
    return float(frequencies[low]), float(frequencies[high])


def input_capacitance(frequency, current, voltage):
    """Capacitance seen by a source from one complex small-signal current and voltage.

    The current is the one flowing into the node. A port that does not
    look capacitive at that frequency raises.
    """
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasureError("frequency must be positive")
    current = complex(current)
    voltage = complex(voltage)
    if voltage == 0 or not (np.isfinite(current.real) and np.isfinite(current.imag)):
        raise MeasureError("need a finite current and a non-zero voltage")
    admittance = current / voltage
    if admittance.imag <= 0:
        raise MeasureError("the port is not capacitive")
    return admittance.imag / (2 * np.pi * frequency)


class FrequencySweep:
    """Pass or fail of a divider at each input frequency, with bisection at each edge.

    trial(ghz) returns (passed, waveform) for one frequency; each frequency
    is simulated once.
    """

    def __init__(self, trial, resolution_ghz):
        self.trial = trial
        self.resolution = resolution_ghz
        self.results = {}
        self.waves = {}

    def test(self, ghz):
        ghz = round(float(ghz), 4)
        if ghz not in self.results:
            passed, wave = self.trial(ghz)
            self.results[ghz] = bool(passed)
            self.waves[ghz] = wave
        return self.results[ghz]

    def edge(self, inside, outside):
        while abs(outside - inside) > self.resolution * 1.01:
            middle = round((inside + outside) / 2 / self.resolution) * self.resolution
            if middle in (inside, outside):
                break
            if self.test(middle):
                inside = middle
            else:
                outside = middle

    def walk(self, grid, start, step):
        """From start along the grid (step +1 upward, -1 downward) to the first failure."""
        grid = [round(float(f), 4) for f in grid]
        index = grid.index(round(float(start), 4))
        stop = len(grid) if step > 0 else -1
        for k in range(index + step, stop, step):
            if not self.test(grid[k]):
                self.edge(grid[k - step], grid[k])
                return

    def table(self):
        frequencies = sorted(self.results)
        return np.array(frequencies), np.array([self.results[f] for f in frequencies])


def cycle_swings(t, v, level):
    """Peak-to-peak swing of v in each whole period between rising crossings of level.

    A run with fewer than two whole periods raises, so a clock that does
    not toggle never reads as a swing.
    """
    t, v = measure._checked(t, v)
    rises = measure.crossings(t, v, level, "rise")
    if rises.size < 3:
        raise MeasureError("fewer than two whole periods")
    swings = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = v[(t >= start) & (t <= stop)]
        if inside.size < 2:
            raise MeasureError("a period holds fewer than two points")
        swings.append(inside.max() - inside.min())
    return np.array(swings)
