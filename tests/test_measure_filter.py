import numpy as np
import pytest

from tacsyn.measure import MeasureError
from tacsyn.measure_filter import entry_time, fit_filter, settled_value


def admittance(freq, resistance, c1, c2):
    s = 2j * np.pi * freq
    return s * c2 + s * c1 / (1 + s * resistance * c1)


FREQ = np.logspace(4, 8, 41)


def test_fit_recovers_the_loop_filter():
    fitted = fit_filter(FREQ, admittance(FREQ, 11.8e3, 25e-12, 1.2e-12))
    assert fitted == pytest.approx((11.8e3, 25e-12, 1.2e-12), rel=1e-6, abs=0)


def test_fit_keeps_c1_and_c2_apart():
    # swapped sizes move the zero and pole, so the fit must follow them
    resistance, c1, c2 = fit_filter(FREQ, admittance(FREQ, 5e3, 2e-12, 20e-12))
    assert c1 == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert c2 == pytest.approx(20e-12, rel=1e-6, abs=0)
    assert resistance == pytest.approx(5e3, rel=1e-6, abs=0)


def test_fit_sees_a_doubled_resistor():
    resistance, _, _ = fit_filter(FREQ, admittance(FREQ, 23.6e3, 25e-12, 1.2e-12))
    assert resistance == pytest.approx(23.6e3, rel=1e-3, abs=0)


def test_fit_tolerance_admits_a_second_branch():
    # a further 0.1 pF behind 100 kohm misses one R-C branch by 4%
    s = 2j * np.pi * FREQ
    two = admittance(FREQ, 1.2e3, 1e-12, 0.05e-12) + s * 0.1e-12 / (1 + s * 100e3 * 0.1e-12)
    with pytest.raises(MeasureError):
        fit_filter(FREQ, two)
    resistance, c1, _ = fit_filter(FREQ, two, tolerance=0.1)
    assert 1.2e3 < resistance < 2.0e3
    assert 0.85e-12 < c1 < 1.1e-12


def test_fit_refuses_a_plain_capacitor():
    with pytest.raises(MeasureError):
        fit_filter(FREQ, 2j * np.pi * FREQ * 1e-12 + 1e-3)


def test_fit_refuses_missing_or_garbled_input():
    good = admittance(FREQ, 11.8e3, 25e-12, 1.2e-12)
    with pytest.raises(MeasureError):
        fit_filter(FREQ[:2], good[:2])
    with pytest.raises(MeasureError):
        fit_filter(FREQ, good[:-1])
    garbled = good.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        fit_filter(FREQ, garbled)


def test_settled_value_is_the_window_mean():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.9 + 0.4 * (1 - np.exp(-t / 20e-9))
    assert settled_value(t, v, 0.8e-6, 1e-6, 1e-4) == pytest.approx(1.3, abs=1e-6)
    assert settled_value(t, 1.8 - v, 0.8e-6, 1e-6, 1e-4) == pytest.approx(0.5, abs=1e-6)


def test_settled_value_refuses_a_moving_signal():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.9 + 0.4 * (1 - np.exp(-t / 500e-9))
    with pytest.raises(MeasureError):
        settled_value(t, v, 0.8e-6, 1e-6, 1e-4)


def test_settled_value_refuses_a_bad_window():
    t = np.linspace(0, 1e-6, 11)
    v = np.ones(11)
    with pytest.raises(MeasureError):
        settled_value(t, v, 0.5e-6, 2e-6, 1e-3)
    with pytest.raises(MeasureError):
        settled_value(t, v, 0.51e-6, 0.55e-6, 1e-3)


def test_entry_time_of_a_rising_and_a_falling_exponential():
    t = np.linspace(0, 1e-6, 100001)
    rise = 1 - np.exp(-t / 50e-9)
    expected = 50e-9 * np.log(10)
    assert entry_time(t, rise, 0.9, 1.1, 0, 1e-6) == pytest.approx(expected, rel=1e-3, abs=0)
    assert entry_time(t, 2 - rise, 0.9, 1.1, 0, 1e-6) == pytest.approx(expected, rel=1e-3, abs=0)


def test_entry_time_counts_from_start_and_takes_the_last_exit():
    t = np.linspace(0, 2e-6, 200001)
    ring = 1 + 0.5 * np.exp(-t / 200e-9) * np.cos(2 * np.pi * 10e6 * t)
    late = entry_time(t, ring, 0.95, 1.05, 0, 2e-6)
    assert 400e-9 < late < 200e-9 * np.log(10) + 100e-9
    assert np.abs(ring[t > late + 1e-9] - 1).max() <= 0.05
    assert entry_time(t, ring, 0.95, 1.05, 0.1e-6, 2e-6) == pytest.approx(late - 0.1e-6, rel=1e-6, abs=0)


def test_entry_time_is_zero_inside_and_refuses_outside():
    t = np.linspace(0, 1e-6, 101)
    assert entry_time(t, np.ones(101), 0.9, 1.1, 0, 1e-6) == 0.0
    with pytest.raises(MeasureError):
        entry_time(t, np.full(101, 2.0), 0.9, 1.1, 0, 1e-6)
    with pytest.raises(MeasureError):
        entry_time(t, np.linspace(0, 2, 101), 0.9, 1.1, 0, 1e-6)
    with pytest.raises(MeasureError):
        entry_time(t, np.ones(101), 1.1, 0.9, 0, 1e-6)
    with pytest.raises(MeasureError):
        entry_time(t[:1], np.ones(1), 0.9, 1.1, 0, 1e-6)
