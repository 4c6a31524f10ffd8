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
    assert measure_pump.overlaps(up, dn) == pytest.approx([200e-12, 100e-12], rel=1e-6, abs=0)
    assert measure_pump.overlaps(dn, up) == pytest.approx([200e-12, 100e-12], rel=1e-6, abs=0)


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
    assert measure_pump.rise_offsets(up, dn) == pytest.approx([-5e-12, 10e-12], rel=1e-6, abs=0)
    assert measure_pump.rise_offsets(dn, up) == pytest.approx([5e-12, -10e-12], rel=1e-6, abs=0)


def test_charge_per_cycle_of_a_known_current():
    # 250 uA for 100 ps out and 250 uA for 90 ps back: +2.5 fC a cycle
    t, up = pulse_train(1e-9, 100e-12)
    _, dn = pulse_train(1e-9, 90e-12)
    current = (up - dn) / 1.8 * 250e-6
    charge = measure_pump.charge_per_cycle(t, current, 0.5e-9, 8e-9, 4)
    assert charge == pytest.approx(2.5e-15, abs=0.1e-15)
    assert measure_pump.charge_per_cycle(t, -current, 0.5e-9, 8e-9, 4) == pytest.approx(
        -charge, abs=1e-21)


def test_charge_per_cycle_on_uneven_steps():
    # a 300 uA triangle of 100 ps half-width carries 30 fC, sampled at its
    # corners and 100 ps apart elsewhere
    period, width = 8e-9, 100e-12
    corners = [(k + 0.5) * period + d for k in range(3) for d in (-width, 0.0, width)]
    t = np.unique(np.concatenate([np.arange(0, 3 * period, 100e-12), corners]))
    phase = (t % period) - period / 2
    current = 300e-6 * np.clip(1 - np.abs(phase) / width, 0, None) - 20e-9
    charge = measure_pump.charge_per_cycle(t, current, 0.0, period, 2)
    assert charge == pytest.approx(30e-15 - 20e-9 * period, rel=1e-9, abs=0)


def test_charge_per_cycle_refuses_a_short_wave():
    t, up = pulse_train(1e-9, 100e-12)
    with pytest.raises(MeasureError):
        measure_pump.charge_per_cycle(t, up, 0.5e-9, 8e-9, 5)
    with pytest.raises(MeasureError):
        measure_pump.charge_per_cycle(t, up, 0.5e-9, 8e-9, 1.5)
    with pytest.raises(MeasureError):
        measure_pump.charge_per_cycle(t, up[:-1], 0.5e-9, 8e-9, 2)


def ringing(mean, swing, step=420e-12, count=90):
    # a current alternating by swing about mean from point to point, as a stiff
    # node leaves it under trapezoidal steps
    t = np.arange(count) * step
    return t, mean + swing * (-1.0) ** np.arange(count)


def test_summed_charge_of_a_ringing_current():
    # 2 uA mean, 30 uA alternation, window edges inside 420 ps steps
    t, current = ringing(2e-6, 30e-6)
    charge = measure_pump.summed_charge(t, current, 2.2e-9, 8e-9, 1)
    assert charge == pytest.approx(16e-15, abs=1e-21)
    assert measure_pump.summed_charge(t, -current, 2.2e-9, 8e-9, 1) == pytest.approx(
        -16e-15, abs=1e-21)
    assert measure_pump.summed_charge(t, current, 2.2e-9, 8e-9, 3) == pytest.approx(
        16e-15, abs=1e-21)
    # the interpolated current is 4.9 fC off on the same span
    assert abs(measure_pump.charge_per_cycle(t, current, 2.2e-9, 8e-9, 1) - charge) > 4e-15


def test_summed_charge_of_known_pulses():
    # the pulses of test_charge_per_cycle_of_a_known_current, and twice the current
    t, up = pulse_train(1e-9, 100e-12)
    _, dn = pulse_train(1e-9, 90e-12)
    current = (up - dn) / 1.8 * 250e-6
    assert measure_pump.summed_charge(t, current, 0.5e-9, 8e-9, 4) == pytest.approx(
        2.5e-15, abs=0.1e-15)
    assert measure_pump.summed_charge(t, 2 * current, 0.5e-9, 8e-9, 2) == pytest.approx(
        5e-15, abs=0.3e-15)
    assert measure_pump.summed_charge(t, current, 0.5e-9, 8e-9, 4) == pytest.approx(
        measure_pump.charge_per_cycle(t, current, 0.5e-9, 8e-9, 4), abs=1e-21)


