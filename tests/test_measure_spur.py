import numpy as np
import pytest

from tacsyn import measure_spur
from tacsyn.measure import MeasureError

PERIOD = 8e-9
FREF = 1 / PERIOD


def ripple(amplitudes, drift=0.0, stop=6 * PERIOD, step=5e-12):
    t = np.arange(0, stop, step)
    v = 0.9 + drift * t
    for n, amplitude in amplitudes.items():
        v += amplitude * np.cos(2 * np.pi * n * t / PERIOD + 0.3 * n)
    return t, v


def test_harmonic_amplitude_of_known_tones():
    t, v = ripple({1: 2e-3, 2: 0.5e-3, 4: 0.1e-3})
    found = np.abs(measure_spur.harmonics(t, v, PERIOD, PERIOD, 4, (1, 2, 3, 4)))
    assert found == pytest.approx([2e-3, 0.5e-3, 0.0, 0.1e-3], abs=2e-6)


def test_harmonic_amplitude_ignores_a_steady_drift():
    t, v = ripple({1: 1e-3}, drift=1e5)
    assert measure_spur.harmonic_amplitude(t, v, PERIOD, PERIOD, 4, 1) == pytest.approx(1e-3, rel=1e-3, abs=0)


def test_harmonic_amplitude_of_a_narrow_pulse_train():
    index = np.arange(5 * 8000)
    t = index * 1e-12
    v = np.where(index % 8000 < 100, 1.0, 0.0)
    # a pulse of width w repeating at T has harmonics 2 w / T sinc(n w / T)
    expected = 2 * 100e-12 / PERIOD * np.sinc(2 * 100e-12 / PERIOD)
    assert measure_spur.harmonic_amplitude(t, v, 0.5 * PERIOD, PERIOD, 4, 2) == pytest.approx(
        expected, rel=1e-4, abs=0)


def triangles(height, width, cycles, spacing):
    """Triangle pulses of the given base half-width every period, sampled at their corners.

    Between pulses the samples lie spacing apart, as a step that follows
    the truncation error leaves them.
    """
    times = [np.arange(0, cycles * PERIOD, spacing)]
    for k in range(cycles):
        centre = (k + 0.5) * PERIOD
        times.append([centre - width, centre, centre + width])
    t = np.unique(np.concatenate(times))
    phase = (t % PERIOD) - PERIOD / 2
    return t, height * np.clip(1 - np.abs(phase) / width, 0, None)


def test_harmonics_of_triangle_pulses_on_uneven_steps():
    # a triangle of height A and half-width w gives 2 A w / T sinc^2(n w / T)
    width = 150e-12
    t, v = triangles(1e-3, width, 5, 100e-12)
    orders = (1, 2, 3, 4)
    expected = [2 * 1e-3 * width / PERIOD * np.sinc(n * width / PERIOD) ** 2 for n in orders]
    found = np.abs(measure_spur.harmonics(t, v, 0.0, PERIOD, 4, orders))
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_harmonic_amplitude_refuses_bad_windows():
    t, v = ripple({1: 1e-3})
    with pytest.raises(MeasureError):
        measure_spur.harmonic_amplitude(t, v, PERIOD, PERIOD, 6, 1)
    with pytest.raises(MeasureError):
        measure_spur.harmonic_amplitude(t, v, PERIOD, PERIOD, 1, 1)
    with pytest.raises(MeasureError):
        measure_spur.harmonic_amplitude(t, v, PERIOD, PERIOD, 4, 0)
    with pytest.raises(MeasureError):
        measure_spur.harmonic_amplitude(t[:1], v[:1], 0, PERIOD, 2, 1)
    garbled = v.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        measure_spur.harmonic_amplitude(t, garbled, PERIOD, PERIOD, 4, 1)


def test_harmonic_keeps_the_phase():
    t, v = ripple({1: 1e-3})
    found = measure_spur.harmonic(t, v, 0.0, PERIOD, 4, 1)
    assert found == pytest.approx(1e-3 * np.exp(0.3j), abs=1e-7)
    # a start a quarter period later turns it a quarter turn
    later = measure_spur.harmonic(t, v, PERIOD / 4, PERIOD, 4, 1)
    assert later == pytest.approx(1e-3 * np.exp(0.3j + 0.5j * np.pi), abs=1e-7)


