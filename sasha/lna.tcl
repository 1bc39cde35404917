# ============================================================================
# lna.tcl    LNA equations of SASHA on the device records
# ============================================================================
#
# Every procedure takes Tcl dicts of plain SI numbers and returns a dict of
# named terms. None reads a file or runs ngspice. A complex number is a list
# of its real and imaginary parts. The thesis cited below is "Bluetooth Low
# Energy RF Front-End for Low-Voltage Applications in CMOS Technology".
#
# The figures of the stage come from one small-signal network of the block
# on its board, built by network from the design dict and the records of
# Q1 and Q2. doc/sasha.rst, section 6.1, names its elements and terms.

package require Tcl 8.6
package require math::complexnumbers

source [file join [file dirname [file dirname [file normalize [info script]]]] models spiral.tcl]

namespace eval ::sasha::lna {
    namespace export network solve base_impedance input_impedance sparameters s11_band volterra \
        worst transit noise tank_resistance gain linearity stability headroom bias budget

    # ------------------------------------------------------------------------
    # Constants
    # ------------------------------------------------------------------------

    variable pi              3.14159265358979
    variable boltzmann       1.380649e-23
    variable charge          1.602176634e-19
    variable celsius_zero    273.15
    variable reference_temperature 290.0

    # models/package.lib states the Q of a surface-mount part at 2.44 GHz.
    variable part_frequency  2.44e9

    # Valid VCE of the npn13G2 model card
    variable vce_low         0.4
    variable vce_high        2.0

    # Inductance added in series with GNDE for the slope wT, as the
    # comparison's zin_base bench adds it.
    variable slope_step      50e-12

    # ------------------------------------------------------------------------
    # Legal values
    # ------------------------------------------------------------------------

    # kind: positive, nonnegative, count, celsius or any, with an upper bound
    variable design_keys {
        frequency              {positive     1e12}
        band_low               {positive     1e12}
        band_high              {positive     1e12}
        band_points            {count        100000}
        rs                     {positive     1e6}
        rl                     {positive     1e6}
        temperature            {celsius      1000}
        vcc                    {positive     100}
        cex                    {nonnegative  1e-6}
        cin                    {positive     10}
        mim_r                  {nonnegative  1e3}
        pin_c                  {nonnegative  1e-6}
        pad_c                  {nonnegative  1e-6}
        wire_l                 {nonnegative  1e-6}
        wire_r                 {nonnegative  1e3}
        gnde_wires             {count        64}
        gnde_extra             {nonnegative  1e-6}
        lb_q                   {positive     1e15}
        lb_srf                 {positive     1e18}
        le_l                   {positive     1e-6}
        le_r                   {nonnegative  1e6}
        le_oxide               {nonnegative  1e-6}
        le_substrate           {positive     1e12}
        ld_l                   {positive     1e-6}
        ld_r                   {nonnegative  1e6}
        ld_oxide               {nonnegative  1e-6}
        ld_substrate           {positive     1e12}
        ld_w                   {positive     1e-3}
        ld_s                   {positive     1e-3}
        ld_d                   {positive     1e-2}
        ld_nr                  {count        10}
        bias_resistor          {positive     1e18}
        cref                   {positive     10}
        cd                     {nonnegative  10}
        cout                   {positive     10}
        rout                   {positive     1e18}
        rcas                   {positive     1e9}
        ccas                   {positive     10}
        rcasd                  {positive     1e9}
        cdec                   {positive     10}
        rdec                   {positive     1e9}
        wiring_rfin            {nonnegative  1e-6}
        wiring_base            {nonnegative  1e-6}
        wiring_base_emitter    {nonnegative  1e-6}
        wiring_emitter         {nonnegative  1e-6}
        wiring_emitter_mid     {nonnegative  1e-6}
        wiring_mid             {nonnegative  1e-6}
        wiring_tank            {nonnegative  1e-6}
        wiring_rfout           {nonnegative  1e-6}
        tone_spacing           {positive     1e12}
        q1_emitters            {count        10000}
        q2_emitters            {count        10000}
        device_ratio           {positive     1e4}
        reference_current      {positive     1}
        compensation_resistor  {nonnegative  1e9}
        emitter_return         {nonnegative  1e3}
        iref                   {nonnegative  1}
        supply_limit           {positive     10}
        q1_instances           {count        10000}
        reference_instances    {count        10000}
        area_sigma             {nonnegative  1}
        margin_sigmas          {nonnegative  100}
    }

    variable device_keys {
        gm     {positive     100}
        cpi    {nonnegative  1e-6}
        cmu    {nonnegative  1e-6}
        ccs    {nonnegative  1e-6}
        rb     {nonnegative  1e6}
        re     {nonnegative  1e6}
        beta   {positive     1e15}
        ic     {positive     10}
        vbe    {positive     5}
        vce    {any          100}
        ft     {positive     1e14}
        ft_ac  {positive     1e14}
    }
}

# ============================================================================
# Input checks
# ============================================================================

# Returns the values of the named keys in order, as doubles. what names the
# dict in a message: design, or a device such as q1 and q2.
proc ::sasha::lna::Need {what values keys} {
    variable design_keys
    variable device_keys
    set table [expr {$what eq "design" ? $design_keys : $device_keys}]
    if {[catch {dict size $values}]} {
        error "$what: not a dict of keys and values"
    }
    set result {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$what: key $key is missing"
        }
        lassign [dict get $table $key] kind high
        lappend result [CheckValue $what $key [dict get $values $key] $kind $high]
    }
    return $result
}

proc ::sasha::lna::CheckValue {what key value kind high} {
    set value [string trim $value]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$what: $key = '$value' is not a plain number"
    }
    set number [expr {double($value)}]
    switch -- $kind {
        positive {
            if {$number <= 0.0} { error "$what: $key = $value must be positive" }
        }
        nonnegative {
            if {$number < 0.0} { error "$what: $key = $value must not be negative" }
        }
        count {
            if {$number != floor($number) || $number < 1} {
                error "$what: $key = $value is not a whole number from 1"
            }
        }
        celsius {
            if {$number <= -273.15} { error "$what: $key = $value is below absolute zero" }
        }
    }
    if {abs($number) > $high} {
        error "$what: $key = $value exceeds $high"
    }
    return $number
}

proc ::sasha::lna::NeedNumber {name value} {
    CheckValue argument $name $value nonnegative 1
}

# ============================================================================
# Complex numbers
# ============================================================================

# tcllib's math::complexnumbers does the arithmetic. Its division works in
# integers when given integers and returns Inf for a zero divisor, so every
# number is made a double here and the divisor is checked.

