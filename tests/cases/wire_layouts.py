# ============================================================================
# wire_layouts.py    small layout with every route of layout/wires.py
# ============================================================================
#
# klayout -zz -r tests/cases/wire_layouts.py -rd out=case.gds \
#         [-rd order=far_first] [-rd omit="rfin_bar RFIN"]
#
# Routes, in um, on the nets and labels that layout/wires.py looks for:
#   gnde       TopMetal2 bar, 160 by 8, from the label GNDE to lead A of Le
#   emitter    Metal2 strip, 8 wide, from two npn13G2 emitters 20 and 50 um
#              below lead B of Le, up a stack of every metal to the lead
#   vcc        TopMetal2 bar, 8 wide, from lead A of Ld 20 um down to a strap
#   strap      TopMetal1, 10 wide, cut to the bar and run left onto Cdec
#   tank       TopMetal1, 6 wide, from lead B of Ld 50 um down, 30 um right
#              and 50 um down to Cout, whose Metal5 plate is RFOUT
#   tank_line  TopMetal2, 6 wide, from lead B of Ld right to two npn13G2
#              collectors 295 and 305 um away, each stacked up to the line
#   rfin       TopMetal1 bar, 80 by 4, from the label RFIN to Cin
# order=far_first places the far emitter and the far collector before the
# near ones. omit leaves out labels by name, and rfin_bar or gnde_bar cuts
# that bar to a 20 um stub under its label; strap_cuts leaves out the cuts of
# the strap to the bar and collector_cuts those of the collectors. extra adds
# shapes by name: second_joint, a TopMetal2 square cut onto the strap.

import sys
import pya

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

out_path = globals().get("out")
if not out_path:
    sys.stderr.write("wire_layouts.py: missing -rd out\n")
    sys.exit(2)
order   = globals().get("order") or "near_first"
omitted = (globals().get("omit") or "").split()
extras  = (globals().get("extra") or "").split()
if order not in ("near_first", "far_first"):
    sys.stderr.write("wire_layouts.py: order is near_first or far_first, not %s\n" % order)
    sys.exit(2)

layout = pya.Layout()
layout.dbu = 0.001
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    sys.stderr.write("wire_layouts.py: the kit library SG13_dev is not loaded; set KLAYOUT_PATH\n")
    sys.exit(2)

METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2 = 8, 10, 30, 50, 67, 126, 134
VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2 = 19, 29, 49, 66, 125, 133

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

top = layout.create_cell("wire_case")


def kit_cell(pcell, name, params):
    """One PCell variant, flattened into a static cell as layout/pcell.py writes it."""
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.stderr.write("wire_layouts.py: %s refused %s\n" % (pcell, params))
        sys.exit(2)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(-1, True)
    return cell


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(round(x * 1000), round(y * 1000)))))


def rect(layer, x0, y0, x1, y1, name=None):
    if name in omitted:
        x1 = x0 + 20
    top.shapes(layout.layer(layer, 0)).insert(pya.DBox(x0, y0, x1, y1))


def square(layer, x, y, size, name=None):
    """A square of size centred at (x, y), left out where its name is omitted."""
    if name not in omitted:
        rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y, pin=None):
    """A label, and a pin shape under it for a port of the block."""
    if text in omitted:
        return
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(text, x, y))
    if pin is not None:
        top.shapes(layout.layer(layer, 2)).insert(pya.DBox(*pin))


def cuts(layer, x0, y0, x1, y1, size, pitch, name=None):
    if name in omitted:
        return
    y = y0
    while y + size <= y1 + 1e-9:
        x = x0
        while x + size <= x1 + 1e-9:
            rect(layer, x, y, x + size, y + size)
            x += pitch
        y += pitch


spiral = kit_cell("inductor2", "spiral", {"w": "8u", "s": "2.1u", "d": "60u", "nr_r": 1})
capacitor = kit_cell("cmim", "capacitor", {"w": "10u", "l": "10u"})
bipolar = kit_cell("npn13G2", "bipolar", {"Nx": 1})
tap = kit_cell("ptap1", "tap", {})

# ----------------------------------------------------------------------------
# GNDE and the emitters, on Le
# ----------------------------------------------------------------------------

# Lead A of Le has its pin centre at (160, 0), lead B at (170.1, 0).
place(spiral, 165.05, 0)
rect(TOPMETAL2, -1, -4, 164, 4, "gnde_bar")
label(TOPMETAL2, "GNDE", 0, 0, (-1, -4, 0, 4))

