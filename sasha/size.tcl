# ============================================================================
# size.tcl    LNA sizing of SASHA from the spec and device data
# ============================================================================

package require Tcl 8.6
package require math::linearalgebra

source [file join [file dirname [file normalize [info script]]] lna.tcl]
source [file join [file dirname [file normalize [info script]]] schematic.tcl]

namespace eval ::sasha::size {
    namespace export mim_capacitance mim_side mim_size rppd_resistance rppd_length \
        spiral_diameter tank fit_device design sizes run sizes_text predicted_text

    variable pi 3.14159265358979

    # ------------------------------------------------------------------------
    # Kit figures
    # ------------------------------------------------------------------------

    # cap_cmim: cmim_caspec and cmim_cpspec of the kit's sg13g2_tech.json,
    # the same as CJ (cap_carea of cornerCAP.lib) and CJSW of cmim_core in
    # capacitors_mod.lib. The perimeter is 2 (w + l). cornerCAP.lib scales
    # the area term by 1.1 at cap_wcs and 0.9 at cap_bcs, and R1 of
    # cap_cmim is the series resistance. The PCell of cmim_code.py draws its
    # TopMetal1 over the Vmim array, 1.26 um wide for one via, below the
    # 1.64 um of TM1.a, so the least side is that of two vias: 2 x Mim_d
    # (0.36 um), 2 x TV1_a (0.42 um) and their spacing of 0.84 um, 2.4 um.
    # cmim_minLW of 1.14 um fails TM1.a and MIM.f in the kit's DRC deck.
    variable mim_area       1.5e-3
    variable mim_edge       40e-12
    variable mim_least      2.4e-6
    variable mim_series     0.055
    variable mim_corner     {typ 1.0 wcs 1.1 bcs 0.9}

    # rppd: rsh_rppd of cornerRES.lib, rzspec of each head over the width
    # and the drawn width widened by 6 nm in weff of the rppd subcircuit of
    # resistors_mod.lib and by xw of 6 nm in its model res_rppd. rppd_minW
    # and rppd_minL of sg13g2_tech.json are 0.5 um.
    variable rppd_sheet     {typ 260.0 wcs 286.0 bcs 234.0}
    variable rppd_head      35e-6
    variable rppd_widening  0.012e-6
    variable rppd_least     0.5e-6

    # Drawn sizes go on a 10 nm step and Lb on 0.01 nH.
    variable grid           0.01e-6
    variable lb_step        0.01e-9

    # Ideal emitter inductances of the copies in the stage run. They
    # bracket the emitter inductances of the design and of the fault that
    # doubles it. The device is fitted to the first three, so they stay
    # near the design's 1.2 to 1.7 nH, where the fit holds within 4 ohm. From
    # 1 nH the real part of the stage bends away from the equations' form,
    # and the fit missed the run at 1 nH by 5.1 ohm at slow_cold.
    variable le_probe       {1.2e-9 1.6e-9 2e-9 4e-9}

    # Points over the band of the S11 search and of the predictions, and
    # steps of the search for Le over the spirals that the stage run holds.
    variable search_points  5
    variable band_points    35
    variable le_steps       8
    variable tank_points    4

    # Spacing of the two tones of the IIP3 prediction.
    variable tone_spacing   10e6

    # Stage fit: iterations, the relative step that ends it and the largest
    # miss in ohm of the fitted device at any impedance of the stage run.
    variable fit_steps      200
    variable fit_tolerance  1e-9
    variable fit_limit      5.0
}

# ============================================================================
# Kit parts
# ============================================================================

proc ::sasha::size::Corner {table corner what} {
    if {![dict exists $table $corner]} {
        error "no $what figure for corner $corner"
    }
    return [dict get $table $corner]
}

# Capacitance of a cap_cmim of w by l, in metres, at a cap corner.
proc ::sasha::size::mim_capacitance {w l {corner typ}} {
    variable mim_area
    variable mim_edge
    variable mim_corner
    set factor [Corner $mim_corner $corner cap]
    expr {$factor*$mim_area*$w*$l + $mim_edge*2*($w + $l)}
}

# Side of the square cap_cmim of capacitance c, before rounding.
proc ::sasha::size::mim_side {c} {
    variable mim_area
    variable mim_edge
    if {![string is double -strict $c] || $c <= 0} {
        error "a MIM capacitance of '$c' F is not positive"
    }
    set b [expr {4*$mim_edge}]
    expr {(-$b + sqrt($b*$b + 4*$mim_area*$c))/(2*$mim_area)}
}

# Square cap_cmim on the drawing step, as a list of w and l.
proc ::sasha::size::mim_size {c name} {
    variable mim_least
    set side [Round [mim_side $c]]
    if {$side < $mim_least} {
        error "$name of [Engineering $c F] needs a MIM side of [Engineering [mim_side $c] m], below the kit's least side of [Engineering $mim_least m]"
    }
    list $side $side
}

# Resistance of an rppd of width w and length l at a res corner.
proc ::sasha::size::rppd_resistance {w l {corner typ}} {
    variable rppd_sheet
    variable rppd_head
    variable rppd_widening
    set sheet [Corner $rppd_sheet $corner res]
    expr {$sheet*$l/($w + $rppd_widening) + 2*$rppd_head/$w}
}

# Length of an rppd of width w for resistance r at the typical corner.
proc ::sasha::size::rppd_length {r w name} {
    variable rppd_sheet
    variable rppd_head
    variable rppd_widening
    variable rppd_least
    if {$w < $rppd_least - 1e-12} {
        error "$name: a width of [Engineering $w m] lies below the kit's least rppd width of [Engineering $rppd_least m]"
    }
    set body [expr {$r - 2*$rppd_head/$w}]
    set length [expr {$body*($w + $rppd_widening)/[dict get $rppd_sheet typ]}]
    if {[Round $length] < $rppd_least - 1e-12} {
        error "$name of [Engineering $r ohm] needs an rppd length of [Engineering [expr {max($length, 0.0)}] m] at a width of [Engineering $w m], below the kit's least length of [Engineering $rppd_least m]"
    }
    return [Round $length]
}

# ============================================================================
# Spiral Le
# ============================================================================

# Inner diameter of the inductor2 spiral of width w, spacing s and n turns
# whose inductance in models/spiral.tcl is l, by bisection between the
# least diameter of the cell and 500 um, over which the inductance rises.
proc ::sasha::size::spiral_diameter {l w s n} {
    set low  [::spiral::dmin $w $s $n]
    set high 500e-6
    if {$low > $high} {
        error "the inductor2 cell of [Engineering $w m] width, [Engineering $s m] spacing and $n turns has no diameter up to 500um"
    }
    set least [::spiral::inductance $w $s $low $n]
    set most  [::spiral::inductance $w $s $high $n]
    if {$l < $least || $l > $most} {
        error "a spiral of [Engineering $l H] lies outside the [Engineering $least H] to [Engineering $most H] of $n turns at [Engineering $w m] width and [Engineering $s m] spacing"
    }
    for {set k 0} {$k < 80} {incr k} {
        set middle [expr {($low + $high)/2}]
        if {[::spiral::inductance $w $s $middle $n] < $l} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2}
}

# ============================================================================
# Output network
# ============================================================================

# The tank and the output as a network of sasha/lna.tcl at one frequency:
# Ld from the spiral model with its shunt branches, Q2's collector
# capacitance, the wiring, Cd, Cout, Rout, the RFOUT lead into the load,
# and the VCC and GND leads with the damped decoupling between them.
# Node 0 is the board's ground, which the collector current of Q2 returns
# to through Q1 and the emitter. Returns the tank voltage and the load
# voltage for 1 A into the tank.
proc ::sasha::size::OutputNetwork {values cd cout frequency} {
    variable pi
    variable mim_series
    dict with values {}
    set omega [expr {2*$pi*$frequency}]
    set figures [::spiral::figures $ld_w $ld_s $ld_d $ld_nr 27.0]
    set shunt [::sasha::lna::Inverse [::sasha::lna::Complex [dict get $figures substrate_end] \
                   [expr {-2.0/($omega*[dict get $figures oxide])}]]]
    set decoupling [::sasha::lna::Inverse [::sasha::lna::Complex $cdec_r [expr {-1.0/($omega*$cdec)}]]]
    set elements [list \
        [list Z vcc tank [::sasha::lna::Complex [dict get $figures resistance] \
                              [expr {$omega*[dict get $figures inductance]}]] ld] \
        [list Y vcc ground $shunt] \
        [list Y tank ground $shunt] \
        [list Y tank ground [::sasha::lna::Complex 0.0 [expr {$omega*($cascode_c + $wiring_tank + $cd)}]]] \
        [list Z tank rfout [::sasha::lna::Complex $mim_series [expr {-1.0/($omega*$cout)}]] cout] \
        [list Y rfout ground [::sasha::lna::Complex [expr {1.0/$rout}] [expr {$omega*$wiring_rfout}]]] \
        [list Y rfout 0 [::sasha::lna::Complex 0.0 [expr {$omega*$pad_c}]]] \
        [list Z rfout pin [::sasha::lna::Complex $wire_r [expr {$omega*$wire_l}]] output_wire] \
        [list Y pin 0 [::sasha::lna::Complex [expr {1.0/$load}] [expr {$omega*$pin_c}]]] \
        [list Z vcc 0 [::sasha::lna::Complex $wire_r [expr {$omega*$wire_l}]] vcc_wire] \
        [list Y vcc 0 [::sasha::lna::Complex 0.0 [expr {$omega*$pad_c}]]] \
        [list Y vcc ground $decoupling] \
        [list Z ground 0 [::sasha::lna::Complex $wire_r [expr {$omega*$wire_l}]] ground_wire] \
        [list Y ground 0 [::sasha::lna::Complex 0.0 [expr {$omega*$pad_c}]]]]
    set solution [lindex [::sasha::lna::Solve $elements [list [dict create tank {1.0 0.0}]]] 0]
    list [dict get $solution tank] [dict get $solution pin]
}

