# ============================================================================
# extract.tcl    Magic RC extraction with the spirals as black boxes
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/extract.tcl
#
# Run by layout/extract.sh, which sets EXTRACT_GDS, EXTRACT_TOP and
# EXTRACT_FOLDER and then writes the netlist with layout/extract_netlist.tcl.
#
# A spiral is a cell that carries the text inductor2 of the kit's PCell.
# Its w, s, d and nr_r are read from the parameter text that the PCell
# draws beside it, and its capacitance comes from a Magic extraction of
# the cell alone.

crashbackups stop
drc off

set obstructions {obswell obsactive obspoly obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc fail {message} {
    error "extract.tcl: $message"
}

proc own_labels {cell} {
    load $cell
    select top cell
    select area
    set texts {}
    foreach entry [lindex [what -list] 1] {
        if {[lindex $entry 2] eq ""} { lappend texts [lindex $entry 0] }
    }
    select clear
    return $texts
}

proc hierarchy {cell} {
    set found {}
    foreach child [cellname list children $cell] {
        if {$child ni $found} { lappend found $child }
        foreach below [hierarchy $child] {
            if {$below ni $found} { lappend found $below }
        }
    }
    return $found
}

# Magic's .ext files give lengths in units of lscale centimicrons.
proc ext_unit {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^scale \S+ \S+ (\S+)$} $text -> lscale]} {
        fail "$path has no scale line"
    }
    return [list [expr {$lscale / 100.0}] $text]
}

# Every name in an .ext file, mapped to the name of its node line.
proc ext_names {text} {
    set nodes  [dict create]
    set parent [dict create]
    foreach {- name} [regexp -all -line -inline {^(?:node|substrate) "([^"]+)"} $text] {
        dict set nodes $name 1
        dict set parent $name $name
    }
    foreach {- first second} [regexp -all -line -inline {^equiv "([^"]+)" "([^"]+)"} $text] {
        foreach name [list $first $second] {
            if {![dict exists $parent $name]} { dict set parent $name $name }
        }
        set a [find_root $parent $first]
        set b [find_root $parent $second]
        if {$a eq $b} { continue }
        if {[dict exists $nodes $a]} { dict set parent $b $a } else { dict set parent $a $b }
    }
    set names [dict create]
    foreach name [dict keys $parent] { dict set names $name [find_root $parent $name] }
    return $names
}

proc find_root {parent name} {
    while {[dict get $parent $name] ne $name} { set name [dict get $parent $name] }
    return $name
}

proc write_lines {path lines} {
    set channel [open $path w]
    foreach line $lines { puts $channel $line }
    close $channel
}

