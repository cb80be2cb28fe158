#!/usr/bin/env python3
"""Type out trim decision files of known answer."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2


def positions():
    return [(sign, magnitude) for sign in (0, 1) for magnitude in range(16)]


def offset(sign, magnitude):
    # 1 mV at the centre, 2 mV a step, TH high
    place = magnitude + 0.5 if sign else -(magnitude + 0.5)
    return 1e-3 + 2e-3 * place


def write(name, trip):
    lines = [f"vdd {VDD}", "sign magnitude split q"]
    for sign, magnitude in positions():
        centre = trip(sign, magnitude)
        # a coarse pair, then the two samples that fix the answer 0.1 mV either side
        for split in (centre - 4e-3, centre + 4e-3, centre + 0.1e-3, centre - 0.1e-3):
            q = VDD if split > centre else 0.002
            lines.append(f"{sign} {magnitude} {split:.6e} {q:.4f}")
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


def wide(first):
    # one step of 6 mV, between -14.5 and -13.5 or between +13.5 and +14.5
    def trip(sign, magnitude):
        place = magnitude + 0.5 if sign else -(magnitude + 0.5)
        edge = -14 if first else 14
        return offset(sign, magnitude) + (4e-3 if place > edge else 0)
    return trip


def swapped(sign, magnitude):
    if sign == 1 and magnitude in (2, 3):
        return offset(1, 5 - magnitude)
    return offset(sign, magnitude)


write("trim_linear.txt", offset)
write("trim_wide_first.txt", wide(True))
write("trim_wide_last.txt", wide(False))
write("trim_swapped_codes.txt", swapped)
