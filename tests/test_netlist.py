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


def test_kit_cells_takes_only_the_named_cells(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt nand a b y\nm1 y a 0 0 n\n.ends\n.subckt inv a y\nm1 y a 0 0 n\n.ends\n")
    text = netlist.kit_cells({"inv"}, str(library))
    assert ".subckt inv" in text and "nand" not in text


def test_kit_cells_fails_on_a_missing_cell(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt inv a y\nm1 y a 0 0 n\n.ends\n")
    with pytest.raises(netlist.NetError):
        netlist.kit_cells({"nor2"}, str(library))
    with pytest.raises(netlist.NetError):
        netlist.kit_cells({"inv"}, str(tmp_path / "none.spice"))
