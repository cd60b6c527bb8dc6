"""Test patterns of the macro benches"""

from dataclasses import dataclass

WORDS = 16
BITS = 16
ALL_ONES = (1 << BITS) - 1


@dataclass(frozen=True)
class Cycle:
    op: str          # "idle", "read" or "write"
    address: int = 0
    data: int = 0    # written word, or the word a read expects
    power_down: bool = False
    hold: float = 0.0  # seconds the clock stays high beyond half a period


def checkerboard_word(address):
    """Physical checkerboard: bit j of word k is 1 where j + k is even."""
    return 0x5555 if address % 2 == 0 else 0xAAAA


def checkerboard():
    """Write the checkerboard, read each word and write its inverse, read the inverse.

    Reading each word just before its inverse is written catches two addresses that share
    a row, which a plain write-all, read-all order misses when both hold the same pattern.
    """
    cycles = [Cycle("idle")]
    for address in range(WORDS):
        cycles.append(Cycle("write", address, checkerboard_word(address)))
    for address in range(WORDS):
        cycles.append(Cycle("read", address, checkerboard_word(address)))
        cycles.append(Cycle("write", address, checkerboard_word(address) ^ ALL_ONES))
    for address in range(WORDS):
        cycles.append(Cycle("read", address, checkerboard_word(address) ^ ALL_ONES))
    cycles.append(Cycle("idle"))
    return cycles


def checkerboard_preset():
    """The inverse of the first pattern, so that every first write flips every cell."""
    return [checkerboard_word(address) ^ ALL_ONES for address in range(WORDS)]


def alternating(pairs=8):
    """Write and read in turn, with the data inverted at every write, for active power."""
    cycles = [Cycle("idle")]
    for index in range(pairs):
        address = index % WORDS
        data = checkerboard_word(index)
        cycles += [Cycle("write", address, data), Cycle("read", address, data)]
    cycles.append(Cycle("idle"))
    return cycles


def alternating_preset():
    """The inverse of each written word, so that every write flips all 16 bits.

    alternating() writes the checkerboard word of each address, so this is the same preset
    as the checkerboard's.
    """
    return checkerboard_preset()


def standby():
    """One write, then the clock stops low with the header on."""
    return [Cycle("idle"), Cycle("write", 5, 0x5555), Cycle("idle")]


def standby_preset():
    """The checkerboard, a stored state for the leakage and power-down benches."""
    return [checkerboard_word(address) for address in range(WORDS)]


def access():
    """Reads of 1 and 0 in the last word and bit, the 0 with the other 15 rows holding 1.

    The array is preset by the bench: every word holds all ones except word 15. Word 14 is
    read twice in a row, because Q dips on a read of 1 that follows a read of 1 and the
    bench times the output hold and the access on that read too.
    """
    return [Cycle("idle"),
            Cycle("read", 14, ALL_ONES),
            Cycle("read", 15, 0),
            Cycle("read", 14, ALL_ONES),
            Cycle("read", 14, ALL_ONES),
            Cycle("read", 15, 0),
            Cycle("idle")]


def keeper():
    """A read of 1, then a read of 0 with the clock held high for 1 us.

    With the access preset, the keeper must hold RBL against the leakage of the 15 cells
    holding 1 and of the selected cell's own read stack for the whole hold.
    """
    return [Cycle("idle"),
            Cycle("read", 14, ALL_ONES),
            Cycle("read", 15, 0, hold=1e-6),
            Cycle("idle")]


def access_preset():
    """Every word all ones but word 15, which holds zeros."""
    return [ALL_ONES] * (WORDS - 1) + [0]


def reads(cycles):
    """Index and expected word of every read."""
    return [(index, cycle.address, cycle.data) for index, cycle in enumerate(cycles)
            if cycle.op == "read"]
