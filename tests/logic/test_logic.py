import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from tacsyn import behaviour, cosim
from tacsyn.cosim import (AUTO_RECAL, BAND, CTRL, EN, GAIN, MANUAL_BAND, MANUAL_TRIM, MODE,
                          STATUS, STEPS, TRIM, Harness)

CASES = cosim.ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "cold", "fast")
REFERENCES = (122e6, 125e6, 128e6)
LOCK_LIMIT = 20e-6
# the search's worst error, half a step plus one count
BAND_ERROR = 46e6
ENABLE_STEP = 0.8e-6
DRIFT_STEPS = 60
SEARCH = 1
LOCK_STATE = 10
RELOCK_SLOTS = 16
SLOT_CYCLES = 32


def corner(name):
    return behaviour.load_corner(CASES / f"corner_{name}.toml")


class FirstCounts:
    """Time and filter voltages each time the sequencer enters the band search."""

    def __init__(self, harness):
        self.harness = harness
        self.entries = []
        cocotb.start_soon(self._watch())

    async def _watch(self):
        harness, previous = self.harness, None
        while True:
            await harness.ref_rise()
            state = int(harness.dut.sequencer.state.value)
            if state == SEARCH and previous != SEARCH:
                self.entries.append((harness.time(), harness.loop.vctrl, harness.loop.vc1))
            previous = state

    def check(self, since):
        """Holds on and the filter at vmid for the enable step before the last first count."""
        assert self.entries, "the sequencer never reached the band search"
        time, vctrl, vc1 = self.entries[-1]
        assert time - since >= ENABLE_STEP, f"first count {(time - since) * 1e6:.2f} us after the start"
        vmid = self.harness.loop.corner.vmid
        for node in (vctrl, vc1):
            assert abs(node - vmid) <= 0.01 * vmid, f"filter at {node:.3f} V at the first count"


async def locked(dut, name="tt", f_ref=125e6, control=EN):
    harness = Harness(dut, corner(name), f_ref)
    await harness.start()
    harness.first_counts = FirstCounts(harness)
    lock = await harness.cold_start(control)
    assert lock is not None, f"no lock at {name}, {f_ref / 1e6:g} MHz"
    return harness, lock


async def check_calibrated(harness, lock):
    dut, loop = harness.dut, harness.loop
    target = cosim.behaviour.N * harness.f_ref
    band, trim = int(dut.band.value), int(dut.trim.value)
    assert lock <= LOCK_LIMIT, f"lock took {lock * 1e6:.2f} us"
    assert harness.status() == dict(locked=1, cal_done=1, cal_fail=0, no_clock=0, lost=0)
    error = loop.corner.band_hz[band] - target
    assert abs(error) <= BAND_ERROR, f"band {band} lies {error / 1e6:.1f} MHz from the target"
    delta = await harness.read(GAIN)
    assert trim == cosim.expected_trim(delta), f"trim {trim} for a gain count of {delta}"
    assert await harness.read(BAND) == band and await harness.read(TRIM) == trim
    low, high = harness.window_margins()
    assert low > 0 and high > 0, f"vctrl {loop.vctrl:.3f} V outside the window"
    harness.first_counts.check(harness.enabled_at)


def rail_offset(loop, target, rail, error):
    """A VCO offset that rails vctrl and still leaves the given relative error."""
    corner, band = loop.corner, loop.inputs["band"]
    end = corner.window_high if rail == "high" else corner.window_low
    reach = corner.band_hz[band] + corner.gain_hz_per_v[band] * (end - corner.vmid)
    return target * (1 + error) - reach


@cocotb.test()
@cocotb.parametrize(name=CORNERS, f_ref=REFERENCES)
async def cold_start(dut, name, f_ref):
    harness, lock = await locked(dut, name, f_ref)
    await check_calibrated(harness, lock)


@cocotb.test()
async def nearer_code(dut):
    """Target 12 MHz above band 7, so band 7 is nearer than band 6 above it."""
    parameters = corner("tt")
    f_ref = (parameters.band_hz[7] + 12e6) / behaviour.N
    harness, lock = await locked(dut, "tt", f_ref)
    assert int(dut.band.value) == 7, f"band {int(dut.band.value)}, not the nearer 7"
    await check_calibrated(harness, lock)


async def slipping(dut):
    """Lock, then rail the loop 0.3% short of the target; returns once lost is set."""
    harness, _ = await locked(dut)
    harness.loop.offset_hz = rail_offset(harness.loop, behaviour.N * harness.f_ref, "high", -0.003)
    assert await harness.wait_for("lost", cycles=1250) is not None, "lost not set within 10 us"
    return harness


