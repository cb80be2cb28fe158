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


def write_waves(name, slow, order=range(8)):
    # SAE high from 2, 12 and 22 ns for 3 ns, crossing mid-supply at 2.025 ns and so on; every Q
    # crosses 1.0 ns after SAE rises in the judged reads, amplifier slow's second one 1.75 ns
    # after, and amplifier 6 keeps its level through read 1
    times = [i * 0.05e-9 for i in range(501)]

    def sae(t):
        phase = (t % 10e-9) - 2e-9
        return VDD if 0.025e-9 <= phase < 3e-9 else 0.0

    def q(amp, t):
        level = expected(amp, 1) if t >= 22e-9 + (1.8e-9 if amp == slow else 1.0e-9) else \
            expected(amp, 0) if t >= 13e-9 else 1 - expected(amp, 0)
        if amp == 6 and t < 23e-9:
            level = expected(amp, 0)
        return VDD * level

    header = ["time", "v(sae)"] + [f"v(q{amp})" for amp in order]
    lines = [" ".join(header)]
    for t in times:
        lines.append(" ".join(f"{value:.6e}" for value in [t, sae(t)] + [q(amp, t) for amp in order]))
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


write_waves("row_wave.txt", slow=5)
write_waves("row_wave_reversed.txt", slow=5, order=range(7, -1, -1))


def write_offsets(name, order=range(8)):
    # brackets 0.5 mV wide around +1 mV, apart from amplifier 3 around -4.25 mV (the largest
    # magnitude) and amplifier 7 around +2.75 mV, as the bench's bisection prints them
    middles = {amp: 1.0 for amp in range(8)}
    middles.update({3: -4.25, 7: 2.75})
    lines = ["amplifier low high"]
    lines += [f"{amp} {(middles[amp] - 0.25) / 1e3:.6g} {(middles[amp] + 0.25) / 1e3:.6g}" for amp in order]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


write_offsets("row_offset.txt")
write_offsets("row_offset_reversed.txt", order=range(7, -1, -1))


def write_trims(name, weight8=0.0, order=range(8)):
    # each amplifier at its own code, the offset moving 1.5 mV down for each code from its own
    # offset at code 0 in row_offset.txt; weight8 (mV) makes the weight-8 unit heavier
    middles = {amp: 1.0 for amp in range(8)}
    middles.update({3: -4.25, 7: 2.75})
    codes = (-15, -8, -7, -1, 1, 7, 8, 15)
    lines = ["amplifier code low high"]
    for amp in order:
        code = codes[amp]
        shift = -1.5 * code - (weight8 if abs(code) >= 8 else 0.0) * (1 if code > 0 else -1)
        middle = middles[amp] + shift
        lines.append(f"{amp} {code} {(middle - 0.09375) / 1e3:.6g} {(middle + 0.09375) / 1e3:.6g}")
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


write_trims("row_trim_linear.txt")
write_trims("row_trim_heavy8.txt", weight8=3.0)
write_trims("row_trim_heavy8_reversed.txt", weight8=3.0, order=range(7, -1, -1))
write_trims("row_trim_light8.txt", weight8=-3.0)
