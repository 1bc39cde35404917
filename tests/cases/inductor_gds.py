# ============================================================================
# inductor_gds.py    drawn metal of a spiral cell, and a copy without blockage
# ============================================================================
#
# klayout -zz -r tests/cases/inductor_gds.py -rd src=spiral.gds -rd open=open.gds
#
# Prints the merged area and perimeter of TopMetal2 and TopMetal1 in um and
# um2, then writes the cell without the kit's fill blockage layers, which
# Magic reads as obstruction paint (FILLOBS in its GDS input rules).

import sys
import pya

def argument(key):
    value = globals().get(key)
    if value is None or value == "":
        sys.stderr.write("inductor_gds.py: missing -rd %s\n" % key)
        sys.exit(2)
    return value

source = argument("src")
opened = argument("open")

layout = pya.Layout()
layout.read(source)
if len(layout.top_cells()) != 1:
    sys.stderr.write("inductor_gds.py: %s has %d top cells\n" % (source, len(layout.top_cells())))
    sys.exit(1)
top = layout.top_cell()
dbu = layout.dbu

# ----------------------------------------------------------------------------
# Drawn metal
# ----------------------------------------------------------------------------

for name, number in (("tm2", 134), ("tm1", 126)):
    index = layout.find_layer(number, 0)
    region = pya.Region()
    if index is not None:
        region = pya.Region(top.begin_shapes_rec(index)).merged()
    print("%s_area = %.4f" % (name, region.area() * dbu * dbu))
    print("%s_perimeter = %.4f" % (name, region.perimeter() * dbu))

# ----------------------------------------------------------------------------
# Copy without fill blockage
# ----------------------------------------------------------------------------

blockage = {(number, 23) for number in (1, 5, 8, 10, 30, 50, 67, 126, 134)}
removed = 0
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) in blockage:
        layout.clear_layer(index)
        removed += 1
if removed == 0:
    sys.stderr.write("inductor_gds.py: %s has no fill blockage layer\n" % source)
    sys.exit(1)
layout.write(opened)
print("blockage_layers = %d" % removed)
