# ============================================================================
# schematic.tcl    xschem schematic, symbol and board parameters of the LNA
# ============================================================================
#
# tclsh sasha/schematic.tcl design/lna/sizes.tcl design/lna

package require Tcl 8.6

namespace eval ::sasha::schematic {
    namespace export read_sizes write netlist main

    variable writer  sasha/schematic.tcl
    variable cell    lna
    variable ports   {RFIN RFOUT VCC GNDE GND IREF}

    # ------------------------------------------------------------------------
    # Legal values
    # ------------------------------------------------------------------------

    # A range catches a value given in the wrong unit, such as 26 for 26e-6 m.
    # The emitter range is the one that the kit's npn13G2 PCell accepts.
    variable kinds {
        count       {integer  1      64     {}}
        emitters    {integer  1      10     {}}
        length      {real     1e-8   1e-3   metres}
        inductance  {real     1e-12  1e-6   henries}
        quality     {real     1      1000   {}}
        frequency   {real     1e6    1e12   hertz}
    }

    variable keys {
        q1_count   count        q1_nx      emitters
        qr_count   count        qr_nx      emitters
        q2_count   count        q2_nx      emitters
        cin_w      length       cin_l      length
        cex_w      length       cex_l      length
        le_w       length       le_s       length
        le_d       length       le_nr      count
        ld_w       length       ld_s       length
        ld_d       length       ld_nr      count
        cd_w       length       cd_l       length
        cout_w     length       cout_l     length
        rout_w     length       rout_l     length
        rb_w       length       rb_l       length
        rcomp_w    length       rcomp_l    length
        cref_w     length       cref_l     length
        mn_w       length       mn_l       length
        mn_ng      count
        mp_w       length       mp_l       length
        mp_ng      count        mp_ratio   count
        rcas_w     length       rcas_l     length
        ccas_w     length       ccas_l     length
        rcasd_w    length       rcasd_l    length
        cdec_w     length       cdec_l     length
        rdec_w     length       rdec_l     length
        lb         inductance   lb_q       quality
        lb_srf     frequency
    }

    # ------------------------------------------------------------------------
    # Kit symbols
    # ------------------------------------------------------------------------

    # Pin offsets of the unrotated kit symbols, in the kit's pin order, with
    # the side on which each pin leaves the body.
    variable pins {
        sg13g2_pr/npn13G2.sym       {C 20 -30 up    B -20 0 left  E 20 30 down  S 20 0 right}
        sg13g2_pr/cap_cmim.sym      {c0 0 -30 up    c1 0 30 down}
        sg13g2_pr/rppd.sym          {P 0 -30 up     M 0 30 down}
        sg13g2_pr/inductor.sym      {p 0 -30 up     m 0 30 down   bn 30 30 down}
        sg13g2_pr/sg13_lv_nmos.sym  {D 20 -30 up    G -20 0 left  S 20 30 down  B 20 0 right}
        sg13g2_pr/sg13_lv_pmos.sym  {D 20 30 down   G -20 0 left  S 20 -30 up   B 20 0 right}
    }

    variable stub 20
    variable drawing {}
    variable labels 0
}

# ============================================================================
# Sizes
# ============================================================================

# The sizes file runs in a safe interpreter, so that it can set values but
# cannot reach files or processes.
proc ::sasha::schematic::read_sizes {path} {
    variable keys
    if {![file readable $path]} {
        error "$path: sizes file not found"
    }
    set reader [interp create -safe]
    try {
        $reader invokehidden source $path
        set values [$reader eval {
            if {[array exists lna]} { array get lna } else { list }
        }]
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $reader
    }
    set given [dict create {*}$values]
    set sizes [dict create]
    foreach {key kind} $keys {
        if {![dict exists $given $key]} {
            error "$path: lna($key) is missing"
        }
        dict set sizes $key [Check $path $key [dict get $given $key] $kind]
    }
    return $sizes
}

