#!/usr/bin/env python3
"""Type out cells/array.spice and cells/habsram16.spice, the macro's top level, from their
regular structure."""

import os

BITS = 16
ROWS = 16


def bus(name, count, suffix=""):
    return " ".join(f"{name}{index}{suffix}" for index in range(count - 1, -1, -1))


def ascending(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


# ngspice drops the ports of a subcircuit past its 100th (a 101-port array lost its vdd), so the
# bitlines stay inside the array.
def array_nets():
    return (
        f"{ascending('wl', ROWS)} precharge_n sense_enable write_enable {ascending('data', BITS)}"
        f" {ascending('sa_out', BITS)} {ascending('sa_outb', BITS)} vdd vss"
    )


def array():
    ports = array_nets()
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [
        "* array: 16 columns abutted at the cell's pitch (written by cells/make_habsram16.py;",
        "* edit that script)",
        f".subckt array {ports}",
    ]
    lines += [
        f"xcolumn{bit} bl{bit} blb{bit} {wordlines} precharge_n sense_enable write_enable"
        f" data{bit} sa_out{bit} sa_outb{bit} vdd vss column"
        for bit in range(BITS)
    ]
    lines += [".ends array", ""]
    return "\n".join(lines)


def top():
    ports = (
        f"clk cs we addr3 addr2 addr1 addr0 {bus('din', BITS)} {bus('dout', BITS)} vdd vss"
    )
    selects = " ".join(f"select{row}_n" for row in range(ROWS))
    lines = [
        "* habsram16 top level (written by cells/make_habsram16.py; edit that script)",
        f".subckt habsram16 {ports}",
        "",
        "* control, decoder, replica",
        f"xcontrol clk cs we addr3 addr2 addr1 addr0 {bus('din', BITS)} trip dummy_wl wl_enable"
        f" precharge_n write_enable sense_enable sense_enable_n {bus('data', BITS)}"
        " row_addr3 row_addr2 row_addr1 row_addr0 vdd vss control",
        f"xdecoder row_addr3 row_addr2 row_addr1 row_addr0 wl_enable {selects} vdd vss row_decoder",
        "xreplica wl_enable trip dummy_wl vdd vss replica_timer",
        "",
        "* wordline drivers",
    ]
    lines += [f"xdriver{row} select{row}_n wl{row} vdd vss wordline_driver" for row in range(ROWS)]
    lines += [
        "",
        "* array",
        f"xarray {array_nets()} array",
    ]
    lines += [
        "",
        "* output gating and latches",
        "* The sense outputs sit near vdd before sensing and follow a written bitline down to",
        "* about |Vtp| during writes, so each side sets the latch only in a read's sensing window",
        "* and when its own sense output has fallen (set = not sense_enable_n and not sa_outb).",
        "* sense_enable_n comes from control; nor2_2 gives set and reset a faster rising edge.",
        "* dout is driven from latch_n, so a rising dout waits on one gate of the latch, not",
        "* two: from latch through a buf_2 it took 0.545 ns from the sense output at ss_cold.",
        "* latch_n is a nor2_4 because its rise into the output inverter is the slow stage of a",
        "* falling dout: with a nor2_1 it took 0.31 ns at ss_cold on the extracted kit gates.",
    ]
    for bit in range(BITS):
        lines += [
            f"xset{bit} sense_enable_n sa_outb{bit} vss vss vdd vdd set{bit} sky130_fd_sc_hd__nor2_2",
            f"xreset{bit} sense_enable_n sa_out{bit} vss vss vdd vdd reset{bit}"
            " sky130_fd_sc_hd__nor2_2",
            f"xlatch{bit} reset{bit} latch_n{bit} vss vss vdd vdd latch{bit} sky130_fd_sc_hd__nor2_1",
            f"xlatch_n{bit} set{bit} latch{bit} vss vss vdd vdd latch_n{bit} sky130_fd_sc_hd__nor2_4",
            f"xout{bit} latch_n{bit} vss vss vdd vdd dout{bit} sky130_fd_sc_hd__inv_2",
        ]
    lines += [".ends habsram16", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    for name, text in (("array.spice", array()), ("habsram16.spice", top())):
        with open(os.path.join(here, name), "w") as handle:
            handle.write(text)
