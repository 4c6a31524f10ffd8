import numpy as np
import pytest

from tacsyn import measure, measure_startup
from tacsyn.measure import MeasureError

PERIOD = 0.25e-9


def divided(fast, counts, offset=0.1e-9):
    """Slow edges that each span the given number of fast cycles."""
    index = np.concatenate([[0], np.cumsum(counts)])
    return fast[index] - offset


def test_first_counted_run_finds_the_first_good_cycle():
    fast = np.arange(2000) * PERIOD + 1e-9
    slow = divided(fast, [7, 40, 31] + [32] * 20)
    # cycles 0 to 2 are wrong, so the run opens on slow edge 3
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[3])


def test_first_counted_run_rejects_a_cycle_of_33_or_16():
    fast = np.arange(2000) * PERIOD + 1e-9
    slow = divided(fast, [32] * 10 + [33] + [32] * 16)
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[11])
    slow = divided(fast, [32] * 15 + [16, 16] + [32] * 16)
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[17])
    slow = divided(fast, [16] * 60)
    with pytest.raises(MeasureError):
        measure_startup.first_counted_run(fast, slow, 32, 16)


def test_first_counted_run_ignores_slow_edges_before_the_oscillator():
    fast = np.arange(600) * PERIOD + 100e-9
    # a self-running divider toggles before the tank, then 16 good cycles
    early = np.arange(10) * 4e-9 + 50e-9
    slow = np.concatenate([early, divided(fast, [32] * 16, offset=-0.1e-9)])
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[10])
    with pytest.raises(MeasureError):
        measure_startup.first_counted_run(fast, slow, 32, 17)


def test_cycle_counts_ride_over_a_drifting_divider_delay():
    fast = np.arange(3000) * PERIOD + 1e-9
    index = np.arange(32, 2900, 32)
    # the divider's delay grows by 0.2 ns, and its edge passes a fast edge
    delay = np.linspace(-0.1e-9, 0.1e-9, index.size)
    slow = fast[index] + delay
    starts, counts = measure_startup.cycle_counts(fast, slow)
    assert counts == pytest.approx(32 + np.diff(delay) / PERIOD, abs=1e-6)
    assert starts == pytest.approx(slow[:-1])
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[0])


def test_cycle_counts_of_a_known_ratio():
    fast = np.arange(2000) * PERIOD
    slow = np.arange(1, 100) * 16 * PERIOD + 0.3 * PERIOD
    assert measure_startup.cycle_counts(fast, slow)[1] == pytest.approx(np.full(98, 16.0))
    slow = np.arange(1, 40) * 40 * PERIOD + 0.3 * PERIOD
    assert measure_startup.cycle_counts(fast, slow)[1] == pytest.approx(np.full(38, 40.0))


@pytest.mark.parametrize("fast, slow", [
    ([], [1.0, 2.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0]),
    ([0.0, np.nan], [0.0, 1.0]),
])
def test_first_counted_run_refuses_garbled_edges(fast, slow):
    with pytest.raises(MeasureError):
        measure_startup.first_counted_run(fast, slow, 32, 1)


def exponential(tau, final=0.9, start=30e-9, stop=1e-6):
    t = np.linspace(0, stop, 20001)
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_settling_time_of_an_exponential():
    # 1% of the final value is reached after ln(100) time constants
    t, v = exponential(50e-9)
    settle = measure_startup.settling_time(t, v, 30e-9, 0.9, 0.009)
    assert settle == pytest.approx(50e-9 * np.log(100), rel=0.01)
    t, v = exponential(100e-9)
    settle = measure_startup.settling_time(t, v, 30e-9, 0.9, 0.009)
    assert settle == pytest.approx(100e-9 * np.log(100), rel=0.01)


def test_settling_time_counts_an_overshoot_from_above_and_below():
    t = np.linspace(0, 1e-6, 20001)
    # 1% is left where 0.1 exp(-t / tau) = 0.01
    v = 1.0 + 0.1 * np.exp(-t / 80e-9)
    expected = 80e-9 * np.log(10)
    assert measure_startup.settling_time(t, v, 0.0, 1.0, 0.01) == pytest.approx(expected, rel=0.01)
    assert measure_startup.settling_time(t, 2.0 - v, 0.0, 1.0, 0.01) == pytest.approx(
        expected, rel=0.01)


def test_settling_time_takes_the_last_entry_of_a_ringing_wave():
    t = np.linspace(0, 1e-6, 20001)
    v = 1.0 + 0.1 * np.exp(-t / 80e-9) * np.cos(2 * np.pi * t / 40e-9)
    settle = measure_startup.settling_time(t, v, 0.0, 1.0, 0.01)
    assert 80e-9 * np.log(10) - 20e-9 < settle <= 80e-9 * np.log(10)
    assert abs(v[t >= settle][0] - 1.0) <= 0.0101


def test_settling_time_refuses_an_unsettled_or_garbled_run():
    t, v = exponential(400e-9)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t, v, 30e-9, 0.9, 0.009)
    t, v = exponential(50e-9)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t, v, 30e-9, 0.95, 0.009)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t, v, 30e-9, 0.9, 0.0)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t[:5], v, 0.0, 0.9, 0.009)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t, v, 2e-6, 0.9, 0.009)


def growing_tank(start=50e-9, amplitude=1.0, kick=2e-3):
    """A 4 GHz sine that swings kick until start and amplitude after it."""
    t = np.linspace(0.0, 100e-9, 200001)
    v = np.where(t < start, kick, amplitude) * np.sin(2 * np.pi * 4e9 * t)
    return t, v, measure.crossings(t, v, 0.0, "rise")


def test_swinging_edges_start_where_the_tank_swings():
    t, v, edges = growing_tank()
    kept = measure_startup.swinging_edges(t, v, edges, 0.1)
    assert 49.5e-9 < kept[0] < 50.3e-9
    assert kept[-1] == edges[-1]


def test_swinging_edges_follow_the_threshold():
    t, v, edges = growing_tank(amplitude=0.04, kick=0.002)
    # 0.08 V peak to peak passes a 0.06 V swing and not a 0.12 V one
    assert measure_startup.swinging_edges(t, v, edges, 0.06)[0] < 50.3e-9
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t, v, edges, 0.12)


def test_swinging_edges_refuse_bad_input():
    t, v, edges = growing_tank()
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t, v, edges, 0.0)
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t[::-1], v, edges, 0.1)
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t, v[:-1], edges, 0.1)
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t, v, edges[::-1], 0.1)
