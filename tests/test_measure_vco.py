import pathlib
import sys
import types

import numpy as np
import pytest

from tacsyn import measure_vco
from tacsyn.measure import MeasureError


def tank(frequency, conductance, capacitance=1.6e-12, inductance=1e-9):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_band_steps_and_refusal_of_a_rising_code():
    assert measure_vco.band_steps([4.1e9, 4.05e9, 3.98e9]) == pytest.approx([50e6, 70e6], rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure_vco.band_steps([4.0e9, 4.05e9])


def test_least_overlap_known_answer():
    low = [3.90e9, 3.85e9]
    mid = [4.00e9, 3.95e9]
    top = [4.10e9, 4.05e9]
    # band 1 tops out at 4.05 GHz, band 0 bottoms at 3.90 GHz, step 50 MHz
    assert measure_vco.least_overlap(low, mid, top) == pytest.approx(3.0, rel=1e-6, abs=0)


def test_least_overlap_picks_the_worst_pair_in_either_order():
    low = [4.20e9, 4.10e9, 4.02e9]
    mid = [4.30e9, 4.20e9, 4.10e9]
    top = [4.40e9, 4.25e9, 4.18e9]
    # pairs: (4.25 - 4.20) / 0.1 = 0.5 and (4.18 - 4.10) / 0.1 = 0.8
    assert measure_vco.least_overlap(low, mid, top) == pytest.approx(0.5, rel=1e-6, abs=0)
    low = [4.20e9, 4.15e9, 4.02e9]
    top = [4.40e9, 4.30e9, 4.18e9]
    # now (4.30 - 4.20) / 0.1 = 1.0 and (4.18 - 4.15) / 0.1 = 0.3
    assert measure_vco.least_overlap(low, mid, top) == pytest.approx(0.3, rel=1e-6, abs=0)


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
    assert measure_vco.reach([3.92e9, 3.86e9], mid, [4.09e9, 4.03e9]) == pytest.approx(80e6, rel=1e-6, abs=0)
    assert measure_vco.reach([3.90e9, 3.88e9], mid, [4.09e9, 4.04e9]) == pytest.approx(70e6, rel=1e-6, abs=0)


def test_lock_point_on_a_straight_curve():
    vctrl = [0.45, 0.90, 1.34]
    frequency = [4.0e9 + 180e6 * (v - 0.9) for v in vctrl]
    assert measure_vco.lock_point(vctrl, frequency, 4.018e9) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert measure_vco.lock_point(vctrl, frequency, 3.982e9) == pytest.approx(0.8, rel=1e-6, abs=0)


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
    assert measure_vco.startup_margin(frequency, active, passive) == pytest.approx(2.5, rel=1e-6, abs=0)
    # a core that only adds loss scores below zero, and swapped runs are refused
    assert measure_vco.startup_margin(frequency, tank(frequency, 6e-3), passive) == pytest.approx(-0.5, rel=1e-6, abs=0)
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
        (loss + 4e-3) / loss, rel=1e-3, abs=0)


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


def swing(t, envelope):
    return envelope * np.sin(2 * np.pi * 4e9 * t)


def test_held_amplitude_passes_a_settled_swing_and_refuses_a_dying_one():
    t = np.linspace(0, 24e-9, 24001)
    settled = swing(t, 0.6 + 0.3 * np.exp(-t / 3e-9))
    assert measure_vco.held_amplitude(t, settled, 12e-9, 1e-9, 0.2, 0.85) == pytest.approx(1.2, rel=1e-3, abs=0)
    # above the floor at the end, but halving every 12 ns
    dying = swing(t, 1.0 * 2 ** (-t / 12e-9))
    with pytest.raises(MeasureError):
        measure_vco.held_amplitude(t, dying, 12e-9, 1e-9, 0.2, 0.85)
    # a growing swing passes
    assert measure_vco.held_amplitude(t, swing(t, 0.2 + t / 24e-9), 12e-9, 1e-9, 0.2, 0.85) > 2


