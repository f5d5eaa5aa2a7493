"""The macro_function cycle sequence and its expected read data."""

WORDS = 16
BITS = 16
PERIOD = 20e-9
FIRST_EDGE = 20e-9
IDLE_CYCLES = 2

# Inputs move this long after each rising clk edge at the pins: the stated hold time.
HOLD = 1.0e-9

CHECKERBOARD = (0xAAAA, 0x5555)


class Cycle:
    def __init__(self, kind, address=0, data=0):
        if kind not in ("idle", "write", "read"):
            raise ValueError(kind)
        self.kind = kind
        self.address = address
        self.data = data

    def __repr__(self):
        return f"Cycle({self.kind}, {self.address}, {self.data:#06x})"


def checkerboard(address, inverse=False):
    return CHECKERBOARD[(address + inverse) % 2]


def function_sequence():
    """Idle, a write and read that set dout, then checkerboard writes and reads.

    dout holds 0x5555 before the first checkerboard read of word 0 (0xAAAA), the first pass
    reads 0 to 15, the second pass writes the inverse and reads 15 to 0, so every read moves
    all 16 bits.
    """
    cycles = [Cycle("idle") for _ in range(IDLE_CYCLES)]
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
