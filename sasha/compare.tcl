# ============================================================================
# compare.tcl    SASHA's predicted figures beside the simulated ones
# ============================================================================

package require Tcl 8.6

namespace eval ::sasha::compare {
    namespace export measure verdict read_predicted read_known judge table \
        netlist_parts noise_vectors noise_terms noise_figures run bench_deck post post_figures \
        simulate base_slope config

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ------------------------------------------------------------------------
    # Classes of the plan, section 4.7
    # ------------------------------------------------------------------------

    # Each class with the word that the table gives it and its two limits.
    # A measure below the first agrees, one below the second is a small
    # mismatch and any other a gross one.
    #   ratio         positive figures, the larger over the smaller
    #   power_db      gains, S12 and intercepts in dB or dBm, as a ratio
    #                 of powers
    #   noise_db      noise figures in dB, as a ratio of F - 1
    #   factor        noise factors, as a ratio of F - 1
    #   difference    reactances, the difference over reference_ohm
    #   reflection    reflection coefficients as real and imaginary parts,
    #                 the magnitude of their difference
    #   magnitude_db  reflections in dB, the difference of their magnitudes
    variable classes {
        ratio         {ratio   1.19  1.68}
        power_db      {power   1.19  1.68}
        noise_db      {F-1     1.19  1.68}
        factor        {F-1     1.19  1.68}
        difference    {/50ohm  0.1   0.5}
        reflection    {refl    0.05  0.3}
        magnitude_db  {|refl|  0.05  0.3}
    }
    variable reference_ohm 50.0

    # A listed miss holds while its measure stays within this factor of the
    # measure that the list gives, either way.
    variable listed_band 1.19

    variable celsius_zero     273.15
    variable reference_kelvin 290.0

    # Inductance that the second point of the zin_base run adds in series
    # with the GNDE return, in henries.
    variable added_inductance 50e-12

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------

    # Name, label, class, unit, source of the prediction, predicted figure
    # of the corner and simulated figure as BENCH.NAME. A reflection row
    # names the real and imaginary parts of its prediction. The noise terms
    # follow the zin rows, one row for each term that either side names.
    variable rows {
        ft              {fT of Q1}                   ratio        Hz     record    device_ft        characterise.ft_ac
        wt              {wT of the input stage}      ratio        rad/s  equation  wt               zin_base.wt
        zin_re          {Re Zin}                     ratio        ohm    equation  zin_re           sp.zin_re
        zin_im          {Im Zin}                     difference   ohm    equation  zin_im           sp.zin_im
        zin_stage_re    {Re Zin, stage run}          ratio        ohm    stage     stage_zin_re     sp.zin_re
        zin_stage_im    {Im Zin, stage run}          difference   ohm    stage     stage_zin_im     sp.zin_im
        NOISE           {}                           {}           {}     {}        {}               {}
        noise_factor    {F, .noise}                  factor       {}     equation  noise_factor     noise.factor
        nf              {NF}                         noise_db     dB     equation  nf_db            sp.nf_db
        s21             {S21}                        power_db     dB     equation  s21_db           sp.s21_db
        s21_stage       {S21, stage run}             power_db     dB     stage     stage_s21_db     sp.s21_db
        s11             {S11}                        reflection   {}     equation  {s11_re s11_im}  sp.s11
        s11_band        {|S11|, worst in the band}   magnitude_db dB     equation  s11_max_db       sp.s11_max_db
        s12             {S12}                        power_db     dB     equation  s12_db           sp.s12_db
        s22             {S22}                        reflection   {}     equation  {s22_re s22_im}  sp.s22
        mu              {mu at the frequency}        ratio        {}     equation  mu               sp.mu
        supply          {supply current}             ratio        A      bias      supply_run       dc.supply
        ic_q1           {Ic of Q1, bias run}         ratio        A      bias      ic_q1_run        dc.ic_q1
        ic_q1_equation  {Ic of Q1, bias equation}    ratio        A      equation  ic_q1_equation   dc.ic_q1
        vbe_q1          {VBE of Q1}                  ratio        V      record    device_vbe       dc.vbe_q1
        vce_q1          {VCE of Q1}                  ratio        V      equation  vce_q1           dc.vce_q1
        iip3            {IIP3}                       power_db     dBm    equation  iip3_dbm         ip3.iip3_dbm
        p1db            {P1dB}                       power_db     dBm    equation  p1db_dbm         p1db.p1db_dbm
    }

    # The words of the source column.
    variable origins {
        record    record
        equation  equation
        stage     {stage run}
        bias      {bias run}
    }

    # The benches whose post scripts give figures, with the figures read.
    variable post_benches {
        ip3   iip3_dbm
        p1db  p1db_dbm
    }

    # The terms of ::sasha::lna::noise in the order of the table.
    variable noise_labels {
        lb_loss             {Lb loss}
        wire_loss           {RFIN bond wire}
        cin_loss            {Cin loss}
        bias_resistor       {RB}
        base_resistance     {rb of Q1}
        emitter_resistance  {re of Q1}
        base_shot           {base shot noise}
        collector_shot      {collector shot noise}
        le_spiral_loss      {Le spiral loss}
        gnde_wire_loss      {GNDE bond wires}
        cascode             {Q2}
        cascode_resistor    {Rcas}
        cascode_damping     {Rcasd}
        tank                {tank Ld}
        output_resistor     {Rout}
    }

    # Noise that the equations leave out, by group.
    variable left_out_labels {
        q1_other      {Q1, other generators and substrate}
        le_substrate  {Le substrate}
        reference     {bias reference}
        rcomp         {Rcomp}
        rdec          {Rdec}
        mim           {MIM losses of Cex, Cref, Ccas, Cdec, Cd and Cout}
        mirror        {PMOS and NMOS mirror}
        wiring        {on-chip wiring}
        leads         {leads of VCC, GND, IREF and RFOUT}
    }

