# ============================================================================
# sparam.tcl    two-port sweeps, stability and noise figure
# ============================================================================
#
# A complex number is a list of its real and imaginary parts.

namespace eval sparam {
    variable celsius_zero     273.15
    variable reference_kelvin 290.0

    # Columns that the sp bench writes with wrdata, real and imaginary apart
    variable columns {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2 NF NF}

    # A field is a plain decimal number within the range of a double. The
    # pattern refuses nan, inf and hex.
    variable number  {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308

    # The imaginary column of NF holds 0 in the sweeps that ngspice writes.
    # The limit allows rounding residue and nothing more.
    variable nf_imaginary_limit 1e-9

    # Frequency plan in Hz
    variable tolerance   1.0
    variable centre      2.44e9
    variable band_low    2.4e9
    variable band_high   2.4835e9
    variable band_step   0.5e6
    variable range_low   0.1e9
    variable range_high  10e9
    variable range_step  10e6
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

proc sparam::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc sparam::subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc sparam::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc sparam::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
         [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc sparam::conjugate {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc sparam::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc sparam::decibel {a} {
    set value [magnitude $a]
    if {$value == 0.0} {
        error "magnitude of zero has no decibel value"
    }
    expr {20.0 * log10($value)}
}

# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

# Edwards-Sinsky mu, the distance from the centre of the Smith chart to the
# nearest unstable load. mu above 1 is unconditional stability.
proc sparam::mu {s11 s21 s12 s22} {
    set delta [subtract [multiply $s11 $s22] [multiply $s12 $s21]]
    set denominator [expr {[magnitude [subtract $s22 [multiply $delta [conjugate $s11]]]]
                           + [magnitude [multiply $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "mu is undefined where S22 - D conj(S11) and S12 S21 both vanish"
    }
    expr {(1.0 - [magnitude $s11] ** 2) / $denominator}
}

# Rollett K
proc sparam::rollett {s11 s21 s12 s22} {
    set delta [subtract [multiply $s11 $s22] [multiply $s12 $s21]]
    set denominator [expr {2.0 * [magnitude [multiply $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "K is undefined where S12 S21 vanishes"
    }
    expr {(1.0 - [magnitude $s11] ** 2 - [magnitude $s22] ** 2 + [magnitude $delta] ** 2)
          / $denominator}
}

# ----------------------------------------------------------------------------
# Impedance and noise
# ----------------------------------------------------------------------------

proc sparam::impedance {s11 {reference 50.0}} {
    set ratio [divide [add {1.0 0.0} $s11] [subtract {1.0 0.0} $s11]]
    list [expr {$reference * [lindex $ratio 0]}] [expr {$reference * [lindex $ratio 1]}]
}

# ngspice refers its noise figure to the source noise at the circuit's own
# temperature. This takes it to the standard 290 K reference, for which the
# added noise is the same and only the source noise changes.
proc sparam::standard_noise_figure {nf_circuit_db celsius} {
    variable celsius_zero
    variable reference_kelvin
    if {$nf_circuit_db < 0.0} {
        error "a noise figure of $nf_circuit_db dB is below 0 dB"
    }
    set kelvin [expr {$celsius + $celsius_zero}]
    if {$kelvin <= 0.0} {
        error "temperature $celsius C is below absolute zero"
    }
    set factor [expr {1.0 + (10.0 ** ($nf_circuit_db / 10.0) - 1.0) * $kelvin / $reference_kelvin}]
    if {$factor <= 0.0} {
        error "noise factor $factor is not positive"
    }
    expr {10.0 * log10($factor)}
}

# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

# Lines of a file that wrdata writes, the header first. A missing, unreadable
# or blank file is an error naming the file.
proc sparam::read_lines {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read, $channel"
    }
    try {
        set text [read $channel]
    } on error message {
        error "$path: cannot be read, $message"
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        error "$path: line 1 is empty, the file holds no header"
    }
    split [string trimright $text "\n"] "\n"
}

# Returns rows of {frequency s11 s21 s12 s22 nf_db place}, where place is
# the file and line of the row. Anything but the header of the sp bench and
# rows of plain finite numbers under it is an error naming file and line.
proc sparam::read_sweep {path} {
    variable columns
    variable number
    variable largest
    variable nf_imaginary_limit
    set lines [read_lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path: line 1 holds the columns '$header', not the sp bench's '$columns'"
    }
    set rows {}
    set count [llength $columns]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set place "$path: line $line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$place has [llength $fields] fields, not $count"
        }
        # scan reads 010 as ten where expr would read it as octal eight.
        set values {}
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$place holds '$field'"
            }
            scan $field %g value
            if {abs($value) > $largest} {
                error "$place holds '$field', beyond the range of a double"
            }
            lappend values $value
        }
        lassign $values frequency s11r s11i s21r s21i s12r s12i s22r s22i nf nf_imaginary
        if {$nf < 0.0} {
            error "$place holds an NF of [format %g $nf] dB, below 0 dB"
        }
        if {abs($nf_imaginary) > $nf_imaginary_limit} {
            error "$place holds an NF with an imaginary part of [format %g $nf_imaginary],\
                   more than [format %g $nf_imaginary_limit]"
        }
        lappend rows [list $frequency [list $s11r $s11i] [list $s21r $s21i] \
                          [list $s12r $s12i] [list $s22r $s22i] $nf $place]
    }
    if {[llength $rows] == 0} {
        error "$path: line 1 is the last, the file holds no rows"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Figures of the sp bench
# ----------------------------------------------------------------------------

proc sparam::within {frequency low high} {
    variable tolerance
    expr {$frequency >= $low - $tolerance && $frequency <= $high + $tolerance}
}

# Fails unless the sweep holds both ends of the window and no step in it is
# wider than step.
proc sparam::require_cover {rows low high step} {
    variable tolerance
    set inside {}
    foreach row $rows {
        if {[within [lindex $row 0] $low $high]} {
            lappend inside [lindex $row 0]
        }
    }
    if {[llength $inside] == 0 || abs([lindex $inside 0] - $low) > $tolerance} {
        error "the sweep has no point at [format %.6g $low] Hz"
    }
    if {abs([lindex $inside end] - $high) > $tolerance} {
        error "the sweep has no point at [format %.6g $high] Hz"
    }
    set previous [lindex $inside 0]
    foreach frequency [lrange $inside 1 end] {
        if {$frequency - $previous > $step + $tolerance} {
            error "the sweep has no point between [format %.10g $previous] and\
                   [format %.10g $frequency] Hz, a step wider than [format %.6g $step] Hz"
        }
        set previous $frequency
    }
}

proc sparam::row_at {rows frequency} {
    variable tolerance
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) <= $tolerance} {
            return $row
        }
    }
    error "the sweep has no point at [format %.6g $frequency] Hz"
}

# Runs a script in the caller that returns the values of one row. An error
# or a value out of the range of a double is named by the row's file and line.
proc sparam::on_row {row script} {
    variable largest
    if {[catch {uplevel 1 $script} values]} {
        error "[lindex $row 6]: $values"
    }
    foreach value $values {
        if {!(abs($value) <= $largest)} {
            error "[lindex $row 6]: a figure comes out as $value"
        }
    }
    return $values
}

# Returns a list of figure names and values, in the order they are printed.
# The figures at 2.44 GHz come from the band sweep, the others from both.
proc sparam::figures {range band celsius} {
    variable centre
    variable band_low
    variable band_high
    variable band_step
    variable range_low
    variable range_high
    variable range_step

    set rows [lsort -real -index 0 [concat $range $band]]
    require_cover $rows $band_low $band_high $band_step
    require_cover $rows $range_low $range_high $range_step

    # Centre frequency
    set row [row_at $band $centre]
    lassign $row frequency s11 s21 s12 s22 nf
    set values [on_row $row {
        list [decibel $s21] \
             [standard_noise_figure $nf $celsius] \
             [decibel $s22] \
             {*}[impedance $s11]
    }]
    set result {}
    foreach name {s21_db nf_db s22_db zin_re zin_im} value $values {
        lappend result $name $value
    }

    # Worst match over the band
    set worst {}
    foreach row $rows {
        lassign $row frequency s11
        if {[within $frequency $band_low $band_high]} {
            set value [on_row $row {decibel $s11}]
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
    }
    lappend result s11_max_db $worst

    # Least stability over the range
    set mu_least {}
    set k_least {}
    foreach row $rows {
        lassign $row frequency s11 s21 s12 s22
        if {[within $frequency $range_low $range_high]} {
            lassign [on_row $row {
                list [mu $s11 $s21 $s12 $s22] [rollett $s11 $s21 $s12 $s22]
            }] mu k
            if {$mu_least eq "" || $mu < $mu_least} {
                set mu_least $mu
            }
            if {$k_least eq "" || $k < $k_least} {
                set k_least $k
            }
        }
    }
    lappend result mu_min $mu_least k_min $k_least
    return $result
}
