# ============================================================================
# lna.tcl    LNA equations of SASHA, recast for the npn13G2
# ============================================================================
#
# Every procedure takes Tcl dicts of plain SI numbers and returns a dict of
# named terms. None reads a file or runs ngspice. A complex number is a list
# of its real and imaginary parts. The thesis cited below is "Bluetooth Low
# Energy RF Front-End for Low-Voltage Applications in CMOS Technology".
#
# The design dict holds the keys below. Each procedure checks the keys it
# uses and stops with a message naming a missing or garbled one.
#
#   Key                    Unit  Meaning
#   frequency              Hz    design frequency, centre of the band
#   band_low               Hz    lower edge of the S11 band
#   band_high              Hz    upper edge of the S11 band
#   band_points            -     frequencies over the band for the worst S11
#   rs                     ohm   source resistance
#   rl                     ohm   load resistance at RFOUT
#   temperature            C     circuit temperature of every resistor
#   vcc                    V     supply
#   cex                    F     Cex, base to emitter terminal of Q1
#   cin                    F     Cin, series MIM between RFIN and the base
#   cin_r                  ohm   series resistance of Cin
#   pin_c                  F     package pin capacitance of RFIN
#   pad_c                  F     pad capacitance of RFIN
#   wire_l                 H     inductance of one bond wire
#   wire_r                 ohm   resistance of one bond wire
#   gnde_wires             -     bond wires of GNDE in parallel
#   lb_q                   -     quality factor of the Lb part at 2.44 GHz
#   lb_srf                 Hz    self-resonant frequency of the Lb part
#   le_q                   -     series quality factor of the spiral Le
#   bias_resistor          ohm   RB, base of Q1 to the reference collector
#   ld_w                   m     Ld trace width
#   ld_s                   m     Ld trace spacing
#   ld_d                   m     Ld inner diameter
#   ld_nr                  -     Ld turns
#   cout                   F     Cout, tank to RFOUT
#   rout                   ohm   Rout, RFOUT to GND
#   tone_spacing           Hz    spacing of the two tones for IIP3
#   q1_emitters            -     emitters of Q1, all instances
#   q2_emitters            -     emitters of Q2, all instances
#   rcas                   ohm   base resistor of Q2 from VCC
#   device_ratio           -     N, emitters of Q1 over those of the reference
#   reference_current      A     current fed to the reference collector node
#   compensation_resistor  ohm   reference collector to base, N RB or 0
#   emitter_return         ohm   DC resistance of Le and the GNDE wires
#   iref                   A     IREF
#   supply_limit           A     supply current limit
#   q1_instances           -     npn13G2 instances of Q1
#   reference_instances    -     npn13G2 instances of the reference
#   area_sigma             -     area spread of one instance, relative
#   margin_sigmas          -     sigmas of the supply current budget
#
# The device dict describes Q1 with all its instances together.
#
#   Key    Unit  Meaning
#   gm     S     transconductance
#   cpi    F     base-emitter capacitance
#   cmu    F     every base-collector capacitance, returned to the collector
#   rb     ohm   base resistance
#   re     ohm   emitter resistance
#   beta   -     DC current gain
#   ic     A     collector current
#   vbe    V     base-emitter voltage
#   vce    V     collector-emitter voltage
#   ft     Hz    gm / (2 pi (cpi + cmu))
#   ft_ac  Hz    unity current gain frequency from an AC run

package require Tcl 8.6
package require math::complexnumbers

source [file join [file dirname [file dirname [file normalize [info script]]]] models spiral.tcl]

namespace eval ::sasha::lna {
    namespace export ladder input_impedance s11_band worst transit noise \
        tank_resistance gain linearity stability predicted_sparameters \
        headroom bias budget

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

