import pytest

from habsram import function, sequence, stimulus

VDD = 1.8
STEP = 50e-12


def ramps(time, changes):
    """Samples of a pin that takes each (time, level) change over one EDGE ramp."""
    values, level, following = [], changes[0][1], changes[1:]
    for t in time:
        while following and t >= following[0][0] + stimulus.EDGE:
            level = following.pop(0)[1]
        if following and t > following[0][0]:
            start, new = following[0]
            values.append((level + (new - level) * (t - start) / stimulus.EDGE) * VDD)
        else:
            values.append(level * VDD)
    return values


def synthetic(cycles, access=3e-9, slow=None, wrong=None, missing=None, write_glitch=None,
              stray_write=None, extra_pulse=None):
    """A waveform table of an ideal macro that stores what it is given.

    slow={cycle: access} sets that read's access, wrong=(cycle, bit) reads that bit inverted,
    missing=cycle leaves dout unmoved in that read, write_glitch=(cycle, bit) pulses a dout
    bit in that cycle, stray_write=cycle makes that idle or deselected cycle write the word its
    inputs form outside the window, extra_pulse=(cycle, row) adds a wordline pulse there.
    """
    slow = slow or {}
    stop = sequence.edge_time(len(cycles)) + 1e-9
    count = int(stop / STEP) + 1
    time = [index * STEP for index in range(count)]
    clk = ramps(time, stimulus.clock_changes(len(cycles)))

    memory = {}
    level = [0] * sequence.BITS
    events = {bit: [] for bit in range(sequence.BITS)}
    pulses = []
    for index, cycle in enumerate(cycles):
        edge = sequence.edge_time(index)
        if cycle.kind == "write" or index == stray_write:
            memory[cycle.address] = cycle.data
            pulses.append((index, cycle.address))
        if cycle.kind == "read":
            pulses.append((index, cycle.address))
        if extra_pulse and extra_pulse[0] == index:
            pulses.append(extra_pulse)
        if cycle.kind == "read" and index != missing:
            word = memory.get(cycle.address, 0)
            for bit in range(sequence.BITS):
                new = (word >> bit) & 1
                if wrong == (index, bit):
                    new ^= 1
                if new != level[bit]:
                    events[bit].append((edge + slow.get(index, access), new))
                    level[bit] = new
        if write_glitch and write_glitch[0] == index:
            bit = write_glitch[1]
            events[bit] += [(edge + 2e-9, 1 - level[bit]), (edge + 4e-9, level[bit])]

    table = {"time": time, "v(clk)": clk}
    # input pins as the window stimulus places them, with ideal drivers
    for name, changes in stimulus.window_changes(cycles).items():
        table[f"v({name})"] = ramps(time, changes)
    for bit in range(sequence.BITS):
        values, current, pending = [], 0, sorted(events[bit])
        for t in time:
            while pending and pending[0][0] <= t:
                current = pending.pop(0)[1]
            values.append(current * VDD)
        table[f"v(dout{bit})"] = values

    # wordline pulses from 1.5 to 4 ns after their edge, a later pulse of a cycle after the first
    rows = {row: [0.0] * count for row in range(sequence.WORDS)}
    for number, (index, row) in enumerate(pulses):
        repeat = sum(1 for other in pulses[:number] if other[0] == index)
        start = sequence.edge_time(index) + 1.5e-9 + 3e-9 * repeat
        for sample, t in enumerate(time):
            if start <= t < start + 2.5e-9:
                rows[row][sample] = VDD
    for row, values in rows.items():
        table[f"v(xdut.wl{row})"] = values
    return table


@pytest.fixture(scope="module")
def cycles():
    return sequence.function_sequence()


def index_of(cycles, kind, address, after=0):
    return next(index for index, cycle in enumerate(cycles)
                if index >= after and cycle.kind == kind and cycle.address == address)


def test_sequence_shape(cycles):
    kinds = [cycle.kind for cycle in cycles]
    assert len(cycles) == 76
    assert kinds[:2] == ["idle", "idle"] and kinds.count("idle") == 2
    assert kinds.count("deselect") == 2
    reads = [cycle for cycle in cycles if cycle.kind == "read"][1:]
    assert len(reads) * sequence.BITS == 576

    # the checkerboard reads move all 16 bits, every later read at least 8
    previous = 0x5555
    for number, read in enumerate(reads):
        moved = bin(read.data ^ previous).count("1")
        assert moved == 16 if number < 32 else moved >= 8
        previous = read.data
    assert {read.data for read in reads[32:]} >= {0x0000, 0xFFFF}