proc ::sasha::lna::Complex {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

proc ::sasha::lna::Add {a b} { ::math::complexnumbers::+ $a $b }
proc ::sasha::lna::Sub {a b} { ::math::complexnumbers::- $a $b }
proc ::sasha::lna::Mul {a b} { ::math::complexnumbers::* $a $b }
proc ::sasha::lna::Abs {a}   { ::math::complexnumbers::mod $a }
proc ::sasha::lna::Conj {a}  { ::math::complexnumbers::conj $a }

proc ::sasha::lna::Div {a b} {
    if {[lindex $b 0] == 0.0 && [lindex $b 1] == 0.0} {
        error "division by a complex zero"
    }
    ::math::complexnumbers::/ $a $b
}

proc ::sasha::lna::Scale {a factor} {
    list [expr {[lindex $a 0]*$factor}] [expr {[lindex $a 1]*$factor}]
}

proc ::sasha::lna::Inverse {a} { Div {1.0 0.0} $a }

proc ::sasha::lna::Parallel {a b} { Inverse [Add [Inverse $a] [Inverse $b]] }

# ============================================================================
# Linear network
# ============================================================================

# A network is a list of elements, each a list:
#   R NAME A B OHMS
#   C NAME A B FARADS
#   L NAME A B HENRIES
#   G NAME A B GM FROM TO    GM (v(A) - v(B)) leaves FROM and enters TO
#   S NAME A B               a short, which joins B to A
# Node 0 is the board's ground. solve returns, for each right-hand side,
# the node voltages as a dict keyed by node, with 0 at zero. A right-hand
# side is a dict of currents injected into nodes. Inductors carry their
# current as an unknown, so that the network holds at DC as well.
proc ::sasha::lna::solve {elements frequency sides} {
    variable pi
    set omega [expr {2*$pi*$frequency}]

    # Shorts join their nodes first, into 0 where either end is ground.
    set alias [dict create]
    set rest {}
    foreach element $elements {
        if {[lindex $element 0] ne "S"} {
            lappend rest $element
            continue
        }
        if {[llength $element] != 4} {
            error "network: '$element' is no element"
        }
        lassign $element - - a b
        set a [Alias $alias $a]
        set b [Alias $alias $b]
        if {$a eq $b} {
            continue
        }
        if {$b eq "0"} {
            lassign [list $b $a] a b
        }
        dict for {node target} $alias {
            if {$target eq $b} {
                dict set alias $node $a
            }
        }
        dict set alias $b $a
    }
    set elements {}
    foreach element $rest {
        if {[lindex $element 0] eq "G" && [llength $element] == 7} {
            lassign $element kind name a b value from to
            lappend elements [list $kind $name [Alias $alias $a] [Alias $alias $b] $value \
                                  [Alias $alias $from] [Alias $alias $to]]
        } elseif {[llength $element] == 5} {
            lassign $element kind name a b value
            lappend elements [list $kind $name [Alias $alias $a] [Alias $alias $b] $value]
        } else {
            lappend elements $element
        }
    }

    # Unknowns in order of the elements that touch them, fewest first, so
    # that the elimination makes little fill.
    set degree [dict create]
    foreach element $elements {
        if {[llength $element] != ([lindex $element 0] eq "G" ? 7 : 5)} {
            error "network: '$element' is no element"
        }
        lassign $element kind name a b value from to
        if {$kind ni {R C L G}} {
            error "network: element $name is of the unknown kind $kind"
        }
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
            error "network: element $name has the value '$value'"
        }
        if {$kind in {R L} && $value <= 0.0} {
            error "network: element $name of [format %.4g $value] is not positive"
        }
        set nodes [list $a $b]
        if {$kind eq "G"} {
            lappend nodes $from $to
        }
        foreach node $nodes {
            if {$node ne "0"} {
                dict incr degree $node
            }
        }
        if {$kind eq "L"} {
            foreach node [list $a $b] {
                if {$node ne "0"} {
                    dict incr degree $node
                }
            }
            dict set degree branch:$name 2
        }
    }
    set index [dict create]
    set size 0
    foreach {node count} [lsort -integer -stride 2 -index 1 $degree] {
        dict set index $node $size
        incr size
    }
    for {set r 0} {$r < $size} {incr r} {
        set row($r) [dict create]
    }
    foreach element $elements {
        lassign $element kind name a b value from to
        set ia [expr {$a eq "0" ? -1 : [dict get $index $a]}]
        set ib [expr {$b eq "0" ? -1 : [dict get $index $b]}]
        switch -- $kind {
            R - C {
                if {$kind eq "R"} {
                    set y [list [expr {1.0/$value}] 0.0]
                } else {
                    set y [list 0.0 [expr {$omega*$value}]]
                }
                set minus [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]
                Stamp row $ia $ia $y
                Stamp row $ib $ib $y
                Stamp row $ia $ib $minus
                Stamp row $ib $ia $minus
            }
            L {
                set k [dict get $index branch:$name]
                Stamp row $ia $k {1.0 0.0}
                Stamp row $ib $k {-1.0 0.0}
                Stamp row $k $ia {1.0 0.0}
                Stamp row $k $ib {-1.0 0.0}
                Stamp row $k $k [list 0.0 [expr {-$omega*$value}]]
            }
            G {
                set if [expr {$from eq "0" ? -1 : [dict get $index $from]}]
                set it [expr {$to eq "0" ? -1 : [dict get $index $to]}]
                set g [list [expr {double($value)}] 0.0]
                set minus [list [expr {-double($value)}] 0.0]
                Stamp row $if $ia $g
                Stamp row $if $ib $minus
                Stamp row $it $ia $minus
                Stamp row $it $ib $g
            }
        }
    }

    # right-hand sides, one column each
    set count [llength $sides]
    for {set r 0} {$r < $size} {incr r} {
        set rhs($r) [lrepeat $count {0.0 0.0}]
    }
    set c 0
    foreach side $sides {
        dict for {node value} $side {
            set node [Alias $alias $node]
            if {$node eq "0"} {
                continue
            }
            if {![dict exists $index $node] || [string match branch:* $node]} {
                error "network: no node $node"
            }
            set r [dict get $index $node]
            lassign [lindex $rhs($r) $c] re im
            lset rhs($r) $c [list [expr {$re + [lindex $value 0]}] [expr {$im + [lindex $value 1]}]]
        }
        incr c
    }

    # Sparse elimination with partial pivoting. The rows are dicts of their
    # nonzero columns, which keeps a ladder network near linear in size.
    for {set p 0} {$p < $size} {incr p} {
        set best -1
        set largest 0.0
        for {set r $p} {$r < $size} {incr r} {
            if {[dict exists $row($r) $p]} {
                lassign [dict get $row($r) $p] re im
                set magnitude [expr {hypot($re, $im)}]
                if {$magnitude > $largest} {
                    set largest $magnitude
                    set best $r
                }
            }
        }
        if {$best < 0 || $largest == 0.0} {
            error "network: singular matrix at [format %.6g $frequency] Hz"
        }
        # The diagonal keeps the pivot while it is within a factor of ten
        # of the largest, which keeps the order and so the fill.
        if {$best != $p && [dict exists $row($p) $p]} {
            lassign [dict get $row($p) $p] re im
            if {hypot($re, $im) >= 0.1*$largest} {
                set best $p
            }
        }
        if {$best != $p} {
            set swap $row($p); set row($p) $row($best); set row($best) $swap
            set swap $rhs($p); set rhs($p) $rhs($best); set rhs($best) $swap
        }
        lassign [dict get $row($p) $p] pr pi_
        set pm [expr {$pr*$pr + $pi_*$pi_}]
        for {set r [expr {$p + 1}]} {$r < $size} {incr r} {
            if {![dict exists $row($r) $p]} {
                continue
            }
            lassign [dict get $row($r) $p] er ei
            set fr [expr {($er*$pr + $ei*$pi_)/$pm}]
            set fi [expr {($ei*$pr - $er*$pi_)/$pm}]
            dict unset row($r) $p
            dict for {q value} $row($p) {
                if {$q == $p} {
                    continue
                }
                lassign $value vr vi
                if {[dict exists $row($r) $q]} {
                    lassign [dict get $row($r) $q] xr xi
                } else {
                    set xr 0.0; set xi 0.0
                }
                dict set row($r) $q [list [expr {$xr - ($fr*$vr - $fi*$vi)}] [expr {$xi - ($fr*$vi + $fi*$vr)}]]
            }
            set updated {}
            foreach target $rhs($r) source $rhs($p) {
                lassign $target xr xi
                lassign $source vr vi
                lappend updated [list [expr {$xr - ($fr*$vr - $fi*$vi)}] [expr {$xi - ($fr*$vi + $fi*$vr)}]]
            }
            set rhs($r) $updated
        }
    }

    # back substitution
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        lassign [dict get $row($r) $r] dr di
        set dm [expr {$dr*$dr + $di*$di}]
        set solved {}
        for {set c 0} {$c < $count} {incr c} {
            lassign [lindex $rhs($r) $c] sr si
            dict for {q value} $row($r) {
                if {$q <= $r} {
                    continue
                }
                lassign $value vr vi
                lassign [lindex $x($q) $c] yr yi
                set sr [expr {$sr - ($vr*$yr - $vi*$yi)}]
                set si [expr {$si - ($vr*$yi + $vi*$yr)}]
            }
            lappend solved [list [expr {($sr*$dr + $si*$di)/$dm}] [expr {($si*$dr - $sr*$di)/$dm}]]
        }
        set x($r) $solved
    }
    set results {}
    for {set c 0} {$c < $count} {incr c} {
        set solution [dict create 0 {0.0 0.0}]
        dict for {name i} $index {
            if {![string match branch:* $name]} {
                dict set solution $name [lindex $x($i) $c]
            }
        }
        dict for {node target} $alias {
            dict set solution $node [dict get $solution $target]
        }
        lappend results $solution
    }
    return $results
}

