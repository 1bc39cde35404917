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

# A box of a cell, as placed at (x, y) upright or turned by 180 degrees.
proc moved {area x y {orientation 0}} {
    lassign $area x1 y1 x2 y2
    switch -- $orientation {
        0   { list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] }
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
set space(band)     2.0     ;# between the reference and Q2
set space(rows)     0.5     ;# between the rows of Q1 and Q2
set ring(width)     1.0
set ring(margin)    2.5     ;# device outline to the ring's inner edge
set reach           2.55    ;# base and collector rails, from the emitter line
set landing         4.0     ;# spiral lead landings on TopMetal1 and TopMetal2
set bar             8.0     ;# VCC and GNDE bars on TopMetal2
set vcc_band        8.0     ;# VCC trunk on TopMetal2 down the right edge
set ground_width    3.0     ;# GND strip on TopMetal1 under Cd and Cout
set gap             2.5     ;# between unrelated wiring
set edge            0.6     ;# wiring to the cell's edge
set trunk(width)    1.2     ;# vertical Metal3 trunks beside the core
set trunk(pitch)    2.6
set plate           0.6     ;# Metal5 plate of a cap_cmim beyond its MIM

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

# How far the top plate of a cap_cmim starts above the bottom of its MIM.
proc plate_inset {role} {
    global cell shapes
    expr {[lindex [lindex $shapes($cell($role),topmetal1) 0] 1] - [lindex [mim_of $role] 1]}
}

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

# An rppd with its outline's lower left corner at (x, y): {bottom_pad top_pad},
# each the Metal2 box of a via just beyond the contact strip.
proc resistor {role x y} {
    global cell shapes extent
    set name $cell($role)
    set x [snap [expr {$x - [lindex $extent($name) 0]}]]
    set y [snap [expr {$y - [lindex $extent($name) 1]}]]
    place $name $x $y
    lassign [lsort -real -index 1 $shapes($name,metal1)] low high
    lassign [moved $low $x $y] x1 y1 x2 y2
    rect metal1 $x1 [expr {$y1 - 0.7}] $x2 $y2
    set bottom [list $x1 [expr {$y1 - 0.7}] $x2 [expr {$y1 - 0.1}]]
    via 1 {*}[grow $bottom -0.06]
    lassign [moved $high $x $y] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 [expr {$y2 + 0.7}]
    set top [list $x1 [expr {$y2 + 0.1}] $x2 [expr {$y2 + 0.7}]]
    via 1 {*}[grow $top -0.06]
    list $bottom $top
}

proc outline_width {role}  { global cell extent; width_of $extent($cell($role)) }
proc outline_height {role} { global cell extent; height_of $extent($cell($role)) }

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
# Floor plan across
# ----------------------------------------------------------------------------

# Core rows in a frame with the right end of the rows at x = 0 and the emitter
# line of Q1 at y = 0. Q2 and the reference share the upper row.
set band   [expr {$span(qr) + $space(band) + $span(q2)}]
set rise   [expr {[lindex $outline(q1) 3] + $space(rows) \
                  - min([lindex $outline(q2) 1], [lindex $outline(qr) 1])}]
set row(q1) [list [expr {-$span(q1)}] [lindex $outline(q1) 1] 0 [lindex $outline(q1) 3]]
set row(q2) [list [expr {-$span(q2)}] [expr {$rise + [lindex $outline(q2) 1]}] \
                  0                   [expr {$rise + [lindex $outline(q2) 3]}]]
set row(qr) [list [expr {-$band}]     [expr {$rise + [lindex $outline(qr) 1]}] \
                  [expr {$span(qr) - $band}] [expr {$rise + [lindex $outline(qr) 3]}]]
set hole   [list [grow $row(q1) $ring(margin)] \
                 [grow [list [lindex $row(qr) 0] [lindex $row(q2) 1] 0 [lindex $row(q2) 3]] $ring(margin)]]
set core   [grow [list [expr {min([lindex $row(q1) 0], [lindex $row(qr) 0])}] [lindex $row(q1) 1] \
                       0 [lindex $row(q2) 3]] [expr {$ring(margin) + $ring(width)}]]

# The emitter lead of Le, its right one once turned, sits under the middle of Q2.
set lead_offset [expr {-[middle_x [lindex $leads(le) 0]] - [middle_x $row(q2)]}]

# Left side. Below the GNDE bar, from the edge: the VCC trunk on Metal4, the
# bias, the trunks to the core and Le. Above it the input capacitors sit
# against the guard ring, right of the trunks.
set vcc_west     [list $edge [expr {$edge + 2.0}]]
set left_x       [expr {$edge + 2.0 + $gap}]

set cref_x       [expr {$left_x + $plate}]
set cref_right   [expr {$cref_x + [cap_width cref]}]
set rb_x         [expr {$cref_right + 2.0 + $gap}]
set rcomp_x      [expr {$rb_x + [outline_width rb] + $gap}]
set bias_right   [expr {$rcomp_x + [outline_width rcomp]}]

set mos_width    [expr {[width_of [lindex $shapes($cell(mp1),activ) 0]] + $gap \
                       + [width_of [lindex $shapes($cell(mp2),activ) 0]]}]
set mos_width    [expr {max($mos_width, 2 * [width_of [lindex $shapes($cell(mn),activ) 0]] + $gap + 3.0)}]
set mos_right    [expr {$left_x + $mos_width + 1.0}]

set channel_x    [expr {max($bias_right, $mos_right) + $gap}]
foreach net {refc ground refb base} index {0 1 2 3} {
    set trunk_x($net) [expr {$channel_x + $trunk(width) / 2.0 + $index * $trunk(pitch)}]
}
set channel_right [expr {$trunk_x(base) + $trunk(width) / 2.0}]

# Input capacitors from their left edge. Base climbs to TopMetal1 between Cin
# and Cex: clear of the TopMetal1 of Cin by 1.64 um and of its MIM by 0.6 um,
# with TopMetal1 0.35 um beyond the vias.
set cin_plate    [lindex $shapes($cell(cin),topmetal1) 0]
set cin_x        $plate
set base_x1      [expr {$cin_x + max([lindex $cin_plate 2] + 2.05, [cap_width cin] + 1.0)}]
set base_x2      [expr {$base_x1 + 1.0}]
set cex_x        [expr {$base_x2 + 0.4 + $plate}]
set input_width  [expr {$cex_x + [cap_width cex] + $plate + 2.0}]

set le_axis [snap [expr {max($channel_right + 2 * $gap + $input_width - $lead_offset - [lindex $core 0], \
                             $channel_right + $gap + [lindex $marker(le) 2])}]]
set shift_x      [snap [expr {$le_axis + $lead_offset}]]
foreach key [array names row] {
    set row($key) [moved $row($key) $shift_x 0]
}
set hole         [list [moved [lindex $hole 0] $shift_x 0] [moved [lindex $hole 1] $shift_x 0]]
set core         [moved $core $shift_x 0]
set input_x      [expr {[lindex $core 0] - $gap - $input_width}]
foreach name {cin_x base_x1 base_x2 cex_x} {
    set $name [expr {[set $name] + $input_x}]
}

# Ld puts its tank lead over Q2 unless that takes it past the left edge.
set ld_axis      [snap [expr {max([middle_x $row(q2)] - [middle_x [lindex $leads(ld) 1]], \
                                  -[lindex $marker(ld) 0])}]]

# Right side: trunks beside the core and Le, a column of resistors, the
# capacitors, and the VCC trunk along the edge.
set right_x      [expr {max([lindex $core 2], $le_axis - [lindex $marker(le) 0]) + $gap}]
set trunk_x(ground_right) [expr {$right_x + $trunk(width) / 2.0}]
set trunk_x(cbase)        [expr {$trunk_x(ground_right) + $trunk(pitch)}]
set column_x     [expr {$trunk_x(cbase) + $trunk(width) / 2.0 + $gap}]
set column_width [expr {max([outline_width rcasd], [outline_width rdec], 1.4)}]
set cd_x         [expr {$column_x + 1.4 + $plate}]
set cout_x       [expr {$cd_x + [cap_width cd] + 2 * $plate + $gap}]
set ccas_x       [expr {$column_x + $column_width + $gap + $plate}]
set rcas_x       [expr {$ccas_x + [cap_width ccas] + $plate + $gap}]
set width [expr {max($ld_axis + [lindex $marker(ld) 2], \
                     $cout_x + [cap_width cout] + $plate + $gap + [outline_width rout] + $gap + $vcc_band + $edge, \
                     $rcas_x + [outline_width rcas] + $gap + $vcc_band + $edge, \
                     $column_x + $column_width + $gap + 2 * $plate + [cap_width cdec] + $edge)}]
set vcc_east     [list [expr {$width - $edge - $vcc_band}] [expr {$width - $edge}]]
set cdec_x       [expr {$width - $edge - $plate - [cap_width cdec]}]

# ----------------------------------------------------------------------------
# Floor plan up
# ----------------------------------------------------------------------------

set mp_height [height_of [lindex $shapes($cell(mp1),activ) 0]]
set mn_height [height_of [lindex $shapes($cell(mn),activ) 0]]

# Depth of the bias below the GNDE bar, from its top: Rcomp, with RB and Cref
# beside its top, then the PMOS and NMOS mirrors under its foot.
set rcomp_top    0.6
set rb_top       [expr {$rcomp_top + 3.0}]
set rcomp_foot   [expr {$rcomp_top + [outline_height rcomp] + 0.6}]
set cref_foot    [expr {$rb_top + [cap_height cref] + 2 * $plate}]
set mp_base      [expr {max($rcomp_foot, $cref_foot) + $gap + $mp_height + 2.6}]
set mn_base      [expr {$mp_base + 1.48 + $gap + $mn_height + 0.9}]
set left_depth   [expr {$mn_base + 1.48 + $edge}]

# Depth of the right side under Cd and Cout, from its top: Ccas with Rcas and
# Rcasd, then Cdec with Rdec.
set ccas_top     $plate
set rcasd_top    [expr {$ccas_top + 2.0 + $gap}]
set ccas_foot    [expr {max($ccas_top + [cap_height ccas] + $plate, \
                            $rcasd_top + [outline_height rcasd] + 0.6, [outline_height rcas] + 1.3)}]
set cdec_top     [expr {$ccas_foot + $gap + $plate}]
set right_depth  [expr {$cdec_top + [cap_height cdec] + $plate + $edge}]

set le_height    [height_of $marker(le)]
# Cex sits between the base rail of Q1 and the emitter line, which it joins.
set cex_middle   [expr {([lindex $base(q1) 3] - $reach) / 4.0}]
set cin_reach    [expr {[cap_height cin] / 2.0 + $plate - ([lindex $base(q1) 3] - $reach) / 2.0}]

# Heights follow from the floor, the bottom of Le.
set vertical {
    set le_y       [expr {$floor + [lindex $marker(le) 3]}]
    set gnde_top   [expr {$le_y + $landing + $bar}]
    set bias_top   [expr {$le_y + $landing - $gap}]
    set q1_y       [expr {max($gnde_top + $gap - [lindex $core 1], \
                              $gnde_top + $gap + $cin_reach, \
                              $gnde_top + $gap + [cap_height cex] / 2.0 + $plate - $cex_middle)}]
    set q1_y       [snap $q1_y]
    set q2_y       [expr {$q1_y + $rise}]
    set tank_y     [expr {$q1_y + [lindex $core 3] + $gap}]
    set input_top  [expr {max($q1_y + $cex_middle + [cap_height cex] / 2.0 + $plate, \
                              $q1_y - $cin_reach + [cap_height cin] + 2 * $plate)}]
    set vcc_y      [expr {max($tank_y + $bar + $gap, $input_top + $gap)}]
    set ld_y       [expr {$vcc_y + $bar + $gap + $landing}]
    set out_top    [expr {$tank_y + $bar - 0.5}]
    set ground_top [expr {min($out_top - max([cap_height cd], [cap_height cout]) - 0.65, $tank_y - 1.7)}]
    foreach role {cd cout} {
        set ground_top [expr {min($ground_top, $out_top - [cap_height $role] + [plate_inset $role] - 1.7)}]
    }
    set right_top  [expr {min($ground_top - $ground_width, $tank_y, $q1_y - 0.75, $q2_y - $reach) - $gap}]
    foreach name {le_y gnde_top bias_top q2_y tank_y input_top vcc_y ld_y out_top ground_top right_top} {
        set $name [snap [set $name]]
    }
}

# Le sits on the bottom edge unless the bias or the right side reach lower.
set floor 0
eval $vertical
set floor [snap [expr {max(0, $left_depth - ($le_height + $landing - $gap), $right_depth - $right_top)}]]
eval $vertical
set core [moved $core 0 $q1_y]
foreach key [array names row] {
    set row($key) [moved $row($key) 0 $q1_y]
}
set hole [list [moved [lindex $hole 0] 0 $q1_y] [moved [lindex $hole 1] 0 $q1_y]]

lassign [lsort -real -index 0 [list [moved [lindex $leads(le) 0] $le_axis $le_y 180] \
                                    [moved [lindex $leads(le) 1] $le_axis $le_y 180]]] gnde_lead emit_lead
lassign [list [moved [lindex $leads(ld) 0] $ld_axis $ld_y] [moved [lindex $leads(ld) 1] $ld_axis $ld_y]] vcc_lead tank_lead
set height [expr {$ld_y + [lindex $marker(ld) 3]}]

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

# One layer of the ring: painted over the hole grown by outer, then cleared
# over the hole grown by inner. Magic's psc is the contact window itself, so it
# is drawn inside the Activ by more than the kit's 0.07 um, and before psd,
# since psc painted over psd takes its place.
proc ring_layer {layer inner outer} {
    global hole
    foreach area $hole {
        rect_box $layer [grow $area $outer]
    }
    foreach area $hole {
        set area [grow $area $inner]
        box [um [lindex $area 0]] [um [lindex $area 1]] [um [lindex $area 2]] [um [lindex $area 3]]
        erase $layer
    }
}

ring_layer psc    0.12 [expr {$ring(width) - 0.12}]
ring_layer psd    0    $ring(width)
ring_layer metal1 0    $ring(width)

# ----------------------------------------------------------------------------
# Core: Q1, Q2 and the reference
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
    } else {
        rect metal1 $x1 [expr {$y + [lindex $strip 1]}] $x2 [expr {$y + $reach}]
    }
}