# Cd that tunes the tank, seen from the collector of Q2, to the design
# frequency for one Cout, by bisection on the susceptance, which rises
# with Cd. Cd returns through the GND wire, with which 1 pF resonates near
# 5 GHz, so the search stops there.
proc ::sasha::size::TuneCd {values cout} {
    set frequency [dict get $values frequency]
    set low 0.0
    set high 1e-12
    if {[TankSusceptance $values $low $cout $frequency] > 0} {
        error "the tank lies below [Engineering $frequency Hz] with no Cd at a Cout of [Engineering $cout F]"
    }
    if {[TankSusceptance $values $high $cout $frequency] < 0} {
        error "the tank needs more than [Engineering $high F] of Cd at a Cout of [Engineering $cout F]"
    }
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {($low + $high)/2}]
        if {[TankSusceptance $values $middle $cout $frequency] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2}
}

proc ::sasha::size::TankSusceptance {values cd cout frequency} {
    lindex [::sasha::lna::Inverse [lindex [OutputNetwork $values $cd $cout $frequency] 0]] 1
}

# Power into the load per ampere of tank current, with Cd tuning the tank,
# or zero where no Cd tunes it.
proc ::sasha::size::LoadPower {values cout} {
    if {[catch {TuneCd $values $cout} cd]} {
        return 0.0
    }
    set pin [lindex [OutputNetwork $values $cd $cout [dict get $values frequency]] 1]
    expr {[::sasha::lna::Abs $pin]**2/[dict get $values load]}
}

# Cout and Cd of the tank. Cout transforms the load so that the current of
# Q2 delivers the most power into it (plan, section 3.6), with Cd tuning
# the tank to the design frequency at each Cout, by golden section on the
# logarithm of Cout from 20 fF to the Cout that tunes the tank alone.
# keys: frequency ld_w ld_s ld_d ld_nr rout wiring_tank wiring_rfout pad_c
# pin_c wire_l wire_r load cascode_c cdec cdec_r
proc ::sasha::size::tank {values} {
    set frequency [dict get $values frequency]
    set low  20e-15
    set high 2e-12
    if {[TankSusceptance $values 0.0 $low $frequency] > 0} {
        error "the tank lies below [Engineering $frequency Hz] with no Cd and a Cout of [Engineering $low F]"
    }
    if {[TankSusceptance $values 0.0 $high $frequency] < 0} {
        set largest $high
    } else {
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {sqrt($low*$high)}]
            if {[TankSusceptance $values 0.0 $middle $frequency] < 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set largest $low
    }
    set golden [expr {(sqrt(5.0) - 1)/2}]
    set a [expr {log(20e-15)}]
    set b [expr {log($largest)}]
    set c [expr {$b - $golden*($b - $a)}]
    set d [expr {$a + $golden*($b - $a)}]
    set fc [LoadPower $values [expr {exp($c)}]]
    set fd [LoadPower $values [expr {exp($d)}]]
    while {$b - $a > 1e-3} {
        if {$fc > $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $golden*($b - $a)}]
            set fc [LoadPower $values [expr {exp($c)}]]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $golden*($b - $a)}]
            set fd [LoadPower $values [expr {exp($d)}]]
        }
    }
    set cout [expr {exp(($a + $b)/2)}]
    if {$cout < 21e-15 || $cout > 0.999*$largest} {
        error "the Cout of most load power lies at the edge of its search, [Engineering $cout F]"
    }
    set cd [TuneCd $values $cout]
    lassign [OutputNetwork $values $cd $cout [dict get $values frequency]] tank pin
    set ld [::sasha::lna::tank_resistance [dict get $values ld_w] [dict get $values ld_s] \
                [dict get $values ld_d] [dict get $values ld_nr] 27.0 [dict get $values frequency]]
    dict create cout $cout cd $cd rp [dict get $ld rp] tank_r [lindex $tank 0] \
        load_per_amp [::sasha::lna::Abs $pin] cascode_c [dict get $values cascode_c] \
        wiring_c [dict get $values wiring_tank]
}

# ============================================================================
# Effective device of the stage
# ============================================================================

# gm, Cpi and Cmu that make the equations' base impedance, with an ideal
# emitter inductance, pass through the impedances of the stage run in the
# least squares. rb, re and beta stay those of the record. The stage run
# sees what the record's runs leave out: Q2 with its base network, whose
# emitter is no AC ground, the supply leads and the layout allowances.
proc ::sasha::size::fit_device {device stage cex frequency} {
    variable fit_steps
    variable fit_tolerance
    variable fit_limit
    set design [dict create frequency $frequency cex $cex wire_l 0.0 wire_r 0.0 \
                    gnde_wires 1 le_q 1e15]
    set names {gm cpi cmu}
    set scale [list [dict get $device gm] [expr {[dict get $device cpi] + $cex}] \
                    [dict get $device cmu]]
    set x {1.0 1.0 1.0}
    set r0 [FitResidual $design $device $stage $names $x $scale]
    set cost [SquareSum $r0]
    set damping 1e-3
    set steps 0

    # Levenberg-Marquardt steps on the scaled gm, Cpi + Cex and Cmu
    while 1 {
        incr steps
        if {$steps > $fit_steps} {
            error "the stage fit did not settle in $fit_steps steps"
        }
        set columns {}
        foreach j {0 1 2} {
            set moved $x
            lset moved $j [expr {[lindex $x $j] + 1e-6}]
            set r1 [FitResidual $design $device $stage $names $moved $scale]
            lappend columns [lmap a $r1 b $r0 {expr {($a - $b)/1e-6}}]
        }
        set normal {}
        set right {}
        foreach ci $columns {
            set row {}
            foreach cj $columns {
                set sum 0.0
                foreach p $ci q $cj { set sum [expr {$sum + $p*$q}] }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach p $ci r $r0 { set sum [expr {$sum - $p*$r}] }
            lappend right $sum
        }
        set damped $normal
        foreach j {0 1 2} {
            lset damped $j $j [expr {[lindex $normal $j $j]*(1.0 + $damping)}]
        }
        if {[catch {::math::linearalgebra::solveGauss $damped $right} step]} {
            error "the stage fit is singular"
        }
        set trial [lmap value $x change $step {expr {$value + $change}}]
        set positive 1
        foreach value $trial {
            if {$value <= 0} { set positive 0 }
        }
        if {$positive} {
            set r1 [FitResidual $design $device $stage $names $trial $scale]
            set trial_cost [SquareSum $r1]
        }
        if {$positive && $trial_cost <= $cost} {
            set x $trial
            set r0 $r1
            set size 0.0
            foreach change $step { set size [expr {$size + abs($change)}] }
            set settled [expr {$cost - $trial_cost <= 1e-12*$cost || $size < $fit_tolerance}]
            set cost $trial_cost
            set damping [expr {max($damping/10.0, 1e-9)}]
            if {$settled} {
                break
            }
        } else {
            set damping [expr {$damping*10.0}]
        }
    }
    set fitted [FitDevice $device $names $x $scale]
    set worst 0.0
    foreach r $r0 {
        set worst [expr {max($worst, abs($r))}]
    }
    if {$worst > $fit_limit} {
        error "the fitted device misses an impedance of the stage run by [format %.2f $worst] ohm, more than $fit_limit ohm"
    }
    dict create device $fitted gm [dict get $fitted gm] cpi [dict get $fitted cpi] \
        cmu [dict get $fitted cmu] residual $worst
}

proc ::sasha::size::SquareSum {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value*$value}] }
    return $sum
}

# Cpi is scaled with Cex, which it stands beside in the fit.
proc ::sasha::size::FitDevice {device names x scale} {
    set cex [expr {[lindex $scale 1] - [dict get $device cpi]}]
    foreach name $names value $x factor $scale {
        dict set device $name [expr {$value*$factor - ($name eq "cpi" ? $cex : 0.0)}]
    }
    return $device
}

