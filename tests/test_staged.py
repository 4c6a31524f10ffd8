import numpy as np
import pytest

from tacsyn import sim, staged, stepping

RC = """rc
vstep in 0 pulse(0 1 {delay} 10p 10p 1 2)
r1 in out 1k
c1 out 0 1p
vhold hold 0 0.5
r2 hold held 1k
c2 held 0 1p
.options method=trap klu
{extra}
.end
"""


def table(folder, name):
    return sim.read_wrdata(folder / name, ["out", "held"])


def test_a_stopped_and_altered_run_matches_one_run_through(tmp_path):
    with staged.Session(tmp_path, "staged", RC.format(delay=1.0, extra="")) as session:
        session.send("stop when time > 2n", "tran 5p 6n 0 5p")
        session.wait()
        session.send("wrdata part.txt v(out) v(held)")
        session.wait()
        part = table(tmp_path, "part.txt")
        session.send("delete all", "alter vhold dc = 0.8",
                     "alter @vstep[pulse] = [ 0 1 3n 10p 10p 1 2 ]", "resume")
        session.wait()
        session.send("wrdata all.txt v(out) v(held)")
        session.close()
    staged_run = table(tmp_path, "all.txt")
    assert part["time"][-1] == pytest.approx(2e-9, abs=10e-12)
    assert np.all(part["out"] == 0.0) and part["held"][-1] == pytest.approx(0.5, abs=1e-3)

    deck = RC.format(delay=3e-9, extra="")
    sim.run(tmp_path / "through", "through", deck.replace(
        ".end", sim.control("tran 5p 6n 0 5p", "wrdata all.txt v(out) v(held)") + ".end"))
    through = table(tmp_path / "through", "all.txt")
    # the step reached out 1 ns after it, and none of it before
    for run in (staged_run, through):
        assert np.interp(2.9e-9, run["time"], run["out"]) == pytest.approx(0.0, abs=1e-6)
        assert np.interp(4e-9, run["time"], run["out"]) == pytest.approx(1 - np.exp(-1), abs=5e-3)
    # the altered hold rose towards 0.8 V with the 1 ns time constant
    rise = 0.5 + 0.3 * (1 - np.exp(-(4e-9 - part["time"][-1]) / 1e-9))
    assert np.interp(4e-9, staged_run["time"], staged_run["held"]) == pytest.approx(rise, abs=5e-3)


def test_a_missing_node_or_an_error_is_refused(tmp_path):
    deck = RC.format(delay=1e-9, extra=".ic v(nosuchnode)=1")
    with staged.Session(tmp_path / "missing", "missing", deck) as session:
        session.send("tran 5p 1n 0 5p")
        with pytest.raises(sim.SimulationError):
            session.wait()
    with staged.Session(tmp_path / "broken", "broken", RC.format(delay=1e-9, extra="")) as session:
        session.send("print v(nosuchnode)")
        with pytest.raises(sim.SimulationError):
            session.close()


def test_a_session_under_a_schedule_steps_coarsely_then_finely_across_its_pause(tmp_path):
    steps = stepping.Schedule(5e-12, 100e-12, [(2e-9, 6e-9)])
    with staged.Session(tmp_path, "stepped", RC.format(delay=1.0, extra=""), steps) as session:
        session.send("stop when time > 1.5n", "tran 5p 6n 0 100p")
        session.wait()
        session.send("delete all", "alter @vstep[pulse] = [ 0 1 3n 10p 10p 1 2 ]",
                     "stop when time > 4n", "resume")
        session.wait()
        session.send("wrdata all.txt v(out) v(held)")
        session.close()
    run = table(tmp_path, "all.txt")
    t, steps_taken = run["time"], np.diff(run["time"])
    assert run["time"][-1] == pytest.approx(4e-9, abs=10e-12)
    early, late = steps_taken[t[:-1] < 1.9e-9], steps_taken[t[:-1] >= 2e-9]
    assert early.max() == pytest.approx(100e-12, rel=0.01, abs=0) and late.max() <= 5.05e-12
    assert np.interp(3.9e-9, t, run["out"]) == pytest.approx(1 - np.exp(-0.9), abs=5e-3)
    assert np.interp(2.9e-9, t, run["out"]) == pytest.approx(0.0, abs=1e-6)


def test_a_session_under_a_schedule_refuses_a_missing_node(tmp_path):
    deck = RC.format(delay=1e-9, extra=".ic v(nosuchnode)=1")
    with staged.Session(tmp_path, "missing", deck, stepping.Schedule(5e-12, 100e-12)) as session:
        session.send("tran 5p 1n 0 100p")
        with pytest.raises(sim.SimulationError):
            session.wait()
