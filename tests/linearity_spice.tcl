# ============================================================================
# linearity_spice.tcl    IIP3 and P1dB of an element list in ngspice
# ============================================================================

package require Tcl 8.6

set ::linearity_spice_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::linearity_spice_root benches twotone.tcl]
source [file join $::linearity_spice_root benches compression.tcl]
source [file join $::linearity_spice_root sasha characterise.tcl]

namespace eval ::linearity_spice {
    # Fields of an element of each kind, the kind and name included
    variable fields {R 5 C 5 L 5 G 7 S 4}

    # Nodes that the deck adds for the EMF
    variable reserved {^(source_emf|tone_sum[0-9]+)$}

    # Q1 in the network must match the device within this fraction.
    variable device_match 1e-6

    # Time plan. The common period is one over the greatest common divisor
    # of the frequencies in whole hertz, at most longest_period. The step
    # gives points_per_cycle points to a cycle of the highest frequency.
    variable longest_period   1e-6
    variable points_per_cycle 40

    # Record and settling in common periods, two tones and one tone
    variable twotone_record   1
    variable twotone_settle   1
    variable tone_record      20
    variable tone_settle      1000

    # On the stage of tests/sasha_linearity.test with its 1 Mohm bias, 80
    # points to a cycle in place of 40 moved the IIP3 by 0.013 dB and the
    # P1dB by 0.016 dB. Three common periods of settling in place of one
    # moved the IIP3 by 0.001 dB. The single tone settles slowly through Cin
    # and the bias: 250 periods of settling gave a P1dB 0.24 dB higher than
    # 500, and 1000 periods gave one 0.01 dB lower than 500. The decks keep
    # the default reltol of ngspice. With reltol=1e-6 the IM3 slope over
    # -52 to -42 dBm rose from 2.99 to 3.03 and the IIP3 moved 0.06 dB away
    # from the Volterra figure, and over -57 to -47 dBm the slope was 3.48.

    # A source level read from the record must lie this close, in dB, to
    # the level the deck asked for.
    variable level_tolerance 0.01
}

# ============================================================================
# Network
# ============================================================================

# Fails on an element of unknown kind, a missing or extra field, a name or
# node that is not a word, a name given twice, a value that is not a
# finite number, a resistance or inductance that is not positive and a
# negative capacitance. ngspice folds case, so names and nodes that differ
# only in case are refused.
proc ::linearity_spice::check_network {elements} {
    variable fields
    variable reserved
    set names {}
    set nodes [dict create]
    foreach element $elements {
        set kind [lindex $element 0]
        if {![dict exists $fields $kind]} {
            error "element '$element' is of unknown kind '$kind'"
        }
        if {[llength $element] != [dict get $fields $kind]} {
            error "element '$element' has [llength $element] fields, not [dict get $fields $kind]"
        }
        lassign $element kind name a b value from to
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "element name '$name' is not a word"
        }
        if {[string tolower $name] in $names} {
            error "element name $name is given twice"
        }
        lappend names [string tolower $name]
        set terminals [expr {$kind eq "G" ? [list $a $b $from $to] : [list $a $b]}]
        foreach node $terminals {
            if {![regexp {^[A-Za-z0-9_]+$} $node]} {
                error "element $name has the node '$node', not a word"
            }
            if {[regexp $reserved [string tolower $node]]} {
                error "element $name uses the node $node, which the deck keeps for the EMF"
            }
            set folded [string tolower $node]
            if {[dict exists $nodes $folded] && [dict get $nodes $folded] ne $node} {
                error "nodes [dict get $nodes $folded] and $node differ only in case"
            }
            dict set nodes $folded $node
        }
        if {$kind eq "S"} {
            continue
        }
        if {![string is double -strict $value] || !(abs($value) < Inf)} {
            error "element $name has the value '$value', not a number"
        }
        if {($kind in {R L} && $value <= 0.0) || ($kind eq "C" && $value < 0.0)} {
            error "element $name of kind $kind cannot take the value $value"
        }
    }
}

# The element of a kind and name, or an error naming what is missing.
proc ::linearity_spice::find {elements kind name} {
    foreach element $elements {
        if {[lindex $element 0] eq $kind && [lindex $element 1] eq $name} {
            return $element
        }
    }
    error "the network has no element $kind $name"
}

