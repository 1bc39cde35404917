# ============================================================================
# spec.tcl    spec file reader of SASHA
# ============================================================================

package require Tcl 8.6

# The spiral model sets up its namespace at the global level.
uplevel #0 [list source [file join [file dirname [file dirname [file normalize [info script]]]] models spiral.tcl]]

namespace eval ::sasha::spec {
    namespace export read number value get corners

    # ------------------------------------------------------------------------
    # Prefixes and units
    # ------------------------------------------------------------------------

    # Powers of ten. M is mega as in SI, not milli as in SPICE, and meg is
    # accepted as well.
    variable prefixes {
        f -15  p -12  n -9  u -6  m -3
        k 3    M 6    meg 6  G 9  T 12
    }

    # Units that take no prefix, with the power of ten to the stored value.
    variable bare_units {dB 0 dBm 0 C 0 % -2}

    # ------------------------------------------------------------------------
    # Keys
    # ------------------------------------------------------------------------

    # kind: quantity is a number with its unit, number a plain number, count
    # a whole number. Ranges are in the stored unit and include their ends.
    variable keys {
        frequency                quantity  Hz    100e6   10e9    {operating frequency}
        band_low                 quantity  Hz    100e6   10e9    {lower edge of the band held by S11}
        band_high                quantity  Hz    100e6   10e9    {upper edge of the band held by S11}
        source_resistance        quantity  ohm   1       1e3     {source resistance at RFIN}
        load_resistance          quantity  ohm   1       1e3     {load resistance at RFOUT}
        supply                   quantity  V     1.0     1.6     {supply voltage VCC}
        supply_tolerance         quantity  %     0       0.2     {supply error of the supply rows}
        iref                     quantity  A     1e-6    1e-3    {reference current sunk at IREF}
        s21_min                  quantity  dB    0       40      {least S21 at the operating frequency}
        nf_max                   quantity  dB    0.1     20      {greatest noise figure}
        s11_max                  quantity  dB    -40     0       {greatest S11 over the band}
        s11_margin               quantity  dB    0       20      {design margin of the predicted worst S11 below s11_max}
        iip3_min                 quantity  dBm   -60     20      {least input third-order intercept}
        supply_current_max       quantity  A     10e-6   100e-3  {greatest DC current into the block}
        mu_min                   number    {}    1       10      {least stability factor mu}
        stability_low            quantity  Hz    1e6     100e9   {lower end of the range held by mu}
        stability_high           quantity  Hz    1e6     100e9   {upper end of the range held by mu}
        bondwire_inductance      quantity  H     0       10e-9   {inductance of one bond wire}
        bondwire_resistance      quantity  ohm   0       10      {resistance of one bond wire}
        pin_capacitance          quantity  F     0       2e-12   {package pin capacitance of each lead}
        pad_capacitance          quantity  F     0       2e-12   {pad capacitance of each lead}
        gnde_wires               count     {}    1       8       {bond wires on GNDE}
        lb_q                     number    {}    5       1000    {quality factor of the board inductor Lb}
        lb_srf                   quantity  Hz    100e6   100e9   {self-resonant frequency of Lb}
        q1_count                 count     {}    1       64      {npn13G2 instances of Q1}
        q1_emitters              count     {}    1       10      {emitters of each Q1 instance}
        reference_count          count     {}    1       64      {npn13G2 instances of the bias reference}
        reference_emitters       count     {}    1       10      {emitters of each reference instance}
        q2_count                 count     {}    1       64      {npn13G2 instances of the cascode Q2}
        q2_emitters              count     {}    1       10      {emitters of each Q2 instance}
        ic_q1                    quantity  A     10e-6   10e-3   {collector current of Q1}
        cex                      quantity  F     0       2e-12   {MIM capacitor from base to emitter of Q1}
        ld_width                 quantity  m     2e-6    30e-6   {trace width of the load spiral Ld}
        ld_spacing               quantity  m     2.1e-6  30e-6   {trace spacing of Ld}
        ld_diameter              quantity  m     10e-6   500e-6  {inner diameter of Ld}
        ld_turns                 count     {}    1       10      {turns of Ld}
        mismatch_margin          number    {}    0       6       {sigmas between the mean supply current and its limit}
        area_sigma               quantity  %     0       0.5     {area sigma of one npn13G2 instance}
        le_width                 quantity  m     2e-6    30e-6   {trace width of the emitter spiral Le}
        le_spacing               quantity  m     2.1e-6  30e-6   {trace spacing of Le}
        le_turns                 count     {}    1       10      {turns of Le}
        cin                      quantity  F     10e-15  8e-12   {series MIM capacitor Cin from RFIN to the base}
        bias_resistor            quantity  ohm   100     1e6     {RB, reference collector to the base of Q1}
        bias_resistor_width      quantity  m     0.5e-6  20e-6   {width of the rppd RB}
        compensation_width       quantity  m     0.5e-6  20e-6   {width of the rppd Rcomp, N times RB}
        reference_capacitor      quantity  F     10e-15  8e-12   {Cref, reference collector to GND}
        output_resistor          quantity  ohm   100     1e6     {Rout, RFOUT to GND}
        output_resistor_width    quantity  m     0.5e-6  20e-6   {width of the rppd Rout}
        cascode_resistor         quantity  ohm   100     1e6     {Rcas, VCC to the base of Q2}
        cascode_resistor_width   quantity  m     0.5e-6  20e-6   {width of the rppd Rcas}
        cascode_capacitor        quantity  F     10e-15  8e-12   {Ccas, base of Q2 to its damping resistor}
        cascode_damping          quantity  ohm   10      1e5     {Rcasd, Ccas to GND}
        cascode_damping_width    quantity  m     0.5e-6  20e-6   {width of the rppd Rcasd}
        decoupling_capacitor     quantity  F     10e-15  8e-12   {Cdec, VCC to its damping resistor}
        decoupling_damping       quantity  ohm   10      1e5     {Rdec, Cdec to GND}
        decoupling_damping_width quantity  m     0.5e-6  20e-6   {width of the rppd Rdec}
        nmos_width               quantity  m     0.15e-6 100e-6  {width of each NMOS of the IREF mirror}
        nmos_length              quantity  m     0.13e-6 10e-6   {length of the NMOS mirror}
        nmos_fingers             count     {}    1       64      {fingers of each NMOS}
        pmos_width               quantity  m     0.15e-6 100e-6  {width of the PMOS mirror unit}
        pmos_length              quantity  m     0.13e-6 10e-6   {length of the PMOS mirror}
        pmos_fingers             count     {}    1       64      {fingers of the PMOS unit}
        wiring_rfin              quantity  F     0       1e-12   {layout allowance, RFIN to GND}
        wiring_base              quantity  F     0       1e-12   {layout allowance, base of Q1 to GND}
        wiring_base_emitter      quantity  F     0       1e-12   {layout allowance, base to emitter of Q1}
        wiring_emitter           quantity  F     0       1e-12   {layout allowance, emitter of Q1 to GND}
        wiring_emitter_mid       quantity  F     0       1e-12   {layout allowance, emitter of Q1 to its collector}
        wiring_mid               quantity  F     0       1e-12   {layout allowance, collector of Q1 to GND}
        wiring_tank              quantity  F     0       1e-12   {layout allowance, tank to GND}
        wiring_rfout             quantity  F     0       1e-12   {layout allowance, RFOUT to GND}
    }

