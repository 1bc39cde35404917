# ============================================================================
# known_mismatches.tcl    gross mismatches of the LNA that SASHA lists
# ============================================================================
#
# Read by sasha/compare.tcl in a safe interpreter in which miss is the only
# command: miss ROW {NETLIST MEASURE ?NETLIST MEASURE?} CAUSE. ROW names a
# row of the table exactly. MEASURE is the measure of the row on that
# netlist when it was listed. A listed row is printed every run and does
# not fail the comparison while it is a gross mismatch whose measure lies
# within MEASURE/1.19 to MEASURE*1.19. The comparison fails on a listed
# row that moved out of that band, agrees or is only a small mismatch, so
# that a new factor on a listed row shows and an entry goes once its cause
# is mended. doc/sasha_comparison.rst gives the runs behind the measures.

miss noise_output_resistor {schematic 2.745} {
    The equations carry the layout allowances of the spec, 42.9 fF on the
    tank and 10.4 fF on RFOUT among them, and the schematic has no wiring.
    With every allowance set to zero the equations give 0.00095 against the
    schematic's 0.00099. On the extracted netlist the row agrees.
}

miss s12 {schematic 2.362} {
    The reverse path runs through the wiring from the emitter to the
    collector of Q1 and at the tank, which the equations carry as layout
    allowances and the schematic lacks. With every allowance set to zero
    the equations give -42.78 dB against the schematic's -43.23 dB. On the
    extracted netlist the row agrees.
}
