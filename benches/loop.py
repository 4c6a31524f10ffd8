#!/usr/bin/env python3
"""Whole loop on transistors: preset codes and control voltage, a phase step, and lock."""

import argparse
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_common as common  # noqa: E402
import model as model_bench  # noqa: E402
# trim_table takes F_OUT and calibrated_trim from this module
from loop_common import F_OUT, F_REF, RATIO, calibrated_trim  # noqa: E402,F401
from tacsyn import (measure, measure_loop, measure_model, measure_spur, measure_vco,  # noqa: E402
                    model, sim, stepping)

STAND_INS = {"bias", "vco", "divider", "pfd", "pump", "filter"}

STEP = common.STEP
FINE_STEP = 1.25e-12
SETTLE_CYCLES = 34
LAST_CYCLES = 16
JITTER_CYCLES = 10
# the output's phase at the reference frequency over the lock run's last cycles
SPUR_CYCLES = 8
RIPPLE_CORNER = 1e9
# the ten-cycle run's free run; its own frequency at the fine step, 5.4 MHz above
# the 5 ps step's at tt (standalone run, merged cells), is corrected at its stop
PREP_TIME = 32e-9
# The ten-cycle run steps at STEP until FINE_AHEAD before the fb edges and
# windows that its free run reads ahead of its stop, and at FINE_STEP from there.
FINE_AHEAD = 2e-9
RELEASE_AHEAD = 1e-9
# The varactor gates rectify the starting tank's swing and their bias taps
# recover, so the top's oscillator fell 0.55 MHz from 10 to 30 ns after its
# kick and under 0.03 MHz in each 8 ns after 40 ns (step run at tt, merged cells).
# The step run's detector waits for that, and the frequency is read over the
# windows before the stop.
STEP_ENABLE = 60e-9
DRIFT_WINDOW = 8e-9
# the moved control voltage reaches the tank behind the varactor port's lag
# (1.07 ns at tt), so the frequency before enable is read from a ns after the move
MOVE_SETTLE = 1e-9
# the specification holds deterministic jitter at the typical corner only
JITTER_CORNERS = {"tt"}


def step_run(setup, behavioural, name, band, vctrl, phase_error, cycles, step, trim,
             enable_after=PREP_TIME, gain=None, fine_from=None):
    """A free run up to enable_after, then, in the same ngspice, the loop closed on a reference
    that leads the second feedback edge after the stop by phase_error, for cycles reference
    cycles.

    With gain given, the control voltage is moved at the stop by the free
    run's frequency error over its last DRIFT_WINDOW, and the feedback edges
    are carried on at the moved period. The run's own first error is
    measured, not assumed. With fine_from, the run steps at STEP until then
    and at step after. Returns the waves from the start, the reference
    edges after enable, their phase errors, the enable and stop times, the
    control voltage and the free run's drift over its last two windows.
    """
    last_stop = enable_after + (cycles + 3) / F_REF
    steps = None
    if fine_from is not None:
        if not 0 < fine_from < enable_after - 2 * DRIFT_WINDOW:
            raise ValueError(f"the fine step from {fine_from:.3g} s would miss the free run's "
                             "windows")
        steps = stepping.Schedule(step, STEP, [(fine_from, last_stop)])
    session = common.start(setup, behavioural, name, band, vctrl, enable_after, last_stop, step,
                           trim, steps=steps)
    with session:
        session.send("wrdata prep.txt v(fb) v(xtop.tank_p)-v(xtop.tank_n)")
        session.wait()
        prep = sim.read_wrdata(setup.folder / "prep.txt", ["fb", "tank"])
        t = prep["time"]
        move = t[-1]
        fb_edges = measure.crossings(t, prep["fb"], setup.vdd / 2, "rise")
        fb_edges = fb_edges[fb_edges > move - DRIFT_WINDOW * 2]
        if fb_edges.size < 2:
            raise measure.MeasureError("feedback clock is not running in the free run")
        period = float(np.mean(np.diff(fb_edges)))
        late, early = ((t >= move - k * DRIFT_WINDOW) & (t < move - (k - 1) * DRIFT_WINDOW)
                       for k in (1, 2))
        free, before = (measure.frequency(t[keep], prep["tank"][keep], 0.0)
                        for keep in (late, early))
        moved_period = period
        if gain is not None:
            offset = F_OUT - free
            vctrl += offset / gain
            moved_period = period / (1 + offset / F_OUT)
        first_edge = measure_loop.edges_after_move(fb_edges, move, period, moved_period, 2)[-1]
        enable = first_edge - 2e-9
        release = enable - RELEASE_AHEAD
        ref_delay = first_edge - phase_error
        stop = ref_delay + (cycles + 0.5) / F_REF
        if stop > last_stop:
            raise measure.MeasureError(f"the closed run would end at {stop:.4g} s, past "
                                       f"{last_stop:.4g} s")
        vdd = setup.vdd
        half = 0.5 / F_REF
        session.send(
            "delete all",
            f"alter vpreset dc = {vctrl:.6f}",
            f"alter @vrelease[pulse] = [ 1 0 {release:.6e} 10p 10p {common.NEVER} {2 * common.NEVER} ]",
            f"alter @vpfd_en[pulse] = [ 0 {vdd} {enable:.6e} 50p 50p {common.NEVER} {2 * common.NEVER} ]",
            f"alter @vref[pulse] = [ 0 {vdd} {ref_delay - 25e-12:.6e} 50p 50p {half - 50e-12:.6e} "
            f"{1 / F_REF:.6e} ]",
            f"stop when time > {stop:.6e}", "resume")
        session.wait()
        waves, _ = common.finish(setup, session, name)
    half = setup.vdd / 2
    if waves["time"][-1] < stop:
        raise measure.MeasureError(f"the closed run ended at {waves['time'][-1]:.4g} s, "
                                   f"short of {stop:.4g} s")
    if fine_from is not None:
        if measure.largest_step_after(waves["time"], fine_from) > 1.01 * step:
            raise measure.MeasureError(f"the run stepped by more than {step:.3g} s after "
                                       f"{fine_from:.3g} s")
    ref = measure.crossings(waves["time"], waves["ref"], half, "rise")
    fb = measure.crossings(waves["time"], waves["fb"], half, "rise")
    ref = ref[ref > enable]
    if ref.size < cycles:
        raise measure.MeasureError(f"only {ref.size} reference edges after enable")
    drift = dict(move=move, free=free, drift=free - before)
    return waves, ref, measure.phase_errors(ref, fb), enable, vctrl, drift