def test_summed_charge_refuses_bad_input():
    t, current = ringing(2e-6, 30e-6)
    for start, period, cycles in ((2.2e-9, 8e-9, 5), (2.2e-9, 8e-9, 1.5), (2.2e-9, 0.0, 1),
                                  (-1e-9, 8e-9, 1)):
        with pytest.raises(MeasureError):
            measure_pump.summed_charge(t, current, start, period, cycles)
    with pytest.raises(MeasureError):
        measure_pump.summed_charge(t, current[:-1], 2.2e-9, 8e-9, 1)
    garbled = current.copy()
    garbled[20] = np.nan
    with pytest.raises(MeasureError):
        measure_pump.summed_charge(t, garbled, 2.2e-9, 8e-9, 1)
    with pytest.raises(MeasureError):
        measure_pump.summed_charge(t[::-1], current, 2.2e-9, 8e-9, 1)


def widening_train(widths, period=8e-9, step=1e-12):
    # 250 uA pulses of the given widths, one a period from 1 ns
    t = np.arange(0, len(widths) * period + 2e-9, step)
    current = np.zeros_like(t)
    for k, width in enumerate(widths):
        rise = 1e-9 + k * period
        current[(t >= rise) & (t < rise + width)] = 250e-6
    return t, current - 20e-9


def test_charge_drift_of_a_steady_train():
    # 25 fC a pulse less 20 nA over 8 ns, the same in every period
    t, current = widening_train([100e-12] * 4)
    for start, shift in ((8.5e-9, 6e-9), (14.5e-9, -6e-9), (8.5e-9, 8e-9)):
        charge, drift = measure_pump.charge_drift(t, current, start, 8e-9, 1, shift)
        assert charge == pytest.approx(25e-15 - 20e-9 * 8e-9, abs=0.5e-15)
        assert abs(drift) < 0.5e-15


def test_charge_drift_keeps_its_sign():
    # the third pulse is 10 ps wider, 2.5 fC more than the second
    t, current = widening_train([100e-12, 100e-12, 110e-12, 110e-12])
    charge, drift = measure_pump.charge_drift(t, current, 8.5e-9, 8e-9, 1, 6e-9)
    assert charge == pytest.approx(25e-15 - 20e-9 * 8e-9, abs=0.5e-15)
    assert drift == pytest.approx(2.5e-15, abs=0.3e-15)
    charge, drift = measure_pump.charge_drift(t, current, 14.5e-9, 8e-9, 1, -6e-9)
    assert charge == pytest.approx(27.5e-15 - 20e-9 * 8e-9, abs=0.5e-15)
    assert drift == pytest.approx(-2.5e-15, abs=0.3e-15)
    _, settled = measure_pump.charge_drift(t, current, 16.5e-9, 8e-9, 1, 6e-9)
    assert abs(settled) < 0.5e-15


def test_charge_drift_ignores_ringing():
    # a 25 fC pulse every 8 ns, the second 2.5 fC larger, on 1 ps steps around the
    # pulses and 320 to 400 ps steps between them, where the current alternates by
    # 30 uA
    period, width = 8e-9, 100e-12
    t, current = [], []
    for k in range(4):
        rise = 1e-9 + k * period
        busy = rise + np.arange(-200, 1001) * 1e-12
        step = 6.8e-9 / (17 + 2 * k)
        quiet = rise + 1e-9 + step * np.arange(1, 17 + 2 * k)
        level = 275e-6 if k == 1 else 250e-6
        t += [busy, quiet]
        current += [np.where((busy >= rise) & (busy < rise + width), level, 0.0),
                    30e-6 * (-1.0) ** np.arange(quiet.size)]
    t, current = np.concatenate(t), np.concatenate(current)
    # within the 0.6 fC that a half step of the alternation carries
    charge, drift = measure_pump.charge_drift(t, current, 5.3e-9, period, 1, 6.1e-9)
    assert charge == pytest.approx(27.5e-15, abs=0.7e-15)
    assert drift == pytest.approx(-2.5e-15, abs=0.7e-15)
    charge, drift = measure_pump.charge_drift(t, current, 13.3e-9, period, 1, 6.1e-9)
    assert charge == pytest.approx(25e-15, abs=0.7e-15)
    assert drift == pytest.approx(0.0, abs=0.7e-15)
    # the current interpolated inside the long steps reads the drift 3.8 fC off
    moved = measure_pump.charge_per_cycle(t, current, 19.4e-9, period, 1)
    assert abs(moved - measure_pump.charge_per_cycle(t, current, 13.3e-9, period, 1)) > 2e-15


