"""model_check: the model's parameters from block benches, and its access against the macro.

python3 -m habsram.model_check, the command bench whose cells are the column and the replica
timer's two leaves. The row path, the self-timed path and the column with the output stage
behind it each run in a deck of their own under their real load, the critical charge of each
state comes from the Qcrit search on the listed column, and a short read of the whole macro is
the reference that the model's access time is held to.
"""

import concurrent.futures
import os
import re
import subprocess
import sys

from . import function, hold, netlist, ngspice, qcrit, setup_hold

BITS = 16
WORDS = 16
PICO = 1e-12
NANO = 1e-9
EDGE = 100e-12

# With the default trtol of 7 a 1 ns step bound puts the macro's read 6% late at tt; with
# trtol=1 it lands within 0.2% of a run at a 20 ps bound (design notes, model_check).
OPTIONS = "klu trtol=1"
MAX_STEP = 1e-9

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "habsram16.sv")
MODEL_BENCH = os.path.join(ROOT, "tb", "model_access_tb.sv")

# the two Qcrit searches, beside the large decks
JOBS = 2

# kit cells that the decks place themselves, whatever the blocks use
BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_6", "sky130_fd_sc_hd__buf_8",
               "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__inv_6", "sky130_fd_sc_hd__nand3_1",
               "sky130_fd_sc_hd__dfxtp_1"]

# the column's read row: the farthest cell from the sense amplifier, as in qcrit_fresh
READ_ROW = 15
READ_WORD = 0xAAAA

# Placed edges land within this of their targets. Placement moves by a few ps from run to
# run at the 1 ns step bound (design notes, "Model access from block decks").
PLACEMENT_TOLERANCE = 10e-12
PLACEMENT_RUNS = 4

OUTPUT_STAGE = re.compile(r"^x(set\d+|reset\d+|latch\d+|latch_n\d+|out\d+)\s", re.I)


class CheckError(RuntimeError):
    """A block deck or the macro read that did not do what the bench set it up to do."""


# deck parts


def pwl(points):
    return "PWL(" + " ".join(f"{time / NANO:.4f}n {{{level}*vdd}}" for time, level in points) + ")"


def steps(initial, changes):
    """PWL points of a logic level that starts at initial and moves at each (time, level)."""
    points = [(0.0, initial)]
    current = initial
    for time, level in changes:
        if level == current:
            continue
        points += [(time - EDGE / 2, current), (time + EDGE / 2, level)]
        current = level
    if len(points) == 1:
        points.append((1e-9, initial))
    return points


def driven(name, initial, changes, cell="sky130_fd_sc_hd__buf_2"):
    """A bench input: a source through a kit cell, so the net gets a real edge."""
    return [
        f"v{name}_source {name}_source 0 {pwl(steps(initial, changes))}",
        f"x{name}_driver {name}_source 0 0 vdd_bench vdd_bench {name} {cell}",
    ]


def sense_drivers():
    """sense_enable and the output gate enable from one falling edge, as control makes them."""
    return [
        "xsense_driver sense_input 0 0 vdd vdd sense_enable sky130_fd_sc_hd__clkinv_8",
        "xlatch_enable sense_input 0 0 vdd vdd sense_enable_n sky130_fd_sc_hd__buf_8",
    ]


def output_stage(macro_path):
    """The gates, latches and buffers of the macro's outputs, at the top level."""
    text = netlist.read(macro_path)
    lines = []
    for line in netlist.logical_lines(text):
        if OUTPUT_STAGE.match(line):
            lines.append(" ".join("0" if token == "vss" else token for token in line.split()))
    expected = 5 * BITS
    if len(lines) != expected:
        raise CheckError(f"{macro_path}: {len(lines)} output stage cells, {expected} expected")
    return lines


