"""Power-up state of the storage nodes."""

import os
import re
import sys
from pathlib import Path

WAVEFORMS = "power_up.txt"
BAND = 0.1

# Storage nodes of the macro by kind, with the least count that the core holds
STORAGE = {
    "bitcell": (re.compile(r"\.xcell_\d+_\d+\.(q|qb)$"), 512),
    # the drawn row's extracted netlist is flat: its nets read xamp3_qi
    "sense latch": (re.compile(r"\.xamp\d+[._](qi|qbi)$"), 16),
    "register": (re.compile(r"\.xreg_\w+\.(s|sb)$"), 30),
}


class PowerUpError(ValueError):
    """An initial solution that cannot be checked."""


def initial_values(path):
    """Node voltages of the first row of a `wrdata ... all` file, time columns left out."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            first = handle.readline().split()
    except OSError as error:
        raise PowerUpError(f"cannot read {path}: {error.strerror}") from None
    if not names or len(first) != len(names):
        raise PowerUpError(f"{path} has no header and first row of equal width")
    try:
        values = [float(word) for word in first]
    except ValueError:
        raise PowerUpError(f"{path} holds a first row that is not numbers") from None
    return {name.lower(): value for name, value in zip(names, values) if name.lower() != "time"}


def near_middle(values, vdd):
    """Storage nodes within 10 % of the supply from mid-supply."""
    if not vdd > 0:
        raise PowerUpError(f"supply of {vdd} V")
    found = []
    for kind, (pattern, least) in STORAGE.items():
        nodes = sorted(name for name in values if pattern.search(name))
        if len(nodes) < least:
            raise PowerUpError(f"{len(nodes)} {kind} storage nodes in the initial solution, {least} expected")
        found += [name for name in nodes if abs(values[name] - vdd / 2) < BAND * vdd]
    return found


def count(path, vdd):
    """Number of storage nodes near mid-supply in the initial solution."""
    return len(near_middle(initial_values(path), vdd))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    vdd_text = os.environ.get("SIGNOFF_VDD", "")
    print(f"reading {folder / WAVEFORMS}")
    try:
        vdd = float(vdd_text)
        values = initial_values(folder / WAVEFORMS)
        middle = near_middle(values, vdd)
    except ValueError as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1
    for name in middle:
        print(f"near mid-supply: {name} at {values[name]:.3f} V")
    print(f"storage_nodes = {sum(1 for name in values if any(p.search(name) for p, _ in STORAGE.values()))}")
    print(f"mid_nodes = {len(middle)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
