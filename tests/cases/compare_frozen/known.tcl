# ============================================================================
# known.tcl    gross mismatches listed for the frozen comparison case
# ============================================================================
#
# Read by sasha/compare.tcl as sasha/known_mismatches.tcl is. The measures
# are those of the frozen case on its own, which never follow the design.

miss noise_output_resistor {schematic 2.745} {
    The equations carry the layout allowances of the spec, and the
    schematic netlist of the case has no wiring.
}

miss s12 {schematic 2.362} {
    The reverse path runs through wiring that the equations carry as layout
    allowances and the schematic netlist of the case lacks.
}
