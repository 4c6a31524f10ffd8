#!/usr/bin/env python3
"""Mismatch samples of the pump bench at one corner, and the static phase error's budget."""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import measure_pump, sim  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent / "pump.py"
COLUMNS = ("spe_mid_ps", "spe_low_ps", "spe_high_ps", "spe_ps", "path_skew_ps",
           "gate_width_error_ps", "mismatch_mid_pct")


def sample(corner, number):
    """The pump bench's figures for one mismatch sample."""
    result = subprocess.run([sys.executable, str(BENCH), "--corner", corner, "--sample",
                             str(number)], capture_output=True, text=True)
    if result.returncode != 0:
        raise sim.SimulationError(f"sample {number}: {result.stderr.strip()[-400:]}")
    figures = sim.measures(result.stdout)
    missing = [name for name in COLUMNS if name not in figures]
    if missing:
        raise sim.SimulationError(f"sample {number} lacks {missing}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2, help="samples at once, one under signoff")
    args = parser.parse_args()
    numbers = range(1, args.samples + 1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=sim.runs_at_once(args.jobs)) as pool:
        found = list(pool.map(lambda n: sample(args.corner, n), numbers))

    print("sample " + " ".join(f"{name:>20}" for name in COLUMNS))
    for number, figures in zip(numbers, found):
        print(f"{number:6d} " + " ".join(f"{figures[name]:20.2f}" for name in COLUMNS))
    table = {name: np.array([figures[name] for figures in found]) for name in COLUMNS}
    for name in ("spe_mid_ps", "path_skew_ps", "gate_width_error_ps", "mismatch_mid_pct"):
        print(f"{name}_mean = {table[name].mean():.4g}")
        print(f"{name}_sigma = {table[name].std():.4g}")
    print(f"worst_sample = {int(np.argmax(table['spe_ps'])) + 1}")
    print(f"spe_worst_ps = {table['spe_ps'].max():.4g}")
    for term, skews in (("path", table["path_skew_ps"]), ("width", table["gate_width_error_ps"])):
        budget = measure_pump.error_budget(table["spe_mid_ps"], skews, table["mismatch_mid_pct"])
        for key, value in budget.items():
            print(f"{term}_{key} = {value:.4g}")
    print(f"cpu_s = {sim.cpu_seconds():.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "pump_budget")
