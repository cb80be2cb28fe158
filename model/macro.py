"""Short read of the whole macro"""

import numpy as np

from . import decks

RESET_CYCLES = 2
CALIBRATION_CYCLES = 11
FIRST_RISE = 10e-9
# word 1 all ones, word 0 all zeros, so the second read toggles every output
WRITES = ((1, 0xFF), (0, 0x00))
READS = (1, 0)
SIGNALS = ["v(clk)", "v(ready)"] + [f"v(q{bit})" for bit in range(8)]


def plan():
    """(phase, write, address, data) of every clocked cycle."""
    cycles = [("reset", 0, 0, 0)] * RESET_CYCLES + [("calibration", 0, 0, 0)] * CALIBRATION_CYCLES
    cycles += [("write", 1, address, data) for address, data in WRITES]
    stored = dict(WRITES)
    cycles += [("read", 0, address, stored[address]) for address in READS]
    return cycles


def rise(index):
    return FIRST_RISE + index * decks.PERIOD


def stimulus(stop):
    cycles = plan()
    half = decks.PERIOD / 2
    clock = [(0.0, 0)]
    for index in range(len(cycles)):
        clock += [(rise(index), 1), (rise(index) + half, 0)]
    lines = decks.logic("clk", clock, stop, driver="sg13g2_buf_8")
    release = rise(RESET_CYCLES)
    lines += decks.logic("rst_n", [(0.0, 0), (release, 1)], stop)

    # inputs change at the falling edge before their cycle
    def changes(value):
        return [(0.0, 0)] + [(max(rise(index) - half, 0.0), value(cycle))
                             for index, cycle in enumerate(cycles)]

    lines += decks.logic("we", changes(lambda cycle: cycle[1]), stop)
    for bit in range(5):
        lines += decks.logic(f"a{bit}", changes(lambda cycle, bit=bit: (cycle[2] >> bit) & 1), stop)
    for bit in range(8):
        lines += decks.logic(f"d{bit}", changes(lambda cycle, bit=bit: (cycle[3] >> bit) & 1 if cycle[1] else 0),
                             stop)
    return lines


def deck(env):
    """The macro testbench's circuit with this short stimulus."""
    stop = rise(len(plan())) + 1e-9
    source = (decks.ROOT / "benches" / "macro.sp").read_text()
    body = source[source.index("* Supply the core"):source.index(".control")]
    body = "\n".join(line for line in body.splitlines() if not line.startswith(("rsrc_", "xdrv_", "vprobe", "vshift", "xprobe")))

    # Integrate the short read with the trapezoidal method: with Gear it stopped on a time
    # step that was too small at ff_hot (51 ns), and it has no stopped-clock window, where
    # trapezoidal steps ring on the supply current.
    body = body.replace("method=gear", "method=trap")
    if "method=trap" not in body:
        raise RuntimeError("the macro testbench sets no integration method")
    lines = [decks.preamble("arnica-sense model: short read of the whole macro", env), decks.stdcells()]
    lines += [decks.core_netlist(name) for name in ("arnica_core", "calibration") + decks.NETLISTS]
    lines += ["vdd vdd 0 {vdd}"]
    lines += [line.replace(" vdd 0 sg13g2", " VDDB 0 sg13g2") for line in stimulus(stop)]
    lines += [body, ".control", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(SIGNALS),
              f"tran 20p {stop * 1e9:.1f}n 0 0.5n",
              "rusage all",
              "wrdata macro_read.txt " + " ".join(SIGNALS),
              'echo "macro_done = 1"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, values, level):
    """Times where values cross level, linearly interpolated."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def access(table, vdd):
    """Clock to the last output crossing over the reads, checking data and READY."""
    names = table.dtype.names
    if names is None or "time" not in names or any(name not in names for name in SIGNALS):
        raise ValueError("macro read output lacks its columns")
    time = table["time"]
    cycles = plan()
    first_access = next(index for index, cycle in enumerate(cycles) if cycle[0] == "write")
    ready = crossings(time, table["v(ready)"], vdd / 2)
    if len(ready) == 0 or ready[0] > rise(first_access):
        raise ValueError("READY does not rise before the first write")
    clock = crossings(time, table["v(clk)"], vdd / 2)
    worst = 0.0
    for index, (phase, _, _, data) in enumerate(cycles):
        if phase != "read":
            continue
        start = clock[(clock > rise(index) - 1e-9) & (clock < rise(index) + 1e-9)]
        if len(start) == 0:
            raise ValueError(f"no clock edge at {rise(index) * 1e9:.1f} ns")
        end = rise(index + 1)
        for bit in range(8):
            wave = table[f"v(q{bit})"]
            final = np.interp(end, time, wave)
            if (final > vdd / 2) != bool((data >> bit) & 1):
                raise ValueError(f"Q{bit} reads wrong at {end * 1e9:.1f} ns")
            moved = crossings(time, wave, vdd / 2)
            moved = moved[(moved > start[0]) & (moved < end)]
            if len(moved):
                worst = max(worst, moved[-1] - start[0])
    if worst <= 0:
        raise ValueError("no read toggled an output")
    return worst


def read_table(path):
    table = np.genfromtxt(path, names=True, deletechars="")
    if table.size < 10:
        raise ValueError(f"{path} holds too few points")
    return table
