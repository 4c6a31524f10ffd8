#!/usr/bin/env python3
"""Power-up of the whole top: supply from 0 V with en low, then en rising, nothing preset."""

import argparse
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tacsyn import loads, measure, measure_startup, sim  # noqa: E402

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

RAMP = 20e-9
ENABLE = 30e-9
EDGE = 100e-12
# The run ends 0.95 us after en, so that fb is judged up to the 0.8 us of
# the enable step with its 16 counted cycles after it. The oscillator's tail
# reference takes up to about 0.5 us to come up from 0 V. At cold vmid
# enters its band 0.17 us after en and peaks 0.7% high 80 ns later, which
# the run must still see.
AFTER_ENABLE = 0.95e-6
STOP = ENABLE + AFTER_ENABLE
VMID_TOLERANCE = 0.01
# a tenth of the smallest running swing, far above the divider's own kick
TANK_SWING = 0.1
WAVES = ["fb", "tank", "vmid"]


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
.options method=trap klu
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
{sim.control(f"tran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e}",
             "wrdata waves.txt v(fb) v(xtop.tank_p)-v(xtop.tank_n) v(xtop.vmid)")}
.end
"""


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

    The loop bench runs it beside its own runs, in a folder of its own.
    """
    log = sim.run(setup.folder, "startup", deck(setup))
    if "Transient op started" in log:
        raise sim.SimulationError("no operating point at zero supply")
    waves = sim.read_wrdata(setup.folder / "waves.txt", WAVES)
    t = waves["time"]

    enable = ENABLE + EDGE / 2
    tank = measure.crossings(t, waves["tank"], 0.0, "rise")
    tank = measure_startup.swinging_edges(t, waves["tank"], tank, TANK_SWING)
    fb = measure.crossings(t, waves["fb"], setup.vdd / 2, "rise")
    fb = fb[fb > enable]
    start = measure_startup.first_counted_run(tank, fb, RATIO, CYCLES)
    starts, counts = measure_startup.cycle_counts(tank, fb)
    if np.any(np.round(counts[starts >= start]) != RATIO):
        raise measure.MeasureError(f"fb leaves {RATIO} cycles after its first correct count")
    frequency = measure.frequency(t, waves["tank"], 0.0, last=64)
    if frequency > F_MAX:
        raise measure.MeasureError(f"tank runs at {frequency / 1e9:.3f} GHz, beyond 50 steps a cycle")

    # the bias cell has a second, dead state, which a wrong reference would hide
    vmid = settled_vmid(setup)
    if abs(vmid - setup.vdd / 2) > 0.05 * setup.vdd / 2:
        raise measure.MeasureError(f"vmid settles at {vmid:.3f} V, not near vdd/2")
    vmid_us = measure_startup.settling_time(t, waves["vmid"], enable, vmid, VMID_TOLERANCE * vmid)
    return {
        "fb_us": (start - enable) * 1e6,
        "vmid_us": vmid_us * 1e6,
        "vmid_v": vmid,
        "vmid_at_enable_v": float(np.interp(enable, t, waves["vmid"])),
        "tank_ghz": frequency / 1e9,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    setup = sim.Setup("startup", args.corner, LEAVES)
    figures = power_up(setup)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime + time.process_time()
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "startup bench failed")
