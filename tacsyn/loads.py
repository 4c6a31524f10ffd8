"""Loads and feeds that the benches hang on the divider path and the bias outputs."""

import re

from tacsyn import sim

BIAS_OUTPUTS = ("ib_vco", "ib_cml0", "ib_cml1", "ib_cml2", "ib_cml3", "iunit")

# nmos diodes sized like the receivers of the vco, the cml blocks and the pump
RECEIVERS = {
    "ib_vco": "w=120 l=2 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28",
    "iunit": "w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4",
}
CML_RECEIVER = "w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"


def receiver(output):
    return RECEIVERS.get(output, CML_RECEIVER)


def clk_out_load(supply="vdd"):
    """clkbuf_8's input, taken as a kit inverter of 15 to 19 fF at 4 GHz, plus 50 fF."""
    return (
        "cclk_out clk_out 0 50f\n"
        "xclk_out_n clk_out_y clk_out 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 "
        "ad=1.45 as=1.45 pd=10.58 ps=10.58\n"
        f"xclk_out_p clk_out_y clk_out {supply} {supply} sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 "
        "ad=1.45 as=2.9 pd=10.58 ps=21.16\n"
    )


def bias_feed(nets, supply="vdd"):
    """An enabled tacsyn_bias on its own supply; nets maps outputs to bench nodes.

    Outputs that nets leaves out flow into diodes like their receivers.
    """
    unknown = set(nets) - set(BIAS_OUTPUTS)
    if unknown:
        raise ValueError(f"tacsyn_bias has no output {sorted(unknown)}")
    ports, diodes = [], []
    for output in BIAS_OUTPUTS:
        node = nets.get(output, f"spare_{output}")
        ports.append(node)
        if output not in nets:
            diodes.append(f"xspare_{output} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 "
                          f"{receiver(output)}\n")
    return (f"xbias {supply} {' '.join(ports)} bias_vmid {supply} 0 tacsyn_bias\n"
            + "".join(diodes))


def missing_cells(netlist, names):
    """Subcircuits of names that the cell netlist does not define, from spice/.

    A configuration that judges only some blocks gives its benches only
    those, so a bench adds the stages that load or feed them itself.
    """
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    return "".join(sim.cell_text(name) for name in names if name.lower() not in defined)


def divider_states(vdd, prefix="xdivider.", fb="fb"):
    """.ic line that holds the divider's latches in one state through the operating point.

    The symmetric CML latches and the TSPC stages leave gmin and source
    stepping without a solution at some corners.
    """
    high = [f"{prefix}xcml.m_p", f"{prefix}half_p", f"{prefix}fb_mid"]
    low = [f"{prefix}xcml.m_n", f"{prefix}half_n"]
    zero = [f"{prefix}xt{stage}.q" for stage in range(1, 7)] + [fb]
    values = ([(node, vdd) for node in high] + [(node, vdd - 0.5) for node in low]
              + [(node, 0.0) for node in zero])
    return ".ic " + " ".join(f"v({node})={value:.3f}" for node, value in values) + "\n"
