# ============================================================================
# spectrum.tcl    transient records and their DFT over whole periods
# ============================================================================
#
# A record is a dict with the keys path, time and columns. columns maps each
# written vector to its list of values, one for each time point.

source [file join [file dirname [file normalize [info script]]] sparam.tcl]

namespace eval spectrum {
    variable pi 3.14159265358979323846

    # A field is a plain decimal number within the range of a double. The
    # pattern refuses nan, inf and hex.
    variable field   {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable largest 1.7976931348623157e308

    # A frequency of the DFT must lie on a whole number of cycles of the
    # period, within this fraction of a cycle.
    variable cycle_tolerance 1e-6
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Reads a file that wrdata writes with wr_singlescale and wr_vecnames set.
# The header must be time and the given columns in that order. Anything else,
# and any field that is not a plain finite number, is an error naming file
# and line.
proc spectrum::read_record {path columns} {
    variable field
    variable largest
    set lines  [sparam::read_lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set wanted [list time {*}$columns]
    if {$header ne $wanted} {
        error "$path: line 1 holds the columns '$header', not '$wanted'"
    }
    set count   [llength $wanted]
    set pattern "^\\s*[join [lrepeat $count $field] {\s+}]\\s*\$"
    set times {}
    foreach column $columns {
        set values($column) {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        # scan reads 010 as ten where expr would read it as octal eight.
        if {![regexp $pattern $line]} {
            refuse_line $path $line_number $line $count
        }
        set row [scan $line [join [lrepeat $count %g]]]
        foreach value $row {
            if {!(abs($value) <= $largest)} {
                refuse_line $path $line_number $line $count
            }
        }
        lappend times [lindex $row 0]
        foreach column $columns value [lrange $row 1 end] {
            lappend values($column) $value
        }
    }
    if {[llength $times] == 0} {
        error "$path: line 1 is the last, the file holds no rows"
    }
    set record [dict create path $path time $times columns {}]
    foreach column $columns {
        dict set record columns $column $values($column)
    }
    return $record
}

# Names the first fault of a line that the record cannot take.
proc spectrum::refuse_line {path line_number line count} {
    variable field
    variable largest
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $count} {
        error "$path: line $line_number has [llength $fields] fields, not $count"
    }
    foreach text $fields {
        if {![regexp "^$field\$" $text]} {
            error "$path: line $line_number holds '$text'"
        }
        scan $text %g value
        if {!(abs($value) <= $largest)} {
            error "$path: line $line_number holds '$text', beyond the range of a double"
        }
    }
    error "$path: line $line_number cannot be read"
}

# Runs a script in the caller. An error is named by the record's file unless
# it already names it.
proc spectrum::on_record {record script} {
    set path [dict get $record path]
    if {[catch {uplevel 1 $script} message]} {
        if {[string match "$path:*" $message]} {
            error $message
        }
        error "$path: $message"
    }
}

proc spectrum::column {record name} {
    if {![dict exists $record columns $name]} {
        error "[dict get $record path]: the record has no column $name"
    }
    dict get $record columns $name
}

# ----------------------------------------------------------------------------
# Whole periods
# ----------------------------------------------------------------------------

# The simulator cuts its step wherever its error control asks, and linear
# interpolation between such uneven points puts spurs on the third-order
# products. A column is therefore resampled onto an even grid of count
# points over one period, by the cubic through the four record points
# around each grid point. The period sits in the middle of the record.

# Start of the period. Fails unless the times of the record rise, and unless
# each grid point has two record points at or before it and two after it.
proc spectrum::window {record period count} {
    set path  [dict get $record path]
    set times [dict get $record time]
    # Line 2 of the file holds the first point.
    set line 2
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            error [format "%s: line %d is at %.10g s, not after the line before" $path $line $time]
        }
        set previous $time
        incr line
    }
    set first [lindex $times 0]
    set last  [lindex $times end]
    set start [expr {($first + $last - $period) / 2.0}]
    set final [expr {$start + $period * ($count - 1) / double($count)}]
    if {[llength $times] < 4 || [lindex $times 1] > $start || [lindex $times end-1] <= $final} {
        error [format "%s: the record spans %.10g s, too short for one whole period of %.10g s\
                       with two points either side" $path [expr {$last - $first}] $period]
    }
    return $start
}

# Values of each named column on the even grid of one period, as a list of
# lists in the order of the names.
proc spectrum::resample {record names period count} {
    set start  [window $record $period $count]
    set times  [dict get $record time]
    set values [lmap name $names {column $record $name}]
    set top    [expr {[llength $times] - 3}]
    set index  1
    set result [lrepeat [llength $names] {}]
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $period * $point / double($count)}]
        while {$index < $top && [lindex $times $index+1] <= $time} {
            incr index
        }
        lassign [lrange $times $index-1 $index+2] t0 t1 t2 t3
        set d0 [expr {$time - $t0}]
        set d1 [expr {$time - $t1}]
        set d2 [expr {$time - $t2}]
        set d3 [expr {$time - $t3}]
        set w0 [expr {$d1 * $d2 * $d3 / (($t0 - $t1) * ($t0 - $t2) * ($t0 - $t3))}]
        set w1 [expr {$d0 * $d2 * $d3 / (($t1 - $t0) * ($t1 - $t2) * ($t1 - $t3))}]
        set w2 [expr {$d0 * $d1 * $d3 / (($t2 - $t0) * ($t2 - $t1) * ($t2 - $t3))}]
        set w3 [expr {$d0 * $d1 * $d2 / (($t3 - $t0) * ($t3 - $t1) * ($t3 - $t2))}]
        set column 0
        foreach list $values {
            lassign [lrange $list $index-1 $index+2] v0 v1 v2 v3
            lset result $column end+1 [expr {$w0 * $v0 + $w1 * $v1 + $w2 * $v2 + $w3 * $v3}]
            incr column
        }
    }
    return $result
}

