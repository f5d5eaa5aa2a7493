import bisect
import os
import random

import pytest

from habsram import function, netlist, setup_hold
from habsram.setup_hold import ALL_SEARCHES, BY_NAME, BenchError, SearchError, search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
STEP = 0.5e-9
NETS = {row: (f"xcell{row}_q", f"xcell{row}_qb") for row in range(setup_hold.WORDS)}


class FakeMacro:
    """Passes a trial when its offset reaches the search's threshold, in ps."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.calls = []

    def __call__(self, trials):
        self.calls.append(dict(trials))
        return {item: offset >= self.thresholds[item.name] for item, offset in trials.items()}


def thresholds(value):
    return {item.name: value for item in ALL_SEARCHES}


resolution = setup_hold.resolution


# search


def test_finds_each_threshold_to_resolution_in_fixed_rounds():
    limits = thresholds(0)
    limits.update({"setup_addr_rise": 97, "hold_din_fall": -57, "hold_cs_rise": 355})
    macro = FakeMacro(limits)
    found = search(macro)
    for item in ALL_SEARCHES:
        assert limits[item.name] <= found[item] < limits[item.name] + resolution(item.kind)
    assert len(macro.calls) == setup_hold.ROUNDS
    assert all(len(call) == len(ALL_SEARCHES) for call in macro.calls)


def test_threshold_above_the_bracket_fails():
    limits = thresholds(0)
    limits["setup_we_fall"] = setup_hold.BRACKETS["setup"][1] + 1
    with pytest.raises(SearchError, match="setup_we_fall"):
        search(FakeMacro(limits))


def test_threshold_below_the_bracket_fails():
    limits = thresholds(0)
    limits["hold_addr_fall"] = setup_hold.BRACKETS["hold"][0]
    with pytest.raises(SearchError, match="hold_addr_fall"):
        search(FakeMacro(limits))


def test_a_failed_run_is_never_read_as_a_result():
    def broken(trials):
        raise BenchError("ngspice stopped")

    with pytest.raises(BenchError):
        search(broken)


def test_a_missing_result_fails():
    def partial(trials):
        return {item: True for item in list(trials)[1:]}

    with pytest.raises(SearchError, match="no result"):
        search(partial)


def test_worst_of_unequal_figures_in_both_orders():
    found = {item: 0 for item in ALL_SEARCHES}
    for first, second in (("setup_cs_rise", "setup_din_fall"), ("setup_din_fall", "setup_cs_rise")):
        measured = {(item, 0): 100.0 for item in ALL_SEARCHES}
        measured[(BY_NAME[first], 0)] = 310.0
        measured[(BY_NAME[second], 0)] = -40.0
        values = setup_hold.figures(measured, found, "setup")
        assert values["setup_ns"] == pytest.approx(0.31)
        assert "hold_ns" not in values
        assert values[f"{second}_ns"] == pytest.approx(-0.04)
        assert values["resolution_ns"] == pytest.approx(0.12)
        values = setup_hold.figures(measured, found, "hold")
        assert values["hold_ns"] == pytest.approx(0.1)
        assert not any(name.startswith("setup") for name in values)


def test_each_bench_searches_only_its_own_kind():
    for kind in setup_hold.KINDS:
        assert {item.kind for item in setup_hold.searches_of(kind)} == {kind}
        assert len(setup_hold.searches_of(kind)) == 8
    with pytest.raises(BenchError):
        setup_hold.searches_of("nokind")
    assert setup_hold.main(["both"]) == 2
    assert setup_hold.main([]) == 2


def test_brackets_leave_room_at_both_ends():
    for kind in setup_hold.KINDS:
        fail_end, pass_end = setup_hold.BRACKETS[kind]
        assert pass_end - fail_end >= 960
        assert resolution(kind) <= 120


# the chain of edges


def level_at(plan, name, time):
    current = plan.initial[name]
    for at, new in sorted(plan.events[name]):
        if at > time:
            break
        current = new
    return current


def group_at(plan, group, time, bits=range(setup_hold.BITS)):
    if group == "addr":
        return sum(level_at(plan, f"addr{bit}", time) << bit for bit in range(4))
    if group == "din":
        return sum(level_at(plan, f"din{bit}", time) << bit for bit in bits)
    return level_at(plan, group, time)


def checks_by_edge(plan):
    found = {}
    for check in plan.checks:
        for item in check.searches:
            found.setdefault(check.edge, []).append((item, check))
    return found


def plans(offset):
    """The setup and the hold chain, every search at one offset."""
    return [setup_hold.plan_round({item: offset for item in ALL_SEARCHES}, kind)
            for kind in setup_hold.KINDS]


def test_every_search_has_one_check():
    judged = []
    for plan, kind in zip(plans(100), setup_hold.KINDS):
        names = [item.name for check in plan.checks for item in check.searches]
        assert all(name.startswith(kind) for name in names)
        judged += names
    assert sorted(judged) == sorted(item.name for item in ALL_SEARCHES)


def mask_of(group, bits):
    if group == "addr":
        return 0xF
    if group == "din":
        return sum(1 << bit for bit in bits)
    return 1


@pytest.mark.parametrize("offset", [-480, -100, 100, 800])
def test_each_flop_leaves_a_known_level_and_the_input_moves_at_its_offset(offset):
    for plan in plans(offset):
        each_flop_leaves_a_known_level(plan, offset)


def each_flop_leaves_a_known_level(plan, offset):
    tests = checks_by_edge(plan)
    for edge, items in tests.items():
        index = plan.edges.index(edge)
        before = plan.edges[index - 1] if index else None
        for item, check in items:
            bits = check.bits if item.group == "din" else range(setup_hold.BITS)
            mask = mask_of(item.group, bits)
            new = mask if item.edge == "rise" else 0
            captured = new if item.kind == "setup" else new ^ mask

            # the edge before samples the other level and does not test this input; the
            # cycle flop is cleared by done before every edge, so cs has no such level and
            # only cs may be tested at the first edge
            if before is None:
                assert item.group == "cs", item.name
            else:
                assert item.group not in [other.group for other, _ in tests.get(before, [])]
            if item.group != "cs":
                assert group_at(plan, item.group, before, bits) == captured ^ mask, item.name

            # this edge samples the captured level only when the move is on the right side
            sampled = group_at(plan, item.group, edge, bits)
            assert sampled == (captured if offset > 0 else captured ^ mask), item.name

            move = edge - offset * 1e-12 if item.kind == "setup" else edge + offset * 1e-12
            name = {"addr": "addr0", "din": f"din{bits[0]}"}.get(item.group, item.group)
            assert any(abs(at - move) < 1e-15 and value == setup_hold.level(item.edge)
                       for at, value in plan.events[name]), item.name


def test_nothing_between_a_primer_and_its_read_test_can_move_dout():
    for plan in plans(0):
        nothing_between_a_primer_and_its_read(plan)


def nothing_between_a_primer_and_its_read(plan):
    by_edge = checks_by_edge(plan)
    primers = {check.edge: check for check in plan.checks if check.kind == "primer"}
    # the dout set at time zero primes the first read
    primers[-1.0] = setup_hold.Check(-1.0, "primer", None, plan.dout)
    for check in plan.checks:
        if check.kind != "read":
            continue
        index = plan.edges.index(check.edge)
        start = max(edge for edge in primers if edge < check.edge)
        primer = primers[start]
        assert primer.word == check.word ^ 0xFFFF
        first = plan.edges.index(start) + 1 if start in plan.edges else 0
        for between in plan.edges[first:index]:
            tested = [item for item, _ in by_edge.get(between, [])]
            if any(item.group == "we" for item in tested):
                # a failed write of the we test reads the primer row, still holding its word
                assert all(other.row == primer.row for _, other in by_edge[between])
            else:
                assert group_at(plan, "we", between) == 1
        before = plan.edges[index - 1]
        assert all(item.group != "we" for item, _ in by_edge.get(before, []))
        assert group_at(plan, "we", before) == 1


def test_din_word_holds_new_setup_and_old_hold_levels():
    assert setup_hold.din_word() == 0xF00F


def test_words_of_the_address_rows_differ_in_eight_bits():
    # a failed address test writes its word into the other of rows 0 and 15
    for plan in plans(0):
        rows = (setup_hold.ADDRESS_LOW, setup_hold.ADDRESS_HIGH)
        words = [plan.memory[row] for row in rows]
        words += [check.word for check in plan.checks
                  if check.kind == "write" and check.row in rows]
        words += [plan.dout]
        assert len(words) == len(set(words))
        for first in words:
            for second in words:
                assert first == second or bin(first ^ second).count("1") >= 8


def test_round_ends_after_the_last_check():
    for plan in plans(0):
        assert len(plan.edges) == 8
        last = max(check.edge for check in plan.checks)
        assert last == plan.edges[-1]
        assert setup_hold.stop_time(plan) > setup_hold.check_end(last)
        assert setup_hold.stop_time(plan) < last + setup_hold.PERIOD


# judging on an ideal macro


def ramped(events, initial, at):
    """A pin driven through 100 ps ramps centred on each event, as the deck's sources are."""
    value = initial
    for time, new in sorted(events):
        start = time - setup_hold.EDGE / 2
        if at <= start:
            break
        share = min(1.0, (at - start) / setup_hold.EDGE)
        value = value + (new - value) * share
    return value * VDD


