import pathlib

import pytest

from tacsyn import behaviour, cosim, measure
from tacsyn.sim import SimulationError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def corner():
    return behaviour.load_corner(CASES / "corner_tt.toml")


def run_for(loop, duration):
    """Advance through every fb edge for a time."""
    end = loop.t + duration
    while loop.t < end:
        loop.advance(end)


def running(**inputs):
    loop = behaviour.Loop(corner())
    loop.set_inputs(en=True, **inputs)
    run_for(loop, loop.corner.vco_start + 1e-6)
    return loop


def edge_times(loop, count, rising=True):
    """Times of the next fb edges, rising or falling."""
    times = []
    while len(times) < count:
        assert loop.advance(loop.t + 1e-6)
        if loop.fb == rising:
            times.append(loop.t)
    return times


def test_corner_files_load():
    for name in ("tt", "slow", "cold", "fast"):
        parameters = behaviour.load_corner(CASES / f"corner_{name}.toml")
        assert parameters.name == name
        assert parameters.window_low < parameters.vmid < parameters.window_high
        assert parameters.band_hz[0] > parameters.band_hz[15]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("vmid = ", "vmidd = "),
    lambda text: text.replace("band_hz = [", "band_hz = [4e9, "),
    lambda text: text.replace("r = 11800", "r = -11800"),
    lambda text: text.replace("vmid = 0.9", "vmid = 1.5"),
    lambda text: text.replace("c1 = ", "c1 == "),
])
def test_bad_corner_refused(tmp_path, edit):
    path = tmp_path / "corner.toml"
    path.write_text(edit((CASES / "corner_tt.toml").read_text()))
    with pytest.raises(ValueError):
        behaviour.load_corner(path)


def test_corner_text_round_trip(tmp_path):
    path = tmp_path / "corner.toml"
    path.write_text(behaviour.corner_text(corner(), comment="written by a test"))
    assert behaviour.load_corner(path) == corner()


def test_fb_period_at_vmid():
    loop = running()
    assert loop.vctrl == pytest.approx(loop.corner.vmid, abs=1e-4)
    rises = edge_times(loop, 3)
    assert rises[2] - rises[1] == pytest.approx(behaviour.N / loop.corner.band_hz[8], rel=1e-4, abs=0)


def test_higher_band_runs_slower():
    loop = running(band=9)
    rises = edge_times(loop, 3)
    assert rises[2] - rises[1] == pytest.approx(behaviour.N / loop.corner.band_hz[9], rel=1e-4, abs=0)


def test_fb_duty_and_logic_clock():
    loop = running()
    rises, falls = edge_times(loop, 2), []
    while len(falls) < 1:
        loop.advance(loop.t + 1e-6)
        if not loop.fb:
            falls.append(loop.t)
    period = behaviour.N / loop.corner.band_hz[8]
    assert falls[0] - rises[1] == pytest.approx(period / 2, rel=1e-3, abs=0)

    logic_rises = []
    while len(logic_rises) < 3:
        loop.advance(loop.t + 1e-6)
        if loop.logic_edge and loop.clk_logic:
            logic_rises.append(loop.t)
    assert logic_rises[2] - logic_rises[1] == pytest.approx(4 * period, rel=1e-3, abs=0)


@pytest.mark.parametrize("force, sign", [("force_up", 1), ("force_dn", -1)])
def test_forced_swing(force, sign):
    loop = running(hold_ctrl=False, **{force: True})
    run_for(loop, 0.5e-6)
    c = loop.corner
    swing = behaviour.FORCE_UNITS * c.i_unit * (c.r + c.hold_r)
    assert loop.vctrl - c.vmid == pytest.approx(sign * swing, rel=0.01, abs=0)
    assert loop.frequency() - c.band_hz[8] == pytest.approx(sign * swing * c.gain_hz_per_v[8], rel=0.01, abs=0)


