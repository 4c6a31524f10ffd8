import pathlib
import sys

import pytest


def model_bench():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
    import model
    return model


def test_edge_steps_are_fine_around_rising_edges_only():
    model = model_bench()
    # reference at 2 ns, feedback 1 ns behind, edges every 8 ns until 11.5 ns
    schedule = model.edge_steps((2e-9, 3e-9), 11.5e-9)
    assert schedule.fine == model.EDGE_STEP
    assert schedule.starts == pytest.approx([1.7e-9, 9.7e-9], rel=1e-6, abs=0)
    assert schedule.stops == pytest.approx([4.0e-9, 12.0e-9], rel=1e-6, abs=0)
    # the falling edges at 6 and 7 ns take the coarse step
    assert schedule.limit(6.5e-9) == model.EDGE_COARSE_STEP
    assert schedule.limit(2.5e-9) == model.EDGE_STEP
    assert schedule.limit(10.9e-9) == model.EDGE_STEP


def test_edge_steps_leave_out_edges_after_the_stop():
    model = model_bench()
    schedule = model.edge_steps((2e-9,), 9e-9)
    assert schedule.starts == pytest.approx([1.7e-9], rel=1e-6, abs=0)
    assert schedule.stop == 9e-9
