#!/usr/bin/env python3
"""Type out sense-row calibration waveforms of known answer."""

import pathlib

import numpy as np
HERE = pathlib.Path(__file__).resolve().parent
T = 10e-9
VDD = 1.2
STEPS = 15

def build(path, amps, mismatch=False, undecided=False, turned=None, short_code=False, kick=False):
    pre = [a[0] * 1e-3 for a in amps]
    codes = [a[1] for a in amps]
    step = 2.5e-3
    post = [p + c * step for p, c in zip(pre, codes)]
    n = len(amps)

    # Ramps placed so that every offset lies midway between two points
    ramp1 = [x * 1e-3 for x in range(-8, 9, 2)]
    plus = [x * 1e-3 for x in (-4, 0, 4, 31, 34, 43, 46, 60)]
    minus = [x * 1e-3 for x in (-60, -44, -41, -32, -29, -4, 0, 4)]
    fine = [x * 1e-3 for x in (2, -2, 1, -1, 0)]
    levels = [20, 16, 12, 10, 8, 6, 5, 4, 3]
    cycles = []  # (phase, split)
    cycles.append((0, 0.0))
    cycles += [(1, s) for s in ramp1]
    cycles += [(5, s) for s in plus]
    cycles += [(6, s) for s in minus]
    b1 = len(cycles)
    cycles += [(2, 0.0)] * 8
    for lv in levels:
        cycles += [(4, lv * 1e-3), (4, -lv * 1e-3)]
    cycles += [(3, s) for s in fine]
    cycles.append((0, 0.0))
    release = b1 * T + 7.5e-9
    ready_t = (b1 + 7) * T + 0.9e-9
    code_t = (b1 + 3) * T + 1.0e-9
    sig = {}
    def pw(name, points):
        sig[name] = points
    end = len(cycles) * T
    e = 0.05e-9
    def edges(values_at):  # list of (time, value) steps -> pwl points
        pts = [(0.0, values_at[0][1])]
        for t, v in values_at[1:]:
            pts += [(t - e, pts[-1][1]), (t + e, v)]
        pts.append((end, pts[-1][1]))
        return pts
    pw("vdd", [(0.0, VDD), (end, VDD)])
    clk = [(0.0, 0.0)]
    sae = [(0.0, 0.0)]
    for i in range(len(cycles)):
        clk += [(i * T + 5e-9, VDD), ((i + 1) * T, 0.0)]
        sae += [(i * T + 6.2e-9, VDD), ((i + 1) * T + 0.2e-9, 0.0)]
    pw("clk", edges(clk)); pw("sae", edges(sae))
    pw("rst_n", edges([(0.0, 0.0), (release, VDD)]))
    pw("cal", edges([(0.0, 0.0), (b1 * T + 20.9e-9, VDD), (ready_t, 0.0)]))
    pw("ready", edges([(0.0, 0.0), (ready_t, VDD)]))
    pw("phase", edges([(0.0, 0)] + [(i * T + 0.2e-9, ph) for i, (ph, _) in enumerate(cycles)]))
    for k in range(n):
        q = [(0.0, 0.0)]
        inp = [(0.0, VDD)]
        inn = [(0.0, VDD)]
        for i, (ph, d) in enumerate(cycles):
            fire = i * T + 6.2e-9
            off = pre[k] if fire < code_t else post[k]
            if ph == 5:
                off = pre[k] + STEPS * step
            elif ph == 6:
                off = pre[k] - STEPS * step
            level = VDD if d > off else 0.0
            if turned is not None and k == 0 and ph == 1 and abs(d - turned) < 1e-9:
                level = VDD - level
            if undecided and k == 0 and i == b1 + 1:
                level = VDD / 2
            q.append((fire + 0.5e-9, level))
            inp.append((i * T + 0.3e-9, VDD - max(0.0, -d)))
            inn.append((i * T + 0.3e-9, VDD - max(0.0, d)))
            # Kick both inputs down, unequally, from just before SAE's half-supply crossing
            if kick:
                inp.append((fire + 0.04e-9, VDD - max(0.0, -d) - 0.3))
                inn.append((fire + 0.04e-9, VDD - max(0.0, d) - 0.2))
        pw(f"q{k}", edges(q)); pw(f"inp{k}", edges(inp)); pw(f"inn{k}", edges(inn))
    # Row gates carry the forced codes in phases 5 and 6, the controller's codes elsewhere
    forced_start = (b1 - len(plus) - len(minus)) * T + 0.2e-9
    forced_turn = (b1 - len(minus)) * T + 0.2e-9
    forced_end = b1 * T + 0.2e-9
    for k in range(n):
        c = codes[k]
        bits = [1 if c > 0 else 0] + [(abs(c) >> b) & 1 for b in (3, 2, 1, 0)]
        for j, bit in zip((4, 3, 2, 1, 0), bits):
            line = 5 * k + j
            high = 0.0 if short_code and k == n - 1 and j == 0 else VDD
            plus_level = high if j < 4 else VDD
            minus_level = high if j < 4 else 0.0
            pw(f"trim{line}", edges([(0.0, 0.0), (forced_start, plus_level), (forced_turn, minus_level),
                                     (forced_end, 0.0), (code_t, VDD * bit)]))
            report = [(0.0, 0.0), (code_t - 0.15e-9, VDD * bit)]
            if mismatch and k == n - 1 and j == 0:
                flip = VDD * (1 - bit)
                report += [((b1 + 4) * T + 0.85e-9, flip), ((b1 + 5) * T + 0.85e-9, VDD * bit)]
            pw(f"xcal.t{line}_a", edges(report))
    times = sorted({t for pts in sig.values() for t, _ in pts})
    names = list(sig)
    cols = []
    for name in names:
        ts = [t for t, _ in sig[name]]; vs = [v for _, v in sig[name]]
        cols.append(np.interp(times, ts, vs))
    with open(path, "w") as f:
        f.write(" time " + " ".join(names) + "\n")
        for i, t in enumerate(times):
            f.write(f" {t:.8e} " + " ".join(f"{c[i]:.8e}" for c in cols) + "\n")
    print(f"wrote {path.name}: {len(cycles)} cycles, {n} amplifiers")

build(HERE / "sa_cal_two.txt", [(7, -1), (-5, 2)])
build(HERE / "sa_cal_two_swapped.txt", [(-5, 2), (7, -1)])
build(HERE / "sa_cal_faults.txt", [(7, -1), (-5, 2)], mismatch=True, undecided=True)
build(HERE / "sa_cal_turned.txt", [(7, -1), (-5, 2)], turned=2e-3)
build(HERE / "sa_cal_short_code.txt", [(7, -1), (-5, 2)], short_code=True)
build(HERE / "sa_cal_kick.txt", [(7, -1), (-5, 2)], kick=True)
