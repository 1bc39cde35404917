# ============================================================================
# inductor.test    spiral model against hand figures, the PCell and Magic
# ============================================================================
#
# Each ngspice, KLayout and Magic run works in a folder of its own under
# build/tests/inductor and removes it afterwards. The geometries below
# are fixed test inputs and do not follow design/lna/sizes.tcl.

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::inductor_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable library [file join $root models inductors.lib]
    variable runs    0
    variable cells   [dict create]

    # w, s, d and nr_r of the three test spirals
    variable two_turn   {8e-6 2.1e-6 150e-6 2}
    variable one_turn   {8e-6 2.1e-6 60e-6  1}
    variable three_turn {4e-6 2.1e-6 100e-6 3}
}
source [file join $::inductor_test::root models spiral.tcl]

# ----------------------------------------------------------------------------
# Tools and folders
# ----------------------------------------------------------------------------

proc ::inductor_test::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not installed"
    }
}

proc ::inductor_test::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "no kit at $kit"
    }
    return $kit
}

proc ::inductor_test::folder {} {
    variable root
    variable runs
    set dir [file join $root build tests inductor run-[pid]-[incr runs]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs a command inside dir and returns its exit status and output.
proc ::inductor_test::run {dir args} {
    set here [pwd]
    cd $dir
    try {
        set failed [catch {
            exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
                KLAYOUT_PATH=[file join [kit] libs.tech klayout] \
                timeout 300 {*}$args < /dev/null 2>@1
        } output options]
    } finally {
        cd $here
    }
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc ::inductor_test::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::inductor_test::read_file {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# Runs a deck around body at one temperature and returns status and output.
proc ::inductor_test::spice {body {temperature 27}} {
    variable library
    tool ngspice
    set dir [folder]
    file copy [file join [kit] libs.tech ngspice .spiceinit] $dir
    write_file [file join $dir deck.cir] \
        "* inductor test deck\n.include $library\n.temp $temperature\n$body\n.end\n"
    try {
        return [run $dir ngspice -b deck.cir]
    } finally {
        file delete -force $dir
    }
}

# Runs a deck that must succeed and returns its printed figures as a dict.
proc ::inductor_test::figures {body {temperature 27}} {
    lassign [spice $body $temperature] status output
    if {$status != 0} {
        error "ngspice failed with status $status:\n[join [lrange [split $output \n] end-15 end] \n]"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc ::inductor_test::figure {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no figure $name"
    }
    return [dict get $values $name]
}

# Impedance into port at 2.44 GHz, printed as zr and zi.
proc ::inductor_test::impedance {port elements {temperature 27}} {
    set body "I1 0 $port dc 0 ac 1\n$elements\n.control\nset numdgt=12\nac lin 1 2.44g 2.44g\n"
    append body "let zr = real(v($port))\nlet zi = imag(v($port))\nprint zr\nprint zi\n.endc\n"
    set values [figures $body $temperature]
    return [list [figure $values zr] [figure $values zi]]
}

proc ::inductor_test::instance {geometry {shunt 1}} {
    lassign $geometry w s d n
    return "w=$w s=$s d=$d nr_r=$n shunt=$shunt"
}

# Returns ok, or the two values when their ratio is off by more than tolerance.
proc ::inductor_test::near {label value expected tolerance} {
    if {abs($value/$expected - 1) <= $tolerance} {
        return ok
    }
    return [format "%s: %.6g against %.6g, off by %.2f %%" $label $value $expected \
                [expr {100*($value/$expected - 1)}]]
}

# ----------------------------------------------------------------------------
# KLayout and Magic
# ----------------------------------------------------------------------------

# Draws the kit PCell once per geometry and returns the GDS files and the
# drawn metal.
proc ::inductor_test::cell {geometry} {
    variable root
    variable cells
    if {[dict exists $cells $geometry]} {
        return [dict get $cells $geometry]
    }
    tool klayout
    lassign $geometry w s d n
    set dir [folder]
    set params [format "w=%gu s=%gu d=%gu nr_r=%d" [expr {$w*1e6}] [expr {$s*1e6}] [expr {$d*1e6}] $n]
    lassign [run $dir klayout -zz -r [file join $root layout pcell.py] -rd cell=inductor2 \
                 -rd name=spiral -rd params=$params -rd out=spiral.gds] status output
    if {$status != 0} {
        error "pcell.py failed with status $status: $output"
    }
    lassign [run $dir klayout -zz -r [file join $root tests cases inductor_gds.py] \
                 -rd src=spiral.gds -rd open=open.gds] status output
    if {$status != 0} {
        error "inductor_gds.py failed with status $status: $output"
    }
    set entry [dict create folder $dir drawn [file join $dir spiral.gds] open [file join $dir open.gds]]
    foreach key {tm2_area tm2_perimeter tm1_area tm1_perimeter} {
        if {![regexp -line "^$key = (\\S+)\$" $output - value]} {
            error "inductor_gds.py printed no $key: $output"
        }
        dict set entry $key $value
    }
    dict set cells $geometry $entry
    return $entry
}

# Extracts a GDS in Magic and returns its capacitance to substrate in farads.
proc ::inductor_test::magic_capacitance {gds} {
    tool magic
    set rc [file join [kit] libs.tech magic ihp-sg13g2.magicrc]
    set dir [folder]
    write_file [file join $dir extract.tcl] [join [list \
        "gds readonly true" \
        "gds read $gds" \
        "load spiral" \
        "extract path ." \
        "extract do capacitance" \
        "extract all" \
        "ext2spice cthresh 0" \
        "ext2spice -o spiral.spice" \
        "quit -noprompt"] \n]\n
    try {
        lassign [run $dir magic -dnull -noconsole -rcfile $rc extract.tcl] status output
        set netlist [file join $dir spiral.spice]
        if {$status != 0 || ![file exists $netlist]} {
            error "Magic failed with status $status: [join [lrange [split $output \n] end-15 end] \n]"
        }
        set scale {{} 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9}
        set total 0.0
        set found 0
        foreach line [split [read_file $netlist] \n] {
            if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpn]?)\M} $line - one two value unit]} {
                continue
            }
            if {[regexp {^sub!?$} $one] || [regexp {^sub!?$} $two]} {
                set total [expr {$total + $value*[dict get $scale $unit]}]
                incr found
            }
        }
        if {$found == 0} {
            error "Magic reported no capacitance to substrate"
        }
        return $total
    } finally {
        file delete -force $dir
    }
}

