import pathlib
import sys
import types

import numpy as np
import pytest

from tacsyn.measure import MeasureError

CELL = """.subckt tacsyn_vco tail ib en vdd vss
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=80
xmtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=3200 l=2 nf=800 $ tail
xrfilt ib tail_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=350 $ filter
xcfilt vss tail_gate vss vss sky130_fd_pr__pfet_01v8 w=320 l=10 nf=32
xbypass ib bypass tail_gate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
.ends tacsyn_vco
"""


def pn_bench():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
    import pn
    return pn


def test_gate_network_feeds_each_copy_from_its_own_bias_block():
    pn = pn_bench()
    lines = pn.gate_network(types.SimpleNamespace(cells=CELL), 3)
    assert lines == [
        "xmref_3 ib103 ib103 0 0 sky130_fd_pr__nfet_01v8 w=320 l=2 nf=80",
        "xrfilt_3 ib103 tail_gate_3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=350",
        "xcfilt_3 0 tail_gate_3 0 0 sky130_fd_pr__pfet_01v8 w=320 l=10 nf=32",
        # the bypass is open in steady operation
        "xbypass_3 ib103 0 tail_gate_3 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2",
    ]


def test_gate_network_refuses_a_missing_device_or_a_foreign_node():
    pn = pn_bench()
    with pytest.raises(MeasureError):
        pn.gate_network(types.SimpleNamespace(cells=CELL.replace("xcfilt", "xcother")), 0)
    with pytest.raises(MeasureError):
        pn.gate_network(types.SimpleNamespace(cells=CELL.replace("xrfilt ib", "xrfilt vdd")), 0)


def test_copy_names_put_the_gate_network_and_bias_under_the_tail_device():
    pn = pn_bench()
    sources = [("tail pair", "tacsyn_vco", "xm1", "src_p", "tail", 2),
               ("tail mirror", "tacsyn_vco", "xmtail", "tail", "vss", 1)]
    copies = pn.copy_names(sources, 2)
    assert pn.copy_index("m.xm1_1.msky130_fd_pr__nfet_01v8_lvt", copies) == (0, "tail pair", 1)
    assert pn.copy_index("m.xmtail_0.msky130_fd_pr__nfet_01v8", copies) == (1, "tail mirror", 0)
    assert pn.copy_index("m.xmref_1.msky130_fd_pr__nfet_01v8", copies) == (1, "tail mirror", 1)
    assert pn.copy_index("r.xrfilt_1.rbody", copies) == (1, "tail filter", 1)
    assert pn.copy_index("m.xbypass_0.msky130_fd_pr__nfet_01v8", copies) == (1, "tail filter", 0)
    assert pn.copy_index("m.xbias101.xcmlref.msky130_fd_pr__pfet_01v8_lvt", copies) == (1, "bias", 1)
    # a phase that the deck does not hold, and an unknown device, are no copy
    assert pn.copy_index("r.xrfilt_2.rbody", copies) is None
    assert pn.copy_index("m.xother_0.msky130_fd_pr__nfet_01v8", copies) is None


def test_search_runs_no_case_twice_and_refuses_a_miss(monkeypatch):
    pn = pn_bench()
    runs = []

    def core_runs(setup, name, cases, stop):
        runs.extend(cases)
        return [(4.42e9 - 60e6 * band + 200e6 * (vctrl - 0.9), 0.0, None) for band, vctrl in cases]

    monkeypatch.setattr(pn.model_bench, "core_runs", core_runs)
    band, vctrl = pn.search(types.SimpleNamespace(vdd=1.8))
    assert band == 7 and vctrl == pytest.approx(0.9, rel=1e-6, abs=0)
    assert len(runs) == len(set(runs)) == 5

    # every band far from 4.0 GHz
    monkeypatch.setattr(pn.model_bench, "core_runs", lambda setup, name, cases, stop: [
        (6e9 - 60e6 * band, 0.0, None) for band, _ in cases])
    with pytest.raises(MeasureError):
        pn.search(types.SimpleNamespace(vdd=1.8))


def fake_dc_runs(shifts, moves, lost=None):
    """dc_run from sine tanks: each injected node's core runs shifts[node] Hz faster, and
    its probed node sits moves[node] V above the reference's."""
    carrier = 4.0e9
    t = np.arange(9e-9, 24e-9, 1 / (50 * carrier))

    def dc_run(setup, band, vctrl, k, nodes, injection=None):
        node = None if injection is None else injection[1]
        frequency = carrier + shifts.get(node, 0.0)
        if node is not None and node == lost:
            frequency = carrier * 1.3
        table = {"time": t, "tank": np.sin(2 * np.pi * frequency * t)}
        for name in nodes:
            table[name] = np.full(t.size, 0.5 + (moves.get(name, 0.0) if name == node else 0.0))
        return table
    return dc_run


def test_dc_sensitivity_reads_each_cores_own_shift(monkeypatch):
    pn = pn_bench()
    # band 0 has no bank nodes; two kicked nodes with unequal shifts of opposite sign
    shifts = {"tank_p": 2e6, "tail": -0.5e6, "vtune": 3e6, "vg2_p": 1e6}
    moves = {node: 0.05 for node in pn.SLOW_NODES}
    moves.update({"vtune": 0.01, "vg2_p": 0.02})
    monkeypatch.setattr(pn, "dc_run", fake_dc_runs(shifts, moves))
    q_max = 0.4e-12
    gamma_dc, gains = pn.dc_sensitivity(types.SimpleNamespace(vdd=1.8), 0, 0.9, q_max)
    current = pn.KICKED["tank_p"][1]
    assert gamma_dc["tank_p"] == pytest.approx(2 * np.pi * 2e6 * q_max / current, rel=5e-3, abs=0)
    assert gamma_dc["tail"] == pytest.approx(2 * np.pi * -0.5e6 * q_max / current, rel=5e-3, abs=0)
    assert gamma_dc["src_p"] == pytest.approx(0.0, abs=1e-6)
    assert gains["vtune"] == pytest.approx(3e6 / 0.01, rel=5e-3, abs=0)
    assert gains["vg2_p"] == pytest.approx(1e6 / 0.02, rel=5e-3, abs=0)
    assert set(gamma_dc) == set(pn.KICKED) and set(gains) == set(pn.SLOW_NODES)


def test_dc_sensitivity_refuses_a_core_that_leaves_the_reference(monkeypatch):
    pn = pn_bench()
    moves = {node: 0.05 for node in pn.SLOW_NODES}
    monkeypatch.setattr(pn, "dc_run", fake_dc_runs({}, moves, lost="src_p"))
    with pytest.raises(MeasureError):
        pn.dc_sensitivity(types.SimpleNamespace(vdd=1.8), 0, 0.9, 0.4e-12)
    # a slow node that its current does not move
    monkeypatch.setattr(pn, "dc_run", fake_dc_runs({}, dict(moves, vg3_p=0.0)))
    with pytest.raises(MeasureError):
        pn.dc_sensitivity(types.SimpleNamespace(vdd=1.8), 0, 0.9, 0.4e-12)