    # Each corner line gives these fields. The temperature range is that of
    # the kit's model cards.
    variable corner_fields {
        mos          {choice {tt ss ff sf fs}}
        hbt          {choice {typ wcs bcs}}
        res          {choice {typ wcs bcs}}
        cap          {choice {typ wcs bcs}}
        temperature  {quantity C -55 150}
    }

    # The same table keyed by name.
    variable entries [dict create]
    foreach {key kind unit low high meaning} $keys {
        dict set entries $key [list $kind $unit $low $high $meaning]
    }

    # State of the file being read.
    variable path     ""
    variable line     0
    variable calls    0
    variable refusal  ""
    variable given    {}
    variable tcl_commands {}
}

# ============================================================================
# Values
# ============================================================================

# The value in the stored unit of a text such as 2.44GHz, or an error that
# tells what is wrong with it. unit is {} for a plain number.
proc ::sasha::spec::number {text unit} {
    variable prefixes
    variable bare_units
    set digits   {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)}
    set exponent {(?:[eE]([+-]?[0-9]+))?}
    set plain    {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    set prefix_pattern "(?:[join [lsort -decreasing [dict keys $prefixes]] |])"

    if {$unit eq ""} {
        if {![regexp "^$plain\$" $text]} {
            error "'$text' is not a plain number, and this key takes no unit"
        }
        return [expr {double($text)}]
    }

    set prefixed [expr {![dict exists $bare_units $unit]}]
    set length   [string length $unit]
    if {[string range $text end-[expr {$length - 1}] end] ne $unit} {
        if {[regexp "^$plain$prefix_pattern?\$" $text]} {
            error "'$text' lacks its unit $unit"
        }
        error "'$text' is not a number in $unit"
    }
    set body [string range $text 0 end-$length]
    if {[regexp "^$plain\$" $body]} {
        set power 0
    } elseif {$prefixed && [regexp "^${plain}($prefix_pattern)\$" $body -> prefix]} {
        set power [dict get $prefixes $prefix]
        set body  [string range $body 0 end-[string length $prefix]]
    } elseif {!$prefixed && [regexp "^$plain$prefix_pattern\$" $body]} {
        error "'$text' carries a prefix, which $unit does not take"
    } else {
        error "'$text' is not a number in $unit"
    }
    if {!$prefixed} {
        set power [dict get $bare_units $unit]
    }

    # The power of ten goes into the exponent, so that 2.1u reads as the
    # double nearest to 2.1e-6.
    regexp "^($digits)$exponent\$" $body -> mantissa given
    if {$given eq ""} {
        set given 0
    }
    set power [expr {[scan $given %d] + $power}]
    return [expr {double("${mantissa}e$power")}]
}