proc ::sasha::size::FitResidual {design device stage names x scale} {
    set trial [FitDevice $device $names $x $scale]
    set result {}
    foreach le [dict get $stage le] measured [dict get $stage z] {
        set z [::sasha::lna::BaseImpedance $design $trial $le [dict get $design frequency]]
        lappend result [expr {[lindex $z 0] - [lindex $measured 0]}] \
                       [expr {[lindex $z 1] - [lindex $measured 1]}]
    }
    return $result
}

# ============================================================================
# Formatting
# ============================================================================

# Division by the inverse step keeps the decimal value, as 1.16e-6 and not
# 1.1600000000000001e-6.
proc ::sasha::size::Round {value} {
    variable grid
    expr {round($value/$grid)/(1.0/$grid)}
}

proc ::sasha::size::Engineering {value unit} {
    if {![string is double -strict $value]} {
        return "$value $unit"
    }
    if {$value == 0} {
        return "0 $unit"
    }
    foreach {prefix power} {T 12 G 9 M 6 k 3 {} 0 m -3 u -6 n -9 p -12 f -15 a -18} {
        if {abs($value) >= 10.0**$power*0.9999995} {
            return "[format %.4g [expr {$value/10.0**$power}]] $prefix$unit"
        }
    }
    return "[format %.4g $value] $unit"
}

# ============================================================================
# Design dicts of the equations
# ============================================================================

proc ::sasha::size::Spec {spec key} {
    ::sasha::spec::get $spec $key
}

# Emitters of Q1 over those of the reference.
proc ::sasha::size::Ratio {sizes} {
    expr {double([dict get $sizes q1_count]*[dict get $sizes q1_nx]) \
          /([dict get $sizes qr_count]*[dict get $sizes qr_nx])}
}

# The design dict of sasha/lna.tcl for the drawn sizes at one corner. MIM
# and rppd values take the corner's cap and res libraries, the spirals the
# corner's temperature. The equations take the RFIN wiring with the pad,
# and the stage ladder the pad alone, package_pad_c. The emitter return
# takes the spiral's whole series resistance, as Bias states.
proc ::sasha::size::design {spec sizes corner} {
    variable pi
    variable band_points
    variable tone_spacing
    variable mim_series
    set fields [dict get $spec corners $corner]
    set cap    [dict get $fields cap]
    set res    [dict get $fields res]
    set temperature [dict get $fields temperature]
    set frequency [Spec $spec frequency]
    set omega  [expr {2*$pi*$frequency}]
    set wires  [Spec $spec gnde_wires]
    foreach part {cin cex cout} {
        set $part [mim_capacitance [dict get $sizes ${part}_w] [dict get $sizes ${part}_l] $cap]
    }
    foreach part {rb rcomp rout rcas} {
        set $part [rppd_resistance [dict get $sizes ${part}_w] [dict get $sizes ${part}_l] $res]
    }
    set le [::spiral::figures [dict get $sizes le_w] [dict get $sizes le_s] \
                [dict get $sizes le_d] [dict get $sizes le_nr] $temperature]
    dict create \
        frequency              $frequency \
        band_low               [Spec $spec band_low] \
        band_high              [Spec $spec band_high] \
        band_points            $band_points \
        rs                     [Spec $spec source_resistance] \
        rl                     [Spec $spec load_resistance] \
        temperature            $temperature \
        vcc                    [Spec $spec supply] \
        cex                    $cex \
        cin                    $cin \
        cin_r                  $mim_series \
        pin_c                  [Spec $spec pin_capacitance] \
        pad_c                  [expr {[Spec $spec pad_capacitance] + [Spec $spec wiring_rfin]}] \
        package_pad_c          [Spec $spec pad_capacitance] \
        wire_l                 [Spec $spec bondwire_inductance] \
        wire_r                 [Spec $spec bondwire_resistance] \
        gnde_wires             $wires \
        lb_q                   [dict get $sizes lb_q] \
        lb_srf                 [dict get $sizes lb_srf] \
        le_q                   [expr {$omega*[dict get $le inductance]/[dict get $le resistance]}] \
        bias_resistor          $rb \
        ld_w                   [dict get $sizes ld_w] \
        ld_s                   [dict get $sizes ld_s] \
        ld_d                   [dict get $sizes ld_d] \
        ld_nr                  [dict get $sizes ld_nr] \
        cout                   $cout \
        rout                   $rout \
        tone_spacing           $tone_spacing \
        q1_emitters            [expr {[dict get $sizes q1_count]*[dict get $sizes q1_nx]}] \
        q2_emitters            [expr {[dict get $sizes q2_count]*[dict get $sizes q2_nx]}] \
        rcas                   $rcas \
        device_ratio           [Ratio $sizes] \
        reference_current      [expr {[dict get $sizes mp_ratio]*[Spec $spec iref]}] \
        compensation_resistor  $rcomp \
        emitter_return         [expr {[dict get $le resistance] + [Spec $spec bondwire_resistance]/$wires}] \
        iref                   [Spec $spec iref] \
        supply_limit           [Spec $spec supply_current_max] \
        q1_instances           [dict get $sizes q1_count] \
        reference_instances    [dict get $sizes qr_count] \
        area_sigma             [Spec $spec area_sigma] \
        margin_sigmas          [Spec $spec mismatch_margin]
}

# Total emitter inductance of the drawn spiral with the GNDE wires.
proc ::sasha::size::EmitterInductance {spec sizes} {
    expr {[::spiral::inductance [dict get $sizes le_w] [dict get $sizes le_s] \
               [dict get $sizes le_d] [dict get $sizes le_nr]] \
          + [Spec $spec bondwire_inductance]/[Spec $spec gnde_wires]}
}

# ============================================================================
# Stage runs
# ============================================================================

# The parts of the stage run for the sizes at hand, Cd and Cout included.
proc ::sasha::size::Stage {spec sizes vbe} {
    variable le_probe
    set stage [dict create \
        vbe        $vbe \
        supply     [Spec $spec supply] \
        band_low   [Spec $spec band_low] \
        band_high  [Spec $spec band_high] \
        le         $le_probe \
        load       [Spec $spec load_resistance] \
        wire_l     [Spec $spec bondwire_inductance] \
        wire_r     [Spec $spec bondwire_resistance] \
        pin_c      [Spec $spec pin_capacitance] \
        pad_c      [Spec $spec pad_capacitance]]
    foreach key {cin_w cin_l cex_w cex_l rb_w rb_l cref_w cref_l rcas_w rcas_l ccas_w ccas_l
                 rcasd_w rcasd_l cdec_w cdec_l rdec_w rdec_l ld_w ld_s ld_d ld_nr cd_w cd_l
                 cout_w cout_l rout_w rout_l} {
        dict set stage $key [dict get $sizes $key]
    }
    foreach key {wiring_rfin wiring_base wiring_base_emitter wiring_emitter wiring_emitter_mid
                 wiring_mid wiring_tank wiring_rfout} {
        dict set stage $key [Spec $spec $key]
    }
    return $stage
}

# Q1 of every corner with its stage run and the device fitted to its first
# three bare copies, those of the design's emitter inductances, as a dict
# keyed by corner of the record, the stage and the fit.
proc ::sasha::size::Stages {spec sizes records folder} {
    set result [dict create]
    dict for {corner record} $records {
        set settings [dict get $record settings]
        set cap      [dict get $spec corners $corner cap]
        set stage    [::sasha::characterise::input_stage $settings \
                          [Stage $spec $sizes [dict get $record vbe]] \
                          [file join $folder $corner stage]]
        set cex      [mim_capacitance [dict get $sizes cex_w] [dict get $sizes cex_l] $cap]
        set bare     [dict create le [lrange [dict get $stage le] 0 2] z [dict get $stage bare]]
        if {[catch {fit_device $record $bare $cex [lindex [dict get $stage frequencies] 1]} fit]} {
            error "[dict get $stage folder]: $fit"
        }
        dict set result $corner [dict create record $record stage $stage fit $fit]
    }
    return $result
}

# Characterisation of Q1 at every corner for the given count, emitters and
# collector current of each corner.
proc ::sasha::size::Records {spec count emitters currents folder} {
    set records [dict create]
    foreach corner [::sasha::spec::corners $spec] {
        set settings [::sasha::characterise::settings $spec $corner]
        dict set settings count    $count
        dict set settings emitters $emitters
        dict set settings ic       [dict get $currents $corner]
        set record [::sasha::characterise::input_device $settings [file join $folder $corner]]
        dict set record settings  $settings
        dict set record cascode_c [::sasha::characterise::cascode $settings [dict get $record op_folder]]
        dict set records $corner $record
    }
    return $records
}

# ============================================================================
# Stage ladder
# ============================================================================

