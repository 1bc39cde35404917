# ============================================================================
# guard_ring.py    substrate guard ring around every npn13G2
# ============================================================================
#
# $PYTHON_EXE rules/guard_ring.py build/lna/lna.gds --top lna --distance 10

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
TRANS   = (26, 0)
EMWIND  = (33, 0)

RING_LAYERS = (("Activ", ACTIV), ("pSD", PSD), ("Metal1", METAL1))

# TRANS and EmWind are shared with npn13G2L, so the emitter window tells them
# apart: the kit's rule npn13G2.a fixes it at 0.07 by 0.90 um.
EMITTER_WIDTH_UM   = 0.07
EMITTER_LENGTH_UM  = 0.90

# The project's bound on the ring: half the 20 um that the kit's latch-up rule
# LU.a allows from p+ Activ in NWell to its NWell tie.
DEFAULT_DISTANCE_UM = 10.0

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
        raise argparse.ArgumentTypeError("distance %s is not a positive length" % text)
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
    """Every closed loop of a merged region as (ring polygon, hole region)."""
    found = []
    for polygon in region.each_merged():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            found.append((db.Region(polygon), db.Region(inner)))
    return found


def enclosing(found, outline):
    box = outline.bbox()
    return [(ring, hole) for ring, hole in found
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
        for ring, _ in enclosing(pairs[name], outline):
            if 2 * (ring & layers[name]).area() >= ring.area():
                names.append(name)
                break
    return names


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def place(outline, dbu):
    centre = outline.bbox().center()
    return "(%9.3f, %9.3f) um" % (centre.x * dbu, centre.y * dbu)


def check(layout, top, distance_um):
    dbu = layout.dbu
    limit = int(round(distance_um / dbu))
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

    passed = True
    for outline in npn:
        found = enclosing(rings, outline)
        if found:
            _, hole = min(found, key=lambda pair: pair[1].area())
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
    arguments = parser.parse_args()

    # Status 1 is a failed check, 2 a check that could not run.
    try:
        layout, top = read_layout(arguments.gds, arguments.top)
        passed = check(layout, top, arguments.distance)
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