# The source, load and Q1 of the network as a dict, checked against the
# device: gm, beta over gm and the nodes that the two elements of Q1 share.
proc ::linearity_spice::ports {elements device} {
    variable device_match
    check_network $elements
    foreach key {gm ic beta} {
        if {![dict exists $device $key]} {
            error "device: key $key is missing"
        }
        set value [dict get $device $key]
        if {![string is double -strict $value] || !($value > 0.0 && $value < Inf)} {
            error "device: $key = '$value' is not a positive number"
        }
        set $key $value
    }
    lassign [find $elements R source] - - source_node source_return rs
    lassign [find $elements R load] - - load_node load_return
    if {$source_return ne "0" || $load_return ne "0"} {
        error "R source and R load must return to node 0"
    }
    lassign [find $elements R q1_rpi] - - base emitter rpi
    lassign [find $elements G q1_gm] - - control_base control_emitter gm_network collector into
    if {$control_base ne $base || $control_emitter ne $emitter || $into ne $emitter} {
        error "G q1_gm must take v($base) - v($emitter) and feed $emitter, as R q1_rpi sits"
    }
    if {abs($gm_network - $gm) > $device_match*$gm} {
        error "G q1_gm has $gm_network S, not the gm of $gm S of the device"
    }
    set expected [expr {$beta/$gm}]
    if {abs($rpi - $expected) > $device_match*$expected} {
        error "R q1_rpi has $rpi ohm, not beta/gm = [format %.10g $expected] ohm of the device"
    }
    dict create rs $rs source $source_node output $load_node base $base emitter $emitter \
        collector $collector ic $ic beta $beta thermal [expr {$ic/$gm}]
}

# ============================================================================
# Deck
# ============================================================================

# Deck of one transient for each EMF amplitude in emfs, each written to
# stem_N.data with the source EMF and the output. tones lists the
# frequencies of the sources in series, each of that amplitude. plan is a
# dict of time_plan.
proc ::linearity_spice::deck {elements device tones emfs plan stem} {
    set ports [ports $elements $device]
    dict with ports {}
    set lines [list "SASHA linearity check at [join [lmap tone $tones {format %.10g $tone}] { and }] Hz" \
                   "* Written by tests/linearity_spice.tcl" "" ".param tone_emf = 0" ""]
    foreach element $elements {
        lassign $element kind name a b value from to
        if {$kind ne "S"} {
            set value [format %.12g $value]
        }
        switch -- $kind/$name {
            R/source {
                lappend lines "rsource $a source_emf $value"
            }
            R/q1_rpi {
                lappend lines [format "bq1_rpi %s %s i = %.12g*(exp(v(%s,%s)/%.12g) - 1)" \
                                   $a $b [expr {$ic/$beta}] $a $b $thermal]
            }
            G/q1_gm {
                lappend lines [format "bq1_gm %s %s i = %.12g*(exp(v(%s,%s)/%.12g) - 1)" \
                                   $from $to $ic $a $b $thermal]
            }
            default {
                if {$kind eq "S"} {
                    lappend lines "v$name $a $b 0"
                } elseif {$kind eq "G"} {
                    lappend lines "g$name $from $to $a $b $value"
                } else {
                    lappend lines "[string tolower $kind]$name $a $b $value"
                }
            }
        }
    }

    # EMF sources in series from source_emf to ground
    set upper source_emf
    set index 0
    foreach frequency $tones {
        incr index
        set lower [expr {$index == [llength $tones] ? "0" : "tone_sum$index"}]
        lappend lines [format "vtone%d %s %s dc 0 sin(0 {tone_emf} %.12g)" $index $upper $lower $frequency]
        set upper $lower
    }

    dict with plan {}
    lappend lines "" ".control" "set numdgt=10" "set wr_singlescale" "set wr_vecnames"
    set index 0
    foreach emf $emfs {
        incr index
        lappend lines [format "alterparam tone_emf = %.12g" $emf] "reset" \
            [format "tran %.12g %.12g %.12g %.12g" $step $stop $start $step] \
            "wrdata ${stem}_$index.data v(source_emf) v([string tolower $output])"
    }
    lappend lines ".endc" "" ".end" ""
    join $lines \n
}

# ============================================================================
# Time plan
# ============================================================================