# Values are plain numbers in SI units, because the layout script does
# arithmetic on the same values and Tcl reads no prefix such as 12u.
proc ::sasha::schematic::Check {path key value kind} {
    variable kinds
    lassign [dict get $kinds $kind] type low high unit
    set value [string trim $value]
    set range "$low to $high[expr {$unit eq "" ? "" : " $unit"}]"
    if {$type eq "integer"} {
        if {![regexp {^[0-9]{1,9}$} $value]} {
            error "$path: lna($key) = '$value' is not a whole number"
        }
        set number [scan $value %d]
        set value  $number
    } elseif {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
            || [catch {expr {double($value)}} number]} {
        error "$path: lna($key) = '$value' is not a plain number[expr {$unit eq "" ? "" : " in $unit"}]"
    }
    if {$number < $low || $number > $high} {
        error "$path: lna($key) = $value lies outside $range"
    }
    return $value
}

# ============================================================================
# Drawing primitives
# ============================================================================

proc ::sasha::schematic::Emit {line} {
    variable drawing
    lappend drawing $line
}

proc ::sasha::schematic::Title {text x y} {
    Emit "T {$text} $x $y 0 0 0.5 0.5 {}"
}

proc ::sasha::schematic::Label {x y side net} {
    variable labels
    set orientation [dict get {left {0 0} right {0 1} up {1 0} down {3 0}} $side]
    incr labels
    Emit "C {lab_pin.sym} $x $y $orientation {name=l$labels sig_type=std_logic lab=$net}"
}

proc ::sasha::schematic::Port {symbol x y net} {
    Emit "C {$symbol} $x $y 0 0 {name=p_$net lab=$net}"
}

# Each pin gets a short wire and a label at its end, so that the net name
# stands clear of the symbol's own text.
proc ::sasha::schematic::Device {symbol x y attributes nets} {
    variable pins
    variable stub
    set layout [dict get $pins $symbol]
    if {[llength $nets] != [llength $layout] / 4} {
        error "[lindex $attributes 0]: [llength $nets] nets for [expr {[llength $layout] / 4}] pins of $symbol"
    }
    Emit "C {$symbol} $x $y 0 0 {$attributes}"
    foreach {pin dx dy side} $layout net $nets {
        set x1 [expr {$x + $dx}]
        set y1 [expr {$y + $dy}]
        lassign [dict get {left {-1 0} right {1 0} up {0 -1} down {0 1}} $side] ux uy
        set x2 [expr {$x1 + $ux * $stub}]
        set y2 [expr {$y1 + $uy * $stub}]
        Emit "N $x1 $y1 $x2 $y2 {lab=$net}"
        Label $x2 $y2 $side $net
    }
}

# ============================================================================
# Kit devices
# ============================================================================

proc ::sasha::schematic::Hbt {name x y emitters nets} {
    Device sg13g2_pr/npn13G2.sym $x $y \
        "name=$name model=npn13G2 spiceprefix=X Nx=$emitters" $nets
}

proc ::sasha::schematic::Mim {name x y sizes prefix nets} {
    set w [dict get $sizes ${prefix}_w]
    set l [dict get $sizes ${prefix}_l]
    Device sg13g2_pr/cap_cmim.sym $x $y \
        "name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X" $nets
}

proc ::sasha::schematic::Resistor {name x y sizes prefix nets} {
    set w [dict get $sizes ${prefix}_w]
    set l [dict get $sizes ${prefix}_l]
    Device sg13g2_pr/rppd.sym $x $y \
        "name=$name model=rppd w=$w l=$l b=0 m=1 body=GND spiceprefix=X" $nets
}

proc ::sasha::schematic::Spiral {name x y sizes prefix nets} {
    set w  [dict get $sizes ${prefix}_w]
    set s  [dict get $sizes ${prefix}_s]
    set d  [dict get $sizes ${prefix}_d]
    set nr [dict get $sizes ${prefix}_nr]
    Device sg13g2_pr/inductor.sym $x $y \
        "name=$name device=inductor2 w=$w s=$s d=$d nr_r=$nr m=1 spiceprefix=X" $nets
}

proc ::sasha::schematic::Mos {name model x y sizes prefix units nets} {
    set w  [dict get $sizes ${prefix}_w]
    set l  [dict get $sizes ${prefix}_l]
    set ng [dict get $sizes ${prefix}_ng]
    Device sg13g2_pr/$model.sym $x $y \
        "name=$name model=$model w=$w l=$l ng=$ng m=$units spiceprefix=X" $nets
}

# ============================================================================
# File texts
# ============================================================================

