#!/usr/bin/env python3
"""Type out sense-row decision files of known answer."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
LOW, HIGH = 0.002, 1.198


def expected(amp, decision):
    return (amp + decision + 1) % 2


def write(name, rows):
    lines = [f"vdd {VDD}", "amplifier decision expected q"]
    lines += [f"{amp} {decision} {want} {q:.4f}" for amp, decision, want, q in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


def decisions(changes=None):
    # every decision right at its rail, apart from the changes {(amp, decision): q}
    changes = changes or {}
    rows = []
    for decision in (0, 1):
        for amp in range(8):
            want = expected(amp, decision)
            q = changes.get((amp, decision), HIGH if want else LOW)
            rows.append((amp, decision, want, q))
    return rows


# one slow but right decision, 1.10 V on a Q that should be high, first or last in the file
slow = decisions({(0, 0): 1.10})
write("row_slow_first.txt", slow)
write("row_slow_last.txt", slow[1:] + slow[:1])

# one decision flipped and one left near mid-supply
write("row_two_wrong.txt", decisions({(3, 0): HIGH, (6, 1): 0.5}))


def write_delays(name, delays):
    lines = ["amplifier delay"] + [f"{amp} {delay:.4e}" for amp, delay in delays]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


# SAE to Q: 1.0 ns everywhere but 1.8 ns on amplifier 5, listed in both orders
delays = [(amp, 1.8e-9 if amp == 5 else 1.0e-9) for amp in range(8)]
write_delays("row_delay_up.txt", delays)
write_delays("row_delay_down.txt", list(reversed(delays)))
