#!/usr/bin/env python3
"""Power-up of the whole top: supply from 0 V with en low, then en rising, nothing preset."""

import argparse
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tacsyn import loads, measure, measure_startup, sim, stepping  # noqa: E402

LEAVES = ["tacsyn_bias", "tacsyn_coil", "tacsyn_vco", "tacsyn_vcobuf", "tacsyn_cmldiv2",
          "tacsyn_cml2cmos", "tacsyn_tspc_div2", "tacsyn_pfd", "tacsyn_pump", "tacsyn_filter",
          "tacsyn_vmon"]

# the highest code has the least start-up margin at vmid at every corner (vco bench)
BAND = 15
TRIM = 32
RATIO = 32
CYCLES = 16
F_REF = 125e6
F_MAX = 4.0e9
STEP = 1 / (50 * F_MAX)
# Until the tank first swings, the run steps at up to COARSE_STEP, and at STEP
# from the point at which the tank's two sides first differ by LATCH_V on.
# Before the tank swings, the divider runs on its own (fb near 194 MHz at tt)
# and puts some 50 uV peak to peak on the tank. At ngspice's default trtol of
# 7 its edges held the step near 20 ps until the tank started, more than half
# of the run's CPU, so the run takes trtol 20 and steps at up to 50 ps there.
# A coarse step slows the tank's growth, so the latch sits eight times above
# that kick's peak and the fine step takes over early in the growth. Against
# trtol 7, 25 ps and a 1 mV latch, tt and cold counted the same 32 cycles in
# every fb cycle and moved vmid by at most 0.04 mV, and fb's edges moved by
# 2.4 ns at tt and 5.1 ns at cold, less than one fb cycle, since the divider's
# phase when the tank starts comes from its own run (standalone runs on
# 20c96f3). A tank counted before the fine step fails the bench.
COARSE_STEP = 50e-12
LATCH_V = 0.2e-3
TANK_NODES = ("xtop.tank_p", "xtop.tank_n")

RAMP = 20e-9
ENABLE = 30e-9
EDGE = 100e-12
# Both rows allow 0.8 us after en, and fb is counted over 16 cycles after
# that, so a figure still undecided 0.95 us after en fails the bench. The
# run ends at the first pause at which both are decided (power_up).
AFTER_ENABLE = 0.95e-6
STOP = ENABLE + AFTER_ENABLE
VMID_TOLERANCE = 0.01
# vmid must stay in its band this long before the end of the run, and
# move less over it than its margin to the band's edge
VMID_HOLD = 100e-9
# a tenth of the smallest running swing, far above the divider's own kick
TANK_SWING = 0.1
WAVES = {"fb": "v(fb)", "tank": "v(xtop.tank_p)-v(xtop.tank_n)", "vmid": "v(xtop.vmid)"}

# judging points of the run
FIRST_PAUSE = ENABLE + 0.1e-6
PAUSE = 40e-9
SHORTEST_PAUSE = 2e-9
PAUSED = "startup run paused"


def level(bit, vdd):
    """A logic input that follows the supply ramp when set."""
    return f"pwl(0 0 {RAMP:.4e} {vdd})" if bit else "0"


