import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "results", pathlib.Path(__file__).resolve().parent.parent / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_worst_follows_the_limit_in_either_order():
    assert results.worst({"max": 25}, [3.0, 21.0]) == 21.0
    assert results.worst({"max": 25}, [21.0, 3.0]) == 21.0
    assert results.worst({"min": 55}, [60.0, 57.0]) == 57.0
    assert results.worst({"min": 55}, [57.0, 60.0]) == 57.0
    assert results.worst({"min": 3, "max": 5}, [4.1, 3.2]) == 3.2
    assert results.worst({"min": 3, "max": 5}, [3.2, 4.9]) == 4.9


def test_table_refuses_missing_and_garbled_figures(tmp_path):
    with pytest.raises(SystemExit):
        results.table("signoff/tacsyn.toml", tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nphase_margin,tt,abc,deg,schematic\n")
    with pytest.raises(SystemExit):
        results.table("signoff/tacsyn.toml", garbled)


def test_table_puts_each_corner_in_its_column(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "phase_margin,tt,60.4,deg,schematic\nphase_margin,cold,57.1,deg,schematic\n")
    line = next(line for line in results.table("signoff/tacsyn.toml", values).splitlines()
                if line.startswith("| phase_margin "))
    assert line.split("|")[5:9] == [" 60.4 ", "  ", " 57.1 ", "  "]


def bench_run(root, bench, run, text):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_cpu_table_sums_each_corner_and_orders_benches_by_total(tmp_path):
    bench_run(tmp_path, "pump", "tt_sample_1", "spe_ps = 9\ncpu_s = 40\n")
    bench_run(tmp_path, "pump", "tt_sample_2", "cpu_s = 60.5\nspe_ps = 3\n")
    bench_run(tmp_path, "pump", "cold", "cpu_s = 100\n")
    bench_run(tmp_path, "loop", "tt", "cpu_s = 30\n")
    bench_run(tmp_path, "vco", "fast", "cpu_s = 600\n")
    lines = results.cpu_table(tmp_path).splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["vco", "pump", "loop", "all"]
    pump = lines[3].split("|")
    assert pump[2].strip() == "3"
    assert [cell.strip() for cell in pump[3:7]] == ["100", "", "100", ""]
    assert float(pump[7]) == pytest.approx(200.5 / 60, abs=0.05)
    assert float(lines[-1].split("|")[7]) == pytest.approx(830.5 / 60, abs=0.05)


def test_cpu_table_refuses_a_run_without_its_cpu(tmp_path):
    with pytest.raises(SystemExit):
        results.cpu_table(tmp_path)
    bench_run(tmp_path, "spur", "slow_sample_3", "spur_dbc = -90\n")
    with pytest.raises(SystemExit):
        results.cpu_table(tmp_path)


def test_cpu_table_refuses_a_garbled_or_doubled_cpu_and_a_run_of_no_corner(tmp_path):
    bench_run(tmp_path, "spur", "slow", "cpu_s = many\n")
    with pytest.raises(SystemExit):
        results.cpu_table(tmp_path)
    other = tmp_path / "other"
    bench_run(other, "spur", "slow", "cpu_s = 3\ncpu_s = 4\n")
    with pytest.raises(SystemExit):
        results.cpu_table(other)
    third = tmp_path / "third"
    bench_run(third, "spur", "nokit", "cpu_s = 3\n")
    with pytest.raises(SystemExit):
        results.cpu_table(third)