# The header names the sizes file, or the spec file where SASHA writes the
# files from one.
proc ::sasha::schematic::Header {source {spec ""}} {
    variable writer
    if {$spec ne ""} {
        return "* Written by SASHA, sasha/bin/sasha size, from $spec. Do not edit."
    }
    return "* Generated by $writer from $source. Do not edit."
}

proc ::sasha::schematic::schematic_text {sizes source {spec ""}} {
    variable drawing {}
    variable labels 0
    variable ports

    # Ports
    Title "Ports" -600 -760
    set symbols {RFIN ipin.sym RFOUT opin.sym VCC iopin.sym GNDE iopin.sym GND iopin.sym IREF ipin.sym}
    set y -680
    foreach net $ports {
        Port [dict get $symbols $net] -520 $y $net
        incr y 40
    }

    # Output tank, cascode base and supply
    Title "Output tank" -200 -760
    Spiral   Ld    -120 -600 $sizes ld    {VCC tank GND}
    Mim      Cd      80 -600 $sizes cd    {tank GND}
    Mim      Cout   280 -600 $sizes cout  {tank RFOUT}
    Resistor Rout   400 -600 $sizes rout  {RFOUT GND}
    Title "Cascode base" 480 -760
    Resistor Rcas   560 -600 $sizes rcas  {VCC cbase}
    Mim      Ccas   760 -600 $sizes ccas  {cbase cdamp}
    Resistor Rcasd  960 -600 $sizes rcasd {cdamp GND}
    Title "Supply decoupling" 1160 -760
    Mim      Cdec  1240 -600 $sizes cdec  {VCC ddamp}
    Resistor Rdec  1440 -600 $sizes rdec  {ddamp GND}

    # Cascode
    Title "Q2, cascode" -200 -420
    set x -120
    for {set i 1} {$i <= [dict get $sizes q2_count]} {incr i} {
        Hbt q2_$i $x -260 [dict get $sizes q2_nx] {tank cbase mid GND}
        incr x 200
    }

    # Input network and input device
    Title "Input network and Q1" -200 -80
    Mim    Cin  -120  80 $sizes cin {RFIN base}
    Mim    Cex    80  80 $sizes cex {base emit}
    Spiral Le    280  80 $sizes le  {emit GNDE GND}
    set x 520
    for {set i 1} {$i <= [dict get $sizes q1_count]} {incr i} {
        Hbt q1_$i $x 80 [dict get $sizes q1_nx] {mid base emit GND}
        incr x 200
    }

    # Bias mirror and reference
    Title "Bias mirror" -200 260
    Mos MN1 sg13_lv_nmos -120 420 $sizes mn 1 {IREF IREF GND GND}
    Mos MN2 sg13_lv_nmos   80 420 $sizes mn 1 {pgate IREF GND GND}
    Mos MP1 sg13_lv_pmos  280 420 $sizes mp 1 {pgate pgate VCC VCC}
    Mos MP2 sg13_lv_pmos  480 420 $sizes mp [dict get $sizes mp_ratio] {refc pgate VCC VCC}
    Title "Reference and base feed" 640 260
    Resistor RB    720 420 $sizes rb    {refc base}
    Resistor Rcomp 920 420 $sizes rcomp {refc refb}
    Mim      Cref 1120 420 $sizes cref  {refc GND}
    set x 1320
    for {set i 1} {$i <= [dict get $sizes qr_count]} {incr i} {
        Hbt qr_$i $x 420 [dict get $sizes qr_nx] {refc refb GND GND}
        incr x 200
    }

    set text "v {xschem version=3.4.7 file_version=1.2\n[Header $source $spec]\n}\n"
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append text [join $drawing \n] \n
    return $text
}

