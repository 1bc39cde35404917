# ============================================================================
# guard_ring.py    substrate guard ring around every npn13G2
# ============================================================================
#
# $PYTHON_EXE rules/guard_ring.py build/lna/lna.gds --top lna --distance 10 --gap 6

import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("guard_ring.py: the klayout module is missing; run with $PYTHON_EXE\n")
    sys.exit(2)

# ----------------------------------------------------------------------------
# Kit layers and limits
# ----------------------------------------------------------------------------

ACTIV   = (1, 0)
PSD     = (14, 0)
METAL1  = (8, 0)
CONT    = (6, 0)
TRANS   = (26, 0)
EMWIND  = (33, 0)
MIM     = (36, 0)
IND     = (27, 0)

RING_LAYERS = (("Activ", ACTIV), ("pSD", PSD), ("Metal1", METAL1))

# Metals from Metal1 up, each with the via to the next one above it. Layer
# numbers and the purposes below follow the kit's LVS deck.
METALS = (("Metal1",    8,   ("Via1",    19)),
          ("Metal2",    10,  ("Via2",    29)),
          ("Metal3",    30,  ("Via3",    49)),
          ("Metal4",    50,  ("Via4",    66)),
          ("Metal5",    67,  ("TopVia1", 125)),
          ("TopMetal1", 126, ("TopVia2", 133)),
          ("TopMetal2", 134, None))
TOP_METALS = ("TopMetal1", "TopMetal2")

DRAWING   = 0
FILLER    = 22
SLIT      = 24
TEXT      = 25
RESISTOR  = 29

GROUND_PIN = "GND"

# TRANS and EmWind are shared with npn13G2L, so the emitter window tells them
# apart: the kit's rule npn13G2.a fixes it at 0.07 by 0.90 um.
EMITTER_WIDTH_UM   = 0.07
EMITTER_LENGTH_UM  = 0.90

# The project's bound on the ring: half the 20 um that the kit's latch-up rule
# LU.a allows from p+ Activ in NWell to its NWell tie.
DEFAULT_DISTANCE_UM = 10.0

# The project's bound on a gap between ring contacts: half of the 12 um that
# the kit's rule LU.d1 allows, where substrate tie Activ may reach 6 um past
# the contact on either side of a gap.
DEFAULT_GAP_UM = 6.0

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def positive_um(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError("'%s' is not a number" % text)
    if not value > 0 or value == float("inf"):
        raise argparse.ArgumentTypeError("%s is not a positive length" % text)
    return value


def read_layout(path, top_name):
    if not os.path.exists(path):
        raise CheckError("%s: no such file" % path)
    if not os.path.isfile(path):
        raise CheckError("%s: not a file" % path)
    with open(path, "rb") as stream:
        head = stream.read(4)
    # KLayout reads many formats, so anything but a GDS stream is refused here.
    if head != GDS_HEADER:
        raise CheckError("%s: not a GDS stream" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("%s: unreadable: %s" % (path, str(error).split(" in Layout.read")[0]))
    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError("%s: no cell %s" % (path, top_name))
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) == 0:
        raise CheckError("%s: no cells" % path)
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise CheckError("%s: several top cells (%s); name one with --top" % (path, names))
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def metal_region(layout, top, name, number):
    """A metal as the kit's LVS connects it: drawing and fill, less slits,
    metal resistors and, on the top metals, inductors."""
    metal = flat_region(layout, top, (number, DRAWING)) + flat_region(layout, top, (number, FILLER))
    metal -= flat_region(layout, top, (number, SLIT))
    metal -= flat_region(layout, top, (number, RESISTOR))
    if name in TOP_METALS:
        metal -= flat_region(layout, top, IND)
    return metal.merged()


def via_region(layout, top, name, number):
    via = flat_region(layout, top, (number, DRAWING))
    # A TopVia1 over MIM lands on the capacitor's top plate, not on Metal5.
    if name == "TopVia1":
        via -= flat_region(layout, top, MIM)
    return via.merged()


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def is_npn13g2_emitter(polygon, dbu):
    if not polygon.is_box() or polygon.holes() > 0:
        return False
    box = polygon.bbox()
    sides = sorted((box.width(), box.height()))
    return (sides[0] == round(EMITTER_WIDTH_UM / dbu)
            and sides[1] == round(EMITTER_LENGTH_UM / dbu))


def find_devices(trans, emwind, dbu):
    emitters = db.Region()
    for polygon in emwind.each_merged():
        if is_npn13g2_emitter(polygon, dbu):
            emitters.insert(polygon)
    npn = []
    other = []
    seen = set()
    trans.merged_semantics = False
    for polygon in trans.each():
        key = polygon.to_s()
        if key in seen:
            continue
        seen.add(key)
        outline = db.Region(polygon)
        if not outline.covering(emitters).is_empty():
            npn.append(outline)
        else:
            other.append(outline)
    order = lambda outline: (outline.bbox().center().x, outline.bbox().center().y)
    return sorted(npn, key=order), sorted(other, key=order)


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def loops(region):
    """Every closed loop of a merged region as (polygon number, ring polygon,
    hole region). A polygon with several holes gives several loops."""
    found = []
    for number, polygon in enumerate(region.each_merged()):
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            found.append((number, db.Region(polygon), db.Region(inner)))
    return found


def enclosing(found, outline):
    box = outline.bbox()
    return [(number, ring, hole) for number, ring, hole in found
            if hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2)
            and (outline - hole).is_empty()]


