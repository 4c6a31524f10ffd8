import numpy as np
import pytest

from tacsyn.measure import MeasureError
from tacsyn.measure_model import (final_error, gain_count, overshoot, settling_time,
                                  trim_code)

STEP = 200e-12
TIMES = np.arange(400) * 8e-9


def test_settling_of_an_exponential_in_either_sense():
    tau = 100e-9
    decay = STEP * np.exp(-TIMES / tau)
    assert settling_time(TIMES, decay, STEP, 0.0) == pytest.approx(tau * np.log(10), rel=0.01)
    assert settling_time(TIMES, -decay, -STEP, 0.0) == pytest.approx(tau * np.log(10), rel=0.01)


def test_settling_about_a_static_error():
    tau = 100e-9
    offset = 8e-12
    errors = offset + (STEP - offset) * np.exp(-TIMES / tau)
    expected = tau * np.log((STEP - offset) / (0.1 * STEP))
    assert settling_time(TIMES, errors, STEP, offset) == pytest.approx(expected, rel=0.01)
    # taken about zero instead, it would settle later
    assert settling_time(TIMES, errors, STEP, 0.0) > expected * 1.1


def test_settling_counts_from_the_first_edge_and_takes_the_last_exit():
    errors = np.zeros(10)
    errors[:2] = STEP
    errors[5] = -0.5 * STEP
    times = 1e-6 + np.arange(10) * 8e-9
    # exits at 5.8 edges: 0.5 step falls to 0.1 step over 0.8 of an edge
    assert settling_time(times, errors, STEP, 0.0) == pytest.approx(5.8 * 8e-9)


def test_settling_refuses_an_unsettled_or_garbled_response():
    with pytest.raises(MeasureError):
        settling_time(TIMES, np.full(TIMES.size, STEP), STEP, 0.0)
    with pytest.raises(MeasureError):
        settling_time(TIMES, np.zeros(TIMES.size - 1), STEP, 0.0)
    garbled = np.zeros(TIMES.size)
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        settling_time(TIMES, garbled, STEP, 0.0)
    with pytest.raises(MeasureError):
        settling_time(TIMES, np.zeros(TIMES.size), 0.0, 0.0)


def test_overshoot_is_the_largest_swing_past_final():
    first_larger = np.array([STEP, 0.2 * STEP, -0.3 * STEP, 0.1 * STEP, -0.1 * STEP, 0.0])
    second_larger = np.array([STEP, 0.2 * STEP, -0.1 * STEP, 0.1 * STEP, -0.3 * STEP, 0.0])
    assert overshoot(first_larger, STEP, 0.0) == pytest.approx(0.3)
    assert overshoot(second_larger, STEP, 0.0) == pytest.approx(0.3)
    assert overshoot(-first_larger, -STEP, 0.0) == pytest.approx(0.3)


def test_overshoot_sees_only_the_far_side():
    # a response that never crosses final has none, whatever its size
    assert overshoot(STEP * np.exp(-np.arange(50) / 5), STEP, 0.0) == 0.0
    # about a static error of 10 ps, a dip to -20 ps is 30 ps past it
    errors = np.array([STEP, 50e-12, -20e-12, 10e-12])
    assert overshoot(errors, STEP, 10e-12) == pytest.approx(0.15)


def test_overshoot_refuses_garbled_input():
    with pytest.raises(MeasureError):
        overshoot(np.array([STEP, np.inf]), STEP, 0.0)
    with pytest.raises(MeasureError):
        overshoot(np.array([STEP]), STEP, 0.0)
    with pytest.raises(MeasureError):
        overshoot(np.array([STEP, 0.0]), np.nan, 0.0)


def test_final_error_is_the_mean_of_the_last_edges():
    errors = np.concatenate([np.full(20, 100e-12), np.full(16, 4e-12)])
    assert final_error(errors) == pytest.approx(4e-12)
    assert final_error(errors, last=32) == pytest.approx((16 * 4 + 16 * 100) / 32 * 1e-12)
    with pytest.raises(MeasureError):
        final_error(errors[:10])


def test_gain_count_of_the_plan():
    # 175 MHz/V over a 0.738 V swing at 125 MHz: 33 counts
    swing = 175e6 * 0.738
    assert gain_count(4.0e9 + swing / 2, 4.0e9 - swing / 2, 125e6) == 33
    assert gain_count(4.0e9 + swing, 4.0e9 - swing, 125e6) == 66
    # the window scales with the reference period
    assert gain_count(4.0e9 + swing / 2, 4.0e9 - swing / 2, 250e6) == 17
    with pytest.raises(MeasureError):
        gain_count(4.0e9, 4.0e9, 0.0)


def test_trim_code_rounds_and_clamps():
    assert trim_code(1056, 33) == 32
    assert trim_code(1056, 32) == 33
    assert trim_code(1056, 34) == 31
    assert trim_code(1056, 3) == 63
    assert trim_code(1056, 5000) == 1
    assert trim_code(100, 8) == 13
    with pytest.raises(MeasureError):
        trim_code(1056, 0)
    with pytest.raises(MeasureError):
        trim_code(1056, -33)
