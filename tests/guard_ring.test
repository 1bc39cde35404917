# ============================================================================
# guard_ring.test    tests of rules/guard_ring.py
# ============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval guard_ring {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable checker [file join $root rules guard_ring.py]
    variable drawer  [file join $root tests cases guard_ring_layouts.py]
    variable fault   [file join $root tests faults guard_ring_removed.patch]
    variable work    [file join $root build tests guard_ring]
    variable devices [dict create]
    variable builds  [dict create]
    file delete -force $work
    file mkdir [file join $work tmp]

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    source [file join $root tests check_run.tcl]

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
            # The kit's PCell library writes fixed names into TMPDIR.
            set command [list env KLAYOUT_PATH=[klayout_path] TMPDIR=[file join $work tmp] klayout -zz \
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

    # Exit status, one "kind VERDICT reason" per contact and ground line, and
    # the last line. The place of the ground label is left out.
    proc rings {result} {
        lassign $result code output
        set lines {}
        foreach line [split $output \n] {
            if {[regexp {^(contact|ground) +\([^)]*\) um  (PASS|FAIL)  (.*)$} $line -> kind verdict reason]} {
                if {$kind eq "ground"} {
                    regsub { at \([^)]*\) um$} $reason {} reason
                }
                lappend lines "$kind $verdict $reason"
            }
        }
        return [list $code $lines [lindex [split $output \n] end]]
    }

    # Every device line of a result with its verdict, and whether all agree.
    proc verdicts {result verdict} {
        lassign $result code output
        set count 0
        set agree 1
        foreach line [split $output \n] {
            if {[regexp {^npn13G2 \([^)]*\) um  (PASS|FAIL)  } $line -> found]} {
                incr count
                set agree [expr {$agree && $found eq $verdict}]
            }
        }
        return [expr {$count > 0 && $agree}]
    }

    # An LNA layout built by layout/build.sh in a copy of layout/ and design/,
    # with a patch applied when one is given. Both builds start at once and
    # run beside the short tests; lna waits for one and returns its GDS.
    proc start_lna {name patch} {
        variable root
        variable work
        variable builds
        set copy [file join $work $name]
        file mkdir $copy
        file copy [file join $root layout] [file join $root design] $copy
        if {$patch ne ""} {
            lassign [run patch -p1 -d $copy -i $patch] code output
            if {$code != 0} {
                dict set builds $name [list "" "patch: $output"]
                return
            }
        }
        set script {sh "$1/layout/build.sh" > "$1/build.out" 2>&1; echo $?}
        dict set builds $name [list [open |[list sh -c $script sh $copy] r] ""]
    }

    proc lna {name} {
        variable work
        variable builds
        lassign [dict get $builds $name] channel problem
        set copy [file join $work $name]
        if {$channel ne ""} {
            set status [string trim [read $channel]]
            close $channel
            if {$status ne "0"} {
                set channel [open [file join $copy build.out]]
                set log [lrange [split [string trim [read $channel]] \n] end-4 end]
                close $channel
                set problem "layout/build.sh exited with '$status': [join $log \n]"
            }
            dict set builds $name [list "" $problem]
        }
        set gds [file join $copy build lna lna.gds]
        if {$problem ne "" || ![file exists $gds]} {
            error "no LNA layout in $copy: $problem"
        }
        return $gds
    }

    # A case made from the clean LNA layout by guard_ring_layouts.py.
    proc derive {case} {
        variable drawer
        variable work
        set out [file join $work $case.gds]
        lassign [run [python] $drawer [lna clean] $case $out] code output
        if {$code != 0} {
            error "guard_ring_layouts.py $case: $output"
        }
        return $out
    }

    proc truncated {name} {
        set channel [open [draw inside] rb]
        set bytes [read $channel]
        close $channel
        return [write_bytes $name [string range $bytes 0 [expr {[string length $bytes] / 2}]]]
    }
}

namespace eval guard_ring {
    start_lna clean ""
    start_lna fault $fault

    variable near  "PASS ring at 2.000 um, limit 10.000 um"
    variable bare  "FAIL no closed ring of Activ, pSD and Metal1"
    variable fail  "GUARD RING FAIL"
    variable pass  "GUARD RING PASS"

    # A ring of 1.00 um with one row of 0.16 um contacts along its middle:
    # every point across it is within (1.00 - 0.16) / 2 of a contact.
    variable dense "contact PASS gap 0.840 um, limit 6.000 um"
    variable tied  "ground PASS tied to GND on Metal2"
    variable loose "ground FAIL no metal path to GND"
    variable none  "contact FAIL no contacts on the ring"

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

    # The PCell's ring is 0.50 um wide, so 0.50 - 0.16 across it.
    test guard_ring-4.6 {contacts along the PCell's own ring read 0.34 um} -body {
        rings [check [draw metal_on_kit_ring]]
    } -result [list 0 [list "contact PASS gap 0.340 um, limit 6.000 um" $tied] $pass]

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

