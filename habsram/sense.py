"""Sense offset over bitline split, the column_sense command bench (python3 -m habsram.sense)."""

import argparse
import os
import re
import sys

from . import function, hold, netlist, ngspice
from .sequence import checkerboard

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COLUMNS = 16
ROWS = 16

COLUMN_PORTS = (
    ["bl", "blb"] + [f"wl{row}" for row in range(ROWS)]
    + ["precharge_n", "sense_enable", "write_enable", "data", "sa_out", "sa_outb", "vdd", "vss"]
)

# Blocks of the slice taken from cells/ unless the listed netlist defines them, in include order
BLOCKS = [
    "bitcell_half",
    "bitcell",
    "precharge",
    "sense_amp",
    "write_driver",
    "column",
    "wordline_driver",
    "row_decoder",
    "dummy_row",
    "replica_column",
    "replica_timer",
    "control",
]
STANDARD_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)

PICO = 1e-12
NANO = 1e-9
MILLI = 1e-3
FEMTO = 1e-15

# Timing of the read
CLOCK_AT = 4 * NANO
READ_LENGTH = 3 * NANO
BOUND = 1 * NANO
DECIDE_AFTER = 150 * PICO
STOP_AFTER = 20 * PICO

# Sink window, from the precharge release to just before sense_enable
SINK_DELAY = 50 * PICO
SINK_LEAD = 80 * PICO
SINK_EDGE = 10 * PICO

# Checks of each run
IDLE_BEFORE = 100 * PICO
IDLE_LOW = 0.1
PRECHARGED = 0.95
WORDLINE_OFF = 0.05
HELD_DRIFT = 5 * MILLI
# The held bitline follows the sunk one by about 9% through the latch and the wire coupling
HELD_SHARE = 0.15
RESOLVED = 0.5
SINK_CAPACITANCE = (10 * FEMTO, 80 * FEMTO)

# Search on the sink current. The offset sigma is 8 to 18 mV, so the first step aims at 25 mV
# and the bracket may grow to 200 mV. The sink sees about 42 fF (bitline and latch node,
# extracted column at tt), which only sets the first step.
BITLINE_GUESS = 42 * FEMTO
FIRST_SPLIT = 25 * MILLI
WIDEST_SPLIT = 200 * MILLI
CLOSE = 0.5 * MILLI
MOST_TRIALS = 10

# Waveform table thinning for the trial sources
SOURCE_TOLERANCE = 0.5 * MILLI
STATE = "state.dat"

READ_PROBES = ["vdd", "clk", "wl_enable", "dummy_wl", "precharge_n", "sense_enable",
               "write_enable", "data0", "wl0", "bl", "blb", "sa_out", "sa_outb"]
TRIAL_PROBES = ["wl0", "sense_enable", "bl", "blb", "sa_out", "sa_outb"]
DRIVEN = ["precharge_n", "sense_enable", "write_enable", "data0"]
DELVTO = re.compile(rf"^@(\S+)\[delvto\]\s*=\s*({ngspice.NUMBER})\s*$", re.M | re.I)


class BenchError(RuntimeError):
    """A bench run whose result cannot be trusted: a failed check, a missing net or a lost search."""


# Netlist
def check_column(text, path):
    cells = netlist.subcircuits(text)
    if "column" not in cells:
        raise BenchError(f"{path}: no .subckt column")
    ports = cells["column"][0]
    if ports != COLUMN_PORTS:
        raise BenchError(f"{path}: column ports are {' '.join(ports)}, "
                         f"expected {' '.join(COLUMN_PORTS)}")