def columns(wordlines, outputs="sa_out"):
    """The 16 listed columns; wordlines maps a row to its net, the other rows are off."""
    lines = []
    for bit in range(BITS):
        rows = " ".join(wordlines.get(row, "0") for row in range(WORDS))
        lines.append(f"xcolumn{bit} bl{bit} blb{bit} {rows} precharge_n sense_enable "
                     f"write_enable data{bit} {outputs}{bit} {outputs}b{bit} vdd 0 column")
    return lines


def cell_levels(nets, words):
    """Pull levels of the storage nodes for {row: word}."""
    levels = {}
    for row, word in words.items():
        for bit in range(BITS):
            level = (word >> bit) & 1
            levels[f"xcolumn{bit}.{nets[row][0]}"] = setup_hold.VDD_TEXT[level]
            levels[f"xcolumn{bit}.{nets[row][1]}"] = setup_hold.VDD_TEXT[1 - level]
    return levels


def latch_levels(word):
    levels = {}
    for bit in range(BITS):
        level = (word >> bit) & 1
        levels[f"latch{bit}"] = setup_hold.VDD_TEXT[level]
        levels[f"latch_n{bit}"] = setup_hold.VDD_TEXT[1 - level]
    return levels


def array_words(read_word):
    """The read row holds read_word and every other row its complement."""
    return {row: read_word if row == READ_ROW else read_word ^ 0xFFFF for row in range(WORDS)}


def dout_loads(clock="0"):
    """A flop's D pin and 10 fF of wire on each dout; the macro benches clock them from clk."""
    lines = ["* dout loads"]
    for bit in range(BITS):
        lines.append(f"xload{bit} {clock} dout{bit} 0 0 vdd_bench vdd_bench load_q{bit} "
                     "sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cload{bit} dout{bit} 0 10f")
    return lines


def run_lines(stop, saved, data):
    """The transient and the table of the saved nets."""
    return [
        f"tran 10p {stop / NANO:.3f}n 0 {MAX_STEP / PICO:.0f}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(f"v({name})" for name in saved),
    ]