# Lagrange polynomial through complex points and values, at complex x.
proc ::sasha::size::Lagrange {points values x} {
    set sum_re 0.0
    set sum_im 0.0
    set i 0
    foreach point $points value $values {
        set term $value
        set j 0
        foreach other $points {
            if {$i != $j} {
                set term [CTimes $term [CRatio \
                    [list [expr {[lindex $x 0] - [lindex $other 0]}] [expr {[lindex $x 1] - [lindex $other 1]}]] \
                    [list [expr {[lindex $point 0] - [lindex $other 0]}] [expr {[lindex $point 1] - [lindex $other 1]}]]]]
            }
            incr j
        }
        set sum_re [expr {$sum_re + [lindex $term 0]}]
        set sum_im [expr {$sum_im + [lindex $term 1]}]
        incr i
    }
    list $sum_re $sum_im
}

# A figure of the stage run, base for the impedance at the RFIN pin or load
# for the load voltage, both per ampere into the pin, for an emitter branch of
# resistance r and inductance l at one frequency. At each frequency of the
# run the figure is a polynomial in the emitter impedance through the
# copies, and between the frequencies a polynomial in frequency.
proc ::sasha::size::StageValue {stage which r l frequency} {
    variable pi
    set values {}
    set points {}
    foreach f [dict get $stage frequencies] row [dict get $stage $which] {
        set omega [expr {2*$pi*$f}]
        set probes [lmap le [dict get $stage le] {::sasha::lna::Complex 0.0 [expr {$omega*$le}]}]
        lappend values [Lagrange $probes $row [::sasha::lna::Complex $r [expr {$omega*$l}]]]
        lappend points [::sasha::lna::Complex $f]
    }
    Lagrange $points $values [::sasha::lna::Complex $frequency]
}

# The input ladder from the board side of Lb to the RFIN pin, with the
# stage run inside the pin: impedances of each step, the impedance at the
# board and S21 from a source of resistance rs into the load.
proc ::sasha::size::StageLadder {design stage r l lb frequency} {
    Ladder $design [StageValue $stage base $r $l $frequency] \
        [StageValue $stage load $r $l $frequency] $lb $frequency
}

# The same ladder for the impedance zr at the RFIN pin, inside the pad,
# and the load voltage per ampere into the pin. The searches call it
# often, so its complex arithmetic is written out.
proc ::sasha::size::Ladder {design zr load lb frequency} {
    variable pi
    foreach key {rs rl pin_c wire_l wire_r package_pad_c} {
        set $key [dict get $design $key]
    }
    set omega [expr {2*$pi*$frequency}]
    lassign $zr zr_re zr_im
    lassign $load load_re load_im

    # pad: zr beside -j/(w Cpad), written as 1/(1/zr + j w Cpad)
    set m  [expr {$zr_re*$zr_re + $zr_im*$zr_im}]
    set yr [expr {$zr_re/$m}]
    set yi [expr {-$zr_im/$m + $omega*$package_pad_c}]
    set m  [expr {$yr*$yr + $yi*$yi}]
    set pad_re [expr {$yr/$m}]
    set pad_im [expr {-$yi/$m}]
    # wire in series
    set wire_re [expr {$pad_re + $wire_r}]
    set wire_im [expr {$pad_im + $omega*$wire_l}]
    # pin capacitance beside it
    set m  [expr {$wire_re*$wire_re + $wire_im*$wire_im}]
    set yr [expr {$wire_re/$m}]
    set yi [expr {-$wire_im/$m + $omega*$pin_c}]
    set m  [expr {$yr*$yr + $yi*$yi}]
    set pin_re [expr {$yr/$m}]
    set pin_im [expr {-$yi/$m}]
    # Lb
    lassign [dict get [::sasha::lna::LbFactor $design $frequency] factor] f_re f_im
    set board_re [expr {$pin_re + $lb*$f_re}]
    set board_im [expr {$pin_im + $lb*$f_im}]

    # From a source of 1 V behind rs down to the current into the pin:
    # v_pad = v_pin pad/wire, i = v_pad/zr, with v_pin = pin/(board + rs).
    set num [CTimes [list $pin_re $pin_im] [list $pad_re $pad_im]]
    set den [CTimes [CTimes [list [expr {$board_re + $rs}] $board_im] [list $wire_re $wire_im]] $zr]
    set i_rfin [CRatio $num $den]
    lassign [CTimes $load $i_rfin] v_re v_im
    set scale [expr {2*sqrt($rs/$rl)}]
    dict create rfin $zr pad [list $pad_re $pad_im] wire [list $wire_re $wire_im] \
        pin [list $pin_re $pin_im] board [list $board_re $board_im] \
        s21 [list [expr {$v_re*$scale}] [expr {$v_im*$scale}]]
}

proc ::sasha::size::CTimes {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc ::sasha::size::CRatio {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$m}] [expr {($ai*$br - $ar*$bi)/$m}]
}

# The emitter branch of the drawn Le with the GNDE wires at the corner of a
# design: resistance and inductance.
proc ::sasha::size::Emitter {spec sizes design} {
    set figures [::spiral::figures [dict get $sizes le_w] [dict get $sizes le_s] \
                     [dict get $sizes le_d] [dict get $sizes le_nr] [dict get $design temperature]]
    set wires [dict get $design gnde_wires]
    list [expr {[dict get $figures resistance] + [dict get $design wire_r]/$wires}] \
         [expr {[dict get $figures inductance] + [dict get $design wire_l]/$wires}]
}

# The frequencies over the band with the stage's base impedance and load
# voltage at each, for one emitter branch.
proc ::sasha::size::BandTable {design stage r l points} {
    set low  [dict get $design band_low]
    set high [dict get $design band_high]
    set table {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$low + ($high - $low)*$i/($points - 1)}]
        lappend table [list $f [StageValue $stage base $r $l $f] [StageValue $stage load $r $l $f]]
    }
    return $table
}

# Worst S11 in dB over a band table for one Lb, with its frequency.
proc ::sasha::size::BandMatch {design table lb} {
    set rs [::sasha::lna::Complex [dict get $design rs]]
    set pairs {}
    foreach row $table {
        lassign $row f zb load
        set z [dict get [Ladder $design $zb $load $lb $f] board]
        set gamma [::sasha::lna::Div [::sasha::lna::Sub $z $rs] [::sasha::lna::Add $z $rs]]
        lappend pairs [list $f [expr {20*log10(max([::sasha::lna::Abs $gamma], 1e-300))}]]
    }
    ::sasha::lna::worst $pairs
}

# The least spiral inductance of Le whose worst S11 over the band and the
# corners, with Lb centred, lies s11_margin below s11_max. A smaller Le
# gives more gain, since the stage's transconductance falls as the
# emitter inductance rises. The search runs over the spirals of the spec's
# width, spacing and turns whose total emitter inductance lies inside the
# stage run's copies. Returns the spiral, Lb and the worst S11.
proc ::sasha::size::ChooseLe {spec sizes designs stages} {
    variable le_steps
    set target [expr {[Spec $spec s11_max] - [Spec $spec s11_margin]}]
    set w [dict get $sizes le_w]
    set s [dict get $sizes le_s]
    set n [dict get $sizes le_nr]
    set typical [dict get $designs typical]
    set wires  [expr {[dict get $typical wire_l]/[dict get $typical gnde_wires]}]
    set probes [dict get $stages typical stage le]
    set low    [expr {max([::spiral::inductance $w $s [::spiral::dmin $w $s $n] $n], \
                          [lindex $probes 0] - $wires)}]
    set high   [expr {min([::spiral::inductance $w $s 500e-6 $n], [lindex $probes end] - $wires)}]
    if {$high <= $low} {
        error "no spiral of Le lies inside the emitter inductances of the stage run"
    }
    set step [expr {($high - $low)/$le_steps}]
    for {set i 0} {$i <= $le_steps} {incr i} {
        set spiral [expr {$low + $i*$step}]
        lassign [Centred $spec $sizes $designs $stages $spiral] lb worst
        if {$worst <= $target} {
            if {$i == 0} {
                return [list $spiral $lb $worst]
            }
            set a [expr {$spiral - $step}]
            set b $spiral
            set found [list $spiral $lb $worst]
            for {set k 0} {$k < 8} {incr k} {
                set middle [expr {($a + $b)/2}]
                lassign [Centred $spec $sizes $designs $stages $middle] lb worst
                if {$worst <= $target} {
                    set b $middle
                    set found [list $middle $lb $worst]
                } else {
                    set a $middle
                }
            }
            return $found
        }
    }
    error "no spiral of Le from [Engineering $low H] to [Engineering $high H] brings the worst S11 over the band and the corners to [format %.1f $target] dB"
}

# Lb centred over the corners and the worst S11 for a spiral of inductance
# l. A spiral that tunes with no inductive Lb, or whose best Lb lies at the
# edge of the search, gives no match.
proc ::sasha::size::Centred {spec sizes designs stages l} {
    set trial [dict replace $sizes le_d [spiral_diameter $l [dict get $sizes le_w] \
                   [dict get $sizes le_s] [dict get $sizes le_nr]]]
    lassign [Excess $spec $trial [dict get $designs typical] [dict get $stages typical stage]] - lb
    if {$lb <= 0 || [catch {CentreLb $spec $trial $designs $stages $lb} centred]} {
        return {0 1e9}
    }
    return $centred
}