class Library:
    """The listed netlist and the slice's other blocks from cells/, written once a sample."""

    def __init__(self, netlist_path, folder):
        text = netlist.read(netlist_path)
        check_column(text, netlist_path)
        listed = netlist.subcircuits(text)
        blocks = []
        for block in BLOCKS:
            if block not in listed:
                with open(os.path.join(ROOT, "cells", f"{block}.spice")) as source:
                    blocks.append(source.read())
        used = {name.lower() for name in STANDARD_CELL.findall(
            "\n".join(blocks + slice_lines() + column_lines()))}
        try:
            netlist.require_listed(listed, used, netlist_path)
        except netlist.NetError as exc:
            raise BenchError(str(exc)) from exc

        self.path = os.path.join(folder, "slice_cells.spice")
        with open(self.path, "w") as handle:
            handle.write("* slice blocks that the listed netlist lacks\n")
            handle.write("\n".join(blocks) + "\n")
        self.includes = [f".include {netlist_path}", f".include {self.path}"]
        self.text = text + "\n" + "\n".join(blocks)
        self.cells = netlist.subcircuits(self.text)
        self.devices = trial_devices(self.cells)
        self.state = trial_nets(self.cells)


def devices_in(cells, cell, prefix):
    """ngspice paths of the kit transistors inside an instance of cell, in netlist order."""
    found = []
    for line in cells[cell][1]:
        if line[0].lower() not in "xm":
            continue
        name, _, master = netlist.element_nodes(line)
        if name[0] == "m":
            found.append(f"m.{prefix}.{name}")
        elif master.startswith("sky130_fd_pr__"):
            found.append(f"m.{prefix}.{name}.m{master}")
        elif master in cells:
            found += devices_in(cells, master, f"{prefix}.{name}")
        else:
            raise BenchError(f"{cell}: instance {name} of {master}, which is not defined")
    return found


def trial_devices(cells):
    """Every transistor of the trial deck: the column under test and its output gating."""
    found = []
    for line in column_lines():
        if line.startswith("x"):
            name, _, master = netlist.element_nodes(line)
            found += devices_in(cells, master, name)
    if not found:
        raise BenchError("no transistors found in the column under test")
    return found


def nets_in(cells, cell, prefix):
    """ngspice paths of the nets inside an instance of cell, kit devices' own nodes left out."""
    ports, lines = cells[cell]
    found = []
    for line in lines:
        name, nodes, master = netlist.element_nodes(line)
        found += [f"{prefix}.{node}" for node in nodes if node not in ports and node != "0"]
        if name[0] == "x" and master in cells:
            found += nets_in(cells, master, f"{prefix}.{name}")
    return found


def storage_nodes(library, cell, instance, inside=""):
    """The q and qb nets of a cell instance, hierarchical (x.q) or flattened (x_q)."""
    try:
        return tuple(f"{instance}." + netlist.resolve(library.text, cell, f"{inside}{node}")
                     for node in ("q", "qb"))
    except netlist.NetError as exc:
        raise BenchError(f"no storage nodes for {instance}.{inside}: {exc}") from exc


def stored_cells(library):
    """(q, qb, level) of every cell on the bitline pair and on the selected row.

    Row r of bit b holds bit b of the macro benches' checkerboard word for address r (0xAAAA
    on even rows, 0x5555 on odd ones), so the read cell (row 0, bit 0) holds 0 and the read
    pulls bl low. q holds the stored bit, level is 1 for a stored 1.
    """
    cells = []
    for row in range(ROWS):
        q, qb = storage_nodes(library, "column", "xcol", f"xcell{row}.")
        cells.append((q, qb, checkerboard(row) & 1))
    for bit in range(1, COLUMNS):
        q, qb = storage_nodes(library, "bitcell", f"xrow{bit}")
        cells.append((q, qb, checkerboard(0) >> bit & 1))
    return cells


def stored_lines(library):
    """Start-up state of every stored cell and of the output latch, which starts reset.

    The nodes are pulled to their levels in the operating point and let go by 100 ps
    (habsram.hold), long before the trials' start; check_stored proves that each kept it.
    """
    levels = {}
    for q, qb, high in held_states(library):
        levels[q] = "{vdd}" if high else 0
        levels[qb] = 0 if high else "{vdd}"
    return hold.hold_lines(levels)


