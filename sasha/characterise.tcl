# ============================================================================
# characterise.tcl    npn13G2 small-signal data from ngspice
# ============================================================================

package require Tcl 8.6

namespace eval ::sasha::characterise {
    namespace export settings input_device read_device cascode_device corners run figures \
        gain_table unity_crossing record op_deck ac_deck

    variable pi 3.14159265358979

    # Collector current gain sweep, points per decade and range in hertz.
    variable gain_sweep   {20 1e8 1e12}

    # The operating point and the AC run must land on the design current.
    variable ic_tolerance 0.005

    # Every figure of Q1 that the operating point run prints. The _unit
    # figures belong to one instance, the others to Q1 as a whole or to the
    # model card of its first instance.
    variable op_names {
        ic vbe vce
        ic_unit ib_unit gm_unit gx_unit
        cbe_unit cbex_unit cbc_unit cbcx_unit cbep_unit cbcp_unit
        cbeo cbco rbx re xrbx xre tnom
    }

    # The same figures of Q2, printed by the same run for its first instance
    # and the model card of that instance.
    variable cascode_op_names {
        q2_vbe q2_vce
        q2_ic q2_ib q2_gm q2_gx
        q2_cbe q2_cbex q2_cbc q2_cbcx q2_cbep q2_cbcp
        q2_cbeo q2_cbco q2_rbx q2_re q2_xrbx q2_xre q2_tnom
    }

