import os

import pytest

from habsram import function, sequence, startup, stimulus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
STEP = 50e-12


def synthetic(clear=1e-9, extra=None, missing=None):
    """An ideal start-up waveform: active clears at clear, then each access behaves.

    extra=(row, time) adds a wordline pulse there, missing=cycle leaves dout unmoved in that read.
    """
    cycles = sequence.startup_sequence()
    first = sequence.STARTUP_FIRST_EDGE
    last = sequence.edge_time(len(cycles), first)
    time = [index * STEP for index in range(int(last / STEP) + 1)]
    clk = [VDD if first <= t < last and (t - first) % sequence.PERIOD < sequence.PERIOD / 2
           else 0.0 for t in time]
    active = [VDD if STEP <= t < clear else 0.0 for t in time]

    level = [0] * sequence.BITS
    events = {bit: [] for bit in range(sequence.BITS)}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read" or index == missing:
            continue
        for bit in range(sequence.BITS):
            new = (cycle.data >> bit) & 1
            if new != level[bit]:
                events[bit].append((sequence.edge_time(index, first) + 3e-9, new))
                level[bit] = new

    table = {"time": time, "v(clk)": clk, "v(xdut.xcontrol.active)": active}
    for bit in range(sequence.BITS):
        values, current, pending = [], 0, sorted(events[bit])
        for t in time:
            while pending and pending[0][0] <= t:
                current = pending.pop(0)[1]
            values.append(current * VDD)
        table[f"v(dout{bit})"] = values

    def row_level(row, t):
        if extra and extra[0] == row and extra[1] <= t < extra[1] + 1e-9:
            return VDD
        index = int((t - first) // sequence.PERIOD)
        if not 0 <= index < len(cycles) or cycles[index].kind == "idle":
            return 0.0
        inside = 1.5e-9 <= t - sequence.edge_time(index, first) < 4e-9
        return VDD if inside and cycles[index].address == row else 0.0

    for row in range(sequence.WORDS):
        table[f"v(xdut.wl{row})"] = [row_level(row, t) for t in time]
    table["v(xdut.dummy_wl)"] = [0.0 for _ in time]
    return table


def check(table):
    return startup.check_startup(table, VDD, sequence.startup_sequence())


def test_clean_start():
    figures = check(synthetic())
    assert figures["clear_ns"] == pytest.approx(1.0, abs=0.06)
    assert figures["extra_wordline_pulses"] == 0
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == 96


def test_pulse_after_clear_counts():
    assert check(synthetic(extra=(3, 5e-9)))["extra_wordline_pulses"] == 1


def test_missing_read_counts_every_bit():
    assert check(synthetic(missing=6))["bit_errors"] == 16


def test_flop_that_never_clears_fails():
    with pytest.raises(function.CheckError):
        check(synthetic(clear=1.0))


def test_clear_after_first_edge_fails():
    with pytest.raises(function.CheckError):
        check(synthetic(clear=12e-9))


def test_stimulus_is_current(tmp_path):
    out = tmp_path / "startup.sp"
    assert stimulus.main(["startup", str(out)]) == 0
    with open(os.path.join(ROOT, "benches", "macro_startup_stimulus.sp")) as handle:
        assert handle.read() == out.read_text(), "benches/macro_startup_stimulus.sp is stale"


def test_reads_that_never_move_still_count():
    # the read of word 10 is lost, so dout already holds 0xAAAA when it is read again
    figures = check(synthetic(missing=4))
    assert figures["bit_errors"] == 32
    assert "access_ns" not in figures


# written tables

CASES = os.path.join(ROOT, "tests", "cases")


def run_main(tmp_path, monkeypatch, case=None, vdd="1.8"):
    if case is not None:
        with open(os.path.join(CASES, case)) as source:
            (tmp_path / startup.DATA).write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return startup.main([])


def test_clear_read_from_a_macro_table():
    # the first 25 ns of macro_startup at tt on the extracted column
    table = function.read_table(os.path.join(CASES, "startup_first_25ns.dat"))
    assert startup.clear_time(table, VDD) == pytest.approx(0.9646e-9, abs=1e-12)
    assert startup.extra_pulses(table, VDD, startup.clear_time(table, VDD), 25e-9) == 0


def test_table_that_stops_early_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "startup_first_25ns.dat") == 1
    assert "rising clk edges" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "startup_garbled.dat") == 1


def test_missing_table_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "startup_first_25ns.dat", vdd=None) == 1


def test_whole_run_prints_every_figure(tmp_path, monkeypatch, capsys):
    table = synthetic()
    names = [name for name in table if name != "time"]
    lines = [" ".join(["time"] + names)]
    for index, at in enumerate(table["time"]):
        lines.append(" ".join([f"{at:.6e}"] + [f"{table[name][index]:.4g}" for name in names]))
    (tmp_path / startup.DATA).write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, monkeypatch) == 0
    printed = capsys.readouterr().out
    for name in ("clear_ns", "extra_wordline_pulses", "access_ns", "bit_errors"):
        assert f"{name} = " in printed
    assert "bit_errors = 0" in printed
