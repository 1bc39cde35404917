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
    set listed {}
    set missed {}
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
            set total [list $t $p $s $f]
        } elseif {[regexp {^run_suite: known miss failed (.+)$} $line -> test]} {
            lappend missed [lindex $test 0]
        } elseif {[regexp {^run_suite: known miss (.+)$} $line -> test]} {
            lappend listed [lindex $test 0]
        }
    }
    if {$total eq ""} {
        lappend failures "$name: the suite ended without a tcltest summary"
        incr failed
        continue
    }

    # Failures are the summary's count less the known misses that failed.
    lassign $total t p s f
    incr passed  $p
    incr skipped $s
    foreach test $missed { lappend misses "$name $test" }
    foreach test $listed {
        if {$test ni $missed} { lappend mended "$name $test" }
    }
    set real [expr {$f - [llength $missed]}]
    if {$real > 0} {
        lappend failures "$name: $real failed test(s) that are not listed misses"
        incr failed $real
    }
    if {$status} {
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
