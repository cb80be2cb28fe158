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


def cycles():
    """Every clocked cycle of the run, in order."""
    plan = []

    def add(phase, write=False, address=0, data=0):
        plan.append(Cycle(len(plan), phase, write, address, data))

    for _ in range(RESET_CYCLES):
        add("reset")
    for _ in range(CALIBRATION_CYCLES):
        add("calibration")
    for inverse in (False, True):
        pattern = "inverse" if inverse else "checkerboard"
        for address in range(WORDS):
            add(f"write {pattern}", True, address, checkerboard(address, inverse))
        for address in read_order():
            add(f"read {pattern}", False, address, checkerboard(address, inverse))
    for step in range(ALTERNATING_READS):
        add("read alternating", False, step % 2, checkerboard(step % 2, True))
    return plan


def stop_time():
    """End of the run: the last cycle, then the clock held low."""
    return FIRST_RISE + (len(cycles()) + STOPPED_CYCLES) * PERIOD
