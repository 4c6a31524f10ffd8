#!/usr/bin/env python3
"""Reference spur: detector, pump and filter in lock on transistors, and the oscillator gain at the worst band."""

import argparse
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import filter as filter_bench  # noqa: E402
import model as model_bench  # noqa: E402
import pump as pump_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from tacsyn import cosim, measure, measure_model, measure_pump, measure_spur, sim  # noqa: E402

CELLS = ("tacsyn_bias", "tacsyn_pfd", "tacsyn_pump", "tacsyn_filter", "tacsyn_coil",
         "tacsyn_vco", "tacsyn_vcobuf", "tacsyn_vmon")
F_REF = 125e6
RATIO = 32
TARGET = RATIO * F_REF
PERIOD = 1 / F_REF
HARMONICS = (1, 2, 3, 4)

# oscillator: the end bands give every band's curve, then the bands that can
# lock are stepped about their lock points. The end bands' cores each hold one
# control voltage, so that the gain count's two ends share their start drift.
END_BANDS = (0, 15)
END_STOP = 10e-9
# a band that only just reaches 4.0 GHz locks at a window end, where the
# varactor's slope and so the gain are lowest, so no margin is kept
REACH_MARGIN = 0.0
GAIN_DELTA = 0.1
# the first level runs on from the kick, the second reads 6.5 to 8 ns after its
# step, five times the port's RC; a level's start drift reads 0.5 MHz over 20 ns
FIRST_LEVEL = 12e-9
LEVEL = 8e-9
READ = 1.5e-9
MOST_CANDIDATES = 5

# lock: a run with fb aligned at the sources, then a run at the lag that its
# charge and the static pump current put at zero net charge; the harmonics
# are taken between the two to exactly zero. Start, enable, hold and settling
# follow the pump bench.
START, ENABLE = pump_bench.START, pump_bench.ENABLE
HOLD_CYCLES, SETTLE_CYCLES = pump_bench.HOLD_CYCLES, pump_bench.SETTLE_CYCLES
RIPPLE_CYCLES = 2
# the pump's unit reference takes iunit into four unit cells
UNITS_PER_REFERENCE = 4
LEAST_SPACING = 3e-12
# The step follows the truncation error at trtol 0.25 (ngspice's default is 7)
# and runs long between the pulses. Against fixed 2 ps steps the port's
# harmonics read within 0.2% and the lock lag within 0.1 ps at tt and fast,
# where fixed 10 ps steps left the lag 0.8 ps out at fast.
SOLVER = "klu trtol=0.25"
MAX_STEP = "100p"
# a run ends just after its measured cycles
TAIL = 0.1e-9


def staircase(setup, name, cases, first=FIRST_LEVEL, level=LEVEL):
    """Frequency of each (band, voltages) core at the end of each control level.

    Each core starts from a kick at its first level and steps to the next
    every level seconds.
    """
    vdd = setup.vdd
    body = ""
    for k, (band, volts) in enumerate(cases):
        points = [f"0 {volts[0]:.4f}"]
        for j, v in enumerate(volts[1:]):
            edge = first + j * level
            points += [f"{edge:.4e} {volts[j]:.4f}", f"{edge + 50e-12:.4e} {v:.4f}"]
        body += vco_bench.instance(k, band, volts[0], vdd, drive=f"pwl({' '.join(points)})")
        body += f".ic v(tp{k})={vdd + 0.05:.4f} v(tn{k})={vdd - 0.05:.4f}\n"
    count = len(cases[0][1])
    stop = first + (count - 1) * level
    names = " ".join(f"v(tp{k},tn{k})" for k in range(len(cases)))
    saves = " ".join(f"v(tp{k}) v(tn{k})" for k in range(len(cases)))
    begin = first - READ
    deck = (f"tacsyn vco staircase at {setup.corner}\n{setup.header}\n{setup.cells}\n"
            f".options method=trap klu\nvdd vdd 0 {vdd}\n{body}\n.save {saves}\n"
            + sim.control(f"tran {vco_bench.STEP:.4e} {stop:.4e} {begin:.4e} {vco_bench.STEP:.4e}",
                          f"wrdata waves.txt {names}")
            + ".end\n")
    sim.run(setup.folder / name, name, deck)
    table = sim.read_wrdata(setup.folder / name / "waves.txt", [f"v{k}" for k in range(len(cases))])
    t = table["time"]
    ends = first + np.arange(count) * level
    found = np.zeros((len(cases), count))
    for k in range(len(cases)):
        v = table[f"v{k}"]
        if np.ptp(v[t > stop - READ]) < vco_bench.LEAST_SWING:
            raise measure.MeasureError(f"{name}: core {k} {cases[k][0]} is not running")
        for j, end in enumerate(ends):
            keep = (t >= end - READ) & (t <= end)
            found[k, j] = measure.frequency(t[keep], v[keep], 0.0)
    return found


