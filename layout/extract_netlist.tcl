# ============================================================================
# extract_netlist.tcl    project netlist from Magic's extraction files
# ============================================================================
#
# tclsh layout/extract_netlist.tcl FOLDER TOP OUT PORTS GROUND SOURCE
#
# Reads what layout/extract.tcl wrote in FOLDER and writes OUT, a
# subcircuit TOP with the ports in the order given. SOURCE names the GDS
# in the header. Inner nets keep the names of their labels in the layout.

source [file join [file dirname [file dirname [file normalize [info script]]]] models spiral.tcl]

namespace eval extract {
    # Kit devices that pass through, with the parameters that are kept.
    variable kept {
        cap_cmim       {w l}
        rppd           {w l b ps}
        sg13_lv_nmos   {w l ng m as ad ps pd}
        sg13_lv_pmos   {w l ng m as ad ps pd}
    }

    # Names of the nets of the extraction, for the pieces that extresist names.
    variable nets [dict create]

    # Nets that are written as one node, without wire resistance.
    variable lumped [dict create]
}

proc extract::fail {message} {
    error "extract_netlist: $message"
}

proc extract::read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc extract::dict_get {dictionary key default} {
    if {[dict exists $dictionary $key]} { return [dict get $dictionary $key] }
    return $default
}

# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------

# Cards of one netlist, continuation lines joined and comments dropped, as
# a dict from subcircuit name to its element lines.
proc extract::read_spice {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set parts [dict create]
    set inside ""
    foreach line [split $text \n] {
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            dict set parts $inside {}
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$first eq ".end"} {
            break
        } elseif {$inside ne ""} {
            dict lappend parts $inside $words
        } elseif {[string index $first 0] ne "."} {
            fail "$path: a card outside any subcircuit: $line"
        }
    }
    return $parts
}

# Value of a SPICE number such as 1.2f or 15.0077.
proc extract::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $word -> value unit]} {
        fail "'$word' is no number"
    }
    set scale 1.0
    if {$unit ne ""} { set scale [dict get $scales [string tolower $unit]] }
    return [expr {$value * $scale}]
}

# Splits an element into its name, its other plain words and its key=value
# parameters.
proc extract::element {words} {
    set nodes {}
    set values [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    return [list [lindex $words 0] $nodes $values]
}

# Magic names the pieces of a net with resistance NET.t1, NET.n2 and so
# on, and drops the # of a made-up name such as a_10_20#.
proc extract::net_of {node} {
    variable nets
    if {![regsub {\.[nt]\d+$} $node "" net]} { return $node }
    if {![dict exists $nets $net] && [dict exists $nets $net#]} { return $net# }
    return $net
}

# A node of a net without wire resistance is the net itself.
proc extract::lump {node} {
    variable lumped
    set net [net_of $node]
    if {[dict exists $lumped $net]} { return $net }
    return $node
}

proc extract::metres {value} {
    return "[format %.6g [expr {$value * 1e6}]]u"
}

proc extract::read_rows {path width} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != $width} { fail "$path: cannot read '$line'" }
        lappend rows $line
    }
    return $rows
}

# The spiral's parameters come from the text that the PCell draws in its
# cell. The drawn TopMetal2 must have the model's area for them within 10
# percent, so that a text that no longer describes the metal stops the run.
proc extract::check_spiral {cell w s d turns area} {
    if {[catch {spiral::check $w $s $d $turns} problem]} { fail "spiral cell $cell: $problem" }
    set model [dict get [spiral::geometry $w $s $d $turns] area_tm2]
    set ratio [expr {$area / $model}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        fail [format "spiral cell %s has %.4g um2 of TopMetal2, %.3g times the model's for its text %s" \
            $cell [expr {$area * 1e12}] $ratio "w=$w s=$s d=$d nr_r=$turns"]
    }
}

