"""Parallel fingers of the drawn cells' extracted transistors merged into one device each.

Magic writes every finger as its own transistor, which more than doubled
the oscillator bench's time. Junction totals stay on their own nets.
"""

import argparse
import pathlib
import re
import sys

SIZE = ("w", "l")
JUNCTION = ("ad", "as", "pd", "ps")


def parameters(tokens):
    found = {}
    for token in tokens:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", token)
        if not match:
            raise ValueError(f"unreadable parameter {token!r}")
        found[match.group(1).lower()] = float(match.group(2))
    return found


def merge(text):
    """The netlist text with parallel transistor fingers merged."""
    lines = text.splitlines()
    out, groups = [], {}
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X") or "fet" not in line:
            out.append(line)
            continue
        if len(tokens) < 6:
            raise ValueError(f"short transistor line: {line!r}")
        name, drain, gate, source, bulk, model = tokens[:6]
        values = parameters(tokens[6:])
        if not all(key in values for key in SIZE + JUNCTION):
            raise ValueError(f"transistor without its size or junctions: {line!r}")
        if values.get("m", 1) != 1 or drain == source:
            out.append(line)
            continue
        low, high = sorted((drain, source))
        key = (model, gate, bulk, low, high, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "area": {low: 0.0, high: 0.0},
                           "perimeter": {low: 0.0, high: 0.0}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["area"][drain] += values["ad"]
        group["area"][source] += values["as"]
        group["perimeter"][drain] += values["pd"]
        group["perimeter"][source] += values["ps"]

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, low, high, width, length = item
        group = groups[item]
        count = group["count"]
        area, perimeter = group["area"], group["perimeter"]
        merged.append(
            f"{group['name']} {low} {gate} {high} {bulk} {model} w={width:g} l={length:g} "
            f"ad={area[low] / count:.6g} pd={perimeter[low] / count:.6g} "
            f"as={area[high] / count:.6g} ps={perimeter[high] / count:.6g} m={count} mult={count}")
    return "\n".join(merged) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    args = parser.parse_args()
    try:
        text = merge(args.source.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"{args.source}: {error}")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)


if __name__ == "__main__":
    main()
