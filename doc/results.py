#!/usr/bin/env python3
"""Writes the results table of README.md from the figures of a sign-off run.

Reads build/signoff/NAME/spec/values.csv of each configuration and the rows
of its configuration, and replaces the text between the two results markers
of README.md.
"""

import argparse
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- results end -->"
CORNERS = ["tt", "slow", "cold", "fast"]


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="words that name the run, for the caption")
    args = parser.parse_args()
    parts = []
    for name in ("tacsyn", "cmldiv2"):
        values = ROOT / "build" / "signoff" / name / "spec" / "values.csv"
        parts.append(f"Configuration {name}, {args.run}:\n\n" + table(f"signoff/{name}.toml", values))
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md lacks the results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n\n" + "\n\n".join(parts) + "\n\n" + END + tail)


if __name__ == "__main__":
    main()
