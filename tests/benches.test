# ============================================================================
# benches.test    LNA benches, the sp post script and the NaN note
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set post  [file join $root benches sp_post.tcl]
source [file join $root benches sparam.tcl]
source [file join $root tests bench_run.tcl]

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

# Runs the post script, or a copy of it, on a folder and returns
# {status stdout stderr}.
proc post_run {folder {environment {}} {script {}}} {
    global post
    if {$environment eq ""} {
        set environment [list SIGNOFF_DIR=$folder SIGNOFF_TEMP=27]
    }
    if {$script eq ""} {
        set script $post
    }
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_TEMP {*}$environment \
        [info nameofexecutable] $script > [file join $folder post.out] 2> [file join $folder post.err]}]
    set result [list $status]
    foreach file {post.out post.err} {
        set channel [open [file join $folder $file] r]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

# Post script figures of a folder, or an error when it fails.
proc post_figures {folder {celsius 27} {script {}}} {
    lassign [post_run $folder [list SIGNOFF_DIR=$folder SIGNOFF_TEMP=$celsius] $script] status output message
    if {$status} {
        error "sp_post.tcl failed: $message"
    }
    printed $output
}

# A failing post run must print no figure, and say why on stderr.
proc post_refusal {folder pattern {environment {}}} {
    lassign [post_run $folder $environment] status output message
    list $status [string trim $output] [string match $pattern [string trim $message]]
}

# ----------------------------------------------------------------------------
# Sweep files written for the post script
# ----------------------------------------------------------------------------

# A row is a dict of frequency, s11, s21, s12, s22 and nf. The nominal
# row has mu of 2.368 and K of 2.456.
proc nominal {frequency} {
    dict create frequency $frequency s11 {0.1 0} s21 {4 0} s12 {0.05 0} s22 {0.2 0} nf 2.0
}

proc grid {low step count} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [nominal [expr {$low + $index * $step}]]
    }
    return $rows
}

proc range_rows {} { grid 0.1e9 10e6 991 }
proc band_rows  {} { grid 2.4e9 0.5e6 168 }

proc frequency_key {frequency} { format %.1f $frequency }

# Changes the fields of the row at a frequency, which must be there.
proc change {rows frequency args} {
    set found 0
    set result {}
    foreach row $rows {
        if {[frequency_key [dict get $row frequency]] eq [frequency_key $frequency]} {
            set row [dict merge $row $args]
            set found 1
        }
        lappend result $row
    }
    if {!$found} {
        error "no row at $frequency"
    }
    return $result
}

proc drop {rows frequency} {
    set result {}
    foreach row $rows {
        if {[frequency_key [dict get $row frequency]] ne [frequency_key $frequency]} {
            lappend result $row
        }
    }
    if {[llength $result] == [llength $rows]} {
        error "no row at $frequency"
    }
    return $result
}

proc with_row {rows frequency args} {
    lappend rows [dict merge [nominal $frequency] $args]
    lsort -real -index 1 $rows
}

