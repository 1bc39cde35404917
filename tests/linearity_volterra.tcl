# ============================================================================
# linearity_volterra.tcl    reference Volterra linearity of an element list
# ============================================================================

package require Tcl 8.6

namespace eval ::linearity_volterra {
    variable pi 3.14159265358979323846

    # Fields of an element of each kind, the kind and name included
    variable fields {R 5 C 5 L 5 G 7}
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

# A complex number is a list of its real and imaginary parts. The helpers
# are written here so that the reference shares no code with sasha/lna.tcl.

proc ::linearity_volterra::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::linearity_volterra::subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::linearity_volterra::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc ::linearity_volterra::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        error "division by a complex zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc ::linearity_volterra::scale {a factor} {
    list [expr {[lindex $a 0]*$factor}] [expr {[lindex $a 1]*$factor}]
}

proc ::linearity_volterra::conjugate {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc ::linearity_volterra::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# ----------------------------------------------------------------------------
# Element list
# ----------------------------------------------------------------------------

# Fails on an element of unknown kind, a wrong count of fields, a name
# given twice, a value that is not a finite number, a resistance or
# inductance that is not positive and a negative capacitance.
proc ::linearity_volterra::check {elements} {
    variable fields
    set names {}
    foreach element $elements {
        set kind [lindex $element 0]
        if {![dict exists $fields $kind]} {
            error "element '$element' is of unknown kind '$kind'"
        }
        if {[llength $element] != [dict get $fields $kind]} {
            error "element '$element' has [llength $element] fields, not [dict get $fields $kind]"
        }
        set name [lindex $element 1]
        if {$name in $names} {
            error "element name $name is given twice"
        }
        lappend names $name
        set value [lindex $element 4]
        if {![string is double -strict $value] || !(abs($value) < Inf)} {
            error "element $name has the value '$value', not a number"
        }
        if {($kind in {R L} && $value <= 0.0) || ($kind eq "C" && $value < 0.0)} {
            error "element $name of kind $kind cannot take the value $value"
        }
    }
}

# The element of a kind and name, or an error naming what is missing.
proc ::linearity_volterra::element {elements kind name} {
    foreach element $elements {
        if {[lindex $element 0] eq $kind && [lindex $element 1] eq $name} {
            return $element
        }
    }
    error "the network has no element $kind $name"
}

# ----------------------------------------------------------------------------
# Nodal solver
# ----------------------------------------------------------------------------

# Modified nodal analysis at one frequency, which may be zero. Each inductor
# has its branch current as an unknown, so that it shorts its nodes at DC.
# Each right-hand side is a dict of currents injected into nodes. Returns,
# for each, a dict of node voltages with node 0 at zero.
proc ::linearity_volterra::solve {elements frequency sides} {
    variable pi
    set omega [expr {2*$pi*$frequency}]
    set index [dict create]
    set size 0
    foreach element $elements {
        lassign $element kind name a b value from to
        foreach node [expr {$kind eq "G" ? [list $a $b $from $to] : [list $a $b]}] {
            if {$node ne "0" && ![dict exists $index $node]} {
                dict set index $node $size
                incr size
            }
        }
    }
    set nodes $size
    foreach element $elements {
        if {[lindex $element 0] eq "L"} {
            dict set index "branch [lindex $element 1]" $size
            incr size
        }
    }
    set zero {0.0 0.0}
    set columns [expr {$size + [llength $sides]}]
    for {set r 0} {$r < $size} {incr r} {
        set row($r) [lrepeat $columns $zero]
    }
    foreach element $elements {
        lassign $element kind name a b value from to
        set ia [Row $index $a]
        set ib [Row $index $b]
        switch -- $kind {
            R - C {
                set y [expr {$kind eq "R" ? [list [expr {1.0/$value}] 0.0]
                                          : [list 0.0 [expr {$omega*$value}]]}]
                Stamp row $ia $ia $y
                Stamp row $ib $ib $y
                Stamp row $ia $ib [scale $y -1.0]
                Stamp row $ib $ia [scale $y -1.0]
            }
            L {
                set k [dict get $index "branch $name"]
                Stamp row $ia $k {1.0 0.0}
                Stamp row $ib $k {-1.0 0.0}
                Stamp row $k $ia {1.0 0.0}
                Stamp row $k $ib {-1.0 0.0}
                Stamp row $k $k [list 0.0 [expr {-$omega*$value}]]
            }
            G {
                set leave [Row $index $from]
                set enter [Row $index $to]
                Stamp row $leave $ia [list $value 0.0]
                Stamp row $leave $ib [list [expr {-$value}] 0.0]
                Stamp row $enter $ia [list [expr {-$value}] 0.0]
                Stamp row $enter $ib [list $value 0.0]
            }
        }
    }
    set column $size
    foreach side $sides {
        dict for {node current} $side {
            if {![dict exists $index $node]} {
                error "the network has no node $node"
            }
            set r [dict get $index $node]
            lset row($r) $column [add [lindex $row($r) $column] $current]
        }
        incr column
    }

    # elimination with partial pivoting
    for {set p 0} {$p < $size} {incr p} {
        set best $p
        for {set r [expr {$p + 1}]} {$r < $size} {incr r} {
            if {[magnitude [lindex $row($r) $p]] > [magnitude [lindex $row($best) $p]]} {
                set best $r
            }
        }
        if {[magnitude [lindex $row($best) $p]] == 0.0} {
            error [format "the network is singular at %.6g Hz" $frequency]
        }
        set swap $row($p)
        set row($p) $row($best)
        set row($best) $swap
        for {set r [expr {$p + 1}]} {$r < $size} {incr r} {
            set factor [divide [lindex $row($r) $p] [lindex $row($p) $p]]
            for {set q $p} {$q < $columns} {incr q} {
                lset row($r) $q [subtract [lindex $row($r) $q] [multiply $factor [lindex $row($p) $q]]]
            }
        }
    }
    set results {}
    for {set column $size} {$column < $columns} {incr column} {
        set x [lrepeat $size $zero]
        for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
            set sum [lindex $row($r) $column]
            for {set q [expr {$r + 1}]} {$q < $size} {incr q} {
                set sum [subtract $sum [multiply [lindex $row($r) $q] [lindex $x $q]]]
            }
            lset x $r [divide $sum [lindex $row($r) $r]]
        }
        set voltages [dict create 0 $zero]
        dict for {node i} $index {
            if {$i < $nodes} {
                dict set voltages $node [lindex $x $i]
            }
        }
        lappend results $voltages
    }
    return $results
}

