# ============================================================================
# twotone.tcl    third-order intercept and slopes of the ip3 bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval twotone {
    # Frequency plan in Hz. Every frequency is a multiple of 5 MHz.
    variable tone_low      2.435e9
    variable tone_high     2.445e9
    variable product_low   2.425e9
    variable product_high  2.455e9
    variable common_period 200e-9
    variable grid_count    20000

    variable source_resistance 50.0
    variable level_count       3
    variable columns           {v(source_emf) v(rfout_board)}

    # A slope passes on its limit.
    variable fund_slope    1.0
    variable fund_margin   0.1
    variable im3_slope     3.0
    variable im3_margin    0.3

    # Least spread of the input levels for a slope, in dB
    variable least_spread  1.0
}

# Levels of one record in dB: the input in dBm of available power, the mean
# of the two tones in dB, and the output of both tones and both products in
# dB referred to 1 V.
proc twotone::levels {record} {
    variable tone_low
    variable tone_high
    variable product_low
    variable product_high
    variable common_period
    variable grid_count
    variable source_resistance
    spectrum::on_record $record {
        lassign [spectrum::resample $record {v(source_emf) v(rfout_board)} \
                     $common_period $grid_count] source output
        set input_low  [spectrum::available_dbm \
            [spectrum::amplitude $source $tone_low $common_period] $source_resistance]
        set input_high [spectrum::available_dbm \
            [spectrum::amplitude $source $tone_high $common_period] $source_resistance]
        set result [dict create input [expr {($input_low + $input_high) / 2.0}]]
        foreach name {tone_low tone_high product_low product_high} {
            dict set result $name [spectrum::decibel \
                [spectrum::amplitude $output [set $name] $common_period]]
        }
    }
    return $result
}

# Intercept of one side: each product against the tone beside it, with the
# input taken as the mean of the two tones in dB. For y = a1 x + a3 x^3 and
# tone amplitudes X1 and X2, the product at 2 f1 - f2 is 3/4 a3 X1^2 X2
# against a1 X1 at f1, so the intercept X^2 = 4/3 |a1/a3| is X1 X2 times
# their ratio, and likewise at 2 f2 - f1 against f2. The line of slope 1
# and the line of slope 3 fitted through the levels meet at the mean of
# the intercepts of the levels.
proc twotone::intercept {levels tone product} {
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + [dict get $level input]
                       + ([dict get $level $tone] - [dict get $level $product]) / 2.0}]
    }
    expr {$sum / [llength $levels]}
}

proc twotone::check_slope {label value nominal margin} {
    if {!(abs($value - $nominal) <= $margin)} {
        error [format "the %s slope is %.4f, outside %g plus or minus %g, so no IIP3 is given" \
                   $label $value $nominal $margin]
    }
}

# Figures of the records of the three levels, as a list of names and values
# in the order they are printed.
proc twotone::figures {records} {
    variable level_count
    if {[llength $records] != $level_count} {
        error "the bench gives [llength $records] levels, not $level_count"
    }
    intercepts [lmap record $records {levels $record}]
}

# Figures of the levels that twotone::levels gives. iip3_dbm is the lesser
# intercept, and the slopes printed are those of its side. All four slopes
# are checked.
proc twotone::intercepts {levels} {
    variable fund_slope
    variable fund_margin
    variable im3_slope
    variable im3_margin
    variable least_spread
    set inputs [lmap level $levels {dict get $level input}]
    set spread [expr {[tcl::mathfunc::max {*}$inputs] - [tcl::mathfunc::min {*}$inputs]}]
    if {$spread < $least_spread} {
        error [format "the input levels span %.4g dB, less than %g dB, so they give no slope" \
                   $spread $least_spread]
    }
    foreach name {tone_low tone_high product_low product_high} {
        set slope($name) [spectrum::slope $inputs [lmap level $levels {dict get $level $name}]]
    }
    check_slope "fundamental 2.435 GHz" $slope(tone_low)     $fund_slope $fund_margin
    check_slope "fundamental 2.445 GHz" $slope(tone_high)    $fund_slope $fund_margin
    check_slope "third-order 2.425 GHz" $slope(product_low)  $im3_slope  $im3_margin
    check_slope "third-order 2.455 GHz" $slope(product_high) $im3_slope  $im3_margin

    set low  [intercept $levels tone_low product_low]
    set high [intercept $levels tone_high product_high]
    if {$low <= $high} {
        set result [list iip3_dbm $low slope_fund $slope(tone_low) slope_im3 $slope(product_low)]
    } else {
        set result [list iip3_dbm $high slope_fund $slope(tone_high) slope_im3 $slope(product_high)]
    }
    lappend result iip3_low_dbm $low iip3_high_dbm $high
    return $result
}
