# ============================================================================
# sp_post.tcl    figures of the LNA sp bench from its sweeps
# ============================================================================
#
# tclsh benches/sp_post.tcl, with SIGNOFF_DIR and SIGNOFF_TEMP set as
# signoff sets them. The figures are printed only when all of them are
# computed, so a failed run prints none and exits with status 1. A refusal
# of a sweep names its file, and its line wherever there is one.
#
# zin_re and zin_im are the input impedance at the board side of Lb, where
# port 1 of the bench sits, so they include Lb, the RFIN lead and the block.
# nf_db is referred to a 290 K source.

source [file join [file dirname [file normalize [info script]]] sparam.tcl]

proc fail {message} {
    puts stderr "sp_post.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Run folder and temperature
# ----------------------------------------------------------------------------

foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![regexp $sparam::number $env(SIGNOFF_TEMP)]} {
    fail "SIGNOFF_TEMP '$env(SIGNOFF_TEMP)' is not a temperature in C"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {
    set range [sparam::read_sweep [file join $env(SIGNOFF_DIR) sp_range.data]]
    set band  [sparam::read_sweep [file join $env(SIGNOFF_DIR) sp_band.data]]
    sparam::figures $range $band $env(SIGNOFF_TEMP)
} figures]} {
    fail $figures
}

foreach {name value} $figures {
    puts [format "%-10s = %.8g" $name $value]
}
