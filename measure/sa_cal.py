"""Sense row offsets and calibration figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waveform import WaveformError, read  # noqa: E402

WAVES = "sa_cal.txt"
PRETRIM, CALIBRATE, RESIDUAL, SPLITS, SIDE = 1, 2, 3, 4, 5
STEPS = 15
STEP_SLACK = 1e-3
PHASE_NAMES = {PRETRIM: "pre-trim bisection", RESIDUAL: "residual bisection", SPLITS: "split checks",
               SIDE: "bisection at code +15 or -15"}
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

    def rows(self, phases):
        rows = np.isin(self.phase, phases)
        if rows.sum() < 2:
            names = " and ".join(PHASE_NAMES[phase] for phase in phases)
            raise MeasureError(f"the {names} has too few decisions")
        return rows

    def offsets(self, *phases):
        rows = self.rows(phases)
        found = []
        for k in range(self.count):
            try:
                found.append(offset(self.split[rows, k], self.decision[rows, k]))
            except MeasureError as error:
                names = " and ".join(PHASE_NAMES[phase] for phase in phases)
                raise MeasureError(f"amplifier {k}, {names}: {error}") from None
        return np.array(found)

    def min_split(self, *phases):
        """Smallest split that every decision at or beyond it reads right, worst amplifier.

        The decisions must turn over once (offset() refuses any other), so the nearest
        right decision beyond the turning point bounds it on the side where the wrong ones lie.
        """
        rows = self.rows(phases)
        worst = 0.0
        for k in range(self.count):
            splits, decisions = self.split[rows, k], self.decision[rows, k]
            offset(splits, decisions)
            lowest_high = splits[decisions].min()
            highest_low = splits[~decisions].max()
            worst = max(worst, lowest_high, -highest_low)
        return worst

    def side_codes(self):
        """Code of each amplifier in the side bisection: +15 or -15, the same at every SAE."""
        fires = self.fires[self.phase == SIDE]
        if len(fires) == 0:
            raise MeasureError(f"the {PHASE_NAMES[SIDE]} has no decisions")
        found = self.codes(fires[0], "trim")
        for moment in fires:
            seen = self.codes(moment, "trim")
            for k in range(self.count):
                if abs(seen[k]) != STEPS or seen[k] != found[k]:
                    raise MeasureError(f"amplifier {k} sees code {seen[k]} in the "
                                       f"{PHASE_NAMES[SIDE]} at {moment * 1e9:.2f} ns")
        return np.array(found)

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

def steps(before, side, codes):
    """Each amplifier's own step, from its offsets at code 0 and at its side code."""
    return (side - before) / codes


def trim_margins(before, side, codes, limit=2e-3):
    """Shift left beyond each amplifier's pre-trim offset, on the side its code cancels.

    A code that does not cancel the offset can only come from a pre-trim offset that the
    bisection left within its last bracket of zero, where both sides cover it.
    """
    for k, (offset_before, code) in enumerate(zip(before, codes)):
        if np.sign(code) == np.sign(offset_before) and abs(offset_before) > limit:
            raise MeasureError(f"amplifier {k} was sent to code {int(code)} with a pre-trim offset "
                               f"of {offset_before * 1e3:+.2f} mV")
    return np.sign(codes) * side


def outside_step(after, own_steps, slack=STEP_SLACK):
    """Amplifiers whose residual lies more than the slack beyond half of their own step."""
    return int(np.sum(np.abs(after) > np.abs(own_steps) / 2 + slack))


def measure(path):
    try:
        waves = read(path)
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    bench = Bench(waves)

    # Offsets before trim and at the code that cancels each
    before = bench.offsets(PRETRIM)
    codes = bench.side_codes()
    side = bench.offsets(SIDE)
    own_steps = steps(before, side, codes)
    if np.any(own_steps <= 0):
        raise MeasureError("a code moves its amplifier's offset the wrong way")

    # Offsets after trim, from the bisection and checks once READY is high
    after = bench.offsets(RESIDUAL, SPLITS)
    final = bench.codes(first_after(bench.fires, bench.ready), "trim")

    figures = {
        "pretrim_mv": np.abs(before).max() * 1e3,
        "residual_mv": np.abs(after).max() * 1e3,
        "trim_step_mv": float(np.mean(own_steps)) * 1e3,
        "trim_step_least_mv": float(np.min(own_steps)) * 1e3,
        "trim_margin_mv": trim_margins(before, side, codes).min() * 1e3,
        "min_split_mv": bench.min_split(RESIDUAL, SPLITS) * 1e3,
        "residual_in_step": outside_step(after, own_steps),
        "cal_cycles": bench.cal_cycles(),
        "q_undecided": bench.undecided(),
        "code_mismatch": bench.code_mismatch(),
        "trim_to_sae_ns": bench.trim_to_sae() * 1e9,
    }
    for k in range(bench.count):
        figures[f"code_{k}"] = final[k]
        figures[f"pretrim_{k}_mv"] = before[k] * 1e3
        figures[f"residual_{k}_mv"] = after[k] * 1e3
        figures[f"side_{k}_mv"] = side[k] * 1e3
        figures[f"step_{k}_mv"] = own_steps[k] * 1e3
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
