# ============================================================================
# spiral_table.test    candidate spiral table against the ngspice model
# ============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval ::spiral_table_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable script  [file join $root models spiral_table.tcl]
    variable library [file join $root models inductors.lib]
}

# Row of the table for one geometry, as a dict of its columns.
proc ::spiral_table_test::row {w s d} {
    variable script
    set output [exec [info nameofexecutable] $script]
    foreach line [split $output \n] {
        if {[regexp {^(\S+), (\S+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line \
                -> rw rs rd n l q rp27 rp85] && $rw == $w && $rs == $s && $rd == $d} {
            return [dict create turns $n l $l q $q rp27 $rp27 rp85 $rp85]
        }
    }
    error "no row for $w, $s, $d in:\n$output"
}

# Impedance of inductor2 with one end grounded, from an ngspice AC run.
proc ::spiral_table_test::spice {w s d n temperature} {
    variable root
    variable library
    set dir [file join $root build tests spiral_table run-[pid]-$temperature]
    file delete -force $dir
    file mkdir $dir
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    file copy [file join $kit libs.tech ngspice .spiceinit] $dir
    set channel [open [file join $dir deck.cir] w]
    puts $channel "* spiral table test deck
.include $library
.temp $temperature
Idrive 0 hot dc 0 ac 1
Xspiral hot 0 0 inductor2 w=${w}u s=${s}u d=${d}u nr_r=$n
.control
ac lin 1 2.44G 2.44G
let zre = real(v(hot))
let zim = imag(v(hot))
print zre zim
.endc
.end"
    close $channel
    set here [pwd]
    cd $dir
    try {
        set output [exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.cir < /dev/null 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^zre\s*=\s*(\S+)} $output -> re] || ![regexp -line {^zim\s*=\s*(\S+)} $output -> im]} {
        error "no impedance in the ngspice output:\n$output"
    }
    return [list $re $im]
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test spiral_table-1.1 {Q and Rp of the chosen Ld match an ngspice AC run of the model} -body {
    set row [::spiral_table_test::row 12 2.1 220]
    set result {}
    foreach temperature {27 85} column {rp27 rp85} {
        lassign [::spiral_table_test::spice 12 2.1 220 4 $temperature] re im
        set rp [expr {($re*$re + $im*$im)/$re}]
        lappend result [expr {abs([dict get $row $column]/$rp - 1) < 0.01}]
        if {$temperature == 27} {
            lappend result [expr {abs([dict get $row q]/($im/$re) - 1) < 0.02}]
        }
    }
    set result
} -result {1 1 1}

test spiral_table-1.2 {the hot corner loses Rp against 27 C in every row} -body {
    set result {}
    foreach {w s d} {8 2.1 150 12 2.1 220 15 2.1 240} {
        set row [::spiral_table_test::row $w $s $d]
        lappend result [expr {[dict get $row rp85] < [dict get $row rp27]}]
    }
    set result
} -result {1 1 1}

cleanupTests
