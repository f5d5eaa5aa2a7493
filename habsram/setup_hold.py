"""Setup or hold of cs, we, addr and din at the macro pins, by bisection on the whole macro.

python3 -m habsram.setup_hold setup|hold, the command benches setup_search and hold_search of
sweeps/setup_hold.toml (make setup-hold), whose cells are the column and the replica timer's
two leaves. Each runs its own chain of edges, so the two run side by side.
"""

import os
import re
import sys
from dataclasses import dataclass, field

from . import function, hold, netlist, ngspice

BITS = 16
WORDS = 16
PERIOD = 20e-9
FIRST_EDGE = 4e-9
EDGE = 100e-12
DOUT_VALID = 5e-9
SAMPLE_BEFORE_NEXT = 1e-9
MAX_STEP = 1e-9
GLITCH_LEVEL = 0.1

GROUPS = ("cs", "we", "addr", "din")
EDGES = ("rise", "fall")
KINDS = ("setup", "hold")

# Offsets in ps from the clk edge at the sources, larger is more margin. Every search gets
# one trial a round, so three rounds close each 960 ps bracket to 120 ps. The brackets are
# this wide because at ss_cold a rising din, we or addr is still captured when it reaches
# the pins about 360 ps after clk, and must be held about as long.
BRACKETS = {"setup": (-720, 240), "hold": (-240, 720)}
ROUNDS = 3

INPUTS = ["cs", "we"] + [f"addr{bit}" for bit in (3, 2, 1, 0)] + [
    f"din{bit}" for bit in range(BITS - 1, -1, -1)
]

# din searches share one write, four bits each
DIN_BITS = {
    ("setup", "rise"): range(0, 4),
    ("setup", "fall"): range(4, 8),
    ("hold", "rise"): range(8, 12),
    ("hold", "fall"): range(12, 16),
}
PROBED = ["clk", "cs", "we", "addr0"] + [f"din{bits[0]}" for bits in DIN_BITS.values()]

# rows
ADDRESS_LOW, ADDRESS_HIGH = 0, WORDS - 1
PRIMER_ROW, READ_ROW = 7, 10
DIN_ROW = 13

# Rows 0 and 15 only ever hold words of the form 0xABAB with AB a codeword of the length-8
# Reed-Muller code, so any two of them differ in at least eight bits and a missed or
# misplaced write always shows.
START_WORDS = {
    ADDRESS_LOW: 0x3C3C,
    ADDRESS_HIGH: 0x0F0F,
    PRIMER_ROW: 0xAA55,
    READ_ROW: 0x55AA,
    DIN_ROW: 0x0FF0,
}
for _row in range(WORDS):
    START_WORDS.setdefault(_row, (0x1357 * (_row + 1)) & 0xFFFF)


def resolution(kind):
    fail_end, pass_end = BRACKETS[kind]
    return (pass_end - fail_end) / 2 ** ROUNDS


class BenchError(RuntimeError):
    """A run whose own set-up did not hold, so that no test in it can be judged."""


class SearchError(RuntimeError):
    """A search that is missing a result or does not close."""


@dataclass(frozen=True)
class Search:
    group: str
    edge: str
    kind: str

    @property
    def name(self):
        return f"{self.kind}_{self.group}_{self.edge}"


ALL_SEARCHES = [Search(g, e, k) for k in KINDS for g in GROUPS for e in EDGES]
BY_NAME = {item.name: item for item in ALL_SEARCHES}


# search


def search(evaluate, searches=ALL_SEARCHES, brackets=BRACKETS, rounds=ROUNDS):
    """Smallest passing offset (ps) of each search, by bisection in a fixed number of rounds.

    evaluate({search: offset}) judges one trial of every search in one run and returns
    {search: passed}; it raises when the run fails. The bracket ends are never simulated on
    their own, so a search must have seen both a pass and a fail by the last round, or the
    threshold lies outside its bracket and the search fails.
    """
    low, high = {}, {}
    for item in searches:
        fail_end, pass_end = brackets[item.kind]
        if not fail_end < pass_end:
            raise SearchError(f"{item.name}: fail end {fail_end} ps is not below {pass_end} ps")
        low[item], high[item] = fail_end, pass_end
    passed, failed = set(), set()

    for _ in range(rounds):
        trials = {item: (low[item] + high[item]) / 2 for item in searches}
        results = evaluate(trials)
        missing = [item.name for item in searches if item not in results]
        if missing:
            raise SearchError("no result for " + ", ".join(missing))
        for item, offset in trials.items():
            if results[item]:
                high[item] = offset
                passed.add(item)
            else:
                low[item] = offset
                failed.add(item)

    undecided = [item.name for item in searches if item not in passed or item not in failed]
    if undecided:
        raise SearchError("never both passed and failed inside the bracket: "
                          + ", ".join(undecided))
    return high


