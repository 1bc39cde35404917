# ============================================================================
# spiral_table.tcl    inductor2 candidates at 2.44 GHz, one end grounded
# ============================================================================

source [file join [file dirname [file normalize [info script]]] spiral.tcl]

# ----------------------------------------------------------------------------
# Impedance of the spiral with its cold end grounded
# ----------------------------------------------------------------------------

# The grounded end's shunt branch is shorted, so the hot end sees the series
# branch in parallel with one oxide half and one substrate resistance.
proc grounded {figures omega} {
    set r   [dict get $figures resistance]
    set x   [expr {$omega*[dict get $figures inductance]}]
    set rs  [dict get $figures substrate_end]
    set xs  [expr {-2.0/($omega*[dict get $figures oxide])}]

    # parallel of (r + jx) and (rs + jxs)
    set num_re [expr {$r*$rs - $x*$xs}]
    set num_im [expr {$r*$xs + $x*$rs}]
    set den_re [expr {$r + $rs}]
    set den_im [expr {$x + $xs}]
    set den    [expr {$den_re*$den_re + $den_im*$den_im}]
    set re     [expr {($num_re*$den_re + $num_im*$den_im)/$den}]
    set im     [expr {($num_im*$den_re - $num_re*$den_im)/$den}]
    return [list $re $im]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

set omega [expr {2*$spiral::pi*$spiral::frequency}]
set candidates {
    {8e-6  2.1e-6 150e-6 2}
    {8e-6  2.1e-6 200e-6 3}
    {12e-6 2.1e-6 200e-6 4}
    {12e-6 2.1e-6 220e-6 4}
    {15e-6 2.1e-6 240e-6 4}
}

puts [format "%-10s  %-5s  %-5s  %-6s  %-5s  %-6s  %-6s" "w, s" d turns L Q "Rp 27" "Rp 85"]
foreach candidate $candidates {
    lassign $candidate w s d n
    set row {}
    foreach temperature {27 85} {
        set figures [spiral::figures $w $s $d $n $temperature]
        lassign [grounded $figures $omega] re im
        set rp($temperature) [expr {($re*$re + $im*$im)/$re}]
        if {$temperature == 27} {
            set q [expr {$im/$re}]
            set l [expr {[dict get $figures inductance]*1e9}]
        }
    }
    set pitch [format "%g, %g" [expr {$w*1e6}] [expr {$s*1e6}]]
    puts [format "%-10s  %-5.0f  %-5d  %-6.2f  %-5.1f  %-6.0f  %-6.0f" \
        $pitch [expr {$d*1e6}] $n $l $q $rp(27) $rp(85)]
}