proc ::linearity_volterra::Row {index node} {
    expr {$node eq "0" ? -1 : [dict get $index $node]}
}

proc ::linearity_volterra::Stamp {rowName r c value} {
    upvar 1 $rowName row
    if {$r >= 0 && $c >= 0} {
        lset row($r) $c [add [lindex $row($r) $c] $value]
    }
}

# ----------------------------------------------------------------------------
# Transfers
# ----------------------------------------------------------------------------

# At one frequency, the control voltage of Q1 and the output voltage per
# volt of source EMF, and the same per ampere of nonlinear collector
# current with its base share. The EMF drives a Norton current through
# the source resistance.
proc ::linearity_volterra::transfers {network frequency} {
    dict with network {}
    set drive [dict create $source_node [list [expr {1.0/$rs}] 0.0]]
    set injection [dict create]
    foreach {node current} [list $collector -1.0 $emitter [expr {1.0 + 1.0/$beta}] \
                                 $base [expr {-1.0/$beta}]] {
        dict set injection $node [add [expr {[dict exists $injection $node]
                                              ? [dict get $injection $node] : {0.0 0.0}}] \
                                      [list $current 0.0]]
    }
    lassign [solve $elements $frequency [list $drive $injection]] first back
    foreach name {first back} {
        set voltages [set $name]
        dict set result $name control [subtract [dict get $voltages $base] [dict get $voltages $emitter]]
        dict set result $name output [dict get $voltages $output_node]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

# Third-order intercept and 1 dB compression point in dBm of available
# source power. frequencies holds frequency and tone_spacing as the design
# dict names them. The two tones lie tone_spacing apart about frequency,
# the intercept is that of 2 f1 - f2 against f1, and the compression is
# that of one tone at frequency. The exponential law ic = IC exp(vbe/VT)
# with VT = IC/gm gives the coefficients g2 and g3 of the collector
# current, and the base current is the same law over beta.
proc ::linearity_volterra::linearity {elements device frequencies} {
    check $elements
    foreach key {gm ic beta} {
        if {![dict exists $device $key]} {
            error "device: key $key is missing"
        }
        set $key [dict get $device $key]
        if {![string is double -strict [set $key]] || [set $key] <= 0.0} {
            error "device: $key = '[set $key]' is not a positive number"
        }
    }
    foreach key {frequency tone_spacing} {
        if {![dict exists $frequencies $key]} {
            error "frequencies: key $key is missing"
        }
    }
    set f1 [expr {[dict get $frequencies frequency] - [dict get $frequencies tone_spacing]/2.0}]
    set f2 [expr {[dict get $frequencies frequency] + [dict get $frequencies tone_spacing]/2.0}]
    set f  [dict get $frequencies frequency]

    lassign [element $elements R source] - - source_node - rs
    lassign [element $elements R load] - - output_node
    lassign [element $elements G q1_gm] - - base emitter - collector into
    lassign [element $elements R q1_rpi] - - rpi_base rpi_emitter
    if {$rpi_base ne $base || $rpi_emitter ne $emitter || $into ne $emitter} {
        error "G q1_gm must take v($base) - v($emitter) and feed $emitter, as R q1_rpi sits"
    }
    set network [dict create elements $elements rs $rs source_node $source_node \
                     output_node $output_node base $base emitter $emitter collector $collector beta $beta]
    set g2 [expr {$gm*$gm/(2.0*$ic)}]
    set g3 [expr {$gm*$gm*$gm/(6.0*$ic*$ic)}]

    foreach {name frequency} [list one $f1 two $f2 sum [expr {2*$f1}] \
                                   difference [expr {$f2 - $f1}] product [expr {2*$f1 - $f2}] \
                                   tone $f tone_sum [expr {2*$f}] tone_dc 0.0] {
        set transfer($name) [transfers $network $frequency]
    }
    foreach name [array names transfer] {
        set h1($name)      [dict get $transfer($name) first control]
        set output($name)  [dict get $transfer($name) first output]
        set back($name)    [dict get $transfer($name) back control]
        set through($name) [dict get $transfer($name) back output]
    }

    # two tones, second order at f1 + f1 and f1 - f2
    set minus_two [conjugate $h1(two)]
    # f1 - f2 is the conjugate of f2 - f1.
    set back_difference [conjugate $back(difference)]
    set h2_sum        [scale [multiply $back(sum) [multiply $h1(one) $h1(one)]] $g2]
    set h2_difference [scale [multiply $back_difference [multiply $h1(one) $minus_two]] $g2]

    # two tones, third-order current at 2 f1 - f2
    set cubic      [scale [multiply [multiply $h1(one) $h1(one)] $minus_two] $g3]
    set difference [scale [multiply $h1(one) $h2_difference] [expr {4.0*$g2/3.0}]]
    set sum        [scale [multiply $minus_two $h2_sum] [expr {2.0*$g2/3.0}]]
    set product [multiply $through(product) [add [add $cubic $difference] $sum]]
    set square [expr {4.0/3.0*[magnitude $output(one)]/[magnitude $product]}]
    set iip3 [expr {$square/(8.0*$rs)}]

    # one tone, third order at f from f + f - f
    set minus_tone [conjugate $h1(tone)]
    set h2_dc  [scale [multiply $back(tone_dc) [multiply $h1(tone) $minus_tone]] $g2]
    set h2_two [scale [multiply $back(tone_sum) [multiply $h1(tone) $h1(tone)]] $g2]
    set cubic      [scale [multiply [multiply $h1(tone) $h1(tone)] $minus_tone] $g3]
    set difference [scale [multiply $h1(tone) $h2_dc] [expr {4.0*$g2/3.0}]]
    set sum        [scale [multiply $minus_tone $h2_two] [expr {2.0*$g2/3.0}]]
    set third [multiply $through(tone) [add [add $cubic $difference] $sum]]
    set rho [scale [divide $third $output(tone)] 0.75]
    set p1db [expr {[compression_square $rho]/(8.0*$rs)}]

    dict create \
        iip3_dbm   [expr {10.0*log10($iip3/1e-3)}] \
        p1db_dbm   [expr {10.0*log10($p1db/1e-3)}] \
        rho        $rho
}

# Least square of the EMF amplitude E for which |1 + rho E^2| falls to
# 1 dB below 1, the lesser positive root of
#   |rho|^2 x^2 + 2 Re(rho) x + 1 - t^2 = 0,  x = E^2,  t = 10^(-1/20).
proc ::linearity_volterra::compression_square {rho} {
    set target [expr {10.0**(-1.0/20.0)}]
    lassign $rho real imaginary
    set a [expr {$real*$real + $imaginary*$imaginary}]
    set b [expr {2.0*$real}]
    set c [expr {1.0 - $target*$target}]
    set discriminant [expr {$b*$b - 4.0*$a*$c}]
    if {$a == 0.0 || $real >= 0.0 || $discriminant < 0.0} {
        error [format "the third-order term rho = %.6g%+.6gj V^-2 never takes the gain 1 dB down" \
                   $real $imaginary]
    }
    expr {(-$b - sqrt($discriminant))/(2.0*$a)}
}
