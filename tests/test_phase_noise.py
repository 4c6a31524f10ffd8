import os
import subprocess

import numpy as np
import pytest

from tacsyn import measure, phase_noise, sim
from tacsyn.measure import MeasureError

OFFSETS = np.array([1e5, 1e6, 1e7])


def test_phase_shifts_read_a_late_edge_as_a_lag():
    reference = np.arange(10) * 250e-12
    times, shifts = phase_noise.phase_shifts(reference, reference + 2.5e-12, 4e9)
    assert times == pytest.approx(reference, rel=1e-6, abs=0)
    assert shifts == pytest.approx(np.full(10, -2 * np.pi * 0.01), rel=1e-6, abs=0)
    _, shifts = phase_noise.phase_shifts(reference, reference - 5e-12, 4e9)
    assert shifts == pytest.approx(np.full(10, 2 * np.pi * 0.02), rel=1e-6, abs=0)


def test_phase_shifts_pair_the_nearest_edge_when_one_is_missing():
    reference = np.arange(10) * 250e-12
    _, shifts = phase_noise.phase_shifts(reference, reference[1:] + 1e-12, 4e9)
    assert shifts == pytest.approx(np.full(9, -2 * np.pi * 0.004), rel=1e-6, abs=0)


def test_phase_shifts_refuse_a_jump_and_garbage():
    reference = np.arange(10) * 250e-12
    jumped = reference + np.where(np.arange(10) < 5, 0.0, 40e-12)
    with pytest.raises(MeasureError):
        phase_noise.phase_shifts(reference, jumped, 4e9)
    with pytest.raises(MeasureError):
        phase_noise.phase_shifts(reference, reference[::-1], 4e9)
    with pytest.raises(MeasureError):
        phase_noise.phase_shifts(reference, np.append(reference[:-1], np.nan), 4e9)