# ----------------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------------

# Modified Wheeler expression for an octagon, K1 = 2.25 and K2 = 3.55:
# L = K1 mu0 n^2 davg / (1 + K2 rho). At w = 8 um, s = 2.1 um, d = 150 um
# and two turns, dout = 150 + 32 + 4.2 = 186.2 um, davg = 168.1 um,
# rho = 36.2/336.2 = 0.10767 and L = 1.3754 nH.
test inductor-wheeler-1 {two-turn inductance against modified Wheeler} -body {
    namespace eval ::inductor_test {
        lassign [impedance p "X1 p 0 0 inductor2 [instance $two_turn 0]"] zr zi
        set wheeler [expr {2.25*4e-7*3.14159265358979*4*168.1e-6/(1 + 3.55*36.2/336.2)}]
        list [format %.4g $wheeler] [near inductance [expr {$zi/(2*3.14159265358979*2.44e9)}] $wheeler 0.10]
    }
} -result {1.375e-09 ok}

# One turn at d = 60 um: dout = 76 um, davg = 68 um, rho = 16/136 and
# L = 2.25 mu0 68 um / 1.4176 = 0.1356 nH.
test inductor-wheeler-2 {one-turn inductance against modified Wheeler} -body {
    namespace eval ::inductor_test {
        lassign [impedance p "X1 p 0 0 inductor2 [instance $one_turn 0]"] zr zi
        set wheeler [expr {2.25*4e-7*3.14159265358979*68e-6/(1 + 3.55*16.0/136.0)}]
        list [format %.4g $wheeler] [near inductance [expr {$zi/(2*3.14159265358979*2.44e9)}] $wheeler 0.10]
    }
} -result {1.356e-10 ok}

# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------

