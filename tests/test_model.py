import pathlib

import numpy as np
import pytest
import scipy.optimize

from tacsyn import behaviour, measure, measure_model, model

# plan loop of the architecture's Loop section
NOMINAL = dict(icp=250e-6, kvco=180e6, r=11.8e3, c1=25e-12, c2=1.2e-12)


def continuous_gain(omega, icp, kvco, r, c1, c2, ratio=32):
    """Icp*Kvco*Z(s)/(N*s) of the continuous-time loop, written out."""
    s = 1j * omega
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return icp * kvco * impedance / (ratio * s)


def continuous_answers(**values):
    def closed(f):
        gain = continuous_gain(2 * np.pi * f, **values)
        return np.abs(gain / (1 + gain)) ** 2 - 0.5

    def unity(f):
        return np.abs(continuous_gain(2 * np.pi * f, **values)) - 1

    return scipy.optimize.brentq(closed, 1e5, 1e8), scipy.optimize.brentq(unity, 1e5, 1e8)


def test_bandwidth_is_the_closed_loop_corner_not_the_unity_gain():
    bandwidth, unity = continuous_answers(**NOMINAL)
    assert bandwidth / unity > 1.3

    errors = []
    for fref in (125e6, 1e9, 4e9, 16e9):
        loop = model.Loop(fref=fref, **NOMINAL)
        errors.append(abs(model.bandwidth(loop) / bandwidth - 1))
        assert model.unity_gain(loop) == pytest.approx(unity, rel=0.03, abs=0)
    assert errors == sorted(errors, reverse=True)
    assert errors[-1] < 0.02
    assert errors[0] > errors[-1]


def test_bandwidth_follows_a_doubled_pump_current():
    single = model.bandwidth(model.Loop(fref=16e9, **NOMINAL))
    doubled = model.bandwidth(model.Loop(fref=16e9, **dict(NOMINAL, icp=500e-6)))
    expected = continuous_answers(**dict(NOMINAL, icp=500e-6))[0]
    assert doubled == pytest.approx(expected, rel=0.02, abs=0)
    assert doubled / single > 1.5


def sampled_second_order(theta, gain, tau, period):
    """G on the unit circle for g[k] = gain*(k*T + tau), k >= 1, in closed form."""
    half = np.sin(theta / 2)
    return gain * (-period / (4 * half**2) - 1j * tau * np.exp(-1j * theta / 2) / (2 * half))


def second_order_loop(fref, delay=0.0, r=11.8e3):
    """A loop whose C2 is too small to matter: Z = R + 1/(s*C1)."""
    return model.Loop(icp=250e-6, kvco=180e6, r=r, c1=25e-12, c2=25e-18,
                      fref=fref, delay=delay)


@pytest.mark.parametrize("delay", [0.0, 1e-9])
def test_phase_margin_of_the_sampled_second_order_loop(delay):
    fref = 50e6
    loop = second_order_loop(fref, delay)
    period = 1 / fref
    gain = loop.icp * loop.kvco * period / (loop.ratio * loop.c1)
    # a delayed charge moves the samples to k*T - delay, so tau shrinks by it
    tau = loop.r * loop.c1 - delay

    theta = scipy.optimize.brentq(
        lambda x: np.abs(sampled_second_order(x, gain, tau, period)) - 1, 1e-4, 3.0)
    expected = np.degrees(np.angle(-sampled_second_order(theta, gain, tau, period)))
    crossover = theta * fref / (2 * np.pi)
    continuous = np.degrees(np.arctan(2 * np.pi * crossover * loop.r * loop.c1))

    assert model.unity_gain(loop) == pytest.approx(crossover, rel=1e-4, abs=0)
    assert model.phase_margin(loop) == pytest.approx(expected, abs=0.05)
    assert continuous - expected > 2


def second_order_error(loop, times):
    """Phase error of the continuous second-order loop after a unit step."""
    natural = np.sqrt(loop.icp * loop.kvco / (loop.ratio * loop.c1))
    damping = natural * loop.r * loop.c1 / 2
    assert 0.4 < damping < 0.6
    damped = natural * np.sqrt(1 - damping**2)
    return np.exp(-damping * natural * times) * (
        np.cos(damped * times) - damping / np.sqrt(1 - damping**2) * np.sin(damped * times))


