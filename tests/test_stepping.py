import json
import shutil

import numpy as np
import pytest

from tacsyn import sim, stepping

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def test_limit_is_fine_inside_a_window_and_coarse_between():
    schedule = stepping.Schedule(1e-12, 100e-12, [(10e-9, 12e-9), (20e-9, 21e-9)])
    assert schedule.limit(11e-9) == 1e-12
    assert schedule.limit(15e-9) == 100e-12
    assert schedule.limit(30e-9) == 100e-12
    # a coarse step ends where the next window opens, but never below the fine step
    assert schedule.limit(19.95e-9) == pytest.approx(50e-12, rel=1e-6, abs=0)
    assert schedule.limit(20e-9 - 0.5e-12) == 1e-12
    assert schedule.limit(12e-9) == 100e-12


def test_overlapping_windows_merge_in_any_order():
    schedule = stepping.Schedule(1e-12, 100e-12, [(5e-9, 8e-9), (2e-9, 6e-9)])
    assert schedule.starts == [2e-9] and schedule.stops == [8e-9]
    assert schedule.limit(7e-9) == 1e-12


def test_latch_holds_the_fine_step_from_the_first_crossing_either_way_round():
    for first, second in ((0.9, 0.9 + 2e-3), (0.9 + 2e-3, 0.9)):
        schedule = stepping.Schedule(5e-12, 25e-12, latch={"nodes": ["P", "n"], "above": 1e-3})
        schedule.observe(1e-9, {"p": 0.9, "n": 0.9 + 0.5e-3})
        assert schedule.latched_at is None and schedule.limit(2e-9) == 25e-12
        schedule.observe(3e-9, {"p": first, "n": second})
        assert schedule.latched_at == 3e-9
        schedule.observe(4e-9, {"p": 0.9, "n": 0.9})
        assert schedule.limit(5e-9) == 5e-12 and schedule.limit(2e-9) == 25e-12


def test_a_latch_on_an_unsaved_node_fails():
    schedule = stepping.Schedule(5e-12, 25e-12, latch={"nodes": ["p", "q"], "above": 1e-3})
    with pytest.raises(KeyError):
        schedule.observe(1e-9, {"p": 0.0, "n": 0.0})


def test_bad_schedules_are_refused():
    with pytest.raises(ValueError):
        stepping.Schedule(10e-12, 5e-12)
    with pytest.raises(ValueError):
        stepping.Schedule(1e-12, 5e-12, [(3e-9, 2e-9)])
    with pytest.raises(ValueError):
        stepping.Schedule.from_json('{"fine": 1e-12, "coarse": 1e-11, "maximum": 1}')
    with pytest.raises(ValueError):
        stepping.Schedule.from_json("{fine: 1e-12")
    with pytest.raises(KeyError):
        stepping.Schedule.from_json('{"coarse": 1e-11}')


def test_schedule_survives_its_json():
    schedule = stepping.Schedule(2e-12, 50e-12, [(1e-9, 2e-9)], {"nodes": ["a", "b"], "above": 0.1},
                                 stop=3e-9)
    again = stepping.Schedule.from_json(schedule.to_json())
    assert json.loads(again.to_json()) == json.loads(schedule.to_json())


def test_vector_names_lose_their_v():
    assert stepping.vector_name("V(xtop.Tank_p)") == "xtop.tank_p"
    assert stepping.vector_name("time") == "time"


RING = """ring of an lc tank, 4 GHz
l1 a b 1n
c1 a b 1.58p
rb b 0 1
.ic v(a)=0.1
.save v(a) v(b)
.control
tran 1p 20n 0 100p uic
wrdata ring.txt v(a)
.endc
.end
"""


@needs_ngspice
def test_a_run_steps_finely_only_inside_its_windows(tmp_path):
    schedule = stepping.Schedule(5e-12, 100e-12, [(8e-9, 10e-9)], stop=20e-9)
    sim.run(tmp_path, "ring", RING, steps=schedule)
    t = np.loadtxt(tmp_path / "ring.txt")[:, 0][:-1]
    steps = np.diff(t)
    inside = (t[:-1] >= 8e-9) & (t[1:] <= 10e-9)
    assert steps[inside].max() <= 5.01e-12
    assert inside.sum() >= 390
    assert steps.max() > 20e-12
    assert (t[1:] > 8e-9).sum() - (t[1:] > 10e-9).sum() <= 410


@needs_ngspice
def test_a_run_whose_latch_node_is_not_saved_fails(tmp_path):
    schedule = stepping.Schedule(5e-12, 100e-12, latch={"nodes": ["a", "c"], "above": 1e-3})
    with pytest.raises(sim.SimulationError):
        sim.run(tmp_path, "ring", RING, steps=schedule)


@needs_ngspice
def test_a_garbled_schedule_fails_the_run(tmp_path):
    schedule = stepping.Schedule(5e-12, 100e-12)
    schedule.fine = "fast"
    with pytest.raises((sim.SimulationError, TypeError)):
        sim.run(tmp_path, "ring", RING, steps=schedule)


def test_a_cut_step_keeps_to_the_limit():
    schedule = stepping.Schedule(2e-12, 100e-12, [(0.0, 10e-9)])
    assert schedule.cut(1e-9, 1.5e-12) == 1.5e-12
    assert schedule.cut(1e-9, 4e-12) == 2e-12
    assert schedule.cut(20e-9, 250e-12) == 100e-12


def test_a_step_a_sliver_short_of_the_stop_ends_on_it():
    schedule = stepping.Schedule(2e-12, 100e-12, [(0.0, 12e-9)], stop=1.15e-8)
    time = 1.1498550523307877e-08
    assert schedule.cut(time, 2.89895338204749e-12) == 2e-12
    assert schedule.cut(11.49e-9, 1e-12) == 1e-12
    # ngspice's own aim at the stop, a sliver short of it
    assert schedule.cut(time, 1.449476691023745e-12) == 1.15e-8 - time
    assert stepping.Schedule(2e-12, 100e-12, [(0.0, 12e-9)]).cut(time, 1.449476691023745e-12) < (
        1.15e-8 - time)


def run_with_start_up_file(tmp_path, monkeypatch, text):
    """The ring run under a start-up file in another folder, as signoff gives it."""
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(text)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return sim.run(tmp_path / "run", "ring", RING, steps=stepping.Schedule(5e-12, 100e-12, stop=20e-9))


@needs_ngspice
def test_a_run_reads_the_start_up_file_that_signoff_names(tmp_path, monkeypatch):
    log = run_with_start_up_file(tmp_path, monkeypatch, "set ngbehavior=hsa\necho start-up file read\n")
    assert "start-up file read" in log
    assert not (tmp_path / "run" / ".spiceinit").exists()


@needs_ngspice
def test_a_run_without_the_kits_compatibility_mode_fails(tmp_path, monkeypatch):
    with pytest.raises(sim.SimulationError):
        run_with_start_up_file(tmp_path, monkeypatch, "set num_threads=1\n")
