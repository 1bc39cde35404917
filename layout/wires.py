# ============================================================================
# wires.py    inductance and resistance of the LNA's long wires
# ============================================================================
#
# $PYTHON_EXE layout/wires.py build/lna/lna.gds [--top lna] [--out build/wiring/wires.txt]

import argparse
import heapq
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("wires.py: the klayout module is missing; run with $PYTHON_EXE\n")
    sys.exit(2)

# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

# Bottom and thickness in um from the kit's KLayout 2.5D stack,
# libs.tech/klayout/tech/d25/sg13g2_beol.lyd25. Sheet resistance in ohm per
# square from the nominal variant of the kit's Magic extraction rules,
# libs.tech/magic/ihp-sg13g2-extract.tech, as the project's extraction uses.
METALS = {
    #  name          gds         bottom   thickness  sheet
    "Metal1":     ((8, 0),     1.040,   0.420,     0.110),
    "Metal2":     ((10, 0),    2.000,   0.490,     0.088),
    "Metal3":     ((30, 0),    3.030,   0.490,     0.088),
    "Metal4":     ((50, 0),    4.060,   0.490,     0.088),
    "Metal5":     ((67, 0),    5.090,   0.490,     0.088),
    "TopMetal1":  ((126, 0),   6.430,   2.000,     0.018),
    "TopMetal2":  ((134, 0),   11.230,  3.000,     0.011),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cuts from each metal to the next one up, with the ohms of one cut from the
# same Magic rules.
VIAS = {
    #  below         gds         ohms
    "Metal1":     ((19, 0),    9.0),
    "Metal2":     ((29, 0),    9.0),
    "Metal3":     ((49, 0),    9.0),
    "Metal4":     ((66, 0),    9.0),
    "Metal5":     ((125, 0),   2.2),
    "TopMetal1":  ((133, 0),   1.1),
}
MIM        = (36, 0)
VMIM       = (129, 0)
TEXT       = (63, 0)
LABEL      = 25
PIN        = 2
GDS_HEADER = b"\x00\x06\x00\x02"

# ----------------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------------

# Each route runs on the metals named, on the net that bears its label, from
# its start to its end. A terminal is a label of the top cell, the lead of
# the one spiral on the net, the plate of the one capacitor on the net (whose
# other plate is on the net of a second label where one is named), a pin of
# every npn13G2 on the net, which share the current equally, or a strap. A
# strap is the island of one metal of the net that holds another terminal,
# and it ends where it lies under the net's next metal up and is cut to it.
# The cut tells layout/wired_netlist.tcl where the wire goes into the netlist.
CDEC_STRAP = ("strap", "TopMetal1", ("capacitor", None))
ROUTES = [
    #  route        label    start               end                       metals         cut
    ("gnde",      "GNDE",  ("label", "GNDE"),  ("spiral",),              STACK[6:],     "inductor2"),
    ("emitter",   "emit",  ("npn", "E"),       ("spiral",),              STACK[1:],     "inductor2"),
    ("vcc",       "VCC",   ("spiral",),        CDEC_STRAP,               STACK[6:],     "inductor2"),
    ("strap",     "VCC",   CDEC_STRAP,         ("capacitor", None),      STACK[5:6],    "cap_cmim"),
    ("tank",      "tank",  ("spiral",),        ("capacitor", "RFOUT"),   STACK[5:],     "cap_cmim/RFOUT"),
    ("rfin",      "RFIN",  ("label", "RFIN"),  ("capacitor", None),      STACK[5:6],    "cap_cmim"),
    ("tank_line", "tank",  ("npn", "C"),       ("spiral",),              STACK,         "npn13G2/collector"),
]

GRID_UM = 0.25     # raster of the route search
SNAP_UM = 2.0      # farthest that a terminal may lie from the route's metal


class WireError(Exception):
    pass


# ----------------------------------------------------------------------------
# Formulas
# ----------------------------------------------------------------------------

def bar_nh(length_um, width_um, thickness_um):
    """0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] nH of a straight bar, l, w and t in mm."""
    if not (length_um > 0 and width_um > 0 and thickness_um > 0):
        raise WireError("a bar of %g by %g by %g um has no inductance" % (length_um, width_um, thickness_um))
    length = length_um * 1e-3
    section = (width_um + thickness_um) * 1e-3
    return 0.2 * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def middle(metal):
    return METALS[metal][1] + METALS[metal][2] / 2


def rise(start, end, bottom, top):
    """Heights passed from start to end, reaching down to bottom and up to top, as (height, height) steps."""
    low = min(start, end, bottom)
    high = max(start, end, top)
    if low < min(start, end) and high > max(start, end):
        down_first = (start - low) + (high - low) + abs(high - end)
        up_first = (high - start) + (high - low) + abs(end - low)
        turns = [low, high] if down_first <= up_first else [high, low]
    elif high > max(start, end):
        turns = [high]
    elif low < min(start, end):
        turns = [low]
    else:
        turns = []
    heights = [start] + turns + [end]
    return [(a, b) for a, b in zip(heights, heights[1:]) if a != b] or [(start, end)]


def levels_crossed(steps):
    """Via levels, by the metal below, crossed by steps in height, with repeats."""
    crossed = []
    for lower, upper in zip(STACK[:-1], STACK[1:]):
        boundary = (middle(lower) + middle(upper)) / 2
        for first, second in steps:
            if min(first, second) < boundary < max(first, second):
                crossed.append(lower)
    return crossed


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(path, top_name):
    if not os.path.exists(path):
        raise WireError("%s: no such file" % path)
    if not os.path.isfile(path):
        raise WireError("%s: not a file" % path)
    with open(path, "rb") as stream:
        head = stream.read(4)
    # KLayout reads many formats, so anything but a GDS stream is refused here.
    if head != GDS_HEADER:
        raise WireError("%s: not a GDS stream" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WireError("%s: unreadable: %s" % (path, str(error).split(" in Layout.read")[0]))
    if not layout.has_cell(top_name):
        raise WireError("%s: no cell %s" % (path, top_name))
    return layout, layout.cell(top_name)


def metal_of(layer_number):
    for name in STACK:
        if METALS[name][0][0] == layer_number:
            return name
    return None


class Block:
    """Nets of a layout's metals with its spirals left out, and its devices."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        spirals = self.cells_with_text("inductor2")
        npns = self.cells_with_text("npn13G2")
        capacitors = {cell.cell_index() for cell in layout.each_cell()
                      if self.find(MIM) is not None and not cell.shapes(self.find(MIM)).is_empty()}

        # Nets come from a flat copy without the spirals, so that every net
        # is one of the top cell and its cluster id names it.
        self.flat = db.Layout()
        self.flat.dbu = layout.dbu
        flat_top = self.flat.create_cell(top.name)
        flat_top.copy_tree(top)
        for cell in [self.flat.cell(layout.cell(index).name) for index in spirals]:
            if cell is not None:
                self.flat.delete_cell(cell.cell_index())
        flat_top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, flat_top, []))
        self.metals = {name: self.make(name, METALS[name][0]) for name in STACK}
        self.cuts = {below: self.make("cut_" + below, VIAS[below][0]) for below in VIAS}
        mim = self.make("mim", MIM)
        vmim = self.make("vmim", VMIM)
        for name in STACK:
            self.l2n.connect(self.metals[name])
        for below, cut in self.cuts.items():
            above = STACK[STACK.index(below) + 1]
            self.l2n.connect(cut)
            self.l2n.connect(self.metals[below], cut)
            self.l2n.connect(cut, self.metals[above])
        self.l2n.connect(mim)
        self.l2n.connect(vmim)
        self.l2n.connect(mim, vmim)
        self.l2n.connect(vmim, self.metals["TopMetal1"])
        self.l2n.extract_netlist()

        self.labels = self.own_labels()
        self.spiral_pins = []
        self.capacitors = []
        self.npn_pins = []
        for cell, trans in self.instances(spirals | npns | capacitors):
            if cell in spirals:
                self.spiral_pins += [(box.transformed(trans), metal) for box, metal in self.pins(cell)]
            elif cell in npns:
                self.npn_pins += [(name, box.transformed(trans), metal) for name, box, metal in self.named_pins(cell)]
            else:
                plates = {metal: [box.transformed(trans) for box in self.boxes(cell, METALS[metal][0])]
                          for metal in ("TopMetal1", "Metal5")}
                if plates["TopMetal1"] and plates["Metal5"]:
                    self.capacitors.append(plates)

    # Layout access

    def find(self, layer):
        return self.layout.find_layer(*layer)

    def make(self, name, layer):
        index = self.flat.find_layer(*layer)
        if index is None:
            index = self.flat.layer(*layer)
        return self.l2n.make_layer(index, name)

    def texts(self, cell, layer):
        index = self.find(layer)
        if index is None:
            return []
        return [shape.dtext for shape in self.layout.cell(cell).shapes(index).each() if shape.is_text()]

    def boxes(self, cell, layer):
        index = self.find(layer)
        if index is None:
            return []
        return [shape.dbbox() for shape in self.layout.cell(cell).shapes(index).each() if not shape.is_text()]

    def cells_with_text(self, text):
        return {cell.cell_index() for cell in self.layout.each_cell()
                if any(found.string == text for found in self.texts(cell.cell_index(), TEXT))}

    def instances(self, cells):
        found = []
        iterator = self.top.begin_instances_rec()
        while not iterator.at_end():
            if iterator.inst_cell().cell_index() in cells:
                found.append((iterator.inst_cell().cell_index(), iterator.dtrans() * iterator.inst_dtrans()))
            iterator.next()
        return found

    def own_labels(self):
        labels = {}
        for name in STACK:
            layer = (METALS[name][0][0], LABEL)
            for text in self.texts(self.top.cell_index(), layer):
                labels.setdefault(text.string, []).append((db.DPoint(text.x, text.y), name))
        return labels

    def pins(self, cell):
        return [(box, name) for name in ("TopMetal1", "TopMetal2")
                for box in self.boxes(cell, (METALS[name][0][0], PIN))]

    def named_pins(self, cell):
        """Pins of a device cell that hold one of its texts, such as C, B or E."""
        found = []
        for name in STACK:
            for box in self.boxes(cell, (METALS[name][0][0], PIN)):
                for text in self.texts(cell, TEXT):
                    if box.contains(db.DPoint(text.x, text.y)):
                        found.append((text.string, box, name))
        return found

    # Nets

    def net_at(self, metal, point):
        net = self.l2n.probe_net(self.metals[metal], point)
        return None if net is None else net.cluster_id

    def net_shapes(self, net, layer):
        circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        found = circuit.net_by_cluster_id(net) if circuit is not None else None
        if found is None:
            return db.Region()
        return self.l2n.shapes_of_net(found, layer, True)

    def net_of_label(self, text):
        places = self.labels.get(text, [])
        if not places:
            raise WireError("the top cell has no label %s on a metal" % text)
        nets = {self.net_at(metal, point) for point, metal in places}
        if None in nets:
            raise WireError("label %s lies on no metal of its layer" % text)
        if len(nets) > 1:
            raise WireError("the labels %s lie on %d nets" % (text, len(nets)))
        return nets.pop()

    def touches(self, net, box, metals):
        probe = db.Region(box.enlarged(0.01, 0.01).to_itype(self.dbu))
        return any(not self.net_shapes(net, self.metals[metal]).interacting(probe).is_empty() for metal in metals)


# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

class Terminal:
    """A point or an area of a route's end, with the metal that it sits on."""

    def __init__(self, metal, point=None, area=None, name=""):
        self.metal = metal
        self.point = point
        self.area = area
        self.name = name


def terminals(block, net, kind, route_metals, what):
    if kind[0] == "label":
        block.net_of_label(kind[1])
        point, metal = block.labels[kind[1]][0]
        return [Terminal(metal, point=point, name="label " + kind[1])]
    if kind[0] == "spiral":
        leads = [(box, metal) for box, metal in block.spiral_pins
                 if block.touches(net, box, sorted(set(route_metals) | {metal}))]
        if len(leads) != 1:
            raise WireError("%s has %d spiral leads on its net, where it needs one" % (what, len(leads)))
        box, metal = leads[0]
        return [Terminal(metal, point=box.center(), name="spiral lead")]
    if kind[0] == "capacitor":
        other = block.net_of_label(kind[1]) if kind[1] is not None else None
        found = []
        for plates in block.capacitors:
            nets = {metal: {block.net_at(metal, box.center()) for box in boxes} for metal, boxes in plates.items()}
            for metal, facing in (("TopMetal1", "Metal5"), ("Metal5", "TopMetal1")):
                if nets[metal] == {net} and (other is None or nets[facing] == {other}):
                    found.append(Terminal(metal, area=plates[metal], name="capacitor plate"))
        if len(found) != 1:
            where = "" if kind[1] is None else " with its other plate on %s" % kind[1]
            raise WireError("%s has %d capacitors on its net%s, where it needs one" % (what, len(found), where))
        return found
    if kind[0] == "strap":
        return [strap(block, net, kind[1], kind[2], what)]
    if kind[0] == "npn":
        found = [Terminal(metal, point=box.center(), name="npn13G2 %s" % name)
                 for name, box, metal in block.npn_pins
                 if name == kind[1] and block.net_at(metal, box.center()) == net]
        if not found:
            raise WireError("%s has no npn13G2 with its %s on the net" % (what, kind[1]))
        return found
    raise WireError("unknown terminal %s" % (kind,))


def strap(block, net, metal, anchor_kind, what):
    """Where the island of metal that holds the anchor lies under the next metal up and is cut to it."""
    anchors = terminals(block, net, anchor_kind, [metal], what)
    if len(anchors) != 1:
        raise WireError("%s has %d terminals to hold its strap, where it needs one" % (what, len(anchors)))
    anchor = anchors[0]
    if anchor.metal != metal:
        raise WireError("the %s of %s lies on %s, not on its %s strap" % (anchor.name, what, anchor.metal, metal))
    probe = db.Region()
    for box in anchor.area if anchor.area is not None else [db.DBox(anchor.point, anchor.point)]:
        probe.insert(box.enlarged(0.01, 0.01).to_itype(block.dbu))
    island = block.net_shapes(net, block.metals[metal]).merged().interacting(probe)
    upper = STACK[STACK.index(metal) + 1]
    cuts = block.net_shapes(net, block.cuts[metal])
    joints = (island & block.net_shapes(net, block.metals[upper])).merged().interacting(cuts)
    if joints.count() != 1:
        raise WireError("the %s strap of the %s is cut to %s in %d places, where it needs one" % (
            metal, anchor.name, upper, joints.count()))
    box = joints.bbox().to_dtype(block.dbu)
    return Terminal(metal, point=box.center(), area=[box], name="strap")


# ----------------------------------------------------------------------------
# Raster
# ----------------------------------------------------------------------------

STEPS = [(1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (-1, -1), (1, -1), (-1, 1)]
MOVES = [(dx, dy, GRID_UM * math.hypot(dx, dy) / 2) for dx, dy in STEPS]


class Raster:
    """Cells of GRID_UM on the route's metals of one net, each with the metals over it."""

    def __init__(self, regions, dbu):
        self.h = GRID_UM
        box = db.DBox()
        for region in regions.values():
            box += region.bbox().to_dtype(dbu)
        if box.empty():
            raise WireError("the net has none of the route's metals")
        self.x0 = box.left - self.h
        self.y0 = box.bottom - self.h
        self.cover = {}
        for metal, region in regions.items():
            for polygon in region.each_merged():
                for piece in polygon.decompose_trapezoids():
                    self.fill(piece.to_dtype(dbu), metal)
        self.measure_cells()

    def centre(self, cell):
        return db.DPoint(self.x0 + (cell[0] + 0.5) * self.h, self.y0 + (cell[1] + 0.5) * self.h)

    def cell_of(self, point):
        return (int(math.floor((point.x - self.x0) / self.h)), int(math.floor((point.y - self.y0) / self.h)))

    def fill(self, piece, metal):
        points = list(piece.each_point())
        low = min(point.y for point in points)
        high = max(point.y for point in points)
        first = int(math.ceil((low - self.y0) / self.h - 0.5))
        last = int(math.floor((high - self.y0) / self.h - 0.5))
        for row in range(first, last + 1):
            y = self.y0 + (row + 0.5) * self.h
            crossings = []
            for a, b in zip(points, points[1:] + points[:1]):
                if a.y == b.y:
                    if a.y == y:
                        crossings += [a.x, b.x]
                    continue
                if min(a.y, b.y) <= y <= max(a.y, b.y):
                    crossings.append(a.x + (y - a.y) * (b.x - a.x) / (b.y - a.y))
            if not crossings:
                continue
            left = int(math.ceil((min(crossings) - self.x0) / self.h - 0.5))
            right = int(math.floor((max(crossings) - self.x0) / self.h - 0.5))
            for column in range(left, right + 1):
                self.cover.setdefault((column, row), set()).add(metal)

    def runs(self, dx, dy):
        """Length in cells of the run of metal through each cell along one direction, and its place in it."""
        found = {}
        for cell in self.cover:
            if cell in found:
                continue
            start = cell
            while (start[0] - dx, start[1] - dy) in self.cover:
                start = (start[0] - dx, start[1] - dy)
            run = []
            step = start
            while step in self.cover:
                run.append(step)
                step = (step[0] + dx, step[1] + dy)
            for place, member in enumerate(run):
                found[member] = (len(run), place)
        return found

    def measure_cells(self):
        """Width of the metal at each cell, its distance to the nearest edge, and the weight of a step there.

        The shorter of the runs across and along is the width of a straight
        wire. Where a wire turns, both runs are long, and the longer of the
        two diagonal runs is the width instead. A diagonal run alone would be
        cut short by the end of a wire. The weight is 1 on the middle of a
        wire and rises to its edges, so that a route keeps to the middle.
        """
        directions = ((1, 0), (0, 1), (1, 1), (1, -1))
        runs = [self.runs(dx, dy) for dx, dy in directions]
        self.width = {}
        self.weight = {}
        for cell in self.cover:
            lengths = [run[cell][0] for run in runs]
            straight = min(lengths[0], lengths[1])
            diagonal = max(lengths[2], lengths[3])
            width = self.h * (diagonal if straight > 2 * diagonal else straight)
            edge = min(min(run[cell][1] + 0.5, run[cell][0] - run[cell][1] - 0.5) * math.hypot(*direction)
                       for run, direction in zip(runs, directions)) * self.h
            self.width[cell] = width
            self.weight[cell] = (width / (2 * edge)) ** 2

    def nearest(self, point, what):
        centre = self.cell_of(point)
        reach = int(math.ceil(SNAP_UM / self.h))
        best = None
        for dx in range(-reach, reach + 1):
            for dy in range(-reach, reach + 1):
                cell = (centre[0] + dx, centre[1] + dy)
                if cell in self.cover:
                    gap = self.centre(cell).distance(point)
                    if gap <= SNAP_UM and (best is None or gap < best[0]):
                        best = (gap, cell)
        if best is None:
            raise WireError("%s lies more than %g um from the route's metal" % (what, SNAP_UM))
        return best[1]

    def cells_in(self, boxes):
        found = set()
        for box in boxes:
            low = self.cell_of(box.p1)
            high = self.cell_of(box.p2)
            for column in range(low[0], high[0] + 1):
                for row in range(low[1], high[1] + 1):
                    cell = (column, row)
                    if cell in self.cover and box.contains(self.centre(cell)):
                        found.add(cell)
        return found

    def paths_from(self, sources):
        """Least weighted distance to the sources from every cell, with each cell's next step."""
        distance = {cell: 0.0 for cell in sources}
        toward = {cell: None for cell in sources}
        queue = [(0.0, cell) for cell in sources]
        heapq.heapify(queue)
        while queue:
            reached, cell = heapq.heappop(queue)
            if reached > distance[cell]:
                continue
            here = self.weight[cell]
            for dx, dy, length in MOVES:
                other = (cell[0] + dx, cell[1] + dy)
                if other not in self.cover:
                    continue
                step = reached + length * (here + self.weight[other])
                if step < distance.get(other, math.inf):
                    distance[other] = step
                    toward[other] = cell
                    heapq.heappush(queue, (step, other))
        return toward


# ----------------------------------------------------------------------------
# Measure
# ----------------------------------------------------------------------------

class Wire:
    """One measured route."""

    def __init__(self, **values):
        self.__dict__.update(values)


def measure(block, route):
    name, label, start_kind, end_kind, route_metals, cut = route
    what = "the route"
    net = block.net_of_label(label)
    regions = {metal: block.net_shapes(net, block.metals[metal]) for metal in route_metals}
    regions = {metal: region for metal, region in regions.items() if not region.is_empty()}
    if not regions:
        raise WireError("net %s has none of %s" % (label, ", ".join(route_metals)))
    raster = Raster(regions, block.dbu)
    starts = terminals(block, net, start_kind, route_metals, what)
    ends = terminals(block, net, end_kind, route_metals, what)
    if len(ends) != 1:
        raise WireError("the route ends on %d terminals" % len(ends))
    end = ends[0]
    if end.area is not None:
        sources = raster.cells_in(end.area)
        if not sources:
            raise WireError("the %s lies under none of the route's metal" % end.name)
    else:
        sources = {raster.nearest(end.point, "the %s of %s" % (end.name, what))}
    toward = raster.paths_from(sources)

    # Each start carries an equal share of the current, as the devices of a
    # row do, and a step carries the shares of the starts whose paths pass
    # it. A step counts by the square of its share, which gives the one
    # series wire that stores the same energy and loses the same power as
    # the tree of paths. With one start it is the path itself.
    passing = {}
    for start in starts:
        cell = raster.nearest(start.point, "the %s of %s" % (start.name, what))
        if cell not in toward:
            raise WireError("no metal of net %s joins the %s to the %s" % (label, start.name, end.name))
        while toward[cell] is not None:
            passing[cell] = passing.get(cell, 0) + 1
            cell = toward[cell]
    if not passing:
        raise WireError("its two ends meet")

    # Width, thickness and squares along the paths.
    plan = width_sum = thickness_sum = squares = ohms = 0.0
    for a, count in passing.items():
        b = toward[a]
        share = (count / len(starts)) ** 2
        step = raster.h * math.hypot(b[0] - a[0], b[1] - a[1]) * share
        width = (raster.width[a] + raster.width[b]) / 2
        metals = raster.cover[a] & raster.cover[b] or raster.cover[a]
        thickness = max(METALS[m][1] + METALS[m][2] for m in metals) - min(METALS[m][1] for m in metals)
        conductance = sum(1 / METALS[m][3] for m in metals)
        plan += step
        width_sum += step * width
        thickness_sum += step * thickness
        squares += step / width
        ohms += step / width / conductance
    path = list(passing)
    start = starts[0]

    # Rise between the metals of the two ends. On every cell of its path the
    # route lies on one of the cell's metals, so it climbs at least to the
    # highest of the cells' lowest metals and comes down at least to the
    # lowest of their highest ones. A line on TopMetal2 between two ends on
    # TopMetal1 thus climbs up to it and back.
    stacks = [[middle(metal) for metal in raster.cover[cell]] for cell in set(path) | {toward[c] for c in path}]
    steps = rise(middle(start.metal), middle(end.metal), min(max(stack) for stack in stacks),
                 max(min(stack) for stack in stacks))
    climb = sum(abs(b - a) for a, b in steps)
    corridor = db.Region()
    margin = width_sum / plan / 2 + 1.0
    for cell in path:
        point = raster.centre(cell)
        corridor.insert(db.DBox(point.x - margin, point.y - margin, point.x + margin, point.y + margin).to_itype(block.dbu))
    if end.area is not None:
        for box in end.area:
            corridor.insert(box.to_itype(block.dbu))
    corridor.merge()
    for below in levels_crossed(steps):
        cuts = block.net_shapes(net, block.cuts[below])
        cuts.merged_semantics = False
        count = cuts.interacting(corridor).count()
        if count == 0:
            above = STACK[STACK.index(below) + 1]
            raise WireError("no cut of net %s from %s to %s along the route" % (label, below, above))
        ohms += VIAS[below][1] / count

    length = plan + climb
    width = width_sum / plan
    thickness = thickness_sum / plan
    wire = Wire(name=name, label=label, cut=cut, metals=route_metals, plan=plan, climb=climb, length=length,
                width=width, thickness=thickness, squares=squares, nh=bar_nh(length, width, thickness),
                ohms=ohms, start=start.name, end=end.name)
    return wire


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

COLUMNS = "route      net    cut                  length_um  plan_um  rise_um  width_um  thickness_um  squares  l_nh     r_ohm"


def metal_names(metals):
    return metals[0] if len(metals) == 1 else "%s..%s" % (metals[0], metals[-1])


def rows(wires):
    lines = []
    for wire in wires:
        lines.append("%-10s %-6s %-20s %9.2f  %7.2f  %7.2f  %8.3f  %12.3f  %7.2f  %7.5f  %7.5f" % (
            wire.name, wire.label, wire.cut, wire.length, wire.plan, wire.climb, wire.width,
            wire.thickness, wire.squares, wire.nh, wire.ohms))
    return lines


def write(path, source, wires):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path + ".part", "w") as stream:
        stream.write("# %s generated by layout/wires.py from %s; do not edit\n" % (os.path.basename(path), source))
        stream.write("# bar inductance 0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] nH over the length of each\n")
        stream.write("# route, its rise included; resistance from the Magic sheet resistance and cut ohms\n")
        stream.write("# %s\n" % COLUMNS)
        for line in rows(wires):
            stream.write(line + "\n")
    os.replace(path + ".part", path)


def main():
    parser = argparse.ArgumentParser(prog="wires.py")
    parser.add_argument("gds")
    parser.add_argument("--top", default="lna")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    try:
        layout, top = read_layout(arguments.gds, arguments.top)
        block = Block(layout, top)
        wires = []
        for route in ROUTES:
            try:
                wires.append(measure(block, route))
            except WireError as error:
                raise WireError("route %s: %s" % (route[0], error))
        if arguments.out:
            write(arguments.out, arguments.gds, wires)
    except WireError as error:
        sys.stderr.write("wires.py: %s\n" % error)
        return 1
    except Exception as error:
        sys.stderr.write("wires.py: failed to run: %s: %s\n" % (type(error).__name__, error))
        return 1
    print(COLUMNS)
    for line in rows(wires):
        print(line)
    for wire in wires:
        print("%-10s from the %s to the %s on %s" % (wire.name, wire.start, wire.end, metal_names(wire.metals)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