proc emitter_rail {role y} {
    global row emitter
    list [lindex $row($role) 0] [expr {$y + [lindex $emitter($role) 1]}] \
         [lindex $row($role) 2] [expr {$y + [lindex $emitter($role) 3]}]
}

row_of q1 $row(q1) $q1_y
row_of q2 $row(q2) $q2_y
row_of qr $row(qr) $q2_y
foreach role {q1 q2 qr} y [list $q1_y $q2_y $q2_y] {
    rail $row($role) $y $base($role)      below
    rail $row($role) $y $collector($role) above
}
# The base rail of Q1 is doubled on Metal2, which carries it out of the ring.
via 1 {*}[grow [list [lindex $row(q1) 0] [expr {$q1_y - $reach}] \
                     [lindex $row(q1) 2] [expr {$q1_y + [lindex $base(q1) 3]}]] -0.06]
set q1_emitter [emitter_rail q1 $q1_y]
set qr_emitter [emitter_rail qr $q2_y]
rect_box metal2 $q1_emitter
via 2 {*}[grow $q1_emitter -0.06]
rect_box metal2 $qr_emitter

# Collectors of Q1 and emitters of Q2 share one Metal2 plate.
set mid_low [expr {$q1_y + [lindex $collector(q1) 1] + 0.1}]
rect metal2 [lindex $row(q2) 0] $mid_low [lindex $row(q2) 2] [expr {$q2_y + [lindex $emitter(q2) 3]}]
via 1 {*}[grow [list [expr {max([lindex $row(q1) 0], [lindex $row(q2) 0])}] $mid_low \
                     [expr {min([lindex $row(q1) 2], [lindex $row(q2) 2])}] [expr {$q1_y + $reach}]] -0.06]

