# ============================================================================
# size.tcl    LNA sizing of SASHA from the spec and device data
# ============================================================================

package require Tcl 8.6
package require math::linearalgebra

source [file join [file dirname [file normalize [info script]]] lna.tcl]
source [file join [file dirname [file normalize [info script]]] schematic.tcl]

namespace eval ::sasha::size {
    namespace export mim_capacitance mim_side mim_size rppd_resistance rppd_length \
        spiral_diameter tank design predict sizes run sizes_text predicted_text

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

    # Ideal emitter inductances of the copies in the stage run, which the
    # comparison holds beside the equations. They bracket the design's
    # total emitter inductance, and the run's figures are interpolated in
    # the emitter impedance between them.
    variable le_probe       {1.2e-9 1.6e-9 2e-9 4e-9}

    # Points over the band of the S11 search and of the predictions, steps
    # of the search for Le and the largest total emitter inductance that it
    # tries.
    variable search_points  5
    variable band_points    35
    variable le_steps       8
    variable le_most        4e-9
    variable tank_points    4

    # Spacing of the two tones of the IIP3 prediction.
    variable tone_spacing   10e6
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

# The tank and the output as the network of sasha/lna.tcl builds them
# from the tank node outward: Ld from the spiral model with its shunt
# branches, Cd, the wiring, Cout, Rout, the RFOUT lead into the load, and
# the VCC and GND leads with the damped decoupling between them, with the
# collector capacitance of Q2 at the tank. Node 0 is the board's ground,
# to which the collector current of Q2 returns through Q1 and the emitter.
proc ::sasha::size::OutputNetwork {values cd cout} {
    variable mim_series
    dict with values {}
    set figures [::spiral::figures $ld_w $ld_s $ld_d $ld_nr 27.0]
    set design [dict create rl $load mim_r $mim_series pin_c $pin_c pad_c $pad_c \
        wire_l $wire_l wire_r $wire_r ld_l [dict get $figures inductance] \
        ld_r [dict get $figures resistance] ld_oxide [dict get $figures oxide] \
        ld_substrate [dict get $figures substrate_end] cd $cd cout $cout rout $rout \
        cdec $cdec rdec $cdec_r wiring_tank $wiring_tank wiring_rfout $wiring_rfout]
    list {*}[::sasha::lna::Output $design] {*}[::sasha::lna::Shunt cascode_c tank ground $cascode_c]
}

# Tank and load voltages for 1 A into the tank.
proc ::sasha::size::OutputSolution {values cd cout} {
    set solution [lindex [::sasha::lna::solve [OutputNetwork $values $cd $cout] \
                              [dict get $values frequency] [list [dict create tank {1.0 0.0}]]] 0]
    list [dict get $solution tank] [dict get $solution out]
}

# Cd that tunes the tank, seen from the collector of Q2, to the design
# frequency for one Cout, by bisection on the susceptance, which rises
# with Cd. Cd returns through the GND wire, with which 1 pF resonates near
# 5 GHz, so the search stops there.
proc ::sasha::size::TuneCd {values cout} {
    set frequency [dict get $values frequency]
    set low 0.0
    set high 1e-12
    if {[TankSusceptance $values $low $cout] > 0} {
        error "the tank lies below [Engineering $frequency Hz] with no Cd at a Cout of [Engineering $cout F]"
    }
    if {[TankSusceptance $values $high $cout] < 0} {
        error "the tank needs more than [Engineering $high F] of Cd at a Cout of [Engineering $cout F]"
    }
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {($low + $high)/2}]
        if {[TankSusceptance $values $middle $cout] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2}
}

proc ::sasha::size::TankSusceptance {values cd cout} {
    lindex [::sasha::lna::Inverse [lindex [OutputSolution $values $cd $cout] 0]] 1
}