def deck(title, header, library, body, levels, saved, stop, control=True):
    """A block deck; without control, for a session that runs it with run_lines."""
    lines = [
        title,
        f".include {header}",
        f".include {library.column_path}",
        f".include {library.path}",
        "vdd vdd 0 {vdd}",
        "vdd_bench vdd_bench 0 {vdd}",
        "",
        *body,
        "",
        *hold.hold_lines(levels),
        "",
        f".options {OPTIONS}",
        ".save " + " ".join(f"v({name})" for name in saved),
    ]
    if control:
        lines += [".control", *run_lines(stop, saved, "block.dat"), ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(text, folder, name):
    path = os.path.join(folder, name)
    log = ngspice.run(text, path, name, timeout=900)
    ngspice.measures(log, [])
    return function.read_table(os.path.join(path, "block.dat"))


def crossing(table, name, vdd, sense, after, before=None):
    """The first crossing of vdd/2 by name in the direction sense (+1 up), after a time."""
    for time, direction in function.crossings(table["time"], function.column(table, name),
                                              vdd / 2):
        if direction == sense and time > after and (before is None or time < before):
            return time
    raise CheckError(f"{name} does not {'rise' if sense > 0 else 'fall'} through vdd/2 "
                     f"after {after / NANO:.3f} ns")


def level_at(table, name, time, vdd):
    return function.value_at(table["time"], function.column(table, name), time) > vdd / 2


# row path: clk pin to the wordline and to the dummy wordline

IDLE_EDGE = 1.5e-9
ACCESS_EDGE = 5e-9
ROW_STOP = 8.5e-9
ROW_FROM, ROW_TO = 0, READ_ROW


def row_deck(header, library, macro_path):
    """Control, decoder, every wordline driver into its row of 16 columns, and the replica.

    trip is held low at control, so the access edge's wordline stays up and nothing past the
    dummy wordline acts. The first edge samples cs low and loads the address flops.
    """
    half = (IDLE_EDGE + ACCESS_EDGE) / 2
    body = driven("clk", 0, [(IDLE_EDGE, 1), (half, 0), (ACCESS_EDGE, 1)])
    body += driven("cs", 0, [(half, 1)])
    for bit in range(4):
        body += driven(f"addr{bit}", (ROW_FROM >> bit) & 1, [(half, (ROW_TO >> bit) & 1)])
    inputs = ("clk cs 0 addr3 addr2 addr1 addr0 " + " ".join(["0"] * BITS))
    data = " ".join(f"data{bit}" for bit in range(BITS - 1, -1, -1))
    body += [
        f"xcontrol {inputs} 0 dummy_wl wl_enable precharge_n write_enable sense_enable "
        f"sense_enable_n {data} "
        "row_addr3 row_addr2 row_addr1 row_addr0 vdd 0 control",
        "xdecoder row_addr3 row_addr2 row_addr1 row_addr0 wl_enable "
        + " ".join(f"select{row}_n" for row in range(WORDS)) + " vdd 0 row_decoder",
        *[f"xdriver{row} select{row}_n wl{row} vdd 0 wordline_driver" for row in range(WORDS)],
        "* the replica's trip goes to its own net, held off control",
        "xreplica wl_enable trip_replica dummy_wl vdd 0 replica_timer",
        *columns({row: f"wl{row}" for row in range(WORDS)}),
        *output_stage(macro_path),
        "* clk carries the dout loads' clock pins, as in the macro benches",
        *dout_loads("clk"),
    ]
    levels = cell_levels(library.nets, array_words(READ_WORD))
    levels.update(latch_levels(0))
    saved = ["clk", "wl_enable", "dummy_wl", f"wl{ROW_TO}", "xcontrol.active"]
    return deck("model_check row path", header, library, body, levels, saved, ROW_STOP)


def row_figures(table, vdd):
    if level_at(table, "xcontrol.active", ACCESS_EDGE - 1e-9, vdd):
        raise CheckError("row path: the cycle flop is set before the access edge")
    clk = crossing(table, "clk", vdd, 1, ACCESS_EDGE - 1e-9)
    return {
        "clk_to_wordline_ns": (crossing(table, f"wl{ROW_TO}", vdd, 1, clk) - clk) / NANO,
        "clk_to_dummy_wordline_ns": (crossing(table, "dummy_wl", vdd, 1, clk) - clk) / NANO,
    }


# self-timed path: dummy wordline to trip to sense_enable at 16 columns

TIMER_EDGE = 4e-9
TIMER_STOP = 7e-9


def timer_deck(header, library, macro_path):
    """Replica timer and control's sense_enable gate into 16 columns that read a row.

    wl_enable comes from a kit buffer and buf_6, as at control's output. Control's own clock
    edge samples cs and we low first, so its cycle flop is clear and sense_enable opens on
    trip. The columns read their row through a row gate and a wordline driver fed by the same
    wl_enable, so the sense amplifiers switch as in a read.
    """
    body = driven("clk", 0, [(1.5e-9, 1), (2.5e-9, 0)])
    body += driven("wl_enable_input", 0, [(TIMER_EDGE, 1)])
    body.append("xwl_enable_buffer wl_enable_input 0 0 vdd vdd wl_enable sky130_fd_sc_hd__buf_6")
    inputs = "clk 0 0 0 0 0 0 " + " ".join(["0"] * BITS)
    data = " ".join(f"data{bit}" for bit in range(BITS - 1, -1, -1))
    body += [
        "* control's own wl_enable is left unloaded; the replica takes the bench's",
        f"xcontrol {inputs} trip dummy_wl control_wl_enable precharge_n write_enable sense_enable "
        f"sense_enable_n {data} row_addr3 row_addr2 row_addr1 row_addr0 vdd 0 control",
        "xreplica wl_enable trip dummy_wl vdd 0 replica_timer",
        "xread_gate wl_enable vdd vdd 0 0 vdd vdd read_select_n sky130_fd_sc_hd__nand3_1",
        "xread_driver read_select_n wl_read vdd 0 wordline_driver",
        *columns({READ_ROW: "wl_read"}),
        *output_stage(macro_path),
        *dout_loads(),
    ]
    levels = cell_levels(library.nets, array_words(READ_WORD))
    levels.update(latch_levels(READ_WORD ^ 0xFFFF))
    saved = ["dummy_wl", "trip", "sense_enable", "xcontrol.active"]
    return deck("model_check self-timed path", header, library, body, levels, saved, TIMER_STOP)


def timer_figures(table, vdd):
    if level_at(table, "xcontrol.active", TIMER_EDGE - 0.5e-9, vdd):
        raise CheckError("self-timed path: the cycle flop is set before the wordline")
    dummy = crossing(table, "dummy_wl", vdd, 1, TIMER_EDGE - 0.5e-9)
    trip = crossing(table, "trip", vdd, 1, dummy)
    sense = crossing(table, "sense_enable", vdd, 1, trip)
    return {
        "wordline_to_trip_ns": (trip - dummy) / NANO,
        "trip_to_sense_enable_ns": (sense - trip) / NANO,
    }


# column: sense_enable to the sense outputs

PRECHARGE_EDGE = 2.7e-9
WORDLINE_EDGE = 3e-9
COLUMN_STOP = 7e-9


COLUMN_SAVED = (["wl_read", "sense_enable"] + [f"sa_out{bit}" for bit in range(BITS)]
                + [f"sa_outb{bit}" for bit in range(BITS)] + [f"dout{bit}" for bit in range(BITS)])


def column_deck(header, library, macro_path, sense_source, control=True):
    """16 columns reading row 15, with sense_enable from a kit-buffer edge at sense_source.

    The drivers are the cells that drive these nets in the macro: inv_6 for precharge_n,
    a row gate and wordline driver for the wordline, and clkinv_8 for sense_enable.
    """
    body = driven("precharge_input", 1, [(PRECHARGE_EDGE, 0)])
    body.append("xprecharge_driver precharge_input 0 0 vdd vdd precharge_n "
                "sky130_fd_sc_hd__inv_6")
    body += driven("wl_enable", 0, [(WORDLINE_EDGE, 1)])
    body += [
        "xread_gate wl_enable vdd vdd 0 0 vdd vdd read_select_n sky130_fd_sc_hd__nand3_1",
        "xread_driver read_select_n wl_read vdd 0 wordline_driver",
    ]
    body += driven("sense_input", 1, [(sense_source, 0)])
    body += sense_drivers()
    body += [
        "vwrite_enable write_enable 0 0",
        *[f"vdata{bit} data{bit} 0 0" for bit in range(BITS)],
        *columns({READ_ROW: "wl_read"}),
        *output_stage(macro_path),
        *dout_loads(),
    ]
    levels = cell_levels(library.nets, array_words(READ_WORD))
    levels.update(latch_levels(READ_WORD ^ 0xFFFF))
    return deck("model_check column", header, library, body, levels, COLUMN_SAVED, COLUMN_STOP,
                control)


def settled(table, name, vdd, sense, after):
    """The last crossing of vdd/2 by name in the direction sense (+1 up) after a time, where
    the net must end on the far side."""
    found = [time for time, direction in function.crossings(
        table["time"], function.column(table, name), vdd / 2)
        if direction == sense and time > after]
    ends_high = level_at(table, name, table["time"][-1], vdd)
    if not found or ends_high != (sense > 0):
        raise CheckError(f"{name} does not settle {'high' if sense > 0 else 'low'} after "
                         f"{after / NANO:.3f} ns")
    return found[-1]


def column_figures(table, vdd):
    """Wordline and sense_enable times, sense_enable to the falling sense output by state, and
    the falling sense output to dout by dout edge.

    A stored 1 pulls blb, so sa_outb falls and dout rises; a stored 0 pulls bl and sa_out, and
    dout falls. Each edge is the last crossing of the read, after which the net stays. At the
    fast corners the latch can settle before sense_enable reaches 50%, so that delay may be
    negative there. The output stage runs in this deck behind the real sense outputs, with the
    macro's sense_enable_n driver and the dout loads. Every dout must end at the row's word,
    or the read itself failed.
    """
    wordline = crossing(table, "wl_read", vdd, 1, WORDLINE_EDGE - 0.5e-9)
    sense = crossing(table, "sense_enable", vdd, 1, wordline - 0.5e-9)
    delays = {"q1": [], "q0": []}
    outputs = {"rise": [], "fall": []}
    for bit in range(BITS):
        stored = (READ_WORD >> bit) & 1
        falling = f"sa_outb{bit}" if stored else f"sa_out{bit}"
        start = settled(table, falling, vdd, -1, wordline)
        end = settled(table, f"dout{bit}", vdd, 1 if stored else -1, wordline)
        delays["q1" if stored else "q0"].append(start - sense)
        outputs["rise" if stored else "fall"].append(end - start)
    end = table["time"][-1] - 0.1e-9
    word = sum(1 << bit for bit in range(BITS) if level_at(table, f"dout{bit}", end, vdd))
    if word != READ_WORD:
        raise CheckError(f"column: dout ends at {word:#06x}, the row holds {READ_WORD:#06x}")
    return (wordline, sense, {state: max(values) / NANO for state, values in delays.items()},
            {edge: max(values) / NANO for edge, values in outputs.items()})


# whole macro: one read with every dout bit moving


def macro_plan():
    plan = setup_hold.Plan()
    word = setup_hold.START_WORDS[setup_hold.PRIMER_ROW]
    plan.dout = word ^ 0xFFFF
    plan.step(cs=0, we=0, address=setup_hold.PRIMER_ROW, din=0)
    plan.clock(setup_hold.Check(plan.next_edge(), "idle", setup_hold.PRIMER_ROW, 0))
    edge = plan.step(cs=1, we=0, address=setup_hold.PRIMER_ROW, din=0)
    plan.clock(setup_hold.Check(edge, "read", setup_hold.PRIMER_ROW, word))
    return plan


def macro_access(header, library, folder, vdd):
    """Read access of the whole macro, clk pin to the last dout bit at vdd/2, in ns."""
    plan = macro_plan()
    text = setup_hold.deck(plan, header, library, MAX_STEP, OPTIONS)
    path = os.path.join(folder, "macro_read")
    log = ngspice.run(text, path, "macro_read", timeout=1800)
    ngspice.measures(log, [])
    table = function.read_table(os.path.join(path, "round.dat"))
    try:
        setup_hold.judge(table, plan, library.nets, vdd)
    except setup_hold.BenchError as exc:
        raise CheckError(f"macro read: {exc}") from exc

    edge = plan.edges[-1]
    clk = crossing(table, "clk", vdd, 1, edge - 1e-9)
    latest = 0.0
    for bit in range(BITS):
        sense = 1 if (plan.checks[-1].word >> bit) & 1 else -1
        latest = max(latest, crossing(table, f"dout{bit}", vdd, sense, clk,
                                      clk + setup_hold.DOUT_VALID) - clk)
    return latest / NANO


# the model in Icarus


def write_parameters(path, values, corner):
    with open(path, "w") as handle:
        handle.write(f"# habsram16 model parameters, model_check at {corner}\n")
        handle.write(f"access_ns {values['access_ns']:.6f}\n")
        handle.write(f"qcrit_q1_fc {values['qcrit_q1_fc']:.6f}\n")
        handle.write(f"qcrit_q0_fc {values['qcrit_q0_fc']:.6f}\n")


MODEL_FIGURE = re.compile(r"^model_access_ns = (\S+)$")


def model_access(parameters, folder):
    """The model's access time from its own read in Icarus, in ns."""
    binary = os.path.join(folder, "model_access.vvp")
    for source in (MODEL, MODEL_BENCH):
        if not os.path.exists(source):
            raise CheckError(f"{source} is missing")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL_BENCH, MODEL],
                                 capture_output=True, text=True, check=False)
    if compile_run.returncode != 0:
        raise CheckError("iverilog: " + (compile_run.stderr or compile_run.stdout).strip())
    run = subprocess.run(["vvp", "-n", binary, f"+habsram16_params={parameters}"],
                         capture_output=True, text=True, cwd=folder, timeout=120, check=False)
    with open(os.path.join(folder, "model_access.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CheckError(f"vvp exit {run.returncode}: " + (run.stderr or run.stdout).strip())
    return parse_model_log(run.stdout)


def parse_model_log(text):
    found = []
    for line in text.splitlines():
        match = MODEL_FIGURE.match(line.strip())
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError as exc:
                raise CheckError(f"model: unreadable figure in {line!r}") from exc
    if len(found) != 1:
        raise CheckError(f"model: {len(found)} model_access_ns lines, one expected")
    if "FAIL" in text:
        raise CheckError("model: its read failed")
    return found[0]


# composition


def compose(figures):
    """The read access from the block delays, in ns, along the path that times a read.

    A stored 1 gives a rising dout and a stored 0 a falling one, so each state's sense
    delay adds to its own dout edge.
    """
    front = (figures["clk_to_dummy_wordline_ns"] + figures["wordline_to_trip_ns"]
             + figures["trip_to_sense_enable_ns"])
    return front + max(
        figures["sense_enable_to_output_q1_ns"] + figures["output_to_dout_rise_ns"],
        figures["sense_enable_to_output_q0_ns"] + figures["output_to_dout_fall_ns"])


def error_pct(model, reference):
    if reference <= 0:
        raise CheckError(f"macro read access {reference} ns")
    return abs(model - reference) / reference * 100


def next_source(tried, target):
    """The next source time for a placed edge from the (source, placed) pairs so far.

    The first correction takes the edge to move with its source; later ones use the secant of
    the last two tries, because the sense amplifiers load sense_enable by how far the bitlines
    have split, so the driver's delay moves a little with the placement.
    """
    source, placed = tried[-1]
    slope = 1.0
    if len(tried) > 1:
        before_source, before_placed = tried[-2]
        if source != before_source and placed != before_placed:
            slope = (placed - before_placed) / (source - before_source)
    return source + (target - placed) / slope


def sense_source_lines(source, vdd):
    """Move the column deck's sense_enable source edge to source, in a running session."""
    points = " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in steps(1, [(source, 0)]))
    return [f"alter @vsense_input_source[pwl] = [ {points} ]"]


def place_sense(header, library, macro_path, folder, vdd, target):
    """Column figures with sense_enable target after the wordline, by up to PLACEMENT_RUNS runs.

    The runs share one ngspice session, which parses the 16 columns once; each run after the
    first only moves the sense_enable source.
    """
    source = WORDLINE_EDGE + target
    path = os.path.join(folder, "column")
    os.makedirs(path, exist_ok=True)
    session = ngspice.Session(column_deck(header, library, macro_path, source, control=False),
                              path, "column", timeout=900)
    tried = []
    try:
        for attempt in range(PLACEMENT_RUNS):
            if attempt:
                session.batch(sense_source_lines(source, vdd))
            data = f"column{attempt}.dat"
            session.batch(run_lines(COLUMN_STOP, COLUMN_SAVED, data) + ["destroy all"])
            table = function.read_table(os.path.join(path, data))
            wordline, sense, delays, outputs = column_figures(table, vdd)
            placed = sense - wordline
            if abs(placed - target) <= PLACEMENT_TOLERANCE:
                return placed, delays, outputs
            tried.append((source, placed))
            source = next_source(tried, target)
    finally:
        session.close()
    raise CheckError(f"column: sense_enable {placed / NANO:.4f} ns after the wordline, "
                     f"{target / NANO:.4f} ns asked")


def per_state_qcrit(header, vdd, folder, column_path, pool):
    """Critical charge of each stored state of the column's farthest cell, as qcrit_fresh finds it."""
    text = netlist.read(column_path)
    q = qcrit.column_net(text, "xcell15.q")
    qb = qcrit.column_net(text, "xcell15.qb")
    cells = qcrit.column_deck(column_path)
    strikes = {"q1": qcrit.Strike(cells, True, q, qb), "q0": qcrit.Strike(cells, False, qb, q)}
    return {state: pool.submit(qcrit.critical_charge, strike, header, vdd, folder,
                               f"column_{state}", 33 * PICO)
            for state, strike in strikes.items()}


def run(header, column_path, folder, vdd, corner, jobs=JOBS):
    """Every figure of the bench.

    The decks of 16 columns and the macro read take 2 to 3 GB each, as much as any whole-macro
    bench, so they run one at a time; the two Qcrit searches on one column are small and run
    beside them.
    """
    library = setup_hold.Library(column_path, os.path.join(ROOT, "cells"), folder, BENCH_CELLS)
    macro_path = os.path.join(ROOT, "cells", "habsram16.spice")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        qcrit_runs = per_state_qcrit(header, vdd, folder, column_path, pool)

        row = row_figures(simulate(row_deck(header, library, macro_path), folder, "row"), vdd)
        timer = timer_figures(simulate(timer_deck(header, library, macro_path), folder,
                                       "timer"), vdd)
        target = (row["clk_to_dummy_wordline_ns"] + timer["wordline_to_trip_ns"]
                  + timer["trip_to_sense_enable_ns"] - row["clk_to_wordline_ns"]) * NANO
        placed, sense, edges = place_sense(header, library, macro_path, folder, vdd, target)
        macro = macro_access(header, library, folder, vdd)
        qcrit_figures = {state: future.result() for state, future in qcrit_runs.items()}

    figures = dict(row)
    figures.update(timer)
    figures.update({
        "wordline_to_sense_enable_ns": placed / NANO,
        "sense_enable_to_output_q1_ns": sense["q1"],
        "sense_enable_to_output_q0_ns": sense["q0"],
        "sense_enable_to_output_ns": max(sense.values()),
        "output_to_dout_rise_ns": edges["rise"],
        "output_to_dout_fall_ns": edges["fall"],
        "output_to_dout_ns": max(edges.values()),
        "qcrit_q1_fc": qcrit_figures["q1"],
        "qcrit_q0_fc": qcrit_figures["q0"],
    })
    figures["composed_access_ns"] = compose(figures)

    parameters = os.path.join(folder, "habsram16_params.txt")
    write_parameters(parameters, {"access_ns": figures["composed_access_ns"],
                                  "qcrit_q1_fc": figures["qcrit_q1_fc"],
                                  "qcrit_q0_fc": figures["qcrit_q0_fc"]}, corner)
    figures["model_access_ns"] = model_access(parameters, folder)
    figures["macro_access_ns"] = macro
    figures["access_error_pct"] = error_pct(figures["model_access_ns"], figures["macro_access_ns"])
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m habsram.model_check", file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        column_path = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as exc:
        print(f"model_check: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    if not os.path.exists(header):
        print(f"model_check: {header} is missing", file=sys.stderr)
        return 1
    try:
        figures = run(header, column_path, folder, vdd, corner)
    except (CheckError, setup_hold.BenchError, ngspice.SimulationError, netlist.NetError,
            function.CheckError, qcrit.search.SearchError, OSError,
            subprocess.TimeoutExpired) as exc:
        print(f"model_check: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