# Real part left over at the board side once Lb cancels the reactance at
# the design frequency, and that Lb, for the drawn Le of the sizes.
proc ::sasha::size::Excess {spec sizes design stage} {
    lassign [Emitter $spec $sizes $design] r total
    set frequency [dict get $design frequency]
    set pin    [dict get [StageLadder $design $stage $r $total 0.0 $frequency] pin]
    set factor [dict get [::sasha::lna::LbFactor $design $frequency] factor]
    set lb     [expr {-[lindex $pin 1]/[lindex $factor 1]}]
    list [expr {[lindex $pin 0] + $lb*[lindex $factor 0] - [dict get $design rs]}] $lb
}

# ============================================================================
# Input match
# ============================================================================

# Worst S11 over the band and the corners for one Lb, from the band
# tables of the corners.
proc ::sasha::size::WorstMatch {designs tables lb} {
    set worst -1e9
    dict for {corner design} $designs {
        set match [BandMatch $design [dict get $tables $corner] $lb]
        set worst [expr {max($worst, [lindex $match 1])}]
    }
    return $worst
}

# Band tables of every corner for the emitter branch of the sizes.
proc ::sasha::size::Tables {spec sizes designs stages points} {
    set tables [dict create]
    dict for {corner design} $designs {
        lassign [Emitter $spec $sizes $design] r l
        dict set tables $corner [BandTable $design [dict get $stages $corner stage] $r $l $points]
    }
    return $tables
}

# Lb with the least worst S11 over the band and the corners, by golden
# section from 0.6 to 1.4 times the Lb that tunes the typical corner, and
# that worst S11.
proc ::sasha::size::CentreLb {spec sizes designs stages lb} {
    variable search_points
    variable lb_step
    set tables [Tables $spec $sizes $designs $stages $search_points]
    set golden [expr {(sqrt(5.0) - 1)/2}]
    set a [expr {0.6*$lb}]
    set b [expr {1.4*$lb}]
    set c [expr {$b - $golden*($b - $a)}]
    set d [expr {$a + $golden*($b - $a)}]
    set fc [WorstMatch $designs $tables $c]
    set fd [WorstMatch $designs $tables $d]
    while {$b - $a > 0.5*$lb_step} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $golden*($b - $a)}]
            set fc [WorstMatch $designs $tables $c]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $golden*($b - $a)}]
            set fd [WorstMatch $designs $tables $d]
        }
    }
    set centre [expr {($a + $b)/2}]
    if {$centre < 0.6*$lb + $lb_step || $centre > 1.4*$lb - $lb_step} {
        error "the Lb of least worst S11 lies at the edge of its search, [Engineering $centre H]"
    }
    set centre [expr {round($centre/$lb_step)/(1.0/$lb_step)}]
    list $centre [WorstMatch $designs $tables $centre]
}

# ============================================================================
# Bias
# ============================================================================

# The whole PMOS ratio whose collector current of Q1, by the bias equation
# at the typical corner, lies nearest ic_q1.
proc ::sasha::size::MirrorRatio {spec design device} {
    set target [Spec $spec ic_q1]
    set best ""
    for {set ratio 1} {$ratio <= 64} {incr ratio} {
        dict set design reference_current [expr {$ratio*[Spec $spec iref]}]
        set ic [dict get [::sasha::lna::bias $design $device] ic_q1]
        set miss [expr {abs($ic - $target)}]
        if {$best eq "" || $miss < $least} {
            set best  $ratio
            set least $miss
        }
    }
    return $best
}

# The bias dict of the bias run for the drawn sizes at one corner. The
# spirals' DC resistance is their whole series resistance, since
# models/inductors.lib writes the skin excess as a plain resistor, which
# carries DC as well.
proc ::sasha::size::Bias {spec sizes corner ratios} {
    set temperature [dict get $spec corners $corner temperature]
    set le [::spiral::figures [dict get $sizes le_w] [dict get $sizes le_s] \
                [dict get $sizes le_d] [dict get $sizes le_nr] $temperature]
    set ld [::spiral::figures [dict get $sizes ld_w] [dict get $sizes ld_s] \
                [dict get $sizes ld_d] [dict get $sizes ld_nr] $temperature]
    set bias [dict create \
        supply             [Spec $spec supply] \
        iref               [Spec $spec iref] \
        wire_r             [Spec $spec bondwire_resistance] \
        ratios             $ratios \
        reference_count    [dict get $sizes qr_count] \
        reference_emitters [dict get $sizes qr_nx] \
        emitter_return     [expr {[dict get $le resistance] \
                                  + [Spec $spec bondwire_resistance]/[Spec $spec gnde_wires]}] \
        tank_r             [dict get $ld resistance]]
    foreach key {mn_w mn_l mn_ng mp_w mp_l mp_ng rb_w rb_l rcomp_w rcomp_l rcas_w rcas_l} {
        dict set bias $key [dict get $sizes $key]
    }
    return $bias
}

# Bias runs of every corner for the given ratios, as a dict keyed by corner
# and ratio.
proc ::sasha::size::BiasRuns {spec sizes ratios folder} {
    set result [dict create]
    foreach corner [::sasha::spec::corners $spec] {
        set settings [::sasha::characterise::settings $spec $corner]
        dict set settings count    [dict get $sizes q1_count]
        dict set settings emitters [dict get $sizes q1_nx]
        dict set result $corner [::sasha::characterise::bias_path $settings \
            [Bias $spec $sizes $corner $ratios] [file join $folder $corner bias]]
    }
    return $result
}

# The PMOS ratio whose bias run at the typical corner holds Q1 nearest
# ic_q1, among five ratios about the one of the bias equation. A ratio at
# the edge of the five, other than 1, is refused.
proc ::sasha::size::ChooseRatio {spec runs ratios} {
    set target [Spec $spec ic_q1]
    set best ""
    foreach ratio $ratios {
        set miss [expr {abs([dict get $runs typical $ratio ic] - $target)}]
        if {$best eq "" || $miss < $least} {
            set best  $ratio
            set least $miss
        }
    }
    if {($best == [lindex $ratios 0] && $best > 1) || $best == [lindex $ratios end]} {
        error "the bias run puts the PMOS ratio nearest ic_q1 at $best, the edge of the ratios [join $ratios {, }] tried"
    }
    return $best
}

# ============================================================================
# Tank tuning
# ============================================================================

# Cd from the kit's least MIM to the Cd that tunes the tank to the design
# frequency, in tank_points steps. Each is drawn, runs its stage at every
# corner and takes the Le of the S11 target, and carries the least S21
# over the corners at the design frequency, or none where no Le meets the
# target. The stage runs go under folder/cd_N/CORNER.
proc ::sasha::size::TankGrid {spec sizes records designs tuned folder} {
    variable tank_points
    variable mim_least
    set least [mim_capacitance $mim_least $mim_least]
    set grid {}
    for {set k 0} {$k < $tank_points} {incr k} {
        set cd [expr {$least + ($tuned - $least)*$k/($tank_points - 1)}]
        set side [lindex [mim_size $cd cd] 0]
        set trial [dict replace $sizes cd_w $side cd_l $side]
        set stages [Stages $spec $trial $records [file join $folder cd_$k]]
        set candidate [dict create cd [mim_capacitance $side $side] cd_w $side stages $stages \
                           chosen {} least_s21 {}]
        if {![catch {ChooseLe $spec $trial $designs $stages} chosen]} {
            lassign $chosen spiral lb
            set trial [dict replace $trial le_d [spiral_diameter $spiral [dict get $trial le_w] \
                           [dict get $trial le_s] [dict get $trial le_nr]] lb $lb]
            set least_s21 1e9
            dict for {corner design} $designs {
                lassign [Emitter $spec $trial $design] r l
                set s21 [dict get [StageLadder $design [dict get $stages $corner stage] $r $l $lb \
                                      [dict get $design frequency]] s21]
                set least_s21 [expr {min($least_s21, 20*log10([::sasha::lna::Abs $s21]))}]
            }
            dict set candidate chosen $chosen
            dict set candidate least_s21 $least_s21
        }
        lappend grid $candidate
    }
    return $grid
}

# ============================================================================
# Sizing
# ============================================================================

