# ============================================================================
# p1db_post.tcl    compression point from the p1db bench's records
# ============================================================================
#
# tclsh benches/p1db_post.tcl, with SIGNOFF_DIR set as signoff sets it. The
# figures are printed only when all of them are computed, so a failed run
# prints none and exits with status 1. A refusal names its file, and its
# line wherever there is one.

source [file join [file dirname [file normalize [info script]]] compression.tcl]

spectrum::post p1db_post.tcl p1db_step $compression::step_count $compression::columns compression::figures
