import pathlib
import sys

import numpy as np
import pytest

from tacsyn import measure, measure_startup, sim, stepping
from tacsyn.measure import MeasureError

PERIOD = 0.25e-9


def divided(fast, counts, offset=0.1e-9):
    """Slow edges that each span the given number of fast cycles."""
    index = np.concatenate([[0], np.cumsum(counts)])
    return fast[index] - offset


def test_first_counted_run_finds_the_first_good_cycle():
    fast = np.arange(2000) * PERIOD + 1e-9
    slow = divided(fast, [7, 40, 31] + [32] * 20)
    # cycles 0 to 2 are wrong, so the run opens on slow edge 3
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[3], rel=1e-6, abs=0)


def test_first_counted_run_rejects_a_cycle_of_33_or_16():
    fast = np.arange(2000) * PERIOD + 1e-9
    slow = divided(fast, [32] * 10 + [33] + [32] * 16)
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[11], rel=1e-6, abs=0)
    slow = divided(fast, [32] * 15 + [16, 16] + [32] * 16)
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[17], rel=1e-6, abs=0)
    slow = divided(fast, [16] * 60)
    with pytest.raises(MeasureError):
        measure_startup.first_counted_run(fast, slow, 32, 16)


def test_first_counted_run_ignores_slow_edges_before_the_oscillator():
    fast = np.arange(600) * PERIOD + 100e-9
    # a self-running divider toggles before the tank, then 16 good cycles
    early = np.arange(10) * 4e-9 + 50e-9
    slow = np.concatenate([early, divided(fast, [32] * 16, offset=-0.1e-9)])
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[10], rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure_startup.first_counted_run(fast, slow, 32, 17)


def test_cycle_counts_ride_over_a_drifting_divider_delay():
    fast = np.arange(3000) * PERIOD + 1e-9
    index = np.arange(32, 2900, 32)
    # the divider's delay grows by 0.2 ns, and its edge passes a fast edge
    delay = np.linspace(-0.1e-9, 0.1e-9, index.size)
    slow = fast[index] + delay
    starts, counts = measure_startup.cycle_counts(fast, slow)
    assert counts == pytest.approx(32 + np.diff(delay) / PERIOD, abs=1e-6)
    assert starts == pytest.approx(slow[:-1], rel=1e-6, abs=0)
    assert measure_startup.first_counted_run(fast, slow, 32, 16) == pytest.approx(slow[0], rel=1e-6, abs=0)


def test_cycle_counts_of_a_known_ratio():
    fast = np.arange(2000) * PERIOD
    slow = np.arange(1, 100) * 16 * PERIOD + 0.3 * PERIOD
    assert measure_startup.cycle_counts(fast, slow)[1] == pytest.approx(np.full(98, 16.0), rel=1e-6, abs=0)
    slow = np.arange(1, 40) * 40 * PERIOD + 0.3 * PERIOD
    assert measure_startup.cycle_counts(fast, slow)[1] == pytest.approx(np.full(38, 40.0), rel=1e-6, abs=0)


@pytest.mark.parametrize("fast, slow", [
    ([], [1.0, 2.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0]),
    ([0.0, np.nan], [0.0, 1.0]),
])
def test_first_counted_run_refuses_garbled_edges(fast, slow):
    with pytest.raises(MeasureError):
        measure_startup.first_counted_run(fast, slow, 32, 1)


def exponential(tau, final=0.9, start=30e-9, stop=1e-6):
    t = np.linspace(0, stop, 20001)
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_settling_time_of_an_exponential():
    # 1% of the final value is reached after ln(100) time constants
    t, v = exponential(50e-9)
    settle = measure_startup.settling_time(t, v, 30e-9, 0.9, 0.009)
    assert settle == pytest.approx(50e-9 * np.log(100), rel=0.01, abs=0)
    t, v = exponential(100e-9)
    settle = measure_startup.settling_time(t, v, 30e-9, 0.9, 0.009)
    assert settle == pytest.approx(100e-9 * np.log(100), rel=0.01, abs=0)


def test_settling_time_counts_an_overshoot_from_above_and_below():
    t = np.linspace(0, 1e-6, 20001)
    # 1% is left where 0.1 exp(-t / tau) = 0.01
    v = 1.0 + 0.1 * np.exp(-t / 80e-9)
    expected = 80e-9 * np.log(10)
    assert measure_startup.settling_time(t, v, 0.0, 1.0, 0.01) == pytest.approx(expected, rel=0.01, abs=0)
    assert measure_startup.settling_time(t, 2.0 - v, 0.0, 1.0, 0.01) == pytest.approx(
        expected, rel=0.01, abs=0)


