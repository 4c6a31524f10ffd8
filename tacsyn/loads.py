"""Loads that the benches hang on the divider path's outputs."""


def clk_out_load(supply="vdd"):
    """clkbuf_8's input, taken as a kit inverter of 15 to 19 fF at 4 GHz, plus 50 fF."""
    return (
        "cclk_out clk_out 0 50f\n"
        "xclk_out_n clk_out_y clk_out 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 "
        "ad=1.45 as=1.45 pd=10.58 ps=10.58\n"
        f"xclk_out_p clk_out_y clk_out {supply} {supply} sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 "
        "ad=1.45 as=2.9 pd=10.58 ps=21.16\n"
    )
