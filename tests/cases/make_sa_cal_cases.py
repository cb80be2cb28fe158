#!/usr/bin/env python3
"""Type out sense-row calibration waveforms of known answer."""

import pathlib

import numpy as np
HERE = pathlib.Path(__file__).resolve().parent
T = 10e-9
VDD = 1.2

def build(path, amps, mismatch=False, undecided=False):
    pre = [a[0] * 1e-3 for a in amps]
    codes = [a[1] for a in amps]
    step = 2.5e-3
    post = [p + c * step for p, c in zip(pre, codes)]
    n = len(amps)
    ramp1 = [x * 1e-3 for x in range(-8, 9, 2)]
    ramp3 = [(-4.75 + 0.5 * i) * 1e-3 for i in range(20)]
    levels = [20, 10, 5, 4, 3]
    cycles = []  # (phase, split)
    cycles.append((0, 0.0))
    cycles += [(1, s) for s in ramp1]
    cycles += [(2, 0.0)] * 8
    cycles += [(3, s) for s in ramp3]
    for lv in levels:
        cycles += [(4, lv * 1e-3), (4, -lv * 1e-3)]
    cycles.append((0, 0.0))
    b1 = 1 + len(ramp1)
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
            level = VDD if d > off else 0.0
            if undecided and k == 0 and i == b1 + 1:
                level = VDD / 2
            q.append((fire + 0.5e-9, level))
            inp.append((i * T + 0.3e-9, VDD - max(0.0, -d)))
            inn.append((i * T + 0.3e-9, VDD - max(0.0, d)))
        pw(f"q{k}", edges(q)); pw(f"inp{k}", edges(inp)); pw(f"inn{k}", edges(inn))
    for k in range(n):
        c = codes[k]
        bits = [1 if c > 0 else 0] + [(abs(c) >> b) & 1 for b in (3, 2, 1, 0)]
        for j, bit in zip((4, 3, 2, 1, 0), bits):
            line = 5 * k + j
            pw(f"trim{line}", edges([(0.0, 0.0), (code_t, VDD * bit)]))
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

build(HERE / "sa_cal_two.txt", [(7, -1), (-5, 2)])
build(HERE / "sa_cal_two_swapped.txt", [(-5, 2), (7, -1)])
build(HERE / "sa_cal_faults.txt", [(7, -1), (-5, 2)], mismatch=True, undecided=True)
