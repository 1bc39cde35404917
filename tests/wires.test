# ============================================================================
# wires.test    wire estimate of layout/wires.py and the extracted wire resistance
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set folder [file normalize build/tests/wires]
file delete -force $folder
file mkdir $folder
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set python [exec sh sasha/bin/klayout_python]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Draws tests/cases/wire_layouts.py into NAME.gds.
proc draw {name args} {
    set gds [file join $::folder $name.gds]
    exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r tests/cases/wire_layouts.py -rd out=$gds {*}$args 2>@1
    return $gds
}

# Runs layout/wires.py and returns its status, its output and its table.
proc measure {gds name} {
    set out [file join $::folder $name.txt]
    file delete -force $out
    set status [catch {exec $::python layout/wires.py $gds --top wire_case --out $out 2>@1} output]
    return [list $status $output $out]
}

# One column of one route in a table that layout/wires.py wrote.
proc column {table route name} {
    set columns {}
    foreach line [split [read_file $table] \n] {
        set words [regexp -all -inline {\S+} [string trimleft $line "# "]]
        if {[lindex $words 0] eq "route"} {
            set columns $words
        } elseif {[lindex $words 0] eq $route && [string index $line 0] ne "#"} {
            return [lindex $words [lsearch -exact $columns $name]]
        }
    }
    error "no route $route in $table"
}

# Within a fraction of a hand value, or the value found.
proc near {value hand fraction} {
    expr {abs($value / $hand - 1) <= $fraction ? "near" : $value}
}

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

set near_first [draw near_first]
set far_first  [draw far_first -rd order=far_first]
lassign [measure $near_first near_first] near_status near_output near_table
lassign [measure $far_first far_first] far_status far_output far_table

# ----------------------------------------------------------------------------
# Bar
# ----------------------------------------------------------------------------

# l = 0.160 mm, w + t = 0.008 + 0.003 = 0.011 mm
# 2l/(w+t) = 0.320/0.011 = 29.09, ln 29.09 = 3.3705
# 0.2235 (w+t)/l = 0.2235 * 0.011/0.160 = 0.01537
# L = 0.2 * 0.160 * (3.3705 + 0.5 + 0.01537) = 0.032 * 3.8859 = 0.12435 nH
set bar_nh 0.12435

test wires-1.1 {the bar formula gives 0.124 nH for 160 um by 8 um of TopMetal2, 3 um thick} -body {
    set value [exec $python -c "import sys; sys.path.insert(0, 'layout'); import wires; print(wires.bar_nh(160, 8, 3))"]
    near $value $bar_nh 0.001
} -result near

test wires-1.2 {the GNDE route of the case is the 160 by 8 um bar, with its inductance} -body {
    list $near_status [near [column $near_table gnde length_um] 160 0.005] \
        [near [column $near_table gnde width_um] 8 0.01] [near [column $near_table gnde l_nh] $bar_nh 0.01]
} -result {0 near near near}

# 160/8 = 20 squares at 0.011 ohm, the Magic sheet resistance of TopMetal2.
test wires-1.3 {the GNDE route has 20 squares and 0.22 ohm} -body {
    list [near [column $near_table gnde squares] 20 0.01] [near [column $near_table gnde r_ohm] 0.22 0.02]
} -result {near near}

# 80/4 = 20 squares at 0.018 ohm, the Magic sheet resistance of TopMetal1.
test wires-1.4 {the RFIN route is 80 um of 4 um TopMetal1 with 0.36 ohm} -body {
    list [near [column $near_table rfin length_um] 80 0.01] [near [column $near_table rfin r_ohm] 0.36 0.02]
} -result {near near}

# The emitters sit 20 and 50 um from the lead. The far one's share of half
# the current runs 30 um alone and both run the last 20 um:
# 30 * (1/2)^2 + 20 * 1^2 = 27.5 um, and not the 50 um of the farther path.
test wires-1.5 {emitters 20 and 50 um away, the near one drawn first, give 27.5 um} -body {
    list $near_status [near [column $near_table emitter plan_um] 27.5 0.02]
} -result {0 near}

test wires-1.6 {emitters 20 and 50 um away, the far one drawn first, give 27.5 um} -body {
    list $far_status [near [column $far_table emitter plan_um] 27.5 0.02]
} -result {0 near}

# Metal2 lies from 2.000 to 2.490 um, TopMetal2 from 11.230 to 14.230 um:
# 12.730 - 2.245 = 10.485 um from middle to middle.
test wires-1.7 {the emitter route climbs 10.485 um from Metal2 to the TopMetal2 lead} -body {
    near [column $near_table emitter rise_um] 10.485 0.001
} -result near

# Ld's TopMetal2 lead 20 um down TopMetal2 to the top edge of the strap,
# and down to its TopMetal1: 12.730 - 7.430 = 5.300 um.
test wires-1.8 {the VCC route runs 20 um down an 8 um bar and climbs down 5.3 um to the strap} -body {
    list [near [column $near_table vcc plan_um] 20 0.01] [near [column $near_table vcc width_um] 8 0.01] \
        [near [column $near_table vcc rise_um] 5.3 0.001]
} -result {near near near}