proc ::sasha::lna::Alias {alias node} {
    expr {[dict exists $alias $node] ? [dict get $alias $node] : $node}
}

proc ::sasha::lna::Stamp {rowsName r c value} {
    upvar 1 $rowsName row
    if {$r < 0 || $c < 0} {
        return
    }
    if {[dict exists $row($r) $c]} {
        lassign [dict get $row($r) $c] re im
        dict set row($r) $c [list [expr {$re + [lindex $value 0]}] [expr {$im + [lindex $value 1]}]]
    } else {
        dict set row($r) $c $value
    }
}

# A resistance and an inductance in series from a to b through the node
# NAME_node, the one of them that is not zero, or a short.
proc ::sasha::lna::Series {name a b r l} {
    if {$r > 0.0 && $l > 0.0} {
        set middle ${name}_node
        return [list [list R ${name}_loss $a $middle $r] [list L $name $middle $b $l]]
    }
    if {$l > 0.0} {
        return [list [list L $name $a $b $l]]
    }
    if {$r > 0.0} {
        return [list [list R ${name}_loss $a $b $r]]
    }
    return [list [list S $name $a $b]]
}

# A MIM capacitor with its series resistance.
proc ::sasha::lna::Mim {name a b c r} {
    if {$r > 0.0} {
        return [list [list R ${name}_loss $a ${name}_node $r] [list C $name ${name}_node $b $c]]
    }
    return [list [list C $name $a $b $c]]
}

# A capacitor that is left out where it is zero.
proc ::sasha::lna::Shunt {name a b c} {
    if {$c > 0.0} {
        return [list [list C $name $a $b $c]]
    }
    return {}
}

# A spiral of the model in models/inductors.lib: the series branch, and at
# each end half the oxide capacitance over the substrate resistance to the
# block's ground.
proc ::sasha::lna::Spiral {name a b l r oxide substrate} {
    set elements [Series $name $a $b $r $l]
    if {$oxide > 0.0} {
        foreach end {a b} node [list $a $b] {
            lappend elements \
                [list C ${name}_oxide_$end $node ${name}_substrate_node_$end [expr {$oxide/2.0}]] \
                [list R ${name}_substrate_$end ${name}_substrate_node_$end ground $substrate]
        }
    }
    return $elements
}

# A hybrid-pi device from its record: rb from the base terminal, Cpi and
# the base current between the inner base and emitter, the collector
# current, Cmu from the inner base to the collector, re to the emitter
# terminal and the collector's substrate capacitance to the block's ground.
proc ::sasha::lna::Device {prefix record base collector emitter} {
    lassign [Need $prefix $record {gm cpi cmu ccs rb re beta}] gm cpi cmu ccs rb re beta
    if {$rb <= 0.0 || $re <= 0.0} {
        error "network: $prefix needs a positive rb and re, not $rb and $re ohm"
    }
    set bi ${prefix}_base
    set ei ${prefix}_emitter
    list \
        [list R ${prefix}_rb $base $bi $rb] \
        [list R ${prefix}_re $ei $emitter $re] \
        [list R ${prefix}_rpi $bi $ei [expr {$beta/$gm}]] \
        [list G ${prefix}_gm $bi $ei $gm $collector $ei] \
        {*}[Shunt ${prefix}_cpi $bi $ei $cpi] \
        {*}[Shunt ${prefix}_cmu $bi $collector $cmu] \
        {*}[Shunt ${prefix}_ccs $collector ground $ccs]
}

# ============================================================================
# The block on its board
# ============================================================================

