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

miss wt {schematic 1.875 extracted 2.744} {
    gm/Ct of the record leaves out the Miller multiplication of Cmu, since
    the emitter of Q2 is no AC ground, and on the extracted netlist the
    base wiring of the layout as well, so the real part at the base rises
    by far less per henry of emitter inductance than gm/Ct. The sizing
    takes the match from the stage run for that reason (doc/sasha.rst,
    section 6.4).
}

miss noise_collector_shot {schematic 2.042} {
    The noise equation takes the device fitted to the stage run, whose Ct
    of 324 fF holds the Miller part of Cmu, and the collector term grows
    with Ct squared. With the record's Ct of 227 fF the term would be about
    half as large.
}

miss noise_output_resistor {extracted 2.348} {
    The equations refer the noise of Rout to the tank through Cout with the
    tank tuned and the load alone at RFOUT, where the block has the RFOUT
    lead with its pad and pin. The impedance at the RFOUT pad was
    20.7 - j8.0 ohm on the extracted netlist against 24.6 - j13.1 ohm on
    the schematic, on which the term is a small mismatch.
}

miss s22 {schematic 11.03 extracted 5.534} {
    predicted_sparameters takes the tank as tuned at the design frequency
    and leaves out the RFOUT lead with its pad and pin and the GND wire,
    which the output network of the sizing holds, so the predicted output
    match is far better than the block's.
}

miss mu {schematic 3.645 extracted 3.027} {
    The equations carry no reverse path, S12 = 0, so the predicted mu is
    1/|S22| and follows the predicted S22, which is a listed miss of its
    own.
}

miss s11 {schematic 3.166} {
    SASHA sizes Le and Lb with the wiring capacitance of the extracted
    layout, which the spec states as layout allowances and the schematic
    lacks, so the schematic's match sits off the centre that the sizing
    chose. Both figures lie far inside the -10 dB limit, where a small
    shift of the match moves the reflected power by a large ratio. On the
    extracted netlist the row is a small mismatch of 1.22.
}

miss p1db {schematic 1.772} {
    P1dB is predicted 9.64 dB below the predicted IIP3, as for a stage that
    compresses through its third-order term alone, but the p1db bench put
    it 7.4 dB below the ip3 bench's IIP3 on both netlists, 2.5 dB above the
    prediction on the schematic and 1.75 dB above it, a small mismatch, on
    the extracted netlist.
}
