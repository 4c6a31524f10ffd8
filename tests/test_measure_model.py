import numpy as np
import pytest

from tacsyn.measure import MeasureError
from tacsyn import measure_model
from tacsyn.measure_model import (capacitance, current_limit, edge_delays, fill_nearest,
                                  final_error,
                                  gain_count, lag, overshoot, settling_time,
                                  varactor_nodes)

STEP = 200e-12
BAND_PS = 20
TIMES = np.arange(400) * 8e-9


def test_settling_of_an_exponential_in_either_sense():
    tau = 100e-9
    decay = STEP * np.exp(-TIMES / tau)
    assert settling_time(TIMES, decay, STEP, 0.0) == pytest.approx(tau * np.log(10), rel=0.01, abs=0)
    assert settling_time(TIMES, -decay, -STEP, 0.0) == pytest.approx(tau * np.log(10), rel=0.01, abs=0)


def test_settling_about_a_static_error():
    tau = 100e-9
    offset = 8e-12
    errors = offset + (STEP - offset) * np.exp(-TIMES / tau)
    expected = tau * np.log((STEP - offset) / (0.1 * STEP))
    assert settling_time(TIMES, errors, STEP, offset) == pytest.approx(expected, rel=0.01, abs=0)
    # taken about zero instead, it would settle later
    assert settling_time(TIMES, errors, STEP, 0.0) > expected * 1.1


def test_settling_counts_from_the_first_edge_and_takes_the_last_exit():
    errors = np.zeros(10)
    errors[:2] = STEP
    errors[5] = -0.5 * STEP
    times = 1e-6 + np.arange(10) * 8e-9
    # exits at 5.8 edges: 0.5 step falls to 0.1 step over 0.8 of an edge
    assert settling_time(times, errors, STEP, 0.0) == pytest.approx(5.8 * 8e-9, rel=1e-6, abs=0)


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
    assert overshoot(first_larger, STEP, 0.0) == pytest.approx(0.3, rel=1e-6, abs=0)
    assert overshoot(second_larger, STEP, 0.0) == pytest.approx(0.3, rel=1e-6, abs=0)
    assert overshoot(-first_larger, -STEP, 0.0) == pytest.approx(0.3, rel=1e-6, abs=0)


def test_overshoot_sees_only_the_far_side():
    # a response that never crosses final has none, whatever its size
    assert overshoot(STEP * np.exp(-np.arange(50) / 5), STEP, 0.0) == 0.0
    # about a static error of 10 ps, a dip to -20 ps is 30 ps past it
    errors = np.array([STEP, 50e-12, -20e-12, 10e-12])
    assert overshoot(errors, STEP, 10e-12) == pytest.approx(0.15, rel=1e-6, abs=0)


def test_overshoot_refuses_garbled_input():
    with pytest.raises(MeasureError):
        overshoot(np.array([STEP, np.inf]), STEP, 0.0)
    with pytest.raises(MeasureError):
        overshoot(np.array([STEP]), STEP, 0.0)
    with pytest.raises(MeasureError):
        overshoot(np.array([STEP, 0.0]), np.nan, 0.0)


def test_final_error_is_the_mean_of_the_last_edges():
    errors = np.concatenate([np.full(20, 100e-12), np.full(16, 4e-12)])
    assert final_error(errors) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert final_error(errors, last=32) == pytest.approx((16 * 4 + 16 * 100) / 32 * 1e-12, rel=1e-6, abs=0)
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