    foreach {number value} {15 abc 16 -1 17 0 18 nan} {
        test guard_ring-5.$number "--gap $value is an error" -body {
            refusal [check [draw inside] --gap $value] {argument --gap}
        } -result {2 1}
    }

    test guard_ring-5.19 {the limits are printed with their defaults} -body {
        lassign [check [draw inside]] code output
        lindex [split $output \n] 0
    } -result "limits  ring within 10.000 um of each npn13G2, contact gap 6.000 um, tied to GND"

    test guard_ring-5.20 {the limits are printed as given} -body {
        lassign [check [draw inside] --distance 12.5 --gap 2] code output
        lindex [split $output \n] 0
    } -result "limits  ring within 12.500 um of each npn13G2, contact gap 2.000 um, tied to GND"

    # ------------------------------------------------------------------------
    # Contacts
    # ------------------------------------------------------------------------

    # Contacts sit on the middle of the ring, so a point in a gap of length g
    # along a straight side is at most g / 2 from a contact and the figure
    # read is g itself. Gaps below lie on the right side, whose middle line
    # runs at x = 2.45 + 2.00 + 0.50 = 4.95 um, and centre on the device's
    # middle height of (-2.43 + 2.88) / 2 = 0.225 um.

    test guard_ring-6.1 {a ring with contacts all along passes} -body {
        rings [check [draw inside]]
    } -result [list 0 [list $dense $tied] $pass]

    test guard_ring-6.2 {a ring without contacts fails} -body {
        rings [check [draw no_contacts]]
    } -result [list 1 [list $none $tied] $fail]

    test guard_ring-6.3 {a gap of 5.99 um passes the default 6 um} -body {
        rings [check [draw gap_inside]]
    } -result [list 0 [list "contact PASS gap 5.990 um, limit 6.000 um" $tied] $pass]

    test guard_ring-6.4 {a gap of exactly 6 um passes} -body {
        rings [check [draw gap_at_limit]]
    } -result [list 0 [list "contact PASS gap 6.000 um, limit 6.000 um" $tied] $pass]

    test guard_ring-6.5 {a gap of 6.01 um fails} -body {
        rings [check [draw gap_outside]]
    } -result [list 1 [list "contact FAIL gap 6.010 um, limit 6.000 um, widest at (4.950, 0.225) um" $tied] $fail]

    test guard_ring-6.6 {a gap of 2.99 um passes --gap 3} -body {
        rings [check [draw gap_inside_3] --gap 3]
    } -result [list 0 [list "contact PASS gap 2.990 um, limit 3.000 um" $tied] $pass]

    test guard_ring-6.7 {a gap of 3.01 um fails --gap 3} -body {
        rings [check [draw gap_outside_3] --gap 3]
    } -result [list 1 [list "contact FAIL gap 3.010 um, limit 3.000 um, widest at (4.950, 0.225) um" $tied] $fail]

    # A gap of g along the middle line, centred on the upper right corner,
    # leaves the outer corner g / 2 + 0.50 um from both contacts: the figure
    # is g + 1.00 um. The outer corner is at (4.95 + 0.50, 2.88 + 2.00 + 1.00)
    # um, and the last point left uncovered lies one unit inside it.

    test guard_ring-6.8 {a gap of 4.99 um around a corner reads 5.99 um and passes} -body {
        rings [check [draw gap_corner_inside]]
    } -result [list 0 [list "contact PASS gap 5.990 um, limit 6.000 um" $tied] $pass]

    test guard_ring-6.9 {a gap of 5.01 um around a corner reads 6.01 um and fails} -body {
        rings [check [draw gap_corner_outside]]
    } -result [list 1 [list "contact FAIL gap 6.010 um, limit 6.000 um, widest at (5.449, 5.879) um" $tied] $fail]

    test guard_ring-6.10 {gaps of 6.01 um on the left and 4 um on the right fail on the longer} -body {
        rings [check [draw long_gap_left]]
    } -result [list 1 [list "contact FAIL gap 6.010 um, limit 6.000 um, widest at (-4.950, 0.225) um" $tied] $fail]

    test guard_ring-6.11 {gaps of 4 um on the left and 6.01 um on the right fail on the longer} -body {
        rings [check [draw long_gap_right]]
    } -result [list 1 [list "contact FAIL gap 6.010 um, limit 6.000 um, widest at (4.950, 0.225) um" $tied] $fail]

    test guard_ring-6.12 {the first of two rings without contacts fails} -body {
        rings [check [draw no_contacts_first]]
    } -result [list 1 [list $none $tied $dense $tied] $fail]

    test guard_ring-6.13 {the last of two rings without contacts fails} -body {
        rings [check [draw no_contacts_last]]
    } -result [list 1 [list $dense $tied $none $tied] $fail]

    # ------------------------------------------------------------------------
    # Ground
    # ------------------------------------------------------------------------

