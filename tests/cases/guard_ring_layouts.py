# ============================================================================
# guard_ring_layouts.py    test layouts for the guard ring check
# ============================================================================
#
# $PYTHON_EXE tests/cases/guard_ring_layouts.py npn13G2.gds inside inside.gds
#
# The device GDS is one kit PCell written by layout/pcell.py. Ring gaps are
# from the device's TRANS outline to the ring's inner edge, in um.

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and ring shape
# ----------------------------------------------------------------------------

ACTIV   = (1, 0)
PSD     = (14, 0)
METAL1  = (8, 0)
TRANS   = (26, 0)

RING_WIDTH    = 1.0
PSD_OVERHANG  = 0.3
SLOT_WIDTH    = 1.0
PITCH         = 40.0

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def um(value):
    return int(round(value * 1000))


def frame(cell, layer, inner, width, slot):
    """Four sides around inner, with the right side cut at mid height when slot is set."""
    index = cell.layout().layer(*layer)
    outer = inner.enlarged(width, width)
    cell.shapes(index).insert(db.Box(outer.left, outer.bottom, inner.left, outer.top))
    cell.shapes(index).insert(db.Box(inner.left, outer.bottom, outer.right, inner.bottom))
    cell.shapes(index).insert(db.Box(inner.left, inner.top, outer.right, outer.top))
    right = db.Box(inner.right, inner.bottom, outer.right, inner.top)
    if slot:
        middle = right.center().y
        cell.shapes(index).insert(db.Box(right.left, right.bottom, right.right, middle - um(SLOT_WIDTH) // 2))
        cell.shapes(index).insert(db.Box(right.left, middle + um(SLOT_WIDTH) // 2, right.right, right.top))
    else:
        cell.shapes(index).insert(right)


def ring(cell, outline, gaps, open_layer=None):
    """A ring of Activ, pSD and Metal1; gaps are left, bottom, right, top."""
    left, bottom, right, top = [um(gap) for gap in gaps]
    inner = db.Box(outline.left - left, outline.bottom - bottom,
                   outline.right + right, outline.top + top)
    width = um(RING_WIDTH)
    overhang = um(PSD_OVERHANG)
    frame(cell, ACTIV, inner, width, open_layer == "Activ")
    frame(cell, METAL1, inner, width, open_layer == "Metal1")
    frame(cell, PSD, inner.enlarged(-overhang, -overhang), width + 2 * overhang, open_layer == "pSD")


def even(gap):
    return (gap, gap, gap, gap)


class Drawing:
    def __init__(self, device_path):
        self.layout = db.Layout()
        self.layout.read(device_path)
        self.device = self.layout.top_cells()[0]
        self.top = self.layout.create_cell("top")
        trans_index = self.layout.find_layer(*TRANS)
        self.trans = self.device.bbox_per_layer(trans_index)

    def place(self, x, y=0.0, cell=None, rotation=0, mirror=False):
        """Place the device (or a cell holding it) and return its TRANS outline."""
        cell = cell or self.device
        transform = db.Trans(rotation, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), transform))
        return self.trans.transformed(transform)

    def outline(self, x, y=0.0):
        return self.trans.moved(um(x), um(y))

    def write(self, path):
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def single(drawing, gaps, open_layer=None):
    ring(drawing.top, drawing.place(0), gaps, open_layer)


def bare_with_leads(drawing):
    """Metal1 leads from the device across the PCell's own ring, and no ring."""
    outline = drawing.place(0)
    index = drawing.layout.layer(*METAL1)
    middle = outline.center()
    drawing.top.shapes(index).insert(db.Box(middle.x - um(0.5), middle.y, middle.x + um(0.5), outline.top + um(5)))
    drawing.top.shapes(index).insert(db.Box(outline.left - um(5), middle.y - um(0.5), middle.x, middle.y + um(0.5)))


def pair(drawing, ringed_first):
    """One ringed and one bare device, the ringed one placed first or last."""
    if ringed_first:
        ring(drawing.top, drawing.place(0), even(2.0))
        drawing.place(PITCH)
    else:
        drawing.place(0)
        ring(drawing.top, drawing.place(PITCH), even(2.0))


def shared(drawing, spacing):
    first = drawing.place(0)
    second = drawing.place(first.width() / 1000.0 + spacing)
    ring(drawing.top, first + second, even(2.0))


def nested(drawing, outer_first, inner_open=None):
    outline = drawing.place(0)
    if outer_first:
        ring(drawing.top, outline, even(12.0))
        ring(drawing.top, outline, even(4.0), inner_open)
    else:
        ring(drawing.top, outline, even(4.0), inner_open)
        ring(drawing.top, outline, even(12.0))


def rotated(drawing):
    """The device one level down, turned and mirrored."""
    holder = drawing.layout.create_cell("holder")
    holder.insert(db.CellInstArray(drawing.device.cell_index(), db.Trans()))
    outline = drawing.place(5.0, 7.0, cell=holder, rotation=1, mirror=True)
    ring(drawing.top, outline, even(9.99))


def metal_on_kit_ring(drawing):
    """Metal1 over the Activ and pSD ring that the PCell draws 0.2 um outside TRANS."""
    outline = drawing.place(0)
    frame(drawing.top, METAL1, outline.enlarged(um(0.2), um(0.2)), um(0.5), False)


def no_device(drawing):
    outline = drawing.outline(0)
    drawing.device.delete()
    ring(drawing.top, outline, even(2.0))


def two_tops(drawing):
    single(drawing, even(2.0))
    spare = drawing.layout.create_cell("spare")
    spare.shapes(drawing.layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))


CASES = {
    "inside":             lambda d: single(d, even(9.99)),
    "at_limit":           lambda d: single(d, even(10.0)),
    "outside":            lambda d: single(d, even(10.01)),
    "far_left":           lambda d: single(d, (10.01, 2.0, 2.0, 2.0)),
    "far_bottom":         lambda d: single(d, (2.0, 10.01, 2.0, 2.0)),
    "far_right":          lambda d: single(d, (2.0, 2.0, 10.01, 2.0)),
    "far_top":            lambda d: single(d, (2.0, 2.0, 2.0, 10.01)),
    "inside_5":           lambda d: single(d, even(4.99)),
    "outside_5":          lambda d: single(d, even(5.01)),
    "open_activ":         lambda d: single(d, even(2.0), "Activ"),
    "open_psd":           lambda d: single(d, even(2.0), "pSD"),
    "open_metal1":        lambda d: single(d, even(2.0), "Metal1"),
    "bare":               lambda d: d.place(0),
    "bare_with_leads":    bare_with_leads,
    "ringed_first":       lambda d: pair(d, True),
    "ringed_last":        lambda d: pair(d, False),
    "shared":             lambda d: shared(d, 3.0),
    "shared_wide":        lambda d: shared(d, 30.0),
    "nested_outer_first": lambda d: nested(d, True),
    "nested_inner_first": lambda d: nested(d, False),
    "nested_inner_open":  lambda d: nested(d, True, "Activ"),
    "rotated":            rotated,
    "metal_on_kit_ring":  metal_on_kit_ring,
    "no_device":          no_device,
    "two_tops":           two_tops,
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if len(sys.argv) != 4 or sys.argv[2] not in CASES:
    sys.stderr.write("usage: guard_ring_layouts.py DEVICE_GDS CASE OUT_GDS\ncases: %s\n"
                     % " ".join(sorted(CASES)))
    sys.exit(2)

drawing = Drawing(sys.argv[1])
CASES[sys.argv[2]](drawing)
drawing.write(sys.argv[3])
