# ============================================================================
# p1db_post.tcl    compression point from the p1db bench's records
# ============================================================================
#
# tclsh benches/p1db_post.tcl, with SIGNOFF_DIR set as signoff sets it. The
# figures are printed only when all of them are computed, so a failed run
# prints none and exits with status 1. A refusal names its file, and its
# line wherever there is one.

source [file join [file dirname [file normalize [info script]]] compression.tcl]

proc fail {message} {
    puts stderr "p1db_post.tcl: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}

if {[catch {
    set records {}
    for {set step 1} {$step <= $compression::step_count} {incr step} {
        lappend records [spectrum::read_record \
            [file join $env(SIGNOFF_DIR) p1db_step_$step.data] $compression::columns]
    }
    compression::figures $records
} figures]} {
    fail $figures
}

foreach {name value} $figures {
    puts [format "%-11s = %.8g" $name $value]
}