def ideal_table(plan, sample_shift=None):
    """Waveforms of a macro that samples each input at the edge plus its group's shift.

    Pins equal the sources, a wordline pulses from 1 to 3 ns after an access edge, a write
    lands at 2 ns and a read moves dout at 3 ns.
    """
    shift = sample_shift or {}
    stop = setup_hold.stop_time(plan)
    time = set(index * STEP for index in range(int(stop / STEP) + 2))
    moves = [edge for edge in plan.edges] + [edge + setup_hold.PERIOD / 2 for edge in plan.edges]
    moves += [at for name in setup_hold.PROBED[1:] for at, _ in plan.events[name]]
    for at in moves:
        time.update((at - setup_hold.EDGE / 2, at + setup_hold.EDGE / 2))
    time = sorted(time)
    memory = dict(plan.memory)
    dout = plan.dout
    events = {"mem": [], "dout": [], "wl": []}

    def sampled(group, edge, bits=range(setup_hold.BITS)):
        return group_at(plan, group, edge + shift.get(group, 0.0), bits)

    for edge in plan.edges:
        if not sampled("cs", edge):
            continue
        row = sampled("addr", edge)
        events["wl"].append((edge + 1e-9, edge + 3e-9, row))
        if sampled("we", edge):
            memory[row] = sampled("din", edge)
            events["mem"].append((edge + 2e-9, row, memory[row]))
        else:
            dout = memory[row]
            events["dout"].append((edge + 3e-9, dout))

    table = {"time": time}
    clock = []
    for edge in plan.edges:
        clock += [(edge, 1), (edge + setup_hold.PERIOD / 2, 0)]
    table["v(clk)"] = [ramped(clock, 0, at) for at in time]
    for name in setup_hold.PROBED[1:]:
        table[f"v({name})"] = [ramped(plan.events[name], plan.initial[name], at) for at in time]
    for bit in range(setup_hold.BITS):
        values, current, pending = [], plan.dout, list(events["dout"])
        for at in time:
            while pending and pending[0][0] <= at:
                current = pending.pop(0)[1]
            values.append(((current >> bit) & 1) * VDD)
        table[f"v(dout{bit})"] = values
    for row in range(setup_hold.WORDS):
        wordline = [0.0] * len(time)
        for start, end, pulsed in events["wl"]:
            if pulsed == row:
                first, last = bisect.bisect_left(time, start), bisect.bisect_left(time, end)
                wordline[first:last] = [VDD] * (last - first)
        table[f"v(xdut.wl{row})"] = wordline
        history = [(at, word) for at, pulsed, word in events["mem"] if pulsed == row]
        words = []
        for at in time:
            word = plan.memory[row]
            for landed, value in history:
                if landed <= at:
                    word = value
            words.append(word)
        for bit in range(setup_hold.BITS):
            name = f"v({setup_hold.node(bit, row, NETS)})"
            table[name] = [((word >> bit) & 1) * VDD for word in words]
    return table