def worst_band(setup, swing):
    """Band of highest gain at its 4.0 GHz lock point, among those that reach it inside the window.

    At a fixed output frequency the gain follows the varactor's slope at
    the lock point. The oscillator bench's table at tt (CI run of 04f508f)
    has bands 4, 5 and 6 reaching 4.0 GHz, at 0.55, 0.83 and 1.10 V. The
    slope falls off below 0.54 V, where band 4 locks, so band 5, locking
    nearest vmid, is the worst there. This bench read 156, 179 and
    175 MHz/V for the three at tt (standalone run, schematic).
    """
    volts = (swing["v_dn"], swing["v_up"])
    cases = [(band, v) for band in END_BANDS for v in volts]
    results, _ = vco_bench.run_tran(setup, "end_bands", cases, END_STOP)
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

    guesses = [volts[0] + (TARGET - curves[band, 0]) / chords[band] for band in candidates]
    cases = [(band, (v - GAIN_DELTA, v + GAIN_DELTA)) for band, v in zip(candidates, guesses)]
    steps = staircase(setup, "candidates", cases)
    gains, locks = {}, {}
    for (band, _), guess, (below, above) in zip(cases, guesses, steps):
        gain = (above - below) / (2 * GAIN_DELTA)
        lock = guess + (TARGET - (above + below) / 2) / gain
        if low <= lock <= high and gain > 0:
            gains[band], locks[band] = gain, lock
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


def lock_deck(setup, band, vctrl, trim, lag, cycles, tune):
    """Detector, pump and filter at a control voltage, fb lagging ref by lag at the sources."""
    vdd = setup.vdd
    trim_pins = " ".join(pump_bench.level(trim >> k & 1) for k in range(6))
    release = START + HOLD_CYCLES * PERIOD - PERIOD / 2
    stop = START + (HOLD_CYCLES + cycles) * PERIOD - PERIOD / 2 + TAIL
    body = f"""vdd vdd 0 {vdd}
vhold_level level 0 {vctrl:.4f}
{pump_bench.clock_drive("ref", vdd, START)}{pump_bench.clock_drive("fb", vdd, f"{START + lag:.6e}")}ven en 0 pwl(0 0 {ENABLE} 0 {ENABLE + 100e-12} {vdd})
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
    probes = f"v(ref) v(fb) i(vsense) v(vctrl) v(xvco.{tune})"
    return (setup.header + setup.cells + body + f".options method=trap {SOLVER}\n"
            + sim.control(f"tran 1p {stop:.6e} 0 {MAX_STEP}", f"wrdata lock.txt {probes}")
            + ".end\n")


def lock(setup, name, band, vctrl, trim, lag, settle, cycles, tune):
    """Waves of one lock run, the start of its measured cycles and the charge a cycle into vctrl."""
    sim.run(setup.folder, name, lock_deck(setup, band, vctrl, trim, lag, settle + cycles, tune))
    wave = sim.read_wrdata(setup.folder / "lock.txt", ["ref", "fb", "out", "vctrl", "tune"])
    (setup.folder / "lock.txt").rename(setup.folder / f"{name}.txt")
    start = START + (HOLD_CYCLES + settle) * PERIOD - PERIOD / 2
    # integrated from mid-cycle, away from the pump pulses
    charge = measure_pump.charge_per_cycle(wave["time"], wave["out"], start, PERIOD, cycles)
    return wave, start, charge


def ripple_run(setup, name, band, vctrl, trim, lag, tune):
    """Net charge a cycle and the complex harmonics at the varactor port and the filter node."""
    wave, start, charge = lock(setup, name, band, vctrl, trim, lag, SETTLE_CYCLES, RIPPLE_CYCLES,
                               tune)
    port, node = (measure_spur.harmonics(wave["time"], wave[kind], start, PERIOD, RIPPLE_CYCLES,
                                         HARMONICS) for kind in ("tune", "vctrl"))
    return dict(charge=charge, port=port, node=node), wave, start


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
    aligned, *_ = ripple_run(setup, "aligned", band, vctrl, trim, 0.0, tune)
    step = -aligned["charge"] / static
    step = step if abs(step) >= LEAST_SPACING else np.copysign(LEAST_SPACING, step)
    locked, wave, start = ripple_run(setup, "locked", band, vctrl, trim, step, tune)
    runs = (aligned, locked)
    charges = [run["charge"] for run in runs]
    lag = measure_spur.lock_offset([0.0, step], charges)
    ripple = np.abs(measure_spur.at_zero_charge(charges, [run["port"] for run in runs]))
    filter_ripple = np.abs(measure_spur.at_zero_charge(charges, [run["node"] for run in runs]))
    spurs = [measure_spur.fm_spur_dbc(worst["gain"], amplitude, n, F_REF)
             for n, amplitude in zip(HARMONICS, ripple)]

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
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
        "pin_lag_ps": (pin_offset(setup, wave, start, RIPPLE_CYCLES) - step + lag) * 1e12,
        "lock_run_lag_ps": step * 1e12,
        "lock_run_charge_fc": locked["charge"] * 1e15,
        "lock_run_ripple_1_uv": abs(locked["port"][0]) * 1e6,
        "cpu_s": children.ru_utime + children.ru_stime + time.process_time(),
        "wall_s": time.time() - started,
    })
    figures["candidates"] = len(worst["candidates"])
    for candidate, gain in worst["gains"].items():
        figures[f"gain_band{candidate}_mhz_per_v"] = gain / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sim.exit_on_failure(main, "spur bench failed")
