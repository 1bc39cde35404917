# ============================================================================
# characterise.tcl    npn13G2 small-signal data from ngspice
# ============================================================================

package require Tcl 8.6

namespace eval ::sasha::characterise {
    namespace export settings input_device corners run figures gain_table \
        unity_crossing record op_deck ac_deck

    variable pi 3.14159265358979

    # Collector current gain sweep, points per decade and range in hertz.
    variable gain_sweep   {20 1e8 1e12}

    # The operating point and the AC run must land on the design current.
    variable ic_tolerance 0.005

    # Every figure that the operating point run prints. The _unit figures
    # belong to one instance, the others to Q1 as a whole or to the model
    # card of its first instance.
    variable op_names {
        ic vbe vce
        ic_unit ib_unit gm_unit gx_unit
        cbe_unit cbex_unit cbc_unit cbcx_unit cbep_unit
        cbeo cbco rbx re xrbx xre tnom
    }

    # ngspice runs started since the program began.
    variable runs 0
}

# ============================================================================
# Settings
# ============================================================================

# The bias and corner of Q1 at one corner of a spec read by sasha/spec.tcl.
proc ::sasha::characterise::settings {spec corner} {
    if {![dict exists $spec corners $corner]} {
        error "[dict get $spec file]: no corner $corner in the spec"
    }
    set fields [dict get $spec corners $corner]
    set value  [dict get $spec value]
    return [dict create \
        corner           $corner \
        hbt              [dict get $fields hbt] \
        temperature      [dict get $fields temperature] \
        supply           [dict get $value supply] \
        ic               [dict get $value ic_q1] \
        count            [dict get $value q1_count] \
        emitters         [dict get $value q1_emitters] \
        cascode_count    [dict get $value q2_count] \
        cascode_emitters [dict get $value q2_emitters]]
}

# ============================================================================
# Decks
# ============================================================================

proc ::sasha::characterise::Header {title settings} {
    dict with settings {}
    return [join [list \
        "SASHA characterisation of Q1, $title" \
        "* Written by sasha/characterise.tcl for corner $corner: $count x npn13G2 Nx=$emitters" \
        "* at [format %.6g [expr {$ic * 1e3}]] mA, hbt_$hbt, $temperature C." \
        "" \
        ".lib cornerHBT.lib hbt_$hbt" \
        ".temp [format %.6g $temperature]" \
        ""] \n]
}

proc ::sasha::characterise::Devices {prefix count emitters nodes} {
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "x${prefix}_$index $nodes npn13G2 Nx=$emitters"
    }
    return [join $lines \n]
}

# Q1 under its cascode Q2, whose base and collector sit at the supply as in
# the block, so that VCE of Q1 is the supply less VBE of Q2. A servo sets
# the base voltage: the design current flows into the node servo and the
# collector current of Q1 is drawn back out of it, so the operating point
# holds the two equal. The 1 Gohm that keeps the node defined moves Ic by
# under 1 nA.
proc ::sasha::characterise::op_deck {settings} {
    dict with settings {}
    set probe "@q.xq1_1.qnpn13g2"
    set card  "@xq1_1:npn13g2_nx_vbic"
    return [join [list \
        [Header "operating point" $settings] \
        "vcc    vcc    0      [format %.9g $supply]" \
        "vsense mid    coll   0" \
        "ebase  base   0      servo 0 1" \
        "iset   0      servo  dc [format %.9g $ic]" \
        "fsense servo  0      vsense 1" \
        "rservo servo  0      1e9" \
        [Devices q1 $count $emitters "coll base 0 0"] \
        [Devices q2 $cascode_count $cascode_emitters "vcc vcc mid 0"] \
        "" \
        ".control" \
        "set numdgt=10" \
        "op" \
        "let ic        = i(vsense)" \
        "let vbe       = v(base)" \
        "let vce       = v(coll)" \
        "let ic_unit   = $probe\[ic\]" \
        "let ib_unit   = $probe\[ib\]" \
        "let gm_unit   = $probe\[gm\]" \
        "let gx_unit   = $probe\[gx\]" \
        "let cbe_unit  = $probe\[cbe\]" \
        "let cbex_unit = $probe\[cbex\]" \
        "let cbc_unit  = $probe\[cbc\]" \
        "let cbcx_unit = $probe\[cbcx\]" \
        "let cbep_unit = $probe\[cbep\]" \
        "let cbeo      = $card\[cbeo\]" \
        "let cbco      = $card\[cbco\]" \
        "let rbx       = $card\[rbx\]" \
        "let re        = $card\[re\]" \
        "let xrbx      = $card\[xrbx\]" \
        "let xre       = $card\[xre\]" \
        "let tnom      = $card\[tnom\]" \
        "print ic vbe vce ic_unit ib_unit gm_unit gx_unit" \
        "print cbe_unit cbex_unit cbc_unit cbcx_unit cbep_unit cbeo cbco" \
        "print rbx re xrbx xre tnom" \
        ".endc" \
        "" \
        ".end" \
        ""] \n]
}

