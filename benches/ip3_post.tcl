# ============================================================================
# ip3_post.tcl    third-order intercept from the ip3 bench's records
# ============================================================================
#
# tclsh benches/ip3_post.tcl, with SIGNOFF_DIR set as signoff sets it. The
# figures are printed only when all of them are computed and every slope is
# within its limits, so a failed run prints none and exits with status 1.
# A refusal names its file, and its line wherever there is one.

source [file join [file dirname [file normalize [info script]]] twotone.tcl]

spectrum::post ip3_post.tcl ip3_level $twotone::level_count $twotone::columns twotone::figures
