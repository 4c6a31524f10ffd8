import numpy as np
import pytest

from tacsyn import measure_loop
from tacsyn.measure import MeasureError

# falling with the code, 50 MHz a step
BANDS = {band: 4.4e9 - 50e6 * band for band in range(16)}


def counted(table):
    visited = []

    def frequency(band):
        visited.append(band)
        return table[band]

    return frequency, visited


def test_band_search_ends_beside_the_target_in_few_runs():
    frequency, visited = counted(BANDS)
    found = measure_loop.band_search(frequency, 16, 4.0e9 + 10e6)
    assert len(visited) <= 6 and len(set(visited)) == len(visited)
    assert {7, 8} <= set(found)
    assert measure_loop.nearest_band(found, 4.0e9 + 10e6) == 8
    assert measure_loop.nearest_band(found, 4.0e9 + 40e6) == 7


def test_band_search_at_either_end_of_the_range():
    frequency, _ = counted(BANDS)
    assert measure_loop.nearest_band(measure_loop.band_search(frequency, 16, 5e9), 5e9) == 0
    frequency, _ = counted(BANDS)
    assert measure_loop.nearest_band(measure_loop.band_search(frequency, 16, 3e9), 3e9) == 15


def test_band_search_refuses_a_rising_or_garbled_band():
    rising = {band: 3.6e9 + 50e6 * band for band in range(16)}
    frequency, _ = counted(rising)
    with pytest.raises(MeasureError):
        measure_loop.band_search(frequency, 16, 4.0e9)
    garbled = dict(BANDS)
    garbled[7] = float("nan")
    frequency, _ = counted(garbled)
    with pytest.raises(MeasureError):
        measure_loop.band_search(frequency, 16, 4.0e9)


def test_nearest_band_in_both_orders():
    assert measure_loop.nearest_band({3: 4.01e9, 4: 3.98e9}, 4.0e9) == 3
    assert measure_loop.nearest_band({3: 4.03e9, 4: 3.99e9}, 4.0e9) == 4
    with pytest.raises(MeasureError):
        measure_loop.nearest_band({}, 4.0e9)


def test_edges_after_move_keep_the_share_already_run():
    edges = measure_loop.edges_after_move([0.0, 8e-9, 16e-9], 20e-9, 8e-9, 10e-9, 2)
    assert edges == pytest.approx([25e-9, 35e-9], rel=1e-6, abs=0)
    # a faster clock after the move reaches its edges sooner
    faster = measure_loop.edges_after_move([0.0, 8e-9, 16e-9], 20e-9, 8e-9, 4e-9, 2)
    assert faster == pytest.approx([22e-9, 26e-9], rel=1e-6, abs=0)


def test_edges_after_move_refuse_a_missing_edge():
    with pytest.raises(MeasureError):
        measure_loop.edges_after_move([30e-9], 20e-9, 8e-9, 8e-9, 2)
    with pytest.raises(MeasureError):
        measure_loop.edges_after_move([0.0, 8e-9], 20e-9, 8e-9, 8e-9, 2)
    with pytest.raises(MeasureError):
        measure_loop.edges_after_move([], 20e-9, 8e-9, 8e-9, 2)


def square(t, first, period):
    return np.where(((t - first) % period) < period / 2, 1.0, 0.0)


def test_pin_lag_is_positive_for_a_late_fb():
    t = np.arange(0.0, 60e-9, 1e-12)
    ref = square(t, 4e-9, 8e-9)
    fb = square(t, 4e-9 + 30e-12, 8e-9)
    assert measure_loop.pin_lag(t, ref, fb, 0.5, 10e-9, 8e-9, 3) == pytest.approx(30e-12, abs=2e-12)
    assert measure_loop.pin_lag(t, fb, ref, 0.5, 10e-9, 8e-9, 3) == pytest.approx(-30e-12, abs=2e-12)


def test_pin_lag_refuses_a_wrong_count_or_a_silent_fb():
    t = np.arange(0.0, 60e-9, 1e-12)
    ref = square(t, 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        measure_loop.pin_lag(t, ref, ref, 0.5, 10e-9, 8e-9, 7)
    with pytest.raises(MeasureError):
        measure_loop.pin_lag(t, ref, np.zeros_like(t), 0.5, 10e-9, 8e-9, 3)


def test_zero_charge_lag_between_two_runs():
    assert measure_loop.zero_charge_lag([0.0, 10e-12], [-1e-15, 3e-15]) == pytest.approx(2.5e-12, rel=1e-6, abs=0)
    assert measure_loop.zero_charge_lag([10e-12, 0.0], [3e-15, -1e-15]) == pytest.approx(2.5e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure_loop.zero_charge_lag([0.0, 10e-12], [3e-15, -1e-15])
    with pytest.raises(MeasureError):
        measure_loop.zero_charge_lag([0.0, 10e-12], [3e-15, float("nan")])