# The tank turns twice, 50 + 30 + 49.96 um from lead B to the plate of Cout
# along the middle of its 6 um TopMetal1, and climbs down 5.3 um from the
# TopMetal2 lead. Where it turns, the runs along both arms are long, and
# only the diagonal run keeps the width near 6 um.
test wires-1.9 {the tank route with two bends is 130 um long and 6 um wide} -body {
    list [near [column $near_table tank plan_um] 129.96 0.02] [near [column $near_table tank width_um] 6 0.05] \
        [near [column $near_table tank rise_um] 5.3 0.001]
} -result {near near near}

# From the middle of the joint at x = 394.95 to the plate's edge at 330.04:
# 64.91 um of 10 um TopMetal1, 6.491 squares at 0.018 ohm = 0.1168 ohm.
test wires-1.10 {the strap runs 64.91 um of 10 um TopMetal1 from the bar to Cdec, with 0.117 ohm} -body {
    list [near [column $near_table strap plan_um] 64.91 0.01] [near [column $near_table strap width_um] 10 0.01] \
        [column $near_table strap rise_um] [near [column $near_table strap r_ohm] 0.1168 0.02]
} -result {near near 0.00 near}

# The collectors sit 294.95 and 304.95 um along the line from lead B. Half
# the current runs the last 10 um alone: 10 * (1/2)^2 + 294.95 = 297.45 um.
test wires-1.11 {collectors 295 and 305 um away, the near one drawn first, give 297.45 um} -body {
    list $near_status [near [column $near_table tank_line plan_um] 297.45 0.01]
} -result {0 near}

test wires-1.12 {collectors 295 and 305 um away, the far one drawn first, give 297.45 um} -body {
    list $far_status [near [column $far_table tank_line plan_um] 297.45 0.01]
} -result {0 near}

# Metal1 lies from 1.040 to 1.460 um: 12.730 - 1.250 = 11.480 um up to the
# TopMetal2 line and lead. l = 297.45 + 11.48 = 308.93 um, w + t = 0.009 mm
# 2l/(w+t) = 0.61786/0.009 = 68.65, ln 68.65 = 4.2290
# 0.2235 (w+t)/l = 0.2235 * 0.009/0.30893 = 0.00651
# L = 0.2 * 0.30893 * (4.2290 + 0.5 + 0.00651) = 0.061786 * 4.7355 = 0.29259 nH
test wires-1.13 {the tank line climbs 11.48 um from the collectors and has 0.293 nH} -body {
    list [near [column $near_table tank_line rise_um] 11.48 0.001] [near [column $near_table tank_line l_nh] 0.29259 0.01]
} -result {near near}

# Metal1 at 1.25 um, TopMetal1 at 7.43 um and TopMetal2 at 12.73 um: a route
# that must reach TopMetal2 climbs 11.48 um and comes down 5.30 um.
test wires-1.14 {a route from Metal1 to TopMetal1 over a TopMetal2 line climbs 16.78 um} -body {
    set value [exec $python -c "import sys; sys.path.insert(0, 'layout'); import wires; \
        m = wires.middle; print(sum(abs(b - a) for a, b in wires.rise(m('Metal1'), m('TopMetal1'), m('TopMetal2'), m('TopMetal2'))))"]
    near $value 16.78 0.001
} -result near

# From 5 to 6 um by way of 2 and 12 um: down first 3 + 10 + 6 = 19 um, up
# first 7 + 10 + 4 = 21 um. From 6 to 5 um the orders swap.
test wires-1.15 {a route that must reach two heights takes the shorter order, both ways} -body {
    exec $python -c {import sys; sys.path.insert(0, 'layout'); import wires
for steps in (wires.rise(5, 6, 2, 12), wires.rise(6, 5, 2, 12)):
    print(steps, sum(abs(b - a) for a, b in steps))}
} -result "\[(5, 2), (2, 12), (12, 6)\] 19\n\[(6, 12), (12, 2), (2, 5)\] 19"

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test wires-2.1 {a missing GDS fails and writes no table} -body {
    lassign [measure [file join $folder absent.gds] absent] status output table
    list $status [string match "*absent.gds: no such file*" $output] [file exists $table]
} -result {1 1 0}

test wires-2.2 {a garbled GDS fails} -body {
    set garbled [file join $folder garbled.gds]
    set channel [open $garbled w]
    puts $channel "not a stream"
    close $channel
    lassign [measure $garbled garbled] status output table
    list $status [string match "*not a GDS stream*" $output] [file exists $table]
} -result {1 1 0}

