import pytest

from habsram import function, sequence

VDD = 1.8
STEP = 50e-12


def synthetic(cycles, access=3e-9, wrong=None, missing=None, write_glitch=None):
    """A waveform table of an ideal macro: dout moves access after each read's edge.

    wrong=(cycle, bit) reads that bit inverted, missing=cycle leaves dout unmoved in that
    read, write_glitch=(cycle, bit) pulses a dout bit during that write.
    """
    stop = sequence.edge_time(len(cycles)) + 1e-9
    count = int(stop / STEP) + 1
    time = [index * STEP for index in range(count)]
    last = sequence.edge_time(len(cycles))
    clk = [VDD if (t - sequence.FIRST_EDGE) % sequence.PERIOD < sequence.PERIOD / 2
           and sequence.FIRST_EDGE <= t < last else 0.0 for t in time]

    # dout level after each cycle, as set by reads only
    level = [0] * sequence.BITS
    events = {bit: [] for bit in range(sequence.BITS)}
    for index, cycle in enumerate(cycles):
        edge = sequence.edge_time(index)
        if cycle.kind == "read" and index != missing:
            for bit in range(sequence.BITS):
                new = (cycle.data >> bit) & 1
                if wrong == (index, bit):
                    new ^= 1
                if new != level[bit]:
                    events[bit].append((edge + access, new))
                    level[bit] = new
        if cycle.kind == "write" and write_glitch and write_glitch[0] == index:
            bit = write_glitch[1]
            events[bit] += [(edge + 2e-9, 1 - level[bit]), (edge + 4e-9, level[bit])]

    table = {"time": time, "v(clk)": clk}
    for bit in range(sequence.BITS):
        values, current, pending = [], 0, sorted(events[bit])
        for t in time:
            while pending and pending[0][0] <= t:
                current = pending.pop(0)[1]
            values.append(current * VDD)
        table[f"v(dout{bit})"] = values
    for row in range(sequence.WORDS):
        values = []
        for t in time:
            index = int((t - sequence.FIRST_EDGE) // sequence.PERIOD)
            inside = 0 <= index < len(cycles) and 1.5e-9 <= (
                t - sequence.edge_time(index)) < 4e-9
            selected = inside and cycles[index].kind != "idle" and cycles[index].address == row
            values.append(VDD if selected else 0.0)
        table[f"v(xdut.wl{row})"] = values
    return table


@pytest.fixture(scope="module")
def cycles():
    return sequence.function_sequence()


def test_sequence_shape(cycles):
    kinds = [cycle.kind for cycle in cycles]
    assert kinds.count("idle") == 2 and len(cycles) == 68
    reads = [cycle for cycle in cycles if cycle.kind == "read"][1:]
    assert len(reads) * sequence.BITS == 512
    # every checkerboard read moves all 16 bits
    previous = 0x5555
    for read in reads:
        assert read.data ^ previous == 0xFFFF
        previous = read.data


def test_clean_macro(cycles):
    figures = function.check_function(synthetic(cycles), VDD, cycles)
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == 512
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.06)
    assert figures["wordline_pulses_min"] == figures["wordline_pulses_max"] == 1
    assert figures["wrong_row_pulses"] == 0


def test_slow_read_sets_access(cycles):
    figures = function.check_function(synthetic(cycles, access=6e-9), VDD, cycles)
    assert figures["access_ns"] == pytest.approx(6.0, abs=0.06)


def test_wrong_bit_counts(cycles):
    table = synthetic(cycles, wrong=(25, 3))
    # the wrong bit, and the next read of that bit, which then has no edge
    assert function.check_function(table, VDD, cycles)["bit_errors"] == 2


def test_missing_read_counts_every_bit(cycles):
    figures = function.check_function(synthetic(cycles, missing=30), VDD, cycles)
    assert figures["bit_errors"] >= 16


def test_dout_moving_during_write_counts(cycles):
    write = next(index for index, cycle in enumerate(cycles) if cycle.kind == "write" and index > 5)
    figures = function.check_function(synthetic(cycles, write_glitch=(write, 7)), VDD, cycles)
    assert figures["bit_errors"] == 1


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(function.CheckError):
        function.read_table(str(tmp_path / "absent.dat"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(clk)\n0 0\n1e-9 1.8 7\n")
    with pytest.raises(function.CheckError):
        function.read_table(str(garbled))


def test_short_table_fails(cycles):
    table = synthetic(cycles[:10])
    with pytest.raises(function.CheckError):
        function.check_function(table, VDD, cycles)
