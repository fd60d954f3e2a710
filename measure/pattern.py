# ==============================================================================
# pattern.py  cycle schedules of the macro benches
# ==============================================================================

from dataclasses import dataclass

WORDS, BITS = 16, 16
PERIOD_NS = 20.0
HIGH_NS = 10.0
SETUP_NS = 5.0
SAMPLE_NS = 18.0


@dataclass(frozen=True)
class Cycle:
    write: bool
    address: int
    data: int          # written word, or the word a read expects
    enable: bool = True


def checkerboard(word):
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


def inverse(value):
    return ~value & ((1 << BITS) - 1)


def function_cycles():
    """Checkerboard to every word and back, then its inverse on four words."""
    stored = {word: checkerboard(word) for word in range(WORDS)}
    cycles = [Cycle(True, word, stored[word]) for word in range(WORDS)]
    cycles += [Cycle(False, word, stored[word]) for word in range(WORDS)]
    flipped = (0, 5, 10, 15)
    for word in flipped:
        stored[word] = inverse(stored[word])
    cycles += [Cycle(True, word, stored[word]) for word in flipped]
    cycles += [Cycle(False, word, stored[word]) for word in flipped]
    return cycles


def access_cycles():
    """Reads that flip every output bit both ways."""
    zeros, ones = 0x0000, 0xFFFF
    return [Cycle(True, 3, zeros), Cycle(True, 12, ones),
            Cycle(False, 3, zeros), Cycle(False, 12, ones), Cycle(False, 3, zeros)]


def read_current_cycles():
    """Two writes, then back-to-back reads of opposite words."""
    first, second = checkerboard(0), checkerboard(1)
    return [Cycle(True, 6, first), Cycle(True, 9, second)] + [Cycle(False, 6 if index % 2 == 0 else 9, first if index % 2 == 0 else second) for index in range(6)]


def standby_cycles():
    """Two words written, then the macro idles with ce low."""
    return [Cycle(True, 0, checkerboard(0)), Cycle(True, 15, checkerboard(15))] + [Cycle(False, 0, 0, enable=False)] * 4


def path_cycles():
    """Two reads whose addresses flip every bit, for the controller and row path alone."""
    return [Cycle(False, 3, 0), Cycle(False, 12, 0)]


def edge(start_ns, index):
    return start_ns + index * PERIOD_NS


# Bench name: (cycles, first rising edge in ns, supply ramp in ns or None for
# supplies settled from the start, reset release in ns)
BENCHES = {
    "macro": (function_cycles(), 200.0, 50.0, 150.0),
    "access": (access_cycles(), 40.0, None, 20.0),
    "read_current": (read_current_cycles(), 40.0, None, 20.0),
    "standby": (standby_cycles(), 40.0, None, 20.0),
    "path": (path_cycles(), 10.0, None, 5.0),
}
