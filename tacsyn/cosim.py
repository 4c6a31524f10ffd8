"""The SystemVerilog logic in Icarus under cocotb, closed around the event-level loop."""

import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_runner

from tacsyn import behaviour
from tacsyn.measure import MeasureError
from tacsyn.sim import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ("tacsyn_reset_sync", "tacsyn_sync", "tacsyn_ref_timer", "tacsyn_watchdog",
           "tacsyn_edge_window", "tacsyn_edge_counter", "tacsyn_lock_detector", "tacsyn_sequencer", "tacsyn_regs",
           "tacsyn_logic")
TOP = "tacsyn_logic"
CTRIM = 990
# the sequencer's MIN_GAIN and the largest trim code
MIN_GAIN = 8
TRIM_MAX = 63
# a step of the simulator is 1 fs
TIMESCALE = ("1ns", "1fs")
STEPS = 1e15

# register map
CTRL, BAND, TRIM, STATUS, GAIN, MODE = range(6)
EN, AUTO_RECAL, MANUAL_BAND, MANUAL_TRIM = (1 << k for k in range(4))
LOCKED, CAL_DONE, CAL_FAIL, NO_CLOCK, LOST = (1 << k for k in range(5))

OUTPUTS = ("en", "band", "trim", "hold_ctrl", "hold_c1", "force_up", "force_dn", "pfd_en")
STATUS_OUTPUTS = ("locked", "cal_done", "cal_fail", "no_clock", "lost")
# longest cold start that a case waits for, in reference cycles
COLD_START_CYCLES = 5000


