"""Trim transfer of one sense amplifier."""

import os
import sys
from pathlib import Path

DECISIONS = "trim.txt"
MAGNITUDES = 16
RAIL = 0.1


class MeasureError(Exception):
    pass


def read(path):
    """Supply and decisions (sign, magnitude, split, q) from a decision file."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or len(lines[0]) != 2 or lines[0][0] != "vdd":
        raise MeasureError(f"{path} does not begin with the supply")
    if lines[1] != ["sign", "magnitude", "split", "q"]:
        raise MeasureError(f"{path} has no column header")
    try:
        vdd = float(lines[0][1])
        rows = [(int(float(sign)), int(float(magnitude)), float(split), float(q))
                for sign, magnitude, split, q in lines[2:]]
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not four numbers") from None
    if vdd <= 0:
        raise MeasureError(f"{path} gives a supply of {vdd} V")
    return vdd, rows


def position(sign, magnitude):
    """Trim position in steps with TH high: half a step beyond the code, on its own side."""
    return magnitude + 0.5 if sign else -(magnitude + 0.5)


def offsets(vdd, rows):
    """Offset at each trim position, midway between the highest split read as 0 and the lowest read as 1."""
    groups = {}
    for sign, magnitude, split, q in rows:
        if sign not in (0, 1) or not 0 <= magnitude < MAGNITUDES:
            raise MeasureError(f"code sign {sign} magnitude {magnitude} is out of range")
        if RAIL * vdd < q < (1 - RAIL) * vdd:
            raise MeasureError(f"undecided at sign {sign} magnitude {magnitude}, split {split * 1e3:.3f} mV")
        groups.setdefault((sign, magnitude), []).append((split, q > vdd / 2))
    result = {}
    for sign in (0, 1):
        for magnitude in range(MAGNITUDES):
            name = f"{'+' if sign else '-'}{magnitude}"
            if (sign, magnitude) not in groups:
                raise MeasureError(f"no decisions at code {name}")
            zeros = [split for split, one in groups[(sign, magnitude)] if not one]
            ones = [split for split, one in groups[(sign, magnitude)] if one]
            if not zeros or not ones:
                raise MeasureError(f"the decision never turns over at code {name}")
            if max(zeros) >= min(ones):
                raise MeasureError(f"decisions at code {name} are not monotonic in the split "
                                   f"(0 at {max(zeros) * 1e3:.3f} mV, 1 at {min(ones) * 1e3:.3f} mV)")
            result[position(sign, magnitude)] = (max(zeros) + min(ones)) / 2
    return dict(sorted(result.items()))


def figures(vdd, rows):
    trip = offsets(vdd, rows)
    points = list(trip.values())
    steps = [b - a for a, b in zip(points, points[1:])]
    mean = (points[-1] - points[0]) / len(steps)
    if mean <= 0:
        raise MeasureError(f"the trim moves the offset the wrong way overall ({mean * 1e3:.3f} mV a step)")
    top = MAGNITUDES - 0.5
    return {
        "trim_step_mv": mean * 1e3,
        "trim_step_max_ratio": max(steps) / mean,
        "trim_step_min_ratio": min(steps) / mean,
        "trim_nonmonotonic": sum(1 for step in steps if step <= 0),
        "trim_offset_m15_mv": abs(trip[-top]) * 1e3,
        "trim_offset_0_mv": abs(trip[-0.5] + trip[0.5]) / 2 * 1e3,
        "trim_offset_p15_mv": abs(trip[top]) * 1e3,
        "trim_range_mv": (points[-1] - points[0]) / 2 * 1e3,
        "trim_decisions": len(rows),
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / DECISIONS}")
    try:
        results = figures(*read(folder / DECISIONS))
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
