#!/usr/bin/env python3
"""Reference spur: detector, pump and filter in lock on transistors, and the oscillator gain at the worst band."""

import argparse
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import filter as filter_bench  # noqa: E402
import model as model_bench  # noqa: E402
import pump as pump_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from tacsyn import (cosim, measure, measure_model, measure_pump, measure_spur, measure_vco,  # noqa: E402
                    sim, staged)

CELLS = ("tacsyn_bias", "tacsyn_pfd", "tacsyn_pump", "tacsyn_filter", "tacsyn_coil",
         "tacsyn_vco", "tacsyn_vcobuf", "tacsyn_vmon")
F_REF = 125e6
RATIO = 32
TARGET = RATIO * F_REF
PERIOD = 1 / F_REF
HARMONICS = (1, 2, 3, 4)

# oscillator: the end bands give every band's curve, then each band that can
# lock is run twice, held GAIN_DELTA below and above its lock point. Every
# case is a lone core, and all of them run in turn in one ngspice session,
# which alters the control and bank sources between runs. The session parses
# its netlist once, so every case draws the same mismatch as a lone deck of
# the oscillator bench, and the 1.4 s that a deck took to load (tt, mismatch
# sample 1, standalone) is paid once. In a deck of four cores each core drew
# its own mismatch, and the end bands' cores ran up to 4 MHz apart from lone
# cores at the same voltages, where core 0 agreed to 0.1 MHz. Every case
# starts from its operating point at its own voltage, so no control step has
# to settle through the port. On the same cores a staircase of 8 ns levels
# read the gains 2 to 9% under these (tt, mismatch sample 1, standalone).
END_BANDS = (0, 15)
# End bands run on past the start-up: read over 3 to 6 ns, the gains of
# bands 4 to 7 came within 2% of their values at 12 ns (tt, mismatch sample
# 1, standalone). A band's frequency still drifts by up to 2 MHz across the
# read (band 15 at slow), which moves a lock point by 10 mV, but both ends of
# a pair drift together, so the check is on the gain, the end bands'
# included, which sets the logic's gain count. Band 15 runs at 3.41 GHz at
# slow and cold (mismatch sample 2, standalone), so the read from 2 ns holds
# at least 13 of its rising edges, one more than its 12 periods need.
END_STOP = 6e-9
# A pair's deck saves from 1.5 ns, so its read of 12 periods near 4.0 GHz
# starts at 2 ns. Every pair's gain came within 0.4% of the same pair run to
# 6 ns (tt and fast sample 1, slow sample 2, standalone). Run to 4.5 ns, the
# pairs of the bands locking at the window's ends at fast failed their own
# check (mismatch sample 1, standalone).
PAIR_STOP = 5e-9
# change of a gain allowed across its read, as a share
GAIN_TOLERANCE = 0.02
# a band that only just reaches 4.0 GHz locks at a window end, where the
# varactor's slope and so the gain are lowest, so no margin is kept
REACH_MARGIN = 0.0
GAIN_DELTA = 0.1
MOST_CANDIDATES = 5

# lock: a run with fb aligned at the sources, then a run at the lag that its
# charge and the static pump current put at zero net charge; the harmonics
# are taken between the two to exactly zero. Start, enable, hold and settling
# follow the pump bench.
START, ENABLE = pump_bench.START, pump_bench.ENABLE
HOLD_CYCLES, SETTLE_CYCLES = pump_bench.HOLD_CYCLES, pump_bench.SETTLE_CYCLES
# The clocks' first edges come one period after START, so no pump pulse falls
# in the hold, where it only cost time steps. The ripple at zero charge moved
# by 0.4% and the lock lag by 0.004 ps, and the two runs took 18% less CPU
# (tt, mismatch sample 1, standalone).
CLOCK_DELAY = PERIOD
RIPPLE_CYCLES = 2
# A run is refused if its net charge or its charge at the reference
# frequency moves by more than SETTLE_TOLERANCE from the first measured cycle
# to the last. Between the first two cycles after the hold, still moving,
# runs at tt, slow and cold moved by 0.07 to 0.23 fC; between the measured
# cycles no run moved by more than 0.06 fC (mismatch samples 1 to 3 at tt and
# fast, 1 and 2 at slow and cold, standalone). The higher harmonics' charges
# are left out because the pulse edges' time steps move them by up to
# 0.14 fC in settled runs at fast.
SETTLED_ORDERS = (0, 1)
SETTLE_TOLERANCE = 0.1e-15
# a run still moving is run again with this many more cycles before its read,
# at most twice (cold samples 18 and another read 0.108 and 0.102 fC in CI)
MORE_SETTLE_CYCLES = 2
SETTLE_TRIES = 3
# the pump's unit reference takes iunit into four unit cells
UNITS_PER_REFERENCE = 4
LEAST_SPACING = 3e-12
# The step follows the truncation error at trtol 0.25 (ngspice's default is 7)
# and runs long between the pulses. Against fixed 2 ps steps the port's
# harmonics read within 0.2% and the lock lag within 0.1 ps at tt and fast,
# where fixed 10 ps steps left the lag 0.8 ps out at fast. trtol 1 saved a
# quarter of a run's CPU but moved the harmonics by 1.7% (tt, mismatch
# sample 1, standalone).
SOLVER = "klu trtol=0.25"
MAX_STEP = "100p"
# a run ends just after its measured cycles
TAIL = 0.1e-9


