"""Decisions of the sense row."""

import os
import sys
from pathlib import Path

from measure import waveform

DECISIONS = "row.txt"
WAVES = "row_wave.txt"
OFFSETS = "row_offset.txt"
HEADER = ["amplifier", "decision", "expected", "q"]
OFFSET_HEADER = ["amplifier", "low", "high"]
TRIMS = "row_trim.txt"
OFFSET_RANGE = 0.032   # V, where benches/make_row.py starts the bisection
TRIM_HEADER = ["amplifier", "code", "low", "high"]
TRIM_RANGE = 0.048     # V, where benches/make_row.py starts the trim bisection
AMPLIFIERS = 8
RAIL = 0.1


class MeasureError(Exception):
    pass


def read(path):
    """Supply and decisions (amplifier, decision, expected Q, Q in V) from a decision file."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or len(lines[0]) != 2 or lines[0][0] != "vdd":
        raise MeasureError(f"{path} does not begin with the supply")
    if lines[1] != HEADER:
        raise MeasureError(f"{path} has no column header")
    try:
        vdd = float(lines[0][1])
        rows = [(int(amp), int(decision), int(expected), float(q)) for amp, decision, expected, q in lines[2:]]
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not four numbers") from None
    if vdd <= 0:
        raise MeasureError(f"{path} gives a supply of {vdd} V")
    return vdd, rows


def figures(vdd, rows):
    """Wrong decisions, where a Q more than 10 % of the supply from its expected rail counts as wrong,
    and the worst Q as a percentage of the way to its expected rail."""
    seen = {}
    for amp, decision, expected, q in rows:
        if not 0 <= amp < AMPLIFIERS or expected not in (0, 1):
            raise MeasureError(f"amplifier {amp} with expected Q {expected} is out of range")
        if (amp, decision) in seen:
            raise MeasureError(f"amplifier {amp} decision {decision} is listed twice")
        seen[(amp, decision)] = (expected, q)
    decisions = sorted({decision for _, decision in seen})
    for amp in range(AMPLIFIERS):
        for decision in decisions:
            if (amp, decision) not in seen:
                raise MeasureError(f"no decision {decision} of amplifier {amp}")
    for amp in range(AMPLIFIERS):
        if {seen[(amp, decision)][0] for decision in decisions} != {0, 1}:
            raise MeasureError(f"amplifier {amp} is not asked for both signs")
    wrong = 0
    margin = None
    for (amp, decision), (expected, q) in sorted(seen.items()):
        level = q / vdd if expected else 1 - q / vdd
        if level < 1 - RAIL:
            wrong += 1
        margin = level if margin is None else min(margin, level)
    return {"row_errors": wrong, "row_decisions": len(seen), "row_q_worst_pct": margin * 100}


def read_waves(path):
    """SAE and every Q from the row's wrdata file."""
    try:
        waves = waveform.read(path)
    except waveform.WaveformError as error:
        raise MeasureError(str(error)) from None
    for name in ["v(sae)"] + [f"v(q{amp})" for amp in range(AMPLIFIERS)]:
        if name not in waves:
            raise MeasureError(f"{path} has no column {name}")
    return waves


def delay_figures(vdd, waves, judged=(1, 2)):
    """Slowest SAE to Q delay in ns over the judged reads, counting every Q that turns over
    while SAE is high; a Q that keeps its level there gives no delay."""
    rises = waves.crossings("v(sae)", vdd / 2, "rise")
    falls = waves.crossings("v(sae)", vdd / 2, "fall")
    if len(rises) <= max(judged):
        raise MeasureError(f"SAE rises {len(rises)} times, read {max(judged)} is judged")
    delays = []
    for read in judged:
        start = rises[read]
        stop = min([t for t in falls if t > start], default=waves.time[-1])
        for amp in range(AMPLIFIERS):
            turns = [t for t in waves.crossings(f"v(q{amp})", vdd / 2) if start < t < stop]
            if turns:
                delays.append(turns[0] - start)
    if not delays:
        raise MeasureError("no Q turned over while SAE was high")
    return {"row_sae_to_q_ns": max(delays) * 1e9, "row_q_turns": len(delays)}