@cocotb.test()
async def slow_slip(dut):
    """A loop railed 0.3% short of the target must set lost within 10 us."""
    await slipping(dut)


@cocotb.test()
async def slow_slip_no_relock(dut):
    """With auto_recal low, the loop railed 0.3% short keeps locked low for 50 us after lost."""
    harness = await slipping(dut)
    lost = harness.time()
    await harness.cycles(4)
    assert harness.status()["locked"] == 0, "locked still set after lost"
    timer = Timer(round(50e-6 * STEPS), "step")
    fired = await First(RisingEdge(dut.locked), timer)
    assert fired is timer, f"locked again {(harness.time() - lost) * 1e6:.2f} us after lost"
    assert harness.status()["lost"] == 1, "lost is not sticky"


@cocotb.test()
async def relock_after_slip(dut):
    """Once the offset is gone, locked returns after the running count holds for 16 slots."""
    harness = await slipping(dut)
    harness.loop.offset_hz = 0.0
    restored = harness.time()
    assert await harness.wait_for("locked", cycles=2500, step=1) is not None, "no relock within 20 us"
    relock = harness.time() - restored
    assert relock >= RELOCK_SLOTS * SLOT_CYCLES / harness.f_ref, f"relocked {relock * 1e6:.2f} us after"
    assert harness.status()["lost"] == 1 and int(dut.sequencer.state.value) == LOCK_STATE


@cocotb.test()
async def steady_lock(dut):
    """With no offset, lost and a drop of locked never come in 100 us."""
    harness, _ = await locked(dut)
    timer = Timer(round(100e-6 * STEPS), "step")
    fired = await First(RisingEdge(dut.lost), FallingEdge(dut.locked), timer)
    assert fired is timer, f"{fired} within 100 us of lock"
    assert harness.status()["locked"] == 1 and harness.status()["lost"] == 0


@cocotb.test()
async def disable_and_reenable(dut):
    """en low stops the clocks; the reference moves to 128 MHz; en high is a full cold start."""
    harness, _ = await locked(dut, "tt", 122e6)
    first_band = int(dut.band.value)
    await harness.write(CTRL, 0)
    edges = harness.fb_edges
    await harness.cycles(250)
    assert harness.fb_edges == edges, "the loop's clocks still run with en low"
    assert harness.status() == dict(locked=0, cal_done=0, cal_fail=0, no_clock=0, lost=0)
    assert int(dut.hold_ctrl.value) == 1 and int(dut.hold_c1.value) == 1
    harness.set_reference(128e6)
    await harness.cycles(128)
    mark = len(harness.trace)
    lock = await harness.cold_start()
    assert lock is not None, "no lock after re-enabling at 128 MHz"
    bands = [values["band"] for _, values, _ in harness.trace[mark:]]
    assert len(set(bands)) >= 3, f"no band search after re-enabling: {bands}"
    assert int(dut.band.value) != first_band
    await check_calibrated(harness, lock)


async def restart_from(dut, rail):
    harness, _ = await locked(dut, control=EN | AUTO_RECAL)
    loop = harness.loop
    error = -0.005 if rail == "high" else 0.005
    offset = rail_offset(loop, behaviour.N * harness.f_ref, rail, error)

    # drift slowly, so that the loop follows to the rail before it slips
    for step in range(1, DRIFT_STEPS + 1):
        loop.offset_hz = offset * step / DRIFT_STEPS
        await harness.cycles(32)
    assert await harness.wait_for("lost", cycles=2500) is not None, "lost not set"

    lock = await harness.wait_for("locked", cycles=cosim.COLD_START_CYCLES)
    assert lock is not None, "no lock after the restart"

    # the restart began at the rail, with both holds on from there to the first count
    assert len(harness.first_counts.entries) == 2, "no band search after the loss of lock"
    count_time = harness.first_counts.entries[-1][0]
    restart, held = None, True
    for time, values, vctrl in harness.trace:
        if time > count_time:
            break
        if values["hold_ctrl"] and values["hold_c1"] and not held:
            restart = time, vctrl
        held = values["hold_ctrl"] and values["hold_c1"]
    end = loop.corner.window_high if rail == "high" else loop.corner.window_low
    assert abs(restart[1] - end) < 0.02, f"restart from {restart[1]:.3f} V, not the {rail} rail"
    harness.first_counts.check(restart[0])
    assert harness.status()["lost"] == 1, "lost is not sticky"
    await harness.write(STATUS, cosim.LOST)
    await harness.cycles(2)
    assert harness.status()["lost"] == 0, "writing one does not clear lost"