def test_vmid_amplifier_slews_at_its_limit():
    loop = behaviour.Loop(corner())
    loop.set_inputs(en=True)
    c = loop.corner
    slew = c.vmid_current / (c.c1 + c.c2 + c.port_c)
    run_for(loop, c.vmid / 2 / slew)
    assert loop.vc1 == pytest.approx(c.vmid / 2, rel=0.05, abs=0)
    run_for(loop, 2 * c.vmid / slew)
    assert loop.vctrl == pytest.approx(c.vmid, abs=1e-3)


@pytest.mark.parametrize("first, sign", [("ref", 1), ("fb", -1)])
def test_pump_pulse_charge(first, sign):
    # released from vmid, since from an empty filter the pump cannot sink below the window
    loop = running(pfd_en=True)
    loop.set_inputs(hold_ctrl=False, hold_c1=False)
    c = loop.corner
    charge = c.c2 * loop.vctrl + c.c1 * loop.vc1 + c.port_c * loop.vport
    width = 1e-9
    (loop.ref_rise if first == "ref" else loop.fb_rise)()
    run_for(loop, width)
    (loop.fb_rise if first == "ref" else loop.ref_rise)()
    assert not loop.up and not loop.dn
    after = c.c2 * loop.vctrl + c.c1 * loop.vc1 + c.port_c * loop.vport
    assert after - charge == pytest.approx(sign * 32 * c.i_unit * width, rel=0.01, abs=0)


def test_pump_stops_at_window_end():
    loop = running(hold_ctrl=False, hold_c1=False)
    loop.vctrl = loop.vc1 = loop.vport = loop.corner.window_high
    loop.up = True
    assert loop.pump_current() == 0
    loop.up, loop.dn = False, True
    assert loop.pump_current() == pytest.approx(-32 * loop.corner.i_unit, rel=1e-6, abs=0)


def test_clocks_stop_with_en_low():
    loop = running()
    loop.set_inputs(en=False)
    assert not loop.advance(loop.t + 1e-6)


def test_free_running_divider():
    loop = running()
    loop.source = 260e6
    rises = edge_times(loop, 3)
    assert rises[2] - rises[1] == pytest.approx(1 / 260e6, rel=1e-6, abs=0)


def test_expected_trim():
    assert cosim.expected_trim(33, ctrim=1056) == 32
    assert cosim.expected_trim(34, ctrim=1056) == 31
    assert cosim.expected_trim(33) == 30
    assert cosim.expected_trim(8, ctrim=100) == 13
    assert cosim.expected_trim(16) == 62
    assert cosim.expected_trim(3000) == 1


@pytest.mark.parametrize("delta, ctrim", [(15, 990), (11, 990), (7, 990), (7, 40), (0, 990), (-3, 990),
                                          (8, 1100)])
def test_expected_trim_where_calibration_fails(delta, ctrim):
    with pytest.raises(cosim.CalibrationFailure):
        cosim.expected_trim(delta, ctrim)


def test_calibration_failure_is_a_measure_error():
    assert issubclass(cosim.CalibrationFailure, measure.MeasureError)
    assert issubclass(cosim.CalibrationFailure, ValueError)


def test_results_read(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="x"/></testcase></testsuite></testsuites>')
    assert cosim.read_results(path) == {"a": True, "b": False}


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite>", "<testsuites/>"])
def test_results_bad(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        cosim.read_results(path)


def test_build_follows_a_new_ctrim(tmp_path):
    for ctrim in (990, 500):
        _, folder = cosim.build(tmp_path, ctrim)
        lines = [line for line in (folder / "sim.vvp").read_text(errors="replace").splitlines()
                 if '.param/l "CTRIM"' in line]
        assert len(lines) == 2, lines
        assert all(line.endswith(f"+C4<{ctrim:032b}>;") for line in lines), f"CTRIM {ctrim}: {lines}"


def test_trim_limits_match_the_logic():
    rtl = cosim.RTL
    assert f"parameter int CTRIM = {cosim.CTRIM}" in (rtl / "tacsyn_logic.sv").read_text()
    sequencer = (rtl / "tacsyn_sequencer.sv").read_text()
    assert f"parameter int MIN_GAIN = {cosim.MIN_GAIN}" in sequencer
    assert "output logic [5:0] trim" in sequencer and cosim.TRIM_MAX == 2 ** 6 - 1