# stimulus


@dataclass
class Check:
    """What one clk edge must show: a test's access, or a primer read that sets dout."""

    edge: float
    kind: str
    row: int = 0
    word: int = 0
    bits: tuple = tuple(range(BITS))
    searches: list = field(default_factory=list)


class Plan:
    """Pin events, start-up memory and checks of one run.

    Inputs that are not under test change at the falling clk edge. Each test is placed after
    an edge that samples its own input at the level it leaves from, and that is not a test of
    the same input, so the flop it tests starts from a known state whatever earlier tests did.
    """

    def __init__(self):
        self.memory = dict(START_WORDS)
        self.dout = 0
        self.edges = []
        self.initial = {name: 0 for name in INPUTS}
        self.levels = dict(self.initial)
        self.events = {name: [] for name in INPUTS}
        self.checks = []

    def next_edge(self):
        return FIRST_EDGE + len(self.edges) * PERIOD

    def set(self, name, level, time):
        if self.levels[name] == level:
            return
        if time <= EDGE:
            self.initial[name] = level
        else:
            self.events[name].append((time, level))
        self.levels[name] = level

    def set_group(self, group, value, time, bits=range(BITS)):
        if group == "addr":
            for bit in range(4):
                self.set(f"addr{bit}", (value >> bit) & 1, time)
        elif group == "din":
            for bit in bits:
                self.set(f"din{bit}", (value >> bit) & 1, time)
        else:
            self.set(group, value, time)

    def step(self, cs, we, address, din):
        """Levels for the next edge, set at the falling edge before it; returns that edge."""
        edge = self.next_edge()
        change = edge - PERIOD / 2 if self.edges else 0.0
        self.set_group("cs", cs, change)
        self.set_group("we", we, change)
        self.set_group("addr", address, change)
        self.set_group("din", din, change)
        return edge

    def clock(self, *checks):
        self.checks += checks
        self.edges.append(self.next_edge())


def level(edge):
    return 1 if edge == "rise" else 0


def din_word():
    """The word the din test must leave: the new level for setup bits, the old for hold."""
    word = 0
    for (kind, edge), bits in DIN_BITS.items():
        captured = level(edge) if kind == "setup" else 1 - level(edge)
        for bit in bits:
            word |= captured << bit
    return word


def searches_of(kind):
    if kind not in KINDS:
        raise BenchError(f"no search kind {kind}")
    return [item for item in ALL_SEARCHES if item.kind == kind]


def plan_round(offsets, kind):
    """The chain of edges that tries every search of one kind once, at offsets {search: ps}.

    Each test's input is at the opposite level at the edge before it, so its flop output must
    move at the tested edge. A read starts from the dout set at time zero or from a primer
    read. Between either and its read test no edge can move dout: each samples we high, or
    fails into a read of a row that holds the word dout already has.
    """
    searches = searches_of(kind)
    missing = [item.name for item in searches if item not in offsets]
    if missing:
        raise BenchError("no offset for " + ", ".join(missing))
    moves = {item.name: offsets[item] * 1e-12 for item in searches}
    plan = Plan()
    first_read = START_WORDS[ADDRESS_LOW]
    plan.dout = first_read ^ 0xFFFF
    if kind == "setup":
        plan_setup(plan, moves)
    else:
        plan_hold(plan, moves)
    return plan


def search_check(plan, kind, row, word, name):
    return Check(plan.next_edge(), kind, row, word, searches=[BY_NAME[name]])


def plan_din(plan, moves, kind):
    """din, every search of the kind on its own four bits of one write to the din row."""
    din = din_word()
    edge = plan.step(cs=1, we=1, address=DIN_ROW, din=din ^ 0xFFFF)
    checks = []
    for (search_kind, data_edge), bits in DIN_BITS.items():
        if search_kind != kind:
            continue
        name = f"{kind}_din_{data_edge}"
        if kind == "setup":
            plan.set_group("din", din, edge - moves[name], bits)
        else:
            plan.set_group("din", din, edge - PERIOD / 2, bits)
            plan.set_group("din", din ^ 0xFFFF, edge + moves[name], bits)
        checks.append(Check(edge, "bits", DIN_ROW, din, tuple(bits), [BY_NAME[name]]))
    plan.clock(*checks)


