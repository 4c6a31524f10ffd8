import numpy as np
import pytest

from tacsyn import measure_noise
from tacsyn.measure import MeasureError

NMOS = "sky130_fd_pr__nfet_01v8 w=1 l=0.15"
PMOS = "sky130_fd_pr__pfet_01v8 w=2 l=0.15"

NETLIST = f"""
* two inverters in a pair, and a nand with a stack
.subckt inv in out vdd vss
Xn out in vss vss {NMOS} $ pull-down
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
Cw out vss 1f
.ends inv
.subckt pair in out vdd vss
Xa in mid vdd vss inv
Xb mid out vdd vss inv
Cmid mid vss 2f
.ends pair
.subckt nand a b y vdd vss
Xp1 y a vdd vdd {PMOS}
Xp2 y b vdd vdd {PMOS}
Xn1 y a mid vss {NMOS}
Xn2 mid b vss vss {NMOS}
Xr y vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends nand
xtop a b vdd 0 pair
xgate a b y vdd 0 nand
"""


@pytest.fixture
def parsed():
    return measure_noise.parse(NETLIST)


def test_parse_reads_cells_continuations_and_the_top(parsed):
    cells, top = parsed
    assert cells["inv"].ports == ("in", "out", "vdd", "vss")
    kinds = [e.kind for e in cells["inv"].elements]
    assert kinds == ["mos", "mos", "cap"]
    assert cells["inv"].elements[1].nodes == ("out", "in", "vdd", "vdd")
    assert [e.kind for e in cells["pair"].elements] == ["instance", "instance", "cap"]
    assert sorted(top) == ["xgate", "xtop"]


@pytest.mark.parametrize("text", [
    ".subckt inv in out\nXn out in 0 0 " + NMOS + "\n",
    "+ l=0.15\n",
    ".ends inv\n",
    ".subckt inv in out\nXn out in 0 0 nokit_nfet w=1\n.ends inv\n",
    ".subckt inv in out\nXn out in 0 " + NMOS + "\n.ends inv\n",
])
def test_garbled_netlist_is_refused(text):
    with pytest.raises(MeasureError):
        measure_noise.parse(text)


def test_vectors_follow_ports_up_the_hierarchy(parsed):
    cells, top = parsed
    assert measure_noise.vector(cells, top, "xtop.xb", "in") == "xtop.mid"
    assert measure_noise.vector(cells, top, "xtop.xb", "out") == "b"
    assert measure_noise.vector(cells, top, "xtop.xa", "in") == "a"
    assert measure_noise.vector(cells, top, "xtop.xa", "vss") is None
    assert measure_noise.vector(cells, top, "xgate", "mid") == "xgate.mid"
    assert measure_noise.cell_of(cells, top, "xtop.xa").name == "inv"
    with pytest.raises(MeasureError):
        measure_noise.vector(cells, top, "xtop.xc", "in")


def test_stack_nodes_are_left_free_and_gates_held(parsed):
    cells, _ = parsed
    assert measure_noise.held_nodes(cells["nand"], ("y",)) == ["a", "b", "vdd", "vss", "y"]
    assert measure_noise.held_nodes(cells["inv"], ("out",)) == ["in", "out", "vdd", "vss"]
    # a gate-only node drives nothing, and a node of an inner instance belongs to that cell
    with pytest.raises(MeasureError):
        measure_noise.held_nodes(cells["nand"], ("a",))
    with pytest.raises(MeasureError):
        measure_noise.held_nodes(cells["pair"], ("mid",))


def test_a_cell_with_an_element_of_no_frozen_form_is_refused():
    cells, _ = measure_noise.parse(".subckt coil a b\nl1 a b 1n\n.ends coil\n")
    with pytest.raises(MeasureError):
        measure_noise.held_nodes(cells["coil"], ("a",))


def test_stage_lines_hold_every_port_and_sense_the_output(parsed):
    cells, _ = parsed
    values = {"a": 1.8, "b": 0.7, "vdd": 1.8, "vss": None, "y": 0.9}
    text = measure_noise.stage_lines(3, cells["nand"], ("y",), values)
    lines = text.splitlines()
    assert lines[0] == ".subckt nand_frozen3 a b y vdd vss"
    assert not any(line.lower().startswith("c") for line in lines)
    assert "xstage3 s3_a s3_b s3_y s3_vdd 0 nand_frozen3" in lines
    assert "vsense3_0 s3_y 0 dc 0.900000 ac 1" in lines
    assert "vhold3_b s3_b 0 dc 0.700000" in lines
    assert "hsense3 sense3 0 vsense3_0 1" in lines
    missing = {node: value for node, value in values.items() if node != "b"}
    with pytest.raises(MeasureError):
        measure_noise.stage_lines(3, cells["nand"], ("y",), missing)


