"""Cycle schedule of the macro testbench."""

from dataclasses import dataclass

PERIOD = 10e-9
FIRST_RISE = 10e-9
WORDS = 32
BITS = 8
RESET_CYCLES = 2
CALIBRATION_CYCLES = 12
ALTERNATING_READS = 8
STOPPED_CYCLES = 5
WALK_BASE = 8
WARM_TARGET = 1
# Reset and the first cycles after release, where CAL once fell short
HELD_AFTER_RELEASE = 3


@dataclass(frozen=True)
class Cycle:
    index: int
    phase: str
    write: bool
    address: int
    data: int

    @property
    def rise(self):
        return FIRST_RISE + self.index * PERIOD

    @property
    def fall(self):
        return self.rise + PERIOD / 2


def checkerboard(address, inverse=False):
    """Word data of a physical checkerboard: all zeros or all ones by row and column parity."""
    row, column = address >> 1, address & 1
    ones = (row + column + int(inverse)) % 2
    return (1 << BITS) - 1 if ones else 0


def read_order():
    """Words in an order whose data alternate, so every read toggles every output."""
    order = [1, 0, 1]
    for base in range(2, WORDS - 2, 4):
        order += [base + 1, base, base + 2, base + 3]
    return order + [WORDS - 1, WORDS - 2]


def walking_words():
    """Addresses and data of a walking one over the bits, each after its complement."""
    full = (1 << BITS) - 1
    words = []
    for bit in range(BITS):
        words.append((WALK_BASE + 2 * bit, full ^ (1 << bit)))
        words.append((WALK_BASE + 2 * bit + 1, 1 << bit))
    return words


def cycles():
    """Every clocked cycle of the run, in order."""
    plan = []
    stored = {}

    def add(phase, write=False, address=0, data=0):
        plan.append(Cycle(len(plan), phase, write, address, data))
        if write and phase.startswith("write"):
            stored[address] = data

    def read(phase, address):
        add(phase, False, address, stored[address])

    for _ in range(RESET_CYCLES):
        add("reset")
    for _ in range(CALIBRATION_CYCLES):
        add("calibration")
    for inverse in (False, True):
        pattern = "inverse" if inverse else "checkerboard"
        for address in range(WORDS):
            add(f"write {pattern}", True, address, checkerboard(address, inverse))
        for address in read_order():
            read(f"read {pattern}", address)

    # walking one, read in turn with its complement
    for address, data in walking_words():
        add("write walking", True, address, data)
    for address, _ in walking_words():
        read("read walking", address)

    # warm reset with a write held on the inputs, which must not land
    # The write is dropped well before READY returns (8 cycles at every corner
    # so far), because a write presented after READY is an access and lands.
    blocked = stored[WARM_TARGET] ^ ((1 << BITS) - 1)
    for _ in range(RESET_CYCLES):
        add("warm reset", True, WARM_TARGET, blocked)
    for cycle in range(CALIBRATION_CYCLES):
        held = cycle < HELD_AFTER_RELEASE
        add("recalibration", held, WARM_TARGET if held else 0, blocked if held else 0)
    read("read after reset", WARM_TARGET ^ 1)
    read("read after reset", WARM_TARGET)

    for step in range(ALTERNATING_READS):
        read("read alternating", step % 2)

    # words 0 and 31 with opposite data, so that every address bit toggles as well
    add("write opposite", True, WORDS - 1, stored[0] ^ ((1 << BITS) - 1))
    for step in range(ALTERNATING_READS):
        read("read alternating far", (WORDS - 1) * (step % 2))
    return plan


def stop_time():
    """End of the run: the last cycle, then the clock held low."""
    return FIRST_RISE + (len(cycles()) + STOPPED_CYCLES) * PERIOD
