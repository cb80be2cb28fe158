"""Macro testbench figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import schedule as default_schedule
from measure.waveform import WaveformError, read

WAVEFORMS = "macro.txt"
STANDBY_SETTLE = 30e-9
RAIL_BAND = 0.1
WEAK_SIGMA = 3
CALIBRATING = ("reset", "calibration", "warm reset", "recalibration")
ALTERNATING = ("read alternating", "read alternating far")
BLOCKS = {"control": "i(vcore)", "registers": "i(vcore_registers)", "decoder": "i(vcore_decoder)",
          "array": "i(vcore_array)", "column": "i(vcore_column)", "sense": "i(vcore_sense)"}


class MeasureError(Exception):
    """A figure that the waveforms cannot give."""


def rises(waves, name, vdd, after=None):
    times = waves.crossings(name, vdd / 2, "rise")
    return times if after is None else times[times > after]


def clock_edges(waves, vdd, plan):
    """Measured rising edge of every scheduled cycle."""
    edges = rises(waves, "v(clk)", vdd)
    if len(edges) != len(plan):
        raise MeasureError(f"the clock rose {len(edges)} times, the schedule has {len(plan)} cycles")
    return edges


def calibration_cycles(waves, vdd, edges, plan, period):
    """Clock rises from the first reset release up to READY, and a check that READY came in time."""
    releases = rises(waves, "v(rst_n)", vdd)
    if len(releases) == 0:
        raise MeasureError("reset is never released")
    counted = None
    for release in releases:
        ready = rises(waves, "v(ready)", vdd, after=release)
        if len(ready) == 0:
            raise MeasureError(f"READY never rises after the reset release at {release * 1e9:.1f} ns")
        later = [i for i, cycle in enumerate(plan) if edges[i] > release and cycle.phase.startswith(("read", "write"))]
        if later and ready[0] > edges[later[0]]:
            raise MeasureError(f"READY rises at {ready[0] * 1e9:.2f} ns, after the first access at "
                               f"{edges[later[0]] * 1e9:.1f} ns")
        if counted is None:
            counted = len(edges[(edges > release - period / 4) & (edges <= ready[0])])
    return counted


def undecided_samples(waves, vdd, edges, plan, period, bits):
    """Calibration decisions that sit away from both rails when the controller samples them."""
    count = 0
    for cycle, start in zip(plan, edges):
        if cycle.phase not in ("calibration", "recalibration"):
            continue
        sample = start + period / 2
        if level(waves.at("v(cal)", sample), vdd) != 1:
            continue
        values = [waves.at(f"v(q{bit})", sample) for bit in range(bits)]
        count += sum(level(value, vdd) is None for value in values)
    return count


def level(value, vdd):
    """Logic level of a sampled output, or None inside the rails' 10 % bands."""
    if value <= RAIL_BAND * vdd:
        return 0
    if value >= (1 - RAIL_BAND) * vdd:
        return 1
    return None


def reads(waves, vdd, edges, plan, period, bits):
    """Errors, toggles, access times and splits at SAE of every read."""
    errors = 0
    untoggled = 0
    access = []
    splits = {"bitline": [], "input": []}
    previous = None
    enables = waves.crossings("v(xcore.sae)", vdd / 2, "rise")
    for cycle, start in zip(plan, edges):
        # Forget the last read across calibration, whose decisions drive Q
        if cycle.phase in CALIBRATING:
            previous = None
        if not cycle.phase.startswith("read"):
            continue

        # a system flip-flop samples at the next rising edge
        sample = edges[cycle.index + 1] if cycle.index + 1 < len(edges) else start + period

        # sense enable of this cycle
        sae = enables[(enables > start) & (enables < start + period / 2)]
        if len(sae) == 0:
            raise MeasureError(f"SAE does not fire in the read at {start * 1e9:.1f} ns")

        # data, toggles of the outputs that change, and last crossing
        last = 0.0
        toggled = True
        for bit in range(bits):
            name = f"v(q{bit})"
            expected = (cycle.data >> bit) & 1
            if level(waves.at(name, sample), vdd) != expected:
                errors += 1
            crossing = waves.crossings(name, vdd / 2)
            crossing = crossing[(crossing > start) & (crossing < sample)]
            changes = previous is None or (previous.data >> bit) & 1 != expected
            if len(crossing) == 0:
                toggled = toggled and not changes
            else:
                last = max(last, crossing[-1] - start)
        if previous is not None and not toggled:
            untoggled += 1
        if toggled and last > 0:
            access.append(last)

        # split on the selected bitlines and on the amplifier inputs when SAE fires
        column_low = cycle.address & 1
        for bit in range(bits):
            sign = 1 if (cycle.data >> bit) & 1 else -1
            column = 2 * bit + column_low
            for kind, high, low in (("bitline", f"v(xcore.bl{column})", f"v(xcore.blb{column})"),
                                    ("input", f"v(xcore.sain{bit})", f"v(xcore.sainb{bit})")):
                splits[kind].append(sign * (waves.at(high, sae[0]) - waves.at(low, sae[0])))
        previous = cycle
    if not access:
        raise MeasureError("no read toggled its outputs")
    return errors, untoggled, access, splits