def test_edge_delays_pair_each_edge_with_the_next():
    first = np.arange(4) * 8e-9
    later = first + 0.3e-9
    assert edge_delays(first, later) == pytest.approx(np.full(4, 0.3e-9), rel=1e-6, abs=0)
    # a later edge before the first edge is not its partner
    assert edge_delays(first, np.concatenate([[-0.1e-9], later])) == pytest.approx(
        np.full(4, 0.3e-9), rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        edge_delays(first, first - 1e-9 - 8e-9 * 4)
    with pytest.raises(MeasureError):
        edge_delays(first[:1], later)
    with pytest.raises(MeasureError):
        edge_delays(first, np.array([np.nan]))


FREQ = np.logspace(6, 8, 21)


def test_capacitance_of_a_capacitor():
    value = capacitance(FREQ, 2j * np.pi * FREQ * 0.12e-12)
    assert value == pytest.approx(0.12e-12, rel=1e-6, abs=0)
    # the largest value over a loosely flat sweep
    rising = 2j * np.pi * FREQ * 0.1e-12 * (1 + 0.2 * np.log10(FREQ / 1e6) / 2)
    assert capacitance(FREQ, rising, tolerance=0.3) == pytest.approx(0.12e-12, rel=1e-6, abs=0)


def test_capacitance_refuses_what_is_not_one():
    with pytest.raises(MeasureError):
        capacitance(FREQ, 2j * np.pi * FREQ * 0.1e-12 * (1 + FREQ / 1e8))
    with pytest.raises(MeasureError):
        capacitance(FREQ, 2j * np.pi * FREQ * 0.1e-12 + 1e-4)
    with pytest.raises(MeasureError):
        capacitance(FREQ, -2j * np.pi * FREQ * 0.1e-12)
    with pytest.raises(MeasureError):
        capacitance(FREQ[:-1], 2j * np.pi * FREQ * 0.1e-12)


def amplifier(load, r_out, source, sink, rest=0.9):
    """An output of r_out that collapses past its source and sink limits."""
    v = rest - r_out * load
    v = np.where(load > source, rest - 0.5, v)
    return np.where(-load > sink, rest + 0.5, v)


def test_current_limit_of_each_side():
    load = np.arange(-300e-6, 300e-6 + 1e-9, 5e-6)
    source, sink, r_out = current_limit(load, amplifier(load, 30.0, 202e-6, 102e-6), 0.1)
    assert (source, sink) == pytest.approx((205e-6, 105e-6), rel=1e-6, abs=0)
    assert r_out == pytest.approx(30.0, rel=1e-6, abs=0)
    source, sink, _ = current_limit(load, amplifier(load, 30.0, 102e-6, 202e-6), 0.1)
    assert (source, sink) == pytest.approx((105e-6, 205e-6), rel=1e-6, abs=0)


def test_current_limit_of_a_side_that_holds_is_the_sweep_end():
    load = np.arange(-300e-6, 300e-6 + 1e-9, 5e-6)
    source, sink, _ = current_limit(load, amplifier(load, 30.0, 1.0, 102e-6), 0.1)
    assert source == pytest.approx(300e-6, rel=1e-6, abs=0)
    assert sink == pytest.approx(105e-6, rel=1e-6, abs=0)


def test_current_limit_refuses_a_bad_sweep():
    load = np.arange(0, 300e-6, 5e-6)
    with pytest.raises(MeasureError):
        current_limit(load, amplifier(load, 30.0, 1.0, 1.0), 0.1)
    load = np.arange(-300e-6, 300e-6 + 1e-9, 5e-6)
    with pytest.raises(MeasureError):
        current_limit(load, 0.9 + 30.0 * load, 0.1)
    with pytest.raises(MeasureError):
        current_limit(load[:-1], amplifier(load, 30.0, 1.0, 1.0), 0.1)


def test_lag_of_a_first_order_transfer():
    freq = np.logspace(6, 8.5, 26)
    tau = 1 / (2 * np.pi * 80e6)
    assert lag(freq, 1 / (1 + 2j * np.pi * freq * tau)) == pytest.approx(tau, rel=1e-6, abs=0)
    assert lag(freq, 1 / (1 + 2j * np.pi * freq * 2 * tau)) == pytest.approx(2 * tau, rel=1e-6, abs=0)
    assert lag(freq, np.ones(freq.size, complex)) == 0.0


def test_lag_refuses_gain_or_a_second_pole():
    freq = np.logspace(6, 8.5, 26)
    tau = 1 / (2 * np.pi * 80e6)
    with pytest.raises(MeasureError):
        lag(freq, 0.5 / (1 + 2j * np.pi * freq * tau))
    # a second pole 16 times higher adds a sixteenth, up to the first pole
    low = freq[freq <= 1e8]
    second = 1 / ((1 + 2j * np.pi * low * tau) * (1 + 2j * np.pi * low * tau / 16))
    assert lag(low, second) == pytest.approx(17 / 16 * tau, rel=0.01, abs=0)
    with pytest.raises(MeasureError):
        lag(freq, 1 / (1 + 2j * np.pi * freq * tau) ** 2)
    with pytest.raises(MeasureError):
        lag(freq[:-1], np.ones(freq.size, complex))


CELL = """.subckt tacsyn_vco tank_p tank_n vctrl vdd vss
xsw a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xvar0 {node} g0 {node} vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5
xvar1 {node} g1 {node} vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
xcc g0 tank_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcfilt vss gate vss vss sky130_fd_pr__pfet_01v8 w=320 l=10
.ends tacsyn_vco
.subckt other a b
xvar9 q g q vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_varactor_nodes_of_the_vco_only():
    assert varactor_nodes(CELL.format(node="vctrl")) == {"vctrl"}
    assert varactor_nodes(CELL.format(node="var")) == {"var"}


def test_varactor_nodes_refuse_a_missing_cell_or_varactor():
    with pytest.raises(MeasureError):
        varactor_nodes(CELL.format(node="vctrl"), cell="tacsyn_pump")
    with pytest.raises(MeasureError):
        varactor_nodes(CELL.format(node="vctrl").replace("xvar0 vctrl", "xvar0 d").replace(
            "xvar1 vctrl", "xvar1 d2"))


def test_fill_nearest_takes_the_closest_measured_value():
    nan = np.nan
    filled = fill_nearest([nan, 3.0, nan, nan, 7.0, nan])
    assert filled == pytest.approx([3.0, 3.0, 3.0, 7.0, 7.0, 7.0], rel=1e-6, abs=0)
    assert fill_nearest([1.0, 2.0]) == pytest.approx([1.0, 2.0], rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        fill_nearest([nan, nan])



def ringing(count, step=STEP, settled=4e-12, tau=60e-9, period=100e-9):
    """A damped phase step response about a settled error, one value per 8 ns edge."""
    t = np.arange(count) * 8e-9
    return t, settled + (step - settled) * np.exp(-t / tau) * np.cos(2 * np.pi * t / period)


def test_settled_figures_about_the_own_settled_value():
    times, errors = ringing(120)
    settling, share, final = measure_model.settled_figures(times, errors, STEP)
    assert final == pytest.approx(4e-12, abs=0.05e-12)
    # the first swing past the settled value, where tan(wt) = -1/(w tau)
    w = 2 * np.pi / 100e-9
    t = (np.pi - np.arctan(1 / (w * 60e-9))) / w
    deepest = -np.exp(-t / 60e-9) * np.cos(w * t)
    assert share == pytest.approx((STEP - 4e-12) * deepest / STEP, rel=0.02, abs=0)
    assert settling == settling_time(times, errors, STEP, final)
    mirrored = measure_model.settled_figures(times, -errors, -STEP)
    assert mirrored[0] == pytest.approx(settling, rel=1e-6, abs=0) and mirrored[1] == pytest.approx(share, rel=1e-6, abs=0)


def test_settled_figures_take_cycle_ripple_in_a_settled_response():
    times, errors = ringing(120)
    ripple = np.where(np.arange(120) % 2, 1, -1) * 0.3 * BAND_PS * 1e-12
    settling, _, final = measure_model.settled_figures(times, errors + ripple, STEP)
    assert final == pytest.approx(4e-12, abs=0.5e-12)


def test_settled_figures_refuse_a_run_that_ends_before_settling():
    times, errors = ringing(34, tau=200e-9)
    with pytest.raises(MeasureError):
        measure_model.settled_figures(times, errors, STEP)
    times, errors = ringing(120)
    errors[5] = np.nan
    with pytest.raises(MeasureError):
        measure_model.settled_figures(times, errors, STEP)


def test_settling_figures_split_the_phase_step_from_the_move():
    times, phase = ringing(100)
    move = 31.9e-12
    lateness = np.cumsum(move * np.exp(-np.arange(100) * 8e-9 / 40e-9))
    errors = np.r_[phase, phase[-1] + lateness]
    times = np.arange(errors.size) * 8e-9
    figures = measure_model.settling_figures(times, errors, 100, move)
    assert figures["final"] == pytest.approx(4e-12, abs=0.05e-12)
    # the period error decays as exp(-t/40 ns) from the move, so settles at 40 ns ln 10
    assert figures["frequency_settling"] == pytest.approx(40e-9 * np.log(10), rel=0.1, abs=0)
    assert figures["frequency_overshoot"] == pytest.approx(0, abs=1e-4)
    with pytest.raises(MeasureError):
        measure_model.settling_figures(times, errors, 10, move)


def test_relative_error_either_way_round():
    assert measure_model.relative_error(110.0, 100.0) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert measure_model.relative_error(100.0, 110.0) == pytest.approx(100 / 11, rel=1e-6, abs=0)
    assert measure_model.relative_error(0.0, 0.0) == 0.0
    with pytest.raises(MeasureError):
        measure_model.relative_error(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure_model.relative_error(np.nan, 1.0)


BANDS_HZ = 4.4e9 - 56e6 * np.arange(16)


def test_search_trials_follow_the_logic_from_code_8():
    # band 7 runs at 4.008 GHz and band 8 at 3.952 GHz
    assert measure_model.search_trials(BANDS_HZ, 4.0e9) == ([8, 4, 6, 7], 7)
    assert measure_model.search_trials(BANDS_HZ, 3.95e9) == ([8, 12, 10, 9], 8)
    # above every band nothing is kept, below every band everything
    assert measure_model.search_trials(BANDS_HZ, 5e9) == ([8, 4, 2, 1], 0)
    assert measure_model.search_trials(BANDS_HZ, 3e9) == ([8, 12, 14, 15], 15)


def test_search_trials_stop_at_an_unmeasured_trial():
    mid = np.full(16, np.nan)
    assert measure_model.search_trials(mid, 4.0e9) == ([8], None)
    mid[8] = BANDS_HZ[8]
    assert measure_model.search_trials(mid, 4.0e9) == ([8, 4], None)
    assert measure_model.search_trials(mid, 3.9e9) == ([8, 12], None)


def test_search_bands_add_the_kept_code_and_its_neighbours():
    mid = np.full(16, np.nan)
    assert measure_model.search_bands(mid, [4.0e9, 3.95e9]) == [8]
    mid[[8, 4, 6]] = BANDS_HZ[[8, 4, 6]]
    assert measure_model.search_bands(mid, [4.0e9]) == [7]
    mid[7] = BANDS_HZ[7]
    assert measure_model.search_bands(mid, [4.0e9]) == [9]
    mid[9] = BANDS_HZ[9]
    assert measure_model.search_bands(mid, [4.0e9]) == []
    assert measure_model.search_bands(BANDS_HZ, [4.0e9, 5e9]) == []
    # above every band the search keeps nothing and ends between codes 0 and 1
    mid = np.where(np.isin(np.arange(16), [0, 1, 2]), np.nan, BANDS_HZ)
    assert measure_model.search_bands(mid, [5e9]) == [2]
    mid[2] = BANDS_HZ[2]
    assert measure_model.search_bands(mid, [5e9]) == [1]
    mid[1] = BANDS_HZ[1]
    assert measure_model.search_bands(mid, [5e9]) == [0]


def test_search_bands_follow_an_ambiguous_trial_both_ways():
    # band 7 runs 8 MHz over 4.0 GHz, so a count can keep or drop it
    mid = BANDS_HZ.copy()
    mid[5] = np.nan
    assert measure_model.search_bands(mid, [4.0e9]) == []
    assert measure_model.search_bands(mid, [4.0e9], 30e6) == [5]
    # a trial exactly on target is dropped, as the logic keeps only a count above it
    mid = BANDS_HZ.copy()
    mid[[6, 12]] = np.nan
    assert measure_model.search_bands(mid, [BANDS_HZ[8]]) == [6]
    with pytest.raises(MeasureError):
        measure_model.search_bands(BANDS_HZ, [4.0e9], -1.0)


def test_search_refuses_a_rising_table_or_garbled_input():
    with pytest.raises(MeasureError):
        measure_model.search_trials(BANDS_HZ[::-1], 4.0e9)
    with pytest.raises(MeasureError):
        measure_model.search_trials(BANDS_HZ[:8], 4.0e9)
    with pytest.raises(MeasureError):
        measure_model.search_trials(BANDS_HZ, np.nan)
    with pytest.raises(MeasureError):
        measure_model.search_bands(BANDS_HZ, [-4e9])


def test_fill_bands_is_linear_in_inverse_square_frequency():
    exact = (1 / 4.4e9 ** 2 + 3.5e-21 * np.arange(16)) ** -0.5
    mid = exact.copy()
    mid[[0, 1, 5, 6, 14, 15]] = np.nan
    filled = measure_model.fill_bands(mid)
    assert filled == pytest.approx(exact, rel=1e-12, abs=0)
    kept = np.isfinite(mid)
    assert np.array_equal(filled[kept], mid[kept])


def test_fill_bands_refuses_too_few_or_rising_bands():
    mid = np.full(16, np.nan)
    mid[4] = 4e9
    with pytest.raises(MeasureError):
        measure_model.fill_bands(mid)
    mid[9] = 4.1e9
    with pytest.raises(MeasureError):
        measure_model.fill_bands(mid)
    mid[9] = -3.9e9
    with pytest.raises(MeasureError):
        measure_model.fill_bands(mid)