# Q1 alone at the VBE and VCE of the operating point run. The collector sits
# on a voltage source, an AC short, and the base takes an AC current through
# a sense source while a 1 H choke feeds its bias.
proc ::sasha::characterise::ac_deck {settings vbe vce} {
    variable gain_sweep
    dict with settings {}
    lassign $gain_sweep points start stop
    return [join [list \
        [Header "unity current gain" $settings] \
        "vcoll  coll   0      [format %.9g $vce]" \
        "vbias  bias   0      [format %.9g $vbe]" \
        "lbias  bias   base   1" \
        "iin    0      base   dc 0 ac 1" \
        "vib    base   bq     0" \
        [Devices q1 $count $emitters "coll bq 0 0"] \
        "" \
        ".control" \
        "set numdgt=10" \
        "op" \
        "let ic_ac = -i(vcoll)" \
        "print ic_ac" \
        "ac dec $points $start $stop" \
        "let gain = mag(i(vcoll) / i(vib))" \
        "wrdata gain.txt gain" \
        ".endc" \
        "" \
        ".end" \
        ""] \n]
}

# ============================================================================
# Running ngspice
# ============================================================================

proc ::sasha::characterise::Kit {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set init [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "the ihp-sg13g2 kit has no $init"
    }
    return [list $root $init]
}

# Writes the deck into an emptied run folder beside the kit's .spiceinit and
# runs ngspice there on one thread. The output goes to ngspice.out.
proc ::sasha::characterise::run {folder deck} {
    variable runs
    if {[string trim $folder] eq ""} {
        error "a run needs a folder"
    }
    if {[catch {Kit} kit]} {
        error "$folder: $kit"
    }
    lassign $kit root init
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "$folder: ngspice is not on the PATH"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set settings [list PDK_ROOT $root PDK ihp-sg13g2 OMP_NUM_THREADS 1]
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [array get ::env $name]
        set ::env($name) $value
    }
    set here [pwd]
    incr runs
    try {
        cd $folder
        exec {*}$ngspice -b deck.sp >& ngspice.out
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        error "$folder: ngspice exited with status $status, see ngspice.out"
    } trap POSIX {message} {
        error "$folder: ngspice did not run: $message"
    } finally {
        cd $here
        foreach {name old} $saved {
            unset -nocomplain ::env($name)
            array set ::env $old
        }
    }
    return [file join $folder ngspice.out]
}

# ============================================================================
# Reading outputs
# ============================================================================

proc ::sasha::characterise::Text {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        error "$folder: ngspice left no $name"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The figures that ngspice printed as name = value, each required. An error
# line of ngspice, a figure given twice or a value that is not a number
# fails the run.
proc ::sasha::characterise::figures {folder names} {
    set text   [Text $folder ngspice.out]
    set values [dict create]
    set number {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:Error|ERROR|.*fatal error)} $line]} {
            error "$folder: ngspice reported '[string trim $line]'"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![regexp $number $value]} {
            error "$folder: ngspice printed $name = '$value', which is not a number"
        }
        if {[dict exists $values $name]} {
            error "$folder: ngspice printed $name twice"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$folder: ngspice printed no figure $name"
        }
    }
    return $values
}

# Frequency and gain rows of the AC run as wrdata writes them. Blank lines
# and lines that start with * are skipped.
proc ::sasha::characterise::gain_table {folder} {
    set text  [Text $folder gain.txt]
    set table {}
    set row   0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq "" || [string match {\**} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "$folder: gain.txt row $row is not a frequency and a gain: '[string trim $line]'"
        }
        lappend table [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $table] < 2} {
        error "$folder: gain.txt holds fewer than two rows"
    }
    return $table
}

