"""Event-level loop for the logic bench: VCO phase, divider edges, PFD, pump and filter."""

import dataclasses
import pathlib
import tomllib

N = 32
BANDS = 16
FORCE_UNITS = 4
# fb toggles every 16 VCO cycles and clk_logic every 64
FB_HALF = N // 2
LOGIC_HALVES = 4
STEP = 0.25e-9

FIELDS = ("band_hz", "gain_hz_per_v", "vmid", "window_low", "window_high", "i_unit", "r",
          "c1", "c2", "port_r", "port_c", "pfd_delay", "vmid_current", "hold_r", "vco_start")


@dataclasses.dataclass
class Corner:
    name: str
    run: str
    band_hz: list
    gain_hz_per_v: list
    vmid: float
    window_low: float
    window_high: float
    i_unit: float
    r: float
    c1: float
    c2: float
    port_r: float
    port_c: float
    pfd_delay: float
    vmid_current: float
    hold_r: float
    vco_start: float


def load_corner(path):
    """A corner's parameter set; a missing or malformed field raises ValueError."""
    path = pathlib.Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    missing = [key for key in ("corner", "run") + FIELDS if key not in table]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    values = {key: table[key] for key in FIELDS}
    for key in ("band_hz", "gain_hz_per_v"):
        if len(values[key]) != BANDS:
            raise ValueError(f"{path}: {key} has {len(values[key])} values, expected {BANDS}")
        values[key] = [float(value) for value in values[key]]
    for key in FIELDS[2:]:
        if not isinstance(values[key], (int, float)) or values[key] <= 0:
            raise ValueError(f"{path}: {key} must be a positive number")
        values[key] = float(values[key])
    if not values["window_low"] < values["vmid"] < values["window_high"]:
        raise ValueError(f"{path}: vmid lies outside the window")
    return Corner(name=table["corner"], run=table["run"], **values)