    # The models folder of the project, for the spiral and package models.
    variable models [file join [file dirname [file dirname [file normalize [info script]]]] models]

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
        mos              [dict get $fields mos] \
        cap              [dict get $fields cap] \
        res              [dict get $fields res] \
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
# holds the two equal. The 100 Mohm that keeps the node defined moves Ic by
# under 10 nA. With 1 Gohm the kit's model found no operating point for
# eight single-emitter instances at 0.93 mA, hbt_wcs and 85 C.
#
# ngspice names the model card inside the kit's subcircuit after the
# instance, so each of Q1 and Q2 is read from the card of its own first
# instance.
proc ::sasha::characterise::op_deck {settings} {
    dict with settings {}
    set probe         "@q.xq1_1.qnpn13g2"
    set card          "@xq1_1:npn13g2_nx_vbic"
    set cascode_probe "@q.xq2_1.qnpn13g2"
    set cascode_card  "@xq2_1:npn13g2_nx_vbic"
    return [join [list \
        [Header "operating point" $settings] \
        "vcc    vcc    0      [format %.9g $supply]" \
        "vsense mid    coll   0" \
        "ebase  base   0      servo 0 1" \
        "iset   0      servo  dc [format %.9g $ic]" \
        "fsense servo  0      vsense 1" \
        "rservo servo  0      1e8" \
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
        "let cbcp_unit = $probe\[cbcp\]" \
        "let cbeo      = $card\[cbeo\]" \
        "let cbco      = $card\[cbco\]" \
        "let rbx       = $card\[rbx\]" \
        "let re        = $card\[re\]" \
        "let xrbx      = $card\[xrbx\]" \
        "let xre       = $card\[xre\]" \
        "let tnom      = $card\[tnom\]" \
        "print ic vbe vce ic_unit ib_unit gm_unit gx_unit" \
        "print cbe_unit cbex_unit cbc_unit cbcx_unit cbep_unit cbcp_unit cbeo cbco" \
        "print rbx re xrbx xre tnom" \
        "let q2_vbe    = v(vcc) - v(mid)" \
        "let q2_vce    = v(vcc) - v(mid)" \
        "let q2_ic     = $cascode_probe\[ic\]" \
        "let q2_ib     = $cascode_probe\[ib\]" \
        "let q2_gm     = $cascode_probe\[gm\]" \
        "let q2_gx     = $cascode_probe\[gx\]" \
        "let q2_cbe    = $cascode_probe\[cbe\]" \
        "let q2_cbex   = $cascode_probe\[cbex\]" \
        "let q2_cbc    = $cascode_probe\[cbc\]" \
        "let q2_cbcx   = $cascode_probe\[cbcx\]" \
        "let q2_cbep   = $cascode_probe\[cbep\]" \
        "let q2_cbcp   = $cascode_probe\[cbcp\]" \
        "let q2_cbeo   = $cascode_card\[cbeo\]" \
        "let q2_cbco   = $cascode_card\[cbco\]" \
        "let q2_rbx    = $cascode_card\[rbx\]" \
        "let q2_re     = $cascode_card\[re\]" \
        "let q2_xrbx   = $cascode_card\[xrbx\]" \
        "let q2_xre    = $cascode_card\[xre\]" \
        "let q2_tnom   = $cascode_card\[tnom\]" \
        "print q2_vbe q2_vce q2_ic q2_ib q2_gm q2_gx" \
        "print q2_cbe q2_cbex q2_cbc q2_cbcx q2_cbep q2_cbcp q2_cbeo q2_cbco" \
        "print q2_rbx q2_re q2_xrbx q2_xre q2_tnom" \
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

# The input stage as the block builds it around Q1, in copies that differ
# only in an ideal emitter inductance to the board's ground. Each copy has
# Cex, Q2 with its base network, the load spiral with Cd, Cout, Rout and
# the output lead into the load, and the layout allowances as capacitors.
# The copies take the supply, GND and decoupling through their bond wires
# as the benches do, and Cin, RB and Cref, whose returns to GND see the
# same bond wire. An AC current into their RFIN pin, inside the pad, gives
# the impedance there and the voltage across the load at three
# frequencies over the band. The emitter spiral, the GNDE wires and the
# ladder outside the pin are left to SASHA.
#
# The block's GND is the node ground, since the kit's .spiceinit lets
# ngspice tie a node named gnd to its ground, which would short the GND
# bond wire. 1 Gohm gives the pin a DC level behind Cin and is 3e-7 of the
# impedance that it shunts.
proc ::sasha::characterise::stage_deck {settings stage} {
    variable models
    dict with settings {}
    dict with stage {}
    set lines [list \
        [Header "input stage" $settings] \
        ".lib cornerCAP.lib cap_$cap" \
        ".lib cornerRES.lib res_$res" \
        ".include [file join $models inductors.lib]" \
        "" \
        ".subckt stage_block vbias le=1n" \
        "vsupply     vcc_board    0            [format %.9g $supply]" \
        "rvcc        vcc_board    vcc_wire     [format %.9g $wire_r]" \
        "lvcc        vcc_wire     vcc          [format %.9g $wire_l]" \
        "cvcc_pad    vcc          0            [format %.9g $pad_c]" \
        "rground     0            ground_wire  [format %.9g $wire_r]" \
        "lground     ground_wire  ground       [format %.9g $wire_l]" \
        "cground_pad ground       0            [format %.9g $pad_c]" \
        "iin         0            rfin         dc 0 ac 1" \
        "rhold       rfin         0            1e9" \
        "xcin        rfin         base         cap_cmim w=$cin_w l=$cin_l" \
        "xrb         refc         base         ground       rppd w=$rb_w l=$rb_l" \
        "xcref       refc         ground       cap_cmim w=$cref_w l=$cref_l" \
        "lrefc       vbias        refc         1"]
    if {$wiring_rfin > 0} {
        lappend lines [format "c%-10s %-12s %-12s %.9g" wiring_rfin rfin ground $wiring_rfin]
    }
    lappend lines \
        "xcdec       vcc          ddamp        cap_cmim w=$cdec_w l=$cdec_l" \
        "xrdec       ddamp        ground       ground       rppd w=$rdec_w l=$rdec_l" \
        "lbias       vbias        base         1" \
        [Devices q1 $count $emitters "mid base e ground"] \
        "xcex        base         e            cap_cmim w=$cex_w l=$cex_l" \
        "vle         e            le_top       0" \
        "le          le_top       0            {le}" \
        [Devices q2 $cascode_count $cascode_emitters "tank cbase mid ground"] \
        "xrcas       vcc          cbase        ground       rppd w=$rcas_w l=$rcas_l" \
        "xccas       cbase        cdamp        cap_cmim w=$ccas_w l=$ccas_l" \
        "xrcasd      cdamp        ground       ground       rppd w=$rcasd_w l=$rcasd_l" \
        "xld         vcc          tank         ground       inductor2 w=$ld_w s=$ld_s d=$ld_d nr_r=$ld_nr" \
        "xcd         tank         ground       cap_cmim w=$cd_w l=$cd_l" \
        "xcout       tank         rfout        cap_cmim w=$cout_w l=$cout_l" \
        "xrout       rfout        ground       ground       rppd w=$rout_w l=$rout_l" \
        "cout_pad    rfout        0            [format %.9g $pad_c]" \
        "rout_wire   rfout        out_wire     [format %.9g $wire_r]" \
        "lout_wire   out_wire     out_pin      [format %.9g $wire_l]" \
        "cout_pin    out_pin      0            [format %.9g $pin_c]" \
        "rload       out_pin      0            [format %.9g $load]"
    foreach {name nodes} {
        wiring_base          {base ground}
        wiring_base_emitter  {base e}
        wiring_emitter       {e ground}
        wiring_emitter_mid   {e mid}
        wiring_mid           {mid ground}
        wiring_tank          {tank ground}
        wiring_rfout         {rfout ground}
    } {
        set value [dict get $stage $name]
        if {$value > 0} {
            lappend lines [format "c%-10s %-12s %-12s %.9g" $name {*}$nodes $value]
        }
    }
    lappend lines ".ends stage_block" "" "vbias       vbias        0            [format %.9g $vbe]"
    set copy 0
    foreach value $le {
        incr copy
        lappend lines "xblock$copy vbias stage_block le=[format %.9g $value]"
    }
    lappend lines "" ".control" "set numdgt=10" "op" \
        "let ic_stage = i(v.xblock1.vle)" "print ic_stage" \
        "ac lin 3 [format %.9g $band_low] [format %.9g $band_high]"
    for {set k 1} {$k <= [llength $le]} {incr k} {
        for {set j 0} {$j < 3} {incr j} {
            lappend lines \
                "let zb_re_${k}_$j = real(v(xblock$k.rfin)\[$j\])" \
                "let zb_im_${k}_$j = imag(v(xblock$k.rfin)\[$j\])" \
                "let vo_re_${k}_$j = real(v(xblock$k.out_pin)\[$j\])" \
                "let vo_im_${k}_$j = imag(v(xblock$k.out_pin)\[$j\])" \
                "print zb_re_${k}_$j zb_im_${k}_$j vo_re_${k}_$j vo_im_${k}_$j"
        }
    }
    lappend lines ".endc" "" ".end" ""
    return [join $lines \n]
}

# The bias path as the block builds it, in one copy for each PMOS ratio:
# IREF into the NMOS diode, the PMOS mirror, the reference with Rcomp and
# Cref left out, RB, Q1 with the DC resistance of its emitter return, and
# Q2 with Rcas. Each copy has its own supply and ground lead resistance,
# with IREF drawn from its supply as in the benches. ic is the emitter
# current of Q1, as the dc bench reads it. The block's GND is the node
# ground, for the reason that stage_deck gives.
proc ::sasha::characterise::bias_deck {settings bias} {
    dict with settings {}
    dict with bias {}
    set lines [list \
        [Header "bias path" $settings] \
        ".lib cornerMOSlv.lib mos_$mos" \
        ".lib cornerRES.lib res_$res" \
        "" \
        ".subckt bias_path ratio=1" \
        "vsupply vcc_board 0      [format %.9g $supply]" \
        "rvcc   vcc_board vcc     [format %.9g $wire_r]" \
        "rground 0     ground        [format %.9g $wire_r]" \
        "iref   vcc_board iref_pin dc [format %.9g $iref]" \
        "riref  iref_pin iref     [format %.9g $wire_r]" \
        "xmn1   iref   iref  ground ground sg13_lv_nmos w=$mn_w l=$mn_l ng=$mn_ng m=1" \
        "xmn2   pgate  iref  ground ground sg13_lv_nmos w=$mn_w l=$mn_l ng=$mn_ng m=1" \
        "xmp1   pgate  pgate vcc vcc sg13_lv_pmos w=$mp_w l=$mp_l ng=$mp_ng m=1" \
        "xmp2   refc   pgate vcc vcc sg13_lv_pmos w=$mp_w l=$mp_l ng=$mp_ng m={ratio}" \
        "xrb    refc   base  ground rppd w=$rb_w l=$rb_l" \
        "xrcomp refc   refb  ground rppd w=$rcomp_w l=$rcomp_l" \
        [Devices qr $reference_count $reference_emitters "refc refb ground ground"] \
        [Devices q1 $count $emitters "mid base emit ground"] \
        "vemit  emit   emit_return 0" \
        "remit  emit_return 0     [format %.9g $emitter_return]" \
        [Devices q2 $cascode_count $cascode_emitters "tank cbase mid ground"] \
        "xrcas  vcc    cbase ground rppd w=$rcas_w l=$rcas_l" \
        "rtank  vcc    tank       [format %.9g $tank_r]" \
        ".ends bias_path" \
        ""]
    set copy 0
    foreach ratio $ratios {
        incr copy
        lappend lines "xcopy$copy bias_path ratio=$ratio"
    }
    lappend lines "" ".control" "set numdgt=10" "op"
    for {set k 1} {$k <= $copy} {incr k} {
        lappend lines "let ic_$k = i(v.xcopy$k.vemit)" \
                      "let supply_$k = -i(v.xcopy$k.vsupply)" \
                      "print ic_$k supply_$k"
    }
    lappend lines ".endc" "" ".end" ""
    return [join $lines \n]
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

# Writes the deck into an emptied run folder beside the kit's .spiceinit,
# with the lines of init after it, and runs ngspice there on one thread.
# The output goes to ngspice.out.
proc ::sasha::characterise::run {folder deck {init {}}} {
    variable runs
    if {[string trim $folder] eq ""} {
        error "a run needs a folder"
    }
    if {[catch {Kit} kit]} {
        error "$folder: $kit"
    }
    lassign $kit root spiceinit
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "$folder: ngspice is not on the PATH"
    }
    file delete -force $folder
    file mkdir $folder
    if {[llength $init] == 0} {
        file copy $spiceinit [file join $folder .spiceinit]
    } else {
        set channel [open $spiceinit r]
        set text [read $channel]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts -nonewline $channel [string trimright $text \n]\n[join $init \n]\n
        close $channel
    }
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
# cbcp, the charge of the parasitic pnp's collector junction, lies between
# the collector and the substrate.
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
        ccs          [expr {$count * $cbcp_unit}] \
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
    run $op_folder [op_deck $settings]
    set op [figures $op_folder $op_names]
    run [file join $folder ac] [ac_deck $settings [dict get $op vbe] [dict get $op vce]]
    read_device $settings $folder
}

# The record of Q1 from the op and ac runs already made under folder, as
# input_device leaves them.
proc ::sasha::characterise::read_device {settings folder} {
    variable op_names
    set op_folder [file join $folder op]
    set ac_folder [file join $folder ac]
    set op [figures $op_folder $op_names]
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

# The small-signal data of Q2 as a whole from the op run in folder, by the
# rules of record. The emitter current of Q2 is the collector current of
# Q1, so the run must give Q2 an ic + ib within the current tolerance of
# the ic of Q1. The check also ties the first instance's probes and the
# count to Q2 as the deck builds it.
proc ::sasha::characterise::cascode_device {settings folder} {
    variable pi
    variable ic_tolerance
    variable cascode_op_names
    set count [dict get $settings cascode_count]
    set op    [figures $folder [list ic {*}$cascode_op_names]]
    dict with op {}

    if {$q2_gx <= 0 || $q2_ib <= 0 || $q2_gm <= 0} {
        error "$folder: the operating point gives Q2 a gm, gx or ib that is not positive"
    }
    set emitter [expr {$count * ($q2_ic + $q2_ib)}]
    if {!($ic > 0 && abs($emitter - $ic) <= $ic_tolerance * $ic)} {
        error "$folder: the operating point gives Q2 an emitter current of [format %.6g $emitter] A, not the [format %.6g $ic] A collector current of Q1"
    }
    set ratio [expr {([dict get $settings temperature] + 273.15) / ($q2_tnom + 273.15)}]
    set gm    [expr {$count * $q2_gm}]
    set cpi   [expr {$count * ($q2_cbe + $q2_cbex + $q2_cbeo)}]
    set cmu   [expr {$count * ($q2_cbc + $q2_cbcx + $q2_cbep + $q2_cbco)}]
    return [dict create \
        count     $count \
        emitters  [dict get $settings cascode_emitters] \
        ic        [expr {$count * $q2_ic}] \
        vbe       $q2_vbe \
        vce       $q2_vce \
        gm        $gm \
        cpi       $cpi \
        cmu       $cmu \
        ccs       [expr {$count * $q2_cbcp}] \
        rb        [expr {($q2_rbx * $ratio**$q2_xrbx + 1.0 / $q2_gx) / $count}] \
        re        [expr {$q2_re * $ratio**$q2_xre / $count}] \
        beta      [expr {$q2_ic / $q2_ib}] \
        ft        [expr {$gm / (2 * $pi * ($cpi + $cmu))}]]
}

# Impedance at the RFIN pin and load voltage of the stage run, for the
# emitter inductances of the stage dict. The stage run must hold Q1 at the
# current of the operating point run, since the two differ only in the
# supply network and the base network of Q2.
proc ::sasha::characterise::input_stage {settings stage folder} {
    run $folder [stage_deck $settings $stage]
    set count [llength [dict get $stage le]]
    set names ic_stage
    for {set k 1} {$k <= $count} {incr k} {
        for {set j 0} {$j < 3} {incr j} {
            lappend names zb_re_${k}_$j zb_im_${k}_$j vo_re_${k}_$j vo_im_${k}_$j
        }
    }
    set figures [figures $folder $names]
    set current [dict get $figures ic_stage]
    set target  [dict get $settings ic]
    if {abs($current / $target - 1) > 0.02} {
        error "$folder: the stage run holds Q1 at [format %.4g $current] A, more than 2 percent from the [format %.4g $target] A of the operating point"
    }
    set low  [dict get $stage band_low]
    set high [dict get $stage band_high]
    set frequencies [list $low [expr {($low + $high)/2.0}] $high]
    set base {}
    set load {}
    for {set j 0} {$j < 3} {incr j} {
        set zrow {}
        set vrow {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend zrow [list [dict get $figures zb_re_${k}_$j] [dict get $figures zb_im_${k}_$j]]
            lappend vrow [list [dict get $figures vo_re_${k}_$j] [dict get $figures vo_im_${k}_$j]]
        }
        lappend base $zrow
        lappend load $vrow
    }
    return [dict create le [dict get $stage le] frequencies $frequencies base $base load $load \
        ic $current folder $folder]
}

# Emitter current of Q1 and supply current of the bias path for each PMOS
# ratio of the bias dict, as a dict keyed by ratio.
proc ::sasha::characterise::bias_path {settings bias folder} {
    run $folder [bias_deck $settings $bias]
    set ratios [dict get $bias ratios]
    set names {}
    for {set k 1} {$k <= [llength $ratios]} {incr k} {
        lappend names ic_$k supply_$k
    }
    set figures [figures $folder $names]
    set result [dict create]
    set k 0
    foreach ratio $ratios {
        incr k
        set ic [dict get $figures ic_$k]
        if {$ic <= 0} {
            error "$folder: the bias path of ratio $ratio holds Q1 at [format %.4g $ic] A"
        }
        dict set result $ratio [dict create ic $ic supply [dict get $figures supply_$k]]
    }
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
