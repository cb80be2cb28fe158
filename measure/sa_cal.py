"""Sense row offsets and calibration figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waveform import WaveformError, read  # noqa: E402

WAVES = "sa_cal.txt"
PRETRIM, CALIBRATE, RESIDUAL, SPLITS, PLUS, MINUS = 1, 2, 3, 4, 5, 6
STEPS = 15
PHASE_NAMES = {PRETRIM: "pre-trim ramp", RESIDUAL: "residual ramp", SPLITS: "split ladder",
               PLUS: "ramp at code +15", MINUS: "ramp at code -15"}
RAIL = 0.1
SPLIT_AT = 0.2


class MeasureError(Exception):
    pass


def amplifiers(waves):
    count = 0
    while f"q{count}" in waves:
        count += 1
    if count == 0:
        raise MeasureError("no amplifier outputs in the waveforms")
    return count


def first_after(times, moment):
    later = times[times > moment]
    if len(later) == 0:
        raise MeasureError(f"no edge after {moment * 1e9:.2f} ns")
    return later[0]


def first_before(times, moment):
    earlier = times[times <= moment]
    if len(earlier) == 0:
        raise MeasureError(f"no edge before {moment * 1e9:.2f} ns")
    return earlier[-1]


def signed_code(levels, vdd):
    """Signed trim code from (sign, bit 3, ..., bit 0) levels: positive loads X."""
    bits = [level > vdd / 2 for level in levels]
    magnitude = sum(bit << (3 - i) for i, bit in enumerate(bits[1:]))
    return magnitude if bits[0] else -magnitude


def near_rail(level, vdd):
    return level < RAIL * vdd or level > (1 - RAIL) * vdd


def offset(splits, decisions):
    """Split at which the decision turns from Q = 0 to Q = 1, midway between the two samples."""
    splits = np.asarray(splits, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        raise MeasureError("the ramp never turns the decision over")
    highest_low = splits[~decisions].max()
    lowest_high = splits[decisions].min()

    # Refuse a ramp that turns over more than once, since its midpoint means nothing
    if highest_low >= lowest_high:
        order = np.argsort(splits, kind="stable")
        turns = int(np.count_nonzero(np.diff(decisions[order].astype(int))))
        raise MeasureError(f"the decisions turn over {turns} times along the ramp, "
                           f"between {lowest_high * 1e3:.2f} and {highest_low * 1e3:.2f} mV")
    return (highest_low + lowest_high) / 2


class Bench:
    """Decisions of every amplifier at every SAE rise, with the phase of the bench."""

    def __init__(self, waves):
        self.waves = waves
        self.vdd = float(np.median(waves["vdd"]))
        self.count = amplifiers(waves)
        half = self.vdd / 2
        self.fires = waves.crossings("sae", half, "rise")
        self.falls = waves.crossings("clk", half, "fall")
        if len(self.fires) == 0 or len(self.falls) == 0:
            raise MeasureError("no SAE or clock edges")
        self.fires = self.fires[self.fires < self.falls[-1]]
        self.phase = np.array([round(waves.at("phase", t)) for t in self.fires])

        # Read the split as SAE leaves ground, before the kickback moves both inputs
        # By the half-supply crossing the inputs fall by tens of millivolts within a few
        # picoseconds, so a split read there follows the time step, not the circuit.
        starts = waves.crossings("sae", SPLIT_AT * self.vdd, "rise")
        self.starts = np.array([first_before(starts, t) for t in self.fires])
        self.split = np.array([[waves.at(f"inp{k}", t) - waves.at(f"inn{k}", t)
                                for k in range(self.count)] for t in self.starts])
        self.decision = np.array([[waves.at(f"q{k}", first_after(self.falls, t)) > half
                                   for k in range(self.count)] for t in self.fires])
        releases = waves.crossings("rst_n", half, "rise")
        if len(releases) == 0:
            raise MeasureError("the controller is never released")
        self.release = releases[0]
        ready = waves.crossings("ready", half, "rise")
        ready = ready[ready > self.release]
        if len(ready) == 0:
            raise MeasureError("READY never rises")
        self.ready = ready[0]

    def offsets(self, *phases):
        rows = np.isin(self.phase, phases)
        names = " and ".join(PHASE_NAMES[phase] for phase in phases)
        if rows.sum() < 2:
            raise MeasureError(f"the {names} has too few decisions")
        found = []
        for k in range(self.count):
            try:
                found.append(offset(self.split[rows, k], self.decision[rows, k]))
            except MeasureError as error:
                raise MeasureError(f"amplifier {k}, {names}: {error}") from None
        return np.array(found)

    def check_forced(self, phase, code):
        """Every SAE of a forced phase must see the forced code at the row's gates."""
        fires = self.fires[self.phase == phase]
        if len(fires) == 0:
            raise MeasureError(f"the {PHASE_NAMES[phase]} has no decisions")
        for moment in fires:
            seen = self.codes(moment, "trim")
            for k in range(self.count):
                if seen[k] != code:
                    raise MeasureError(f"amplifier {k} sees code {seen[k]} in the "
                                       f"{PHASE_NAMES[phase]} at {moment * 1e9:.2f} ns")

    def codes(self, moment, prefix, suffix=""):
        return [signed_code([self.waves.at(f"{prefix}{5 * k + bit}{suffix}", moment)
                             for bit in (4, 3, 2, 1, 0)], self.vdd)
                for k in range(self.count)]

    def search_fires(self):
        """SAE rises from release until the first one after READY."""
        last = first_after(self.fires, self.ready)
        return self.fires[(self.fires > self.release) & (self.fires <= last)]

    def code_mismatch(self):
        mismatch = 0
        for moment in self.search_fires():
            gates = self.codes(moment, "trim")
            reported = self.codes(moment, "xcal.t", "_a")
            for k in range(self.count):
                settled = all(near_rail(self.waves.at(f"trim{5 * k + bit}", moment), self.vdd)
                              for bit in range(5))
                if gates[k] != reported[k] or not settled:
                    mismatch += 1
        return mismatch

    def trim_to_sae(self):
        last = first_after(self.fires, self.ready)
        gaps = []
        for line in range(5 * self.count):
            for moment in self.waves.crossings(f"trim{line}", self.vdd / 2):
                if self.release < moment < last:
                    gaps.append(first_after(self.fires, moment) - moment)
        if not gaps:
            raise MeasureError("no trim line moves during the search")
        return min(gaps)

    def cal_cycles(self):
        return int(np.sum((self.falls > self.release) & (self.falls < self.ready)))

    def undecided(self):
        samples = self.falls[(self.falls > self.release) & (self.falls < self.ready)]
        return sum(not near_rail(self.waves.at(f"q{k}", moment), self.vdd)
                   for moment in samples for k in range(self.count))

    def min_split(self):
        """Smallest forced split read right with every larger one, worst amplifier."""
        rows = np.nonzero(self.phase == SPLITS)[0]
        if len(rows) < 2 or len(rows) % 2:
            raise MeasureError("forced splits do not come in pairs")
        worst = 0.0
        for k in range(self.count):
            smallest = None
            for first in rows[::2]:
                pair = [first, first + 1]
                right = all(self.decision[row, k] == (self.split[row, k] > 0) for row in pair)
                if not right:
                    break
                smallest = max(abs(self.split[row, k]) for row in pair)
            if smallest is None:
                raise MeasureError(f"amplifier {k} misreads the largest forced split")
            worst = max(worst, smallest)
        return worst


