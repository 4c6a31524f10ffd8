import pytest

from tacsyn import loads


def test_missing_cells_adds_only_what_the_netlist_lacks():
    netlist = ".SUBCKT tacsyn_vcobuf in_p in_n out_p out_n ib vdd vss\n.ends\n"
    text = loads.missing_cells(netlist, ("tacsyn_vcobuf", "tacsyn_tspc_div2"))
    assert ".subckt tacsyn_tspc_div2 " in text
    assert "tacsyn_vcobuf" not in text
    assert loads.missing_cells(text + netlist, ("tacsyn_vcobuf", "tacsyn_tspc_div2")) == ""


def test_missing_cells_refuses_an_unknown_block():
    with pytest.raises(OSError):
        loads.missing_cells("", ("nokit_cell",))


def test_bias_feed_maps_outputs_in_port_order():
    line, *diodes = loads.bias_feed({"ib_cml2": "ib_c2c", "ib_cml0": "ib_buf"},
                                    supply="vbias").splitlines()
    ports = line.split()
    assert ports[0] == "xbias" and ports[-1] == "tacsyn_bias"
    assert ports[1:9] == ["vbias", "spare_ib_vco", "ib_buf", "spare_ib_cml1", "ib_c2c",
                          "spare_ib_cml3", "spare_iunit", "bias_vmid"]
    spare = {diode.split()[1] for diode in diodes}
    assert spare == {"spare_ib_vco", "spare_ib_cml1", "spare_ib_cml3", "spare_iunit"}
    assert any("mult=4" in diode for diode in diodes if "spare_iunit" in diode)


def test_bias_feed_refuses_an_unknown_output():
    with pytest.raises(ValueError):
        loads.bias_feed({"ib_cml4": "ib"})


def test_divider_states_hold_the_latches_apart():
    line = loads.divider_states(1.8)
    assert line.startswith(".ic ")
    values = dict(item.split("=") for item in line.split()[1:])
    assert float(values["v(xdivider.xcml.m_p)"]) == pytest.approx(1.8, rel=1e-6, abs=0)
    assert float(values["v(xdivider.xcml.m_n)"]) == pytest.approx(1.3, rel=1e-6, abs=0)
    assert float(values["v(xdivider.half_p)"]) > float(values["v(xdivider.half_n)"])
    assert float(values["v(fb)"]) == 0.0
    assert "v(xtop.xdivider.xt6.q)" in loads.divider_states(1.71, "xtop.xdivider.")
