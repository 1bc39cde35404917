# ============================================================================
# freeze.tcl    writes the frozen comparison case of SASHA
# ============================================================================
#
#   tclsh tests/cases/compare_frozen/freeze.tcl SPEC SIZES KIND NETLIST
#
# Sizes the LNA of SPEC once to get its typical records and the figures of
# its bias and stage runs, runs the comparison's benches on NETLIST, the
# schematic or extracted netlist of the design in SIZES as KIND says, and
# writes them beside this script. The case is written once and never
# follows the design. known.tcl is kept by hand from the table of the
# written case.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root sasha main.tcl]

if {[llength $argv] != 4 || [lindex $argv 2] ni {schematic extracted}} {
    puts stderr "usage: tclsh freeze.tcl SPEC SIZES schematic|extracted NETLIST"
    exit 2
}
lassign $argv spec_file sizes_file kind netlist
set spec   [::sasha::spec::read $spec_file]
set build  [file join $root build freeze]
set banner "Written by tests/cases/compare_frozen/freeze.tcl"

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Spec, sizes and the runs of the sizing
# ----------------------------------------------------------------------------

file delete -force $build
set sizing [::sasha::size::sizes $spec $build]
set record [dict get $sizing records typical q1]
foreach {source target} [list $spec_file lna.spec $sizes_file sizes.tcl] {
    write [file join $here $target] "# $banner, a frozen copy of $source\n[read_text $source]"
}
foreach {run file} {op ngspice.out ac ngspice.out ac gain.txt} {
    set source [file join [dict get $record [expr {$run eq "op" ? "op_folder" : "ac_folder"}]] $file]
    write [file join $here typical $run $file] \
        "* $banner from [file tail $spec_file], the $run run of Q1 at the typical corner\n[read_text $source]"
}
set bias [dict get $sizing bias typical]
set lines [list "# $banner from [file tail $spec_file]" "netlist = $kind" \
    "bias.ic = [dict get $bias ic]" "bias.supply = [dict get $bias supply]"]
foreach {name value} [dict get $sizing stage] {
    lappend lines "stage.$name = $value"
}
write [file join $here runs.txt] "[join $lines \n]\n"

# ----------------------------------------------------------------------------
# Simulated figures of the schematic netlist
# ----------------------------------------------------------------------------

set config [::sasha::compare::config [file join $root signoff lna.toml]]
set result [::sasha::compare::simulate $spec [file normalize $netlist] $config [file join $build compare]]
if {[dict size [dict get $result failed]] > 0} {
    puts stderr "freeze: runs failed: [dict get $result failed]"
    exit 1
}
set lines [list "# $banner from the $kind netlist [file tail $netlist] at the typical corner"]
dict for {name value} [dict get $result simulated] {
    lappend lines "$name = [join [lmap part $value {format %.10g $part}] { }]"
}
write [file join $here simulated.txt] "[join $lines \n]\n"
puts "freeze: wrote the frozen case to $here"
