#!/usr/bin/env python3
#-----------------------------------------------------------------
# layout_rules.py  LU.b and wide-metal spacing on a drawn cell
#-----------------------------------------------------------------
import argparse
import math
import os
import sys

import klayout.db as db

#-----------------------------------------------------------------
# Layers and rules
#-----------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH  = 20.0
DISK_SIDES = 64

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# rule      layer        wider than  run above  space
WIDE_METAL = [
    ("M1.e",   "Metal1",     0.30,       1.0,     0.22),
    ("M1.f",   "Metal1",    10.0,       10.0,     0.60),
    ("M2.e",   "Metal2",     0.39,       1.0,     0.24),
    ("M2.f",   "Metal2",    10.0,       10.0,     0.60),
    ("M3.e",   "Metal3",     0.39,       1.0,     0.24),
    ("M3.f",   "Metal3",    10.0,       10.0,     0.60),
    ("M4.e",   "Metal4",     0.39,       1.0,     0.24),
    ("M4.f",   "Metal4",    10.0,       10.0,     0.60),
    ("M5.e",   "Metal5",     0.39,       1.0,     0.24),
    ("M5.f",   "Metal5",    10.0,       10.0,     0.60),
    ("TM2.bR", "TopMetal2",  5.0,       50.0,     5.00),
]


class RuleError(Exception):
    pass


#-----------------------------------------------------------------
# Reading
#-----------------------------------------------------------------
def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no file {path}")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path} is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path} as a layout: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} holds no cells")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise RuleError(f"{path} needs --cell, its top cells are {names}")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def count(number, noun):
    return f"{number} {noun}{'s' * (number != 1)}"


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


#-----------------------------------------------------------------
# LU.b
#-----------------------------------------------------------------
# N+ and ties follow the kit's deck: nactiv is Activ not (pSD or
# nSD:block), pwell is outside NWell and PWell:block, a tie is Activ and
# pSD in pwell, and LU.b looks at nactiv in pwell. The deck's 1 nm ring
# at the DigiSub border is left out.
#
# The ties are grown by a 64-sided polygon inscribed in the 20 um circle,
# so the reach is exact straight out and up to 0.025 um short between the
# polygon's corners. The deck's octagons reach out to 21.7 um at theirs,
# so this check is the stricter one off a tie's corners.
def latchup(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} has no Activ, so LU.b cannot run")

    well = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)
    psd = flat_region(layout, cell, PSD)
    n_plus = activ - (psd + flat_region(layout, cell, NSD_BLOCK)) - well
    ties = (activ & psd) - well

    reach = ties.minkowski_sum(disk(TIE_REACH / layout.dbu))
    unreached = n_plus - reach

    dbu = layout.dbu
    found = []
    for polygon in unreached.each_merged():
        centre = polygon.bbox().center()
        found.append(("LU.b", "N+", centre.x * dbu, centre.y * dbu,
                      f"{polygon.area() * dbu * dbu:.3f} um2 beyond "
                      f"{TIE_REACH:g} um of a substrate tie"))
    counts = f"{count(n_plus.count(), 'N+ area')} and {count(ties.count(), 'tie')}"
    return found, counts


#-----------------------------------------------------------------
# Wide-metal spacing
#-----------------------------------------------------------------
# The kit's deck runs this check shielded, which hides two wide lines
# that face each other, so shielding is off here. Each pair then comes
# once from either side and is kept once. A line exactly at the width
# limit vanishes in the sizing and counts as narrow, as in the deck.
def wide_spacing(layout, cell):
    dbu = layout.dbu
    metals = {name: flat_region(layout, cell, gds) for name, gds in METALS.items()}
    drawn = [name for name, metal in metals.items() if not metal.is_empty()]
    if not drawn:
        raise RuleError(f"cell {cell.name} has none of {', '.join(metals)}, "
                        "so wide-metal spacing cannot run")

    found = []
    for rule, name, width, run, space in WIDE_METAL:
        metal = metals[name]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False,
                                       db.Metrics.Projection, None,
                                       round(run / dbu) + 1, None, False)

        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if box in seen:
                continue
            seen.add(box)
            parallel = min(pair.first.length(), pair.second.length())
            found.append((rule, name, box.center().x * dbu, box.center().y * dbu,
                          f"space {pair.distance() * dbu:.3f} um over "
                          f"{parallel * dbu:.3f} um, needs {space:.2f} um"))
    return found, ", ".join(drawn)


def measure(path, cell_name=None):
    layout, cell = read_cell(path, cell_name)
    lu_found, lu_counts = latchup(layout, cell)
    metal_found, metal_layers = wide_spacing(layout, cell)
    found = sorted(lu_found + metal_found)
    summary = (f"LU.b on {lu_counts}, wide-metal spacing on {metal_layers}; "
               f"tie reach up to {TIE_REACH * (1 - math.cos(math.pi / DISK_SIDES)):.3f} um "
               f"short of {TIE_REACH:g} um ({DISK_SIDES}-sided growth)")
    return cell.name, found, summary


#-----------------------------------------------------------------
# Command line
#-----------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        name, found, summary = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    for rule, layer, x, y, value in found:
        print(f"{rule:<7} {layer:<10} at ({x:9.3f}, {y:9.3f}) um  {value}")

    verdict = count(len(found), "violation") if found else "clean"
    print(f"layout_rules {name}: {verdict}. {summary}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
