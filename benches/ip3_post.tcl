# ============================================================================
# ip3_post.tcl    third-order intercept from the ip3 bench's records
# ============================================================================
#
# tclsh benches/ip3_post.tcl, with SIGNOFF_DIR set as signoff sets it. The
# figures are printed only when all of them are computed and every slope is
# within its limits, so a failed run prints none and exits with status 1.
# A refusal names its file, and its line wherever there is one.

source [file join [file dirname [file normalize [info script]]] twotone.tcl]

proc fail {message} {
    puts stderr "ip3_post.tcl: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}

if {[catch {
    set records {}
    for {set level 1} {$level <= $twotone::level_count} {incr level} {
        lappend records [spectrum::read_record \
            [file join $env(SIGNOFF_DIR) ip3_level_$level.data] $twotone::columns]
    }
    twotone::figures $records
} figures]} {
    fail $figures
}

foreach {name value} $figures {
    puts [format "%-13s = %.8g" $name $value]
}
