import pytest

from habsram import netlist, wire_loads


def column(extra=""):
    lines = [".subckt column bl blb " + " ".join(f"wl{row}" for row in range(16)) + " vdd vss",
             "C0 bl vss 10f", "C1 bl blb 2e-15", "C2 blb vss 3.0f"]
    lines += [f"C{10 + row} wl{row} vss {1 + row / 15:.6f}f" for row in range(16)]
    return "\n".join(lines + [extra, ".ends", ""])


def test_coupling_counts_on_both_nets():
    loads = wire_loads.column_loads(column())
    assert loads["bl_ff"] == pytest.approx(12.0)
    assert loads["blb_ff"] == pytest.approx(5.0)
    assert loads["wordline_ff"] == pytest.approx(1.5)


def test_a_net_with_no_capacitor_fails():
    text = column().replace("C15 wl5 vss", "C15 wl5x vss")
    with pytest.raises(netlist.NetError, match="wl5"):
        wire_loads.column_loads(text)


def test_a_garbled_value_fails():
    with pytest.raises(netlist.NetError, match="not a number"):
        wire_loads.column_loads(column("C99 bl vss lots"))


def test_a_missing_file_fails(tmp_path):
    assert wire_loads.main([str(tmp_path / "none.spice")]) == 1