test wires-2.3 {a truncated GDS fails} -body {
    set truncated [file join $folder truncated.gds]
    set channel [open $near_first rb]
    set bytes [read $channel]
    close $channel
    set channel [open $truncated wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    lassign [measure $truncated truncated] status output table
    list $status [string match "*unreadable*" $output] [file exists $table]
} -result {1 1 0}

test wires-2.4 {a layout without the label RFIN fails} -body {
    lassign [measure [draw no_rfin_label -rd omit=RFIN] no_rfin_label] status output table
    list $status [string match "*no label RFIN*" $output] [file exists $table]
} -result {1 1 0}

test wires-2.5 {a layout whose RFIN does not reach Cin fails} -body {
    lassign [measure [draw no_rfin_bar -rd omit=rfin_bar] no_rfin_bar] status output table
    list $status [string match "*route rfin: *0 capacitors on its net*" $output] [file exists $table]
} -result {1 1 0}

test wires-2.6 {a layout without the GNDE bar fails} -body {
    lassign [measure [draw no_gnde_bar -rd omit=gnde_bar] no_gnde_bar] status output table
    list $status [string match "*route gnde: *0 spiral leads on its net*" $output] [file exists $table]
} -result {1 1 0}

test wires-2.7 {a layout without the top cell fails} -body {
    set status [catch {exec $python layout/wires.py $near_first --top lna 2>@1} output]
    list $status [string match "*no cell lna*" $output]
} -result {1 1}

test wires-2.8 {a strap without its cuts to the VCC bar fails} -body {
    lassign [measure [draw no_strap_cuts -rd omit=strap_cuts] no_strap_cuts] status output table
    list $status [string match "*route vcc: *0 capacitors on its net*" $output] [file exists $table]
} -result {1 1 0}

test wires-2.9 {a strap cut to TopMetal2 in two places fails} -body {
    lassign [measure [draw second_joint -rd extra=second_joint] second_joint] status output table
    list $status [string match "*route vcc: *strap of the capacitor plate is cut to TopMetal2 in 2 places*" $output] \
        [file exists $table]
} -result {1 1 0}

test wires-2.10 {collectors without their cuts up to the tank line fail} -body {
    lassign [measure [draw no_collector_cuts -rd omit=collector_cuts] no_collector_cuts] status output table
    list $status [string match "*route tank_line: *no npn13G2 with its C on the net*" $output] [file exists $table]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Wire resistance in the extraction
# ----------------------------------------------------------------------------

lassign [list [catch {exec sh layout/extract.sh $near_first wire_case [file join $folder case.spice] \
    "GNDE VCC RFIN RFOUT GND" GND 2>@1} extract_output] [file join $folder case.spice]] extract_status netlist

# Resistance between two nodes of the written netlist over its wire
# resistors, which must form a tree between them.
proc wire_ohms {netlist from to} {
    set next [dict create]
    set edges 0
    foreach line [split [read_file $netlist] \n] {
        if {[regexp {^Rwire\S* (\S+) (\S+) (\S+)$} $line -> a b ohms]} {
            dict lappend next $a [list $b $ohms]
            dict lappend next $b [list $a $ohms]
        }
    }
    set reached [dict create $from 0.0]
    set queue [list $from]
    set links 0
    while {[llength $queue] > 0} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {![dict exists $next $node]} { continue }
        foreach edge [dict get $next $node] {
            lassign $edge other ohms
            incr links
            if {[dict exists $reached $other]} { continue }
            dict set reached $other [expr {[dict get $reached $node] + $ohms}]
            lappend queue $other
        }
    }
    if {$links / 2 != [dict size $reached] - 1} { error "the wire resistors at $from form a loop" }
    if {![dict exists $reached $to]} { error "no wire resistor joins $from to $to" }
    return [dict get $reached $to]
}

# The node of the element that names MODEL, on the net NET.
proc terminal_on {netlist model net} {
    foreach line [split [read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact $words $model] < 0} { continue }
        foreach node [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]] {
            if {[regsub {\.[nt]\d+$} $node ""] eq $net} { return $node }
        }
    }
    error "no $model on net $net in $netlist"
}

test wires-3.1 {the extraction of the case runs} -body {
    list $extract_status [file exists $netlist]
} -result {0 1}

# Hand value 0.018 ohm * 80/4 = 0.36 ohm; a factor of 2 either way lies
# outside 0.75 to 1.33 of it.
test wires-3.2 {RFIN carries the resistance of its 80 by 4 um TopMetal1 from its pin to Cin} -body {
    set ohms [wire_ohms $netlist RFIN [terminal_on $netlist cap_cmim RFIN]]
    expr {$ohms > 0.75 * 0.36 && $ohms < 1.33 * 0.36 ? "within" : $ohms}
} -result within

# Hand value 0.011 ohm * 160/8 = 0.22 ohm, between the pin and the spiral.
test wires-3.3 {GNDE carries the resistance of its 160 by 8 um TopMetal2 from its pin to Le} -body {
    set ohms [wire_ohms $netlist GNDE [terminal_on $netlist inductor2 GNDE]]
    expr {$ohms > 0.75 * 0.22 && $ohms < 1.33 * 0.22 ? "within" : $ohms}
} -result within

test wires-3.4 {the spiral on GNDE sits on a piece of its own, not on the pin} -body {
    string equal [terminal_on $netlist inductor2 GNDE] GNDE
} -result 0

cleanupTests
