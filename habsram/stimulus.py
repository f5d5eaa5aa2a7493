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
    values = dict(previous)
    values["cs"] = 0 if cycle.kind == "idle" else 1
    if cycle.kind != "idle":
        values["we"] = 1 if cycle.kind == "write" else 0
        for bit in range(4):
            values[f"addr{bit}"] = (cycle.address >> bit) & 1
    if cycle.kind == "write":
        for bit in range(sequence.BITS):
            values[f"din{bit}"] = (cycle.data >> bit) & 1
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


def input_changes(cycles, first_edge=sequence.FIRST_EDGE, delay=sequence.HOLD):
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


def netlist(cycles, clock_edges=None, first_edge=sequence.FIRST_EDGE, delay=sequence.HOLD):
    edges = len(cycles) if clock_edges is None else clock_edges
    lines = [f"* stimulus: {len(cycles)} cycles, {edges} clock edges (written by habsram.stimulus)"]
    signals = {"clk": clock_changes(edges, first_edge)}
    signals.update(input_changes(cycles, first_edge, delay))
    for name, changes in signals.items():
        lines.append(f"v{name}_source {name}_source 0 PWL({waveform(changes)})")
        lines.append(
            f"x{name}_buffer {name}_source 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2"
        )
    return "\n".join(lines) + "\n"


SEQUENCES = {
    "function": lambda: (sequence.function_sequence(), {}),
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