def moved_frequency(waves, move, enable):
    """The top's frequency between the moved control voltage's arrival and enable."""
    t = waves["time"]
    keep = (t >= move + MOVE_SETTLE) & (t < enable)
    return measure.frequency(t[keep], waves["tank"][keep], 0.0)


def trace_difference(sampled, errors, settled):
    """Largest difference of the transistor run's errors from the model's over the same
    cycles, the model started from the same first error about the settled error."""
    predicted = settled + model.error_response(sampled, np.full(errors.size, errors[0] - settled))
    return float(np.max(np.abs(errors - predicted))), predicted


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks run as behavioural stand-ins")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()
    behavioural = {name for name in args.behavioural.split(",") if name}
    if behavioural - STAND_INS:
        parser.error(f"no stand-in for {sorted(behavioural - STAND_INS)}")
    if behavioural and "SIGNOFF_HEADER" in os.environ:
        parser.error("stand-ins are for design work, never under signoff")
    started = time.time()
    model_bench.WORKERS = sim.runs_at_once(2)

    leaves = [leaf for leaf in common.LEAVES if leaf[len("tacsyn_"):] not in behavioural]
    if "divider" in behavioural:
        leaves = [leaf for leaf in leaves
                  if leaf not in ("tacsyn_vcobuf", "tacsyn_cmldiv2", "tacsyn_cml2cmos",
                                  "tacsyn_tspc_div2")]
    folder = "loop" + "".join(f"_{name}" for name in sorted(behavioural))
    setup = sim.Setup(folder, args.corner, leaves)

    stages = common.Stages()
    preset = common.find_preset(setup, behavioural)
    band, vctrl, trim = preset["band"], preset["vctrl"], preset["trim"]
    stages.done("preset")

    # the model at this corner's blocks, at the preset
    sampled = None
    if not behavioural:
        network = model_bench.vctrl_network(setup, band, vctrl)
        sampled = model_bench.sampled_loop(setup, network, band, vctrl, trim, F_REF)
        stages.done("model")
    gain = preset["gain"] if sampled is None else sampled.kvco

    waves, ref, errors, enable, moved, drift = step_run(
        setup, behavioural, "loop", band, vctrl, common.PRESET_ERROR, SETTLE_CYCLES, STEP, trim,
        STEP_ENABLE, gain)
    stages.done("step run")
    if sampled is None:
        parser.exit(message=f"# stand-ins for {sorted(behavioural)}: no model, so no trace; "
                    f"transistor run error {np.max(np.abs(errors[-LAST_CYCLES:])) * 1e12:.2f} ps\n")
    t = waves["time"]
    half = setup.vdd / 2
    last = ref[-LAST_CYCLES - 1:]
    window = (last[0], last[-1])
    free_frequency = moved_frequency(waves, drift["move"], enable)

    error_ps = abs(measure.worst_abs(errors[-LAST_CYCLES:])) * 1e12
    power_mw = measure.mean_power(t, waves["supply"], setup.vdd, *window) * 1e3
    fb = measure.crossings(t, waves["fb"], half, "rise")
    tank_edges = measure.crossings(t, waves["tank"], 0.0, "rise")
    fb_window = fb[(fb >= ref[0] - 1e-9)]
    counts = measure.cycles_between(tank_edges[tank_edges > enable - 1e-9], fb_window)
    count = measure.farthest(counts, RATIO)
    correction = measure.correction_sign(t, waves["vctrl"], ref[0], errors[0], 1 / F_REF)
    clk = t >= window[0]
    duty_pct = measure.duty(t[clk], waves["clk_out"][clk], half) * 100
    # the filter node is read short of the run's end, for the ripple filter's margin
    ripple_stop = t[-1] - 10 / RIPPLE_CORNER
    ripple_mv = measure.ripple_above(t, waves["vctrl"], RIPPLE_CORNER, ripple_stop - 4 / F_REF,
                                     ripple_stop) * 1e3
    final_error = measure_model.final_error(errors, LAST_CYCLES)
    final_vctrl = float(np.mean(waves["vctrl"][clk]))

    # the error that the loop settles to, from the detector and pump at the lock point
    settled, lags, charges = common.settled_error(setup, network, sampled, band, moved, trim)
    trace_ps, trace = trace_difference(sampled, errors, settled)
    stages.done("lock point")

    figures = {
        "error_ps": error_ps, "power_mw": power_mw, "count": count,
        "correction": correction, "duty_pct": duty_pct, "ripple_mv": ripple_mv,
        "trace_ps": trace_ps * 1e12, "settled_error_ps": settled * 1e12,
        "model_bw_mhz": model.bandwidth(sampled) / 1e6, "model_pm_deg": model.phase_margin(sampled),
        "model_icp_ua": sampled.icp * 1e6, "model_kvco_mhz_per_v": sampled.kvco / 1e6,
        "model_c2_pf": sampled.c2 * 1e12, "model_port_pf": sampled.c_port * 1e12,
        "band": band, "bands_run": preset["bands"], "delta": preset["delta"], "trim": trim,
        "trim_table": int(preset["table"]), "preset_vctrl_v": vctrl,
        "gain_mhz_per_v": preset["gain"] / 1e6, "enable_ns": enable * 1e9,
        "free_offset_mhz": (free_frequency - F_OUT) / 1e6, "free_drift_mhz": drift["drift"] / 1e6,
        "moved_mv": (moved - vctrl) * 1e3,
        "preset_error_ps": errors[0] * 1e12, "final_error_ps": final_error * 1e12,
        "error_sum_ns": float(np.sum(errors)) * 1e9,
        "model_error_sum_ns": float(np.sum(trace)) * 1e9,
        "final_vctrl_v": final_vctrl,
    }

    # in lock: the settled error, and the frequency of the fine step's own free run moved
    # onto the target
    if setup.corner in JITTER_CORNERS:
        locked, lock_ref, lock_errors, _, _, _ = step_run(
            setup, behavioural, "lock", band, moved, settled, JITTER_CYCLES, FINE_STEP, trim,
            PREP_TIME, gain, fine_from=PREP_TIME - 2 * DRIFT_WINDOW - FINE_AHEAD)
        keep = locked["time"] >= lock_ref[0]
        out_edges = measure.crossings(locked["time"][keep], locked["clk_out"][keep], half, "rise")
        out_periods = measure.periods(out_edges)
        figures["dj_ps"] = (out_periods.max() - out_periods.min()) * 1e12
        deviation = measure_spur.phase_deviation(out_edges, RATIO, F_REF,
                                                 lock_ref[-1] - SPUR_CYCLES / F_REF, SPUR_CYCLES)
        figures["spur_dbc"] = measure_vco.sideband_dbc(deviation)
        figures["lock_error_spread_ps"] = np.ptp(lock_errors) * 1e12
        stages.done("ten-cycle run")

    figures["transient_starts"] = len(common.transient_starts)
    figures["cpu_s"] = sim.cpu_seconds()
    figures["wall_s"] = time.time() - started
    print(stages.line())
    print(f"# free run to {drift['move'] * 1e9:.1f} ns: {drift['free'] / 1e9:.6f} GHz, moved "
          f"{drift['drift'] / 1e6:+.3f} MHz over the {DRIFT_WINDOW * 1e9:g} ns before; control "
          f"voltage moved to {moved:.4f} V, {free_frequency / 1e9:.6f} GHz before enable at "
          f"{enable * 1e9:.1f} ns")
    print(f"# lock point: fb {', '.join(f'{lag * 1e12:.2f}' for lag in lags)} ps behind the "
          f"reference put {', '.join(f'{charge * 1e15:.3f}' for charge in charges)} fC a cycle "
          "into the filter")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        plot(args.plot, t, waves["vctrl"], ref, errors, setup, behavioural, ref, trace)


def plot(path, t, vctrl, ref, errors, setup, behavioural, model_times, model_errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(t * 1e9, vctrl, linewidth=0.4, color="0.75", label="vctrl")
    bins = np.arange(t[0], t[-1], 1e-9)
    means = [np.mean(np.interp(np.linspace(a, a + 1e-9, 64), t, vctrl)) for a in bins[:-1]]
    top.plot((bins[:-1] + 0.5e-9) * 1e9, means, linewidth=0.9, label="mean over 1 ns")
    top.legend(fontsize=7, loc="upper right")
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.6, label="transistors")
    bottom.plot(model_times * 1e9, model_errors * 1e12, "-", linewidth=0.9,
                label="sampled model, same corner's blocks")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    kind = f"stand-ins for {', '.join(sorted(behavioural))}" if behavioural else "transistors"
    top.set_title(f"Lock transient at {setup.corner}, {kind}, drawn cells extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    sim.exit_on_failure(main, "loop bench failed")