# Drawn length of the two-turn spiral at w = 8 um, s = 2.1 um, d = 150 um.
# The turn centre lines are octagons 158 um and 178.2 um across flats, of
# perimeter 8 tan(22.5 deg) = 3.3137 times that, 1114.07 um in all. Each
# TopMetal1 lead runs 31 + 10.1 + 4 = 45.1 um to the inner centre line.
# Four TopVia2 arrays of 4 x 4 vias at 1.1 ohm each lie in the path.
proc ::inductor_test::hand_two_turn {} {
    set pi      3.14159265358979
    set mu0     [expr {4e-7*$pi}]
    set ring    [expr {8*tan($pi/8)*(158.0 + 178.2)}]
    set ring_dc [expr {0.011*$ring/8.0}]
    set lead_dc [expr {0.018*2*45.1/8.0}]
    set vias    [expr {4*1.1/16}]
    # skin depth from the resistivity, sheet resistance times thickness
    set depth2  [expr {sqrt(0.011*3e-6/($pi*2.44e9*$mu0))}]
    set depth1  [expr {sqrt(0.018*2e-6/($pi*2.44e9*$mu0))}]
    set skin2   [expr {3e-6/($depth2*(1 - exp(-3e-6/$depth2)))}]
    set skin1   [expr {2e-6/($depth1*(1 - exp(-2e-6/$depth1)))}]
    set dc      [expr {$ring_dc + $lead_dc + $vias}]
    set ac      [expr {$ring_dc*$skin2 + $lead_dc*$skin1 + $vias}]
    return [list $ring $dc $ac]
}

test inductor-resistance-1 {series resistance against the drawn length by hand} -body {
    namespace eval ::inductor_test {
        lassign [hand_two_turn] ring dc ac
        lassign [impedance p "X1 p 0 0 inductor2 [instance $two_turn 0]"] zr zi
        list [format %.1f $ring] [format %.3f $dc] [format %.3f $ac] [near resistance $zr $ac 0.02]
    }
} -result {1114.1 2.010 3.696 ok}

# At 85 C the DC part rises by 3800 ppm/K over 58 K and the skin excess by
# half that, since it goes with the square root of the resistivity:
# 2.0098 x 1.2204 + 1.6855 x 1.1102 = 4.324 ohm.
test inductor-resistance-85 {series resistance at 85 C by hand} -body {
    namespace eval ::inductor_test {
        lassign [hand_two_turn] ring dc ac
        set hot [expr {$dc*(1 + 3.8e-3*58) + ($ac - $dc)*(1 + 1.9e-3*58)}]
        lassign [impedance p "X1 p 0 0 inductor2 [instance $two_turn 0]" 85] zr zi
        list [format %.3f $hot] [near resistance $zr $hot 0.01]
    }
} -result {4.324 ok}

test inductor-resistance-cold {series resistance at -40 C falls below 27 C} -body {
    namespace eval ::inductor_test {
        lassign [hand_two_turn] ring dc ac
        set cold [expr {$dc*(1 - 3.8e-3*67) + ($ac - $dc)*(1 - 1.9e-3*67)}]
        lassign [impedance p "X1 p 0 0 inductor2 [instance $two_turn 0]" -40] zr zi
        list [format %.3f $cold] [near resistance $zr $cold 0.01]
    }
} -result {2.969 ok}

# ----------------------------------------------------------------------------
# Extracted form
# ----------------------------------------------------------------------------

# The extracted netlist carries the spiral with shunt=0, a wiring capacitor
# of half the oxide capacitance at each terminal and spiral_substrate behind
# it. Its Q must equal that of the model with shunt=1, driven at either end.
proc ::inductor_test::extracted_q {geometry port ground {substrate 1}} {
    set model "X1 [expr {$port eq "p" ? "p $ground" : "$ground m"}] 0 inductor2"
    set body "I1 0 $port dc 0 ac 1\n$model [instance $geometry 1]\n.control\nset numdgt=12\n"
    append body "ac lin 1 2.44g 2.44g\nlet half = @c.x1.coxide_p\[capacitance\]\nprint half\n"
    append body "let zr = real(v($port))\nlet zi = imag(v($port))\nprint zr\nprint zi\n.endc\n"
    set values [figures $body]
    set half [figure $values half]
    set q_model [expr {[figure $values zi]/[figure $values zr]}]

    lassign $geometry w s d n
    set pins [expr {$port eq "p" ? [list p $ground] : [list $ground m]}]
    set elements "$model [instance $geometry 0]\n"
    foreach pin $pins end {p m} {
        if {$substrate} {
            append elements [format "Cwire_%s %s n%s %.12g\n" $end $pin $end $half]
            append elements "Xsub_$end n$end 0 spiral_substrate w=$w s=$s d=$d nr_r=$n\n"
        } else {
            append elements [format "Cwire_%s %s 0 %.12g\n" $end $pin $half]
        }
    }
    lassign [impedance $port $elements] zr zi
    return [list $q_model [expr {$zi/$zr}]]
}

