# ============================================================================
# all.tcl    runs every tcltest suite and lists the known misses
# ============================================================================
#
# Each suite runs in its own tclsh so that one crash cannot hide the others.
# A test that carries the constraint knownMiss runs like any other, and its
# failure is printed as a listed miss instead of failing the run.

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set runner [file join $here run_suite.tcl]

set suites [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set suites {}
    foreach name $argv { lappend suites [file normalize $name] }
}
if {[llength $suites] == 0} {
    puts "all.tcl: no test suite found in $here"
    exit 1
}

set passed   0
set failed   0
set skipped  0
set misses   {}
set failures {}
set mended   {}

# ----------------------------------------------------------------------------
# Run each suite
# ----------------------------------------------------------------------------

foreach suite $suites {
    set name [file tail $suite]
    puts "---- $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $runner $suite 2>@1} output options]
    puts $output
    set total  ""
    set known  {}
    set broken {}
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
            set total [list $t $p $s $f]
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            lappend broken $test
        } elseif {[regexp {^run_suite: known miss (\S+)} $line -> test]} {
            lappend known $test
        }
    }
    if {$total eq ""} {
        lappend failures "$name: the suite ended without a tcltest summary"
        incr failed
        continue
    }
    lassign $total t p s f
    incr passed  $p
    incr skipped $s
    foreach test $known {
        if {$test ni $broken} { lappend mended "$name $test" }
    }
    foreach test $broken {
        if {$test in $known} {
            lappend misses "$name $test"
        } else {
            lappend failures "$name $test"
            incr failed
        }
    }
    if {$status && [llength $broken] == 0} {
        lappend failures "$name: tclsh exited with an error"
        incr failed
    }
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

puts ""
foreach miss $misses     { puts "listed miss:  $miss" }
foreach test $mended     { puts "known miss now passes:  $test" }
foreach failure $failures { puts "FAILED:  $failure" }
puts "listed misses: [llength $misses]"
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
