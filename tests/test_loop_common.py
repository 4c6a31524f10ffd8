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


def stepped_clocks(fb_lag, edges, vdd=1.8):
    """ref and fb square waves sampled at the fitted runs' schedule, fb lagging by fb_lag."""
    import numpy as np
    schedule = loop_common.fitted_steps(edges)
    t = [0.0]
    while t[-1] < edges[-1] + 2e-9:
        t.append(t[-1] + schedule.limit(t[-1]))
    t = np.array(t)
    period = edges[1] - edges[0]

    def clock(first):
        phase = np.mod(t - first, period)
        return np.where((t >= first) & (phase < period / 2), vdd, 0.0)

    # 5 ps edges, so crossings interpolate between samples
    return dict(time=t, ref=clock(edges[0]), fb=clock(edges[0] + fb_lag))


def test_fitted_edges_keep_feedback_edges_inside_the_fine_windows():
    import numpy as np
    edges = 16e-9 + np.arange(6) * 8e-9
    ref, fb = loop_common.fitted_edges(stepped_clocks(0.2e-9, edges), 1.8, edges)
    assert ref.size == 6 and fb.size == 6
    assert fb - ref == pytest.approx(np.full(6, 0.2e-9), abs=loop_common.FITTED_STEP)
    loop_common.fitted_edges(stepped_clocks(-0.25e-9, edges), 1.8, edges)


def test_fitted_edges_refuse_a_feedback_edge_in_the_coarse_steps():
    import numpy as np
    edges = 16e-9 + np.arange(6) * 8e-9
    for lag in (-0.6e-9, 1.5e-9):
        with pytest.raises(ValueError):
            loop_common.fitted_edges(stepped_clocks(lag, edges), 1.8, edges)


def test_fitted_steps_give_rising_and_falling_edges_their_own_reach():
    import numpy as np
    edges = 16e-9 + np.arange(4) * 8e-9
    schedule = loop_common.fitted_steps(edges, rising=(0.15e-9, 1.0e-9), falling=(0.1e-9, 0.4e-9))
    fine = loop_common.FITTED_STEP
    rise, fall = edges[1], edges[1] + 4e-9
    assert schedule.limit(rise - 0.14e-9) == fine and schedule.limit(rise - 0.2e-9) > fine
    assert schedule.limit(rise + 0.99e-9) == fine and schedule.limit(rise + 1.01e-9) > fine
    assert schedule.limit(fall - 0.09e-9) == fine and schedule.limit(fall - 0.15e-9) > fine
    assert schedule.limit(fall + 0.39e-9) == fine and schedule.limit(fall + 0.41e-9) > fine
    plain = loop_common.fitted_steps(edges)
    assert plain.limit(fall + 0.9e-9) == fine and plain.limit(rise - 0.29e-9) == fine
