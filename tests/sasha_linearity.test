# ============================================================================
# sasha_linearity.test    Volterra IIP3 and P1dB held against ngspice
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests linearity]
source [file join $root tests linearity_spice.tcl]

set pi 3.14159265358979323846

# ----------------------------------------------------------------------------
# Calculation under test
# ----------------------------------------------------------------------------

# The Volterra series of sasha/lna.tcl on an element list, with the device
# dict and a dict of frequency and tone_spacing. The fault patches apply
# to a copy of the calculation files.
source [file join $root sasha spec.tcl]
source [file join $root sasha characterise.tcl]
source [file join $root sasha size.tcl]
proc calculate {elements device frequencies} {
    ::sasha::lna::volterra $elements $device [dict get $frequencies frequency] \
        [dict get $frequencies tone_spacing]
}
set calculation       calculate
set calculation_files {sasha/lna.tcl models/spiral.tcl}

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

# The calculation and ngspice agreed on the IIP3 within 0.022 dB on the
# stage and within 0.091 dB on the stage fed through 20 kohm. The fault
# linearity_difference_conjugate moves the stage's IIP3 by 0.70 dB, to
# 0.72 dB from ngspice. A tolerance of 0.3 dB is over three times the
# larger agreement and under half the fault.
set iip3_tolerance 0.3

# The third-order P1dB lay 0.12 dB below that of ngspice on the stage,
# where the higher orders are left out. The fault linearity_p1db_exponent
# moves it by 2.78 dB, to 2.65 dB above ngspice. A tolerance of 0.5 dB is
# four times the agreement and under a fifth of the fault.
set p1db_tolerance 0.5

# ngspice gave the intercept of the memoryless stage 0.012 dB from the hand
# figure, and is held to 0.05 dB of it.
set hand_tolerance 0.05

# ok, or a line naming both figures and their difference. A difference on
# the tolerance passes.
proc agree {label calculated measured tolerance} {
    set difference [expr {$calculated - $measured}]
    if {abs($difference) <= $tolerance} {
        return ok
    }
    format "%s: calculated %.4f dBm, ngspice %.4f dBm, %+.4f dB, outside %g dB" \
        $label $calculated $measured $difference $tolerance
}

# Prints a figure of the report beside the test output.
proc report {label calculated measured} {
    puts [format "sasha_linearity: %-28s calculated %9.4f dBm  ngspice %9.4f dBm  difference %+.4f dB" \
              $label $calculated $measured [expr {$calculated - $measured}]]
}

# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

# Q1 of the characterisation record at the typical corner
set device [dict create gm 51.17e-3 ic 1.4e-3 beta 800 cpi 56.8e-15 rb 6.09 re 1.78 cmu 33.6e-15]

# The tones of the design dict, 10 MHz apart about 2.44 GHz
set frequencies [dict create frequency 2.44e9 tone_spacing 10e6]

# A cascode stage matched to 50 ohm at 2.44 GHz. Lb carries a Q of 40 and
# Le a Q of 12 as series resistances. Cin takes the base from the source,
# and the bias resistor alone holds the base at DC. Q2 is a common-base
# transconductance from mid to out at the current of Q1, and the load at
# out is 50 ohm beside an inductor with its loss.
proc stage {{bias 1e6}} {
    global device
    dict with device {}
    list \
        {R source       src     0        50} \
        {L lb           src     lb_loss  14.4e-9} \
        {R lb_series    lb_loss pin      5.5} \
        {C cin          pin     base     1e-12} \
        [list R bias    base    0        $bias] \
        [list R rb      base    bi       $rb] \
        [list R q1_rpi  bi      ei       [expr {$beta/$gm}]] \
        [list C cpi     bi      ei       $cpi] \
        [list G q1_gm   bi      ei       $gm mid ei] \
        [list C cmu     bi      mid      $cmu] \
        [list R re      ei      emitter  $re] \
        {C cex          base    emitter  300e-15} \
        {L le           emitter le_loss  0.4e-9} \
        {R le_series    le_loss 0        0.51} \
        [list G cascode 0       mid      $gm out mid] \
        [list R cascode_base mid 0       [expr {$beta/$gm}]] \
        {L ld           out     ld_loss  5e-9} \
        {R ld_series    ld_loss 0        4} \
        {R load         out     0        50}
}

