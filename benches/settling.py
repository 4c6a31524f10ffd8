#!/usr/bin/env python3
"""Settling of the loop with its oscillator and divider fitted, other blocks on transistors, beside the model."""

import argparse
import copy
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_common as common  # noqa: E402
import model as model_bench  # noqa: E402
from loop_common import F_REF, RATIO  # noqa: E402
from tacsyn import measure, measure_model, model, sim  # noqa: E402

LAST_CYCLES = 16
MODEL_CYCLES = 400
# the model's settling time stretched by these, for a slower transistor loop,
# then the cycles its settled value is taken over; the frequency step's period
# errors carry the pump's cycle ripple, so they run longer
SETTLING_MARGINS = (1.5, 2.0)
SETTLING_START = 16e-9
# The detector and pump act only after the rising reference edge, so the fine
# steps after each falling edge end sooner than the fitted runs' own. Against
# those, the phase errors moved by at most 0.15 ps, settling time by -0.11 ns
# and overshoot by +0.011 points, on 15% fewer time points (deck of the
# settling run at tt, standalone).
FALLING_REACH = (common.EDGE_BEFORE, 0.5e-9)
F_REF_MOVED = 125.5e6
MOVE = 1 / F_REF - 1 / F_REF_MOVED


def settling_run(setup, fit, band, vctrl, trim, sampled):
    """The phase step, then the reference's move, on the fitted oscillator, and the model beside it.

    Both responses go through the same functions over the same cycles,
    each about its own settled value. Returns the figures and the
    responses for the plot.
    """
    phase_cycles, frequency_cycles = model.settling_cycles(
        sampled, common.PRESET_ERROR, MOVE, SETTLING_MARGINS, LAST_CYCLES, MODEL_CYCLES)
    ratio_period = fit["ratio"] / fit["fpreset"]
    first_edge = fit["delay"] + ratio_period * np.ceil((SETTLING_START - fit["delay"]) / ratio_period)
    periods = np.r_[np.full(phase_cycles, 1 / F_REF), np.full(frequency_cycles + 1, 1 / F_REF_MOVED)]
    edges = first_edge - common.PRESET_ERROR + np.r_[0.0, np.cumsum(periods)]
    enable = first_edge - 2e-9

    run = copy.copy(setup)
    run.folder = setup.folder / "settling"
    deck = common.fitted_deck(run, fit, band, vctrl, trim, edges, enable,
                              "v(ref_in) v(fb) v(xtop.vctrl)", "settling run")
    sim.run(run.folder, "settling", deck, steps=common.fitted_steps(edges, falling=FALLING_REACH))
    waves = sim.read_wrdata(run.folder / "waves.txt", ["ref", "fb", "vctrl"])
    ref, fb = common.fitted_edges(waves, setup.vdd, edges)
    ref = ref[ref > enable]
    count = phase_cycles + frequency_cycles + 1
    if ref.size != count:
        raise measure.MeasureError(f"{ref.size} reference edges in the settling run, expected {count}")
    errors = measure.phase_errors(ref, fb)

    lateness = errors[0] + np.maximum(np.arange(count) - phase_cycles, 0) * MOVE
    responses = dict(run=errors, model=model.error_response(sampled, lateness))
    figures = {kind: measure_model.settling_figures(ref, response, phase_cycles, MOVE, LAST_CYCLES)
               for kind, response in responses.items()}
    return figures, ref, responses, phase_cycles


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="write the settling run's responses to this PNG")
    args = parser.parse_args()
    started = time.time()
    model_bench.WORKERS = sim.runs_at_once(2)
    setup = sim.Setup("settling", args.corner, common.LEAVES)

    # band, control voltage and trim as the loop bench finds them, and the
    # divider's delay from the same free run of the top, which no later run
    # of the top follows to take its operating point
    stages = common.Stages()
    preset = common.find_preset(setup, set(), chain=True, seed=False)
    band, vctrl, trim = preset["band"], preset["vctrl"], preset["trim"]
    delay = common.divider_delay(preset["chain"])
    stages.done("preset")

    # the model at this corner's blocks, at the preset
    network = model_bench.vctrl_network(setup, band, vctrl)
    sampled = model_bench.sampled_loop(setup, network, band, vctrl, trim, F_REF)
    fit = common.fit(network, sampled, vctrl, delay)
    port = network["port"]
    stages.done("model")

    settled, ref, responses, split = settling_run(setup, fit, band, vctrl, trim, sampled)
    stages.done("settling run")
    run, predicted = settled["run"], settled["model"]
    figures = {
        "settling_error_pct": measure_model.relative_error(predicted["settling"], run["settling"]),
        "overshoot_error_pct": measure_model.relative_error(predicted["overshoot"],
                                                            run["overshoot"]),
        "settling_ns": run["settling"] * 1e9, "overshoot_pct": run["overshoot"] * 100,
        "model_settling_ns": predicted["settling"] * 1e9,
        "model_overshoot_pct": predicted["overshoot"] * 100,
        "settled_error_ps": run["final"] * 1e12, "model_settled_error_ps": predicted["final"] * 1e12,
        "frequency_settling_ns": run["frequency_settling"] * 1e9,
        "frequency_overshoot_pct": run["frequency_overshoot"] * 100,
        "model_frequency_settling_ns": predicted["frequency_settling"] * 1e9,
        "model_frequency_overshoot_pct": predicted["frequency_overshoot"] * 100,
        "settling_cycles": len(ref),
        "fit_frequency_ghz": fit["fpreset"] / 1e9, "fit_gain_mhz_per_v": fit["kvco"] / 1e6,
        "fit_vctrl_v": fit["vpreset"], "divider_delay_ps": fit["delay"] * 1e12,
        "fit_port_direct_pf": fit["cdirect"] * 1e12, "fit_port_r_kohm": port["r_port"] / 1e3,
        "fit_port_behind_pf": network["c_port"] * 1e12, "fit_port_lag_ns": port["lag"] * 1e9,
        "model_bw_mhz": model.bandwidth(sampled) / 1e6, "model_pm_deg": model.phase_margin(sampled),
        "model_icp_ua": sampled.icp * 1e6,
        "band": band, "delta": preset["delta"], "trim": trim, "trim_table": int(preset["table"]),
        "free_offset_mhz": preset["free_offset"] / 1e6,
        "transient_starts": len(common.transient_starts),
        "cpu_s": sim.cpu_seconds(),
        "wall_s": time.time() - started,
    }
    print(stages.line())
    print(f"# settling run fit: band {band} at {fit['fpreset'] / 1e9:.6f} GHz and "
          f"{fit['kvco'] / 1e6:.1f} MHz/V at {vctrl:.4f} V, divider delay {fit['delay'] * 1e12:.1f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        plot(args.plot, ref, responses, split, setup)


def plot(path, ref, responses, split, setup):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (phase, frequency) = plt.subplots(2, 1, figsize=(6.4, 4.8))
    start = ref[0]
    for kind, style, label in (("run", ".-", "settling run"), ("model", "-", "sampled model")):
        response = responses[kind]
        phase.plot((ref[:split] - start) * 1e9, response[:split] * 1e12, style, markersize=3,
                   linewidth=0.8, label=label)
        moved = RATIO / (1 / F_REF_MOVED + np.diff(response[split:])) - RATIO * F_REF
        frequency.plot((ref[split + 1:] - ref[split]) * 1e9, moved / 1e6, style, markersize=3,
                       linewidth=0.8, label=label)
    phase.set_ylabel("phase error (ps)")
    phase.set_xlabel("time from the 200 ps phase step (ns)")
    frequency.set_ylabel("output frequency - 4 GHz (MHz)")
    frequency.set_xlabel("time from the reference's move to 125.5 MHz (ns)")
    for axes in (phase, frequency):
        axes.legend(fontsize=7, loc="upper right")
    phase.set_title(f"Settling run at {setup.corner}: fitted oscillator and divider, "
                    "other blocks on transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    sim.exit_on_failure(main, "settling bench failed")
