import numpy as np
import pytest

from tacsyn.measure import MeasureError
from tacsyn import measure_divider
from tacsyn.measure_divider import divides, division_counts, input_capacitance, passing_range


def edges(period, count, start=0.0):
    return start + period * np.arange(count)


def test_counts_of_an_exact_divide_by_32():
    fast = edges(0.25e-9, 400, 0.1e-9)
    slow = edges(8e-9, 13, 0.3e-9)
    counts = division_counts(fast, slow)
    assert counts.tolist() == [32] * 12


def test_slow_edges_outside_the_input_are_dropped():
    fast = edges(1.0, 20, 5.0)
    slow = edges(2.0, 20, 0.5)
    assert division_counts(fast, slow).tolist() == [2] * 8


def test_divide_by_2_and_a_wrong_ratio():
    fast = edges(1.0, 60)
    assert divides(fast, edges(2.0, 25, 0.5), 2, 20)
    assert not divides(fast, edges(4.0, 14, 0.5), 2, 10)
    assert not divides(fast, edges(1.0, 50, 0.5), 2, 10)


def test_one_missing_output_edge_fails():
    fast = edges(1.0, 60)
    slow = np.delete(edges(2.0, 25, 0.5), 12)
    assert not divides(fast, slow, 2, 10)


def test_too_few_periods_or_a_stuck_output_fail():
    fast = edges(1.0, 60)
    assert not divides(fast, edges(2.0, 5, 0.5), 2, 10)
    assert not divides(fast, np.array([100.0]), 2, 1)


def test_garbled_edges_raise():
    with pytest.raises(MeasureError):
        division_counts([3.0, 2.0, 4.0], [1.0, 5.0])
    with pytest.raises(MeasureError):
        division_counts([1.0, np.nan, 3.0], [1.0, 3.0])
    with pytest.raises(MeasureError):
        division_counts([], [1.0, 2.0])
    with pytest.raises(MeasureError):
        divides(edges(1.0, 10), edges(2.0, 4), 0, 1)


def test_passing_range_around_the_centre():
    freqs = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    passed = [False, True, True, True, True, False, True]
    assert passing_range(freqs, np.array(passed), 4.0) == (2.0, 5.0)
    assert passing_range(freqs, np.array(passed[::-1]), 4.0) == (3.0, 6.0)


def test_passing_range_to_the_sweep_ends():
    freqs = [1.0, 2.0, 3.0]
    assert passing_range(freqs, np.array([True, True, True]), 2.0) == (1.0, 3.0)


def test_passing_range_refuses_bad_sweeps():
    with pytest.raises(MeasureError):
        passing_range([1.0, 2.0, 3.0], np.array([True, False, True]), 2.0)
    with pytest.raises(MeasureError):
        passing_range([1.0, 2.0, 3.0], np.array([True, True, True]), 2.5)
    with pytest.raises(MeasureError):
        passing_range([2.0, 1.0, 3.0], np.array([True, True, True]), 2.0)
    with pytest.raises(MeasureError):
        passing_range([1.0, 2.0], np.array([1, 1]), 2.0)


def test_capacitance_of_a_known_capacitor():
    frequency = 4e9
    capacitance = 20e-15
    voltage = 0.5 + 0.2j
    current = 2j * np.pi * frequency * capacitance * voltage
    assert input_capacitance(frequency, current, voltage) == pytest.approx(capacitance, rel=1e-9, abs=0)
    lossy = current + voltage / 500.0
    assert input_capacitance(frequency, lossy, voltage) == pytest.approx(capacitance, rel=1e-9, abs=0)


def test_inductive_or_empty_port_raises():
    with pytest.raises(MeasureError):
        input_capacitance(4e9, -1e-4j, 1.0)
    with pytest.raises(MeasureError):
        input_capacitance(4e9, 1e-4j, 0.0)
    with pytest.raises(MeasureError):
        input_capacitance(0.0, 1e-4j, 1.0)


def test_frequency_sweep_finds_both_edges():
    trials = []

    def trial(ghz):
        trials.append(ghz)
        return 1.2 <= ghz <= 5.23, None

    grid = [0.5 * k for k in range(1, 25)]
    sweep = measure_divider.FrequencySweep(trial, 0.05)
    assert sweep.test(4.0)
    sweep.walk(grid, 4.0, +1)
    sweep.walk(grid, 4.0, -1)
    frequencies, passed = sweep.table()
    low, high = measure_divider.passing_range(frequencies, passed, 4.0)
    assert high == pytest.approx(5.2, rel=1e-6, abs=0)
    assert low == pytest.approx(1.2, rel=1e-6, abs=0)
    assert len(trials) == len(set(trials))


def test_frequency_sweep_refuses_a_start_off_the_grid():
    sweep = measure_divider.FrequencySweep(lambda ghz: (True, None), 0.05)
    with pytest.raises(ValueError):
        sweep.walk([1.0, 2.0], 1.5, +1)


def clock_with_a_short_cycle(short):
    t = np.linspace(-0.1, 10.05, 20301)
    amplitude = np.where((t >= short) & (t < short + 1), 0.45, 0.9)
    return t, 0.9 + amplitude * np.sin(2 * np.pi * t)


def test_cycle_swings_find_the_short_cycle_wherever_it_is():
    for short in (0, 4, 9):
        t, v = clock_with_a_short_cycle(short)
        swings = measure_divider.cycle_swings(t, v, 0.9)
        assert swings.size == 10
        assert swings[short] == pytest.approx(0.9, abs=0.01)
        assert np.delete(swings, short) == pytest.approx(1.8, abs=0.01)


def test_cycle_swings_of_a_stuck_or_garbled_clock_raise():
    t = np.linspace(0.0, 10.0, 1001)
    with pytest.raises(MeasureError):
        measure_divider.cycle_swings(t, np.full_like(t, 0.2), 0.9)
    with pytest.raises(MeasureError):
        measure_divider.cycle_swings(t[::-1], np.sin(t), 0.0)
    with pytest.raises(MeasureError):
        measure_divider.cycle_swings(t, np.sin(t)[:-1], 0.0)
