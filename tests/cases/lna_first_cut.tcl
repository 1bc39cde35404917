# ============================================================================
# lna_first_cut.tcl    SASHA's LNA equations at the hand-sized first cut
# ============================================================================
#
#   tclsh tests/cases/lna_first_cut.tcl
#
# Sizes come from design/lna/sizes.tcl. Capacitances and resistances are
# those that doc/lna_sizing.rst states for the drawn MIM and rppd devices,
# and the device is its section 3. beta, VBE and the unity current gain
# frequency come from tests/cases/npn13g2_point.sp at its first-cut setting.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sasha lna.tcl]
source [file join $root sasha schematic.tcl]

set sizes [::sasha::schematic::read_sizes [file join $root design lna sizes.tcl]]

# ----------------------------------------------------------------------------
# Design and device
# ----------------------------------------------------------------------------

set le_figures [spiral::figures [dict get $sizes le_w] [dict get $sizes le_s] \
                    [dict get $sizes le_d] [dict get $sizes le_nr] 27]
set omega      [expr {2*3.14159265358979*2.44e9}]
set le_spiral  [dict get $le_figures inductance]
set le_q       [expr {$omega*$le_spiral/[dict get $le_figures resistance]}]

set design [dict create \
    frequency              2.44e9 \
    band_low               2.4e9 \
    band_high              2.4835e9 \
    band_points            85 \
    rs                     50 \
    rl                     50 \
    temperature            27 \
    vcc                    1.2 \
    cex                    136.9e-15 \
    cin                    1.00e-12 \
    cin_r                  0.055 \
    pin_c                  100e-15 \
    pad_c                  100e-15 \
    wire_l                 1e-9 \
    wire_r                 1 \
    gnde_wires             4 \
    lb_q                   [dict get $sizes lb_q] \
    lb_srf                 [dict get $sizes lb_srf] \
    le_q                   $le_q \
    bias_resistor          5.1e3 \
    ld_w                   [dict get $sizes ld_w] \
    ld_s                   [dict get $sizes ld_s] \
    ld_d                   [dict get $sizes ld_d] \
    ld_nr                  [dict get $sizes ld_nr] \
    cout                   0.44e-12 \
    rout                   1e3 \
    tone_spacing           10e6 \
    q1_emitters            [expr {[dict get $sizes q1_count]*[dict get $sizes q1_nx]}] \
    q2_emitters            [expr {[dict get $sizes q2_count]*[dict get $sizes q2_nx]}] \
    rcas                   2.2e3 \
    device_ratio           [expr {double([dict get $sizes q1_count]*[dict get $sizes q1_nx])
                                  /([dict get $sizes qr_count]*[dict get $sizes qr_nx])}] \
    reference_current      [expr {[dict get $sizes mp_ratio]*20e-6}] \
    compensation_resistor  40e3 \
    emitter_return         [expr {[dict get $le_figures resistance_dc] + 0.25}] \
    iref                   20e-6 \
    supply_limit           2e-3 \
    q1_instances           [dict get $sizes q1_count] \
    reference_instances    [dict get $sizes qr_count] \
    area_sigma             0.1 \
    margin_sigmas          2.6]

set device [dict create \
    gm     51.3e-3 \
    cpi    70.2e-15 \
    cmu    7.2e-15 \
    rb     7.0 \
    re     1.8 \
    beta   800.5 \
    ic     1.406e-3 \
    vbe    0.7845 \
    vce    0.38 \
    ft     [expr {51.3e-3/(2*3.14159265358979*77.4e-15)}] \
    ft_ac  96.58e9]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc complex_text {z} {
    format "%.1f%+.1fj" [lindex $z 0] [lindex $z 1]
}

proc figures {title design device le lb} {
    puts "---- $title, Le [format %.3f [expr {$le*1e9}]] nH, Lb [format %.3f [expr {$lb*1e9}]] nH"
    set zin   [::sasha::lna::input_impedance $design $device $le $lb 2.44e9]
    set band  [::sasha::lna::s11_band $design $device $le $lb]
    set noise [::sasha::lna::noise $design $device $le $lb]
    set gain  [::sasha::lna::gain $design $device $le $lb]
    set ip3   [::sasha::lna::linearity $design $device $le $lb]
    set s     [::sasha::lna::predicted_sparameters $design $device $le $lb]
    set k     [::sasha::lna::stability $s]
    puts [format "zin            %s ohm" [complex_text $zin]]
    puts [format "s11_max_db     %.2f at %.4f GHz" [dict get $band s11_max_db] \
              [expr {[dict get $band frequency]/1e9}]]
    dict for {name value} [dict get $noise terms] {
        puts [format "noise %-18s %.4f" $name $value]
    }
    puts [format "noise_factor   %.4f" [dict get $noise factor]]
    puts [format "nf_db          %.2f" [dict get $noise figure_db]]
    puts [format "gm_stage       %.1f mS (plan form %.1f mS)" \
              [expr {[dict get $gain gm_stage]*1e3}] [expr {[dict get $gain gm_plain]*1e3}]]
    puts [format "rp             %.0f ohm, load %.0f ohm, tank %.0f ohm" [dict get $gain rp] \
              [dict get $gain load_parallel] [dict get $gain r_tank]]
    puts [format "s21_db         %.2f" [dict get $gain s21_db]]
    puts [format "iip3_dbm       %.2f" [dict get $ip3 iip3_dbm]]
    puts [format "s22            %s, mu %.3f, K %s" [complex_text [dict get $s s22]] \
              [dict get $k mu] [dict get $k k]]
}

set transit [::sasha::lna::transit $design $device]
puts [format "ft_device      %.1f GHz, ft_ac %.1f GHz" [expr {[dict get $transit ft_device]/1e9}] \
          [expr {[dict get $transit ft_ac]/1e9}]]
puts [format "wt             %.3e 1/s, ft of the stage %.1f GHz" [dict get $transit wt] \
          [expr {[dict get $transit ft_stage]/1e9}]]

set ladder [::sasha::lna::ladder $design $device]
puts "---- ladder solved by SASHA"
puts [format "le             %.3f nH (spiral %.3f nH)" [expr {[dict get $ladder le]*1e9}] \
          [expr {[dict get $ladder le_spiral]*1e9}]]
puts [format "lb             %.3f nH" [expr {[dict get $ladder lb]*1e9}]]
dict for {step z} [dict get $ladder steps] {
    puts [format "step %-9s %s ohm" $step [complex_text $z]]
}
puts [format "wt_base        %.3e 1/s" [dict get $ladder wt_base]]
figures "solved" $design $device [dict get $ladder le] [dict get $ladder lb]
figures "as built" $design $device [expr {$le_spiral + 0.25e-9}] [dict get $sizes lb]

puts "---- bias and headroom"
set headroom [::sasha::lna::headroom $design $device]
set bias     [::sasha::lna::bias $design $device]
set budget   [::sasha::lna::budget $design [dict get $bias ic_q1]]
puts [format "vce_q1         %.3f V (%s the valid range), device data at %.2f V" \
          [dict get $headroom vce_q1] [dict get $headroom range] [dict get $headroom characterised_at]]
puts [format "ic_q1          %.3f mA, emitter %.3f mA" [expr {[dict get $bias ic_q1]*1e3}] \
          [expr {[dict get $bias ie_q1]*1e3}]]
puts [format "supply         %.3f mA, with 2.6 sigma %.3f mA, largest Ic1 %.3f mA" \
          [expr {[dict get $budget supply]*1e3}] [expr {[dict get $budget supply_with_spread]*1e3}] \
          [expr {[dict get $budget ic1_max]*1e3}]]