# The small-signal network of the LNA with the records q1 and q2 and the
# board part lb. Its nodes are the ones below, with the block's ground
# named ground and the board's 0.
#
#   src       board side of Lb, with the source resistance rs to 0
#   pin       board side of the RFIN lead, pin capacitance to 0
#   pad       RFIN pad, pad capacitance to 0
#   base      base terminal of Q1, after Cin
#   refc      reference collector, Cref and the reference to ground
#   e, mid    emitter and collector terminals of Q1
#   q1_base, q1_emitter, q2_base, q2_emitter  inner nodes of the devices
#   gnde      GNDE pad, its wires to 0
#   cbase     base of Q2, Rcas to vcc and Ccas with Rcasd to ground
#   tank      collector of Q2, Ld to vcc, Cd and Cout
#   rfout     RFOUT pad, Rout to ground, its lead to out
#   out       board side of the RFOUT lead, with the load rl to 0
#   vcc       VCC pad, its lead to the supply at 0 and Cdec with Rdec
#   ground    GND pad, its lead to 0
#
# With input die the network starts at the RFIN pad with nothing outside
# it and no pad capacitance, as the comparison's zin_base bench drives it.
# The reference device at refc is its diode, 1/gm of Q1 times the device
# ratio, since it carries the current of Q1 over that ratio.
proc ::sasha::lna::network {design q1 q2 lb {input board}} {
    lassign [Need design $design {rs cin mim_r pin_c pad_c wire_l wire_r gnde_wires gnde_extra
                                  bias_resistor cref cex device_ratio}] \
        rs cin mim_r pin_c pad_c wire_l wire_r wires gnde_extra bias cref cex ratio
    lassign [Need design $design {le_l le_r le_oxide le_substrate rcas ccas rcasd}] \
        le_l le_r le_oxide le_substrate rcas ccas rcasd
    lassign [Need design $design {wiring_rfin wiring_base wiring_base_emitter wiring_emitter
                                  wiring_emitter_mid wiring_mid}] \
        w_rfin w_base w_base_emitter w_emitter w_emitter_mid w_mid
    lassign [Need q1 $q1 {gm}] gm
    NeedNumber lb $lb
    set elements {}

    # Board, Lb and the RFIN lead
    switch -- $input {
        board {
            lappend elements [list R source src 0 $rs]
            if {$lb > 0.0} {
                set part [LbFactor $design]
                lappend elements \
                    {*}[Series lb src pin [expr {[dict get $part rho]*$lb}] $lb] \
                    [list C lb_parallel src pin [expr {[dict get $part cpar_times_l]/$lb}]]
            } else {
                lappend elements [list S source_lead src pin]
            }
            lappend elements \
                {*}[Shunt pin_c pin 0 $pin_c] \
                {*}[Series wire pin pad $wire_r $wire_l] \
                {*}[Shunt pad_c pad 0 $pad_c]
        }
        die {}
        default {
            error "network: input '$input' is neither board nor die"
        }
    }

    # Input network of the die
    lappend elements \
        {*}[Shunt wiring_rfin pad ground $w_rfin] \
        {*}[Mim cin pad base $cin $mim_r] \
        [list R bias_resistor base refc $bias] \
        {*}[Mim cref refc ground $cref $mim_r] \
        [list R reference refc ground [expr {$ratio/$gm}]] \
        {*}[Shunt wiring_base base ground $w_base] \
        {*}[Shunt wiring_base_emitter base e $w_base_emitter] \
        {*}[Shunt cex base e $cex] \
        {*}[Device q1 $q1 base mid e] \
        {*}[Shunt wiring_emitter e ground $w_emitter] \
        {*}[Shunt wiring_emitter_mid e mid $w_emitter_mid] \
        {*}[Shunt wiring_mid mid ground $w_mid]

    # Emitter return
    lappend elements \
        {*}[Spiral le e gnde $le_l $le_r $le_oxide $le_substrate] \
        {*}[Shunt gnde_pad gnde 0 $pad_c]
    if {$gnde_extra > 0.0} {
        lappend elements {*}[Series gnde_wire gnde gnde_extra_node [expr {$wire_r/$wires}] [expr {$wire_l/$wires}]] \
            [list L gnde_extra gnde_extra_node 0 $gnde_extra]
    } else {
        lappend elements {*}[Series gnde_wire gnde 0 [expr {$wire_r/$wires}] [expr {$wire_l/$wires}]]
    }

    # Cascode and its base network
    lappend elements \
        {*}[Device q2 $q2 cbase tank mid] \
        [list R rcas vcc cbase $rcas] \
        {*}[Mim ccas cbase cdamp $ccas $mim_r] \
        [list R rcasd cdamp ground $rcasd]

    lappend elements {*}[Output $design]
    return $elements
}

# The tank, the output into the load and the supply with its decoupling
# and leads, from the tank node outward. The sizing's output network takes
# the same elements.
proc ::sasha::lna::Output {design} {
    lassign [Need design $design {rl mim_r pin_c pad_c wire_l wire_r ld_l ld_r ld_oxide ld_substrate
                                  cd cout rout cdec rdec wiring_tank wiring_rfout}] \
        rl mim_r pin_c pad_c wire_l wire_r ld_l ld_r ld_oxide ld_substrate \
        cd cout rout cdec rdec w_tank w_rfout
    list \
        {*}[Spiral tank vcc tank $ld_l $ld_r $ld_oxide $ld_substrate] \
        {*}[Mim cd tank ground $cd $mim_r] \
        {*}[Shunt wiring_tank tank ground $w_tank] \
        {*}[Mim cout tank rfout $cout $mim_r] \
        [list R output_resistor rfout ground $rout] \
        {*}[Shunt wiring_rfout rfout ground $w_rfout] \
        {*}[Shunt rfout_pad rfout 0 $pad_c] \
        {*}[Series rfout_wire rfout out $wire_r $wire_l] \
        {*}[Shunt out_pin out 0 $pin_c] \
        [list R load out 0 $rl] \
        {*}[Shunt vcc_pad vcc 0 $pad_c] \
        {*}[Series vcc_wire vcc 0 $wire_r $wire_l] \
        {*}[Mim cdec vcc ddamp $cdec $mim_r] \
        [list R rdec ddamp ground $rdec] \
        {*}[Shunt ground_pad ground 0 $pad_c] \
        {*}[Series ground_wire ground 0 $wire_r $wire_l]
}

# ============================================================================
# Parts of the input network
# ============================================================================

# Surface-mount Lb as models/package.lib states it: a series resistance with
# the inductance, and the parallel capacitance of the self-resonance. The
# resistance is solved so that the whole part shows lb_q at 2.44 GHz. The
# part's impedance at a frequency is then lb times a factor that does not
# depend on lb.
proc ::sasha::lna::LbFactor {design {frequency {}}} {
    variable pi
    variable part_frequency
    lassign [Need design $design {lb_q lb_srf}] q srf
    set omega_q [expr {2*$pi*$part_frequency}]
    set omega_s [expr {2*$pi*$srf}]
    if {$srf <= $part_frequency} {
        error "design: lb_srf = $srf must lie above the $part_frequency Hz at which lb_q holds"
    }
    set a [expr {($omega_q/$omega_s)**2}]
    set d [expr {1.0 - $a}]
    set rho [expr {$omega_q*2*$d/(sqrt($q*$q + 4*$a*$d) + $q)}]
    set result [dict create rho $rho cpar_times_l [expr {1.0/($omega_s*$omega_s)}]]
    if {$frequency ne ""} {
        set omega [expr {2*$pi*$frequency}]
        dict set result factor [Div [Complex $rho $omega] \
            [Complex [expr {1.0 - ($omega/$omega_s)**2}] [expr {$omega*$rho/($omega_s*$omega_s)}]]]
    }
    return $result
}