@cocotb.test()
async def restart_from_high_rail(dut):
    await restart_from(dut, "high")


@cocotb.test()
async def restart_from_low_rail(dut):
    await restart_from(dut, "low")


async def enabled(dut, f_ref=125e6, source="vco"):
    harness = Harness(dut, corner("tt"), f_ref)
    harness.loop.source = source
    await harness.start()
    await harness.write(CTRL, EN)
    return harness


async def never_locks(harness, flag, cycles=2000):
    assert await harness.wait_for(flag, cycles=cycles) is not None, f"{flag} not set"
    assert harness.status()["cal_fail"] == 1
    assert await harness.wait_for("locked", cycles=500) is None, "locked after a failure"


@cocotb.test()
async def target_below_every_band(dut):
    await never_locks(await enabled(dut, 105e6), "cal_fail")


@cocotb.test()
async def target_above_every_band(dut):
    await never_locks(await enabled(dut, 145e6), "cal_fail")


@cocotb.test()
async def dead_tank_no_fb(dut):
    await never_locks(await enabled(dut, source="none"), "no_clock", cycles=800)


@cocotb.test()
async def dead_tank_divider_running(dut):
    """The CML divider oscillates by itself near 260 MHz."""
    harness = await enabled(dut, source=260e6)
    await never_locks(harness, "cal_fail")
    assert harness.status()["no_clock"] == 0


async def failed_gain_count(dut, divisor):
    """The gain count of a failed calibration with the VCO gain divided."""
    harness = Harness(dut, corner("tt"))
    harness.loop.corner.gain_hz_per_v = [gain / divisor for gain in harness.loop.corner.gain_hz_per_v]
    await harness.start()
    await harness.write(CTRL, EN)
    await never_locks(harness, "cal_fail", cycles=3000)
    assert harness.status()["cal_done"] == 0, "cal_done set on a failed calibration"
    return await harness.read(GAIN)


@cocotb.test()
async def gain_too_low(dut):
    """A sixth of the VCO gain gives a gain count near 6, under 8."""
    delta = await failed_gain_count(dut, 6)
    assert 0 < delta < 8, f"gain count {delta}"


@cocotb.test()
async def gain_saturates_trim(dut):
    """A third of the VCO gain gives a gain count near 11, where round(Ctrim / count) exceeds 63."""
    delta = await failed_gain_count(dut, 3)
    assert 8 <= delta and (cosim.CTRIM + delta // 2) // delta > 63, f"gain count {delta}"


@cocotb.test()
async def registers(dut):
    harness = Harness(dut, corner("tt"))
    await harness.start()
    reset = {CTRL: 0, BAND: 8, TRIM: 32, STATUS: 0, GAIN: 0, MODE: 1}
    for address, value in reset.items():
        assert await harness.read(address) == value, f"register {address} after reset"
    assert await harness.read(6) is None, "no error from an unmapped address"
    assert await harness.write(6, 0xff) == 1

    await harness.write(CTRL, AUTO_RECAL | MANUAL_BAND | MANUAL_TRIM)
    assert await harness.read(CTRL) == AUTO_RECAL | MANUAL_BAND | MANUAL_TRIM
    await harness.write(BAND, 0xf3)
    await harness.write(TRIM, 0xea)
    assert await harness.read(BAND) == 3 and int(dut.band.value) == 3
    assert await harness.read(TRIM) == 42 and int(dut.trim.value) == 42
    await harness.write(MODE, 0)
    assert await harness.read(MODE) == 1
    await harness.write(CTRL, 0)
    assert await harness.read(BAND) == 8 and int(dut.band.value) == 8
    assert int(dut.en.value) == 0


@cocotb.test()
async def manual_band_and_trim(dut):
    harness = Harness(dut, corner("tt"))
    await harness.start()
    await harness.write(BAND, 6)
    await harness.write(TRIM, 20)
    mark = len(harness.trace)
    lock = await harness.cold_start(EN | MANUAL_BAND | MANUAL_TRIM)
    assert lock is not None, "no lock at manual band 6 and trim 20"
    assert {values["band"] for _, values, _ in harness.trace[mark:]} == {6}
    assert {values["trim"] for _, values, _ in harness.trace[mark:]} == {20}
    assert await harness.read(GAIN) == 0, "a gain test ran with a manual trim"
    assert harness.status()["cal_fail"] == 0