def held_states(library):
    """The stored cells and the output latch, which starts reset."""
    return stored_cells(library) + [("latch", "latch_n", 0)]


def check_stored(table, vdd, clock_at, cells):
    """Every stored cell and the latch must still hold their states where the trials start."""
    before = clock_at - IDLE_BEFORE
    for q, qb, high in cells:
        for node, level in ((q, high), (qb, 1 - high)):
            value = value_at(table, node, before)
            if abs(value - level * vdd) > IDLE_LOW * vdd:
                raise BenchError(f"{node} is at {value:.3f} V before the clock edge, not at its "
                                 "stored level")


def trial_nets(cells):
    """Undriven nets of the trial deck, whose read values start every trial."""
    driven = set(DRIVEN) | {f"wl{row}" for row in range(ROWS)} | {"vdd", "0"}
    found = []
    for line in column_lines():
        name, nodes, master = netlist.element_nodes(line)
        found += [node for node in nodes if node not in driven]
        if master not in cells:
            raise BenchError(f"instance {name} of {master}, which is not defined")
        found += nets_in(cells, master, name)
    return list(dict.fromkeys(found))


# Decks
def column_lines():
    """The column under test and its output gating, first in both decks (same mismatch)."""
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    return [
        f"xcol bl blb {wordlines} precharge_n sense_enable write_enable data0 sa_out sa_outb"
        " vdd 0 column",
        "xset sense_enable_n sa_outb 0 0 vdd vdd set sky130_fd_sc_hd__nor2_2",
        "xreset sense_enable_n sa_out 0 0 vdd vdd reset sky130_fd_sc_hd__nor2_2",
        "xlatch reset latch_n 0 0 vdd vdd latch sky130_fd_sc_hd__nor2_1",
        "xlatch_n set latch 0 0 vdd vdd latch_n sky130_fd_sc_hd__nor2_4",
    ]


def slice_lines():
    data = " ".join(f"data{bit}" for bit in range(15, -1, -1))
    selects = " ".join(f"select{row}_n" for row in range(ROWS))
    # The supplies are up from t = 0, so the operating point holds the cells' stored state.
    # A ramp from 0 V would let every cell power up into its own mismatch's favourite.
    lines = [
        "vdd vdd 0 {vdd}",
        "vdd_bench vdd_bench 0 {vdd}",
        "",
        "* bench inputs through buf_2: cs high, we, addr and din low, one clk edge",
        "vclk_source clk_source 0 PWL(0 0 {clock_at - 50p} 0 {clock_at + 50p} {vdd})",
        "xclk_buffer clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2",
        "xcs_buffer vdd_bench 0 0 vdd_bench vdd_bench cs sky130_fd_sc_hd__buf_2",
        "xlow_buffer 0 0 0 vdd_bench vdd_bench low sky130_fd_sc_hd__buf_2",
        "",
        "* read path",
        "xcontrol clk cs " + " ".join(["low"] * 21)
        + f" trip dummy_wl wl_enable precharge_n write_enable sense_enable sense_enable_n {data}"
        " row_addr3 row_addr2 row_addr1 row_addr0 vdd 0 control",
        f"xdecoder row_addr3 row_addr2 row_addr1 row_addr0 wl_enable {selects} vdd 0 row_decoder",
    ]
    lines += [f"xdriver{row} select{row}_n wl{row} vdd 0 wordline_driver" for row in range(ROWS)]
    lines += [
        "xreplica wl_enable trip dummy_wl vdd 0 replica_timer",
        "",
        "* the other 15 columns on the selected row",
    ]
    for bit in range(1, COLUMNS):
        lines += [
            f"xrow{bit} bl{bit} blb{bit} wl0 vdd 0 bitcell",
            f"xprecharge{bit} bl{bit} blb{bit} precharge_n vdd precharge",
            f"xsense{bit} bl{bit} blb{bit} sense_enable sa_out{bit} sa_outb{bit} vdd 0 sense_amp",
            f"xwrite{bit} bl{bit} blb{bit} data{bit} write_enable vdd 0 write_driver",
            f"cbl{bit} bl{bit} 0 {{bitline_load}}",
            f"cblb{bit} blb{bit} 0 {{bitline_bar_load}}",
        ]
    return lines