# ============================================================================
# 1 Input ladder (thesis 2.1.2, equation 2.1, recast)
# ============================================================================

# Impedance at the board side of Lb, looking into the block.
proc ::sasha::lna::input_impedance {design q1 q2 lb frequency} {
    CheckValue argument frequency $frequency positive 1e12
    set elements [lsearch -all -inline -not -index 1 [network $design $q1 $q2 $lb] source]
    dict get [lindex [solve $elements $frequency [list [dict create src {1.0 0.0}]]] 0] src
}

# The RFIN pin from the board side, without Lb and the source: the
# impedance there and the load voltage per ampere into the pin. Lb and
# the source follow in Ladder, so that a search over Lb solves no network.
proc ::sasha::lna::pin_table {design q1 q2 frequencies} {
    set elements [lsearch -all -inline -not -index 1 [network $design $q1 $q2 0.0] source]
    set elements [lsearch -all -inline -not -index 1 $elements source_lead]
    set table {}
    foreach frequency $frequencies {
        set solution [lindex [solve $elements $frequency [list [dict create pin {1.0 0.0}]]] 0]
        lappend table [list $frequency [dict get $solution pin] [dict get $solution out]]
    }
    return $table
}

# Board impedance and S21 of one row of a pin table with Lb.
proc ::sasha::lna::Ladder {design row lb} {
    lassign [Need design $design {rs rl}] rs rl
    lassign $row frequency zpin transfer
    set zlb [Scale [dict get [LbFactor $design $frequency] factor] $lb]
    set board [Add $zpin $zlb]
    set current [Inverse [Add $board [Complex $rs]]]
    set s21 [Scale [Mul $transfer $current] [expr {2*sqrt($rs/$rl)}]]
    dict create board $board s21 $s21
}

# Worst S11 in dB over the rows of a pin table for one Lb, with its
# frequency, and S21 in dB at each row.
proc ::sasha::lna::band_match {design table lb} {
    lassign [Need design $design {rs}] rs
    set pairs {}
    set gains {}
    foreach row $table {
        set ladder [Ladder $design $row $lb]
        set z [dict get $ladder board]
        set gamma [Div [Sub $z [Complex $rs]] [Add $z [Complex $rs]]]
        lappend pairs [list [lindex $row 0] [expr {20*log10(max([Abs $gamma], 1e-300))}]]
        lappend gains [list [lindex $row 0] [expr {20*log10(max([Abs [dict get $ladder s21]], 1e-300))}]]
    }
    lassign [worst $pairs] frequency value
    dict create s11_max_db $value frequency $frequency sweep $pairs gains $gains
}

# Largest value of a list of frequency and value pairs, with its frequency.
proc ::sasha::lna::worst {pairs} {
    if {[llength $pairs] == 0} {
        error "worst: no values"
    }
    lassign [lindex $pairs 0] best_frequency best
    foreach pair [lrange $pairs 1 end] {
        lassign $pair frequency value
        if {$value > $best} {
            set best $value
            set best_frequency $frequency
        }
    }
    list $best_frequency $best
}

# Frequencies over the band, evenly spaced.
proc ::sasha::lna::Band {design {points {}}} {
    lassign [Need design $design {band_low band_high band_points}] low high count
    if {$high < $low} {
        error "design: band_high = $high lies below band_low = $low"
    }
    if {$points eq ""} {
        set points [expr {int($count)}]
    }
    set result {}
    for {set i 0} {$i < $points} {incr i} {
        lappend result [expr {$points == 1 ? $low : $low + ($high - $low)*$i/($points - 1)}]
    }
    return $result
}

# S11 in dB over the band, with its worst value and where it lies.
proc ::sasha::lna::s11_band {design q1 q2 lb} {
    band_match $design [pin_table $design $q1 $q2 [Band $design]] $lb
}

# ============================================================================
# 2 Effective transit frequency (thesis 2.1.8, equation 2.24, recast)
# ============================================================================

# Impedance at the base of Q1 per ampere into the RFIN pad of the die,
# with nothing outside the pad, as the zin_base bench measures it.
proc ::sasha::lna::base_impedance {design q1 q2 frequency} {
    set elements [network $design $q1 $q2 0.0 die]
    dict get [lindex [solve $elements $frequency [list [dict create pad {1.0 0.0}]]] 0] base
}

# wT is the slope of the real part at the base over the emitter
# inductance, taken as the comparison takes it, with slope_step added in
# series with GNDE. gm/(Cpi + Cex) is its value with Cmu and the network
# left out. fT of the device is that of its record.
proc ::sasha::lna::transit {design q1 q2} {
    variable pi
    variable slope_step
    lassign [Need q1 $q1 {gm cpi cmu ft ft_ac}] gm cpi cmu ft ft_ac
    lassign [Need design $design {frequency cex rs gnde_extra}] frequency cex rs extra
    if {$cpi + $cex <= 0.0} {
        error "transit: cpi + cex is zero"
    }
    set before [base_impedance $design $q1 $q2 $frequency]
    set after  [base_impedance [dict replace $design gnde_extra [expr {$extra + $slope_step}]] \
                    $q1 $q2 $frequency]
    set wt [expr {([lindex $after 0] - [lindex $before 0])/$slope_step}]
    if {$wt <= 0.0} {
        error "transit: the real part at the base falls as the emitter inductance rises"
    }
    set plain [expr {$gm/($cpi + $cex)}]
    dict create \
        wt          $wt \
        wt_plain    $plain \
        ft_stage    [expr {$wt/(2*$pi)}] \
        ft_device   [expr {$gm/(2*$pi*($cpi + $cmu))}] \
        ft_given    $ft \
        ft_ac       $ft_ac \
        ft_ratio    [expr {$ft_ac/($gm/(2*$pi*($cpi + $cmu)))}] \
        le_plain    [expr {$rs/$wt}] \
        zbase_re    [lindex $before 0] \
        zbase_im    [lindex $before 1]
}

# ============================================================================
# 3 S-parameters
# ============================================================================

