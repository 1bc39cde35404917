# ============================================================================
# wiring.tcl    sp rows of the LNA with its long wires added
# ============================================================================
#
# tclsh benches/wiring.tcl CONFIG EXTRACTED WIRED OUT JOBS
#
# signoff sim writes each run of the sp bench, and this check runs a copy of
# each with the netlist WIRED in place of EXTRACTED, and one unchanged. Only
# the copies with the wires are judged against the rows.

namespace eval wiring {
    # Corners of the nominal runs, and those of the mismatch samples.
    variable nominal {typical slow_hot fast_cold}
    variable sampled {slow_hot fast_cold}
    variable bench   sp
    variable post    benches/sp_post.tcl

    variable running  0
    variable finished 0
}

proc wiring::fail {message} {
    error "wiring: $message"
}

proc wiring::read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wiring::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# One value of a TOML line: a string, a number, a boolean, a one-line array
# of those, or a one-line inline table, kept as its text.
proc wiring::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} { return $string }
    if {[string is double -strict $text]} { return $text }
    if {$text in {true false}} { return [expr {$text eq "true"}] }
    if {[regexp {^\{.*\}$} $text]} { return $text }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set values {}
        foreach part [regexp -all -inline {"[^"]*"|[^,\s]+} $inside] {
            lappend values [toml_value $part $where]
        }
        return $values
    }
    fail "$where: cannot read the value '$text'"
}