def ring_distance(hole, devices):
    """Least sizing of the enclosed devices that covers the ring's hole, in dbu."""
    low, high = 0, max(hole.bbox().width(), hole.bbox().height())
    while low < high:
        middle = (low + high) // 2
        if (hole - devices.sized(middle)).is_empty():
            high = middle
        else:
            low = middle + 1
    return low


def pair_loops(layers, excluded):
    """For each ring layer, the loops that the other two layers close."""
    found = {}
    for name, _ in RING_LAYERS:
        others = [layers[other] for other, _ in RING_LAYERS if other != name]
        found[name] = loops((others[0] & others[1]) - excluded)
    return found


def open_layers(layers, pairs, outline):
    """Layers whose gap is the only thing keeping a ring from closing."""
    names = []
    for name, _ in RING_LAYERS:
        # A layer counts as open only where it covers most of the loop that the
        # other two close. Leads that cross the bare Activ and pSD ring of the
        # npn13G2 PCell cover a little of it and must not read as a gap.
        for _, ring, _ in enclosing(pairs[name], outline):
            if 2 * (ring & layers[name]).area() >= ring.area():
                names.append(name)
                break
    return names


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def contact_gap(ring, contacts):
    """Twice the farthest distance from a point of the ring to a contact, in
    dbu, with the point where it is reached, or None without contacts."""
    # Distances are the larger of the x and y distance. Along a straight side
    # the figure is the longest gap between neighbouring contacts, and across
    # a ring of width w with one row of contacts of width c it is w - c. A gap
    # around a corner reads one ring width longer than along the ring's middle,
    # since the outer corner is farther from both contacts. Both regions are
    # drawn at twice their size, so that an odd gap sizes by whole units.
    if contacts.is_empty():
        return None, None
    double = db.ICplxTrans(2.0)
    ring = ring.transformed(double)
    contacts = contacts.transformed(double)
    low, high = 0, 2 * max(ring.bbox().width(), ring.bbox().height())
    while low < high:
        middle = (low + high) // 2
        if (ring - contacts.sized(middle)).is_empty():
            high = middle
        else:
            low = middle + 1
    # The last point left uncovered is the middle of the widest gap.
    widest = (ring - contacts.sized(low - 1)).bbox().center() if low > 0 else ring.bbox().center()
    return low, db.Point(widest.x // 2, widest.y // 2)


# ----------------------------------------------------------------------------
# Ground
# ----------------------------------------------------------------------------

class Wiring:
    """The metals and vias of a cell, flattened, for tracing paths."""

    def __init__(self, layout, top):
        self.metals = [(name, metal_region(layout, top, name, number)) for name, number, _ in METALS]
        self.vias = [via_region(layout, top, *via) for _, _, via in METALS[:-1]]

    def net(self, ring):
        """Every metal joined by vias to the Metal1 of the ring."""
        reached = [db.Region() for _ in self.metals]
        reached[0] = self.metals[0][1].interacting(ring)
        counts = None
        while counts != [region.count() for region in reached]:
            counts = [region.count() for region in reached]
            for level, via in enumerate(self.vias):
                joined = (via.overlapping(reached[level]) + via.overlapping(reached[level + 1])).merged()
                for side in (level, level + 1):
                    reached[side] = (reached[side] + self.metals[side][1].overlapping(joined)).merged()
        return {name: region for (name, _), region in zip(self.metals, reached)}

    def under(self, name, point):
        metal = dict(self.metals)[name]
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        return metal.overlapping(spot)


def ground_labels(layout, top, wiring):
    """Labels of the ground pin in the top cell that sit on their metal, as
    (metal, point, pad)."""
    found = []
    for name, number, _ in METALS:
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string != GROUND_PIN:
                continue
            point = shape.text.trans.disp
            pad = wiring.under(name, point)
            if pad.is_empty():
                print("label   %s on %s at %s sits on no %s, ignored"
                      % (GROUND_PIN, name, um_point(point, layout.dbu), name))
            else:
                found.append((name, point, pad))
    if not found:
        raise CheckError("no %s label on metal in cell %s" % (GROUND_PIN, top.name))
    return sorted(found, key=lambda label: (label[1].x, label[1].y, label[0]))


def ground_path(net, labels):
    """The first ground label on metal that the net reaches, or None."""
    for name, point, pad in labels:
        if not (pad & net[name]).is_empty():
            return name, point
    return None


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def um_point(point, dbu):
    return "(%.3f, %.3f) um" % (point.x * dbu, point.y * dbu)


def place(outline, dbu):
    centre = outline.bbox().center()
    return "(%9.3f, %9.3f) um" % (centre.x * dbu, centre.y * dbu)


def check_devices(npn, rings, layers, pairs, dbu, distance_um):
    """One line per npn13G2, and the rings that hold them."""
    limit = int(round(distance_um / dbu))
    passed = True
    held = {}
    for outline in npn:
        found = enclosing(rings, outline)
        if found:
            number, ring, hole = min(found, key=lambda loop: loop[2].area())
            held[number] = ring
            # In a shared ring every part of the inner edge must be near one of
            # the devices that the ring holds.
            inside = db.Region()
            for device in npn:
                if (device - hole).is_empty():
                    inside += device
            gap = ring_distance(hole, inside.merged())
            verdict = "PASS" if gap <= limit else "FAIL"
            reason = "ring at %.3f um, limit %.3f um" % (gap * dbu, distance_um)
        else:
            names = open_layers(layers, pairs, outline)
            verdict = "FAIL"
            if names:
                reason = "ring open in %s" % " and ".join(names)
            else:
                reason = "no closed ring of Activ, pSD and Metal1"
        passed = passed and verdict == "PASS"
        print("npn13G2 %s  %s  %s" % (place(outline, dbu), verdict, reason))
    order = lambda ring: (ring.bbox().center().x, ring.bbox().center().y)
    return passed, sorted(held.values(), key=order)


def check_contacts(ring, contacts, dbu, gap_um):
    limit = int(round(gap_um / dbu))
    gap, widest = contact_gap(ring, contacts.inside(ring))
    if gap is None:
        verdict, reason = "FAIL", "no contacts on the ring"
    elif gap <= limit:
        verdict, reason = "PASS", "gap %.3f um, limit %.3f um" % (gap * dbu, gap_um)
    else:
        verdict = "FAIL"
        reason = "gap %.3f um, limit %.3f um, widest at %s" % (gap * dbu, gap_um, um_point(widest, dbu))
    print("contact %s  %s  %s" % (place(ring, dbu), verdict, reason))
    return verdict == "PASS"


def check_ground(ring, wiring, labels, dbu):
    net = wiring.net(ring)
    reached = ground_path(net, labels)
    if reached is None:
        verdict, reason = "FAIL", "no metal path to %s" % GROUND_PIN
    else:
        name, point = reached
        verdict = "PASS"
        reason = "tied to %s on %s at %s" % (GROUND_PIN, name, um_point(point, dbu))
    print("ground  %s  %s  %s" % (place(ring, dbu), verdict, reason))
    return verdict == "PASS"


def check(layout, top, distance_um, gap_um):
    dbu = layout.dbu
    print("limits  ring within %.3f um of each npn13G2, contact gap %.3f um, tied to %s"
          % (distance_um, gap_um, GROUND_PIN))
    wiring = Wiring(layout, top)
    labels = ground_labels(layout, top, wiring)

    trans = flat_region(layout, top, TRANS)
    npn, other = find_devices(trans, flat_region(layout, top, EMWIND), dbu)
    for outline in other:
        print("HBT     %s  IGNORED  TRANS without a 0.07 x 0.90 um emitter window, not an npn13G2"
              % place(outline, dbu))
    if not npn:
        print("no npn13G2 in cell %s" % top.name)
        return False

    # Device outlines are cut out of the ring layers, so that leads from a
    # device to its ring do not fill the ring's hole.
    excluded = trans.merged()
    layers = {name: flat_region(layout, top, layer) for name, layer in RING_LAYERS}
    full = (layers["Activ"] & layers["pSD"] & layers["Metal1"]) - excluded
    rings = loops(full)
    pairs = pair_loops(layers, excluded)
    passed, held = check_devices(npn, rings, layers, pairs, dbu, distance_um)

    contacts = flat_region(layout, top, CONT).merged()
    for ring in held:
        passed = check_contacts(ring, contacts, dbu, gap_um) and passed
        passed = check_ground(ring, wiring, labels, dbu) and passed
    return passed


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="guard_ring.py")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    parser.add_argument("--distance", type=positive_um, default=DEFAULT_DISTANCE_UM,
                        help="largest distance from device to ring, um (default %(default)s)")
    parser.add_argument("--gap", type=positive_um, default=DEFAULT_GAP_UM,
                        help="longest gap between ring contacts, um (default %(default)s)")
    arguments = parser.parse_args()

    # Status 1 is a failed check, 2 a check that could not run.
    try:
        layout, top = read_layout(arguments.gds, arguments.top)
        passed = check(layout, top, arguments.distance, arguments.gap)
    except CheckError as error:
        sys.stderr.write("guard_ring.py: %s\n" % error)
        return 2
    except Exception as error:
        sys.stderr.write("guard_ring.py: check failed to run: %s: %s\n"
                         % (type(error).__name__, error))
        return 2
    print("GUARD RING %s" % ("PASS" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
