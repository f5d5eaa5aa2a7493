"""PWL stimulus for the macro benches, driven into the pins through sky130_fd_sc_hd__buf_2.

python3 -m habsram.stimulus function|window|power|standby|startup OUT.sp

The window stimuli (function, window) place the sources for the drivers: a first transient to
just past the first edge measures every driver's delay for either edge, and the sources move so
that no input reaches its pin more than WINDOW_SETUP before the clk pin's edge or leaves it more
than WINDOW_HOLD after, each less WINDOW_GUARD (driver_control).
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


def waveform(changes, skew=None):
    """PWL points from (time, level) changes with EDGE transitions, level in units of vdd.

    skew(time, rising) may name a parameter that moves a transition, or None.
    """
    points = [(0.0, changes[0][1], None)]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new == level:
            continue
        shift = None if skew is None else skew(time, new > level)
        points += [(time, level, shift), (time + EDGE, new, shift)]
        level = new
    return " ".join(
        (f"{t * 1e9:.4f}n" if shift is None else f"{{{t * 1e9:.4f}n+{shift}}}")
        + f" {{{value}*vdd}}"
        for t, value, shift in points
    )


SKEWS = ["entry_rise_skew", "entry_fall_skew", "exit_rise_skew", "exit_fall_skew"]


def window_skew(first_edge):
    """The shift of a window stimulus's transition: entries into the window before an edge and
    exits after it move with the drivers, the moves at the falling clk edge stay put."""
    def skew(time, rising):
        phase = (time - first_edge) % sequence.PERIOD
        if phase > sequence.PERIOD - 2e-9:
            kind = "entry"
        elif phase < 2e-9:
            kind = "exit"
        else:
            return None
        return f"{kind}_{'rise' if rising else 'fall'}_skew"
    return skew


def driver_control(first_edge):
    """The first transient and the placement of the sources for the drivers' delays.

    Every input enters and leaves its window once around the first edge, so each driver's rising
    and falling delays (source to pin at vdd/2) are measured there, after the vdd ramp. All
    sources share one shift for each kind of transition, which keeps the transitions of all
    inputs at a few instants: an entry moves by the clk driver's delay less the fastest input
    driver's for its edge, so that no pin arrives earlier than the window's start, and an exit
    by the clk driver's delay less the slowest's, so that no pin leaves later than its end.
    """
    start = first_edge - 5e-9
    stop = first_edge + sequence.WINDOW_HOLD + 1e-9
    half = "val=$&window_half"
    window = f"td={start * 1e9:g}n"
    lines = [
        "* source placement: the drivers' delays from a transient to just past the first edge",
        ".param " + " ".join(f"{name}=0" for name in SKEWS),
        ".csparam window_half={vdd/2}",
        "* the deck saves clk and the input pins",
        ".save " + " ".join(f"v({name}_source)" for name in ["clk"] + INPUTS),
        ".control",
        f"tran 100p {stop * 1e9:g}n 0 2n",
        f"meas tran clk_driver_delay trig v(clk_source) {half} rise=1 {window} "
        f"targ v(clk) {half} rise=1 {window}",
    ]
    for edge in ("rise", "fall"):
        for name in INPUTS:
            lines.append(
                f"meas tran {name}_{edge}_delay trig v({name}_source) {half} {edge}=1 {window} "
                f"targ v({name}) {half} {edge}=1 {window}")
        lines += [
            f"compose {edge}_delays values "
            + " ".join(f"$&{name}_{edge}_delay" for name in INPUTS),
            f"let entry_{edge}_skew = clk_driver_delay - vecmin({edge}_delays)",
            f"let exit_{edge}_skew = clk_driver_delay - vecmax({edge}_delays)",
            f"alterparam entry_{edge}_skew = $&entry_{edge}_skew",
            f"alterparam exit_{edge}_skew = $&exit_{edge}_skew",
        ]
    lines += ["reset", ".endc"]
    return lines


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
    """Each input at the sampled level from WINDOW_SETUP before to WINDOW_HOLD after its edge,
    each less WINDOW_GUARD, at the sources before their placement for the drivers.

    Outside the window it takes the opposite level: that of the edge just passed until the
    falling clk edge, then that of the next edge. Every source moves at the same times.
    """
    sampled = [window_levels(cycle) for cycle in cycles]
    changes = {name: [(0.0, 1 - sampled[0][name])] for name in INPUTS}
    for index, values in enumerate(sampled):
        edge = sequence.edge_time(index, first_edge)
        following = sampled[index + 1] if index + 1 < len(sampled) else None
        for name in INPUTS:
            points = [(edge - sequence.WINDOW_SETUP + sequence.WINDOW_GUARD, values[name]),
                      (edge + sequence.WINDOW_HOLD - sequence.WINDOW_GUARD, 1 - values[name])]
            if following:
                points.append((edge + sequence.PERIOD / 2, 1 - following[name]))
            changes[name] += [(time - EDGE / 2, level) for time, level in points]
    return changes


def netlist(cycles, clock_edges=None, first_edge=sequence.FIRST_EDGE,
            delay=sequence.INPUT_DELAY, window=False):
    edges = len(cycles) if clock_edges is None else clock_edges
    timing = ""
    if window:
        setup = (sequence.WINDOW_SETUP - sequence.WINDOW_GUARD) * 1e9
        hold = (sequence.WINDOW_HOLD - sequence.WINDOW_GUARD) * 1e9
        timing = (f", inputs valid at the pins only from {setup:g} ns before to {hold:g} ns "
                  "after each clk pin edge")
    lines = [f"* stimulus: {len(cycles)} cycles, {edges} clock edges{timing} "
             "(written by habsram.stimulus)"]
    signals = {"clk": clock_changes(edges, first_edge)}
    if window:
        signals.update(window_changes(cycles, first_edge))
        lines += driver_control(first_edge)
    else:
        signals.update(input_changes(cycles, first_edge, delay))
    for name, changes in signals.items():
        skew = window_skew(first_edge) if window and name != "clk" else None
        lines.append(f"v{name}_source {name}_source 0 PWL({waveform(changes, skew)})")
        lines.append(
            f"x{name}_buffer {name}_source 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2"
        )
    return "\n".join(lines) + "\n"


SEQUENCES = {
    "function": lambda: (sequence.function_sequence(), {"window": True}),
    "window": lambda: (sequence.window_sequence(), {"window": True}),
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
        print("usage: python3 -m habsram.stimulus function|window|power|standby|startup OUT.sp",
              file=sys.stderr)
        return 2
    cycles, options = SEQUENCES[argv[0]]()
    with open(argv[1], "w") as handle:
        handle.write(netlist(cycles, **options))
    return 0


if __name__ == "__main__":
    sys.exit(main())
