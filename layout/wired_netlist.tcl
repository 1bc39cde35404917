# ============================================================================
# wired_netlist.tcl    extracted netlist with the wires of layout/wires.py
# ============================================================================
#
# tclsh layout/wired_netlist.tcl NETLIST WIRES OUT
#
# Each route of WIRES becomes a series inductor, and a series resistor where
# the extraction holds its net as one node, between the element that its cut
# names and the rest of its net. Magic's wire resistance stays where it is.
# Routes that cut one net at different elements each take their own, as the
# tank line takes the collectors of Q2 off the tank node and the tank route
# takes Cout, while Ld and Cd stay on it.

namespace eval wired {}

proc wired::fail {message} {
    error "wired_netlist: $message"
}

proc wired::read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Magic names the pieces of a net with resistance NET.t1, NET.n2 and so on.
proc wired::net_of {node} {
    regsub {\.[nt]\d+$} $node "" net
    return $net
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The subcircuit of NETLIST as {header elements}: its .subckt line and each
# element as {name nodes model rest}, where model is "" for R, C and L.
proc wired::read_netlist {path} {
    set lines [split [regsub -all {\n\+} [read_text $path] " "] \n]
    set header ""
    set elements {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$header ne ""} { fail "$path holds more than one subcircuit" }
            set header $line
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} { fail "$path: a line outside the subcircuit: $line" }
        set name [lindex $words 0]
        switch -- [string toupper [string index $name 0]] {
            X {
                set rest [lsearch -all -inline -glob [lrange $words 1 end] *=*]
                set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
                if {[llength $plain] < 2} { fail "$path: cannot read '$line'" }
                lappend elements [list $name [lrange $plain 0 end-1] [lindex $plain end] $rest]
            }
            R - C - L {
                if {[llength $words] != 4} { fail "$path: cannot read '$line'" }
                lappend elements [list $name [lrange $words 1 2] "" [lrange $words 3 end]]
            }
            default { fail "$path: cannot read '$line'" }
        }
    }
    if {$header eq ""} { fail "$path holds no subcircuit" }
    if {[llength $elements] == 0} { fail "$path holds an empty subcircuit" }
    return [list $header $elements]
}

# Rows of WIRES as {route net cut l_nh r_ohm}.
proc wired::read_wires {path} {
    set columns {}
    set rows {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[string index $line 0] eq "#"} {
            set words [regexp -all -inline {\S+} [string range $line 1 end]]
            if {[lindex $words 0] eq "route"} { set columns $words }
            continue
        }
        if {$columns eq ""} { fail "$path has no column line" }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} { fail "$path: cannot read '$line'" }
        set row [dict create]
        foreach column $columns word $words { dict set row $column $word }
        foreach column {l_nh r_ohm} {
            if {![dict exists $row $column]} { fail "$path has no column $column" }
            set value [dict get $row $column]
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path: $column of route [dict get $row route] is '$value', not a positive number"
            }
        }
        lappend rows [list [dict get $row route] [dict get $row net] [dict get $row cut] \
            [dict get $row l_nh] [dict get $row r_ohm]]
    }
    if {[llength $rows] == 0} { fail "$path holds no route" }
    return $rows
}

# ----------------------------------------------------------------------------
# Cuts
# ----------------------------------------------------------------------------

# The elements that a cut names, each as {index terminal}: the one spiral
# call with a terminal on the net, the one capacitor on the net (with its
# other plate on a second net where the cut names one), or the collector of
# every npn13G2 on the net.
proc wired::cut_points {elements net cut} {
    lassign [split $cut /] model qualifier
    set found {}
    set index 0
    foreach element $elements {
        lassign $element name nodes kind
        if {$kind eq $model} {
            switch -- $model {
                inductor2 {
                    foreach terminal [lrange $nodes 0 1] {
                        if {[net_of $terminal] eq $net} { lappend found [list $index $terminal] }
                    }
                }
                cap_cmim {
                    foreach terminal $nodes other [lreverse $nodes] {
                        if {[net_of $terminal] eq $net && ($qualifier eq "" || [net_of $other] eq $qualifier)} {
                            lappend found [list $index $terminal]
                        }
                    }
                }
                npn13G2 {
                    if {$qualifier ne "collector"} { fail "cut $cut names no npn13G2 terminal" }
                    if {[net_of [lindex $nodes 0]] eq $net} { lappend found [list $index [lindex $nodes 0]] }
                }
                default { fail "cut $cut names no known element" }
            }
        }
        incr index
    }
    if {$model ni {inductor2 cap_cmim npn13G2}} { fail "cut $cut names no known element" }
    if {[llength $found] == 0} { fail "no $cut on net $net" }
    if {$model ne "npn13G2" && [llength $found] > 1} {
        fail "[llength $found] of $cut on net $net, where the route needs one"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

proc wired::write {netlist wires out} {
    lassign [read_netlist $netlist] header elements
    set rows [read_wires $wires]

    # Nets that Magic's resistance extraction left as one node.
    set resistive [dict create]
    foreach element $elements {
        lassign $element name nodes
        if {[string match Rwire* $name]} {
            foreach node $nodes { dict set resistive [net_of $node] 1 }
        }
    }

    set added {}
    set notes {}
    foreach row $rows {
        lassign $row route net cut nh ohms
        set node route_$route
        set points [cut_points $elements $net $cut]
        set joined [lindex $points 0 1]
        foreach point $points {
            lassign $point index terminal
            if {$terminal ne $joined} { fail "the $cut elements on net $net sit on more than one node" }
            set element [lindex $elements $index]
            set nodes [lindex $element 1]
            lset elements $index 1 [lreplace $nodes [lsearch -exact $nodes $terminal] [lsearch -exact $nodes $terminal] $node]
            # A spiral's oxide capacitor at that terminal moves with it.
            set oxide Coxide_[string range [lindex $element 0] 1 end]_
            set other 0
            foreach candidate $elements {
                if {[string match $oxide* [lindex $candidate 0]] && [lindex $candidate 1 0] eq $terminal} {
                    lset elements $other 1 0 $node
                }
                incr other
            }
        }
        if {[dict exists $resistive $net]} {
            lappend added [list Lroute_$route [list $node $joined] [format %.6gn $nh]]
            lappend notes [format "* %-10s %-8s L %.4g nH, Magic's wire resistance kept" $route $net $nh]
        } else {
            lappend added [list Lroute_$route [list $node ${node}_r] [format %.6gn $nh]]
            lappend added [list Rroute_$route [list ${node}_r $joined] [format %.6g $ohms]]
            lappend notes [format "* %-10s %-8s L %.4g nH, R %.4g ohm" $route $net $nh $ohms]
        }
    }

    set text {}
    lappend text "* [file tail $out] generated by layout/wired_netlist.tcl from $netlist and $wires; do not edit"
    lappend text "* Each route of layout/wires.py is a series inductor between the element that its cut"
    lappend text "* names and the rest of its net, with a series resistor where the net has no wire resistor."
    lappend text {*}$notes
    lappend text ""
    lappend text $header
    foreach element [concat $elements $added] {
        lassign $element name nodes model rest
        lappend text [join [concat [list $name] $nodes [expr {$model eq "" ? {} : [list $model]}] $rest]]
    }
    lappend text ".ends [lindex $header 1]"
    file mkdir [file dirname $out]
    set channel [open $out.part w]
    puts $channel [join $text \n]
    close $channel
    file rename -force $out.part $out
    return [llength $rows]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/wired_netlist.tcl NETLIST WIRES OUT"
        exit 2
    }
    if {[catch {wired::write {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    puts "wired_netlist: [lindex $argv 2], $result routes"
}