# The sizes that depend on no run: counts, fixed MIMs and rppds, the
# mirror and the board part. Cd, Cout, le_d, lb, rcomp and mp_ratio follow.
proc ::sasha::size::FixedSizes {spec} {
    set sizes [dict create \
        q1_count  [Spec $spec q1_count] \
        q1_nx     [Spec $spec q1_emitters] \
        qr_count  [Spec $spec reference_count] \
        qr_nx     [Spec $spec reference_emitters] \
        q2_count  [Spec $spec q2_count] \
        q2_nx     [Spec $spec q2_emitters] \
        ic_q1     [Spec $spec ic_q1]]
    foreach {part key} {cin cin cex cex cref reference_capacitor ccas cascode_capacitor
                        cdec decoupling_capacitor} {
        lassign [mim_size [Spec $spec $key] $key] w l
        dict set sizes ${part}_w $w
        dict set sizes ${part}_l $l
    }
    dict set sizes le_w  [Spec $spec le_width]
    dict set sizes le_s  [Spec $spec le_spacing]
    dict set sizes le_nr [Spec $spec le_turns]
    dict set sizes ld_w  [Spec $spec ld_width]
    dict set sizes ld_s  [Spec $spec ld_spacing]
    dict set sizes ld_d  [Spec $spec ld_diameter]
    dict set sizes ld_nr [Spec $spec ld_turns]
    foreach {part value width} {
        rb    bias_resistor     bias_resistor_width
        rout  output_resistor   output_resistor_width
        rcas  cascode_resistor  cascode_resistor_width
        rcasd cascode_damping   cascode_damping_width
        rdec  decoupling_damping decoupling_damping_width
    } {
        set w [Spec $spec $width]
        dict set sizes ${part}_w $w
        dict set sizes ${part}_l [rppd_length [Spec $spec $value] $w $value]
    }
    dict set sizes rcomp_w [Spec $spec compensation_width]
    dict set sizes mn_w  [Spec $spec nmos_width]
    dict set sizes mn_l  [Spec $spec nmos_length]
    dict set sizes mn_ng [Spec $spec nmos_fingers]
    dict set sizes mp_w  [Spec $spec pmos_width]
    dict set sizes mp_l  [Spec $spec pmos_length]
    dict set sizes mp_ng [Spec $spec pmos_fingers]
    dict set sizes lb_q   [Spec $spec lb_q]
    dict set sizes lb_srf [Spec $spec lb_srf]
    return $sizes
}

# Sizes the LNA. Returns a dict of sizes, the per-corner data and the
# terms of the solution. Every run goes under folder.
proc ::sasha::size::sizes {spec folder} {
    set sizes   [FixedSizes $spec]
    set corners [::sasha::spec::corners $spec]

    # Q1 at the design current
    set currents [dict create]
    foreach corner $corners {
        dict set currents $corner [Spec $spec ic_q1]
    }
    set records [Records $spec [Spec $spec q1_count] [Spec $spec q1_emitters] $currents \
                     [file join $folder design]]

    # Output network at the typical corner
    set output [tank [dict create \
        frequency    [Spec $spec frequency] \
        ld_w         [dict get $sizes ld_w] \
        ld_s         [dict get $sizes ld_s] \
        ld_d         [dict get $sizes ld_d] \
        ld_nr        [dict get $sizes ld_nr] \
        rout         [rppd_resistance [dict get $sizes rout_w] [dict get $sizes rout_l]] \
        cdec         [mim_capacitance [dict get $sizes cdec_w] [dict get $sizes cdec_l]] \
        cdec_r       [rppd_resistance [dict get $sizes rdec_w] [dict get $sizes rdec_l]] \
        wiring_tank  [Spec $spec wiring_tank] \
        wiring_rfout [Spec $spec wiring_rfout] \
        pad_c        [Spec $spec pad_capacitance] \
        pin_c        [Spec $spec pin_capacitance] \
        wire_l       [Spec $spec bondwire_inductance] \
        wire_r       [Spec $spec bondwire_resistance] \
        load         [Spec $spec load_resistance] \
        cascode_c    [dict get $records typical cascode_c]]]
    lassign [mim_size [dict get $output cout] cout] w l
    dict set sizes cout_w $w
    dict set sizes cout_l $l

    # Tank tuning, Le and Lb. With the base of Q2 held only through Rcasd,
    # the tank's phase reaches the input through Q1's base-collector
    # capacitance, so Cd moves the match as well as the gain. Each Cd of
    # the grid gets its stage runs and the Le that meets the S11 target,
    # and the Cd of the largest least S21 over the corners is kept.
    dict set sizes le_d [::spiral::dmin [dict get $sizes le_w] [dict get $sizes le_s] [dict get $sizes le_nr]]
    dict set sizes lb 1e-9
    dict set sizes rcomp_l 1e-6
    dict set sizes mp_ratio 1
    set designs [dict create]
    foreach corner $corners {
        dict set designs $corner [design $spec $sizes $corner]
    }
    set grid [TankGrid $spec $sizes $records $designs [dict get $output cd] [file join $folder design]]
    set best ""
    foreach candidate $grid {
        if {[dict get $candidate least_s21] eq ""} {
            continue
        }
        if {$best eq "" || [dict get $candidate least_s21] > [dict get $best least_s21]} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "no Cd of the grid from [Engineering [dict get [lindex $grid 0] cd] F] to [Engineering [dict get $output cd] F] gives an Le that meets the S11 target"
    }
    dict set sizes cd_w [dict get $best cd_w]
    dict set sizes cd_l [dict get $best cd_w]
    set stages [dict get $best stages]
    lassign [dict get $best chosen] spiral lb_chosen worst_chosen
    dict set sizes le_d [Round [spiral_diameter $spiral [dict get $sizes le_w] \
                                    [dict get $sizes le_s] [dict get $sizes le_nr]]]
    set le [EmitterInductance $spec $sizes]

    # The equations' own ladder with the fitted device, for the comparison
    set typical [design $spec $sizes typical]
    set ladder [::sasha::lna::ladder $typical [dict get $stages typical fit device]]

    # Compensation, RB times the device ratio
    dict set sizes rcomp_l [rppd_length [expr {[Ratio $sizes]*[dict get $typical bias_resistor]}] \
                                [dict get $sizes rcomp_w] compensation]

    # PMOS ratio from the bias runs about the ratio of the bias equation
    set typical [design $spec $sizes typical]
    set estimate [MirrorRatio $spec $typical [dict get $records typical]]
    set ratios {}
    for {set ratio [expr {max(1, $estimate - 2)}]} {$ratio <= $estimate + 2} {incr ratio} {
        lappend ratios $ratio
    }
    set runs [BiasRuns $spec $sizes $ratios [file join $folder design]]
    dict set sizes mp_ratio [ChooseRatio $spec $runs $ratios]
    set bias [dict create]
    foreach corner $corners {
        dict set bias $corner [dict get $runs $corner [dict get $sizes mp_ratio]]
    }

    # Lb centred over the corners for the drawn Le
    set designs [dict create]
    foreach corner $corners {
        dict set designs $corner [design $spec $sizes $corner]
    }
    lassign [Excess $spec $sizes [dict get $designs typical] [dict get $stages typical stage]] - lb_tuned
    lassign [CentreLb $spec $sizes $designs $stages $lb_tuned] lb worst
    dict set sizes lb $lb

    dict create sizes $sizes records $records stages $stages output $output \
        ladder $ladder spiral_chosen $spiral lb_tuned $lb_tuned le $le bias $bias \
        ratio_estimate $estimate worst_search $worst grid $grid
}

# ============================================================================
# Predictions
# ============================================================================

# Slope of the real part at the base over the emitter inductance between
# the first two bare copies: the effective transit frequency of the stage.
proc ::sasha::size::StageSlope {stage} {
    set le [dict get $stage le]
    set z  [dict get $stage bare]
    expr {([lindex $z 1 0] - [lindex $z 0 0])/([lindex $le 1] - [lindex $le 0])}
}

# S11, Zin and S21 of the stage ladder and NF of the equations, for one
# design, stage, fitted device, emitter branch and Lb: names and values.
proc ::sasha::size::Figures {design stage device r l lb} {
    variable band_points
    set frequency [dict get $design frequency]
    set ladder [StageLadder $design $stage $r $l $lb $frequency]
    set zin    [dict get $ladder board]
    lassign [BandMatch $design [BandTable $design $stage $r $l $band_points] $lb] worst_frequency worst
    set result [list \
        zin_re         [lindex $zin 0] \
        zin_im         [lindex $zin 1] \
        s11_max_db     $worst \
        s11_worst_hz   $worst_frequency \
        s21_db         [expr {20*log10([::sasha::lna::Abs [dict get $ladder s21]])}]]
    set noise [::sasha::lna::noise $design $device $l $lb]
    dict for {name value} [dict get $noise terms] {
        lappend result noise_$name $value
    }
    lappend result noise_factor [dict get $noise factor] nf_db [dict get $noise figure_db]
    return $result
}