def bank_sources(netlist):
    """The oscillator deck of band 0 with its core's four bank bits on sources vbank0 to vbank3, at 0 V."""
    core = re.compile(r"(?m)^(xvco0 tp0 tn0 vctrl0) 0 0 0 0 (ib0 .*)$")
    if len(core.findall(netlist)) != 1:
        raise measure.MeasureError("the oscillator deck holds no lone band 0 core")
    bits = " ".join(f"bank{k}" for k in range(4))
    netlist = core.sub(lambda match: f"{match.group(1)} {bits} {match.group(2)}", netlist)
    return netlist + "".join(f"vbank{k} bank{k} 0 dc 0\n" for k in range(4))


def oscillator_session(setup, name):
    """A session holding the oscillator bench's lone core, its bank bits on sources.

    The bits' sources draw no mismatch, so every case gets the draws of a
    lone deck. The netlist sets every plate to the open plate's bias, as for
    band 0, because an open plate's operating point is the hard one to find.
    A plate that is switched on then settles within ngspice's tolerance of
    its lone deck's operating point. Band 15 ran 0.12 MHz under its lone
    deck, and the gain and lock point moved by 0.05% and 0.1 mV (fast,
    mismatch sample 1, standalone).
    """
    deck = vco_bench.tran_deck(setup, [(0, setup.vdd / 2)], END_STOP)
    netlist = bank_sources(deck[:deck.index(".control\n")])
    return staged.Session(setup.folder / name, name, netlist + ".end\n")


def oscillator(setup, session, name, band, voltages, stop):
    """Frequency, core current and rising edges of one band at each control voltage, each a lone core."""
    deck = vco_bench.tran_deck(setup, [(band, voltages[0])], stop)
    tran = re.search(r"(?m)^tran .*$", deck).group(0)
    probes = re.search(r"(?m)^wrdata waves\.txt (.*)$", deck).group(1)
    levels = [f"alter vbank{k} dc = {setup.vdd if band >> k & 1 else 0}" for k in range(4)]
    results = []
    for k, vctrl in enumerate(voltages):
        case = f"{name}_{k}"
        waves = session.folder / f"{case}.txt"
        waves.unlink(missing_ok=True)
        session.send(*levels, f"alter vctrl0 dc = {vctrl:.4f}", tran, f"wrdata {waves.name} {probes}")
        session.wait()

        # the checks and reads of the oscillator bench's own runs
        table = sim.read_wrdata(waves, ["v", "i"])
        t, v = table["time"], table["v"]
        try:
            measure_vco.held_amplitude(t, v, stop / 2, vco_bench.SWING_WINDOW, vco_bench.LEAST_SWING,
                                       vco_bench.HOLD)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{case} at {vctrl:.4f} V: {error}") from None
        edges = measure.crossings(t, v, 0.0, "rise")
        frequency = measure.frequency(t, v, 0.0, last=vco_bench.LAST_PERIODS)
        if frequency > vco_bench.F_MAX:
            raise measure.MeasureError(f"{case} runs above {vco_bench.F_MAX / 1e9} GHz, "
                                       "beyond 50 steps a period")
        last = edges[-(vco_bench.LAST_PERIODS + 1):]
        current = -measure.mean_power(t, table["i"], 1.0, last[0], last[-1])
        results.append((frequency, current, edges))
    return results