def judged(offsets, shift=None):
    """Results of both chains on the ideal macro, for the searches that offsets gives."""
    results = {}
    for kind in setup_hold.KINDS:
        mine = {item: offset for item, offset in offsets.items() if item.kind == kind}
        if mine:
            plan = setup_hold.plan_round(mine, kind)
            results.update(setup_hold.judge(ideal_table(plan, shift), plan, NETS, VDD))
    return results, None


def plan_of(kind, offset=100):
    return setup_hold.plan_round({item: offset for item in ALL_SEARCHES}, kind)


def test_ideal_macro_passes_early_inputs_and_fails_late_ones():
    results, _ = judged({item: 100 for item in ALL_SEARCHES})
    assert all(results[item] for item in results if item.kind == "setup")
    assert all(results[item] for item in results if item.kind == "hold")
    results, _ = judged({item: -100 for item in ALL_SEARCHES})
    assert not any(results.values())


def test_search_on_the_ideal_macro_finds_its_sampling_points():
    # cs is sampled 150 ps after the source edge, addr 60 ps before it
    shift = {"cs": 150e-12, "addr": -60e-12}

    def evaluate(offsets):
        return judged(offsets, shift)[0]

    found = search(evaluate)
    for item in ALL_SEARCHES:
        sign = 1 if item.kind == "hold" else -1
        threshold = sign * shift.get(item.group, 0.0) * 1e12
        assert threshold <= found[item] <= threshold + resolution(item.kind), item.name