def test_reads_expect_what_was_written(cycles):
    memory = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            assert memory[cycle.address] == cycle.data, index


def test_deselected_writes_are_read_back(cycles):
    # a stray write of a deselected cycle must change its word in every bit before a read
    # checks it
    for index, cycle in enumerate(cycles):
        if cycle.kind != "deselect":
            continue
        held = next(other.data for other in reversed(cycles[:index])
                    if other.kind == "write" and other.address == cycle.address)
        assert cycle.data ^ held == 0xFFFF
        later = [other for other in cycles[index + 1:] if other.address == cycle.address
                 and other.kind in ("write", "read")]
        assert later[0].kind == "read" and later[0].data == held


def level_at(changes, at):
    """A pin's level at a time, taking a change as done once its edge has ended."""
    level = changes[0][1]
    for time, new in changes[1:]:
        if time + stimulus.EDGE <= at:
            level = new
    return level


def test_window_stimulus(cycles):
    changes = stimulus.window_changes(cycles)
    setup = sequence.WINDOW_SETUP - sequence.WINDOW_GUARD
    hold = sequence.WINDOW_HOLD - sequence.WINDOW_GUARD
    margin = stimulus.EDGE / 2 + 1e-12
    for index, cycle in enumerate(cycles):
        edge = sequence.edge_time(index)
        sampled = stimulus.window_levels(cycle)
        following = stimulus.window_levels(cycles[index + 1]) if index + 1 < len(cycles) else None
        for name, pin in changes.items():
            # inside the window at the sampled level, outside at the opposite one
            assert level_at(pin, edge - setup + margin) == sampled[name]
            assert level_at(pin, edge + hold - margin) == sampled[name]
            assert level_at(pin, edge - setup - margin) == 1 - sampled[name]
            assert level_at(pin, edge + hold + margin) == 1 - sampled[name]
            assert level_at(pin, edge + sequence.PERIOD / 2 - margin) == 1 - sampled[name]
            if following:
                assert level_at(pin, edge + sequence.PERIOD / 2 + margin) == 1 - following[name]

        # outside the window, idle and deselected cycles form their write
        if cycle.kind in ("idle", "deselect"):
            outside = {name: 1 - value for name, value in sampled.items()}
            assert outside["cs"] == outside["we"] == 1 and sampled["cs"] == 0
            assert sum(outside[f"addr{bit}"] << bit for bit in range(4)) == cycle.address
            assert sum(outside[f"din{bit}"] << bit for bit in range(16)) == cycle.data


def test_window_stimulus_leaves_other_benches(tmp_path):
    out = tmp_path / "power.sp"
    assert stimulus.main(["power", str(out)]) == 0
    assert "valid only" not in out.read_text()


@pytest.fixture(scope="module")
def clean(cycles):
    return synthetic(cycles)


def test_clean_macro(cycles, clean):
    figures = function.check_function(clean, VDD, cycles)
    assert figures["bit_errors"] == figures["window_bit_errors"] == 0
    assert figures["bits_checked"] == 576
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.06)
    assert figures["wordline_pulses_min"] == figures["wordline_pulses_max"] == 1
    assert figures["wrong_row_pulses"] == figures["window_wrong_row_pulses"] == 0
    assert figures["idle_wordline_pulses"] == 0


def test_worst_access_in_either_order(cycles):
    early, late = 30, index_of(cycles, "read", 11, after=68)
    for first, second in ((4e-9, 6e-9), (6e-9, 4e-9)):
        table = synthetic(cycles, slow={early: first, late: second})
        assert function.check_function(table, VDD, cycles)["access_ns"] == pytest.approx(
            6.0, abs=0.06)


def test_worst_pulse_count_in_either_order(cycles):
    for cycle in (10, 70):
        table = synthetic(cycles, extra_pulse=(cycle, cycles[cycle].address))
        figures = function.check_function(table, VDD, cycles)
        assert figures["wordline_pulses_max"] == 2 and figures["wordline_pulses_min"] == 1


def test_wrong_bit_counts(cycles):
    table = synthetic(cycles, wrong=(25, 3))
    # the wrong bit, and the next read of that bit, which then has no edge
    assert function.check_function(table, VDD, cycles)["bit_errors"] == 2


def test_missing_read_counts_every_bit(cycles):
    figures = function.check_function(synthetic(cycles, missing=30), VDD, cycles)
    assert figures["bit_errors"] >= 16


