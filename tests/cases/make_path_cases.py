#!/usr/bin/env python3
"""Type out short sense-enable path waveforms of known answer."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure import path  # noqa: E402

VDD = 1.2
BITS = path.BITS
EDGE = 0.02e-9
WORDLINE_DELAY = 0.6e-9
INPUT_SHARE = 0.8
HERE = pathlib.Path(__file__).resolve().parent


def rise_time(index):
    return path.FIRST_RISE + index * path.PERIOD


def logic(changes, stop, start=0):
    """Breakpoints of a logic signal whose edges are centred on the given times."""
    points = [(0.0, start * VDD)]
    level = start
    for time, new in changes:
        points += [(time - EDGE / 2, level * VDD), (time + EDGE / 2, new * VDD)]
        level = new
    points.append((stop, level * VDD))
    return points


def falling_side(data, split, sides):
    """The line of a pair that falls: the one holding 0, or the other one for a split of the wrong sign."""
    high, low = sides
    falling = low if data else high
    if split < 0:
        falling = high if falling == low else low
    return falling


def ramp(start, delay, drop):
    """A line that falls by drop at SAE, then by as much again, and is restored at clock fall."""
    return [(start + 0.2e-9, VDD), (start + WORDLINE_DELAY, VDD), (start + WORDLINE_DELAY + delay, VDD - drop),
            (start + WORDLINE_DELAY + delay + 1e-9, VDD - 2 * drop), (start + path.PERIOD / 2, VDD - 2 * drop),
            (start + path.PERIOD / 2 + 1e-9, VDD)]


def case(sae_delays, access, splits):
    """Waveforms with the given SAE delays after the wordline (by read), Q delays and bitline splits (by read and bit)."""
    stop = path.stop_time()
    plan = path.plan()
    signals = {}
    signals["v(clk)"] = logic([(rise_time(c.index) + t, v) for c in plan for t, v in ((0, 1), (path.PERIOD / 2, 0))], stop)
    signals["v(xcore.wl0)"] = logic([(rise_time(c.index) + t, v) for c in plan
                                     for t, v in ((WORDLINE_DELAY, 1), (WORDLINE_DELAY + sae_delays[c.index] + 0.1e-9, 0))],
                                    stop)
    signals["v(xcore.sae)"] = logic([(rise_time(c.index) + t, v) for c in plan
                                     for t, v in ((WORDLINE_DELAY + sae_delays[c.index], 1), (path.PERIOD / 2, 0))], stop)

    # outputs start low, so the first read of ones toggles them
    for bit in range(BITS):
        changes = []
        state = 0
        for cycle in plan:
            new = (cycle.data >> bit) & 1
            if new != state:
                changes.append((rise_time(cycle.index) + access.get((cycle.index, bit), 1.5e-9), new))
                state = new
        signals[f"v(q{bit})"] = logic(changes, stop)

    # selected bitlines, and the amplifier inputs behind the mux at a share of their split
    lines = {f"v(xcore.{side}{column})": [(0.0, VDD)] for column in range(2 * BITS) for side in ("bl", "blb")}
    lines.update({f"v(xcore.{side}{bit})": [(0.0, VDD)] for bit in range(BITS) for side in ("sain", "sainb")})
    for cycle in plan:
        start = rise_time(cycle.index)
        delay = sae_delays[cycle.index]
        for bit in range(BITS):
            data = (cycle.data >> bit) & 1
            split = splits.get((cycle.index, bit), 60e-3)
            column = 2 * bit + (cycle.address & 1)
            side = falling_side(data, split, ("bl", "blb"))
            lines[f"v(xcore.{side}{column})"] += ramp(start, delay, abs(split))
            side = falling_side(data, split, ("sain", "sainb"))
            lines[f"v(xcore.{side}{bit})"] += ramp(start, delay, INPUT_SHARE * abs(split))
    for name, points in lines.items():
        signals[name] = points + [(stop, VDD)]

    signals["i(vprobe_nominal)"] = [(0.0, -20e-6), (stop, -20e-6)]
    signals["i(vprobe_access)"] = [(0.0, -18e-6), (stop, -18e-6)]
    signals["i(vprobe_pulldown)"] = [(0.0, -19e-6), (stop, -19e-6)]
    return signals


def write(target, signals):
    times = sorted({round(t, 15) for points in signals.values() for t, _ in points})
    names = list(signals)
    columns = [np.interp(times, *zip(*signals[name])) for name in names]
    with open(target, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row, time in enumerate(times):
            handle.write(" ".join([f"{time:.6e}"] + [f"{column[row]:.7e}" for column in columns]) + "\n")
    print(f"wrote {target}")


def main():
    # least and largest split, slowest output and earliest SAE in the second read, then in the first
    write(HERE / "path_worst_last.txt", case({0: 90e-12, 1: 50e-12}, {(0, 1): 1.8e-9, (1, 1): 2.1e-9},
                                             {(0, 0): 45e-3, (1, 0): 30e-3, (0, 1): 80e-3, (1, 1): 110e-3}))
    write(HERE / "path_worst_first.txt", case({0: 50e-12, 1: 90e-12}, {(0, 1): 2.1e-9, (1, 1): 1.8e-9},
                                              {(0, 0): 30e-3, (1, 0): 45e-3, (0, 1): 110e-3, (1, 1): 80e-3}))

if __name__ == "__main__":
    main()
