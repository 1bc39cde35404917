# ============================================================================
# wiring.tcl    layout allowances of the spec from an extracted netlist
# ============================================================================

package require Tcl 8.6

namespace eval ::sasha::wiring {
    namespace export allowances read_netlist

    # The nets of the allowances in the order that settles a capacitor
    # between two of them: it counts to the later one. The pairs below
    # have keys of their own.
    variable nets {
        RFIN   wiring_rfin
        base   wiring_base
        emit   wiring_emitter
        mid    wiring_mid
        tank   wiring_tank
        RFOUT  wiring_rfout
    }
    variable pairs {
        {base emit}  wiring_base_emitter
        {emit mid}   wiring_emitter_mid
    }
}

# The net of a node of the project's extraction: extresist names the
# pieces of a net NET.tN or NET.nN, and extract_netlist.tcl NET__N.
proc ::sasha::wiring::Net {node} {
    regsub {__.*$} $node {} node
    regsub {\.[tn][0-9]+$} $node {} node
    return $node
}

# Wiring capacitors Cwire of an extracted netlist as a list of two nets and
# farads. The capacitance that the extraction writes for each spiral at its
# terminals stands for the model's oxide capacitance, which the schematic
# carries too, and is left out. A netlist without wiring capacitors is
# refused.
proc ::sasha::wiring::read_netlist {path} {
    if {![file readable $path]} {
        error "$path: the extracted netlist cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set capacitors {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {![regexp {^Cwire} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
            error "$path:$row: '$line' is not a wiring capacitor of two nodes and farads"
        }
        lassign $fields - a b farads
        lappend capacitors [list [Net $a] [Net $b] [expr {double($farads)}]]
    }
    if {[llength $capacitors] == 0} {
        error "$path: the netlist holds no wiring capacitor Cwire"
    }
    return $capacitors
}

# The allowances in farads, keyed by spec key.
proc ::sasha::wiring::allowances {capacitors} {
    variable nets
    variable pairs
    set result [dict create]
    foreach key {wiring_rfin wiring_base wiring_base_emitter wiring_emitter
                 wiring_emitter_mid wiring_mid wiring_tank wiring_rfout} {
        dict set result $key 0.0
    }
    set order [dict keys $nets]
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        set key ""
        foreach {pair name} $pairs {
            if {[lsort [list $a $b]] eq [lsort $pair]} {
                set key $name
            }
        }
        if {$key eq ""} {
            set place -1
            foreach net [list $a $b] {
                set place [expr {max($place, [lsearch -exact $order $net])}]
            }
            if {$place < 0} {
                continue
            }
            set key [dict get $nets [lindex $order $place]]
        }
        dict set result $key [expr {[dict get $result $key] + $farads}]
    }
    return $result
}
