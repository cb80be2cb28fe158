"""Datasheet plots from a sign-off run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import schedule, snm, waveform

CORNERS = ("tt", "ss_hot", "ff_hot", "sf_cold", "fs_hot")
SUPPLY = {"tt": 1.2, "ss_hot": 1.08, "ff_hot": 1.32, "sf_cold": 1.08, "fs_hot": 1.08}
OUT = Path(__file__).resolve().parent
STYLE = {"figure.dpi": 100, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


class PlotError(Exception):
    pass


def figures(log):
    """Name = value lines of a measurement log."""
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise PlotError(f"{log}: no figures")
    return found


def butterfly(run):
    """Butterfly of the least read SNM at tt and at the worst corner."""
    least = {}
    for folder in sorted((run / "spec" / "snm").glob("*_sample_*")):
        corner = folder.name.split("_vdd_")[0]
        value = figures(folder / "post.log")["read_snm_mv"]
        if corner not in least or value < least[corner][0]:
            least[corner] = (value, folder)
    if not least:
        raise PlotError(f"{run}: no snm runs")
    worst = min(least, key=lambda corner: least[corner][0])
    shown = ["tt", worst] if worst != "tt" else ["tt"]

    figure, axes = plt.subplots(1, len(shown), figsize=(3.2 * len(shown), 3.2))
    for axis, corner in zip(np.atleast_1d(axes), shown):
        value, folder = least[corner]
        q, qb = snm.read_sweep(folder / snm.FORWARD, snm.Q, snm.QB)
        qb_swept, q_back = snm.read_sweep(folder / snm.BACKWARD, snm.QB, snm.Q)
        axis.plot(q, qb, label="QB against Q")
        axis.plot(q_back, qb_swept, label="Q against QB")
        axis.set_xlabel("Q (V)")
        axis.set_ylabel("QB (V)")
        axis.set_aspect("equal")
        sample = folder.name.split("_sample_")[1]
        axis.set_title(f"{corner}, 1.08 V, sample {sample}\nread SNM {value:.0f} mV")
        axis.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    path = OUT / "butterfly.png"
    figure.savefig(path)
    print(f"wrote {path}")


def trim_offsets(run):
    """Every amplifier's offset before and after calibration, over the samples of each corner."""
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for position, corner in enumerate(CORNERS):
        folders = sorted((run / "spec" / "sa_cal").glob(f"{corner}_sample_*"))
        if not folders:
            raise PlotError(f"{run}: no sa_cal runs at {corner}")
        before, after = [], []
        for folder in folders:
            values = figures(folder / "post.log")
            before += [values[f"pretrim_{amp}_mv"] for amp in range(8)]
            after += [values[f"residual_{amp}_mv"] for amp in range(8)]
        spread = np.linspace(-0.12, 0.12, len(before))
        axis.plot(position - 0.18 + spread, before, "o", ms=3, color="tab:red",
                  label="before trim" if position == 0 else None)
        axis.plot(position + 0.18 + spread, after, "o", ms=3, color="tab:blue",
                  label="after calibration" if position == 0 else None)
    axis.axhspan(-5, 5, color="tab:blue", alpha=0.1, label="residual limit, 5 mV")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("input offset (mV)")
    axis.set_title("Sense amplifier offset, 8 amplifiers x 4 mismatch samples a corner")
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    path = OUT / "trim_offsets.png"
    figure.savefig(path)
    print(f"wrote {path}")


