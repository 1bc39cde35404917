# ============================================================================
# wide_space_layouts.py    test layouts for rules/wide_space.py
# ============================================================================
#
# $PYTHON_EXE tests/cases/wide_space_layouts.py CASE OUT.gds

import sys

import klayout.db as db

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)


def lines(layer, width, space, run=10.0, other=None, shift=0.0):
    """Two lines along x, the lower one from y = 0, the upper one space
    above it and shifted right by shift."""
    other = width if other is None else other
    return [(layer, (0.0, 0.0, run, width)),
            (layer, (shift, width + space, shift + run, width + space + other))]


# ----------------------------------------------------------------------------
# Cases, in um
# ----------------------------------------------------------------------------

CASES = {
    # Metal2 lines of 1.5 um, M2.e at 0.24 um
    "m2_wide_0p235":     lines(METAL2, 1.5, 0.235),
    "m2_wide_0p240":     lines(METAL2, 1.5, 0.240),
    "m2_narrow_0p235":   lines(METAL2, 1.5, 0.235, other=0.2),
    "m2_limit_0p235":    lines(METAL2, 0.39, 0.235),
    "m2_past_0p235":     lines(METAL2, 0.395, 0.235),
    # Parallel run of the two lines, 1.0 um at the limit
    "m2_run_1p000":      lines(METAL2, 1.5, 0.235, run=5.0, shift=4.0),
    "m2_run_1p005":      lines(METAL2, 1.5, 0.235, run=5.0, shift=3.995),
    # Metal1, M1.e at 0.22 um beside lines wider than 0.3 um
    "m1_wide_0p215":     lines(METAL1, 0.31, 0.215),
    "m1_wide_0p220":     lines(METAL1, 0.31, 0.220),
    "m1_limit_0p215":    lines(METAL1, 0.30, 0.215),
    # Metal5, M5.f at 0.6 um beside lines wider than 10 um over more than 10 um
    "m5_wide_0p595":     lines(METAL5, 10.005, 0.595, run=10.005),
    "m5_wide_0p600":     lines(METAL5, 10.005, 0.600, run=10.005),
    "m5_run_10p000":     lines(METAL5, 10.005, 0.595, run=10.0),
    # A notch of 0.235 um between the arms of one Metal3 polygon
    "m3_notch":          [(METAL3, (0.0, 0.0, 1.0, 6.0)),
                          (METAL3, (1.235, 0.0, 2.235, 6.0)),
                          (METAL3, (0.0, 0.0, 2.235, 1.0))],
    # Two pairs on Metal2, 0.235 um apart low and 0.230 um apart high
    "m2_two_pairs":      lines(METAL2, 1.5, 0.235)
                         + [(layer, (x1, y1 + 20.0, x2, y2 + 20.0))
                            for layer, (x1, y1, x2, y2) in lines(METAL2, 1.5, 0.230)],
    "empty":             [],
}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in CASES and sys.argv[1] != "two_tops":
        sys.stderr.write("usage: wide_space_layouts.py CASE OUT.gds\n")
        return 2
    case, out = sys.argv[1:]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wide")
    if case == "two_tops":
        layout.create_cell("other").shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
        shapes = lines(METAL2, 1.5, 0.240)
    else:
        shapes = CASES[case]
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
