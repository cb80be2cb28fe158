"""Offset left by a start-up calibration when supply and temperature move afterwards."""

import os
import sys
from pathlib import Path

DECISIONS = "drift.txt"
EXTREMES = ("cold", "hot")
RAIL = 0.1


class MeasureError(Exception):
    pass


def read(path):
    """Supply of each extreme and the decisions (calibrate, phase, sign, magnitude, split, q)."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or [line[0] for line in lines[:2]] != list(EXTREMES):
        raise MeasureError(f"{path} does not begin with the two extremes")
    if lines[2] != ["calibrate", "phase", "sign", "magnitude", "split", "q"]:
        raise MeasureError(f"{path} has no column header")
    try:
        supplies = [float(line[1]) for line in lines[:2]]
        rows = [(int(float(calibrate)), int(float(phase)), int(float(sign)), int(float(magnitude)),
                 float(split), float(q))
                for calibrate, phase, sign, magnitude, split, q in lines[3:]]
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not six numbers") from None
    if min(supplies) <= 0:
        raise MeasureError(f"{path} gives a supply of {min(supplies)} V")
    return supplies, rows


def search(decisions):
    """Code that the controller's search reaches from its five decisions, each (sign, magnitude, one)."""
    if len(decisions) != 5:
        raise MeasureError(f"the search took {len(decisions)} decisions, not 5")
    sign = decisions[0][2]
    magnitude = 8
    expected = [(0, 0)]
    for trial, (_, _, one) in zip((8, 4, 2, 1), decisions[1:]):
        expected.append((sign, magnitude))
        if one != sign:
            magnitude -= trial
        magnitude += trial // 2
    if [(s, m) for s, m, _ in decisions] != expected:
        raise MeasureError("the codes tried do not follow the controller's search")
    return sign, magnitude


def offset(decisions):
    """Trip point between the highest split read as 0 and the lowest read as 1, each (split, one)."""
    zeros = [split for split, one in decisions if not one]
    ones = [split for split, one in decisions if one]
    if not zeros or not ones:
        raise MeasureError("the decision never turns over")
    if max(zeros) >= min(ones):
        raise MeasureError(f"decisions are not monotonic in the split "
                           f"(0 at {max(zeros) * 1e3:.3f} mV, 1 at {min(ones) * 1e3:.3f} mV)")
    return (max(zeros) + min(ones)) / 2


def figures(supplies, rows):
    result = {}
    drifts = []
    for calibrate, name in enumerate(EXTREMES):
        other = EXTREMES[1 - calibrate]
        phases = {0: [], 1: [], 2: []}
        for row_calibrate, phase, sign, magnitude, split, q in rows:
            if row_calibrate != calibrate:
                continue
            if phase not in phases:
                raise MeasureError(f"phase {phase} is not 0, 1 or 2")
            vdd = supplies[1 - calibrate if phase == 2 else calibrate]
            if RAIL * vdd < q < (1 - RAIL) * vdd:
                raise MeasureError(f"undecided after calibrating {name}, phase {phase}, "
                                   f"split {split * 1e3:.3f} mV")
            phases[phase].append((sign, magnitude, split, q > vdd / 2))
        if not all(phases.values()):
            raise MeasureError(f"no decisions in some phase after calibrating {name}")
        code = search([(s, m, one) for s, m, _, one in phases[0]])
        for phase in (1, 2):
            if {(s, m) for s, m, _, _ in phases[phase]} != {code}:
                raise MeasureError(f"reads after calibrating {name} are not at the calibrated code")
        same = offset([(split, one) for _, _, split, one in phases[1]])
        moved = offset([(split, one) for _, _, split, one in phases[2]])
        result[f"drift_code_{name}"] = code[1] if code[0] else -code[1]
        result[f"drift_residual_{name}_mv"] = abs(same) * 1e3
        result[f"drift_{name}_{other}_mv"] = abs(moved) * 1e3
        drifts.append(abs(moved) * 1e3)
    result["trim_drift_mv"] = max(drifts)
    return result


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / DECISIONS}")
    try:
        results = figures(*read(folder / DECISIONS))
    except MeasureError as error:
        print(f"trim_drift: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