def test_pulse_on_another_row_fails_the_test():
    plan = plan_of("setup")
    table = ideal_table(plan)
    check = next(check for check in plan.checks if check.searches == [BY_NAME["setup_addr_rise"]])
    time = table["time"]
    wordline = table["v(xdut.wl0)"]
    for index, at in enumerate(time):
        if check.edge + 1e-9 <= at < check.edge + 1.5e-9:
            wordline[index] = 0.2 * VDD
    results = setup_hold.judge(table, plan, NETS, VDD)
    assert not results[BY_NAME["setup_addr_rise"]]
    assert sum(1 for passed in results.values() if not passed) == 1


@pytest.mark.parametrize("kind", setup_hold.KINDS)
def test_read_that_never_moves_dout_fails(kind):
    plan = plan_of(kind)
    table = ideal_table(plan)
    check = next(check for check in plan.checks if check.kind == "read")
    time = table["time"]
    start = bisect.bisect_left(time, check.edge)
    for bit in range(setup_hold.BITS):
        values = table[f"v(dout{bit})"]
        for index in range(start, len(time)):
            if time[index] < check.edge + setup_hold.PERIOD:
                values[index] = values[start - 1]
    results = setup_hold.judge(table, plan, NETS, VDD)
    assert not results[check.searches[0]]


def test_failed_primer_stops_the_run():
    plan = plan_of("hold")
    table = ideal_table(plan)
    primer = next(check for check in plan.checks if check.kind == "primer")
    start = bisect.bisect_left(table["time"], primer.edge)
    for bit in range(setup_hold.BITS):
        values = table[f"v(dout{bit})"]
        values[start:] = [values[start - 1]] * (len(values) - start)
    with pytest.raises(BenchError, match="primer"):
        setup_hold.judge(table, plan, NETS, VDD)


def test_failed_loading_edge_stops_the_run():
    plan = plan_of("setup")
    table = ideal_table(plan)
    first = plan.checks[0]
    assert first.kind == "idle" and not first.searches
    time = table["time"]
    wordline = table["v(xdut.wl3)"]
    for index, at in enumerate(time):
        if first.edge + 1e-9 <= at < first.edge + 1.5e-9:
            wordline[index] = 0.5 * VDD
    with pytest.raises(BenchError, match="own idle edge"):
        setup_hold.judge(table, plan, NETS, VDD)