class Harness:
    """Clocks and loop around the logic.

    One task makes every edge: the reference from its frequency, fb and
    clk_logic from the loop's VCO phase. After each reference or
    clk_logic edge the logic's outputs are read back into the loop.
    """

    def __init__(self, dut, corner, f_ref=125e6):
        self.dut = dut
        self.loop = behaviour.Loop(corner)
        self.f_ref = f_ref
        self.ref_origin = 0.0
        self.ref_edges = 0
        self.ref_level = 0
        self.now = 0
        self.read_only = False
        self.trace = []
        self.fb_edges = 0
        self.enabled_at = None
        self.task = None

    def next_ref(self):
        return self.ref_origin + self.ref_edges / (2 * self.f_ref)

    def set_reference(self, f_ref):
        """A new reference frequency from the next edge on."""
        self.ref_origin = self.next_ref()
        self.ref_edges = 0
        self.f_ref = f_ref

    def time(self):
        return self.loop.t

    async def start(self):
        """Reset the logic with the reference running, then release it."""
        dut = self.dut
        for name in ("ref_in", "fb", "clk_logic", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.presetn.value = 0
        await Timer(1, "step")
        self.now = get_sim_time("step")
        self.loop.t = self.ref_origin = self.now / STEPS
        self.sample()
        self.task = cocotb.start_soon(self._clocks())
        for _ in range(4):
            await self.ref_rise()
        dut.presetn.value = 1
        for _ in range(4):
            await self.ref_rise()

    async def ref_rise(self):
        await RisingEdge(self.dut.ref_in)

    async def _wait_until(self, t):
        target = round(t * STEPS)
        if target <= self.now:
            if not self.read_only:
                return
            target = self.now + 1
        await Timer(target - self.now, "step")
        self.now = target
        self.read_only = False

    async def _clocks(self):
        dut, loop = self.dut, self.loop
        while True:
            t_ref = self.next_ref()
            at_fb = loop.advance(t_ref)
            await self._wait_until(loop.t if at_fb else t_ref)
            logic_edge = False
            if at_fb:
                self.fb_edges += 1
                dut.fb.value = int(loop.fb)
                if loop.fb:
                    loop.fb_rise()
                if loop.logic_edge:
                    dut.clk_logic.value = int(loop.clk_logic)
                    logic_edge = True
            else:
                self.ref_level ^= 1
                self.ref_edges += 1
                dut.ref_in.value = self.ref_level
                if self.ref_level:
                    loop.ref_rise()
            if logic_edge or (not at_fb and self.ref_level):
                await ReadOnly()
                self.read_only = True
                self.sample()

    def sample(self):
        """The logic's outputs into the loop; an unknown output raises."""
        values = {name: int(getattr(self.dut, name).value) for name in OUTPUTS}
        inputs = {name: bool(value) if name not in ("band", "trim") else value
                  for name, value in values.items()}
        if not self.trace or self.trace[-1][1] != values:
            self.trace.append((self.loop.t, values, self.loop.vctrl))
        self.loop.set_inputs(**inputs)

    def status(self):
        return {name: int(getattr(self.dut, name).value) for name in STATUS_OUTPUTS}

    # APB3, one transfer at a time on the reference
    async def write(self, address, data):
        dut = self.dut
        await self.ref_rise()
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.pwrite.value = 1
        dut.psel.value = 1
        dut.penable.value = 0
        await self.ref_rise()
        dut.penable.value = 1
        await self.ref_rise()
        error = int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return error

    async def read(self, address):
        dut = self.dut
        await self.ref_rise()
        dut.paddr.value = address
        dut.pwrite.value = 0
        dut.psel.value = 1
        dut.penable.value = 0
        await self.ref_rise()
        dut.penable.value = 1
        await ReadOnly()
        data, error = int(dut.prdata.value), int(dut.pslverr.value)
        await self.ref_rise()
        dut.psel.value = 0
        dut.penable.value = 0
        return data if not error else None

    async def cycles(self, count):
        for _ in range(count):
            await self.ref_rise()

    async def wait_for(self, name, level=1, cycles=COLD_START_CYCLES, step=4):
        """Reference cycles until a status output reaches level, or None."""
        signal = getattr(self.dut, name)
        for elapsed in range(0, cycles, step):
            if int(signal.value) == level:
                return elapsed
            await self.cycles(step)
        return None

    async def cold_start(self, control=EN, cycles=COLD_START_CYCLES):
        """Enable and wait for lock; returns the lock time in seconds, or None."""
        await self.write(CTRL, control)
        self.enabled_at = self.time()
        if await self.wait_for("locked", cycles=cycles) is None:
            return None
        return self.time() - self.enabled_at

    def window_margins(self):
        """The control voltage's distance from each end of the window."""
        corner = self.loop.corner
        return self.loop.vctrl - corner.window_low, corner.window_high - self.loop.vctrl


class CalibrationFailure(MeasureError):
    """A gain count at which the logic sets cal_fail instead of a trim."""


def expected_trim(delta, ctrim=CTRIM):
    """The logic's trim for a gain count: round(Ctrim / delta), halves up, at least 1.

    Raises CalibrationFailure where the logic fails calibration instead,
    for a count under MIN_GAIN or a quotient over TRIM_MAX.
    """
    if delta < MIN_GAIN:
        raise CalibrationFailure(f"gain count {delta} is under {MIN_GAIN}, so calibration fails")
    trim = (ctrim + delta // 2) // delta
    if trim > TRIM_MAX:
        raise CalibrationFailure(f"round({ctrim}/{delta}) = {trim} exceeds {TRIM_MAX}, "
                                 "so calibration fails")
    return max(1, trim)


def build(folder, ctrim=CTRIM):
    """Compile the logic for Icarus with a Ctrim; returns the runner and its folder."""
    folder = pathlib.Path(folder)
    runner = get_runner("icarus")
    # the runner's own up-to-date check sees the sources' times but not a new
    # CTRIM, so every build compiles afresh
    runner.build(always=True, sources=[RTL / f"{name}.sv" for name in SOURCES], hdl_toplevel=TOP,
                 parameters={"CTRIM": ctrim}, build_dir=folder, timescale=TIMESCALE,
                 log_file=folder / "build.log")
    return runner, folder


def run_tests(module, folder, ctrim=CTRIM, testcase=None, environment=None):
    """Run a cocotb test module; returns {test name: passed} from its results file.

    A results file that is missing or names no test raises SimulationError.
    """
    runner, build_folder = build(pathlib.Path(folder) / "sim", ctrim)
    folder = pathlib.Path(folder)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python
    for path in (ROOT, ROOT / "tests" / "logic"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_folder, test_dir=folder,
                results_xml=str(results), testcase=testcase, seed=1, timescale=TIMESCALE,
                extra_env=environment or {}, log_file=folder / f"{module}.log")
    return read_results(results)


def read_results(path):
    """Pass or fail of each test case in a JUnit results file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no results, the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise SimulationError(f"{path}: {error}") from error
    outcome = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    if not outcome:
        raise SimulationError(f"{path}: no test cases")
    return outcome


def cold_start(corner, f_ref=125e6, ctrim=CTRIM, folder=None):
    """Cold start of the logic around the loop at a parameter set and reference frequency.

    corner is a path to a parameter set or a behaviour.Corner. Returns
    lock_us (None when no lock within COLD_START_CYCLES), delta, trim,
    band, and the lock vctrl's distance from the window's low and high
    ends in volts.
    """
    if folder is None:
        base = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
        folder = base / "cosim" / f"cold_{f_ref / 1e6:g}"
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(corner, behaviour.Corner):
        path = folder / "corner.toml"
        path.write_text(behaviour.corner_text(corner))
    else:
        path = pathlib.Path(corner).resolve()
    result = folder / "cold_start.json"
    result.unlink(missing_ok=True)
    outcome = run_tests("tacsyn.cosim", folder, ctrim, environment={
        "TACSYN_CORNER": str(path), "TACSYN_REF_HZ": repr(float(f_ref)),
        "TACSYN_CTRIM": str(ctrim), "TACSYN_RESULT": str(result)})
    if not all(outcome.values()) or not result.exists():
        raise SimulationError(f"cold start at {path} and {f_ref / 1e6:g} MHz did not run: see {folder}")
    return json.loads(result.read_text())


@cocotb.test()
async def cold_start_case(dut):
    """The run behind cold_start, configured through its environment."""
    corner = behaviour.load_corner(os.environ["TACSYN_CORNER"])
    harness = Harness(dut, corner, float(os.environ["TACSYN_REF_HZ"]))
    await harness.start()
    lock = await harness.cold_start()
    low, high = harness.window_margins()
    delta = await harness.read(GAIN)
    pathlib.Path(os.environ["TACSYN_RESULT"]).write_text(json.dumps({
        "lock_us": None if lock is None else lock * 1e6, "delta": delta,
        "trim": int(dut.trim.value), "band": int(dut.band.value),
        "vctrl_low_v": low, "vctrl_high_v": high}))