# S-parameters at one frequency, rs at port 1 and rl at port 2. Each port
# is driven in turn by an EMF of 1 V behind its resistance.
proc ::sasha::lna::sparameters {design q1 q2 lb frequency} {
    lassign [Need design $design {rs rl}] rs rl
    set elements [network $design $q1 $q2 $lb]
    lassign [solve $elements $frequency [list \
        [dict create src [Complex [expr {1.0/$rs}]]] \
        [dict create out [Complex [expr {1.0/$rl}]]]]] forward backward
    set s11 [Sub [Scale [dict get $forward src] 2.0] {1.0 0.0}]
    set s21 [Scale [dict get $forward out] [expr {2*sqrt($rs/$rl)}]]
    set s12 [Scale [dict get $backward src] [expr {2*sqrt($rl/$rs)}]]
    set s22 [Sub [Scale [dict get $backward out] 2.0] {1.0 0.0}]
    dict create s11 $s11 s21 $s21 s12 $s12 s22 $s22 \
        zin [Div [Scale [Add {1.0 0.0} $s11] $rs] [Sub {1.0 0.0} $s11]] \
        miller [Sub {1.0 0.0} [Div [dict get $forward mid] [dict get $forward q1_base]]]
}

# ============================================================================
# 4 Noise factor (HBT form of thesis 2.1.4)
# ============================================================================

# Each term is the noise of one source at the load over that of the source
# resistance at 290 K. Resistors are at the circuit temperature. A term
# takes the thermal noise of named resistors of the network and the shot
# noise of currents between two nodes. The cascode term holds rb, re and
# the two shot noises of Q2. Cref, the reference, the mirror, the
# substrate of Le and the leads of VCC, GND and RFOUT are left out, and the
# comparison lists them apart.
proc ::sasha::lna::noise {design q1 q2 lb} {
    variable boltzmann
    variable charge
    variable celsius_zero
    variable reference_temperature
    lassign [Need design $design {frequency rs temperature}] frequency rs temperature
    lassign [Need q1 $q1 {ic beta}] ic beta
    lassign [Need q2 $q2 {ic beta}] ic2 beta2
    set kelvin [expr {$temperature + $celsius_zero}]
    set elements [network $design $q1 $q2 $lb]
    set resistors [dict create]
    foreach element $elements {
        if {[lindex $element 0] eq "R"} {
            dict set resistors [lindex $element 1] [lrange $element 2 4]
        }
    }

    # Terms by their resistors and shot currents
    set terms [list \
        lb_loss             {{resistor lb_loss}} \
        wire_loss           {{resistor wire_loss}} \
        cin_loss            {{resistor cin_loss}} \
        bias_resistor       {{resistor bias_resistor}} \
        base_resistance     {{resistor q1_rb}} \
        emitter_resistance  {{resistor q1_re}} \
        base_shot           [list [list shot q1_base q1_emitter [expr {$ic/$beta}]]] \
        collector_shot      [list [list shot mid q1_emitter $ic]] \
        le_spiral_loss      {{resistor le_loss}} \
        gnde_wire_loss      {{resistor gnde_wire_loss}} \
        cascode             [list {resistor q2_rb} {resistor q2_re} \
                                 [list shot q2_base q2_emitter [expr {$ic2/$beta2}]] \
                                 [list shot tank q2_emitter $ic2]] \
        cascode_resistor    {{resistor rcas}} \
        cascode_damping     {{resistor rcasd}} \
        tank                {{resistor tank_loss} {resistor tank_substrate_a} {resistor tank_substrate_b}} \
        output_resistor     {{resistor output_resistor}}]
    set sources {}
    lappend sources source [expr {4*$boltzmann*$reference_temperature/$rs}] [dict create src {1.0 0.0}]
    foreach {term parts} $terms {
        foreach part $parts {
            lassign $part kind a b current
            if {$kind eq "shot"} {
                lappend sources $term [expr {2*$charge*$current}] [dict create $a {1.0 0.0} $b {-1.0 0.0}]
                continue
            }
            if {![dict exists $resistors $a]} {
                continue
            }
            lassign [dict get $resistors $a] from to r
            set side [dict create $from {1.0 0.0}]
            if {$to ne "0"} {
                dict set side $to {-1.0 0.0}
            }
            lappend sources $term [expr {4*$boltzmann*$kelvin/$r}] $side
        }
    }
    set sides {}
    foreach {term density side} $sources {
        lappend sides $side
    }
    set solutions [solve $elements $frequency $sides]
    set power [dict create]
    foreach {term density side} $sources solution $solutions {
        set out [Abs [dict get $solution out]]
        set value [expr {$density*$out*$out}]
        if {[dict exists $power $term]} {
            set value [expr {$value + [dict get $power $term]}]
        }
        dict set power $term $value
    }
    set reference [dict get $power source]
    if {$reference == 0.0} {
        error "noise: the source does not reach the load"
    }
    set result [dict create]
    set added 0.0
    foreach {term parts} $terms {
        set value [expr {[dict exists $power $term] ? [dict get $power $term]/$reference : 0.0}]
        dict set result $term $value
        set added [expr {$added + $value}]
    }
    dict create terms $result factor [expr {1.0 + $added}] \
        figure_db [expr {10*log10(1.0 + $added)}]
}

# ============================================================================
# 5 Gain (thesis 2.1.5, equations 2.9 and 2.10)
# ============================================================================

# Ld with one end at AC ground, from the spiral model of models/spiral.tcl.
# The grounded end's shunt branch is shorted, so the hot end sees the series
# branch beside one oxide half and its substrate resistance. The model takes
# its skin effect at 2.44 GHz whatever the frequency given here.
proc ::sasha::lna::tank_resistance {w s d n temperature frequency} {
    variable pi
    set omega   [expr {2*$pi*$frequency}]
    set figures [spiral::figures $w $s $d $n $temperature]
    set series  [Complex [dict get $figures resistance] [expr {$omega*[dict get $figures inductance]}]]
    set shunt   [Complex [dict get $figures substrate_end] [expr {-2.0/($omega*[dict get $figures oxide])}]]
    set z       [Parallel $series $shunt]
    lassign $z re im
    set magnitude2 [expr {$re*$re + $im*$im}]
    dict create \
        inductance  [dict get $figures inductance] \
        resistance  [dict get $figures resistance] \
        l_parallel  [expr {$magnitude2/($omega*$im)}] \
        q           [expr {$im/$re}] \
        rp          [expr {$magnitude2/$re}]
}

# The terms of S21 at the design frequency: the transconductance of the
# stage, the collector current of Q1 per volt of source EMF, the tank's
# parallel loss resistance from the spiral model, and S21 itself.
proc ::sasha::lna::gain {design q1 q2 lb} {
    lassign [Need design $design {frequency rs rl ld_w ld_s ld_d ld_nr temperature}] \
        frequency rs rl w s d n temperature
    lassign [Need q1 $q1 {gm}] gm
    set elements [network $design $q1 $q2 $lb]
    set solution [lindex [solve $elements $frequency [list [dict create src [Complex [expr {1.0/$rs}]]]]] 0]
    set vpi [Sub [dict get $solution q1_base] [dict get $solution q1_emitter]]
    set tank [tank_resistance $w $s $d [expr {int($n)}] $temperature $frequency]
    set s21 [Scale [dict get $solution out] [expr {2*sqrt($rs/$rl)}]]
    dict create \
        gm_stage  [expr {$gm*[Abs $vpi]}] \
        rp        [dict get $tank rp] \
        tank_q    [dict get $tank q] \
        tank_v    [Abs [dict get $solution tank]] \
        s21_db    [expr {20*log10([Abs $s21])}]
}