def read_waveform(run, corner="tt"):
    """One read of the macro: clock, sense enable, the amplifier inputs of bit 0 and Q0."""
    folder = run / "spec" / "macro" / corner
    waves = waveform.read(folder / "macro.txt")
    plan = schedule.cycles()
    reads = [cycle for cycle in plan if cycle.phase == "read checkerboard"]
    cycle = reads[1]
    start = cycle.rise - 1e-9
    window = (waves.time >= start) & (waves.time <= start + 7e-9)
    time = (waves.time[window] - cycle.rise) * 1e9
    access = figures(folder / "post.log")["t_access_ns"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 4.4), sharex=True)
    for name, label in (("v(clk)", "CLK"), ("v(xcore.sae)", "SAE"), ("v(q0)", "Q0")):
        upper.plot(time, waves[name][window], label=label)
    upper.axvline(access, color="grey", ls="--", lw=0.8)
    upper.text(access + 0.05, 0.6, f"access {access:.2f} ns", fontsize=7)
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="center right")
    upper.set_title(f"Read of word {cycle.address} (data {cycle.data:#04x}) at {corner}, after word {reads[0].address}")
    for name, label in (("v(xcore.sain0)", "SAIN0"), ("v(xcore.sainb0)", "SAINB0")):
        lower.plot(time, waves[name][window], label=label)
    lower.set_ylabel("amplifier inputs (V)")
    lower.set_xlabel("time after the rising edge of CLK (ns)")
    lower.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    path = OUT / "read_waveform.png"
    figure.savefig(path)
    print(f"wrote {path}")


def timing_diagram():
    """Drawn timing of calibration, a write and a read, not to scale."""
    rows = [
        ("CLK", [(t, (t // 5) % 2 == 0) for t in range(0, 60, 5)], "clock"),
        ("RST_N", [(0, 0), (10, 1)], "level"),
        ("CAL", [(0, 1), (35, 0)], "level"),
        ("READY", [(0, 0), (35, 1)], "level"),
        ("WE", [(0, 0), (38, 1), (48, 0)], "level"),
        ("A, D", [(0, None), (38, "write A, D"), (48, "read A"), (58, None)], "bus"),
        ("WL", [(0, 0), (40, 1), (44, 0), (50, 1), (50.8, 0)], "level"),
        ("SAE", [(0, 0), (50.7, 1), (55, 0)], "level"),
        ("Q", [(0, None), (52, "data of A")], "bus"),
    ]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for row, (name, events, kind) in enumerate(rows):
        base = -row * 1.5
        axis.text(-1, base + 0.4, name, ha="right", va="center", fontsize=8)
        if kind == "bus":
            edges = [time for time, _ in events] + [60]
            for (time, label), end in zip(events, edges[1:]):
                if label is None:
                    axis.fill_between([time, end], base, base + 0.8, color="0.85")
                else:
                    axis.plot([time, time + 0.5, end - 0.5, end], [base + 0.4, base + 0.8, base + 0.8, base + 0.4], "k", lw=1)
                    axis.plot([time, time + 0.5, end - 0.5, end], [base + 0.4, base, base, base + 0.4], "k", lw=1)
                    axis.text((time + end) / 2, base + 0.4, label, ha="center", va="center", fontsize=7)
            continue
        times = [time for time, _ in events] + [60]
        levels = [float(bool(value)) for _, value in events]
        x = np.repeat(times, 2)[1:-1]
        y = np.repeat(levels, 2)
        axis.plot(x, base + 0.8 * y, "k", lw=1)
    marks = ((10, "reset released", "center"), (35, "calibration done", "right"),
             (40, "write", "left"), (50, "read", "center"))
    for time, label, align in marks:
        axis.axvline(time, color="tab:blue", lw=0.5, ls=":")
        axis.text(time, 1.2, label, fontsize=7, ha=align, color="tab:blue")
    axis.set_xlim(-8, 60)
    axis.set_ylim(-len(rows) * 1.5 + 0.5, 1.8)
    axis.axis("off")
    axis.set_title("Calibration, a write and a read (drawn, not to scale)", fontsize=9)
    figure.tight_layout()
    path = OUT / "timing.png"
    figure.savefig(path)
    print(f"wrote {path}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/plots.py RUN_FOLDER (the arnica folder of a signoff run)", file=sys.stderr)
        return 2
    run = Path(argv[1])
    plt.rcParams.update(STYLE)
    try:
        butterfly(run)
        trim_offsets(run)
        read_waveform(run)
        timing_diagram()
    except (PlotError, snm.MeasureError, waveform.WaveformError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
