"""Figures of macro_startup from its waveform table.

python3 -m habsram.startup, run by signoff as the bench's post step in $SIGNOFF_DIR. The deck
writes startup.dat with wrdata: one time column, then clk, dout0..dout15, wl0..wl15, dummy_wl
and active (the cycle flop's output).
"""

import sys

from . import function, sequence

DATA = "startup.dat"

# A wordline or the dummy wordline that rises through this share of vdd is a pulse.
PULSE_LEVEL = 0.1


def clear_time(table, vdd):
    """Time from the start to the first fall of active through vdd/2, after its rise."""
    time = table["time"]
    moves = function.crossings(time, function.column(table, "xcontrol.active"), vdd / 2)
    rise = next((at for at, sense in moves if sense > 0), None)
    if rise is None:
        raise function.CheckError("active never rose: the cycle flop did not start set")
    fall = next((at for at, sense in moves if sense < 0 and at > rise), None)
    if fall is None:
        raise function.CheckError("active never fell: the cycle flop did not clear")
    return fall


def extra_pulses(table, vdd, start, stop):
    """Wordline and dummy wordline rises through PULSE_LEVEL of vdd in [start, stop)."""
    time = table["time"]
    names = [f"wl{row}" for row in range(sequence.WORDS)] + ["dummy_wl"]
    count = 0
    for name in names:
        found = function.crossings(time, function.column(table, name), PULSE_LEVEL * vdd)
        count += sum(1 for _, sense in function.within(found, start, stop) if sense > 0)
    return count


def read_figures(table, vdd, cycles, edges):
    """Bit errors and access of the accesses after the clear.

    Unlike check_function, a run in which no read moves dout still gives its bit errors, so
    that a lost sense enable fails the bit-error row instead of stopping the check.
    """
    time = table["time"]
    half = vdd / 2
    ends = edges[1:] + [edges[-1] + sequence.PERIOD]
    if time[-1] < ends[-1] - function.SAMPLE_BEFORE_END:
        raise function.CheckError(f"the table ends at {time[-1]:.3e} s, before the last cycle")

    first_read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    bit_errors = 0
    bits_checked = 0
    access = []
    for bit in range(sequence.BITS):
        dout = function.column(table, f"dout{bit}")
        moves = function.crossings(time, dout, half)
        for index, cycle in enumerate(cycles):
            start, stop = edges[index], ends[index]
            found = function.within(moves, start, stop)
            if cycle.kind == "write":
                bits_checked += 1
                bit_errors += 1 if found else 0
            if cycle.kind != "read":
                continue
            expected = (cycle.data >> bit) & 1
            settled = function.value_at(time, dout, stop - function.SAMPLE_BEFORE_END) > half
            bits_checked += 1
            # the first read starts from the start-up word, so only its value counts
            if index == first_read:
                bit_errors += 0 if settled == expected else 1
                continue
            if settled != expected or len(found) != 1:
                bit_errors += 1
            if found:
                access.append(found[-1][0] - start)
    return bit_errors, bits_checked, access


def check_startup(table, vdd, cycles):
    edges = function.clock_edges(table, vdd, len(cycles))
    clear = clear_time(table, vdd)
    if clear >= edges[0]:
        raise function.CheckError(f"active fell at {clear:.3e} s, after the first clk edge")
    first_access = next(index for index, cycle in enumerate(cycles) if cycle.kind != "idle")
    bit_errors, bits_checked, access = read_figures(table, vdd, cycles, edges)
    figures = {
        "clear_ns": clear * 1e9,
        "extra_wordline_pulses": extra_pulses(table, vdd, clear, edges[first_access]),
        "bit_errors": bit_errors,
        "bits_checked": bits_checked,
    }
    # no access time when no read moved dout; the bit errors already fail the run
    if access:
        figures["access_ns"] = max(access) * 1e9
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m habsram.startup", file=sys.stderr)
        return 2
    return function.run_post(
        "startup", DATA, lambda table, vdd: check_startup(table, vdd, sequence.startup_sequence()))


if __name__ == "__main__":
    sys.exit(main())
