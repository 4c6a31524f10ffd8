import pathlib
import sys
import types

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
    assert band == 7 and vctrl == pytest.approx(0.9)
    assert len(runs) == len(set(runs)) == 5

    # every band far from 4.0 GHz
    monkeypatch.setattr(pn.model_bench, "core_runs", lambda setup, name, cases, stop: [
        (6e9 - 60e6 * band, 0.0, None) for band, _ in cases])
    with pytest.raises(MeasureError):
        pn.search(types.SimpleNamespace(vdd=1.8))