test inductor-extracted-1 {extracted form keeps Q, driven at p} -body {
    namespace eval ::inductor_test {
        lassign [extracted_q $two_turn p 0] q_model q_extracted
        list [format %.3f $q_model] [near Q $q_extracted $q_model 1e-6]
    }
} -result {5.517 ok}

test inductor-extracted-2 {extracted form keeps Q, driven at m} -body {
    namespace eval ::inductor_test {
        lassign [extracted_q $two_turn m 0] q_model q_extracted
        list [format %.3f $q_model] [near Q $q_extracted $q_model 1e-6]
    }
} -result {5.517 ok}

# Without the substrate resistance the wiring capacitors lose nothing, and Q
# rises by about 0.8 percent, far outside the tolerance above.
test inductor-extracted-3 {wiring capacitors straight to ground change Q} -body {
    namespace eval ::inductor_test {
        lassign [extracted_q $two_turn p 0 0] q_model q_extracted
        expr {abs($q_extracted/$q_model - 1) > 1e-3}
    }
} -result 1

# ----------------------------------------------------------------------------
# Tcl form
# ----------------------------------------------------------------------------

proc ::inductor_test::model_values {geometry temperature} {
    set body "I1 0 p dc 0 ac 1\nX1 p 0 0 inductor2 [instance $geometry 1]\n"
    append body "X2 q 0 0 inductor2 [instance $geometry 0]\nI2 0 q dc 0 ac 1\n"
    append body ".control\nset numdgt=12\nac lin 1 2.44g 2.44g\n"
    append body "let inductance = @l.x1.lseries\[inductance\]\n"
    append body "let half = @c.x1.coxide_p\[capacitance\]\n"
    append body "let substrate = @r.x1.rsubstrate_m\[resistance\]\n"
    append body "let resistance = real(v(q))\n"
    append body "print inductance\nprint half\nprint substrate\nprint resistance\n.endc\n"
    return [figures $body $temperature]
}

set ::inductor_test::case 0
foreach geometry [list $::inductor_test::one_turn $::inductor_test::two_turn $::inductor_test::three_turn] {
    foreach temperature {27 85} {
        test inductor-tcl-[incr ::inductor_test::case] \
            "spiral.tcl equals the ngspice model at $geometry, $temperature C" -body {
            namespace eval ::inductor_test [list apply {{geometry temperature} {
                set model [model_values $geometry $temperature]
                set tcl [spiral::figures {*}$geometry $temperature]
                list \
                    [near inductance [figure $model inductance] [dict get $tcl inductance] 1e-6] \
                    [near oxide [expr {2*[figure $model half]}] [dict get $tcl oxide] 1e-6] \
                    [near substrate [figure $model substrate] [dict get $tcl substrate_end] 1e-6] \
                    [near resistance [figure $model resistance] [dict get $tcl resistance] 1e-6]
            } ::inductor_test} $geometry $temperature]
        } -result {ok ok ok ok}
    }
}

# ----------------------------------------------------------------------------
# Layout and Magic
# ----------------------------------------------------------------------------

# The model's metal area against the metal the kit PCell draws.
foreach {name geometry} [list 1 $::inductor_test::one_turn 2 $::inductor_test::two_turn] {
    test inductor-layout-$name "model metal area against the PCell at $geometry" -body {
        namespace eval ::inductor_test [list apply {{geometry} {
            set drawn [cell $geometry]
            set model [spiral::geometry {*}$geometry]
            set area_drawn [expr {[dict get $drawn tm2_area] + [dict get $drawn tm1_area]}]
            set area_model [expr {([dict get $model area_tm2] + [dict get $model area_tm1])*1e12}]
            near "metal area" $area_model $area_drawn 0.05
        } ::inductor_test} $geometry]
    } -result ok
}

# Magic reads the PCell's fill blockage layers as obstruction paint on the
# planes below TopMetal2 and takes them as shields, so on the cell as drawn
# it reports about a third of the area and perimeter capacitance.
test inductor-magic-drawn {oxide capacitance against Magic on the PCell as drawn} \
    -constraints knownMiss -body {
    namespace eval ::inductor_test {
        set magic [magic_capacitance [dict get [cell $two_turn] drawn]]
        near "oxide capacitance" [spiral::oxide {*}$two_turn] $magic 0.25
    }
} -result ok

