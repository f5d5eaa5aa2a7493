"""Figures of macro_function and macro_window from their waveform tables.

python3 -m habsram.function function|window, run by signoff as the bench's post step in
$SIGNOFF_DIR. The deck writes macro.dat with wrdata: one time column, then clk, the input pins
cs, we, addr3..addr0 and din15..din0, dout15..dout0 and wl0..wl15.
"""

import bisect
import os
import sys

from . import sequence
from .stimulus import INPUTS

DATA = "macro.dat"
SAMPLE_BEFORE_END = 1e-9


class CheckError(RuntimeError):
    """A table that is missing, garbled, or does not hold the cycles asked for."""


def read_table(path):
    if not os.path.exists(path):
        raise CheckError(f"{path}: no waveform table")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise CheckError(f"{path}: no header line")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise CheckError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError as exc:
                raise CheckError(f"{path}:{number}: {exc}") from exc
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise CheckError(f"{path}: no samples")
    return columns


def crossings(time, values, level):
    """Every time at which values cross level, with its direction (+1 up), in order."""
    found = []
    for index in range(1, len(time)):
        v0, v1 = values[index - 1], values[index]
        if (v0 < level) == (v1 < level):
            continue
        t0, t1 = time[index - 1], time[index]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def within(found, start, stop):
    """The crossings of found that lie in [start, stop)."""
    times = [at for at, _ in found]
    return found[bisect.bisect_left(times, start):bisect.bisect_left(times, stop)]


def value_at(time, values, at):
    index = bisect.bisect_left(time, at)
    if index == 0 or index >= len(time):
        raise CheckError(f"no sample at {at:.3e} s")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v0 if t1 == t0 else v0 + (at - t0) * (v1 - v0) / (t1 - t0)


def column(table, name):
    for key in (name, f"v({name})", f"v(xdut.{name})", f"xdut.{name}"):
        if key in table:
            return table[key]
    raise CheckError(f"column {name} missing from the table")


def clock_edges(table, vdd, count):
    time = table["time"]
    edges = [at for at, sense in crossings(time, column(table, "clk"), vdd / 2) if sense > 0]
    if len(edges) != count:
        raise CheckError(f"{len(edges)} rising clk edges, {count} expected")
    return edges


def pin_window(table, vdd, edges):
    """Widest setup and hold that the input pins saw, in ns, against the clk pin's edges.

    In the window stimulus every input enters its sampled level before each edge and leaves it
    after, and moves at most once more, at the falling clk edge, so its last vdd/2 crossing in
    the half period before an edge is its arrival and its first one after is its departure.
    """
    time = table["time"]
    reach = sequence.PERIOD / 2 - 1e-9
    setup = hold = None
    for name in INPUTS:
        moves = crossings(time, column(table, name), vdd / 2)
        for edge in edges:
            before, after = within(moves, edge - reach, edge), within(moves, edge, edge + reach)
            if not before or not after:
                raise CheckError(f"{name} does not enter and leave its window at the clk edge "
                                 f"at {edge:.4e} s")
            arrival, departure = edge - before[-1][0], after[0][0] - edge
            setup = arrival if setup is None else max(setup, arrival)
            hold = departure if hold is None else max(hold, departure)
    return setup * 1e9, hold * 1e9


def check_function(table, vdd, cycles):
    """bit_errors, access and wordline pulse counts of the function sequence.

    Idle cycles are the start-up cycles after the vdd ramp. A deselected cycle must leave
    dout alone like a write, and any wordline pulse in it counts as a wrong row.
    """
    time = table["time"]
    half = vdd / 2
    edges = clock_edges(table, vdd, len(cycles))
    ends = edges[1:] + [edges[-1] + sequence.PERIOD]
    # dout is sampled 1 ns before each cycle ends, so the table must reach that point
    if time[-1] < ends[-1] - SAMPLE_BEFORE_END:
        raise CheckError(f"the table ends at {time[-1]:.3e} s, before the last cycle")

    dout = [column(table, f"dout{bit}") for bit in range(sequence.BITS)]
    dout_moves = [crossings(time, values, half) for values in dout]
    wordline_moves = [
        crossings(time, column(table, f"wl{row}"), half) for row in range(sequence.WORDS)
    ]

    first_read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    bit_errors = 0
    bits_checked = 0
    access = []
    pulses = []
    wrong_row_pulses = 0
    idle_pulses = 0
    deselect_pulses = 0
    previous_word = None
    for index, cycle in enumerate(cycles):
        start, stop = edges[index], ends[index]

        rows = [within(found, start, stop) for found in wordline_moves]
        rising = [sum(1 for _, sense in found if sense > 0) for found in rows]
        if cycle.kind == "idle":
            idle_pulses += sum(rising)
            continue
        if cycle.kind == "deselect":
            deselect_pulses += sum(rising)
        else:
            pulses.append(sum(rising))
            wrong_row_pulses += sum(
                count for row, count in enumerate(rising) if row != cycle.address)

        for bit in range(sequence.BITS):
            moves = within(dout_moves[bit], start, stop)
            if cycle.kind != "read":
                bit_errors += 1 if moves else 0
                continue

            expected = (cycle.data >> bit) & 1
            settled = value_at(time, dout[bit], stop - SAMPLE_BEFORE_END) > half
            # The read that sets dout starts from an unknown power-up state, so only its
            # value counts. A later read must move exactly the bits that differ from the word
            # read before it, each once, and leave the others alone.
            if index == first_read:
                bit_errors += 0 if settled == expected else 1
                continue
            bits_checked += 1
            changes = ((cycle.data ^ previous_word) >> bit) & 1
            if settled != expected or len(moves) != changes:
                bit_errors += 1
            if moves:
                access.append(moves[-1][0] - start)
        if cycle.kind == "read":
            previous_word = cycle.data

    if not access:
        raise CheckError("no dout edge was found in any read")
    setup, hold = pin_window(table, vdd, edges)
    return {
        "bit_errors": bit_errors,
        "bits_checked": bits_checked,
        "access_ns": max(access) * 1e9,
        "wordline_pulses_min": min(pulses),
        "wordline_pulses_max": max(pulses),
        "wrong_row_pulses": wrong_row_pulses,
        "idle_wordline_pulses": idle_pulses,
        # every cycle of the stimulus holds its inputs only inside the stated window
        "window_bit_errors": bit_errors,
        "window_wrong_row_pulses": wrong_row_pulses + deselect_pulses,
        # the widest window that the pins saw, which must not pass the stated one
        "window_pin_setup_ns": setup,
        "window_pin_hold_ns": hold,
    }


def run_post(program, data, check):
    """A bench's post step: check the waveform table in $SIGNOFF_DIR and print the figures."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = check(read_table(os.path.join(folder, data)), vdd)
    except KeyError as exc:
        print(f"{program}: {exc.args[0]} is not set", file=sys.stderr)
        return 1
    except CheckError as exc:
        print(f"{program}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    programs = {"function": sequence.function_sequence, "window": sequence.window_sequence}
    if len(argv) != 1 or argv[0] not in programs:
        print("usage: python3 -m habsram.function function|window", file=sys.stderr)
        return 2
    cycles = programs[argv[0]]()
    return run_post(argv[0], DATA, lambda table, vdd: check_function(table, vdd, cycles))


if __name__ == "__main__":
    sys.exit(main())
