# ============================================================================
# compression.tcl    1 dB compression point of the p1db bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval compression {
    variable tone          2.44e9
    variable record_cycles 20
    variable record_period [expr {$record_cycles / $tone}]
    variable grid_count    820

    variable source_resistance 50.0
    variable load_resistance   50.0
    variable step_count        17
    variable columns           {v(source_emf) v(rfout_board) v(xlna.tank) v(xlna.mid)}

    variable point_db      1.0

    # The two lowest steps must give the same gain within this, in dB, or
    # the lowest step is not small-signal.
    variable small_signal_db 0.1
}

# Input in dBm of available power, transducer gain in dB and peak VCE of Q2
# in V of one record.
proc compression::step {record} {
    variable tone
    variable record_period
    variable grid_count
    variable source_resistance
    variable load_resistance
    spectrum::on_record $record {
        lassign [spectrum::resample $record {v(source_emf) v(rfout_board)} \
                     $record_period $grid_count] source output
        set source [spectrum::amplitude $source $tone $record_period]
        set output [spectrum::amplitude $output $tone $record_period]
        set input  [spectrum::available_dbm $source $source_resistance]
        # Load power V^2 / (2 RL) over available power A^2 / (8 RS)
        set gain [expr {[spectrum::decibel $output] - [spectrum::decibel $source]
                        + 10.0 * log10(4.0 * $source_resistance / $load_resistance)}]
        set tank [spectrum::column $record v(xlna.tank)]
        set mid  [spectrum::column $record v(xlna.mid)]
        dict set record columns vce [lmap high $tank low $mid {expr {$high - $low}}]
        set peak [spectrum::peak $record vce $record_period $grid_count]
    }
    dict create path [dict get $record path] input $input gain $gain vce_peak $peak
}

# Figures of the step records, as a list of names and values in the order
# they are printed. The steps are taken in order of their measured input,
# whatever the order of the records.
proc compression::figures {records} {
    variable step_count
    if {[llength $records] != $step_count} {
        error "the bench gives [llength $records] steps, not $step_count"
    }
    set steps [lsort -real -index 1 [lmap record $records {
        set step [step $record]
        list [dict get $step path] [dict get $step input] [dict get $step gain] [dict get $step vce_peak]
    }]]
    set found [point [lmap step $steps {lrange $step 0 2}]]
    lassign [lindex $steps end] - - - vce_peak
    list p1db_dbm [dict get $found p1db_dbm] vce_q2_peak $vce_peak gain_db [dict get $found gain_db]
}

# The 1 dB compression point of steps of path, input in dBm and gain in
# dB, sorted by input, as a dict of p1db_dbm and the small-signal gain_db.
proc compression::point {steps} {
    variable point_db
    variable small_signal_db
    set previous ""
    foreach step $steps {
        lassign $step path input
        if {$previous ne "" && $input - [lindex $previous 1] < 0.01} {
            error [format "%s and %s: two steps at %.4f dBm" [lindex $previous 0] $path $input]
        }
        set previous $step
    }

    # Small-signal gain
    lassign [lindex $steps 0] lowest_path lowest_input small_signal
    lassign [lindex $steps 1] next_path next_input next_gain
    if {abs($next_gain - $small_signal) > $small_signal_db} {
        error [format "%s: the gain of %.4f dB at %.4f dBm differs from %.4f dB at %.4f dBm\
                       by more than %g dB, so the lowest step is not small-signal" \
                   $next_path $next_gain $next_input $small_signal $lowest_input $small_signal_db]
    }

    # First step past the point, interpolated from the step below it. The
    # amplitude gain of a cubic falls linearly with input power in W, so
    # the interpolation is linear in both.
    set target [expr {10.0 ** (-$point_db / 20.0)}]
    for {set index 1} {$index < [llength $steps]} {incr index} {
        lassign [lindex $steps $index] path input gain
        if {$small_signal - $gain >= $point_db} {
            lassign [lindex $steps [expr {$index - 1}]] - below_input below_gain
            set power_below [expr {10.0 ** ($below_input / 10.0)}]
            set power_above [expr {10.0 ** ($input / 10.0)}]
            set ratio_below [expr {10.0 ** (($below_gain - $small_signal) / 20.0)}]
            set ratio_above [expr {10.0 ** (($gain - $small_signal) / 20.0)}]
            set power [expr {$power_below + ($power_above - $power_below)
                             * ($ratio_below - $target) / ($ratio_below - $ratio_above)}]
            return [dict create p1db_dbm [expr {10.0 * log10($power)}] gain_db $small_signal]
        }
    }
    lassign [lindex $steps end] largest_path largest_input largest_gain
    error [format "%s: the gain is %.4f dB below its small-signal value at the largest step of\
                   %.4f dBm, short of %g dB" \
               $largest_path [expr {$small_signal - $largest_gain}] $largest_input $point_db]
}
