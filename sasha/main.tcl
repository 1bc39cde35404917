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
source [file join $::sasha::home size.tcl]
source [file join $::sasha::home wiring.tcl]
source [file join $::sasha::home toml.tcl]
# The bench script sets up its namespace relative to where it is read.
namespace eval :: [list source [file join $::sasha::root benches sparam.tcl]]
source [file join $::sasha::home compare.tcl]
source [file join $::sasha::home datasheet.tcl]

# ============================================================================
# Help
# ============================================================================

proc ::sasha::usage {} {
    return [join {
        "usage: sasha size SPEC [--out FOLDER] [--build FOLDER]"
        "       sasha wiring NETLIST"
        "       sasha compare SPEC [--netlist schematic|extracted] [--design FOLDER]"
        "                          [--build FOLDER] [--known FILE] [--config FILE]"
        "       sasha compare --frozen FOLDER"
        "       sasha datasheet LIMITS [--config FILE] [--out FOLDER]"
        "       sasha help"
    } \n]
}

proc ::sasha::help {} {
    return [join [list \
        [usage] \
        "" \
        "Commands" \
        "  size SPEC       reads the spec file SPEC, characterises Q1, Q2 and the bias" \
        "                  path with ngspice at every corner, solves the LNA" \
        "                  equations on the device records, runs the input stage" \
        "                  once at typical for the comparison. It then" \
        "                  writes sizes.tcl, lna.sch, lna.sym," \
        "                  board.spice and predicted.txt." \
        "  wiring NETLIST  prints the layout allowances of the spec file, summed from" \
        "                  the wiring capacitors of an extracted netlist." \
        "  compare SPEC    runs the characterisation and the dc, zin_base, sp, noise," \
        "                  ip3 and p1db benches on the sized LNA at the typical corner" \
        "                  and prints each predicted figure beside the simulated one." \
        "                  A gross mismatch that the known misses do not list, a" \
        "                  listed row that moved or is no longer gross, or a figure" \
        "                  that either side lacks, ends it with exit status 1." \
        "  datasheet LIMITS writes the CACE datasheet lna.yaml with the rows and corners" \
        "                  of the locked limits file LIMITS, its templates and its" \
        "                  corner files to cace/ or the folder of --out." \
        "  help            prints this text." \
        "" \
        "Options of size" \
        "  --out FOLDER    the folder of the five files, design/lna in the repository" \
        "                  by default." \
        "  --build FOLDER  puts the run folders under FOLDER/NAME, where NAME is the" \
        "                  spec file name without its extension. The default FOLDER" \
        "                  is build/sasha in the repository." \
        "" \
        "Options of compare" \
        "  --netlist KIND  schematic, the default, or extracted, the netlists that the" \
        "                  \[\[cell\]\] lna of the configuration names." \
        "  --design FOLDER the folder of predicted.txt, design/lna by default." \
        "  --build FOLDER  puts the runs under FOLDER/NAME/compare/KIND, build/sasha" \
        "                  by default." \
        "  --known FILE    the known gross mismatches, sasha/known_mismatches.tcl." \
        "  --config FILE   the sign-off configuration, signoff/lna.toml." \
        "  --frozen FOLDER compares the frozen case in FOLDER with no run: its spec," \
        "                  sizes and stored records, predicted afresh, against its" \
        "                  stored simulated figures and its own known misses." \
        "" \
        "A spec file that is refused, or a run that fails, stops SASHA with the" \
        "reason on stderr and exit status 1, and no design file is written." \
        "doc/sasha.rst gives the spec keys, the sizing steps and the outputs."] \n]
}

# ============================================================================
# size
# ============================================================================

# The spec file's name as the files give it: relative to the repository
# when it lies inside it.
proc ::sasha::SpecName {path} {
    variable root
    set full  [file normalize $path]
    set inner [file split $root]
    set parts [file split $full]
    if {[lrange $parts 0 [expr {[llength $inner] - 1}]] eq $inner} {
        return [file join {*}[lrange $parts [llength $inner] end]]
    }
    return $full
}