def deck(setup):
    vdd = setup.vdd
    bits = "".join(f"vband{k} band{k} 0 {level(BAND >> k & 1, vdd)}\n" for k in range(4))
    bits += "".join(f"vtrim{k} trim{k} 0 {level(TRIM >> k & 1, vdd)}\n" for k in range(6))
    half = 0.5 / F_REF
    return f"""tacsyn start-up at {setup.corner}
{setup.header}
{setup.cells}
{setup.composite("tacsyn_divider", "tacsyn_top")}
.options method=trap klu trtol=20
vsupply supply 0 pwl(0 0 {RAMP:.4e} {vdd})
ven en 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {vdd})
vpfd_en pfd_en 0 0
vhold_ctrl hold_ctrl 0 {level(1, vdd)}
vhold_c1 hold_c1 0 {level(1, vdd)}
vforce_up force_up 0 0
vforce_dn force_dn 0 0
vmon_en mon_en 0 0
{bits}vref ref_src 0 pulse(0 {vdd} {RAMP:.4e} 50p 50p {half - 50e-12:.6e} {1 / F_REF:.6e})
rsource ref_src ref_in 50
xtop ref_in en pfd_en hold_ctrl hold_c1 force_up force_dn band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 clk_out fb clk_logic mon_en vctrl_mon supply 0 tacsyn_top

* loads
{loads.clk_out_load("supply")}cfb_load fb 0 2f
cclk_logic_load clk_logic 0 5f
cmon_load vctrl_mon 0 1p

.save v(fb) v(xtop.tank_p) v(xtop.tank_n) v(xtop.vmid)
{sim.control(*Paused.start(f"tran {STEP:.3e} {STOP:.4e} 0 {COARSE_STEP:.3e}", FIRST_PAUSE, WAVES))}.end
"""


class Paused:
    """One transient through ngspice's shared library, paused at chosen times to be judged.

    The deck's control block ends with Paused.start. Resuming continues
    the same analysis, so the waveform is that of one run to the last
    pause (tt under signoff, in ngspice's pipe mode: fb_us within 1e-14 us
    of the unpaused run). The log is refused on the same lines as sim.run,
    and each pause reads the whole waveform so far.
    """

    @staticmethod
    def start(analysis, pause, waves):
        # pipe mode prints every time point unless norefvalue is set
        return ["set noaskquit", "set norefvalue", f"stop when time ge {pause:.6e}", analysis,
                *Paused.written(waves)]

    @staticmethod
    def written(waves):
        return [f"wrdata waves.txt {' '.join(waves.values())}", f"echo {PAUSED}"]

    def __init__(self, folder, name, deck, waves, steps):
        self.waves = waves
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if "SPICE_USERINIT_DIR" not in os.environ:
            (self.folder / ".spiceinit").write_text(sim.SPICEINIT)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            sim.stepped(self.folder, name, steps), cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.pauses = 0

    def wait(self):
        """Read the log up to the next pause and return the waveform so far.

        An error line ends the run at once, because a deck that fails to
        load leaves ngspice waiting for commands without pausing.
        """
        for line in self.process.stdout:
            self.log.write(line)
            if sim.ERROR_PATTERNS.search(line):
                self.close(failed=True)
                raise sim.SimulationError(f"{self.log_path}: {line.strip()}")
            if "Transient op started" in line:
                self.close(failed=True)
                raise sim.SimulationError("no operating point at zero supply")
            if line.strip() == PAUSED:
                break
        else:
            self.close(failed=True)
            raise sim.SimulationError(f"{self.log_path}: ngspice ended before its pause, "
                                      f"exit {self.process.returncode}")
        self.log.flush()
        self.pauses += 1
        return sim.read_wrdata(self.folder / "waves.txt", list(self.waves))

    def resume(self, until):
        # the stop that paused the run holds from then on, so it goes first
        commands = ["delete all", f"stop when time ge {until:.6e}", "resume",
                    *Paused.written(self.waves)]
        self.process.stdin.write("\n".join(commands) + "\n")
        self.process.stdin.flush()

    def close(self, failed=False):
        """Quit ngspice, or end it at once after a failure, since it may be mid-run."""
        if self.log.closed:
            return
        if self.process.poll() is None:
            if failed:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                except BrokenPipeError:
                    pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.process.stdin.close()
        self.log.close()