    # Noise generators of the VBIC model of Q1 that the equations hold.
    variable q1_generators {
        rb   base_resistance
        rbi  base_resistance
        re   emitter_resistance
        ib   base_shot
        ic   collector_shot
    }

    # Relative tolerance of the sums of squares that the noise reading
    # holds against ngspice's totals. ngspice's own sums differ from those of
    # its printed generators by up to 2e-6.
    variable noise_tolerance 1e-4
}

# ============================================================================
# Classes
# ============================================================================

proc ::sasha::compare::Number {what value} {
    if {![string is double -strict $value]
            || [catch {expr {abs(double($value)) <= 1.7976931348623157e308}} finite] || !$finite} {
        error "$what '$value' is not a number"
    }
    expr {double($value)}
}

# A reflection coefficient as a list of its real and imaginary parts.
proc ::sasha::compare::Complex {what value} {
    if {![string is list $value] || [llength $value] != 2} {
        error "$what '$value' is no pair of real and imaginary parts"
    }
    lmap part $value {Number $what $part}
}

# The measure of a pair in its class: a ratio of at least 1, the
# difference over reference_ohm, or the distance between two reflections.
proc ::sasha::compare::measure {class predicted simulated} {
    variable reference_ohm
    if {$class eq "reflection"} {
        lassign [Complex predicted $predicted] p_re p_im
        lassign [Complex simulated $simulated] s_re s_im
        return [expr {hypot($p_re - $s_re, $p_im - $s_im)}]
    }
    set p [Number predicted $predicted]
    set s [Number simulated $simulated]
    switch -- $class {
        ratio {
            if {$p <= 0 || $s <= 0} {
                error "a ratio needs two positive figures, not [format %.6g $p] and [format %.6g $s]"
            }
            return [expr {max($p/$s, $s/$p)}]
        }
        power_db {
            return [expr {10.0**(abs($p - $s)/10.0)}]
        }
        noise_db {
            return [measure factor [expr {10.0**($p/10.0)}] [expr {10.0**($s/10.0)}]]
        }
        factor {
            set p [expr {$p - 1.0}]
            set s [expr {$s - 1.0}]
            if {$p <= 0 || $s <= 0} {
                error "F - 1 must be positive on both sides, not [format %.6g $p] and [format %.6g $s]"
            }
            return [expr {max($p/$s, $s/$p)}]
        }
        difference {
            return [expr {abs($p - $s)/$reference_ohm}]
        }
        magnitude_db {
            return [expr {abs(10.0**($p/20.0) - 10.0**($s/20.0))}]
        }
        default {
            error "no class $class"
        }
    }
}

# agrees, small or gross for a measure of a class.
proc ::sasha::compare::verdict {class value} {
    variable classes
    if {![dict exists $classes $class]} {
        error "no class $class"
    }
    lassign [dict get $classes $class] - agree gross
    if {$value < $agree} {
        return agrees
    }
    if {$value < $gross} {
        return small
    }
    return gross
}

# ============================================================================
# Predictions and the list of known misses
# ============================================================================

# The lines of a file that are neither blank nor comments, each with its
# number, trimmed.
proc ::sasha::compare::Lines {path what} {
    if {[catch {open $path r} channel]} {
        error "$path: the $what cannot be read"
    }
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend result $number $line
        }
    }
    return $result
}