def worst_band(setup, swing):
    """judge_bands with every oscillator case in one session."""
    session = oscillator_session(setup, "oscillator")
    try:
        worst = judge_bands(setup, session, swing)
        session.close()
    finally:
        session.stop()
    return worst


def judge_bands(setup, session, swing):
    """Band of highest gain at its 4.0 GHz lock point, among those that reach it inside the window.

    At a fixed output frequency the gain follows the varactor's slope at
    the lock point. The oscillator bench's table at tt (CI run of 04f508f)
    has bands 4, 5 and 6 reaching 4.0 GHz, at 0.55, 0.83 and 1.10 V. The
    slope falls off below 0.54 V, where band 4 locks, so band 5, locking
    nearest vmid, is the worst there. This bench read 207, 231, 192 and
    130 MHz/V for bands 4 to 7 at tt and 146, 195, 205, 167 and 126 MHz/V
    for bands 6 to 10 at fast (mismatch sample 1, standalone), each rising
    to one peak and falling. The bands are therefore judged from the lowest
    lock point up, and the search ends at the first band that gains less
    than the band judged before it.
    """
    volts = (swing["v_dn"], swing["v_up"])
    results = [result for band in END_BANDS
               for result in oscillator(setup, session, f"end_band{band}", band, volts, END_STOP)]
    for k, band in enumerate(END_BANDS):
        (_, _, low), (_, _, high) = results[2 * k:2 * k + 2]
        try:
            measure_spur.pair_gain(low, high, (volts[1] - volts[0]) / 2, vco_bench.LAST_PERIODS,
                                   GAIN_TOLERANCE)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"end band {band}: {error}") from None
    ends = np.array([result[0] for result in results]).reshape(len(END_BANDS), len(volts))
    curves = measure_spur.bank_curves(*END_BANDS, ends[0], ends[1], range(vco_bench.BANDS))

    # each band's chord between the swing's ends, out to the window's ends
    low, high = model_bench.WINDOW_LOW, setup.vdd - model_bench.WINDOW_TOP
    chords = (curves[:, 1] - curves[:, 0]) / (volts[1] - volts[0])
    stretched = np.column_stack([curves[:, 0] + chords * (low - volts[0]),
                                 curves[:, 1] + chords * (high - volts[1])])
    candidates = measure_spur.reaching_bands(stretched, TARGET, REACH_MARGIN)
    if not candidates or len(candidates) > MOST_CANDIDATES:
        raise measure.MeasureError(f"bands {candidates} reach {TARGET / 1e9:g} GHz")

    # the oscillator below, then above, each candidate's guessed lock point,
    # lowest lock point first
    guesses = {band: volts[0] + (TARGET - curves[band, 0]) / chords[band] for band in candidates}
    gains, locks = {}, {}
    for band in sorted(candidates, key=guesses.get):
        guess = guesses[band]
        pair = (guess - GAIN_DELTA, guess + GAIN_DELTA)
        (f_below, _, e_below), (f_above, _, e_above) = oscillator(setup, session, f"band{band}", band,
                                                                  pair, PAIR_STOP)
        try:
            gain = measure_spur.pair_gain(e_below, e_above, GAIN_DELTA, vco_bench.LAST_PERIODS,
                                          GAIN_TOLERANCE)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {band}: {error}") from None
        lock = guess + (TARGET - (f_above + f_below) / 2) / gain
        if not low <= lock <= high:
            continue
        gains[band], locks[band] = gain, lock

        # past the slope's peak every higher band gains less still
        judged = list(gains.values())
        if len(judged) >= 2 and judged[-1] < judged[-2]:
            break
    band, gain = measure_spur.worst_gain(gains)

    # the logic's gain count at that band, from its curve between the end bands
    delta = measure_model.gain_count(curves[band, 1], curves[band, 0], F_REF, RATIO)
    return dict(band=band, gain=gain, lock=locks[band], delta=delta,
                trim=cosim.expected_trim(delta), gains=gains, candidates=candidates)


def port_load(band):
    """The oscillator as its vctrl port's load, tail held off.

    Its core is not run: the running core adds 2% to the port's capacitance
    (1.136 pF running in the model bench against 1.115 pF at the operating
    point in the oscillator bench, CI run of 04f508f at tt), and the tank
    at 4 GHz would set the time step.
    """
    bits = " ".join(pump_bench.level(band >> k & 1) for k in range(4))
    return ("xcoil tank_p tank_n vdd 0 tacsyn_coil\n"
            f"xvco tank_p tank_n vctrl {bits} 0 0 vdd 0 tacsyn_vco\n"
            "cwire_tank_p tank_p 0 10f\ncwire_tank_n tank_n 0 10f\n")


