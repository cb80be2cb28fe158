#!/usr/bin/env python3
"""Type out sense-row calibration waveforms of known answer."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
T = 10e-9
VDD = 1.2
STEPS = 15
STEP = 2.5e-3

# Schedule of the testbench: phase numbers and bisection brackets in V of split
IDLE, PRETRIM, CALIBRATE, RESIDUAL, SPLITS, SIDE = range(6)
PRETRIM_BISECTION = (6, -80e-3, 80e-3)
SIDE_BISECTION = (7, 26e-3, 190e-3)
RESIDUAL_BISECTION = (7, -45e-3, 45e-3)
CHECKS = [20e-3, -20e-3]


def bisect(cycles, low, high, offset):
    """Splits that a bisection tries, the decision being split > offset."""
    splits = []
    for _ in range(cycles):
        split = (low + high) / 2
        decision = split > offset
        splits.append((split, decision))
        if decision:
            high = split
        else:
            low = split
    return splits


def build(path, amps, mismatch=False, undecided=False, turned=None, short_code=False, kick=False):
    pre = [a[0] * 1e-3 for a in amps]
    codes = [a[1] for a in amps]
    post = [p + c * STEP for p, c in zip(pre, codes)]
    n = len(amps)

    # Each amplifier's tries, phase by phase, as the control script makes them
    tries = []
    for k in range(n):
        pretrim = bisect(PRETRIM_BISECTION[0], *PRETRIM_BISECTION[1:], pre[k])
        centre = np.mean([s for s, _ in pretrim[-1:]])
        side_code = STEPS if centre < 0 else -STEPS
        low, high = SIDE_BISECTION[1:]
        if side_code < 0:
            low, high = -high, -low
        side = bisect(SIDE_BISECTION[0], low, high, pre[k] + side_code * STEP)
        residual = bisect(RESIDUAL_BISECTION[0], *RESIDUAL_BISECTION[1:], post[k])
        checks = [(split, (split > post[k]) != (k == 0 and split == turned)) for split in CHECKS]
        tries.append((pretrim, side_code, side, residual, checks))

    cycles = [(IDLE, None)]
    cycles += [(PRETRIM, j) for j in range(PRETRIM_BISECTION[0])]
    cycles += [(SIDE, j) for j in range(SIDE_BISECTION[0])]
    b1 = len(cycles)
    cycles += [(CALIBRATE, None)] * 8
    cycles += [(RESIDUAL, j) for j in range(RESIDUAL_BISECTION[0])]
    cycles += [(SPLITS, j) for j in range(len(CHECKS))]
    release = b1 * T + 7.5e-9
    ready_t = (b1 + 7) * T + 0.9e-9
    code_t = (b1 + 3) * T + 1.0e-9
    side_start = (1 + PRETRIM_BISECTION[0]) * T + 0.2e-9
    sig = {}
    end = len(cycles) * T + 2e-9
    e = 0.05e-9

    def edges(values_at):
        points = [(0.0, values_at[0][1])]
        for t, v in values_at[1:]:
            points += [(t - e, points[-1][1]), (t + e, v)]
        points.append((end, points[-1][1]))
        return points

    sig["vdd"] = [(0.0, VDD), (end, VDD)]
    clk = [(0.0, 0.0)]
    sae = [(0.0, 0.0)]
    for i in range(len(cycles)):
        clk += [(i * T + 5e-9, VDD), ((i + 1) * T, 0.0)]
        sae += [(i * T + 6.2e-9, VDD), ((i + 1) * T + 0.2e-9, 0.0)]
    sig["clk"] = edges(clk)
    sig["sae"] = edges(sae)
    sig["rst_n"] = edges([(0.0, 0.0), (release, VDD)])
    sig["cal"] = edges([(0.0, 0.0), (b1 * T + 20.9e-9, VDD), (ready_t, 0.0)])
    sig["ready"] = edges([(0.0, 0.0), (ready_t, VDD)])
    sig["phase"] = edges([(0.0, 0)] + [(i * T + 0.2e-9, ph) for i, (ph, _) in enumerate(cycles)])
    for k in range(n):
        pretrim, side_code, side, residual, checks = tries[k]
        q = [(0.0, 0.0)]
        inp = [(0.0, VDD)]
        inn = [(0.0, VDD)]
        for i, (ph, j) in enumerate(cycles):
            fire = i * T + 6.2e-9
            split, decision = 0.0, post[k] > 0 if fire > code_t else pre[k] < 0
            if ph == PRETRIM:
                split, decision = pretrim[j]
            elif ph == SIDE:
                split, decision = side[j]
            elif ph == RESIDUAL:
                split, decision = residual[j]
            elif ph == SPLITS:
                split, decision = checks[j]
            level = VDD if decision else 0.0
            if undecided and k == 0 and i == b1 + 1:
                level = VDD / 2
            q.append((fire + 0.5e-9, level))
            inp.append((i * T + 5.3e-9, VDD - max(0.0, -split)))
            inn.append((i * T + 5.3e-9, VDD - max(0.0, split)))

            # Kick both inputs down, unequally, from just before SAE's half-supply crossing
            if kick:
                inp.append((fire + 0.04e-9, VDD - max(0.0, -split) - 0.3))
                inn.append((fire + 0.04e-9, VDD - max(0.0, split) - 0.2))
        sig[f"q{k}"] = edges(q)
        sig[f"inp{k}"] = edges(inp)
        sig[f"inn{k}"] = edges(inn)

    # Row gates carry each amplifier's forced code in the side phase, the controller's after
    for k in range(n):
        side_code = tries[k][1]
        c = codes[k]
        bits = [1 if c > 0 else 0] + [(abs(c) >> b) & 1 for b in (3, 2, 1, 0)]
        for j, bit in zip((4, 3, 2, 1, 0), bits):
            line = 5 * k + j
            forced = VDD if j < 4 else (VDD if side_code > 0 else 0.0)
            if short_code and k == n - 1 and j == 0:
                forced = 0.0
            sig[f"trim{line}"] = edges([(0.0, 0.0), (side_start, forced), (b1 * T + 0.2e-9, 0.0),
                                        (code_t, VDD * bit)])
            report = [(0.0, 0.0), (code_t - 0.15e-9, VDD * bit)]
            if mismatch and k == n - 1 and j == 0:
                flip = VDD * (1 - bit)
                report += [((b1 + 4) * T + 0.85e-9, flip), ((b1 + 5) * T + 0.85e-9, VDD * bit)]
            sig[f"xcal.t{line}_a"] = edges(report)

    times = sorted({t for points in sig.values() for t, _ in points})
    names = list(sig)
    columns = [np.interp(times, [t for t, _ in sig[name]], [v for _, v in sig[name]]) for name in names]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for i, t in enumerate(times):
            handle.write(f" {t:.8e} " + " ".join(f"{c[i]:.8e}" for c in columns) + "\n")
    print(f"wrote {path.name}: {len(cycles)} cycles, {n} amplifiers")


build(HERE / "sa_cal_two.txt", [(7, -1), (-5, 2)])
build(HERE / "sa_cal_two_swapped.txt", [(-5, 2), (7, -1)])
build(HERE / "sa_cal_faults.txt", [(7, -1), (-5, 2)], mismatch=True, undecided=True)
build(HERE / "sa_cal_turned.txt", [(7, -1), (-5, 2)], turned=CHECKS[0])
build(HERE / "sa_cal_short_code.txt", [(7, -1), (-5, 2)], short_code=True)
build(HERE / "sa_cal_kick.txt", [(7, -1), (-5, 2)], kick=True)