def test_held_amplitude_refuses_a_small_swing_and_a_bad_window():
    t = np.linspace(0, 24e-9, 24001)
    with pytest.raises(MeasureError):
        measure_vco.held_amplitude(t, swing(t, 0.05), 12e-9, 1e-9, 0.2, 0.85)
    with pytest.raises(MeasureError):
        measure_vco.held_amplitude(t, swing(t, 1.0), 23.8e-9, 1e-9, 0.2, 0.85)
    broken = swing(t, 1.0)
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure_vco.held_amplitude(t, broken, 12e-9, 1e-9, 0.2, 0.85)


def phase_modulated_edges(carrier, deviation, modulation, phase=0.0, stop=60e-9):
    """Rising crossings of sin(2 pi carrier t + deviation sin(2 pi modulation t + phase))."""
    t = np.linspace(0, stop, 600001)
    total = carrier * t + deviation / (2 * np.pi) * np.sin(2 * np.pi * modulation * t + phase)
    cycles = np.arange(np.ceil(total[0]), np.floor(total[-1]) + 1)
    return np.interp(cycles, total, t)


def test_phase_deviation_of_a_known_modulation():
    reference = phase_modulated_edges(4.0e9, 0.0, 125e6)
    modulated = phase_modulated_edges(4.0e9, 0.02, 125e6, phase=0.7)
    assert measure_vco.phase_deviation(modulated, reference, 125e6, 20e-9, 59e-9) == pytest.approx(0.02, rel=0.02, abs=0)
    # a steady offset of 2 MHz between the two is taken out by the slope
    offset = phase_modulated_edges(4.002e9, 0.005, 125e6)
    assert measure_vco.phase_deviation(offset, reference, 125e6, 20e-9, 59e-9) == pytest.approx(0.005, rel=0.05, abs=0)
    # modulation at another frequency is not counted
    other = phase_modulated_edges(4.0e9, 0.02, 31.25e6)
    assert measure_vco.phase_deviation(other, reference, 125e6, 20e-9, 52e-9) < 0.004


def test_phase_deviation_refuses_short_or_garbled_edges():
    reference = phase_modulated_edges(4.0e9, 0.0, 125e6)
    modulated = phase_modulated_edges(4.0e9, 0.02, 125e6)
    with pytest.raises(MeasureError):
        measure_vco.phase_deviation(modulated, reference, 125e6, 20e-9, 30e-9)
    with pytest.raises(MeasureError):
        measure_vco.phase_deviation(modulated[:100], reference, 125e6, 20e-9, 59e-9)
    with pytest.raises(MeasureError):
        measure_vco.phase_deviation(modulated[::-1], reference, 125e6, 20e-9, 59e-9)
    broken = modulated.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        measure_vco.phase_deviation(broken, reference, 125e6, 20e-9, 59e-9)