# A stage without memory. The source drives the base directly, the emitter
# returns through a resistor of x/gm and the base current is nil, so that
# the collector current follows from the EMF by series reversion.
proc memoryless {x} {
    global device
    set gm [dict get $device gm]
    list \
        {R source      src 0   50} \
        [list R q1_rpi src ei  [expr {1e12/$gm}]] \
        [list G q1_gm  src ei  $gm out ei] \
        [list R degeneration ei 0 [expr {$x/$gm}]] \
        {R load        out 0   50}
}

proc memoryless_device {} {
    global device
    dict replace $device beta 1e12
}

# Replaces the element of the given name in an element list.
proc with_element {elements name element} {
    lmap old $elements {expr {[lindex $old 1] eq $name ? $element : $old}}
}

proc without_element {elements name} {
    lsearch -all -inline -not -index 1 $elements $name
}

# Levels of the two-tone runs, 35 to 25 dB below each intercept, and steps
# of the single-tone runs, two in the small-signal region and then 1 or
# 2 dB apart, up to 6.5 dB past the third-order compression point of the
# stage and 15 dB past that of the stage fed through 20 kohm.
set stage_levels {-52 -47 -42}
set stage_steps  {-48 -44 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22}
set stiff_levels {-49 -44 -39}
set stiff_steps  {-48 -44 -30 -28 -26 -24 -22 -20 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8}

# The whole network of the LNA that sasha/lna.tcl builds, at the typical
# corner of the frozen comparison case, with Q1 and Q2 from its stored
# records and the board part Lb of its sizes.
proc lna_parts {} {
    global root
    set folder   [file join $root tests cases compare_frozen]
    set spec     [::sasha::spec::read [file join $folder lna.spec]]
    set sizes    [::sasha::schematic::read_sizes [file join $folder sizes.tcl]]
    set settings [::sasha::characterise::settings $spec typical]
    set q1       [::sasha::characterise::read_device $settings [file join $folder typical]]
    set q2       [::sasha::characterise::cascode_device $settings [file join $folder typical op]]
    list [::sasha::size::design $spec $sizes typical] $q1 $q2 [dict get $sizes lb]
}

proc lna_network {} {
    lassign [lna_parts] design q1 q2 lb
    ::sasha::lna::network $design $q1 $q2 $lb
}

proc lna_device {} {
    lindex [lna_parts] 1
}

# Levels of the LNA, 35 to 25 dB below its intercept, and steps from the
# small-signal region to 0 dBm, 20 dB past its third-order compression
# point
set lna_levels {-46 -41 -36}
set lna_steps  {-48 -44 -30 -26 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0}

# ngspice figures of one run, each run once and kept for the tests that
# read it.
proc measured {name} {
    global scratch device frequencies stage_levels stage_steps stiff_levels stiff_steps lna_levels lna_steps measured_runs
    if {![info exists measured_runs($name)]} {
        set folder [file join $scratch $name]
        switch -- $name {
            stage_iip3      { set figures [linearity_spice::iip3 [stage] $device $frequencies $stage_levels $folder] }
            stage_p1db      { set figures [linearity_spice::p1db [stage] $device $frequencies $stage_steps $folder] }
            stiff_iip3      { set figures [linearity_spice::iip3 [stage 20e3] $device $frequencies $stiff_levels $folder] }
            stiff_p1db      { set figures [linearity_spice::p1db [stage 20e3] $device $frequencies $stiff_steps $folder] }
            lna_iip3        { set figures [linearity_spice::iip3 [lna_network] [lna_device] $frequencies $lna_levels $folder] }
            lna_p1db        { set figures [linearity_spice::p1db [lna_network] [lna_device] $frequencies $lna_steps $folder] }
            memoryless_iip3 {
                set figures [linearity_spice::iip3 [memoryless 2] [memoryless_device] $frequencies \
                                 {-39 -34 -29} $folder]
            }
        }
        set measured_runs($name) $figures
    }
    return $measured_runs($name)
}