# Amplitude of one frequency in the values of an even grid over one period,
# by a DFT. The frequency must make a whole number of cycles in the period.
proc spectrum::amplitude {values frequency period} {
    variable pi
    variable cycle_tolerance
    set cycles [expr {$frequency * $period}]
    if {abs($cycles - round($cycles)) > $cycle_tolerance} {
        error [format "%.10g Hz makes %.8g cycles in %.10g s, not a whole number" \
                   $frequency $cycles $period]
    }
    set count [llength $values]
    if {$count == 0} {
        error "a DFT needs one value or more"
    }
    set step [expr {2.0 * $pi * $cycles / $count}]
    set real 0.0
    set imaginary 0.0
    set point 0
    foreach value $values {
        set phase [expr {$step * $point}]
        set real      [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr point
    }
    expr {2.0 * hypot($real, $imaginary) / $count}
}

# Largest value of a column at the record's own points within the period
proc spectrum::peak {record name period count} {
    set start  [window $record $period $count]
    set finish [expr {$start + $period}]
    set peak ""
    foreach time [dict get $record time] value [column $record $name] {
        if {$time >= $start && $time < $finish && ($peak eq "" || $value > $peak)} {
            set peak $value
        }
    }
    return $peak
}

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

# Available power in dBm of a source of the given EMF amplitude in V behind
# a resistance in ohm, P = A^2 / (8 R).
proc spectrum::available_dbm {amplitude resistance} {
    if {$amplitude <= 0.0} {
        error "an EMF amplitude of $amplitude V has no power level"
    }
    expr {10.0 * log10($amplitude * $amplitude / (8.0 * $resistance) / 1e-3)}
}

# Amplitude in dB referred to 1 V
proc spectrum::decibel {amplitude} {
    if {$amplitude <= 0.0} {
        error "an amplitude of $amplitude V has no decibel value"
    }
    expr {20.0 * log10($amplitude)}
}

# Least-squares slope of y on x
proc spectrum::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        error "a slope needs two or more pairs of values"
    }
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $ys {
        set numerator   [expr {$numerator + ($x - $x_mean) * ($y - $y_mean)}]
        set denominator [expr {$denominator + ($x - $x_mean) ** 2}]
    }
    if {$denominator == 0.0} {
        error "a slope is undefined where every x is the same"
    }
    expr {$numerator / $denominator}
}

# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

# Reads the records stem_1.data to stem_count.data of the run folder that
# signoff names in SIGNOFF_DIR, passes them to the figures command and prints
# the names and values that it returns. Any error is printed after the name
# of the script, and the run exits with status 1 before printing a figure.
proc spectrum::post {script stem count columns figures} {
    global env
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "SIGNOFF_DIR is not set"
        }
        set records {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend records [read_record \
                [file join $env(SIGNOFF_DIR) ${stem}_$index.data] $columns]
        }
        {*}$figures $records
    } result]} {
        puts stderr "$script: $result"
        exit 1
    }
    set width [tcl::mathfunc::max {*}[lmap {name value} $result {string length $name}]]
    foreach {name value} $result {
        puts [format "%-*s = %.8g" $width $name $value]
    }
}
