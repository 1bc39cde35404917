# ============================================================================
# sasha_compare.test    predicted figures of SASHA against the simulated ones
# ============================================================================

package require tcltest 2.5

namespace eval ::sasha::compare::test {
namespace import ::tcltest::*

variable root    [file dirname [file dirname [file normalize [info script]]]]
variable cases   [file join $root tests cases compare]
variable stored  [file join $root tests cases characterise]
variable scratch [file join $root build tests sasha_compare]
source [file join $root sasha main.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc verdict_of {class predicted simulated} {
    ::sasha::compare::verdict $class [::sasha::compare::measure $class $predicted $simulated]
}

# The verdict of a ratio r in both orders, which must agree.
proc both_orders {class first second} {
    set one [verdict_of $class $first $second]
    set two [verdict_of $class $second $first]
    if {$one ne $two} {
        return "$one against $two"
    }
    return $one
}

proc row_of {judged name} {
    foreach row [dict get $judged rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# Runs a script with what it prints kept in output, and returns its result.
variable output ""
proc quiet {script} {
    variable output
    set output ""
    rename ::puts ::sasha::compare::test::real_puts
    proc ::puts {args} {
        set words $args
        set newline [expr {[lindex $words 0] ne "-nonewline"}]
        if {!$newline} {
            set words [lrange $words 1 end]
        }
        if {[llength $words] == 2 && [lindex $words 0] ni {stdout stderr}} {
            return [::sasha::compare::test::real_puts {*}$args]
        }
        set text [lindex $words end]
        if {$newline} {
            append text \n
        }
        append ::sasha::compare::test::output $text
    }
    try {
        set result [uplevel 1 $script]
    } finally {
        rename ::puts {}
        rename ::sasha::compare::test::real_puts ::puts
    }
    return $result
}

# A sasha command line: its exit status and what it printed.
proc command {args} {
    variable output
    set status [quiet [list ::sasha::main $args]]
    list $status $output
}

# The stored typical characterisation of tests/cases/characterise: the
# settings, the op figures, fT of the ac run and its collector current.
proc stored_inputs {} {
    variable stored
    variable scratch
    variable root
    set folder [file join $scratch stored_record]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $stored op_typical.out] [file join $folder ngspice.out]
    set op [::sasha::characterise::figures $folder $::sasha::characterise::op_names]
    file copy -force [file join $stored ac_typical.out] [file join $folder ngspice.out]
    file copy [file join $stored gain_typical.txt] [file join $folder gain.txt]
    set ic_ac [dict get [::sasha::characterise::figures $folder ic_ac] ic_ac]
    set ft_ac [::sasha::characterise::unity_crossing [::sasha::characterise::gain_table $folder]]
    set spec  [::sasha::spec::read [file join $root spec lna.spec]]
    list [::sasha::characterise::settings $spec typical] $op $ft_ac $ic_ac
}

proc stored_record {} {
    ::sasha::characterise::record {*}[stored_inputs]
}

# The characterisation runs of the command replaced by the stored outputs.
proc stored_characterisation {} {
    variable stored
    rename ::sasha::characterise::run ::sasha::characterise::test_real_run
    proc ::sasha::characterise::run {folder deck} {
        set stored $::sasha::compare::test::stored
        file delete -force $folder
        file mkdir $folder
        if {[file tail $folder] eq "op"} {
            file copy [file join $stored op_typical.out] [file join $folder ngspice.out]
        } else {
            file copy [file join $stored ac_typical.out] [file join $folder ngspice.out]
            file copy [file join $stored gain_typical.txt] [file join $folder gain.txt]
        }
        return [file join $folder ngspice.out]
    }
}

proc real_characterisation {} {
    rename ::sasha::characterise::run {}
    rename ::sasha::characterise::test_real_run ::sasha::characterise::run
}

# The schematic netlisted into the scratch folder, with a configuration
# that names it, so that the command needs nothing that make builds.
variable netlisted ""
proc netlisted {} {
    variable netlisted
    variable scratch
    variable root
    if {$netlisted eq ""} {
        set netlist [file join $scratch netlist lna.spice]
        ::sasha::schematic::netlist [file join $root design lna lna.sch] $netlist
        set netlisted [config_with $netlist [file join $scratch netlist lna.toml]]
    }
    return $netlisted
}

# A configuration like signoff/lna.toml that names the given netlist for
# both kinds, written to path.
proc config_with {netlist path} {
    variable root
    set relative [string range [file normalize $netlist] [string length $root]+1 end]
    write_text $path [join [list \
        {[[cell]]} \
        {name      = "lna"} \
        "schematic = \"$relative\"" \
        "extracted = \"$relative\"" \
        {[spice]} \
        {include = ["models/inductors.lib", "models/package.lib", "design/lna/board.spice"]} \
        {init    = ["set no_auto_gnd"]} ""] \n]
}

# predicted.txt of the design with some figures replaced or removed, in a
# design folder of its own.
proc predicted_with {name changes} {
    variable root
    variable scratch
    set lines {}
    foreach line [split [read_text [file join $root design lna predicted.txt]] \n] {
        if {[regexp {^(\S+) = } $line -> key] && [dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value eq "drop"} {
                continue
            }
            set line "$key = $value"
        }
        lappend lines $line
    }
    set folder [file join $scratch designs $name]
    write_text [file join $folder predicted.txt] [join $lines \n]
    return $folder
}

proc compare_line {name args} {
    variable scratch
    list compare [file join $::sasha::compare::test::root spec lna.spec] \
        --config [netlisted] --build [file join $scratch runs $name] {*}$args
}

# The stored output of a post script with its comment lines taken off and
# each line that matches a pattern replaced.
proc stored_post {bench {changes {}}} {
    variable cases
    set text [read_text [file join $cases ${bench}_schematic_post.out]]
    regsub -all -line {^#.*\n} $text {} text
    foreach {pattern replacement} $changes {
        regsub -all -line $pattern $text $replacement text
    }
    return $text
}

# The ip3 and p1db runs of the command replaced: ngspice is not run, and
# the post script gives the stored output with the changes of the bench,
# or runs for real on the empty run folder where the bench is given as
# real.
variable post_changes {}
proc stored_benches {{changes {ip3 {} p1db {}}}} {
    variable post_changes
    set post_changes $changes
    rename ::sasha::compare::run ::sasha::compare::test_bench_run
    proc ::sasha::compare::run {folder deck init} {
        if {[file tail $folder] ni {ip3 p1db}} {
            return [::sasha::compare::test_bench_run $folder $deck $init]
        }
        file delete -force $folder
        file mkdir $folder
        ::sasha::compare::test::write_text [file join $folder ngspice.out] "stand-in of the test, no run\n"
    }
    rename ::sasha::compare::post ::sasha::compare::test_bench_post
    proc ::sasha::compare::post {folder script} {
        set bench [file tail $folder]
        set changes [dict get $::sasha::compare::test::post_changes $bench]
        if {$changes eq "real"} {
            return [::sasha::compare::test_bench_post $folder $script]
        }
        ::sasha::compare::test::write_text [file join $folder post.out] \
            [::sasha::compare::test::stored_post $bench $changes]
    }
}

proc real_benches {} {
    rename ::sasha::compare::run {}
    rename ::sasha::compare::test_bench_run ::sasha::compare::run
    rename ::sasha::compare::post {}
    rename ::sasha::compare::test_bench_post ::sasha::compare::post
}

# ============================================================================
# 1  Classes, each limit tried just past it in both directions
# ============================================================================

test sasha_compare-1.1 {ratios just inside and outside each limit, in both orders} -body {
    set result {}
    foreach ratio {1.189 1.191 1.679 1.681} {
        lappend result [both_orders ratio [expr {3.7e-3*$ratio}] 3.7e-3]
    }
    set result
} -result {agrees small small gross}

test sasha_compare-1.2 {the reciprocal ratios give the same verdicts} -body {
    set result {}
    foreach ratio {1.189 1.191 1.679 1.681} {
        lappend result [both_orders ratio [expr {3.7e-3/$ratio}] 3.7e-3]
    }
    set result
} -result {agrees small small gross}

# A gain in dB is compared as a ratio of powers: a ratio r is 10 log10(r)
# dB apart, 0.7518 dB for 1.189 and 2.2531 dB for 1.68.
test sasha_compare-1.3 {gains in dB as power ratios, in both orders} -body {
    set result {}
    foreach ratio {1.189 1.191 1.679 1.681} {
        lappend result [both_orders power_db [expr {18.0 + 10*log10($ratio)}] 18.0]
    }
    set result
} -result {agrees small small gross}

test sasha_compare-1.4 {a factor of 2 in a voltage gain, 6.02 dB, and in a power, 3.01 dB, is gross} -body {
    list [verdict_of power_db 19.0 [expr {19.0 - 20*log10(2)}]] \
         [verdict_of power_db 19.0 [expr {19.0 - 10*log10(2)}]] \
         [verdict_of ratio 90e9 180e9] [verdict_of ratio 90e9 45e9]
} -result {gross gross gross gross}

# F - 1 of 0.3 on one side and 0.3 r on the other.
test sasha_compare-1.5 {noise figures in dB and noise factors as ratios of F - 1} -body {
    set result {}
    foreach ratio {1.189 1.191 1.679 1.681} {
        lappend result [both_orders noise_db [expr {10*log10(1 + 0.3*$ratio)}] [expr {10*log10(1.3)}]] \
                       [both_orders factor [expr {1 + 0.3*$ratio}] 1.3]
    }
    set result
} -result {agrees agrees small small small small gross gross}

# A noise figure of 1.15 dB against 1.16 dB: 10^0.115 - 1 = 0.303167 and
# 10^0.116 - 1 = 0.306171, a ratio of F - 1 of 1.009909.
test sasha_compare-1.6 {the noise figure measure is held by hand at one point} -body {
    format %.6f [::sasha::compare::measure noise_db 1.15 1.16]
} -result 1.009909

test sasha_compare-1.7 {Im Zin as a difference over 50 ohm, just past each limit, in both orders and signs} -body {
    set result {}
    foreach share {0.189 0.191 0.499 0.501} {
        set difference [expr {50.0*$share}]
        lappend result [both_orders difference [expr {-1.6 + $difference}] -1.6] \
                       [both_orders difference [expr {-1.6 - $difference}] -1.6]
    }
    set result
} -result {agrees agrees small small small small gross gross}

test sasha_compare-1.8 {a figure that is no number, or a ratio of figures that are not positive, is refused} -body {
    set result {}
    foreach {class predicted simulated} {
        ratio      nan   1.0
        ratio      1.0   {}
        ratio      abc   1.0
        ratio      0.0   1.0
        ratio      -2.0  -1.0
        factor     0.9   1.3
        noise_db   -0.1  1.2
        power_db   Inf   3.0
        difference 1.0   1.0e400
        other      1.0   1.0
    } {
        lappend result [catch {::sasha::compare::measure $class $predicted $simulated}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

# ============================================================================
# 2  Predictions and the list of known misses
# ============================================================================

test sasha_compare-2.1 {the committed predictions are read} -body {
    set predicted [::sasha::compare::read_predicted [file join $root design lna predicted.txt]]
    list [dict get $predicted typical.device_ft] [dict get $predicted rb]
} -result {9.01029e+10 5101.33}

test sasha_compare-2.2 {a garbled line, a name given twice or an empty file stops the read} -body {
    set result {}
    foreach text {
        "a = 1\nthis is no prediction\n"
        "a = 1\nb = 2 3\n"
        "a = 1\na = 2\n"
        "# nothing\n"
    } {
        set path [write_text [file join $scratch predicted_garbled.txt] $text]
        lappend result [catch {::sasha::compare::read_predicted $path}]
    }
    lappend result [catch {::sasha::compare::read_predicted [file join $scratch none.txt]}]
} -result {1 1 1 1 1}

test sasha_compare-2.3 {the committed known misses are read with their netlists} -body {
    lmap entry [::sasha::compare::read_known [file join $root sasha known_mismatches.tcl]] {
        lrange $entry 0 1
    }
} -result {{wt {schematic extracted}} {noise_collector_shot schematic} {noise_output_resistor extracted} {s22 {schematic extracted}} {mu {schematic extracted}} {s11 schematic} {p1db schematic}}

test sasha_compare-2.4 {a list of known misses runs no code and refuses a garbled entry} -body {
    set result {}
    foreach text {
        "exec touch [file join $scratch ran]"
        "set x 1"
        "miss wt {schematic} {a cause} extra"
        "miss wt {layout} {a cause}"
        "miss wt {} {a cause}"
        "miss wt {schematic} {  }"
        "miss {w t} {schematic} {a cause}"
        "miss wt {schematic} {one}\nmiss wt {extracted} {two}"
        "miss wt {schematic} \[exec true\]"
    } {
        set path [write_text [file join $scratch known_garbled.tcl] $text]
        lappend result [catch {::sasha::compare::read_known $path}]
    }
    lappend result [file exists [file join $scratch ran]]
} -result {1 1 1 1 1 1 1 1 1 0}

# For y = a1 x + a3 x^3 and one tone of amplitude X the gain falls by
# 3/4 |a3/a1| X^2, which is 1 dB where that share is 1 - 10^(-1/20):
#   10^(-1/20)           0.891251
#   share                1 - 0.891251 = 0.108749
#   X^2 at 1 dB          0.108749 / (3/4) |a1/a3| = 0.144999 |a1/a3|
#   X^2 at the intercept 4/3 |a1/a3| = 1.333333 |a1/a3|
#   P1dB - IIP3          10 log10(0.144999 / 1.333333) = 10 log10(0.108749)
#                        = -9.6357 dB
# At typical -11.3991 dBm gives -21.0348 dBm. A factor of 2 in the share
# moves the point by 3 dB, and the swapped sign puts it above the intercept.
test sasha_compare-2.5 {the predicted P1dB lies 9.6357 dB below the predicted IIP3 at every corner} -body {
    set predicted [::sasha::compare::read_predicted [file join $root design lna predicted.txt]]
    set result {}
    foreach corner {typical slow_cold slow_hot fast_cold fast_hot} {
        set difference [expr {[dict get $predicted $corner.p1db_dbm] - [dict get $predicted $corner.iip3_dbm]}]
        lappend result [expr {abs($difference + 9.6357) < 2e-4}]
    }
    lappend result [dict get $predicted typical.iip3_dbm] [dict get $predicted typical.p1db_dbm]
} -result {1 1 1 1 1 -11.3991 -21.0348}

# ============================================================================
# 3  Judgement
# ============================================================================

# Every row of the table with both sides equal, from the committed
# predictions, so that one figure at a time can be moved.
proc equal_sides {} {
    variable root
    set predicted [::sasha::compare::read_predicted [file join $root design lna predicted.txt]]
    set simulated [dict create]
    foreach {name label class unit key source} $::sasha::compare::rows {
        if {$name ne "NOISE"} {
            dict set simulated $source [dict get $predicted typical.$key]
        }
    }
    foreach name [dict keys $predicted typical.noise_*] {
        set term [string range $name 14 end]
        if {$term ne "factor"} {
            dict set simulated noise.$term [dict get $predicted $name]
        }
    }
    list $predicted $simulated
}

proc judged {predicted simulated {failed {}} {known {}} {netlist extracted}} {
    set judged [::sasha::compare::judge $predicted $simulated $failed typical $known $netlist]
    list $judged [dict get [::sasha::compare::table $judged {}] failures]
}

test sasha_compare-3.1 {equal sides agree on every row and pass} -body {
    lassign [equal_sides] predicted simulated
    lassign [judged $predicted $simulated] judged failures
    list [lsort -unique [lmap row [dict get $judged rows] {dict get $row verdict}]] \
        [llength [dict get $judged rows]] $failures
} -result {agrees 32 0}

test sasha_compare-3.2 {a figure predicted but not simulated is an error} -body {
    lassign [equal_sides] predicted simulated
    dict unset simulated sp.s21_db
    lassign [judged $predicted $simulated] judged failures
    list [dict get [row_of $judged s21] verdict] [dict get [row_of $judged s21] note] $failures
} -result {error {the sp run gave no s21_db} 2}

test sasha_compare-3.3 {a figure simulated but not predicted is an error} -body {
    lassign [equal_sides] predicted simulated
    dict unset predicted typical.vce_q1
    lassign [judged $predicted $simulated] judged failures
    list [dict get [row_of $judged vce_q1] verdict] [dict get [row_of $judged vce_q1] note] $failures
} -result {error {predicted.txt holds no typical.vce_q1} 1}

test sasha_compare-3.4 {a noise term on one side only is an error, whichever side} -body {
    lassign [equal_sides] predicted simulated
    dict set simulated noise.substrate_q3 0.01
    dict unset simulated noise.tank
    lassign [judged $predicted $simulated] judged failures
    list [dict get [row_of $judged noise_substrate_q3] verdict] \
         [dict get [row_of $judged noise_tank] verdict] $failures
} -result {error error 2}

test sasha_compare-3.5 {a failed run makes each of its rows an error} -body {
    lassign [equal_sides] predicted simulated
    lassign [judged $predicted $simulated {dc {ngspice exited with status 1}}] judged failures
    list [lmap name {supply ic_q1 ic_q1_equation vbe_q1 vce_q1} {
        dict get [row_of $judged $name] verdict
    }] $failures
} -result {{error error error error error} 5}

test sasha_compare-3.6 {unequal sides give one measure in both orders} -body {
    lassign [equal_sides] predicted simulated
    set low  [dict get $predicted typical.supply_run]
    set high [expr {1.5*$low}]
    dict set simulated dc.supply $high
    lassign [judged $predicted $simulated] one
    dict set predicted typical.supply_run $high
    dict set simulated dc.supply $low
    lassign [judged $predicted $simulated] two
    list [format %.6f [dict get [row_of $one supply] measure]] [dict get [row_of $one supply] verdict] \
         [format %.6f [dict get [row_of $two supply] measure]] [dict get [row_of $two supply] verdict]
} -result {1.500000 small 1.500000 small}

test sasha_compare-3.7 {an unlisted gross mismatch fails, a listed one passes and prints its cause} -body {
    lassign [equal_sides] predicted simulated
    dict set simulated sp.mu [expr {[dict get $predicted typical.mu]/2.0}]
    lassign [judged $predicted $simulated] unlisted failed_unlisted
    set known {{mu {schematic extracted} {the equations carry no reverse path}}}
    lassign [judged $predicted $simulated {} $known] listed failed_listed
    set lines [dict get [::sasha::compare::table $listed {}] lines]
    list [dict get [row_of $unlisted mu] verdict] $failed_unlisted \
         [dict get [row_of $listed mu] verdict] $failed_listed \
         [expr {[lsearch -glob $lines "*mu 2.000: the equations carry no reverse path"] >= 0}] \
         [expr {[lsearch -glob $lines "*gross mismatch*"] >= 0}]
} -result {gross 1 listed 0 1 0}

test sasha_compare-3.8 {a miss listed for the other netlist does not cover a gross mismatch} -body {
    lassign [equal_sides] predicted simulated
    dict set simulated sp.mu [expr {[dict get $predicted typical.mu]/2.0}]
    lassign [judged $predicted $simulated {} {{mu {schematic} {a cause}}} extracted] judged failures
    list [dict get [row_of $judged mu] verdict] $failures
} -result {gross 1}

test sasha_compare-3.9 {a listed row that is not gross, or that the table lacks, is an error of the list} -body {
    lassign [equal_sides] predicted simulated
    dict set simulated sp.mu [expr {[dict get $predicted typical.mu]/1.3}]
    lassign [judged $predicted $simulated {} {{mu {extracted} {a cause}}}] small failed_small
    lassign [judged $predicted $simulated {} {{nothing {extracted} {a cause}}}] none failed_none
    list [dict get [row_of $small mu] verdict] $failed_small [llength [dict get $small errors]] \
         $failed_none [llength [dict get $none errors]]
} -result {small 1 1 1 1}

# IIP3 and P1dB compare as intercept powers: a ratio r of mW is
# 10 log10(r) dB apart, 0.7518 dB for 1.189 and 2.2531 dB for 1.68. Each
# row is tried with the simulated figure above and below the predicted one.
test sasha_compare-3.10 {the IIP3 and P1dB rows as ratios of mW, just past each limit, in both orders} -body {
    set result {}
    foreach {row key source} {iip3 typical.iip3_dbm ip3.iip3_dbm p1db typical.p1db_dbm p1db.p1db_dbm} {
        foreach ratio {1.189 1.191 1.679 1.681} {
            foreach sign {1 -1} {
                lassign [equal_sides] predicted simulated
                dict set simulated $source [expr {[dict get $predicted $key] + $sign*10*log10($ratio)}]
                lassign [judged $predicted $simulated] judged
                lappend result [dict get [row_of $judged $row] verdict]
            }
        }
    }
    set result
} -result {agrees agrees small small small small gross gross agrees agrees small small small small gross gross}

# ============================================================================
# 4  fT of the fixed characterisation record, doubled and halved
# ============================================================================

# The stored op and ac outputs of the typical corner give fT from the
# capacitances and the unity current gain frequency, which the comparison
# holds against each other as the fT row. The design review's fault 1.2
# asks that fT doubled or halved be a gross mismatch on that row.

# The stored outputs come from an earlier sizing at the same bias, and
# their fT lies 4e-6 from that of the committed predictions.
test sasha_compare-4.1 {the stored record gives the committed fT and its own fT agrees} -body {
    set record [stored_record]
    lassign [equal_sides] predicted simulated
    set committed [dict get $predicted typical.device_ft]
    dict set predicted typical.device_ft [dict get $record ft]
    dict set simulated characterise.ft_ac [dict get $record ft_ac]
    lassign [judged $predicted $simulated] judged failures
    list [expr {abs([dict get $record ft]/$committed - 1) < 1e-5}] \
         [format %.4g [dict get $record ft_ac]] [dict get [row_of $judged ft] verdict] $failures
} -result {1 9.594e+10 agrees 0}

test sasha_compare-4.2 {fT doubled or halved from the stored record is a gross mismatch on the fT row} -body {
    set record [stored_record]
    set result {}
    foreach factor {2.0 0.5} {
        lassign [equal_sides] predicted simulated
        dict set predicted typical.device_ft [expr {$factor*[dict get $record ft]}]
        dict set simulated characterise.ft_ac [dict get $record ft_ac]
        lassign [judged $predicted $simulated] judged failures
        lappend result [dict get [row_of $judged ft] verdict] $failures
    }
    set result
} -result {gross 1 gross 1}

# The fault patch applied to a copy of sasha/characterise.tcl, which a
# child interpreter sources, gives twice the record's fT from the same
# stored figures.
test sasha_compare-4.3 {the patch of sasha_ft_factor_two doubles fT of the stored record} -body {
    set copy [file join $scratch fault_copy]
    file delete -force $copy
    file mkdir [file join $copy sasha]
    file copy [file join $root sasha characterise.tcl] [file join $copy sasha characterise.tcl]
    exec patch -s -d $copy -p1 -i [file join $root tests faults sasha_ft_factor_two.patch]
    set inputs [stored_inputs]
    set child [interp create]
    try {
        $child eval [list source [file join $copy sasha characterise.tcl]]
        set patched [$child eval [list ::sasha::characterise::record {*}$inputs]]
    } finally {
        interp delete $child
    }
    set clean [::sasha::characterise::record {*}$inputs]
    format %.6f [expr {[dict get $patched ft]/[dict get $clean ft]}]
} -result 2.000000

# ============================================================================
# 5  Noise, source by source
# ============================================================================

# The stand-in of tests/cases/compare/noise_standin.sp: a 50 ohm source,
# Rwire1 of 450 ohm from RFIN to RFOUT, Rout of 1 kohm from RFOUT to GND
# and a load of 1 kohm, at 27 C or 300.15 K. Worked by hand:
#   source EMF to RFOUT      1k || 1k = 500 ohm, 500/(50 + 450 + 500) = 0.5
#   source at RFOUT          4kT 50 x 0.25 = 4kT 12.5
#   Rout, 4kT/1k into RFOUT  whose node sees 500 || 1k || 1k = 250 ohm,
#                            4kT/1000 x 250^2 = 4kT 62.5
#   Rwire1 to RFOUT          4kT 450 x 0.25 = 4kT 112.5
# The terms take the source at 290 K, so each is scaled by 300.15/290:
#   output_resistor          62.5/12.5 x 1.0350 = 5.1750
#   wiring, left out         112.5/12.5 x 1.0350 = 9.3150
#   F                        1 + 14 x 1.0350 = 15.490
test sasha_compare-5.1 {the noise terms of a resistive stand-in, worked by hand} -body {
    set folder [file join $scratch standin]
    set deck [file join $cases noise_standin.sp]
    ::sasha::compare::run $folder [read_text $deck] {}
    set sums [::sasha::compare::noise_terms [::sasha::compare::noise_vectors $folder 2.44e9] \
                  [::sasha::compare::netlist_parts $deck]]
    set noise [::sasha::compare::noise_figures $sums 27]
    list [format %.4f [dict get $noise terms output_resistor]] \
         [format %.4f [dict get $noise left wiring]] \
         [format %.3f [dict get $noise factor]]
} -result {5.1750 9.3150 15.490}

# The stored noise output of the schematic and its netlist, with each
# line that matches a pattern replaced.
proc stored_noise {{changes {}}} {
    variable cases
    variable scratch
    set folder [file join $scratch stored_noise]
    file delete -force $folder
    set text [read_text [file join $cases noise_schematic.out]]
    foreach {pattern replacement} $changes {
        regsub -all -line $pattern $text $replacement text
    }
    write_text [file join $folder ngspice.out] $text
    ::sasha::compare::noise_terms [::sasha::compare::noise_vectors $folder 2.44e9] \
        [::sasha::compare::netlist_parts [file join $cases lna_schematic.spice]]
}

test sasha_compare-5.2 {the stored schematic run gives every term of the equations} -body {
    set noise [::sasha::compare::noise_figures [stored_noise] 27]
    list [lsort [dict keys [dict get $noise terms]]] \
         [format %.4f [dict get $noise terms collector_shot]] \
         [format %.4f [dict get $noise factor]] \
         [expr {abs([dict get $noise factor] - [dict get $noise factor_total]) < 1e-6}]
} -result {{base_resistance base_shot bias_resistor cin_loss collector_shot emitter_resistance gnde_wire_loss lb_loss le_spiral_loss output_resistor tank wire_loss} 0.0369 1.3397 1}

test sasha_compare-5.3 {a garbled or incomplete noise output fails the reading} -body {
    set result [catch {stored_noise}]
    foreach changes {
        {{^(onoise_r\.xlb\.rseries) = .*$} {\1 = nan}}
        {{^onoise_q\.xlna\.xq1_3\.qnpn13g2_ic = .*$} {}}
        {{^onoise_r\.xlead_rfin\.rwire.*$} {}}
        {{^onoise_spectrum = } {onoise_total = }}
        {{^frequency = .*$} {frequency = 2.4500000000e+09}}
        {{^(frequency = .*)$} {\1\n\1}}
        {{^onoise_rload} {onoise_rdummy}}
        {{^No\. of Data Rows.*$} {Error: no such vector}}
    } {
        lappend result [catch {stored_noise $changes}]
    }
    set result
} -result {0 1 1 1 1 1 1 1 1}

test sasha_compare-5.4 {a device of the block that the netlist lacks, or cannot place, fails the reading} -body {
    set folder [file join $scratch stored_noise_parts]
    write_text [file join $folder ngspice.out] [read_text [file join $cases noise_schematic.out]]
    set vectors [::sasha::compare::noise_vectors $folder 2.44e9]
    set parts [::sasha::compare::netlist_parts [file join $cases lna_schematic.spice]]
    set result {}
    lappend result [catch {::sasha::compare::noise_terms $vectors [dict remove $parts xrb]} message]
    dict set parts xrb nets {refc tank}
    lappend result [catch {::sasha::compare::noise_terms $vectors $parts} message2] $message2
} -result {1 1 {the comparison cannot place the block's device xrb, rppd on refc, tank}}

test sasha_compare-5.5 {the devices of an extracted netlist are placed by model and nets} -body {
    set parts [::sasha::compare::netlist_parts [file join $cases extracted_parts.spice]]
    set result {}
    foreach {path generator} {
        q.xlna.x0.qnpn13g2            ic
        q.xlna.x0.qnpn13g2            rbi
        q.xlna.x0.qnpn13g2            rbp
        r.xlna.x0.rsub                {}
        q.xlna.x20.qnpn13g2           {}
        q.xlna.x17.qnpn13g2           {}
        n.xlna.x1.nsg13_lv_pmos       {}
        n.xlna.x7.nr1                 {}
        n.xlna.x14.nr1                {}
        n.xlna.x19.nr1                {}
        n.xlna.x24.nr1                {}
        n.xlna.x35.nr1                {}
        n.xlna.x37.nr1                {}
        r.xlna.x22.r1                 {}
        r.xlna.x27.r1                 {}
        r.xlna.xlna_ld.rmetal         {}
        r.xlna.rsubstrate_lna_ld_p    {}
        r.xlna.xlna_le.rskin          {}
        r.xlna.xlna_le.rsubstrate_p   {}
        r.xlna.rsubstrate_lna_le_m    {}
        r.xlna.rwire0                 {}
        r.xlna.rloose0                {}
        r.xlead_gnde.rwire            {}
        r.xlb.rseries                 {}
        rsource                       {}
    } {
        lappend result [::sasha::compare::Place $path $generator $parts]
    }
    set result
} -result {collector_shot base_resistance left:q1_other left:q1_other left:q2 left:reference left:mirror left:rcas left:rcomp bias_resistor left:rdec output_resistor left:rcasd cin_loss left:mim tank tank le_spiral_loss left:le_substrate left:le_substrate left:wiring left:wiring gnde_wire_loss lb_loss source}

test sasha_compare-5.6 {a netlist without the block, or with a line it cannot read, is refused} -body {
    set result {}
    foreach text {
        "* nothing\n.subckt other a b\nR1 a b 1\n.ends\n"
        ".subckt lna RFIN RFOUT VCC GNDE GND IREF\nR1 a b 1\n"
        ".subckt lna RFIN RFOUT VCC GNDE GND IREF\nQ1 a b c npn\n.ends\n"
        ".subckt lna RFIN RFOUT VCC GNDE GND IREF\nR1 a b 1\nR1 b c 1\n.ends\n"
    } {
        set path [write_text [file join $scratch parts_garbled.spice] $text]
        lappend result [catch {::sasha::compare::netlist_parts $path}]
    }
    set result
} -result {1 1 1 1}

# ============================================================================
# 6  The command
# ============================================================================

# The noise factor of the noise run must equal the NF of the sp bench,
# ngspice's own two-port figure, which holds the noise reading.
test sasha_compare-6.1 {the comparison of the schematic passes with its listed misses} -body {
    set judged [quiet {::sasha::compare [lrange [compare_line clean] 1 end]}]
    set verdicts [dict create]
    foreach row [dict get $judged rows] {
        dict set verdicts [dict get $row name] [dict get $row verdict]
    }
    set factor [dict get [row_of $judged noise_factor] simulated]
    set figure [dict get [row_of $judged nf] simulated]
    lassign [command {*}[compare_line clean]] status output
    list $status [dict size $verdicts] [expr {abs($factor/10**($figure/10.0) - 1) < 1e-4}] \
        [lmap name {ft zin_equation_re noise_bias_resistor nf s21 supply vce_q1 iip3} {dict get $verdicts $name}] \
        [lsort [lmap name [dict keys $verdicts] {
            if {[dict get $verdicts $name] ne "listed"} continue
            set name
        }]] \
        [string match "*COMPARE PASS*" $output] [string match "*gross mismatch*" $output]
} -result {0 32 1 {agrees agrees agrees agrees agrees agrees agrees agrees} {mu noise_collector_shot p1db s11 s22 wt} 1 0}

test sasha_compare-6.2 {fT doubled and halved in the predictions, with the stored characterisation, fails on the fT row} -setup {
    stored_characterisation
    stored_benches
} -body {
    set record [stored_record]
    set result {}
    foreach factor {2.0 0.5} {
        set design [predicted_with ft_$factor [list typical.device_ft [expr {$factor*[dict get $record ft]}]]]
        lassign [command {*}[compare_line ft_$factor --design $design]] status output
        lappend result $status [regexp {fT of Q1 .* gross mismatch} $output] \
            [regexp {COMPARE FAIL: .* 1 gross mismatch not listed} $output]
    }
    set result
} -cleanup {
    real_benches
    real_characterisation
} -result {1 1 1 1 1 1}

test sasha_compare-6.3 {a figure missing from the predictions fails the command} -setup {
    stored_benches
} -body {
    set design [predicted_with missing {typical.s22_db drop}]
    lassign [command {*}[compare_line missing --design $design]] status output
    list $status [regexp {s22: predicted.txt holds no typical.s22_db} $output]
} -cleanup {
    real_benches
} -result {1 1}

test sasha_compare-6.4 {a garbled dc output fails the command} -setup {
    stored_benches
    rename ::sasha::compare::run ::sasha::compare::test_real_run
    proc ::sasha::compare::run {folder deck init} {
        set out [::sasha::compare::test_real_run $folder $deck $init]
        if {[file tail $folder] eq "dc"} {
            set text [::sasha::compare::test::read_text $out]
            regsub {supply_ma = \S+} $text {supply_ma = -nan} text
            ::sasha::compare::test::write_text $out $text
        }
        return $out
    }
} -body {
    lassign [command {*}[compare_line garbled]] status output
    list $status [regexp {supply: the dc run failed: .*not a number} $output]
} -cleanup {
    rename ::sasha::compare::run {}
    rename ::sasha::compare::test_real_run ::sasha::compare::run
    real_benches
} -result {1 1}

test sasha_compare-6.5 {a run that ngspice cannot finish fails the command} -body {
    set netlist [write_text [file join $scratch broken lna.spice] \
        ".subckt lna RFIN RFOUT VCC GNDE GND IREF\nXq1 mid base emit GND no_such_model\n.ends\n"]
    set config [config_with $netlist [file join $scratch broken lna.toml]]
    lassign [command compare [file join $root spec lna.spec] --config $config \
                 --build [file join $scratch runs broken]] status output
    list $status [regexp {the dc run failed} $output] [regexp {the noise run failed} $output] \
        [regexp {iip3: the ip3 run failed} $output] [regexp {p1db: the p1db run failed} $output] \
        [regexp {COMPARE FAIL} $output]
} -result {1 1 1 1 1 1}

test sasha_compare-6.6 {a missing netlist or a wrong netlist kind stops the command} -body {
    set config [config_with [file join $scratch nowhere lna.spice] [file join $scratch nowhere lna.toml]]
    list [lindex [command compare [file join $root spec lna.spec] --config $config] 0] \
         [lindex [command compare [file join $root spec lna.spec] --netlist layout] 0] \
         [lindex [command compare] 0]
} -result {1 2 2}

# ============================================================================
# 7  Intercept and compression point
# ============================================================================

proc read_post {bench changes} {
    variable scratch
    set path [write_text [file join $scratch post $bench post.out] [stored_post $bench $changes]]
    ::sasha::compare::post_figures $path [dict get $::sasha::compare::post_benches $bench]
}

test sasha_compare-7.1 {the stored outputs of the post scripts give IIP3 and P1dB} -body {
    list [read_post ip3 {}] [read_post p1db {}]
} -result {{iip3_dbm -11.135263} {p1db_dbm -18.549017}}

test sasha_compare-7.2 {a garbled or incomplete output of a post script fails the reading} -body {
    set result {}
    foreach {bench changes} {
        ip3  {{^iip3_dbm .*$} {iip3_dbm = nan}}
        ip3  {{^iip3_dbm .*$} {iip3_dbm = -11.1 dBm}}
        ip3  {{^iip3_dbm .*$} {}}
        ip3  {{^(iip3_dbm .*)$} {\1\n\1}}
        ip3  {{^slope_fund .*$} {ip3_post.tcl: the fundamental slope is 1.19}}
        ip3  {{^(iip3_dbm\s+=) .*$} {\1 1e400}}
        p1db {{^p1db_dbm .*$} {p1db_dbm = }}
        p1db {{^p1db_dbm} {p1db}}
        p1db {{^.*$} {}}
    } {
        lappend result [catch {read_post $bench $changes}]
    }
    lappend result [catch {::sasha::compare::post_figures [file join $scratch post none.out] iip3_dbm}]
} -result {1 1 1 1 1 1 1 1 1 1}

test sasha_compare-7.3 {a garbled ip3 output or a missing p1db figure fails the command on its row} -setup {
    stored_benches {ip3 {{^iip3_dbm .*$} {iip3_dbm = -nan}} p1db {{^p1db_dbm .*$} {}}}
} -body {
    lassign [command {*}[compare_line post_garbled]] status output
    list $status [regexp {iip3: the ip3 run failed: .*iip3_dbm = '-nan' is not a number} $output] \
        [regexp {p1db: the p1db run failed: .*the post script printed no p1db_dbm} $output] \
        [regexp {COMPARE FAIL: .* 2 error\(s\)} $output]
} -cleanup {
    real_benches
} -result {1 1 1 1}

# The run folders hold no records, so both post scripts exit with status 1.
test sasha_compare-7.4 {a post script that fails fails the command on its row} -setup {
    stored_benches {ip3 real p1db real}
} -body {
    lassign [command {*}[compare_line post_failed]] status output
    list $status [regexp {iip3: the ip3 run failed: .*ip3_post.tcl exited with status 1: .*ip3_level_1.data} $output] \
        [regexp {p1db: the p1db run failed: .*p1db_post.tcl exited with status 1: .*p1db_step_1.data} $output]
} -cleanup {
    real_benches
} -result {1 1 1}

cleanupTests
}
namespace delete ::sasha::compare::test
