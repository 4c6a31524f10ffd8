import numpy as np
import pytest

from tacsyn import sim


def test_read_wrdata_names_columns(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, [[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]], header="time v(a) v(b)", comments="")
    table = sim.read_wrdata(path, ["a", "b"])
    assert table["time"] == pytest.approx([0.0, 1e-9], rel=1e-6, abs=0)
    assert table["a"] == pytest.approx([1.0, 3.0], rel=1e-6, abs=0)
    assert table["b"] == pytest.approx([2.0, 4.0], rel=1e-6, abs=0)


def test_read_wrdata_drops_a_repeated_final_point_only(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, [[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0], [2e-9, 3.0]], header="time v(a)",
               comments="")
    assert sim.read_wrdata(path, ["a"])["time"] == pytest.approx([0.0, 1e-9, 2e-9], rel=1e-6, abs=0)
    np.savetxt(path, [[0.0, 1.0], [0.0, 1.0], [1e-9, 2.0]], header="time v(a)", comments="")
    assert sim.read_wrdata(path, ["a"])["time"].size == 3


def test_read_wrdata_refuses_a_wrong_column_count(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, [[0.0, 1.0], [1e-9, 3.0]], header="time v(a)", comments="")
    with pytest.raises(ValueError):
        sim.read_wrdata(path, ["a", "b"])


def test_read_wrdata_refuses_garbage_and_absence(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time a b\n0 1 2\n1e-9 x 4\n")
    with pytest.raises(ValueError):
        sim.read_wrdata(path, ["a", "b"])
    with pytest.raises(OSError):
        sim.read_wrdata(tmp_path / "absent.txt", ["a", "b"])


def test_corner_header_names_the_corner_models():
    slow = sim.corner_header("slow")
    assert "parameters_fet_ss.spice" in slow
    assert "res_high__cap_high.spice" in slow
    assert ".temp 125" in slow and ".param vdd=1.71" in slow
    typical = sim.corner_header("tt")
    assert "res_typical__cap_typical.spice" in typical
    assert sim.corner_header("tt", temp=-40).count(".temp -40") == 1
    with pytest.raises(KeyError):
        sim.corner_header("nokit")


def test_corner_header_turns_mismatch_on_for_a_sample():
    nominal = sim.corner_header("cold")
    assert ".param MC_MM_SWITCH=0" in nominal and ".option seed=1" in nominal
    assert ".temp -40" in nominal and "parameters_fet_ss.spice" in nominal
    sample = sim.corner_header("cold", sample=7)
    assert ".param MC_MM_SWITCH=1" in sample and ".option seed=7" in sample
    assert ".param MC_MM_SWITCH=0" not in sample


def test_run_raises_on_an_ngspice_error(tmp_path):
    deck = "broken\nv1 a 0 1\nr1 a 0 1k\n" + sim.control("op", "print v(nosuchnode)") + ".end\n"
    with pytest.raises(sim.SimulationError):
        sim.run(tmp_path, "broken", deck)


def test_run_returns_the_log(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n" + sim.control("op", "print v(b)") + ".end\n"
    log = sim.run(tmp_path, "good", deck)
    value = float(log.split("v(b) = ")[1].split()[0])
    assert value == pytest.approx(1.0, rel=1e-6, abs=0)
    assert "Compatibility modes selected: hs a" in log


def test_exit_on_failure_exits_one_with_the_reason(capsys):
    def failing():
        raise sim.SimulationError("no operating point")

    with pytest.raises(SystemExit) as stop:
        sim.exit_on_failure(failing, "bench")
    assert stop.value.code == 1
    assert "bench: no operating point" in capsys.readouterr().err


def test_drawn_cells_come_from_their_extracted_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path)
    schematic = sim.cell_text("tacsyn_vcobuf")
    assert ".subckt tacsyn_vcobuf" in schematic
    (tmp_path / "tacsyn_vcobuf.spice").write_text("* extracted\n.subckt tacsyn_vcobuf a\n.ends\n")
    (tmp_path / "tacsyn_pump.spice").write_text("* extracted\n.subckt tacsyn_pump a\n.ends\n")
    assert sim.cell_text("tacsyn_vcobuf").startswith("* extracted")
    assert not sim.cell_text("tacsyn_pump").startswith("* extracted")
    assert not sim.cell_text("tacsyn_cmldiv2").startswith("* extracted")


def rc_deck(conditions):
    return ("rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n" + conditions + "\n"
            + sim.control("tran 1p 10p", "print v(b)[0]") + ".end\n")


def test_run_refuses_an_initial_condition_on_a_missing_node(tmp_path):
    sim.run(tmp_path, "present", rc_deck(".ic v(b)=0.5"))
    with pytest.raises(sim.SimulationError, match="non-existent"):
        sim.run(tmp_path, "missing", rc_deck(".ic v(b)=0.5 v(out_p)=1"))


def test_run_refuses_a_node_set_on_a_missing_node(tmp_path):
    sim.run(tmp_path, "present", rc_deck(".nodeset v(b)=0.3"))
    with pytest.raises(sim.SimulationError, match="non-existent"):
        sim.run(tmp_path, "missing", rc_deck(".nodeset v(xcml.out_n)=0.3"))


def test_runs_at_once_is_one_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sim.os, "cpu_count", lambda: 8)
    assert sim.runs_at_once(4) == 4
    assert sim.runs_at_once(16) == 8
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    assert sim.runs_at_once(4) == 1


def test_cpu_seconds_counts_a_finished_child():
    before = sim.cpu_seconds()
    import subprocess
    subprocess.run(["python3", "-c", "sum(range(3_000_000))"], check=True)
    assert sim.cpu_seconds() > before