# Power into the load per ampere of tank current, with Cd tuning the tank,
# or zero where no Cd tunes it.
proc ::sasha::size::LoadPower {values cout} {
    if {[catch {TuneCd $values $cout} cd]} {
        return 0.0
    }
    set out [lindex [OutputSolution $values $cd $cout] 1]
    expr {[::sasha::lna::Abs $out]**2/[dict get $values load]}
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
    if {[TankSusceptance $values 0.0 $low] > 0} {
        error "the tank lies below [Engineering $frequency Hz] with no Cd and a Cout of [Engineering $low F]"
    }
    if {[TankSusceptance $values 0.0 $high] < 0} {
        set largest $high
    } else {
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {sqrt($low*$high)}]
            if {[TankSusceptance $values 0.0 $middle] < 0} {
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
    lassign [OutputSolution $values $cd $cout] tank out
    set ld [::sasha::lna::tank_resistance [dict get $values ld_w] [dict get $values ld_s] \
                [dict get $values ld_d] [dict get $values ld_nr] 27.0 $frequency]
    dict create cout $cout cd $cd rp [dict get $ld rp] tank_r [lindex $tank 0] \
        load_per_amp [::sasha::lna::Abs $out] cascode_c [dict get $values cascode_c] \
        wiring_c [dict get $values wiring_tank]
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
# corner's temperature. The emitter return takes the spiral's whole series
# resistance, as Bias states.
proc ::sasha::size::design {spec sizes corner} {
    variable band_points
    variable tone_spacing
    variable mim_series
    set fields [dict get $spec corners $corner]
    set cap    [dict get $fields cap]
    set res    [dict get $fields res]
    set temperature [dict get $fields temperature]
    set wires  [Spec $spec gnde_wires]
    foreach part {cin cex cd cout cref ccas cdec} {
        set $part [mim_capacitance [dict get $sizes ${part}_w] [dict get $sizes ${part}_l] $cap]
    }
    foreach part {rb rcomp rout rcas rcasd rdec} {
        set $part [rppd_resistance [dict get $sizes ${part}_w] [dict get $sizes ${part}_l] $res]
    }
    foreach spiral {le ld} {
        set $spiral [::spiral::figures [dict get $sizes ${spiral}_w] [dict get $sizes ${spiral}_s] \
                         [dict get $sizes ${spiral}_d] [dict get $sizes ${spiral}_nr] $temperature]
    }
    set result [dict create \
        frequency              [Spec $spec frequency] \
        band_low               [Spec $spec band_low] \
        band_high              [Spec $spec band_high] \
        band_points            $band_points \
        rs                     [Spec $spec source_resistance] \
        rl                     [Spec $spec load_resistance] \
        temperature            $temperature \
        vcc                    [Spec $spec supply] \
        mim_r                  $mim_series \
        pin_c                  [Spec $spec pin_capacitance] \
        pad_c                  [Spec $spec pad_capacitance] \
        wire_l                 [Spec $spec bondwire_inductance] \
        wire_r                 [Spec $spec bondwire_resistance] \
        gnde_wires             $wires \
        gnde_extra             0.0 \
        lb_q                   [dict get $sizes lb_q] \
        lb_srf                 [dict get $sizes lb_srf] \
        bias_resistor          $rb \
        ld_w                   [dict get $sizes ld_w] \
        ld_s                   [dict get $sizes ld_s] \
        ld_d                   [dict get $sizes ld_d] \
        ld_nr                  [dict get $sizes ld_nr] \
        tone_spacing           $tone_spacing \
        q1_emitters            [expr {[dict get $sizes q1_count]*[dict get $sizes q1_nx]}] \
        q2_emitters            [expr {[dict get $sizes q2_count]*[dict get $sizes q2_nx]}] \
        device_ratio           [Ratio $sizes] \
        reference_current      [expr {[dict get $sizes mp_ratio]*[Spec $spec iref]}] \
        compensation_resistor  $rcomp \
        emitter_return         [expr {[dict get $le resistance] + [Spec $spec bondwire_resistance]/$wires}] \
        iref                   [Spec $spec iref] \
        supply_limit           [Spec $spec supply_current_max] \
        q1_instances           [dict get $sizes q1_count] \
        reference_instances    [dict get $sizes qr_count] \
        area_sigma             [Spec $spec area_sigma] \
        margin_sigmas          [Spec $spec mismatch_margin]]
    foreach part {cin cex cd cout cref ccas cdec rout rcas rcasd rdec} {
        dict set result $part [set $part]
    }
    foreach spiral {le ld} {
        set figures [set $spiral]
        dict set result ${spiral}_l         [dict get $figures inductance]
        dict set result ${spiral}_r         [dict get $figures resistance]
        dict set result ${spiral}_oxide     [dict get $figures oxide]
        dict set result ${spiral}_substrate [dict get $figures substrate_end]
    }
    foreach key {wiring_rfin wiring_base wiring_base_emitter wiring_emitter wiring_emitter_mid
                 wiring_mid wiring_tank wiring_rfout} {
        dict set result $key [Spec $spec $key]
    }
    return $result
}

# Total emitter inductance of the drawn spiral with the GNDE wires.
proc ::sasha::size::EmitterInductance {spec sizes} {
    expr {[::spiral::inductance [dict get $sizes le_w] [dict get $sizes le_s] \
               [dict get $sizes le_d] [dict get $sizes le_nr]] \
          + [Spec $spec bondwire_inductance]/[Spec $spec gnde_wires]}
}

# The design dicts of every corner for the sizes.
proc ::sasha::size::Designs {spec sizes} {
    set designs [dict create]
    foreach corner [::sasha::spec::corners $spec] {
        dict set designs $corner [design $spec $sizes $corner]
    }
    return $designs
}

# ============================================================================
# Device records
# ============================================================================

# Q1 and Q2 of every corner for the given count, emitters and collector
# current of Q1 at each corner, as a dict keyed by corner of the two
# records. Q2 comes from the op run of Q1, where it carries that current.
proc ::sasha::size::Records {spec count emitters currents folder} {
    set records [dict create]
    foreach corner [::sasha::spec::corners $spec] {
        set settings [::sasha::characterise::settings $spec $corner]
        dict set settings count    $count
        dict set settings emitters $emitters
        dict set settings ic       [dict get $currents $corner]
        set q1 [::sasha::characterise::input_device $settings [file join $folder $corner]]
        dict set q1 settings $settings
        set q2 [::sasha::characterise::cascode_device $settings [dict get $q1 op_folder]]
        dict set records $corner [dict create q1 $q1 q2 $q2]
    }
    return $records
}

# ============================================================================
# Stage run
# ============================================================================

# The parts of the stage run for the sizes at hand.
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

# Lagrange polynomial through complex points and values, at complex x.
proc ::sasha::size::Lagrange {points values x} {
    set sum {0.0 0.0}
    set i 0
    foreach point $points value $values {
        set term $value
        set j 0
        foreach other $points {
            if {$i != $j} {
                set term [::sasha::lna::Mul $term [::sasha::lna::Div \
                    [::sasha::lna::Sub $x $other] [::sasha::lna::Sub $point $other]]]
            }
            incr j
        }
        set sum [::sasha::lna::Add $sum $term]
        incr i
    }
    return $sum
}

# A figure of the stage run, base for the impedance at the RFIN pin or load
# for the load voltage, both per ampere into the pin, for an emitter branch
# of resistance r and inductance l at one frequency. At each frequency of
# the run the figure is a polynomial in the emitter impedance through the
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

# Zin, S21 and the worst S11 of the stage run at the typical corner for the
# drawn Le and Lb, for the comparison. The run holds Q1 and Q2 as their
# kit models, the RFIN pad, Cin and the rest of the block, and takes an
# ideal emitter inductance. The pin capacitance, the RFIN bond wire
# and Lb are added as the equations add them, and the spiral's series
# resistance with the GNDE wires' goes into the emitter impedance.
proc ::sasha::size::StageFigures {spec sizes record folder} {
    variable band_points
    set design [design $spec $sizes typical]
    set stage [::sasha::characterise::input_stage [dict get $record settings] \
                   [Stage $spec $sizes [dict get $record vbe]] $folder]
    set wires [dict get $design gnde_wires]
    set r [expr {[dict get $design le_r] + [dict get $design wire_r]/$wires}]
    set l [expr {[dict get $design le_l] + [dict get $design wire_l]/$wires}]
    set lb [dict get $sizes lb]
    set rows {}
    foreach f [concat [dict get $design frequency] [::sasha::lna::Band $design]] {
        set zrfin [StageValue $stage base $r $l $f]
        set load  [StageValue $stage load $r $l $f]
        lappend rows [list $f {*}[PadToPin $design $zrfin $load $f]]
    }
    set centre [::sasha::lna::Ladder $design [lindex $rows 0] $lb]
    set match [::sasha::lna::band_match $design [lrange $rows 1 end] $lb]
    list \
        stage_zin_re      [lindex [dict get $centre board] 0] \
        stage_zin_im      [lindex [dict get $centre board] 1] \
        stage_s21_db      [expr {20*log10([::sasha::lna::Abs [dict get $centre s21]])}] \
        stage_s11_max_db  [dict get $match s11_max_db]
}

# The impedance and load transfer at the RFIN pad, as the stage run gives
# them inside the pad capacitance, taken out through the pad capacitance,
# the RFIN bond wire and the pin capacitance to the board side of the pin.
proc ::sasha::size::PadToPin {design zrfin load frequency} {
    variable pi
    set omega  [expr {2*$pi*$frequency}]
    set y_pad  [::sasha::lna::Complex 0.0 [expr {$omega*[dict get $design pad_c]}]]
    set z_pad  [::sasha::lna::Inverse [::sasha::lna::Add [::sasha::lna::Inverse $zrfin] $y_pad]]
    set z_wire [::sasha::lna::Complex [dict get $design wire_r] [expr {$omega*[dict get $design wire_l]}]]
    set inner  [::sasha::lna::Add $z_pad $z_wire]
    set y_pin  [::sasha::lna::Complex 0.0 [expr {$omega*[dict get $design pin_c]}]]
    set z_pin  [::sasha::lna::Inverse [::sasha::lna::Add [::sasha::lna::Inverse $inner] $y_pin]]

    # 1 A into the pin: the share past the pin capacitance, then into the die
    set share [::sasha::lna::Mul [::sasha::lna::Div $z_pin $inner] [::sasha::lna::Div $z_pad $zrfin]]
    list $z_pin [::sasha::lna::Mul $load $share]
}

# ============================================================================
# Input match
# ============================================================================

# Pin tables of every corner over the band, for the sizes and records.
proc ::sasha::size::Tables {designs records points} {
    set tables [dict create]
    dict for {corner design} $designs {
        dict set tables $corner [::sasha::lna::pin_table $design \
            [dict get $records $corner q1] [dict get $records $corner q2] \
            [::sasha::lna::Band $design $points]]
    }
    return $tables
}

# Worst S11 over the band and the corners for one Lb.
proc ::sasha::size::WorstMatch {designs tables lb} {
    set worst -1e9
    dict for {corner design} $designs {
        set match [::sasha::lna::band_match $design [dict get $tables $corner] $lb]
        set worst [expr {max($worst, [dict get $match s11_max_db])}]
    }
    return $worst
}

# The Lb that cancels the reactance at the pin at the design frequency of
# the typical corner.
proc ::sasha::size::TunedLb {designs records} {
    set design [dict get $designs typical]
    set frequency [dict get $design frequency]
    set row [lindex [::sasha::lna::pin_table $design [dict get $records typical q1] \
                         [dict get $records typical q2] [list $frequency]] 0]
    set factor [dict get [::sasha::lna::LbFactor $design $frequency] factor]
    expr {-[lindex $row 1 1]/[lindex $factor 1]}
}

# Lb with the least worst S11 over the band and the corners, by golden
# section from 0.6 to 1.4 times the Lb that tunes the typical corner, and
# that worst S11.
proc ::sasha::size::CentreLb {designs tables lb} {
    variable lb_step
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

# Lb centred over the corners and the worst S11 for a spiral of inductance
# l. A spiral that tunes with no inductive Lb, or whose best Lb lies at the
# edge of the search, gives no match.
proc ::sasha::size::Centred {spec sizes records l} {
    variable search_points
    set trial [dict replace $sizes le_d [spiral_diameter $l [dict get $sizes le_w] \
                   [dict get $sizes le_s] [dict get $sizes le_nr]]]
    set designs [Designs $spec $trial]
    set lb [TunedLb $designs $records]
    if {$lb <= 0} {
        return {0 1e9}
    }
    set tables [Tables $designs $records $search_points]
    if {[catch {CentreLb $designs $tables $lb} centred]} {
        return {0 1e9}
    }
    return $centred
}

# The least spiral inductance of Le whose worst S11 over the band and the
# corners, with Lb centred, lies s11_margin below s11_max. A smaller Le
# gives more gain, since the stage's transconductance falls as the
# emitter inductance rises. The search runs from the least spiral of the
# spec's width, spacing and turns to a total emitter inductance of
# le_most. Returns the spiral, Lb and the worst S11.
proc ::sasha::size::ChooseLe {spec sizes records} {
    variable le_steps
    variable le_most
    set target [expr {[Spec $spec s11_max] - [Spec $spec s11_margin]}]
    set w [dict get $sizes le_w]
    set s [dict get $sizes le_s]
    set n [dict get $sizes le_nr]
    set wires [expr {[Spec $spec bondwire_inductance]/[Spec $spec gnde_wires]}]
    set low   [::spiral::inductance $w $s [::spiral::dmin $w $s $n] $n]
    set high  [expr {min([::spiral::inductance $w $s 500e-6 $n], $le_most - $wires)}]
    if {$high <= $low} {
        error "no spiral of Le lies below a total emitter inductance of [Engineering $le_most H]"
    }
    set step [expr {($high - $low)/$le_steps}]
    for {set i 0} {$i <= $le_steps} {incr i} {
        set spiral [expr {$low + $i*$step}]
        lassign [Centred $spec $sizes $records $spiral] lb worst
        if {$worst <= $target} {
            if {$i == 0} {
                return [list $spiral $lb $worst]
            }
            set a [expr {$spiral - $step}]
            set b $spiral
            set found [list $spiral $lb $worst]
            for {set k 0} {$k < 8} {incr k} {
                set middle [expr {($a + $b)/2}]
                lassign [Centred $spec $sizes $records $middle] lb worst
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
# frequency, in tank_points steps. Each takes the Le of the S11 target and
# carries the least S21 over the corners at the design frequency, or none
# where no Le meets the target.
proc ::sasha::size::TankGrid {spec sizes records tuned} {
    variable tank_points
    variable mim_least
    set least [mim_capacitance $mim_least $mim_least]
    set grid {}
    for {set k 0} {$k < $tank_points} {incr k} {
        set cd [expr {$least + ($tuned - $least)*$k/($tank_points - 1)}]
        set side [lindex [mim_size $cd cd] 0]
        set trial [dict replace $sizes cd_w $side cd_l $side]
        set candidate [dict create cd [mim_capacitance $side $side] cd_w $side chosen {} least_s21 {}]
        if {![catch {ChooseLe $spec $trial $records} chosen]} {
            lassign $chosen spiral lb
            set trial [dict replace $trial le_d [spiral_diameter $spiral [dict get $trial le_w] \
                           [dict get $trial le_s] [dict get $trial le_nr]]]
            set least_s21 1e9
            dict for {corner design} [Designs $spec $trial] {
                set s [::sasha::lna::sparameters $design [dict get $records $corner q1] \
                           [dict get $records $corner q2] $lb [dict get $design frequency]]
                set least_s21 [expr {min($least_s21, 20*log10([::sasha::lna::Abs [dict get $s s21]]))}]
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

# Sizes the LNA. Returns a dict of sizes, the records and the terms of the
# solution. Every run goes under folder.
proc ::sasha::size::sizes {spec folder} {
    variable search_points
    set sizes   [FixedSizes $spec]
    set corners [::sasha::spec::corners $spec]

    # Q1 and Q2 at the design current
    set currents [dict create]
    foreach corner $corners {
        dict set currents $corner [Spec $spec ic_q1]
    }
    set records [Records $spec [Spec $spec q1_count] [Spec $spec q1_emitters] $currents \
                     [file join $folder design]]

    # Output network at the typical corner
    set q2 [dict get $records typical q2]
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
        cascode_c    [expr {[dict get $q2 cmu] + [dict get $q2 ccs]}]]]
    lassign [mim_size [dict get $output cout] cout] w l
    dict set sizes cout_w $w
    dict set sizes cout_l $l

    # Tank tuning, Le and Lb. With the base of Q2 held only through Rcasd,
    # the tank's phase reaches the input through Q1's base-collector
    # capacitance, so Cd moves the match as well as the gain. Each Cd of
    # the grid gets the Le that meets the S11 target, and the Cd of the
    # largest least S21 over the corners is kept.
    dict set sizes le_d [::spiral::dmin [dict get $sizes le_w] [dict get $sizes le_s] [dict get $sizes le_nr]]
    dict set sizes lb 1e-9
    dict set sizes rcomp_l 1e-6
    dict set sizes mp_ratio 1
    set grid [TankGrid $spec $sizes $records [dict get $output cd]]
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
    lassign [dict get $best chosen] spiral lb_chosen worst_chosen
    dict set sizes le_d [Round [spiral_diameter $spiral [dict get $sizes le_w] \
                                    [dict get $sizes le_s] [dict get $sizes le_nr]]]
    set le [EmitterInductance $spec $sizes]

    # Compensation, RB times the device ratio
    set typical [design $spec $sizes typical]
    dict set sizes rcomp_l [rppd_length [expr {[Ratio $sizes]*[dict get $typical bias_resistor]}] \
                                [dict get $sizes rcomp_w] compensation]

    # PMOS ratio from the bias runs about the ratio of the bias equation
    set typical [design $spec $sizes typical]
    set estimate [MirrorRatio $spec $typical [dict get $records typical q1]]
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
    set designs [Designs $spec $sizes]
    set lb_tuned [TunedLb $designs $records]
    lassign [CentreLb $designs [Tables $designs $records $search_points] $lb_tuned] lb worst
    dict set sizes lb $lb

    # The stage run of the drawn design, a row of the comparison
    set stage [StageFigures $spec $sizes [dict get $records typical q1] \
                   [file join $folder design typical stage]]

    dict create sizes $sizes records $records output $output \
        spiral_chosen $spiral lb_tuned $lb_tuned le $le bias $bias \
        ratio_estimate $estimate worst_search $worst grid $grid stage $stage
}

# ============================================================================
# Predictions
# ============================================================================

# S11, Zin, S21 and NF of the equations for one design and its records:
# names and values.
proc ::sasha::size::Figures {design q1 q2 lb} {
    set frequency [dict get $design frequency]
    set s [::sasha::lna::sparameters $design $q1 $q2 $lb $frequency]
    set match [::sasha::lna::s11_band $design $q1 $q2 $lb]
    set result [list \
        zin_re         [lindex [dict get $s zin] 0] \
        zin_im         [lindex [dict get $s zin] 1] \
        s11_re         [lindex [dict get $s s11] 0] \
        s11_im         [lindex [dict get $s s11] 1] \
        s11_max_db     [dict get $match s11_max_db] \
        s11_worst_hz   [dict get $match frequency] \
        s21_db         [Decibel [dict get $s s21]] \
        s12_db         [Decibel [dict get $s s12]] \
        s22_re         [lindex [dict get $s s22] 0] \
        s22_im         [lindex [dict get $s s22] 1] \
        s22_db         [Decibel [dict get $s s22]]]
    set noise [::sasha::lna::noise $design $q1 $q2 $lb]
    dict for {name value} [dict get $noise terms] {
        lappend result noise_$name $value
    }
    lappend result noise_factor [dict get $noise factor] nf_db [dict get $noise figure_db]
    return $result
}

proc ::sasha::size::Decibel {z} {
    expr {20*log10(max([::sasha::lna::Abs $z], 1e-300))}
}

# The predictions of one corner as names and values. The frozen case of
# tests/cases calls it with stored records.
proc ::sasha::size::predict {spec sizes corner q1 q2 bias} {
    set design [design $spec $sizes $corner]
    set lb [dict get $sizes lb]
    set frequency [dict get $design frequency]
    set result {}
    foreach key {ic vbe vce gm cpi cmu ccs rb re beta ft ft_ac} {
        lappend result device_$key [dict get $q1 $key]
    }
    foreach key {ic vbe vce gm cpi cmu ccs rb re beta} {
        lappend result q2_$key [dict get $q2 $key]
    }
    set transit [::sasha::lna::transit $design $q1 $q2]
    set s [::sasha::lna::sparameters $design $q1 $q2 $lb $frequency]
    set miller [::sasha::lna::Abs [dict get $s miller]]
    set ct [expr {[dict get $q1 cpi] + [dict get $design cex] + [dict get $q1 cmu]*$miller}]
    lappend result \
        wt          [dict get $transit wt] \
        wt_plain    [dict get $transit wt_plain] \
        ft_stage    [dict get $transit ft_stage] \
        le_plain    [dict get $transit le_plain] \
        zbase_re    [dict get $transit zbase_re] \
        zbase_im    [dict get $transit zbase_im] \
        miller      $miller \
        ct          $ct \
        emitter_l   [expr {[dict get $design le_l] + [dict get $design wire_l]/[dict get $design gnde_wires]}]
    lappend result {*}[Figures $design $q1 $q2 $lb]
    set gain [::sasha::lna::gain $design $q1 $q2 $lb]
    foreach key {gm_stage rp tank_q tank_v} {
        lappend result gain_$key [dict get $gain $key]
    }
    set ip3 [::sasha::lna::linearity $design $q1 $q2 $lb]
    foreach key {iip3_dbm p1db_dbm cubic_part difference_part sum_part rho_magnitude rho_phase_deg} {
        lappend result $key [dict get $ip3 $key]
    }
    lappend result mu [dict get [::sasha::lna::stability $s] mu]
    set headroom [::sasha::lna::headroom $design $q1 $q2]
    foreach key {vbe_q2 vce_q1 margin_low} {
        lappend result $key [dict get $headroom $key]
    }
    set equation [::sasha::lna::bias $design $q1]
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
# corner, from the equations. emitter_inductance_doubled doubles the spiral
# and the GNDE wires together. emitter_area_halved halves the emitters of
# Q1 at the bias that the bias run gives it, with Q1 and Q2 characterised
# at that current.
proc ::sasha::size::Faults {spec sizes records folder} {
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
        dict set result emitter_inductance_doubled $corner \
            [Figures $design [dict get $records $corner q1] [dict get $records $corner q2] $lb]
    }
    dict set result emitter_inductance_doubled le \
        [expr {[dict get $design le_l] + [dict get $design wire_l]/($wires/2)}]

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
    set halved [Records $spec [dict get $half q1_count] [dict get $half q1_nx] $currents \
                    [file join $folder area_halved]]
    set area [dict create q1_count [dict get $half q1_count] q1_nx [dict get $half q1_nx]]
    foreach corner $corners {
        set design [design $spec $half $corner]
        set figures [Figures $design [dict get $halved $corner q1] [dict get $halved $corner q2] $lb]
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
    set records [dict get $result records]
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
    set part_pairs {}
    dict for {part value} $values {
        lappend part_pairs $part $value
    }
    lappend part_pairs \
        le_spiral          $le_spiral \
        le_spiral_chosen   [dict get $result spiral_chosen] \
        le                 $le \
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

    # Every corner, with the stage run at typical
    set sections [list "Parts at the typical corner" $part_pairs]
    set table [dict create]
    foreach corner $corners {
        set figures [predict $spec $sizes $corner [dict get $records $corner q1] \
                         [dict get $records $corner q2] [dict get $result bias $corner]]
        set figures [concat $figures [Margins $spec $figures]]
        if {$corner eq "typical"} {
            lappend figures {*}[dict get $result stage]
        }
        dict set table $corner $figures
        set pairs {}
        foreach {name value} $figures {
            lappend pairs $corner.$name $value
        }
        lappend sections "Corner $corner" $pairs
    }

    # Faults with their margins of catch
    set faults [Faults $spec $sizes $records [file join $folder faults]]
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
