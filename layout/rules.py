# Latch-up and wide-line spacing check

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of SG13G2, from the kit's KLayout layer properties (sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# Spacing beside wide lines: rule, layer, width above, parallel run above, least space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_RULES.append((f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def read_top(path):
    """Read a GDS or OASIS file and return its layout and single top cell."""
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check_latchup(layout, top):
    """LU.b: every part of an N+ area outside an n-well lies within 20 um of a substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    # Take N+ as Activ without pSD and a tie as contacted pSD Activ, both outside the n-well
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    # Grow the ties by an inscribed 128-gon, which errs towards reporting
    steps = 128
    radius = TIE_REACH_UM / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                                round(radius * math.sin(2 * math.pi * k / steps)))
                       for k in range(steps)])
    reach = ties.minkowski_sum(disc) if not ties.is_empty() else db.Region()
    beyond = nplus - reach

    print(f"LU.b: {count(nplus.count(), 'N+ area')} outside the n-well, "
          f"{count(ties.count(), 'substrate tie')}, reach {TIE_REACH_UM:g} um: "
          f"{count(beyond.count(), 'violation')}")
    violations = []
    for polygon in beyond.each():
        area = polygon.area() * dbu * dbu
        violations.append(f"LU.b violation: N+ area beyond {TIE_REACH_UM:g} um of a substrate tie "
                          f"at {place(polygon.bbox(), dbu)}, {area:.2f} um2")
    return violations


def check_wide_spacing(layout, top):
    """Spacing beside wide lines over a parallel run, per metal layer."""
    dbu = layout.dbu
    violations = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = region(layout, top, METAL[name])

        # Open by half the width to keep only the parts wider than it
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal

        # Check unshielded, since the wide part lies on its own line's edges
        pairs = wide.separation_check(metal, round(space / dbu), False, db.Metrics.Projection,
                                      None, round(run / dbu) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen:
                continue
            seen.add(key)
            overlap = min(pair.first.length(), pair.second.length()) * dbu
            violations.append(f"{rule} violation: {name} space {pair.distance() * dbu:.3f} um "
                              f"beside a line wider than {width:g} um over a run of {overlap:.3f} um "
                              f"at {place(box, dbu)}, at least {space:g} um")
        print(f"{rule}: {name} beside lines wider than {width:g} um, run above {run:g} um, "
              f"space at least {space:g} um: {count(wide.count(), 'wide part')}, "
              f"{count(len(seen), 'violation')}")
    return violations


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules of SG13G2.")
    parser.add_argument("layouts", nargs="+", type=Path, help="GDS files, one drawn cell each")
    arguments = parser.parse_args()

    failed = False
    for path in arguments.layouts:
        try:
            layout, top = read_top(path)
        except LayoutError as error:
            print(f"rules: {error}")
            failed = True
            continue

        print(f"rules: {path}, top cell {top.name}")
        violations = check_latchup(layout, top) + check_wide_spacing(layout, top)
        for line in violations:
            print(line)
        print(f"rules: {path}: {count(len(violations), 'violation')}")
        failed = failed or bool(violations)

    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
