# ============================================================================
# spiral.tcl    Tcl form of the inductor2 spiral model
# ============================================================================
#
# The same formulas as models/inductors.lib, for the extraction writer and
# the tests. Lengths are in metres and temperatures in degrees Celsius.
# tests/inductor.test holds both forms against each other.
#
#   source models/spiral.tcl
#   spiral::figures 8e-6 2.1e-6 150e-6 2 85

namespace eval spiral {
    namespace export figures oxide substrate_end check

    # ------------------------------------------------------------------------
    # Process data
    # ------------------------------------------------------------------------

    variable tm2_sheet      11e-3       ;# ohm per square, RSTM2
    variable tm2_thickness  3e-6
    variable tm1_sheet      18e-3       ;# RSTM1
    variable tm1_thickness  2e-6
    variable via_ohm        1.1         ;# one TopVia2
    variable alpha          3.8e-3      ;# TC1RSTM2, per kelvin from 27 C
    variable tm2_area_cap   3.233e-6    ;# F/m2, Magic metal7 to substrate
    variable tm2_edge_cap   31.175e-12  ;# F/m
    variable tm1_area_cap   5.649e-6    ;# F/m2, Magic metal6 to substrate
    variable tm1_edge_cap   37.383e-12  ;# F/m
    variable substrate_rho  0.5         ;# ohm m, RSBLK
    variable frequency      2.44e9
    variable lead_run       31e-6       ;# pin to the outer edge of the ring
    variable mu0            1.25663706e-6
    variable pi             3.14159265358979
}

# ----------------------------------------------------------------------------
# Legal range
# ----------------------------------------------------------------------------

# The kit's GridFix, which truncates to the 5 nm grid with the PCell's
# allowance of a thousandth of a grid step.
proc spiral::grid {length} {
    return [expr {floor($length*2e8 + 0.001)*5e-9}]
}

# Least inner width, as inductor_minD of the kit with its 0.01 um argument.
proc spiral::dmin {w s n} {
    set root2 1.4142135623731
    if {$n == 1} {
        return [expr {2*[grid [expr {($s + 2*$w)*(1 + $root2)/2 + 0.02e-6}]]}]
    }
    set corner [expr {[grid [expr {$w/$root2 + $s/2}]] + [grid [expr {0.4143*$s}]]}]
    if {$n == 2} {
        return [grid [expr {($corner + 0.02e-6 + $w)*2*(1 + $root2) + 0.01e-6}]]
    }
    return [grid [expr {($corner*2 + 2*$s + 4*$w)*(1 + $root2)}]]
}