def test_at_zero_charge_of_known_runs():
    rows = [[1e-3 + 1e-4j, 2e-4], [3e-3 - 1e-4j, 6e-4]]
    # 1 fC and -1 fC: halfway, in either order
    assert measure_spur.at_zero_charge([1e-15, -1e-15], rows) == pytest.approx([2e-3, 4e-4], rel=1e-6, abs=0)
    assert measure_spur.at_zero_charge([-1e-15, 1e-15], rows[::-1]) == pytest.approx([2e-3, 4e-4], rel=1e-6, abs=0)
    # 1 fC and 3 fC: a step back beyond the first
    assert measure_spur.at_zero_charge([1e-15, 3e-15], rows) == pytest.approx([0.0 + 2e-4j, 0.0], rel=1e-6, abs=1e-15)


def test_at_zero_charge_refuses_garbled_runs():
    with pytest.raises(MeasureError):
        measure_spur.at_zero_charge([1e-15, 1e-15], [[1e-3], [2e-3]])
    with pytest.raises(MeasureError):
        measure_spur.at_zero_charge([1e-15], [[1e-3]])
    with pytest.raises(MeasureError):
        measure_spur.at_zero_charge([1e-15, np.nan], [[1e-3], [2e-3]])


def test_fm_spur_of_a_known_ripple():
    # 1 mV at 125 MHz on 200 MHz/V: beta 1.6e-3, sideband 8e-4, -61.94 dBc
    assert measure_spur.fm_spur_dbc(200e6, 1e-3, 1, FREF) == pytest.approx(-61.94, abs=0.01)
    # the second harmonic has half the index of the same amplitude
    assert measure_spur.fm_spur_dbc(200e6, 1e-3, 2, FREF) == pytest.approx(-67.96, abs=0.01)


def test_fm_spur_refuses_a_missing_gain_or_ripple():
    for gain, amplitude in ((0.0, 1e-3), (-200e6, 1e-3), (200e6, 0.0), (np.nan, 1e-3)):
        with pytest.raises(MeasureError):
            measure_spur.fm_spur_dbc(gain, amplitude, 1, FREF)


def test_lock_offset_of_a_known_pump():
    # 250 uA, charge zero with the feedback 12 ps ahead
    charges = [250e-6 * (offset + 12e-12) for offset in (0.0, 40e-12)]
    assert measure_spur.lock_offset([0.0, 40e-12], charges) == pytest.approx(-12e-12, abs=1e-15)
    assert measure_spur.lock_offset([40e-12, 0.0], charges[::-1]) == pytest.approx(-12e-12, abs=1e-15)


def test_lock_offset_refuses_a_reversed_pump():
    charges = [-250e-6 * (offset + 12e-12) for offset in (0.0, 40e-12)]
    with pytest.raises(MeasureError):
        measure_spur.lock_offset([0.0, 40e-12], charges)


