"""Sense-enable path testbench figures."""

import os
import sys
from pathlib import Path

from measure import macro
from measure.schedule import Cycle
from measure.waveform import WaveformError, read

WAVEFORMS = "path.txt"
BITS = 8
PERIOD = 10e-9
FIRST_RISE = 2e-9
EDGE = 0.1e-9

# Reads of row 0: column 0 of each bit holds 1, column 1 holds 0, so every output toggles
ADDRESSES = (0, 1)
DATA = {0: (1 << BITS) - 1, 1: 0}

PRINT_STEP = 20e-12
LARGEST_STEP = 0.5e-9
OPTIONS = "reltol=1e-4 klu gmin=1e-11 method=gear"

SIGNALS = (["v(clk)", "v(xcore.sae)", "v(xcore.wl0)"]
           + [f"v(q{bit})" for bit in range(BITS)]
           + ["i(vprobe_nominal)", "i(vprobe_access)", "i(vprobe_pulldown)"]
           + [f"v(xcore.{line}{column})" for column in range(2 * BITS) for line in ("bl", "blb")]
           + [f"v(xcore.{line}{bit})" for bit in range(BITS) for line in ("sain", "sainb")])


def plan():
    """The reads of the run, in the macro's cycle form."""
    return [Cycle(index, "read", False, address, DATA[address]) for index, address in enumerate(ADDRESSES)]


def stop_time():
    """Run end, just past one period after the last rise, where the last read is sampled."""
    return FIRST_RISE + len(ADDRESSES) * PERIOD + 0.5e-9


def sae_after_wordline(waves, vdd, edges):
    """Least time from the wordline's rise to SAE's rise over the reads."""
    wordline = waves.crossings("v(xcore.wl0)", vdd / 2, "rise")
    enables = waves.crossings("v(xcore.sae)", vdd / 2, "rise")
    delays = []
    for start in edges:
        rise = wordline[(wordline > start) & (wordline < start + PERIOD / 2)]
        fire = enables[(enables > start) & (enables < start + PERIOD / 2)]
        if len(rise) == 0:
            raise macro.MeasureError(f"the wordline does not rise in the read at {start * 1e9:.1f} ns")
        if len(fire) == 0:
            raise macro.MeasureError(f"SAE does not fire in the read at {start * 1e9:.1f} ns")
        delays.append(fire[0] - rise[0])
    return min(delays)


def figures(waves, vdd, reads, period, stop, bits):
    if waves.time[-1] < stop * 0.999:
        raise macro.MeasureError(f"the run ends at {waves.time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    edges = macro.clock_edges(waves, vdd, reads)
    errors, untoggled, access, splits = macro.reads(waves, vdd, edges, reads, period, bits)
    result = {"errors": errors, "untoggled_reads": untoggled}
    if untoggled == 0:
        result["t_access_ns"] = max(access) * 1e9
    result["sae_after_wl_ps"] = sae_after_wordline(waves, vdd, edges) * 1e12
    result["split_sae_mv"] = min(splits["bitline"]) * 1e3
    result["split_sae_max_mv"] = max(splits["bitline"]) * 1e3
    result["split_sain_mv"] = min(splits["input"]) * 1e3
    worst = min(min(splits["bitline"]), min(splits["input"]))
    result["split_sae_weak_mv"] = worst * macro.weak_cell_ratio(waves) * 1e3
    return result


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    vdd_text = os.environ.get("SIGNOFF_VDD", "")
    if not str(folder) or not folder.is_dir():
        print("path: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
    except ValueError:
        print(f"path: no supply voltage in SIGNOFF_VDD ('{vdd_text}')", file=sys.stderr)
        return 2
    try:
        waves = read(folder / WAVEFORMS)
        print(f"path: {len(waves.time)} points read from {folder}", file=sys.stderr)
        result = figures(waves, vdd, plan(), PERIOD, stop_time(), BITS)
    except (macro.MeasureError, WaveformError) as error:
        print(f"path: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