# ext2spice names the port of a spiral cell after the net that it joins,
# which is the name of the net's first piece, the pin where the net has one.
# extresist keeps the port as a piece of its own, named CELL_USE/PORT in its
# .res.ext file, so each of its wire resistors is found there and hung on a
# new piece that carries the spiral's terminal. Otherwise the spiral would
# sit on the pin, past the resistance of the wire between them.
proc extract::spiral_pieces {path blackbox resistors} {
    variable lumped
    set links {}
    foreach {- a b ohms} [regexp -all -line -inline {^resist "([^"]+)" "([^"]+)" (\S+)$} [read_text $path]] {
        lappend links [list $a $b [number $ohms]]
    }
    set highest [dict create]
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {[regexp {^(.*)\.t(\d+)$} $node -> net index] && $index > [dict_get $highest $net -1]} {
                dict set highest $net $index
            }
        }
    }
    set claimed [dict create]
    set calls {}
    foreach call $blackbox {
        lassign $call instance cell terminals
        set placed {}
        foreach terminal $terminals port {p m} {
            set net [net_of $terminal]
            if {[dict exists $lumped $net]} {
                lappend placed $terminal
                continue
            }
            set piece ""
            set bare [string map {# ""} $terminal]
            foreach link $links {
                lassign $link a b ohms
                if {$a eq "$instance/$port"} {
                    set partner $b
                } elseif {$b eq "$instance/$port"} {
                    set partner $a
                } else {
                    continue
                }
                set partner [string map {# ""} $partner]
                set best ""
                set index 0
                foreach resistor $resistors {
                    lassign $resistor first second value
                    set ends [lsort [list [string map {# ""} $first] [string map {# ""} $second]]]
                    if {![dict exists $claimed $index] && $ends eq [lsort [list $bare $partner]]} {
                        set miss [expr {abs($value - $ohms)}]
                        if {$best eq "" || $miss < [lindex $best 1]} { set best [list $index $miss] }
                    }
                    incr index
                }
                if {$best eq ""} { fail "no wire resistor of Magic's netlist joins spiral port $instance/$port to $partner" }
                if {$piece eq ""} {
                    set number [expr {[dict_get $highest $net -1] + 1}]
                    dict set highest $net $number
                    set piece $net.t$number
                }
                set index [lindex $best 0]
                dict set claimed $index 1
                set resistor [lindex $resistors $index]
                set end [expr {[string map {# ""} [lindex $resistor 0]] eq $bare ? 0 : 1}]
                lset resistors $index $end $piece
            }
            lappend placed [expr {$piece eq "" ? $terminal : $piece}]
        }
        lappend calls [list $instance $cell $placed]
    }
    return [list $calls $resistors]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc extract::write {folder top out ports ground source} {
    variable kept
    variable nets
    set nets [dict create]

    # The flat cell holds the circuit; the other subcircuits are the black boxes.
    set name  ${top}_flat
    set parts [read_spice [file join $folder rc.spice]]
    if {![dict exists $parts $name]} { fail "rc.spice has no subcircuit $name" }
    set cards [dict get $parts $name]
    if {[llength $cards] == 0} { fail "rc.spice holds an empty $name" }

    set substrate [read_rows [file join $folder substrate.txt] 1]
    if {[llength $substrate] != 1} { fail "substrate.txt names [llength $substrate] nets, not the one substrate net" }
    set substrate [lindex $substrate 0]
    if {$substrate ne $ground} {
        fail "the substrate is net $substrate, not $ground; it needs a substrate contact on net $ground"
    }
    set spirals [dict create]
    foreach row [read_rows [file join $folder spirals.txt] 7] {
        lassign $row cell w s d turns farads area
        check_spiral $cell $w $s $d $turns [number $area]
        dict set spirals $cell [list $w $s $d $turns [number $farads]]
    }
    if {[dict size $spirals] == 0} { fail "no spiral in spirals.txt" }
    set windows [dict create]
    foreach row [read_rows [file join $folder emitters.txt] 3] {
        lassign $row node emitter base
        dict set windows $node [list $emitter $base]
    }

    # Ground capacitance per net in the plain extraction. extresist adds
    # each coupling capacitor to ground once more, so the ground
    # capacitors of the resistance extraction are scaled to these sums.
    set plain [dict create]
    set plain_parts [read_spice [file join $folder c.spice]]
    if {![dict exists $plain_parts $name]} { fail "c.spice has no subcircuit $name" }
    foreach words [dict get $plain_parts $name] {
        lassign [element $words] - nodes
        set letter [string toupper [string index [lindex $words 0] 0]]
        foreach node [lrange $nodes 0 [expr {$letter eq "X" ? "end-1" : 1}]] { dict set nets $node 1 }
        if {$letter ne "C"} { continue }
        lassign $nodes a b value
        set farads [number $value]
        if {$a eq $ground} { lassign [list $b $a] a b }
        if {$b eq $ground && $a ne $ground} {
            dict set plain $a [expr {[dict_get $plain $a 0.0] + $farads}]
        }
    }

    # Elements of the resistance extraction.
    set devices   {}
    set bipolars  {}
    set blackbox  {}
    set resistors {}
    set coupling  {}
    set grounded  {}
    foreach words $cards {
        set letter [string toupper [string index [lindex $words 0] 0]]
        lassign [element $words] label nodes values
        switch -- $letter {
            R {
                if {[llength $nodes] != 3 || [dict size $values] != 0} { fail "cannot read resistor '$words'" }
                lappend resistors [list {*}[lrange $nodes 0 1] [number [lindex $nodes 2]]]
            }
            C {
                if {[llength $nodes] != 3 || [dict size $values] != 0} { fail "cannot read capacitor '$words'" }
                lassign $nodes a b value
                set farads [number $value]
                if {[net_of $a] eq [net_of $b]} { continue }
                if {[net_of $a] eq $ground} { lassign [list $b $a] a b }
                if {[net_of $b] eq $ground} {
                    lappend grounded [list $a $b $farads]
                } else {
                    lappend coupling [list $a $b $farads]
                }
            }
            X {
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[dict exists $spirals $model]} {
                    if {[llength $nodes] != 2} { fail "spiral $label has [llength $nodes] terminals" }
                    lappend blackbox [list [string range $label 1 end] $model $nodes]
                } elseif {$model eq "npn13g2"} {
                    lappend bipolars [list $label $nodes $values]
                } elseif {[dict exists $kept $model]} {
                    lappend devices [list $label $nodes $model $values]
                } else {
                    fail "Magic found a device that the writer does not know: $words"
                }
            }
            default { fail "cannot read '$words'" }
        }
    }
    if {[llength $blackbox] == 0} { fail "the extraction holds no spiral call" }

    # extresist cannot find the terminals of an npn13G2 and hangs them on
    # one end of the net's resistor network, which can put a bias current
    # through wire that it never flows in. Every net at a bipolar terminal
    # is therefore one node without wire resistance, as signoff's own
    # extraction keeps it.
    variable lumped [dict create]
    foreach bipolar $bipolars {
        lassign $bipolar label nodes
        lassign $nodes collector base node bulk
        if {![dict exists $windows $node]} { fail "npn13G2 $label has an emitter $node with no window" }
        foreach net [list [net_of $collector] [net_of $base] [lindex [dict get $windows $node] 0] [net_of $bulk]] {
            dict set lumped $net 1
        }
    }
    lassign [spiral_pieces [file join $folder $name.res.ext] $blackbox $resistors] blackbox resistors

    # Each element goes out as {name nodes rest}.
    set elements {}

    # Bipolars: each device gets the emitter net and the count of windows
    # that share its base and emitter nets.
    set count [dict create]
    foreach window [dict values $windows] { dict incr count $window }
    set users [dict create]
    foreach bipolar $bipolars {
        lassign $bipolar label nodes
        dict lappend users [dict get $windows [lindex $nodes 2]] $bipolar
    }
    foreach key [dict keys $count] {
        if {![dict exists $users $key]} { fail "emitter windows on nets $key belong to no npn13G2" }
    }
    dict for {key group} $users {
        set windows_here [dict get $count $key]
        foreach bipolar $group {
            lassign $bipolar label nodes values
            foreach size {le we} {
                if {![dict exists $values $size]} { fail "Magic's card of npn13G2 $label has no $size" }
                number [dict get $values $size]
            }
        }
        # The windows are shared out evenly, which holds only where every
        # device of the group has the same emitter size.
        lassign [lindex $group 0] first - reference
        foreach bipolar [lrange $group 1 end] {
            lassign $bipolar label - values
            foreach size {le we} {
                set a [number [dict get $reference $size]]
                set b [number [dict get $values $size]]
                if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
                    fail [format "npn13G2 %s (Magic's le=%s we=%s) and %s (le=%s we=%s) share the %d windows\
                        on emitter and base nets %s but differ in %s" $first [dict get $reference le] \
                        [dict get $reference we] $label [dict get $values le] [dict get $values we] \
                        $windows_here $key $size]
                }
            }
        }
        if {$windows_here % [llength $group] != 0} {
            fail "[llength $group] npn13G2 on emitter and base nets $key share $windows_here windows unevenly"
        }
        set emitters [expr {$windows_here / [llength $group]}]
        foreach bipolar $group {
            lassign $bipolar label nodes values
            set nodes [lmap node [lreplace $nodes 2 2 [lindex $key 0]] {lump $node}]
            # Magic writes the emitter's length as we and its width as le.
            lappend elements [list X[string range $label 1 end] $nodes \
                [list npn13G2 Nx=$emitters le=[dict get $values we] we=[dict get $values le]]]
        }
    }

    # Other kit devices.
    set wired [dict create]
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {![dict exists $lumped [net_of $node]]} { dict set wired $node 1 }
        }
    }
    foreach device $devices {
        lassign $device label nodes model values
        set nodes [lmap node $nodes {lump $node}]
        set rest [list $model]
        foreach key [dict get $kept $model] {
            if {[dict exists $values $key]} { lappend rest $key=[dict get $values $key] }
        }
        # Where Magic's wires hold a resistor's contacts, postsim=1 leaves
        # them out of the model. pre_layout=0 is the kit's MOS setting for an
        # extracted netlist, which drops its allowance for gate fringe and
        # overlap capacitance.
        switch -glob -- $model {
            rppd {
                if {[dict exists $wired [lindex $nodes 0]] && [dict exists $wired [lindex $nodes 1]]} {
                    lappend rest postsim=1
                }
            }
            sg13_* { lappend rest pre_layout=0 }
        }
        lappend elements [list $label $nodes $rest]
    }

    # Spirals: the black box with its shunt branches off, and Magic's
    # capacitance of the spiral alone, half at each terminal, returned to
    # ground through the substrate resistance of spiral_substrate. The
    # resistance is written as a number from models/spiral.tcl, since
    # signoff reads the netlist without models/inductors.lib and refuses a
    # call of spiral_substrate as undefined.
    set spiral_total 0.0
    foreach call $blackbox {
        lassign $call instance cell terminals
        set terminals [lmap node $terminals {lump $node}]
        lassign [dict get $spirals $cell] w s d turns farads
        set spiral_total [expr {$spiral_total + $farads}]
        set ohms [format %.6g [spiral::substrate_end $w $s $d $turns]]
        set size [list w=[metres $w] s=[metres $s] d=[metres $d] nr_r=$turns]
        lappend elements [list X$instance [list {*}$terminals $ground] [list inductor2 {*}$size shunt=0]]
        foreach terminal $terminals side {p m} {
            set node ${instance}_${side}_oxide
            lappend elements [list Coxide_${instance}_$side [list $terminal $node] [format %.6g [expr {$farads / 2}]]]
            lappend elements [list Rsubstrate_${instance}_$side [list $node $ground] $ohms]
        }
    }

    # Wires, with the ground capacitors scaled net by net.
    set found [dict create]
    foreach capacitor $grounded {
        set net [net_of [lindex $capacitor 0]]
        dict set found $net [expr {[dict_get $found $net 0.0] + [lindex $capacitor 2]}]
    }
    foreach net [dict keys $plain] {
        if {![dict exists $found $net]} { fail "net $net lost its ground capacitance in the resistance extraction" }
    }
    set kept_resistors 0
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {[dict exists $lumped [net_of $a]]} { continue }
        lappend elements [list Rwire$kept_resistors [list $a $b] [format %.6g [expr {max($ohms, 1e-3)}]]]
        incr kept_resistors
    }
    set wiring 0.0
    set k 0
    # Magic writes its capacitors in an order that varies from run to run.
    set coupling [lmap capacitor $coupling {
        lassign $capacitor a b farads
        if {[string compare $b $a] < 0} { lassign [list $b $a] a b }
        list $a $b $farads
    }]
    foreach capacitor [lsort -dictionary [concat $grounded $coupling]] {
        lassign $capacitor a b farads
        set net [net_of $a]
        set a [lump $a]
        set b [lump $b]
        if {$a eq $b} { continue }
        if {[net_of $b] eq $ground} {
            set farads [expr {$farads * [dict_get $plain $net 0.0] / [dict get $found $net]}]
        }
        if {$farads <= 0} { continue }
        set wiring [expr {$wiring + $farads}]
        lappend elements [list Cwire$k [list $a $b] [format %.6g $farads]]
        incr k
    }

    # Nodes held only by capacitors get a DC path, which ngspice needs.
    set held [dict create]
    foreach port $ports { dict set held $port 1 }
    foreach element $elements {
        if {[string index [lindex $element 0] 0] ne "C"} {
            foreach node [lindex $element 1] { dict set held $node 1 }
        }
    }
    set loose {}
    foreach element $elements {
        foreach node [lindex $element 1] {
            if {![dict exists $held $node] && $node ni $loose} { lappend loose $node }
        }
    }
    set k 0
    foreach node $loose {
        lappend elements [list Rloose$k [list $node $ground] 1e15]
        incr k
    }

    # Net names: every port gets one piece that bears its plain name.
    set pieces [dict create]
    foreach element $elements {
        foreach node [lindex $element 1] { dict set pieces [net_of $node] $node 1 }
    }
    set final [dict create]
    dict for {net members} $pieces {
        foreach node [dict keys $members] { dict set final $node $node }
    }
    foreach port $ports {
        if {![dict exists $pieces $port]} {
            fail "port $port is no net of the extraction; its label is missing or it is shorted to another port"
        }
        set members [dict get $pieces $port]
        if {![dict exists $members $port]} {
            dict set final [lindex [lsort -dictionary [dict keys $members]] 0] $port
        }
    }

    # Output.
    set text {}
    lappend text "* [file tail $out] generated by layout/extract.sh from $source; do not edit"
    lappend text "* Magic [magic_version $folder] RC extraction: extresist threshold 0, tolerance 1e-6, simplify off;"
    lappend text "* ext2spice lvs, blackbox on, extresist on, cthresh 0, rthresh 0. Ground capacitors are"
    lappend text "* scaled per net to the extraction without resistance, since extresist counts coupling twice."
    lappend text "* inductor2 spirals are black boxes with shunt=0 and w, s, d, nr_r from the PCell's text in"
    lappend text "* each spiral cell. Magic's capacitance of each spiral alone sits at its terminals, half at"
    lappend text "* each, through the substrate resistance of spiral_substrate."
    lappend text "* Nets at npn13G2 terminals carry no wire resistance, since extresist cannot place them."
    lappend text [format "* wiring %.4g fF, spirals %.4g fF, %d wire resistors" \
        [expr {$wiring * 1e15}] [expr {$spiral_total * 1e15}] $kept_resistors]
    lappend text ""
    lappend text ".subckt $top $ports"
    foreach element $elements {
        lassign $element label nodes rest
        lappend text [join [list $label {*}[lmap node $nodes {dict get $final $node}] {*}$rest]]
    }
    lappend text ".ends $top"
    set channel [open $out.part w]
    puts $channel [join $text \n]
    close $channel
    file rename -force $out.part $out
    return [list $wiring $spiral_total $kept_resistors]
}

proc extract::magic_version {folder} {
    set log [file join $folder magic.log]
    if {[file readable $log] && [regexp {Magic (\d+\.\d+) revision (\d+)} [read_text $log] -> version revision]} {
        return $version.$revision
    }
    return ""
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh layout/extract_netlist.tcl FOLDER TOP OUT PORTS GROUND SOURCE"
        exit 2
    }
    if {[catch {extract::write {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result wiring spirals resistors
    puts [format "extract_netlist: %s, wiring %.4g fF, spirals %.4g fF, %d wire resistors" \
        [lindex $argv 2] [expr {$wiring * 1e15}] [expr {$spirals * 1e15}] $resistors]
}