    # Search range of the total emitter inductance
    variable le_search_max   20e-9
    variable le_search_steps 400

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
        cin_r                  {nonnegative  1e3}
        pin_c                  {nonnegative  1e-6}
        pad_c                  {nonnegative  1e-6}
        wire_l                 {nonnegative  1e-6}
        wire_r                 {nonnegative  1e3}
        gnde_wires             {count        64}
        lb_q                   {positive     1e15}
        lb_srf                 {positive     1e18}
        le_q                   {positive     1e15}
        bias_resistor          {positive     1e18}
        ld_w                   {positive     1e-3}
        ld_s                   {positive     1e-3}
        ld_d                   {positive     1e-2}
        ld_nr                  {count        10}
        cout                   {positive     10}
        rout                   {positive     1e18}
        tone_spacing           {positive     1e12}
        q1_emitters            {count        10000}
        q2_emitters            {count        10000}
        rcas                   {nonnegative  1e9}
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

# Returns the values of the named keys in order, as doubles.
proc ::sasha::lna::Need {what values keys} {
    variable design_keys
    variable device_keys
    set table [expr {$what eq "device" ? $device_keys : $design_keys}]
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

# A network is a list of elements. Node 0 is ground.
#   Y a b y         admittance y between a and b
#   Z a b z name    series branch of impedance z, its current an unknown
#   G a b gm to     current gm (v(a) - v(b)) flowing into node to
# Solve returns, for each right-hand side, the node voltages and branch
# currents as a dict keyed by node and branch name. A right-hand side is a
# dict of node currents injected and branch voltages, keyed the same way.

proc ::sasha::lna::Solve {elements sides} {
    set index [dict create]
    set size 0
    foreach element $elements {
        lassign $element type a b
        foreach node [list $a $b] {
            if {$node ne "0" && ![dict exists $index $node]} {
                dict set index $node $size
                incr size
            }
        }
    }
    foreach element $elements {
        if {[lindex $element 0] eq "Z"} {
            dict set index [lindex $element 4] $size
            incr size
        }
        if {[lindex $element 0] eq "G" && ![dict exists $index [lindex $element 4]]} {
            error "network: controlled source feeds unknown node [lindex $element 4]"
        }
    }

    # matrix rows with the right-hand sides appended
    set zero {0.0 0.0}
    set columns [expr {$size + [llength $sides]}]
    for {set r 0} {$r < $size} {incr r} {
        set row($r) [lrepeat $columns $zero]
    }
    foreach element $elements {
        lassign $element type a b value extra
        set ia [expr {$a eq "0" ? -1 : [dict get $index $a]}]
        set ib [expr {$b eq "0" ? -1 : [dict get $index $b]}]
        switch -- $type {
            Y {
                Stamp row $ia $ia $value
                Stamp row $ib $ib $value
                Stamp row $ia $ib [Scale $value -1.0]
                Stamp row $ib $ia [Scale $value -1.0]
            }
            Z {
                set k [dict get $index $extra]
                Stamp row $ia $k {1.0 0.0}
                Stamp row $ib $k {-1.0 0.0}
                Stamp row $k $ia {1.0 0.0}
                Stamp row $k $ib {-1.0 0.0}
                Stamp row $k $k [Scale $value -1.0]
            }
            G {
                set it [dict get $index $extra]
                Stamp row $it $ia [Complex [expr {-$value}]]
                Stamp row $it $ib [Complex $value]
            }
            default { error "network: unknown element type $type" }
        }
    }
    set c $size
    foreach side $sides {
        dict for {name value} $side {
            if {![dict exists $index $name]} {
                error "network: no node or branch $name"
            }
            set r [dict get $index $name]
            lset row($r) $c [Add [lindex $row($r) $c] $value]
        }
        incr c
    }

    # elimination with partial pivoting
    for {set p 0} {$p < $size} {incr p} {
        set best $p
        set largest [Abs [lindex $row($p) $p]]
        for {set r [expr {$p + 1}]} {$r < $size} {incr r} {
            set magnitude [Abs [lindex $row($r) $p]]
            if {$magnitude > $largest} {
                set best $r
                set largest $magnitude
            }
        }
        if {$largest == 0.0} {
            error "network: singular matrix"
        }
        if {$best != $p} {
            set swap $row($p)
            set row($p) $row($best)
            set row($best) $swap
        }
        set pivot [lindex $row($p) $p]
        for {set r [expr {$p + 1}]} {$r < $size} {incr r} {
            set entry [lindex $row($r) $p]
            if {[lindex $entry 0] == 0.0 && [lindex $entry 1] == 0.0} {
                continue
            }
            set factor [Div $entry $pivot]
            for {set q $p} {$q < $columns} {incr q} {
                lset row($r) $q [Sub [lindex $row($r) $q] [Mul $factor [lindex $row($p) $q]]]
            }
        }
    }
    set results {}
    for {set c $size} {$c < $columns} {incr c} {
        set x [lrepeat $size $zero]
        for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
            set sum [lindex $row($r) $c]
            for {set q [expr {$r + 1}]} {$q < $size} {incr q} {
                set sum [Sub $sum [Mul [lindex $row($r) $q] [lindex $x $q]]]
            }
            lset x $r [Div $sum [lindex $row($r) $r]]
        }
        set solution [dict create 0 $zero]
        dict for {name i} $index {
            dict set solution $name [lindex $x $i]
        }
        lappend results $solution
    }
    return $results
}

proc ::sasha::lna::Stamp {rowsName r c value} {
    upvar 1 $rowsName row
    if {$r < 0 || $c < 0} {
        return
    }
    lset row($r) $c [Add [lindex $row($r) $c] $value]
}

# ============================================================================
# Parts of the input network
# ============================================================================

# Surface-mount Lb as models/package.lib states it: a series resistance with
# the inductance, and the parallel capacitance of the self-resonance. The
# resistance is solved so that the whole part shows lb_q at 2.44 GHz. The
# part's impedance is then lb times a factor that does not depend on lb.
proc ::sasha::lna::LbFactor {design frequency} {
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
    set omega [expr {2*$pi*$frequency}]
    set factor [Div [Complex $rho $omega] \
                    [Complex [expr {1.0 - ($omega/$omega_s)**2}] [expr {$omega*$rho/($omega_s*$omega_s)}]]]
    return [dict create factor $factor rho $rho cpar_times_l [expr {1.0/($omega_s*$omega_s)}]]
}

# Series resistance of the emitter branch: the spiral from its Q at the
# design frequency and the GNDE wires in parallel.
proc ::sasha::lna::EmitterBranch {design le} {
    variable pi
    lassign [Need design $design {frequency wire_l wire_r gnde_wires le_q}] \
        frequency wire_l wire_r wires le_q
    set wire_inductance [expr {$wire_l/$wires}]
    set spiral [expr {$le - $wire_inductance}]
    if {$spiral < -1e-18} {
        error "emitter inductance [format %.4g $le] H is below the [format %.4g $wire_inductance] H of the GNDE wires"
    }
    set spiral [expr {max($spiral, 0.0)}]
    set spiral_r [expr {2*$pi*$frequency*$spiral/$le_q}]
    set wire_resistance [expr {$wire_r/$wires}]
    return [dict create spiral $spiral wires $wire_inductance \
                spiral_r $spiral_r wire_r $wire_resistance]
}

# ============================================================================
# Networks
# ============================================================================

# Q1 with Cex and the emitter branch. Cex sits on the base and emitter
# terminals, Cmu returns to the collector, which the cascode holds at AC
# ground. The linear base current gm/beta is part of the network. The shunt
# capacitance of the spiral Le and the 100 fF pad of GNDE, which resonates
# with the 0.25 nH of its wires near 32 GHz, are left out.
proc ::sasha::lna::DeviceElements {design device le frequency} {
    variable pi
    lassign [Need device $device {gm cpi cmu rb re beta}] gm cpi cmu rb re beta
    lassign [Need design $design {cex}] cex
    set omega  [expr {2*$pi*$frequency}]
    set branch [EmitterBranch $design $le]
    set r_emit [expr {[dict get $branch spiral_r] + [dict get $branch wire_r]}]
    list \
        [list Z base bi [Complex $rb] rb] \
        [list Y bi ei [Complex [expr {$gm/$beta}] [expr {$omega*$cpi}]]] \
        [list Y bi 0  [Complex 0.0 [expr {$omega*$cmu}]]] \
        [list G bi ei $gm ei] \
        [list Z ei e  [Complex $re] re] \
        [list Z e 0   [Complex $r_emit [expr {$omega*$le}]] emitter] \
        [list Y base e [Complex 0.0 [expr {$omega*$cex}]]]
}

# The input network from the source node, after Lb, to the base. With
# source 1 the source resistance is on the source node. RB returns to the
# reference collector, which Cref holds at AC ground, and is taken to ground
# here at every frequency.
proc ::sasha::lna::InputElements {design device le lb frequency source} {
    variable pi
    lassign [Need design $design {rs cin cin_r pin_c pad_c wire_l wire_r bias_resistor}] \
        rs cin cin_r pin_c pad_c wire_l wire_r bias
    set omega [expr {2*$pi*$frequency}]
    set lb_z  [Scale [dict get [LbFactor $design $frequency] factor] $lb]
    set elements [list \
        [list Z src pin $lb_z lb] \
        [list Y pin 0 [Complex 0.0 [expr {$omega*$pin_c}]]] \
        [list Z pin pad [Complex $wire_r [expr {$omega*$wire_l}]] wire] \
        [list Y pad 0 [Complex 0.0 [expr {$omega*$pad_c}]]] \
        [list Z pad base [Complex $cin_r [expr {-1.0/($omega*$cin)}]] cin] \
        [list Y base 0 [Complex [expr {1.0/$bias}]]]]
    if {$source} {
        lappend elements [list Y src 0 [Complex [expr {1.0/$rs}]]]
    }
    concat $elements [DeviceElements $design $device $le $frequency]
}

# Current drawn from the cascode by Q1 in a solution.
proc ::sasha::lna::OutputCurrent {design device solution frequency} {
    variable pi
    lassign [Need device $device {gm cmu}] gm cmu
    set omega [expr {2*$pi*$frequency}]
    set vbi [dict get $solution bi]
    set vpi [Sub $vbi [dict get $solution ei]]
    Sub [Scale $vpi $gm] [Mul [Complex 0.0 [expr {$omega*$cmu}]] $vbi]
}

# ============================================================================
# 1 Input ladder (thesis 2.1.2, equation 2.1, recast)
# ============================================================================

# Impedance at the base terminal of Q1 with Cex and the emitter branch.
proc ::sasha::lna::BaseImpedance {design device le frequency} {
    set elements [DeviceElements $design $device $le $frequency]
    set solution [lindex [Solve $elements [list [dict create base {1.0 0.0}]]] 0]
    dict get $solution base
}

# Steps from the base outward at one frequency, without Lb.
proc ::sasha::lna::LadderSteps {design device le frequency} {
    variable pi
    lassign [Need design $design {cin cin_r pin_c pad_c wire_l wire_r bias_resistor}] \
        cin cin_r pin_c pad_c wire_l wire_r bias
    set omega [expr {2*$pi*$frequency}]
    set z [BaseImpedance $design $device $le $frequency]
    set steps [dict create base $z]
    set z [Parallel $z [Complex $bias]]
    dict set steps bias $z
    set z [Add $z [Complex $cin_r [expr {-1.0/($omega*$cin)}]]]
    dict set steps cin $z
    if {$pad_c > 0.0} {
        set z [Parallel $z [Complex 0.0 [expr {-1.0/($omega*$pad_c)}]]]
    }
    dict set steps pad $z
    set z [Add $z [Complex $wire_r [expr {$omega*$wire_l}]]]
    dict set steps wire $z
    if {$pin_c > 0.0} {
        set z [Parallel $z [Complex 0.0 [expr {-1.0/($omega*$pin_c)}]]]
    }
    dict set steps pin $z
    return $steps
}

# Real part left over at the board side once Lb cancels the reactance, and
# the Lb that does it, for a total emitter inductance le.
proc ::sasha::lna::Mismatch {design device le} {
    lassign [Need design $design {frequency rs}] frequency rs
    set pin    [dict get [LadderSteps $design $device $le $frequency] pin]
    set factor [dict get [LbFactor $design $frequency] factor]
    set lb     [expr {-[lindex $pin 1]/[lindex $factor 1]}]
    set excess [expr {[lindex $pin 0] + $lb*[lindex $factor 0] - $rs}]
    list $excess $lb
}

# Solves the total emitter inductance so that the real part at the board
# side of Lb equals rs, and Lb so that the reactance cancels. The smallest
# total inductance from the GNDE wires upward that needs a positive Lb is
# taken.
proc ::sasha::lna::ladder {design device} {
    variable le_search_max
    variable le_search_steps
    lassign [Need design $design {frequency rs wire_l gnde_wires}] frequency rs wire_l wires
    set low [expr {$wire_l/$wires}]
    set step [expr {($le_search_max - $low)/$le_search_steps}]
    set found 0
    lassign [Mismatch $design $device $low] previous lb_previous
    if {$previous > 0.0 && $lb_previous > 0.0} {
        error "ladder: the GNDE wires alone, [format %.3g $low] H, give more than $rs ohm at the board side"
    }
    for {set i 1} {$i <= $le_search_steps} {incr i} {
        set le [expr {$low + $i*$step}]
        lassign [Mismatch $design $device $le] excess lb
        if {($previous <= 0.0) != ($excess <= 0.0) && $lb > 0.0 && $lb_previous > 0.0} {
            set found 1
            break
        }
        set previous $excess
        set lb_previous $lb
    }
    if {!$found} {
        error "ladder: no total emitter inductance from [format %.3g $low] H to\
               [format %.3g $le_search_max] H gives $rs ohm at the board side with an inductive Lb"
    }

    # bisection on the sign change
    set a [expr {$le - $step}]
    set fa $previous
    set b $le
    for {set k 0} {$k < 80} {incr k} {
        set middle [expr {($a + $b)/2}]
        lassign [Mismatch $design $device $middle] fm
        if {($fm <= 0.0) == ($fa <= 0.0)} {
            set a $middle
            set fa $fm
        } else {
            set b $middle
        }
    }
    set le [expr {($a + $b)/2}]
    lassign [Mismatch $design $device $le] excess lb

    set steps  [LadderSteps $design $device $le $frequency]
    set part   [LbFactor $design $frequency]
    set lb_z   [Scale [dict get $part factor] $lb]
    dict set steps board [Add [dict get $steps pin] $lb_z]
    set branch [EmitterBranch $design $le]
    lassign [Need device $device {rb re}] rb re
    set base   [dict get $steps base]
    set r_emit [expr {[dict get $branch spiral_r] + [dict get $branch wire_r]}]
    return [dict create \
        le             $le \
        le_spiral      [dict get $branch spiral] \
        le_wires       [dict get $branch wires] \
        le_spiral_r    [dict get $branch spiral_r] \
        le_wires_r     [dict get $branch wire_r] \
        lb             $lb \
        lb_series_r    [expr {[dict get $part rho]*$lb}] \
        lb_parallel_c  [expr {[dict get $part cpar_times_l]/$lb}] \
        wt_base        [expr {([lindex $base 0] - $rb - $re - $r_emit)/$le}] \
        steps          $steps]
}

# Impedance at the board side of Lb, looking into the ladder.
proc ::sasha::lna::input_impedance {design device le lb frequency} {
    NeedNumber le $le
    NeedNumber lb $lb
    CheckValue argument frequency $frequency positive 1e12
    set elements [InputElements $design $device $le $lb $frequency 0]
    set solution [lindex [Solve $elements [list [dict create src {1.0 0.0}]]] 0]
    dict get $solution src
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

# S11 in dB over the band, with its worst value and where it lies.
proc ::sasha::lna::s11_band {design device le lb} {
    lassign [Need design $design {band_low band_high band_points rs}] low high points rs
    if {$high < $low} {
        error "design: band_high = $high lies below band_low = $low"
    }
    set points [expr {int($points)}]
    set pairs {}
    for {set i 0} {$i < $points} {incr i} {
        set frequency [expr {$points == 1 ? $low : $low + ($high - $low)*$i/($points - 1)}]
        set z [input_impedance $design $device $le $lb $frequency]
        set gamma [Div [Sub $z [Complex $rs]] [Add $z [Complex $rs]]]
        lappend pairs [list $frequency [expr {20*log10(max([Abs $gamma], 1e-300))}]]
    }
    lassign [worst $pairs] frequency value
    dict create s11_max_db $value frequency $frequency sweep $pairs
}

# ============================================================================
# 2 Effective transit frequency (thesis 2.1.8, equation 2.24, recast)
# ============================================================================

proc ::sasha::lna::transit {design device} {
    variable pi
    lassign [Need device $device {gm cpi cmu ft ft_ac}] gm cpi cmu ft ft_ac
    lassign [Need design $design {cex rs}] cex rs
    set ct [expr {$cpi + $cmu + $cex}]
    if {$ct <= 0.0} {
        error "transit: cpi + cmu + cex is zero"
    }
    set wt [expr {$gm/$ct}]
    set ft_device [expr {$gm/(2*$pi*($cpi + $cmu))}]
    dict create \
        ct         $ct \
        wt         $wt \
        ft_stage   [expr {$wt/(2*$pi)}] \
        ft_device  $ft_device \
        ft_given   $ft \
        ft_ac      $ft_ac \
        ft_ratio   [expr {$ft_ac/$ft_device}] \
        le_plain   [expr {$rs/$wt}]
}

# ============================================================================
# 3 Noise factor (HBT form of thesis 2.1.4)
# ============================================================================

# Each term is the noise of one source at the output over that of the
# source resistance at 290 K. Resistors are at the circuit temperature.
# The noise of Q2 is left out, as thesis 2.1.4 argues for the cascode, and
# so are the reference device and the CMOS mirror behind RB.
proc ::sasha::lna::noise {design device le lb} {
    variable pi
    variable boltzmann
    variable charge
    variable celsius_zero
    variable reference_temperature
    NeedNumber le $le
    NeedNumber lb $lb
    lassign [Need design $design {frequency rs temperature cin_r wire_r bias_resistor}] \
        frequency rs temperature cin_r wire_r bias
    lassign [Need device $device {rb re ic beta}] rb re ic beta
    set kelvin [expr {$temperature + $celsius_zero}]
    set four_kt [expr {4*$boltzmann*$kelvin}]
    set omega [expr {2*$pi*$frequency}]
    set branch [EmitterBranch $design $le]
    set part   [LbFactor $design $frequency]
    set lb_r   [expr {[dict get $part rho]*$lb}]

    # source densities and their right-hand sides, unit amplitude
    set sources [list \
        source              [expr {4*$boltzmann*$reference_temperature/$rs}] [dict create src {1.0 0.0}] \
        wire_loss           [expr {$four_kt*$wire_r}]                    [dict create wire {1.0 0.0}] \
        cin_loss            [expr {$four_kt*$cin_r}]                     [dict create cin {1.0 0.0}] \
        bias_resistor       [expr {$four_kt/$bias}]                      [dict create base {1.0 0.0}] \
        base_resistance     [expr {$four_kt*$rb}]                        [dict create rb {1.0 0.0}] \
        emitter_resistance  [expr {$four_kt*$re}]                        [dict create re {1.0 0.0}] \
        le_spiral_loss      [expr {$four_kt*[dict get $branch spiral_r]}] [dict create emitter {1.0 0.0}] \
        gnde_wire_loss      [expr {$four_kt*[dict get $branch wire_r]}]   [dict create emitter {1.0 0.0}] \
        base_shot           [expr {2*$charge*$ic/$beta}]                 [dict create bi {-1.0 0.0} ei {1.0 0.0}] \
        collector_shot      [expr {2*$charge*$ic}]                       [dict create ei {1.0 0.0}]]

    # Lb's resistance sits in series with its inductance inside the part, so
    # its noise is a current across the part.
    if {$lb > 0.0} {
        set inside [Complex $lb_r [expr {$omega*$lb}]]
        set across [Inverse $inside]
        lappend sources lb_loss [expr {$four_kt*$lb_r}] \
            [dict create src $across pin [Scale $across -1.0]]
    }

    set sides {}
    foreach {name density side} $sources {
        lappend sides $side
    }
    set elements  [InputElements $design $device $le $lb $frequency 1]
    set solutions [Solve $elements $sides]
    set power [dict create]
    foreach {name density side} $sources solution $solutions {
        set out [OutputCurrent $design $device $solution $frequency]
        if {$name eq "collector_shot"} {
            set out [Add $out {1.0 0.0}]
        }
        dict set power $name [expr {$density*[Abs $out]**2}]
    }
    set reference [dict get $power source]
    if {$reference == 0.0} {
        error "noise: the source does not reach the output"
    }
    set terms [dict create]
    dict for {name value} $power {
        if {$name ne "source"} {
            dict set terms $name [expr {$value/$reference}]
        }
    }

    # load stage: tank loss and Rout, referred through the same Gm
    set gm_stage [Abs [Transconductance $design $device $le $lb $frequency]]
    set rp    [dict get [Tank $design] rp]
    set load  [Load $design]
    set scale [expr {$kelvin/$reference_temperature/($rs*$gm_stage*$gm_stage)}]
    dict set terms tank            [expr {$scale/$rp}]
    dict set terms output_resistor [expr {$scale*[dict get $load to_rout]}]

    set added 0.0
    dict for {name value} $terms {
        set added [expr {$added + $value}]
    }
    dict create terms $terms factor [expr {1.0 + $added}] \
        figure_db [expr {10*log10(1.0 + $added)}]
}

# ============================================================================
# 4 Gain (thesis 2.1.5, equations 2.9 and 2.10)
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

# The load through Cout as a parallel conductance at the tank, and the part
# of it that reaches rl rather than Rout.
proc ::sasha::lna::Load {design} {
    variable pi
    lassign [Need design $design {frequency cout rout rl}] frequency cout rout rl
    set omega [expr {2*$pi*$frequency}]
    set rpar  [expr {$rl*$rout/($rl + $rout)}]
    set y     [Inverse [Complex $rpar [expr {-1.0/($omega*$cout)}]]]
    dict create conductance [lindex $y 0] susceptance [lindex $y 1] \
        to_load [expr {[lindex $y 0]*$rpar/$rl}] to_rout [expr {[lindex $y 0]*$rpar/$rout}]
}

proc ::sasha::lna::Tank {design} {
    lassign [Need design $design {ld_w ld_s ld_d ld_nr temperature frequency}] w s d n temperature frequency
    tank_resistance $w $s $d [expr {int($n)}] $temperature $frequency
}

# Output current per volt of source EMF, at one frequency.
proc ::sasha::lna::Transconductance {design device le lb frequency} {
    lassign [Need design $design {rs}] rs
    set elements [InputElements $design $device $le $lb $frequency 1]
    set solution [lindex [Solve $elements [list [dict create src [Complex [expr {1.0/$rs}]]]]] 0]
    OutputCurrent $design $device $solution $frequency
}

# S21 with the tank tuned to the design frequency.
proc ::sasha::lna::gain {design device le lb} {
    variable pi
    NeedNumber le $le
    NeedNumber lb $lb
    lassign [Need design $design {frequency rs rl}] frequency rs rl
    lassign [Need device $device {gm cpi cmu}] gm cpi cmu
    lassign [Need design $design {cex}] cex
    set gm_stage [Transconductance $design $device $le $lb $frequency]
    set tank   [Tank $design]
    set load   [Load $design]
    set rp     [dict get $tank rp]
    set r_tank [expr {1.0/(1.0/$rp + [dict get $load conductance])}]
    set magnitude [Abs $gm_stage]
    set s21 [expr {2*$magnitude*$r_tank*sqrt($rs*[dict get $load to_load])}]
    set omega [expr {2*$pi*$frequency}]
    dict create \
        gm_stage       $magnitude \
        gm_plain       [expr {$gm/($cpi + $cmu + $cex)/(2*$omega*$rs)}] \
        rp             $rp \
        tank_q         [dict get $tank q] \
        load_parallel  [expr {1.0/[dict get $load conductance]}] \
        r_tank         $r_tank \
        s21            $s21 \
        s21_db         [expr {20*log10($s21)}]
}

# ============================================================================
# 5 Linearity (thesis 2.1.6, equations 2.11 to 2.17, recast)
# ============================================================================

# Volterra series of the exponential law ic = Is exp(vbe/(n VT)), with
# n VT = ic/gm, over the whole input network and the emitter branch. The
# base current follows the same law divided by beta. The nonlinear currents
# of each order are injected into the linear network at the frequency of
# their mix. The tones lie tone_spacing apart about the design frequency.
# The charges of the device, its Early effect and its self-heating are
# taken as linear.
proc ::sasha::lna::linearity {design device le lb} {
    variable pi
    NeedNumber le $le
    NeedNumber lb $lb
    lassign [Need design $design {frequency tone_spacing rs}] frequency spacing rs
    lassign [Need device $device {gm ic beta}] gm ic beta
    set g1 $gm
    set g2 [expr {$gm*$gm/(2*$ic)}]
    set g3 [expr {$gm*$gm*$gm/(6*$ic*$ic)}]
    set f1 [expr {$frequency - $spacing/2.0}]
    set f2 [expr {$frequency + $spacing/2.0}]

    # first order, v_pi and output current per volt of EMF
    set drive [dict create src [Complex [expr {1.0/$rs}]]]
    foreach {name f} [list one $f1 two $f2] {
        set solution [lindex [Solve [InputElements $design $device $le $lb $f 1] [list $drive]] 0]
        set h1($name) [Sub [dict get $solution bi] [dict get $solution ei]]
        set out($name) [OutputCurrent $design $device $solution $f]
    }
    set h1(minus_two) [Conj $h1(two)]

    # v_pi and output current per unit of nonlinear collector current
    set injection [dict create bi [Complex [expr {-1.0/$beta}]] ei [Complex [expr {1.0 + 1.0/$beta}]]]
    foreach {name f} [list sum [expr {2*$f1}] difference [expr {$f2 - $f1}] im3 [expr {2*$f1 - $f2}]] {
        set solution [lindex [Solve [InputElements $design $device $le $lb $f 1] [list $injection]] 0]
        set back($name) [Sub [dict get $solution bi] [dict get $solution ei]]
        set through($name) [Add [OutputCurrent $design $device $solution $f] {1.0 0.0}]
    }
    # The difference frequency is f1 - f2, the conjugate of f2 - f1.
    set back(difference) [Conj $back(difference)]

    # second order v_pi at f1 + f1 and f1 - f2
    set h2_sum  [Scale [Mul $back(sum) [Mul $h1(one) $h1(one)]] $g2]
    set h2_diff [Scale [Mul $back(difference) [Mul $h1(one) $h1(minus_two)]] $g2]

    # third-order nonlinear current at 2 f1 - f2, kept as its three parts
    set cubic      [Scale [Mul [Mul $h1(one) $h1(one)] $h1(minus_two)] $g3]
    set difference [Scale [Mul $h1(one) $h2_diff] [expr {4.0*$g2/3.0}]]
    set sum        [Scale [Mul $h1(minus_two) $h2_sum] [expr {2.0*$g2/3.0}]]
    set current    [Add [Add $cubic $difference] $sum]
    set h3 [Mul $through(im3) $current]

    set ratio [expr {[Abs $out(one)]/[Abs $h3]}]
    set amplitude [expr {sqrt(4.0/3.0*$ratio)}]
    set power [expr {$amplitude*$amplitude/(8*$rs)}]

    # The 1 dB compression point is taken from the same third-order term.
    # For y = a1 x + a3 x^3 one tone of amplitude X loses 1 dB of gain where
    # 3/4 |a3/a1| X^2 = 1 - 10^(-1/20), against X^2 = 4/3 |a1/a3| at the
    # intercept, so the point lies 10 log10(0.108749) = -9.64 dB from it.
    set compression [expr {$power*(1.0 - 10.0**(-1.0/20.0))}]
    dict create \
        iip3_dbm        [expr {10*log10($power/1e-3)}] \
        p1db_dbm        [expr {10*log10($compression/1e-3)}] \
        iip3_emf        $amplitude \
        h1              [Abs $out(one)] \
        h3              [Abs $h3] \
        vpi_gain        [Abs $h1(one)] \
        cubic_part      [Abs $cubic] \
        difference_part [Abs $difference] \
        sum_part        [Abs $sum]
}

# ============================================================================
# 6 Stability (thesis 2.1.7, equations 2.20 and 2.21)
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

# S-parameters at the design frequency from the ladder and the tuned tank,
# with rs at port 1 and rl at port 2. The equations carry no reverse path,
# since the cascode holds the collector of Q1 at AC ground, so S12 is zero.
proc ::sasha::lna::predicted_sparameters {design device le lb} {
    variable pi
    lassign [Need design $design {frequency rs rl cout rout}] frequency rs rl cout rout
    set omega [expr {2*$pi*$frequency}]
    set zin [input_impedance $design $device $le $lb $frequency]
    set s11 [Div [Sub $zin [Complex $rs]] [Add $zin [Complex $rs]]]

    # forward: the output current into the tuned tank, then through Cout
    set rp     [dict get [Tank $design] rp]
    set load   [Load $design]
    set r_tank [expr {1.0/(1.0/$rp + [dict get $load conductance])}]
    set vt     [Scale [Transconductance $design $device $le $lb $frequency] [expr {-$r_tank}]]
    set rpar   [expr {$rl*$rout/($rl + $rout)}]
    set divide [Div [Complex $rpar] [Complex $rpar [expr {-1.0/($omega*$cout)}]]]
    set s21    [Scale [Mul $vt $divide] [expr {2*sqrt($rs/$rl)}]]

    # backward: the tank alone is tuned against the load's susceptance
    set tank_y [Complex [expr {1.0/$rp}] [expr {-[dict get $load susceptance]}]]
    set branch [Add [Complex 0.0 [expr {-1.0/($omega*$cout)}]] [Inverse $tank_y]]
    set zout   [Parallel $branch [Complex $rout]]
    set s22    [Div [Sub $zout [Complex $rl]] [Add $zout [Complex $rl]]]
    dict create s11 $s11 s21 $s21 s12 {0.0 0.0} s22 $s22 zin $zin zout $zout
}

# ============================================================================
# 7 Headroom (plan, section 3.3)
# ============================================================================

# Q2 carries the collector current of Q1, so its VBE follows from that of
# Q1 by the ratio of emitter counts. Its base current drops across rcas and
# the emitter current of Q1 across the emitter return. The VCE at which the
# device data were taken is returned beside the result.
proc ::sasha::lna::headroom {design device} {
    variable vce_low
    variable vce_high
    lassign [Need design $design {vcc q1_emitters q2_emitters rcas emitter_return}] \
        vcc q1 q2 rcas return
    lassign [Need device $device {vbe vce ic gm beta}] vbe characterised ic gm beta
    set thermal [expr {$ic/$gm}]
    set vbe_q2  [expr {$vbe + $thermal*log($q1/$q2)}]
    set drop    [expr {$ic/$beta*$rcas}]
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
# 8 Bias (plan, section 3.2)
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