def plan_setup(plan, moves):
    first_read = START_WORDS[ADDRESS_LOW]

    # no access, so that the next edges start from loaded flops; a failure stops the run
    plan.step(cs=0, we=1, address=ADDRESS_LOW, din=first_read)
    plan.clock(Check(plan.next_edge(), "idle", ADDRESS_LOW, 0))

    # setup of we falling: a read of row 0
    edge = plan.step(cs=1, we=1, address=ADDRESS_LOW, din=first_read ^ 0xFFFF)
    plan.set("we", 0, edge - moves["setup_we_fall"])
    plan.clock(search_check(plan, "read", ADDRESS_LOW, first_read, "setup_we_fall"))

    # setup of addr rising: 0 to 15 after an edge that sampled 0
    edge = plan.step(cs=1, we=1, address=ADDRESS_LOW, din=0x6969)
    plan.set_group("addr", ADDRESS_HIGH, edge - moves["setup_addr_rise"])
    plan.clock(search_check(plan, "write", ADDRESS_HIGH, 0x6969, "setup_addr_rise"))

    # setup of cs rising: a write to row 15
    edge = plan.step(cs=0, we=1, address=ADDRESS_HIGH, din=0x9696)
    plan.set("cs", 1, edge - moves["setup_cs_rise"])
    plan.clock(search_check(plan, "write", ADDRESS_HIGH, 0x9696, "setup_cs_rise"))

    # setup of addr falling: 15 to 0
    edge = plan.step(cs=1, we=1, address=ADDRESS_HIGH, din=0x5A5A)
    plan.set_group("addr", ADDRESS_LOW, edge - moves["setup_addr_fall"])
    plan.clock(search_check(plan, "write", ADDRESS_LOW, 0x5A5A, "setup_addr_fall"))

    # setup of cs falling: no access; a wrong one reads row 0
    edge = plan.step(cs=1, we=0, address=ADDRESS_LOW, din=0x9999)
    plan.set("cs", 0, edge - moves["setup_cs_fall"])
    plan.clock(search_check(plan, "idle", ADDRESS_LOW, 0, "setup_cs_fall"))

    # setup of we rising: a write to row 0 after an edge with we low; its low byte is the
    # level each tested din flop leaves from in the next test
    edge = plan.step(cs=1, we=0, address=ADDRESS_LOW, din=0xF0F0)
    plan.set("we", 1, edge - moves["setup_we_rise"])
    plan.clock(search_check(plan, "write", ADDRESS_LOW, 0xF0F0, "setup_we_rise"))

    plan_din(plan, moves, "setup")


def plan_hold(plan, moves):
    first_read = START_WORDS[ADDRESS_LOW]
    din = din_word()
    primer = START_WORDS[PRIMER_ROW]

    # hold of cs rising: no access; a wrong one rewrites row 0 with its own word. The cycle
    # flop needs no earlier edge, because done clears it, so this test also loads the flops.
    edge = plan.step(cs=0, we=1, address=ADDRESS_LOW, din=first_read)
    plan.set("cs", 1, edge + moves["hold_cs_rise"])
    plan.clock(search_check(plan, "idle", ADDRESS_LOW, 0, "hold_cs_rise"))

    # hold of addr falling: row 15 is written, then the address returns to 0
    edge = plan.step(cs=1, we=1, address=ADDRESS_HIGH, din=0x6666)
    plan.set_group("addr", ADDRESS_LOW, edge + moves["hold_addr_fall"])
    plan.clock(search_check(plan, "write", ADDRESS_HIGH, 0x6666, "hold_addr_fall"))

    # hold of cs falling: a write to row 15
    edge = plan.step(cs=1, we=1, address=ADDRESS_HIGH, din=0x6969)
    plan.set("cs", 0, edge + moves["hold_cs_fall"])
    plan.clock(search_check(plan, "write", ADDRESS_HIGH, 0x6969, "hold_cs_fall"))

    # hold of addr rising: row 0 is written, then the address returns to 15
    edge = plan.step(cs=1, we=1, address=ADDRESS_LOW, din=0xA5A5)
    plan.set_group("addr", ADDRESS_HIGH, edge + moves["hold_addr_rise"])
    plan.clock(search_check(plan, "write", ADDRESS_LOW, 0xA5A5, "hold_addr_rise"))

    # primer: dout takes the complement of the read test's word
    plan.step(cs=1, we=0, address=PRIMER_ROW, din=din)
    plan.clock(Check(plan.next_edge(), "primer", PRIMER_ROW, primer))

    # hold of we falling: a write to the primer row, which reads the same word if it fails;
    # its din is the level each din flop leaves from in the next test
    edge = plan.step(cs=1, we=1, address=PRIMER_ROW, din=din ^ 0xFFFF)
    plan.set("we", 0, edge + moves["hold_we_fall"])
    plan.clock(search_check(plan, "write", PRIMER_ROW, din ^ 0xFFFF, "hold_we_fall"))

    plan_din(plan, moves, "hold")

    # hold of we rising: a read of the read row, then we returns high
    edge = plan.step(cs=1, we=0, address=READ_ROW, din=START_WORDS[READ_ROW] ^ 0xFFFF)
    plan.set("we", 1, edge + moves["hold_we_rise"])
    plan.clock(search_check(plan, "read", READ_ROW, START_WORDS[READ_ROW], "hold_we_rise"))


