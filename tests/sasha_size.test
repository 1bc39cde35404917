# ============================================================================
# sasha_size.test    LNA sizing of SASHA and the files it writes
# ============================================================================

package require tcltest 2.5

namespace eval ::sasha::size::test {
namespace import ::tcltest::*

variable root    [file dirname [file dirname [file normalize [info script]]]]
variable cases   [file join $root tests cases]
variable scratch [file join $root build tests sasha_size]
source [file join $root sasha spec.tcl]
source [file join $root sasha characterise.tcl]
source [file join $root sasha size.tcl]
source [file join $root sasha wiring.tcl]

file delete -force $scratch
file mkdir $scratch

variable files {sizes.tcl lna.sch lna.sym board.spice predicted.txt}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

proc sasha {args} {
    variable root
    set status 0
    try {
        exec [info nameofexecutable] [file join $root sasha bin sasha] {*}$args 2>@1
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on ok {output} {}
    return [list $status $output]
}

# The project's spec with the line of each key in changes replaced by the
# text given for it, or removed where the text is empty.
proc variant {name changes} {
    variable root
    variable scratch
    set lines {}
    foreach line [split [read_text [file join $root spec lna.spec]] \n] {
        set key [lindex [regexp -inline {^(\S+)} $line] 1]
        if {[dict exists $changes $key]} {
            set text [dict get $changes $key]
            if {$text ne ""} {
                lappend lines $text
            }
        } else {
            lappend lines $line
        }
    }
    set path [file join $scratch $name.spec]
    write_text $path [join $lines \n]
    return $path
}

# Names and sizes of the files of a folder, to see that nothing was touched.
proc listing {folder} {
    set result {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        lappend result [file tail $path] [file size $path] [file mtime $path]
    }
    return $result
}

# The predicted figure of a name in a predicted.txt.
proc predicted {path name} {
    foreach line [split [read_text $path] \n] {
        if {[regexp "^[string map {. \\.} $name] = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "$path gives no $name"
}

# ============================================================================
# 1  Kit parts by hand
# ============================================================================

# A square cap_cmim of 1 pF, 1.5 fF/um2 of area and 40 aF/um of perimeter:
#   1.5e-3 s^2 + 4 x 40e-12 s = 1e-12,
#   s = (-160e-12 + sqrt(2.56e-20 + 6e-15))/3e-3 = 25.7666 um,
# drawn at 25.77 um, which holds
#   1.5e-3 x (25.77e-6)^2 + 160e-12 x 25.77e-6 = 996.139 fF + 4.123 fF
#   = 1.000263 pF, and at cap_wcs 1.1 x 996.139 + 4.123 = 1.099877 pF.
test sasha_size-1.1 {a MIM capacitor is sized as a square of the kit's area and edge capacitance} -body {
    list [near [::sasha::size::mim_side 1e-12] 25.7666e-6 1e-5] \
        [::sasha::size::mim_size 1e-12 cin] \
        [near [::sasha::size::mim_capacitance 25.77e-6 25.77e-6] 1.000263e-12 1e-6] \
        [near [::sasha::size::mim_capacitance 25.77e-6 25.77e-6 wcs] 1.099877e-12 1e-6]
} -result {1 {2.577e-5 2.577e-5} 1 1}

# The least side is 2.4 um: 1.5e-3 x 2.4e-6^2 + 160e-12 x 2.4e-6 =
# 9.024 fF. 9.1 fF asks a side of 2.4098 um, drawn at 2.41 um, and 8.9 fF
# one of 2.3831 um.
test sasha_size-1.2 {a MIM capacitor below the least side that the kit's PCell draws DRC-clean is refused} -body {
    list [::sasha::size::mim_size 9.1e-15 cd] \
        [catch {::sasha::size::mim_size 8.9e-15 cd} message] $message
} -result {{2.41e-6 2.41e-6} 1 {cd of 8.9 fF needs a MIM side of 2.383 um, below the kit's least side of 2.4 um}}

# An rppd of 5.1 kohm at 0.5 um: 260 ohm per square over the width widened
# by 12 nm, and 35 ohm um at each head,
#   L = (5100 - 2 x 35/0.5) x 0.512 um / 260 = 4960 x 0.512/260 = 9.7674 um,
# drawn at 9.77 um, which holds 260 x 9.77/0.512 + 140 = 5101.33 ohm, and
# at res_wcs 286 x 9.77/0.512 + 140 = 5597.46 ohm.
test sasha_size-1.3 {an rppd length from its resistance, sheet and heads} -body {
    list [::sasha::size::rppd_length 5.1e3 0.5e-6 rb] \
        [near [::sasha::size::rppd_resistance 0.5e-6 9.77e-6] 5101.33 1e-6] \
        [near [::sasha::size::rppd_resistance 0.5e-6 9.77e-6 wcs] 5597.46 1e-6]
} -result {9.77e-6 1 1}

# 150 ohm at 0.5 um leaves 10 ohm for the body, 0.02 um. 270 ohm leaves
# 130 ohm, 0.256 um, and 300 ohm 160 ohm, 0.315 um, both below 0.5 um, while
# 500 ohm leaves 360 ohm, 0.709 um.
test sasha_size-1.4 {an rppd shorter than the kit's least length or narrower than its least width is refused} -body {
    list [catch {::sasha::size::rppd_length 300 0.5e-6 rdec} message] $message \
        [::sasha::size::rppd_length 500 0.5e-6 rdec] \
        [catch {::sasha::size::rppd_length 5e3 0.49e-6 rb} message] $message
} -result {1 {rdec of 300 ohm needs an rppd length of 315.1 nm at a width of 500 nm, below the kit's least length of 500 nm} 7.1e-7 1 {rb: a width of 490 nm lies below the kit's least rppd width of 500 nm}}

# The same figures from the kit's own models, one ngspice run: the rppd of
# 0.5 um by 9.77 um and the square cap_cmim of 25.77 um at 1 GHz.
test sasha_size-1.5 {the kit's rppd and cap_cmim agree with the figures of SASHA} -body {
    set folder [file join $scratch kit_parts]
    ::sasha::characterise::run $folder [join {
        "kit parts"
        ".lib cornerRES.lib res_typ"
        ".lib cornerCAP.lib cap_typ"
        "vr a 0 dc 1"
        "xr a 0 0 rppd w=0.5e-6 l=9.77e-6"
        "vc c 0 dc 0 ac 1"
        "xc c 0 cap_cmim w=25.77e-6 l=25.77e-6"
        ".control"
        "set numdgt=10"
        "op"
        "let resistance = -1/i(vr)"
        "print resistance"
        "ac lin 1 1e9 1e9"
        "let capacitance = imag(-i(vc))/(2*3.14159265358979*1e9)"
        "print capacitance"
        ".endc"
        ".end" ""} \n]
    set figures [::sasha::characterise::figures $folder {resistance capacitance}]
    list [near [dict get $figures resistance] 5101.33 0.002] \
        [near [dict get $figures capacitance] 1.000263e-12 0.002]
} -result {1 1}

# ============================================================================
# 2  Spiral inversion
# ============================================================================

test sasha_size-2.1 {the spiral diameter of an inductance gives that inductance back} -body {
    set l [::spiral::inductance 12e-6 2.1e-6 170e-6 2]
    set d [::sasha::size::spiral_diameter $l 12e-6 2.1e-6 2]
    list [near $d 170e-6 1e-9] [near [::spiral::inductance 12e-6 2.1e-6 $d 2] $l 1e-12]
} -result {1 1}

test sasha_size-2.2 {an inductance outside the cell's diameters is refused} -body {
    set least [::spiral::inductance 12e-6 2.1e-6 [::spiral::dmin 12e-6 2.1e-6 2] 2]
    set most  [::spiral::inductance 12e-6 2.1e-6 500e-6 2]
    list [catch {::sasha::size::spiral_diameter [expr {0.99*$least}] 12e-6 2.1e-6 2}] \
        [catch {::sasha::size::spiral_diameter [expr {1.01*$most}] 12e-6 2.1e-6 2} message] \
        [string match "a spiral of * lies outside the *" $message]
} -result {1 1 1}

# ============================================================================
# 3  Output network by hand
# ============================================================================

# A load of 50 ohm straight at RFOUT, with Rout, the leads and the wiring
# taken away, so that VCC and GND are the board's ground, and the MIMs
# without their series resistance. Cout, with R = 50 ohm, brings the most
# power into the load where it shows the tank the parallel loss
# resistance Rp of Ld:
#   R/(R^2 + X^2) = 1/Rp,  X = sqrt(R Rp - R^2),  Cout = 1/(w X),
# and its parallel capacitance at the tank is Im Y/w = X/(R Rp w). Cd is
# what Ld asks less that, the 11 fF of Q2 and the 9 fF of wiring.
test sasha_size-3.1 {Cout matches the load to Rp of Ld and Cd tunes the tank} -setup {
    set kept $::sasha::size::mim_series
    set ::sasha::size::mim_series 0.0
} -body {
    set omega [expr {2*3.14159265358979*2.44e9}]
    set ld [::sasha::lna::tank_resistance 12e-6 2.1e-6 220e-6 4 27.0 2.44e9]
    set rp [dict get $ld rp]
    set r  50.0
    set x  [expr {sqrt($r*$rp - $r*$r)}]
    set ld_c [expr {1.0/($omega*$omega*[dict get $ld l_parallel])}]
    set cd [expr {$ld_c - $x/($r*$rp*$omega) - 11e-15 - 9e-15}]
    set tank [::sasha::size::tank [dict create frequency 2.44e9 ld_w 12e-6 ld_s 2.1e-6 \
        ld_d 220e-6 ld_nr 4 rout 1e15 cdec 2.4e-12 cdec_r 150 wiring_tank 9e-15 \
        wiring_rfout 0 pad_c 0 pin_c 0 wire_l 0 wire_r 0 load 50 cascode_c 11e-15]]
    list [near [dict get $tank cout] [expr {1.0/($omega*$x)}] 1e-3] \
        [near [dict get $tank cd] $cd 1e-3] [near $rp 827.76 1e-4]
} -cleanup {
    set ::sasha::size::mim_series $kept
} -result {1 1 1}

# With the VCC and GND wires of 1 nH and 1 ohm and the damped decoupling
# between them, the VCC wire adds to Ld and the tank tunes lower, so Cd
# falls. 2.4 pF with 150 ohm holds VCC only to 150 - j27 ohm at 2.44 GHz.
test sasha_size-3.2 {the supply leads take capacitance from Cd} -body {
    set values [dict create frequency 2.44e9 ld_w 12e-6 ld_s 2.1e-6 ld_d 220e-6 ld_nr 4 \
        rout 1e15 cdec 2.4e-12 cdec_r 150 wiring_tank 9e-15 wiring_rfout 0 pad_c 0 pin_c 0 \
        wire_l 0 wire_r 0 load 50 cascode_c 11e-15]
    set bare [dict get [::sasha::size::tank $values] cd]
    dict set values wire_l 1e-9
    dict set values wire_r 1
    set leads [dict get [::sasha::size::tank $values] cd]
    expr {$leads < $bare - 50e-15}
} -result 1

# ============================================================================
# 4  Stage run taken to the board side of the RFIN pin
# ============================================================================

# With no pad or pin capacitance the pin sees the stage run's impedance
# behind the wire, and all the current into the pin reaches the die:
#   z = 40 - j30 + 1 + j w 1 nH = 41 - j14.669 ohm at 2.44 GHz.
test sasha_size-4.1 {the stage run's impedance behind the RFIN wire alone} -body {
    set design [dict create pad_c 0.0 pin_c 0.0 wire_r 1.0 wire_l 1e-9]
    lassign [::sasha::size::PadToPin $design {40.0 -30.0} {2.0 1.0} 2.44e9] z load
    list [near [lindex $z 0] 41.0 1e-9] [near [lindex $z 1] -14.66903 1e-5] \
        [near [lindex $load 0] 2.0 1e-12] [near [lindex $load 1] 1.0 1e-12]
} -result {1 1 1 1}

# A pad capacitance of 100 fF beside 50 ohm, with no wire and no pin:
#   w C R = 2 pi 2.44 GHz 100 fF 50 ohm = 0.076655
#   z = 50/(1 + j 0.076655) = 49.7079 - j3.81035 ohm
# and the die takes z/50 of the current, so the load voltage scales so.
test sasha_size-4.2 {the pad capacitance shunts the stage run's impedance} -body {
    set design [dict create pad_c 100e-15 pin_c 0.0 wire_r 0.0 wire_l 0.0]
    lassign [::sasha::size::PadToPin $design {50.0 0.0} {1.0 0.0} 2.44e9] z load
    list [near [lindex $z 0] 49.7079 1e-5] [near [lindex $z 1] -3.81035 1e-5] \
        [near [lindex $load 0] [expr {49.7079/50}] 1e-5] \
        [near [lindex $load 1] [expr {-3.81035/50}] 1e-5]
} -result {1 1 1 1}

# ============================================================================
# 5  Choices
# ============================================================================

proc runs_of {pairs} {
    set runs [dict create]
    foreach {ratio ic} $pairs {
        dict set runs typical $ratio [dict create ic $ic supply 0]
    }
    return $runs
}

variable spec [::sasha::spec::read [file join $root spec lna.spec]]

test sasha_size-5.1 {the PMOS ratio nearest ic_q1 is taken, nearer above} -body {
    ::sasha::size::ChooseRatio $spec \
        [runs_of {8 1.20e-3 9 1.36e-3 10 1.43e-3 11 1.55e-3 12 1.70e-3}] {8 9 10 11 12}
} -result 10

test sasha_size-5.2 {the PMOS ratio nearest ic_q1 is taken, nearer below} -body {
    ::sasha::size::ChooseRatio $spec \
        [runs_of {8 1.20e-3 9 1.37e-3 10 1.44e-3 11 1.55e-3 12 1.70e-3}] {8 9 10 11 12}
} -result 9

test sasha_size-5.3 {a ratio at the edge of the ratios tried is refused, except 1} -body {
    list [catch {::sasha::size::ChooseRatio $spec \
                     [runs_of {8 0.9e-3 9 1.0e-3 10 1.1e-3 11 1.2e-3 12 1.3e-3}] {8 9 10 11 12}} message] \
        $message \
        [::sasha::size::ChooseRatio $spec [runs_of {1 1.3e-3 2 2.6e-3 3 3.9e-3}] {1 2 3}]
} -result {1 {the bias run puts the PMOS ratio nearest ic_q1 at 12, the edge of the ratios 8, 9, 10, 11, 12 tried} 1}

# S21 of 15.1 dB is met by 0.1 dB and 14.9 dB missed by 0.1 dB, NF of
# 3.4 dB met by 0.1 dB, S11 of -9.9 dB missed by 0.1 dB.
test sasha_size-5.4 {margins are positive where a row is met, on either side of its limit} -body {
    set met    [::sasha::size::Margins $spec {s21_db 15.1 nf_db 3.4 s11_max_db -10.1 iip3_dbm -17.9 supply_with_spread 1.9e-3}]
    set missed [::sasha::size::Margins $spec {s21_db 14.9 nf_db 3.6 s11_max_db -9.9 iip3_dbm -18.1 supply_with_spread 2.1e-3}]
    list [lmap {key value} $met {format %.2g $value}] [lmap {key value} $missed {format %.2g $value}]
} -result {{0.1 0.1 0.1 0.1 0.0001} {-0.1 -0.1 -0.1 -0.1 -0.0001}}

# ============================================================================
# 6  Layout allowances from an extracted netlist
# ============================================================================

# tests/cases/wiring_extracted.spice: base 10 + 1 (from RFIN, the later
# net) = 11 fF, base to emitter 5, emitter 7, emitter to mid 2, RFIN 8,
# RFOUT 6, mid 0, since its 4 fF to the tank count to the tank, which has
# 3 + 4 = 7 fF. refc and the spiral's own capacitors are left out.
test sasha_size-6.1 {the allowances of a small extraction by hand} -body {
    set allowances [::sasha::wiring::allowances \
        [::sasha::wiring::read_netlist [file join $cases wiring_extracted.spice]]]
    lmap {key value} $allowances {format "%s %.2f" $key [expr {$value*1e15}]}
} -result {{wiring_rfin 8.00} {wiring_base 11.00} {wiring_base_emitter 5.00} {wiring_emitter 7.00} {wiring_emitter_mid 2.00} {wiring_mid 0.00} {wiring_tank 7.00} {wiring_rfout 6.00}}

test sasha_size-6.2 {a garbled wiring capacitor, no wiring at all or no file is refused} -body {
    set text [read_text [file join $cases wiring_extracted.spice]]
    set results {}
    foreach {name from to} {
        garbled  "Cwire7 RFOUT GND 6e-15"  "Cwire7 RFOUT GND 6fF"
        empty    "Cwire"                   "Dwire"
    } {
        set path [file join $scratch wiring_$name.spice]
        write_text $path [string map [list $from $to] $text]
        catch {::sasha::wiring::read_netlist $path} message
        lappend results $message
    }
    catch {::sasha::wiring::read_netlist [file join $scratch wiring_none.spice]} message
    lappend results $message
} -match glob -result {{*wiring_garbled.spice:19: 'Cwire7 RFOUT GND 6fF' is not a wiring capacitor of two nodes and farads} {*wiring_empty.spice: the netlist holds no wiring capacitor Cwire} {*wiring_none.spice: the extracted netlist cannot be read}}

# ============================================================================
# 7  Refused specs write nothing
# ============================================================================

proc untouched_run {name changes} {
    variable scratch
    set out   [file join $scratch out_$name]
    set build [file join $scratch build_$name]
    file mkdir $out
    write_text [file join $out sizes.tcl] "set lna(q1_count) 8\n"
    set before [listing $out]
    after 1100
    lassign [sasha size [variant $name $changes] --out $out --build $build] status output
    list $status $output [expr {[listing $out] eq $before}] [file exists $build]
}

test sasha_size-7.1 {a spec without a key is refused and leaves the output folder untouched} -body {
    lassign [untouched_run missing {cin ""}] status output same built
    list $status [string match "*missing.spec:* cin: missing, *" $output] $same $built
} -result {1 1 1 0}

test sasha_size-7.2 {a garbled key is refused and leaves the output folder untouched} -body {
    lassign [untouched_run garbled {bias_resistor "bias_resistor        5.1kohms"}] status output same built
    list $status [string match "*garbled.spec:* bias_resistor: *" $output] $same $built
} -result {1 1 1 0}

# ============================================================================
# 8  The committed design is SASHA's
# ============================================================================

test sasha_size-8.1 {each committed design file says in its first lines that SASHA wrote it from spec/lna.spec} -body {
    set found {}
    foreach name $files {
        set head [join [lrange [split [read_text [file join $root design lna $name]] \n] 0 5] \n]
        lappend found [regexp {SASHA[^\n]*from spec/lna\.spec} $head]
    }
    set found
} -result {1 1 1 1 1}

test sasha_size-8.2 {the committed sizes file reads back through sasha/schematic.tcl with the keys of the layout} -body {
    set sizes [::sasha::schematic::read_sizes [file join $root design lna sizes.tcl]]
    set reader [interp create -safe]
    $reader invokehidden source [file join $root design lna sizes.tcl]
    set given [lsort [$reader eval {array names lna}]]
    interp delete $reader
    set expected [lsort [concat [dict keys $::sasha::schematic::keys] ic_q1]]
    set layout {}
    foreach {- key} [regexp -all -inline {lna\(([a-z0-9_]+)\)} [read_text [file join $root layout lna.tcl]]] {
        if {$key ni $given} { lappend layout $key }
    }
    list [dict size $sizes] [expr {$given eq $expected}] $layout
} -result {50 1 {}}

test sasha_size-8.3 {sasha size on spec/lna.spec writes the committed design files exactly} -body {
    set out   [file join $scratch reproduced]
    set build [file join $scratch reproduced_build]
    lassign [sasha size [file join $root spec lna.spec] --out $out --build $build] status output
    set differ {}
    foreach name $files {
        if {[read_text [file join $out $name]] ne [read_text [file join $root design lna $name]]} {
            lappend differ $name
        }
    }
    list $status $differ [regexp -line {^ngspice runs: \d+ under } $output]
} -result {0 {} 1}

test sasha_size-8.4 {the fault patches are deliberate test bugs and draw the doubled Le of predicted.txt} -body {
    set first {}
    foreach name {emitter_inductance_doubled emitter_area_halved_gain emitter_area_halved_nf} {
        lappend first [string match "Deliberate test bug*" \
            [read_text [file join $root tests faults $name.patch]]]
    }
    set patch [read_text [file join $root tests faults emitter_inductance_doubled.patch]]
    regexp -line {^\+set lna\(le_d\)\s+(\S+)$} $patch -> drawn
    set predicted [predicted [file join $root design lna predicted.txt] emitter_inductance_doubled.le_d]
    list $first [near $drawn $predicted 1e-9]
} -result {{1 1 1} 1}

cleanupTests
}
namespace delete ::sasha::size::test