def test_charge_drift_refuses_bad_input():
    t, current = widening_train([100e-12] * 4)
    with pytest.raises(MeasureError):
        measure_pump.charge_drift(t, current, 8.5e-9, 8e-9, 1, 0.0)
    # the moved span runs past the end of the wave
    with pytest.raises(MeasureError):
        measure_pump.charge_drift(t, current, 22.5e-9, 8e-9, 1, 6e-9)
    with pytest.raises(MeasureError):
        measure_pump.charge_drift(t, current[:-1], 8.5e-9, 8e-9, 1, 6e-9)


def test_worst_mismatch_in_either_order():
    up = [250e-6, 240e-6, 251e-6]
    dn = [250e-6, 250e-6, 250e-6]
    assert measure_pump.worst_mismatch(up, dn) == pytest.approx(-10 / 245, rel=1e-9, abs=0)
    assert measure_pump.worst_mismatch(up[::-1], dn) == pytest.approx(-10 / 245, rel=1e-9, abs=0)
    assert measure_pump.worst_mismatch(dn, up) == pytest.approx(10 / 245, rel=1e-9, abs=0)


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
    assert measure_pump.static_phase_error(2.5e-15, 250e-6, 4e-12) == pytest.approx(6e-12, rel=1e-6, abs=0)
    assert measure_pump.static_phase_error(-2.5e-15, 250e-6, 4e-12) == pytest.approx(-14e-12, rel=1e-6, abs=0)
    assert measure_pump.static_phase_error(2.5e-15, 125e-6, -4e-12) == pytest.approx(24e-12, rel=1e-6, abs=0)