def test_step_response_of_the_second_order_loop():
    fref = 16e9
    # damping of 0.5
    loop = second_order_loop(fref, r=5.33e3)
    step = 200e-12

    times, errors = model.phase_step(loop, step, cycles=int(2e-6 * fref))
    expected = step * second_order_error(loop, times)
    assert errors[0] == pytest.approx(step, rel=1e-6, abs=0)
    assert np.max(np.abs(errors - expected)) < 0.01 * step

    _, mirrored = model.phase_step(loop, -step, cycles=200)
    assert mirrored == pytest.approx(-errors[:200], rel=1e-6, abs=0)


def test_port_branch_lag_and_delay_cost_margin():
    plain = model.Loop(fref=125e6, **NOMINAL)
    branch = model.Loop(fref=125e6, r_port=20e3, c_port=0.3e-12, **NOMINAL)
    late = model.Loop(fref=125e6, delay=2e-9, **NOMINAL)
    margin = model.phase_margin(plain)
    assert model.phase_margin(branch) < margin - 1
    assert model.phase_margin(late) < margin - 1


def test_lag_costs_its_phase_at_the_crossover():
    # sampled fast enough, the lag costs atan(w*tau) of the continuous loop
    plain = model.Loop(fref=16e9, **NOMINAL)
    lag = model.Loop(fref=16e9, port_lag=2e-9, **NOMINAL)
    cost = np.degrees(np.arctan(2 * np.pi * model.unity_gain(plain) * 2e-9))
    assert model.phase_margin(plain) - model.phase_margin(lag) == pytest.approx(cost, rel=0.01, abs=0)


def test_a_branch_of_tiny_resistance_is_a_plain_capacitance():
    merged = model.Loop(fref=125e6, **dict(NOMINAL, c2=1.5e-12))
    branch = model.Loop(fref=125e6, r_port=1.0, c_port=0.3e-12, **NOMINAL)
    assert model.bandwidth(branch) == pytest.approx(model.bandwidth(merged), rel=1e-4, abs=0)
    assert model.phase_margin(branch) == pytest.approx(model.phase_margin(merged), abs=0.01)


def test_loop_refuses_bad_values():
    with pytest.raises(ValueError):
        model.Loop(fref=125e6, **dict(NOMINAL, c1=0.0))
    with pytest.raises(ValueError):
        model.Loop(fref=125e6, **dict(NOMINAL, r=float("nan")))
    with pytest.raises(ValueError):
        model.Loop(fref=125e6, r_port=1e3, **NOMINAL)
    with pytest.raises(ValueError):
        model.Loop(fref=125e6, delay=9e-9, **NOMINAL)
    with pytest.raises(ValueError):
        model.Loop(fref=125e6, port_lag=-1e-9, **NOMINAL)


def test_unstable_or_unreachable_loop_has_no_crossing():
    # pump current so low that the gain never falls through 1 above the grid's floor
    weak = model.Loop(fref=125e6, **dict(NOMINAL, icp=1e-15))
    with pytest.raises(ValueError):
        model.unity_gain(weak)


def test_hold_time_slews_then_settles():
    # 30 pF from 0 V to 0.9 V at 50 uA: slew to 5 mV, then 100 ohm settling to 9 mV is done
    time = model.hold_time(30e-12, 0.0, 0.9, 50e-6, 100.0)
    assert time == pytest.approx((0.9 - 5e-3) * 30e-12 / 50e-6, rel=1e-9, abs=0)
    assert model.hold_time(30e-12, 1.8, 0.9, 50e-6, 100.0) == pytest.approx(time, rel=1e-6, abs=0)
    # a weak limit takes twice as long
    assert model.hold_time(30e-12, 0.0, 0.9, 25e-6, 100.0) == pytest.approx(2 * time, rel=0.01, abs=0)
    # a large output resistance settles exponentially
    slow = model.hold_time(30e-12, 0.0, 0.9, 50e-6, 1e6)
    assert slow == pytest.approx(1e6 * 30e-12 * np.log(0.9 / 9e-3), rel=1e-9, abs=0)
    assert model.hold_time(30e-12, 0.905, 0.9, 50e-6, 100.0) == 0.0
    with pytest.raises(ValueError):
        model.hold_time(30e-12, 0.0, 0.9, 0.0, 100.0)