def threshold_lines(devices):
    return [f"print @{device}[delvto]" for device in devices]


def control_lines(stop, bound, data, probes, devices, state=()):
    lines = [
        ".control",
        f"tran {bound:.4e} {stop:.6e} 0 {bound:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(f"v({name})" for name in probes),
    ]
    if state:
        lines.append(f"wrdata {STATE} " + " ".join(f"v({name})" for name in state))
    return lines + [*threshold_lines(devices), ".endc"]


def read_deck(header, library, clock_at=CLOCK_AT, stop=CLOCK_AT + READ_LENGTH, bound=BOUND):
    probes = READ_PROBES + [node for q, qb, _ in held_states(library) for node in (q, qb)]
    return "\n".join([
        "* column_sense read on the read-path slice",
        f".include {header}",
        *library.includes,
        # A tight truncation error in place of a small step bound. On tt sample 1 of the
        # extracted column (signoff sim signoff/habsram16.toml column_sense --corner tt),
        # sense_enable lands 3.7 ps from a read bounded at 5 ps, with a sixth of its time
        # points, where trtol=2 is 11 ps off and the default 49 ps.
        ".options trtol=1 klu bypass=1",
        "",
        "* other columns' bitlines: drawn wire (bl 14.5 fF, blb 14.9 fF, make wire-loads at tt)",
        "* and 15 access drains of about 0.3 fF (kit junction model at the cell's ad and pd)",
        ".param bitline_load=19.0f bitline_bar_load=19.4f",
        f".param clock_at={clock_at:.6e}",
        "",
        *column_lines(),
        "",
        *slice_lines(),
        "",
        "* other columns' wordline wire on the selected row, 15 x 1.40 fF (make wire-loads at tt)",
        "cwordline wl0 0 21.0f",
        "",
        "* stored cells and a reset output latch",
        *stored_lines(library),
        "",
        f".save {' '.join(f'v({name})' for name in probes + library.state)}",
        *control_lines(stop, bound, "read.dat", probes, library.devices, library.state),
        ".end",
        "",
    ])


def source_points(time, values, stop, start=None, tolerance=SOURCE_TOLERANCE):
    """PWL points of a waveform up to stop, dropping those that a straight line already gives.

    With a start, the points begin at the waveform's value there, in time counted from start.
    """
    if time[-1] < stop:
        raise BenchError(f"the read ends at {time[-1]:.4e} s, before the trial's {stop:.4e} s")
    if start is not None:
        first = next(index for index, at in enumerate(time) if at > start)
        try:
            values = [function.value_at(time, values, start)] + list(values[first:])
        except function.CheckError as exc:
            raise BenchError(f"the read has no value at the trials' start: {exc}") from exc
        time = [0.0] + [at - start for at in time[first:]]
        stop -= start
    end = next(index for index, at in enumerate(time) if at >= stop)
    kept = [0]
    for index in range(1, end):
        start = kept[-1]
        t0, v0 = time[start], values[start]
        t1, v1 = time[index + 1], values[index + 1]
        worst = 0.0
        for middle in range(start + 1, index + 1):
            line = v0 + (v1 - v0) * (time[middle] - t0) / (t1 - t0)
            worst = max(worst, abs(values[middle] - line))
        if worst > tolerance:
            kept.append(index)
    kept.append(end)
    return " ".join(f"{time[index]:.6e} {values[index]:.6e}" for index in kept)