def lock_deck(setup, band, vctrl, trim, lag, cycles, tune, start):
    """Detector, pump and filter at a control voltage, fb lagging ref by lag at the sources.

    start maps nodes to the voltages that the operating point's iteration
    begins from.
    """
    vdd = setup.vdd
    trim_pins = " ".join(pump_bench.level(trim >> k & 1) for k in range(6))
    release = START + HOLD_CYCLES * PERIOD - PERIOD / 2
    stop = START + (HOLD_CYCLES + cycles) * PERIOD - PERIOD / 2 + TAIL
    first = START + CLOCK_DELAY
    body = f"""vdd vdd 0 {vdd}
vhold_level level 0 {vctrl:.4f}
{pump_bench.clock_drive("ref", vdd, f"{first:.6e}")}{pump_bench.clock_drive("fb", vdd, f"{first + lag:.6e}")}ven en 0 pwl(0 0 {ENABLE} 0 {ENABLE + 100e-12} {vdd})
xpfd ref fb en up upb dn dnb vdd 0 tacsyn_pfd
cwire_up up 0 2f
cwire_upb upb 0 2f
cwire_dn dn 0 2f
cwire_dnb dnb 0 2f
xpump up upb dn dnb {trim_pins} 0 0 out iunit_lock vdd 0 tacsyn_pump
{filter_bench.unit_current("lock")}vsense out vctrl 0
xfilter vctrl level hold hold vdd 0 tacsyn_filter
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 100e-12} 0)
cwire_vctrl vctrl 0 20f
xvmon vctrl 0 vctrl_mon vdd 0 tacsyn_vmon
cwire_vctrl_mon vctrl_mon 0 20f
{port_load(band)}"""
    # The bank plates start at their bias, as in the oscillator bench. From
    # scratch the operating point at -40 C failed gmin stepping and took
    # 3830 iterations of source stepping, a third of the run, where these
    # took it to 1294 (fast, mismatch sample 1, standalone).
    guess = {f"xvco.bx{k}_{side}": 0.0 if band >> k & 1 else vco_bench.OPEN_PLATE
             for k in range(4) for side in "pn"}
    guess.update(start)
    body += "".join(f".nodeset v({node})={value:.6g}\n" for node, value in guess.items())
    probes = f"v(ref) v(fb) i(vsense) v(vctrl) v(xvco.{tune})"
    return (setup.header + setup.cells + body + f".save {probes}\n.options method=trap {SOLVER}\n"
            + sim.control(f"tran 1p {stop:.6e} 0 {MAX_STEP}", f"wrdata lock.txt {probes}")
            + ".end\n")


class Unsettled(measure.MeasureError):
    pass


def lock(setup, name, band, vctrl, trim, lag, settle, cycles, tune, start):
    """Waves of one lock run, the start of its measured cycles and the charge a cycle into vctrl.

    An empty start is filled with the run's operating point.
    """
    log = sim.run(setup.folder, name, lock_deck(setup, band, vctrl, trim, lag, settle + cycles, tune,
                                                start))
    if not start:
        start.update(measure_spur.initial_solution(log))
    wave = sim.read_wrdata(setup.folder / "lock.txt", ["ref", "fb", "out", "vctrl", "tune"])
    (setup.folder / "lock.txt").rename(setup.folder / f"{name}.txt")
    read = START + (HOLD_CYCLES + settle) * PERIOD - PERIOD / 2
    try:
        measure_spur.settled_charges(wave["time"], wave["out"], read, PERIOD, cycles, SETTLED_ORDERS,
                                     SETTLE_TOLERANCE)
    except measure.MeasureError as error:
        raise Unsettled(f"{name}: {error}") from None

    # integrated from mid-cycle, away from the pump pulses
    charge = measure_pump.charge_per_cycle(wave["time"], wave["out"], read, PERIOD, cycles)
    return wave, read, charge


