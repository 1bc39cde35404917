# ============================================================================
# inductor_limits.py    legal range of the kit's inductor2 PCell
# ============================================================================
#
# klayout -zz -r tests/cases/inductor_limits.py -rd geometries="8,2.1,2 4,2.1,3"
#
# Prints the PCell's declared Wmin, Smin and minNr_t, then the least inner
# width d that its genLayout draws for each geometry w,s,nr_r in um.

import sys
import pya

geometries = globals().get("geometries") or ""
if geometries.strip() == "":
    sys.stderr.write("inductor_limits.py: missing -rd geometries\n")
    sys.exit(2)

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.stderr.write("inductor_limits.py: the kit library SG13_dev is not loaded; set KLAYOUT_PATH\n")
    sys.exit(2)
declaration = library.layout().pcell_declaration("inductor2")
if declaration is None:
    sys.stderr.write("inductor_limits.py: SG13_dev has no PCell inductor2\n")
    sys.exit(2)

# ----------------------------------------------------------------------------
# Declared minima
# ----------------------------------------------------------------------------

defaults = {p.name: p.default for p in declaration.get_parameters()}
for key in ("Wmin", "Smin", "minNr_t"):
    if key not in defaults:
        sys.stderr.write("inductor_limits.py: inductor2 declares no %s\n" % key)
        sys.exit(1)
    print("%s = %s" % (key, defaults[key]))

# ----------------------------------------------------------------------------
# Least inner width
# ----------------------------------------------------------------------------

# genLayout calls inductor_minD with a grid argument of 0.01 um and draws
# any smaller d at that value.
from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

for item in geometries.split():
    try:
        w, s, turns = item.split(",")
        w, s, turns = float(w), float(s), int(turns)
    except ValueError:
        sys.stderr.write("inductor_limits.py: cannot read geometry '%s'\n" % item)
        sys.exit(2)
    print("dmin %s = %.6f" % (item, inductor_minD(w, s, turns, 0.01)))
