# ============================================================================
# guard_ring.test    tests of rules/guard_ring.py
# ============================================================================

package require tcltest
package require fileutil
namespace import ::tcltest::*

namespace eval guard_ring {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable checker [file join $root rules guard_ring.py]
    variable drawer  [file join $root tests cases guard_ring_layouts.py]
    variable work    [file join [fileutil::tempdir] guard_ring_[pid]_[clock clicks]]
    variable devices [dict create]
    file mkdir $work

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    # A missing program raises an error here, so a missing tool fails the test.
    proc run {args} {
        if {[catch {exec {*}$args 2>@1} output options] == 0} {
            return [list 0 $output]
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex $code 2] $output]
        }
        return -options $options $output
    }

    proc python {} {
        return $::env(PYTHON_EXE)
    }

    proc klayout_path {} {
        if {[info exists ::env(KLAYOUT_PATH)] && $::env(KLAYOUT_PATH) ne ""} {
            return $::env(KLAYOUT_PATH)
        }
        return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    }

    # One kit PCell per cell and parameter set, written once per run.
    proc device {cell {params ""}} {
        variable root
        variable work
        variable devices
        set key [string trim "$cell $params"]
        if {![dict exists $devices $key]} {
            set out [file join $work [string map {" " _ = _} $key].gds]
            set command [list env KLAYOUT_PATH=[klayout_path] klayout -zz \
                -r [file join $root layout pcell.py] -rd cell=$cell -rd out=$out]
            if {$params ne ""} {
                lappend command -rd params=$params
            }
            lassign [run {*}$command] code output
            if {$code != 0 || ![file exists $out]} {
                error "pcell.py did not write $cell: $output"
            }
            dict set devices $key $out
        }
        return [dict get $devices $key]
    }

    proc draw {case {cell npn13G2} {params ""}} {
        variable drawer
        variable work
        set out [file join $work $case.gds]
        lassign [run [python] $drawer [device $cell $params] $case $out] code output
        if {$code != 0} {
            error "guard_ring_layouts.py $case: $output"
        }
        return $out
    }

    proc check {args} {
        variable checker
        return [run [python] $checker {*}$args]
    }

    # Exit status, one "VERDICT reason" per device, and the last line.
    proc summary {result} {
        lassign $result code output
        set devices {}
        foreach line [split $output \n] {
            if {[regexp {^npn13G2 \([^)]*\) um  (PASS|FAIL)  (.*)$} $line -> verdict reason]} {
                lappend devices "$verdict $reason"
            }
        }
        return [list $code $devices [lindex [split $output \n] end]]
    }

    # Exit status and whether the message names the cause.
    proc refusal {result pattern} {
        lassign $result code output
        return [list $code [regexp -- $pattern $output]]
    }

    proc write_bytes {name bytes} {
        variable work
        set path [file join $work $name]
        set channel [open $path wb]
        puts -nonewline $channel $bytes
        close $channel
        return $path
    }

    proc truncated {name} {
        set channel [open [draw inside] rb]
        set bytes [read $channel]
        close $channel
        return [write_bytes $name [string range $bytes 0 [expr {[string length $bytes] / 2}]]]
    }
}

namespace eval guard_ring {
    variable near  "PASS ring at 2.000 um, limit 10.000 um"
    variable bare  "FAIL no closed ring of Activ, pSD and Metal1"
    variable fail  "GUARD RING FAIL"
    variable pass  "GUARD RING PASS"

    # ------------------------------------------------------------------------
    # Tools
    # ------------------------------------------------------------------------

    test guard_ring-0.1 {klayout and the klayout module of PYTHON_EXE are present} -body {
        list [expr {[auto_execok klayout] ne ""}] \
             [lindex [run [python] -c "import klayout.db"] 0]
    } -result {1 0}

    test guard_ring-0.2 {a python without the klayout module is an error} -body {
        set script "import runpy, sys\nsys.modules\['klayout'\] = None\nsys.argv = \['guard_ring.py', '[draw inside]'\]\nrunpy.run_path('$checker', run_name='__main__')"
        refusal [run [python] -c $script] {klayout module is missing}
    } -result {2 1}

    # ------------------------------------------------------------------------
    # Distance
    # ------------------------------------------------------------------------

    test guard_ring-1.1 {a ring 9.99 um away passes the default 10 um} -body {
        summary [check [draw inside]]
    } -result [list 0 {{PASS ring at 9.990 um, limit 10.000 um}} $pass]

    test guard_ring-1.2 {a ring at exactly 10 um passes} -body {
        summary [check [draw at_limit]]
    } -result [list 0 {{PASS ring at 10.000 um, limit 10.000 um}} $pass]

    test guard_ring-1.3 {a ring 10.01 um away fails} -body {
        summary [check [draw outside]]
    } -result [list 1 {{FAIL ring at 10.010 um, limit 10.000 um}} $fail]

    test guard_ring-1.4 {a ring 4.99 um away passes --distance 5} -body {
        summary [check [draw inside_5] --distance 5]
    } -result [list 0 {{PASS ring at 4.990 um, limit 5.000 um}} $pass]

    test guard_ring-1.5 {a ring 5.01 um away fails --distance 5} -body {
        summary [check [draw outside_5] --distance 5]
    } -result [list 1 {{FAIL ring at 5.010 um, limit 5.000 um}} $fail]

    foreach {number side} {6 left 7 bottom 8 right 9 top} {
        test guard_ring-1.$number "a ring near on three sides and 10.01 um off on the $side fails" -body {
            summary [check [draw far_$side]]
        } -result [list 1 {{FAIL ring at 10.010 um, limit 10.000 um}} $fail]
    }