# The tables of a TOML file as a list of {header keys}, the top level first
# with the header "".
proc wiring::read_toml {path} {
    set tables [list [list "" [dict create]]]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "$path:$number"
        set line [string trim [regsub {\s*#[^"]*$} $line ""]]
        if {$line eq ""} { continue }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> header]} {
            lappend tables [list $header [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} { fail "$where: cannot read '$line'" }
        set last [lindex $tables end]
        lset tables end 1 [dict replace [lindex $last 1] $key [toml_value $value $where]]
    }
    return $tables
}

# Rows of the sp bench in CONFIG and the file that it includes, each as a
# dict with name, figure, kind (min or max), limit, samples and corners.
# Stretch rows and rows at other supplies gate nothing and are left out.
proc wiring::read_rows {config bench} {
    set tables [read_toml $config]
    set top [lindex $tables 0 1]
    if {[dict exists $top include]} {
        set tables [concat [read_toml [dict get $top include]] $tables]
    }
    set rows {}
    foreach table $tables {
        lassign $table header keys
        if {$header ne "spec"} { continue }
        foreach key {name figure} {
            if {![dict exists $keys $key]} { fail "a row of $config or its include has no $key" }
        }
        if {![string match $bench.* [dict get $keys figure]]} { continue }
        if {[dict exists $keys stretch] && [dict get $keys stretch]} { continue }
        if {[dict exists $keys at]} { continue }
        set name [dict get $keys name]
        set kinds [lsearch -all -inline -regexp [dict keys $keys] {^(min|max)$}]
        if {[llength $kinds] != 1} { fail "row $name needs one of min and max" }
        set kind [lindex $kinds 0]
        set limit [dict get $keys $kind]
        if {![string is double -strict $limit]} { fail "row $name has the limit '$limit'" }
        set samples [expr {[dict exists $keys samples] ? [dict get $keys samples] : 0}]
        set corners [expr {[dict exists $keys corners] ? [dict get $keys corners] : "*"}]
        lappend rows [dict create name $name figure [string range [dict get $keys figure] [string length $bench.] end] \
            kind $kind limit $limit samples $samples corners $corners]
    }
    if {[llength $rows] == 0} { fail "$config holds no row of bench $bench" }
    return $rows
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Figures that a post script printed, as a dict. Every line must be one.
proc wiring::read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            fail "$path: cannot read '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Misses of one run: each {row figure value} where a row of the run's kind
# and corner is not held, or its figure is missing.
proc wiring::judge {rows figures corner sample} {
    set misses {}
    foreach row $rows {
        if {($sample > 0) != ([dict get $row samples] > 0)} { continue }
        set corners [dict get $row corners]
        if {$corners ne "*" && $corner ni $corners} { continue }
        set figure [dict get $row figure]
        if {![dict exists $figures $figure]} {
            lappend misses [list [dict get $row name] $figure missing]
            continue
        }
        set value [dict get $figures $figure]
        set limit [dict get $row limit]
        if {[dict get $row kind] eq "min" ? !($value >= $limit) : !($value <= $limit)} {
            lappend misses [list [dict get $row name] $figure $value]
        }
    }
    return $misses
}

# The worse of two values of a figure, by the rows that hold it.
proc wiring::worse {rows figure a b} {
    foreach row $rows {
        if {[dict get $row figure] eq $figure} {
            if {[dict get $row kind] eq "min"} { return [expr {min($a, $b)}] }
            return [expr {max($a, $b)}]
        }
    }
    fail "no row holds $figure"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The element lines of a netlist, blank lines and comments left out.
proc wiring::cards {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        set line [string tolower [join [regexp -all -inline {\S+} $line]]]
        if {$line ne "" && [string index $line 0] ne "*"} { lappend found $line }
    }
    return $found
}

proc wiring::simulate {config corner samples jobs folder} {
    variable bench
    file delete -force $folder
    set command [list signoff sim $config $bench --corner $corner --samples $samples -j $jobs --out $folder]
    puts "wiring: [join $command]"
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "signoff sim failed at $corner:\n$output"
    }
}

# Runs commands in the background, at most JOBS at once.
proc wiring::run_all {commands jobs} {
    variable running
    variable finished
    set running 0
    set finished 0
    foreach command $commands {
        while {$running >= $jobs} { vwait wiring::finished }
        set channel [open |[list sh -c $command] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list wiring::drain $channel]
        incr running
    }
    while {$running > 0} { vwait wiring::finished }
}

proc wiring::drain {channel} {
    variable running
    variable finished
    read $channel
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        # Each job leaves its exit status in its folder.
        catch {close $channel}
        incr running -1
        incr finished
    }
}

# Exit status that a job wrote, or a failure.
proc wiring::status {path} {
    set text [string trim [read_text $path]]
    if {![string is integer -strict $text]} { fail "$path holds '$text'" }
    return $text
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

proc wiring::check {config extracted wired out jobs} {
    variable nominal
    variable sampled
    variable bench
    variable post
    if {![string is integer -strict $jobs] || $jobs < 1} { fail "jobs '$jobs' is no count" }
    set rows [read_rows $config $bench]
    set samples 0
    foreach row $rows { set samples [expr {max($samples, [dict get $row samples])}] }
    if {$samples == 0} { fail "$config holds no mismatch row of bench $bench" }
    set expected [cards $extracted]
    set root [pwd]
    set out [file normalize $out]

    # Runs of signoff sim, copied with and without the wires.
    set runs {}
    set commands {}
    set corners $nominal
    foreach corner $sampled {
        if {$corner ni $corners} { lappend corners $corner }
    }
    foreach corner $corners {
        set count [expr {$corner in $sampled ? $samples : 0}]
        set folder [file join $out sim $corner]
        simulate $config $corner $count $jobs $folder
        set names {}
        if {$corner in $nominal} { lappend names [list $corner 0] }
        for {set sample 1} {$sample <= $count} {incr sample} { lappend names [list ${corner}_sample_$sample $sample] }
        foreach entry $names {
            lassign $entry name sample
            set source [file join $folder spec $bench $name]
            if {[cards [file join $source cells.spice]] ne $expected} {
                fail "signoff sim ran $name on a netlist other than $extracted"
            }
            set deck [read_text [file join $source run.sp]]
            if {![regexp -line {^\.temp\s+(\S+)} $deck -> temperature]} { fail "[file join $source run.sp] has no .temp" }
            foreach kind {bare wired} {
                set copy [file join $out runs $name $kind]
                file delete -force $copy
                file mkdir $copy
                write_text [file join $copy run.sp] $deck
                if {$kind eq "bare"} {
                    file copy [file join $source cells.spice] [file join $copy cells.spice]
                } else {
                    write_text [file join $copy cells.spice] \
                        "* The cells of bench $bench, the LNA with the wires of make wiring\n[read_text $wired]\n"
                }
                lappend commands [join [list \
                    "cd [list $copy] || exit 1" \
                    "env SPICE_USERINIT_DIR=[list [file join $folder spice]] OMP_NUM_THREADS=1 ngspice -b run.sp >run.log 2>&1" \
                    "echo \$? >ngspice.status" \
                    "cd [list $root] || exit 1" \
                    "env SIGNOFF_DIR=[list $copy] SIGNOFF_TEMP=$temperature tclsh $post >[list $copy/post.log] 2>&1" \
                    "echo \$? >[list $copy/post.status]"] \n]
            }
            lappend runs [list $name $corner $sample $source]
        }
    }
    puts "wiring: [llength $commands] ngspice runs, $jobs at once"
    run_all $commands $jobs

    # Figures of every copy.
    set results {}
    foreach run $runs {
        lassign $run name corner sample source
        set figures [dict create]
        foreach kind {bare wired} {
            set copy [file join $out runs $name $kind]
            if {[status [file join $copy ngspice.status]] != 0} { fail "ngspice failed on $copy; see its run.log" }
            foreach line [split [read_text [file join $copy run.log]] \n] {
                if {[regexp -nocase {^\s*(error|fatal)} $line]} { fail "$copy/run.log: $line" }
            }
            if {[status [file join $copy post.status]] != 0} {
                fail "$post failed on $copy: [string trim [read_text [file join $copy post.log]]]"
            }
            dict set figures $kind [read_figures [file join $copy post.log]]
        }
        # The unchanged copy must give signoff's own figures.
        set own [read_figures [file join $source post.log]]
        dict for {figure value} $own {
            if {![dict exists $figures bare $figure]
                || abs([dict get $figures bare $figure] - $value) > 1e-6 * max(abs($value), 1e-9)} {
                fail "the copy of run $name does not give signoff's $figure of $value"
            }
        }
        lappend results [list $name $corner $sample $figures]
    }
    return [list $rows $results]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc wiring::report {rows results} {
    set shown {}
    foreach row $rows {
        if {[dict get $row figure] ni $shown} { lappend shown [dict get $row figure] }
    }
    set groups {}
    foreach result $results {
        lassign $result name corner sample figures
        set group [expr {$sample > 0 ? "$corner samples" : "$corner nominal"}]
        dict lappend groups $group $result
    }

    puts ""
    puts "wiring: sp figures without (bare) and with (wired) the wires of layout/wires.py;"
    puts "wiring: over the mismatch samples each column gives the worst sample."
    puts ""
    set line [format "%-24s" "run"]
    foreach figure $shown { append line [format "  %-21s" $figure] }
    puts $line
    set line [format "%-24s" ""]
    foreach figure $shown { append line [format "  %10s %10s" bare wired] }
    puts $line
    set misses {}
    dict for {group members} $groups {
        set worst [dict create]
        foreach member $members {
            lassign $member name corner sample figures
            foreach kind {bare wired} {
                foreach figure $shown {
                    if {![dict exists $figures $kind $figure]} { continue }
                    set value [dict get $figures $kind $figure]
                    if {[dict exists $worst $kind $figure]} {
                        set value [worse $rows $figure [dict get $worst $kind $figure] $value]
                    }
                    dict set worst $kind $figure $value
                }
            }
            foreach miss [judge $rows [dict get $figures wired] $corner $sample] {
                lappend misses [list $name {*}$miss]
            }
        }
        set label [expr {[llength $members] > 1 ? "$group ([llength $members])" : $group}]
        set line [format "%-24s" $label]
        foreach figure $shown {
            append line " "
            foreach kind {bare wired} {
                if {[dict exists $worst $kind $figure]} {
                    append line [format " %10.4f" [dict get $worst $kind $figure]]
                } else {
                    append line [format " %10s" -]
                }
            }
        }
        puts $line
    }
    puts ""
    foreach miss $misses {
        lassign $miss name row figure value
        puts "wiring: row $row missed at $name with the wires: $figure = $value"
    }
    return $misses
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh benches/wiring.tcl CONFIG EXTRACTED WIRED OUT JOBS"
        exit 2
    }
    if {[catch {wiring::check {*}$argv} result]} {
        puts stderr $result
        puts "WIRING FAIL"
        exit 1
    }
    lassign $result rows results
    set misses [wiring::report $rows $results]
    if {[llength $misses] > 0} {
        puts "WIRING FAIL"
        exit 1
    }
    puts "WIRING PASS"
}