# Range text in the unit that the spec file uses.
proc ::sasha::spec::Shown {value unit} {
    variable prefixes
    if {$unit eq "%"} {
        return "[format %.10g [expr {$value * 100}]]%"
    }
    if {$unit in {"" dB dBm C} || $value == 0} {
        return "[format %.10g $value]$unit"
    }
    foreach prefix {T G M k {} m u n p f} {
        set power [expr {$prefix eq "" ? 0 : [dict get $prefixes $prefix]}]
        if {abs($value) >= 10.0**$power * 0.999999} {
            return "[format %.10g [expr {$value / 10.0**$power}]]$prefix$unit"
        }
    }
    return "[format %.10g $value]$unit"
}

# The value of one key, checked against its kind and range.
proc ::sasha::spec::Checked {kind unit low high text} {
    switch -- $kind {
        count {
            if {![regexp {^[0-9]{1,9}$} $text]} {
                error "'$text' is not a whole number"
            }
            set value [scan $text %d]
        }
        quantity - number {
            set value [number $text $unit]
        }
        choice {
            if {$text ni $low} {
                error "'$text' is not one of [join $low {, }]"
            }
            return $text
        }
        default {
            error "unknown kind $kind"
        }
    }
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error "[Shown $value $unit] lies outside [Shown $low $unit] to [Shown $high $unit]"
    }
    return $value
}

# The stored value of one key written as text, checked against the kind and
# range of the key.
proc ::sasha::spec::value {key text} {
    variable entries
    if {![dict exists $entries $key]} {
        error "$key is not a spec key"
    }
    lassign [dict get $entries $key] kind unit low high
    return [Checked $kind $unit $low $high $text]
}

# ============================================================================
# Reading
# ============================================================================

# A refusal names the file, the line and the key.
proc ::sasha::spec::Refuse {key text} {
    variable path
    variable line
    variable refusal
    set refusal "$path:$line: $key: $text"
    error $refusal
}

