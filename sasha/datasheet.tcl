# ============================================================================
# datasheet.tcl    CACE datasheet of the LNA from the locked limits
# ============================================================================

package require Tcl 8.6

namespace eval ::sasha::datasheet {
    namespace export write texts

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The benches that CACE runs from a template, with the figures that
    # each gives to CACE: read from the ngspice run with wrdata, or
    # computed by the post script of cace/scripts from the run's sweeps.
    variable benches {
        dc {wrdata {supply_ma ic_q1 vbe_q1 vce_q1} script {}}
        sp {wrdata {} script {s21_db nf_db s22_db zin_re zin_im s11_max_db mu_min k_min}}
    }

    # Ports of the block for the pins of the datasheet.
    variable pins {
        RFIN   input   signal  {RF input, through Cin to the base of Q1}
        RFOUT  output  signal  {RF output of the tank through Cout}
        VCC    inout   power   {supply}
        GNDE   inout   ground  {emitter return of Q1 through Le}
        GND    inout   ground  {ground of the block}
        IREF   input   signal  {reference current sunk from the block}
    }

    # Mismatch samples run these kit libraries with .option seed, as
    # signoff's own sample decks do.
    variable mismatch_libraries {cornerMOSlv.lib mos cornerRES.lib res cornerCAP.lib cap cornerHBT.lib hbt}
}

# ============================================================================
# Corners
# ============================================================================

# Each corner of the limits as a dict of mos, hbt, res, cap, temp and vdd.
# hbt, res and cap default to typ as signoff takes them.
proc ::sasha::datasheet::Corners {limits} {
    set result [dict create]
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of the limits has no $key"
            }
        }
        set entry [dict create mos [dict get $corner process] temp [dict get $corner temp] \
                       vdd [dict get $corner vdd]]
        foreach key {hbt res cap} {
            dict set entry $key [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
        }
        dict set result [dict get $corner name] $entry
    }
    return $result
}

# The text of one corner file, mismatch libraries when asked.
proc ::sasha::datasheet::CornerText {name corner limits_name mismatch} {
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    dict with corner {}
    join [list \
        "* Corner $name$suffix of $limits_name, written by sasha/bin/sasha datasheet. Do not edit." \
        ".lib cornerMOSlv.lib mos_$mos$suffix" \
        ".lib cornerRES.lib res_$res$suffix" \
        ".lib cornerCAP.lib cap_$cap$suffix" \
        ".lib cornerHBT.lib hbt_$hbt$suffix" \
        ".temp $temp" ""] \n
}

# ============================================================================
# Templates
# ============================================================================

# An xschem testbench with one code block holding the bench deck. CACE
# substitutes the CACE\{NAME\} fields, netlists it with xschem and runs
# ngspice in the run folder. The block's netlist comes from CACE's
# DUT_path, the models from the sign-off configuration.
proc ::sasha::datasheet::TemplateText {bench deck includes figures} {
    set lines [list \
        "* Template of benches/$bench.sp for CACE, written by sasha/bin/sasha datasheet. Do not edit." \
        ".include CACE\\{root\\}/cace/corners/CACE\\{corner\\}.spice" \
        ".option seed=CACE\\{seed\\}" \
        ".param vdd=CACE\\{vdd\\}"]
    foreach file $includes {
        lappend lines ".include CACE\\{root\\}/$file"
    }
    lappend lines ".include CACE\\{DUT_path\\}"
    foreach line [lrange [split $deck \n] 1 end] {
        if {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        }
        if {[string first \" $line] >= 0 || [regexp {[{}]} $line]} {
            error "benches/$bench.sp: the line '$line' holds a quote or brace, which the template cannot carry"
        }
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> file]} {
            set line ".include CACE\\{root\\}/benches/$file"
        }
        if {[regexp -nocase {^\.endc} $line]} {
            lappend lines "set wr_singlescale"
            if {[llength $figures] > 0} {
                lappend lines "wrdata CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data [join $figures]"
            } else {
                lappend lines "let cace_done = 1" \
                    "wrdata CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data cace_done"
            }
        }
        lappend lines $line
    }
    set body [join $lines \n]
    join [list \
        "v {xschem version=3.4.7 file_version=1.2" \
        "* Written by sasha/bin/sasha datasheet from benches/$bench.sp. Do not edit." \
        "}" \
        "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value=\"" \
        $body \
        "\"}" ""] \n
}

# ============================================================================
# Datasheet
# ============================================================================

proc ::sasha::datasheet::Quote {text} {
    return "'[string map {' ''} $text]'"
}

