"""Bitcell read noise margin from the butterfly."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import waveform

FORWARD = "butterfly_q.txt"
BACKWARD = "butterfly_qb.txt"
Q = "v(x1.q)"
QB = "v(x1.qb)"
LEAST_POINTS = 20


class MeasureError(Exception):
    pass


def read_sweep(path, swept, other):
    """Return the swept and the recorded node voltages of one butterfly file."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: missing")
    try:
        waves = waveform.read(path)
        forced, recorded = waves[swept], waves[other]
    except waveform.WaveformError as error:
        raise MeasureError(str(error)) from None
    if len(forced) < LEAST_POINTS:
        raise MeasureError(f"{path}: {len(forced)} points, fewer than {LEAST_POINTS}")
    if not np.all(np.isfinite(forced)) or not np.all(np.isfinite(recorded)):
        raise MeasureError(f"{path}: values that are not finite")

    # Check the sweep direction, so a swapped pair of files cannot pass
    if np.any(np.diff(forced) < 0) or forced[-1] <= forced[0]:
        raise MeasureError(f"{path}: {swept} is not the swept node")
    if recorded[-1] >= recorded[0]:
        raise MeasureError(f"{path}: {other} does not fall as {swept} rises")
    return forced, recorded


def largest_square(forward, backward):
    """Side of the largest square in the smaller lobe of the butterfly.

    forward holds (q, qb) with q swept, backward holds (q, qb) with qb swept.
    Both curves fall monotonically, so along every line of slope +1 the square
    between them has its diagonal on that line, and its side is half the change
    of q + qb between the two curves.
    """
    curves = []
    for q, qb in (forward, backward):
        along = q - qb
        across = q + qb
        order = np.argsort(along)
        curves.append((along[order], across[order]))
    low = max(curves[0][0][0], curves[1][0][0])
    high = min(curves[0][0][-1], curves[1][0][-1])
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, *curves[0]) - np.interp(grid, *curves[1])
    return min(max(gap.max(), 0.0), max(-gap.min(), 0.0)) / 2


def measure(folder):
    """Read SNM in volts from the two butterfly files in a run folder."""
    folder = Path(folder)
    forward = read_sweep(folder / FORWARD, Q, QB)
    backward = read_sweep(folder / BACKWARD, QB, Q)
    print(f"snm: {len(forward[0])} and {len(backward[0])} points read from {folder}", file=sys.stderr)
    return largest_square(forward, (backward[1], backward[0]))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        print("snm: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        side = measure(folder)
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {side * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
