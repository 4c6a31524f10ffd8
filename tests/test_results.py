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
