# ============================================================================
# wide_space.test    tests of rules/wide_space.py
# ============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval wide_space {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable checker [file join $root rules wide_space.py]
    variable drawer  [file join $root tests cases wide_space_layouts.py]
    variable work    [file join $root build tests wide_space]
    file delete -force $work
    file mkdir $work

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    source [file join $root tests check_run.tcl]

    proc kit_rules {} {
        return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python \
                    sg13g2_pycell_lib sg13g2_tech_mod.json]
    }

    proc draw {case} {
        variable drawer
        variable work
        set out [file join $work $case.gds]
        if {![file exists $out]} {
            lassign [run [python] $drawer $case $out] code output
            if {$code != 0} {
                error "wide_space_layouts.py $case: $output"
            }
        }
        return $out
    }

    proc check {args} {
        variable checker
        return [run [python] $checker {*}$args]
    }

    # Exit status, "RULE SPACE" for each space found, and the last line.
    proc summary {result} {
        lassign $result code output
        set found {}
        foreach line [split $output \n] {
            if {[regexp {^space  (\S+) +([0-9.]+) um at } $line -> rule space]} {
                lappend found "$rule $space"
            }
        }
        return [list $code $found [lindex [split $output \n] end]]
    }

    # Places of the spaces found, as {x y} in um.
    proc places {result} {
        set found {}
        foreach line [split [lindex $result 1] \n] {
            if {[regexp {^space  \S+ +[0-9.]+ um at \(([-0-9.]+), ([-0-9.]+)\) um$} $line -> x y]} {
                lappend found [list $x $y]
            }
        }
        return $found
    }

    proc near {place x y} {
        lassign $place px py
        return [expr {abs($px - $x) < 0.001 && abs($py - $y) < 0.001}]
    }

    # A copy of the kit's technology file with one change made by a Tcl map.
    proc rules_with {name map} {
        set channel [open [kit_rules] rb]
        set text [read $channel]
        close $channel
        set changed [string map $map $text]
        if {$changed eq $text} {
            error "rules_with $name: the map changed nothing"
        }
        return [write_bytes $name $changed]
    }

    # The kit's deck on one case: the M2.e edge pairs it reports, as the
    # centres of their boxes.
    proc kit_m2e {case} {
        variable work
        set gds [draw $case]
        set folder [file join $work kit_$case]
        file delete -force $folder
        set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
        lassign [run [python] $deck --path=$gds --topcell=wide --table=metaln \
                     --run_dir=$folder --no_density] code output
        set reports [glob -nocomplain -directory $folder *.lyrdb]
        if {[llength $reports] != 1} {
            error "run_drc.py on $case left [llength $reports] reports, status $code: [string range $output end-300 end]"
        }
        set channel [open [lindex $reports 0]]
        set text [read $channel]
        close $channel
        set centres {}
        foreach item [regexp -all -inline {<item>.*?</item>} $text] {
            if {![string match "*<category>'M2.e'</category>*" $item]} {
                continue
            }
            if {![regexp {edge-pair: \(([-0-9.]+),([-0-9.]+);([-0-9.]+),([-0-9.]+)\)/\(([-0-9.]+),([-0-9.]+);([-0-9.]+),([-0-9.]+)\)} \
                      $item -> x1 y1 x2 y2 x3 y3 x4 y4]} {
                error "run_drc.py on $case: an M2.e item without an edge pair"
            }
            set xs [list $x1 $x2 $x3 $x4]
            set ys [list $y1 $y2 $y3 $y4]
            lappend centres [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
                                  [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
        }
        return $centres
    }
}

namespace eval wide_space {
    variable fail "WIDE SPACE FAIL"
    variable pass "WIDE SPACE PASS"

    # ------------------------------------------------------------------------
    # Tools
    # ------------------------------------------------------------------------

    test wide_space-0.1 {klayout module of PYTHON_EXE and the kit's rules are present} -body {
        list [lindex [run [python] -c "import klayout.db"] 0] [file isfile [kit_rules]]
    } -result {0 1}

    # ------------------------------------------------------------------------
    # M2.e
    # ------------------------------------------------------------------------

    test wide_space-1.1 {two wide Metal2 lines 0.235 um apart fail M2.e} -body {
        summary [check [draw m2_wide_0p235]]
    } -result [list 1 {{M2.e 0.235}} $fail]

    test wide_space-1.2 {two wide Metal2 lines 0.240 um apart pass} -body {
        summary [check [draw m2_wide_0p240]]
    } -result [list 0 {} $pass]

    # Lines from y = 0 to 1.5 and from 1.735 to 3.235, 10 um long: the gap's
    # middle is at (5, 1.6175).
    test wide_space-1.3 {the place given is the middle of the gap} -body {
        set found [places [check [draw m2_wide_0p235]]]
        list [llength $found] [near [lindex $found 0] 5.0 1.6175]
    } -result {1 1}

    test wide_space-1.4 {a narrow line 0.235 um from a wide one fails} -body {
        summary [check [draw m2_narrow_0p235]]
    } -result [list 1 {{M2.e 0.235}} $fail]

    test wide_space-1.5 {lines of 0.390 um, not wider than the limit, pass at 0.235 um} -body {
        summary [check [draw m2_limit_0p235]]
    } -result [list 0 {} $pass]

    test wide_space-1.6 {lines of 0.395 um fail at 0.235 um} -body {
        summary [check [draw m2_past_0p235]]
    } -result [list 1 {{M2.e 0.235}} $fail]

    test wide_space-1.7 {a parallel run of 1.000 um passes} -body {
        summary [check [draw m2_run_1p000]]
    } -result [list 0 {} $pass]

    test wide_space-1.8 {a parallel run of 1.005 um fails} -body {
        summary [check [draw m2_run_1p005]]
    } -result [list 1 {{M2.e 0.235}} $fail]

    test wide_space-1.9 {two pairs are both listed, the lower one first} -body {
        set result [check [draw m2_two_pairs]]
        list {*}[summary $result] [near [lindex [places $result] 1] 5.0 21.615]
    } -result [list 1 {{M2.e 0.235} {M2.e 0.230}} $fail 1]

    # ------------------------------------------------------------------------
    # Other metals
    # ------------------------------------------------------------------------

    test wide_space-2.1 {Metal1 lines of 0.31 um fail M1.e at 0.215 um} -body {
        summary [check [draw m1_wide_0p215]]
    } -result [list 1 {{M1.e 0.215}} $fail]

    test wide_space-2.2 {Metal1 lines of 0.31 um pass at 0.220 um} -body {
        summary [check [draw m1_wide_0p220]]
    } -result [list 0 {} $pass]

    test wide_space-2.3 {Metal1 lines of 0.30 um pass at 0.215 um} -body {
        summary [check [draw m1_limit_0p215]]
    } -result [list 0 {} $pass]

    test wide_space-2.4 {Metal5 lines of 10.005 um fail M5.f at 0.595 um} -body {
        summary [check [draw m5_wide_0p595]]
    } -result [list 1 {{M5.f 0.595}} $fail]

    test wide_space-2.5 {Metal5 lines of 10.005 um pass at 0.600 um} -body {
        summary [check [draw m5_wide_0p600]]
    } -result [list 0 {} $pass]

    test wide_space-2.6 {Metal5 lines over a run of 10.000 um pass at 0.595 um} -body {
        summary [check [draw m5_run_10p000]]
    } -result [list 0 {} $pass]

    test wide_space-2.7 {a notch of 0.235 um in one Metal3 polygon fails M3.e} -body {
        summary [check [draw m3_notch]]
    } -result [list 1 {{M3.e 0.235}} $fail]

    # ------------------------------------------------------------------------
    # The kit's deck
    # ------------------------------------------------------------------------

    test wide_space-3.1 {the kit's deck and the check give one M2.e at one place beside a narrow line} -body {
        set kit [kit_m2e m2_narrow_0p235]
        set own [places [check [draw m2_narrow_0p235]]]
        list [llength $kit] [llength $own] [near [lindex $own 0] {*}[lindex $kit 0]]
    } -result {1 1 1}

    # This is why the check exists. A kit that reports the pair makes the
    # test fail, and the check may then go.
    test wide_space-3.2 {the kit's deck reports no M2.e between two wide lines} -body {
        kit_m2e m2_wide_0p235
    } -result {}

    # ------------------------------------------------------------------------
    # Inputs that cannot be judged
    # ------------------------------------------------------------------------

    test wide_space-4.1 {a missing layout is an error} -body {
        refusal [check [file join $work missing.gds]] {no such file}
    } -result {2 1}

    test wide_space-4.2 {bytes that are no GDS stream are an error} -body {
        refusal [check [write_bytes garbled.gds [string repeat "\x9f\x13garbled\xc4" 64]]] {not a GDS stream}
    } -result {2 1}

    test wide_space-4.3 {a cut GDS stream is an error} -body {
        set channel [open [draw m2_wide_0p240] rb]
        set bytes [read $channel]
        close $channel
        set cut [write_bytes cut.gds [string range $bytes 0 [expr {[string length $bytes] / 2}]]]
        refusal [check $cut] {unreadable}
    } -result {2 1}

    test wide_space-4.4 {a missing top cell is an error} -body {
        refusal [check [draw m2_wide_0p240] --top nocell] {no cell nocell}
    } -result {2 1}

    test wide_space-4.5 {an empty top cell is an error} -body {
        refusal [check [draw empty]] {cell wide is empty}
    } -result {2 1}

    test wide_space-4.6 {two top cells without --top are an error} -body {
        refusal [check [draw two_tops]] {several top cells}
    } -result {2 1}

    test wide_space-4.7 {a missing rules file is an error} -body {
        refusal [check [draw m2_wide_0p240] --rules [file join $work nokit.json]] {no such file}
    } -result {2 1}

    test wide_space-4.8 {a rules file that is no JSON is an error} -body {
        refusal [check [draw m2_wide_0p240] --rules [write_bytes garbled.json "\{\"drc_rules\": \{"]] {not JSON}
    } -result {2 1}

    test wide_space-4.9 {a rules file without drc_rules is an error} -body {
        refusal [check [draw m2_wide_0p240] --rules [write_bytes bare.json "\{\"techParams\": \{\}\}"]] \
            {no drc_rules table}
    } -result {2 1}

    test wide_space-4.10 {a rules file without the run of Mn.e is an error} -body {
        set rules [rules_with no_run.json {"Mn_e_cr" "Mn_e_crossing"}]
        refusal [check [draw m2_wide_0p240] --rules $rules] {no value Mn_e_cr for M2.e}
    } -result {2 1}

    test wide_space-4.11 {a space given as text is an error} -body {
        set rules [rules_with text.json {"\"Mn_e\": 0.24" "\"Mn_e\": \"0.24\""}]
        refusal [check [draw m2_wide_0p240] --rules $rules] {Mn_e of M2.e is not a positive length}
    } -result {2 1}

    test wide_space-4.12 {a width of zero is an error} -body {
        set rules [rules_with zero.json {"\"M1_e_w\": 0.3" "\"M1_e_w\": 0"}]
        refusal [check [draw m2_wide_0p240] --rules $rules] {M1_e_w of M1.e is not a positive length}
    } -result {2 1}

    test wide_space-4.13 {the checker without the klayout module is an error} -body {
        set script "import runpy, sys\nsys.modules\['klayout'\] = None\nsys.argv = \['wide_space.py', '[draw m2_wide_0p240]'\]\nrunpy.run_path('$checker', run_name='__main__')"
        refusal [run [python] -c $script] {klayout module is missing}
    } -result {2 1}
}

file delete -force $wide_space::work
cleanupTests