def check_end(edge):
    return edge + PERIOD - SAMPLE_BEFORE_NEXT


def stop_time(plan):
    """The last check's window and one input ramp more, so the table always covers it."""
    return check_end(plan.edges[-1]) + EDGE


def waveform(events, initial=0):
    points = [(0.0, initial)]
    current = initial
    last = -1.0
    for time, new in sorted(events):
        if new == current:
            continue
        if time - EDGE / 2 <= last + EDGE / 2:
            raise BenchError(f"two input changes closer than {EDGE * 1e12:.0f} ps at {time:.3e} s")
        points += [(time - EDGE / 2, current), (time + EDGE / 2, new)]
        current, last = new, time
    return " ".join(f"{t * 1e9:.4f}n {{{value}*vdd}}" for t, value in points)


def clock_waveform(edges):
    points = [(0.0, 0)]
    for time in edges:
        points += [(time - EDGE / 2, 0), (time + EDGE / 2, 1),
                   (time + PERIOD / 2 - EDGE / 2, 1), (time + PERIOD / 2 + EDGE / 2, 0)]
    return " ".join(f"{t * 1e9:.4f}n {{{value}*vdd}}" for t, value in points)


# deck

# Blocks taken from cells/ unless the listed netlist defines them, in include order
BLOCKS = ["bitcell_half", "bitcell", "precharge", "sense_amp", "write_driver", "column",
          "array", "wordline_driver", "row_decoder", "dummy_row", "replica_column",
          "replica_timer", "control", "habsram16"]
STANDARD_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)
VDD_TEXT = ("0", "{vdd}")


def cell_nets(column_text):
    """Storage node names inside the column, schematic or flat extracted."""
    return {row: (netlist.resolve(column_text, "column", f"xcell{row}.q"),
                  netlist.resolve(column_text, "column", f"xcell{row}.qb"))
            for row in range(WORDS)}


def node(bit, row, nets, side=0):
    return f"xdut.xarray.xcolumn{bit}.{nets[row][side]}"


def bench_lines(plan):
    lines = [
        "vdd vdd 0 {vdd}",
        "vdd_bench vdd_bench 0 {vdd}",
        f"vclk_source clk_source 0 PWL({clock_waveform(plan.edges)})",
        "xclk_buffer clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2",
    ]
    for name in INPUTS:
        lines.append(f"v{name}_source {name}_source 0 PWL("
                     f"{waveform(plan.events[name], plan.initial[name])})")
        lines.append(
            f"x{name}_buffer {name}_source 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2")
    pins = " ".join(["clk", "cs", "we", "addr3", "addr2", "addr1", "addr0"]
                    + [f"din{bit}" for bit in range(BITS - 1, -1, -1)]
                    + [f"dout{bit}" for bit in range(BITS - 1, -1, -1)])
    lines.append(f"xdut {pins} vdd 0 habsram16")
    lines.append("* dout loads: a flop's D pin and 10 fF of wire each")
    for bit in range(BITS):
        lines.append(f"xload{bit} clk dout{bit} 0 0 vdd_bench vdd_bench load_q{bit}"
                     " sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cload{bit} dout{bit} 0 10f")
    return lines


