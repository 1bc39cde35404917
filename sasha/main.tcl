# ============================================================================
# main.tcl    commands of the SASHA sizing program
# ============================================================================

package require Tcl 8.6

namespace eval ::sasha {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

source [file join $::sasha::home spec.tcl]
source [file join $::sasha::home characterise.tcl]

# ============================================================================
# Help
# ============================================================================

proc ::sasha::usage {} {
    return [join {
        "usage: sasha size SPEC [--build FOLDER]"
        "       sasha help"
    } \n]
}

proc ::sasha::help {} {
    return [join [list \
        [usage] \
        "" \
        "Commands" \
        "  size SPEC    reads the spec file SPEC, characterises the input device Q1" \
        "               with ngspice at every corner of the spec, and prints the" \
        "               device record of each corner with the count of ngspice runs." \
        "  help         prints this text." \
        "" \
        "Options of size" \
        "  --build FOLDER  puts the run folders under FOLDER/NAME/CORNER, where NAME" \
        "                  is the spec file name without its extension. The default" \
        "                  FOLDER is build/sasha in the repository." \
        "" \
        "size stops after the characterisation for now. The LNA equations and the" \
        "writers of sizes.tcl, the schematic and predicted.txt are not built yet, so" \
        "no design file is written. A spec file that is refused stops SASHA before" \
        "any run, with the file, line and key on stderr and exit status 1." \
        "doc/sasha.rst gives the spec keys and the device record."] \n]
}

# ============================================================================
# size
# ============================================================================

proc ::sasha::Table {records} {
    set columns {
        corner       Corner      %-10s  1
        temperature  T(C)        %5.0f  1
        ic           Ic(mA)      %7.4f  1e3
        vbe          VBE(V)      %7.4f  1
        vce          VCE(V)      %7.4f  1
        gm           gm(mS)      %7.2f  1e3
        cpi          Cpi(fF)     %7.2f  1e15
        cmu          Cmu(fF)     %7.2f  1e15
        rb           rb(ohm)     %7.3f  1
        re           re(ohm)     %7.3f  1
        beta         beta        %7.1f  1
        ft           fT(GHz)     %7.2f  1e-9
        ft_ac        fT_ac(GHz)  %10.2f 1e-9
    }
    set head {}
    foreach {key title format scale} $columns {
        regexp {(-?)([0-9]+)} $format -> side width
        lappend head [format "%${side}${width}s" $title]
    }
    set lines [list [join $head "  "]]
    dict for {corner record} $records {
        set row {}
        foreach {key title format scale} $columns {
            set value [dict get $record $key]
            if {$key ne "corner"} {
                set value [expr {$value * $scale}]
            }
            lappend row [format $format $value]
        }
        lappend lines [join $row "  "]
    }
    return [join $lines \n]
}

proc ::sasha::size {arguments} {
    variable root
    set build [file join $root build sasha]
    set spec_file ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "--build"} {
            if {[llength $arguments] == 0} {
                error "--build needs a folder" {} {SASHA USAGE}
            }
            set arguments [lassign $arguments build]
        } elseif {$spec_file eq "" && ![string match -* $word]} {
            set spec_file $word
        } else {
            error "size does not take '$word'" {} {SASHA USAGE}
        }
    }
    if {$spec_file eq ""} {
        error "size needs a spec file" {} {SASHA USAGE}
    }

    set spec    [::sasha::spec::read $spec_file]
    set name    [file rootname [file tail $spec_file]]
    set folder  [file join $build $name]
    set value   [dict get $spec value]
    puts "sasha: read $spec_file, [dict size $value] keys and [llength [::sasha::spec::corners $spec]] corners"
    puts [format "sasha: Q1 is %d x npn13G2 Nx=%d at %.4g mA under Q2 of %d x npn13G2 Nx=%d" \
        [dict get $value q1_count] [dict get $value q1_emitters] \
        [expr {[dict get $value ic_q1] * 1e3}] \
        [dict get $value q2_count] [dict get $value q2_emitters]]

    set before $::sasha::characterise::runs
    set records [::sasha::characterise::corners $spec $folder]
    puts ""
    puts [Table $records]
    puts ""
    puts "ngspice runs: [expr {$::sasha::characterise::runs - $before}] under $folder"
    puts "sasha: the LNA equations are not built yet, so size stops here and writes no design file"
    return $records
}

# ============================================================================
# Entry
# ============================================================================

# Returns the exit status: 0 done, 1 refused or failed, 2 wrong usage.
proc ::sasha::main {arguments} {
    set arguments [lassign $arguments command]
    try {
        switch -- $command {
            size {
                size $arguments
            }
            help - --help - -h {
                puts [help]
            }
            "" {
                puts stderr [usage]
                return 2
            }
            default {
                error "unknown command '$command'" {} {SASHA USAGE}
            }
        }
    } trap {SASHA USAGE} {message} {
        puts stderr "sasha: $message"
        puts stderr [usage]
        return 2
    } on error {message} {
        puts stderr "sasha: $message"
        return 1
    }
    return 0
}
