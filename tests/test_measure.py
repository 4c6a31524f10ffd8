import numpy as np
import pytest

from tacsyn import measure


def square(frequency, duty=0.5, delay=0.0, stop=20e-9, step=1e-12, high=1.8):
    t = np.arange(0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, high, 0.0)


def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.25], rel=1e-6, abs=0)
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.75], rel=1e-6, abs=0)
    assert measure.crossings(t, v, 0.5, "both") == pytest.approx([0.25, 2.75], rel=1e-6, abs=0)


def test_frequency_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 4.0e9 * t)
    assert measure.frequency(t, v, 0.0) == pytest.approx(4.0e9, rel=1e-4, abs=0)
    assert measure.frequency(t, v, 0.0, last=8) == pytest.approx(4.0e9, rel=1e-4, abs=0)


def test_duty_tells_high_from_low():
    t, v = square(1e9, duty=0.3)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=2e-3)


def test_phase_errors_sign_follows_the_lagging_clock():
    ref = np.arange(10) * 8e-9
    assert measure.phase_errors(ref, ref + 200e-12) == pytest.approx(np.full(10, 200e-12), rel=1e-6, abs=0)
    assert measure.phase_errors(ref, ref - 150e-12) == pytest.approx(np.full(10, -150e-12), rel=1e-6, abs=0)


def test_worst_abs_keeps_sign_in_either_order():
    assert measure.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst_abs([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst_abs([-1.0, 3.0]) == 3.0
    assert measure.worst_abs([3.0, -1.0]) == 3.0


def test_cycles_between_counts_a_divide_by_32():
    fast = np.arange(0, 1000) * 0.25e-9 + 0.1e-9
    slow = np.arange(0, 30) * 8e-9 + 0.2e-9
    assert set(measure.cycles_between(fast, slow)) == {32}
    slow16 = np.arange(0, 60) * 4e-9 + 0.2e-9
    assert set(measure.cycles_between(fast, slow16)) == {16}


def test_mean_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 10e-3, 20e-3)
    assert measure.mean_power(t, current, 1.8) == pytest.approx(1.8 * 15e-3, rel=1e-2, abs=0)
    assert measure.mean_power(t, current, 1.8, 6e-9, 10e-9) == pytest.approx(36e-3, rel=1e-6, abs=0)


@pytest.mark.parametrize("call", [
    lambda: measure.crossings([0, 1], [0, 1, 2], 0.5),
    lambda: measure.crossings([0, 0], [0, 1], 0.5),
    lambda: measure.crossings([0, 1], [0, np.nan], 0.5),
    lambda: measure.crossings([0, 1], [0, 1], 0.5, "up"),
    lambda: measure.frequency([0, 1, 2], [0, 1, 0], 0.5),
    lambda: measure.duty([0, 1], [0, 1], 0.5),
    lambda: measure.worst_abs([]),
    lambda: measure.phase_errors([], [1.0]),
    lambda: measure.cycles_between([0.5], [0.0, 1.0]),
    lambda: measure.mean_power([0, 1], [1, 1], 1.8, 0.5, 2.0),
    lambda: measure.periods([1.0]),
])
def test_garbled_input_fails(call):
    with pytest.raises(measure.MeasureError):
        call()


def test_farthest_in_either_order():
    assert measure.farthest([32, 31, 33, 35], 32) == 35
    assert measure.farthest([35, 33, 31, 32], 32) == 35
    assert measure.farthest([32, 29, 34], 32) == 29
    assert measure.farthest([34, 29, 32], 32) == 29
    with pytest.raises(measure.MeasureError):
        measure.farthest([], 32)


def test_correction_sign_follows_error_and_slope():
    t = np.linspace(0, 20e-9, 2001)
    rising = np.where(t < 5e-9, 0.9, 0.9 + 0.01 * (t - 5e-9) / 1e-9)
    falling = 1.8 - rising
    assert measure.correction_sign(t, rising, 5e-9, 200e-12, 8e-9) == 1
    assert measure.correction_sign(t, falling, 5e-9, 200e-12, 8e-9) == -1
    assert measure.correction_sign(t, rising, 5e-9, -200e-12, 8e-9) == -1
    assert measure.correction_sign(t, falling, 5e-9, -200e-12, 8e-9) == 1
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(t, np.full_like(t, 0.9), 5e-9, 200e-12, 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(t, rising, 15e-9, 200e-12, 8e-9)


def test_correction_sign_sees_through_fast_ripple():
    t = np.linspace(0, 20e-9, 200001)
    ripple = 0.03 * np.sin(2 * np.pi * 8e9 * t)
    step = np.where(t < 5e-9, 0.9, 0.91)
    assert measure.correction_sign(t, step + ripple, 5e-9, 200e-12, 8e-9) == 1
    assert measure.correction_sign(t, step - ripple, 5e-9, -200e-12, 8e-9) == -1


def test_ripple_above_keeps_the_fast_tone_only():
    t = np.arange(0, 60e-9, 1e-12)
    slow = 0.3 * np.sin(2 * np.pi * 50e6 * t)
    fast = 0.005 * np.sin(2 * np.pi * 8e9 * t)
    assert measure.ripple_above(t, 0.9 + slow + fast, 1e9, 15e-9, 45e-9) == pytest.approx(0.010, rel=0.05, abs=0)
    assert measure.ripple_above(t, 0.9 + slow, 1e9, 15e-9, 45e-9) < 1e-3
    assert measure.ripple_above(t, 0.9 + 2 * fast, 1e9, 15e-9, 45e-9) == pytest.approx(0.020, rel=0.05, abs=0)


def test_ripple_above_refuses_a_short_window():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.ripple_above(t, np.zeros_like(t), 1e9, 1e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.ripple_above(t, np.zeros_like(t), 1e9, 1e-9, 9e-9)



def test_largest_step_near_reads_each_span_in_either_order():
    t = np.r_[np.arange(0, 10, 1.0), np.arange(10, 20, 0.1), np.arange(20, 30, 1.0)]
    assert measure.largest_step_near(t, [15], 1) == pytest.approx(0.1, rel=1e-6, abs=0)
    assert measure.largest_step_near(t, [15, 25], 1) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert measure.largest_step_near(t, [25, 15], 1) == pytest.approx(1.0, rel=1e-6, abs=0)
    # a span that reaches the coarse steps at either end
    assert measure.largest_step_near(t, [10.05], 0.01) == pytest.approx(0.1, rel=1e-6, abs=0)
    assert measure.largest_step_near(t, [9.95], 0.01) == pytest.approx(1.0, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.largest_step_near(t, [], 1)
    with pytest.raises(measure.MeasureError):
        measure.largest_step_near(t[::-1], [15], 1)


def test_largest_step_after_reads_only_the_late_steps():
    t = np.r_[np.arange(2000) * 5e-12, 10e-9 + np.arange(1600) * 1.25e-12]
    assert measure.largest_step_after(t, 10e-9) == pytest.approx(1.25e-12, rel=1e-6, abs=0)
    assert measure.largest_step_after(t, 9e-9) == pytest.approx(5e-12, rel=1e-6, abs=0)
    gapped = np.r_[t[:-200], t[-150:]]
    assert measure.largest_step_after(gapped, 10e-9) == pytest.approx(51 * 1.25e-12, rel=1e-6, abs=0)


def test_largest_step_after_refuses_a_garbled_or_short_time_base():
    with pytest.raises(measure.MeasureError):
        measure.largest_step_after([0.0, 2e-12, 1e-12], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_step_after([0.0, 1e-12, np.nan], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_step_after([0.0, 1e-12, 2e-12], 2e-12)
