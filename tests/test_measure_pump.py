import numpy as np
import pytest

from tacsyn.measure import MeasureError
from tacsyn import measure_pump


def pulse_train(rise, width, period=8e-9, count=4, stop=34e-9, step=1e-12):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for k in range(count):
        start = rise + k * period
        v[(t >= start) & (t < start + width)] = 1.8
    return t, v


def test_pulses_find_rise_and_fall():
    t, v = pulse_train(1e-9, 150e-12)
    found = measure_pump.pulses(t, v, 0.9)
    assert found.shape == (4, 2)
    assert found[:, 1] - found[:, 0] == pytest.approx(np.full(4, 150e-12), abs=2e-12)
    assert found[0, 0] == pytest.approx(1e-9, abs=2e-12)


def test_pulses_skip_a_pulse_cut_by_the_end():
    t, v = pulse_train(1e-9, 150e-12)
    v[t > 25e-9 + 50e-12] = 1.8
    assert measure_pump.pulses(t, v, 0.9).shape == (3, 2)


def test_pulses_refuse_a_flat_line():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure_pump.pulses(t, np.zeros_like(t), 0.9)


def test_overlap_is_the_shared_time():
    up = np.array([[1.0e-9, 1.3e-9], [9.0e-9, 9.3e-9]])
    dn = np.array([[1.1e-9, 1.35e-9], [9.2e-9, 9.6e-9]])
    assert measure_pump.overlaps(up, dn) == pytest.approx([200e-12, 100e-12])
    assert measure_pump.overlaps(dn, up) == pytest.approx([200e-12, 100e-12])


def test_overlap_refuses_a_missing_partner():
    up = np.array([[1.0e-9, 1.3e-9]])
    dn = np.array([[2.0e-9, 2.3e-9]])
    with pytest.raises(MeasureError):
        measure_pump.overlaps(up, dn)
    with pytest.raises(MeasureError):
        measure_pump.overlaps(np.array([[1.3e-9, 1.0e-9]]), dn)


def test_rise_offsets_keep_the_sign():
    up = np.array([[1.0e-9, 1.3e-9], [9.0e-9, 9.3e-9]])
    dn = np.array([[1.005e-9, 1.3e-9], [8.99e-9, 9.3e-9]])
    assert measure_pump.rise_offsets(up, dn) == pytest.approx([-5e-12, 10e-12])
    assert measure_pump.rise_offsets(dn, up) == pytest.approx([5e-12, -10e-12])


def test_charge_per_cycle_of_a_known_current():
    # 250 uA for 100 ps out and 250 uA for 90 ps back: +2.5 fC a cycle
    t, up = pulse_train(1e-9, 100e-12)
    _, dn = pulse_train(1e-9, 90e-12)
    current = (up - dn) / 1.8 * 250e-6
    charge = measure_pump.charge_per_cycle(t, current, 0.5e-9, 8e-9, 4)
    assert charge == pytest.approx(2.5e-15, rel=0.02)
    assert measure_pump.charge_per_cycle(t, -current, 0.5e-9, 8e-9, 4) == pytest.approx(-charge)


def test_charge_per_cycle_on_uneven_steps():
    # a 300 uA triangle of 100 ps half-width carries 30 fC, sampled at its
    # corners and 100 ps apart elsewhere
    period, width = 8e-9, 100e-12
    corners = [(k + 0.5) * period + d for k in range(3) for d in (-width, 0.0, width)]
    t = np.unique(np.concatenate([np.arange(0, 3 * period, 100e-12), corners]))
    phase = (t % period) - period / 2
    current = 300e-6 * np.clip(1 - np.abs(phase) / width, 0, None) - 20e-9
    charge = measure_pump.charge_per_cycle(t, current, 0.0, period, 2)
    assert charge == pytest.approx(30e-15 - 20e-9 * period, rel=1e-9)


def test_charge_per_cycle_refuses_a_short_wave():
    t, up = pulse_train(1e-9, 100e-12)
    with pytest.raises(MeasureError):
        measure_pump.charge_per_cycle(t, up, 0.5e-9, 8e-9, 5)
    with pytest.raises(MeasureError):
        measure_pump.charge_per_cycle(t, up, 0.5e-9, 8e-9, 1.5)
    with pytest.raises(MeasureError):
        measure_pump.charge_per_cycle(t, up[:-1], 0.5e-9, 8e-9, 2)


def test_worst_mismatch_in_either_order():
    up = [250e-6, 240e-6, 251e-6]
    dn = [250e-6, 250e-6, 250e-6]
    assert measure_pump.worst_mismatch(up, dn) == pytest.approx(-10 / 245, rel=1e-9)
    assert measure_pump.worst_mismatch(up[::-1], dn) == pytest.approx(-10 / 245, rel=1e-9)
    assert measure_pump.worst_mismatch(dn, up) == pytest.approx(10 / 245, rel=1e-9)


def test_worst_mismatch_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure_pump.worst_mismatch([], [])
    with pytest.raises(MeasureError):
        measure_pump.worst_mismatch([1e-6, np.nan], [1e-6, 1e-6])
    with pytest.raises(MeasureError):
        measure_pump.worst_mismatch([1e-6], [1e-6, 1e-6])
    with pytest.raises(MeasureError):
        measure_pump.worst_mismatch([-1e-6], [1e-6])


def test_static_phase_error_takes_off_the_input_lag():
    # 2.5 fC at 250 uA is 10 ps; a feedback lag of 4 ps accounts for 4 of them
    assert measure_pump.static_phase_error(2.5e-15, 250e-6, 4e-12) == pytest.approx(6e-12)
    assert measure_pump.static_phase_error(-2.5e-15, 250e-6, 4e-12) == pytest.approx(-14e-12)
    assert measure_pump.static_phase_error(2.5e-15, 125e-6, -4e-12) == pytest.approx(24e-12)


def test_static_phase_error_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure_pump.static_phase_error(1e-15, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure_pump.static_phase_error(1e-15, -250e-6, 0.0)
    with pytest.raises(MeasureError):
        measure_pump.static_phase_error(np.nan, 250e-6, 0.0)


def test_largest_shift_in_either_order():
    loaded = {"up": 3e-12, "upb": -4e-12, "dn": 1e-12}
    assert measure_pump.largest_shift(1e-12, loaded) == pytest.approx(5e-12)
    reordered = dict(reversed(list(loaded.items())))
    assert measure_pump.largest_shift(1e-12, reordered) == pytest.approx(5e-12)
    assert measure_pump.largest_shift(-2e-12, {"up": 4e-12, "dn": -5e-12}) == pytest.approx(6e-12)
    assert measure_pump.largest_shift(-2e-12, {"dn": -5e-12, "up": 4e-12}) == pytest.approx(6e-12)


def test_largest_shift_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure_pump.largest_shift(0.0, {})
    with pytest.raises(MeasureError):
        measure_pump.largest_shift(0.0, {"up": np.inf})