# The same cell with the fill blockage layers removed. An area-only model
# would hold about 35 percent of Magic's figure here.
test inductor-magic-open {oxide capacitance against Magic without fill blockage} -body {
    namespace eval ::inductor_test {
        set magic [magic_capacitance [dict get [cell $two_turn] open]]
        set area_only [expr {3.233e-6*[dict get [spiral::geometry {*}$two_turn] area_tm2]}]
        list [expr {$area_only/$magic < 0.5}] \
             [near "oxide capacitance" [spiral::oxide {*}$two_turn] $magic 0.25]
    }
} -result {1 ok}

# ----------------------------------------------------------------------------
# Substrate resistance
# ----------------------------------------------------------------------------

# Substrate resistance of one end in inductor2 and in spiral_substrate.
proc ::inductor_test::substrate_values {geometry} {
    lassign $geometry w s d n
    set body "I1 0 p dc 0 ac 1\nX1 p 0 0 inductor2 [instance $geometry 1]\n"
    append body "V2 q 0 dc 1\nX2 q 0 spiral_substrate w=$w s=$s d=$d nr_r=$n\n"
    append body ".control\nset numdgt=12\nop\n"
    append body "let substrate = @r.x1.rsubstrate_m\[resistance\]\nlet branch = -1/i(v2)\n"
    append body "print substrate\nprint branch\n.endc\n"
    set values [figures $body]
    return [list [figure $values substrate] [figure $values branch]]
}

# Holds both ngspice forms and spiral.tcl against one hand figure.
proc ::inductor_test::substrate_against {geometry hand tolerance} {
    lassign [substrate_values $geometry] model branch
    list [format %.4g $hand] \
        [near inductor2 $model $hand $tolerance] \
        [near spiral_substrate $branch $hand $tolerance] \
        [near spiral.tcl [spiral::substrate_end {*}$geometry] $hand $tolerance]
}

# The kit's process specification ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/
# SG13G2_os_process_spec.pdf, Rev. 1.2, section 2.13, Resistances, Line
# Width Deltas, Temperature Coefficients) gives the substrate resistivity
# RSBLK as 37.5, 50 and 62.5 ohm cm at minimum, target and maximum. The
# model takes the target, 0.5 ohm m. A thin ring of mean radius r and width
# b on a half-space has rho ln(32 r/b)/(2 pi^2 r), and each end carries
# twice that.
#
# Two turns at w = 8 um, s = 2.1 um and d = 150 um span b = 2 x 8 + 2.1 =
# 18.1 um. The mean turn, 168.1 um across flats, has the perimeter
# 8 tan(pi/8) 168.1 = 557.0 um of a circle of r = 88.65 um. ln(32 r/b) =
# ln(156.7) = 5.054, so the ring has 1444 ohm and each end 2888 ohm.
test inductor-substrate-1 {two-turn substrate resistance against the kit's resistivity by hand} -body {
    namespace eval ::inductor_test {
        set rho   0.5
        set r     [expr {8*tan(3.14159265358979/8)*168.1e-6/(2*3.14159265358979)}]
        set b     18.1e-6
        set hand  [expr {2*$rho*log(32*$r/$b)/(2*3.14159265358979**2*$r)}]
        substrate_against $two_turn $hand 1e-3
    }
} -result {2888 ok ok ok}

# One turn at w = 8 um and d = 60 um spans b = 8 um on a mean turn of
# 68 um across flats, a circle of r = 35.86 um. ln(32 r/b) = ln(143.4) =
# 4.966, so the ring has 3508 ohm and each end 7015 ohm.
test inductor-substrate-2 {one-turn substrate resistance against the kit's resistivity by hand} -body {
    namespace eval ::inductor_test {
        set rho   0.5
        set r     [expr {8*tan(3.14159265358979/8)*68.0e-6/(2*3.14159265358979)}]
        set b     8.0e-6
        set hand  [expr {2*$rho*log(32*$r/$b)/(2*3.14159265358979**2*$r)}]
        substrate_against $one_turn $hand 1e-3
    }
} -result {7015 ok ok ok}

# A second estimate of the two-turn spiral: the disc of its outline, an
# octagon of 2 (sqrt 2 - 1) 186.2^2 = 28722 um2, so a = 95.62 um, and
# rho/(4a) = 1307 ohm, 2615 ohm at each end. The ring stands 10.5 percent
# above it, since the centre of the outline carries no metal.
test inductor-substrate-ring {two-turn substrate resistance against the disc of its outline} -body {
    namespace eval ::inductor_test {
        set rho   0.5
        set area  [expr {2*(sqrt(2) - 1)*186.2e-6**2}]
        set hand  [expr {2*$rho/(4*sqrt($area/3.14159265358979))}]
        substrate_against $two_turn $hand 0.15
    }
} -result {2615 ok ok ok}