# Frequencies in whole hertz share a common period, one over their greatest
# common divisor. The record spans record_periods of it after
# settle_periods, with two steps more either side for the resampling of
# benches/spectrum.tcl, and the step is fixed.
proc ::linearity_spice::time_plan {frequencies record_periods settle_periods} {
    variable longest_period
    variable points_per_cycle
    foreach {name count} [list record_periods $record_periods settle_periods $settle_periods] {
        if {![string is entier -strict $count] || $count < 1} {
            error "$name = '$count' is not a whole number from 1"
        }
    }
    if {[llength $frequencies] == 0} {
        error "a time plan needs one frequency or more"
    }
    set divisor 0
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || !($frequency > 0.0 && $frequency < 1e15)} {
            error "frequency '$frequency' is not a positive number of hertz"
        }
        set whole [expr {entier(round($frequency))}]
        if {abs($frequency - $whole) > 1e-3} {
            error "$frequency Hz is not a whole number of hertz"
        }
        set a $whole
        set b $divisor
        while {$b != 0} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        set divisor $a
    }
    set period [expr {1.0/$divisor}]
    if {$period > $longest_period} {
        error [format "%s Hz share a common period of %.10g s, longer than %g s" \
                   [join $frequencies {, }] $period $longest_period]
    }
    set window [expr {$record_periods*$period}]
    set highest [tcl::mathfunc::max {*}$frequencies]
    set points [expr {entier(ceil($points_per_cycle*$highest*$window - 1e-9))}]
    set step [expr {$window/$points}]
    set settle [expr {$settle_periods*$period}]
    dict create period $period window $window points $points step $step \
        start [expr {$settle - 2*$step}] stop [expr {$settle + $window + 2*$step}]
}

# ============================================================================
# Levels from records
# ============================================================================

# EMF amplitude in V of a source of available power P dBm behind rs ohm
proc ::linearity_spice::emf {dbm rs} {
    expr {sqrt(8.0*$rs*1e-3*10.0**($dbm/10.0))}
}

# Available power in dBm of each tone of the source column, checked against
# the level the deck asked for.
proc ::linearity_spice::source_levels {source tones window rs dbm} {
    variable level_tolerance
    set levels {}
    foreach frequency $tones {
        set amplitude [spectrum::amplitude $source $frequency $window]
        if {$amplitude <= 0.0} {
            error [format "the source holds no tone at %.10g Hz" $frequency]
        }
        set level [spectrum::available_dbm $amplitude $rs]
        if {abs($level - $dbm) > $level_tolerance} {
            error [format "the source holds %.4f dBm at %.10g Hz, not the %.4f dBm asked for" \
                       $level $frequency $dbm]
        }
        lappend levels $level
    }
    return $levels
}

# Levels of one two-tone record in dB: the input in dBm of available power
# as the mean of the two tones, and the output of both tones and both
# products referred to 1 V, in the keys of benches/twotone.tcl.
proc ::linearity_spice::twotone_levels {record plan f1 f2 output rs dbm} {
    dict with plan {}
    spectrum::on_record $record {
        lassign [spectrum::resample $record [list v(source_emf) v($output)] $window $points] \
            source response
        lassign [source_levels $source [list $f1 $f2] $window $rs $dbm] low high
        set result [dict create input [expr {($low + $high)/2.0}]]
        foreach name {tone_low tone_high product_low product_high} \
                frequency [list $f1 $f2 [expr {2*$f1 - $f2}] [expr {2*$f2 - $f1}]] {
            dict set result $name [spectrum::decibel [spectrum::amplitude $response $frequency $window]]
        }
    }
    return $result
}

# Intercepts of both sides from the levels, with the slope limits and the
# least spread of benches/twotone.tcl. iip3_dbm is the lesser side, and
# iip3_low_dbm that of 2 f1 - f2 against f1.
proc ::linearity_spice::intercepts {levels f1 f2} {
    set inputs [lmap level $levels {dict get $level input}]
    set spread [expr {[tcl::mathfunc::max {*}$inputs] - [tcl::mathfunc::min {*}$inputs]}]
    if {$spread < $twotone::least_spread} {
        error [format "the input levels span %.4g dB, less than %g dB, so they give no slope" \
                   $spread $twotone::least_spread]
    }
    foreach name {tone_low tone_high product_low product_high} \
            label {fundamental fundamental third-order third-order} \
            frequency [list $f1 $f2 [expr {2*$f1 - $f2}] [expr {2*$f2 - $f1}]] \
            nominal [list $twotone::fund_slope $twotone::fund_slope $twotone::im3_slope $twotone::im3_slope] \
            margin [list $twotone::fund_margin $twotone::fund_margin $twotone::im3_margin $twotone::im3_margin] {
        set slope($name) [spectrum::slope $inputs [lmap level $levels {dict get $level $name}]]
        twotone::check_slope [format "%s %.6g GHz" $label [expr {$frequency/1e9}]] \
            $slope($name) $nominal $margin
    }
    set low  [twotone::intercept $levels tone_low product_low]
    set high [twotone::intercept $levels tone_high product_high]
    dict create iip3_dbm [expr {min($low, $high)}] iip3_low_dbm $low iip3_high_dbm $high \
        slope_fund $slope(tone_low) slope_im3 $slope(product_low)
}