def test_settling_time_takes_the_last_entry_of_a_ringing_wave():
    t = np.linspace(0, 1e-6, 20001)
    v = 1.0 + 0.1 * np.exp(-t / 80e-9) * np.cos(2 * np.pi * t / 40e-9)
    settle = measure_startup.settling_time(t, v, 0.0, 1.0, 0.01)
    assert 80e-9 * np.log(10) - 20e-9 < settle <= 80e-9 * np.log(10)
    assert abs(v[t >= settle][0] - 1.0) <= 0.0101


def test_settling_time_refuses_an_unsettled_or_garbled_run():
    t, v = exponential(400e-9)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t, v, 30e-9, 0.9, 0.009)
    t, v = exponential(50e-9)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t, v, 30e-9, 0.95, 0.009)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t, v, 30e-9, 0.9, 0.0)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t[:5], v, 0.0, 0.9, 0.009)
    with pytest.raises(MeasureError):
        measure_startup.settling_time(t, v, 2e-6, 0.9, 0.009)


def growing_tank(start=50e-9, amplitude=1.0, kick=2e-3):
    """A 4 GHz sine that swings kick until start and amplitude after it."""
    t = np.linspace(0.0, 100e-9, 200001)
    v = np.where(t < start, kick, amplitude) * np.sin(2 * np.pi * 4e9 * t)
    return t, v, measure.crossings(t, v, 0.0, "rise")


def test_swinging_edges_start_where_the_tank_swings():
    t, v, edges = growing_tank()
    kept = measure_startup.swinging_edges(t, v, edges, 0.1)
    assert 49.5e-9 < kept[0] < 50.3e-9
    assert kept[-1] == edges[-1]


def test_swinging_edges_follow_the_threshold():
    t, v, edges = growing_tank(amplitude=0.04, kick=0.002)
    # 0.08 V peak to peak passes a 0.06 V swing and not a 0.12 V one
    assert measure_startup.swinging_edges(t, v, edges, 0.06)[0] < 50.3e-9
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t, v, edges, 0.12)


def test_swinging_edges_refuse_bad_input():
    t, v, edges = growing_tank()
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t, v, edges, 0.0)
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t[::-1], v, edges, 0.1)
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t, v[:-1], edges, 0.1)
    with pytest.raises(MeasureError):
        measure_startup.swinging_edges(t, v, edges[::-1], 0.1)


def test_first_counted_run_says_when_the_good_cycles_at_the_end_can_complete_a_run():
    fast = np.arange(1000) * PERIOD + 1e-9
    slow = divided(fast, [20, 40] + [32] * 10)
    with pytest.raises(measure_startup.Undecided) as undecided:
        measure_startup.first_counted_run(fast, slow, 32, 16)
    # ten good cycles at the end, so six more and the fast edge after them
    assert undecided.value.ready == pytest.approx(slow[-1] + (6 * 32 + 2) * PERIOD, rel=1e-6, abs=0)
    slow = divided(fast, [32] * 10 + [31])
    with pytest.raises(measure_startup.Undecided) as undecided:
        measure_startup.first_counted_run(fast, slow, 32, 16)
    assert undecided.value.ready == pytest.approx(slow[-1] + (16 * 32 + 2) * PERIOD, rel=1e-6, abs=0)


def test_an_undecided_figure_is_a_measure_error():
    with pytest.raises(MeasureError):
        measure_startup.first_counted_run([0.0, 1.0], [0.5], 32, 1)
    t, v, edges = growing_tank(amplitude=0.002)
    with pytest.raises(measure_startup.Undecided):
        measure_startup.swinging_edges(t, v, edges, 0.1)


def test_held_settling_time_of_a_run_that_has_held():
    t, v = exponential(50e-9)
    settle = measure_startup.held_settling_time(t, v, 30e-9, 0.9, 0.009, 100e-9)
    assert settle == measure_startup.settling_time(t, v, 30e-9, 0.9, 0.009)
    assert settle == pytest.approx(50e-9 * np.log(100), rel=0.01, abs=0)


def test_held_settling_time_waits_for_the_hold():
    t, v = exponential(50e-9, stop=300e-9)
    entered = 30e-9 + 50e-9 * np.log(100)
    with pytest.raises(measure_startup.Undecided) as undecided:
        measure_startup.held_settling_time(t, v, 30e-9, 0.9, 0.009, 200e-9)
    assert undecided.value.ready == pytest.approx(entered + 200e-9, rel=0.01, abs=0)
    # 40 ns in the band by the end of the run
    assert measure_startup.held_settling_time(t, v, 30e-9, 0.9, 0.009, 30e-9) == pytest.approx(
        entered - 30e-9, rel=0.01, abs=0)