def judge(waves, vdd, vmid):
    """The figures, or Undecided when the run so far cannot give them all."""
    t = waves["time"]
    enable = ENABLE + EDGE / 2
    tank = measure.crossings(t, waves["tank"], 0.0, "rise")
    try:
        tank = measure_startup.swinging_edges(t, waves["tank"], tank, TANK_SWING)
    except measure_startup.Undecided as undecided:
        # 16 feedback cycles of a tank that has yet to start take at least this long
        raise measure_startup.Undecided(str(undecided), t[-1] + CYCLES * RATIO / F_MAX)
    counted = t >= tank[0] - 1 / F_MAX
    if np.max(np.diff(t[counted])) > 1.01 * STEP:
        raise measure.MeasureError("the tank swung before the run's fine step")
    fb = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    fb = fb[fb > enable]
    start = measure_startup.first_counted_run(tank, fb, RATIO, CYCLES)
    starts, counts = measure_startup.cycle_counts(tank, fb)
    if np.any(np.round(counts[starts >= start]) != RATIO):
        raise measure.MeasureError(f"fb leaves {RATIO} cycles after its first correct count")
    frequency = measure.frequency(t, waves["tank"], 0.0, last=64)
    if frequency > F_MAX:
        raise measure.MeasureError(f"tank runs at {frequency / 1e9:.3f} GHz, beyond 50 steps a cycle")
    vmid_us = measure_startup.held_settling_time(t, waves["vmid"], enable, vmid,
                                                 VMID_TOLERANCE * vmid, VMID_HOLD)
    return {
        "fb_us": (start - enable) * 1e6,
        "vmid_us": vmid_us * 1e6,
        "vmid_v": vmid,
        "vmid_at_enable_v": float(np.interp(enable, t, waves["vmid"])),
        "tank_ghz": frequency / 1e9,
        "run_us": (t[-1] - enable) * 1e6,
    }


def vmid_deck(setup):
    """The bias block alone, enabled, for the value that vmid settles to."""
    outputs = ["ib_vco", "ib_buf", "ib_div", "ib_c2c", "ib_out", "iunit"]
    return (f"tacsyn vmid at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f"vdd vdd 0 {setup.vdd}\nven en 0 {setup.vdd}\n"
            f"xbias en {' '.join(outputs)} vmid vdd 0 tacsyn_bias\n"
            + "".join(f"v{name} {name} 0 0\n" for name in outputs)
            + sim.control("op", "let vmid_dc = v(vmid)", "print vmid_dc") + ".end\n")


def settled_vmid(setup):
    log = sim.run(setup.folder / "vmid", "vmid", vmid_deck(setup))
    found = sim.measures(log)
    if "vmid_dc" not in found:
        raise sim.SimulationError("no vmid in the operating point")
    return found["vmid_dc"]


def power_up(setup):
    """The power-up run and its figures, in setup's folder.

    The run is paused and judged at chosen times, and ends at the first
    pause at which every figure is decided. A figure still undecided when
    the run reaches STOP fails the bench.
    """
    # the bias cell has a second, dead state, which a wrong reference would hide
    vmid = settled_vmid(setup)
    if abs(vmid - setup.vdd / 2) > 0.05 * setup.vdd / 2:
        raise measure.MeasureError(f"vmid settles at {vmid:.3f} V, not near vdd/2")

    steps = stepping.Schedule(STEP, COARSE_STEP, latch={"nodes": TANK_NODES, "above": LATCH_V},
                              stop=float(f"{STOP:.4e}"))
    run = Paused(setup.folder, "startup", deck(setup), WAVES, steps)
    try:
        while True:
            waves = run.wait()
            now = waves["time"][-1]
            try:
                figures = judge(waves, setup.vdd, vmid)
                break
            except measure_startup.Undecided as undecided:
                if now >= STOP - STEP:
                    raise measure.MeasureError(f"undecided at the end of the run: {undecided}")
                ready = undecided.ready if undecided.ready is not None else now + PAUSE
                run.resume(min(max(ready, now + SHORTEST_PAUSE), STOP))
    finally:
        run.close()
    figures["pauses"] = run.pauses
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    started = time.time()
    setup = sim.Setup("startup", args.corner, LEAVES)
    figures = power_up(setup)
    figures["cpu_s"] = sim.cpu_seconds()
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "startup bench failed")