# ============================================================================
# 6 Linearity (thesis 2.1.6, equations 2.11 to 2.17, recast)
# ============================================================================

# Volterra series of the exponential law ic = Ic exp(vbe/(n VT)), with
# n VT = Ic/gm, over the whole network. The base current follows the same
# law over beta. The nonlinear currents of each order are injected into
# the network at the frequency of their mix. The two tones lie
# tone_spacing apart about the design frequency. The charges of the
# devices, their Early effect, Q2 and self-heating are taken as linear.
#
# P1dB takes one tone at the design frequency. Its third-order term at
# the fundamental holds the difference product at DC and the sum at twice
# the frequency, so the coefficient rho over H1 is complex, and the gain
# falls by 1 dB where abs(1 + rho E^2) = 10^(-1/20), E being the EMF.
proc ::sasha::lna::linearity {design q1 q2 lb} {
    lassign [Need design $design {frequency tone_spacing}] frequency spacing
    volterra [network $design $q1 $q2 $lb] $q1 $frequency $spacing
}

# The same on any network of elements: its source is R source, its load
# R load, and Q1 is the pair G q1_gm and R q1_rpi, whose nodes give the
# inner base and emitter and the collector.
proc ::sasha::lna::volterra {elements device frequency spacing} {
    lassign [Need q1 $device {gm ic beta}] gm ic beta
    foreach {kind name} {R source R load G q1_gm R q1_rpi} {
        set found [lsearch -inline -index 1 $elements $name]
        if {$found eq "" || [lindex $found 0] ne $kind} {
            error "linearity: the network has no element $kind $name"
        }
        set element($name) $found
    }
    lassign $element(source) - - src - rs
    lassign $element(load) - - load
    lassign $element(q1_gm) - - bi ei - collector into
    if {[lrange $element(q1_rpi) 2 3] ne [list $bi $ei] || $into ne $ei} {
        error "linearity: G q1_gm must take v($bi) - v($ei) and feed $ei, where R q1_rpi sits"
    }
    set g2 [expr {$gm*$gm/(2*$ic)}]
    set g3 [expr {$gm*$gm*$gm/(6*$ic*$ic)}]
    set f1 [expr {$frequency - $spacing/2.0}]
    set f2 [expr {$frequency + $spacing/2.0}]

    # first order: v_pi and load voltage per volt of EMF
    set drive [dict create $src [Complex [expr {1.0/$rs}]]]
    foreach {name f} [list one $f1 two $f2 single $frequency] {
        set solution [lindex [solve $elements $f [list $drive]] 0]
        set h1($name) [Sub [dict get $solution $bi] [dict get $solution $ei]]
        set out($name) [dict get $solution $load]
    }

    # v_pi and load voltage per unit of nonlinear collector current, with
    # its base current over beta
    set injection [dict create $collector {-1.0 0.0} $bi [Complex [expr {-1.0/$beta}]] \
                       $ei [Complex [expr {1.0 + 1.0/$beta}]]]
    foreach {name f} [list sum [expr {2*$f1}] difference [expr {$f2 - $f1}] im3 [expr {2*$f1 - $f2}] \
                           dc 0.0 double [expr {2*$frequency}] single $frequency] {
        set solution [lindex [solve $elements $f [list $injection]] 0]
        set back($name) [Sub [dict get $solution $bi] [dict get $solution $ei]]
        set through($name) [dict get $solution $load]
    }
    # The difference frequency is f1 - f2, the conjugate of f2 - f1.
    set back(difference) [Conj $back(difference)]

    # Two tones: second order at f1 + f1 and f1 - f2, third at 2 f1 - f2
    set h2_sum  [Scale [Mul $back(sum) [Mul $h1(one) $h1(one)]] $g2]
    set h2_diff [Scale [Mul $back(difference) [Mul $h1(one) [Conj $h1(two)]]] $g2]
    set cubic      [Scale [Mul [Mul $h1(one) $h1(one)] [Conj $h1(two)]] $g3]
    set difference [Scale [Mul $h1(one) $h2_diff] [expr {4.0*$g2/3.0}]]
    set sum        [Scale [Mul [Conj $h1(two)] $h2_sum] [expr {2.0*$g2/3.0}]]
    set h3 [Mul $through(im3) [Add [Add $cubic $difference] $sum]]
    set ratio [expr {[Abs $out(one)]/[Abs $h3]}]
    set amplitude [expr {sqrt(4.0/3.0*$ratio)}]
    set power [expr {$amplitude*$amplitude/(8*$rs)}]

    # One tone: second order at DC and 2f, third at f
    set h1s $h1(single)
    set h2_dc     [Scale [Mul $back(dc) [Mul $h1s [Conj $h1s]]] $g2]
    set h2_double [Scale [Mul $back(double) [Mul $h1s $h1s]] $g2]
    set current [Add [Add [Scale [Mul [Mul $h1s $h1s] [Conj $h1s]] $g3] \
                          [Scale [Mul $h1s $h2_dc] [expr {4.0*$g2/3.0}]]] \
                     [Scale [Mul [Conj $h1s] $h2_double] [expr {2.0*$g2/3.0}]]]
    set rho [Scale [Div [Mul $through(single) $current] $out(single)] 0.75]
    lassign $rho rho_re rho_im
    set rho2 [expr {$rho_re*$rho_re + $rho_im*$rho_im}]
    set target [expr {10.0**(-1.0/20.0)}]
    set discriminant [expr {$rho_re*$rho_re - $rho2*(1.0 - $target*$target)}]
    if {$rho_re >= 0.0 || $discriminant < 0.0} {
        error [format "linearity: the third-order term rho = %.6g%+.6gj V^-2 never takes the gain 1 dB down" \
                   $rho_re $rho_im]
    }
    set emf2 [expr {(-$rho_re - sqrt($discriminant))/$rho2}]
    set compression [expr {$emf2/(8*$rs)}]
    dict create \
        iip3_dbm        [expr {10*log10($power/1e-3)}] \
        p1db_dbm        [expr {10*log10($compression/1e-3)}] \
        iip3_emf        $amplitude \
        h1              [Abs $out(one)] \
        h3              [Abs $h3] \
        vpi_gain        [Abs $h1(one)] \
        cubic_part      [Abs $cubic] \
        difference_part [Abs $difference] \
        sum_part        [Abs $sum] \
        rho_magnitude   [expr {sqrt($rho2)}] \
        rho_phase_deg   [expr {atan2($rho_im, $rho_re)*180.0/3.14159265358979}]
}

