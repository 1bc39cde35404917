# ============================================================================
# lna.tcl    Magic layout of the 2.44 GHz cascode LNA
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/lna.tcl
#
# Run by layout/build.sh. Lengths below are in um.

crashbackups stop
drc off

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build lna]
set cells [file join $build cells]
file mkdir $cells
source [file join $root design lna sizes.tcl]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc snap {value} {
    expr {round($value / 0.005) * 0.005}
}

proc um {value} {
    format %.3fum [snap $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc rect_box {layer area} {
    rect $layer {*}$area
}

# One via over a box, with both metals drawn around it. Magic puts its cuts
# as close as 5 nm to the edge of the box, where the kit asks 0.05 um on two
# opposite sides, and 0.42 um of TopMetal1 around TopVia1.
proc via {level x1 y1 x2 y2} {
    switch -- $level {
        5       { set below 0.0;  set above 0.35 }
        6       { set below 0.0;  set above 0.0 }
        default { set below 0.06; set above 0.06 }
    }
    rect metal$level [expr {$x1 - $below}] [expr {$y1 - $below}] [expr {$x2 + $below}] [expr {$y2 + $below}]
    rect metal[expr {$level + 1}] [expr {$x1 - $above}] [expr {$y1 - $above}] \
                                  [expr {$x2 + $above}] [expr {$y2 + $above}]
    rect via$level $x1 $y1 $x2 $y2
}

# Vias from metal $low up to metal $high over one box.
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

proc grow {area by} {
    lassign $area x1 y1 x2 y2
    list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
}

proc width_of {area}  { expr {[lindex $area 2] - [lindex $area 0]} }
proc height_of {area} { expr {[lindex $area 3] - [lindex $area 1]} }
proc middle_x {area}  { expr {([lindex $area 0] + [lindex $area 2]) / 2.0} }
proc middle_y {area}  { expr {([lindex $area 1] + [lindex $area 3]) / 2.0} }

# A box of a cell, as placed at (x, y) upright or turned. Magic turns a cell
# clockwise, so a quarter turn takes (x, y) to (y, -x).
proc moved {area x y {orientation 0}} {
    lassign $area x1 y1 x2 y2
    switch -- $orientation {
        0   { list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] }
        90  { list [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}] }
        180 { list [expr {$x - $x2}] [expr {$y - $y2}] [expr {$x - $x1}] [expr {$y - $y1}] }
        default { error "lna.tcl: orientation $orientation is not drawn" }
    }
}

