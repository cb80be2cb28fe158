"""Latch-up and wide-metal spacing rules."""

import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers (GDS number, datatype) as the PDK's KLayout layer map gives them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b reach from a substrate tie (um)
TIE_REACH = 20.0
CIRCLE_POINTS = 128

# wide-metal classes: (rule, layers, width above, run above, least space), all in um
WIDE_METAL = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, top_name):
    """Layout and its top cell, or a RuleError saying why they cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path} has no cell {top_name}")
    return layout, top


def to_dbu(layout, value):
    """A length in um as a whole number of database units."""
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{value} um is not a whole number of database units ({layout.dbu} um)")
    return round(units)


def flatten(layout, top):
    """Every shape of each layer that the rules use, flattened and merged, by layer."""
    regions = {}
    for layer in [ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, *METALS.values()]:
        index = layout.find_layer(*layer)
        regions[layer] = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        regions[layer].merge()
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{top.name} has no shape on any layer that the rules use")
    return regions


def um(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}; " \
           f"{box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f})"


def latchup(layout, regions):
    """LU.b violations: N+ areas in the substrate with a part beyond the reach of every tie."""
    activ = regions[ACTIV]
    psd = regions[PSD]
    well = regions[NWELL] + regions[PWELL_BLOCK]

    # derive N+ and ties as the PDK's deck does
    nplus = activ - (psd + regions[NSD_BLOCK])
    substrate_nplus = nplus - well
    ties = ((activ & psd) - well).interacting(regions[CONT])
    print(f"LU.b: {substrate_nplus.count()} N+ areas in the substrate, {ties.count()} substrate ties")

    # grow the ties by the reach with a circle whose corners lie on the radius
    radius = to_dbu(layout, TIE_REACH)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    beyond = substrate_nplus - reach

    # report every N+ area with any part beyond the reach
    violations = []
    for area in substrate_nplus.interacting(beyond).each():
        outside = beyond & db.Region(area)
        violations.append(f"LU.b N+ area {um(layout, area.bbox())} lies more than {TIE_REACH} um "
                          f"from every substrate tie over {um(layout, outside.bbox())}")
    return violations


def wide_metal(layout, regions):
    """Wide-metal spacing violations, one for each merged gap on each layer."""
    violations = []
    for name, layer in METALS.items():
        metal = regions[layer]
        print(f"wide metal: {name} has {metal.count()} shapes")
        markers = db.Region()
        rules = []
        for rule, layers, width, run, space in WIDE_METAL:
            if name not in layers:
                continue

            # open the metal by half the width so that only wider parts stay
            half = to_dbu(layout, width / 2)
            wide = metal.sized(-half).sized(half)

            # measure the space to them over a run longer than the limit
            # Shielding is off because it hides the gap between two lines that are both wide.
            pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Projection,
                                           None, to_dbu(layout, run) + 1, None, False)
            found = pairs.polygons().merged()
            print(f"  {rule}: {wide.count()} parts wider than {width} um, {found.count()} gaps under {space} um")
            markers += found
            rules.append((rule, space, found))

        # count each gap once, with every rule that it breaks
        for gap in markers.merged().each():
            broken = [f"{rule} ({space} um)" for rule, space, found in rules
                      if not found.interacting(db.Region(gap)).is_empty()]
            violations.append(f"{' '.join(broken)} {name} gap at {um(layout, gap.bbox())}")
    return violations


def main(argv):
    if len(argv) != 3:
        print("usage: check_rules.py LAYOUT TOP_CELL", file=sys.stderr)
        return 2
    path, top_name = argv[1], argv[2]
    print(f"reading {path}")
    try:
        layout, top = load(path, top_name)
        print(f"flattening {top_name}, database unit {layout.dbu} um")
        regions = flatten(layout, top)
        figures = {"lu_b_violations": latchup(layout, regions), "wide_metal_violations": wide_metal(layout, regions)}
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 1
    for name, violations in figures.items():
        for violation in violations:
            print(violation, file=sys.stderr)
    for name, violations in figures.items():
        print(f"{name} = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