# ============================================================================
# 7 Stability (thesis 2.1.7, equations 2.20 and 2.21)
# ============================================================================

# s is a dict of s11, s21, s12 and s22, each a complex number. Thesis
# equation 2.20 prints the determinant squared where its magnitude squared
# belongs. K here takes the magnitude.
proc ::sasha::lna::stability {s} {
    foreach key {s11 s21 s12 s22} {
        if {[catch {dict exists $s $key} present] || !$present} {
            error "s-matrix: key $key is missing"
        }
        set value [dict get $s $key]
        if {[llength $value] != 2
                || ![string is double -strict [lindex $value 0]]
                || ![string is double -strict [lindex $value 1]]} {
            error "s-matrix: $key = '$value' is not a complex number"
        }
        set $key [Complex {*}$value]
    }
    set delta [Sub [Mul $s11 $s22] [Mul $s12 $s21]]
    set a11 [Abs $s11]
    set a22 [Abs $s22]
    set loop [Abs [Mul $s12 $s21]]
    set top [expr {1.0 - $a11*$a11 - $a22*$a22 + [Abs $delta]**2}]
    if {$loop == 0.0} {
        if {$top <= 0.0} {
            error "stability: K is undefined where S12 S21 vanishes and its numerator is not positive"
        }
        set k Inf
        set k_reduced Inf
    } else {
        set k [expr {$top/(2*$loop)}]
        set k_reduced [expr {(1.0 - $a22*$a22)/(2*$loop)}]
    }
    set mu_below [expr {[Abs [Sub $s22 [Mul $delta [Conj $s11]]]] + $loop}]
    set mu_prime_below [expr {[Abs [Sub $s11 [Mul $delta [Conj $s22]]]] + $loop}]
    if {$mu_below == 0.0 || $mu_prime_below == 0.0} {
        error "stability: mu is undefined for this matrix"
    }
    dict create k $k k_reduced $k_reduced delta [Abs $delta] \
        mu [expr {(1.0 - $a11*$a11)/$mu_below}] \
        mu_prime [expr {(1.0 - $a22*$a22)/$mu_prime_below}]
}

# ============================================================================
# 8 Headroom (plan, section 3.3)
# ============================================================================

# VBE of Q2 is that of its record at the collector current of Q1. Its base
# current drops across rcas and the emitter current of Q1 across the
# emitter return. The VCE at which Q1 was characterised is returned beside
# the result.
proc ::sasha::lna::headroom {design q1 q2} {
    variable vce_low
    variable vce_high
    lassign [Need design $design {vcc rcas emitter_return}] vcc rcas return
    lassign [Need q1 $q1 {vce ic beta}] characterised ic beta
    lassign [Need q2 $q2 {vbe beta}] vbe_q2 beta_q2
    set drop    [expr {$ic/($beta_q2 + 1.0)*$rcas}]
    set emitter [expr {$ic*(1.0 + 1.0/$beta)*$return}]
    set vce     [expr {$vcc - $drop - $vbe_q2 - $emitter}]
    if {$vce < $vce_low} {
        set range below
    } elseif {$vce > $vce_high} {
        set range above
    } else {
        set range inside
    }
    dict create vbe_q2 $vbe_q2 rcas_drop $drop emitter_drop $emitter vce_q1 $vce \
        range $range margin_low [expr {$vce - $vce_low}] margin_high [expr {$vce_high - $vce}] \
        characterised_at $characterised
}

# ============================================================================
# 9 Bias (plan, section 3.2)
# ============================================================================

# The reference current feeds the collector node of the reference, which
# drives its own base through the compensation resistor and the base of Q1
# through RB. The collector current of Q1 solves
#   Ic1 = N Icr exp((Ibr Rc - Ib1 RB - Ie1 Rret)/(n VT)),
#   Iref = Icr + Ibr + Ib1,
# and with Rc = N RB and no emitter return it is exactly N Icr.
proc ::sasha::lna::bias {design device} {
    lassign [Need design $design {device_ratio reference_current bias_resistor
                                  compensation_resistor emitter_return}] \
        ratio current rb_bias compensation return
    lassign [Need device $device {beta ic gm}] beta ic gm
    set thermal [expr {$ic/$gm}]
    set high [expr {min($beta*$current,
                        $ratio*$current*exp($current*$compensation/($beta*$thermal)))}]
    set low 0.0
    for {set k 0} {$k < 200} {incr k} {
        set ic1 [expr {($low + $high)/2}]
        if {[BiasResidual $ic1 $ratio $current $rb_bias $compensation $return $beta $thermal] > 0.0} {
            set high $ic1
        } else {
            set low $ic1
        }
    }
    set ic1 [expr {($low + $high)/2}]
    set icr [expr {($current - $ic1/$beta)/(1.0 + 1.0/$beta)}]
    set base_drop [expr {$ic1/$beta*$rb_bias}]
    set compensation_drop [expr {$icr/$beta*$compensation}]
    dict create ic_q1 $ic1 ie_q1 [expr {$ic1*(1.0 + 1.0/$beta)}] ic_reference $icr \
        ratio [expr {$ic1/$icr}] base_drop $base_drop compensation_drop $compensation_drop \
        emitter_drop [expr {$ic1*(1.0 + 1.0/$beta)*$return}]
}

proc ::sasha::lna::BiasResidual {ic1 ratio current rb_bias compensation return beta thermal} {
    set icr [expr {($current - $ic1/$beta)/(1.0 + 1.0/$beta)}]
    set exponent [expr {($icr*$compensation - $ic1*$rb_bias)/($beta*$thermal)
                        - $ic1*(1.0 + 1.0/$beta)*$return/$thermal}]
    expr {$ic1 - $ratio*$icr*exp($exponent)}
}

# Supply current budget of doc/lna_sizing.rst, section 2. The sigma of the
# current ratio is the area spread over the instances of Q1 and of the
# reference. The block draws the collector current of Q1, the reference
# current and IREF twice.
proc ::sasha::lna::budget {design ic1} {
    CheckValue argument ic1 $ic1 positive 10
    lassign [Need design $design {supply_limit iref q1_instances reference_instances
                                  area_sigma margin_sigmas device_ratio reference_current}] \
        limit iref n1 nr sigma_one margin ratio current
    set sigma [expr {$sigma_one*sqrt(1.0/$n1 + 1.0/$nr)}]
    set factor [expr {1.0 + $margin*$sigma + 1.0/$ratio}]
    set supply [expr {$ic1 + $current + 2*$iref}]
    dict create sigma $sigma \
        ic1_max [expr {($limit - 2*$iref)/$factor}] \
        supply $supply \
        supply_with_spread [expr {$supply + $margin*$sigma*$ic1}] \
        margin [expr {$limit - $supply - $margin*$sigma*$ic1}]
}
