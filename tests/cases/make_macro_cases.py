#!/usr/bin/env python3
"""Type out short macro waveforms of known answer."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure.schedule import Cycle  # noqa: E402

VDD = 1.2
PERIOD = 10e-9
BITS = 2
INPUT_SHARE = 0.6
EDGE = 0.1e-9
SAE_DELAY = 1.2e-9
STOP = 140e-9
HERE = pathlib.Path(__file__).resolve().parent


BLOCK_SHARES = {"i(vcore_registers)": 0.05, "i(vcore_decoder)": 0.1, "i(vcore_array)": 0.05,
                "i(vcore_column)": 0.25, "i(vcore_sense)": 0.4}


def short_plan():
    """Reset, two calibration cycles, two writes, two reads, two alternating reads."""
    rows = [("reset", False, 0, 0), ("calibration", False, 0, 0), ("calibration", False, 0, 0),
            ("write checkerboard", True, 0, 0), ("write checkerboard", True, 1, 3),
            ("read checkerboard", False, 1, 3), ("read checkerboard", False, 0, 0),
            ("read alternating", False, 1, 3), ("read alternating", False, 0, 0)]
    return [Cycle(i, *row) for i, row in enumerate(rows)]


def rise_time(index):
    return 10e-9 + index * PERIOD


def logic(changes, start=0):
    """Breakpoints of a logic signal whose edges are centred on the given times."""
    points = [(0.0, start * VDD)]
    level = start
    for time, new in changes:
        points += [(time - EDGE / 2, level * VDD), (time + EDGE / 2, new * VDD)]
        level = new
    points.append((STOP, level * VDD))
    return points


def case(access, splits):
    """Waveforms with the given Q delays and bitline splits, keyed by (read cycle, bit)."""
    plan = short_plan()
    signals = {}
    clock = []
    for cycle in plan:
        clock += [(rise_time(cycle.index), 1), (rise_time(cycle.index) + PERIOD / 2, 0)]
    signals["v(clk)"] = logic(clock)
    signals["v(rst_n)"] = logic([(rise_time(1), 1)])
    signals["v(cal)"] = logic([(rise_time(1) + PERIOD / 2 + 0.8e-9, 1), (rise_time(2) + PERIOD / 2 + 0.8e-9, 0)])
    signals["v(ready)"] = logic([(rise_time(2) + PERIOD / 2 + 0.8e-9, 1)])
    enable = []
    for cycle in plan:
        if cycle.phase == "calibration" or cycle.phase.startswith("read"):
            enable += [(rise_time(cycle.index) + SAE_DELAY, 1), (rise_time(cycle.index) + PERIOD / 2, 0)]
    signals["v(xcore.sae)"] = logic(enable)

    # outputs: decisions in calibration, then the reads
    for bit in range(BITS):
        changes = [(rise_time(1) + 1.5e-9, 1), (rise_time(2) + 1.5e-9, 0)] if bit == 0 else []
        state = 0
        for cycle in plan:
            if cycle.phase.startswith("read"):
                new = (cycle.data >> bit) & 1
                if new != state:
                    changes.append((rise_time(cycle.index) + access.get((cycle.index, bit), 1.5e-9), new))
                    state = new
        signals[f"v(q{bit})"] = logic(changes)

    # bitlines: the selected pair ramps to its split at SAE
    for column in range(2 * BITS):
        for side in ("bl", "blb"):
            points = [(0.0, VDD)]
            for cycle in plan:
                if not cycle.phase.startswith("read") or column % 2 != cycle.address & 1:
                    continue
                bit = column // 2
                data = (cycle.data >> bit) & 1
                split = splits.get((cycle.index, bit), 60e-3)
                falling = "blb" if data else "bl"
                if split < 0:
                    falling = "bl" if data else "blb"
                if side != falling:
                    continue
                start = rise_time(cycle.index)
                drop = abs(split)
                points += [(start + 0.2e-9, VDD), (start + SAE_DELAY, VDD - drop),
                           (start + SAE_DELAY + 1e-9, VDD - 2 * drop), (start + PERIOD / 2, VDD - 2 * drop),
                           (start + PERIOD / 2 + 1e-9, VDD)]
            points.append((STOP, VDD))
            signals[f"v(xcore.{side}{column})"] = points

    # amplifier inputs: the selected pair behind the mux, lagging to a share of the split
    for bit in range(BITS):
        for side in ("sain", "sainb"):
            points = [(0.0, VDD)]
            for cycle in plan:
                if not cycle.phase.startswith("read"):
                    continue
                data = (cycle.data >> bit) & 1
                split = splits.get((cycle.index, bit), 60e-3)
                falling = "sainb" if data else "sain"
                if split < 0:
                    falling = "sain" if data else "sainb"
                if side != falling:
                    continue
                start = rise_time(cycle.index)
                drop = INPUT_SHARE * abs(split)
                points += [(start + 0.2e-9, VDD), (start + SAE_DELAY, VDD - drop),
                           (start + SAE_DELAY + 1e-9, VDD - 4 * drop), (start + PERIOD / 2, VDD - 4 * drop),
                           (start + PERIOD / 2 + 1e-9, VDD)]
            points.append((STOP, VDD))
            signals[f"v(xcore.{side}{bit})"] = points

    # core supply and read-current probes
    signals["i(vcore)"] = [(0.0, -300e-6), (79.5e-9, -300e-6), (79.6e-9, -100e-6), (100.5e-9, -100e-6),
                           (100.6e-9, -50e-6), (115e-9, -50e-6), (115.1e-9, -1e-6), (STOP, -1e-6)]
    # each block's own supply, a share of the whole; i(vcore) keeps the control block's
    whole = signals["i(vcore)"]
    for name, share in BLOCK_SHARES.items():
        signals[name] = [(time, current * share) for time, current in whole]
    signals["i(vcore)"] = [(time, current * (1 - sum(BLOCK_SHARES.values()))) for time, current in whole]
    signals["i(vprobe_nominal)"] = [(0.0, -20e-6), (STOP, -20e-6)]
    signals["i(vprobe_access)"] = [(0.0, -18e-6), (STOP, -18e-6)]
    signals["i(vprobe_pulldown)"] = [(0.0, -19e-6), (STOP, -19e-6)]
    return signals


def write(path, signals):
    times = sorted({round(t, 15) for points in signals.values() for t, _ in points})
    names = list(signals)
    columns = [np.interp(times, *zip(*signals[name])) for name in names]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row, time in enumerate(times):
            handle.write(" ".join([f"{time:.6e}"] + [f"{column[row]:.7e}" for column in columns]) + "\n")
    print(f"wrote {path}")


def main():
    # worst access, least split and largest split on the last read, then on an earlier one
    write(HERE / "macro_worst_last.txt", case({(6, 1): 1.8e-9, (8, 1): 2.1e-9},
                                              {(6, 0): 45e-3, (8, 0): 30e-3, (5, 1): 80e-3, (7, 1): 90e-3}))
    write(HERE / "macro_worst_first.txt", case({(6, 1): 2.1e-9, (8, 1): 1.8e-9},
                                               {(6, 0): 30e-3, (8, 0): 45e-3, (5, 1): 90e-3, (7, 1): 80e-3}))


if __name__ == "__main__":
    main()
