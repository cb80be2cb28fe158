#!/usr/bin/env python3
"""Tile Monte Carlo summary"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROWS = {"tile_offset": "offset", "tile_offset_plus": "plus",
        "tile_offset_minus": "minus", "tile_step": "step"}
WHERE = re.compile(r"^(\w+) sample (\d+)$")
START = ".. tile-montecarlo-table-start"
END = ".. tile-montecarlo-table-end"
TRIM_STEPS = 15
COVER_SIGMA = 5


def read_values(path):
    """Per corner, per sample: offset, plus, minus and step in mV."""
    corners = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            name = ROWS.get(record["row"])
            if name is None:
                continue
            match = WHERE.match(record["where"] or "")
            if not match:
                raise ValueError(f"{path}:{line}: unread place '{record['where']}'")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: unread value '{record['value']}'") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line}: value {record['value']}")
            sample = corners.setdefault(match.group(1), {}).setdefault(int(match.group(2)), {})
            if name in sample:
                raise ValueError(f"{path}:{line}: {record['row']} twice for {record['where']}")
            sample[name] = value
    if not corners:
        raise ValueError(f"{path}: no tile figures")
    return corners


def summarise(corner, samples):
    """Offset statistics, step and trim range at one corner."""
    for number, sample in sorted(samples.items()):
        missing = sorted(set(ROWS.values()) - set(sample))
        if missing:
            raise ValueError(f"{corner} sample {number}: no {', '.join(missing)}")
    if len(samples) < 2:
        raise ValueError(f"{corner}: {len(samples)} sample, a sigma needs two")

    offsets = [sample["offset"] for sample in samples.values()]
    steps = [sample["step"] for sample in samples.values()]
    count = len(offsets)
    mean = sum(offsets) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (count - 1))
    if sigma <= 0:
        raise ValueError(f"{corner}: offsets do not vary")

    # Trim reach on each side: code +15 raises the turnover, code -15 lowers it
    raise_range = sum(s["plus"] - s["offset"] for s in samples.values()) / count
    lower_range = sum(s["offset"] - s["minus"] for s in samples.values()) / count
    weaker = min(raise_range, lower_range)

    # An offset o is trimmable for -raise <= o <= lower, so the mean uses up one side
    covered = min((lower_range - mean) / sigma, (raise_range + mean) / sigma)
    return {"corner": corner, "samples": count, "sigma": sigma, "mean": mean,
            "largest": max(abs(value) for value in offsets),
            "step": sum(steps) / count, "step_least": min(steps),
            "range": weaker, "side": "+" if raise_range <= lower_range else "-",
            "ratio": weaker / sigma, "covered": covered}


def table(results):
    """The RST table and the sentence on the weakest place."""
    header = ["Corner", "Samples", "Sigma (mV)", "Mean (mV)", "Largest (mV)", "Step (mV)",
              "Least step (mV)", "Range (mV)", "Range / sigma", "Covered (sigma)"]
    rows = [[r["corner"], str(r["samples"]), f"{r['sigma']:.2f}", f"{r['mean']:+.2f}",
             f"{r['largest']:.2f}", f"{r['step']:.3f}", f"{r['step_least']:.3f}",
             f"{r['range']:.1f} ({r['side']})", f"{r['ratio']:.2f}", f"{r['covered']:.2f}"]
            for r in results]
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    weakest = min(results, key=lambda r: r["ratio"])
    verdict = "covers" if weakest["ratio"] >= COVER_SIGMA else "does not cover"
    lines = [".. table:: Pre-trim offset and trim range of one amplifier", "", "   " + rule,
             "   " + line(header), "   " + rule]
    lines += ["   " + line(row) for row in rows]
    lines += ["   " + rule, "",
              f"The smallest range over sigma is {weakest['ratio']:.2f} at {weakest['corner']}, "
              f"so the range {verdict} {COVER_SIGMA} sigma there "
              f"({weakest['range']:.1f} mV against {COVER_SIGMA} x {weakest['sigma']:.2f} mV)."]
    return lines


def replace_block(page, lines):
    """Put the table between the page's two markers."""
    text = Path(page).read_text().split("\n")
    if text.count(START) != 1 or text.count(END) != 1:
        raise ValueError(f"{page}: needs one '{START}' and one '{END}' line")
    first, last = text.index(START), text.index(END)
    if last < first:
        raise ValueError(f"{page}: the end marker comes first")
    Path(page).write_text("\n".join(text[:first + 1] + [""] + lines + [""] + text[last:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a run of montecarlo/tile.toml")
    parser.add_argument("--page", help="RST page whose table is replaced")
    args = parser.parse_args()

    try:
        print(f"reading {args.values}")
        corners = read_values(args.values)
        results = []
        for corner, samples in corners.items():
            result = summarise(corner, samples)
            print(f"{corner}: {result['samples']} samples, sigma {result['sigma']:.2f} mV, "
                  f"step {result['step']:.3f} mV, range {result['range']:.1f} mV, "
                  f"range/sigma {result['ratio']:.2f}")
            results.append(result)
        lines = table(results)
        if args.page:
            replace_block(args.page, lines)
            print(f"wrote the table into {args.page}")
        else:
            print("\n".join(lines))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