# Every prediction at one corner.
proc ::sasha::size::CornerFigures {spec sizes corner data bias} {
    set design [design $spec $sizes $corner]
    set record [dict get $data record]
    set stage  [dict get $data stage]
    set fit    [dict get $data fit]
    set device [dict get $fit device]
    lassign [Emitter $spec $sizes $design] r l
    set lb [dict get $sizes lb]
    set result {}
    foreach key {ic vbe vce gm cpi cmu rb re beta ft ft_ac} {
        lappend result device_$key [dict get $record $key]
    }
    set transit [::sasha::lna::transit $design $record]
    foreach key {ct wt ft_stage le_plain} {
        lappend result $key [dict get $transit $key]
    }
    set ct_fit [expr {[dict get $fit cpi] + [dict get $fit cmu] + [dict get $design cex]}]
    lappend result \
        stage_wt        [StageSlope $stage] \
        stage_gm        [dict get $fit gm] \
        stage_cpi       [dict get $fit cpi] \
        stage_cmu       [dict get $fit cmu] \
        stage_ct        $ct_fit \
        stage_wt_fit    [expr {[dict get $fit gm]/$ct_fit}] \
        stage_fit_miss  [dict get $fit residual] \
        emitter_r       $r \
        emitter_l       $l
    lappend result {*}[Figures $design $stage $device $r $l $lb]

    # The equations alone, with the fitted device in place of the stage run
    set zin  [::sasha::lna::input_impedance $design $device $l $lb [dict get $design frequency]]
    set gain [::sasha::lna::gain $design $device $l $lb]
    lappend result zin_equation_re [lindex $zin 0] zin_equation_im [lindex $zin 1]
    foreach key {gm_stage rp tank_q load_parallel r_tank s21_db} {
        lappend result gain_$key [dict get $gain $key]
    }
    set ip3 [::sasha::lna::linearity $design $device $l $lb]
    foreach key {iip3_dbm p1db_dbm cubic_part difference_part sum_part} {
        lappend result $key [dict get $ip3 $key]
    }
    set s [::sasha::lna::predicted_sparameters $design $device $l $lb]
    set k [::sasha::lna::stability $s]
    lappend result s22_db [expr {20*log10([::sasha::lna::Abs [dict get $s s22]])}] mu [dict get $k mu]
    set headroom [::sasha::lna::headroom $design $record]
    foreach key {vbe_q2 vce_q1 margin_low} {
        lappend result $key [dict get $headroom $key]
    }
    set equation [::sasha::lna::bias $design $record]
    set budget [::sasha::lna::budget $design [dict get $bias ic]]
    set spread [expr {[Spec $spec mismatch_margin]*[dict get $budget sigma]*[dict get $bias ic]}]
    lappend result \
        ic_q1_equation      [dict get $equation ic_q1] \
        ic_q1_run           [dict get $bias ic] \
        supply_run          [dict get $bias supply] \
        supply_with_spread  [expr {[dict get $bias supply] + $spread}] \
        supply_sigma        [dict get $budget sigma]
    return $result
}

# Margins of the rows against the spec, positive where a row is met.
proc ::sasha::size::Margins {spec figures} {
    dict create \
        s21_margin_db     [expr {[dict get $figures s21_db] - [Spec $spec s21_min]}] \
        nf_margin_db      [expr {[Spec $spec nf_max] - [dict get $figures nf_db]}] \
        s11_margin_db     [expr {[Spec $spec s11_max] - [dict get $figures s11_max_db]}] \
        iip3_margin_db    [expr {[dict get $figures iip3_dbm] - [Spec $spec iip3_min]}] \
        supply_margin     [expr {[Spec $spec supply_current_max] - [dict get $figures supply_with_spread]}]
}

# ============================================================================
# Faults
# ============================================================================

# The spiral of twice the inductance of the drawn Le at its width and
# spacing, with its turns where a diameter up to 500 um holds it, else one
# turn more at a time.
proc ::sasha::size::DoubledSpiral {sizes} {
    set w [dict get $sizes le_w]
    set s [dict get $sizes le_s]
    set target [expr {2*[::spiral::inductance $w $s [dict get $sizes le_d] [dict get $sizes le_nr]]}]
    for {set n [dict get $sizes le_nr]} {$n <= 10} {incr n} {
        if {![catch {spiral_diameter $target $w $s $n} d]} {
            return [list [Round $d] $n]
        }
    }
    error "no inductor2 spiral of [Engineering $w m] width holds twice the [Engineering [expr {$target/2}] H] of Le"
}

# S11, S21 and NF under the faults of the plan, section 6.3, at every
# corner. emitter_inductance_doubled doubles the spiral and the GNDE wires
# together, on the clean stage run. emitter_area_halved halves the
# emitters of Q1 at the bias that the bias run gives it, with its own
# characterisation and stage run.
proc ::sasha::size::Faults {spec sizes stages folder} {
    set corners [::sasha::spec::corners $spec]
    set wires [Spec $spec gnde_wires]
    if {$wires % 2 != 0} {
        error "gnde_wires = $wires: the doubled emitter inductance halves the GNDE wires, which needs an even count"
    }
    lassign [DoubledSpiral $sizes] d n
    set doubled [dict replace $sizes le_d $d le_nr $n]
    set lb [dict get $sizes lb]
    set result [dict create emitter_inductance_doubled \
        [dict create le_d $d le_nr $n gnde_wires [expr {$wires/2}]]]
    foreach corner $corners {
        set design [design $spec $doubled $corner]
        dict set design gnde_wires [expr {$wires/2}]
        lassign [Emitter $spec $doubled $design] r l
        dict set result emitter_inductance_doubled $corner \
            [Figures $design [dict get $stages $corner stage] [dict get $stages $corner fit device] $r $l $lb]
    }
    dict set result emitter_inductance_doubled le $l

    # Half the emitters of Q1
    set half $sizes
    if {[dict get $sizes q1_nx] % 2 == 0} {
        dict set half q1_nx [expr {[dict get $sizes q1_nx]/2}]
    } elseif {[dict get $sizes q1_count] % 2 == 0} {
        dict set half q1_count [expr {[dict get $sizes q1_count]/2}]
    } else {
        error "Q1 of [dict get $sizes q1_count] x Nx=[dict get $sizes q1_nx] has no half of its emitters"
    }
    set runs [BiasRuns $spec $half [dict get $sizes mp_ratio] [file join $folder area_halved]]
    set currents [dict create]
    foreach corner $corners {
        dict set currents $corner [dict get $runs $corner [dict get $sizes mp_ratio] ic]
    }
    set records [Records $spec [dict get $half q1_count] [dict get $half q1_nx] $currents \
                     [file join $folder area_halved]]
    set halved [Stages $spec $half $records [file join $folder area_halved]]
    set area [dict create q1_count [dict get $half q1_count] q1_nx [dict get $half q1_nx]]
    foreach corner $corners {
        set design [design $spec $half $corner]
        lassign [Emitter $spec $half $design] r l
        set figures [Figures $design [dict get $halved $corner stage] \
                         [dict get $halved $corner fit device] $r $l $lb]
        dict set area $corner [linsert $figures 0 ic_q1_run [dict get $currents $corner]]
    }
    dict set result emitter_area_halved_gain $area
    dict set result emitter_area_halved_nf $area
    return $result
}

# ============================================================================
# Files
# ============================================================================

proc ::sasha::size::Metres {value} {
    return "[format %.10g [expr {round($value*1e8)/100.0}]]e-6"
}

proc ::sasha::size::Banner {name text} {
    set rule "# [string repeat = 76]"
    return [list $rule "# $name    $text" $rule]
}

