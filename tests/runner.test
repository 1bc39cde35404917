# ============================================================================
# runner.test    the suite runner and its list of known misses
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc run_all {args} {
    global root cases
    set suites [lmap name $args {file join $cases $name}]
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] {*}$suites 2>@1} output]
    # exec adds its own line when the run exits non-zero
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status [lindex [split [string trim $output] \n] end] $output]
}

test runner-1.1 {a passing suite passes} -body {
    lrange [run_all runner_pass.suite] 0 1
} -result {0 {tests: 1 passed, 0 failed, 0 skipped}}

test runner-1.2 {a failing test fails the run} -body {
    lrange [run_all runner_fail.suite] 0 1
} -result {1 {tests: 0 passed, 1 failed, 0 skipped}}

test runner-1.3 {a failing known miss is listed and does not fail the run} -body {
    lassign [run_all runner_miss.suite] status last output
    list $status $last [regexp {listed miss:  runner_miss.suite miss-1} $output]
} -result {0 {tests: 1 passed, 0 failed, 0 skipped} 1}

test runner-1.4 {a known miss that passes is named} -body {
    regexp {known miss now passes:  runner_miss.suite miss-2} [lindex [run_all runner_miss.suite] 2]
} -result 1

test runner-1.5 {a suite that stops before its summary fails the run} -body {
    lassign [run_all runner_crash.suite] status last output
    list $status [regexp {ended without a tcltest summary} $output]
} -result {1 1}

test runner-1.6 {a failure in the second suite fails the run, in both orders} -body {
    list [lindex [run_all runner_pass.suite runner_fail.suite] 0] \
         [lindex [run_all runner_fail.suite runner_pass.suite] 0]
} -result {1 1}

test runner-1.7 {a missing suite fails the run} -body {
    lindex [run_all runner_absent.suite] 0
} -result 1

test runner-1.8 {a failing test whose name holds a space fails the run} -body {
    lrange [run_all runner_space.suite] 0 1
} -result {1 {tests: 0 passed, 1 failed, 0 skipped}}

test runner-1.9 {a real failure that shares its name with a listed miss fails the run} -body {
    lassign [run_all runner_shared_name.suite] status last output
    list $status $last [regexp {listed miss:  runner_shared_name.suite shared-1} $output]
} -result {1 {tests: 0 passed, 1 failed, 0 skipped} 1}

test runner-1.10 {an error after cleanupTests fails the run despite a listed miss} -body {
    lassign [run_all runner_late_error.suite] status last output
    list $status [regexp {runner_late_error.suite: tclsh exited with an error} $output]
} -result {1 1}

test runner-1.11 {a clean suite with a space in a test name passes} -body {
    lrange [run_all runner_clean.suite] 0 1
} -result {0 {tests: 2 passed, 0 failed, 0 skipped}}

cleanupTests