def test_a_pair_is_sensed_as_a_difference():
    cells, _ = measure_noise.parse(
        f".subckt latch p n tail vdd vss\nX1 p n tail vss {NMOS}\nX2 n p tail vss {NMOS}\n"
        "Xr1 vdd p vss sky130_fd_pr__res_high_po w=1 l=4\n"
        "Xr2 vdd n vss sky130_fd_pr__res_high_po w=1 l=4\n.ends latch\n")
    values = {"p": 1.5, "n": 1.5, "tail": 0.4, "vdd": 1.8, "vss": None}
    lines = measure_noise.stage_lines(0, cells["latch"], ("p", "n"), values).splitlines()
    assert "hsense0 sense0 0 poly(2) vsense0_0 vsense0_1 0 1 -1" in lines
    assert "vsense0_1 s0_n 0 dc 1.500000" in lines


def tanh_edge(t, at, rising, width=20e-12):
    shape = 0.5 * (1 + np.tanh((t - at) / width))
    return shape if rising else 1 - shape


@pytest.fixture
def chain():
    t = np.arange(0, 10e-9, 1e-12)
    # three stages that each delay the edge by 40 ps and invert it, one edge at 2 ns, one at 7 ns
    waves = []
    for k in range(3):
        first = 2e-9 + 40e-12 * k
        second = 7e-9 + 40e-12 * k
        rising = k % 2 == 0
        waves.append(tanh_edge(t, first, rising) * (t < 4.5e-9)
                     + tanh_edge(t, second, not rising) * (t >= 4.5e-9))
    return t, waves


def test_edge_chain_walks_back_from_the_last_edge(chain):
    t, waves = chain
    # the last stage rises at 2.08 ns and falls at 7.08 ns
    times = measure_noise.edge_chain(t, waves, [False] * 3, "rise", 0.2e-9)
    assert times == pytest.approx([2.0e-9, 2.04e-9, 2.08e-9], abs=0.2e-12)
    times = measure_noise.edge_chain(t, waves, [False] * 3, "fall", 0.2e-9)
    assert times == pytest.approx([7.0e-9, 7.04e-9, 7.08e-9], abs=0.2e-12)


def test_edge_chain_refuses_a_stage_that_does_not_cause_the_next(chain):
    t, waves = chain
    late = [waves[0], np.roll(waves[1], 200), waves[2]]
    with pytest.raises(MeasureError):
        measure_noise.edge_chain(t, late, [False] * 3, "rise", 0.2e-9)
    with pytest.raises(MeasureError):
        measure_noise.edge_chain(t, waves, [False] * 2, "rise", 0.2e-9)
    with pytest.raises(MeasureError):
        measure_noise.edge_chain(t, [np.zeros(t.size)], [False], "rise", 0.2e-9)