proc write_sweep {path rows} {
    set channel [open $path w]
    puts $channel " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2 NF NF"
    foreach row $rows {
        set fields [list [format %.10e [dict get $row frequency]]]
        foreach key {s11 s21 s12 s22} {
            foreach part [dict get $row $key] {
                lappend fields [format %.10e $part]
            }
        }
        lappend fields [format %.10e [dict get $row nf]] [format %.10e 0]
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

proc sweep_folder {name range band} {
    global root
    set folder [file join $root build tests benches $name]
    file delete -force $folder
    file mkdir $folder
    write_sweep [file join $folder sp_range.data] $range
    write_sweep [file join $folder sp_band.data] $band
    return $folder
}

# Writes the nominal sweeps and puts the rows of case files from tests/cases
# into the band sweep as they stand, each in place of the row at its
# frequency, so that a row at 2.44 GHz lands on line 82 of sp_band.data.
proc overlay {name args} {
    global root
    set folder [sweep_folder $name [range_rows] [band_rows]]
    set path [file join $folder sp_band.data]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    foreach case $args {
        set channel [open [file join $root tests cases $case] r]
        set rows [lrange [split [string trimright [read $channel] "\n"] "\n"] 1 end]
        close $channel
        foreach row $rows {
            set index 1
            while {$index < [llength $lines] && [frequency_key [lindex [lindex $lines $index] 0]]
                   ne [frequency_key [lindex $row 0]]} {
                incr index
            }
            if {$index == [llength $lines]} {
                error "$case: the band sweep has no row at [lindex $row 0] Hz"
            }
            lset lines $index $row
        }
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $folder
}

proc figure {figures name {digits 4}} {
    format %.${digits}f [dict get $figures $name]
}

# ----------------------------------------------------------------------------
# 1  Stability factors of a fixed S-matrix
# ----------------------------------------------------------------------------

# S11 = 0.5, S21 = 2, S12 = 0.1, S22 = 0.4, all real.
#   D  = 0.5 * 0.4 - 0.1 * 2 = 0
#   mu = (1 - 0.25) / (|0.4 - 0| + 0.2) = 0.75 / 0.6 = 1.25
#   K  = (1 - 0.25 - 0.16 + 0) / (2 * 0.2) = 0.59 / 0.4 = 1.475
test benches-1.1 {mu and K of a real S-matrix worked by hand} -body {
    list [format %.6f [sparam::mu {0.5 0} {2 0} {0.1 0} {0.4 0}]] \
         [format %.6f [sparam::rollett {0.5 0} {2 0} {0.1 0} {0.4 0}]]
} -result {1.250000 1.475000}

# S11 = 0.6j, S21 = 4, S12 = 0.05, S22 = 0.5.
#   D            = 0.6j * 0.5 - 0.05 * 4 = -0.2 + 0.3j,  |D|^2 = 0.13
#   D conj(S11)  = (-0.2 + 0.3j)(-0.6j) = 0.18 + 0.12j
#   S22 - that   = 0.32 - 0.12j,  magnitude sqrt(0.1168) = 0.3417601
#   mu           = (1 - 0.36) / (0.3417601 + 0.2) = 0.64 / 0.5417601 = 1.1813348
#   K            = (1 - 0.36 - 0.25 + 0.13) / (2 * 0.2) = 0.52 / 0.4 = 1.3
test benches-1.2 {mu and K of a complex S-matrix worked by hand} -body {
    list [format %.6f [sparam::mu {0 0.6} {4 0} {0.05 0} {0.5 0}]] \
         [format %.6f [sparam::rollett {0 0.6} {4 0} {0.05 0} {0.5 0}]]
} -result {1.181335 1.300000}

test benches-1.3 {the post script gives the hand values of a fixed S-matrix} -body {
    set matrix {s11 {0 0.6} s21 {4 0} s12 {0.05 0} s22 {0.5 0}}
    set range {}
    foreach row [range_rows] { lappend range [dict merge $row $matrix] }
    set band {}
    foreach row [band_rows] { lappend band [dict merge $row $matrix] }
    set figures [post_figures [sweep_folder fixed_matrix $range $band]]
    list [figure $figures mu_min 6] [figure $figures k_min 6]
} -result {1.181335 1.300000}

# ----------------------------------------------------------------------------
# 2  Least and worst values, in both orders
# ----------------------------------------------------------------------------

# With S11 = 0.1, S21 = 4, S12 = 0.05, a larger S22 lowers mu.
#   S22 = 0.9   D = 0.09 - 0.2 = -0.11,  |0.9 + 0.011| + 0.2 = 1.111,  mu = 0.99 / 1.111 = 0.891089
#   S22 = 0.6   D = 0.06 - 0.2 = -0.14,  |0.6 + 0.014| + 0.2 = 0.814,  mu = 0.99 / 0.814 = 1.216216
test benches-2.1 {mu_min takes the least mu when it comes first} -body {
    set range [change [range_rows] 0.2e9 s22 {0.9 0}]
    set range [change $range 7.0e9 s22 {0.6 0}]
    figure [post_figures [sweep_folder least_first $range [band_rows]]] mu_min 6
} -result 0.891089

test benches-2.2 {mu_min takes the least mu when it comes last} -body {
    set range [change [range_rows] 0.2e9 s22 {0.6 0}]
    set range [change $range 7.0e9 s22 {0.9 0}]
    figure [post_figures [sweep_folder least_last $range [band_rows]]] mu_min 6
} -result 0.891089

# K with the same rows
#   S22 = 0.9   (1 - 0.01 - 0.81 + 0.0121) / 0.4 = 0.4803
#   S22 = 0.6   (1 - 0.01 - 0.36 + 0.0196) / 0.4 = 1.624
test benches-2.3 {k_min takes the least K in both orders} -body {
    set first [change [range_rows] 0.2e9 s22 {0.9 0}]
    set first [change $first 7.0e9 s22 {0.6 0}]
    set last [change [range_rows] 0.2e9 s22 {0.6 0}]
    set last [change $last 7.0e9 s22 {0.9 0}]
    list [figure [post_figures [sweep_folder k_first $first [band_rows]]] k_min] \
         [figure [post_figures [sweep_folder k_last $last [band_rows]]] k_min]
} -result {0.4803 0.4803}

# |S11| of 0.25 is -12.0412 dB and of 0.2 is -13.9794 dB. The rest of the
# band is at 0.1, -20 dB.
test benches-2.4 {s11_max_db takes the worst S11 when it comes first} -body {
    set band [change [band_rows] 2.4105e9 s11 {0 0.25}]
    set band [change $band 2.4705e9 s11 {0.2 0}]
    figure [post_figures [sweep_folder worst_first [range_rows] $band]] s11_max_db
} -result -12.0412

test benches-2.5 {s11_max_db takes the worst S11 when it comes last} -body {
    set band [change [band_rows] 2.4105e9 s11 {0.2 0}]
    set band [change $band 2.4705e9 s11 {0 -0.25}]
    figure [post_figures [sweep_folder worst_last [range_rows] $band]] s11_max_db
} -result -12.0412

# ----------------------------------------------------------------------------
# 3  Band and range edges
# ----------------------------------------------------------------------------

# An S11 of 0.5 is -6.0206 dB. 1 kHz past an edge is outside, 1 kHz short of
# it inside.
test benches-3.1 {a bad S11 1 kHz below the band does not count} -body {
    set range [with_row [range_rows] 2.399999e9 s11 {0.5 0}]
    figure [post_figures [sweep_folder below_band $range [band_rows]]] s11_max_db
} -result -20.0000

test benches-3.2 {a bad S11 1 kHz inside the lower band edge counts} -body {
    set band [with_row [band_rows] 2.400001e9 s11 {0.5 0}]
    figure [post_figures [sweep_folder inside_low [range_rows] $band]] s11_max_db
} -result -6.0206

test benches-3.3 {a bad S11 1 kHz above the band does not count} -body {
    set range [with_row [range_rows] 2.483501e9 s11 {0.5 0}]
    figure [post_figures [sweep_folder above_band $range [band_rows]]] s11_max_db
} -result -20.0000

test benches-3.4 {a bad S11 1 kHz inside the upper band edge counts} -body {
    set band [with_row [band_rows] 2.483499e9 s11 {0.5 0}]
    figure [post_figures [sweep_folder inside_high [range_rows] $band]] s11_max_db
} -result -6.0206

test benches-3.5 {a bad S11 on the band edges counts} -body {
    set low [change [band_rows] 2.4e9 s11 {0.5 0}]
    set high [change [band_rows] 2.4835e9 s11 {0.5 0}]
    list [figure [post_figures [sweep_folder edge_low [range_rows] $low]] s11_max_db] \
         [figure [post_figures [sweep_folder edge_high [range_rows] $high]] s11_max_db]
} -result {-6.0206 -6.0206}

# An S22 of 0.9 gives mu of 0.891089 (benches-2.1).
test benches-3.6 {an unstable point just outside the range does not count} -body {
    set range [with_row [range_rows] 0.0999e9 s22 {0.9 0}]
    set range [with_row $range 10.0001e9 s22 {0.9 0}]
    figure [post_figures [sweep_folder outside_range $range [band_rows]]] mu_min 6
} -result 2.368421

test benches-3.7 {an unstable point just inside the range counts} -body {
    set low [with_row [range_rows] 0.1001e9 s22 {0.9 0}]
    set high [with_row [range_rows] 9.9999e9 s22 {0.9 0}]
    list [figure [post_figures [sweep_folder inside_range_low $low [band_rows]]] mu_min 6] \
         [figure [post_figures [sweep_folder inside_range_high $high [band_rows]]] mu_min 6]
} -result {0.891089 0.891089}

# ----------------------------------------------------------------------------
# 4  Frequency points
# ----------------------------------------------------------------------------

# The centre point is replaced by two points either side, so that the band
# has no step wider than 0.5 MHz and only the centre point is missing.
test benches-4.1 {a band sweep without 2.44 GHz fails} -body {
    set band [with_row [drop [band_rows] 2.44e9] [expr {2.44e9 - 2}]]
    set band [with_row $band [expr {2.44e9 + 2}]]
    post_refusal [sweep_folder no_centre [range_rows] $band] {*no point at 2.44e+09 Hz}
} -result {1 {} 1}

test benches-4.2 {2.44 GHz 0.5 Hz off is found} -body {
    set band [with_row [drop [band_rows] 2.44e9] [expr {2.44e9 + 0.5}] s21 {10 0}]
    figure [post_figures [sweep_folder centre_near [range_rows] $band]] s21_db
} -result 20.0000

test benches-4.3 {a band step wider than 0.5 MHz fails} -body {
    post_refusal [sweep_folder band_gap [range_rows] [drop [band_rows] 2.4305e9]] {*step wider than 500000 Hz}
} -result {1 {} 1}

test benches-4.4 {a band point 2 Hz late fails, 0.5 Hz late passes} -body {
    set late [with_row [drop [band_rows] 2.4305e9] [expr {2.4305e9 + 2}]]
    set near [with_row [drop [band_rows] 2.4305e9] [expr {2.4305e9 + 0.5}]]
    list [post_refusal [sweep_folder band_late [range_rows] $late] {*step wider than 500000 Hz}] \
         [dict exists [post_figures [sweep_folder band_near [range_rows] $near]] mu_min]
} -result {{1 {} 1} 1}

test benches-4.5 {a range step wider than 10 MHz fails} -body {
    post_refusal [sweep_folder range_gap [drop [range_rows] 5.0e9] [band_rows]] {*step wider than 1e+07 Hz}
} -result {1 {} 1}

test benches-4.6 {a sweep without its end points fails} -body {
    list [post_refusal [sweep_folder no_start [drop [range_rows] 0.1e9] [band_rows]] {*no point at 1e+08 Hz}] \
         [post_refusal [sweep_folder no_stop [drop [range_rows] 10e9] [band_rows]] {*no point at 1e+10 Hz}] \
         [post_refusal [sweep_folder no_band_low [drop [range_rows] 2.4e9] [drop [band_rows] 2.4e9]] \
              {*no point at 2.4e+09 Hz}] \
         [post_refusal [sweep_folder no_band_high [range_rows] [drop [band_rows] 2.4835e9]] \
              {*no point at 2.4835e+09 Hz}]
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

# ----------------------------------------------------------------------------
# 5  Missing and garbled input
# ----------------------------------------------------------------------------

# Every refusal names the file, and the line wherever there is one. Line 1
# is the header and the band row at F sits on line 2 + (F - 2.4 GHz) / 0.5 MHz,
# the range row on line 2 + (F - 0.1 GHz) / 10 MHz. The fields of a row are
# the frequency, then S11, S21, S12, S22 and NF in two parts each.
proc garble {name file pattern replacement {all {}}} {
    set folder [sweep_folder $name [range_rows] [band_rows]]
    set path [file join $folder $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {*}$all -line $pattern $text $replacement]
    close $channel
    return $folder
}

test benches-5.1 {a missing sweep file fails} -body {
    set range [sweep_folder no_range [range_rows] [band_rows]]
    file delete [file join $range sp_range.data]
    set band [sweep_folder no_band [range_rows] [band_rows]]
    file delete [file join $band sp_band.data]
    list [post_refusal $range {*/no_range/sp_range.data: no such file}] \
         [post_refusal $band {*/no_band/sp_band.data: no such file}]
} -result {{1 {} 1} {1 {} 1}}

test benches-5.2 {an empty sweep file fails} -body {
    set folder [sweep_folder empty [range_rows] [band_rows]]
    close [open [file join $folder sp_band.data] w]
    set blank [sweep_folder blank_file [range_rows] [band_rows]]
    set channel [open [file join $blank sp_range.data] w]
    puts $channel "\n  \n"
    close $channel
    list [post_refusal $folder {*/empty/sp_band.data: line 1 is empty, the file holds no header}] \
         [post_refusal $blank {*/blank_file/sp_range.data: line 1 is empty, the file holds no header}]
} -result {{1 {} 1} {1 {} 1}}

test benches-5.3 {a NaN in the sweep fails} -body {
    list [post_refusal [garble nan sp_range.data {^( \S+  \S+  )\S+} {\1nan}] \
              {*/nan/sp_range.data: line 2 holds 'nan'}] \
         [post_refusal [garble minus_nan sp_band.data {^( 2\.44\S+  )\S+} {\1-nan}] \
              {*/minus_nan/sp_band.data: line 82 holds '-nan'}] \
         [post_refusal [garble mixed_nan sp_band.data {^( 2\.44\S+  \S+  )\S+} {\1NaN}] \
              {*/mixed_nan/sp_band.data: line 82 holds 'NaN'}] \
         [post_refusal [garble inf sp_band.data {^( 2\.41\S+  \S+  )\S+} {\1inf}] \
              {*/inf/sp_band.data: line 22 holds 'inf'}]
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test benches-5.4 {a garbled line fails} -body {
    list [post_refusal [garble letters sp_range.data {^( 5\.0+e\+08  )\S+} {\1 0.1x}] \
              {*/letters/sp_range.data: line 42 holds '0.1x'}] \
         [post_refusal [garble short sp_band.data {^( 2\.42\S+)  .*$} {\1}] \
              {*/short/sp_band.data: line 42 has 1 fields, not 11}] \
         [post_refusal [garble blank sp_band.data {^( 2\.43\S+  .*)$} "\\1\n"] \
              {*/blank/sp_band.data: line 63 has 0 fields, not 11}] \
         [post_refusal [garble warning sp_range.data {^( 3\.0+e\+08  .*)$} "\\1\nWarning: singular matrix"] \
              {*/warning/sp_range.data: line 23 has 3 fields, not 11}]
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test benches-5.5 {a header other than the sp bench's fails} -body {
    list [post_refusal [garble header sp_band.data {^ frequency.*$} { frequency S_1_1 S_1_1}] \
              {*/header/sp_band.data: line 1 holds the columns 'frequency S_1_1 S_1_1', not the sp bench's*}] \
         [post_refusal [garble no_header sp_range.data {^ frequency.*\n} {}] \
              {*/no_header/sp_range.data: line 1 holds the columns '1.0000000000e+08 *', not the sp bench's*}]
} -result {{1 {} 1} {1 {} 1}}

test benches-5.6 {a missing or garbled temperature or folder fails} -body {
    set folder [sweep_folder environment [range_rows] [band_rows]]
    list [post_refusal $folder {*SIGNOFF_TEMP is not set} [list SIGNOFF_DIR=$folder]] \
         [post_refusal $folder {*'warm' is not a temperature*} [list SIGNOFF_DIR=$folder SIGNOFF_TEMP=warm]] \
         [post_refusal $folder {*SIGNOFF_DIR is not set} [list SIGNOFF_TEMP=27]]
} -result {{1 {} 1} {1 {} 1} {1 {} 1}}

# A double holds at most 1.7976931348623157e308. 1.7976931348623159e308 is
# past the half step to the next power of two and reads as infinite.
test benches-5.7 {a number past the range of a double fails} -body {
    list [post_refusal [garble huge sp_band.data {^( 2\.44\S+  \S+  \S+  )\S+} {\11e400}] \
              {*/huge/sp_band.data: line 82 holds '1e400', beyond the range of a double}] \
         [post_refusal [garble minus_huge sp_range.data {^( 5\.0+e\+08  \S+  )\S+} {\1-1e400}] \
              {*/minus_huge/sp_range.data: line 42 holds '-1e400', beyond the range of a double}] \
         [post_refusal [garble past_largest sp_band.data {^( 2\.44\S+  \S+  \S+  )\S+} {\11.7976931348623159e308}] \
              {*/past_largest/sp_band.data: line 82 holds '1.7976931348623159e308', beyond the range of a double}]
} -result {{1 {} 1} {1 {} 1} {1 {} 1}}

# The largest double is read. As an S21 of the nominal row it takes |D|^2
# in K to 8e613, which overflows, and that refusal names the row too.
test benches-5.8 {the largest double is read, and an overflow from it names the row} -body {
    set folder [garble largest sp_band.data {^( 2\.44\S+  \S+  \S+  )\S+} {\11.7976931348623157e308}]
    set rows [sparam::read_sweep [file join $folder sp_band.data]]
    list [lindex $rows 80 2 0] \
         [post_refusal $folder {*/largest/sp_band.data: line 82: a figure comes out as Inf}]
} -result {1.7976931348623157e+308 {1 {} 1}}

test benches-5.9 {a missing column fails} -body {
    list [post_refusal [garble no_column sp_band.data {[ ]+\S+$} {} -all] \
              {*/no_column/sp_band.data: line 1 holds the columns '* S_2_2 NF', not the sp bench's*}] \
         [post_refusal [garble no_field sp_range.data {^( 7\.0+e\+08  .*)  \S+$} {\1}] \
              {*/no_field/sp_range.data: line 62 has 10 fields, not 11}]
} -result {{1 {} 1} {1 {} 1}}

test benches-5.10 {a sweep of a header alone fails} -body {
    post_refusal [garble header_alone sp_band.data {^ [0-9].*\n} {} -all] \
        {*/header_alone/sp_band.data: line 1 is the last, the file holds no rows}
} -result {1 {} 1}

test benches-5.11 {a folder in place of a sweep file fails} -body {
    set folder [sweep_folder folder_in_place [range_rows] [band_rows]]
    file delete [file join $folder sp_range.data]
    file mkdir [file join $folder sp_range.data]
    post_refusal $folder {*/folder_in_place/sp_range.data: cannot be read*}
} -result {1 {} 1}

# expr reads 010 as octal 8, 18.0618 dB. The sweep holds decimal numbers,
# so an S21 of 010 is 10, 20 dB.
test benches-5.12 {a number with a leading zero is decimal} -body {
    figure [post_figures [garble leading_zero sp_band.data {^( 2\.44\S+  \S+  \S+  )\S+} {\1010}]] s21_db
} -result 20.0000

# A row that the figures cannot use is named by file and line. S11 of 1 has
# no impedance, S21 of 0 no decibel value, and S12 of 0 no K.
test benches-5.13 {a row that breaks a figure is named by file and line} -body {
    list [post_refusal [garble open_input sp_band.data {^( 2\.44\S+  )\S+} {\11}] \
              {*/open_input/sp_band.data: line 82: division by a complex zero}] \
         [post_refusal [garble no_gain sp_band.data {^( 2\.44\S+  \S+  \S+  )\S+} {\10}] \
              {*/no_gain/sp_band.data: line 82: magnitude of zero has no decibel value}] \
         [post_refusal [garble no_feedback sp_range.data {^( 5\.0+e\+08(?:  \S+){4}  )\S+} {\10}] \
              {*/no_feedback/sp_range.data: line 42: K is undefined where S12 S21 vanishes}]
} -result {{1 {} 1} {1 {} 1} {1 {} 1}}

# ----------------------------------------------------------------------------
# 6  Noise figure reference
# ----------------------------------------------------------------------------

# ngspice's NF of 3.0103 dB is a noise factor of 2. At 27 C the added noise
# is 300.15 / 290 of a 290 K source's, so F = 1 + 1.035 = 2.035 and NF is
# 3.0856 dB. At 85 C, F = 1 + 358.15 / 290 = 2.235, 3.4928 dB.
test benches-6.1 {nf_db is referred to a 290 K source} -body {
    set band [change [band_rows] 2.44e9 nf [expr {10 * log10(2)}]]
    set folder [sweep_folder noise_reference [range_rows] $band]
    list [figure [post_figures $folder 27] nf_db] [figure [post_figures $folder 85] nf_db]
} -result {3.0856 3.4928}

# ----------------------------------------------------------------------------
# 7  Benches on stand-in cells
# ----------------------------------------------------------------------------

set ideal  {tests/cases/bench_ideal_package.lib}
set stated {models/package.lib design/lna/board.spice}

test benches-7.1 {dc bench on the resistive stand-in gives the hand values} -body {
    set folder [bench_run dc_resistive benches/dc.sp tests/cases/bench_resistive.spice $ideal 27]
    set figures [log_figures $folder]
    list [figure $figures supply_ma] [figure $figures ic_q1] \
         [figure $figures vbe_q1] [figure $figures vce_q1]
} -result {0.8000 0.4800 0.0600 0.4800}

# A 50 ohm series resistor R between 50 ohm ports, with ideal leads:
#   S11 = S22 = R / (R + 100) = 1/3, -9.5424 dB
#   S21 = 100 / (R + 100) = 2/3, -3.5218 dB
#   Zin = R + 50 = 100 ohm
#   loss = 1 + R / 50 = 2, so F = 1 + (2 - 1) T / 290 (benches-6.1)
#   D = 1/9 - 4/9 = -1/3, mu = (8/9) / (|1/3 + 1/9| + 4/9) = 1, K = (8/9) / (8/9) = 1
test benches-7.2 {sp bench on a series resistor gives the hand values at 27 C} -body {
    set folder [bench_run sp_resistive_27 benches/sp.sp tests/cases/bench_resistive.spice $ideal 27]
    set figures [post_figures $folder 27]
    list [figure $figures s21_db] [figure $figures nf_db] [figure $figures s11_max_db] \
         [figure $figures s22_db] [figure $figures zin_re] [figure $figures zin_im] \
         [figure $figures mu_min] [figure $figures k_min]
} -result {-3.5218 3.0856 -9.5424 -9.5424 100.0000 0.0000 1.0000 1.0000}

test benches-7.3 {sp bench on a series resistor gives the hand noise figure at 85 C} -body {
    set folder [bench_run sp_resistive_85 benches/sp.sp tests/cases/bench_resistive.spice $ideal 85]
    figure [post_figures $folder 85] nf_db
} -result 3.4928

# Both runs use ngspice's reference at the circuit's temperature, and the
# post script's 290 K step is applied to the .noise figure alike.
test benches-7.4 {sp bench NF on the active stand-in matches a .noise run} -body {
    set cell tests/cases/bench_active.spice
    set folder [bench_run sp_active benches/sp.sp $cell $stated 27]
    set bench [dict get [post_figures $folder 27] nf_db]
    set noise [bench_run noise_active tests/cases/bench_noise.sp $cell $stated 27]
    set circuit [dict get [log_figures $noise] nf_circuit_db]
    set difference [expr {abs($bench - [sparam::standard_noise_figure $circuit 27])}]
    expr {$difference < 0.01 && $bench > 0.3 ? "agree" : "$bench dB against $circuit dB at 27 C"}
} -result agree

# The GNDE return carries the emitter current, larger than the collector
# current by about the base current, and within 0.4 percent of it.
test benches-7.5 {ic_q1 of the dc bench is the emitter current of Q1} -body {
    set folder [bench_run dc_active benches/dc.sp tests/cases/bench_active.spice $stated 27 \
        tests/cases/bench_dc_probe.sp]
    set figures [log_figures $folder]
    set excess [expr {[dict get $figures ic_q1] - [dict get $figures ic_probe_ma]}]
    set base [dict get $figures ib_probe_ma]
    list [expr {$excess > 0.9 * $base && $excess < 1.1 * $base}] \
         [expr {$excess < 0.004 * [dict get $figures ic_probe_ma]}] \
         [expr {[dict get $figures vbe_q1] > 0.6}]
} -result {1 1 1}

test benches-7.6 {both benches take the same board network and block instance} -body {
    set found {}
    foreach deck {benches/dc.sp benches/sp.sp} {
        set channel [open [file join $root $deck] r]
        set text [read $channel]
        close $channel
        lappend found [list [regexp -all -inline -line {^\.include .*$} $text] \
                            [regexp -all -inline -line {^(?:vport|xlna).*$} $text]]
    }
    expr {[lindex $found 0] eq [lindex $found 1] ? "same" : $found}
} -result same

# ----------------------------------------------------------------------------
# 8  Centre figures of a hand S-matrix
# ----------------------------------------------------------------------------

# The centre figures of a band sweep whose row at 2.44 GHz comes from a case
# file, with the post script given or a copy of it.
proc centre {name case {script {}}} {
    set figures [post_figures [overlay $name $case] 27 $script]
    lmap figure_name {s21_db nf_db s22_db zin_re zin_im s11_max_db} {
        figure $figures $figure_name
    }
}

# tests/cases/sweep_centre_capacitive.data and sweep_centre_inductive.data
# each hold one row at 2.44 GHz with S21 = 3 + 4j, S12 = 0.02, S22 = 0.15 - 0.2j
# and NF = 3.0103 dB, and S11 = -0.5j or +0.5j. The rest of the band is the
# nominal row, S11 = 0.1.
#   s21_db      20 log10 |3 + 4j| = 20 log10 5 = 13.9794
#   nf_db       3.0856, as in benches-6.1
#   s22_db      20 log10 |0.15 - 0.2j| = 20 log10 0.25 = -12.0412
#               where S11 would give 20 log10 0.5 = -6.0206
#   Zin         50 (1 + S11) / (1 - S11)
#     S11 = -0.5j   (1 - 0.5j) / (1 + 0.5j) = (1 - 0.5j)^2 / 1.25 = (0.75 - j) / 1.25
#                   = 0.6 - 0.8j, so Zin = 30 - j40 ohm, capacitive
#     S11 = +0.5j   (0.75 + j) / 1.25 = 0.6 + 0.8j, so Zin = 30 + j40 ohm, inductive
#   s11_max_db  20 log10 0.5 = -6.0206, worse than the -20 dB of the nominal rows
set hand_capacitive {13.9794 3.0856 -12.0412 30.0000 -40.0000 -6.0206}
set hand_inductive  {13.9794 3.0856 -12.0412 30.0000 40.0000 -6.0206}

test benches-8.1 {centre figures of a capacitive input with S11 unlike S22} -body {
    centre centre_capacitive sweep_centre_capacitive.data
} -result $hand_capacitive

test benches-8.2 {centre figures of an inductive input with S11 unlike S22} -body {
    centre centre_inductive sweep_centre_inductive.data
} -result $hand_inductive

# ----------------------------------------------------------------------------
# 9  Noise figure column
# ----------------------------------------------------------------------------

# An NF of 0 dB is a noise factor of 1 at any source temperature, so nf_db
# is 0 at 27 C. -0.001 dB is the case just past it.
test benches-9.1 {an NF of 0 dB passes and -0.001 dB fails} -body {
    list [figure [post_figures [overlay nf_zero sweep_nf_zero.data]] nf_db] \
         [post_refusal [overlay nf_below_zero sweep_nf_below_zero.data] \
              {*/nf_below_zero/sp_band.data: line 82 holds an NF of -0.001 dB, below 0 dB}]
} -result {0.0000 {1 {} 1}}

# NF is the ninth field of a row. 0.5 GHz is line 42 of the range sweep.
test benches-9.2 {an NF below 0 dB fails outside the band too} -body {
    post_refusal [garble nf_below_zero_range sp_range.data {^( 5\.0+e\+08(?:  \S+){8}  )\S+} {\1-0.001}] \
        {*/nf_below_zero_range/sp_range.data: line 42 holds an NF of -0.001 dB, below 0 dB}
} -result {1 {} 1}

test benches-9.3 {the 290 K step refuses an NF below 0 dB} -body {
    list [catch {sparam::standard_noise_figure -0.001 27} message] $message \
         [sparam::standard_noise_figure 0 27]
} -result {1 {a noise figure of -0.001 dB is below 0 dB} 0.0}

# The imaginary part of NF is held within 1e-9. The case file at the limit
# holds +1e-9 at 2.44 GHz and -1e-9 at 2.45 GHz. The nominal NF of 2 dB is
# F = 10^0.2 = 1.58489, at 27 C F = 1 + 0.58489 * 300.15 / 290 = 1.60536,
# 2.0557 dB.
test benches-9.4 {an NF imaginary part of 1e-9 passes in both signs} -body {
    figure [post_figures [overlay nf_imaginary_at_limit sweep_nf_imaginary_at_limit.data]] nf_db
} -result 2.0557

test benches-9.5 {an NF imaginary part just past 1e-9 fails in both signs} -body {
    list [post_refusal [overlay nf_imaginary_above sweep_nf_imaginary_above_limit.data] \
              {*/nf_imaginary_above/sp_band.data: line 82 holds an NF with an imaginary part of 1.001e-09, more than 1e-09}] \
         [post_refusal [overlay nf_imaginary_below sweep_nf_imaginary_below_limit.data] \
              {*/nf_imaginary_below/sp_band.data: line 82 holds an NF with an imaginary part of -1.001e-09, more than 1e-09}]
} -result {{1 {} 1} {1 {} 1}}

# ----------------------------------------------------------------------------
# 10  Planted faults in a copy of the post script
# ----------------------------------------------------------------------------

# Copies the post script and sparam.tcl under build/, applies a patch of
# tests/faults to the copy and returns the copy's post script. A patch that
# does not apply is an error of the test.
proc fault_copy {name} {
    global root
    set folder [file join $root build tests benches fault_$name]
    file delete -force $folder
    file mkdir [file join $folder benches]
    foreach file {sparam.tcl sp_post.tcl} {
        file copy [file join $root benches $file] [file join $folder benches]
    }
    exec patch -p1 -s -d $folder -i [file join $root tests faults $name.patch]
    return [file join $folder benches sp_post.tcl]
}

# Names the centre figures of a copy that differ from the hand values.
proc deviations {name case hand script} {
    set found {}
    foreach figure_name {s21_db nf_db s22_db zin_re zin_im s11_max_db} \
            value [centre $name $case $script] expected $hand {
        if {$value ne $expected} {
            lappend found $figure_name
        }
    }
    return $found
}

test benches-10.1 {benches-8 catches s22_db taken from S11} -body {
    set script [fault_copy sparam_s22_from_s11]
    list [deviations s22_fault_capacitive sweep_centre_capacitive.data $hand_capacitive $script] \
         [deviations s22_fault_inductive sweep_centre_inductive.data $hand_inductive $script]
} -result {s22_db s22_db}

test benches-10.2 {benches-8 catches a flipped sign of zin_im} -body {
    set script [fault_copy sparam_zin_sign]
    list [deviations zin_fault_capacitive sweep_centre_capacitive.data $hand_capacitive $script] \
         [deviations zin_fault_inductive sweep_centre_inductive.data $hand_inductive $script]
} -result {zin_im zin_im}

# ----------------------------------------------------------------------------
# 11  Impedance into the base of Q1
# ----------------------------------------------------------------------------

# Returns ok, or the two values when they differ by more than a fraction.
proc within {label value expected fraction} {
    if {abs($value - $expected) <= $fraction * abs($expected)} {
        return ok
    }
    format "%s: %.6g against %.6g" $label $value $expected
}

# The model files of the [spice] table of signoff/lna.toml.
# The figures of sections 11 and 12 belong to the hand-sized first cut,
# whose schematic netlist and board parameters tests/cases keeps, since
# SASHA writes the committed design since then. doc/lna_sizing.rst,
# section 4, quotes them.
set block_models {models/inductors.lib models/package.lib tests/cases/lna_first_cut_board.spice}

# The first cut's schematic netlist, netlisted from its lna.sch by
# sasha/bin/netlist_schematic as `make netlist` does.
proc schematic_netlist {} {
    global root
    return [file join $root tests cases lna_first_cut.spice]
}

# Writes a copy of the schematic netlist with each {pattern replacement
# count} substitution made count times, for a variant that tells where the
# note comes from, and returns its path.
proc netlist_variant {name edits} {
    global root
    set channel [open [file join $root [schematic_netlist]] r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement count} $edits {
        set made [regsub -all -line $pattern $text $replacement text]
        if {$made != $count} {
            error "$name: '$pattern' made $made substitutions, not $count"
        }
    }
    set folder [file join $root build tests benches $name-cell]
    file mkdir $folder
    set path [file join $folder lna.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# w = 2 pi 2.44 GHz = 1.533097e10 1/s. On the passive stand-in, with ideal
# leads, the base sees 100 ohm and 1 nH to ground and RFIN adds 1 pF:
#   zbase  = 100 + j w 1 nH                = 100 + j15.331 ohm
#   zrfin  = zbase - j / (w 1 pF)          = 100 + j15.331 - j65.227
#                                          = 100 - j49.896 ohm
#   zadded = 100 + j w 1.05 nH             = 100 + j16.098 ohm
# The second point adds 50 pH in series with GNDE and leaves the real
# part where it was.
test benches-11.1 {zin_base on a passive stand-in gives the hand values} -body {
    set folder [bench_run zin_passive benches/zin_base.sp tests/cases/bench_zin_passive.spice $ideal 27]
    set figures [log_figures $folder]
    list [figure $figures zbase_re 3] [figure $figures zbase_im 3] \
         [figure $figures zrfin_re 3] [figure $figures zrfin_im 3] \
         [figure $figures zadded_re 3] [figure $figures zadded_im 3] \
         [expr {[dict get $figures plain_l]}] [expr {[dict get $figures added_l]}]
} -result {100.000 15.331 100.000 -49.896 100.000 16.098 0.0 5e-11}

test benches-11.2 {zin_base on a cell without a base node fails} -body {
    set folder [file join $root build tests benches zin_no_base_cell]
    file mkdir $folder
    set channel [open [file join $root tests cases bench_zin_passive.spice] r]
    set text [read $channel]
    close $channel
    set cell [file join $folder lna.spice]
    set channel [open $cell w]
    puts $channel [regsub -all {\mbase\M} $text gate]
    close $channel
    list [catch {bench_run zin_no_base benches/zin_base.sp $cell $ideal 27} message] \
         [string match "ngspice failed*" $message]
} -result {1 1}

test benches-11.3 {zin_base with a missing cell netlist fails} -body {
    list [catch {bench_run zin_no_cell benches/zin_base.sp build/lna/missing.spice $block_models 27} message] \
         [string match "ngspice failed*" $message]
} -result {1 1}

# The figures of the schematic at typical, 27 C, are held within 0.5
# percent of those that the bench gave on the schematic of this commit.
# The real part is set against the hand figure of doc/lna_sizing.rst,
# sections 3 and 4:
#   wT      = gm / Ct = 51.17 mS / 227.3 fF     = 2.2512e11 1/s
#   Le      = 1.50 nH spiral + 0.25 nH wires    = 1.75 nH
#   wT Le   = 394.0 ohm,  rb + re = 6.09 + 1.78 = 7.87 ohm
# The effective transit frequency is (Re zbase - rb - re) / (2 pi Le).
# Cin of 1.00 pF gives zbase - zrfin = j / (w Cin) = j65.23 ohm.
test benches-11.4 {zin_base on the schematic against the run and the hand figures} -body {
    set folder [bench_run zin_schematic benches/zin_base.sp [schematic_netlist] $block_models 27]
    set figures [log_figures $folder]
    set pi     3.14159265358979
    set omega  [expr {2 * $pi * 2.44e9}]
    set le     [expr {1.50e-9 + 0.25e-9}]
    set wt_le  [expr {51.17e-3 / 227.3e-15 * $le}]
    set real   [dict get $figures zbase_re]
    set ratio  [expr {$real / $wt_le}]
    set ft     [expr {($real - 6.09 - 1.78) / (2 * $pi * $le)}]
    set cin    [expr {[dict get $figures zbase_im] - [dict get $figures zrfin_im]}]
    puts [format "zin_base: zbase %.2f %+.2fj ohm, zrfin %.2f %+.2fj ohm" $real \
        [dict get $figures zbase_im] [dict get $figures zrfin_re] [dict get $figures zrfin_im]]
    puts [format "zin_base: wT Le %.1f ohm by hand, Re zbase / wT Le = %.3f, effective fT %.1f GHz" \
        $wt_le $ratio [expr {$ft / 1e9}]]
    list [within zbase_re $real 225.84 0.005] \
         [within zbase_im [dict get $figures zbase_im] -272.94 0.005] \
         [within zrfin_re [dict get $figures zrfin_re] 225.89 0.005] \
         [within zrfin_im [dict get $figures zrfin_im] -337.90 0.005] \
         [within cin $cin [expr {1 / ($omega * 1.00e-12)}] 0.01] \
         [format %.2f $ratio]
} -result {ok ok ok ok ok 0.57}

# A 1 H choke in series with RB keeps the bias and opens RB's branch at
# 2.44 GHz, so that the base shows Q1 with Cex and Le alone. The real part
# stays within 1 percent, and the reactance falls by about 30 ohm.
test benches-11.5 {zin_base on the schematic with RB's branch opened at RF} -body {
    set cell [netlist_variant zin_rb_choked [list \
        {^XRB refc base } {XRB refc rb_choke } 1 \
        {^\.ends$} "Lchoke rb_choke base 1\n.ends" 1]]
    set figures [log_figures [bench_run zin_rb_choked benches/zin_base.sp $cell $block_models 27]]
    set real [dict get $figures zbase_re]
    set imaginary [dict get $figures zbase_im]
    puts [format "zin_base: zbase %.2f %+.2fj ohm with RB's branch opened" $real $imaginary]
    list [within zbase_re $real 225.28 0.005] [within zbase_im $imaginary -302.74 0.005] \
         [expr {abs($real / 225.84 - 1) < 0.01}] [within shift [expr {$imaginary + 272.94}] -29.80 0.05]
} -result {ok ok 1 ok}

# ----------------------------------------------------------------------------
# 12  NaN note of the kit on the schematic
# ----------------------------------------------------------------------------

# Whether a bench log holds the kit's NaN note and gmin stepping.
proc newton_notes {folder} {
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    list [string match "*temperature limiting function received NaN*" $log] \
         [string match "*Starting dynamic gmin stepping*" $log]
}

# The first Newton attempt of the operating point fails in the PSP mirror,
# and the self-heating limiter of npn13G2 prints the note (tests/models.test).
# ngspice then converges by gmin stepping. A starting guess on the IREF pin
# avoids the failure and leaves the operating point where it was.
test benches-12.1 {the dc bench note on the schematic comes with gmin stepping and moves no figure} -body {
    set cell [schematic_netlist]
    set plain [bench_run dc_schematic benches/dc.sp $cell $block_models 27]
    set guessed [bench_run dc_schematic_nodeset benches/dc.sp $cell $block_models 27 \
        tests/cases/bench_iref_nodeset.sp]
    set first [log_figures $plain]
    set second [log_figures $guessed]
    set moved {}
    foreach name {supply_ma ic_q1 vbe_q1 vce_q1} {
        if {[within $name [dict get $first $name] [dict get $second $name] 1e-4] ne "ok"} {
            lappend moved $name
        }
    }
    list [newton_notes $plain] [newton_notes $guessed] $moved
} -result {{1 1} {0 0} {}}

# With selft=0 on every npn13G2 no device has a thermal node, and the first
# attempt fails all the same.
test benches-12.2 {without self-heating the schematic's first attempt fails unnoted} -body {
    set cell [netlist_variant dc_no_self_heating {{^(Xq\S+ .* npn13G2 Nx=\d+)$} {\1 selft=0} 12}]
    newton_notes [bench_run dc_no_self_heating benches/dc.sp $cell $block_models 27]
} -result {0 1}

# The four PSP devices of the mirror become level 1 MOSFETs with the same
# w, l and m, whose gate steps ngspice limits. The first attempt converges.
test benches-12.3 {with level 1 MOSFETs in the mirror the schematic converges at once} -body {
    set models ".model nlevel1 nmos level=1 vto=0.4 kp=200u\n"
    append models ".model plevel1 pmos level=1 vto=-0.4 kp=60u\n.ends"
    set cell [netlist_variant dc_level1_mirror [list \
        {^X(M\S+)((?: \S+){4}) sg13_lv_(n|p)mos w=(\S+) l=(\S+) ng=1 m=(\S+)$} {\1\2 \3level1 w=\4 l=\5 m=\6} 4 \
        {^\.ends$} $models 1]]
    newton_notes [bench_run dc_level1_mirror benches/dc.sp $cell $block_models 27]
} -result {0 0}

cleanupTests
