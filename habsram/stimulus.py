"""PWL stimulus for the macro benches, driven into the pins through sky130_fd_sc_hd__buf_2.

python3 -m habsram.stimulus function|power|standby|startup OUT.sp
"""

import sys

from . import sequence

EDGE = 100e-12
INPUTS = ["cs", "we"] + [f"addr{bit}" for bit in (3, 2, 1, 0)] + [
    f"din{bit}" for bit in range(sequence.BITS - 1, -1, -1)
]


def levels(cycle, previous):
    """Pin levels (0 or 1) that a cycle needs; idle cycles keep address and data."""
    active = cycle.kind in ("write", "read")
    values = dict(previous)
    values["cs"] = 1 if active else 0
    if active:
        values["we"] = 1 if cycle.kind == "write" else 0
        for bit in range(4):
            values[f"addr{bit}"] = (cycle.address >> bit) & 1
    if cycle.kind == "write":
        for bit in range(sequence.BITS):
            values[f"din{bit}"] = (cycle.data >> bit) & 1
    return values


def window_levels(cycle):
    """Pin levels that an edge samples in the window stimulus.

    A read takes the inverse of its word on din, so that a read taken for a write changes the
    word. Idle and deselected cycles hold the inverse of their write inside the window.
    """
    if cycle.kind == "write":
        control, address, data = {"cs": 1, "we": 1}, cycle.address, cycle.data
    elif cycle.kind == "read":
        control, address, data = {"cs": 1, "we": 0}, cycle.address, cycle.data ^ 0xFFFF
    else:
        control = {"cs": 0, "we": 0}
        address, data = cycle.address ^ (sequence.WORDS - 1), cycle.data ^ 0xFFFF
    values = dict(control)
    for bit in range(4):
        values[f"addr{bit}"] = (address >> bit) & 1
    for bit in range(sequence.BITS):
        values[f"din{bit}"] = (data >> bit) & 1
    return values


def waveform(changes):
    """PWL points from (time, level) changes with EDGE transitions, level in units of vdd."""
    points = [(0.0, changes[0][1])]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new == level:
            continue
        points += [(time, level), (time + EDGE, new)]
        level = new
    return " ".join(f"{t * 1e9:.4f}n {{{value}*vdd}}" for t, value in points)


def clock_changes(edges, first_edge=sequence.FIRST_EDGE):
    changes = [(0.0, 0)]
    for index in range(edges):
        rise = sequence.edge_time(index, first_edge)
        changes += [(rise - EDGE / 2, 1), (rise + sequence.PERIOD / 2 - EDGE / 2, 0)]
    return changes


def input_changes(cycles, first_edge=sequence.FIRST_EDGE, delay=sequence.INPUT_DELAY):
    current = {name: 0 for name in INPUTS}
    changes = {name: [(0.0, 0)] for name in INPUTS}
    for index, cycle in enumerate(cycles):
        new = levels(cycle, current)
        # cycle k's inputs arrive delay after edge k-1, so edge k samples them
        time = 0.0 if index == 0 else sequence.edge_time(index - 1, first_edge) + delay
        for name in INPUTS:
            if new[name] != current[name]:
                changes[name].append((time - EDGE / 2, new[name]))
        current = new
    return changes


def window_changes(cycles, first_edge=sequence.FIRST_EDGE):
    """Each input at the sampled level from WINDOW_SETUP before to WINDOW_HOLD after its edge.

    Outside the window it takes the opposite level: that of the edge just passed until the
    falling clk edge, then that of the next edge. Every pin moves at the same times.
    """
    sampled = [window_levels(cycle) for cycle in cycles]
    changes = {name: [(0.0, 1 - sampled[0][name])] for name in INPUTS}
    for index, values in enumerate(sampled):
        edge = sequence.edge_time(index, first_edge)
        following = sampled[index + 1] if index + 1 < len(sampled) else None
        for name in INPUTS:
            points = [(edge - sequence.WINDOW_SETUP, values[name]),
                      (edge + sequence.WINDOW_HOLD, 1 - values[name])]
            if following:
                points.append((edge + sequence.PERIOD / 2, 1 - following[name]))
            changes[name] += [(time - EDGE / 2, level) for time, level in points]
    return changes


def netlist(cycles, clock_edges=None, first_edge=sequence.FIRST_EDGE,
            delay=sequence.INPUT_DELAY, window=False):
    edges = len(cycles) if clock_edges is None else clock_edges
    timing = ""
    if window:
        timing = (f", inputs valid only from {sequence.WINDOW_SETUP * 1e9:g} ns before to "
                  f"{sequence.WINDOW_HOLD * 1e9:g} ns after each edge")
    lines = [f"* stimulus: {len(cycles)} cycles, {edges} clock edges{timing} "
             "(written by habsram.stimulus)"]
    signals = {"clk": clock_changes(edges, first_edge)}
    if window:
        signals.update(window_changes(cycles, first_edge))
    else:
        signals.update(input_changes(cycles, first_edge, delay))
    for name, changes in signals.items():
        lines.append(f"v{name}_source {name}_source 0 PWL({waveform(changes)})")
        lines.append(
            f"x{name}_buffer {name}_source 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2"
        )
    return "\n".join(lines) + "\n"


SEQUENCES = {
    "function": lambda: (sequence.function_sequence(), {"window": True}),
    "power": lambda: (sequence.alternating_sequence(pairs=4), {}),
    "standby": lambda: (sequence.standby_sequence(), {"clock_edges": sequence.IDLE_CYCLES + 2}),
    "startup": lambda: (
        sequence.startup_sequence(),
        {"first_edge": sequence.STARTUP_FIRST_EDGE, "delay": sequence.PERIOD / 2},
    ),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in SEQUENCES:
        print("usage: python3 -m habsram.stimulus function|power|standby|startup OUT.sp",
              file=sys.stderr)
        return 2
    cycles, options = SEQUENCES[argv[0]]()
    with open(argv[1], "w") as handle:
        handle.write(netlist(cycles, **options))
    return 0


if __name__ == "__main__":
    sys.exit(main())
