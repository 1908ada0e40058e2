# Latch-up and wide-metal spacing check

import math
import os
import re
import sys

import klayout.db as db

LAYER_PROPERTIES = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Substrate ties reach 20 um (LU.b)
TIE_REACH = 20.0

# Wide-line spacing: name, layer, line wider than, parallel run above, least space
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    rule for level in range(2, 6) for rule in (
        (f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
        (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6),
    )
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def kit_layers():
    """Drawing layer numbers by name, from the kit's KLayout layer properties."""
    path = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    with open(path) as stream:
        text = stream.read()
    layers = {}
    for name, source in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+/\d+)", text):
        layers[name] = tuple(int(part) for part in source.split("/"))
    for name in ["Activ", "pSD", "NWell", "Metal1", "Metal5", "TopMetal2"]:
        if name not in layers:
            raise RuntimeError(f"{name} is missing from {path}")
    return layers


def region(layout, cell, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def untied_areas(layout, cell, layers):
    """N+ areas outside an n-well with any part further than TIE_REACH from a substrate tie."""
    active = region(layout, cell, layers, "Activ")
    implant = region(layout, cell, layers, "pSD")
    well = region(layout, cell, layers, "NWell")
    nplus = (active - implant - well).merged()
    ties = (active & implant) - well

    # Grow the ties by a polygon inscribed in the 20 um circle, so no reach is overstated.
    radius = TIE_REACH / layout.dbu
    sides = 64
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
    reach = ties.minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()
    return nplus.interacting(nplus - reach).count()


def wide_spacing(layout, cell, layers, name, width, run, space):
    """Edge pairs closer than space beside a part wider than width, over a run above run."""
    metal = region(layout, cell, layers, name).merged()
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Measure without shielding, because the wide part lies in the metal itself and would shield
    # one wide line from the next.
    pairs = metal.separation_check(wide, round(space / layout.dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / layout.dbu) + 1, shielded=False)

    # count a gap between two wide lines once, though it is found from both sides
    return len({pair.bbox().to_s() for pair in pairs.each()})


def check(path, layers):
    """Violation counts of one GDS by rule."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if not tops:
        raise RuntimeError("no cell in the file")
    counts = {}
    for cell in tops:
        counts["LU.b"] = counts.get("LU.b", 0) + untied_areas(layout, cell, layers)
        for rule, name, width, run, space in WIDE_SPACING:
            if name in layers:
                counts[rule] = counts.get(rule, 0) + wide_spacing(layout, cell, layers, name, width, run, space)
    return counts


def main(paths):
    if not paths:
        print("usage: rules.py GDS ...")
        return 2
    layers = kit_layers()
    failed = False
    for path in paths:
        print(f"checking {path}")
        try:
            if not os.path.isfile(path):
                raise RuntimeError("no such file")
            counts = check(path, layers)
        except RuntimeError as error:
            print(f"  ERROR {path}: {error}")
            failed = True
            continue
        for rule, count in counts.items():
            print(f"  {rule:8s} {count} violations")
        if any(counts.values()):
            failed = True
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