def test_edge_window_runs_from_a_tenth_of_the_swing_to_the_crossing():
    t = np.linspace(0, 3e-9, 3001)
    ramp = np.clip(t - 1e-9, 0, 1e-9) / 1e-9
    assert measure_noise.edge_window(t, ramp, 1.5e-9, False) == pytest.approx(0.4e-9, rel=1e-6, abs=0)
    fall = 1 - ramp
    assert measure_noise.edge_window(t, fall, 1.5e-9, False) == pytest.approx(0.4e-9, rel=1e-6, abs=0)
    # a pair swings about zero, so its crossing is at its middle
    pair = 2 * ramp - 1
    assert measure_noise.edge_window(t, pair, 1.5e-9, True) == pytest.approx(0.4e-9, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure_noise.edge_window(t, np.ones(t.size), 1.5e-9, False)
    with pytest.raises(MeasureError):
        measure_noise.edge_window(t, ramp, 5e-9, False)


def test_stage_sigma_is_the_charge_noise_over_the_current():
    sigma = measure_noise.stage_sigma(4e-24, 20e-12, 100e-6)
    assert sigma == pytest.approx(np.sqrt(4e-24 * 20e-12 / 2) / 100e-6, rel=1e-12, abs=0)
    assert measure_noise.stage_sigma(4e-24, 20e-12, -200e-6) == pytest.approx(sigma / 2, rel=1e-6, abs=0)
    assert measure_noise.stage_sigma(4e-24, 80e-12, 100e-6) == pytest.approx(2 * sigma, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure_noise.stage_sigma(4e-24, 20e-12, 0.0)
    with pytest.raises(MeasureError):
        measure_noise.stage_sigma(float("nan"), 20e-12, 100e-6)


def test_stage_density_samples_white_noise_once_a_period_and_moves_slow_noise_whole():
    freq = np.array([1e4, 1e5, 1e6, 1e9])
    density = np.array([1e-21, 4e-24, 4e-24, 4e-24])
    _, result = measure_noise.stage_density(freq, density, 20e-12, 100e-6, 125e6)
    sigma = np.sqrt(4e-24 * 20e-12 / 2) / 100e-6
    white = 2 * sigma**2 / 125e6
    assert result[1:] == pytest.approx(np.full(3, white), rel=1e-12, abs=0)
    assert result[0] == pytest.approx(white + (1e-21 - 4e-24) * (20e-12 / 100e-6) ** 2, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        measure_noise.stage_density(freq, -density, 20e-12, 100e-6, 125e6)
    with pytest.raises(MeasureError):
        measure_noise.stage_density(freq[::-1], density, 20e-12, 100e-6, 125e6)


def test_duty_passes_white_noise_by_d_and_slow_noise_by_d_squared():
    freq = np.array([1e4, 1e6, 2e8, 1e9])
    white = np.full(4, 1e-22)
    assert measure_noise.duty_density(freq, white, 200e-12, 8e-9) == pytest.approx(white / 40, rel=1e-6, abs=0)
    assert measure_noise.duty_density(freq, white, 400e-12, 8e-9) == pytest.approx(white / 20, rel=1e-6, abs=0)
    slow = np.array([1e-20, 1e-21, 0.0, 0.0])
    assert measure_noise.duty_density(freq, slow, 200e-12, 8e-9) == pytest.approx(slow / 1600, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure_noise.duty_density(freq, white, 9e-9, 8e-9)
    with pytest.raises(MeasureError):
        measure_noise.duty_density(freq, -white, 200e-12, 8e-9)
    with pytest.raises(MeasureError):
        measure_noise.duty_density(freq[:2], white[:2], 200e-12, 8e-9)


def test_series_density_undoes_the_branch_impedance():
    r, c1 = 11.8e3, 25e-12
    corner = 1 / (2 * np.pi * r * c1)
    current = 4 * 1.380649e-23 * 300 / r
    freq = np.array([corner, 100 * corner])
    voltage = measure_noise.series_density(np.full(2, current), freq, r, c1)
    assert voltage[0] == pytest.approx(2 * current * r**2, rel=1e-9, abs=0)
    assert voltage[1] == pytest.approx(current * r**2, rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        measure_noise.series_density(np.full(2, current), freq, 0.0, c1)


def test_on_offsets_follows_a_power_law_between_sweep_points():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    flicker = 1e-10 / freq
    result = measure_noise.on_offsets(freq, flicker, np.array([2e3, 3.16e4, 5e7]))
    assert result == pytest.approx(1e-10 / np.array([2e3, 3.16e4, 5e7]), rel=1e-9, abs=0)


def test_on_offsets_refuses_a_short_sweep_and_garbage():
    freq = np.array([1e4, 1e5, 1e6])
    density = np.full(3, 1e-22)
    with pytest.raises(MeasureError):
        measure_noise.on_offsets(freq, density, np.array([1e3, 1e5]))
    with pytest.raises(MeasureError):
        measure_noise.on_offsets(freq, density, np.array([1e5, 1e7]))
    with pytest.raises(MeasureError):
        measure_noise.on_offsets(freq, np.array([1e-22, 0.0, 1e-22]), np.array([2e4, 5e5]))
    with pytest.raises(MeasureError):
        measure_noise.on_offsets(freq, np.array([1e-22, np.nan, 1e-22]), np.array([2e4, 5e5]))
    with pytest.raises(MeasureError):
        measure_noise.on_offsets(freq[::-1], density, np.array([2e4, 5e5]))
    with pytest.raises(MeasureError):
        measure_noise.on_offsets(freq, density, np.array([5e5, 2e4]))


def test_an_unknown_instance_path_is_refused(parsed):
    cells, top = parsed
    with pytest.raises(MeasureError):
        measure_noise.cell_of(cells, top, "xnone.xa")
    with pytest.raises(MeasureError):
        measure_noise.cell_of(cells, top, "xtop.xa.xn")
