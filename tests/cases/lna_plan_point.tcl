# ============================================================================
# lna_plan_point.tcl    SASHA's LNA equations at the plan's hand-built point
# ============================================================================
#
#   tclsh tests/cases/lna_plan_point.tcl
#
# The plan, section 3.7, and the design review, faults 1.9 and 1.11, name a
# hand-built point with one npn13G2 of four emitters at 1.5 mA, Cex of
# 300 fF, a 0.81 nH spiral on four GNDE wires and 7.8 nH off chip. The
# review gives its simulated IIP3 as -4.3 dBm at typical and -7.9 dBm at
# slow_cold. Neither its Cin, its RB nor its Lb part is recorded, so the
# ladder here has none of them and an ideal Lb.
#
# Device data come from tests/cases/npn13g2_point.sp at its plan-point
# settings. rb is rbx plus 1/gx, and re the model card's value. At
# slow_cold both follow the hbt_wcs factors of 1.12 on rbx and 1.27 on re
# and the model's temperature exponents of 0.9 on rbx and -0.42 on re:
#   rbx = 6.93 x 1.12 x (233.15/300.15)^0.9  = 6.18 ohm, rb = 6.18 + 18.20,
#   re  = 7.13 x 1.27 x (233.15/300.15)^-0.42 = 10.07 ohm.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sasha lna.tcl]

set design [dict create \
    frequency     2.44e9 \
    rs            50 \
    tone_spacing  10e6 \
    cex           300e-15 \
    cin           1 \
    cin_r         0 \
    pin_c         100e-15 \
    pad_c         100e-15 \
    wire_l        1e-9 \
    wire_r        1 \
    gnde_wires    4 \
    lb_q          1e12 \
    lb_srf        1e15 \
    le_q          1e12 \
    bias_resistor 1e15]

set corners [dict create \
    typical   [dict create temperature 27 \
                   device {gm 50.0566e-3 cpi 21.2245e-15 cmu 6.5603e-15 rb 23.352
                           re 7.13 beta 763.9 ic 1.49804e-3}] \
    slow_cold [dict create temperature -40 \
                   device {gm 65.2225e-3 cpi 25.3389e-15 cmu 7.2150e-15 rb 24.38
                           re 10.07 beta 822.2 ic 1.49818e-3}]]

set le_review [expr {0.81e-9 + 0.25e-9}]
set lb_review 7.8e-9

dict for {corner data} $corners {
    set d [dict replace $design temperature [dict get $data temperature]]
    set device [dict get $data device]
    set ladder [::sasha::lna::ladder $d $device]
    set solved [::sasha::lna::linearity $d $device [dict get $ladder le] [dict get $ladder lb]]
    set review [::sasha::lna::linearity $d $device $le_review $lb_review]
    set zin    [::sasha::lna::input_impedance $d $device $le_review $lb_review 2.44e9]
    puts "---- $corner"
    puts [format "solved spiral  %.3f nH, Lb %.3f nH, IIP3 %.2f dBm" \
              [expr {[dict get $ladder le_spiral]*1e9}] [expr {[dict get $ladder lb]*1e9}] \
              [dict get $solved iip3_dbm]]
    puts [format "review sizes   Zin %.1f%+.1fj ohm, IIP3 %.2f dBm" \
              [lindex $zin 0] [lindex $zin 1] [dict get $review iip3_dbm]]
}