def read_offsets(path):
    """Each amplifier's bracket (low, high) in V on the split, INP minus INN, where Q turns over."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != OFFSET_HEADER:
        raise MeasureError(f"{path} has no column header")
    brackets = {}
    for line in lines[1:]:
        try:
            amp, low, high = int(line[0]), float(line[1]), float(line[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path} holds a line that is not three numbers") from None
        if len(line) != 3 or not low < high or not (abs(low) <= 1 and abs(high) <= 1):
            raise MeasureError(f"{path} holds a bracket that is not a low and a higher high: {' '.join(line)}")
        if not 0 <= amp < AMPLIFIERS:
            raise MeasureError(f"amplifier {amp} is out of range")
        if amp in brackets:
            raise MeasureError(f"amplifier {amp} is listed twice")
        brackets[amp] = (low, high)
    for amp in range(AMPLIFIERS):
        if amp not in brackets:
            raise MeasureError(f"no offset of amplifier {amp}")
    return brackets


def offset_figures(brackets, reach=OFFSET_RANGE):
    """Each amplifier's offset in mV at code 0, the middle of its bracket, positive when INP must
    lead; the largest magnitude; the spread over the row; and how many brackets stayed at an end
    of the search (an offset beyond reach, counted at the end)."""
    results = {}
    offsets = []
    stuck = 0
    for amp in range(AMPLIFIERS):
        low, high = brackets[amp]
        if high >= reach - 1e-9 or low <= -reach + 1e-9:
            stuck += 1
        offset = (low + high) / 2 * 1e3
        offsets.append(offset)
        results[f"row_offset{amp}_mv"] = offset
    results["row_offset_max_mv"] = max(abs(offset) for offset in offsets)
    results["row_offset_spread_mv"] = max(offsets) - min(offsets)
    results["row_offset_out_of_reach"] = stuck
    return results


def read_trims(path):
    """Each amplifier's trim code and bracket (code, low, high), brackets in V."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != TRIM_HEADER:
        raise MeasureError(f"{path} has no column header")
    trims = {}
    for line in lines[1:]:
        try:
            amp, code, low, high = int(line[0]), int(line[1]), float(line[2]), float(line[3])
        except (ValueError, IndexError):
            raise MeasureError(f"{path} holds a line that is not four numbers") from None
        if len(line) != 4 or not low < high or not (abs(low) <= 1 and abs(high) <= 1):
            raise MeasureError(f"{path} holds a bracket that is not a low and a higher high: {' '.join(line)}")
        if not 0 <= amp < AMPLIFIERS or not -15 <= code <= 15 or code == 0:
            raise MeasureError(f"amplifier {amp} at code {code} is out of range")
        if amp in trims:
            raise MeasureError(f"amplifier {amp} is listed twice")
        trims[amp] = (code, low, high)
    if len(trims) < 2:
        raise MeasureError(f"{path} holds fewer than two trim codes")
    if len({code for code, _, _ in trims.values()}) != len(trims):
        raise MeasureError(f"{path} sets two amplifiers to the same code")
    return trims


def trim_figures(trims, brackets, reach=TRIM_RANGE, reach0=OFFSET_RANGE):
    """Trim step from each amplifier's offset at its own code less its offset at code 0.
    The shifts, with 0 at code 0, are sorted by code; each interval between neighbouring codes
    gives a step, its shift over its codes. The mean step is the whole span over its codes and
    sets the direction; a step that does not go that way is non-monotonic, and the ratio is the
    largest step over the mean."""
    points = [(0, 0.0)]
    stuck = 0
    for amp, (code, low, high) in sorted(trims.items()):
        if amp not in brackets:
            raise MeasureError(f"no offset of amplifier {amp} at code 0")
        low0, high0 = brackets[amp]
        if high >= reach - 1e-9 or low <= -reach + 1e-9 or high0 >= reach0 - 1e-9 or low0 <= -reach0 + 1e-9:
            stuck += 1
        points.append((code, ((low + high) - (low0 + high0)) / 2 * 1e3))
    points.sort()
    span = points[-1][1] - points[0][1]
    if span == 0:
        raise MeasureError("the trim does not move the offset")
    mean = span / (points[-1][0] - points[0][0])
    steps = [(shift - last) / (code - code_last) / mean
             for (code_last, last), (code, shift) in zip(points, points[1:])]
    results = {f"row_trim_shift{code:+d}_mv": shift for code, shift in points if code}
    results["row_trim_step_mv"] = abs(mean)
    results["row_step_ratio"] = max(steps)
    results["row_trim_nonmonotonic"] = sum(1 for step in steps if step <= 0)
    results["row_trim_out_of_reach"] = stuck
    return results


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / DECISIONS}")
    try:
        vdd, rows = read(folder / DECISIONS)
        results = figures(vdd, rows)
        print(f"reading {folder / WAVES}")
        results.update(delay_figures(vdd, read_waves(folder / WAVES)))
        print(f"reading {folder / OFFSETS}")
        brackets = read_offsets(folder / OFFSETS)
        results.update(offset_figures(brackets))
        print(f"reading {folder / TRIMS}")
        results.update(trim_figures(read_trims(folder / TRIMS), brackets))
    except MeasureError as error:
        print(f"row: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
