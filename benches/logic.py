#!/usr/bin/env python3
"""Calibration logic in Icarus: the cocotb cases around the loop model, and the reset test."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tacsyn import cosim, sim  # noqa: E402

# a run that reports fewer cases than this has lost some
CASES = 28


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", cosim.ROOT / "build" / "bench" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    outcome = cosim.run_tests("test_logic", folder / "cases")
    if len(outcome) != CASES:
        raise sim.SimulationError(f"{len(outcome)} cases reported, expected {CASES}")
    for name, passed in outcome.items():
        print(f"# {'pass' if passed else 'FAIL'} {name}")

    unknowns = folder / "reset" / "unknowns.txt"
    unknowns.unlink(missing_ok=True)
    reset = cosim.run_tests("test_reset", folder / "reset",
                            environment={"TACSYN_RESET_RESULT": str(unknowns)})
    if not unknowns.exists():
        raise sim.SimulationError(f"the reset test wrote no count: {reset}")
    count = int(unknowns.read_text())

    print(f"failures = {sum(not passed for passed in outcome.values())}")
    print(f"reset_unknowns = {count}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "logic bench failed")
