#!/usr/bin/env python3
"""Type out trim drift decision files of known answer."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
SUPPLIES = {"cold": 1.08, "hot": 1.32}
LOW = 2e-7


def search(lean):
    """Decisions of the controller's search for an amplifier whose Q is 1 at code (s, m) when lean(s, m)."""
    rows = [(0, 0, lean(0, 0))]
    sign = rows[0][2]
    magnitude = 8
    for trial in (8, 4, 2, 1):
        one = lean(sign, magnitude)
        rows.append((sign, magnitude, one))
        if one != sign:
            magnitude -= trial
        magnitude += trial // 2
    return rows, (sign, magnitude)


def bisect(code, trip, vdd):
    """Coarse pair, then the two splits 0.1 mV either side of the trip point."""
    return [(code, split, vdd if split > trip else LOW)
            for split in (trip - 8e-3, trip + 8e-3, trip + 0.1e-3, trip - 0.1e-3)]


def write(name, cold_code_lean, hot_code_lean, trips):
    """trips[(calibrated, read)] is the offset in V at the calibrated code."""
    lines = ["cold 1.08 -40", "hot 1.32 125", "calibrate phase sign magnitude split q"]
    for calibrate, extreme in enumerate(("cold", "hot")):
        lean = cold_code_lean if extreme == "cold" else hot_code_lean
        rows, code = search(lean)
        vdd = SUPPLIES[extreme]
        for sign, magnitude, one in rows:
            lines.append(f"{calibrate} 0 {sign} {magnitude} 0 {vdd if one else LOW}")
        other = "hot" if extreme == "cold" else "cold"
        for phase, read in ((1, extreme), (2, other)):
            for (sign, magnitude), split, q in bisect(code, trips[(extreme, read)], SUPPLIES[read]):
                lines.append(f"{calibrate} {phase} {sign} {magnitude} {split:.6e} {q:.6g}")
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


def leaning(offset_steps):
    # Q is 1 when the code has not yet cancelled an offset of so many steps
    def lean(sign, magnitude):
        place = magnitude if sign else -magnitude
        return 1 if offset_steps - place > 0 else 0
    return lean


# calibrated to +7 cold and +3 hot; 10 mV left hot after the cold calibration, 4 mV cold after the hot one
write("trim_drift_cold_worst.txt", leaning(7.4), leaning(3.2),
      {("cold", "cold"): 0.2e-3, ("cold", "hot"): -10e-3, ("hot", "hot"): 1e-3, ("hot", "cold"): 4e-3})
# the same sizes the other way round
write("trim_drift_hot_worst.txt", leaning(-2.6), leaning(-5.5),
      {("cold", "cold"): -0.3e-3, ("cold", "hot"): 4e-3, ("hot", "hot"): 0.6e-3, ("hot", "cold"): 10e-3})
