#!/usr/bin/env python3
"""Writes the results table of README.md from the figures of a sign-off run.

Reads build/signoff/NAME/spec/values.csv of each configuration and the rows
of its configuration, and replaces the text between the two results markers
of README.md. The CPU table between the two cpu markers is summed from the
cpu_s line that every bench run prints into its command.log.
"""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- results end -->"
CORNERS = ["tt", "slow", "cold", "fast"]
CPU_BEGIN = "<!-- cpu: written by doc/results.py -->"
CPU_END = "<!-- cpu end -->"


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        found += rows(path)
    return found + data.get("spec", [])


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g}" if low == high else f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return "none"


def worst(row, values):
    """The value farthest past or nearest to the limit, over a corner's samples."""
    if row.get("max") is not None and row.get("min") is None:
        return max(values)
    if row.get("min") is not None and row.get("max") is None:
        return min(values)
    if row.get("min") is not None:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda v: abs(v - middle))
    return max(values, key=abs)


def table(config, values_path):
    if not values_path.exists():
        raise SystemExit(f"{values_path}: no figures; run the sign-off first")
    figures = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split("/")[0].split(" ")[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{values_path}: unparsed value {record['value']!r}")
            figures.setdefault((record["row"], corner), []).append(value)
    lines = ["| Row | Bench | Limit | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for row in rows(config):
        cells = []
        for corner in CORNERS:
            values = figures.get((row["name"], corner))
            cells.append(f"{worst(row, values):.4g}" if values else "")
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {row['figure'].split('.')[0]} | {limit(row)} | "
                     f"{row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def run_cpu(log):
    """The cpu_s figure of one bench run's log; a run without one is refused."""
    found = re.findall(r"(?m)^cpu_s = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise SystemExit(f"{log}: {len(found)} cpu_s lines, expected one")
    return float(found[0])


def cpu_table(spec_folder):
    """CPU seconds of each bench at each corner, summed over its runs (samples), from the
    run folders spec/BENCH/RUN/command.log, whose RUN names start with the corner."""
    spec_folder = pathlib.Path(spec_folder)
    logs = sorted(spec_folder.glob("*/*/command.log"))
    if not logs:
        raise SystemExit(f"{spec_folder}: no bench runs")
    seconds, totals, runs = {}, {}, {}
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        corner = next((c for c in CORNERS if re.match(rf"{c}(_|\b)", run)), None)
        if corner is None:
            raise SystemExit(f"{log}: run {run} names no corner")
        cpu = run_cpu(log)
        seconds[bench, corner] = seconds.get((bench, corner), 0.0) + cpu
        totals[bench] = totals.get(bench, 0.0) + cpu
        runs[bench] = runs.get(bench, 0) + 1
    lines = ["| Bench | runs | " + " | ".join(f"{c} (s)" for c in CORNERS) + " | total (min) |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for bench in sorted(totals, key=lambda b: -totals[b]):
        cells = [f"{seconds[bench, c]:.0f}" if (bench, c) in seconds else "" for c in CORNERS]
        lines.append(f"| {bench} | {runs[bench]} | " + " | ".join(cells)
                     + f" | {totals[bench] / 60:.1f} |")
    total = sum(totals.values()) / 60
    lines.append(f"| all | {sum(runs.values())} | " + " | ".join([""] * len(CORNERS))
                 + f" | {total:.1f} |")
    return "\n".join(lines)


def replace_between(text, begin, end, body):
    if begin not in text or end not in text:
        sys.exit(f"README.md lacks the markers {begin} and {end}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + body + "\n\n" + end + tail


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="words that name the run, for the caption")
    args = parser.parse_args()
    parts = []
    for name in ("tacsyn", "cmldiv2"):
        values = ROOT / "build" / "signoff" / name / "spec" / "values.csv"
        parts.append(f"Configuration {name}, {args.run}:\n\n" + table(f"signoff/{name}.toml", values))
    readme = ROOT / "README.md"
    text = replace_between(readme.read_text(), BEGIN, END, "\n\n".join(parts))
    cpu = [f"Configuration {name}, {args.run}, CPU seconds of each bench's runs (cpu_s):\n\n"
           + cpu_table(ROOT / "build" / "signoff" / name / "spec") for name in ("tacsyn", "cmldiv2")]
    readme.write_text(replace_between(text, CPU_BEGIN, CPU_END, "\n\n".join(cpu)))


if __name__ == "__main__":
    main()