# The frequency at which the gain first falls through one, interpolated on
# logarithms of frequency and gain between the two rows that bracket it.
proc ::sasha::characterise::unity_crossing {table} {
    if {[llength $table] < 2} {
        error "the table holds fewer than two rows"
    }
    set previous {}
    foreach row $table {
        lassign $row frequency gain
        if {![string is double -strict $frequency] || ![string is double -strict $gain]} {
            error "the row [join $row] is not a frequency and a gain"
        }
        set frequency [expr {double($frequency)}]
        set gain      [expr {double($gain)}]
        if {$frequency <= 0 || $gain <= 0} {
            error "the row [join $row] has a frequency or gain that is not positive"
        }
        if {$previous eq ""} {
            if {$gain <= 1} {
                error "the gain is [format %.4g $gain] at the first frequency [format %.4g $frequency] Hz, already at or below one"
            }
        } else {
            lassign $previous f1 g1
            if {$frequency <= $f1} {
                error "the frequencies do not rise at [format %.6g $frequency] Hz"
            }
            if {$gain <= 1} {
                set slope [expr {log($gain / $g1) / log($frequency / $f1)}]
                return [expr {$f1 * exp(-log($g1) / $slope)}]
            }
        }
        set previous [list $frequency $gain]
    }
    error "the gain never falls to one up to [format %.4g $frequency] Hz"
}

# ============================================================================
# Record
# ============================================================================

# The small-signal data of Q1 as a whole from the figures of one instance.
# rbx and re are the model card's values, taken to the corner temperature by
# the VBIC rule r (T / Tnom)^x. The base resistance adds the intrinsic part
# 1/gx at the bias. VBIC counts cbep, the charge of its parasitic pnp's
# emitter junction, between the extrinsic base and the collector, so it
# belongs to Cmu, and the overlap capacitances cbeo and cbco are added.
proc ::sasha::characterise::record {settings op ft_ac ic_ac} {
    variable pi
    variable ic_tolerance
    set count [dict get $settings count]
    dict with op {}

    set target [dict get $settings ic]
    if {abs($ic / $target - 1) > $ic_tolerance} {
        error "the operating point holds Ic at [format %.4g $ic] A, not at the design [format %.4g $target] A"
    }
    if {abs($ic_ac / $ic - 1) > $ic_tolerance} {
        error "the AC run holds Ic at [format %.4g $ic_ac] A, not at the [format %.4g $ic] A of the operating point"
    }
    if {$gx_unit <= 0 || $ib_unit <= 0 || $gm_unit <= 0} {
        error "the operating point gives gm, gx or ib that is not positive"
    }
    set ratio [expr {([dict get $settings temperature] + 273.15) / ($tnom + 273.15)}]
    set gm    [expr {$count * $gm_unit}]
    set cpi   [expr {$count * ($cbe_unit + $cbex_unit + $cbeo)}]
    set cmu   [expr {$count * ($cbc_unit + $cbcx_unit + $cbep_unit + $cbco)}]
    set rb    [expr {($rbx * $ratio**$xrbx + 1.0 / $gx_unit) / $count}]
    set re_q1 [expr {$re * $ratio**$xre / $count}]
    set ft    [expr {$gm / (2 * $pi * ($cpi + $cmu))}]
    return [dict create \
        corner       [dict get $settings corner] \
        hbt          [dict get $settings hbt] \
        temperature  [dict get $settings temperature] \
        supply       [dict get $settings supply] \
        count        $count \
        emitters     [dict get $settings emitters] \
        ic_target    $target \
        ic           $ic \
        ic_ac        $ic_ac \
        vbe          $vbe \
        vce          $vce \
        gm           $gm \
        cpi          $cpi \
        cmu          $cmu \
        rb           $rb \
        re           $re_q1 \
        beta         [expr {$ic_unit / $ib_unit}] \
        ft           $ft \
        ft_ac        $ft_ac]
}

# ============================================================================
# Runs
# ============================================================================

# Characterises Q1 at one setting in two runs under folder: op, then ac.
proc ::sasha::characterise::input_device {settings folder} {
    variable op_names
    set op_folder [file join $folder op]
    set ac_folder [file join $folder ac]

    run $op_folder [op_deck $settings]
    set op [figures $op_folder $op_names]

    run $ac_folder [ac_deck $settings [dict get $op vbe] [dict get $op vce]]
    set ic_ac [dict get [figures $ac_folder ic_ac] ic_ac]
    set table [gain_table $ac_folder]
    if {[catch {unity_crossing $table} ft_ac]} {
        error "$ac_folder: $ft_ac"
    }
    try {
        set result [record $settings $op $ft_ac $ic_ac]
    } on error message {
        error "$folder: $message"
    }
    dict set result op_folder $op_folder
    dict set result ac_folder $ac_folder
    return $result
}

# Records of every corner of the spec, keyed by corner, with the runs of
# each corner under folder/CORNER.
proc ::sasha::characterise::corners {spec folder} {
    set records [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        dict set records $corner \
            [input_device [settings $spec $corner] [file join $folder $corner]]
    }
    return $records
}