# Called for every key of the spec file through its alias in the reader.
proc ::sasha::spec::Given {key args} {
    variable calls
    variable line
    variable given
    incr calls
    if {$calls > 1} {
        Refuse $key "one line holds more than one key, or a key in brackets, and a spec file takes one key and its value per line"
    }
    if {[dict exists $given $key]} {
        Refuse $key "given twice, first at line [dict get $given $key line]"
    }
    if {$key eq "corner"} {
        Corner {*}$args
        return
    }
    if {[llength $args] != 1} {
        Refuse $key "takes one value and got [llength $args], and a unit is written joined to its number as in 2.44GHz"
    }
    set text [lindex $args 0]
    try {
        set stored [value $key $text]
    } on error message {
        Refuse $key $message
    }
    dict set given $key [dict create value $stored text $text line $line]
}

# corner NAME {mos tt hbt typ res typ cap typ temperature 27C}
proc ::sasha::spec::Corner {args} {
    variable corner_fields
    variable given
    variable line
    if {[llength $args] != 2} {
        Refuse corner "takes a name and a list of fields, as in corner typical {mos tt hbt typ res typ cap typ temperature 27C}"
    }
    lassign $args name fields
    if {![regexp {^[a-z][a-z0-9_]{0,31}$} $name]} {
        Refuse corner "'$name' is not a corner name of lower-case letters, digits and underscores"
    }
    set key "corner $name"
    if {[dict exists $given $key]} {
        Refuse $key "given twice, first at line [dict get $given $key line]"
    }
    if {[catch {llength $fields} count] || $count % 2 != 0} {
        Refuse $key "the fields are not pairs of name and value"
    }
    set values [dict create]
    foreach {field text} $fields {
        if {![dict exists $corner_fields $field]} {
            Refuse $key "'$field' is not a corner field, which are [join [dict keys $corner_fields] {, }]"
        }
        if {[dict exists $values $field]} {
            Refuse $key "the field $field is given twice"
        }
        lassign [dict get $corner_fields $field] kind a b c
        try {
            if {$kind eq "choice"} {
                dict set values $field [Checked choice {} $a {} $text]
            } else {
                dict set values $field [Checked $kind $a $b $c $text]
            }
        } on error message {
            Refuse $key "$field $message"
        }
    }
    foreach field [dict keys $corner_fields] {
        if {![dict exists $values $field]} {
            Refuse $key "the field $field is missing"
        }
    }
    dict set given $key [dict create value $values text $fields line $line]
}

# A reader that knows the spec keys and nothing else. Every command, every
# namespace and every variable of the safe interpreter is taken away, so
# that any word that is not a key stops the read.
proc ::sasha::spec::Reader {} {
    variable keys
    set reader   [interp create -safe]
    set commands [$reader eval {info commands}]
    $reader eval {
        foreach name [info globals] { unset $name }
        foreach space [namespace children ::] { namespace delete $space }
    }
    foreach command $commands {
        catch {$reader hide $command}
    }
    variable tcl_commands [concat $commands [$reader hidden]]
    foreach {key - - - - -} $keys {
        $reader alias $key ::sasha::spec::Given $key
    }
    $reader alias corner ::sasha::spec::Given corner
    return $reader
}

# The commands of the file, each with the line on which it starts. A command
# runs over several lines while its braces, brackets or quotes are open.
proc ::sasha::spec::Commands {text} {
    set commands {}
    set pending  ""
    set start    0
    set number   0
    foreach row [split $text \n] {
        incr number
        if {$pending eq ""} {
            set start $number
            set pending $row
        } else {
            append pending \n $row
        }
        set continued [regexp {(^|[^\\])(\\\\)*\\$} $pending]
        if {[info complete $pending] && !$continued} {
            lappend commands $start $pending
            set pending ""
        }
    }
    if {[string trim $pending] ne ""} {
        lappend commands $start $pending
    }
    return $commands
}