# Stops with an error naming the first parameter out of range. Each limit
# allows 1 pm for rounding, less than the PCell's own allowance.
proc spiral::check {w s d n} {
    foreach {name value} [list w $w s $s d $d nr_r $n] {
        if {![string is double -strict $value]} {
            error "spiral: $name=$value is not a number"
        }
    }
    if {$w < 2e-6 - 1e-12 || $w > 30e-6 + 1e-12} {
        error "spiral: w=$w is outside 2 um to 30 um"
    }
    if {$s < 2.1e-6 - 1e-12 || $s > 30e-6 + 1e-12} {
        error "spiral: s=$s is outside 2.1 um to 30 um"
    }
    if {$n != floor($n) || $n < 1 || $n > 10} {
        error "spiral: nr_r=$n is not an integer from 1 to 10"
    }
    set least [dmin $w $s $n]
    if {$d < $least - 1e-12 || $d > 500e-6 + 1e-12} {
        error "spiral: d=$d is outside [format %.6g $least] m to 500 um"
    }
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

proc spiral::geometry {w s d n} {
    variable lead_run
    set n    [expr {int($n)}]
    set dout [expr {$d + 2*$n*$w + 2*($n - 1)*$s}]
    set ring [expr {3.31370850*($n*($d + $w) + $n*($n - 1)*($s + $w))}]
    set lead [expr {$lead_run + ($n - 1)*($s + $w) + $w/2}]
    if {$n == 1} {
        set area2  [expr {$w*$ring + 2*$w*$lead_run}]
        set edge2  [expr {2*$ring + 4*$lead_run}]
        set area1  0.0
        set edge1  0.0
    } else {
        set drawn  [expr {$lead_run + $n*$w + ($n - 1)*$s}]
        set area2  [expr {$w*$ring}]
        set edge2  [expr {2*$ring}]
        set area1  [expr {2*$w*$drawn}]
        set edge1  [expr {4*$drawn}]
    }
    return [dict create dout $dout ring $ring lead $lead \
                area_tm2 $area2 edge_tm2 $edge2 area_tm1 $area1 edge_tm1 $edge1]
}

# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------

proc spiral::inductance {w s d n} {
    variable mu0
    set g    [geometry $w $s $d $n]
    set dout [dict get $g dout]
    set fill [expr {($dout - $d)/($dout + $d)}]
    return [expr {$mu0*$n*$n*($dout + $d)/2*1.07/2*(log(2.29/$fill) + 0.19*$fill*$fill)}]
}

proc spiral::skin {sheet thickness} {
    variable frequency
    variable mu0
    variable pi
    set depth [expr {sqrt($sheet*$thickness/($pi*$frequency*$mu0))}]
    return [expr {$thickness/($depth*(1 - exp(-$thickness/$depth)))}]
}

# Returns the DC part and the skin excess at 27 C.
proc spiral::resistance {w s d n} {
    variable tm2_sheet
    variable tm2_thickness
    variable tm1_sheet
    variable tm1_thickness
    variable via_ohm
    set g    [geometry $w $s $d $n]
    set ring [dict get $g ring]
    set lead [dict get $g lead]
    if {$n == 1} {
        set lead_sheet $tm2_sheet
        set lead_thickness $tm2_thickness
        set vias 0.0
    } else {
        set lead_sheet $tm1_sheet
        set lead_thickness $tm1_thickness
        set per_array [expr {floor(($w/1e-6 + 0.06)/1.96)}]
        set vias [expr {2*$n*$via_ohm/($per_array*$per_array)}]
    }
    set ring_dc [expr {$tm2_sheet*$ring/$w}]
    set lead_dc [expr {$lead_sheet*2*$lead/$w}]
    set dc [expr {$ring_dc + $lead_dc + $vias}]
    set ac [expr {$ring_dc*[skin $tm2_sheet $tm2_thickness] \
                  + $lead_dc*[skin $lead_sheet $lead_thickness] + $vias}]
    return [list $dc [expr {$ac - $dc}]]
}

proc spiral::oxide {w s d n} {
    variable tm2_area_cap
    variable tm2_edge_cap
    variable tm1_area_cap
    variable tm1_edge_cap
    set g [geometry $w $s $d $n]
    return [expr {$tm2_area_cap*[dict get $g area_tm2] + $tm2_edge_cap*[dict get $g edge_tm2] \
                  + $tm1_area_cap*[dict get $g area_tm1] + $tm1_edge_cap*[dict get $g edge_tm1]}]
}

# Substrate resistance of one end, twice the spreading resistance of a
# thin ring of the turns' span on a half-space.
proc spiral::substrate_end {w s d n} {
    variable substrate_rho
    variable pi
    set span   [expr {$n*$w + ($n - 1)*$s}]
    set radius [expr {8*tan($pi/8)*($d + $span)/(2*$pi)}]
    return [expr {$substrate_rho*log(32*$radius/$span)/($pi*$pi*$radius)}]
}

# ----------------------------------------------------------------------------
# All figures at one temperature
# ----------------------------------------------------------------------------

proc spiral::figures {w s d n {temperature 27}} {
    variable alpha
    check $w $s $d $n
    lassign [resistance $w $s $d $n] dc excess
    set rise [expr {$temperature - 27.0}]
    set series [expr {$dc*(1 + $alpha*$rise) + $excess*(1 + $alpha/2*$rise)}]
    return [dict create \
        inductance     [inductance $w $s $d $n] \
        resistance_dc  [expr {$dc*(1 + $alpha*$rise)}] \
        resistance     $series \
        oxide          [oxide $w $s $d $n] \
        substrate_end  [substrate_end $w $s $d $n]]
}