def sink_points(current, sink_on, sink_off):
    return (f"0 0 {sink_on:.6e} 0 {sink_on + SINK_EDGE:.6e} {current:.6e} "
            f"{sink_off:.6e} {current:.6e} {sink_off + SINK_EDGE:.6e} 0")


class Trials:
    """The offset search's trials of one sample: the column alone, read cell off, one sink.

    The deck holds only the column under test and its output gating, with every wordline
    port tied low and the control ports driven by the read's own waveforms, so it runs in
    well under a second where the slice takes several. Both decks place these instances
    first, so they draw the same mismatch, and the printed thresholds are compared with the
    read's. A trial starts on the idle slice just before the clock edge, from an operating
    point with every undriven net held at the read's value there. It does not repeat the
    read's settling from its operating point, and it carries the read's slow nodes, such as
    the latch tail.

    The deck is loaded once into one ngspice session, so every trial runs on the same draw.
    Each bitline has a sink, a voltage-controlled current source driven by a unit-shaped
    window; a trial sets the gain of the sunk bitline's source, which is the sink current,
    and runs the transient again. The other sink stays at zero.
    """

    def __init__(self, sunk):
        if sunk not in ("bl", "blb"):
            raise BenchError(f"no bitline named {sunk}")
        self.sunk = sunk

    def deck(self, header, library, read):
        time = read.table["time"]
        start = read.start()
        stop = read.stop()
        sink_on, sink_off = (at - start for at in read.window())
        lines = [
            "* column_sense offset trials: the column alone, wordlines low, one bitline sink",
            f".include {header}",
            *library.includes,
            ".options trtol=1",
            "",
            *column_lines(),
            "",
            "vdd vdd 0 {vdd}",
            "* control ports as in the read, from its idle state before the clock edge",
        ]
        for name in DRIVEN:
            points = source_points(time, column(read.table, name), stop, start)
            lines.append(f"v{name} {name} 0 PWL({points})")
        lines += ["* every other net held at its read value for the operating point"]
        lines += [f".ic v({name})={value:.6e}" for name, value in read.state.items()]
        lines += ["* read cell off: every wordline port tied low"]
        lines += [f"vwl{row} wl{row} 0 0" for row in range(ROWS)]
        lines += [
            "",
            "* sinks: the window is 1 V while the sink acts, and each gain is a current in A",
            f"vsink_window sink_window 0 PWL({sink_points(1.0, sink_on, sink_off)})",
            "gsink_bl bl 0 sink_window 0 0",
            "gsink_blb blb 0 sink_window 0 0",
            "",
            f".save {' '.join(f'v({name})' for name in TRIAL_PROBES)}",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def commands(self, current, read, data, bound=BOUND):
        """One trial: the sink current, the transient from the trials' start, its table."""
        return [
            f"alter gsink_{self.sunk} gain={current:.9e}",
            f"tran {bound:.4e} {read.stop() - read.start():.6e} 0 {bound:.4e}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {data} " + " ".join(f"v({name})" for name in TRIAL_PROBES),
            "destroy all",
        ]


# Runs
def thresholds(log, devices):
    """{device: delvto} printed by a run; every device must be there."""
    found = {match.group(1).lower(): float(match.group(2)) for match in DELVTO.finditer(log)}
    missing = [device for device in devices if device not in found]
    if missing:
        raise BenchError(f"no threshold printed for {missing[0]} and {len(missing) - 1} more")
    return {device: found[device] for device in devices}


def simulate(text, folder, name, data, devices):
    """Run one deck in its own ngspice process; its waveform table and printed thresholds."""
    log = ngspice.run(text, folder, name)
    ngspice.measures(log, [])
    try:
        table = function.read_table(os.path.join(folder, data))
    except function.CheckError as exc:
        raise ngspice.SimulationError(str(exc)) from exc
    return table, thresholds(log, devices)


def same_sample(read_thresholds, trial_thresholds, name):
    for device, value in read_thresholds.items():
        if trial_thresholds[device] != value:
            raise BenchError(f"{name}: {device} has delvto {trial_thresholds[device]:.6g} in the "
                             f"trial and {value:.6g} in the read, so they are not one sample")


# Waveform reading
def column(table, name):
    key = f"v({name})"
    if key not in table:
        raise BenchError(f"no {key} in the waveform table")
    return table[key]


def value_at(table, name, at):
    try:
        return function.value_at(table["time"], column(table, name), at)
    except function.CheckError as exc:
        raise BenchError(f"{name}: {exc}") from exc


def rising_edge(table, name, level, after):
    for at, sense in function.crossings(table["time"], column(table, name), level):
        if sense > 0 and at > after:
            return at
    raise BenchError(f"{name} never rises through {level:.3f} V after {after:.4e} s")


def sample_times(table, start, stop):
    return [start, stop] + [at for at in table["time"] if start < at < stop]


def highest(table, name, start, stop):
    time = table["time"]
    values = [value for at, value in zip(time, column(table, name)) if start <= at <= stop]
    values += [value_at(table, name, at) for at in (start, stop) if time[0] < at < time[-1]]
    return max(values)


class Read:
    """Timing and result of the read, which set the trials' window, stop and direction."""

    def __init__(self, table, clock_at, release, sense, split, direction):
        self.state = {}
        self.table = table
        self.clock_at = clock_at
        self.release = release
        self.sense = sense
        self.split = split
        self.direction = direction

    def start(self):
        """Where the trials begin, on the idle slice that check_idle has seen."""
        return self.clock_at - IDLE_BEFORE

    def window(self):
        return (self.release + SINK_DELAY, self.sense - SINK_LEAD)

    def stop(self):
        return self.sense + DECIDE_AFTER + STOP_AFTER

    def sunk(self):
        """The bitline that the read pulls low, where a positive sink helps the read."""
        return "blb" if self.direction > 0 else "bl"

    def held(self):
        return "bl" if self.direction > 0 else "blb"


def check_idle(table, vdd, clock_at):
    """The slice must have settled from its operating point before the clock edge."""
    before = clock_at - IDLE_BEFORE
    for name in ("wl_enable", "dummy_wl", "sense_enable", "wl0", "precharge_n",
                 "write_enable"):
        if value_at(table, name, before) > IDLE_LOW * vdd:
            raise BenchError(f"{name} is not low before the clock edge, so the slice was "
                             "still busy from its start")
    for name in ("bl", "blb"):
        if value_at(table, name, before) < PRECHARGED * vdd:
            raise BenchError(f"{name} is not precharged before the clock edge")


def decision(table, vdd, sense, after=DECIDE_AFTER):
    decide = sense + after
    if value_at(table, "sense_enable", decide) < vdd / 2:
        raise BenchError("sense_enable fell before the decision was read")
    return value_at(table, "sa_out", decide) - value_at(table, "sa_outb", decide)


def read_result(table, vdd, clock_at):
    check_idle(table, vdd, clock_at)
    half = vdd / 2
    release = rising_edge(table, "precharge_n", half, clock_at)
    sense = rising_edge(table, "sense_enable", half, clock_at)
    sink_on, sink_off = release + SINK_DELAY, sense - SINK_LEAD
    if sink_off < sink_on + SINK_DELAY:
        raise BenchError("no room for the sink between the precharge release and sense_enable")
    if highest(table, "write_enable", clock_at, sense + DECIDE_AFTER) > IDLE_LOW * vdd:
        raise BenchError("write_enable rose in the read")
    split = value_at(table, "bl", sense) - value_at(table, "blb", sense)
    difference = decision(table, vdd, sense)
    if abs(difference) < RESOLVED * vdd:
        raise BenchError(f"the read did not resolve ({difference:.3f} V)")
    direction = 1 if difference > 0 else -1
    if split * direction <= 0:
        raise BenchError(f"the read decided against its own split ({split * 1e3:.1f} mV)")
    return Read(table, clock_at, release, sense, split, direction)


class Outcome:
    """One trial: split at sense_enable and latch output at the decision, along the read."""

    def __init__(self, current, split, output):
        self.current = current
        self.split = split
        self.output = output


def trial_result(table, vdd, read, current, reference=None):
    """The trial's outcome, after the checks that the read cell stayed off the bitlines.

    The cell's wordline must stay low. With no sink the split must hold within HELD_DRIFT
    over the sink window. With a sink the held bitline must follow the zero-sink trial
    (reference) within HELD_DRIFT and its coupled share of the sunk bitline's move, and the
    sunk one must move by the sink's charge over a bitline's capacitance. A cell current of
    tens of microamps on either bitline fails one of these.
    """
    end = table["time"][-1]
    if end < read.stop() - PICO:
        raise BenchError(f"the trial ends at {end:.4e} s")
    wordline = highest(table, "wl0", 0.0, end)
    if wordline > WORDLINE_OFF:
        raise BenchError(f"the read cell's wordline reached {wordline:.3f} V in a trial")

    sink_on, sink_off = read.window()
    held, sunk = read.held(), read.sunk()
    if reference is None:
        if current != 0.0:
            raise BenchError("the first trial must have no sink")
        start = value_at(table, "bl", sink_on) - value_at(table, "blb", sink_on)
        drift = max(abs(value_at(table, "bl", at) - value_at(table, "blb", at) - start)
                    for at in sample_times(table, sink_on, read.sense))
        if drift > HELD_DRIFT:
            raise BenchError(f"the bitlines moved apart by {drift * 1e3:.1f} mV with no sink, "
                             "so the read cell is not off")
    else:
        moved = value_at(reference, sunk, sink_off) - value_at(table, sunk, sink_off)
        drift = max(abs(value_at(table, held, at) - value_at(reference, held, at))
                    for at in sample_times(table, sink_on, read.sense))
        if drift > HELD_DRIFT + HELD_SHARE * abs(moved):
            raise BenchError(f"{held} moved {drift * 1e3:.1f} mV from the zero-sink trial "
                             f"against {moved * 1e3:.1f} mV on {sunk}, so something other than "
                             "the sink acts on the bitlines")
        charge = current * (sink_off - sink_on)
        low, high = sorted(charge / capacitance for capacitance in SINK_CAPACITANCE)
        if not low - HELD_DRIFT <= moved <= high + HELD_DRIFT:
            raise BenchError(f"{sunk} moved {moved * 1e3:.1f} mV for a sink of "
                             f"{charge / FEMTO:.2f} fC, so something other than the sink acts "
                             "on it")

    split = (value_at(table, "bl", read.sense) - value_at(table, "blb", read.sense)) * read.direction
    output = decision(table, vdd, read.sense) * read.direction
    return Outcome(current, split, output)


def state_at(path, nets, at):
    """{net: voltage} of the read at a time, for every listed net."""
    try:
        table = function.read_table(path)
    except function.CheckError as exc:
        raise BenchError(str(exc)) from exc
    return {net: value_at(table, net, at) for net in nets}


# Search
def find_offset(trial, first_current, close=CLOSE, widest=WIDEST_SPLIT, most=MOST_TRIALS):
    """Split along the read at which the latch decision changes sign, and the trial count.

    trial(current) returns an Outcome; the split and the output rise with the current. The
    zero-current trial comes first, then the current doubles away from it until the decision
    changes sign, and the last two trials bracket the flip. Illinois regula falsi closes the
    bracket to `close` of split. The
    latch output 150 ps after sense_enable still grows in proportion to the split within
    about 15 mV of the flip, so the interpolation lands close from the second step on.
    """
    count = 0

    def step(current):
        nonlocal count
        count += 1
        if count > most:
            raise BenchError(f"the offset search did not close within {most} trials")
        return trial(current)

    start = step(0.0)
    current = -first_current if start.output > 0 else first_current
    previous = start
    while True:
        outcome = step(current)
        if (outcome.output > 0) != (start.output > 0):
            break
        if abs(outcome.split - start.split) > widest:
            raise BenchError(f"no decision change within {widest * 1e3:.0f} mV of split")
        previous = outcome
        current *= 2.0
    low, high = (outcome, previous) if outcome.output <= 0 else (previous, outcome)

    low_weight, high_weight = low.output, high.output
    kept = None
    while True:
        if high.split <= low.split:
            raise BenchError("the latch decision does not rise with the split")
        if high.split - low.split <= close:
            break
        share = low_weight / (low_weight - high_weight)
        # Regula falsi moves one end only, so after a trial on one side the next aims a
        # quarter of `close` past the estimate, to land on the other side and close the bracket
        nudge = close / 4 / (high.split - low.split)
        if kept == "low":
            share = min(share + nudge, 1.0 - nudge)
        elif kept == "high":
            share = max(share - nudge, nudge)
        outcome = step(low.current + share * (high.current - low.current))
        if outcome.output > 0:
            high, high_weight = outcome, outcome.output
            if kept == "high":
                low_weight /= 2.0
            kept = "high"
        else:
            low, low_weight = outcome, outcome.output
            if kept == "low":
                high_weight /= 2.0
            kept = "low"
    share = low.output / (low.output - high.output)
    return low.split + share * (high.split - low.split), count


# Bench
def measure(header, netlist_path, vdd, folder, clock_at=CLOCK_AT, bound=BOUND):
    """split_mv, offset_mv, offset_per_split and search_trials of one sample."""
    library = Library(netlist_path, folder)
    table, read_thresholds = simulate(
        read_deck(header, library, clock_at=clock_at, bound=bound), folder, "read", "read.dat",
        library.devices)
    check_stored(table, vdd, clock_at, held_states(library))
    read = read_result(table, vdd, clock_at)
    stored = 1 if checkerboard(0) & 1 else -1
    if read.direction != stored:
        raise BenchError("the read went against the cell's stored state")
    read.state = state_at(os.path.join(folder, STATE), library.state, read.start())
    tables = []
    trials = Trials(read.sunk())
    session = ngspice.Session(trials.deck(header, library, read), folder, "trials")
    try:
        printed = session.batch(threshold_lines(library.devices))
        same_sample(read_thresholds, thresholds(printed, library.devices), "trials")

        def trial(current):
            data = f"trial{len(tables) + 1:02d}.dat"
            session.batch(trials.commands(current, read, data, bound=bound))
            try:
                table = function.read_table(os.path.join(folder, data))
            except function.CheckError as exc:
                raise ngspice.SimulationError(str(exc)) from exc
            table["time"] = [at + read.start() for at in table["time"]]
            outcome = trial_result(table, vdd, read, current, tables[0] if tables else None)
            tables.append(table)
            return outcome

        sink_on, sink_off = read.window()
        first_current = FIRST_SPLIT * BITLINE_GUESS / (sink_off - sink_on)
        offset, count = find_offset(trial, first_current)
    finally:
        session.close()

    split_mv = abs(read.split) * 1e3
    offset_mv = offset * 1e3
    return {
        "split_mv": split_mv,
        "offset_mv": offset_mv,
        "offset_per_split": offset_mv / split_mv,
        "search_trials": count,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habsram.sense")
    parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not os.path.exists(header) or not folder or not vdd or not cells:
        print("sense: SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 2

    try:
        figures = measure(os.path.abspath(header), os.path.abspath(cells), float(vdd),
                          os.path.abspath(folder))
    except (ngspice.SimulationError, netlist.NetError, BenchError) as exc:
        print(f"sense: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
