# ============================================================================
# known.tcl    gross mismatches listed for the frozen comparison case
# ============================================================================
#
# Read by sasha/compare.tcl as sasha/known_mismatches.tcl is. The frozen
# case holds the extracted netlist's figures, on which no row of the
# written case is a gross mismatch, so the list is empty.