# Rails leave the rows on Metal1 and climb to Metal2 inside the ring, which
# they cross on Metal2. Each exit is the box of its via.
proc exit_of {area y strip side end} {
    global reach
    if {$side eq "below"} {
        set y1 [expr {$y - $reach}]
        set y2 [expr {$y + [lindex $strip 3]}]
    } else {
        set y1 [expr {$y + [lindex $strip 1]}]
        set y2 [expr {$y + $reach}]
    }
    if {$end eq "left"} {
        set x [lindex $area 0]
        rect metal1 [expr {$x - 2.2}] $y1 $x $y2
        set via [list [expr {$x - 2.2}] $y1 [expr {$x - 0.9}] $y2]
    } else {
        set x [lindex $area 2]
        rect metal1 $x $y1 [expr {$x + 2.2}] $y2
        set via [list [expr {$x + 0.9}] $y1 [expr {$x + 2.2}] $y2]
    }
    via 1 {*}[grow $via -0.06]
    return $via
}

set exit(base)   [exit_of $row(q1) $q1_y $base(q1)      below left]
set exit(refb)   [exit_of $row(qr) $q2_y $base(qr)      below left]
set exit(refc)   [exit_of $row(qr) $q2_y $collector(qr) above left]
set exit(cbase)  [exit_of $row(q2) $q2_y $base(q2)      below right]
set exit(ground) [list [expr {[lindex $row(qr) 0] - 2.2}] [lindex $qr_emitter 1] \
                       [lindex $row(qr) 0] [lindex $qr_emitter 3]]