def test_loop_from_a_parameter_set():
    corner = behaviour.load_corner(pathlib.Path(__file__).parent / "cases" / "corner_tt.toml")
    loop = model.from_corner(corner, 5, 32, 125e6)
    assert loop.icp == pytest.approx(32 * corner.i_unit, rel=1e-6, abs=0)
    assert loop.kvco == corner.gain_hz_per_v[5]
    assert loop.port_lag == pytest.approx(corner.port_r * corner.port_c, rel=1e-6, abs=0)
    assert model.from_corner(corner, 5, 16, 125e6).icp == pytest.approx(loop.icp / 2, rel=1e-6, abs=0)


def test_step_figures_of_the_second_order_loop():
    fref = 16e9
    loop = second_order_loop(fref, r=5.33e3)
    # the continuous loop's error on a fine grid is the known answer
    times = np.linspace(0, 4e-6, 400001)
    error = second_order_error(loop, times)
    outside = np.nonzero(np.abs(error) > 0.1)[0][-1]

    settling, overshoot = model.step_figures(loop, 200e-12, cycles=int(4e-6 * fref))
    assert overshoot == pytest.approx(-error.min(), rel=0.01, abs=0)
    assert settling == pytest.approx(times[outside], rel=0.01, abs=0)


def test_flat_phase_noise_integrates_to_its_known_jitter():
    freq = np.linspace(10e3, 62.5e6, 50)
    sigma = model.integrated_jitter(freq, np.full(freq.size, -120.0), 4e9)
    expected = np.sqrt(2 * 1e-12 * (62.5e6 - 10e3)) / (2 * np.pi * 4e9)
    assert sigma == pytest.approx(expected, rel=1e-9, abs=0)
    # 3 dB more noise is a factor of sqrt(2), a carrier twice as fast halves the time
    assert model.integrated_jitter(freq, np.full(freq.size, -120 + 10 * np.log10(2)),
                                   4e9) == pytest.approx(np.sqrt(2) * expected, rel=1e-9, abs=0)
    assert model.integrated_jitter(freq, np.full(freq.size, -120.0), 8e9) == pytest.approx(
        expected / 2, rel=1e-9, abs=0)


def test_phase_noise_and_time_density_are_inverse():
    l_dbc = np.array([-150.0, -120.0, -90.0])
    density = model.time_density(l_dbc, 125e6)
    assert model.phase_noise(density, 125e6) == pytest.approx(l_dbc, rel=1e-6, abs=0)
    # -150 dBc/Hz at 125 MHz is 2e-15 rad^2/Hz
    assert density[0] == pytest.approx(2e-15 / (2 * np.pi * 125e6) ** 2, rel=1e-9, abs=0)
    # 1 ps rms per edge at 125 MHz spreads 1.6e-32 s^2/Hz over the half band
    assert model.edge_density(1e-12, 125e6) == pytest.approx(1.6e-32, rel=1e-9, abs=0)


@pytest.mark.parametrize("freq, values", [
    ([1e4], [-100.0]),
    ([1e4, 1e5], [-100.0]),
    ([1e5, 1e4], [-100.0, -100.0]),
    ([0.0, 1e4], [-100.0, -100.0]),
    ([1e4, 1e5], [-100.0, float("nan")]),
    ([[1e4, 1e5]], [[-100.0, -100.0]]),
])
def test_garbled_spectrum_is_refused(freq, values):
    with pytest.raises(ValueError):
        model.integrated_jitter(freq, values, 4e9)