# ----------------------------------------------------------------------------
# Legal range
# ----------------------------------------------------------------------------

# Geometries as w,s,nr_r in um, with their least d from the kit, for the
# range cases below.
set ::inductor_test::kit_dmin {
    8,2.1,1         43.73
    8,2.1,2         75.305
    4,2.1,3         71.675
    8,2.1,10        123.965
    2,2.1,1         14.76
    30,2.1,2        256.64
    8,30,2          198.455
    30,30,10        669.385
    15.26,8.275,7   275.92
}

# Least d of the ngspice copy, one ngspice run for all geometries.
proc ::inductor_test::spice_dmin {geometries} {
    set body "V1 a 0 dc 1\n"
    set control ".control\nset numdgt=12\nop\n"
    set index 0
    foreach item $geometries {
        lassign [split $item ,] w s n
        incr index
        append body "R$index a 0 {spiral_dmin(${w}u, ${s}u, $n)*1e6}\n"
        append control "let dmin$index = @r$index\[resistance\]\nprint dmin$index\n"
    }
    set values [figures "$body$control.endc\n"]
    set result {}
    for {set i 1} {$i <= $index} {incr i} {
        lappend result [figure $values dmin$i]
    }
    return $result
}

# The kit's PCell declares the lower limits and draws any d below
# inductor_minD at that value, which both copies must reproduce.
test inductor-range-kit {lower limits and least d of both copies against the kit PCell} -body {
    namespace eval ::inductor_test {
        tool klayout
        set geometries [dict keys $kit_dmin]
        set dir [folder]
        try {
            lassign [run $dir klayout -zz -r [file join $root tests cases inductor_limits.py] \
                         -rd geometries=[join $geometries " "]] status output
        } finally {
            file delete -force $dir
        }
        if {$status != 0} {
            error "inductor_limits.py failed with status $status: $output"
        }
        set declared {}
        foreach key {Wmin Smin minNr_t} {
            if {![regexp -line "^$key = (\\S+)\$" $output - value]} {
                error "inductor_limits.py printed no $key: $output"
            }
            lappend declared $value
        }
        set problems {}
        foreach item $geometries spice [spice_dmin $geometries] {
            if {![regexp -line "^dmin [string map {. \\.} $item] = (\\S+)\$" $output - kit]} {
                error "inductor_limits.py printed no dmin for $item: $output"
            }
            lassign [split $item ,] w s n
            set tcl [expr {[spiral::dmin [expr {$w*1e-6}] [expr {$s*1e-6}] $n]*1e6}]
            foreach {copy value} [list table [dict get $kit_dmin $item] ngspice $spice spiral.tcl $tcl] {
                if {abs($value - $kit) > 1e-6} {
                    lappend problems "$copy gives d >= $value um at $item, the kit $kit um"
                }
            }
        }
        list $declared $problems
    }
} -result {{2u 2.1u 1} {}}

# Each case lists w, s, d, nr_r and the parameter that spiral.tcl must name.
# A case one drawing step past a limit must be refused by inductor2,
# spiral_substrate and spiral.tcl, and a case at the limit must run in all
# three. The PCell draws w and d on 10 nm and s on 5 nm.
set ::inductor_test::outside {
    narrow      1.99e-6   2.1e-6    150e-6     2    w
    wide        30.01e-6  2.1e-6    300e-6     2    w
    tight       8e-6      2.095e-6  150e-6     2    s
    loose       8e-6      30.005e-6 300e-6     2    s
    small-1     8e-6      2.1e-6    43.72e-6   1    d
    small-2     8e-6      2.1e-6    75.30e-6   2    d
    small-3     4e-6      2.1e-6    71.67e-6   3    d
    large       8e-6      2.1e-6    500.01e-6  2    d
    zero-turns  8e-6      2.1e-6    150e-6     0    nr_r
    many-turns  8e-6      2.1e-6    150e-6     11   nr_r
    half-turn   8e-6      2.1e-6    150e-6     1.5  nr_r
    unitless    8         2.1e-6    150e-6     2    w
}
set ::inductor_test::inside {
    narrowest   2e-6      2.1e-6    150e-6     2    -
    widest      30e-6     2.1e-6    300e-6     2    -
    tightest    8e-6      2.1e-6    150e-6     2    -
    loosest     8e-6      30e-6     300e-6     2    -
    smallest-1  8e-6      2.1e-6    43.73e-6   1    -
    smallest-2  8e-6      2.1e-6    75.305e-6  2    -
    smallest-3  4e-6      2.1e-6    71.675e-6  3    -
    largest     8e-6      2.1e-6    500e-6     2    -
    one-turn    8e-6      2.1e-6    150e-6     1    -
    ten-turns   8e-6      2.1e-6    150e-6     10   -
}

