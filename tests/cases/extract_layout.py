# ============================================================================
# extract_layout.py    small spiral layout for the extraction tests
# ============================================================================
#
# klayout -zz -r tests/cases/extract_layout.py -rd out=case.gds \
#         [-rd top=extract_case] [-rd spiral="w=8u s=2.1u d=60u nr_r=1"] [-rd omit="QE R2"]
#         [-rd wire="100u 2u"]
#
# spiral="" leaves the spiral out. The top cell has the ports
# A B C QC QB QE GND R1 R2, each labelled on its metal unless omit names it.
# wire="LENGTH WIDTH" draws a Metal5 wire of that size from the left edge
# of the capacitor's bottom plate and moves the label C to its far end.

import sys
import pya

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

out_path = globals().get("out")
if not out_path:
    sys.stderr.write("extract_layout.py: missing -rd out\n")
    sys.exit(2)
top_name    = globals().get("top") or "extract_case"
spiral_text = globals().get("spiral", "w=8u s=2.1u d=60u nr_r=1")
omitted     = (globals().get("omit") or "").split()
wire_size   = [float(word.rstrip("u")) for word in (globals().get("wire") or "").split()]
if wire_size and len(wire_size) != 2:
    sys.stderr.write("extract_layout.py: -rd wire needs a length and a width\n")
    sys.exit(2)

spiral = dict(word.split("=", 1) for word in spiral_text.split())

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.stderr.write("extract_layout.py: the kit library SG13_dev is not loaded; set KLAYOUT_PATH\n")
    sys.exit(2)

def kit_cell(pcell, name, params):
    """One PCell variant, flattened into a static cell as layout/pcell.py writes it."""
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.stderr.write("extract_layout.py: %s refused %s\n" % (pcell, params))
        sys.exit(2)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(-1, True)
    return cell

top = layout.create_cell(top_name)

def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(round(x * 1000), round(y * 1000)))))

def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(layer, 0)).insert(pya.DBox(x0, y0, x1, y1).to_itype(layout.dbu))

def label(layer, text, x, y):
    if text in omitted:
        return
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(text, x, y).to_itype(layout.dbu))

TOPMETAL1, TOPMETAL2, TOPVIA2, METAL1, METAL2, METAL5 = 126, 134, 133, 8, 10, 67

# ----------------------------------------------------------------------------
# Spiral with its capacitor
# ----------------------------------------------------------------------------

cmim = kit_cell("cmim", "capacitor", {"w": "10u", "l": "10u"})
if spiral:
    turns = int(spiral["nr_r"])
    spiral["nr_r"] = turns
    cell = kit_cell("inductor2", "spiral", spiral)
    place(cell, 0, 0)
    # One turn leaves on TopMetal2; more turns leave through the TopMetal1 underpass.
    lead = TOPMETAL2 if turns == 1 else TOPMETAL1
    pins = sorted((box.left * layout.dbu, box.right * layout.dbu)
                  for box in (shape.bbox() for shape in cell.shapes(layout.layer(lead, 2)).each()))
    if len(pins) != 2:
        sys.stderr.write("extract_layout.py: the spiral has %d pins on layer %d\n" % (len(pins), lead))
        sys.exit(1)
    (left, left_end), (right, right_end) = pins
    rect(lead, left, -30, left_end, -1)
    rect(lead, right, -30, right_end, -1)
    label(lead, "A", (left + left_end) / 2, -15)
    label(lead, "B", (right + right_end) / 2, -15)
    cmim_x = left - 30
    rect(TOPMETAL1, cmim_x + 5, -32, left_end, -24)
    if lead == TOPMETAL2:
        x = left + 0.5
        while x + 0.9 <= left_end - 0.5:
            rect(TOPVIA2, x, -29, x + 0.9, -28.1)
            rect(TOPVIA2, x, -26.9, x + 0.9, -26)
            x += 1.96
else:
    cmim_x = -40
    rect(TOPMETAL1, cmim_x + 5, -32, 0, -24)
    label(TOPMETAL1, "A", -2, -28)
    rect(TOPMETAL1, 10, -32, 20, -24)
    label(TOPMETAL1, "B", 15, -28)
place(cmim, cmim_x, -40)
if wire_size:
    length, width = wire_size
    plate = cmim.dbbox_per_layer(layout.layer(METAL5, 0))
    left_edge = cmim_x + plate.left
    middle = -40 + plate.center().y
    rect(METAL5, left_edge - length, middle - width / 2, left_edge, middle + width / 2)
    label(METAL5, "C", left_edge - length, middle)
else:
    label(METAL5, "C", cmim_x - 0.3, -35)

# ----------------------------------------------------------------------------
# Bipolar, tap and resistor
# ----------------------------------------------------------------------------

place(kit_cell("npn13G2", "bipolar", {"Nx": 2}), 60, -40)
label(METAL1, "QC", 60.925, -38.76)
label(METAL1, "QB", 60.925, -41.14)
label(METAL2, "QE", 60.925, -40.007)

place(kit_cell("ptap1", "tap", {}), 70, -40)
label(METAL1, "GND", 70.39, -39.61)

place(kit_cell("rppd", "resistor", {"w": "0.5u", "l": "2u"}), 80, -40)
label(METAL1, "R1", 80.25, -40.25)
label(METAL1, "R2", 80.25, -37.75)

layout.write(out_path)
