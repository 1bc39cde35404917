# ============================================================================
# guard_ring_layouts.py    test layouts for the guard ring check
# ============================================================================
#
# $PYTHON_EXE tests/cases/guard_ring_layouts.py npn13G2.gds inside inside.gds
# $PYTHON_EXE tests/cases/guard_ring_layouts.py lna.gds lna_no_contacts lna_no_contacts.gds
#
# The device GDS is one kit PCell written by layout/pcell.py. Ring gaps are
# from the device's TRANS outline to the ring's inner edge, in um. Contact
# gaps are along the middle of the ring, from one contact's edge to the next.
# The cases named lna_ take the LNA layout written by layout/build.sh instead
# and remove a part of its guard ring.

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and ring shape
# ----------------------------------------------------------------------------

ACTIV      = (1, 0)
PSD        = (14, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
TRANS      = (26, 0)
MIM        = (36, 0)
IND        = (27, 0)
METAL2_RES = (10, 29)

# Metals from Metal2 up with the via to the next one above, and text layers.
STACK = (("Metal2",    (10, 0),  ("Via2",    (29, 0))),
         ("Metal3",    (30, 0),  ("Via3",    (49, 0))),
         ("Metal4",    (50, 0),  ("Via4",    (66, 0))),
         ("Metal5",    (67, 0),  ("TopVia1", (125, 0))),
         ("TopMetal1", (126, 0), ("TopVia2", (133, 0))),
         ("TopMetal2", (134, 0), None))
METAL2_TEXT    = (10, 25)
TOPMETAL2_TEXT = (134, 25)

RING_WIDTH     = 1.0
PSD_OVERHANG   = 0.3
SLOT_WIDTH     = 1.0
PITCH          = 40.0
CONTACT        = 0.16
CONTACT_PITCH  = 0.36
VIA            = 0.19
STRAP          = 0.6
RAIL           = 1.0
RAIL_DROP      = 5.0
PAD            = 2.0

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def um(value):
    return int(round(value * 1000))


def square(layout, cell, layer, x, y, side):
    half = um(side) // 2
    cell.shapes(layout.layer(*layer)).insert(db.Box(x - half, y - half, x + half, y + half))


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


class Middle:
    """The middle line of a ring, walked anticlockwise from its lower left corner."""

    def __init__(self, box):
        self.box = box
        self.corners = [0, box.width(), box.width() + box.height(),
                        2 * box.width() + box.height()]
        self.length = 2 * (box.width() + box.height())

    def side_middle(self, side):
        """Position of the middle of the bottom, right, top or left side."""
        lengths = [self.box.width(), self.box.height()] * 2
        return self.corners[side] + lengths[side] // 2

    def point(self, position):
        position %= self.length
        box = self.box
        if position <= self.corners[1]:
            return box.left + position, box.bottom
        if position <= self.corners[2]:
            return box.right, box.bottom + position - self.corners[1]
        if position <= self.corners[3]:
            return box.right - (position - self.corners[2]), box.top
        return box.left, box.top - (position - self.corners[3])


def contact_positions(middle, gaps):
    """Contact centres along the middle line: one at each corner and one at each
    end of a gap, and between those as many as the pitch allows, evenly spaced.
    Gaps are (position of their middle, length), both in dbu."""
    length = middle.length
    half = um(CONTACT) // 2
    starts = {}
    for centre, gap in gaps:
        start = (centre - gap // 2 - half) % length
        starts[start] = gap + 2 * half

    def free(position):
        return all(not 0 < (position - start) % length < span for start, span in starts.items())

    anchors = set(corner for corner in middle.corners if free(corner))
    anchors |= set(starts) | set((start + span) % length for start, span in starts.items())
    anchors = sorted(anchors)
    positions = []
    for index, start in enumerate(anchors):
        positions.append(start)
        if start in starts:
            continue
        stop = anchors[(index + 1) % len(anchors)]
        span = (stop - start) % length or length
        count = span // um(CONTACT_PITCH)
        for step in range(1, count):
            positions.append(start + span * step // count)
    return positions


def ring(drawing, outline, gaps, open_layer=None, contact_gaps=(), contacts=True, tied=True):
    """A ring of Activ, pSD and Metal1 with contacts along its middle; gaps are
    left, bottom, right, top. Contact gaps are (side, length) with the side
    numbered bottom, right, top, left from 0, or ("corner", length) for a gap
    centred on the upper right corner."""
    cell = drawing.top
    left, bottom, right, top = [um(gap) for gap in gaps]
    inner = db.Box(outline.left - left, outline.bottom - bottom,
                   outline.right + right, outline.top + top)
    width = um(RING_WIDTH)
    overhang = um(PSD_OVERHANG)
    frame(cell, ACTIV, inner, width, open_layer == "Activ")
    frame(cell, METAL1, inner, width, open_layer == "Metal1")
    frame(cell, PSD, inner.enlarged(-overhang, -overhang), width + 2 * overhang, open_layer == "pSD")
    middle = Middle(inner.enlarged(width // 2, width // 2))
    if contacts:
        gaps_dbu = []
        for side, length in contact_gaps:
            centre = middle.corners[2] if side == "corner" else middle.side_middle(side)
            gaps_dbu.append((centre, um(length)))
        for position in contact_positions(middle, gaps_dbu):
            square(drawing.layout, cell, CONT, *middle.point(position), CONTACT)
    if tied:
        drawing.ties.append(db.Point(inner.left + width, middle.box.bottom))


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
        self.ties = []
        self.ground = "rail"
        self.label = "GND"
        self.skip = None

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

    # ------------------------------------------------------------------------
    # Ground
    # ------------------------------------------------------------------------

    def stack(self, x, y):
        """A pad on every metal from Metal2 up with its vias, leaving out skip,
        and a TopMetal2 strip to the right whose far end it returns."""
        for _, metal, via in STACK:
            square(self.layout, self.top, metal, x, y, PAD)
            if via is not None and via[0] != self.skip:
                square(self.layout, self.top, via[1], x, y, PAD / 2)
        half = um(PAD) // 2
        strip = db.Box(x, y - half, x + 3 * um(PAD), y + half)
        self.top.shapes(self.layout.layer(*STACK[-1][1])).insert(strip)
        return db.Point(strip.right - half, y)

    def tie(self):
        """Each ring down to a Metal2 rail under the whole drawing, with the
        ground label at the rail's right end."""
        layout = self.layout
        box = self.top.bbox()
        rail_top = box.bottom - um(RAIL_DROP)
        xs = [point.x for point in self.ties] + [box.left, box.right]
        left = min(xs) - um(PAD)
        right = max(xs) + 2 * um(PAD) + um(RAIL)
        metal2 = self.top.shapes(layout.layer(*METAL2))
        metal2.insert(db.Box(left, rail_top - um(RAIL), right, rail_top))
        half = um(STRAP) // 2
        for point in self.ties:
            square(layout, self.top, VIA1, point.x, point.y, VIA)
            metal2.insert(db.Box(point.x - half, rail_top - um(RAIL), point.x + half, point.y + half))
        end = db.Point(right - um(PAD) // 2, rail_top - um(PAD) // 2)
        if self.ground in ("stack", "stack_on_mim", "stack_under_ind"):
            if self.ground == "stack_on_mim":
                square(layout, self.top, MIM, end.x, end.y, PAD + 1.0)
            if self.ground == "stack_under_ind":
                square(layout, self.top, IND, end.x, end.y, PAD + 1.0)
            end = self.stack(end.x, end.y)
            text_layer = TOPMETAL2_TEXT
        else:
            square(layout, self.top, METAL2, end.x, end.y, PAD)
            text_layer = METAL2_TEXT
        if self.ground == "resistor":
            marker = db.Box(right - 2 * um(PAD), rail_top - um(RAIL) - um(PAD), right - um(PAD), rail_top)
            self.top.shapes(layout.layer(*METAL2_RES)).insert(marker)
        if self.ground == "off_metal":
            end = db.Point(right + um(PAD), rail_top + um(PAD))
        holder = self.top
        if self.ground == "subcell":
            holder = layout.create_cell("label")
            self.top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
        if self.ground != "no_label":
            holder.shapes(layout.layer(*text_layer)).insert(db.Text(self.label, db.Trans(end.x, end.y)))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def single(drawing, gaps, open_layer=None, **options):
    ring(drawing, drawing.place(0), gaps, open_layer, **options)


def grounded(mode, skip=None, label="GND"):
    """A ring 2 um away whose ground is drawn in the given way."""
    def draw(drawing):
        drawing.ground = mode
        drawing.skip = skip
        drawing.label = label
        single(drawing, even(2.0))
    return draw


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
        ring(drawing, drawing.place(0), even(2.0))
        drawing.place(PITCH)
    else:
        drawing.place(0)
        ring(drawing, drawing.place(PITCH), even(2.0))


def two_rings(drawing, first, second):
    """Two devices in rings of their own, drawn with the given options."""
    ring(drawing, drawing.place(0), even(2.0), **first)
    ring(drawing, drawing.place(PITCH), even(2.0), **second)


def shared(drawing, spacing):
    first = drawing.place(0)
    second = drawing.place(first.width() / 1000.0 + spacing)
    ring(drawing, first + second, even(2.0))


def nested(drawing, outer_first, inner_open=None):
    outline = drawing.place(0)
    if outer_first:
        ring(drawing, outline, even(12.0))
        ring(drawing, outline, even(4.0), inner_open)
    else:
        ring(drawing, outline, even(4.0), inner_open)
        ring(drawing, outline, even(12.0))


def rotated(drawing):
    """The device one level down, turned and mirrored."""
    holder = drawing.layout.create_cell("holder")
    holder.insert(db.CellInstArray(drawing.device.cell_index(), db.Trans()))
    outline = drawing.place(5.0, 7.0, cell=holder, rotation=1, mirror=True)
    ring(drawing, outline, even(9.99))


def metal_on_kit_ring(drawing):
    """Metal1 over the Activ and pSD ring that the PCell draws from 0.2 to
    0.7 um outside TRANS, with contacts along its middle."""
    outline = drawing.place(0)
    inner = outline.enlarged(um(0.2), um(0.2))
    frame(drawing.top, METAL1, inner, um(0.5), False)
    middle = Middle(inner.enlarged(um(0.25), um(0.25)))
    for position in contact_positions(middle, []):
        square(drawing.layout, drawing.top, CONT, *middle.point(position), CONTACT)
    drawing.ties.append(db.Point(inner.left + um(0.5), middle.box.bottom))


def no_device(drawing):
    outline = drawing.outline(0)
    drawing.device.delete()
    ring(drawing, outline, even(2.0))


def two_tops(drawing):
    single(drawing, even(2.0))
    spare = drawing.layout.create_cell("spare")
    spare.shapes(drawing.layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))


def contact_gap(side, length):
    return lambda d: single(d, even(2.0), contact_gaps=[(side, length)])


CASES = {
    "inside":               lambda d: single(d, even(9.99)),
    "at_limit":             lambda d: single(d, even(10.0)),
    "outside":              lambda d: single(d, even(10.01)),
    "far_left":             lambda d: single(d, (10.01, 2.0, 2.0, 2.0)),
    "far_bottom":           lambda d: single(d, (2.0, 10.01, 2.0, 2.0)),
    "far_right":            lambda d: single(d, (2.0, 2.0, 10.01, 2.0)),
    "far_top":              lambda d: single(d, (2.0, 2.0, 2.0, 10.01)),
    "inside_5":             lambda d: single(d, even(4.99)),
    "outside_5":            lambda d: single(d, even(5.01)),
    "open_activ":           lambda d: single(d, even(2.0), "Activ"),
    "open_psd":             lambda d: single(d, even(2.0), "pSD"),
    "open_metal1":          lambda d: single(d, even(2.0), "Metal1"),
    "bare":                 lambda d: d.place(0),
    "bare_with_leads":      bare_with_leads,
    "ringed_first":         lambda d: pair(d, True),
    "ringed_last":          lambda d: pair(d, False),
    "shared":               lambda d: shared(d, 3.0),
    "shared_wide":          lambda d: shared(d, 30.0),
    "nested_outer_first":   lambda d: nested(d, True),
    "nested_inner_first":   lambda d: nested(d, False),
    "nested_inner_open":    lambda d: nested(d, True, "Activ"),
    "rotated":              rotated,
    "metal_on_kit_ring":    metal_on_kit_ring,
    "no_device":            no_device,
    "two_tops":             two_tops,
    "no_contacts":          lambda d: single(d, even(2.0), contacts=False),
    "gap_inside":           contact_gap(1, 5.99),
    "gap_at_limit":         contact_gap(1, 6.0),
    "gap_outside":          contact_gap(1, 6.01),
    "gap_inside_3":         contact_gap(1, 2.99),
    "gap_outside_3":        contact_gap(1, 3.01),
    "gap_corner_inside":    contact_gap("corner", 4.99),
    "gap_corner_outside":   contact_gap("corner", 5.01),
    "long_gap_left":        lambda d: single(d, even(2.0), contact_gaps=[(3, 6.01), (1, 4.0)]),
    "long_gap_right":       lambda d: single(d, even(2.0), contact_gaps=[(3, 4.0), (1, 6.01)]),
    "no_contacts_first":    lambda d: two_rings(d, {"contacts": False}, {}),
    "no_contacts_last":     lambda d: two_rings(d, {}, {"contacts": False}),
    "untied":               lambda d: single(d, even(2.0), tied=False),
    "untied_first":         lambda d: two_rings(d, {"tied": False}, {}),
    "untied_last":          lambda d: two_rings(d, {}, {"tied": False}),
    "stack":                grounded("stack"),
    "stack_without_via2":   grounded("stack", "Via2"),
    "stack_without_via3":   grounded("stack", "Via3"),
    "stack_without_via4":   grounded("stack", "Via4"),
    "stack_without_topvia1": grounded("stack", "TopVia1"),
    "stack_without_topvia2": grounded("stack", "TopVia2"),
    "stack_on_mim":         grounded("stack_on_mim"),
    "stack_under_ind":      grounded("stack_under_ind"),
    "rail_resistor":        grounded("resistor"),
    "no_label":             grounded("no_label"),
    "other_label":          grounded("rail", label="VSS"),
    "label_in_subcell":     grounded("subcell"),
    "label_off_metal":      grounded("off_metal"),
}

# ----------------------------------------------------------------------------
# Cases on the LNA layout
# ----------------------------------------------------------------------------

def lna_ring(layout, top):
    """The guard ring's pSD, the largest piece of pSD drawn in the top cell."""
    psd = db.Region(top.shapes(layout.layer(*PSD))).merged()
    pieces = sorted(psd.each(), key=lambda polygon: polygon.bbox().area())
    if not pieces:
        raise SystemExit("guard_ring_layouts.py: no pSD in the top cell")
    return db.Region(pieces[-1])


def lna_remove(layer):
    def remove(layout, top):
        ring = lna_ring(layout, top)
        shapes = top.shapes(layout.layer(*layer))
        doomed = [shape for shape in shapes.each()
                  if not db.Region(shape.polygon).interacting(ring).is_empty()]
        if not doomed:
            raise SystemExit("guard_ring_layouts.py: nothing on %d/%d over the ring" % layer)
        for shape in doomed:
            shapes.erase(shape)
        sys.stdout.write("removed %d shapes on %d/%d\n" % (len(doomed), layer[0], layer[1]))
    return remove


def lna_unlabel(layout, top):
    removed = 0
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each(db.Shapes.STexts) if shape.text_string == "GND"]:
            shapes.erase(shape)
            removed += 1
    if removed == 0:
        raise SystemExit("guard_ring_layouts.py: no GND label in the top cell")
    sys.stdout.write("removed %d labels\n" % removed)


LNA_CASES = {
    "lna_no_contacts": lna_remove(CONT),
    "lna_no_ties":     lna_remove(VIA1),
    "lna_no_label":    lna_unlabel,
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if len(sys.argv) != 4 or (sys.argv[2] not in CASES and sys.argv[2] not in LNA_CASES):
    sys.stderr.write("usage: guard_ring_layouts.py DEVICE_GDS CASE OUT_GDS\ncases: %s\n"
                     % " ".join(sorted(list(CASES) + list(LNA_CASES))))
    sys.exit(2)

if sys.argv[2] in LNA_CASES:
    layout = db.Layout()
    layout.read(sys.argv[1])
    LNA_CASES[sys.argv[2]](layout, layout.cell("lna"))
    layout.write(sys.argv[3])
else:
    drawing = Drawing(sys.argv[1])
    CASES[sys.argv[2]](drawing)
    drawing.tie()
    drawing.write(sys.argv[3])