rect_box metal2 $exit(ground)

# The ring joins GND where the reference's emitters cross it, and again on
# its right side.
set band_hole [lindex $hole 1]
via 1 [expr {[lindex $band_hole 0] - 0.9}] [expr {[lindex $exit(ground) 1] + 0.06}] \
      [expr {[lindex $band_hole 0] - 0.1}] [expr {[lindex $exit(ground) 3] - 0.06}]
set ring_east [expr {[lindex [lindex $hole 0] 2]}]
set exit(ground_right) [list [expr {$ring_east + 0.1}] [expr {$q1_y - 0.75}] \
                             [expr {$ring_east + 0.9}] [expr {$q1_y + 0.75}]]
via 1 {*}[grow $exit(ground_right) -0.06]

# ----------------------------------------------------------------------------
# Spirals and the RF paths
# ----------------------------------------------------------------------------

place $cell(le) $le_axis $le_y 180
place $cell(ld) $ld_axis $ld_y

# Both top metals at every lead, whichever one the PCell brings out.
foreach lead [list $gnde_lead $emit_lead] {
    stack [lindex $lead 0] $le_y [lindex $lead 2] [expr {$le_y + $landing}] 6 7
}
foreach lead [list $vcc_lead $tank_lead] {
    stack [lindex $lead 0] [expr {$ld_y - $landing}] [lindex $lead 2] $ld_y 6 7
}