proc ::sasha::Save {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc ::sasha::Summary {table} {
    set columns {
        zin_re       Re(Zin)   %8.2f  1
        zin_im       Im(Zin)   %8.2f  1
        s11_max_db   S11(dB)   %8.2f  1
        s21_db       S21(dB)   %8.2f  1
        nf_db        NF(dB)    %7.2f  1
        iip3_dbm     IIP3(dBm) %9.2f  1
        ic_q1_run    Ic(mA)    %7.3f  1e3
        supply_run   Idd(mA)   %8.3f  1e3
        vce_q1       VCE(V)    %7.3f  1
    }
    set head [list [format %-10s Corner]]
    foreach {key title format scale} $columns {
        regexp {([0-9]+)} $format -> width
        lappend head [format "%${width}s" $title]
    }
    set lines [list [join $head "  "]]
    dict for {corner figures} $table {
        set row [list [format %-10s $corner]]
        foreach {key title format scale} $columns {
            lappend row [format $format [expr {[dict get $figures $key]*$scale}]]
        }
        lappend lines [join $row "  "]
    }
    return [join $lines \n]
}

proc ::sasha::size {arguments} {
    variable root
    set build [file join $root build sasha]
    set out   [file join $root design lna]
    set spec_file ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {--build --out}} {
            if {[llength $arguments] == 0} {
                error "$word needs a folder" {} {SASHA USAGE}
            }
            set arguments [lassign $arguments [string range $word 2 end]]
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
    set shown   [SpecName $spec_file]
    puts "sasha: read $spec_file, [dict size $value] keys and [llength [::sasha::spec::corners $spec]] corners"
    puts [format "sasha: Q1 is %d x npn13G2 Nx=%d at %.4g mA under Q2 of %d x npn13G2 Nx=%d" \
        [dict get $value q1_count] [dict get $value q1_emitters] \
        [expr {[dict get $value ic_q1] * 1e3}] \
        [dict get $value q2_count] [dict get $value q2_emitters]]

    # Every text is made and the sizes read back before any file is written.
    set before $::sasha::characterise::runs
    set sizing [::sasha::size::run $spec $shown $folder]
    set sizes_text [::sasha::size::sizes_text [dict get $sizing sizes] $shown [dict get $sizing shown]]
    set check [file join $folder sizes.tcl]
    Save $check $sizes_text
    set sizes [::sasha::schematic::read_sizes $check]
    set texts [list \
        sizes.tcl     $sizes_text \
        lna.sch       [::sasha::schematic::schematic_text $sizes sizes.tcl $shown] \
        lna.sym       [::sasha::schematic::symbol_text sizes.tcl $shown] \
        board.spice   [::sasha::schematic::board_text $sizes sizes.tcl $shown] \
        predicted.txt [::sasha::size::predicted_text $shown [dict get $sizing sections]]]

    file mkdir $out
    foreach {file text} $texts {
        Save [file join $out $file] $text
    }

    puts ""
    puts [Summary [dict get $sizing table]]
    puts ""
    dict for {fault catch} [dict get $sizing catches] {
        lassign $catch margin corner
        puts [format "fault %-28s %s, %+.2f dB past the limit at %s" $fault \
            [expr {$margin > 0 ? "caught" : "missed"}] $margin $corner]
    }
    puts ""
    puts "ngspice runs: [expr {$::sasha::characterise::runs - $before}] under $folder"
    puts "sasha: wrote [join [dict keys $texts] {, }] to $out"
    return $sizing
}

# ============================================================================
# wiring
# ============================================================================

proc ::sasha::wiring {arguments} {
    if {[llength $arguments] != 1} {
        error "wiring takes one extracted netlist" {} {SASHA USAGE}
    }
    set path [lindex $arguments 0]
    set allowances [::sasha::wiring::allowances [::sasha::wiring::read_netlist $path]]
    puts "# Layout allowances summed from $path by sasha/bin/sasha wiring"
    dict for {key farads} $allowances {
        puts [format "%-26s %.1ffF" $key [expr {$farads*1e15}]]
    }
}

# ============================================================================
# compare
# ============================================================================

proc ::sasha::compare {arguments} {
    variable root
    set options [dict create \
        netlist schematic \
        design  [file join $root design lna] \
        build   [file join $root build sasha] \
        known   [file join $root sasha known_mismatches.tcl] \
        config  [file join $root signoff lna.toml]]
    set spec_file ""
    if {[lindex $arguments 0] eq "--frozen"} {
        if {[llength $arguments] != 2} {
            error "--frozen takes one folder and nothing else" {} {SASHA USAGE}
        }
        set folder [lindex $arguments 1]
        puts "sasha: the frozen case [SpecName $folder] at the typical corner"
        puts ""
        set result [::sasha::compare::frozen $folder]
        set table [dict get $result table]
        puts [join [dict get $table lines] \n]
        if {[dict get $table failures] > 0} {
            error "the comparison of the frozen case failed with [dict get $table failures] row(s) or\
                   entries past its limits, see the table above"
        }
        return [dict get $result judged]
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {--netlist --design --build --known --config}} {
            if {[llength $arguments] == 0} {
                error "$word needs a value" {} {SASHA USAGE}
            }
            set arguments [lassign $arguments value]
            dict set options [string range $word 2 end] $value
        } elseif {$spec_file eq "" && ![string match -* $word]} {
            set spec_file $word
        } else {
            error "compare does not take '$word'" {} {SASHA USAGE}
        }
    }
    if {$spec_file eq ""} {
        error "compare needs a spec file" {} {SASHA USAGE}
    }
    set kind [dict get $options netlist]
    if {$kind ni {schematic extracted}} {
        error "--netlist takes schematic or extracted, not '$kind'" {} {SASHA USAGE}
    }

    set spec      [::sasha::spec::read $spec_file]
    set predicted [::sasha::compare::read_predicted [file join [dict get $options design] predicted.txt]]
    set known     [::sasha::compare::read_known [dict get $options known]]
    set config    [::sasha::compare::config [dict get $options config]]
    set netlist   [dict get $config $kind]
    if {![file isfile $netlist]} {
        error "the $kind netlist $netlist does not exist, make [expr {$kind eq "schematic" ? "netlist" : "extract"}] writes it"
    }
    set name   [file rootname [file tail $spec_file]]
    set folder [file join [dict get $options build] $name compare $kind]
    puts "sasha: [SpecName [file join [dict get $options design] predicted.txt]] against the $kind netlist\
          [SpecName $netlist] at the typical corner"
    puts "sasha: runs under [SpecName $folder]"
    puts ""

    set result [::sasha::compare::simulate $spec $netlist $config $folder]
    set judged [::sasha::compare::judge $predicted [dict get $result simulated] \
                    [dict get $result failed] typical $known $kind]
    set table  [::sasha::compare::table $judged [dict get $result left]]
    puts [join [dict get $table lines] \n]
    set failures [dict get $table failures]
    if {$failures > 0} {
        error "the comparison on the $kind netlist failed with $failures row(s) or entries\
               past its limits, see the table above"
    }
    return $judged
}

# ============================================================================
# datasheet
# ============================================================================

proc ::sasha::datasheet {arguments} {
    variable root
    set options [dict create config [file join $root signoff lna.toml] out [file join $root cace]]
    set limits ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {--config --out}} {
            if {[llength $arguments] == 0} {
                error "$word needs a value" {} {SASHA USAGE}
            }
            set arguments [lassign $arguments value]
            dict set options [string range $word 2 end] $value
        } elseif {$limits eq "" && ![string match -* $word]} {
            set limits $word
        } else {
            error "datasheet does not take '$word'" {} {SASHA USAGE}
        }
    }
    if {$limits eq ""} {
        error "datasheet needs a limits file" {} {SASHA USAGE}
    }
    set result [::sasha::datasheet::write $limits [dict get $options config] [dict get $options out]]
    foreach {name reason} [dict get $result left] {
        puts "sasha: the datasheet leaves out the row $name, since $reason"
    }
    puts "sasha: wrote [join [lsort [dict keys [dict get $result files]]] {, }] to [dict get $options out]"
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
            wiring {
                wiring $arguments
            }
            compare {
                compare $arguments
            }
            datasheet {
                datasheet $arguments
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