def test_missing_read_of_a_solid_word_counts(cycles):
    # 0x0000 after 0x5555 moves 8 bits, and the next read of 0xFFFF then moves only 8
    zero = index_of(cycles, "read", 4, after=68)
    assert cycles[zero].data == 0x0000
    figures = function.check_function(synthetic(cycles, missing=zero), VDD, cycles)
    assert figures["bit_errors"] == 16

    last = len(cycles) - 1
    figures = function.check_function(synthetic(cycles, missing=last), VDD, cycles)
    assert figures["bit_errors"] == 16


def test_extra_move_at_a_solid_word_counts(cycles):
    # a bit that already holds its level must not move in the read
    zero = index_of(cycles, "read", 4, after=68)
    table = synthetic(cycles, write_glitch=(zero, 1))
    assert function.check_function(table, VDD, cycles)["bit_errors"] == 1


def test_deselected_write_shows_at_the_later_read(cycles):
    for target in (6, 9):
        deselect = index_of(cycles, "deselect", target)
        figures = function.check_function(synthetic(cycles, stray_write=deselect), VDD, cycles)
        assert figures["bit_errors"] >= 16
        assert figures["window_bit_errors"] == figures["bit_errors"]
        assert figures["window_wrong_row_pulses"] == 1
        assert figures["wrong_row_pulses"] == 0 and figures["idle_wordline_pulses"] == 0


def test_idle_pulse_is_not_a_window_pulse(cycles):
    figures = function.check_function(synthetic(cycles, stray_write=0), VDD, cycles)
    assert figures["idle_wordline_pulses"] == 1
    assert figures["window_wrong_row_pulses"] == 0 and figures["bit_errors"] == 0


def test_wrong_row_counts_in_both_figures(cycles):
    figures = function.check_function(synthetic(cycles, extra_pulse=(40, 3)), VDD, cycles)
    assert figures["wrong_row_pulses"] == figures["window_wrong_row_pulses"] == 1


def test_dout_moving_during_write_counts(cycles):
    write = next(index for index, cycle in enumerate(cycles) if cycle.kind == "write" and index > 5)
    figures = function.check_function(synthetic(cycles, write_glitch=(write, 7)), VDD, cycles)
    assert figures["bit_errors"] == 1


