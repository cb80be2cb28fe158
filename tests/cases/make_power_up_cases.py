#!/usr/bin/env python3
"""Type out initial solutions of known answer for the power-up check."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent / "power_up"
VDD = 1.2


def nodes():
    for row in range(16):
        for column in range(16):
            high = (row + column) % 2
            yield f"xcore.xarray.xcell_{row}_{column}.q", VDD * high
            yield f"xcore.xarray.xcell_{row}_{column}.qb", VDD * (1 - high)
    for amp in range(8):
        yield f"xcore.xsense.xamp{amp}.qi", 0.001
        yield f"xcore.xsense.xamp{amp}.qbi", VDD - 0.001
    for register in ["a0", "a1", "a2", "a3", "a4", "we", "cal"] + [f"d{bit}" for bit in range(8)]:
        yield f"xcore.xcontrol.xreg_{register}.s", VDD
        yield f"xcore.xcontrol.xreg_{register}.sb", 0.0
    yield "xcore.xcontrol.clkb", 0.0


def write(name, changes=None, drop=None, flat=False):
    values = dict(nodes())
    values.update(changes or {})
    if flat:
        # the extracted sense row names its inner nets xamp3_qi
        values = {node.replace(".qi", "_qi").replace(".qbi", "_qbi") if ".xamp" in node else node: value
                  for node, value in values.items()}
    if drop:
        values = {node: value for node, value in values.items() if drop not in node}
    names = list(values)
    # wrdata repeats the time column between blocks of vectors
    header = ["time"] + names[:300] + ["time"] + names[300:]
    first = [0.0] + [values[n] for n in names[:300]] + [0.0] + [values[n] for n in names[300:]]
    second = [1e-16] + first[1:301] + [1e-16] + first[302:]
    lines = [" ".join(header)] + [" ".join(f"{v:.8e}" for v in row) for row in (first, second)]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {HERE / name}")


if __name__ == "__main__":
    HERE.mkdir(exist_ok=True)
    write("defined.txt")
    write("one_metastable.txt", {"xcore.xsense.xamp3.qi": 0.55, "xcore.xsense.xamp3.qbi": 0.65})
    write("cell_at_edge.txt", {"xcore.xarray.xcell_7_9.q": 0.6 - 0.121, "xcore.xarray.xcell_7_9.qb": 0.6 + 0.119})
    write("no_sense_latch.txt", drop="xsense")
    write("extracted_metastable.txt", {"xcore.xsense.xamp3.qi": 0.55, "xcore.xsense.xamp3.qbi": 0.65}, flat=True)