# Emitters of Q1 down to Le: a Metal3 plate over the row and a tower.
set tower_top [expr {[lindex $core 1] - 1.0}]
rect metal3 [expr {min([lindex $row(q1) 0], [lindex $emit_lead 0])}] [expr {[lindex $q1_emitter 1] - 1.5}] \
            [expr {max([lindex $row(q1) 2], [lindex $emit_lead 2])}] [lindex $q1_emitter 3]
rect metal3 [lindex $emit_lead 0] $tower_top [lindex $emit_lead 2] [lindex $q1_emitter 3]
stack [lindex $emit_lead 0] [expr {$le_y + 0.5}] [lindex $emit_lead 2] $tower_top 3 7
rect metal7 [lindex $emit_lead 0] $le_y [lindex $emit_lead 2] $tower_top

# GNDE from its lead to the left edge and nowhere else.
rect metal7 [lindex $gnde_lead 0] $le_y [lindex $gnde_lead 2] $gnde_top
set gnde_bar [list 0 [expr {$gnde_top - $bar}] [lindex $gnde_lead 2] $gnde_top]
rect_box metal7 $gnde_bar

# Collectors of Q2 up to a TopMetal1 plate. The tank runs from it to Ld,
# Cd and Cout on TopMetal1 under the VCC bar.
set tank_plate [list [lindex $row(q2) 0] [expr {$q2_y + [lindex $collector(q2) 1] + 0.13}] \
                     [lindex $row(q2) 2] [expr {$tank_y + $bar}]]
stack [expr {[lindex $row(q2) 0] + 0.5}] [expr {$q2_y + [lindex $collector(q2) 1] + 0.48}] \
      [expr {[lindex $row(q2) 2] - 0.5}] [expr {$q2_y + $reach}] 1 6
rect_box metal6 $tank_plate
rect metal6 [lindex $tank_lead 0] $tank_y [lindex $tank_lead 2] [expr {$ld_y - $landing}]

# VCC bar under Ld, fed by its other lead.
set vcc_bar [list 0 $vcc_y $width [expr {$vcc_y + $bar}]]
rect_box metal7 $vcc_bar
rect metal7 [lindex $vcc_lead 0] [expr {$vcc_y + $bar}] [lindex $vcc_lead 2] [expr {$ld_y - $landing}]

# ----------------------------------------------------------------------------
# Input: Cin and Cex
# ----------------------------------------------------------------------------

set base_low  [expr {$q1_y - $reach}]
set base_high [expr {$q1_y + [lindex $base(q1) 3]}]
lassign [cap cin $cin_x [expr {($base_low + $base_high) / 2.0 - [cap_height cin] / 2.0}]] cin_mim cin_m5 cin_tm1
lassign [cap cex $cex_x [expr {$q1_y + $cex_middle - [cap_height cex] / 2.0}]] cex_mim cex_m5 cex_tm1

# Base: bottom plate of Cin and top plate of Cex, from the Q1 exit.
rect metal2 $base_x1 $base_low [lindex $exit(base) 2] $base_high
stack $base_x1 $base_low $base_x2 $base_high 2 6
onto_plate metal5 [list $base_x2 $base_low [expr {[lindex $cin_m5 2] - 0.1}] $base_high] $cin_m5
onto_plate metal6 [list $base_x2 [expr {$base_low - 0.35}] [expr {[lindex $cex_tm1 0] + 1.7}] [expr {$base_high + 0.35}]] $cex_tm1

# Emitter: bottom plate of Cex, from the Metal3 plate over Q1 on Metal4.
set emit_low  [expr {$q1_y - 0.75}]
set emit_high [expr {$q1_y + 0.75}]
set cex_east  [lindex $cex_m5 2]
onto_plate metal5 [list [expr {$cex_east + 2.0}] $emit_low [expr {$cex_east - 0.1}] $emit_high] $cex_m5
stack [expr {$cex_east + 0.3}] $emit_low [expr {$cex_east + 1.9}] $emit_high 4 5
rect metal4 [expr {$cex_east + 0.3}] $emit_low [expr {[lindex $row(q1) 0] + 1.5}] $emit_high
stack [lindex $row(q1) 0] $emit_low [expr {[lindex $row(q1) 0] + 1.5}] $emit_high 3 4