def trim_step(plus, minus):
    """Mean step over the amplifiers, from the offsets at codes +15 and -15."""
    return float(np.mean((plus - minus) / (2 * STEPS)))


def trim_margins(before, plus, minus, step):
    """Shift left beyond each amplifier's pre-trim offset, on the side that cancels it.

    The side is the one whose code moves the offset towards zero, so a trim of the
    wrong polarity shows as a negative margin.
    """
    direction = -np.sign(before) * np.sign(step)
    needed = np.where(direction > 0, plus, minus)
    return -np.sign(before) * needed


def measure(path):
    try:
        waves = read(path)
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    bench = Bench(waves)

    # Offsets before trim and at both ends of the range
    before = bench.offsets(PRETRIM)
    bench.check_forced(PLUS, STEPS)
    bench.check_forced(MINUS, -STEPS)
    plus = bench.offsets(PLUS)
    minus = bench.offsets(MINUS)
    step = trim_step(plus, minus)
    if step == 0:
        raise MeasureError("codes +15 and -15 give the same offsets, so the step is unknown")

    # Offsets after trim, from every forced split once READY is high
    after = bench.offsets(RESIDUAL, SPLITS)
    final = bench.codes(first_after(bench.fires, bench.ready), "trim")

    figures = {
        "pretrim_mv": np.abs(before).max() * 1e3,
        "residual_mv": np.abs(after).max() * 1e3,
        "trim_step_mv": step * 1e3,
        "trim_margin_mv": trim_margins(before, plus, minus, step).min() * 1e3,
        "min_split_mv": bench.min_split() * 1e3,
        "cal_cycles": bench.cal_cycles(),
        "q_undecided": bench.undecided(),
        "code_mismatch": bench.code_mismatch(),
        "trim_to_sae_ns": bench.trim_to_sae() * 1e9,
    }
    for k in range(bench.count):
        figures[f"code_{k}"] = final[k]
        figures[f"pretrim_{k}_mv"] = before[k] * 1e3
        figures[f"residual_{k}_mv"] = after[k] * 1e3
        figures[f"plus15_{k}_mv"] = plus[k] * 1e3
        figures[f"minus15_{k}_mv"] = minus[k] * 1e3
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / WAVES}")
    try:
        figures = measure(folder / WAVES)
    except (MeasureError, WaveformError) as error:
        print(f"sa_cal: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
