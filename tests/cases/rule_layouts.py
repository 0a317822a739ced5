#-----------------------------------------------------------------
# rule_layouts.py  small GDS cases for the layout rule script
#-----------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# Cases are drawn from x = 100 um on, so the reference tie at the
# origin reaches none of them.
CASE_X = 100.0


#-----------------------------------------------------------------
# Shapes
#-----------------------------------------------------------------
def box(layer, left, bottom, right, top):
    return [(layer, (left, bottom, right, top))]


def tie(left, bottom, right, top):
    """Activ with pSD and a Metal1 strap, as the ptap1 PCell draws it."""
    return (box(ACTIV, left, bottom, right, top)
            + box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
            + box(METAL1, left + 0.2, bottom + 0.2, right - 0.2, top - 0.2))


def n_plus(left, bottom, right, top):
    return box(ACTIV, left, bottom, right, top)


# A tie and an N+ area beside it, so both rules have shapes to measure
REFERENCE = tie(0.0, 0.0, 2.0, 10.0) + n_plus(3.0, 0.0, 6.0, 1.0)


#-----------------------------------------------------------------
# LU.b cases
#-----------------------------------------------------------------
def strip_from_tie(start, length, width=1.0, y=0.0):
    """N+ strip beginning start um to the right of the case tie."""
    tie_right = CASE_X + 2.0
    return n_plus(tie_right + start, y, tie_right + start + length, y + width)


def case_tie(height=10.0):
    return tie(CASE_X, 0.0, CASE_X + 2.0, height)


def square_reaching(distance, degrees, size=0.2):
    """N+ square whose far corner lies distance um from the tie's top
    right corner, in the given direction above the horizontal."""
    far_x = CASE_X + 2.0 + distance * math.cos(math.radians(degrees))
    far_y = 10.0 + distance * math.sin(math.radians(degrees))
    return n_plus(far_x - size, far_y - size, far_x, far_y)


#-----------------------------------------------------------------
# Wide-metal cases
#-----------------------------------------------------------------
def facing_lines(layer, width, gap, run, other_width=None):
    """Two vertical lines side by side, both run um long."""
    other_width = width if other_width is None else other_width
    return (box(layer, CASE_X, 0.0, CASE_X + width, run)
            + box(layer, CASE_X + width + gap, 0.0,
                  CASE_X + width + gap + other_width, run))


def line_row(layer, width, gaps, run):
    """Vertical lines left to right with the given gaps between them."""
    left = CASE_X
    shapes = box(layer, left, 0.0, left + width, run)
    for gap in gaps:
        left += width + gap
        shapes += box(layer, left, 0.0, left + width, run)
    return shapes


#-----------------------------------------------------------------
# Writing
#-----------------------------------------------------------------
def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def draw(layout, cell, shapes):
    for layer, coordinates in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*coordinates))


def write(path, shapes, cell="core", reference=True):
    layout = new_layout()
    draw(layout, layout.create_cell(cell), (REFERENCE if reference else []) + shapes)
    layout.write(str(path))
    return path


def write_hierarchy(path, shapes, offset):
    """Shapes in a child cell placed at offset in the top cell core."""
    layout = new_layout()
    top = layout.create_cell("core")
    child = layout.create_cell("block")
    draw(layout, top, REFERENCE)
    draw(layout, child, shapes)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def write_two_tops(path):
    layout = new_layout()
    for name in ("core", "spare"):
        draw(layout, layout.create_cell(name), REFERENCE)
    layout.write(str(path))
    return path


def write_kit_devices(path, nmos_x, pmos_x):
    """A ptap1 at the origin with an nmos and a pmos beside it, all
    drawn by the kit's PCells. The pmos brings its own NWell."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for folder in (os.path.join(kit, "pycell4klayout-api", "source", "python"), kit):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import sg13g2_pycell_lib  # noqa: F401

    layout = new_layout()
    top = layout.create_cell("core")
    devices = [
        ("ptap1", {"w": "1u", "l": "4u"}, 0.0),
        ("nmos", {"w": "2u", "l": "1u", "ng": "1"}, nmos_x),
        ("pmos", {"w": "2u", "l": "1u", "ng": "1"}, pmos_x),
    ]
    for name, parameters, x in devices:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0.0))))
    layout.write(str(path))
    return path
