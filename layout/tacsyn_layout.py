import math
import os
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
    "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, and enclosure by the metal below and above
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIAS = ["mcon", "via1", "via2", "via3"]

# source and drain column width, gate-level pitch and bus pitch
SD = 0.36
LEVEL = 0.6
BUS = 0.5
BUS_PITCH = 0.85


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, nm(x), nm(y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Cuts centred in a box, as many as fit."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = max(1, math.floor((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, math.floor((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2 - columns * pitch + space) / 2
        bottom = (y1 + y2 - rows * pitch + space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, x1, y1, x2, y2, lower, upper):
        """Metal on every level from lower to upper over the box, joined by cut arrays."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        first, last = STACK.index(lower), STACK.index(upper)
        for level in range(first, last + 1):
            # met3 and met4 need 0.24 um2 of area
            grow = max(0, 0.5 - (x2 - x1), 0.5 - (y2 - y1)) / 2 if STACK[level] in ("met3", "met4") else 0
            self.box(STACK[level], x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        for level in range(first, last):
            size, space, below, above = CUTS[VIAS[level]]
            inset = max(below, above)
            self.cuts(VIAS[level], x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def transistors(d, x0, y0, w, l, lvt, fingers, columns, up, down, levels, pickups, up_at=None, reach=None):
    """A row of fingers on one diffusion, with its columns strapped to met2 buses.

    fingers: the gate net of each finger, None for a dummy tied to its outer column.
    columns: the net of each source or drain column, one more than the fingers.
    up, down: bus nets above and below the row, nearest first, None for a slot left free.
    levels: gate nets below the row, nearest first, each with its own li bar.
    pickups: for each gate net, the sides ("left", "right") where its li bar is taken up to met1.
    up_at: height of the first bus above, where it must line up with another row's.
    reach: for some buses, their extra length past the left and right ends of the row.
    """
    pitch = l + SD
    n = len(fingers)
    x1 = x0 + n * pitch + SD
    d.box("diff", x0, y0, x1, y0 + w)
    d.box("nsdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + w + 0.13)
    if lvt:
        d.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)
    centre = [x0 + SD / 2 + i * pitch for i in range(n + 1)]
    gate = [x0 + SD + j * pitch for j in range(n)]

    # gate levels below the row, then buses on both sides
    level_y = [y0 - 0.3 - LEVEL * k for k in range(len(levels))]
    dummy_up = fingers[0] is None and columns[0] in up
    below_gates = y0 - 0.3 - LEVEL * len(levels) - (0 if dummy_up else LEVEL)
    first = y0 + w + (1.05 if dummy_up else 0.4)
    assert up_at is None or up_at >= first
    bus_y = {}
    for k, net in enumerate(up):
        bottom = (up_at or first) + k * BUS_PITCH
        bus_y[net] = (bottom, bottom + BUS)
    for k, net in enumerate(down):
        top = below_gates - 0.1 - k * BUS_PITCH
        bus_y[net] = (top - BUS, top)
    bus_y.pop(None, None)
    reach = reach or {}
    for net, (bottom, top) in bus_y.items():
        left, right = reach.get(net, (0, 0))
        d.box("met2", x0 - left, bottom, x1 + right, top)

    # source and drain columns
    for x, net in zip(centre, columns):
        d.cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.17)
        d.box("li", x - 0.085, y0, x + 0.085, y0 + w)
        d.cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.19)
        bottom, top = bus_y[net]
        d.box("met1", x - 0.13, min(y0, bottom), x + 0.13, max(y0 + w, top))
        d.cuts("via1", x - 0.075, bottom + 0.085, x + 0.075, top - 0.085, 0.15, 0.17)

    # gates, each finger up to a poly pad on its net's level
    npc = None
    for j, net in enumerate(fingers):
        left, right = gate[j], gate[j] + l
        middle = (left + right) / 2
        if net is None:
            outer = centre[0] if j == 0 else centre[-1]
            if columns[0 if j == 0 else -1] in up:
                pad = y0 + w + 0.3
                d.box("poly", left, y0 - 0.13, right, pad + 0.33)
            else:
                pad = below_gates + 0.27
                d.box("poly", left, pad, right, y0 + w + 0.13)
            d.box("poly", min(left, outer - 0.135), pad, max(right, outer + 0.135), pad + 0.33)
            d.box("licon", outer - 0.085, pad + 0.08, outer + 0.085, pad + 0.25)
            d.box("li", outer - 0.085, pad, outer + 0.085, pad + 0.33)
            d.box("mcon", outer - 0.085, pad + 0.08, outer + 0.085, pad + 0.25)
            d.box("npc", outer - 0.235, pad - 0.1, outer + 0.235, pad + 0.43)
            continue
        pad = level_y[levels.index(net)] - 0.33
        d.box("poly", left, pad, right, y0 + w + 0.13)
        half = max(l, 0.27) / 2
        d.box("poly", middle - half, pad, middle + half, pad + 0.33)
        d.box("licon", middle - 0.085, pad + 0.08, middle + 0.085, pad + 0.25)
        span = (middle - half - 0.1, middle + half + 0.1)
        npc = span if npc is None else (min(npc[0], span[0]), max(npc[1], span[1]))
    if npc:
        d.box("npc", npc[0], level_y[-1] - 0.43, npc[1], y0 - 0.2)

    # li bar on each level, taken up to met1 at the chosen sides
    found = {}
    for net, top in zip(levels, level_y):
        mine = [gate[j] + l / 2 for j, f in enumerate(fingers) if f == net]
        left, right = min(mine) - 0.085, max(mine) + 0.085
        for side in pickups.get(net, ()):
            x = x0 - 0.6 if side == "left" else x1 + 0.6
            left, right = min(left, x - 0.2), max(right, x + 0.2)
            d.via(x - 0.2, top - 0.33 - 0.035, x + 0.2, top + 0.035, "li", "met1")
            found[net, side] = (x, top - 0.165)
        d.box("li", left, top - 0.33, right, top)
    return {"bus": bus_y, "x": (x0, x1), "pickup": found, "y": (y0, y0 + w)}


def resistor(d, x, y, w, l):
    """A p+ poly resistor body from y up to y + l, with its contact heads below and above."""
    head = 2.16
    d.box("poly", x, y - head, x + w, y + l + head)
    d.box("polyres", x, y, x + w, y + l)
    slots = max(1, math.floor((w - 0.16 - 0.19) / 0.44 + 1e-6) + 1)
    left = x + (w - slots * 0.44 + 0.25) / 2
    for bottom in (y - head + 0.08, y + l + 0.08):
        for i in range(slots):
            d.box("licon", left + i * 0.44, bottom, left + i * 0.44 + 0.19, bottom + 2.0)
        d.box("li", x, bottom - 0.08, x + w, bottom + 2.08)
        d.cuts("mcon", x + 0.06, bottom, x + w - 0.06, bottom + 2.0, 0.17, 0.19)
        d.box("met1", x, bottom - 0.08, x + w, bottom + 2.08)
    return (x, y - head, x + w, y + l + head)


def resistor_implants(d, x1, y1, x2, y2):
    """High-resistance implant and marks over a bank of resistors."""
    d.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    d.box("psdm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    d.box("npc", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def mim(d, x, y, w, l):
    """A MIM capacitor: met3 bottom plate, capm, and a met4 top plate through via3."""
    d.box("met3", x - 0.3, y - 0.3, x + w + 0.3, y + l + 0.3)
    d.box("capm", x, y, x + w, y + l)
    d.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    d.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)


def tap(d, x1, y1, x2, y2, inset=0.12):
    """p+ substrate tap, strapped in li and met1."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    d.box("li", x1, y1, x2, y2)
    d.box("met1", x1, y1, x2, y2)
    d.cuts("licon", x1 + 0.12, y1 + inset, x2 - 0.12, y2 - inset, 0.17, 0.17)
    d.cuts("mcon", x1 + 0.12, y1 + inset, x2 - 0.12, y2 - inset, 0.17, 0.19)


def guard_ring(d, x1, y1, x2, y2, width=1.0):
    """p+ substrate tap ring; the cuts of the sides stop short of the corners."""
    tap(d, x1, y1, x2, y1 + width)
    tap(d, x1, y2 - width, x2, y2)
    tap(d, x1, y1 + width, x1 + width, y2 - width, inset=0.3)
    tap(d, x2 - width, y1 + width, x2, y2 - width, inset=0.3)


def serpentine(d, x, y, w, length, segments, step, first="bottom"):
    """A long resistor as equal segments side by side, joined head to head in met1.

    Returns the met1 of the free heads of the first and the last segment.
    """
    part = round(length / segments * 200) / 200
    bottom, top = (y - 2.24, y - 0.08), (y + part + 0.08, y + part + 2.24)
    for i in range(segments):
        resistor(d, x + i * step, y, w, part)
    for i in range(segments - 1):
        left, right = sorted((x + i * step, x + (i + 1) * step))
        d.box("met1", left, *((top if (i % 2) == (first == "top") else bottom)[:1]), right + w,
              (top if (i % 2) == (first == "top") else bottom)[1])
    last = first if segments % 2 == 0 else ("top" if first == "bottom" else "bottom")
    ends = []
    for i, side in ((0, first), (segments - 1, last)):
        ends.append((x + i * step, *(bottom if side == "bottom" else top)[:1], x + i * step + w,
                     (bottom if side == "bottom" else top)[1]))
    return ends


def pairs(owners, source, drains, gates):
    """Fingers and columns for finger pairs around their drains, with a dummy at each end."""
    fingers, columns = [None], [source, source]
    for owner in owners:
        fingers += [gates[owner]] * 2
        columns += [drains[owner], source]
    return fingers + [None], columns + [source]


def width(fingers, l):
    return len(fingers) * (l + SD) + SD


def strap(d, x1, y1, x2, y2, bus=None):
    """A met1 strap, with a via to the met2 bus it lands on."""
    d.box("met1", x1, y1, x2, y2)
    if bus:
        d.via(x1, bus[0], x2, bus[1], "met1", "met2")


def vcobuf():
    d = Drawing("tacsyn_vcobuf")

    # tail mirror, diode pair in the middle
    fingers, columns = pairs("T" * 10 + "D" + "T" * 9, "vss", {"T": "tail", "D": "ib"}, {"T": "ib", "D": "ib"})
    span = width(fingers, 0.5)
    mirror = transistors(d, -span / 2, 0, 4, 0.5, False, fingers, columns, ["tail"], ["ib", "vss"], ["ib"],
                         {"ib": ["right"]}, reach={"vss": (3.2, 3.2), "ib": (0, 0.8)})
    x, y = mirror["pickup"]["ib", "right"]
    strap(d, x - 0.2, mirror["bus"]["ib"][0], x + 0.2, y + 0.2, mirror["bus"]["ib"])
    d.label("met1", x, y, "ib")
    for side in (-1, 1):
        d.via(side * 21.4, mirror["bus"]["vss"][0], side * 20.95, mirror["bus"]["vss"][1], "met1", "met2")

    # input pair, interdigitated
    fingers, columns = pairs("ABBAABBA", "tail", {"A": "out_n", "B": "out_p"}, {"A": "gate_p", "B": "gate_n"})
    span = width(fingers, 0.15)
    pair = transistors(d, -span / 2, 8.0, 3, 0.15, True, fingers, columns, ["tail", "out_n", "out_p"], [],
                       ["gate_p", "gate_n"], {"gate_p": ["left"], "gate_n": ["right"]},
                       reach={"tail": (1.8, 1.8), "out_p": (1.45, 0), "out_n": (0, 1.45)})
    # tail jumpers on mirror drain columns, so their vias are the columns' own
    for side in (-1, 1):
        x = side * 6.02
        strap(d, x - 0.2, mirror["bus"]["tail"][0], x + 0.2, pair["bus"]["tail"][1], pair["bus"]["tail"])

    # loads and bias resistors, bottom heads in one row
    base = 17.16
    left = resistor(d, -6.23, base, 5.73, 3.6)
    right = resistor(d, 0.5, base, 5.73, 3.6)
    strap(d, -6.0, pair["bus"]["out_p"][0], -5.4, base - 2.0, pair["bus"]["out_p"])
    strap(d, 5.4, pair["bus"]["out_n"][0], 6.0, base - 2.0, pair["bus"]["out_n"])
    gate_p, bias_p = serpentine(d, -7.35, base, 0.35, 19.3, 3, -1.0)
    gate_n, bias_n = serpentine(d, 7.0, base, 0.35, 19.3, 3, 1.0)
    bias_top, vdd_top = serpentine(d, 10.1, base, 0.35, 11.7, 2, 1.0, first="top")
    vss_bot, bias_bot = serpentine(d, -13.1, base, 0.35, 22.5, 3, 1.0)
    resistor_implants(d, -13.45, base - 2.16, 11.45, base + 7.5 + 2.16)

    # vbias and vdd lines over the bank
    vbias, vdd = (27.3, 27.8), (28.2, 29.2)
    d.box("met2", -13.45, vbias[0], 11.45, vbias[1])
    d.box("met2", -6.23, vdd[0], 11.45, vdd[1])
    d.label("met2", 0, sum(vdd) / 2, "vdd")
    for head in (bias_p, bias_n, bias_top, bias_bot):
        strap(d, head[0], head[3] - 1.0, head[2], vbias[1], vbias)
    strap(d, vdd_top[0], vdd_top[3] - 1.0, vdd_top[2], vdd[1], vdd)
    for head in (left, right):
        strap(d, head[0] + 2.5, head[3] - 1.0, head[0] + 3.23, vdd[1], vdd)
    d.box("met1", -20.9, vss_bot[1] + 0.2, vss_bot[2], vss_bot[1] + 0.8)

    # ac coupling capacitors and the gate lines
    for side, pickup, head in ((-1, pair["pickup"]["gate_p", "left"], gate_p),
                               (1, pair["pickup"]["gate_n", "right"], gate_n)):
        x, y = pickup
        d.via(x - 0.2, y - 0.2, x + 0.2, y + 0.2, "met1", "met2")
        d.box("met2", x, y - 0.2, side * 8.1, y + 0.2)
        strap(d, head[0], y - 0.2, head[2], head[1] + 1.0, (y - 0.2, y + 0.2))
        d.via(side * 7.7, y - 0.2, side * 8.1, y + 0.2, "met2", "met4")
        mim(d, min(side * 9.5, side * 14.0), 5.0, 4.5, 4.5)
        d.box("met4", side * 7.7, y - 0.2, side * 9.8, y + 0.2)
        d.label("met3", side * 11.75, 5.0, "in_p" if side < 0 else "in_n")

    # vbias reservoir, its bottom plate tied down to the ring
    mim(d, -5.0, 30.5, 10, 10)
    d.via(-7.0, vbias[0], -6.6, vbias[1], "met2", "met4")
    d.box("met4", -7.0, vbias[0], -6.6, 31.5)
    d.box("met4", -7.0, 31.1, -4.7, 31.5)
    d.box("met3", -5.3, 40.5, 5.3, 42.1)
    d.via(-4.0, 41.5, 4.0, 42.1, "met1", "met3")

    guard_ring(d, -21.5, -4.2, 21.5, 42.1)
    d.label("met1", 0, -3.9, "vss")
    d.label("met2", -5.7, sum(pair["bus"]["out_p"]) / 2, "out_p")
    d.label("met2", 5.7, sum(pair["bus"]["out_n"]) / 2, "out_n")
    return d


def cmldiv2():
    d = Drawing("tacsyn_cmldiv2")

    # both tail mirrors in one row, common centroid about the diode
    fingers, columns = pairs("MS" * 6 + "D" + "SM" * 6, "vss", {"M": "mtail", "S": "stail", "D": "ib"},
                             {"M": "ib", "S": "ib", "D": "ib"})
    span = width(fingers, 0.5)
    mirror = transistors(d, -span / 2, 0, 4, 0.5, False, fingers, columns, ["mtail", "stail"], ["ib", "vss"],
                         ["ib"], {"ib": ["right"]}, reach={"vss": (3.4, 3.4), "ib": (0, 0.8)})
    x, y = mirror["pickup"]["ib", "right"]
    strap(d, x - 0.2, mirror["bus"]["ib"][0], x + 0.2, y + 0.2, mirror["bus"]["ib"])
    d.label("met1", x, y, "ib")
    for side in (-1, 1):
        d.via(side * 25.9, mirror["bus"]["vss"][0], side * 25.45, mirror["bus"]["vss"][1], "met1", "met2")

    # clock pairs; their sources reach the mirror's drain buses through jumpers on mirror columns
    def drain_x(k):
        return mirror["x"][0] + SD / 2 + (2 + 2 * k) * 0.86

    span = width(pairs("ABBA", "", {"A": "", "B": ""}, {"A": "", "B": ""})[0], 0.15)
    clock = {}
    for centre, name, source, drains, gates, jumpers in (
            (-11.0, "master", "mtail", ("mst", "msh"), ("in_p", "in_n"), (2, 8)),
            (11.0, "slave", "stail", ("sst", "ssh"), ("in_n", "in_p"), (15, 21))):
        fingers, columns = pairs("ABBA", source, dict(zip("AB", drains)), dict(zip("AB", gates)))
        left, right = (drain_x(k) for k in jumpers)
        x0 = centre - span / 2
        reach = {net: (4.0, 4.0) for net in drains}
        reach[source] = (x0 - left + 0.2, right + 0.2 - x0 - span)
        clock[name] = transistors(d, x0, 8.8, 7, 0.15, True, fingers, columns, list(drains), [source],
                                  ["in_p", "in_n"], {"in_p": ["left"], "in_n": ["right"]}, reach=reach)
        for x in (left, right):
            strap(d, x - 0.2, mirror["bus"][source][0], x + 0.2, clock[name]["bus"][source][1],
                  clock[name]["bus"][source])

    # clock lines of equal length, so both phases carry the same load
    end = max(x for row in clock.values() for x, _ in row["pickup"].values()) + 0.2
    for net in ("in_p", "in_n"):
        ends = [xy for row in clock.values() for (name, _), xy in row["pickup"].items() if name == net]
        y = ends[0][1]
        d.box("met2", -25.0, y - 0.2, end, y + 0.2)
        for x, _ in ends:
            d.via(x - 0.2, y - 0.2, x + 0.2, y + 0.2, "met1", "met2")
        d.label("met2", -24.6, y, net)

    # track and hold pairs over each clock pair; four output buses over all of them
    buses = ["m_n", "m_p", "out_n", "out_p"]
    top = 26.15
    bus_y = {net: (top + k * BUS_PITCH, top + k * BUS_PITCH + BUS) for k, net in enumerate(buses)}
    for net in buses:
        d.box("met2", -21.0, bus_y[net][0], 21.0, bus_y[net][1])
    rows = (
        (-17.71, 6, "msh", ("m_n", "m_p"), ("m_p", "m_n"), ["msh"], ["m_n", "m_p"]),
        (-9.65, 3, "mst", ("m_n", "m_p"), ("out_n", "out_p"), [None, "mst"], ["m_n", "m_p"]),
        (4.19, 3, "sst", ("out_n", "out_p"), ("m_p", "m_n"), [None, "sst"], [None, None, "out_n", "out_p"]),
        (12.25, 6, "ssh", ("out_n", "out_p"), ("out_p", "out_n"), ["ssh"], [None, None, "out_n", "out_p"]),
    )
    for x0, w, source, drains, gates, down, up in rows:
        fingers, columns = pairs("ABBA", source, dict(zip("AB", drains)), dict(zip("AB", gates)))
        row = transistors(d, x0, 19.75, w, 0.15, True, fingers, columns, up, down, list(gates),
                          {gates[0]: ["left"], gates[1]: ["right"]}, up_at=top)
        for (net, side), (x, y) in row["pickup"].items():
            strap(d, x - 0.2, y - 0.2, x + 0.2, bus_y[net][1], bus_y[net])

    # loads and the start-up bleed in one bank
    base = 32.05
    loads = {"m_n": -21.0, "m_p": -14.77, "out_p": 9.04, "out_n": 15.27}
    taps = {"m_n": -19.3, "m_p": -9.7, "out_p": 9.1, "out_n": 18.7}
    for net, x in loads.items():
        resistor(d, x, base, 5.73, 6.1)
        strap(d, taps[net], bus_y[net][0], taps[net] + 0.6, base - 1.0, bus_y[net])
    bleed, grounded = serpentine(d, -7.075, base, 0.35, 99.5, 15, 1.0)
    strap(d, bleed[0], bus_y["m_n"][0], bleed[2], bleed[3] - 1.0, bus_y["m_n"])
    resistor_implants(d, -21.0, base - 2.16, 21.0, base + 6.635 + 2.16)
    vdd = (40.95, 41.8)
    d.box("met2", -21.0, vdd[0], 21.0, vdd[1])
    d.label("met2", 0, sum(vdd) / 2, "vdd")
    for x in loads.values():
        strap(d, x + 2.5, base + 6.1 + 1.16, x + 3.23, vdd[1], vdd)
    d.box("met1", grounded[0], grounded[3] - 1.0, grounded[2], 43.0)

    # substrate tap between the latches, within latch-up reach of the track pairs
    tap(d, -0.3, 7.0, 0.3, 28.9)
    d.via(-0.3, 23.0, 0.3, 23.6, "met1", "met3")
    d.via(-26.0, 23.0, -25.4, 23.6, "met1", "met3")
    d.box("met3", -26.0, 23.0, 0.3, 23.6)

    guard_ring(d, -26.0, -4.2, 26.0, 43.0)
    d.label("met1", 0, -3.9, "vss")
    d.label("met2", -20.6, sum(bus_y["out_p"]) / 2, "out_p")
    d.label("met2", -20.6, sum(bus_y["out_n"]) / 2, "out_n")
    return d


def picture(drawings, path):
    """Both cells side by side in the kit's layer colours."""
    import klayout.lay as lay

    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("sheet")
    x = 0
    for d in drawings:
        cell = sheet.create_cell(d.cell.name)
        cell.copy_tree(d.cell)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 5000
    sheet_path = ROOT / "build/gds/sheet.gds"
    sheet.write(str(sheet_path))
    view = lay.LayoutView()
    view.load_layout(str(sheet_path))
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), 1400, 650)


def main():
    drawings = [vcobuf(), cmldiv2()]
    for d in drawings:
        d.write(ROOT / "build/gds" / f"{d.cell.name}.gds")
    picture(drawings, ROOT / "doc/plots/layout.png")


if __name__ == "__main__":
    main()