def test_reference_noise_passes_in_band_and_oscillator_noise_is_corrected():
    loop = model.Loop(fref=125e6, **NOMINAL)
    low = np.array([1e3, 10e3])
    assert np.abs(model.reference_transfer(loop, low)) == pytest.approx(1, abs=2e-3)
    assert np.all(np.abs(model.vco_transfer(loop, low)) < 1e-3)
    # the reference reaches the output N^2 stronger in phase within the band
    density = model.time_density(-150.0, loop.fref)
    output = model.phase_noise(np.abs(model.reference_transfer(loop, low)) ** 2 * density,
                               loop.ratio * loop.fref)
    assert output == pytest.approx(-150 + 20 * np.log10(32), abs=0.02)
    # well above the bandwidth the loop leaves the oscillator alone
    high = np.array([40e6])
    assert np.abs(model.vco_transfer(loop, high)) == pytest.approx(1, abs=0.15)
    assert np.abs(model.reference_transfer(loop, high)) < 0.2


def test_pump_noise_enters_as_a_reference_error_of_t_over_icp():
    loop = model.Loop(fref=125e6, **NOMINAL)
    transfer = model.pump_transfer(loop, np.array([10e3]))
    assert np.abs(transfer) == pytest.approx(loop.period / loop.icp, rel=2e-3, abs=0)
    doubled = model.Loop(fref=125e6, **dict(NOMINAL, icp=500e-6))
    assert np.abs(model.pump_transfer(doubled, np.array([10e3]))) == pytest.approx(
        np.abs(transfer) / 2, rel=5e-3, abs=0)


def test_resistor_noise_above_the_band_tunes_the_free_oscillator():
    # with C2 negligible the resistor's voltage sits on vctrl above the R-C1 corner
    fref = 16e9
    loop = second_order_loop(fref)
    offset = 20 * model.unity_gain(loop)
    expected = loop.kvco * loop.period / (loop.ratio * 2 * np.pi * offset)
    transfer = model.resistor_transfer(loop, np.array([offset]))[0]
    assert np.abs(transfer) == pytest.approx(expected, rel=0.1, abs=0)
    # inside the band the loop takes it out
    inside = model.unity_gain(loop) / 100
    free = loop.kvco * loop.period / (loop.ratio * 2 * np.pi * inside)
    assert np.abs(model.resistor_transfer(loop, np.array([inside]))[0]) < 0.01 * free


def settling_loop():
    return model.Loop(icp=241e-6, kvco=190.6e6, r=11.8e3, c1=25.05e-12, c2=0.679e-12, fref=125e6,
                      r_port=1.19e3, c_port=1.1e-12, port_lag=1.16e-9, delay=350e-12)


def test_settling_cycles_cover_the_model_and_its_settled_value():
    loop = settling_loop()
    move = 1 / 125e6 - 1 / 125.5e6
    phase, frequency = model.settling_cycles(loop, 200e-12, move, (1.5, 2.0), 16, 400)
    settling, _ = model.step_figures(loop, 200e-12, 400)
    assert phase == int(np.ceil(1.5 * settling * 125e6)) + 17
    assert 60 < phase < 120 and 60 < frequency < 120


def test_the_model_against_itself_through_the_bench_rule_reads_no_error():
    loop = settling_loop()
    move = 1 / 125e6 - 1 / 125.5e6
    phase, frequency = model.settling_cycles(loop, 200e-12, move, (1.5, 2.0), 16, 400)
    count = phase + frequency + 1
    lateness = 200e-12 + np.maximum(np.arange(count) - phase, 0) * move
    errors = model.error_response(loop, lateness)
    periods = np.r_[np.full(phase, 1 / 125e6), np.full(frequency, 1 / 125.5e6)]
    ref = 20e-9 + np.r_[0.0, np.cumsum(periods)]
    # the errors as the bench reads them, from edges
    measured = measure.phase_errors(ref, ref + errors)
    ran = measure_model.settling_figures(ref, measured, phase, move)
    predicted = measure_model.settling_figures(ref, errors, phase, move)
    for name in ("settling", "overshoot", "frequency_settling", "frequency_overshoot"):
        assert measure_model.relative_error(predicted[name], ran[name]) == pytest.approx(0, abs=1e-6)
    assert ran["overshoot"] > 0.1 and ran["settling"] > 200e-9


def test_a_response_cut_short_of_settling_is_refused():
    loop = settling_loop()
    times, errors = model.phase_step(loop, 200e-12, 34)
    with pytest.raises(measure.MeasureError):
        measure_model.settled_figures(times, errors, 200e-12)