# The texts of the datasheet, its templates and its corner files as a
# dict of path under the output folder to text, and the rows left out
# with their reasons.
proc ::sasha::datasheet::texts {limits_path config_path} {
    variable root
    variable benches
    variable pins
    set limits [::sasha::toml::read $limits_path]
    set config [::sasha::toml::read $config_path]
    set limits_name [::sasha::SpecName $limits_path]
    set corners [Corners $limits]
    set names [dict keys $corners]
    set supplies [lsort -unique -real [lmap {name corner} $corners {dict get $corner vdd}]]
    if {[llength $supplies] != 1} {
        error "$limits_path: the corners have the supplies [join $supplies {, }], and the datasheet takes one"
    }
    set includes [dict get $config spice include]
    set init [expr {[dict exists $config spice init] ? [dict get $config spice init] : {}}]

    # The kit's .spiceinit with the init lines of the configuration, which
    # CACE copies beside each run in place of the kit's own.
    lassign [::sasha::characterise::Kit] - kit_init
    set channel [open $kit_init r]
    set kit_text [read $channel]
    close $channel
    set files [dict create spiceinit [join [list \
        "* Written by sasha/bin/sasha datasheet from the kit's .spiceinit and the init lines" \
        "* of [::sasha::SpecName $config_path]. Do not edit." \
        [string trimright $kit_text \n] {*}$init ""] \n]]
    dict for {name corner} $corners {
        dict set files corners/$name.spice [CornerText $name $corner $limits_name 0]
        dict set files corners/${name}_mismatch.spice [CornerText $name $corner $limits_name 1]
    }

    set lines [list \
        "# ============================================================================" \
        "# lna.yaml    CACE datasheet of the 2.44 GHz cascode LNA" \
        "# ============================================================================" \
        "#" \
        "# Written by sasha/bin/sasha datasheet from $limits_name and" \
        "# [::sasha::SpecName $config_path]. Do not edit. The rows and corners are those of the" \
        "# locked limits. Each row runs its bench from cace/templates at every corner," \
        "# or at the typical corner over its samples. CACE is run from the" \
        "# repository, where spiceinit_path is found." \
        "" \
        "name: lna" \
        "description: 2.44 GHz inductively degenerated cascode LNA of the SASHA front end" \
        "PDK: ihp-sg13g2" \
        "cace_format: 5.2" \
        "" \
        "paths:" \
        "  root: .." \
        "  schematic: design/lna" \
        "  netlist: build/cace/netlist" \
        "  runs: build/cace/runs" \
        "  documentation: build/cace/documentation" \
        "  templates: cace/templates" \
        "  scripts: cace/scripts" \
        "" \
        "pins:"]
    foreach {pin direction type description} $pins {
        lappend lines "  $pin:" "    description: [Quote $description]" \
            "    direction: $direction" "    type: $type"
    }
    lappend lines "" "default_conditions:" \
        "  corner:" "    display: Corner" "    description: 'corner of the locked limits'" \
        "    typical: typical" \
        "  vdd:" "    display: Supply" "    unit: V" "    typical: [lindex $supplies 0]" \
        "  seed:" "    display: Seed" "    description: 'seed of the mismatch sample'" "    typical: 1" \
        "" "parameters:"

    set left {}
    set used {}
    foreach row [dict get $limits spec] {
        set name   [dict get $row name]
        set figure [dict get $row figure]
        lassign [split $figure .] bench result
        if {$bench eq "lna"} {
            lappend left $name "$figure is the layout area that signoff measures, not a bench figure"
            continue
        }
        if {![dict exists $benches $bench]} {
            lappend left $name "its bench $bench has no template in this datasheet"
            continue
        }
        if {![file isfile [file join $root benches $bench.sp]]} {
            lappend left $name "benches/$bench.sp does not exist"
            continue
        }
        lappend used $bench
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set unit  [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        # CACE takes every result in its base unit and scales the limit by
        # the prefix of the row's unit, so a row that the bench prints in
        # mA carries its unit in the description only.
        if {$unit ni {dB dBm V A Hz ohm {}}} {
            append about ", in $unit"
            set unit ""
        }
        lappend lines "  $name:" "    display: [Quote $name]" "    description: [Quote $about]" \
            "    spec:" "      $result:" "        display: [Quote $result]"
        if {$unit ne ""} {
            lappend lines "        unit: [Quote $unit]"
        }
        foreach {key word} {min minimum max maximum} {
            if {[dict exists $row $key]} {
                lappend lines "        $word:" "          value: [dict get $row $key]"
                if {$stretch} {
                    lappend lines "          fail: false"
                }
            }
        }
        set settings [dict get $benches $bench]
        lappend lines "    tool:" "      ngspice:" "        template: $bench.sch" \
            "        spiceinit_path: cace/spiceinit" \
            "        format: ascii" "        suffix: .data"
        if {[llength [dict get $settings wrdata]] > 0} {
            lappend lines "        variables: \[null, [join [dict get $settings wrdata] {, }]\]"
        } else {
            lappend lines "        variables: \[null, null\]" \
                "        script: ${bench}_figures.py" \
                "        script_variables: \[[join [dict get $settings script] {, }]\]"
        }
        lappend lines "    conditions:"
        if {[dict exists $row samples]} {
            set seeds {}
            for {set k 1} {$k <= [dict get $row samples]} {incr k} { lappend seeds $k }
            lappend lines "      corner:" "        enumerate: \[typical_mismatch\]" \
                "      seed:" "        enumerate: \[[join $seeds {, }]\]"
        } else {
            lappend lines "      corner:" "        enumerate: \[[join $names {, }]\]"
        }
        if {[dict exists $row at]} {
            dict for {key values} [dict get $row at] {
                if {$key ne "vdd"} {
                    error "$limits_path: the row $name is taken at $key, which the datasheet does not carry"
                }
                lappend lines "      vdd:" "        enumerate: \[[join $values {, }]\]"
            }
        }
    }
    if {[llength $left] > 0} {
        lappend lines "" "# Rows of the limits that this datasheet leaves out:"
        foreach {name reason} $left {
            lappend lines "#   $name, since $reason"
        }
    }
    dict set files lna.yaml "[join $lines \n]\n"

    foreach bench [lsort -unique $used] {
        set channel [open [file join $root benches $bench.sp] r]
        set deck [read $channel]
        close $channel
        dict set files templates/$bench.sch \
            [TemplateText $bench $deck $includes [dict get $benches $bench wrdata]]
    }
    dict create files $files left $left
}

# Writes the texts under folder.
proc ::sasha::datasheet::write {limits_path config_path folder} {
    set result [texts $limits_path $config_path]
    dict for {path text} [dict get $result files] {
        set full [file join $folder $path]
        file mkdir [file dirname $full]
        set channel [open $full w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
    }
    return $result
}