def test_dout_moving_in_a_deselected_cycle_counts(cycles):
    deselect = index_of(cycles, "deselect", 6)
    figures = function.check_function(synthetic(cycles, write_glitch=(deselect, 2)), VDD, cycles)
    assert figures["bit_errors"] == 1


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(function.CheckError):
        function.read_table(str(tmp_path / "absent.dat"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(clk)\n0 0\n1e-9 1.8 7\n")
    with pytest.raises(function.CheckError):
        function.read_table(str(garbled))
    unparsed = tmp_path / "unparsed.dat"
    unparsed.write_text("time v(clk)\n0 0\n1e-9 high\n")
    with pytest.raises(function.CheckError):
        function.read_table(str(unparsed))


def test_short_table_fails(cycles):
    table = synthetic(cycles[:10])
    with pytest.raises(function.CheckError):
        function.check_function(table, VDD, cycles)


def test_missing_wordline_column_fails(cycles):
    table = synthetic(cycles)
    del table["v(xdut.wl9)"]
    with pytest.raises(function.CheckError):
        function.check_function(table, VDD, cycles)


def test_pin_window_is_measured(cycles, clean):
    figures = function.check_function(clean, VDD, cycles)
    setup = (sequence.WINDOW_SETUP - sequence.WINDOW_GUARD) * 1e9
    hold = (sequence.WINDOW_HOLD - sequence.WINDOW_GUARD) * 1e9
    assert figures["window_pin_setup_ns"] == pytest.approx(setup, abs=0.002)
    assert figures["window_pin_hold_ns"] == pytest.approx(hold, abs=0.002)
    assert figures["window_pin_setup_ns"] < 0.2 and figures["window_pin_hold_ns"] < 0.5


def shifted(table, name, start, stop, shift):
    """A copy of table whose pin name is moved by shift (s) between start and stop."""
    time, values = table["time"], function.column(table, name)
    moved = [function.value_at(time, values, t - shift) if start <= t < stop else value
             for t, value in zip(time, values)]
    return dict(table, **{f"v({name})": moved})


def test_early_or_late_pin_widens_the_window(cycles, clean):
    edge = sequence.edge_time(30)
    # din3 arrives 0.1 ns early at one edge, or leaves 0.1 ns late
    early = shifted(clean, "din3", edge - 1e-9, edge, -0.1e-9)
    setup = (sequence.WINDOW_SETUP - sequence.WINDOW_GUARD + 0.1e-9) * 1e9
    assert function.check_function(early, VDD, cycles)["window_pin_setup_ns"] == pytest.approx(
        setup, abs=0.003)
    late = shifted(clean, "we", edge, edge + 1e-9, 0.1e-9)
    hold = (sequence.WINDOW_HOLD - sequence.WINDOW_GUARD + 0.1e-9) * 1e9
    assert function.check_function(late, VDD, cycles)["window_pin_hold_ns"] == pytest.approx(
        hold, abs=0.003)


def test_pin_that_never_leaves_fails(cycles, clean):
    edge = sequence.edge_time(40)
    table = dict(clean)
    time, values = table["time"], function.column(table, "addr2")
    level = function.value_at(time, values, edge)
    table["v(addr2)"] = [level if edge - 9.5e-9 <= t < edge + 9.5e-9 else value
                         for t, value in zip(time, values)]
    with pytest.raises(function.CheckError):
        function.check_function(table, VDD, cycles)


def test_missing_pin_column_fails(cycles, clean):
    table = dict(clean)
    del table["v(cs)"]
    with pytest.raises(function.CheckError):
        function.check_function(table, VDD, cycles)


def test_window_program(cycles):
    short = sequence.window_sequence()
    kinds = [cycle.kind for cycle in short]
    assert kinds[:2] == ["idle", "idle"] and kinds.count("deselect") == 1
    memory = {}
    previous = None
    for index, cycle in enumerate(short):
        if cycle.kind == "write":
            # each pattern goes over its complement
            if cycle.address in memory:
                assert memory[cycle.address] ^ cycle.data == 0xFFFF
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            assert memory[cycle.address] == cycle.data
            if previous is not None:
                assert previous ^ cycle.data == 0xFFFF
            previous = cycle.data
        elif cycle.kind == "deselect":
            later = next(other for other in short[index + 1:] if other.kind == "read")
            assert later.address == cycle.address and later.data ^ cycle.data == 0xFFFF
    assert {cycle.address for cycle in short if cycle.kind == "write"} == {0, 15}
    assert {cycle.data for cycle in short if cycle.kind == "write"} == {0xAAAA, 0x5555}


def test_window_program_checks_clean_and_stray_write():
    short = sequence.window_sequence()
    figures = function.check_function(synthetic(short), VDD, short)
    assert figures["window_bit_errors"] == figures["window_wrong_row_pulses"] == 0
    deselect = next(index for index, cycle in enumerate(short) if cycle.kind == "deselect")
    figures = function.check_function(synthetic(short, stray_write=deselect), VDD, short)
    assert figures["window_bit_errors"] == 16 and figures["window_wrong_row_pulses"] == 1


def test_window_sources_move_with_their_drivers():
    text = stimulus.netlist(sequence.window_sequence(), window=True)
    lines = text.splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[0].startswith("tran ") and control[-1] == "reset"
    for edge in ("rise", "fall"):
        for name in stimulus.INPUTS:
            assert any(line.startswith(f"meas tran {name}_{edge}_delay trig v({name}_source)")
                       and f"targ v({name}) " in line and f" {edge}=1 " in line
                       for line in control)
        # an entry moves with the fastest driver of its edge, an exit with the slowest
        assert f"let entry_{edge}_skew = clk_driver_delay - vecmin({edge}_delays)" in control
        assert f"let exit_{edge}_skew = clk_driver_delay - vecmax({edge}_delays)" in control
    for name in stimulus.INPUTS:
        source = next(line for line in lines if line.startswith(f"v{name}_source "))
        assert "+entry_" in source and "+exit_" in source
    clock = next(line for line in lines if line.startswith("vclk_source "))
    assert "skew" not in clock


def test_window_skews_follow_the_transition():
    skew = stimulus.window_skew(sequence.FIRST_EDGE)
    edge = sequence.edge_time(3)
    assert skew(edge - 0.25e-9, True) == "entry_rise_skew"
    assert skew(edge - 0.25e-9, False) == "entry_fall_skew"
    assert skew(edge + 0.45e-9, True) == "exit_rise_skew"
    assert skew(edge + 0.45e-9, False) == "exit_fall_skew"
    # the move at the falling clk edge stays put
    assert skew(edge + sequence.PERIOD / 2 - 0.05e-9, True) is None
    points = stimulus.waveform([(0.0, 0), (edge - 0.25e-9, 1), (edge + 0.45e-9, 0)], skew).split()
    assert points[2] == f"{{{(edge - 0.25e-9) * 1e9:.4f}n+entry_rise_skew}}"
    assert points[4] == f"{{{(edge - 0.15e-9) * 1e9:.4f}n+entry_rise_skew}}"
    assert points[6] == f"{{{(edge + 0.45e-9) * 1e9:.4f}n+exit_fall_skew}}"
