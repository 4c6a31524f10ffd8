import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import filter as filter_bench  # noqa: E402
from tacsyn import measure, measure_pump, sim  # noqa: E402

PERIOD = 8e-9
START = 2e-9
CYCLES = 7
LEAD = 200e-12
TRIM = 32
ALIGN_TOLERANCE = 0.5e-12
ALIGN_TRIES = 4

# waveforms written by the deck, in order
COLUMNS = ("ref_a", "fb_a", "up_a", "upb_a", "dn_a", "dnb_a",
           "ref_b", "fb_b", "up_b", "dn_b", "idd_a")


def case(name, vdd, fb_delay, trim=TRIM, out=None, load=None):
    """One detector driven by the reference and a feedback inverter, loaded by a pump.

    The pump's output is held at out, vdd/2 unless given; with load, a
    dict of the loop's r, c1, c2, r_port and c_port, it drives that network
    instead, which starts at out. i(vout_NAME) is the pump's current either
    way. Its unit current comes from a bias block of its own, as in the
    top, so the pump's current follows the corner as the loop's does.
    """
    width = PERIOD / 2 - 50e-12
    out = vdd / 2 if out is None else out
    pins = " ".join("vdd" if trim >> k & 1 else "0" for k in range(6))
    return f"""
vdd_pfd_{name} vdd_pfd_{name} 0 {vdd}
vref_{name} ref_src_{name} 0 pulse(0 {vdd} {START} 50p 50p {width} {PERIOD})
rref_{name} ref_src_{name} ref_{name} 50
vfb_{name} fb_src_{name} 0 pulse({vdd} 0 {START + fb_delay} 50p 50p {width} {PERIOD})
rfb_{name} fb_src_{name} fb_in_{name} 50
xfb_n_{name} fb_{name} fb_in_{name} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p_{name} fb_{name} fb_in_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_{name} ref_{name} fb_{name} vdd up_{name} upb_{name} dn_{name} dnb_{name} vdd_pfd_{name} 0 tacsyn_pfd
xpump_{name} up_{name} upb_{name} dn_{name} dnb_{name} {pins} 0 0 out_{name} iunit_{name} vdd 0 tacsyn_pump
""" + held_or_loaded(name, out, load) + filter_bench.unit_current(name)


def held_or_loaded(name, out, load):
    """The pump output's source, or its sense into the loop's filter network."""
    if load is None:
        return f"vout_{name} out_{name} 0 {out:.4f}\n"
    node, zero, port = f"net_{name}", f"net_zero_{name}", f"net_port_{name}"
    lines = [f"vout_{name} out_{name} {node} 0",
             f"c2_{name} {node} 0 {load['c2']:.6e}",
             f"r_{name} {node} {zero} {load['r']:.6e}",
             f"c1_{name} {zero} 0 {load['c1']:.6e}"]
    nodes = [node, zero]
    if load["r_port"] > 0:
        lines += [f"rport_{name} {node} {port} {load['r_port']:.6e}",
                  f"cport_{name} {port} 0 {load['c_port']:.6e}"]
        nodes.append(port)
    lines.append(".ic " + " ".join(f"v({n})={out:.4f}" for n in nodes))
    return "\n".join(lines) + "\n"


def deck(setup, skew_in):
    body = f"vdd vdd 0 {setup.vdd}\n"
    body += case("a", setup.vdd, skew_in)
    body += case("b", setup.vdd, skew_in + LEAD)
    stop = START + CYCLES * PERIOD
    probes = " ".join(f"v({name})" for name in COLUMNS[:-1]) + " i(vdd_pfd_a)"
    return (setup.header + setup.cells + body
            + ".options method=trap\n"
            + sim.control(f"tran 1p {stop} 0 2p", f"wrdata waves.txt {probes}")
            + ".end\n")


def simulate(setup):
    """Run until the two detector inputs cross mid-rail together, a few tries at most."""
    skew_in = 0.0
    for _ in range(ALIGN_TRIES):
        sim.run(setup.folder, "pfd", deck(setup, skew_in))
        wave = sim.read_wrdata(setup.folder / "waves.txt", list(COLUMNS))
        half = setup.vdd / 2
        ref = measure.crossings(wave["time"], wave["ref_a"], half, "rise")
        fb = measure.crossings(wave["time"], wave["fb_a"], half, "rise")
        offset = np.mean(measure.phase_errors(ref, fb))
        if abs(offset) < ALIGN_TOLERANCE:
            return wave
        skew_in -= offset
    raise measure.MeasureError(f"inputs still {offset * 1e12:.2f} ps apart")


def figures(setup, wave):
    t = wave["time"]
    half = setup.vdd / 2
    settled = START + 2 * PERIOD

    def whole(name):
        found = measure_pump.pulses(t, wave[name], half)
        found = found[found[:, 0] > settled]
        # one pulse a reference cycle, else a flip-flop has set twice
        if found.shape[0] != CYCLES - 2:
            raise measure.MeasureError(f"{name}: {found.shape[0]} pulses in {CYCLES - 2} cycles")
        return found

    up, dn = whole("up_a"), whole("dn_a")
    overlap = np.mean(measure_pump.overlaps(up, dn))
    skew = np.mean(measure_pump.rise_offsets(up, dn))

    # upb and dnb are the complements, so their low pulses are the high pulses of vdd - v
    upb = measure_pump.pulses(t, setup.vdd - wave["upb_a"], half)
    dnb = measure_pump.pulses(t, setup.vdd - wave["dnb_a"], half)
    complement_skew = max(abs(np.mean(measure_pump.rise_offsets(upb[upb[:, 0] > settled], up))),
                          abs(np.mean(measure_pump.rise_offsets(dnb[dnb[:, 0] > settled], dn))))

    up_lead = whole("up_b")
    ref_b = measure.crossings(t, wave["ref_b"], half, "rise")
    fb_b = measure.crossings(t, wave["fb_b"], half, "rise")
    lead = np.mean(measure.phase_errors(ref_b[ref_b > settled], fb_b))
    lead_width = np.mean(up_lead[:, 1] - up_lead[:, 0])

    cycles = CYCLES - 3
    charge = measure_pump.charge_per_cycle(t, -wave["idd_a"], settled, PERIOD, cycles)
    return {
        "overlap_ps": overlap * 1e12,
        "up_width_ps": np.mean(up[:, 1] - up[:, 0]) * 1e12,
        "dn_width_ps": np.mean(dn[:, 1] - dn[:, 0]) * 1e12,
        "skew_ps": skew * 1e12,
        "complement_skew_ps": complement_skew * 1e12,
        "lead_ps": lead * 1e12,
        "up_lead_ps": lead_width * 1e12,
        "lead_error_ps": (lead_width - lead - overlap) * 1e12,
        "current_ua": charge / PERIOD * 1e6,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    args = parser.parse_args()
    setup = sim.Setup("pfd", args.corner, cells=("tacsyn_bias", "tacsyn_pfd", "tacsyn_pump"))
    for name, value in figures(setup, simulate(setup)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