    test guard_ring-7.1 {a ring without its Via1 to the GND rail fails} -body {
        rings [check [draw untied]]
    } -result [list 1 [list $dense $loose] $fail]

    test guard_ring-7.2 {the first of two rings not tied to GND fails} -body {
        rings [check [draw untied_first]]
    } -result [list 1 [list $dense $loose $dense $tied] $fail]

    test guard_ring-7.3 {the last of two rings not tied to GND fails} -body {
        rings [check [draw untied_last]]
    } -result [list 1 [list $dense $tied $dense $loose] $fail]

    test guard_ring-7.4 {a GND label on TopMetal2 over a full via stack passes} -body {
        rings [check [draw stack]]
    } -result [list 0 [list $dense "ground PASS tied to GND on TopMetal2"] $pass]

    foreach {number via} {5 Via2 6 Via3 7 Via4 8 TopVia1 9 TopVia2} {
        test guard_ring-7.$number "a via stack without its $via fails" -body {
            rings [check [draw stack_without_[string tolower $via]]]
        } -result [list 1 [list $dense $loose] $fail]
    }

    test guard_ring-7.10 {a TopVia1 over MIM does not join Metal5 to TopMetal1} -body {
        rings [check [draw stack_on_mim]]
    } -result [list 1 [list $dense $loose] $fail]

    test guard_ring-7.11 {top metals under an inductor marker are no wire} -body {
        rings [check [draw stack_under_ind]]
    } -result [list 1 [list $dense $loose] $fail]

    test guard_ring-7.12 {a Metal2 resistor marker across the rail breaks the path} -body {
        rings [check [draw rail_resistor]]
    } -result [list 1 [list $dense $loose] $fail]

    test guard_ring-7.13 {a layout without a GND label is an error} -body {
        refusal [check [draw no_label]] {no GND label on metal in cell top}
    } -result {2 1}

    test guard_ring-7.14 {a label of another name is no GND label} -body {
        refusal [check [draw other_label]] {no GND label on metal in cell top}
    } -result {2 1}

    test guard_ring-7.15 {a GND label in a cell below the top is an error} -body {
        refusal [check [draw label_in_subcell]] {no GND label on metal in cell top}
    } -result {2 1}

    test guard_ring-7.16 {a GND label on no metal is named and is an error} -body {
        set result [check [draw label_off_metal]]
        list {*}[refusal $result {no GND label on metal in cell top}] \
             [regexp {label   GND on Metal2 at \([^)]*\) um sits on no Metal2, ignored} [lindex $result 1]]
    } -result {2 1 1}

    # ------------------------------------------------------------------------
    # LNA layout
    # ------------------------------------------------------------------------

    # The LNA has two rings, the reference's first and that of Q1 and Q2
    # second, each 1.00 um wide with one row of contacts and tied to GND on
    # Metal3. In the ring of Q1 and Q2 the row lies 0.45 um from one edge,
    # so the figure read is 2 x 0.45 = 0.90 um. The reference ring reads
    # 0.66 um. The derived cases cut the larger ring, that of Q1 and Q2.
    set reference [list "contact PASS gap 0.660 um, limit 6.000 um" "ground PASS tied to GND on Metal3"]
    test guard_ring-8.1 {the LNA layout passes} -body {
        set result [check [lna clean] --top lna]
        list {*}[rings $result] [verdicts $result PASS]
    } -result [list 0 [concat $reference [list "contact PASS gap 0.900 um, limit 6.000 um" \
                                               "ground PASS tied to GND on Metal3"]] $pass 1]

    test guard_ring-8.2 {the LNA layout without the core ring's contacts fails} -body {
        set result [check [derive lna_no_contacts] --top lna]
        list {*}[rings $result] [verdicts $result PASS]
    } -result [list 1 [concat $reference [list $none "ground PASS tied to GND on Metal3"]] $fail 1]

    test guard_ring-8.3 {the LNA layout without the core ring's Via1 to GND fails} -body {
        set result [check [derive lna_no_ties] --top lna]
        list {*}[rings $result] [verdicts $result PASS]
    } -result [list 1 [concat $reference [list "contact PASS gap 0.900 um, limit 6.000 um" $loose]] $fail 1]

    test guard_ring-8.4 {the LNA layout without its GND label is an error} -body {
        refusal [check [derive lna_no_label] --top lna] {no GND label on metal in cell lna}
    } -result {2 1}

    test guard_ring-8.5 {the fault guard_ring_removed is caught} -body {
        set result [check [lna fault] --top lna]
        lassign [summary $result] code devices last
        list $code [lsort -unique $devices] $last
    } -result [list 1 [list $bare] $fail]
}

# Builds that no test waited for are ended before the folder goes.
foreach name [dict keys $guard_ring::builds] {
    catch {guard_ring::lna $name}
}
file delete -force $guard_ring::work
cleanupTests
