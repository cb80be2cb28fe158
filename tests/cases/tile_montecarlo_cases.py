#!/usr/bin/env python3
"""Type out tile Monte Carlo values of known answer."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# ss_cold: mean 1 mV, sigma 2 mV, +15 raises by 30 mV (25.5 on sample 3), -15 lowers by 24
# sf_cold: mean -2 mV, sigma 5 mV, +15 raises by 20 mV, -15 lowers by 22
CORNERS = {
    "ss_cold": [(offset, 25.5 if number == 3 else 30.0, 24.0)
                for number, offset in enumerate([-1.0, -1.0, 1.0, 3.0, 3.0], start=1)],
    "sf_cold": [(offset, 20.0, 22.0) for offset in [-7.0, -7.0, -2.0, 3.0, 3.0]],
}


def rows(corners):
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        samples = CORNERS[corner]
        lines.append(f'tile_offset_sigma,"{corner}, sigma of {len(samples)} samples",0.0,mV,schematic')
        for number, (offset, raise_by, lower_by) in enumerate(samples, start=1):
            plus, minus = offset + raise_by, offset - lower_by
            where = f"{corner} sample {number}"
            lines.append(f"tile_offset,{where},{offset!r},mV,schematic")
            lines.append(f"tile_offset_plus,{where},{plus!r},mV,schematic")
            lines.append(f"tile_offset_minus,{where},{minus!r},mV,schematic")
            lines.append(f"tile_step,{where},{(plus - minus) / 30!r},mV,schematic")
            lines.append(f"tile_bracketed,{where},0.0,,schematic")
    return "\n".join(lines) + "\n"


def main():
    for name, order in (("tile_montecarlo_values.csv", ["ss_cold", "sf_cold"]),
                        ("tile_montecarlo_values_reversed.csv", ["sf_cold", "ss_cold"])):
        (HERE / name).write_text(rows(order))
        print(f"wrote {name}")


if __name__ == "__main__":
    main()
