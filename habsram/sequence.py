"""The macro_function cycle sequence and its expected read data."""

WORDS = 16
BITS = 16
PERIOD = 20e-9
FIRST_EDGE = 20e-9
IDLE_CYCLES = 2

# The power and standby benches move their inputs this long after each rising clk edge
INPUT_DELAY = 1.0e-9

# macro_function and macro_window hold each input at the level that an edge samples only inside
# the stated window around that edge at the pins, and at the opposite level everywhere else
WINDOW_SETUP = 0.2e-9
WINDOW_HOLD = 0.5e-9

# Each source is placed for its own driver's delay, measured in the same run, so that the pins
# see the window. The sources aim this far inside it, so that the interpolation of the table
# never shows a pin window wider than the stated one.
WINDOW_GUARD = 20e-12

CHECKERBOARD = (0xAAAA, 0x5555)


class Cycle:
    """One clk edge. An idle or deselected cycle has cs low, and its address and data name the
    write that its inputs form outside the window, with cs and we high there."""

    def __init__(self, kind, address=0, data=0):
        if kind not in ("idle", "deselect", "write", "read"):
            raise ValueError(kind)
        self.kind = kind
        self.address = address
        self.data = data

    def __repr__(self):
        return f"Cycle({self.kind}, {self.address}, {self.data:#06x})"


def checkerboard(address, inverse=False):
    return CHECKERBOARD[(address + inverse) % 2]


def function_sequence():
    """Idle, a write and read that set dout, checkerboard writes and reads, then solid words.

    dout holds 0x5555 before the first checkerboard read of word 0 (0xAAAA), the first pass
    reads 0 to 15, the second pass writes the inverse and reads 15 to 0, so every read moves
    all 16 bits. The tail writes 0x0000 and 0xFFFF between two deselected cycles that would
    write if cs were captured outside the window, and reads the four words they touch.
    """
    cycles = [Cycle("idle", 0, 0xAAAA) for _ in range(IDLE_CYCLES)]
    cycles += [Cycle("write", 0, 0x5555), Cycle("read", 0, 0x5555)]

    memory = {}
    for address in range(WORDS):
        memory[address] = checkerboard(address)
        cycles.append(Cycle("write", address, memory[address]))
    cycles += [Cycle("read", address, memory[address]) for address in range(WORDS)]

    for address in range(WORDS):
        memory[address] = checkerboard(address, inverse=True)
        cycles.append(Cycle("write", address, memory[address]))
    cycles += [Cycle("read", address, memory[address]) for address in reversed(range(WORDS))]

    # solid words, each read next to a word that differs from it in at least 8 bits
    cycles += [
        Cycle("deselect", 6, memory[6] ^ 0xFFFF),
        Cycle("write", 4, 0x0000),
        Cycle("write", 11, 0xFFFF),
        Cycle("deselect", 9, memory[9] ^ 0xFFFF),
        Cycle("read", 4, 0x0000),
        Cycle("read", 11, 0xFFFF),
        Cycle("read", 6, memory[6]),
        Cycle("read", 9, memory[9]),
    ]
    return cycles


def window_sequence():
    """The short window program: 0xAAAA and 0x5555 written to words 0 and 15 over their
    complements, read back, then a deselected cycle that would write word 0 if cs were captured
    outside the window, and a read of word 0.

    Words 0 and 15 move every address bit, every read after the first moves all 16 dout bits,
    and every input leaves its sampled level outside the window of every edge.
    """
    cycles = [Cycle("idle", 0, 0xAAAA) for _ in range(IDLE_CYCLES)]
    cycles += [
        Cycle("write", 0, 0x5555),
        Cycle("write", 15, 0xAAAA),
        Cycle("write", 0, 0xAAAA),
        Cycle("write", 15, 0x5555),
        Cycle("read", 0, 0xAAAA),
        Cycle("read", 15, 0x5555),
        Cycle("deselect", 0, 0x5555),
        Cycle("read", 0, 0xAAAA),
    ]
    return cycles


def alternating_sequence(pairs, warmup=2):
    """Idle, warm-up pairs, then write and read pairs alternating between two words."""
    cycles = [Cycle("idle") for _ in range(IDLE_CYCLES)]
    for index in range(warmup + pairs):
        address = index % 2
        data = checkerboard(index)
        cycles += [Cycle("write", address, data), Cycle("read", address, data)]
    return cycles


def standby_sequence(writes=2):
    """A couple of writes, then cs low; the caller stops the clock after the writes."""
    cycles = [Cycle("idle") for _ in range(IDLE_CYCLES)]
    cycles += [Cycle("write", address, checkerboard(address)) for address in range(writes)]
    return cycles + [Cycle("idle")]


STARTUP_FIRST_EDGE = 10e-9
STARTUP_ADDRESSES = (5, 10)


def startup_sequence():
    """An idle edge after the start, then a write and read of each checkerboard word.

    The two addresses move every address bit. Each read but the last is followed by a write,
    and every read after the first moves all 16 bits, so a read that loses its sense enable
    before a write shows as 16 errors.
    """
    first, second = STARTUP_ADDRESSES
    return [
        Cycle("idle"),
        Cycle("write", first, 0xAAAA),
        Cycle("read", first, 0xAAAA),
        Cycle("write", second, 0x5555),
        Cycle("read", second, 0x5555),
        Cycle("write", second, 0xAAAA),
        Cycle("read", second, 0xAAAA),
    ]


def edge_time(index, first_edge=FIRST_EDGE):
    return first_edge + index * PERIOD