class Loop:
    """PFD, pump, filter, VCO and dividers between the logic's edges.

    Time advances in steps of at most STEP by backward Euler on the
    filter, which stays stable under the hold switches' tens of
    picoseconds. Every step ends at a divider edge, so each pump pulse
    lasts exactly from one clock edge to the other.
    """

    def __init__(self, corner):
        self.corner = corner
        self.t = 0.0
        self.cycles = 0.0
        self.next_half = 1
        self.vctrl = self.vc1 = self.vport = 0.0
        self.up = self.dn = False
        self.offset_hz = 0.0
        # fb source: "vco", "none", or a free-running frequency in Hz
        self.source = "vco"
        self.started = None
        self.inputs = dict(en=False, band=8, trim=32, hold_ctrl=True, hold_c1=True,
                           force_up=False, force_dn=False, pfd_en=False)

    # inputs from the logic
    def set_inputs(self, **inputs):
        unknown = set(inputs) - set(self.inputs)
        if unknown:
            raise KeyError(f"unknown loop inputs {sorted(unknown)}")
        if inputs.get("en") and not self.inputs["en"]:
            self.started = self.t + self.corner.vco_start
        if "en" in inputs and not inputs["en"]:
            self.started = None
        self.inputs.update(inputs)
        if not self.inputs["pfd_en"] or not self.inputs["en"]:
            self.up = self.dn = False

    @property
    def fb(self):
        """fb rises at odd half periods."""
        return (self.next_half - 1) % 2 == 1

    def frequency(self, vport=None):
        """VCO frequency at the varactor port's voltage."""
        band = self.inputs["band"]
        vport = self.vport if vport is None else vport
        c = self.corner
        return c.band_hz[band] + c.gain_hz_per_v[band] * (vport - c.vmid) + self.offset_hz

    def half_rate(self, vport):
        """fb half periods a second."""
        if self.started is None or self.t < self.started or self.source == "none":
            return 0.0
        if self.source == "vco":
            return 2 * self.frequency(vport) / N
        return 2 * float(self.source)

    def pump_current(self):
        c, inputs = self.corner, self.inputs
        if not inputs["en"]:
            return 0.0
        units = FORCE_UNITS * (int(inputs["force_up"]) - int(inputs["force_dn"]))
        if self.up != self.dn:
            units += inputs["trim"] if self.up else -inputs["trim"]
        current = units * c.i_unit
        # the pump is taken to stop at the control window's ends
        if (current > 0 and self.vctrl >= c.window_high) or (current < 0 and self.vctrl <= c.window_low):
            return 0.0
        return current

    def filter_step(self, h):
        """Filter node voltages after h seconds, by backward Euler."""
        c, inputs = self.corner, self.inputs
        target = c.vmid if inputs["en"] else 0.0
        g, gp = 1 / c.r, 1 / c.port_r
        gh = 1 / c.hold_r
        hold_v, hold_1 = gh * inputs["hold_ctrl"], gh * inputs["hold_c1"]
        current = self.pump_current()
        state = self._solve(h, g, gp, hold_v, hold_1, target, current, 0.0, 0.0)
        drawn = hold_v * (target - state[0]) + hold_1 * (target - state[1])
        if abs(drawn) <= c.vmid_current:
            return state

        # the vmid amplifier is at its current limit, shared by capacitance
        limit = c.vmid_current if drawn > 0 else -c.vmid_current
        share_v = c.c2 * bool(hold_v)
        share_1 = c.c1 * bool(hold_1)
        total = share_v + share_1
        return self._solve(h, g, gp, 0.0, 0.0, target, current,
                           limit * share_v / total, limit * share_1 / total)

    def _solve(self, h, g, gp, hold_v, hold_1, target, current, extra_v, extra_1):
        c = self.corner
        a = [[c.c2 / h + g + gp + hold_v, -g, -gp],
             [-g, c.c1 / h + g + hold_1, 0.0],
             [-gp, 0.0, c.port_c / h + gp]]
        b = [c.c2 / h * self.vctrl + current + hold_v * target + extra_v,
             c.c1 / h * self.vc1 + hold_1 * target + extra_1,
             c.port_c / h * self.vport]
        return _solve3(a, b)

    def advance(self, t_limit):
        """Run to t_limit or to the next fb edge, whichever comes first.

        Returns True when it stopped at an fb edge.
        """
        while self.t < t_limit:
            h = min(STEP, t_limit - self.t)
            state = self.filter_step(h)
            rate_old, rate_new = self.half_rate(self.vport), self.half_rate(state[2])
            halves = self.cycles + h * (rate_old + rate_new) / 2
            if halves >= self.next_half and halves > self.cycles:
                h *= (self.next_half - self.cycles) / (halves - self.cycles)
                self.vctrl, self.vc1, self.vport = self.filter_step(h)
                self.t += h
                self.cycles = self.next_half
                self.next_half += 1
                return True
            self.vctrl, self.vc1, self.vport = state
            self.t += h
            self.cycles = halves
        return False

    @property
    def logic_edge(self):
        """True when the fb edge just reached also toggles clk_logic, at every other fb rise."""
        return (self.next_half - 2) % LOGIC_HALVES == 0

    @property
    def clk_logic(self):
        return ((self.next_half - 2) // LOGIC_HALVES) % 2 == 0

    # phase detector
    def ref_rise(self):
        if self.inputs["pfd_en"] and self.inputs["en"]:
            self.up = True
            self._reset()

    def fb_rise(self):
        if self.inputs["pfd_en"] and self.inputs["en"]:
            self.dn = True
            self._reset()

    def _reset(self):
        # both flip-flops clear together; the reset delay turns both
        # pulses on at once, which moves no net charge
        if self.up and self.dn:
            self.up = self.dn = False


def _solve3(a, b):
    """Cramer's rule for three unknowns."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    d = det(a)
    result = []
    for column in range(3):
        m = [row[:] for row in a]
        for k in range(3):
            m[k][column] = b[k]
        result.append(det(m) / d)
    return result


# Plan figures for a corner's parameter set until the model bench measures
# it: window-end frequencies from the vco bench (schematic), the filter and
# pump values of the plan with the MIM spread, and the PFD overlap.
PLAN = {
    "tt": dict(vdd=1.8, f_low=3.560e9, f_high=4.440e9, gain=181.2e6, r=11.8e3, cap=1.0,
               pfd_delay=147e-12),
    "slow": dict(vdd=1.71, f_low=3.409e9, f_high=4.275e9, gain=180e6, r=14.1e3, cap=1.115,
                 pfd_delay=250e-12),
    "fast": dict(vdd=1.89, f_low=3.716e9, f_high=4.611e9, gain=180e6, r=9.9e3, cap=0.885,
                 pfd_delay=100e-12),
}
# cold has no vco bench figures yet and takes slow's
PLAN["cold"] = PLAN["slow"]
GAIN_FREQUENCY = 4.0e9
# force swing 4 Iunit R is 0.41 vmid, since Iunit follows vmid / Rref with Rref matched to R
FORCE_SWING = 0.41


def plan_corner(name):
    """A corner from the plan, with bands even in 1/f^2 and a gain that goes as f^3."""
    plan = PLAN[name]
    vmid = plan["vdd"] / 2
    low, high = 0.45, plan["vdd"] - 0.46

    def gain(f):
        return plan["gain"] * (f / GAIN_FREQUENCY) ** 3

    f_slow, f_fast = plan["f_low"], plan["f_high"]
    for _ in range(50):
        f_slow = plan["f_low"] + gain(f_slow) * (vmid - low)
        f_fast = plan["f_high"] - gain(f_fast) * (high - vmid)
    inverse = [f_fast ** -2 + (f_slow ** -2 - f_fast ** -2) * band / (BANDS - 1) for band in range(BANDS)]
    bands = [value ** -0.5 for value in inverse]
    return Corner(name=name, run=f"plan figures and the vco bench's window ends at {name} (schematic)",
                  band_hz=bands, gain_hz_per_v=[gain(f) for f in bands], vmid=vmid,
                  window_low=low, window_high=high, i_unit=FORCE_SWING * vmid / FORCE_UNITS / plan["r"],
                  r=plan["r"], c1=25e-12 * plan["cap"], c2=0.6e-12 * plan["cap"], port_r=2e3 * plan["r"] / 11.8e3,
                  port_c=0.6e-12, pfd_delay=plan["pfd_delay"], vmid_current=50e-6, hold_r=38.0,
                  vco_start=0.5e-6)


def corner_text(corner, comment=""):
    """The TOML text of a parameter set."""
    lines = [f"# {line}".rstrip() for line in comment.splitlines()]
    lines += [f'corner = "{corner.name}"', f'run = "{corner.run}"']
    for key in FIELDS:
        value = getattr(corner, key)
        if isinstance(value, list):
            lines.append(f"{key} = [" + ", ".join(f"{v:.6g}" for v in value) + "]")
        else:
            lines.append(f"{key} = {value:.6g}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="write a corner's parameter set from the plan")
    parser.add_argument("corner", choices=sorted(PLAN))
    args = parser.parse_args()
    print(corner_text(plan_corner(args.corner), comment=(
        "Written by `python3 -m tacsyn.behaviour CORNER` from the plan and the vco bench's\n"
        "published window ends, not measured at this corner. The model bench replaces it by\n"
        "measured values.")), end="")
