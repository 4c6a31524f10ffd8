import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tacsyn import measure, sim
from tacsyn.measure_filter import entry_time, fit_filter, settled_value

# vctrl also sees the vco varactor port (about 0.6 pF from the vco bench) and
# the pump output (about 0.1 pF)
VCTRL_LOAD_PF = 0.7

CML_LOAD = "sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74"
UNIT_LOAD = "sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4"

PROBE_UA = 10
LEAK_OFFSET = 0.4

# transient plan in us: both holds, vctrl released, force up, force down
HOLD_CTRL_OFF = 1.0
FORCE_UP = (1.5, 4.5)
FORCE_DN = (5.0, 8.0)
STOP = 8.0
WINDOW = 0.25
SETTLED_V = 0.2e-3
SETTLE_BAND_V = 1e-3


def pump_exists():
    return (sim.SPICE / "tacsyn_pump.spice").exists()


def bias(tag, iunit_sense=True):
    """A bias block whose cml outputs sink into diodes like their receivers."""
    lines = [f"xbias{tag} vdd ib_vco{tag} ib_cml0{tag} ib_cml1{tag} ib_cml2{tag} ib_cml3{tag} "
             f"iunit{tag} vmid{tag} vdd 0 tacsyn_bias"]
    for pin in ("ib_vco", "ib_cml0", "ib_cml1", "ib_cml2", "ib_cml3"):
        lines.append(f"xdiode_{pin}{tag} {pin}{tag} {pin}{tag} 0 0 {CML_LOAD}")
    if iunit_sense:
        lines.append(f"vsense_iunit{tag} iunit{tag} diode_iunit{tag} 0")
        lines.append(f"xdiode_iunit{tag} diode_iunit{tag} diode_iunit{tag} 0 0 {UNIT_LOAD}")
    return "\n".join(lines) + "\n"


def unit_current(name):
    """A pump's unit current on iunit_NAME, from a bias block of its own, as in the top."""
    return (bias(f"_bias_{name}", iunit_sense=False)
            + f"vsense_unit_{name} iunit_bias_{name} iunit_{name} 0\n")


def small_signal(setup):
    """Admittance at vctrl with both holds open, with and without the stated load."""
    mid = setup.vdd / 2
    body = (
        f"vdd vdd 0 {setup.vdd}\n"
        + bias("")
        + "rhold open 0 1k\n"
        "xfilter vctrl vmid open open vdd 0 tacsyn_filter\n"
        f"cload vctrl 0 {VCTRL_LOAD_PF}p\n"
        f"vdrive vctrl 0 dc {mid} ac 1\n"
        "xown own vmid open open vdd 0 tacsyn_filter\n"
        f"vown own 0 dc {mid} ac 1\n"
    )
    steps = [
        "ac dec 20 10k 100meg",
        "let loaded_re = real(-i(vdrive))",
        "let loaded_im = imag(-i(vdrive))",
        "let own_re = real(-i(vown))",
        "let own_im = imag(-i(vown))",
        "wrdata admittance.txt loaded_re loaded_im own_re own_im",
    ]
    deck = setup.header + setup.cells + body + sim.control(*steps) + ".end\n"
    sim.run(setup.folder, "small_signal", deck)
    data = sim.read_wrdata(setup.folder / "admittance.txt",
                           ["loaded_re", "loaded_im", "own_re", "own_im"])
    freq = data["time"]
    loaded = fit_filter(freq, data["loaded_re"] + 1j * data["loaded_im"])
    own = fit_filter(freq, data["own_re"] + 1j * data["own_im"])
    return loaded, own


def hold_resistance(setup):
    """Slopes of a current probe through each hold, one bias block per probe."""
    body = (
        f"vdd vdd 0 {setup.vdd}\n"
        + bias("_ctrl") + bias("_c1")
        + "rclosed closed vdd 1k\n"
        "ropen open 0 1k\n"
        "xfilter_ctrl vctrl_ctrl vmid_ctrl closed open vdd 0 tacsyn_filter\n"
        "xfilter_c1 vctrl_c1 vmid_c1 open closed vdd 0 tacsyn_filter\n"
        "iprobe_ctrl 0 vctrl_ctrl dc 0\n"
        "iprobe_c1 0 vctrl_c1 dc 0\n"
        # both holds open with vctrl near each end of the control window
        "xfilter_high high vmid_ctrl open open vdd 0 tacsyn_filter\n"
        f"vleak_high high 0 {setup.vdd / 2 + LEAK_OFFSET}\n"
        "xfilter_low low vmid_ctrl open open vdd 0 tacsyn_filter\n"
        f"vleak_low low 0 {setup.vdd / 2 - LEAK_OFFSET}\n"
    )
    steps = [
        f"dc iprobe_ctrl -{PROBE_UA}u {PROBE_UA}u {PROBE_UA}u "
        f"iprobe_c1 -{PROBE_UA}u {PROBE_UA}u {2 * PROBE_UA}u",
        "let across_ctrl = v(vctrl_ctrl) - v(vmid_ctrl)",
        "let across_c1 = v(xfilter_c1.zero) - v(vmid_c1)",
        "let path_c1 = v(xfilter_c1.zero)",
        "wrdata holds.txt across_ctrl across_c1 path_c1",
        "op",
        "let leak_high = -i(vleak_high)",
        "let leak_low = -i(vleak_low)",
        "print leak_high leak_low",
    ]
    deck = setup.header + setup.cells + body + sim.control(*steps) + ".end\n"
    log = sim.run(setup.folder, "holds", deck)
    found = sim.measures(log)
    if "leak_high" not in found or "leak_low" not in found:
        raise measure.MeasureError("hold leakage missing from the log")
    leak = measure.worst_abs([found["leak_high"], found["leak_low"]])
    table = sim.read_wrdata(setup.folder / "holds.txt", ["across_ctrl", "across_c1", "path_c1"])
    data = np.column_stack([table["time"], table["across_ctrl"], table["across_c1"],
                            table["path_c1"]])
    # the outer sweep is iprobe_c1 (two values), the inner iprobe_ctrl (three)
    if data.shape != (6, 4):
        raise measure.MeasureError(f"holds.txt: unexpected shape {data.shape}")
    probe = 2 * PROBE_UA * 1e-6
    r_ctrl = (data[2, 1] - data[0, 1]) / probe
    r_c1 = (data[3, 2] - data[0, 2]) / probe
    r_path = (data[3, 3] - data[0, 3]) / probe
    return r_ctrl, r_c1, r_path, leak