def test_kick_phases_known_answer():
    reference = np.arange(5) * 250e-12
    phases = phase_noise.kick_phases(reference, [62.5e-12, 625e-12])
    assert phases == pytest.approx([np.pi / 2, np.pi], rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        phase_noise.kick_phases(reference, [1.2e-9])


def test_kick_steps_remove_the_drift_of_earlier_kicks():
    times = np.arange(0, 40e-9, 125e-12)
    kicks = np.array([5e-9, 15e-9, 25e-9])
    steps = np.array([0.02, -0.01, 0.005])
    drift = np.array([1e6, 3e6, -2e6])
    shifts = np.zeros_like(times)
    for kick, step, slope in zip(kicks, steps, drift):
        after = times > kick
        shifts[after] += step + slope * (times[after] - kick)
    found = phase_noise.kick_steps(times, shifts, kicks, 2e-9, times[-1] + 1e-12)
    assert found == pytest.approx(steps, abs=1e-9)


def test_kick_steps_refuse_crowded_kicks_and_short_windows():
    times = np.arange(0, 20e-9, 125e-12)
    shifts = np.zeros_like(times)
    with pytest.raises(MeasureError):
        phase_noise.kick_steps(times, shifts, [5e-9, 6e-9], 2e-9, 20e-9)
    with pytest.raises(MeasureError):
        phase_noise.kick_steps(times, shifts, [5e-9], 0.2e-9, 20e-9)
    with pytest.raises(MeasureError):
        phase_noise.kick_steps(times, shifts[:-1], [5e-9], 2e-9, 20e-9)


def test_isf_scales_by_q_max_over_charge():
    assert phase_noise.isf([0.01, -0.02], 10e-15, 1e-12) == pytest.approx([1.0, -2.0], rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        phase_noise.isf([0.01], 0.0, 1e-12)


def test_fourier_fit_of_a_known_isf():
    phases = np.linspace(0, 2 * np.pi, 23, endpoint=False) + 0.1
    gamma = 0.1 + np.cos(phases) + 0.3 * np.sin(2 * phases)
    coefficients = phase_noise.fourier_fit(phases, gamma, 4)
    assert coefficients[:5] == pytest.approx([0.1, 1.0, 0.0, 0.0, 0.3], abs=1e-12)
    assert phase_noise.fourier_rms(coefficients) == pytest.approx(np.sqrt(0.01 + 0.5 + 0.045), rel=1e-6, abs=0)
    assert phase_noise.fourier_value(coefficients, [0.0]) == pytest.approx([1.1], rel=1e-6, abs=0)


def test_fourier_fit_refuses_too_few_or_bunched_samples():
    with pytest.raises(MeasureError):
        phase_noise.fourier_fit(np.linspace(0, 6, 8), np.ones(8), 3)
    with pytest.raises(MeasureError):
        phase_noise.fourier_fit(np.linspace(0, 1, 20), np.ones(20), 3)
    with pytest.raises(MeasureError):
        phase_noise.fourier_fit(np.linspace(0, 6, 20), np.full(20, np.nan), 3)


def flat(density, count=32):
    return np.full((count, OFFSETS.size), density), np.full(count, density)


def test_white_noise_through_a_sine_isf():
    phases = 2 * np.pi * np.arange(32) / 32
    low, high = flat(1e-22)
    q_max = 1e-12
    value = phase_noise.ssb_phase_noise(OFFSETS, np.sin(phases), low, high, q_max)
    # Gamma_rms^2 = 1/2
    expected = 0.5 * 1e-22 / (2 * q_max ** 2 * (2 * np.pi * OFFSETS) ** 2)
    assert value == pytest.approx(expected, rel=1e-9, abs=0)
    # twice Gamma is four times the noise
    doubled = phase_noise.ssb_phase_noise(OFFSETS, 2 * np.sin(phases), low, high, q_max)
    assert doubled == pytest.approx(4 * expected, rel=1e-9, abs=0)


def test_baseband_noise_through_the_dc_value():
    phases = 2 * np.pi * np.arange(32) / 32
    low = np.full((32, OFFSETS.size), 1e-20)
    high = np.zeros(32)
    q_max = 1e-12
    value = phase_noise.ssb_phase_noise(OFFSETS, 0.25 + np.sin(phases), low, high, q_max)
    # c0 = 0.5, and the sine takes no part
    expected = 0.5 ** 2 * 1e-20 / (8 * q_max ** 2 * (2 * np.pi * OFFSETS) ** 2)
    assert value == pytest.approx(expected, rel=1e-9, abs=0)


def test_cyclostationary_noise_in_either_order():
    phases = 2 * np.pi * np.arange(32) / 32
    gamma = np.cos(phases)
    # noise only while gamma is positive, then only while it is negative; the quarter
    # points, where cos rounds to either sign, carry none
    on = (gamma > 1e-9).astype(float) * 1e-22
    off = (gamma < -1e-9).astype(float) * 1e-22
    low = np.zeros((32, OFFSETS.size))
    forward = phase_noise.ssb_phase_noise(OFFSETS, gamma, low, on, 1e-12)
    backward = phase_noise.ssb_phase_noise(OFFSETS, gamma, low, off, 1e-12)
    # mean(Gamma^2 S) less mean(Gamma S^0.5)^2 S, over phases with noise
    share = np.mean(gamma ** 2 * on / 1e-22) - np.mean(gamma * np.sqrt(on / 1e-22)) ** 2
    expected = share * 1e-22 / (2 * 1e-24 * (2 * np.pi * OFFSETS) ** 2)
    assert forward == pytest.approx(expected, rel=1e-9, abs=0)
    assert backward == pytest.approx(forward, rel=1e-9, abs=0)
    assert share < 0.5 / 2


def test_ssb_phase_noise_refuses_garbage():
    phases = 2 * np.pi * np.arange(32) / 32
    low, high = flat(1e-22)
    with pytest.raises(MeasureError):
        phase_noise.ssb_phase_noise(OFFSETS, np.sin(phases), low, -high, 1e-12)
    with pytest.raises(MeasureError):
        phase_noise.ssb_phase_noise(OFFSETS, np.sin(phases), low[:, :2], high, 1e-12)
    with pytest.raises(MeasureError):
        phase_noise.ssb_phase_noise(-OFFSETS, np.sin(phases), low, high, 1e-12)
    with pytest.raises(MeasureError):
        phase_noise.ssb_phase_noise(OFFSETS, np.full(32, np.nan), low, high, 1e-12)


def test_fm_phase_noise_and_dbc():
    value = phase_noise.fm_phase_noise(np.array([1e6]), np.array([2e4]))
    assert phase_noise.dbc(value) == pytest.approx([-80.0], rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        phase_noise.dbc([0.0])


def test_leeson_known_answer():
    # 2 kT / P (f0 / (2 Q df))^2 at 1 mW, Q = 10, 4 GHz, 1 MHz, 27 C
    value = phase_noise.leeson([1e6], 4e9, 10, 1e-3, 27)
    thermal = 1.380649e-23 * 300.15
    assert value == pytest.approx([2 * thermal / 1e-3 * 200.0 ** 2], rel=1e-6, abs=0)


def test_device_noise_splits_totals_and_flicker():
    rows = {
        "onoise_spectrum": np.array([3.0, 3.0]),
        "onoise.m.xm1.msky130_fd_pr__nfet_01v8_lvt": np.array([2.0, 1.0]),
        "onoise.m.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([1.5, 0.5]),
        "onoise.m.xm1.msky130_fd_pr__nfet_01v8_lvt.id": np.array([1.3, 0.8]),
        "onoise_r1": np.array([0.5, 0.5]),
        "onoise_r1_thermal": np.array([0.5, 0.5]),
        "onoise_r1_1overf": np.array([0.0, 0.0]),
        "onoise_r10": np.array([0.1, 0.1]),
    }
    found = phase_noise.device_noise(rows)
    assert set(found) == {"m.xm1.msky130_fd_pr__nfet_01v8_lvt", "r1", "r10"}
    total, flicker = found["m.xm1.msky130_fd_pr__nfet_01v8_lvt"]
    assert total == pytest.approx([4.0, 1.0], rel=1e-6, abs=0)
    assert flicker == pytest.approx([2.25, 0.25], rel=1e-6, abs=0)
    assert found["r10"][1] == pytest.approx([0.0, 0.0], rel=1e-6, abs=0)
    rows["onoise_r1"] = np.array([0.5, -0.5])
    with pytest.raises(MeasureError):
        phase_noise.device_noise(rows)
    with pytest.raises(MeasureError):
        phase_noise.device_noise({"onoise_spectrum": np.ones(2)})


def test_read_noise_keeps_names_and_refuses_garbage(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency frequency onoise_r1\n1e3 1e3 2e-12\n1e4 1e4 2e-12\n")
    frequency, rows = phase_noise.read_noise(path)
    assert frequency == pytest.approx([1e3, 1e4], rel=1e-6, abs=0)
    assert set(rows) == {"onoise_r1"}
    path.write_text("frequency frequency onoise_r1\n1e3 1e3 2e-12\n1e4 1e4\n")
    with pytest.raises(ValueError):
        phase_noise.read_noise(path)
    path.write_text("frequency onoise_r1\n1e3 nan\n1e4 2e-12\n")
    with pytest.raises(ValueError):
        phase_noise.read_noise(path)
    with pytest.raises(OSError):
        phase_noise.read_noise(tmp_path / "absent.txt")


# Leeson's case: an ideal parallel tank whose resistor is its only noise,
# held by a noiseless limiter
INDUCTANCE = 1e-9
CAPACITANCE = 1e-12
RESISTANCE = 300.0
LIMIT = 2e-3
KICKS = 30
KICK_CHARGE = 8e-15
KICK_START = 6e-9
PHASES = 16


def run_deck(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sim.SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]


def tank(name):
    return (f"l{name} {name} 0 {INDUCTANCE:g}\nc{name} {name} 0 {CAPACITANCE:g}\n"
            f"r{name} {name} 0 {RESISTANCE:g}\n"
            f"b{name} {name} 0 i=-{LIMIT:g}*tanh(v({name})/0.05)\n.ic v({name})=0.7\n")


@pytest.mark.skipif(subprocess.run(["which", "ngspice"], capture_output=True).returncode != 0,
                    reason="ngspice is not installed")
def test_leeson_tank_through_the_isf_and_noise(tmp_path):
    carrier = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE))
    period = 1 / carrier
    spacing = 10.618 * period
    kicks = KICK_START + spacing * np.arange(KICKS)
    height = KICK_CHARGE / 13e-12
    points = " ".join(f"{k - 8e-12:.6e} 0 {k - 5e-12:.6e} {height:g} {k + 5e-12:.6e} {height:g} "
                      f"{k + 8e-12:.6e} 0" for k in kicks)
    stop = kicks[-1] + spacing
    deck = (f"leeson tank impulse sensitivity\n{tank('a')}{tank('b')}ikick 0 b pwl(0 0 {points})\n"
            + sim.control(f"tran {period / 200:.4e} {stop:.4e} {KICK_START - 2e-9:.4e} {period / 200:.4e} uic",
                          "wrdata waves.txt v(a) v(b)")
            + ".end\n")
    run_deck(tmp_path / "tran", "tran", deck)
    table = sim.read_wrdata(tmp_path / "tran" / "waves.txt", ["a", "b"])
    t = table["time"]
    reference = measure.crossings(t, table["a"], 0.0, "both")
    rising = measure.crossings(t, table["a"], 0.0, "rise")
    frequency = measure.frequency(t, table["a"], 0.0)
    amplitude = np.ptp(table["a"][t > rising[-3]]) / 2
    q_max = CAPACITANCE * amplitude

    times, shifts = phase_noise.phase_shifts(reference, measure.crossings(t, table["b"], 0.0, "both"), frequency)
    steps = phase_noise.kick_steps(times, shifts, kicks, 0.6e-9, times[-1] + 1e-15)
    gamma = phase_noise.isf(steps, KICK_CHARGE, q_max)
    fit = phase_noise.fourier_fit(phase_noise.kick_phases(rising, kicks), gamma, 4)
    assert phase_noise.fourier_rms(fit) ** 2 == pytest.approx(0.5, rel=0.1, abs=0)

    # the resistor's own density, held as the bench holds a device
    deck = (f"leeson tank resistor noise\nvhold a 0 dc 0.3\nr1 a b {RESISTANCE:g}\nvsense b 0 dc 0\n"
            "rsum sum 0 1 noisy=0\nfsum sum 0 vsense 1\nvin in 0 dc 0 ac 1\nrin in 0 1k\n"
            + sim.control("noise v(sum) vin dec 5 1e4 1e8 1", "setplot noise1", "wrdata noise.txt all")
            + ".end\n")
    run_deck(tmp_path / "noise", "noise", deck)
    noise_frequency, rows = phase_noise.read_noise(tmp_path / "noise" / "noise.txt")
    density, flicker = phase_noise.device_noise(rows)["r1"]
    assert flicker == pytest.approx(np.zeros_like(flicker), rel=1e-6, abs=0)

    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    low = np.tile(np.interp(OFFSETS, noise_frequency, density), (PHASES, 1))
    high = np.full(PHASES, np.median(density))
    estimate = phase_noise.ssb_phase_noise(OFFSETS, phase_noise.fourier_value(fit, phases), low, high, q_max)
    quality = RESISTANCE / (2 * np.pi * frequency * INDUCTANCE)
    power = amplitude ** 2 / (2 * RESISTANCE)
    expected = phase_noise.leeson(OFFSETS, frequency, quality, power, 27)
    assert phase_noise.dbc(estimate) == pytest.approx(phase_noise.dbc(expected), abs=1.0)