def test_held_settling_time_refuses_a_drift_toward_the_edge():
    t = np.linspace(0, 1e-6, 20001)
    # inside the band from 0.1 us, but 6 mV of climb in the last 100 ns
    # leaves only 3 mV to the edge, above and below
    v = 0.9 + np.clip(t - 0.9e-6, 0, None) * 0.006 / 100e-9
    v = np.where(t < 0.1e-6, 0.0, v)
    for wave in (v, 1.8 - v):
        with pytest.raises(measure_startup.Undecided):
            measure_startup.held_settling_time(t, wave, 0.0, 0.9, 0.009, 100e-9)
        assert measure_startup.held_settling_time(t, wave, 0.0, 0.9, 0.02, 100e-9) == (
            pytest.approx(0.1e-6, abs=1e-9))


def test_held_settling_time_refuses_bad_input():
    t, v = exponential(50e-9)
    with pytest.raises(MeasureError):
        measure_startup.held_settling_time(t, v, 30e-9, 0.9, 0.009, 0.0)
    with pytest.raises(MeasureError):
        measure_startup.held_settling_time(t[::-1], v, 30e-9, 0.9, 0.009, 100e-9)
    with pytest.raises(MeasureError):
        measure_startup.held_settling_time(t, v[:-1], 30e-9, 0.9, 0.009, 100e-9)


def startup_bench():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
    import startup
    return startup


def power_up_waves(stop, counts, tank_start=250e-9, f_tank=3.6e9, vdd=1.8, vmid=0.9, tau=40e-9,
                   coarse_until=0.0):
    """fb, tank and vmid of a power-up: fb rises after each of the given tank cycle counts.

    Time steps are 25 ps up to coarse_until and 2.5 ps after.
    """
    bench = startup_bench()
    enable = bench.ENABLE + bench.EDGE / 2
    t = np.r_[np.arange(0.0, coarse_until, 25e-12), np.arange(coarse_until, stop, 2.5e-12)]
    tank = np.where(t < tank_start, 2e-3, 0.5) * np.sin(2 * np.pi * f_tank * (t - tank_start))
    # a divider running on its own before the tank, then one counting the tank
    early = np.arange(enable + 1e-9, tank_start - 2e-9, 3e-9)
    counted = tank_start + (np.concatenate([[0], np.cumsum(counts)]) + 0.1) / f_tank
    edges = np.concatenate([early, counted])
    index = np.searchsorted(edges, t, side="right") - 1
    periods = np.diff(edges, append=edges[-1] + (edges[-1] - edges[-2]))
    high = (index >= 0) & (t - edges[np.maximum(index, 0)] < periods[np.maximum(index, 0)] / 2)
    waves = {"time": t, "fb": np.where(high, vdd, 0.0), "tank": tank,
             "vmid": np.where(t < enable, 0.0, vmid * (1 - np.exp(-(t - enable) / tau)))}
    return waves, counted, enable


def test_power_up_figures_of_a_known_start():
    bench = startup_bench()
    tau = 40e-9
    waves, counted, enable = power_up_waves(550e-9, [20, 40, 31] + [32] * 20, tau=tau)
    figures = bench.judge(waves, 1.8, 0.9)
    # three wrong cycles, so the run opens on the fourth edge
    assert figures["fb_us"] == pytest.approx((counted[3] - enable) * 1e6, abs=1e-5)
    assert figures["vmid_us"] == pytest.approx(tau * np.log(100) * 1e6, rel=0.01, abs=0)
    assert figures["tank_ghz"] == pytest.approx(3.6, rel=1e-3, abs=0)


def test_power_up_judged_early_says_when_to_look_again():
    bench = startup_bench()
    counts = [20, 40, 31] + [32] * 20
    waves, counted, enable = power_up_waves(550e-9, counts)
    period = 1 / 3.6e9
    # ten good cycles and a bit: six more are needed, then one tank edge
    cut = waves["time"] <= counted[13] + 2e-9
    with pytest.raises(measure_startup.Undecided) as undecided:
        bench.judge({name: wave[cut] for name, wave in waves.items()}, 1.8, 0.9)
    ready = undecided.value.ready
    assert ready == pytest.approx(counted[19] + 2 * period, abs=5e-12)
    cut = waves["time"] <= ready
    early = bench.judge({name: wave[cut] for name, wave in waves.items()}, 1.8, 0.9)
    late = bench.judge(waves, 1.8, 0.9)
    assert early["fb_us"] == late["fb_us"]
    assert early["vmid_us"] == late["vmid_us"]


