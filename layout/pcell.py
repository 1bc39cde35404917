# ============================================================================
# pcell.py    one kit PCell written to a GDS file
# ============================================================================
#
# klayout -zz -r layout/pcell.py -rd cell=inductor2 -rd name=ld \
#         -rd params="w=8u s=2.1u d=150u nr_r=2" -rd out=build/lna/ld.gds
#
# Parameters go to the PCell as strings, as the kit's library expects them.

import sys
import pya

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

def argument(key):
    value = globals().get(key)
    if value is None or value == "":
        sys.stderr.write("pcell.py: missing -rd %s\n" % key)
        sys.exit(2)
    return value

cell_name  = argument("cell")
out_path   = argument("out")
top_name   = globals().get("name") or cell_name
param_text = globals().get("params") or ""

params = {}
for word in param_text.split():
    if "=" not in word:
        sys.stderr.write("pcell.py: parameter '%s' is not key=value\n" % word)
        sys.exit(2)
    key, value = word.split("=", 1)
    params[key] = value

# ----------------------------------------------------------------------------
# Kit library
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.stderr.write("pcell.py: the kit library SG13_dev is not loaded; set KLAYOUT_PATH\n")
    sys.exit(2)

declaration = library.layout().pcell_declaration(cell_name)
if declaration is None:
    sys.stderr.write("pcell.py: SG13_dev has no PCell %s\n" % cell_name)
    sys.exit(2)
# Integer parameters such as nr_r and Nx are converted, since the PCell compares them as numbers.
kinds = {p.name: p.type for p in declaration.get_parameters()}
for key in params:
    if key not in kinds:
        sys.stderr.write("pcell.py: %s has no parameter %s\n" % (cell_name, key))
        sys.exit(2)
    if kinds[key] == pya.PCellParameterDeclaration.TypeInt:
        try:
            params[key] = int(params[key])
        except ValueError:
            sys.stderr.write("pcell.py: %s=%s is not an integer\n" % (key, params[key]))
            sys.exit(2)

# ----------------------------------------------------------------------------
# Instance and output
# ----------------------------------------------------------------------------

top = layout.create_cell(top_name)
variant = layout.create_cell(cell_name, "SG13_dev", params)
if variant is None:
    sys.stderr.write("pcell.py: %s refused %s\n" % (cell_name, param_text))
    sys.exit(2)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
layout.flatten(top.cell_index(), -1, True)
if top.bbox().empty():
    sys.stderr.write("pcell.py: %s drew nothing for %s\n" % (cell_name, param_text))
    sys.exit(1)
layout.write(out_path)