@pytest.mark.parametrize("kind", setup_hold.KINDS)
def test_access_before_the_first_edge_stops_the_run(kind):
    plan = plan_of(kind)
    table = ideal_table(plan)
    name = f"v({setup_hold.node(3, setup_hold.ADDRESS_HIGH, NETS)})"
    table[name] = [VDD - value for value in table[name]]
    with pytest.raises(BenchError, match="before the first clk edge"):
        setup_hold.judge(table, plan, NETS, VDD)


def charged(failing):
    offsets = {item: -100 if item.name in failing else 100 for item in ALL_SEARCHES}
    results, _ = judged(offsets)
    return {item.name for item, passed in results.items() if not passed}


@pytest.mark.parametrize("name", sorted(item.name for item in ALL_SEARCHES))
def test_a_failure_is_charged_only_to_its_own_search(name):
    assert charged({name}) == {name}


def test_mixed_failures_are_charged_only_to_their_own_searches():
    draw = random.Random(16)
    names = sorted(item.name for item in ALL_SEARCHES)
    for _ in range(3):
        failing = set(draw.sample(names, draw.randint(2, len(names) - 2)))
        assert charged(failing) == failing


@pytest.mark.parametrize("kind", setup_hold.KINDS)
def test_short_table_fails(kind):
    plan = plan_of(kind)
    table = ideal_table(plan)
    keep = bisect.bisect_left(table["time"], plan.edges[-3])
    short = {name: values[:keep] for name, values in table.items()}
    with pytest.raises(function.CheckError):
        setup_hold.judge(short, plan, NETS, VDD)


@pytest.mark.parametrize("kind", setup_hold.KINDS)
def test_pin_offset_is_read_from_the_pins(kind):
    plan = plan_of(kind, 240)
    table = ideal_table(plan)
    for check in plan.checks:
        for item in check.searches:
            measured = setup_hold.pin_offset(table, check, item, VDD)
            assert measured == pytest.approx(240, abs=1)


# netlists


def test_cell_nets_of_a_flat_column():
    text = netlist.read(os.path.join(CASES, "setup_hold_column.spice"))
    nets = setup_hold.cell_nets(text)
    assert nets[0] == ("xcell0_q", "xcell0_qb")
    assert nets[15] == ("xcell15_q", "xcell15_qb")


def test_a_column_missing_a_cell_fails():
    text = netlist.read(os.path.join(CASES, "setup_hold_column_missing.spice"))
    with pytest.raises(netlist.NetError, match="xcell9"):
        setup_hold.cell_nets(text)


# deck


class DeckLibrary:
    """What deck() reads of a Library, without writing the kit cells."""

    column_path = "column.spice"
    path = "macro_cells.spice"
    nets = NETS


def round_deck(kind="setup"):
    offsets = {item: 0 for item in ALL_SEARCHES}
    plan = setup_hold.plan_round(offsets, kind)
    return plan, setup_hold.deck(plan, "header.spice", DeckLibrary())


def test_deck_holds_the_start_up_memory_and_dout_without_ic():
    plan, text = round_deck()
    lines = text.splitlines()
    assert "vhold_start hold_start 0 PWL(0 1 10p 1 100p 0)" in lines
    word = plan.memory[setup_hold.ADDRESS_LOW]
    for bit in (0, 1):
        level = "{vdd}" if word >> bit & 1 else "0"
        other = "0" if word >> bit & 1 else "{vdd}"
        q = f"xdut.xarray.xcolumn{bit}.xcell0_q"
        assert any(line.startswith("bhold") and f" {q} 0 I = " in line
                   and line.endswith(f"(v({q}) - {level})") for line in lines)
        assert any(line.endswith(f"(v({q}b) - {other})") for line in lines)
    holds = [line for line in lines if line.startswith("bhold")]
    assert len(holds) == 2 * setup_hold.BITS * setup_hold.WORDS + 2 * setup_hold.BITS
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)


def test_first_edge_must_come_after_the_hold_is_let_go(monkeypatch):
    monkeypatch.setattr(setup_hold, "FIRST_EDGE", 150e-12)
    with pytest.raises(BenchError, match="let go"):
        round_deck()
