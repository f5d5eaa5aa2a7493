import os

import pytest

from habsram import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def schematic():
    parts = ["bitcell_half", "bitcell", "precharge", "sense_amp", "write_driver", "column"]
    return "\n".join(open(os.path.join(ROOT, "cells", f"{part}.spice")).read() for part in parts)


def test_schematic_keeps_the_hierarchy():
    text = schematic()
    assert netlist.resolve(text, "column", "xcell15.q") == "xcell15.q"
    assert netlist.resolve(text, "column", "xcell0.qb") == "xcell0.qb"
    assert netlist.resolve(text, "column", "bl") == "bl"


def test_flat_extraction_joins_the_path():
    text = netlist.read(os.path.join(CASES, "column_flat.spice"))
    assert netlist.resolve(text, "column", "xcell15.q") == "xcell15_q"
    assert netlist.resolve(text, "column", "xcell15.qb") == "xcell15_qb"


def test_missing_net_fails():
    text = netlist.read(os.path.join(CASES, "column_flat.spice"))
    with pytest.raises(netlist.NetError, match="xcell14.q"):
        netlist.resolve(text, "column", "xcell14.q")
    with pytest.raises(netlist.NetError):
        netlist.resolve(schematic(), "column", "xcell16.q")
    with pytest.raises(netlist.NetError):
        netlist.resolve(schematic(), "column", "xcell15.storage")


def test_missing_cell_fails():
    with pytest.raises(netlist.NetError, match="no .subckt column"):
        netlist.resolve(".subckt other a b\nr1 a b 1k\n.ends\n", "column", "a")


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetError, match="no netlist"):
        netlist.read(str(tmp_path / "absent.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text("\n")
    with pytest.raises(netlist.NetError, match="empty"):
        netlist.read(str(empty))


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetError, match="no .ends"):
        netlist.subcircuits(".subckt column bl blb\nr1 bl blb 1k\n")


LISTED = """\
.subckt inv a vgnd vnb vpb vpwr y
X0 y a vgnd vnb sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X1 y a vpwr vpb sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 a y 8.9e-17
.ends
.subckt nand a b vgnd vnb vpb vpwr y
X0 y a n1 vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 b vgnd vnb sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
.ends
"""


def test_listed_kit_cells_with_junction_areas_pass():
    netlist.require_listed(netlist.subcircuits(LISTED), {"inv"}, "listed.spice")


def test_kit_cell_missing_from_the_listed_netlist_fails():
    with pytest.raises(netlist.NetError, match="kit cell nor2 is not in the listed netlist"):
        netlist.require_listed(netlist.subcircuits(LISTED), {"inv", "nor2"}, "listed.spice")


def test_kit_cell_device_without_junction_areas_fails():
    with pytest.raises(netlist.NetError, match="device x0 of kit cell nand has no junction"):
        netlist.require_listed(netlist.subcircuits(LISTED), {"inv", "nand"}, "listed.spice")
