"""Edge jitter of logic and current-mode stages from operating points frozen at their crossings.

A stage's output node is held by a voltage source at the value it has
as it crosses, with every gate and port of its cell held at theirs, so
the source carries the stage's charging current and, in .noise, the
devices' noise current. Charge noise gathered over the edge moves the
crossing by q/I.
"""

from dataclasses import dataclass

import numpy as np

from tacsyn.measure import MeasureError, _checked, crossings

KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
# share of the swing at which an edge is taken to start gathering noise
EDGE_START = 0.1


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nodes: tuple
    line: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    elements: tuple


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("a continuation line has nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _element(line, cell_names):
    tokens = line.lower().split()
    name = tokens[0]
    letter = name[0]
    if letter == "c":
        return Element(name, "cap", tuple(tokens[1:3]), line)
    if letter == "r":
        return Element(name, "resistor", tuple(tokens[1:3]), line)
    if letter != "x":
        return Element(name, "other", tuple(tokens[1:3]), line)
    for k, token in enumerate(tokens[1:], start=1):
        if token.startswith(KIT_PREFIX):
            nodes = tuple(tokens[1:k])
            if "fet" in token and len(nodes) == 4:
                return Element(name, "mos", nodes, line)
            if "res_" in token and len(nodes) == 3:
                return Element(name, "resistor", nodes, line)
            if "cap_" in token and len(nodes) == 2:
                return Element(name, "cap", nodes, line)
            raise MeasureError(f"{name}: kit device {token} with {len(nodes)} nodes")
        if token in cell_names:
            return Element(name, "instance", tuple(tokens[1:k]), line)
    raise MeasureError(f"{name}: no known model or subcircuit")


def parse(text):
    """Subcircuits of a netlist as Cells, and the top level's elements by name."""
    lines = _logical_lines(text)
    headers = [line.lower().split() for line in lines if line.lower().startswith(".subckt")]
    names = {tokens[1] for tokens in headers}
    cells, top, current = {}, {}, None
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            tokens = lower.split()
            current = (tokens[1], tuple(t for t in tokens[2:] if "=" not in t), [])
        elif lower.startswith(".ends"):
            if current is None:
                raise MeasureError(".ends without .subckt")
            cells[current[0]] = Cell(current[0], current[1], tuple(current[2]))
            current = None
        elif lower.startswith("."):
            continue
        elif current is not None:
            current[2].append(_element(line, names))
        elif lower[0] == "x":
            element = _element(line, names)
            top[element.name] = element
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return cells, top


def held_nodes(cell, outputs):
    """Nodes of a cell held at their transient values around the outputs.

    Ports, gates, bulks and the pins of inner instances are held; nodes
    that only join channels and resistors are left to the operating point.
    """
    outputs = tuple(n.lower() for n in outputs)
    channel, held = set(), set(cell.ports)
    for element in cell.elements:
        if element.kind == "mos":
            drain, gate, source, bulk = element.nodes
            channel.update((drain, source))
            held.update((gate, bulk))
        elif element.kind == "resistor":
            channel.update(element.nodes[:2])
            held.update(element.nodes[2:])
        elif element.kind == "instance":
            held.update(element.nodes)
        elif element.kind == "other":
            raise MeasureError(f"{cell.name}: no frozen form for element {element.name}")
    missing = [n for n in outputs if n not in channel]
    if missing:
        raise MeasureError(f"{cell.name}: {missing} is driven by no channel of the cell")
    inner = [e for e in cell.elements if e.kind == "instance" and set(outputs) & set(e.nodes)]
    if inner:
        raise MeasureError(f"{cell.name}: {outputs} joins inner instance {inner[0].name}; "
                           "name the stage in that cell")
    return sorted((held | set(outputs)) - {n for n in GROUND})


def frozen_cell(cell, nodes, name=None):
    """The cell's devices under a new name with nodes brought out as ports.

    Capacitors and inner instances are left out, because every node they
    would load or drive is held.
    """
    name = name or f"{cell.name}_frozen"
    inner = [n for n in nodes if n not in cell.ports]
    lines = [f".subckt {name} {' '.join(cell.ports + tuple(inner))}"]
    lines += [e.line for e in cell.elements if e.kind in ("mos", "resistor")]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", cell.ports + tuple(inner)


def _owners(cells, top, path):
    """The instances along path, top first, each with the Cell it places."""
    parts = path.lower().split(".")
    if parts[0] not in top:
        raise MeasureError(f"{path}: no instance {parts[0]} at the top")
    owners = [top[parts[0]]]
    for part in parts[1:]:
        found = [e for e in _placed(cells, owners[-1]).elements if e.name == part]
        if not found:
            raise MeasureError(f"{path}: no instance {part}")
        owners.append(found[0])
    return [(owner, _placed(cells, owner)) for owner in owners]


def _placed(cells, instance):
    name = instance.line.lower().split()[len(instance.nodes) + 1]
    if name not in cells:
        raise MeasureError(f"{instance.name} places {name}, which is not a subcircuit")
    return cells[name]


def vector(cells, top, path, node):
    """The transient vector name of node inside the instance at path, or None for ground."""
    node = node.lower()
    parts = path.lower().split(".")
    owners = _owners(cells, top, path)
    for depth in range(len(owners) - 1, -1, -1):
        instance, cell = owners[depth]
        if node not in cell.ports:
            return ".".join(parts[:depth + 1] + [node])
        node = instance.nodes[cell.ports.index(node)]
    return None if node in GROUND else node


def cell_of(cells, top, path):
    """The Cell that the instance at path places."""
    return _owners(cells, top, path)[-1][1]


def signal(waves, outputs):
    """A single node's wave, or the difference of a pair."""
    if len(outputs) == 1:
        return waves[outputs[0]]
    if len(outputs) == 2:
        return waves[outputs[0]] - waves[outputs[1]]
    raise MeasureError("a stage has one output or a differential pair")


def mid_level(values, differential):
    return 0.0 if differential else (np.max(values) + np.min(values)) / 2


def edge_chain(t, signals, differential, last_edge, reach):
    """Crossing times of a chain of stages, last stage first found, then each cause before it.

    signals lists each stage's output wave in path order. The last
    stage's last crossing of kind last_edge ("rise" or "fall") is taken,
    and every stage before it crosses at most reach earlier than the
    stage it drives.
    """
    if len(signals) != len(differential) or not signals:
        raise MeasureError("one output wave and one kind for each stage")
    times = []
    later = None
    for values, pair in zip(reversed(signals), reversed(differential)):
        level = mid_level(values, pair)
        if later is None:
            found = crossings(t, values, level, last_edge)
            if found.size == 0:
                raise MeasureError(f"the last stage never has a {last_edge} edge")
            times.append(found[-1])
        else:
            found = crossings(t, values, level, "both")
            found = found[found < later]
            if found.size == 0 or later - found[-1] > reach:
                raise MeasureError(f"a stage crosses no more than {reach:.3g} s before the next")
            times.append(found[-1])
        later = times[-1]
    return np.array(times[::-1])


def edge_window(t, values, crossing, differential, start=EDGE_START):
    """Time from the edge's start (start of its swing past the rail) to its crossing."""
    t, values = _checked(t, values)
    low, high = np.min(values), np.max(values)
    if high - low <= 0:
        raise MeasureError("the stage's output never moves")
    level = mid_level(values, differential)
    k = np.searchsorted(t, crossing)
    if not 0 < k < t.size:
        raise MeasureError("the crossing lies outside the wave")
    rising = values[k] > values[k - 1]
    begin = low + start * (high - low) if rising else high - start * (high - low)
    edges = crossings(t[:k], values[:k], begin, "rise" if rising else "fall")
    if edges.size == 0:
        raise MeasureError("the edge starts before the wave")
    window = crossing - edges[-1]
    if window <= 0 or not np.isfinite(level):
        raise MeasureError("the edge's window is empty")
    return float(window)


def stage_sigma(white, window, current):
    """rms crossing error of white noise current (A^2/Hz, one-sided) over window at current."""
    if not (white >= 0 and window > 0 and current != 0 and np.isfinite(white * window * current)):
        raise MeasureError("a stage needs noise, a window and a charging current")
    return float(np.sqrt(white * window / 2) / abs(current))


def stage_density(freq, density, window, current, fref):
    """One-sided time density (s^2/Hz) of one stage's crossings, one edge per reference period.

    The white part (the density at the highest frequency) is sampled once
    a period, and what lies above it at low offsets moves every edge
    alike by its charge over the window.
    """
    freq, density = _checked(freq, density)
    if np.any(density < 0) or fref <= 0:
        raise MeasureError("noise densities and the reference frequency must be positive")
    white = density[-1]
    sigma = stage_sigma(white, window, current)
    excess = np.clip(density - white, 0, None) * (window / current) ** 2
    return freq, excess + 2 * sigma**2 / fref


def duty_density(freq, density, on_time, period):
    """Average density of a noise current that flows for on_time in each period.

    The window's harmonics fold the density around every multiple of the
    reference onto each offset: d^2 S(f) from the window's mean, and
    (d - d^2) times the density above the reference frequency from the
    rest, so white noise comes out as d S and slow noise as d^2 S.
    """
    freq, density = _checked(freq, density)
    if not 0 < on_time <= period:
        raise MeasureError(f"on-time {on_time:.3g} s outside one period of {period:.3g} s")
    if np.any(density < 0):
        raise MeasureError("noise densities must be positive")
    above = density[freq >= 1 / period]
    if above.size == 0:
        raise MeasureError("the noise sweep stops below the reference frequency")
    duty = on_time / period
    return duty**2 * density + (duty - duty**2) * np.mean(above)


def on_offsets(freq, density, offsets):
    """A density on the offsets, by log-log interpolation within its sweep."""
    freq, density = _checked(freq, density)
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must be rising")
    if freq[0] > offsets[0] * 1.001 or freq[-1] < offsets[-1] * 0.999:
        raise MeasureError("the noise sweep does not cover the offsets")
    if np.any(density <= 0):
        raise MeasureError("a noise density is not positive")
    return np.exp(np.interp(np.log(offsets), np.log(freq), np.log(density)))


def series_density(current_density, freq, r, c1):
    """Voltage density in series with r from the short-circuit current of r in series with c1."""
    freq = np.asarray(freq, float)
    if r <= 0 or c1 <= 0 or np.any(freq <= 0):
        raise MeasureError("the branch needs positive r, c1 and offsets")
    return np.asarray(current_density, float) * np.abs(r + 1 / (2j * np.pi * freq * c1)) ** 2


def stage_lines(tag, cell, outputs, values):
    """Frozen subcircuit, instance, held sources and current sense of one stage.

    values maps every held node and output to its voltage, None for
    ground. The sense source of the first output carries the .noise
    input; v(sense_TAG) reads the outputs' current (their difference for
    a pair) at one volt per ampere.
    """
    outputs = tuple(n.lower() for n in outputs)
    name = f"{cell.name}_frozen{tag}"
    text, ports = frozen_cell(cell, held_nodes(cell, outputs), name)
    lines, pins = [], []
    for port in ports:
        if port not in values:
            raise MeasureError(f"{cell.name}: no value for {port}")
        if values[port] is None:
            pins.append("0")
            continue
        pin = f"s{tag}_{port}"
        pins.append(pin)
        if port in outputs:
            ac = " ac 1" if port == outputs[0] else ""
            lines.append(f"vsense{tag}_{outputs.index(port)} {pin} 0 dc {values[port]:.6f}{ac}")
        else:
            lines.append(f"vhold{tag}_{port} {pin} 0 dc {values[port]:.6f}")
    if len(outputs) == 1:
        lines.append(f"hsense{tag} sense{tag} 0 vsense{tag}_0 1")
    else:
        lines.append(f"hsense{tag} sense{tag} 0 poly(2) vsense{tag}_0 vsense{tag}_1 0 1 -1")
    lines.insert(0, f"xstage{tag} {' '.join(pins)} {name}")
    return text + "\n".join(lines) + "\n"