# Input in dBm of available power and voltage gain in dB from EMF to
# output of one single-tone record.
proc ::linearity_spice::compression_step {record plan frequency output rs dbm} {
    dict with plan {}
    spectrum::on_record $record {
        lassign [spectrum::resample $record [list v(source_emf) v($output)] $window $points] \
            source response
        set input [lindex [source_levels $source [list $frequency] $window $rs $dbm] 0]
        set gain [expr {[spectrum::decibel [spectrum::amplitude $response $frequency $window]]
                        - [spectrum::decibel [spectrum::amplitude $source $frequency $window]]}]
    }
    dict create path [dict get $record path] input $input gain $gain
}

# 1 dB compression point of the steps, sorted by input, by the procedure
# of benches/compression.tcl.
proc ::linearity_spice::compression_point {steps} {
    if {[llength $steps] < 3} {
        error "a compression point needs three steps or more, not [llength $steps]"
    }
    compression::point [lsort -real -index 1 [lmap step $steps {
        list [dict get $step path] [dict get $step input] [dict get $step gain]
    }]]
}

# ============================================================================
# Runs
# ============================================================================

# Runs a deck in an emptied folder through the characterisation's run. An
# error line in the output fails the run as a bad exit does, since ngspice
# went on through its control block and wrote every record after its
# operating point had found a singular matrix.
proc ::linearity_spice::run {folder deck} {
    set output [::sasha::characterise::run $folder $deck]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|.*fatal|.*aborted|.*timestep too small|.*singular matrix)} $line]} {
            error "$folder: ngspice reported '[string trim $line]'"
        }
    }
    return $folder
}

proc ::linearity_spice::records {folder stem count output} {
    set records {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend records [spectrum::read_record [file join $folder ${stem}_$index.data] \
                             [list v(source_emf) v([string tolower $output])]]
    }
    return $records
}

# Two tones of equal level, tone_spacing apart about frequency, at each
# level in dBm of available power.
proc ::linearity_spice::iip3 {elements device frequencies levels folder} {
    variable twotone_record
    variable twotone_settle
    set ports [ports $elements $device]
    lassign [Frequencies $frequencies] centre spacing
    set f1 [expr {$centre - $spacing/2.0}]
    set f2 [expr {$centre + $spacing/2.0}]
    set plan [time_plan [list $f1 $f2 [expr {2*$f1 - $f2}] [expr {2*$f2 - $f1}]] \
                  $twotone_record $twotone_settle]
    set rs [dict get $ports rs]
    set output [string tolower [dict get $ports output]]
    set emfs [lmap level $levels {emf $level $rs}]
    run $folder [deck $elements $device [list $f1 $f2] $emfs $plan twotone]
    set records [records $folder twotone [llength $levels] $output]
    set result [intercepts [lmap record $records level $levels {
        twotone_levels $record $plan $f1 $f2 $output $rs $level
    }] $f1 $f2]
    dict set result step [dict get $plan step]
    return $result
}

# One tone at frequency, stepped through the levels in dBm of available
# power.
proc ::linearity_spice::p1db {elements device frequencies levels folder} {
    variable tone_record
    variable tone_settle
    set ports [ports $elements $device]
    set frequency [lindex [Frequencies $frequencies] 0]
    set plan [time_plan [list $frequency] $tone_record $tone_settle]
    set rs [dict get $ports rs]
    set output [string tolower [dict get $ports output]]
    set emfs [lmap level $levels {emf $level $rs}]
    run $folder [deck $elements $device [list $frequency] $emfs $plan tone]
    set records [records $folder tone [llength $levels] $output]
    set result [compression_point [lmap record $records level $levels {
        compression_step $record $plan $frequency $output $rs $level
    }]]
    dict set result step [dict get $plan step]
    return $result
}

# frequency and tone_spacing of a dict keyed as the design dict
proc ::linearity_spice::Frequencies {frequencies} {
    lmap key {frequency tone_spacing} {
        if {[catch {dict get $frequencies $key} value]} {
            error "frequencies: key $key is missing"
        }
        if {![string is double -strict $value] || !($value > 0.0 && $value < 1e15)} {
            error "frequencies: $key = '$value' is not a positive number"
        }
        set value
    }
}
