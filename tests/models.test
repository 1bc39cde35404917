# ============================================================================
# models.test    source of the kit's NaN note in ngspice runs
# ============================================================================
#
# Every LNA run prints "The temperature limiting function received NaN".
# ngspice prints it from its log limiter of a self-heating temperature,
# which the VBIC model calls on the thermal node of npn13G2. The cases
# below hold the finding on tests/cases/nan_mirror.sp and its variants.
# The NaN comes from a failed first Newton attempt, on a PSP diode fed by
# an ideal current or on a forward-biased npn13G2 away from 27 C, and the
# limiter of npn13G2 reports it. No project model takes part. The cases pass while the kit and ngspice behave as found, and
# tests/benches.test holds the same on the schematic of the LNA.

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::models_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable case [file join $root tests cases nan_mirror.sp]
    variable note "The temperature limiting function received NaN"
    variable gmin "Starting dynamic gmin stepping"
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

proc ::models_test::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "no kit at $kit"
    }
    return $kit
}

proc ::models_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Applies each {pattern replacement} edit to the case deck, which must
# match, runs it in build/tests/models/NAME beside the kit's .spiceinit and
# returns the output of ngspice, stderr included. A failed run or an edit
# that matches nothing is an error of the test.
proc ::models_test::run {name args} {
    variable root
    variable case
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set deck [read_text $case]
    foreach {pattern replacement} $args {
        if {![regsub -line $pattern $deck $replacement deck]} {
            error "edit '$pattern' matches nothing in the case deck"
        }
    }
    set folder [file join $root build tests models $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [kit] libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    try {
        set failed [catch {
            exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 timeout 300 ngspice -b deck.sp < /dev/null 2>@1
        } output]
    } finally {
        cd $here
    }
    if {$failed || [regexp -line {^.*(?:Error|error:|aborted).*$} $output line]} {
        error "ngspice failed in $folder: [expr {$failed ? $output : $line}]"
    }
    if {![regexp -line {^vgate = (\S+)$} $output -> vgate] || ![string is double -strict $vgate]} {
        error "ngspice printed no vgate in $folder"
    }
    return $output
}

# Whether the output holds the note and gmin stepping, and the gate voltage.
proc ::models_test::seen {output} {
    variable note
    variable gmin
    regexp -line {^vgate = (\S+)$} $output -> vgate
    list [expr {[string first $note $output] >= 0}] [expr {[string first $gmin $output] >= 0}] $vgate
}

# ----------------------------------------------------------------------------
# 1  The case deck and its variants
# ----------------------------------------------------------------------------

# The note comes before gmin stepping starts, in the first Newton attempt,
# and the operating point that gmin stepping reaches puts the gate 0.70 V
# below the supply.
test models-1.1 {the case deck prints the note in the first Newton attempt} -body {
    namespace eval ::models_test {
        set output [run plain]
        lassign [seen $output] noted stepped vgate
        list $noted $stepped [expr {[string first $note $output] < [string first $gmin $output]}] \
             [format %.3f $vgate]
    }
} -result {1 1 1 0.502}

# selft=0 takes rth to 0, so that the npn has no thermal node and no limiter.
# The first Newton attempt still fails, and nothing prints the note.
test models-1.2 {without self-heating in npn13G2 the attempt fails unnoted} -body {
    namespace eval ::models_test {
        lrange [seen [run no_self_heating {^(xq .*)$} {\1 selft=0}]] 0 1
    }
} -result {0 1}

test models-1.3 {without the npn the PSP diode alone fails its first attempt} -body {
    namespace eval ::models_test {
        lrange [seen [run no_npn {^xq .*$} {}]] 0 1
    }
} -result {0 1}

# ngspice limits the gate step of its own level 1 MOSFET. The PSP model is
# compiled to OSDI from Verilog-A that calls no $limit (models-2.2).
test models-1.4 {with a level 1 PMOS in place of PSP the first attempt converges} -body {
    namespace eval ::models_test {
        set level1 "mp      pgate  pgate  vcc  vcc  plevel1  w=4u l=1u\n"
        append level1 ".model plevel1 pmos level=1 vto=-0.4 kp=60u"
        lrange [seen [run level1_pmos {^xmp .*$} $level1]] 0 1
    }
} -result {0 0}

# A starting guess of 0.5 V on the gate avoids the failure, and the
# operating point is the one that gmin stepping reached, within 50 uV.
test models-1.5 {a starting guess on the gate removes the note and keeps the point} -body {
    namespace eval ::models_test {
        set plain [lindex [seen [run plain_reference]] 2]
        lassign [seen [run nodeset {^(\.control)$} ".nodeset v(pgate)=0.5\n\\1"]] noted stepped vgate
        list $noted $stepped [expr {abs($vgate - $plain) < 50e-6}]
    }
} -result {0 0 1}

# With the diode's gate forced by a source, the mirror cannot fail. An
# npn13G2 forward-biased from that node alone then prints the note at 85 C,
# where ngspice's first attempt fails on the npn itself, and not at 27 C.
test models-1.7 {a forward-biased npn13G2 alone prints the note at 85 C and not at 27 C} -body {
    namespace eval ::models_test {
        set edits {
            {^isink .*$}  {vforce pgate 0 dc 0.75}
            {^xq .*$}     {xq vcc pgate 0 0 npn13G2 Nx=1}
        }
        list [lrange [seen [run hot_npn {*}$edits {^\.temp 27$} {.temp 85}]] 0 1] \
             [lrange [seen [run room_npn {*}$edits]] 0 1] \
             [lrange [seen [run hot_npn_no_self_heating {*}$edits {^\.temp 27$} {.temp 85} \
                 {^(xq .*)$} {\1 selft=0}]] 0 0]
    }
} -result {{1 1} {0 0} 0}

test models-1.6 {an edit that misses the case deck is an error} -body {
    namespace eval ::models_test {
        list [catch {run missed_edit {^xnone .*$} {}} message] [string match "edit *matches nothing*" $message]
    }
} -result {1 1}

# ----------------------------------------------------------------------------
# 2  Kit lines behind the finding
# ----------------------------------------------------------------------------

# sg13g2_hbt_mod.lib gives npn13G2 selft=1 and rth = selft times
# 3.26 kohm (4/Nx)^0.9, a VBIC level 9 card with a thermal node t.
test models-2.1 {npn13G2 is a VBIC card with self-heating on by default} -body {
    namespace eval ::models_test {
        set text [read_text [file join [kit] libs.tech ngspice models sg13g2_hbt_mod.lib]]
        if {![regexp {(?s)\n\.subckt npn13G2 c b e bn\s*\n(.*?)\n\.ends npn13G2\n} $text -> body]} {
            error "no npn13G2 subcircuit in sg13g2_hbt_mod.lib"
        }
        list [regexp -line {^\+selft=1$} $body] \
             [regexp -line {^\+ level = 9$} $body] \
             [regexp -line {^\+ rth = '1\*selft\*3\.26E\+03\*\(4/Nx\)\*\*0\.9'$} $body] \
             [regexp -line {^Qnpn13G2 c b e s1 t } $body]
    }
} -result {1 1 1 1}

test models-2.2 {the kit's PSP source calls no limiting function} -body {
    namespace eval ::models_test {
        set folder [file join [kit] libs.tech verilog-a psp103]
        set files [glob -directory $folder *.va *.include]
        set found {}
        foreach file $files {
            if {[regexp {\$limit} [read_text $file]]} {
                lappend found [file tail $file]
            }
        }
        list [expr {[llength $files] > 5}] $found
    }
} -result {1 {}}

cleanupTests