def test_power_up_before_the_tank_swings_waits_for_sixteen_cycles():
    bench = startup_bench()
    waves, _, _ = power_up_waves(240e-9, [32] * 20)
    with pytest.raises(measure_startup.Undecided) as undecided:
        bench.judge(waves, 1.8, 0.9)
    assert undecided.value.ready == pytest.approx(waves["time"][-1] + 16 * 32 / 4e9, rel=1e-6, abs=0)


def test_power_up_fails_at_once_on_a_lost_count_or_a_fast_tank():
    bench = startup_bench()
    waves, _, _ = power_up_waves(550e-9, [20] + [32] * 17 + [33, 32])
    with pytest.raises(MeasureError) as failed:
        bench.judge(waves, 1.8, 0.9)
    assert not isinstance(failed.value, measure_startup.Undecided)
    waves, _, _ = power_up_waves(500e-9, [32] * 20, f_tank=4.2e9)
    with pytest.raises(MeasureError) as failed:
        bench.judge(waves, 1.8, 0.9)
    assert not isinstance(failed.value, measure_startup.Undecided)


def test_power_up_refuses_a_tank_counted_at_the_coarse_step():
    bench = startup_bench()
    waves, counted, enable = power_up_waves(550e-9, [32] * 20, coarse_until=245e-9)
    assert bench.judge(waves, 1.8, 0.9)["fb_us"] == pytest.approx((counted[0] - enable) * 1e6,
                                                                  abs=1e-5)
    waves, _, _ = power_up_waves(550e-9, [32] * 20, coarse_until=252e-9)
    with pytest.raises(MeasureError) as failed:
        bench.judge(waves, 1.8, 0.9)
    assert "fine step" in str(failed.value)


def test_power_up_waits_for_vmid_to_hold():
    bench = startup_bench()
    # the count is decided, and vmid has been in its band for 15 ns
    tau = 76e-9
    waves, counted, enable = power_up_waves(550e-9, [32] * 20, tau=tau)
    entered = enable + tau * np.log(100)
    cut = waves["time"] <= entered + 15e-9
    with pytest.raises(measure_startup.Undecided) as undecided:
        bench.judge({name: wave[cut] for name, wave in waves.items()}, 1.8, 0.9)
    assert undecided.value.ready == pytest.approx(entered + bench.VMID_HOLD, rel=1e-3, abs=0)


def rc_deck(pause, extra=""):
    bench = startup_bench()
    lines = ["tran 1p 20n 0 1p"]
    if pause is not None:
        lines = bench.Paused.start(lines[0], pause, {"out": "v(out)"})
    else:
        lines.append("wrdata waves.txt v(out)")
    return ("paused rc\nv1 in 0 pulse(0 1 1n 10p 10p 3n 6n)\nr1 in out 1k\nc1 out 0 1p\n"
            f"{extra}{sim.control(*lines)}.end\n")


ONE_STEP = stepping.Schedule(1e-12, 1e-12)


def test_a_paused_run_is_one_run(tmp_path):
    bench = startup_bench()
    sim.run(tmp_path / "whole", "rc", rc_deck(None))
    whole = sim.read_wrdata(tmp_path / "whole" / "waves.txt", ["out"])
    run = bench.Paused(tmp_path / "paused", "rc", rc_deck(5e-9), {"out": "v(out)"}, ONE_STEP)
    try:
        ends = [run.wait()["time"][-1]]
        for until in (12e-9, 20e-9):
            run.resume(until)
            waves = run.wait()
            ends.append(waves["time"][-1])
    finally:
        run.close()
    assert ends == pytest.approx([5e-9, 12e-9, 20e-9], abs=1e-15)
    assert run.pauses == 3
    times = np.linspace(0.5e-9, 19.5e-9, 77)
    assert np.interp(times, waves["time"], waves["out"]) == pytest.approx(
        np.interp(times, whole["time"], whole["out"]), abs=2e-3)


def test_a_paused_run_refuses_a_deck_that_fails(tmp_path):
    bench = startup_bench()
    # an unknown subcircuit stops ngspice before its control block
    with pytest.raises(sim.SimulationError):
        bench.Paused(tmp_path, "rc", rc_deck(5e-9, "x1 in out missing_cell\n"), {"out": "v(out)"},
                     ONE_STEP).wait()
    with pytest.raises(sim.SimulationError):
        bench.Paused(tmp_path, "rc", rc_deck(5e-9, ".ic v(nowhere)=1\n"), {"out": "v(out)"},
                     ONE_STEP).wait()
