import pathlib
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402
from tacsyn.measure import MeasureError  # noqa: E402


def test_bank_sources_put_the_core_bits_on_sources():
    netlist = "xvco0 tp0 tn0 vctrl0 0 0 0 0 ib0 0 core0 0 tacsyn_vco\nvdd vdd 0 1.8\n"
    moved = spur.bank_sources(netlist)
    assert "xvco0 tp0 tn0 vctrl0 bank0 bank1 bank2 bank3 ib0 0 core0 0 tacsyn_vco\n" in moved
    assert all(f"vbank{k} bank{k} 0 dc 0\n" in moved for k in range(4))


@pytest.mark.parametrize("netlist", ["", "xvco0 tp0 tn0 vctrl0 vdd vdd vdd vdd ib0 0 core0 0 tacsyn_vco\n",
                                     "xvco0 tp0 tn0 vctrl0 0 0 0 0 ib0 0 core0 0 tacsyn_vco\n" * 2])
def test_bank_sources_refuse_another_deck(netlist):
    with pytest.raises(MeasureError):
        spur.bank_sources(netlist)


def test_lock_deck_starts_the_plates_at_their_bias_unless_given():
    setup = types.SimpleNamespace(vdd=1.8, header="* header\n", cells="")
    deck = spur.lock_deck(setup, 5, 0.8, 26, 0.0, 3, "vtune", {})
    assert ".nodeset v(xvco.bx0_p)=0\n" in deck
    assert ".nodeset v(xvco.bx1_n)=0.75\n" in deck
    assert ".nodeset v(xvco.bx2_n)=0\n" in deck

    deck = spur.lock_deck(setup, 5, 0.8, 26, 0.0, 3, "vtune", {"xvco.bx1_n": 0.5, "vctrl": 0.8})
    assert ".nodeset v(xvco.bx1_n)=0.5\n" in deck and "v(xvco.bx1_n)=0.75" not in deck
    assert ".nodeset v(vctrl)=0.8\n" in deck
