import pathlib
import sys
import types

import pytest

from tacsyn import sim

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop_common  # noqa: E402

FIT = dict(fpreset=4e9, vpreset=0.9, kvco=0.0, ratio=32, delay=1e-9, cdirect=1e-14,
           rport=1e3, cport=1e-12, lag=1e-9, edge=30e-12)


def top(text=None):
    return types.SimpleNamespace(composite=lambda *names: text or sim.cell_text("tacsyn_top"))


def test_latch_states_name_the_divider_nets_outside_the_drawn_cell():
    states = loop_common.latch_states(1.8)
    assert "v(xtop.xdivider.half_p)=1.800" in states
    assert "v(xtop.xdivider.half_n)=1.300" in states
    assert "xcml.out_p" not in states and "xcml.out_n" not in states
    assert "v(xtop.xdivider.xcml.m_p)=1.800" in states and "v(fb)=0.000" in states


def test_fitted_top_senses_the_pump_into_vctrl():
    text = loop_common.fitted_top(top(), FIT, sense=True)
    pump = [line for line in text.splitlines() if line.lower().startswith("xpump")]
    assert len(pump) == 1 and pump[0].split()[13] == "pump_out"
    assert "vsense_pump pump_out vctrl 0" in text
    assert "tacsyn_vcodiv" in text and "xcoil" not in text.lower()
    plain = loop_common.fitted_top(top(), FIT)
    assert "vsense_pump" not in plain


def test_fitted_top_refuses_a_top_without_its_blocks():
    text = "\n".join(line for line in sim.cell_text("tacsyn_top").splitlines()
                     if not line.lower().startswith("xpump"))
    with pytest.raises(sim.SimulationError):
        loop_common.fitted_top(top(text), FIT, sense=True)
    loop_common.fitted_top(top(text), FIT)
