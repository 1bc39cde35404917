# ============================================================================
# ip3.test    two-tone and compression benches with their post scripts
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches twotone.tcl]
source [file join $root benches compression.tcl]
source [file join $root tests bench_run.tcl]

set pi    3.14159265358979323846
set ideal {tests/cases/bench_ideal_package.lib}

# ----------------------------------------------------------------------------
# Records written for the post scripts
# ----------------------------------------------------------------------------

# EMF amplitude in V of a 50 ohm source whose available power is P dBm:
# A^2 / (8 * 50 ohm) = 1 mW * 10^(P/10), so A = sqrt(0.4 V^2 * 10^(P/10)).
proc emf {dbm} {
    expr {sqrt(0.4 * 10.0 ** ($dbm / 10.0))}
}

# Writes a record as wrdata writes it with wr_singlescale and wr_vecnames.
# Each column is a list of terms {amplitude frequency phase}, and a term of
# frequency 0 is a DC level. The times run from start in count even steps
# over span, or at the times given.
proc write_record {path names columns start span count {times {}}} {
    global pi
    if {$times eq ""} {
        for {set point 0} {$point <= $count} {incr point} {
            lappend times [expr {$start + $span * $point / double($count)}]
        }
    }
    set channel [open $path w]
    puts $channel " [join [list time {*}$names] {    }]"
    foreach time $times {
        set row [list [format %.10e $time]]
        foreach terms $columns {
            set value 0.0
            foreach term $terms {
                lassign $term amplitude frequency phase
                if {$phase eq ""} {
                    set phase 0.0
                }
                set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
            }
            lappend row [format %.10e $value]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

proc scratch {name} {
    global root
    set folder [file join $root build tests ip3 $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The ip3 records of one folder. Each level is a pair of term lists, the
# source and the output. A record runs in steps of 10 ps from 2 steps
# before 100 ns to 2 steps after 300 ns, as the bench writes its records.
proc ip3_folder {name levels} {
    set folder [scratch $name]
    set index 0
    foreach level $levels {
        incr index
        write_record [file join $folder ip3_level_$index.data] $twotone::columns $level \
            [expr {100e-9 - 20e-12}] [expr {200e-9 + 40e-12}] 20004
    }
    return $folder
}

# A level of a memoryless cubic y = a1 x + a3 x^3 driven by tones of P1 and
# P2 dBm, with the fundamental terms a1 X at each tone and the products
# 3/4 a3 X1^2 X2 and 3/4 a3 X1 X2^2. Output gains at the two tones and a
# change of each product in dB can be given. a1 = 5 and a3/a1 = 1/0.03 per
# V^2 put the intercept at X^2 = 4/3 * 0.03 = 0.04 V^2, which is
# 0.04 / 400 W = 0.1 mW, -10 dBm.
proc cubic_level {low_dbm high_dbm {gain_low 5.0} {gain_high 5.0} {skew_low 0.0} {skew_high 0.0}} {
    set x1 [emf $low_dbm]
    set x2 [emf $high_dbm]
    set c  [expr {0.75 / 0.03}]
    list [list [list $x1 $twotone::tone_low] [list $x2 $twotone::tone_high]] \
         [list [list [expr {$gain_low * $x1}] $twotone::tone_low 0.3] \
               [list [expr {$gain_high * $x2}] $twotone::tone_high 0.7] \
               [list [expr {$gain_low * $c * $x1 * $x1 * $x2 * 10.0 ** ($skew_low / 20.0)}] \
                     $twotone::product_low 1.1] \
               [list [expr {$gain_high * $c * $x1 * $x2 * $x2 * 10.0 ** ($skew_high / 20.0)}] \
                     $twotone::product_high 1.9]]
}

# A level at P dBm, both tones equal, whose outputs in dB referred to 1 V
# are -25 + s (P + 35) at the tones and -75 + s (P + 35) at the products,
# with the slopes s given by name. With slopes 1 and 3 each level gives
# P + (50 - 2 (P + 35)) / 2 = -10 dBm.
proc slope_level {dbm slopes} {
    set x [emf $dbm]
    set terms {}
    foreach name {tone_low tone_high product_low product_high} base {-25 -25 -75 -75} phase {0.3 0.7 1.1 1.9} {
        set level [expr {$base + [dict get $slopes $name] * ($dbm + 35.0)}]
        lappend terms [list [expr {10.0 ** ($level / 20.0)}] [set twotone::$name] $phase]
    }
    list [list [list $x $twotone::tone_low] [list $x $twotone::tone_high]] $terms
}

proc slopes {args} {
    dict merge {tone_low 1.0 tone_high 1.0 product_low 3.0 product_high 3.0} $args
}

proc slope_folder {name args} {
    ip3_folder $name [lmap dbm {-40 -35 -30} {slope_level $dbm [slopes {*}$args]}]
}

# The input steps of benches/p1db.sp
proc deck_list {deck name} {
    global root
    set channel [open [file join $root benches $deck] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^set $name = \\((.*)\\)\\s*$" $text -> list]} {
        error "benches/$deck sets no list $name"
    }
    return [regexp -all -inline {\S+} $list]
}

# The p1db records of one folder. Each step is a dict of input in dBm, the
# amplitude gain from EMF to load as a ratio, and the swing of tank in V.
# tank sits at 1.2 V and mid at 0.4 V. A record runs over 20 periods of
# 2.44 GHz with 2 steps of 1/820 of them either side.
proc p1db_folder {name steps} {
    set folder [scratch $name]
    set period [expr {20 / 2.44e9}]
    set step   [expr {$period / 820}]
    set index 0
    foreach values $steps {
        incr index
        set x [emf [dict get $values input]]
        set columns [list [list [list $x 2.44e9]] \
                          [list [list [expr {[dict get $values ratio] * $x}] 2.44e9 0.4]] \
                          [list {1.2 0} [list [dict get $values swing] 2.44e9]] \
                          [list {0.4 0}]]
        write_record [file join $folder p1db_step_$index.data] $compression::columns $columns \
            [expr {25e-9 - 2 * $step}] [expr {$period + 4 * $step}] 824
    }
    return $folder
}

# Steps at the deck's inputs whose amplitude gain is 5 (1 - k (p - p0)),
# p the input in mW and p0 that of the lowest step, so that it falls
# linearly with power from exactly 5 at the lowest step, and whose tank
# swing is 50 mV at -40 dBm growing 1 dB for each dB.
proc cubic_steps {point_dbm} {
    set inputs [deck_list p1db.sp steps]
    set lowest [expr {10.0 ** ([lindex $inputs 0] / 10.0)}]
    set target [expr {10.0 ** ($point_dbm / 10.0)}]
    set k [expr {(1.0 - 10.0 ** (-1.0 / 20.0)) / ($target - $lowest)}]
    lmap dbm $inputs {
        dict create input $dbm \
            ratio [expr {5.0 * (1.0 - $k * (10.0 ** ($dbm / 10.0) - $lowest))}] \
            swing [expr {0.05 * 10.0 ** (($dbm + 40.0) / 20.0)}]
    }
}

# Runs a post script on a folder and returns {status stdout stderr}.
proc post_run {script folder {environment {}}} {
    global root
    if {$environment eq ""} {
        set environment [list SIGNOFF_DIR=$folder]
    }
    set status [catch {exec env -u SIGNOFF_DIR {*}$environment [info nameofexecutable] \
        [file join $root benches $script] > [file join $folder post.out] 2> [file join $folder post.err]}]
    set result [list $status]
    foreach file {post.out post.err} {
        set channel [open [file join $folder $file] r]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

proc post_figures {script folder} {
    lassign [post_run $script $folder] status output message
    if {$status} {
        error "$script failed: $message"
    }
    printed $output
}

# A failing post run must print no figure, and say why on stderr.
proc refusal {script folder pattern {environment {}}} {
    lassign [post_run $script $folder $environment] status output message
    list $status [string trim $output] [string match $pattern [string trim $message]]
}

proc figure {figures name {digits 4}} {
    format %.${digits}f [dict get $figures $name]
}

proc figures_of {figures names {digits 4}} {
    lmap name $names {figure $figures $name $digits}
}

# Rewrites a file of a folder with one regsub on its lines.
proc garble {folder file pattern replacement} {
    set path [file join $folder $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line $pattern $text $replacement]
    close $channel
    return $folder
}

# ----------------------------------------------------------------------------
# 1  DFT over one whole period
# ----------------------------------------------------------------------------

# A record of 0.3 V at 2.435 GHz, 1 mV at 2.455 GHz, 0.2 V at 2.44 GHz and
# 0.5 V of DC, in steps of 10 ps with margin steps either side of the
# period from 100 to 300 ns. Each tone makes a whole number of cycles in
# 200 ns, so the DFT gives each amplitude alone and nothing at 2.425 or
# 2.445 GHz.
proc tone_record {name {margin 2} {times {}}} {
    set path [file join [scratch $name] record.data]
    write_record $path {v(out)} [list {{0.3 2.435e9 0.7} {1e-3 2.455e9 2.0} {0.2 2.44e9 0.1} {0.5 0}}] \
        [expr {100e-9 - $margin * 10e-12}] [expr {200e-9 + 2 * $margin * 10e-12}] \
        [expr {20000 + 2 * $margin}] $times
    spectrum::read_record $path {v(out)}
}

proc tone_amplitudes {record} {
    set values [lindex [spectrum::resample $record v(out) 200e-9 20000] 0]
    lmap frequency {2.425e9 2.435e9 2.445e9 2.455e9} {
        format %.7f [spectrum::amplitude $values $frequency 200e-9]
    }
}

test ip3-1.1 {the DFT gives the amplitudes of a record by hand} -body {
    tone_amplitudes [tone_record even]
} -result {0.0000000 0.3000000 0.0000000 0.0010000}

# Points moved by up to 3 ps off a 10 ps grid, as the simulator's step
# control leaves them, are resampled by the cubic through four points. Its
# error at 2.44 GHz is of order (2 pi f h)^4 / 24 of the amplitude, 2e-5
# for h = 10 ps, so five digits hold.
test ip3-1.2 {the DFT gives the same amplitudes from uneven points} -body {
    set times {}
    for {set point 0} {$point <= 20004} {incr point} {
        lappend times [expr {100e-9 - 20e-12 + $point * 10e-12 + 3e-12 * sin(0.37 * $point)}]
    }
    lmap value [tone_amplitudes [tone_record uneven 0 $times]] {format %.5f $value}
} -result {0.00000 0.30000 0.00000 0.00100}

# Each grid point needs two record points at or before it and two after
# it. Where the points lie on the grid, one more point either side of the
# period gives them, and a record of the period alone does not.
test ip3-1.3 {a record of one period with no point either side fails} -body {
    set record [tone_record bare 0]
    list [lmap value [tone_amplitudes [tone_record one_more 1]] {format %.4f $value}] \
         [catch {spectrum::resample $record v(out) 200e-9 20000} message] \
         [string match "*/bare/record.data: the record spans 2e-07 s, too short for one whole\
                        period of 2e-07 s with two points either side" $message]
} -result {{0.0000 0.3000 0.0000 0.0010} 1 1}

test ip3-1.4 {a record of less than one period fails} -body {
    set path [file join [scratch part] record.data]
    write_record $path {v(out)} {{{0.3 2.435e9}}} 100e-9 150e-9 15000
    set record [spectrum::read_record $path {v(out)}]
    list [catch {spectrum::resample $record v(out) 200e-9 20000} message] \
         [string match "*/part/record.data: the record spans 1.5e-07 s, too short*" $message]
} -result {1 1}

test ip3-1.5 {a frequency off a whole number of cycles fails} -body {
    set values [lindex [spectrum::resample [tone_record off_cycle] v(out) 200e-9 20000] 0]
    list [catch {spectrum::amplitude $values 2.4375e9 200e-9} message] $message
} -result {1 {2437500000 Hz makes 487.5 cycles in 2e-07 s, not a whole number}}

# Line 2 holds the first point, so the 101st point is on line 102.
test ip3-1.6 {a time that does not rise fails, naming its line} -body {
    set times {}
    for {set point 0} {$point <= 20004} {incr point} {
        lappend times [expr {100e-9 - 20e-12 + $point * 10e-12}]
    }
    lset times 100 [lindex $times 99]
    set record [tone_record repeated 0 $times]
    list [catch {spectrum::resample $record v(out) 200e-9 20000} message] \
         [string match "*/repeated/record.data: line 102 is at 1.0097e-07 s, not after the line before" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
# 2  Intercept and slopes
# ----------------------------------------------------------------------------

set ip3_names {iip3_dbm slope_fund slope_im3 iip3_low_dbm iip3_high_dbm}

test ip3-2.1 {a memoryless cubic gives its intercept of -10 dBm} -body {
    set folder [ip3_folder cubic [lmap dbm {-40 -35 -30} {cubic_level $dbm $dbm}]]
    figures_of [post_figures ip3_post.tcl $folder] $ip3_names
} -result {-10.0000 1.0000 3.0000 -10.0000 -10.0000}

# A product 2 dB stronger lowers the intercept of its side by 1 dB. The
# lesser intercept is printed, with the slopes of its side.
test ip3-2.2 {the stronger lower product sets the intercept} -body {
    set folder [ip3_folder low_strong [lmap dbm {-40 -35 -30} {cubic_level $dbm $dbm 5 5 2 0}]]
    figures_of [post_figures ip3_post.tcl $folder] $ip3_names
} -result {-11.0000 1.0000 3.0000 -11.0000 -10.0000}

test ip3-2.3 {the stronger upper product sets the intercept} -body {
    set folder [ip3_folder high_strong [lmap dbm {-40 -35 -30} {cubic_level $dbm $dbm 5 5 0 2}]]
    figures_of [post_figures ip3_post.tcl $folder] $ip3_names
} -result {-11.0000 1.0000 3.0000 -10.0000 -11.0000}

# With source tones of P + 1 and P - 1 dBm, the lower product is
# 3/4 a3 X1^2 X2 against a1 X1, a ratio of X1 X2 / 0.04 V^2, so the
# intercept is the mean input P plus 10 log10(0.04 / (X1 X2)) / 1 in dB of
# power, -10 dBm on both sides. Taking either tone's own input alone would
# move one side by 1 dB.
test ip3-2.4 {unequal source tones in both orders keep the intercept} -body {
    set stronger_low  [ip3_folder tone_low_strong  [lmap dbm {-40 -35 -30} {
        cubic_level [expr {$dbm + 1}] [expr {$dbm - 1}]}]]
    set stronger_high [ip3_folder tone_high_strong [lmap dbm {-40 -35 -30} {
        cubic_level [expr {$dbm - 1}] [expr {$dbm + 1}]}]]
    list [figures_of [post_figures ip3_post.tcl $stronger_low] $ip3_names] \
         [figures_of [post_figures ip3_post.tcl $stronger_high] $ip3_names]
} -result {{-10.0000 1.0000 3.0000 -10.0000 -10.0000} {-10.0000 1.0000 3.0000 -10.0000 -10.0000}}

# The output gain differs by 2 dB between the tones, and each product comes
# out with the gain of the tone beside it. Each side must pair its product
# with that tone, for pairing it with the other would move it by 1 dB.
test ip3-2.5 {unequal output tones in both orders keep the intercept} -body {
    set low  [ip3_folder gain_low  [lmap dbm {-40 -35 -30} {cubic_level $dbm $dbm 5 [expr {5 / 1.2589254}]}]]
    set high [ip3_folder gain_high [lmap dbm {-40 -35 -30} {cubic_level $dbm $dbm [expr {5 / 1.2589254}] 5}]]
    list [figures_of [post_figures ip3_post.tcl $low] $ip3_names] \
         [figures_of [post_figures ip3_post.tcl $high] $ip3_names]
} -result {{-10.0000 1.0000 3.0000 -10.0000 -10.0000} {-10.0000 1.0000 3.0000 -10.0000 -10.0000}}

# Levels in dB as twotone::levels gives them, at -40, -35 and -30 dBm,
# with the outputs -25 + s (P + 35) at the tones and -75 + s (P + 35) at the
# products for the slopes s given by name. With slopes 1 and 3 each level
# gives P + (50 - 2 (P + 35)) / 2 = -10 dBm, and so does their mean
# whatever the slopes, since the levels are centred on -35 dBm.
proc slope_levels {args} {
    set slopes [slopes {*}$args]
    lmap dbm {-40 -35 -30} {
        set level [dict create input $dbm]
        foreach name {tone_low tone_high product_low product_high} base {-25 -25 -75 -75} {
            dict set level $name [expr {$base + [dict get $slopes $name] * ($dbm + 35.0)}]
        }
        set level
    }
}

# Each slope just inside its limit passes and just past it fails, on both
# tones and both products.
test ip3-2.6 {every slope just inside its limit passes} -body {
    set results {}
    foreach {name value} {tone_low 1.0999 tone_low 0.9001 tone_high 1.0999 tone_high 0.9001
                          product_low 3.2999 product_low 2.7001 product_high 3.2999 product_high 2.7001} {
        lappend results [format %.4f [dict get [twotone::intercepts [slope_levels $name $value]] iip3_dbm]]
    }
    lsort -unique $results
} -result -10.0000

test ip3-2.7 {every slope just past its limit fails, naming the slope} -body {
    set results {}
    foreach {name value label nominal} {
        tone_low     1.1001 {fundamental 2.435 GHz} {1 plus or minus 0.1}
        tone_low     0.8999 {fundamental 2.435 GHz} {1 plus or minus 0.1}
        tone_high    1.1001 {fundamental 2.445 GHz} {1 plus or minus 0.1}
        tone_high    0.8999 {fundamental 2.445 GHz} {1 plus or minus 0.1}
        product_low  3.3001 {third-order 2.425 GHz} {3 plus or minus 0.3}
        product_low  2.6999 {third-order 2.425 GHz} {3 plus or minus 0.3}
        product_high 3.3001 {third-order 2.455 GHz} {3 plus or minus 0.3}
        product_high 2.6999 {third-order 2.455 GHz} {3 plus or minus 0.3}} {
        lappend results [list [catch {twotone::intercepts [slope_levels $name $value]} message] \
            [expr {$message eq "the $label slope is $value, outside $nominal, so no IIP3 is given"}]]
    }
    lsort -unique $results
} -result {{1 1}}

# The post script prints no figure when a slope fails.
test ip3-2.8 {a slope past its limit in the records stops the post script} -body {
    refusal ip3_post.tcl [slope_folder past_product_high product_high 3.3001] \
        "ip3_post.tcl: the third-order 2.455 GHz slope is 3.3001, outside 3 plus or minus 0.3, so no IIP3 is given"
} -result {1 {} 1}

# The levels must span 1 dB or more for a slope.
test ip3-2.9 {input levels spanning just under 1 dB fail, just over pass} -body {
    set narrow [ip3_folder narrow [lmap dbm {-35.4995 -35 -34.5} {cubic_level $dbm $dbm}]]
    set wide   [ip3_folder wide   [lmap dbm {-35.5005 -35 -34.5} {cubic_level $dbm $dbm}]]
    list [refusal ip3_post.tcl $narrow "ip3_post.tcl: the input levels span 0.9995 dB, less than 1 dB,*"] \
         [figure [post_figures ip3_post.tcl $wide] iip3_dbm]
} -result {{1 {} 1} -10.0000}

test ip3-2.10 {a level without output fails, naming its file} -body {
    set levels [lmap dbm {-40 -35 -30} {cubic_level $dbm $dbm}]
    lset levels 1 1 {}
    refusal ip3_post.tcl [ip3_folder no_output $levels] \
        "ip3_post.tcl: */no_output/ip3_level_2.data: an amplitude of 0.0 V has no decibel value"
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# 3  Missing and garbled ip3 records
# ----------------------------------------------------------------------------

# Copies of one folder of cubic records, written once for the suite
proc cubic_folder {name} {
    global pristine
    if {![info exists pristine]} {
        set pristine [ip3_folder pristine [lmap dbm {-40 -35 -30} {cubic_level $dbm $dbm}]]
    }
    set folder [scratch $name]
    foreach file [glob -directory $pristine ip3_level_*.data] {
        file copy $file $folder
    }
    return $folder
}

test ip3-3.1 {a missing level record fails, naming it} -body {
    set folder [cubic_folder missing]
    file delete [file join $folder ip3_level_3.data]
    refusal ip3_post.tcl $folder "ip3_post.tcl: */missing/ip3_level_3.data: no such file"
} -result {1 {} 1}

# Line 1 is the header and the first point is 20 ps before 100 ns, so the
# point at 101 ns, the 103rd, is on line 104.
test ip3-3.2 {a garbled field fails, naming file and line} -body {
    list [refusal ip3_post.tcl [garble [cubic_folder letters] ip3_level_2.data {^( 1\.0100000000e-07  )\S+} {\10.1x}] \
              "ip3_post.tcl: */letters/ip3_level_2.data: line 104 holds '0.1x'"] \
         [refusal ip3_post.tcl [garble [cubic_folder nan] ip3_level_1.data {^( 1\.0100000000e-07  \S+  )\S+} {\1nan}] \
              "ip3_post.tcl: */nan/ip3_level_1.data: line 104 holds 'nan'"] \
         [refusal ip3_post.tcl [garble [cubic_folder short] ip3_level_3.data {^( 1\.0100000000e-07  \S+)  \S+$} {\1}] \
              "ip3_post.tcl: */short/ip3_level_3.data: line 104 has 2 fields, not 3"] \
         [refusal ip3_post.tcl [garble [cubic_folder huge] ip3_level_3.data {^( 1\.0100000000e-07  )\S+} {\11e400}] \
              "ip3_post.tcl: */huge/ip3_level_3.data: line 104 holds '1e400', beyond the range of a double"]
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test ip3-3.3 {a header other than the bench's fails} -body {
    refusal ip3_post.tcl [garble [cubic_folder header] ip3_level_1.data {^ time.*$} { time v(rfout_board) v(source_emf)}] \
        "ip3_post.tcl: */header/ip3_level_1.data: line 1 holds the columns 'time v(rfout_board) v(source_emf)',\
         not 'time v(source_emf) v(rfout_board)'"
} -result {1 {} 1}

test ip3-3.4 {an empty record and a header alone fail} -body {
    set empty [cubic_folder empty]
    close [open [file join $empty ip3_level_2.data] w]
    set alone [cubic_folder alone]
    set channel [open [file join $alone ip3_level_1.data] w]
    puts $channel " time  v(source_emf)  v(rfout_board)"
    close $channel
    list [refusal ip3_post.tcl $empty "ip3_post.tcl: */empty/ip3_level_2.data: line 1 is empty, the file holds no header"] \
         [refusal ip3_post.tcl $alone "ip3_post.tcl: */alone/ip3_level_1.data: line 1 is the last, the file holds no rows"]
} -result {{1 {} 1} {1 {} 1}}

test ip3-3.5 {a record cut short by a stopped run fails} -body {
    set folder [garble [cubic_folder cut] ip3_level_2.data {^ 2\.0.*(\n.*)*} {}]
    refusal ip3_post.tcl $folder "ip3_post.tcl: */cut/ip3_level_2.data: the record spans * s, too short for one whole period*"
} -result {1 {} 1}

test ip3-3.6 {a missing run folder fails} -body {
    set folder [cubic_folder environment]
    refusal ip3_post.tcl $folder "ip3_post.tcl: SIGNOFF_DIR is not set" [list PATH=$::env(PATH)]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# 4  Compression point
# ----------------------------------------------------------------------------

set p1db_names {p1db_dbm vce_q2_peak gain_db}

# The amplitude gain 5 is a transducer gain of 4 * 25 = 100, 20 dB. The
# peak VCE of the largest step is 1.2 V + swing - 0.4 V, with a swing of
# 50 mV * 10^((-14 + 40) / 20) = 0.997631 V at -14 dBm, 1.797631 V. The
# gain falls linearly with power, as that of a cubic does, so the point
# between -21 and -20 dBm is found exactly.
test ip3-4.1 {the compression point of a cubic gain law by hand} -body {
    figures_of [post_figures p1db_post.tcl [p1db_folder cubic [cubic_steps -20.5]]] $p1db_names
} -result {-20.5000 1.7976 20.0000}

test ip3-4.2 {a compression of 1 dB on a step gives that step} -body {
    figure [post_figures p1db_post.tcl [p1db_folder on_step [cubic_steps -20]]] p1db_dbm
} -result -20.0000

# The steps are taken by their measured input, so the largest one gives the
# peak VCE wherever its record stands.
test ip3-4.3 {the steps in reverse and shuffled order give the same figures} -body {
    set steps [cubic_steps -20.5]
    set reversed [lreverse $steps]
    set shuffled [list {*}[lrange $steps 9 end] {*}[lrange $steps 0 8]]
    list [figures_of [post_figures p1db_post.tcl [p1db_folder reversed $reversed]] $p1db_names] \
         [figures_of [post_figures p1db_post.tcl [p1db_folder shuffled $shuffled]] $p1db_names]
} -result {{-20.5000 1.7976 20.0000} {-20.5000 1.7976 20.0000}}

# A gain that stays within 1 dB up to the largest step gives no point.
test ip3-4.4 {a gain short of 1 dB of compression fails, naming the largest step} -body {
    set steps [cubic_steps -12]
    refusal p1db_post.tcl [p1db_folder short_of_point $steps] \
        "p1db_post.tcl: */short_of_point/p1db_step_17.data: the gain is 0.* dB below its small-signal value at\
         the largest step of -14.0000 dBm, short of 1 dB"
} -result {1 {} 1}

# Where the compression passes 1 dB at -22 dBm, comes back and passes it
# again, the first crossing counts, between -23 and -22 dBm.
test ip3-4.5 {the first step past 1 dB of compression counts} -body {
    set steps {}
    foreach values [cubic_steps -16.5] {
        switch -- [dict get $values input] {
            -22 { dict set values ratio [expr {5.0 * 10.0 ** (-1.2 / 20.0)}] }
            -21 { dict set values ratio [expr {5.0 * 10.0 ** (-0.5 / 20.0)}] }
        }
        lappend steps $values
    }
    set p1db [dict get [post_figures p1db_post.tcl [p1db_folder first_crossing $steps]] p1db_dbm]
    expr {$p1db > -23.0 && $p1db < -22.0}
} -result 1

# The second step may differ from the lowest by 0.1 dB, either way.
test ip3-4.6 {a second step 0.0999 dB off the lowest passes, 0.1001 dB fails} -body {
    set results {}
    foreach change {-0.0999 0.0999 -0.1001 0.1001} {
        set steps [cubic_steps -20.5]
        set second [lindex $steps 1]
        dict set second ratio [expr {5.0 * 10.0 ** ($change / 20.0)}]
        lset steps 1 $second
        lassign [post_run p1db_post.tcl [p1db_folder second_$change $steps]] status output message
        lappend results [expr {$status ? [string match "*the lowest step is not small-signal" [string trim $message]] : "pass"}]
    }
    return $results
} -result {pass pass 1 1}

test ip3-4.7 {two steps at the same input fail} -body {
    set steps [cubic_steps -20.5]
    lset steps 5 [lindex $steps 4]
    refusal p1db_post.tcl [p1db_folder same_input $steps] "p1db_post.tcl: * and *: two steps at -26.0000 dBm"
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# 5  Missing and garbled p1db records
# ----------------------------------------------------------------------------

test ip3-5.1 {a missing step record fails, naming it} -body {
    set folder [p1db_folder missing [cubic_steps -20.5]]
    file delete [file join $folder p1db_step_17.data]
    refusal p1db_post.tcl $folder "p1db_post.tcl: */missing/p1db_step_17.data: no such file"
} -result {1 {} 1}

# The first point is 2 steps before 25 ns, so the point at 25 ns is the
# third and on line 4.
test ip3-5.2 {a garbled step record fails, naming file and line} -body {
    list [refusal p1db_post.tcl [garble [p1db_folder letters [cubic_steps -20.5]] p1db_step_3.data \
              {^( 2\.5000000000e-08(?:  \S+){3}  )\S+} {\1-0.4-}] \
              "p1db_post.tcl: */letters/p1db_step_3.data: line 4 holds '-0.4-'"] \
         [refusal p1db_post.tcl [garble [p1db_folder inf [cubic_steps -20.5]] p1db_step_9.data \
              {^( 2\.5000000000e-08  )\S+} {\1inf}] \
              "p1db_post.tcl: */inf/p1db_step_9.data: line 4 holds 'inf'"] \
         [refusal p1db_post.tcl [garble [p1db_folder warning [cubic_steps -20.5]] p1db_step_1.data \
              {^( 2\.5000000000e-08  .*)$} "\\1\nWarning: timestep too small"] \
              "p1db_post.tcl: */warning/p1db_step_1.data: line 5 has 4 fields, not 5"]
} -result {{1 {} 1} {1 {} 1} {1 {} 1}}

test ip3-5.3 {a record without the probes of Q2 fails} -body {
    refusal p1db_post.tcl [garble [p1db_folder no_probe [cubic_steps -20.5]] p1db_step_2.data \
        {^ time.*$} { time v(source_emf) v(rfout_board) v(xlna.tank)}] \
        "p1db_post.tcl: */no_probe/p1db_step_2.data: line 1 holds the columns\
         'time v(source_emf) v(rfout_board) v(xlna.tank)', not '*v(xlna.mid)'"
} -result {1 {} 1}

test ip3-5.4 {a step record short of its 20 periods fails} -body {
    set folder [garble [p1db_folder cut [cubic_steps -20.5]] p1db_step_6.data {^ 3\.0.*(\n.*)*} {}]
    refusal p1db_post.tcl $folder "p1db_post.tcl: */cut/p1db_step_6.data: the record spans * s, too short*"
} -result {1 {} 1}

test ip3-5.5 {a missing run folder fails} -body {
    refusal p1db_post.tcl [scratch p1db_environment] "p1db_post.tcl: SIGNOFF_DIR is not set" [list PATH=$::env(PATH)]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# 6  Benches on behavioural stand-ins
# ----------------------------------------------------------------------------

# tests/cases/bench_cubic.spice loads RFIN with 50 ohm and drives RFOUT with
# y = a1 x + a3 x^3, a1 = 10 and a3 = -1000 per V^2. With ideal leads and
# Lb the 50 ohm source puts x = A / 2 on RFIN for an EMF amplitude A.
#   intercept in x       X^2 = 4/3 |a1/a3| = 4/3 * 0.01 = 0.013333 V^2
#   source EMF           A = 2 X, available power A^2 / 400 ohm = X^2 / 100 ohm
#                        = 1.3333e-4 W, -8.7506 dBm
#   1 dB compression     X^2 = (1 - 10^(-1/20)) 4/3 |a1/a3| = 0.108749 * 0.013333
#                        = 1.44999e-3 V^2, 1.44999e-5 W, -18.3863 dBm
#                        that is 10 log10(0.108749) = -9.6357 dB from the intercept
#   small-signal gain    y = 10 x = 5 A, 4 * 25 = 100, 20 dB
# Two tones compress each fundamental by 9/4 |a3/a1| X^2 as a ratio, 0.2 dB
# at -30 dBm, which lowers the mean intercept of the three levels by about
# 0.05 dB. With the default reltol of 1e-3 the simulator left the products
# at -40 and -35 dBm about 0.2 dB low, raising the intercept by about as
# much, and with reltol=1e-6 within 0.01 dB of 3/4 a3 X^3.
set cubic tests/cases/bench_cubic.spice

proc stand_in {name deck cell script} {
    global ideal
    set folder [bench_run $name benches/$deck $cell $ideal 27]
    post_run $script $folder
}

test ip3-6.1 {the ip3 bench on a cubic stand-in gives the hand intercept} -body {
    lassign [stand_in cubic_ip3 ip3.sp $cubic ip3_post.tcl] status output message
    set figures [printed $output]
    set iip3 [dict get $figures iip3_dbm]
    puts [format "ip3 on the cubic stand-in: %.4f dBm against -8.7506 dBm by hand, slopes %.4f and %.4f" \
        $iip3 [dict get $figures slope_fund] [dict get $figures slope_im3]]
    list $status [expr {abs($iip3 + 8.7506) < 0.2}] \
         [expr {abs([dict get $figures iip3_low_dbm] - [dict get $figures iip3_high_dbm]) < 0.01}]
} -result {0 1 1}

# The peak of y on the largest step, -14 dBm, with X^2 = 0.1 * 10^(-1.4)
# = 3.98107e-3 V^2, lies inside the swing where dy/dx = a1 + 3 a3 x^2 = 0,
# x = sqrt(1/300) = 0.0577350 V and y = 0.577350 - 0.192450 = 0.384900 V.
# tank is VCC + y and mid 0.8 V, so the peak VCE is 0.4 + 0.384900 V.
test ip3-6.2 {the p1db bench on a cubic stand-in gives the hand figures} -body {
    lassign [stand_in cubic_p1db p1db.sp $cubic p1db_post.tcl] status output message
    set p1db [dict get [printed $output] p1db_dbm]
    lassign [stand_in cubic_ip3_for_p1db ip3.sp $cubic ip3_post.tcl] - ip3_output
    set iip3 [dict get [printed $ip3_output] iip3_dbm]
    set figures [printed $output]
    puts [format "p1db on the cubic stand-in: %.4f dBm against -18.3863 dBm, %.4f dB from the intercept\
                  against -9.6357 dB by hand" $p1db [expr {$p1db - $iip3}]]
    list $status [expr {abs($p1db + 18.3863) < 0.2}] [expr {abs($p1db - $iip3 + 9.6357) < 0.2}] \
         [format %.3f [dict get $figures vce_q2_peak]] [format %.2f [dict get $figures gain_db]]
} -result {0 1 1 0.785 19.99}

test ip3-6.3 {a stand-in whose products grow as the square of the input fails} -body {
    lassign [stand_in odd_square_ip3 ip3.sp tests/cases/bench_odd_square.spice ip3_post.tcl] status output message
    list $status [string trim $output] \
         [string match "ip3_post.tcl: the third-order 2.425 GHz slope is 2.0*, outside 3 plus or minus 0.3,\
                        so no IIP3 is given" [string trim $message]]
} -result {1 {} 1}

# The gain grows as the input to the power 0.2, and the cubic term of
# a3 = -100 per V^2 takes under 0.02 dB from it at -30 dBm.
test ip3-6.4 {a stand-in whose fundamental grows 1.2 dB for each dB fails} -body {
    lassign [stand_in level_gain_ip3 ip3.sp tests/cases/bench_level_gain.spice ip3_post.tcl] status output message
    list $status [string trim $output] \
         [string match "ip3_post.tcl: the fundamental 2.435 GHz slope is 1.19*, outside 1 plus or minus 0.1,\
                        so no IIP3 is given" [string trim $message]]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# 7  Decks, post scripts and layout labels
# ----------------------------------------------------------------------------

proc file_text {path} {
    global root
    set channel [open [file join $root $path] r]
    set text [read $channel]
    close $channel
    return $text
}

test ip3-7.1 {the decks give the post scripts their counts of levels and steps} -body {
    list [llength [deck_list ip3.sp levels]] $twotone::level_count \
         [llength [deck_list p1db.sp steps]] $compression::step_count
} -result {3 3 17 17}

test ip3-7.2 {the decks drive the frequencies that the post scripts analyse} -body {
    set ip3 [file_text benches/ip3.sp]
    set p1db [file_text benches/p1db.sp]
    list [regexp -all -inline {sin\(0 \{tone_emf\} ([0-9.]+g)\)} $ip3] \
         [regexp -all -inline {sin\(0 \{tone_emf\} ([0-9.]+g)\)} $p1db] \
         [expr {$twotone::tone_low}] [expr {$twotone::tone_high}] [expr {$compression::tone}]
} -result {{{sin(0 {tone_emf} 2.435g)} 2.435g {sin(0 {tone_emf} 2.445g)} 2.445g} {{sin(0 {tone_emf} 2.44g)} 2.44g} 2435000000.0 2445000000.0 2440000000.0}

# Inner nets must be labelled in the top cell of layout/lna.tcl and be nets
# of the schematic, so that a probe reaches them on every netlist.
test ip3-7.3 {every inner net a bench probes is labelled in the layout and the schematic} -body {
    set layout [file_text layout/lna.tcl]
    set labels [concat \
        [regexp -all -inline -line {^label_net\s+(\S+)} $layout] \
        [regexp -all -inline -line {^foreach net \{([^\}]*)\} \{\s*$} $layout]]
    set labelled {}
    foreach {- names} $labels {
        lappend labelled {*}$names
    }
    set schematic {}
    foreach {- name} [regexp -all -inline {lab=([^\s\}]+)} [file_text design/lna/lna.sch]] {
        lappend schematic $name
    }
    set missing {}
    foreach deck [lsort [glob -directory [file join $root benches] *.sp]] {
        foreach {- net} [regexp -all -inline {v\(xlna\.(\w+)\)} [file_text benches/[file tail $deck]]] {
            if {$net ni $labelled || $net ni $schematic} {
                lappend missing [file tail $deck]:$net
            }
        }
    }
    list [expr {"tank" in $labelled && "mid" in $labelled}] [lsort -unique $missing]
} -result {1 {}}

test ip3-7.4 {the benches take the board network and the block as sp and dc do} -body {
    set found {}
    foreach deck {dc.sp ip3.sp p1db.sp} {
        set text [file_text benches/$deck]
        lappend found [list [regexp -all -inline -line {^\.include .*$} $text] \
                            [regexp -all -inline -line {^xlna .*$} $text]]
    }
    lsort -unique $found
} -result {{{{.include board_network.inc}} {{xlna  rfin_die rfout_die vcc_die gnde_die gnd_die iref_die  lna}}}}

cleanupTests