if {[catch {

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

foreach key {EXTRACT_GDS EXTRACT_TOP EXTRACT_FOLDER} {
    if {![info exists ::env($key)] || $::env($key) eq ""} { fail "$key is not set" }
}
set gds    [file normalize $::env(EXTRACT_GDS)]
set top    $::env(EXTRACT_TOP)
set folder [file normalize $::env(EXTRACT_FOLDER)]
if {![file readable $gds]} { fail "cannot read $gds" }
cd $folder

extract do local
gds readonly true
gds read $gds
if {[cellname list exists $top] eq 0} { fail "$gds has no cell $top" }
set cells [hierarchy $top]

# ----------------------------------------------------------------------------
# Spiral cells
# ----------------------------------------------------------------------------

if {"inductor2" in [own_labels $top]} {
    fail "$top draws an inductor2 flat; the extraction needs each spiral as a cell of its own"
}
set spirals {}
set table   {}
foreach cell $cells {
    set texts [own_labels $cell]
    if {"inductor2" ni $texts} { continue }
    set parameters ""
    foreach text $texts {
        if {[regexp {width=([0-9.]+)\s+space=([0-9.]+)\s+diameter=([0-9.]+)\s+turns=([0-9]+)} $text -> w s d turns]} {
            set parameters [lmap value [list $w $s $d] {format %.6g [expr {$value * 1e-6}]}]
            lappend parameters $turns
        }
    }
    if {$parameters eq ""} { fail "spiral cell $cell has no parameter text of the inductor2 PCell" }
    lappend spirals $cell
    dict set table $cell $parameters
}
if {[llength $spirals] == 0} { fail "$top holds no inductor2 spiral" }

# ----------------------------------------------------------------------------
# Capacitance of each spiral alone
# ----------------------------------------------------------------------------

# The PCell's fill-exclusion layers read as obstruction types around the
# metal, which hide its fringe from Magic. The copy that is measured drops
# them, so that Magic counts the perimeter term as over open field.
foreach type $obstructions { tech unlock $type }
set rows {}
foreach cell $spirals {
    load $cell
    flatten ${cell}_alone
    load ${cell}_alone
    select top cell
    erase [join $obstructions ,]
    extract all
    lassign [ext_unit ${cell}_alone.ext] unit text
    # TopMetal2 is the resistance class of 11 mohm per square.
    if {![regexp -line {^resistclasses (.*)$} $text -> classes] || [set class [lsearch -exact $classes 11]] < 0} {
        fail "${cell}_alone.ext has no resistance class of TopMetal2"
    }
    set attofarads 0.0
    set area 0.0
    foreach line [regexp -all -line -inline {^node .*$} $text] {
        set attofarads [expr {$attofarads + [lindex $line 3]}]
        set area [expr {$area + [lindex $line [expr {7 + 2 * $class}]] * $unit * $unit * 1e-12}]
    }
    if {$attofarads <= 0} { fail "Magic finds no capacitance on spiral $cell" }
    lappend rows [join [list $cell {*}[dict get $table $cell] [format %.6g [expr {$attofarads * 1e-18}]] [format %.6g $area]]]
}

# ----------------------------------------------------------------------------
# Black boxes
# ----------------------------------------------------------------------------

# The PCell draws both leads to the bottom edge of its cell, LA on the left
# and LB on the right, and its pins are the lowest 2 um of each lead. Each
# spiral becomes an abstract cell that holds only those pins, as ports p
# and m, so that Magic neither shorts them nor sees the spiral's metal.
foreach cell $spirals {
    load $cell
    select top cell
    lassign [box values] left bottom right top_edge
    set middle [expr {($left + $right) / 2.0}]
    set pins {}
    foreach side [list [list $left $middle] [list $middle $right]] {
        set found ""
        foreach layer {metal7 metal6} {
            box values [lindex $side 0] $bottom [lindex $side 1] [expr {$bottom + 2.0}]
            select clear
            select area $layer
            if {$layer in [lindex [what -list] 0]} {
                set found [list $layer {*}[select bbox]]
                break
            }
        }
        if {$found eq ""} { fail "spiral cell $cell has no lead at its bottom edge" }
        lappend pins $found
    }
    select clear
    box values $left $bottom $right $top_edge
    erase *
    erase labels
    foreach pin $pins name {p m} index {1 2} {
        set layer [lindex $pin 0]
        box values {*}[lrange $pin 1 4]
        paint $layer
        label $name c $layer
        port make $index
    }
    property LEFview TRUE
}

# ----------------------------------------------------------------------------
# Flat copy
# ----------------------------------------------------------------------------

# Every cell but the spirals is flattened, since Magic finds a device only
# where its layers share a cell. flatten keeps whole any cell with ports,
# the top among them, so their ports become plain labels first.
load $top
select top cell
set pins {}
for {set index [port first]} {$index != -1} {set index [port $index next]} {
    if {![string is integer -strict $index] || [dict exists $pins $index]} { fail "cannot list the ports of $top" }
    dict set pins $index [port $index name]
}
foreach cell [list $top {*}$cells] {
    if {$cell in $spirals} { continue }
    load $cell
    select top cell
    while {[set index [port first]] != -1} { port $index remove }
}
load $top
select top cell
flatten -nolabels -dotoplabels -nosubcircuit ${top}_flat
load ${top}_flat
select top cell
unexpand
select area
set kept [lsort -unique [lmap use [lindex [what -list] 2] {lindex $use 1}]]
select clear
foreach cell $kept {
    if {$cell ni $spirals} { fail "cell $cell was not flattened" }
}

# The pins of the top become ports of the flat cell again. extresist starts
# a net's resistance at its port, and a net such as RFIN or GNDE, which
# reaches no source or drain of a device, has no other place to start and
# would be left without wire resistance.
foreach {index name} $pins {
    select clear
    findlabel $name
    port make $index
}
select clear

# ----------------------------------------------------------------------------
# Emitters
# ----------------------------------------------------------------------------

# Magic takes one emitter window of an npn13G2 as its emitter and leaves it
# unconnected. Each window gets a label on the metal above it and one on
# the base around it, so that the writer can count the windows of each
# device and connect its emitter.
extract all
lassign [ext_unit ${top}_flat.ext] unit text
set windows {}
foreach {- node x y} [regexp -all -line -inline {^node "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) gec } $text] {
    set k [llength $windows]
    set xu [expr {($x + 1) * $unit}]
    set yu [expr {($y + 1) * $unit}]
    box values $xu $yu $xu $yu
    label emitter_window_$k c metal1
    label base_window_$k c npn
    lappend windows [list $node emitter_window_$k base_window_$k]
}

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

extract all
lassign [ext_unit ${top}_flat.ext] unit text
set names [ext_names $text]
if {![regexp -line {^substrate "([^"]+)"} $text -> substrate]} { fail "Magic wrote no substrate node" }
if {[dict exists $names $substrate]} { set substrate [dict get $names $substrate] }
set lines {}
foreach window $windows {
    lassign $window node emitter base
    foreach label [list $emitter $base] {
        if {![dict exists $names $label]} { fail "Magic lost the label $label of an npn13G2 emitter" }
    }
    lappend lines "$node [dict get $names $emitter] [dict get $names $base]"
}

# Plain netlist. The lvs settings keep the hierarchy, so that each black
# box is written as a call, and cthresh 0 keeps every capacitor.
ext2spice lvs
ext2spice blackbox on
ext2spice cthresh 0
ext2spice -o c.spice

# Wire resistance, every piece kept: no threshold and no simplification.
extresist threshold 0
extresist tolerance 1e-6
extresist simplify off
extresist all
ext2spice extresist on
ext2spice rthresh 0
ext2spice -o rc.spice

# Cell, w, s, d (m), nr_r, capacitance (F) and TopMetal2 area (m2) of each
# spiral; Magic's node, emitter net and base net of each emitter window;
# the net of the substrate.
write_lines spirals.txt   $rows
write_lines emitters.txt  $lines
write_lines substrate.txt [list $substrate]

} problem]} {
    puts stderr "Error: $problem"
    exit 1
}
exit 0
