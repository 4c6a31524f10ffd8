import pytest

from tacsyn import extraction

FINGERS = """* cell
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=2 as=0.4 ps=4 w=2 l=0.15
X2 a a a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=9 ps=40 w=2 l=0.15
X3 a b g vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=2 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=4 l=0.15
X5 g vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
Cw0 a b 1e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith(("X", "C"))}


def value(line, key):
    return float(next(token for token in line.split() if token.startswith(key + "="))[len(key) + 1:])


def test_fingers_merge_with_their_junctions_summed_per_net():
    merged = devices(extraction.merge(FINGERS))
    line = merged["X0"]
    assert "X1" not in merged
    assert value(line, "m") == 2 and value(line, "mult") == 2
    assert line.split()[1:5] == ["a", "g", "b", "vss"]
    # net a: 0.5 + 0.4, net b: 0.2 + 0.1, each over two fingers
    assert value(line, "ad") == pytest.approx(0.45, rel=1e-6, abs=0)
    assert value(line, "as") == pytest.approx(0.15, rel=1e-6, abs=0)
    assert value(line, "pd") == pytest.approx(3.5, rel=1e-6, abs=0)
    assert value(line, "ps") == pytest.approx(1.5, rel=1e-6, abs=0)


def test_dummies_other_gates_sizes_and_passives_stay():
    merged = devices(extraction.merge(FINGERS))
    assert merged["X2"].split()[1:4] == ["a", "a", "a"] and "m=" not in merged["X2"]
    assert "m=" not in merged["X5"] and merged["Cw0"] == "Cw0 a b 1e-15"
    assert value(merged["X3"], "m") == 1
    assert value(merged["X4"], "w") == 4 and value(merged["X4"], "m") == 1


def test_order_of_fingers_does_not_matter():
    lines = FINGERS.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    first = devices(extraction.merge(FINGERS))["X0"]
    second = devices(extraction.merge(swapped))["X1"]
    assert value(first, "ad") == pytest.approx(value(second, "ad"), rel=1e-6, abs=0)
    assert value(first, "as") == pytest.approx(value(second, "as"), rel=1e-6, abs=0)


def test_garbled_or_missing_sizes_fail():
    with pytest.raises(ValueError):
        extraction.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=x ps=1 w=2 l=0.15\n")
    with pytest.raises(ValueError):
        extraction.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n")
    with pytest.raises(ValueError):
        extraction.merge("X0 a g sky130_fd_pr__nfet_01v8\n")
