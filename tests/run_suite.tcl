# ============================================================================
# run_suite.tcl    one tcltest suite with its known misses enabled
# ============================================================================

set suite [lindex $argv 0]
set argv  {}
package require tcltest

# Known misses run like any other test. Each one that fails is printed as a
# Tcl list element, so that all.tcl reads names with spaces whole and can
# tell it from a test of the same name without the constraint.
tcltest::testConstraint knownMiss 1
rename ::tcltest::test ::tcltest::TestWithoutMissList
proc ::tcltest::test {name args} {
    set at   [lsearch -exact $args -constraints]
    set miss [expr {$at >= 0 && "knownMiss" in [lindex $args [expr {$at + 1}]]}]
    if {$miss} {
        puts "run_suite: known miss [list $name]"
    }
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::TestWithoutMissList $name {*}$args]
    if {$miss && $::tcltest::numTests(Failed) > $before} {
        puts "run_suite: known miss failed [list $name]"
    }
}

set ::tcltest::testsDirectory [file dirname $suite]
cd [file dirname [file dirname $suite]]
source $suite