# RFIN: top plate of Cin to the left edge.
set rfin [list 0 [expr {[middle_y $cin_tm1] - 2.0}] [expr {[lindex $cin_tm1 0] + 1.0}] \
               [expr {[middle_y $cin_tm1] + 2.0}]]
rect_box metal6 $rfin

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

proc trunk {net low high} {
    global trunk_x trunk
    set half [expr {$trunk(width) / 2.0}]
    rect metal3 [expr {$trunk_x($net) - $half}] $low [expr {$trunk_x($net) + $half}] $high
}

# A Metal2 stub from a box to a trunk, with its via onto the trunk.
proc tap {net area} {
    global trunk_x trunk
    set half [expr {$trunk(width) / 2.0}]
    lassign $area x1 y1 x2 y2
    set x $trunk_x($net)
    rect metal2 [expr {min($x1, $x - $half)}] $y1 [expr {max($x2, $x + $half)}] $y2
    via 2 [expr {$x - $half + 0.06}] [expr {$y1 + 0.06}] [expr {$x + $half - 0.06}] [expr {$y2 - 0.06}]
    return [list $y1 $y2]
}

foreach net {base refb refc ground cbase ground_right} {
    set reached($net) [tap $net $exit($net)]
}

# Another tap onto a trunk, which then runs far enough to meet it.
proc extend {net area} {
    global reached
    lassign [tap $net $area] y1 y2
    lassign $reached($net) low high
    set reached($net) [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
}

# ----------------------------------------------------------------------------
# Bias: RB, Rcomp, Cref and the current mirrors
# ----------------------------------------------------------------------------

lassign [resistor rcomp $rcomp_x [expr {$bias_top - $rcomp_top - [outline_height rcomp]}]] low high
extend refb $high
extend refc $low
lassign [resistor rb $rb_x [expr {$bias_top - $rb_top - [outline_height rb]}]] low high
extend base $high
extend refc $low

lassign [cap cref $cref_x [expr {$bias_top - $rb_top - $plate - [cap_height cref]}]] cref_mim cref_m5 cref_tm1
set x1 [expr {[lindex $cref_mim 2] + 1.0}]
set x2 [expr {$x1 + 1.0}]
set y  [expr {[lindex $cref_mim 1] + 1.0}]
stack $x1 $y $x2 [expr {$y + 1.0}] 2 5
onto_plate metal5 [list $x2 $y [expr {[lindex $cref_m5 2] - 0.1}] [expr {$y + 1.0}]] $cref_m5
extend ground [list $x1 $y $x2 [expr {$y + 1.0}]]
set y  [expr {$y + 2.5}]
stack $x1 $y $x2 [expr {$y + 1.0}] 2 6
onto_plate metal6 [list $x2 [expr {$y - 0.35}] [expr {[lindex $cref_tm1 2] - 1.7}] [expr {$y + 1.35}]] $cref_tm1
extend refc [list $x1 $y $x2 [expr {$y + 1.0}]]

# PMOS mirror: MP1 diode and MP2 side by side in one NWell with its tie.
set mp_y [expr {$bias_top - $mp_base}]
lassign [mos mp1 $left_x $mp_y] mp1_gate mp1_even mp1_odd mp1_active
lassign [mos mp2 [expr {[lindex $mp1_active 2] + $gap}] $mp_y] mp2_gate mp2_even mp2_odd
set mos_east [expr {$left_x + $mos_width}]
rect metal1 [lindex $mp1_gate 0] [lindex $mp1_gate 1] [lindex $mp2_gate 2] [lindex $mp1_gate 3]
set pgate $mp1_gate
rect metal2 [lindex $mp1_odd 0] [lindex $mp1_gate 1] [lindex $mp1_odd 2] [lindex $mp1_odd 3]
via 1 [lindex $mp1_odd 0] [lindex $mp1_gate 1] [lindex $mp1_odd 2] [lindex $mp1_gate 3]
extend refc $mp2_odd
set tie_low  [expr {$mp_y + $mp_height + 1.4}]
set tie_high [expr {$mp_y + $mp_height + 2.2}]
rect nsd $left_x $tie_low $mos_east $tie_high
rect nsc [expr {$left_x + 0.12}] [expr {$tie_low + 0.12}] [expr {$mos_east - 0.12}] [expr {$tie_high - 0.12}]
rect metal1 $left_x [lindex $mp1_even 1] $mos_east $tie_high
rect nwell [expr {$left_x - 0.6}] [expr {$mp_y - 0.31}] [expr {$mos_east + 0.6}] [expr {$tie_high + 0.4}]

# VCC comes down the left edge on Metal4.
rect metal1 [lindex $vcc_west 0] $tie_low $left_x $tie_high
stack [lindex $vcc_west 0] $tie_low [lindex $vcc_west 1] $tie_high 1 4
rect metal4 [lindex $vcc_west 0] $tie_low [lindex $vcc_west 1] [expr {$vcc_y + $bar - 0.5}]
stack [lindex $vcc_west 0] [expr {$vcc_y + 0.5}] [lindex $vcc_west 1] [expr {$vcc_y + $bar - 0.5}] 4 7

# NMOS mirror: MN1 diode on IREF and MN2, with a substrate tie beside them.
set mn_y [expr {$bias_top - $mn_base}]
lassign [mos mn $left_x $mn_y] mn1_gate mn1_even mn1_odd mn1_active
lassign [mos mn [expr {[lindex $mn1_active 2] + $gap}] $mn_y] mn2_gate mn2_even mn2_odd mn2_active
rect metal1 [lindex $mn1_gate 0] [lindex $mn1_gate 1] [lindex $mn2_gate 2] [lindex $mn1_gate 3]
rect metal2 [lindex $mn1_odd 0] [lindex $mn1_gate 1] [lindex $mn1_odd 2] [lindex $mn1_odd 3]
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
extend ground $ground_tap
set iref [list 0 [lindex $mn1_gate 1] [lindex $mn1_gate 0] [lindex $mn1_gate 3]]
rect_box metal1 $iref

# ----------------------------------------------------------------------------
# Output: Cd and Cout on the tank
# ----------------------------------------------------------------------------

lassign [cap cd   $cd_x   [expr {$out_top - [cap_height cd]}]]   cd_mim cd_m5 cd_tm1
lassign [cap cout $cout_x [expr {$out_top - [cap_height cout]}]] cout_mim cout_m5 cout_tm1
set branch [list [expr {min([lindex $tank_plate 0], [lindex $tank_lead 0])}] $tank_y \
                 [expr {max([lindex $cout_tm1 0] + 1.7, [lindex $tank_lead 2])}] [expr {$tank_y + $bar - 1.5}]]
onto_plate metal6 $branch $cd_tm1
onto_plate metal6 $branch $cout_tm1

# GND pin under the output capacitors, so that Cd returns to it on
# TopMetal1 at once and the tank sees no resistance of the inner GND wiring.
set ground [list [expr {$trunk_x(ground_right) - $trunk(width) / 2.0}] [expr {$ground_top - $ground_width}] \
                 $width $ground_top]
rect_box metal6 $ground
set y1 [expr {[lindex $ground 1] + 0.5}]
set y2 [expr {[lindex $ground 3] - 0.5}]
rect metal5 [lindex $cd_m5 0] $y1 [lindex $cd_m5 2] [expr {[lindex $cd_m5 1] + 0.1}]
stack [expr {[lindex $cd_m5 0] + 0.5}] $y1 [expr {[lindex $cd_m5 2] - 0.5}] $y2 5 6
stack [expr {$trunk_x(ground_right) - $trunk(width) / 2.0}] $y1 \
      [expr {$trunk_x(ground_right) + $trunk(width) / 2.0}] $y2 3 6
set reached(ground_right) [list [expr {min([lindex $reached(ground_right) 0], $y1)}] \
                                [expr {max([lindex $reached(ground_right) 1], $y2)}]]
set rfout [list [expr {[lindex $cout_m5 2] - 0.1}] [expr {[middle_y $cout_m5] - 1.5}] \
                $width [expr {[middle_y $cout_m5] + 1.5}]]
rect_box metal5 $rfout

# Rout beside Cout, from RFOUT down to GND under the capacitors.
set x [expr {[lindex $cout_m5 2] + $gap}]
lassign [resistor rout $x [expr {$right_top + 1.0}]] low high
stack {*}$high 2 5
rect metal5 [lindex $high 0] [expr {min([lindex $high 1], [lindex $rfout 1])}] \
            [lindex $high 2] [expr {max([lindex $high 3], [lindex $rfout 3])}]
extend ground_right $low

# ----------------------------------------------------------------------------
# Cascode base: Rcas, Ccas and Rcasd
# ----------------------------------------------------------------------------

lassign [cap ccas $ccas_x [expr {$right_top - $ccas_top - [cap_height ccas]}]] ccas_mim ccas_m5 ccas_tm1
set y [expr {[lindex $ccas_mim 3] - 2.0}]
stack $column_x $y [expr {$column_x + 1.0}] [expr {$y + 1.0}] 2 6
onto_plate metal6 [list [expr {$column_x - 0.35}] [expr {$y - 0.35}] [expr {[lindex $ccas_tm1 0] + 1.7}] [expr {$y + 1.35}]] $ccas_tm1
extend cbase [list $column_x $y [expr {$column_x + 1.0}] [expr {$y + 1.0}]]

lassign [resistor rcasd $column_x [expr {$right_top - $rcasd_top - [outline_height rcasd]}]] low high
stack {*}$high 2 5
set cdamp_strip [list [lindex $high 0] [lindex $high 1] [expr {[lindex $ccas_m5 0] + 0.1}] [lindex $high 3]]
onto_plate metal5 $cdamp_strip $ccas_m5
extend ground_right $low

lassign [resistor rcas $rcas_x [expr {$right_top - [outline_height rcas] - 0.7}]] low high
set x [expr {[lindex $vcc_east 0] + 1.0}]
rect metal2 [lindex $high 0] [lindex $high 1] [expr {$x + 2.0}] [lindex $high 3]
stack $x [expr {[lindex $high 3] - 2.0}] [expr {$x + 2.0}] [lindex $high 3] 2 7
set x [expr {[lindex $low 0] - 1.4}]
rect metal2 $x [expr {[lindex $low 3] - 1.0}] [lindex $low 2] [lindex $low 3]
stack $x [expr {[lindex $low 3] - 1.0}] [expr {$x + 1.0}] [lindex $low 3] 2 6
onto_plate metal6 [list [expr {$x + 1.35}] [expr {[lindex $low 3] - 1.35}] [expr {[lindex $ccas_tm1 2] - 1.7}] [expr {[lindex $low 3] + 0.35}]] $ccas_tm1

# ----------------------------------------------------------------------------
# Supply decoupling: Cdec and Rdec, and VCC down the right edge
# ----------------------------------------------------------------------------

lassign [cap cdec $cdec_x [expr {$right_top - $cdec_top - [cap_height cdec]}]] cdec_mim cdec_m5 cdec_tm1
rect metal7 [lindex $vcc_east 0] [expr {[lindex $cdec_tm1 1] + 0.5}] [lindex $vcc_east 1] [expr {$vcc_y + $bar}]
via 6 [expr {[lindex $vcc_east 0] + 0.5}] [expr {[lindex $cdec_tm1 1] + 0.5}] \
          [expr {[lindex $cdec_tm1 2] - 0.5}] [expr {[lindex $cdec_tm1 3] - 0.5}]
lassign [resistor rdec $column_x [expr {[lindex $cdec_mim 3] - [outline_height rdec]}]] low high
stack {*}$high 2 5
set ddamp_strip [list [lindex $high 0] [lindex $high 1] [expr {[lindex $cdec_m5 0] + 0.1}] [lindex $high 3]]
onto_plate metal5 $ddamp_strip $cdec_m5
extend ground_right $low

# ----------------------------------------------------------------------------
# Trunks, drawn over the span that their taps reached
# ----------------------------------------------------------------------------

foreach net [array names reached] {
    trunk $net {*}$reached($net)
}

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

set half [expr {$trunk(width) / 2.0}]
foreach net {base refb refc cbase} {
    label_net $net metal3 [list [expr {$trunk_x($net) - $half}] [lindex $reached($net) 0] \
                                [expr {$trunk_x($net) + $half}] [lindex $reached($net) 1]]
}
label_net emit  metal4 [list [expr {$cex_east + 0.3}] $emit_low [expr {[lindex $row(q1) 0] + 1.5}] $emit_high]
label_net mid   metal2 [list [lindex $row(q2) 0] $mid_low [lindex $row(q2) 2] [expr {$q2_y + [lindex $emitter(q2) 3]}]]
label_net tank  metal6 $tank_plate
label_net pgate metal1 $mp1_gate
label_net cdamp metal5 $cdamp_strip
label_net ddamp metal5 $ddamp_strip

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

label_port RFIN  metal6 [list 0 [lindex $rfin 1] 1.0 [lindex $rfin 3]] 1
label_port RFOUT metal5 [list [expr {$width - 1.0}] [lindex $rfout 1] $width [lindex $rfout 3]] 2
label_port VCC   metal7 [list 0 $vcc_y 1.0 [expr {$vcc_y + $bar}]] 3
label_port GNDE  metal7 [list 0 [lindex $gnde_bar 1] 1.0 [lindex $gnde_bar 3]] 4
label_port GND   metal6 [list [expr {$width - 1.0}] [lindex $ground 1] $width [lindex $ground 3]] 5
label_port IREF  metal1 [list 0 [lindex $iref 1] 1.0 [lindex $iref 3]] 6

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# The LEF hides the inside of the block: its pins are open and the rest is
# obstruction on every layer, as suits RF wiring that is not to be crossed.
select top cell
gds write [file join $build lna.gds]
lef write [file join $build lna.lef] -hide
puts "lna: [format {%.2f x %.2f um} $width $height]"
quit -noprompt