# Writes a record as wrdata writes it with wr_singlescale and wr_vecnames.
# Each column is a list of terms {amplitude frequency phase}. The times run
# over the window of a plan with two steps either side.
proc write_record {path columns plan} {
    global pi
    file mkdir [file dirname $path]
    dict with plan {}
    set step [expr {$window/$points}]
    set channel [open $path w]
    puts $channel " time    v(source_emf)    v(out)"
    for {set point 0} {$point <= $points + 4} {incr point} {
        set time [expr {1e-7 + ($point - 2)*$step}]
        set row [list [format %.12e $time]]
        foreach terms $columns {
            set value 0.0
            foreach term $terms {
                lassign $term amplitude frequency phase
                set value [expr {$value + $amplitude*cos(2.0*$pi*$frequency*$time + $phase)}]
            }
            lappend row [format %.12e $value]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    spectrum::read_record $path {v(source_emf) v(out)}
}

# A coarse plan of one common period of 200 ns for written records
set written_plan [dict create window 200e-9 points 4000]

# A two-tone record at P dBm on a cubic of a1 = 5 and a3/a1 = -1/0.03 per
# V^2, whose intercept X^2 = 4/3 * 0.03 V^2 is 0.04 / 400 W, -10 dBm. The
# source's tone at f2 lies offset dB from P.
proc cubic_record {name dbm {offset 0.0}} {
    global scratch written_plan
    set x1 [linearity_spice::emf $dbm 50]
    set x2 [linearity_spice::emf [expr {$dbm + $offset}] 50]
    set c [expr {0.75/0.03}]
    write_record [file join $scratch written $name.data] [list \
        [list [list $x1 2.435e9 0.0] [list $x2 2.445e9 0.0]] \
        [list [list [expr {5.0*$x1}] 2.435e9 0.3] [list [expr {5.0*$x2}] 2.445e9 0.7] \
              [list [expr {5.0*$c*$x1*$x1*$x2}] 2.425e9 1.1] \
              [list [expr {5.0*$c*$x1*$x2*$x2}] 2.455e9 1.9]]] $written_plan
}

# Levels at the inputs P dBm whose outputs in dB are -25 + s (P + 35) at
# the tones and -75 + s (P + 35) at the products, with the slopes s given
# by name. With slopes 1 and 3 each level gives
# P + (50 - 2 (P + 35)) / 2 = -10 dBm.
proc slope_levels {inputs args} {
    set slopes [dict merge {tone_low 1.0 tone_high 1.0 product_low 3.0 product_high 3.0} $args]
    lmap dbm $inputs {
        set level [dict create input $dbm]
        foreach name {tone_low tone_high product_low product_high} base {-25 -25 -75 -75} {
            dict set level $name [expr {$base + [dict get $slopes $name]*($dbm + 35.0)}]
        }
        set level
    }
}

# Steps of a gain in dB that falls from 20 dB at the lowest step, of p0
# mW, with power p in mW as 20 log10(1 - k (p - p0)), 1 dB down at
# point_dbm. The second step lies second_db above the lowest.
proc cubic_steps {point_dbm {second_db 0.0}} {
    set inputs {-50 -46 -20 -19 -18 -17 -16 -15 -14}
    set lowest [expr {10.0**([lindex $inputs 0]/10.0)}]
    set target [expr {10.0**($point_dbm/10.0)}]
    set k [expr {(1.0 - 10.0**(-1.0/20.0))/($target - $lowest)}]
    set index 0
    lmap dbm $inputs {
        incr index
        set gain [expr {20.0 + 20.0*log10(1.0 - $k*(10.0**($dbm/10.0) - $lowest))}]
        if {$index == 2} {
            set gain [expr {20.0 + $second_db}]
        }
        dict create path step_$index input $dbm gain $gain
    }
}

# Copies the calculation files under build/, applies a fault patch to the
# copy and runs the copy's calculation in a child interpreter. A patch
# that does not apply is an error of the test.
proc faulted {name elements} {
    global root scratch calculation_files device frequencies
    set folder [file join $scratch fault_$name]
    file delete -force $folder
    foreach path $calculation_files {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    exec patch -p1 -s -d $folder -i [file join $root tests faults $name.patch]
    set child [interp create]
    try {
        $child eval [list source [file join $folder [lindex $calculation_files 0]]]
        $child eval [list ::sasha::lna::volterra $elements $device [dict get $frequencies frequency] \
                         [dict get $frequencies tone_spacing]]
    } finally {
        interp delete $child
    }
}

# ============================================================================
# 1  Calculation against hand arithmetic
# ============================================================================

# With i = g1 v + g2 v^2 + g3 v^3, g2 = g1^2/(2 IC), g3 = g1^3/(6 IC^2) and
# v = E - R i, series reversion gives a1 = g1 s and
#   a3/a1 = (1 - 2x) / (6 VT^2 (1 + x)^4),  x = g1 R,  s = 1/(1 + x).
# The intercept is E^2 = 4/3 |a1/a3| and the 1 dB point lies where
# 3/4 |a3/a1| E^2 = 1 - 10^(-1/20), both in available power E^2/(8 RS):
#   x = 1:  IIP3 = 16 VT^2/RS,  P1dB = 16 (1 - 10^(-1/20)) VT^2/RS
#   x = 2:  IIP3 = 27 VT^2/RS,  P1dB = 27 (1 - 10^(-1/20)) VT^2/RS
# With VT = 1.4 mA / 51.17 mS = 27.3598 mV and RS = 50 ohm these are
# -6.2062 and -15.8420 dBm for x = 1, -3.9338 and -13.5696 dBm for x = 2.
test sasha_linearity-1.1 {the calculation gives the hand figures of a memoryless stage} -body {
    lmap x {1 2} {
        set figures [$calculation [memoryless $x] [memoryless_device] $frequencies]
        list [format %.4f [dict get $figures iip3_dbm]] [format %.4f [dict get $figures p1db_dbm]]
    }
} -result {{-6.2062 -15.8420} {-3.9338 -13.5696}}

# Without degeneration a3/a1 = 1/(6 VT^2) is positive, the gain expands and
# no 1 dB compression point exists.
test sasha_linearity-1.2 {a stage whose third-order term expands the gain gives no P1dB} -body {
    list [catch {$calculation [memoryless 0.0001] [memoryless_device] $frequencies} message] \
        [string match "*never takes the gain 1 dB down*" $message]
} -result {1 1}

test sasha_linearity-1.3 {the calculation refuses an element of unknown kind and a missing node} -body {
    list [catch {$calculation [linsert [stage] 1 {D d1 bi 0 1e-14}] $device $frequencies}] \
         [catch {$calculation [with_element [stage] rb {R rb base 6.09}] $device $frequencies}]
} -result {1 1}

test sasha_linearity-1.4 {the calculation refuses a network without its source, load or Q1} -body {
    lmap name {source load q1_gm q1_rpi} {
        catch {$calculation [without_element [stage] $name] $device $frequencies}
    }
} -result {1 1 1 1}

# ============================================================================
# 2  Element list to deck
# ============================================================================

test sasha_linearity-2.1 {the deck drives the source through RS and replaces Q1 by the exponential} -body {
    set plan [linearity_spice::time_plan {2.435e9 2.445e9} 1 1]
    set deck [linearity_spice::deck [stage] $device {2.435e9 2.445e9} {0.01 0.02} $plan twotone]
    set found {}
    foreach pattern {
        {^rsource src source_emf 50$}
        {^vtone1 source_emf tone_sum1 dc 0 sin\(0 \{tone_emf\} 2435000000\)$}
        {^vtone2 tone_sum1 0 dc 0 sin\(0 \{tone_emf\} 2445000000\)$}
        {^bq1_gm mid ei i = 0\.0014\*\(exp\(v\(bi,ei\)/0\.0273597811218\) - 1\)$}
        {^bq1_rpi bi ei i = 1\.75e-06\*\(exp\(v\(bi,ei\)/0\.0273597811218\) - 1\)$}
        {^gcascode out mid 0 mid 0\.05117$}
        {^llb src lb_loss 1\.44e-08$}
        {^ccex base emitter 3e-13$}
        {^rload out 0 50$}
        {^alterparam tone_emf = 0\.02$}
        {^wrdata twotone_2\.data v\(source_emf\) v\(out\)$}
        {^rq1_rpi }
        {^gq1_gm }
        {^rsource src 0 }
    } {
        lappend found [regexp -line -- $pattern $deck]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 0 0 0}

test sasha_linearity-2.2 {every transient is bounded by its periods and a fixed step} -body {
    set plan [linearity_spice::time_plan {2.435e9 2.445e9 2.425e9 2.455e9} 1 1]
    set deck [linearity_spice::deck [stage] $device {2.435e9 2.445e9} {0.01 0.02 0.03} $plan twotone]
    set lines [regexp -all -line -inline {^tran .*$} $deck]
    list [llength $lines] [llength [lsort -unique $lines]] \
        [format "%.6g %.6g %.6g" [expr {[dict get $plan start]*1e9}] [expr {[dict get $plan stop]*1e9}] \
             [expr {[dict get $plan step]*1e12}]] \
        [lindex $lines 0]
} -result {3 1 {199.98 400.02 10.1833} {tran 1.0183299389e-11 4.00020366599e-07 1.99979633401e-07 1.0183299389e-11}}

test sasha_linearity-2.3 {a single-tone deck holds one source to ground} -body {
    set plan [linearity_spice::time_plan {2.44e9} 20 1000]
    set deck [linearity_spice::deck [stage] $device {2.44e9} {0.01} $plan tone]
    list [regexp -all -line {^vtone} $deck] \
        [regexp -line {^vtone1 source_emf 0 dc 0 sin\(0 \{tone_emf\} 2440000000\)$} $deck]
} -result {1 1}

test sasha_linearity-2.4 {an element of unknown kind fails} -body {
    linearity_spice::ports [linsert [stage] 1 {D d1 bi 0 1e-14}] $device
} -returnCodes error -result {element 'D d1 bi 0 1e-14' is of unknown kind 'D'}

test sasha_linearity-2.5 {an element without its second node fails} -body {
    linearity_spice::ports [with_element [stage] rb {R rb base 6.09}] $device
} -returnCodes error -result {element 'R rb base 6.09' has 4 fields, not 5}

test sasha_linearity-2.6 {a controlled source without its output node fails} -body {
    linearity_spice::ports [with_element [stage] cascode {G cascode 0 mid 0.05 out}] $device
} -returnCodes error -result {element 'G cascode 0 mid 0.05 out' has 6 fields, not 7}

test sasha_linearity-2.7 {names that ngspice would fold together fail} -body {
    list [catch {linearity_spice::ports [linsert [stage] 1 {R RB base bi 1}] $device} one] $one \
         [catch {linearity_spice::ports [linsert [stage] 1 {R extra Base 0 1e3}] $device} two] $two
} -result {1 {element name rb is given twice} 1 {nodes Base and base differ only in case}}

test sasha_linearity-2.8 {a node that is not a word or that the deck keeps fails} -body {
    list [catch {linearity_spice::ports [linsert [stage] 1 {R extra {b i} 0 1e3}] $device} one] $one \
         [catch {linearity_spice::ports [linsert [stage] 1 {R extra tone_sum1 0 1e3}] $device} two] $two
} -result {1 {element extra has the node 'b i', not a word} 1 {element extra uses the node tone_sum1, which the deck keeps for the EMF}}

test sasha_linearity-2.9 {a garbled value or a resistance of zero fails} -body {
    list [catch {linearity_spice::ports [with_element [stage] re {R re ei emitter 1.78x}] $device} one] $one \
         [catch {linearity_spice::ports [with_element [stage] re {R re ei emitter 0}] $device} two] $two
} -result {1 {element re has the value '1.78x', not a number} 1 {element re of kind R cannot take the value 0}}

test sasha_linearity-2.10 {a network without its source, load or Q1 fails, naming the element} -body {
    lmap name {source load q1_gm q1_rpi} {
        catch {linearity_spice::ports [without_element [stage] $name] $device} message
        set message
    }
} -result {{the network has no element R source} {the network has no element R load} {the network has no element G q1_gm} {the network has no element R q1_rpi}}

test sasha_linearity-2.11 {a source that does not return to ground fails} -body {
    linearity_spice::ports [with_element [stage] source {R source src pin 50}] $device
} -returnCodes error -result {R source and R load must return to node 0}

# The network's gm and beta/gm must match the device within 1e-6.
test sasha_linearity-2.12 {Q1 just inside the device match passes, just past it fails} -body {
    dict with device {}
    set result {}
    foreach fraction {0.99e-6 1.01e-6} {
        set changed [with_element [stage] q1_gm [list G q1_gm bi ei [expr {$gm*(1 + $fraction)}] mid ei]]
        lappend result [catch {linearity_spice::ports $changed $device}]
        set changed [with_element [stage] q1_rpi [list R q1_rpi bi ei [expr {$beta/$gm*(1 - $fraction)}]]]
        lappend result [catch {linearity_spice::ports $changed $device}]
    }
    set result
} -result {0 0 1 1}

test sasha_linearity-2.13 {a device without ic fails} -body {
    linearity_spice::ports [stage] [dict remove $device ic]
} -returnCodes error -result {device: key ic is missing}

# ============================================================================
# 3  Time plan
# ============================================================================

test sasha_linearity-3.1 {the tones and products of the design share a period of 200 ns} -body {
    set plan [linearity_spice::time_plan {2.435e9 2.445e9 2.425e9 2.455e9} 1 1]
    list [format %.6g [dict get $plan period]] [dict get $plan points]
} -result {2e-07 19640}

# 2439 and 2441 MHz share 1 MHz. 2439 and 2441 times 999999 Hz share
# 999999 Hz, a period of 1.000001 us.
test sasha_linearity-3.2 {a common period of 1 us passes, one just longer fails} -body {
    set plan [linearity_spice::time_plan {2.439e9 2.441e9} 1 1]
    list [format %.6g [dict get $plan period]] \
        [catch {linearity_spice::time_plan [list [expr {2439*999999}] [expr {2441*999999}]] 1 1} message] \
        $message
} -result {1e-06 1 {2438997561, 2440997559 Hz share a common period of 1.000001e-06 s, longer than 1e-06 s}}

test sasha_linearity-3.3 {a frequency off whole hertz and a record of no period fail} -body {
    list [catch {linearity_spice::time_plan {2.4350000005e9} 1 1} one] $one \
         [catch {linearity_spice::time_plan {2.44e9} 0 1} two] $two
} -result {1 {2.4350000005e9 Hz is not a whole number of hertz} 1 {record_periods = '0' is not a whole number from 1}}

# ============================================================================
# 4  Figures from written records
# ============================================================================

test sasha_linearity-4.1 {written cubic records give the hand intercept of -10 dBm} -body {
    set levels [lmap dbm {-40 -35 -30} {
        linearity_spice::twotone_levels [cubic_record level_$dbm $dbm] $written_plan \
            2.435e9 2.445e9 out 50 $dbm
    }]
    set figures [linearity_spice::intercepts $levels 2.435e9 2.445e9]
    lmap name {iip3_low_dbm iip3_high_dbm slope_fund slope_im3} {format %.4f [dict get $figures $name]}
} -result {-10.0000 -10.0000 1.0000 3.0000}

test sasha_linearity-4.2 {a record without the tone at f2 fails, naming its file} -body {
    set x [linearity_spice::emf -40 50]
    set record [write_record [file join $scratch written no_tone.data] \
                    [list [list [list $x 2.435e9 0.0]] [list [list [expr {5*$x}] 2.435e9 0.3]]] $written_plan]
    linearity_spice::twotone_levels $record $written_plan 2.435e9 2.445e9 out 50 -40
} -returnCodes error -match glob -result {*/written/no_tone.data: the source holds * dBm at 2445000000 Hz, not the -40.0000 dBm asked for}

test sasha_linearity-4.3 {a source level 0.0099 dB off passes, 0.0101 dB off fails} -body {
    lmap offset {0.0099 0.0101} {
        catch {linearity_spice::twotone_levels [cubic_record offset_$offset -40 $offset] \
                   $written_plan 2.435e9 2.445e9 out 50 -40}
    }
} -result {0 1}

test sasha_linearity-4.4 {every slope just inside its limit passes} -body {
    set figures [linearity_spice::intercepts \
        [slope_levels {-40 -35 -30} tone_low 1.0999 tone_high 0.9001 product_low 3.2999 product_high 2.7001] 2.435e9 2.445e9]
    format %.4f [dict get $figures slope_im3]
} -result 3.2999

test sasha_linearity-4.5 {each slope just past its limit fails, naming its frequency} -body {
    lmap {name slope} {tone_low 1.1001 tone_high 0.8999 product_low 3.3001 product_high 2.6999} {
        catch {linearity_spice::intercepts [slope_levels {-40 -35 -30} $name $slope] 2.435e9 2.445e9} message
        set message
    }
} -result {{the fundamental 2.435 GHz slope is 1.1001, outside 1 plus or minus 0.1, so no IIP3 is given} {the fundamental 2.445 GHz slope is 0.8999, outside 1 plus or minus 0.1, so no IIP3 is given} {the third-order 2.425 GHz slope is 3.3001, outside 3 plus or minus 0.3, so no IIP3 is given} {the third-order 2.455 GHz slope is 2.6999, outside 3 plus or minus 0.3, so no IIP3 is given}}

test sasha_linearity-4.6 {levels spanning 0.999 dB fail, 1.001 dB pass} -body {
    lmap top {-34.501 -34.499} {
        if {[catch {linearity_spice::intercepts [slope_levels [list -35.5 -35.0 $top]] 2.435e9 2.445e9} result]} {
            set result
        } else {
            format %.4f [dict get $result iip3_dbm]
        }
    }
} -result {{the input levels span 0.999 dB, less than 1 dB, so they give no slope} -10.0000}

test sasha_linearity-4.7 {a gain law of a cubic gives its compression point by hand} -body {
    format %.4f [dict get [linearity_spice::compression_point [cubic_steps -16.5]] p1db_dbm]
} -result -16.5000

test sasha_linearity-4.8 {a second step 0.0999 dB off the lowest passes, 0.1001 dB fails} -body {
    list [catch {linearity_spice::compression_point [cubic_steps -16.5 0.0999]}] \
         [catch {linearity_spice::compression_point [cubic_steps -16.5 0.1001]} message] \
         [string match {step_2: the gain of * dB at -46.0000 dBm differs from * by more than 0.1 dB*} $message]
} -result {0 1 1}

test sasha_linearity-4.9 {steps short of 1 dB of compression fail, naming the largest} -body {
    linearity_spice::compression_point [cubic_steps -10.0]
} -returnCodes error -match glob -result {step_9: the gain is 0.* dB below its small-signal value at the largest step of -14.0000 dBm, short of 1 dB}

test sasha_linearity-4.10 {a written tone record gives its input and gain} -body {
    set plan [linearity_spice::time_plan {2.44e9} 20 1]
    set x [linearity_spice::emf -30 50]
    set record [write_record [file join $scratch written tone.data] \
                    [list [list [list $x 2.44e9 0.0]] [list [list [expr {3*$x}] 2.44e9 1.0]]] $plan]
    set step [linearity_spice::compression_step $record $plan 2.44e9 out 50 -30]
    list [format %.4f [dict get $step input]] [format %.4f [dict get $step gain]]
} -result {-30.0000 9.5424}

test sasha_linearity-4.11 {a missing record fails, naming its file} -body {
    file mkdir [file join $scratch empty]
    linearity_spice::records [file join $scratch empty] twotone 1 out
} -returnCodes error -match glob -result {*empty/twotone_1.data*}

# ============================================================================
# 5  ngspice runs
# ============================================================================

test sasha_linearity-5.1 {a deck that ngspice refuses fails, naming its folder} -body {
    linearity_spice::run [file join $scratch refused] "refused deck\nx1 a b nosuch\n.end\n"
} -returnCodes error -match glob -result {*/refused: ngspice exited with status 1, see ngspice.out}

# The base sits between two capacitors with no DC path, so the operating
# point finds a singular matrix, and ngspice then goes on through the
# control block.
test sasha_linearity-5.2 {a network that ngspice cannot solve fails, naming its folder} -body {
    set gm [dict get $device gm]
    set network [list {R source src 0 50} {C cin src bi 1e-12} [list R q1_rpi bi ei [expr {1e12/$gm}]] \
                     [list G q1_gm bi ei $gm out ei] {C emitter ei 0 1e-12} {R load out 0 50}]
    linearity_spice::iip3 $network [memoryless_device] $frequencies {-39 -34 -29} \
        [file join $scratch singular]
} -returnCodes error -match glob -result {*/singular: ngspice reported 'Warning: singular matrix:*}

test sasha_linearity-5.3 {ngspice gives the hand intercept of the memoryless stage} -body {
    set figures [measured memoryless_iip3]
    report "memoryless stage IIP3" -3.9338 [dict get $figures iip3_low_dbm]
    agree "memoryless IIP3" -3.9338 [dict get $figures iip3_low_dbm] $hand_tolerance
} -result ok

# The calculation gives the intercept of 2 f1 - f2 against f1, which is
# iip3_low_dbm of the two-tone run.
test sasha_linearity-5.4 {the calculated IIP3 of the stage agrees with ngspice} -body {
    set figures [measured stage_iip3]
    set calculated [dict get [$calculation [stage] $device $frequencies] iip3_dbm]
    report "stage IIP3" $calculated [dict get $figures iip3_low_dbm]
    agree "stage IIP3" $calculated [dict get $figures iip3_low_dbm] $iip3_tolerance
} -result ok

test sasha_linearity-5.5 {the calculated P1dB of the stage agrees with ngspice} -body {
    set figures [measured stage_p1db]
    set calculated [dict get [$calculation [stage] $device $frequencies] p1db_dbm]
    report "stage P1dB" $calculated [dict get $figures p1db_dbm]
    agree "stage P1dB" $calculated [dict get $figures p1db_dbm] $p1db_tolerance
} -result ok

test sasha_linearity-5.6 {the calculated IIP3 of the stage fed through 20 kohm agrees with ngspice} -body {
    set figures [measured stiff_iip3]
    set calculated [dict get [$calculation [stage 20e3] $device $frequencies] iip3_dbm]
    report "20 kohm stage IIP3" $calculated [dict get $figures iip3_low_dbm]
    agree "20 kohm stage IIP3" $calculated [dict get $figures iip3_low_dbm] $iip3_tolerance
} -result ok

# Through 20 kohm the base is held stiffly at DC, and the third-order term
# puts the 1 dB point at -23.03 dBm. In ngspice the gain fell at most
# 0.80 dB, at -16 dBm, and was 0.61 dB down at -8 dBm. The higher orders
# that the calculation leaves out set the compression of this stage.
test sasha_linearity-5.7 {the calculated P1dB of the stage fed through 20 kohm agrees with ngspice} -constraints {
    knownMiss
} -body {
    set calculated [dict get [$calculation [stage 20e3] $device $frequencies] p1db_dbm]
    set figures [measured stiff_p1db]
    report "20 kohm stage P1dB" $calculated [dict get $figures p1db_dbm]
    agree "20 kohm stage P1dB" $calculated [dict get $figures p1db_dbm] $p1db_tolerance
} -result ok

# The network of the drawn LNA holds the whole block on its board, Q2 and
# the base network of Q2 among it, so the linearity of the product is held
# on the stage that it predicts, against the same stage in ngspice.
test sasha_linearity-5.8 {the calculated IIP3 of the LNA's network agrees with ngspice} -body {
    set figures [measured lna_iip3]
    set calculated [dict get [$calculation [lna_network] [lna_device] $frequencies] iip3_dbm]
    report "LNA IIP3" $calculated [dict get $figures iip3_low_dbm]
    agree "LNA IIP3" $calculated [dict get $figures iip3_low_dbm] $iip3_tolerance
} -result ok

# The third-order term puts the 1 dB point of the LNA's network at
# -20.17 dBm. With the exponential law alone the network did not compress
# by 1 dB up to 0 dBm in ngspice, and its gain rose by 0.38 dB there,
# since RB and the reference's diode hold the base stiffly at DC and the
# rectified current raises the bias. The P1dB that the p1db bench gives
# on the kit's models, -19.27 dBm on the extracted netlist, comes from
# what the equations leave out, such as the collector of Q1 at 0.36 V and
# Q2 at the tank's swing.
test sasha_linearity-5.9 {the calculated P1dB of the LNA's network agrees with ngspice} -constraints {
    knownMiss
} -body {
    set figures [measured lna_p1db]
    set calculated [dict get [$calculation [lna_network] [lna_device] $frequencies] p1db_dbm]
    report "LNA P1dB" $calculated [dict get $figures p1db_dbm]
    agree "LNA P1dB" $calculated [dict get $figures p1db_dbm] $p1db_tolerance
} -result ok

# ============================================================================
# 6  Tolerances and planted faults
# ============================================================================

test sasha_linearity-6.1 {a difference on the tolerance passes, just past it fails} -body {
    list [agree IIP3 -17.25 -17.0 0.25] [agree IIP3 -17.2501 -17.0 0.25]
} -result {ok {IIP3: calculated -17.2501 dBm, ngspice -17.0000 dBm, -0.2501 dB, outside 0.25 dB}}

test sasha_linearity-6.2 {each fault patch says it is a deliberate test bug} -body {
    lmap name {linearity_difference_conjugate linearity_p1db_exponent} {
        set channel [open [file join $root tests faults $name.patch] r]
        set first [gets $channel]
        close $channel
        expr {$first eq "Deliberate test bug for the fault $name."}
    }
} -result {1 1}

test sasha_linearity-6.3 {the IIP3 tolerance fails the dropped conjugate of the difference term} -body {
    set faulty [dict get [faulted linearity_difference_conjugate [stage]] iip3_dbm]
    set measured [dict get [measured stage_iip3] iip3_low_dbm]
    report "stage IIP3, fault" $faulty $measured
    expr {[agree "IIP3" $faulty $measured $iip3_tolerance] ne "ok"}
} -result 1

test sasha_linearity-6.4 {the P1dB tolerance fails 10 for 20 in the exponent of the 1 dB point} -body {
    set faulty [dict get [faulted linearity_p1db_exponent [stage]] p1db_dbm]
    set measured [dict get [measured stage_p1db] p1db_dbm]
    report "stage P1dB, fault" $faulty $measured
    expr {[agree "P1dB" $faulty $measured $p1db_tolerance] ne "ok"}
} -result 1

test sasha_linearity-6.5 {each fault leaves the other figure where it was} -body {
    set clean [$calculation [stage] $device $frequencies]
    list [expr {[dict get [faulted linearity_difference_conjugate [stage]] p1db_dbm] == [dict get $clean p1db_dbm]}] \
         [expr {[dict get [faulted linearity_p1db_exponent [stage]] iip3_dbm] == [dict get $clean iip3_dbm]}]
} -result {1 1}

cleanupTests