proc place {cell x y {orientation 0}} {
    box position 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc label_port {name layer area index} {
    box [um [lindex $area 0]] [um [lindex $area 1]] [um [lindex $area 2]] [um [lindex $area 3]]
    label $name FreeSans 1um 0 0 0 c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

proc microns {metres} {
    format %gu [expr {$metres * 1e6}]
}

set device(q1)     [list npn13G2 Nx $lna(q1_nx)]
set device(q2)     [list npn13G2 Nx $lna(q2_nx)]
set device(qr)     [list npn13G2 Nx $lna(qr_nx)]
set device(le)     [list inductor2 w [microns $lna(le_w)] s [microns $lna(le_s)] \
                                   d [microns $lna(le_d)] nr_r $lna(le_nr)]
set device(ld)     [list inductor2 w [microns $lna(ld_w)] s [microns $lna(ld_s)] \
                                   d [microns $lna(ld_d)] nr_r $lna(ld_nr)]
foreach name {cin cex cd cout cref ccas cdec} {
    set device($name) [list cmim w [microns $lna(${name}_w)] l [microns $lna(${name}_l)]]
}
foreach name {rb rcomp rout rcas rcasd rdec} {
    set device($name) [list rppd w [microns $lna(${name}_w)] l [microns $lna(${name}_l)]]
}
set device(mn)     [list nmos w [microns $lna(mn_w)] l [microns $lna(mn_l)] ng $lna(mn_ng)]
set device(mp1)    [list pmos w [microns $lna(mp_w)] l [microns $lna(mp_l)] ng $lna(mp_ng)]
set device(mp2)    [list pmos w [microns [expr {$lna(mp_w) * $lna(mp_ratio)}]] \
                              l [microns $lna(mp_l)] ng [expr {$lna(mp_ng) * $lna(mp_ratio)}]]

# A cell is named after its PCell and parameters, so that equal devices share
# one cell and a cell left from an earlier build is reused only if it is equal.
if {![info exists env(KLAYOUT_PATH)]} {
    set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
}
set files {}
foreach role [lsort [array names device]] {
    set pcell [lindex $device($role) 0]
    set params {}
    set values {}
    foreach {key value} [lrange $device($role) 1 end] {
        lappend params $key=$value
        lappend values [string map {. p u ""} $value]
    }
    set name lna_[string tolower $pcell]_[join $values _]
    set cell($role) $name
    set path [file join $cells $name.gds]
    if {![file exists $path]} {
        exec -ignorestderr klayout -zz -r [file join $root layout pcell.py] \
            -rd cell=$pcell -rd name=$name -rd params=[join $params] -rd out=$path
    }
    if {$path ni $files} {
        lappend files $path
    }
}
exec -ignorestderr klayout -zz -r [file join $root layout extents.py] \
    -rd out=[file join $cells extents.tcl] -rd cells=[join $files]
source [file join $cells extents.tcl]

# The kit's layers are kept as drawn: Magic writes these cells back unchanged.
gds readonly true
foreach path $files {
    gds read $path
}
load lna -silent


# ----------------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------------

set space(device)   0.5     ;# between device outlines in a row
set space(rows)     0.5     ;# between the rows of Q1 and Q2
set space(spirals)  70.0    ;# between the spiral markers
set space(tank)     8.0     ;# tank plate to the emitter tower
set space(fill)     20.0    ;# metal fill blocking above the lead line
set space(metal2)   0.3     ;# between wide Metal2 lines, over M2.e
set ring(width)     1.0
set ring(margin)    2.5     ;# device outline to the ring's inner edge
set reach           2.55    ;# base and collector rails, from the emitter line
set landing         4.0     ;# spiral lead landings on TopMetal1 and TopMetal2
set clearance       1.5     ;# lead line to the top of the core
set band            6.0     ;# tank line on TopMetal2
set rail            2.0     ;# GND and VCC rails along the bottom edge
set gap             2.5     ;# between unrelated wiring
set edge            0.6     ;# wiring to the cell's edge
set plate           0.6     ;# Metal5 plate of a cap_cmim beyond its MIM
set pin             8.0     ;# width of a pin stub at the bottom edge

# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------

foreach role {q1 q2 qr} {
    set outline($role)   $extent($cell($role))
    set pitch($role)     [expr {[width_of $outline($role)] + $space(device)}]
    set span($role)      [expr {$lna(${role}_count) * $pitch($role) - $space(device)}]
    set strips           $shapes($cell($role),metal1)
    set base($role)      [lindex $strips 0]
    set collector($role) [lindex $strips end]
    set emitter($role)   [lindex $shapes($cell($role),metal2) 0]
}

# Spiral leads, left one first, and the spiral's keep-out marker.
foreach role {le ld} {
    set name $cell($role)
    if {[info exists shapes($name,topmetal1_pin)]} {
        set leads($role) [lsort -real -index 0 $shapes($name,topmetal1_pin)]
    } else {
        set leads($role) [lsort -real -index 0 $shapes($name,topmetal2_pin)]
    }
    set marker($role) [lindex $shapes($name,inductor) 0]
}

proc mim_of {role} {
    global cell shapes
    lindex $shapes($cell($role),mim) 0
}

proc cap_width {role}  { width_of [mim_of $role] }
proc cap_height {role} { height_of [mim_of $role] }

# A cap_cmim with its MIM's lower left corner at (x, y): {mim metal5 topmetal1}.
proc cap {role x y} {
    global cell shapes
    set name $cell($role)
    set mim [mim_of $role]
    set x [snap [expr {$x - [lindex $mim 0]}]]
    set y [snap [expr {$y - [lindex $mim 1]}]]
    place $name $x $y
    list [moved $mim $x $y] [moved [lindex $shapes($name,metal5) 0] $x $y] \
         [moved [lindex $shapes($name,topmetal1) 0] $x $y]
}

# A strip onto a capacitor's plate. Over the plate it is widened to the
# plate's full height, so that the two never meet at a neck.
proc onto_plate {layer strip plate} {
    lassign $strip x1 y1 x2 y2
    lassign $plate px1 py1 px2 py2
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {max(min($x1, $x2), $px1)}] [expr {min($y1, $y2, $py1)}] \
                [expr {min(max($x1, $x2), $px2)}] [expr {max($y1, $y2, $py2)}]
}

# An rppd with its outline's lower left corner at (x, y), upright or turned a
# quarter: {low_pad high_pad}, the bottom and top pads or the left and right
# ones, each the Metal2 box of a via just beyond the contact strip.
proc resistor {role x y {orientation 0}} {
    global cell shapes extent
    set name $cell($role)
    lassign $extent($name) ex1 ey1 ex2 ey2
    if {$orientation == 90} {
        set x [snap [expr {$x - $ey1}]]
        set y [snap [expr {$y + $ex2}]]
    } else {
        set x [snap [expr {$x - $ex1}]]
        set y [snap [expr {$y - $ey1}]]
    }
    place $name $x $y $orientation
    set pads {}
    foreach head [lsort -real -index 1 $shapes($name,metal1)] side {low high} {
        lassign [moved $head $x $y $orientation] x1 y1 x2 y2
        switch -- $orientation/$side {
            0/low   { set strap [list $x1 [expr {$y1 - 0.7}] $x2 $y2]
                      set pad   [list $x1 [expr {$y1 - 0.7}] $x2 [expr {$y1 - 0.1}]] }
            0/high  { set strap [list $x1 $y1 $x2 [expr {$y2 + 0.7}]]
                      set pad   [list $x1 [expr {$y2 + 0.1}] $x2 [expr {$y2 + 0.7}]] }
            90/low  { set strap [list [expr {$x1 - 0.7}] $y1 $x2 $y2]
                      set pad   [list [expr {$x1 - 0.7}] $y1 [expr {$x1 - 0.1}] $y2] }
            90/high { set strap [list $x1 $y1 [expr {$x2 + 0.7}] $y2]
                      set pad   [list [expr {$x2 + 0.1}] $y1 [expr {$x2 + 0.7}] $y2] }
        }
        rect_box metal1 $strap
        via 1 {*}[grow $pad -0.06]
        lappend pads $pad
    }
    return $pads
}

proc outline_width {role}  { global cell extent; width_of $extent($cell($role)) }
proc outline_height {role} { global cell extent; height_of $extent($cell($role)) }

# Size of an rppd as placed, across and up.
proc resistor_size {role {orientation 0}} {
    if {$orientation == 90} {
        return [list [outline_height $role] [outline_width $role]]
    }
    list [outline_width $role] [outline_height $role]
}

# A MOS PCell with its Activ's lower left corner at (x, y), strapped: a poly
# bar with contacts below the gates, the even diffusion columns joined on
# Metal1 above, the odd ones on Metal2 across the middle.
# Returns {gate even odd active}: Metal1, Metal1, Metal2 and Activ boxes.
proc mos {role x y} {
    global cell shapes
    set name    $cell($role)
    set active  [lindex $shapes($name,activ) 0]
    set x       [snap [expr {$x - [lindex $active 0]}]]
    set y       [snap [expr {$y - [lindex $active 1]}]]
    place $name $x $y
    set columns {}
    foreach column [lsort -real -index 0 $shapes($name,metal1)] {
        lappend columns [moved $column $x $y]
    }
    set gates {}
    foreach gate [lsort -real -index 0 $shapes($name,poly)] {
        lappend gates [moved $gate $x $y]
    }
    set active  [moved $active $x $y]
    set low     [lindex [lindex $gates 0] 1]
    set left    [lindex [lindex $gates 0] 0]
    set right   [lindex [lindex $gates end] 2]
    foreach gate $gates {
        rect poly [lindex $gate 0] [expr {$low - 0.6}] [lindex $gate 2] $low
    }
    set gate [list $left [expr {$low - 1.3}] $right [expr {$low - 0.6}]]
    rect_box poly $gate
    rect_box metal1 $gate
    rect pc [expr {$left + 0.15}] [expr {$low - 1.15}] [expr {$right - 0.15}] [expr {$low - 0.75}]
    set top     [lindex $active 3]
    set middle  [middle_y $active]
    set even {}
    set odd {}
    set index 0
    foreach column $columns {
        lassign $column x1 y1 x2 y2
        if {$index % 2 == 0} {
            rect metal1 $x1 $y2 $x2 [expr {$top + 0.9}]
            lappend even $x1 $x2
        } else {
            set pad [list [expr {$x1 - 0.1}] [expr {$middle - 0.3}] [expr {$x2 + 0.1}] [expr {$middle + 0.3}]]
            via 1 {*}$pad
            lappend odd [lindex $pad 0] [lindex $pad 2]
        }
        incr index
    }
    set even [list [lindex $even 0] [expr {$top + 0.4}] [lindex $even end] [expr {$top + 0.9}]]
    rect_box metal1 $even
    set odd [list [lindex $odd 0] [expr {$middle - 0.3}] [lindex $odd end] [expr {$middle + 0.3}]]
    rect_box metal2 $odd
    list $gate $even $odd $active
}

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

# A Metal2 drop from a box down to the GND rail, with its via onto the rail.
proc to_ground {x1 x2 top} {
    global ground_rail
    rect metal2 $x1 [lindex $ground_rail 1] $x2 $top
    via 2 [expr {$x1 + 0.06}] [expr {[lindex $ground_rail 1] + 0.06}] \
          [expr {$x2 - 0.06}] [expr {[lindex $ground_rail 3] - 0.06}]
}

# A Metal2 drop from a box down to the VCC rail, climbing onto it there.
proc to_supply {x1 x2 top} {
    global supply_rail
    rect metal2 $x1 [lindex $supply_rail 1] $x2 $top
    stack $x1 [lindex $supply_rail 1] $x2 [lindex $supply_rail 3] 2 4
}

# A Metal2 riser from a box up or down to the refc line, with its via.
proc to_refc {x1 x2 y} {
    global refc_line
    rect metal2 $x1 [expr {min($y, [lindex $refc_line 1])}] $x2 [expr {max($y, [lindex $refc_line 3])}]
    via 2 [expr {$x1 + 0.06}] [expr {[lindex $refc_line 1] + 0.06}] \
          [expr {$x2 - 0.06}] [expr {[lindex $refc_line 3] - 0.06}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# The spirals stand side by side on the lead line y = 0 with their leads
# down, Ld on the left and Le on the right, and the rest of the block lies
# in a strip below that line. Le's emitter lead comes straight down onto Q1
# and its other lead straight down to the GNDE pin. The markers stand far
# enough apart that the centres of the spirals keep the distance they had
# when the spirals were stacked, about 400 um, since no extraction carries
# their coupling.
set ld_x [snap [expr {-[lindex $marker(ld) 0]}]]
set le_x [snap [expr {$ld_x + [lindex $marker(ld) 2] + $space(spirals) - [lindex $marker(le) 0]}]]
lassign [list [moved [lindex $leads(ld) 0] $ld_x 0] [moved [lindex $leads(ld) 1] $ld_x 0]] vcc_lead tank_lead
lassign [list [moved [lindex $leads(le) 0] $le_x 0] [moved [lindex $leads(le) 1] $le_x 0]] emit_lead gnde_lead
set width [expr {$le_x + [lindex $marker(le) 2]}]
set height [expr {[lindex $marker(ld) 3] - [lindex $marker(ld) 1]}]

# Core frame: Q1 in the lower row with its right end at x = 0 and its
# emitter line at y = 0, Q2 above the left end of Q1. The emitter tower of Le
# comes down over the right end of Q1, where the upper row is empty.
set rise    [expr {[lindex $outline(q1) 3] + $space(rows) - [lindex $outline(q2) 1]}]
set row(q1) [list [expr {-$span(q1)}] [lindex $outline(q1) 1] 0 [lindex $outline(q1) 3]]
set row(q2) [list [expr {-$span(q1)}] [expr {$rise + [lindex $outline(q2) 1]}] \
                  [expr {$span(q2) - $span(q1)}] [expr {$rise + [lindex $outline(q2) 3]}]]
set core    [grow [list [expr {-$span(q1)}] [lindex $row(q1) 1] 0 [lindex $row(q2) 3]] \
                  [expr {$ring(margin) + $ring(width)}]]

# The right end of Q1 lines up with the emitter lead, and the core hangs
# from the lead line.
set core_x [snap [lindex $emit_lead 2]]
set q1_y   [snap [expr {-$clearance - [lindex $core 3]}]]
set q2_y   [expr {$q1_y + $rise}]
foreach key {q1 q2} {
    set row($key) [moved $row($key) $core_x $q1_y]
}
set core [moved $core $core_x $q1_y]
set hole(core) [list [grow $row(q1) $ring(margin)] [grow $row(q2) $ring(margin)]]

# Rows of the strip, from the lead line down: the tank line on TopMetal2,
# the parts, and the VCC and GND rails under them at the bottom edge.
set tank_line    [list [lindex $tank_lead 0] [expr {-$clearance - $band}] \
                       [lindex $row(q2) 2] [expr {-$clearance}]]
set parts_top    [expr {[lindex $tank_line 1] - $gap}]
set parts_height 0.0
foreach role {cref ccas} {
    set parts_height [expr {max($parts_height, [cap_height $role] + 2 * $plate)}]
}
set depth [snap [expr {max(-$parts_top + $parts_height + $edge, \
                           -[lindex $core 1] + $edge, \
                           [cap_height cin] + 2 * $plate + $clearance + 2 * $edge)}]]
set ground_rail [list 0 [expr {-$depth + $edge}] 0 [expr {-$depth + $edge + $rail}]]
set supply_rail [list 0 [expr {[lindex $ground_rail 3] + 1.0}] 0 [expr {[lindex $ground_rail 3] + 1.0 + $rail}]]
set refc_line   [list 0 [expr {$parts_top - 4.0}] 0 [expr {$parts_top - 2.8}]]

# ----------------------------------------------------------------------------
# Spirals
# ----------------------------------------------------------------------------

place $cell(ld) $ld_x 0
place $cell(le) $le_x 0

# Both top metals at every lead, whichever one the PCell brings out.
foreach lead [list $vcc_lead $tank_lead $emit_lead $gnde_lead] {
    stack [lindex $lead 0] -$landing [lindex $lead 2] 0 6 7
}

# GNDE from its lead straight down to its pin and nowhere else.
set gnde_bar [list [lindex $gnde_lead 0] -$depth [lindex $gnde_lead 2] 0]
rect_box metal7 $gnde_bar

# VCC from its lead straight down to its pin, and onto the VCC rail.
set vcc_bar [list [lindex $vcc_lead 0] -$depth [lindex $vcc_lead 2] 0]
rect_box metal7 $vcc_bar
stack [lindex $vcc_bar 0] [lindex $supply_rail 1] [lindex $vcc_bar 2] [lindex $supply_rail 3] 4 7

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

# One layer of the rings: painted over each hole grown by outer, then
# cleared over each hole grown by inner. Magic's psc is the contact window
# itself, so it is drawn inside the Activ by more than the kit's 0.07 um, and
# before psd, since psc painted over psd takes its place.
proc ring_layer {holes layer inner outer} {
    foreach area $holes {
        rect_box $layer [grow $area $outer]
    }
    foreach area $holes {
        set area [grow $area $inner]
        box [um [lindex $area 0]] [um [lindex $area 1]] [um [lindex $area 2]] [um [lindex $area 3]]
        erase $layer
    }
}

proc guard_ring {holes} {
    global ring
    ring_layer $holes psc    0.12 [expr {$ring(width) - 0.12}]
    ring_layer $holes psd    0    $ring(width)
    ring_layer $holes metal1 0    $ring(width)
}

# ----------------------------------------------------------------------------
# Core: Q1 and Q2
# ----------------------------------------------------------------------------

proc row_of {role area y} {
    global lna cell outline pitch
    set x [snap [expr {[lindex $area 0] - [lindex $outline($role) 0]}]]
    for {set index 0} {$index < $lna(${role}_count)} {incr index} {
        place $cell($role) $x $y
        set x [expr {$x + $pitch($role)}]
    }
}

# A rail along a row over one strip of its devices, widened away from the
# emitter line up to the reach of the rails.
proc rail {area y strip side} {
    global reach
    lassign $area x1 _ x2 _
    if {$side eq "below"} {
        rect metal1 $x1 [expr {$y - $reach}] $x2 [expr {$y + [lindex $strip 3]}]
        return [list $x1 [expr {$y - $reach}] $x2 [expr {$y + [lindex $strip 3]}]]
    }
    rect metal1 $x1 [expr {$y + [lindex $strip 1]}] $x2 [expr {$y + $reach}]
    list $x1 [expr {$y + [lindex $strip 1]}] $x2 [expr {$y + $reach}]
}

proc emitter_rail {role area y} {
    global emitter
    list [lindex $area 0] [expr {$y + [lindex $emitter($role) 1]}] \
         [lindex $area 2] [expr {$y + [lindex $emitter($role) 3]}]
}

# Rails leave a row on Metal1 and climb to Metal2 inside the ring, which
# they cross on Metal2. Each exit is the box of its via.
proc exit_of {rail end} {
    lassign $rail x1 y1 x2 y2
    if {$end eq "left"} {
        rect metal1 [expr {$x1 - 2.2}] $y1 $x1 $y2
        set via [list [expr {$x1 - 2.2}] $y1 [expr {$x1 - 0.9}] $y2]
    } else {
        rect metal1 $x2 $y1 [expr {$x2 + 2.2}] $y2
        set via [list [expr {$x2 + 0.9}] $y1 [expr {$x2 + 2.2}] $y2]
    }
    via 1 {*}[grow $via -0.06]
    return $via
}

# The ring goes first, since drawing it clears Metal1 inside.
guard_ring $hole(core)
row_of q1 $row(q1) $q1_y
row_of q2 $row(q2) $q2_y
set base_rail      [rail $row(q1) $q1_y $base(q1)      below]
set mid_rail       [rail $row(q1) $q1_y $collector(q1) above]
set cbase_rail     [rail $row(q2) $q2_y $base(q2)      below]
set tank_rail      [rail $row(q2) $q2_y $collector(q2) above]

# The base rail of Q1 is doubled on Metal2, which carries it out of the ring.
# The double stops short of the emitter strip on Metal2, because the base
# strip of the PCell ends nearer to it than M2.e allows between wide lines.
set q1_emitter [emitter_rail q1 $row(q1) $q1_y]
set base_double [lreplace $base_rail 3 3 \
                     [expr {min([lindex $base_rail 3], [lindex $q1_emitter 1] - $space(metal2))}]]
via 1 {*}[grow $base_double -0.06]
rect_box metal2 $q1_emitter
via 2 {*}[grow $q1_emitter -0.06]

# Collectors of Q1 and emitters of Q2 share one Metal2 plate.
set mid_plate [list [lindex $row(q2) 0] [lindex $mid_rail 1] \
                    [lindex $row(q2) 2] [expr {$q2_y + [lindex $emitter(q2) 3]}]]
rect_box metal2 $mid_plate
via 1 {*}[grow [list [lindex $row(q2) 0] [lindex $mid_rail 1] [lindex $row(q2) 2] [lindex $mid_rail 3]] -0.06]

set exit(base_left)  [exit_of $base_rail left]
set exit(base_right) [exit_of $base_rail right]
set exit(cbase)      [exit_of $cbase_rail left]

# The ring joins GND under the left end of Q1.
set core_ground [list [expr {[lindex $core 0] + 1.5}] [lindex $core 1] \
                      [expr {[lindex $core 0] + 3.0}] [expr {[lindex $core 1] + $ring(width)}]]
via 1 {*}[grow $core_ground -0.06]

# ----------------------------------------------------------------------------
# Emitter tower and tank plate
# ----------------------------------------------------------------------------

# Emitters of Q1: a plate of Metal3 to Metal5 over the row, every metal up
# to TopMetal2 over the right end of the row, and the top metals up to the
# emitter lead. TopMetal1 stays off the left end, under the tank plate.
set emit_plate [list [lindex $row(q1) 0] [expr {[lindex $q1_emitter 1] - 1.5}] \
                     [lindex $row(q1) 2] [lindex $q1_emitter 3]]
rect_box metal3 $emit_plate
set tower [list [expr {[lindex $row(q2) 2] + $space(tank)}] [lindex $emit_plate 1] \
                [lindex $row(q1) 2] [lindex $emit_plate 3]]
stack {*}$tower 3 7
stack [lindex $emit_plate 0] [lindex $emit_plate 1] [lindex $tower 0] [lindex $emit_plate 3] 3 5
foreach layer {metal6 metal7} {
    rect $layer [lindex $emit_lead 0] [lindex $tower 1] [lindex $emit_lead 2] -$landing
}

# Collectors of Q2 up to a TopMetal1 plate under the tank line.
set tank_plate [list [lindex $row(q2) 0] [expr {[lindex $tank_rail 1] + 0.13}] \
                     [lindex $row(q2) 2] [lindex $tank_line 3]]
stack [expr {[lindex $row(q2) 0] + 0.5}] [expr {[lindex $tank_rail 1] + 0.48}] \
      [expr {[lindex $row(q2) 2] - 0.5}] [lindex $tank_rail 3] 1 6
rect_box metal6 $tank_plate

# ----------------------------------------------------------------------------
# Tank line, Cd, Cout and Rout
# ----------------------------------------------------------------------------

# The tank line runs on TopMetal2 from the plate over Q2 to the tank lead of
# Ld. Cout and Cd hang from it beside the lead, so that the current between
# Ld and the capacitors does not flow along the line.
rect_box metal7 $tank_line
stack [lindex $tank_plate 0] [lindex $tank_line 1] [lindex $tank_plate 2] [lindex $tank_line 3] 6 7

set cout_x [expr {[lindex $tank_lead 2] + $gap + $plate}]
set cap_top [expr {[lindex $tank_line 1] - 2.0}]
lassign [cap cout $cout_x [expr {$cap_top - [cap_height cout]}]] cout_mim cout_m5 cout_tm1
set cd_x [expr {[lindex $cout_m5 2] + $gap + $plate}]
lassign [cap cd $cd_x [expr {$cap_top - [cap_height cd]}]] cd_mim cd_m5 cd_tm1

# The top plates join a TopMetal1 strip under the tank line.
set branch [list [lindex $tank_lead 0] [lindex $tank_line 1] [expr {[lindex $cd_tm1 2]}] [lindex $tank_line 3]]
stack {*}$branch 6 7
foreach plate_box [list $cout_tm1 $cd_tm1] {
    onto_plate metal6 [list [lindex $plate_box 0] [lindex $branch 1] \
                            [lindex $plate_box 2] [expr {[lindex $plate_box 3] - 1.0}]] $plate_box
}

# RFOUT from the bottom plate of Cout straight down to its pin.
set rfout [list [expr {[middle_x $cout_m5] - $pin / 2.0}] -$depth \
                [expr {[middle_x $cout_m5] + $pin / 2.0}] [expr {[lindex $cout_m5 1] + 0.5}]]
rect_box metal5 $rfout

# Cd returns to the GND rail on Metal3.
set x [expr {[middle_x $cd_m5]}]
set drop [list [expr {$x - 0.8}] [lindex $ground_rail 1] [expr {$x + 0.8}] [expr {[lindex $cd_m5 1] + 1.6}]]
stack [lindex $drop 0] [expr {[lindex $cd_m5 1] + 0.2}] [lindex $drop 2] [lindex $drop 3] 3 5
rect_box metal3 $drop

# Rout beside Cd, from the bottom plate of Cout down to the GND rail.
set x [expr {[lindex $drop 2] + $gap}]
lassign [resistor rout $x [expr {[lindex $cd_m5 1] - 9.0}]] low high
stack {*}$high 2 5
rect metal5 [expr {[lindex $cout_m5 2] - 0.1}] [lindex $high 1] [lindex $high 2] [lindex $high 3]
to_ground [lindex $low 0] [lindex $low 2] [lindex $low 3]

# ----------------------------------------------------------------------------
# Supply decoupling: Cdec and Rdec
# ----------------------------------------------------------------------------

# Cdec stands in the corner under the chamfer of Ld, beside the VCC bar.
set chamfer [expr {$ld_x - ([width_of $marker(ld)] / 2.0) / (1.0 + sqrt(2.0))}]
set cdec_y  [expr {-$depth + $edge + $plate}]
set cdec_top [expr {$cdec_y + [cap_height cdec] + $plate}]
set cdec_x  [expr {min([lindex $vcc_bar 0] - 2 * $gap - [cap_width cdec] - $plate - 10.0, \
                       $chamfer - max($cdec_top, 0) - 6.0 - [cap_width cdec] - $plate)}]
lassign [cap cdec $cdec_x $cdec_y] cdec_mim cdec_m5 cdec_tm1
set strap [list [expr {[lindex $cdec_tm1 2] - 2.0}] [expr {[middle_y $cdec_tm1] - 8.0}] \
                [lindex $vcc_bar 2] [expr {[middle_y $cdec_tm1] + 2.0}]]
onto_plate metal6 $strap $cdec_tm1
stack [lindex $vcc_bar 0] [lindex $strap 1] [lindex $vcc_bar 2] [lindex $strap 3] 6 7

set x [expr {[lindex $cdec_m5 2] + $gap}]
lassign [resistor rdec $x [expr {[lindex $ground_rail 3] + 1.0}]] low high
stack {*}$high 2 5
set ddamp_strip [list [expr {[lindex $cdec_m5 2] - 0.1}] [lindex $high 1] [lindex $high 2] [lindex $high 3]]
rect_box metal5 $ddamp_strip
to_ground [lindex $low 0] [lindex $low 2] [lindex $low 3]
set ground_west [lindex $low 0]

# ----------------------------------------------------------------------------
# Input: Cex, Cin and RFIN beyond the GNDE bar
# ----------------------------------------------------------------------------

lassign $exit(base_right) - base_low - base_high
set base_middle [expr {($base_low + $base_high) / 2.0}]
set cex_x [expr {[lindex $gnde_bar 2] + $gap + $plate}]
lassign [cap cex $cex_x [expr {[middle_y $emit_plate] - [cap_height cex] / 2.0}]] cex_mim cex_m5 cex_tm1

# Emitter: the tower's Metal5 on to the bottom plate of Cex, under GNDE.
onto_plate metal5 [list [expr {[lindex $tower 2] - 0.1}] [lindex $emit_plate 1] \
                        [expr {[lindex $cex_m5 0] + 0.1}] [lindex $emit_plate 3]] $cex_m5

# Base: from the right end of Q1 on Metal2 to a pillar beside Cex, then the
# top plate of Cex on TopMetal1 and the bottom plate of Cin on Metal5. Cin
# keeps its TopMetal1 1.64 um clear of the pillar's.
set pillar [list [expr {[lindex $cex_m5 2] + 0.4}] $base_low [expr {[lindex $cex_m5 2] + 1.4}] $base_high]
set base_right [list [lindex $exit(base_right) 0] $base_low [lindex $pillar 2] $base_high]
rect_box metal2 $base_right
stack {*}$pillar 2 6
onto_plate metal6 [list [expr {[lindex $cex_tm1 2] - 1.7}] [expr {$base_low - 0.35}] \
                        [lindex $pillar 0] [expr {$base_high + 0.35}]] $cex_tm1
set cin_x [expr {[lindex $pillar 2] + 2.0}]
lassign [cap cin $cin_x [expr {-$depth + $edge + $plate}]] cin_mim cin_m5 cin_tm1
onto_plate metal5 [list [lindex $pillar 0] $base_low [expr {[lindex $cin_m5 0] + 0.1}] $base_high] $cin_m5

# RFIN from the top plate of Cin straight down to its pin.
set rfin [list [expr {[middle_x $cin_tm1] - $pin / 2.0}] -$depth \
               [expr {[middle_x $cin_tm1] + $pin / 2.0}] [expr {[lindex $cin_tm1 1] + 1.0}]]
rect_box metal6 $rfin

# ----------------------------------------------------------------------------
# Cascode base: Rcas, Ccas and Rcasd, and RB, left of the core
# ----------------------------------------------------------------------------

# RB lies across at the height of the base rail of Q1, which it meets on
# Metal2 through the ring.
lassign [resistor_size rb 90] across up
set x [expr {[lindex $core 0] - $gap - 1.0 - $across}]
lassign [resistor rb $x [expr {$base_middle - $up / 2.0}] 90] rb_refc rb_base
set base_left [list [lindex $rb_base 0] $base_low [lindex $exit(base_left) 2] $base_high]
rect_box metal2 $base_left
set rb_x $x

# Rcas stands with its top pad on the cbase line from Q2.
lassign $exit(cbase) - cbase_low - cbase_high
set top_pad [expr {[lindex [lsort -real -index 3 $shapes($cell(rcas),metal1)] end 3] \
                   - [lindex $extent($cell(rcas)) 1] + 0.4}]
set rcas_x [expr {$rb_x - 0.7 - $gap - [outline_width rcas]}]
lassign [resistor rcas $rcas_x [expr {($cbase_low + $cbase_high) / 2.0 - $top_pad}]] low high
to_supply [lindex $low 0] [lindex $low 2] [lindex $low 3]
set supply_east [lindex $low 2]

# cbase climbs to TopMetal1 on a pillar beside Ccas.
set pillar [list [expr {$rcas_x - $gap - 1.0}] $cbase_low [expr {$rcas_x - $gap}] $cbase_high]
set cbase_line [list [lindex $pillar 0] $cbase_low [lindex $exit(cbase) 2] $cbase_high]
rect_box metal2 $cbase_line
stack {*}$pillar 2 6
set ccas_x [expr {[lindex $pillar 0] - 0.4 - $plate - [cap_width ccas]}]
lassign [cap ccas $ccas_x [expr {$parts_top - $plate - [cap_height ccas]}]] ccas_mim ccas_m5 ccas_tm1
onto_plate metal6 [list [expr {[lindex $ccas_tm1 2] - 1.7}] [expr {$cbase_low - 0.35}] \
                        [lindex $pillar 0] [expr {$cbase_high + 0.35}]] $ccas_tm1

set x [expr {[lindex $ccas_m5 0] - $gap - [outline_width rcasd]}]
lassign [resistor rcasd $x [expr {[lindex $refc_line 1] - 8.0}]] low high
stack {*}$high 2 5
set cdamp_strip [list [lindex $high 0] [lindex $high 1] [expr {[lindex $ccas_m5 0] + 0.1}] [lindex $high 3]]
rect_box metal5 $cdamp_strip
to_ground [lindex $low 0] [lindex $low 2] [lindex $low 3]
set rcasd_x $x

# ----------------------------------------------------------------------------
# Bias: Cref, the reference, Rcomp and the current mirrors
# ----------------------------------------------------------------------------

# Cref, its top plate fed from the refc line on a pillar beside it.
set pillar [list [expr {$rcasd_x - $gap - 1.2}] [lindex $refc_line 1] [expr {$rcasd_x - $gap}] [lindex $refc_line 3]]
stack {*}$pillar 3 6
set cref_x [expr {[lindex $pillar 0] - 0.4 - $plate - [cap_width cref]}]
lassign [cap cref $cref_x [expr {$parts_top - $plate - [cap_height cref]}]] cref_mim cref_m5 cref_tm1
onto_plate metal6 [list [expr {[lindex $cref_tm1 2] - 1.7}] [expr {[lindex $refc_line 1] - 0.35}] \
                        [lindex $pillar 0] [expr {[lindex $refc_line 3] + 0.35}]] $cref_tm1
stack [expr {[lindex $cref_m5 0] + 0.5}] [lindex $ground_rail 1] \
      [expr {[lindex $cref_m5 2] - 0.5}] [lindex $ground_rail 3] 3 5

# The reference in a ring of its own. Its collector rises to the refc line,
# its base meets Rcomp on the left and its emitters join the ring and GND.
set ring_east [expr {[lindex $cref_m5 0] - $gap}]
set qr_top    [expr {[lindex $refc_line 1] - 1.0}]
set qr_y      [snap [expr {$qr_top - $ring(margin) - $ring(width) - [lindex $outline(qr) 3]}]]
set qr_right  [snap [expr {$ring_east - $ring(margin) - $ring(width)}]]
set row(qr)   [list [expr {$qr_right - $span(qr)}] [expr {$qr_y + [lindex $outline(qr) 1]}] \
                    $qr_right [expr {$qr_y + [lindex $outline(qr) 3]}]]
set hole(qr)  [grow $row(qr) $ring(margin)]
guard_ring [list $hole(qr)]
row_of qr $row(qr) $qr_y
set refb_rail [rail $row(qr) $qr_y $base(qr)      below]
set refc_rail [rail $row(qr) $qr_y $collector(qr) above]
set exit(refc) [exit_of $refc_rail right]
set exit(refb) [exit_of $refb_rail left]
to_refc [lindex $exit(refc) 0] [lindex $exit(refc) 2] [lindex $exit(refc) 1]

set qr_emitter [emitter_rail qr $row(qr) $qr_y]
set x [lindex $hole(qr) 2]
rect metal2 [lindex $qr_emitter 0] [lindex $qr_emitter 1] [expr {$x + 0.9}] [lindex $qr_emitter 3]
via 1 [expr {$x + 0.1}] [expr {[lindex $qr_emitter 1] + 0.06}] [expr {$x + 0.9}] [expr {[lindex $qr_emitter 3] - 0.06}]
to_ground [expr {$x + 0.1}] [expr {$x + 0.9}] [lindex $qr_emitter 3]
set reference_ground [expr {$x + 0.5}]

# Rcomp lies across at the height of the base rail of the reference.
lassign $exit(refb) - refb_low - refb_high
lassign [resistor_size rcomp 90] across up
set rcomp_x [expr {[lindex $hole(qr) 0] - $ring(width) - $gap - 1.0 - $across}]
lassign [resistor rcomp $rcomp_x [expr {($refb_low + $refb_high) / 2.0 - $up / 2.0}] 90] low high
set refb_strip [list [lindex $high 0] $refb_low [lindex $exit(refb) 2] $refb_high]
rect_box metal2 $refb_strip
to_refc [lindex $low 0] [lindex $low 2] [lindex $low 1]
set rcomp_west [lindex $low 0]

# PMOS mirror: MP1 diode and MP2 side by side in one NWell with its tie,
# and the NMOS mirror of IREF below them with a substrate tie.
set mp_height [height_of [lindex $shapes($cell(mp1),activ) 0]]
set mn_height [height_of [lindex $shapes($cell(mn),activ) 0]]
set mos_width [expr {[width_of [lindex $shapes($cell(mp1),activ) 0]] + $gap \
                   + [width_of [lindex $shapes($cell(mp2),activ) 0]]}]
set mos_width [expr {max($mos_width, 2 * [width_of [lindex $shapes($cell(mn),activ) 0]] + $gap + 3.0)}]
set left_x    [expr {$rcomp_west - $gap - 1.0 - $mos_width}]
set mos_east  [expr {$left_x + $mos_width}]

set mp_y [expr {$parts_top - 0.5 - 2.2 - $mp_height}]
lassign [mos mp1 $left_x $mp_y] mp1_gate mp1_even mp1_odd mp1_active
lassign [mos mp2 [expr {[lindex $mp1_active 2] + $gap}] $mp_y] mp2_gate mp2_even mp2_odd
rect metal1 [lindex $mp1_gate 0] [lindex $mp1_gate 1] [lindex $mp2_gate 2] [lindex $mp1_gate 3]
set pgate $mp1_gate
rect metal2 [lindex $mp1_odd 0] [lindex $mp1_gate 1] [lindex $mp1_odd 2] [lindex $mp1_odd 3]
via 1 [lindex $mp1_odd 0] [lindex $mp1_gate 1] [lindex $mp1_odd 2] [lindex $mp1_gate 3]
to_refc [expr {[lindex $mp2_odd 2] - 1.0}] [lindex $mp2_odd 2] [lindex $mp2_odd 1]
set tie_low  [expr {$mp_y + $mp_height + 1.4}]
set tie_high [expr {$mp_y + $mp_height + 2.2}]
rect nsd $left_x $tie_low $mos_east $tie_high
rect nsc [expr {$left_x + 0.12}] [expr {$tie_low + 0.12}] [expr {$mos_east - 0.12}] [expr {$tie_high - 0.12}]
rect metal1 $left_x [lindex $mp1_even 1] $mos_east $tie_high
rect nwell [expr {$left_x - 0.6}] [expr {$mp_y - 0.31}] [expr {$mos_east + 0.6}] [expr {$tie_high + 0.4}]

# VCC reaches the tie from the left.
rect metal1 [expr {$left_x - 3.0}] $tie_low $left_x $tie_high
via 1 [expr {$left_x - 2.9}] [expr {$tie_low + 0.06}] [expr {$left_x - 1.9}] [expr {$tie_high - 0.06}]
to_supply [expr {$left_x - 2.9}] [expr {$left_x - 1.9}] $tie_high
set supply_west [expr {$left_x - 2.9}]

set mn_y [expr {$mp_y - 1.48 - $gap - $mn_height - 0.9}]
lassign [mos mn $left_x $mn_y] mn1_gate mn1_even mn1_odd mn1_active
lassign [mos mn [expr {[lindex $mn1_active 2] + $gap}] $mn_y] mn2_gate mn2_even mn2_odd mn2_active
rect metal1 [lindex $mn1_gate 0] [lindex $mn1_gate 1] [lindex $mn2_gate 2] [lindex $mn1_gate 3]
via 1 [lindex $mn1_odd 0] [lindex $mn1_gate 1] [lindex $mn1_odd 2] [lindex $mn1_gate 3]
rect metal2 [lindex $mn2_odd 0] [lindex $mn2_odd 1] [lindex $mn2_odd 2] [lindex $pgate 3]
via 1 [lindex $mn2_odd 0] [lindex $pgate 1] [lindex $mn2_odd 2] [lindex $pgate 3]
set tie_x1 [expr {[lindex $mn2_active 2] + 1.0}]
set tie_x2 [expr {$tie_x1 + 1.0}]
rect psd $tie_x1 $mn_y $tie_x2 [expr {$mn_y + $mn_height}]
rect psc [expr {$tie_x1 + 0.12}] [expr {$mn_y + 0.12}] [expr {$tie_x2 - 0.12}] [expr {$mn_y + $mn_height - 0.12}]
rect metal1 $tie_x1 $mn_y $tie_x2 [lindex $mn1_even 3]
rect metal1 [lindex $mn1_even 0] [lindex $mn1_even 1] $tie_x2 [lindex $mn1_even 3]
set ground_tap [list $tie_x1 [lindex $mn1_even 1] $tie_x2 [lindex $mn1_even 3]]
via 1 {*}[grow $ground_tap -0.06]
to_ground $tie_x1 $tie_x2 [lindex $ground_tap 3]

# IREF: the drain and gate of MN1 straight down to its pin.
set iref [list [lindex $mn1_odd 0] -$depth [lindex $mn1_odd 2] [lindex $mn1_odd 3]]
rect_box metal2 $iref

# ----------------------------------------------------------------------------
# Rails and lines
# ----------------------------------------------------------------------------

# The core's ring joins the GND rail under the left end of Q1.
to_ground [lindex $core_ground 0] [lindex $core_ground 2] [lindex $core_ground 3]

set ground_rail [lreplace $ground_rail 0 0 [expr {min($ground_west, $supply_west) - 0.1}]]
set ground_rail [lreplace $ground_rail 2 2 [expr {[lindex $core_ground 2] + 0.1}]]
rect_box metal3 $ground_rail
set supply_rail [lreplace $supply_rail 0 0 [lindex $vcc_bar 0]]
set supply_rail [lreplace $supply_rail 2 2 [expr {$supply_east + 0.1}]]
rect_box metal4 $supply_rail
set refc_line [lreplace $refc_line 0 0 [expr {[lindex $mp2_odd 2] - 1.1}]]
set refc_line [lreplace $refc_line 2 2 [expr {[lindex $rb_refc 2] + 0.1}]]
rect_box metal3 $refc_line
to_refc [lindex $rb_refc 0] [lindex $rb_refc 2] [lindex $rb_refc 1]

# GND pin under the drop from the reference's emitters, so that the bias
# current does not flow along the rail, whose resistance no extraction
# carries at a bipolar terminal.
set ground_pin [list [expr {$reference_ground - $pin / 2.0}] -$depth \
                     [expr {$reference_ground + $pin / 2.0}] [lindex $ground_rail 3]]
rect_box metal3 $ground_pin

# ----------------------------------------------------------------------------
# Inner net labels
# ----------------------------------------------------------------------------

# Inner nets carry their schematic names, so that a bench can probe them on
# any extraction of this layout. Each label sits at the middle of one shape.
proc label_net {name layer area} {
    set x [um [middle_x $area]]
    set y [um [middle_y $area]]
    box $x $y $x $y
    label $name FreeSans 1um 0 0 0 c $layer
}

label_net base  metal2 $base_right
label_net emit  metal3 $emit_plate
label_net mid   metal2 $mid_plate
label_net tank  metal6 $tank_plate
label_net cbase metal2 $cbase_line
label_net refc  metal3 $refc_line
label_net refb  metal2 $refb_strip
label_net pgate metal1 $mp1_gate
label_net cdamp metal5 $cdamp_strip
label_net ddamp metal5 $ddamp_strip

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Every pin is a stub that ends on the bottom edge of the block.
proc bottom_of {area} {
    global depth
    list [lindex $area 0] -$depth [lindex $area 2] [expr {-$depth + 1.0}]
}

label_port RFIN  metal6 [bottom_of $rfin]       1
label_port RFOUT metal5 [bottom_of $rfout]      2
label_port VCC   metal7 [bottom_of $vcc_bar]    3
label_port GNDE  metal7 [bottom_of $gnde_bar]   4
label_port GND   metal3 [bottom_of $ground_pin] 5
label_port IREF  metal2 [bottom_of $iref]       6

# ----------------------------------------------------------------------------
# Fill blocking
# ----------------------------------------------------------------------------

# NoMetFiller keeps the kit's metal fill, Metal1 to TopMetal2, out of the
# strip and out of a band above the lead line, where it would sit beside
# wires that no extraction carries it for. The spirals' markers block their
# own area. Activ and GatPoly fill is left to the kit's spacing rules, which
# keep it off the devices and outside the guard rings; the project's Magic
# extraction reads the Activ:nofill and GatPoly:nofill purposes as
# conducting obstructions and would add capacitance that silicon lacks.
box [um 0] [um -$depth] [um $width] [um $space(fill)]
paint fillblock

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# The LEF hides the inside of the block: its pins are open and the rest is
# obstruction on every layer, as suits RF wiring that is not to be crossed.
select top cell
gds write [file join $build lna.gds]
lef write [file join $build lna.lef] -hide
puts "lna: [format {%.2f x %.2f um, GNDE %.2f um} $width [expr {$height + $depth}] \
             [expr {$depth + [lindex $gnde_lead 1]}]]"
quit -noprompt