# The text of sizes.tcl. The keys and their order are those of the
# first-cut file that sasha/schematic.tcl and layout/lna.tcl read.
proc ::sasha::size::sizes_text {sizes spec_name parts} {
    set lines [Banner sizes.tcl "LNA sizes written by SASHA from $spec_name"]
    lappend lines \
        "#" \
        "# Written by sasha/bin/sasha size from $spec_name. Do not edit, but change" \
        "# the spec file and run SASHA again. Read by sasha/schematic.tcl and" \
        "# layout/lna.tcl. Lengths are in metres, inductances in henries, currents" \
        "# in amperes and frequencies in hertz. predicted.txt beside this file" \
        "# gives what SASHA predicts for these sizes."
    set sections {
        "Input device and its reference" {
            q1_count  count  {npn13G2 instances in parallel}
            q1_nx     count  {emitters per instance}
            qr_count  count  {reference instances}
            qr_nx     count  {}
            q2_count  count  {cascode instances}
            q2_nx     count  {}
            ic_q1     current {design collector current of Q1}
        }
        "Input network" {
            cin_w     metres {Cin, cap_cmim of %cin%}
            cin_l     metres {}
            cex_w     metres {Cex, cap_cmim of %cex%, base to emitter of Q1}
            cex_l     metres {}
            le_w      metres {Le, inductor2 of %le% to GNDE}
            le_s      metres {}
            le_d      metres {}
            le_nr     count  {}
        }
        "Output network" {
            ld_w      metres {Ld, inductor2 of %ld% from VCC to the tank}
            ld_s      metres {}
            ld_d      metres {}
            ld_nr     count  {}
            cd_w      metres {Cd, cap_cmim of %cd%, tank to GND}
            cd_l      metres {}
            cout_w    metres {Cout, cap_cmim of %cout%, tank to RFOUT}
            cout_l    metres {}
            rout_w    metres {Rout, rppd of %rout%, RFOUT to GND}
            rout_l    metres {}
        }
        "Bias" {
            rb_w      metres {RB, rppd of %rb%, reference to the base of Q1}
            rb_l      metres {}
            rcomp_w   metres {Rcomp, rppd of %rcomp%, collector to base of the reference}
            rcomp_l   metres {}
            cref_w    metres {Cref, cap_cmim of %cref%, reference collector to GND}
            cref_l    metres {}
            mn_w      metres {NMOS mirror, IREF diode and its copy}
            mn_l      metres {}
            mn_ng     count  {}
            mp_w      metres {PMOS mirror unit}
            mp_l      metres {}
            mp_ng     count  {}
            mp_ratio  count  {PMOS output units per diode unit}
        }
        "Cascode base and supply decoupling" {
            rcas_w    metres {Rcas, rppd of %rcas%, base of Q2 to VCC}
            rcas_l    metres {}
            ccas_w    metres {Ccas, cap_cmim of %ccas%, base of Q2 to its damping resistor}
            ccas_l    metres {}
            rcasd_w   metres {Rcasd, rppd of %rcasd%}
            rcasd_l   metres {}
            cdec_w    metres {Cdec, cap_cmim of %cdec%, VCC to its damping resistor}
            cdec_l    metres {}
            rdec_w    metres {Rdec, rppd of %rdec%}
            rdec_l    metres {}
        }
        "Off-chip input network" {
            lb        henries {base inductor on the board}
            lb_q      plain   {its quality factor at 2.44 GHz}
            lb_srf    hertz   {its self-resonant frequency}
        }
    }
    foreach {title rows} $sections {
        lappend lines "" "# [string repeat - 76]" "# $title" "# [string repeat - 76]" ""
        foreach {key kind comment} $rows {
            set value [dict get $sizes $key]
            switch -- $kind {
                count   { set text $value }
                metres  { set text [Metres $value] }
                current { set text "[format %.10g [expr {$value*1e3}]]e-3" }
                henries { set text "[format %.10g [expr {round($value*1e11)/100.0}]]e-9" }
                hertz   { set text "[format %.10g [expr {$value/1e9}]]e9" }
                plain   { set text [format %.10g $value] }
            }
            foreach {name shown} $parts {
                set comment [string map [list %$name% $shown] $comment]
            }
            set line [format "set lna(%s)%s %s" $key [string repeat " " [expr {9 - [string length $key]}]] $text]
            if {$comment ne ""} {
                set line "[format %-32s $line];# $comment"
            }
            lappend lines $line
        }
    }
    return "[join $lines \n]\n"
}

# The text of predicted.txt from a list of sections, each a title and a
# list of names and values.
proc ::sasha::size::predicted_text {spec_name sections} {
    set lines [Banner predicted.txt "LNA figures predicted by SASHA from $spec_name"]
    lappend lines \
        "#" \
        "# Written by sasha/bin/sasha size from $spec_name. Do not edit. Each line" \
        "# is NAME = VALUE in SI units, with figures in dB and dBm where the name" \
        "# ends so. Names of a corner start with the corner, and names of a fault" \
        "# with the fault. doc/sasha.rst, section 7, gives every name."
    foreach {title pairs} $sections {
        lappend lines "" "# [string repeat - 76]" "# $title" "# [string repeat - 76]" ""
        foreach {name value} $pairs {
            if {[string is double -strict $value]} {
                set value [format %.6g $value]
            }
            lappend lines "$name = $value"
        }
    }
    return "[join $lines \n]\n"
}

# ============================================================================
# Whole run
# ============================================================================

# Sizes the LNA of a spec and composes the text of sizes.tcl and
# predicted.txt. Nothing is written outside folder, where the runs go.
proc ::sasha::size::run {spec spec_name folder} {
    set result  [sizes $spec $folder]
    set sizes   [dict get $result sizes]
    set stages  [dict get $result stages]
    set le      [dict get $result le]
    set lb      [dict get $sizes lb]
    set corners [::sasha::spec::corners $spec]

    # Realised parts at the typical corner
    set values [dict create]
    foreach part {cin cex cd cout cref ccas cdec} {
        dict set values $part [mim_capacitance [dict get $sizes ${part}_w] [dict get $sizes ${part}_l]]
    }
    foreach part {rb rcomp rout rcas rcasd rdec} {
        dict set values $part [rppd_resistance [dict get $sizes ${part}_w] [dict get $sizes ${part}_l]]
    }
    set le_spiral [::spiral::inductance [dict get $sizes le_w] [dict get $sizes le_s] \
                       [dict get $sizes le_d] [dict get $sizes le_nr]]
    set ld [::spiral::inductance [dict get $sizes ld_w] [dict get $sizes ld_s] \
                [dict get $sizes ld_d] [dict get $sizes ld_nr]]
    set shown {}
    dict for {part value} $values {
        lappend shown $part [Engineering $value [expr {[string index $part 0] eq "c" ? "F" : "ohm"}]]
    }
    lappend shown le [Engineering $le_spiral H] ld [Engineering $ld H]

    set output [dict get $result output]
    set ladder [dict get $result ladder]
    set part_pairs {}
    dict for {part value} $values {
        lappend part_pairs $part $value
    }
    lappend part_pairs \
        le_spiral          $le_spiral \
        le_spiral_chosen   [dict get $result spiral_chosen] \
        le                 $le \
        le_equation        [dict get $ladder le] \
        lb_equation        [dict get $ladder lb] \
        lb_tuned           [dict get $result lb_tuned] \
        s11_search_db      [dict get $result worst_search] \
        lb                 $lb \
        ld                 $ld \
        device_ratio       [Ratio $sizes] \
        mp_ratio           [dict get $sizes mp_ratio] \
        mp_ratio_equation  [dict get $result ratio_estimate] \
        tank_rp            [dict get $output rp] \
        tank_r             [dict get $output tank_r] \
        tank_load_per_amp  [dict get $output load_per_amp] \
        tank_cascode_c     [dict get $output cascode_c] \
        tank_wiring_c      [dict get $output wiring_c] \
        cout_solved        [dict get $output cout] \
        cd_tuned           [dict get $output cd]
    set k 0
    foreach candidate [dict get $result grid] {
        lappend part_pairs tank_grid_${k}_cd [dict get $candidate cd]
        if {[dict get $candidate least_s21] eq ""} {
            lappend part_pairs tank_grid_${k}_le_spiral none tank_grid_${k}_least_s21_db none
        } else {
            lappend part_pairs tank_grid_${k}_le_spiral [lindex [dict get $candidate chosen] 0] \
                tank_grid_${k}_least_s21_db [dict get $candidate least_s21]
        }
        incr k
    }

    # Steps of the stage ladder at the typical corner
    set typical [design $spec $sizes typical]
    lassign [Emitter $spec $sizes $typical] r l
    set steps [StageLadder $typical [dict get $stages typical stage] $r $l $lb [dict get $typical frequency]]
    set step_pairs {}
    foreach step {rfin pad wire pin board} {
        set z [dict get $steps $step]
        lappend step_pairs typical.step_${step}_re [lindex $z 0] typical.step_${step}_im [lindex $z 1]
    }

    # Every corner
    set sections [list "Parts at the typical corner" $part_pairs "Input ladder at the typical corner" $step_pairs]
    set table [dict create]
    foreach corner $corners {
        set figures [CornerFigures $spec $sizes $corner [dict get $stages $corner] \
                         [dict get $result bias $corner]]
        set figures [concat $figures [Margins $spec $figures]]
        dict set table $corner $figures
        set pairs {}
        foreach {name value} $figures {
            lappend pairs $corner.$name $value
        }
        lappend sections "Corner $corner" $pairs
    }

    # Faults with their margins of catch
    set faults [Faults $spec $sizes $stages [file join $folder faults]]
    set rows {
        emitter_inductance_doubled  s11_max_db  s11_max  above
        emitter_area_halved_gain    s21_db      s21_min  below
        emitter_area_halved_nf      nf_db       nf_max   above
    }
    set catches [dict create]
    foreach {fault figure limit side} $rows {
        set data [dict get $faults $fault]
        set pairs {}
        foreach key {le_d le_nr gnde_wires le q1_count q1_nx} {
            if {[dict exists $data $key]} {
                lappend pairs $fault.$key [dict get $data $key]
            }
        }
        set best ""
        foreach corner $corners {
            set figures [dict get $data $corner]
            foreach name {ic_q1_run s11_max_db s21_db nf_db} {
                if {[dict exists $figures $name]} {
                    lappend pairs $fault.$corner.$name [dict get $figures $name]
                }
            }
            set value [dict get $figures $figure]
            set past [expr {$side eq "above" ? $value - [Spec $spec $limit] : [Spec $spec $limit] - $value}]
            lappend pairs $fault.$corner.catch_margin_db $past
            if {$best eq "" || $past > $best} {
                set best $past
                set where $corner
            }
        }
        lappend pairs $fault.catch_margin_db $best $fault.catch_corner $where \
            $fault.caught [expr {$best > 0 ? "yes" : "no"}]
        dict set catches $fault [list $best $where]
        lappend sections "Fault $fault" $pairs
    }

    dict create sizes $sizes shown $shown sections $sections table $table catches $catches \
        faults $faults result $result
}