def weak_cell_ratio(waves):
    """Read current of a 3-sigma weak cell over the nominal cell's, from the probes."""
    nominal = abs(float(np.median(waves["i(vprobe_nominal)"])))
    access = abs(float(np.median(waves["i(vprobe_access)"])))
    pulldown = abs(float(np.median(waves["i(vprobe_pulldown)"])))
    if not nominal > 0 or access >= nominal or pulldown >= nominal:
        raise MeasureError("read-current probes do not fall with a slower device")
    sigma = math.hypot(nominal - access, nominal - pulldown)
    ratio = 1 - WEAK_SIGMA * sigma / nominal
    if ratio <= 0:
        raise MeasureError("the 3-sigma weak cell reads no current")
    return ratio


def average_current(waves, start, end, names=tuple(BLOCKS.values())):
    """Mean current drawn from the named core supplies, all of them by default, between two times."""
    if not waves.time[0] <= start < end <= waves.time[-1]:
        raise MeasureError(f"{start * 1e9:.1f} to {end * 1e9:.1f} ns lies outside the run")
    grid = np.linspace(start, end, 2001)
    current = -sum(np.interp(grid, waves.time, waves[name]) for name in names)
    return float(np.trapezoid(current, grid) / (end - start))


def read_currents(waves, edges, plan, period):
    """Mean core current over each alternating-read window, and each block's share in the larger."""
    windows = {}
    for phase in ALTERNATING:
        cycles = [i for i, cycle in enumerate(plan) if cycle.phase == phase]
        if cycles:
            windows[phase] = (edges[cycles[0]], edges[cycles[-1]] + period)
    if ALTERNATING[0] not in windows:
        raise MeasureError("the schedule has no alternating reads")
    totals = {phase: average_current(waves, *window) for phase, window in windows.items()}
    larger = max(totals, key=totals.get)
    shares = {block: average_current(waves, *windows[larger], (name,)) for block, name in BLOCKS.items()}
    return totals, shares


def figures(waves, vdd, plan, period, stop, bits):
    if waves.time[-1] < stop * 0.999:
        raise MeasureError(f"the run ends at {waves.time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    edges = clock_edges(waves, vdd, plan)
    result = {"cal_cycles": calibration_cycles(waves, vdd, edges, plan, period)}
    result["q_undecided"] = undecided_samples(waves, vdd, edges, plan, period, bits)
    errors, untoggled, access, splits = reads(waves, vdd, edges, plan, period, bits)
    result["errors"] = errors
    result["untoggled_reads"] = untoggled
    if untoggled == 0:
        result["t_access_ns"] = max(access) * 1e9
    result["split_sae_mv"] = min(splits["bitline"]) * 1e3
    result["split_sae_max_mv"] = max(splits["bitline"]) * 1e3
    result["split_sain_mv"] = min(splits["input"]) * 1e3
    worst = min(min(splits["bitline"]), min(splits["input"]))
    result["split_sae_weak_mv"] = worst * weak_cell_ratio(waves) * 1e3

    totals, shares = read_currents(waves, edges, plan, period)
    result["idd_read_ua"] = max(totals.values()) * 1e6
    result["idd_read_near_ua"] = totals[ALTERNATING[0]] * 1e6
    if ALTERNATING[1] in totals:
        result["idd_read_far_ua"] = totals[ALTERNATING[1]] * 1e6
    for block, current in shares.items():
        result[f"idd_{block}_ua"] = current * 1e6
    quiet = edges[-1] + period / 2 + STANDBY_SETTLE
    result["idd_standby_ua"] = average_current(waves, quiet, stop) * 1e6
    return result


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    vdd_text = os.environ.get("SIGNOFF_VDD", "")
    if not str(folder) or not folder.is_dir():
        print("macro: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
    except ValueError:
        print(f"macro: no supply voltage in SIGNOFF_VDD ('{vdd_text}')", file=sys.stderr)
        return 2
    try:
        waves = read(folder / WAVEFORMS)
        print(f"macro: {len(waves.time)} points read from {folder}", file=sys.stderr)
        result = figures(waves, vdd, default_schedule.cycles(), default_schedule.PERIOD,
                         default_schedule.stop_time(), default_schedule.BITS)
    except (MeasureError, WaveformError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
