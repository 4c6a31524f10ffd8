import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from tacsyn import behaviour, cosim
from tacsyn.cosim import CTRL, EN, MANUAL_BAND, MANUAL_TRIM, Harness

OUTPUTS = ("prdata", "pready", "pslverr", "en", "pfd_en", "hold_ctrl", "hold_c1", "force_up",
           "force_dn", "band", "trim", "locked", "cal_done", "cal_fail", "no_clock", "lost")
INPUTS = ("fb", "clk_logic", "psel", "penable", "pwrite", "paddr", "pwdata")
# past the watchdog's 4 us
ENABLED_CYCLES = 700


def unknown(value):
    return any(bit in "xXzZuUwW-" for bit in str(value))


@cocotb.test()
async def reset_defines_outputs(dut):
    """Every output is known from reset onward with only the reference running."""
    seen = set()

    def check():
        seen.update(name for name in OUTPUTS if unknown(getattr(dut, name).value))

    async def cycles(count):
        for _ in range(count):
            await FallingEdge(dut.ref_in)
            check()

    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.presetn.value = 0
    await Timer(1, "step")
    check()
    cocotb.start_soon(Clock(dut.ref_in, 8, "ns").start())
    await cycles(8)
    dut.presetn.value = 1
    await cycles(8)

    registers = Harness(dut, behaviour.load_corner(cosim.ROOT / "tests" / "cases" / "corner_tt.toml"))
    await registers.write(CTRL, EN)
    await cycles(ENABLED_CYCLES)
    assert int(dut.no_clock.value) == 1, "the watchdog did not fire"
    for address in range(6):
        assert await registers.read(address) is not None
        check()
    await registers.write(CTRL, EN | MANUAL_BAND | MANUAL_TRIM)
    await cycles(20)
    await registers.write(CTRL, 0)
    await cycles(20)

    dut.presetn.value = 0
    await cycles(4)
    dut.presetn.value = 1
    await cycles(8)

    result = os.environ.get("TACSYN_RESET_RESULT")
    if result:
        pathlib.Path(result).write_text(f"{len(seen)}\n")
    assert not seen, f"unknown outputs: {sorted(seen)}"