proc ::sasha::schematic::symbol_text {source {spec ""}} {
    variable ports
    set text "v {xschem version=3.4.7 file_version=1.2\n[Header $source $spec]\n}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"

    # Body
    append text "P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}\n"
    append text "T {@symname} -30 -10 0 0 0.3 0.3 {}\n"
    append text "T {@name} 105 -95 0 0 0.2 0.2 {}\n"

    # Pins, in subcircuit order
    set places {
        RFIN   {-140 -40 in    -100 -40  -95 -44 0 0}
        RFOUT  { 140   0 out    100   0   95  -4 0 1}
        VCC    {   0 -120 inout    0 -80    4 -75 0 0}
        GNDE   { -40 120 inout  -40  80  -36  60 0 0}
        GND    {  40 120 inout   40  80   44  60 0 0}
        IREF   {-140  40 in    -100  40  -95  36 0 0}
    }
    set number 0
    foreach net $ports {
        lassign [dict get $places $net] x y direction edgex edgey textx texty rotation flip
        incr number
        append text "L 4 $x $y $edgex $edgey {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]\
            {name=$net dir=$direction sim_pinnumber=$number}\n"
        append text "T {$net} $textx $texty $rotation $flip 0.2 0.2 {}\n"
    }
    return $text
}

proc ::sasha::schematic::board_text {sizes source {spec ""}} {
    set text "* board.spice    off-chip parts and instance counts of the LNA\n"
    append text [Header $source $spec] \n\n
    foreach key {lb lb_q lb_srf q1_count q2_count qr_count} {
        append text [format ".param %-10s = %s\n" $key [dict get $sizes $key]]
    }
    return $text
}

# ============================================================================
# Output
# ============================================================================

proc ::sasha::schematic::Save {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# spec names the spec file where SASHA wrote the sizes file from it.
proc ::sasha::schematic::write {sizes_path folder {spec ""}} {
    variable cell
    set sizes [read_sizes $sizes_path]
    file mkdir $folder
    set written {}
    foreach {name text} [list \
            $cell.sch [schematic_text $sizes $sizes_path $spec] \
            $cell.sym [symbol_text $sizes_path $spec] \
            board.spice [board_text $sizes $sizes_path $spec]] {
        Save [file join $folder $name] $text
        lappend written [file join $folder $name]
    }
    return $written
}

# ============================================================================
# Netlist
# ============================================================================

# xschem can exit with 0 when a symbol is missing and only mark its line,
# so the netlist itself is read back before it counts.
proc ::sasha::schematic::netlist {schematic output {order {}}} {
    variable ports
    global env
    if {$order eq ""} {
        set order $ports
    }
    foreach name {HOME PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "netlist: $name is not set"
        }
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "netlist: $rcfile not found"
    }
    if {![file readable $schematic]} {
        error "netlist: $schematic not found"
    }
    set cell [file rootname [file tail $schematic]]
    file mkdir [file join $env(HOME) .xschem] [file dirname $output]
    file delete $output

    # The environment names another kit in PDK, and the kit's xschemrc
    # takes its library path from it.
    set saved [array get env PDK]
    set env(PDK) ihp-sg13g2
    set status 0
    try {
        set log [exec xschem --rcfile $rcfile -n -s -q -x \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o [file normalize [file dirname $output]] -N [file tail $output] \
            [file normalize $schematic] </dev/null 2>@1]
    } trap CHILDSTATUS {log options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap POSIX {message} {
        error "netlist: xschem did not run: $message"
    } finally {
        unset env(PDK)
        array set env $saved
    }

    set text ""
    if {[file exists $output]} {
        set channel [open $output r]
        set text [read $channel]
        close $channel
    }
    if {[regexp -line {^\*.*IS MISSING.*$} $text missing]} {
        error "netlist: $output has a missing symbol: [string trim $missing]"
    }
    if {$status != 0} {
        error "netlist: xschem exited with $status on $schematic\n$log"
    }
    if {$text eq ""} {
        error "netlist: xschem wrote no netlist for $schematic\n$log"
    }
    set header ".subckt $cell [join $order]"
    if {![regexp -line "^[string map {. \\.} $header]\\s*\$" $text]} {
        error "netlist: $output lacks '$header'"
    }
    if {![regexp -line {^\.ends} $text]} {
        error "netlist: $output lacks .ends"
    }
    if {![regexp -line {^[A-Za-z]} $text]} {
        error "netlist: $output holds no device"
    }
    Save $output "* Generated by xschem through sasha/schematic.tcl from $schematic.\n$text"
    return $output
}

# ============================================================================
# Entry
# ============================================================================

proc ::sasha::schematic::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh sasha/schematic.tcl SIZES FOLDER"
        exit 2
    }
    try {
        foreach path [write {*}$arguments] {
            puts $path
        }
    } on error message {
        puts stderr "schematic.tcl: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::sasha::schematic::main $argv
}