# NAME = VALUE lines of predicted.txt. Comments and blank lines are skipped.
# Any other line, a name given twice or a value that is neither a number
# nor a single word stops the read.
proc ::sasha::compare::read_predicted {path} {
    set result [dict create]
    foreach {number line} [Lines $path predictions] {
        if {![regexp {^([A-Za-z0-9_.]+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path:$number: '$line' is no NAME = VALUE line"
        }
        if {[dict exists $result $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "$path: no prediction in the file"
    }
    return $result
}

# The known gross mismatches as a list of row, measures and cause, where
# measures is a dict of netlist to the measure at which the row was
# listed. The file is read in a safe interpreter in which miss is the only
# command, so that no line can run code.
proc ::sasha::compare::read_known {path} {
    variable known
    set known {}
    if {[catch {open $path r} channel]} {
        error "$path: the list of known misses cannot be read"
    }
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        catch {$reader hide $command}
    }
    $reader alias miss ::sasha::compare::Miss
    try {
        $reader eval $text
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $reader
    }
    return $known
}

# miss ROW {NETLIST MEASURE ?NETLIST MEASURE?} CAUSE
proc ::sasha::compare::Miss {args} {
    variable known
    if {[llength $args] != 3} {
        error "miss takes a row, its netlists with their measures and a cause: miss $args"
    }
    lassign $args row listing cause
    if {![regexp {^[a-z0-9_]+$} $row]} {
        error "'$row' is no row name"
    }
    if {![string is list $listing] || [llength $listing] == 0 || [llength $listing] % 2 != 0} {
        error "miss $row takes pairs of netlist and measure, not '$listing'"
    }
    set measures [dict create]
    foreach {netlist value} $listing {
        if {$netlist ni {schematic extracted}} {
            error "miss $row names the netlist '$netlist', not schematic or extracted"
        }
        if {[dict exists $measures $netlist]} {
            error "miss $row names the $netlist netlist twice"
        }
        if {[catch {Number measure $value} value]} {
            error "miss $row on the $netlist netlist: $value"
        }
        if {$value <= 0} {
            error "miss $row on the $netlist netlist gives the measure [format %.6g $value], which is not positive"
        }
        dict set measures $netlist $value
    }
    if {[string trim $cause] eq ""} {
        error "miss $row gives no cause"
    }
    foreach entry $known {
        if {[lindex $entry 0] eq $row} {
            error "miss $row is given twice"
        }
    }
    lappend known [list $row $measures [string trim [regsub -all {\s+} $cause " "]]]
    return
}

# ============================================================================
# Judgement
# ============================================================================

# The rows of the table for the predicted dict, the simulated dict of
# BENCH.NAME figures, the failed benches as a dict of bench and message,
# the corner, the known misses and the netlist. Each row is a dict of name,
# label, class, unit, origin, predicted, simulated, measure, verdict and
# note. A verdict is agrees, small, gross, listed or error.
proc ::sasha::compare::judge {predicted simulated failed corner known netlist} {
    variable rows
    variable listed_band
    set result {}
    foreach {name label class unit origin key source} $rows {
        if {$name eq "NOISE"} {
            foreach entry [NoiseRows $predicted $simulated $corner] {
                lappend result [Row {*}$entry $predicted $simulated $failed $corner]
            }
            continue
        }
        lappend result [Row $name $label $class $unit $origin $key $source $predicted $simulated $failed $corner]
    }

    # Known misses. A listed row is listed while it is gross and its
    # measure lies within listed_band of the listed one. A listed row that
    # moved out of that band or is no longer gross is an error, and so is
    # a listed name that is no row.
    set names [lmap row $result {dict get $row name}]
    set errors {}
    foreach entry $known {
        lassign $entry row measures cause
        if {![dict exists $measures $netlist]} {
            continue
        }
        set listed [dict get $measures $netlist]
        set index [lsearch -exact $names $row]
        if {$index < 0} {
            lappend errors "the known misses name the row $row, which the table does not hold"
            continue
        }
        set line [lindex $result $index]
        set value [dict get $line measure]
        set at "listed at [format %.3f $listed] on the $netlist netlist"
        switch -- [dict get $line verdict] {
            error {
                continue
            }
            agrees {
                dict set line note "$at as a gross mismatch, but it agrees"
                dict set line verdict error
            }
            small {
                dict set line note "$at as a gross mismatch, but it is a small mismatch"
                dict set line verdict error
            }
            gross {
                set moved [expr {$value/$listed}]
                if {$moved > $listed_band} {
                    dict set line note "$at, it moved [format %.3f $moved] times higher,\
                        past [format %.3g $listed_band]"
                    dict set line verdict error
                } elseif {$moved < 1.0/$listed_band} {
                    dict set line note "$at, it moved [format %.3f [expr {1.0/$moved}]] times lower,\
                        past [format %.3g $listed_band]"
                    dict set line verdict error
                } else {
                    dict set line note "$at: $cause"
                    dict set line verdict listed
                }
            }
        }
        lset result $index $line
    }
    dict create rows $result errors $errors
}

# One row with its verdict. key is the predicted name, or the names of
# the real and imaginary parts of a reflection.
proc ::sasha::compare::Row {name label class unit origin key source predicted simulated failed corner} {
    set row [dict create name $name label $label class $class unit $unit origin $origin \
                 predicted {} simulated {} measure {} verdict error note {}]
    lassign [split $source .] bench figure
    set notes {}
    set values {}
    foreach part $key {
        set full $corner.$part
        if {[dict exists $predicted $full]} {
            lappend values [dict get $predicted $full]
        } else {
            lappend notes "predicted.txt holds no $full"
        }
    }
    if {[llength $notes] == 0} {
        dict set row predicted [expr {[llength $key] == 1 ? [lindex $values 0] : $values}]
    }
    if {[dict exists $failed $bench]} {
        lappend notes "the $bench run failed: [dict get $failed $bench]"
    } elseif {[dict exists $simulated $source]} {
        dict set row simulated [dict get $simulated $source]
    } else {
        lappend notes "the $bench run gave no $figure"
    }
    if {[llength $notes] == 0} {
        if {[catch {measure $class [dict get $row predicted] [dict get $row simulated]} value]} {
            lappend notes $value
        } else {
            dict set row measure $value
            dict set row verdict [verdict $class $value]
        }
    }
    dict set row note [join $notes "; "]
    return $row
}

# The noise rows: every term that the predictions or the noise run name,
# in the order of noise_labels and then by name.
proc ::sasha::compare::NoiseRows {predicted simulated corner} {
    variable noise_labels
    set terms {}
    foreach name [dict keys $predicted $corner.noise_*] {
        set term [string range $name [string length $corner.noise_] end]
        if {$term ne "factor"} {
            lappend terms $term
        }
    }
    foreach name [dict keys $simulated noise.*] {
        set term [string range $name 6 end]
        if {$term ne "factor" && $term ni $terms} {
            lappend terms $term
        }
    }
    set ordered {}
    foreach {term label} $noise_labels {
        if {$term in $terms} {
            lappend ordered $term
        }
    }
    foreach term [lsort $terms] {
        if {$term ni $ordered} {
            lappend ordered $term
        }
    }
    set result {}
    foreach term $ordered {
        set label $term
        if {[dict exists $noise_labels $term]} {
            set label [dict get $noise_labels $term]
        }
        lappend result [list noise_$term "noise, $label" ratio {} equation noise_$term noise.$term]
    }
    return $result
}

# ============================================================================
# Table
# ============================================================================

proc ::sasha::compare::Engineering {value unit} {
    if {$value eq "" || ![string is double -strict $value]} {
        return $value
    }
    if {$unit in {dB dBm {}}} {
        return [string trim [format "%.4g %s" $value $unit]]
    }
    if {$value == 0} {
        return "0 $unit"
    }
    foreach {prefix power} {T 12 G 9 M 6 k 3 {} 0 m -3 u -6 n -9 p -12 f -15} {
        if {abs($value) >= 10.0**$power*0.99995} {
            return "[format %.4g [expr {$value/10.0**$power}]] $prefix$unit"
        }
    }
    return [format "%.4g %s" $value $unit]
}

# A figure of the table, a reflection as its real and imaginary parts.
proc ::sasha::compare::Shown {value class unit} {
    if {$value eq ""} {
        return -
    }
    if {$class eq "reflection" && ![catch {Complex figure $value} parts]} {
        return [format "%.3f%+.3fj" {*}$parts]
    }
    Engineering $value $unit
}

# The lines of the table, its lists and its closing line.
proc ::sasha::compare::table {judged left_out} {
    variable classes
    variable origins
    variable left_out_labels
    set words {agrees agrees small {small mismatch} gross {gross mismatch} listed {listed miss} error error}
    set layout "%-34s %-9s %13s %13s  %-7s %8s  %s"
    set lines {}
    lappend lines [format $layout Row Source Predicted Simulated Class Measure Verdict]
    set counts [dict create agrees 0 small 0 gross 0 listed 0 error 0]
    foreach row [dict get $judged rows] {
        dict with row {}
        set shown -
        if {$measure ne ""} {
            set shown [format %.3f $measure]
        }
        lappend lines [format $layout $label [dict get $origins $origin] \
            [Shown $predicted $class $unit] [Shown $simulated $class $unit] \
            [lindex [dict get $classes $class] 0] $shown [dict get $words $verdict]]
        dict incr counts $verdict
    }

    if {[dict size $left_out] > 0} {
        lappend lines "" "Noise that the equations leave out, as a share of the source's noise"
        set sum 0.0
        set groups {}
        foreach {group label} $left_out_labels {
            if {[dict exists $left_out $group]} {
                lappend groups $group
            }
        }
        foreach group [lsort [dict keys $left_out]] {
            if {$group ni $groups} {
                lappend groups $group
            }
        }
        foreach group $groups {
            set label $group
            if {[dict exists $left_out_labels $group]} {
                set label [dict get $left_out_labels $group]
            }
            set value [dict get $left_out $group]
            lappend lines [format "  %-52s %9.5f" $label $value]
            set sum [expr {$sum + $value}]
        }
        lappend lines [format "  %-52s %9.5f" "sum" $sum]
    }

    foreach {verdict title} {small "Small mismatches" listed "Listed misses" gross "Gross mismatches" error "Errors"} {
        set entries {}
        foreach row [dict get $judged rows] {
            if {[dict get $row verdict] ne $verdict} {
                continue
            }
            set text "  [dict get $row name]"
            if {[dict get $row measure] ne ""} {
                append text [format " %.3f" [dict get $row measure]]
            }
            if {[dict get $row note] ne ""} {
                append text ": [dict get $row note]"
            }
            lappend entries $text
        }
        if {$verdict eq "error"} {
            foreach message [dict get $judged errors] {
                lappend entries "  $message"
            }
        }
        if {[llength $entries] > 0} {
            lappend lines "" $title {*}$entries
        }
    }
    set failures [expr {[dict get $counts gross] + [dict get $counts error] + [llength [dict get $judged errors]]}]
    set total [llength [dict get $judged rows]]
    set summary "[dict get $counts agrees] agree, [dict get $counts small] small, [dict get $counts listed] listed"
    if {$failures == 0} {
        lappend lines "" "COMPARE PASS: $total rows, $summary"
    } else {
        lappend lines "" "COMPARE FAIL: $total rows, $summary,\
            [dict get $counts gross] gross mismatch[expr {[dict get $counts gross] == 1 ? "" : "es"}] not listed,\
            [expr {[dict get $counts error] + [llength [dict get $judged errors]]}] error(s)"
    }
    dict create lines $lines failures $failures counts $counts
}

# ============================================================================
# Netlist of the block
# ============================================================================

# The instances of the subcircuit lna: a dict of the lower-case instance
# name to its model and the base names of its nets, with the pieces of an
# extracted net (NET.t0, NET.n3) joined to their net. Capacitors and
# inductors carry no noise and are left out.
proc ::sasha::compare::netlist_parts {path} {
    if {[catch {open $path r} channel]} {
        error "$path: the netlist cannot be read"
    }
    set text [read $channel]
    close $channel
    set joined {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set found 0
    set parts [dict create]
    foreach line $joined {
        set line [string trim $line]
        set lower [string tolower $line]
        if {[regexp {^\.subckt\s+lna\s} $lower]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\.ends} $lower]} {
            set inside 0
            continue
        }
        if {$line eq "" || [string index $line 0] in {* . $}} {
            continue
        }
        set words [regexp -all -inline {\S+} $lower]
        set name [lindex $words 0]
        switch -- [string index $name 0] {
            c - l {
                continue
            }
            r {
                if {[llength $words] < 4} {
                    error "$path: '$line' is no resistor line"
                }
                set model resistor
                set nets [lrange $words 1 2]
            }
            x {
                set plain {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend plain $word
                }
                if {[llength $plain] < 2} {
                    error "$path: '$line' names no nets and model"
                }
                set model [lindex $plain end]
                set nets [lrange $plain 0 end-1]
            }
            default {
                error "$path: '$line' is a device that the comparison does not read"
            }
        }
        set nets [lmap net $nets {regsub {\.[tn][0-9]+$} $net {}}]
        if {[dict exists $parts $name]} {
            error "$path: the instance $name is given twice"
        }
        dict set parts $name [dict create model $model nets $nets]
    }
    if {!$found} {
        error "$path: no subcircuit lna"
    }
    if {$inside} {
        error "$path: the subcircuit lna has no .ends"
    }
    return $parts
}

# The part of the LNA that an instance of the block is, from its model and
# nets: q1, q2, reference, rb, rout, rcomp, rcas, rcasd, rdec, cin, mim,
# le, ld, mirror or wiring.
proc ::sasha::compare::Part {name parts} {
    if {![dict exists $parts $name]} {
        error "the noise run names the block's device $name, which the netlist does not hold"
    }
    set model [dict get $parts $name model]
    set nets  [dict get $parts $name nets]
    set pair  [lsort [lrange $nets 0 1]]
    switch -- $model {
        npn13g2 {
            lassign $nets collector base emitter
            if {$collector eq "mid" && $base eq "base" && $emitter eq "emit"} { return q1 }
            if {$collector eq "tank"} { return q2 }
            if {$collector eq "refc"} { return reference }
        }
        rppd {
            foreach {nodes part} {
                {base refc}   rb
                {gnd rfout}   rout
                {refb refc}   rcomp
                {cbase vcc}   rcas
                {cdamp gnd}   rcasd
                {ddamp gnd}   rdec
            } {
                if {$pair eq $nodes} { return $part }
            }
        }
        cap_cmim {
            if {$pair eq {base rfin}} { return cin }
            return mim
        }
        inductor2 {
            if {$pair eq {emit gnde}} { return le }
            if {$pair eq {tank vcc}} { return ld }
        }
        sg13_lv_nmos - sg13_lv_pmos {
            return mirror
        }
        resistor {
            # The extraction's wire resistors, and the 1e15 ohm that it
            # puts from each node held only by capacitors to GND.
            if {[string match rwire* $name] || [string match rloose* $name]} {
                return wiring
            }
            # The extraction returns each spiral's oxide node to GND through
            # Rsubstrate_CELL_p and _m, named after the spiral's cell.
            if {[regexp {^rsubstrate_(.+)_[pm]$} $name -> cell] && [dict exists $parts x$cell]} {
                set part [Part x$cell $parts]
                if {$part eq "le"} { return le_substrate }
                if {$part eq "ld"} { return ld }
            }
            if {$pair eq {gnd rfout}} { return rout }
        }
    }
    error "the comparison cannot place the block's device $name, $model on [join $nets {, }]"
}

# The term of the noise equation, or left:GROUP, source or load, for one
# device or generator of the noise run. path is the name after onoise_,
# and generator the suffix of a generator or empty for a device's total.
proc ::sasha::compare::Place {path generator parts} {
    variable q1_generators
    set words [split $path .]
    if {[llength $words] == 1} {
        switch -- $path {
            rsource { return source }
            rload   { return load }
        }
        error "the noise run names the bench's device $path, which the comparison cannot place"
    }
    set chain [lrange $words 1 end-1]
    set leaf  [lindex $words end]
    set top   [lindex $chain 0]
    if {$top ne "xlna"} {
        switch -glob -- $top {
            xlb          { return lb_loss }
            xlead_rfin   { return wire_loss }
            xlead_gnde   { return gnde_wire_loss }
            xlead_vcc - xlead_gnd - xlead_iref - xlead_rfout { return left:leads }
        }
        error "the noise run names the bench's device $path, which the comparison cannot place"
    }
    set inner [expr {[llength $chain] > 1 ? [lindex $chain 1] : $leaf}]
    set part [Part $inner $parts]
    switch -- $part {
        q1 {
            if {$leaf eq "qnpn13g2" && [dict exists $q1_generators $generator]} {
                return [dict get $q1_generators $generator]
            }
            return left:q1_other
        }
        rb    { return bias_resistor }
        rout  { return output_resistor }
        q2    { return cascode }
        rcas  { return cascode_resistor }
        rcasd { return cascode_damping }
        cin  { return cin_loss }
        ld   { return tank }
        le {
            if {$leaf in {rmetal rskin}} {
                return le_spiral_loss
            }
            return left:le_substrate
        }
        default {
            return left:$part
        }
    }
}

# ============================================================================
# Noise run
# ============================================================================

# The vectors of a noise run's output as a dict of name to the list of its
# values, since the MOS model prints one generator name twice. The run
# must hold one frequency, at frequency.
proc ::sasha::compare::noise_vectors {folder frequency} {
    # An error line of ngspice fails the run.
    ::sasha::characterise::figures $folder {}
    set path [file join $folder ngspice.out]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set vectors [dict create]
    set seen_frequency {}
    foreach line [split $text \n] {
        if {![regexp {^(onoise_\S.*?|inoise_spectrum|frequency)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || !(abs($value) < 1e300)} {
            error "$folder: ngspice printed $name = '$value', which is not a number"
        }
        if {$name eq "frequency"} {
            lappend seen_frequency $value
            continue
        }
        dict lappend vectors $name [expr {double($value)}]
    }
    if {[llength $seen_frequency] != 1 || abs([lindex $seen_frequency 0] - $frequency) > 1.0} {
        error "$folder: the noise run holds the frequencies {$seen_frequency}, not one at [format %.6g $frequency] Hz"
    }
    if {![dict exists $vectors onoise_spectrum]} {
        error "$folder: ngspice printed no onoise_spectrum"
    }
    return $vectors
}

# The noise terms of a noise run: each term of the equations, each group
# that they leave out, source, load and total, as power densities in
# V2/Hz at the output. Device totals are the vectors that have no shorter
# vector as their prefix with an underscore. Each total must be the root
# sum of squares of its generators, and the totals that of onoise_spectrum.
proc ::sasha::compare::noise_terms {vectors parts} {
    variable noise_tolerance
    set total [dict get $vectors onoise_spectrum]
    if {[llength $total] != 1} {
        error "onoise_spectrum is printed [llength $total] times"
    }
    set total [expr {[lindex $total 0]**2}]
    set names [lsort [lmap name [dict keys $vectors onoise_*] {
        if {$name eq "onoise_spectrum"} continue
        string range $name 7 end
    }]]
    set devices {}
    set generators [dict create]
    foreach name $names {
        set owner ""
        foreach other $devices {
            if {[string match "${other}_*" $name]
                    && ($owner eq "" || [string length $other] > [string length $owner])} {
                set owner $other
            }
        }
        if {$owner eq ""} {
            lappend devices $name
        } else {
            dict lappend generators $owner [string range $name [string length $owner]+1 end]
        }
    }

    set sums [dict create]
    set check 0.0
    foreach device $devices {
        set values [dict get $vectors onoise_$device]
        if {[llength $values] != 1} {
            error "the device $device is printed [llength $values] times"
        }
        set power [expr {[lindex $values 0]**2}]
        set check [expr {$check + $power}]
        set list {}
        if {[dict exists $generators $device]} {
            set list [lsort -unique [dict get $generators $device]]
        }
        set shares [dict create]
        set parts_sum 0.0
        foreach generator $list {
            set share 0.0
            foreach value [dict get $vectors onoise_${device}_$generator] {
                set share [expr {$share + $value**2}]
            }
            dict set shares $generator $share
            set parts_sum [expr {$parts_sum + $share}]
        }
        if {[llength $list] > 0 && abs($parts_sum - $power) > $noise_tolerance*$power + 1e-40} {
            error "the generators of $device do not add up to its total:\
                [format %.6g $parts_sum] against [format %.6g $power] V2/Hz"
        }
        if {[PlaceOfDevice $device $parts] eq "q1" && [llength $list] > 0} {
            dict for {generator share} $shares {
                set place [Place $device $generator $parts]
                dict set sums $place [expr {[Get $sums $place] + $share}]
            }
        } else {
            set place [Place $device "" $parts]
            dict set sums $place [expr {[Get $sums $place] + $power}]
        }
    }
    if {abs($check - $total) > $noise_tolerance*$total} {
        error "the devices do not add up to onoise_spectrum:\
            [format %.6g $check] against [format %.6g $total] V2/Hz"
    }
    foreach required {source load} {
        if {![dict exists $sums $required]} {
            error "the noise run gives no $required resistor"
        }
    }
    dict set sums total $total
    return $sums
}

proc ::sasha::compare::Get {dict key} {
    expr {[dict exists $dict $key] ? [dict get $dict $key] : 0.0}
}

# q1 for the VBIC device of an instance of Q1, whose generators are placed
# one by one, and device for any other.
proc ::sasha::compare::PlaceOfDevice {device parts} {
    set words [split $device .]
    if {[llength $words] >= 4 && [lindex $words 1] eq "xlna" && [lindex $words end] eq "qnpn13g2"
            && [dict exists $parts [lindex $words 2]] && [Part [lindex $words 2] $parts] eq "q1"} {
        return q1
    }
    return device
}

# Terms as shares of the source's noise at reference_kelvin, the left-out
# groups likewise, and the noise factor, from the sums of noise_terms.
# The source resistor's noise is taken from the circuit temperature to
# the reference temperature. The load's noise is no part of the factor.
proc ::sasha::compare::noise_figures {sums celsius} {
    variable celsius_zero
    variable reference_kelvin
    set kelvin [expr {$celsius + $celsius_zero}]
    set reference [expr {[dict get $sums source]*$reference_kelvin/$kelvin}]
    if {$reference <= 0} {
        error "the source resistor gives no noise at the output"
    }
    set terms [dict create]
    set left  [dict create]
    set added 0.0
    dict for {place power} $sums {
        if {$place in {source load total}} {
            continue
        }
        set share [expr {$power/$reference}]
        set added [expr {$added + $share}]
        if {[string match left:* $place]} {
            dict set left [string range $place 5 end] $share
        } else {
            dict set terms $place $share
        }
    }
    set check [expr {[dict get $sums total] - [dict get $sums source] - [dict get $sums load]}]
    dict create terms $terms left $left factor [expr {1.0 + $added}] \
        factor_total [expr {1.0 + $check/$reference}]
}

# ============================================================================
# Runs
# ============================================================================

# A run of the characterisation, with the init lines of the sign-off
# configuration after the kit's .spiceinit.
proc ::sasha::compare::run {folder deck init} {
    ::sasha::characterise::run $folder $deck $init
}

# The header that signoff would supply to a bench at one corner: the kit's
# corner libraries, the temperature, the supply, the models of the
# configuration and the netlist of the block.
proc ::sasha::compare::Header {settings} {
    dict with settings {}
    set lines [list \
        "* Written by sasha/compare.tcl: corner $corner, mos_$mos, hbt_$hbt, res_$res, cap_$cap, $temperature C, $supply V" \
        ".lib cornerMOSlv.lib mos_$mos" \
        ".lib cornerRES.lib res_$res" \
        ".lib cornerCAP.lib cap_$cap" \
        ".lib cornerHBT.lib hbt_$hbt" \
        ".temp [format %.6g $temperature]" \
        ".param vdd=[format %.9g $supply]"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines ".include $netlist"
    return [join $lines \n]
}

# A bench deck of the project with the header after its title line and its
# own includes made absolute.
proc ::sasha::compare::bench_deck {path settings} {
    if {[catch {open $path r} channel]} {
        error "$path: the bench cannot be read"
    }
    set text [read $channel]
    close $channel
    set folder [file dirname [file normalize $path]]
    set lines [split $text \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file]
                && [file pathtype $file] ne "absolute"} {
            set line ".include [file join $folder $file]"
        }
        lappend body $line
    }
    return "[lindex $lines 0]\n[Header $settings]\n[join $body \n]"
}

# Runs a bench's post script in tclsh with SIGNOFF_DIR set to the run
# folder, as signoff runs it, and returns the path of what it printed.
proc ::sasha::compare::post {folder script} {
    if {![file isfile $script]} {
        error "$folder: the post script $script does not exist"
    }
    set output [file join $folder post.out]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file normalize $folder]
    set here [pwd]
    try {
        cd $folder
        exec [info nameofexecutable] $script > post.out 2> post.err
    } trap CHILDSTATUS {- options} {
        set channel [open post.err r]
        set message [string trim [read $channel]]
        close $channel
        error "$folder: [file tail $script] exited with status\
            [lindex [dict get $options -errorcode] 2]: $message"
    } trap POSIX {message} {
        error "$folder: [file tail $script] did not run: $message"
    } finally {
        cd $here
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    return $output
}

# The figures that a post script printed as name = value, each of the names
# required once. Any other line, a figure given twice or a value that is
# not a number fails the reading.
proc ::sasha::compare::post_figures {path names} {
    if {[catch {open $path r} channel]} {
        error "$path: the post script's output cannot be read"
    }
    set text [read $channel]
    close $channel
    set number {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path:$line_number: '[string trim $line]' is no NAME = VALUE line"
        }
        if {![regexp $number $value] || !(abs(double($value)) <= 1.7976931348623157e308)} {
            error "$path:$line_number: $name = '$value' is not a number"
        }
        if {[dict exists $values $name]} {
            error "$path:$line_number: $name is printed twice"
        }
        dict set values $name [expr {double($value)}]
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: the post script printed no $name"
        }
        dict set result $name [dict get $values $name]
    }
    return $result
}

# ============================================================================
# Simulation
# ============================================================================

# Runs the characterisation and the benches at the typical corner of the
# spec on one netlist. Returns a dict of simulated figures as BENCH.NAME,
# the failed benches with their messages and the left-out noise groups.
proc ::sasha::compare::simulate {spec netlist config folder} {
    variable root
    variable post_benches
    set corner   typical
    set fields   [dict get $spec corners $corner]
    set frequency [::sasha::spec::get $spec frequency]
    set settings [dict create \
        corner      $corner \
        mos         [dict get $fields mos] \
        hbt         [dict get $fields hbt] \
        res         [dict get $fields res] \
        cap         [dict get $fields cap] \
        temperature [dict get $fields temperature] \
        supply      [::sasha::spec::get $spec supply] \
        includes    [dict get $config includes] \
        netlist     $netlist]
    set init [dict get $config init]
    set simulated [dict create]
    set failed    [dict create]
    set left      [dict create]

    # Q1 alone, op and ac runs of the characterisation
    if {[catch {
        set record [::sasha::characterise::input_device \
            [::sasha::characterise::settings $spec $corner] [file join $folder characterise]]
        dict set simulated characterise.ft_ac [dict get $record ft_ac]
    } message]} {
        dict set failed characterise $message
    }

    # Operating point
    if {[catch {
        set run [file join $folder dc]
        run $run [bench_deck [file join $root benches dc.sp] $settings] $init
        set figures [::sasha::characterise::figures $run {supply_ma ic_q1 vbe_q1 vce_q1}]
        dict set simulated dc.supply [expr {[dict get $figures supply_ma]*1e-3}]
        dict set simulated dc.ic_q1  [expr {[dict get $figures ic_q1]*1e-3}]
        dict set simulated dc.vbe_q1 [dict get $figures vbe_q1]
        dict set simulated dc.vce_q1 [dict get $figures vce_q1]
    } message]} {
        dict set failed dc $message
    }

    # Slope of the real part at the base
    if {[catch {
        set run [file join $folder zin_base]
        run $run [bench_deck [file join $root benches zin_base.sp] $settings] $init
        dict set simulated zin_base.wt [base_slope $run]
    } message]} {
        dict set failed zin_base $message
    }

    # S-parameters and noise figure
    if {[catch {
        set run [file join $folder sp]
        run $run [bench_deck [file join $root benches sp.sp] $settings] $init
        ::sasha::characterise::figures $run {}
        set range [::sparam::read_sweep [file join $run sp_range.data]]
        set band  [::sparam::read_sweep [file join $run sp_band.data]]
        foreach {name value} [::sparam::figures $range $band [dict get $settings temperature]] {
            dict set simulated sp.$name $value
        }
        lassign [::sparam::row_at $band $frequency] - s11 s21 s12 s22
        dict set simulated sp.s11    $s11
        dict set simulated sp.s12_db [::sparam::decibel $s12]
        dict set simulated sp.s22    $s22
        dict set simulated sp.mu     [::sparam::mu $s11 $s21 $s12 $s22]
    } message]} {
        dict set failed sp $message
    }

    # Noise, source by source
    if {[catch {
        set run [file join $folder noise]
        run $run [bench_deck [file join $root benches noise.sp] $settings] $init
        set sums [noise_terms [noise_vectors $run $frequency] [netlist_parts $netlist]]
        set noise [noise_figures $sums [dict get $settings temperature]]
        dict for {term value} [dict get $noise terms] {
            dict set simulated noise.$term $value
        }
        dict set simulated noise.factor [dict get $noise factor]
        set left [dict get $noise left]
    } message]} {
        dict set failed noise $message
    }

    # Intercept and compression point through their post scripts
    foreach {bench names} $post_benches {
        if {[catch {
            set run [file join $folder $bench]
            run $run [bench_deck [file join $root benches $bench.sp] $settings] $init
            ::sasha::characterise::figures $run {}
            set output [post $run [file join $root benches ${bench}_post.tcl]]
            dict for {name value} [post_figures $output $names] {
                dict set simulated $bench.$name $value
            }
        } message]} {
            dict set failed $bench $message
        }
    }
    dict create simulated $simulated failed $failed left $left
}

# wT of the stage from the two points of a zin_base run: the change of
# Re zbase from the first point, with nothing in series with GNDE, to the
# second, with added_inductance, over that inductance. Nothing is taken
# off, so that the slope is held against the same slope of the equations.
proc ::sasha::compare::base_slope {folder} {
    variable added_inductance
    set figures [::sasha::characterise::figures $folder {plain_l zbase_re added_l zadded_re}]
    dict with figures {}
    if {$plain_l != 0.0} {
        error "$folder: the first point holds [format %.6g $plain_l] H in series with GNDE, not 0"
    }
    if {abs($added_l/$added_inductance - 1.0) > 1e-6} {
        error "$folder: the second point holds [format %.6g $added_l] H in series with GNDE,\
            not [format %.6g $added_inductance]"
    }
    expr {($zadded_re - $zbase_re)/$added_l}
}

# ============================================================================
# Configuration
# ============================================================================

# The netlist paths, model includes and init lines of a sign-off
# configuration, paths made absolute from the repository.
proc ::sasha::compare::config {path} {
    variable root
    set data [::sasha::toml::read $path]
    foreach key {cell spice} {
        if {![dict exists $data $key]} {
            error "$path: no \[$key\] or \[\[$key\]\]"
        }
    }
    set cell ""
    foreach entry [dict get $data cell] {
        if {[dict exists $entry name] && [dict get $entry name] eq "lna"} {
            set cell $entry
        }
    }
    if {$cell eq ""} {
        error "$path: no \[\[cell\]\] named lna"
    }
    set result [dict create]
    foreach key {schematic extracted} {
        if {![dict exists $cell $key]} {
            error "$path: the cell lna has no $key"
        }
        dict set result $key [file join $root [dict get $cell $key]]
    }
    set spice [dict get $data spice]
    set includes {}
    if {[dict exists $spice include]} {
        foreach file [dict get $spice include] {
            lappend includes [file join $root $file]
        }
    }
    dict set result includes $includes
    dict set result init [expr {[dict exists $spice init] ? [dict get $spice init] : {}}]
    return $result
}

# ============================================================================
# Frozen case
# ============================================================================

# The simulated figures of a frozen case as NAME = VALUE lines, a complex
# figure as its real and imaginary parts. Comments and blank lines are
# skipped, and any other line, a name given twice or a value that is not
# a number stops the read.
proc ::sasha::compare::read_simulated {path} {
    set result [dict create]
    foreach {number line} [Lines $path "simulated figures"] {
        if {![regexp {^([A-Za-z0-9_.]+)\s*=\s*(\S+)(?:\s+(\S+))?$} $line -> name first second]} {
            error "$path:$number: '$line' is no NAME = VALUE line"
        }
        set value [list [Number "$path:$number: $name" $first]]
        if {$second ne ""} {
            lappend value [Number "$path:$number: $name" $second]
        }
        if {[dict exists $result $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set result $name [expr {[llength $value] == 1 ? [lindex $value 0] : $value}]
    }
    if {[dict size $result] == 0} {
        error "$path: no simulated figure in the file"
    }
    return $result
}

# The comparison of a frozen case: its spec lna.spec and sizes.tcl, the
# stored op and ac runs of typical/, the netlist and the figures of its
# bias and stage runs in runs.txt, the simulated figures of that netlist
# in simulated.txt and its own known misses in known.tcl. The predictions
# are made afresh from the stored runs, so that a change of SASHA's
# equations or of its reading of the records shows against figures that
# never follow the design.
proc ::sasha::compare::frozen {folder} {
    set spec     [::sasha::spec::read [file join $folder lna.spec]]
    set sizes    [::sasha::schematic::read_sizes [file join $folder sizes.tcl]]
    set settings [::sasha::characterise::settings $spec typical]
    set q1       [::sasha::characterise::read_device $settings [file join $folder typical]]
    set q2       [::sasha::characterise::cascode_device $settings [file join $folder typical op]]
    set runs     [read_predicted [file join $folder runs.txt]]
    foreach name {bias.ic bias.supply stage.stage_zin_re stage.stage_zin_im
                  stage.stage_s21_db stage.stage_s11_max_db} {
        if {![dict exists $runs $name]} {
            error "[file join $folder runs.txt]: no $name"
        }
        set $name [Number $name [dict get $runs $name]]
    }
    set kind [expr {[dict exists $runs netlist] ? [dict get $runs netlist] : ""}]
    if {$kind ni {schematic extracted}} {
        error "[file join $folder runs.txt]: the netlist is '$kind', not schematic or extracted"
    }
    set bias [dict create ic ${bias.ic} supply ${bias.supply}]
    set figures [::sasha::size::predict $spec $sizes typical $q1 $q2 $bias]
    foreach name {stage_zin_re stage_zin_im stage_s21_db stage_s11_max_db} {
        lappend figures $name [set stage.$name]
    }
    set predicted [dict create]
    foreach {name value} $figures {
        dict set predicted typical.$name $value
    }
    set simulated [read_simulated [file join $folder simulated.txt]]
    set known     [read_known [file join $folder known.tcl]]
    set judged    [judge $predicted $simulated {} typical $known $kind]
    set table     [table $judged {}]
    dict create judged $judged table $table predicted $predicted
}