    # ------------------------------------------------------------------------
    # Open rings
    # ------------------------------------------------------------------------

    foreach {number layer} {1 Activ 2 pSD 3 Metal1} {
        test guard_ring-2.$number "a ring with a gap in $layer fails" -body {
            summary [check [draw open_[string tolower $layer]]]
        } -result [list 1 [list "FAIL ring open in $layer"] $fail]
    }

    test guard_ring-2.4 {the PCell's own Activ and pSD ring without Metal1 fails} -body {
        summary [check [draw bare]]
    } -result [list 1 [list $bare] $fail]

    test guard_ring-2.5 {Metal1 leads across the PCell's own ring are no ring with a gap} -body {
        summary [check [draw bare_with_leads]]
    } -result [list 1 [list $bare] $fail]

    # ------------------------------------------------------------------------
    # Several devices
    # ------------------------------------------------------------------------

    test guard_ring-3.1 {ringed device placed first and a bare one last fails} -body {
        summary [check [draw ringed_first]]
    } -result [list 1 [list $near $bare] $fail]

    test guard_ring-3.2 {bare device placed first and a ringed one last fails} -body {
        summary [check [draw ringed_last]]
    } -result [list 1 [list $bare $near] $fail]

    test guard_ring-3.3 {two devices in one shared ring pass} -body {
        summary [check [draw shared]]
    } -result [list 0 [list $near $near] $pass]

    test guard_ring-3.4 {a shared ring that strays 15 um from both devices fails} -body {
        summary [check [draw shared_wide]]
    } -result [list 1 {{FAIL ring at 15.000 um, limit 10.000 um} {FAIL ring at 15.000 um, limit 10.000 um}} $fail]

    test guard_ring-3.5 {nested rings drawn outer first take the inner one} -body {
        summary [check [draw nested_outer_first]]
    } -result [list 0 {{PASS ring at 4.000 um, limit 10.000 um}} $pass]

    test guard_ring-3.6 {nested rings drawn inner first take the inner one} -body {
        summary [check [draw nested_inner_first]]
    } -result [list 0 {{PASS ring at 4.000 um, limit 10.000 um}} $pass]

    test guard_ring-3.7 {an open inner ring leaves the outer one at 12 um, which fails} -body {
        summary [check [draw nested_inner_open]]
    } -result [list 1 {{FAIL ring at 12.000 um, limit 10.000 um}} $fail]

    # ------------------------------------------------------------------------
    # Recognition
    # ------------------------------------------------------------------------

    test guard_ring-4.1 {a turned and mirrored device one level down is found} -body {
        summary [check [draw rotated]]
    } -result [list 0 {{PASS ring at 9.990 um, limit 10.000 um}} $pass]

    test guard_ring-4.2 {a device with four emitters is one device} -body {
        summary [check [draw inside npn13G2 Nx=4]]
    } -result [list 0 {{PASS ring at 9.990 um, limit 10.000 um}} $pass]

    test guard_ring-4.3 {Metal1 over the PCell's own Activ and pSD ring closes it} -body {
        summary [check [draw metal_on_kit_ring]]
    } -result [list 0 {{PASS ring at 0.200 um, limit 10.000 um}} $pass]

    test guard_ring-4.4 {a layout with only an npn13G2L is no npn13G2 and fails} -body {
        set result [check [draw inside npn13G2L]]
        list {*}[summary $result] [regexp {no npn13G2 in cell top} [lindex $result 1]]
    } -result [list 1 {} $fail 1]

    test guard_ring-4.5 {a ring with no device fails} -body {
        set result [check [draw no_device]]
        list {*}[summary $result] [regexp {no npn13G2 in cell top} [lindex $result 1]]
    } -result [list 1 {} $fail 1]

    # ------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------

    test guard_ring-5.1 {a missing GDS is an error} -body {
        refusal [check [file join $work missing.gds]] {no such file}
    } -result {2 1}

    test guard_ring-5.2 {bytes that are no GDS stream are an error} -body {
        refusal [check [write_bytes garbled.gds [string repeat "\x9f\x13garbled\xc4" 64]]] {not a GDS stream}
    } -result {2 1}

    test guard_ring-5.3 {a GDS header followed by garbage is an error} -body {
        refusal [check [write_bytes header.gds "\x00\x06\x00\x02\x02\x58not a stream record"]] unreadable
    } -result {2 1}

    test guard_ring-5.4 {a GDS cut off halfway is an error} -body {
        refusal [check [truncated truncated.gds]] unreadable
    } -result {2 1}

    test guard_ring-5.5 {an empty file is an error} -body {
        refusal [check [write_bytes empty.gds ""]] {not a GDS stream}
    } -result {2 1}

    test guard_ring-5.6 {a missing top cell is an error} -body {
        refusal [check [draw inside] --top nosuch] {no cell nosuch}
    } -result {2 1}

    test guard_ring-5.7 {two top cells without --top are an error} -body {
        refusal [check [draw two_tops]] {several top cells}
    } -result {2 1}

    test guard_ring-5.8 {two top cells with --top are checked} -body {
        summary [check [draw two_tops] --top top]
    } -result [list 0 [list $near] $pass]

    foreach {number value} {9 abc 10 -1 11 0 12 nan} {
        test guard_ring-5.$number "--distance $value is an error" -body {
            refusal [check [draw inside] --distance $value] {argument --distance}
        } -result {2 1}
    }

    test guard_ring-5.13 {no arguments are an error} -body {
        refusal [check] {arguments are required}
    } -result {2 1}

    test guard_ring-5.14 {an unknown option is an error} -body {
        refusal [check [draw inside] --spacing 5] {unrecognized arguments}
    } -result {2 1}
}

file delete -force $guard_ring::work
cleanupTests