def test_static_phase_error_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure_pump.static_phase_error(1e-15, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure_pump.static_phase_error(1e-15, -250e-6, 0.0)
    with pytest.raises(MeasureError):
        measure_pump.static_phase_error(np.nan, 250e-6, 0.0)


def test_largest_shift_in_either_order():
    loaded = {"up": 3e-12, "upb": -4e-12, "dn": 1e-12}
    assert measure_pump.largest_shift(1e-12, loaded) == pytest.approx(5e-12, rel=1e-6, abs=0)
    reordered = dict(reversed(list(loaded.items())))
    assert measure_pump.largest_shift(1e-12, reordered) == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert measure_pump.largest_shift(-2e-12, {"up": 4e-12, "dn": -5e-12}) == pytest.approx(6e-12, rel=1e-6, abs=0)
    assert measure_pump.largest_shift(-2e-12, {"dn": -5e-12, "up": 4e-12}) == pytest.approx(6e-12, rel=1e-6, abs=0)


def test_largest_shift_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure_pump.largest_shift(0.0, {})
    with pytest.raises(MeasureError):
        measure_pump.largest_shift(0.0, {"up": np.inf})


def gate_waves(ref_at=1e-9, fb_at=1.004e-9, up_delay=350e-12, dn_delay=340e-12,
               up_width=200e-12, dn_width=180e-12, vdd=1.8):
    t = np.arange(0, 4e-9, 1e-12)

    def high(rise, width):
        return np.where((t >= rise) & (t < rise + width), vdd, 0.0)

    ref = np.where(t >= ref_at, vdd, 0.0)
    fb = np.where(t >= fb_at, vdd, 0.0)
    up = high(ref_at + up_delay, up_width)
    dn = high(fb_at + dn_delay, dn_width)
    return t, ref, fb, up, vdd - up, dn, vdd - dn


def test_switch_timing_of_known_delays():
    found = measure_pump.switch_timing(*gate_waves(), 0.5e-9, 3.5e-9)
    assert found["ref_to_up"] == pytest.approx(350e-12, abs=2e-12)
    assert found["fb_to_dn"] == pytest.approx(340e-12, abs=2e-12)
    assert found["up_width"] == pytest.approx(200e-12, abs=2e-12)
    assert found["dn_width"] == pytest.approx(180e-12, abs=2e-12)


def test_switch_timing_takes_the_steering_crossing():
    # upb falling 20 ps after up rises moves the crossing by 10 ps, shortening UP by 20
    t, ref, fb, up, upb, dn, dnb = gate_waves()
    ramp = np.clip((t - 1.35e-9) / 40e-12, 0, 1) * 1.8
    up = np.where(t < 1.4e-9, ramp, up)
    late = np.clip((t - 1.37e-9) / 40e-12, 0, 1) * 1.8
    upb = np.where(t < 1.45e-9, 1.8 - late, upb)
    found = measure_pump.switch_timing(t, ref, fb, up, upb, dn, dnb, 0.5e-9, 3.5e-9)
    assert found["ref_to_up"] == pytest.approx(380e-12, abs=2e-12)


def test_switch_timing_keeps_the_sides_apart():
    t, ref, fb, up, upb, dn, dnb = gate_waves(up_delay=330e-12, dn_delay=360e-12)
    found = measure_pump.switch_timing(t, ref, fb, up, upb, dn, dnb, 0.5e-9, 3.5e-9)
    assert found["ref_to_up"] - found["fb_to_dn"] == pytest.approx(-30e-12, abs=2e-12)
    swapped = measure_pump.switch_timing(t, fb, ref, dn, dnb, up, upb, 0.5e-9, 3.5e-9)
    assert swapped["ref_to_up"] - swapped["fb_to_dn"] == pytest.approx(30e-12, abs=2e-12)
    # a complement pair given the wrong way round never steers its current
    with pytest.raises(MeasureError):
        measure_pump.switch_timing(t, ref, fb, upb, up, dn, dnb, 0.5e-9, 3.5e-9)


def test_switch_timing_refuses_a_missing_edge_or_pulse():
    t, ref, fb, up, upb, dn, dnb = gate_waves()
    with pytest.raises(MeasureError):
        measure_pump.switch_timing(t, np.zeros_like(t), fb, up, upb, dn, dnb, 0.5e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        measure_pump.switch_timing(t, ref, fb, up, upb, np.zeros_like(t), np.full_like(t, 1.8),
                                   0.5e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        measure_pump.switch_timing(t, ref, fb, up, upb, dn, dnb, 1.5e-9, 3.5e-9)


def budget_samples():
    rng = np.random.default_rng(1)
    skews = rng.normal(0, 10, 40)
    mismatches = rng.normal(0, 2, 40)
    return skews, mismatches


def test_error_budget_recovers_known_terms():
    skews, mismatches = budget_samples()
    errors = -13 + 0.9 * skews + 2.5 * mismatches
    budget = measure_pump.error_budget(errors, skews, mismatches)
    assert budget["offset"] == pytest.approx(-13, rel=1e-6, abs=0)
    assert budget["per_skew"] == pytest.approx(0.9, rel=1e-6, abs=0)
    assert budget["per_mismatch"] == pytest.approx(2.5, rel=1e-6, abs=0)
    assert budget["residual_share"] == pytest.approx(0, abs=1e-9)
    assert budget["skew_share"] + budget["mismatch_share"] == pytest.approx(1, rel=1e-6, abs=0)
    assert budget["skew_share"] > 2 * budget["mismatch_share"]


def test_error_budget_swapped_terms_swap_shares():
    skews, mismatches = budget_samples()
    errors = 0.9 * skews + 2.5 * mismatches
    first = measure_pump.error_budget(errors, skews, mismatches)
    second = measure_pump.error_budget(errors, mismatches * 4.5, skews / 4.5)
    assert second["skew_share"] == pytest.approx(first["mismatch_share"], rel=1e-6, abs=0)
    assert second["mismatch_share"] == pytest.approx(first["skew_share"], rel=1e-6, abs=0)
    flipped = measure_pump.error_budget(-errors, skews, mismatches)
    assert flipped["per_skew"] == pytest.approx(-0.9, rel=1e-6, abs=0)


def test_error_budget_refuses_bad_input():
    skews, mismatches = budget_samples()
    errors = skews + mismatches
    with pytest.raises(MeasureError):
        measure_pump.error_budget(errors[:3], skews[:3], mismatches[:3])
    with pytest.raises(MeasureError):
        measure_pump.error_budget(errors, skews[:-1], mismatches)
    with pytest.raises(MeasureError):
        measure_pump.error_budget(errors, np.full_like(skews, 2.0), mismatches)
    with pytest.raises(MeasureError):
        measure_pump.error_budget(np.append(errors[:-1], np.nan), skews, mismatches)
