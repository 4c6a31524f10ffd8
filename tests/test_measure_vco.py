import numpy as np
import pytest

from tacsyn import measure_vco
from tacsyn.measure import MeasureError


def tank(frequency, conductance, capacitance=1.6e-12, inductance=1e-9):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_band_steps_and_refusal_of_a_rising_code():
    assert measure_vco.band_steps([4.1e9, 4.05e9, 3.98e9]) == pytest.approx([50e6, 70e6])
    with pytest.raises(MeasureError):
        measure_vco.band_steps([4.0e9, 4.05e9])


def test_least_overlap_known_answer():
    low = [3.90e9, 3.85e9]
    mid = [4.00e9, 3.95e9]
    top = [4.10e9, 4.05e9]
    # band 1 tops out at 4.05 GHz, band 0 bottoms at 3.90 GHz, step 50 MHz
    assert measure_vco.least_overlap(low, mid, top) == pytest.approx(3.0)


def test_least_overlap_picks_the_worst_pair_in_either_order():
    low = [4.20e9, 4.10e9, 4.02e9]
    mid = [4.30e9, 4.20e9, 4.10e9]
    top = [4.40e9, 4.25e9, 4.18e9]
    # pairs: (4.25 - 4.20) / 0.1 = 0.5 and (4.18 - 4.10) / 0.1 = 0.8
    assert measure_vco.least_overlap(low, mid, top) == pytest.approx(0.5)
    low = [4.20e9, 4.15e9, 4.02e9]
    top = [4.40e9, 4.30e9, 4.18e9]
    # now (4.30 - 4.20) / 0.1 = 1.0 and (4.18 - 4.15) / 0.1 = 0.3
    assert measure_vco.least_overlap(low, mid, top) == pytest.approx(0.3)


def test_least_overlap_refuses_garbage():
    with pytest.raises(MeasureError):
        measure_vco.least_overlap([3.9e9], [4.0e9], [4.1e9])
    with pytest.raises(MeasureError):
        measure_vco.least_overlap([3.9e9, np.nan], [4.0e9, 3.9e9], [4.1e9, 4.0e9])
    with pytest.raises(MeasureError):
        measure_vco.least_overlap([3.9e9, 3.8e9], [4.0e9, 3.9e9], [4.1e9])
    # top and low swapped: a band that falls with vctrl
    with pytest.raises(MeasureError):
        measure_vco.least_overlap([4.1e9, 4.0e9], [4.0e9, 3.9e9], [3.9e9, 3.8e9])


def test_reach_takes_the_shorter_side_of_any_band():
    mid = [4.00e9, 3.95e9]
    assert measure_vco.reach([3.92e9, 3.86e9], mid, [4.09e9, 4.03e9]) == pytest.approx(80e6)
    assert measure_vco.reach([3.90e9, 3.88e9], mid, [4.09e9, 4.04e9]) == pytest.approx(70e6)


def test_lock_point_on_a_straight_curve():
    vctrl = [0.45, 0.90, 1.34]
    frequency = [4.0e9 + 180e6 * (v - 0.9) for v in vctrl]
    assert measure_vco.lock_point(vctrl, frequency, 4.018e9) == pytest.approx(1.0)
    assert measure_vco.lock_point(vctrl, frequency, 3.982e9) == pytest.approx(0.8)


def test_lock_point_clamps_to_the_window_and_refuses_a_falling_curve():
    vctrl = [0.45, 0.90, 1.34]
    frequency = [3.92e9, 4.0e9, 4.08e9]
    assert measure_vco.lock_point(vctrl, frequency, 3.5e9) == 0.45
    assert measure_vco.lock_point(vctrl, frequency, 4.5e9) == 1.34
    with pytest.raises(MeasureError):
        measure_vco.lock_point(vctrl, frequency[::-1], 4.0e9)
    with pytest.raises(MeasureError):
        measure_vco.lock_point(vctrl[:2], frequency[:2], 4.0e9)


def test_startup_margin_of_a_known_tank():
    frequency = np.linspace(3e9, 5e9, 401)
    passive = tank(frequency, 4e-3)
    active = tank(frequency, 4e-3 - 10e-3)
    assert measure_vco.startup_margin(frequency, active, passive) == pytest.approx(2.5)
    # a core that only adds loss scores below zero, and swapped runs are refused
    assert measure_vco.startup_margin(frequency, tank(frequency, 6e-3), passive) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        measure_vco.startup_margin(frequency, passive, active)


def test_startup_margin_reads_the_loss_at_the_active_resonance():
    frequency = np.linspace(3e9, 5e9, 2001)
    # passive loss falls with frequency, the core pulls the resonance up to 4.5 GHz
    passive = 8e-3 * 3e9 / frequency + 1j * np.zeros_like(frequency)
    passive = passive + 1j * tank(frequency, 0).imag
    active = tank(frequency, -4e-3, capacitance=1 / ((2 * np.pi * 4.5e9) ** 2 * 1e-9))
    loss = 8e-3 * 3e9 / 4.5e9
    assert measure_vco.startup_margin(frequency, active, passive) == pytest.approx(
        (loss + 4e-3) / loss, rel=1e-3)


def test_startup_margin_refuses_missing_or_garbled_sweeps():
    frequency = np.linspace(4.5e9, 5e9, 101)
    with pytest.raises(MeasureError):
        measure_vco.startup_margin(frequency, tank(frequency, 1e-3), tank(frequency, 4e-3))
    frequency = np.linspace(3e9, 5e9, 101)
    broken = tank(frequency, 4e-3)
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        measure_vco.startup_margin(frequency, broken, tank(frequency, 4e-3))
    with pytest.raises(MeasureError):
        measure_vco.startup_margin(frequency, tank(frequency, -1e-3), tank(frequency, -1e-3))
    with pytest.raises(MeasureError):
        measure_vco.startup_margin(frequency[::-1], tank(frequency, 1e-3), tank(frequency, 4e-3))