class Library:
    """The listed netlist (column, replica leaves, kit cells) and the other blocks from cells/."""

    def __init__(self, column_path, cells_folder, folder, extra_lines=()):
        self.column_path = column_path
        text = netlist.read(column_path)
        cells = netlist.subcircuits(text)
        if "column" not in cells:
            raise BenchError(f"{column_path}: no .subckt column")
        self.nets = cell_nets(text)
        blocks = []
        for block in BLOCKS:
            if block not in cells:
                with open(os.path.join(cells_folder, f"{block}.spice")) as source:
                    blocks.append(source.read())
        used = {name.lower() for name in STANDARD_CELL.findall(
            "\n".join(blocks + bench_lines(Plan()) + list(extra_lines)))}
        netlist.require_listed(cells, used, column_path)
        os.makedirs(folder, exist_ok=True)
        self.path = os.path.join(folder, "macro_cells.spice")
        with open(self.path, "w") as handle:
            handle.write("* macro blocks that the listed netlist lacks\n")
            handle.write("\n".join(blocks) + "\n")


def deck(plan, header, library, max_step=MAX_STEP, options="klu bypass=1"):
    nets = library.nets
    if plan.edges[0] - EDGE <= hold.RELEASED_BY:
        raise BenchError("the first clk edge comes before the start-up state is let go")
    lines = [
        "habsram16 setup and hold round",
        f".include {header}",
        f".include {library.column_path}",
        f".include {library.path}",
        "",
        *bench_lines(plan),
        "",
        "* start-up memory and dout; judge fails the run when either moved before the first edge",
    ]
    levels = {}
    for row, word in sorted(plan.memory.items()):
        for bit in range(BITS):
            bit_level = (word >> bit) & 1
            levels[node(bit, row, nets)] = VDD_TEXT[bit_level]
            levels[node(bit, row, nets, 1)] = VDD_TEXT[1 - bit_level]
    for bit in range(BITS):
        bit_level = (plan.dout >> bit) & 1
        levels[f"xdut.latch{bit}"] = VDD_TEXT[bit_level]
        levels[f"xdut.latch_n{bit}"] = VDD_TEXT[1 - bit_level]
    lines += hold.hold_lines(levels)

    saved = [f"v({name})" for name in PROBED]
    saved += [f"v(dout{bit})" for bit in range(BITS)]
    saved += [f"v(xdut.wl{row})" for row in range(WORDS)]
    saved += [f"v({node(bit, row, nets)})" for row in range(WORDS) for bit in range(BITS)]
    lines += [
        "",
        # bypass skips devices whose terminals did not move; it takes a fifth off each run
        f".options {options}",
        ".save " + " ".join(saved),
        ".control",
        f"tran 100p {stop_time(plan) * 1e9:.3f}n 0 {max_step * 1e12:.0f}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata round.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# judging


def word_at(table, time, row, nets, vdd):
    word = 0
    for bit in range(BITS):
        values = function.column(table, node(bit, row, nets))
        if function.value_at(table["time"], values, time) > vdd / 2:
            word |= 1 << bit
    return word


def memory_at(table, time, nets, vdd):
    return {row: word_at(table, time, row, nets, vdd) for row in range(WORDS)}


def dout_at(table, time, vdd):
    word = 0
    for bit in range(BITS):
        if function.value_at(table["time"], function.column(table, f"dout{bit}"), time) > vdd / 2:
            word |= 1 << bit
    return word


def wordline_peaks(table, start, stop):
    time = table["time"]
    if time[-1] < stop:
        raise function.CheckError(f"the table ends at {time[-1]:.3e} s, before {stop:.3e} s")
    first = next(index for index, at in enumerate(time) if at >= start)
    last = next(index for index, at in enumerate(time) if at >= stop)
    return {row: max(function.column(table, f"wl{row}")[first:last + 1])
            for row in range(WORDS)}


def judge(table, plan, nets, vdd):
    """{search: passed} for every test edge; BenchError when an edge of the bench's own fails."""
    limit = GLITCH_LEVEL * vdd

    # A flop that powered up set would start an access before the first edge
    first = plan.edges[0]
    if memory_at(table, first, nets, vdd) != plan.memory or dout_at(table, first, vdd) != plan.dout:
        raise BenchError("memory or dout moved before the first clk edge")

    results = {}
    for check in plan.checks:
        start, end = check.edge, check_end(check.edge)
        if check.kind == "primer":
            if dout_at(table, start + DOUT_VALID, vdd) != check.word or \
                    dout_at(table, end, vdd) != check.word:
                raise BenchError(f"the primer read at {start * 1e9:.1f} ns did not set dout")
            continue

        before = memory_at(table, start, nets, vdd)
        after = memory_at(table, end, nets, vdd)
        peaks = wordline_peaks(table, start, end)
        target = None if check.kind == "idle" else check.row
        quiet = all(peak <= limit for row, peak in peaks.items() if row != target)
        others_kept = all(after[row] == before[row] for row in range(WORDS) if row != target)

        if check.kind == "idle":
            passed = quiet and after == before
        elif check.kind == "read":
            passed = (quiet and after == before
                      and dout_at(table, start, vdd) == check.word ^ 0xFFFF
                      and dout_at(table, start + DOUT_VALID, vdd) == check.word
                      and dout_at(table, end, vdd) == check.word)
        elif check.kind == "write":
            if before[check.row] == check.word:
                raise BenchError(f"row {check.row} already held {check.word:#06x} "
                                 f"at {start * 1e9:.1f} ns")
            passed = quiet and others_kept and after[check.row] == check.word
        else:
            mask = sum(1 << bit for bit in check.bits)
            if (before[check.row] ^ check.word) & mask != mask:
                raise BenchError(f"row {check.row} did not start as the complement of its "
                                 "din word")
            passed = quiet and others_kept and (after[check.row] ^ check.word) & mask == 0
        if not check.searches and not passed:
            raise BenchError(f"the bench's own {check.kind} edge at {start * 1e9:.1f} ns failed")
        for item in check.searches:
            results[item] = passed
    return results


def pin_offset(table, check, item, vdd):
    """The tested input's change against the clk pin, in ps, as the pins saw it."""
    time = table["time"]
    rising = [at for at, sense in function.crossings(
        time, function.column(table, "clk"), vdd / 2) if sense > 0]
    if not rising:
        raise BenchError("no rising clk edge at the pin")
    edge = min(rising, key=lambda at: abs(at - check.edge))
    name = {"cs": "cs", "we": "we", "addr": "addr0"}.get(item.group)
    if name is None:
        name = f"din{DIN_BITS[(item.kind, item.edge)][0]}"
    sense = 1 if item.edge == "rise" else -1
    moves = function.crossings(time, function.column(table, name), vdd / 2)
    near = [at for at, direction in moves if direction == sense and abs(at - edge) < PERIOD / 4]
    if len(near) != 1:
        raise BenchError(f"{item.name}: {len(near)} {item.edge} edges of {name} near the clock")
    return (edge - near[0] if item.kind == "setup" else near[0] - edge) * 1e12


class Bench:
    """Runs rounds in ngspice and keeps each trial's offset as the pins saw it."""

    def __init__(self, header, library, vdd, folder, kind):
        self.header = header
        self.library = library
        self.vdd = vdd
        self.folder = folder
        self.kind = kind
        self.rounds = 0
        self.measured = {}

    def __call__(self, offsets):
        plan = plan_round(offsets, self.kind)
        name = f"round{self.rounds}"
        self.rounds += 1
        folder = os.path.join(self.folder, name)
        log = ngspice.run(deck(plan, self.header, self.library), folder, name, timeout=1800)
        ngspice.measures(log, [])
        table = function.read_table(os.path.join(folder, "round.dat"))
        results = judge(table, plan, self.library.nets, self.vdd)
        for check in plan.checks:
            for item in check.searches:
                self.measured[(item, offsets[item])] = pin_offset(table, check, item, self.vdd)
        return results


def figures(measured, found, kind):
    """Pin figure of each search of the kind at its smallest passing offset, and the worst."""
    values = {}
    searches = searches_of(kind)
    for item in searches:
        values[f"{item.name}_ns"] = measured[(item, found[item])] / 1e3
    values[f"{kind}_ns"] = max(values[f"{item.name}_ns"] for item in searches)
    values["resolution_ns"] = resolution(kind) / 1e3
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print("usage: python3 -m habsram.setup_hold setup|hold", file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        header = os.environ["SIGNOFF_HEADER"]
        column_path = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as exc:
        print(f"setup_hold: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    if not os.path.exists(header):
        print(f"setup_hold: {header} is missing", file=sys.stderr)
        return 1
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        library = Library(column_path, os.path.join(root, "cells"), folder)
        bench = Bench(header, library, vdd, folder, kind)
        found = search(bench, searches_of(kind))
        values = figures(bench.measured, found, kind)
    except (BenchError, SearchError, ngspice.SimulationError, netlist.NetError,
            function.CheckError, OSError) as exc:
        print(f"setup_hold: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"runs = {bench.rounds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