def ripple_run(setup, name, band, vctrl, trim, lag, tune, start):
    """Net charge a cycle and the complex harmonics at the varactor port and the filter node."""
    for attempt in range(SETTLE_TRIES):
        settle = SETTLE_CYCLES + attempt * MORE_SETTLE_CYCLES
        try:
            wave, read, charge = lock(setup, name, band, vctrl, trim, lag, settle, RIPPLE_CYCLES,
                                      tune, start)
            break
        except Unsettled as error:
            if attempt == SETTLE_TRIES - 1:
                raise
            print(f"# {error}; run again with {settle + MORE_SETTLE_CYCLES} cycles before the read")
    port, node = (measure_spur.harmonics(wave["time"], wave[kind], read, PERIOD, RIPPLE_CYCLES,
                                         HARMONICS) for kind in ("tune", "vctrl"))
    return dict(charge=charge, port=port, node=node), wave, read


def pin_offset(setup, wave, start, cycles):
    """Mean lag of fb behind ref at the detector's pins over the measured cycles."""
    half = setup.vdd / 2
    ref = measure.crossings(wave["time"], wave["ref"], half, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], half, "rise")
    ref = ref[(ref > start) & (ref < start + cycles * PERIOD)]
    if ref.size != cycles:
        raise measure.MeasureError(f"{ref.size} reference edges in {cycles} cycles")
    return float(np.mean(measure.phase_errors(ref, fb)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--sample", type=int, default=None,
                        help="mismatch sample, seeded as signoff seeds it")
    args = parser.parse_args()
    started = time.time()
    setup = sim.Setup("spur", args.corner, CELLS, sample=args.sample)
    tune = measure_model.varactor_nodes(setup.cells)
    if len(tune) != 1:
        raise measure.MeasureError(f"varactors sit on {sorted(tune)}, expected one node")
    tune = tune.pop()

    # oscillator gain and the trim the logic sets at the worst band
    swing = model_bench.gain_test(setup)
    worst = worst_band(setup, swing)
    band, vctrl, trim = worst["band"], worst["lock"], worst["trim"]

    # fb aligned, then at the lag of zero net charge by the static current
    static = trim * swing["iunit"] / UNITS_PER_REFERENCE
    if not static > 0:
        raise measure.MeasureError(f"the gain test's unit current is {swing['iunit']:.3g} A")
    # The lag moves only the first fb edge, so every lock run has the same
    # operating point. From scratch it took a thousand iterations of gmin
    # stepping, a ninth of a run (tt, mismatch sample 1, standalone), so the
    # runs after the first start from the first one's.
    start = {}
    aligned, *_ = ripple_run(setup, "aligned", band, vctrl, trim, 0.0, tune, start)
    step = -aligned["charge"] / static
    step = step if abs(step) >= LEAST_SPACING else np.copysign(LEAST_SPACING, step)
    locked, wave, read = ripple_run(setup, "locked", band, vctrl, trim, step, tune, start)
    runs = (aligned, locked)
    charges = [run["charge"] for run in runs]
    lag = measure_spur.lock_offset([0.0, step], charges)
    ripple = np.abs(measure_spur.at_zero_charge(charges, [run["port"] for run in runs]))
    filter_ripple = np.abs(measure_spur.at_zero_charge(charges, [run["node"] for run in runs]))
    spurs = [measure_spur.fm_spur_dbc(worst["gain"], amplitude, n, F_REF)
             for n, amplitude in zip(HARMONICS, ripple)]

    figures = {"spur_dbc": spurs[0]}
    figures.update({f"spur_{n}_dbc": spur for n, spur in zip(HARMONICS[1:], spurs[1:])})
    figures.update({f"ripple_{n}_uv": a * 1e6 for n, a in zip(HARMONICS, ripple)})
    figures.update({f"filter_ripple_{n}_uv": a * 1e6 for n, a in zip(HARMONICS, filter_ripple)})
    figures.update({
        "gain_mhz_per_v": worst["gain"] / 1e6,
        "band": band,
        "lock_vctrl_v": vctrl,
        "delta": worst["delta"],
        "trim": trim,
        "lock_lag_ps": lag * 1e12,
        "pin_lag_ps": (pin_offset(setup, wave, read, RIPPLE_CYCLES) - step + lag) * 1e12,
        "lock_run_lag_ps": step * 1e12,
        "lock_run_charge_fc": locked["charge"] * 1e15,
        "lock_run_ripple_1_uv": abs(locked["port"][0]) * 1e6,
        "cpu_s": sim.cpu_seconds(),
        "wall_s": time.time() - started,
    })
    figures["candidates"] = len(worst["candidates"])
    for candidate, gain in worst["gains"].items():
        figures[f"gain_band{candidate}_mhz_per_v"] = gain / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "spur bench failed")
