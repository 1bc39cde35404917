# ============================================================================
# run_suite.tcl    one tcltest suite with its known misses enabled
# ============================================================================

set suite [lindex $argv 0]
set argv  {}
package require tcltest

# Known misses run, and their names are printed so that all.tcl can list them.
tcltest::testConstraint knownMiss 1
rename ::tcltest::test ::tcltest::TestWithoutMissList
proc ::tcltest::test {name args} {
    set at [lsearch -exact $args -constraints]
    if {$at >= 0 && "knownMiss" in [lindex $args [expr {$at + 1}]]} {
        puts "run_suite: known miss $name"
    }
    uplevel 1 [list ::tcltest::TestWithoutMissList $name {*}$args]
}

set ::tcltest::testsDirectory [file dirname $suite]
cd [file dirname [file dirname $suite]]
source $suite