def pulse(node, start, stop, vdd):
    return (f"v{node} {node}_drive 0 pwl(0 0 {start}u 0 {start + 0.001}u {vdd} "
            f"{stop}u {vdd} {stop + 0.001}u 0)\n"
            f"r{node} {node}_drive {node} 1k\n")


def swing(setup, real_pump):
    vdd = setup.vdd
    body = (
        f"vdd vdd 0 {vdd}\n"
        + f"vhold_ctrl hold_ctrl_drive 0 pwl(0 {vdd} {HOLD_CTRL_OFF}u {vdd} "
        f"{HOLD_CTRL_OFF + 0.001}u 0)\nrhold_ctrl hold_ctrl_drive hold_ctrl 1k\n"
        + f"vhold_c1 hold_c1_drive 0 {vdd}\nrhold_c1 hold_c1_drive hold_c1 1k\n"
        + pulse("force_up", *FORCE_UP, vdd)
        + pulse("force_dn", *FORCE_DN, vdd)
        + "xfilter vctrl vmid hold_ctrl hold_c1 vdd 0 tacsyn_filter\n"
    )
    if real_pump:
        body += (
            bias("", iunit_sense=False)
            + "vsense_iunit iunit iunit_pump 0\n"
            "xpump low high low high low low low low low high force_up force_dn "
            "vctrl iunit_pump vdd 0 tacsyn_pump\n"
            "rlow low 0 1k\nrhigh high vdd 1k\n"
            f"cload vctrl 0 {VCTRL_LOAD_PF}p\n"
        )
    else:
        # four pump units are the iunit pin current, steered by an ideal bench source
        body += (
            bias("")
            + "cforce_up force_up 0 5f\ncforce_dn force_dn 0 5f\n"
            f"bforce 0 vctrl i = i(vsense_iunit)*(v(force_up) - v(force_dn))/{vdd}\n"
            f"cload vctrl 0 {VCTRL_LOAD_PF}p\n"
        )
    steps = [
        f"tran 1n {STOP}u",
        "wrdata swing.txt v(vctrl) v(vmid) i(vsense_iunit)",
    ]
    deck = (setup.header + setup.cells + body + ".options method=trap maxstep=1n\n"
            + sim.control(*steps) + ".end\n")
    sim.run(setup.folder, "swing", deck)
    wave = sim.read_wrdata(setup.folder / "swing.txt", ["vctrl", "vmid", "iunit"])
    t = wave["time"]

    def settled(name, end, tolerance):
        end *= 1e-6
        try:
            return settled_value(t, wave[name], end - WINDOW * 1e-6, end, tolerance)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name} before {end * 1e6:.2f} us: {error}") from None

    vmid = settled("vmid", HOLD_CTRL_OFF - 0.05, SETTLED_V)
    iunit = settled("iunit", HOLD_CTRL_OFF - 0.05, 0.01e-6)
    v_up = settled("vctrl", FORCE_UP[1] - 0.05, SETTLED_V)
    v_dn = settled("vctrl", FORCE_DN[1] - 0.05, SETTLED_V)
    settle = max(
        entry_time(t, wave["vctrl"], final - SETTLE_BAND_V, final + SETTLE_BAND_V,
                   start * 1e-6, (stop - 0.05) * 1e-6)
        for final, (start, stop) in ((v_up, FORCE_UP), (v_dn, FORCE_DN)))
    return vmid, iunit, v_up, v_dn, settle


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--force", default="pump", choices=("pump", "bench"),
                        help="force through the pump cell, or through a bench source "
                        "that copies the iunit pin current")
    args = parser.parse_args()
    real_pump = args.force == "pump" and pump_exists()
    cells = ("tacsyn_bias", "tacsyn_filter") + (("tacsyn_pump",) if real_pump else ())
    setup = sim.Setup("filter", args.corner, cells=cells)

    (resistance, c1, c2), (_, _, c2_own) = small_signal(setup)
    r_ctrl, r_c1, r_path, leak = hold_resistance(setup)
    vmid, iunit, v_up, v_dn, settle = swing(setup, real_pump)
    scale = iunit * resistance

    figures = {
        "R_kohm": resistance / 1e3,
        "C1_pf": c1 * 1e12,
        "C2_pf": c2 * 1e12,
        "c2_block_pf": c2_own * 1e12,
        "vmid_v": vmid,
        "r_hold_ctrl_ohm": r_ctrl,
        "r_hold_c1_ohm": r_c1,
        "r_c1_path_ohm": r_path,
        "hold_leak_na": leak * 1e9,
        "iunit_pin_ua": iunit * 1e6,
        "swing_up_v": v_up - vmid,
        "swing_dn_v": vmid - v_dn,
        "swing_ratio_up": (v_up - vmid) / scale,
        "swing_ratio_dn": (vmid - v_dn) / scale,
        "swing_settle_ns": settle * 1e9,
    }
    source = "tacsyn_pump force cells" if real_pump else "bench source copying iunit"
    print(f"forced through the {source}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