def test_sideband_of_a_known_deviation():
    # 130 MHz/V and 15 mV at 125 MHz: 0.0156 rad, about -42.2 dBc
    assert measure_vco.sideband_dbc(130e6 * 15e-3 / 125e6) == pytest.approx(-42.16, abs=0.01)
    assert measure_vco.sideband_dbc(0.002) == pytest.approx(-60.0, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure_vco.sideband_dbc(0.0)


def test_oxide_stress_picks_the_largest_in_either_order():
    voltages = {"g": np.array([0.0, 2.1]), "d": np.array([0.0, 0.1]), "s": np.array([0.0, 0.5]),
                "h": np.array([1.8, 1.8]), "x": np.array([-0.6, 0.0]), "b": np.zeros(2)}
    devices = {"first": ("g", "d", "s", "b", "n"), "second": ("h", "s", "x", "b", "n")}
    assert measure_vco.oxide_stress(devices, voltages) == pytest.approx((2.4, "second", "vgs"))
    devices = {"second": ("h", "x", "s", "b", "n"), "first": ("g", "d", "s", "b", "n")}
    assert measure_vco.oxide_stress(devices, voltages) == pytest.approx((2.4, "second", "vgd"))
    voltages["h"] = np.array([1.0, 1.0])
    assert measure_vco.oxide_stress(devices, voltages) == pytest.approx((2.0, "first", "vgd"))


def test_oxide_stress_counts_gate_to_body_only_without_a_channel():
    # gate 2.5 V over a body at 0 with source and drain at 1.5 V: inverted, 1.0 V across the oxide
    voltages = {"g": np.array([2.5, 2.5]), "d": np.array([1.5, 1.5]), "s": np.array([1.5, 1.5]),
                "b": np.zeros(2), "low": np.array([-0.7, -0.3])}
    assert measure_vco.oxide_stress({"m": ("g", "d", "s", "b", "n")}, voltages) == pytest.approx((1.0, "m", "vgs"))
    # gate below both source and drain: accumulated, gate to body is the oxide voltage
    voltages["s"] = np.array([0.2, 0.2])
    voltages["d"] = np.array([0.4, 0.4])
    assert measure_vco.oxide_stress({"m": ("low", "d", "s", "g", "n")}, voltages) == pytest.approx((3.2, "m", "vgb"))
    # the same nodes on a p device leave the gate under its channel, so gate to body does not count
    assert measure_vco.oxide_stress({"m": ("low", "d", "s", "g", "p")}, voltages) == pytest.approx((1.1, "m", "vgd"))
    # a p device with its gate above source and drain
    voltages["nwell"] = np.full(2, 1.8)
    assert measure_vco.oxide_stress({"m": ("g", "d", "s", "low", "p")}, voltages) == pytest.approx((3.2, "m", "vgb"))


def test_oxide_stress_refuses_a_missing_node():
    with pytest.raises(MeasureError):
        measure_vco.oxide_stress({"m": ("g", "d", "s", "b", "n")}, {"g": np.zeros(2), "d": np.zeros(2),
                                                                   "s": np.zeros(2)})
    with pytest.raises(MeasureError):
        measure_vco.oxide_stress({}, {"g": np.zeros(2)})
    with pytest.raises(MeasureError):
        measure_vco.oxide_stress({"m": ("g", "d", "s", "b")}, {node: np.zeros(2) for node in "gdsb"})
    with pytest.raises(MeasureError):
        measure_vco.oxide_stress({"m": ("g", "d", "s", "b", "x")}, {node: np.zeros(2) for node in "gdsb"})
    garbled = {node: np.zeros(2) for node in "gdsb"}
    garbled["d"] = np.array([0.0, np.nan])
    with pytest.raises(MeasureError):
        measure_vco.oxide_stress({"m": ("g", "d", "s", "b", "n")}, garbled)


def test_pushing_keeps_its_sign_and_scale():
    # 4.0 GHz moving 10 MHz over 100 mV: 100 MHz/V
    assert measure_vco.pushing(3.995e9, 4.005e9, 50e-3) == pytest.approx(100e6, rel=1e-6, abs=0)
    assert measure_vco.pushing(4.005e9, 3.995e9, 50e-3) == pytest.approx(-100e6, rel=1e-6, abs=0)
    assert measure_vco.pushing(4.0e9, 4.011e9, 25e-3) == pytest.approx(220e6, rel=1e-6, abs=0)
    for under, over, step in ((np.nan, 4e9, 0.05), (4e9, 0.0, 0.05), (4e9, 4e9, 0.0)):
        with pytest.raises(MeasureError):
            measure_vco.pushing(under, over, step)


def test_growth_rate_of_known_envelopes_and_refusals():
    t = np.linspace(0, 4e-9, 40001)
    assert measure_vco.growth_rate(t, swing(t, 1e-3 * np.exp(2e9 * t)), 0.5e-9, 3.5e-9) == pytest.approx(2e9, rel=0.01, abs=0)
    assert measure_vco.growth_rate(t, swing(t, np.exp(-0.5e9 * t)), 0.5e-9, 3.5e-9) == pytest.approx(-0.5e9, rel=0.01, abs=0)
    # only the envelope under the ceiling counts, here until it saturates at 10 mV
    clipped = swing(t, np.minimum(1e-3 * np.exp(2e9 * t), 10e-3))
    assert measure_vco.growth_rate(t, clipped, 0.2e-9, 4e-9, 8e-3) == pytest.approx(2e9, rel=0.02, abs=0)
    with pytest.raises(MeasureError):
        measure_vco.growth_rate(t, clipped, 0.2e-9, 4e-9, 1.1e-3)
    # a steady offset larger than the swing is ignored
    offset = 0.02 + swing(t, 1e-3 * np.exp(2e9 * t))
    assert measure_vco.growth_rate(t, offset, 0.5e-9, 3.5e-9) == pytest.approx(2e9, rel=0.01, abs=0)
    with pytest.raises(MeasureError):
        measure_vco.growth_rate(t, swing(t, 1.0), 0.5e-9, 0.9e-9)
    broken = swing(t, 1.0)
    broken[10] = np.inf
    with pytest.raises(MeasureError):
        measure_vco.growth_rate(t, broken, 0.5e-9, 3.5e-9)


def test_margin_from_growth_of_a_known_tank():
    frequency = np.linspace(3e9, 5e9, 2001)
    capacitance = 1.6e-12
    resonance = 1 / (2 * np.pi * np.sqrt(capacitance * 1e-9))
    passive = tank(frequency, 4e-3, capacitance)
    # a core of 10 mS against 4 mS of loss grows at 6 mS / 2C
    growth = 6e-3 / (2 * capacitance)
    assert measure_vco.margin_from_growth(growth, resonance, frequency, passive) == pytest.approx(2.5, rel=1e-3, abs=0)
    assert measure_vco.margin_from_growth(-growth / 3, resonance, frequency, passive) == pytest.approx(0.5, rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        measure_vco.margin_from_growth(growth, 6e9, frequency, passive)
    with pytest.raises(MeasureError):
        measure_vco.margin_from_growth(growth, resonance, frequency, tank(frequency, -4e-3, capacitance))


def test_corner_frequency_of_one_and_two_poles():
    frequency = np.logspace(6, 9.6, 73)
    assert measure_vco.corner_frequency(frequency, np.abs(1 / (1 + 1j * frequency / 130e6))) == pytest.approx(
        130e6, rel=0.01, abs=0)
    # two poles at 130 MHz fall 3 dB at 0.644 of it
    two = np.abs(1 / (1 + 1j * frequency / 130e6) ** 2)
    assert measure_vco.corner_frequency(frequency, two) == pytest.approx(0.6436 * 130e6, rel=0.01, abs=0)


def test_corner_frequency_refuses_a_flat_or_garbled_sweep():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(MeasureError):
        measure_vco.corner_frequency(frequency, np.ones_like(frequency))
    with pytest.raises(MeasureError):
        measure_vco.corner_frequency(frequency[::-1], 1 / (1 + frequency / 1e8))
    broken = 1 / (1 + frequency / 1e8)
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        measure_vco.corner_frequency(frequency, broken)


PRINTED = """ib0 = 7.8250625329e-01
xbias0.cml_gate = 1.0130864803e+00
xbias0.vbn = 7.8874469582e-01
xbias0.xladder1.rb = 1.7926218303e+00
m.xbias0.xcore1.msky130_fd_pr__nfet_01v8#body = 9.8918724730e-12
XBIAS0.VBP = 9.8687866945e-01
xbias01.vbn = 0.5
"""


def test_operating_point_keeps_the_instance_own_nodes():
    nodes = measure_vco.operating_point(PRINTED, "xbias0")
    assert nodes == pytest.approx({"cml_gate": 1.0130864803, "vbn": 0.78874469582, "vbp": 0.98687866945}, rel=1e-6, abs=0)
    assert measure_vco.operating_point(PRINTED, "xbias01") == {"vbn": 0.5}


def test_operating_point_refuses_garbled_or_missing_values():
    with pytest.raises(MeasureError):
        measure_vco.operating_point(PRINTED + "xbias0.kick = nan\n", "xbias0")
    with pytest.raises(MeasureError):
        measure_vco.operating_point(PRINTED + "xbias0.kick = 0.0.5\n", "xbias0")
    with pytest.raises(MeasureError):
        measure_vco.operating_point(PRINTED + "xbias0.kick 0.05\n", "xbias0")
    with pytest.raises(MeasureError):
        measure_vco.operating_point(PRINTED, "xbias3")
    with pytest.raises(MeasureError):
        measure_vco.operating_point("", "xbias0")


def vco_bench():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
    import vco
    return vco


def test_cores_feed_every_core_and_buffer_from_a_bias_output():
    vco = vco_bench()
    body, blocks = vco.cores([(band, 0.9) for band in range(5)], 1.8)
    assert blocks == [f"xbias{k}" for k in range(5)]
    outputs = {}
    for line in body.splitlines():
        ports = line.split()
        assert not ports[0].startswith("i"), "an ideal current in place of the bias block"
        if ports[-1] == "tacsyn_bias":
            for pin, node in zip(("ib_vco", "ib_cml0", "ib_cml1", "ib_cml2", "ib_cml3"), ports[2:7]):
                assert node not in outputs
                outputs[node] = (ports[0], pin)
    # the core's reference is the bias block's ib_vco, five times a CML tail
    for k in range(5):
        assert outputs[f"ib{k}"] == (f"xbias{k}", "ib_vco")
        assert outputs[f"ibuf{k}"] == (f"xbias{k}", "ib_cml0")


def test_bank_plates_start_at_the_inverted_bit():
    vco = vco_bench()
    text = vco.nodesets(types.SimpleNamespace(vdd=1.8), [(5, 0.9), (10, 0.9)], [])
    values = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    assert len(values) == 16
    # band 5 sets bits 0 and 2, which close those switches and pull their plates low
    open_plate = vco.OPEN_PLATE
    assert 0.5 < open_plate < 1.0
    assert [float(values[f"v(xvco0.bx{j}_p)"]) for j in range(4)] == [0.0, open_plate, 0.0, open_plate]
    assert [float(values[f"v(xvco1.bx{j}_n)"]) for j in range(4)] == [open_plate, 0.0, open_plate, 0.0]


def test_supply_cases_put_each_bias_block_on_its_own_core_supply():
    vco = vco_bench()
    body, blocks = vco.cores([(5, 0.9)] * 3, 1.8, ["1.8", "1.75", "1.85"])
    assert blocks == ["xbias0", "xbias1", "xbias2"]
    for k in range(3):
        bias = next(line.split() for line in body.splitlines() if line.startswith(f"xbias{k} "))
        # en and the supply pin both on the core's own supply
        assert bias[1] == f"core{k}" and bias[-3] == f"core{k}" and bias[-2] == "0"
        assert bias[2] == f"ib{k}" and bias[3] == f"ibuf{k}"
        buffer = next(line.split() for line in body.splitlines() if line.startswith(f"xbuf{k} "))
        assert buffer[-3] == f"core{k}"
    assert "vcore1 core1 0 1.75" in body


def chirped_edges(start, slope, stop=12e-9):
    """Rising crossings of a swing whose frequency is start + slope t."""
    t = np.linspace(0, stop, 120001)
    total = start * t + slope * t ** 2 / 2
    return np.interp(np.arange(np.ceil(total[0]), np.floor(total[-1]) + 1), total, t)


def test_settled_frequency_reads_the_last_periods():
    edges = chirped_edges(4.0e9, 0.0)
    assert measure_vco.settled_frequency(edges, 12, 0.2e6) == pytest.approx(4.0e9, rel=1e-6, abs=0)
    # a steady 3.6 GHz swing after a faster start reads only its own periods
    early = chirped_edges(4.4e9, 0.0, 4e-9)
    late = early[-1] + chirped_edges(3.6e9, 0.0, 8e-9)[1:]
    assert measure_vco.settled_frequency(np.concatenate([early, late]), 12, 0.2e6) == \
        pytest.approx(3.6e9, rel=1e-6, abs=0)


def test_settled_frequency_refuses_a_drift_either_way():
    # 1 MHz/ns moves the two halves of 12 periods about 1.5 MHz apart
    for slope in (1e6 / 1e-9, -1e6 / 1e-9):
        with pytest.raises(MeasureError, match="still moves"):
            measure_vco.settled_frequency(chirped_edges(4.0e9, slope), 12, 0.5e6)
    # 0.1 MHz/ns stays inside 0.5 MHz and reads the mean of the last 12 periods, 9 to 12 ns
    edges = chirped_edges(4.0e9, 0.1e6 / 1e-9)
    mean = 12 / (edges[-1] - edges[-13])
    assert measure_vco.settled_frequency(edges, 12, 0.5e6) == pytest.approx(mean, rel=1e-9, abs=0)
    assert 4.00104e9 < mean < 4.00106e9


def test_settled_frequency_refuses_short_or_garbled_edges():
    edges = chirped_edges(4.0e9, 0.0)
    with pytest.raises(MeasureError):
        measure_vco.settled_frequency(edges[:12], 12, 0.5e6)
    with pytest.raises(MeasureError):
        measure_vco.settled_frequency(edges[::-1], 12, 0.5e6)
    with pytest.raises(MeasureError):
        measure_vco.settled_frequency(edges, 11, 0.5e6)
    with pytest.raises(MeasureError):
        measure_vco.settled_frequency(edges, 12, 0.0)
    broken = edges.copy()
    broken[-3] = np.nan
    with pytest.raises(MeasureError):
        measure_vco.settled_frequency(broken, 12, 0.5e6)


def test_each_case_runs_every_case_alone_and_reuses_an_equal_deck(monkeypatch):
    vco = vco_bench()
    monkeypatch.setattr(vco, "bias_guess", lambda setup: {"vbn": 0.8})
    monkeypatch.setattr(vco, "DONE", {})
    calls = []

    def fake_tran_results(setup, name, cases, stop, supplies, probe, group, settle, windows):
        calls.append((name, cases, supplies, group, settle, windows))
        band = cases[0][0]
        # the core's stress rises with the band and the bank's falls
        stress = {group: (1.0 + 0.1 * band if group == "core" else 1.7 - 0.1 * band, f"x{band}", "vgs", cases[0])
                  for group in vco.OXIDE_GROUPS}
        return [([(4e9 - band * 1e7, 8e-3, np.array([0.0, 1.0]))], stress if probe else None, None)]

    monkeypatch.setattr(vco, "tran_results", fake_tran_results)
    setup = types.SimpleNamespace(vdd=1.8, corner="tt", header="* tt\n", cells="")
    results, worst = vco.each_case(setup, "bands", [(3, 0.9), (5, 0.9), (3, 0.9)], 12e-9, probe=True)
    assert [call[0] for call in calls] == ["bands_0", "bands_1"]
    assert all(len(call[1]) == 1 and call[3] == "bands" and call[4] == vco.SETTLED for call in calls)
    assert all(call[5] == vco.fine_windows(12e-9, probe=True) for call in calls)
    assert [result[0] for result in results] == [3.97e9, 3.95e9, 3.97e9]
    assert worst["core"][0] == pytest.approx(1.5, rel=1e-6, abs=0) and worst["core"][3] == (5, 0.9)
    assert worst["bank"][0] == pytest.approx(1.4, rel=1e-6, abs=0) and worst["bank"][3] == (3, 0.9)

    # another supply or stop is another deck, and an equal one is run once
    results, worst = vco.each_case(setup, "supply", [(3, 0.9)] * 3, 40e-9, [None, "1.75", None])
    assert [call[0] for call in calls[2:]] == ["supply_0", "supply_1"]
    assert calls[-1][2] == ["1.75"] and worst is None
    assert len(results) == 3

    # a deck read without the settling check is another run, never a reuse of a checked one
    vco.each_case(setup, "ripple", [(3, 0.9)], 40e-9, ["1.75"], settle=None)
    assert calls[-1][0] == "ripple_0" and calls[-1][4] is None
    vco.each_case(setup, "again", [(3, 0.9)], 40e-9, ["1.75"])
    assert len(calls) == 5

    # a run with a fitted span steps finely over more of it, so it is another deck too
    vco.each_case(setup, "fitted", [(3, 0.9)], 40e-9, ["1.75"], fit_start=20e-9)
    assert len(calls) == 6 and calls[-1][5] == vco.fine_windows(40e-9, 20e-9)


def test_fine_windows_hold_the_middle_window_the_read_and_a_fit():
    vco = vco_bench()
    windows = vco.fine_windows(12e-9)
    # the middle window 5.5 to 6.5 ns, with the output's start at 5 ns, and the end of the run
    assert windows[0] == pytest.approx((5e-9, 6.5e-9), rel=1e-6, abs=0)
    assert windows[1] == pytest.approx((12e-9 - vco.READ_SPAN, 12e-9), rel=1e-6, abs=0)
    # twelve periods at 3.3 GHz, starting SWITCH_LEAD into the window
    assert vco.READ_SPAN >= vco.SWITCH_LEAD + vco.LAST_PERIODS / 3.3e9
    fitted = vco.fine_windows(40e-9, 20e-9)
    assert fitted[-1] == pytest.approx((20e-9 - vco.SWITCH_LEAD, 40e-9), rel=1e-6, abs=0)
    # a probed run reads the oxide stress over its whole output
    (whole,) = vco.fine_windows(12e-9, probe=True)
    assert whole == pytest.approx((5e-9, 12e-9), rel=1e-6, abs=0)


def test_inside_windows_marks_either_window():
    t = np.arange(10) * 1.0
    inside = measure_vco.inside_windows(t, [(6.5, 9.0), (1.0, 2.0)])
    assert list(np.nonzero(inside)[0]) == [1, 2, 7, 8, 9]
    with pytest.raises(MeasureError):
        measure_vco.inside_windows(t, [(10.5, 12.0)])
    for garbled in ([], [(2.0, 1.0)], [(1.0,)]):
        with pytest.raises(MeasureError):
            measure_vco.inside_windows(t, garbled)


def test_check_fine_read_needs_the_read_inside_a_window_after_its_lead():
    # 4 GHz edges from 0 to 12 ns, 12 periods read from 9 to 12 ns
    edges = np.arange(49) * 0.25e-9
    measure_vco.check_fine_read(edges, 12, [(5e-9, 6.5e-9), (8.4e-9, 12.1e-9)], 0.5e-9)
    # a window opening 0.2 ns too late, in either order of the windows
    for windows in ([(5e-9, 6.5e-9), (8.7e-9, 12.1e-9)], [(8.7e-9, 12.1e-9), (5e-9, 6.5e-9)]):
        with pytest.raises(MeasureError, match="fine window"):
            measure_vco.check_fine_read(edges, 12, windows, 0.5e-9)
    # a window that closes before the last edge
    with pytest.raises(MeasureError, match="fine window"):
        measure_vco.check_fine_read(edges, 12, [(0.0, 11.9e-9)], 0.5e-9)
    # a read of 24 periods reaches back to 6 ns, past the window
    with pytest.raises(MeasureError):
        measure_vco.check_fine_read(edges, 24, [(8.4e-9, 12.1e-9)], 0.5e-9)
    with pytest.raises(MeasureError, match="periods"):
        measure_vco.check_fine_read(edges[:10], 12, [(0.0, 12.1e-9)], 0.5e-9)


def test_band_table_splits_each_band_deck_by_control_voltage(monkeypatch):
    vco = vco_bench()
    monkeypatch.setattr(vco, "BANDS", 3)
    calls = []
    sweep = np.array([3e9, 4e9])

    def fake_tran_results(setup, name, cases, stop, supplies, probe, group, settle, windows, admittance, retunes):
        calls.append((name, cases, retunes, probe, admittance, windows))
        band = cases[0][0]
        runs = []
        for vctrl in (cases[0][1], *retunes):
            # the bank's stress falls with the band and rises with vctrl
            stress = {group: (vctrl - 0.1 * band, f"x{band}", "vgd", (band, vctrl)) for group in vco.OXIDE_GROUPS}
            runs.append(([(4e9 - band * 1e7 + vctrl * 1e8, 8e-3, np.array([0.0, 1.0]))], stress,
                         (sweep, [np.array([band, vctrl], dtype=complex)])))
        return runs

    monkeypatch.setattr(vco, "tran_results", fake_tran_results)
    table = vco.band_table(types.SimpleNamespace(vdd=1.8), (0.45, 0.9, 1.34))
    assert [call[0] for call in calls] == ["bands_0", "bands_1", "bands_2"]
    assert all(call[1][0][1] == 0.45 and call[2] == (0.9, 1.34) and call[3] and call[4] for call in calls)
    assert all(call[5] == vco.fine_windows(vco.BAND_STOP, probe=True) for call in calls)
    for vctrl, (results, worst, sweeps) in zip((0.45, 0.9, 1.34), table):
        assert [result[0] for result in results] == pytest.approx([4e9 + vctrl * 1e8 - band * 1e7 for band in range(3)], rel=1e-6, abs=0)
        assert worst["bank"][0] == pytest.approx(vctrl, rel=1e-6, abs=0) and worst["bank"][3] == (0, vctrl)
        assert [admittance[0].real for _, admittance in sweeps] == [0, 1, 2]
        assert all(admittance[1].real == vctrl for _, admittance in sweeps)


def test_retuned_deck_alters_vctrl_before_each_later_run(monkeypatch):
    vco = vco_bench()
    monkeypatch.setattr(vco, "bias_guess", lambda setup: {"vbn": 0.8})
    setup = types.SimpleNamespace(vdd=1.8, corner="tt", header="* tt\n", cells="")
    deck = vco.tran_deck(setup, [(4, 0.45)], 12e-9, None, True, vco.fine_windows(12e-9, probe=True), True,
                         (0.9, 1.34))
    control = deck[deck.index(".control"):].splitlines()
    alters = [k for k, line in enumerate(control) if line.startswith("alter")]
    assert [control[k] for k in alters] == ["alter vctrl0 dc = 0.9000", "alter vctrl0 dc = 1.3400"]
    # each run sweeps, then steps, then writes its own files
    for k, suffix in zip([0] + alters, ("", "_1", "_2")):
        start = k + 1 if suffix else next(j for j, line in enumerate(control) if line.startswith("ac "))
        assert control[start].startswith("ac lin")
        assert control[start + 1].startswith(f"wrdata ac{suffix}.txt ")
        assert control[start + 2].startswith("tran ") and control[start + 2].endswith(f"{vco.COARSE_STEP:.4e}")
        assert control[start + 3].startswith(f"wrdata waves{suffix}.txt ")
        assert control[start + 4].startswith(f"wrdata inner{suffix}.txt ")
    assert "vctrl0 vctrl0 0 dc 0.4500" in deck and "iac0 tn0 tp0 dc 0 ac 1" in deck
    # the old one-run deck steps at STEP throughout and has no test current
    plain = vco.tran_deck(setup, [(4, 0.45)], 12e-9)
    assert "alter" not in plain and "iac0" not in plain and f"{vco.STEP:.4e}\nwrdata waves.txt" in plain
    with pytest.raises(ValueError):
        vco.tran_deck(setup, [(4, 0.45), (5, 0.45)], 12e-9, retunes=(0.9,))


def test_sweeps_refuse_band_runs_that_do_not_match_the_cases(monkeypatch):
    vco = vco_bench()
    monkeypatch.setattr(vco, "run", lambda *args, **kwargs: pytest.fail("ran a deck"))
    sweep = np.linspace(3e9, 8e9, 5)
    on = [(sweep, np.ones(5, dtype=complex))] * 2
    with pytest.raises(MeasureError, match="2 sweeps"):
        vco.sweeps(None, [(0, 0.45)] * 3, on)
    with pytest.raises(MeasureError, match="differ"):
        vco.sweeps(None, [(0, 0.45)] * 2, [on[0], (sweep * 1.01, on[0][1])])