rect(METAL2, 166.1, -60, 174.1, 4)
for layer in (METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2):
    rect(layer, 166.1, -4, 174.1, 4)
for layer in (VIA2, VIA3, VIA4):
    cuts(layer, 166.5, -3.5, 173.7, 3.5, 0.19, 0.6)
cuts(TOPVIA1, 166.5, -3.5, 173.7, 3.5, 0.42, 1.0)
cuts(TOPVIA2, 166.5, -3.5, 173.7, 3.5, 0.9, 1.96)
label(METAL2, "emit", 170.1, -10)
emitters = [(170.1, -20.0), (170.1, -50.0)]
if order == "far_first":
    emitters.reverse()
for x, y in emitters:
    # The emitter pin of the kit's npn13G2 has its centre 7.5 nm below the cell's origin.
    place(bipolar, x, y + 0.0075)

# ----------------------------------------------------------------------------
# VCC from Ld down to the strap, and the strap onto Cdec
# ----------------------------------------------------------------------------

# Lead A of Ld has its pin centre at (394.95, 0), lead B at (405.05, 0).
# The strap lies under the bar from -30 to -20, and the TopMetal1 plate of
# Cdec spans 319.96 to 330.04.
place(spiral, 400, 0)
rect(TOPMETAL2, 390.95, -70, 398.95, 4)
label(TOPMETAL2, "VCC", 394.95, -69.5, (390.95, -70, 398.95, -69))
rect(TOPMETAL1, 328, -30, 398.95, -20)
cuts(TOPVIA2, 391.5, -29.5, 398.5, -20.5, 0.9, 1.96, "strap_cuts")
place(capacitor, 320, -30)
if "second_joint" in extras:
    rect(TOPMETAL2, 340, -30, 348, -20)
    cuts(TOPVIA2, 340.5, -29.5, 347.5, -20.5, 0.9, 1.96)

# ----------------------------------------------------------------------------
# Tank, Cout, RFOUT and the tank line
# ----------------------------------------------------------------------------

# Both top metals under lead B, cut together.
rect(TOPMETAL2, 401.05, -4, 409.05, 1)
rect(TOPMETAL1, 401.05, -4, 409.05, 1)
cuts(TOPVIA2, 401.5, -3.5, 408.5, 0.5, 0.9, 1.96)

# The tank turns twice on its way down to the TopMetal1 plate of Cout, whose
# top edge lies at -99.96.
rect(TOPMETAL1, 402.05, -53, 408.05, -4)
rect(TOPMETAL1, 402.05, -53, 438.05, -47)
rect(TOPMETAL1, 432.05, -101, 438.05, -47)
place(capacitor, 430, -110)
rect(METAL5, 440.5, -106, 460, -104)
label(METAL5, "RFOUT", 459, -105, (458.5, -106, 460, -104))

# The tank line from lead B to the collectors of Q2, whose pin centres lie
# on its middle at x = 700 and 710.
rect(TOPMETAL2, 401.05, -3, 725, 3)
label(TOPMETAL2, "tank", 560, 0)
collectors = [700.0, 710.0]
if order == "far_first":
    collectors.reverse()
for x in collectors:
    # The collector pin of the kit's npn13G2 has its centre 1.13 um above the cell's origin.
    place(bipolar, x, -1.13)
    square(VIA1, x, 0, 0.19, "collector_cuts")
    for layer in (METAL2, METAL3, METAL4, METAL5):
        rect(layer, x - 0.5, -0.2, x + 0.5, 0.8)
    for layer in (VIA2, VIA3, VIA4):
        square(layer, x, 0, 0.19, "collector_cuts")
    square(TOPVIA1, x, 0, 0.42, "collector_cuts")
    rect(TOPMETAL1, x - 1, -1, x + 1, 1)
    square(TOPVIA2, x, 0, 0.9, "collector_cuts")

# ----------------------------------------------------------------------------
# RFIN onto Cin, and the substrate tie
# ----------------------------------------------------------------------------

rect(TOPMETAL1, -1, -252, 81, -248, "rfin_bar")
label(TOPMETAL1, "RFIN", 0, -250, (-1, -252, 0, -248))
place(capacitor, 80, -255)

place(tap, 60, -300)
label(METAL1, "GND", 60.39, -299.61, (60.14, -299.86, 60.64, -299.36))

layout.write(out_path)