def test_lock_offset_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure_spur.lock_offset([0.0], [1e-15])
    with pytest.raises(MeasureError):
        measure_spur.lock_offset([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        measure_spur.lock_offset([0.0, 1e-12], [1e-15, np.nan])


def test_worst_gain_picks_the_highest_in_either_order():
    assert measure_spur.worst_gain({4: 190e6, 5: 180e6}) == (4, 190e6)
    assert measure_spur.worst_gain({5: 180e6, 4: 190e6}) == (4, 190e6)


def test_worst_gain_refuses_missing_or_bad_gains():
    for gains in ({}, {4: -1e6}, {4: np.nan, 5: 180e6}):
        with pytest.raises(MeasureError):
            measure_spur.worst_gain(gains)


def test_bank_curves_follow_one_over_f_squared():
    # tank of 1 nH with 1.4 pF fixed, 60 fF a code and the varactor's 0.1 pF a volt
    def frequency(code, vctrl):
        return 1 / (2 * np.pi * np.sqrt(1e-9 * (1.4e-12 + 60e-15 * code - 0.1e-12 * vctrl)))

    volts = np.array([0.45, 0.9, 1.34])
    curves = measure_spur.bank_curves(0, 15, frequency(0, volts), frequency(15, volts), [4, 5])
    assert curves == pytest.approx(np.array([frequency(4, volts), frequency(5, volts)]), rel=1e-9, abs=0)


def test_bank_curves_refuse_bad_rows():
    with pytest.raises(MeasureError):
        measure_spur.bank_curves(0, 15, [4.3e9, 4.4e9], [3.5e9], [4])
    with pytest.raises(MeasureError):
        measure_spur.bank_curves(0, 0, [4.3e9], [3.5e9], [4])
    with pytest.raises(MeasureError):
        measure_spur.bank_curves(0, 15, [4.3e9], [0.0], [4])


def test_reaching_bands_keep_those_that_span_the_target():
    curves = [[4.10e9, 4.20e9], [3.98e9, 4.06e9], [3.90e9, 3.99e9], [3.80e9, 3.89e9]]
    assert measure_spur.reaching_bands(curves, 4.0e9, 0.0) == [1]
    assert measure_spur.reaching_bands(curves, 4.0e9, 20e6) == [1, 2]
    with pytest.raises(MeasureError):
        measure_spur.reaching_bands([4.0e9, 4.1e9], 4.0e9, 0.0)


def modulated_edges(deviation, ratio=32, cycles=8, lead=0.3):
    """Rising edges of ratio * FREF carrying a phase deviation at FREF."""
    f0 = ratio * FREF
    count = int((cycles + 1) * ratio)
    edges = []
    for k in range(count):
        time = k / f0
        for _ in range(20):
            time = (k - deviation / (2 * np.pi) * np.sin(2 * np.pi * FREF * time + lead)) / f0
        edges.append(time)
    return np.array(edges)


def test_phase_deviation_of_a_known_modulation():
    edges = modulated_edges(2e-3)
    found = measure_spur.phase_deviation(edges, 32, FREF, 0.5 * PERIOD, 6)
    assert found == pytest.approx(2e-3, rel=0.01, abs=0)
    assert 20 * np.log10(found / 2) == pytest.approx(-60.0, abs=0.1)


def test_phase_deviation_ignores_a_frequency_offset():
    edges = modulated_edges(1e-3) * (1 + 20e-6)
    assert measure_spur.phase_deviation(edges, 32, FREF, 0.5 * PERIOD, 6) == pytest.approx(
        1e-3, rel=0.02, abs=0)


def test_phase_deviation_refuses_short_or_garbled_edges():
    edges = modulated_edges(1e-3)
    with pytest.raises(MeasureError):
        measure_spur.phase_deviation(edges, 32, FREF, 0.5 * PERIOD, 9)
    with pytest.raises(MeasureError):
        measure_spur.phase_deviation(edges[::-1], 32, FREF, 0.5 * PERIOD, 6)
    with pytest.raises(MeasureError):
        measure_spur.phase_deviation(edges[:2], 32, FREF, 0.0, 1)


def edge_train(frequency, count=40, drift=0.0, start=1e-9):
    """Rising edges at frequency (Hz), whose frequency moves by drift (Hz) each period."""
    periods = 1 / (frequency + drift * np.arange(count))
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_pair_gain_of_a_known_oscillator():
    # 40 MHz apart over 0.1 V either side: 200 MHz/V
    below, above = edge_train(3.98e9), edge_train(4.02e9)
    assert measure_spur.pair_gain(below, above, 0.1, 12, 0.01) == pytest.approx(200e6, rel=1e-9, abs=0)
    # a drift common to both runs leaves the gain as it is
    below, above = edge_train(3.98e9, drift=0.2e6), edge_train(4.02e9, drift=0.2e6)
    assert measure_spur.pair_gain(below, above, 0.1, 12, 0.01) == pytest.approx(200e6, rel=2e-3, abs=0)


def test_pair_gain_refuses_a_swapped_pair():
    with pytest.raises(MeasureError):
        measure_spur.pair_gain(edge_train(4.02e9), edge_train(3.98e9), 0.1, 12, 0.01)


def test_pair_gain_refuses_runs_still_moving_apart():
    # 0.3 MHz a period on one run moves the gain by 4% between the halves of a 12-period read
    below, above = edge_train(3.98e9), edge_train(4.02e9, drift=0.3e6)
    with pytest.raises(MeasureError):
        measure_spur.pair_gain(below, above, 0.1, 12, 0.01)
    assert measure_spur.pair_gain(below, above, 0.1, 12, 0.2) > 200e6


def test_pair_gain_refuses_garbled_edges():
    below, above = edge_train(3.98e9), edge_train(4.02e9)
    garbled = above.copy()
    garbled[-3] = np.nan
    for arguments in ((below, garbled, 0.1, 12, 0.01), (below, above[::-1], 0.1, 12, 0.01),
                      (below, above[:10], 0.1, 12, 0.01), (below, above, 0.1, 11, 0.01),
                      (below, above, 0.0, 12, 0.01), (below, above, 0.1, 12, 0.0)):
        with pytest.raises(MeasureError):
            measure_spur.pair_gain(*arguments)


def pump_pulses(charges, width=200e-12, shifts=None, step=1e-12):
    """A rectangular current pulse of each charge, one a period, starting a quarter period in."""
    t = np.arange(round(len(charges) * PERIOD / step) + 2) * step
    current = np.zeros_like(t)
    span = round(width / step)
    for k, charge in enumerate(charges):
        begin = round((k * PERIOD + PERIOD / 4 + (shifts[k] if shifts else 0.0)) / step)
        current[begin:begin + span] = charge / width
    return t, current


def test_cycle_charges_of_known_pulses():
    t, current = pump_pulses([1e-15, -2e-15, 1e-15])
    rows = measure_spur.cycle_charges(t, current, 0.0, PERIOD, 3, (0, 1)) * 1e15
    assert rows[:, 0] == pytest.approx([1.0, -2.0, 1.0], abs=1e-3)
    # a pulse of width w centred at c gives q sinc(w / T) exp(-j 2 pi c / T)
    share = 200e-12 / PERIOD
    expected = -2.0 * np.sinc(share) * np.exp(-2j * np.pi * (1.25 + share / 2))
    assert rows[1, 1] == pytest.approx(expected, abs=1e-3)


def test_settled_charges_pass_a_steady_train():
    t, current = pump_pulses([1e-15] * 3)
    rows = measure_spur.settled_charges(t, current, 0.0, PERIOD, 3, (0, 1), 0.01e-15)
    assert rows.shape == (3, 2)


def test_settled_charges_refuse_a_growing_charge():
    t, current = pump_pulses([1e-15, 1.1e-15, 1.2e-15])
    with pytest.raises(MeasureError, match="order 0"):
        measure_spur.settled_charges(t, current, 0.0, PERIOD, 3, (0, 1), 0.1e-15)
    # the same charges falling are refused too
    t, current = pump_pulses([1.2e-15, 1.1e-15, 1e-15])
    with pytest.raises(MeasureError, match="order 0"):
        measure_spur.settled_charges(t, current, 0.0, PERIOD, 3, (0, 1), 0.1e-15)


def test_settled_charges_refuse_a_pulse_still_moving_in_time():
    # equal net charge, but the pulse walks by 3% of a period
    t, current = pump_pulses([2e-15] * 3, shifts=[0.0, 120e-12, 240e-12])
    with pytest.raises(MeasureError, match="order 1"):
        measure_spur.settled_charges(t, current, 0.0, PERIOD, 3, (0, 1), 0.1e-15)


def test_settled_charges_refuse_garbled_input():
    t, current = pump_pulses([1e-15] * 3)
    with pytest.raises(MeasureError):
        measure_spur.settled_charges(t, current, 0.0, PERIOD, 1, (0, 1), 0.1e-15)
    with pytest.raises(MeasureError):
        measure_spur.settled_charges(t, current, 0.0, PERIOD, 4, (0, 1), 0.1e-15)
    with pytest.raises(MeasureError):
        measure_spur.settled_charges(t, current, 0.0, PERIOD, 3, (0, 1), 0.0)
    with pytest.raises(MeasureError):
        measure_spur.settled_charges(t, current, 0.0, PERIOD, 3, (), 0.1e-15)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure_spur.settled_charges(t, broken, 0.0, PERIOD, 3, (0, 1), 0.1e-15)
    with pytest.raises(MeasureError):
        measure_spur.settled_charges(t[:-1], current, 0.0, PERIOD, 3, (0, 1), 0.1e-15)


SOLUTION = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
XPFD.up                            2.83511e-07
xvco.vtune                              0.7763
vdd#branch                         -0.00243429

 Reference value :  0.00000e+00
"""


def test_initial_solution_reads_the_nodes_and_leaves_the_branches():
    assert measure_spur.initial_solution(SOLUTION) == {"vdd": 1.8, "xpfd.up": 2.83511e-07,
                                                       "xvco.vtune": 0.7763}


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 1\n",
    "Initial Transient Solution\n--------------------------\n\nNode  Voltage\n",
    SOLUTION.replace("0.7763", "nan"),
    SOLUTION.replace("0.7763", "0.77 V"),
    SOLUTION.replace("                                     1.8", ""),
])
def test_initial_solution_refuses_a_missing_or_garbled_table(log):
    with pytest.raises(MeasureError):
        measure_spur.initial_solution(log)
