"""Access sequences of the whole-macro benches"""
from dataclasses import dataclass

PERIOD_NS = 8.0
EDGE_NS = 0.1
WORDS = 64
BITS = 4
COLUMNS_PER_BIT = 4

# reset is released at this falling edge; calibration then takes 2 + 18 cycles
RESET_RELEASE_CYCLE = 2
FIRST_ACCESS_CYCLE = 24

# the row that gets the inverse pattern in the function bench
INVERSE_ROW = 5


@dataclass(frozen=True)
class Access:
    cycle: int
    operation: str      # "read" or "write"
    address: int
    data: int           # written data, or the data a read must return


def rising_edge_ns(cycle):
    """Time of the rising clock edge that starts a cycle."""
    return PERIOD_NS / 2 + PERIOD_NS * cycle


def word_row(address):
    return address >> 2


def word_column(address):
    return address & 3


def word_address(row, column):
    return (row << 2) | column


def checkerboard_word(address):
    """Every bit of a word sits in a column of the same parity, so the word is all ones or all zeros."""
    return 0xF if (word_row(address) + word_column(address)) % 2 == 0 else 0x0


def function_sequence():
    """Checkerboard into all 64 words, read back, then the inverse written and read on one row."""
    accesses = []
    cycle = FIRST_ACCESS_CYCLE
    for address in range(WORDS):
        accesses.append(Access(cycle, "write", address, checkerboard_word(address)))
        cycle += 1
    for address in range(WORDS):
        accesses.append(Access(cycle, "read", address, checkerboard_word(address)))
        cycle += 1
    row_words = [INVERSE_ROW * 4 + column for column in range(4)]
    for address in row_words:
        accesses.append(Access(cycle, "write", address, 0xF ^ checkerboard_word(address)))
        cycle += 1
    for address in row_words:
        accesses.append(Access(cycle, "read", address, 0xF ^ checkerboard_word(address)))
        cycle += 1
    return accesses


def function_offsets_sequence():
    """Both word values through every column position, written on rows 0 and 1, then read.

    The checkerboard words of rows 0 and 1 are the inverse of the initial state, so every write
    flips its cells. The reads alternate between 0xF and 0x0, so every Q bit changes on every read.
    """
    reads = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 2), (1, 2), (1, 3), (0, 3)]
    accesses = []
    cycle = FIRST_ACCESS_CYCLE
    for operation in ("write", "read"):
        for row, column in reads:
            address = word_address(row, column)
            accesses.append(Access(cycle, operation, address, checkerboard_word(address)))
            cycle += 1
    return accesses


def read_sequence():
    """Mixed words in the four columns of row 0 and in two rows of columns 0 and 1, written, then read.

    Row 1, column 0 is written last, so the first read follows a write of the opposite word in
    the same column on the adjacent row. In this read order every Q bit rises and falls.
    """
    words = [
        (0, 0, 0x5),
        (0, 1, 0x1),
        (0, 2, 0x2),
        (0, 3, 0x4),
        (1, 1, 0x8),
        (1, 0, 0xA),
    ]
    reads = [words[0], words[5], words[1], words[2], words[3], words[4]]
    accesses = []
    cycle = FIRST_ACCESS_CYCLE
    for operation, order in (("write", words), ("read", reads)):
        for row, column, data in order:
            accesses.append(Access(cycle, operation, word_address(row, column), data))
            cycle += 1
    return accesses


def standby_sequence():
    """One write, after which the clock stops low with CS low."""
    return [Access(FIRST_ACCESS_CYCLE, "write", 0, 0xF)]


# the standby bench idles this long after the clock stops, and averages the last half
STANDBY_IDLE_NS = 200.0


def last_cycle(accesses):
    return max(access.cycle for access in accesses) + 1


def expected_bits(accesses):
    return sum(BITS for access in accesses if access.operation == "read")