# Runs inductor2 or spiral_substrate with params and returns whether the run
# failed, whether it printed its figure, and whether the output carries the
# refusal. The model refuses by writing inf into an element value, and
# numparam refuses a parameter that is no number.
proc ::inductor_test::ranged {cell params} {
    if {$cell eq "inductor2"} {
        set body "I1 0 p dc 0 ac 1\nX1 p 0 0 inductor2 $params\n"
        append body ".control\nac lin 1 2.44g 2.44g\nlet zr = real(v(p))\nprint zr\n.endc\n"
        set printed {^zr = }
    } else {
        set body "V1 p 0 dc 1\nX1 p 0 spiral_substrate $params\n"
        append body ".control\nop\nprint i(v1)\n.endc\n"
        set printed {^i\(v1\) = }
    }
    lassign [spice $body] status output
    set written [regexp -line {^\s*r\.x1\.\S+ .*\s-?(inf|nan)(\s|$)} $output]
    set unknown [regexp {unknown parameter \(-?(inf|nan)\)} $output]
    set garbled [regexp {Undefined parameter \[} $output]
    set refused [expr {($written && $unknown) || $garbled}]
    return [list [expr {$status != 0}] [regexp -line $printed $output] $refused]
}

foreach {table expected tcl_code} {outside {1 0 1} 1 inside {0 1 0} 0} {
    foreach {name w s d n refused} [set ::inductor_test::$table] {
        set params [format "w=%.10g s=%.10g d=%.10g nr_r=%s" $w $s $d $n]
        foreach cell {inductor2 spiral_substrate} {
            test inductor-range-$cell-$name "$cell with $params" -body {
                ::inductor_test::ranged $cell $params
            } -result $expected
        }
        test inductor-range-tcl-$name "spiral.tcl with $params" -body {
            set code [catch {spiral::figures $w $s $d $n} message]
            list $code [expr {$code ? [string match "spiral: $refused=*" $message]
                                    : [dict exists $message inductance]}]
        } -result [list $tcl_code 1]
    }
}

# Missing, garbled and further parameters, for both ngspice forms.
foreach {name params cells} {
    no-w        {s=2.1u d=150u nr_r=2}              {inductor2 spiral_substrate}
    no-s        {w=8u d=150u nr_r=2}                {inductor2 spiral_substrate}
    no-d        {w=8u s=2.1u nr_r=2}                {inductor2 spiral_substrate}
    no-turns    {w=8u s=2.1u d=150u}                {inductor2 spiral_substrate}
    garbled     {w=abc s=2.1u d=150u nr_r=2}        {inductor2 spiral_substrate}
    shunt-two   {w=8u s=2.1u d=150u nr_r=2 shunt=2}   inductor2
    shunt-half  {w=8u s=2.1u d=150u nr_r=2 shunt=0.5} inductor2
} {
    foreach cell $cells {
        test inductor-range-$cell-$name "$cell stops on $params" -body {
            ::inductor_test::ranged $cell $params
        } -result {1 0 1}
    }
}

test inductor-range-inductor2-no-shunt {inductor2 runs with shunt=0} -body {
    ::inductor_test::ranged inductor2 {w=8u s=2.1u d=150u nr_r=2 shunt=0}
} -result {0 1 0}

foreach {name geometry} {
    garbled   {8e-6 abc 150e-6 2}
    empty     {{} 2.1e-6 150e-6 2}
} {
    test inductor-range-tcl-$name "spiral.tcl stops on $geometry" -body {
        spiral::figures {*}$geometry
    } -returnCodes error -match glob -result {spiral: *}
}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

dict for {geometry entry} $::inductor_test::cells {
    file delete -force [dict get $entry folder]
}
cleanupTests