# The first word of a command, for a message.
proc ::sasha::spec::FirstWord {command} {
    if {[regexp {^\s*([^\s;\[\]\{\}"$\\]+)} $command -> word]} {
        return $word
    }
    return "(line)"
}

# Reads and checks a spec file. The result is a dict with the file name and
# three dicts: value, text and line, each keyed by the spec key, and corners,
# keyed by corner name in the order of the file.
proc ::sasha::spec::read {file} {
    variable path
    variable line
    variable calls
    variable refusal
    variable given
    variable keys
    variable tcl_commands

    set path    $file
    set line    0
    set given   {}
    set refusal ""
    if {![file isfile $file] || ![file readable $file]} {
        error "$file:0: (file): the spec file cannot be read"
    }
    set channel [open $file r]
    set text [string map {\r\n \n} [::read $channel]]
    close $channel
    set last [regexp -all \n $text]
    if {![string match *\n $text]} {
        incr last
    }
    set last [expr {max($last, 1)}]

    set reader [Reader]
    try {
        foreach {start command} [Commands $text] {
            set line  $start
            set calls 0
            set word  [FirstWord $command]
            if {![info complete $command]} {
                Refuse $word "a brace, bracket or quote opened here is never closed"
            }
            if {[catch {$reader eval $command} message]} {
                if {$refusal ne ""} {
                    error $refusal
                }
                if {[regexp {^invalid command name "(.*)"$} $message -> name]} {
                    if {$name eq $word && $name ni $tcl_commands} {
                        Refuse $word "not a spec key"
                    }
                    Refuse $word "the line calls $name, and a spec file runs no command"
                }
                if {[regexp {^can't read "(.*)"} $message -> name]} {
                    Refuse $word "the line reads the variable $name, and a spec file has none"
                }
                Refuse $word "not a key and value line: $message"
            }
        }
    } finally {
        interp delete $reader
    }

    # Every key is required.
    set line $last
    set result [dict create file $file value {} text {} line {} corners {}]
    foreach {key - - - - -} $keys {
        if {![dict exists $given $key]} {
            Refuse $key "missing, and the file ends at line $last"
        }
        foreach part {value text line} {
            dict set result $part $key [dict get $given $key $part]
        }
    }
    dict for {key entry} $given {
        if {[lindex $key 0] eq "corner"} {
            dict set result corners [lindex $key 1] [dict get $entry value]
            dict set result line $key [dict get $entry line]
        }
    }
    if {![dict exists $result corners typical]} {
        Refuse "corner typical" "missing, and the file ends at line $last"
    }
    Relations $result
    return $result
}

# ============================================================================
# Relations between keys
# ============================================================================

proc ::sasha::spec::Relation {spec key holds text} {
    variable line
    if {!$holds} {
        set line [dict get $spec line $key]
        Refuse $key $text
    }
}

proc ::sasha::spec::Relations {spec} {
    foreach key {frequency band_low band_high stability_low stability_high lb_srf
                 ld_width ld_spacing ld_diameter ld_turns le_width le_spacing le_turns} {
        set $key [get $spec $key]
    }
    Relation $spec band_high [expr {$band_high > $band_low}] \
        "the band ends at or below its lower edge band_low"
    Relation $spec frequency [expr {$frequency >= $band_low && $frequency <= $band_high}] \
        "lies outside the band from band_low to band_high"
    Relation $spec stability_low [expr {$stability_low <= $band_low}] \
        "lies above band_low, so mu would not be held over the whole band"
    Relation $spec stability_high [expr {$stability_high >= $band_high}] \
        "lies below band_high, so mu would not be held over the whole band"
    Relation $spec lb_srf [expr {$lb_srf > $band_high}] \
        "lies at or below band_high, where Lb would no longer be an inductor"
    set least [::spiral::dmin $ld_width $ld_spacing $ld_turns]
    Relation $spec ld_diameter [expr {$ld_diameter >= 0.999 * $least}] \
        "lies below [Shown $least m], the least inner diameter of the inductor2 cell for this width, spacing and turns"
    set least [::spiral::dmin $le_width $le_spacing $le_turns]
    Relation $spec le_turns [expr {$least <= 500e-6}] \
        "leave no inner diameter up to 500um for the inductor2 cell, whose least is [Shown $least m] at this width and spacing"
}

# ============================================================================
# Access
# ============================================================================

proc ::sasha::spec::get {spec key} {
    if {![dict exists $spec value $key]} {
        error "[dict get $spec file]: no key $key in the spec"
    }
    return [dict get $spec value $key]
}

proc ::sasha::spec::corners {spec} {
    return [dict keys [dict get $spec corners]]
}
