# ============================================================================
# wide_space.py    space beside wide lines of Metal1 to Metal5
# ============================================================================
#
# $PYTHON_EXE rules/wide_space.py build/lna/lna.gds --top lna

import argparse
import json
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("wide_space.py: the klayout module is missing; run with $PYTHON_EXE\n")
    sys.exit(2)

from guard_ring import CheckError, flat_region, read_layout

# ----------------------------------------------------------------------------
# Kit rules
# ----------------------------------------------------------------------------

# The kit's deck checks each of these rules as a separation between a metal
# and its own wide part. Where two lines are both wide, the copy of a line in
# the metal shields the pair, and the deck reports nothing. This check takes
# the same values from the kit and runs the separation unshielded.
RULES = (("M1.e", "Metal1", 8,  "M1_e"),
         ("M1.f", "Metal1", 8,  "M1_f"),
         ("M2.e", "Metal2", 10, "Mn_e"),
         ("M2.f", "Metal2", 10, "Mn_f"),
         ("M3.e", "Metal3", 30, "Mn_e"),
         ("M3.f", "Metal3", 30, "Mn_f"),
         ("M4.e", "Metal4", 50, "Mn_e"),
         ("M4.f", "Metal4", 50, "Mn_f"),
         ("M5.e", "Metal5", 67, "Mn_e"),
         ("M5.f", "Metal5", 67, "Mn_f"))

DRAWING = 0

KIT_RULES = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "python",
                         "sg13g2_pycell_lib", "sg13g2_tech_mod.json")

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def default_rules():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return os.path.join(root, KIT_RULES)


def read_rules(path):
    if not os.path.isfile(path):
        raise CheckError("%s: no such file" % path)
    with open(path) as stream:
        try:
            table = json.load(stream)
        except ValueError as error:
            raise CheckError("%s: not JSON: %s" % (path, error))
    values = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(values, dict):
        raise CheckError("%s: no drc_rules table" % path)
    limits = {}
    for rule, _, _, key in RULES:
        numbers = []
        for name in (key, key + "_w", key + "_cr"):
            if name not in values:
                raise CheckError("%s: no value %s for %s" % (path, name, rule))
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise CheckError("%s: %s of %s is not a positive length: %r" % (path, name, rule, value))
            numbers.append(float(value))
        limits[rule] = tuple(numbers)
    return limits


def read_top(path, top_name):
    layout, top = read_layout(path, top_name)
    if top.bbox().empty():
        raise CheckError("%s: cell %s is empty" % (path, top.name))
    return layout, top


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def to_dbu(length_um, dbu):
    return int(round(length_um / dbu))


# Each pair of edges once, whichever of the two it was found from.
def pair_key(pair):
    edges = []
    for edge in (pair.first, pair.second):
        ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
        edges.append(tuple(ends))
    return tuple(sorted(edges))


def violations(metal, space_um, width_um, run_um, dbu):
    # Lines exactly as wide as the limit vanish in the opening, as in the
    # kit's deck, since the rule is for wider lines.
    half = to_dbu(width_um / 2.0, dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, to_dbu(space_um, dbu), False, db.Region.Euclidian,
                                   None, to_dbu(run_um, dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        found.setdefault(pair_key(pair), pair)
    places = []
    for pair in found.values():
        box = pair.bbox()
        places.append(((box.left + box.right) * dbu / 2.0, (box.bottom + box.top) * dbu / 2.0,
                       pair.distance() * dbu))
    return sorted(places, key=lambda place: (place[1], place[0]))


def check(layout, top, limits):
    passed = True
    regions = {}
    for rule, layer, number, _ in RULES:
        space_um, width_um, run_um = limits[rule]
        if number not in regions:
            regions[number] = flat_region(layout, top, (number, DRAWING)).merged()
        places = violations(regions[number], space_um, width_um, run_um, layout.dbu)
        verdict = "FAIL" if places else "PASS"
        print("rule   %-5s %s  %d found, space %.3f um beside %s wider than %.3f um over more than %.3f um"
              % (rule, verdict, len(places), space_um, layer, width_um, run_um))
        for x, y, distance in places:
            print("space  %-5s %.3f um at (%.3f, %.3f) um" % (rule, distance, x, y))
        passed = passed and not places
    return passed


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="wide_space.py")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    parser.add_argument("--rules", default=None,
                        help="the kit's technology file (default under $PDK_ROOT)")
    arguments = parser.parse_args()

    # Status 1 is a failed check, 2 a check that could not run.
    try:
        limits = read_rules(arguments.rules or default_rules())
        layout, top = read_top(arguments.gds, arguments.top)
        passed = check(layout, top, limits)
    except CheckError as error:
        sys.stderr.write("wide_space.py: %s\n" % error)
        return 2
    except Exception as error:
        sys.stderr.write("wide_space.py: check failed to run: %s: %s\n"
                         % (type(error).__name__, error))
        return 2
    print("WIDE SPACE %s" % ("PASS" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
