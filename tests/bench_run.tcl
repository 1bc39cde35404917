# ============================================================================
# bench_run.tcl    runs a bench deck on a cell as signoff does
# ============================================================================
#
# Sourced by the bench suites, which set root to the project's root first.

# The start-up lines of the [spice] table of signoff/lna.toml. ngspice reads
# them before the netlist, so they go into the run folder's .spiceinit after
# the kit's own lines, as signoff writes its start-up file.
proc signoff_init {} {
    global root
    set channel [open [file join $root signoff lna.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\[spice\]$(.*?)^\[} $text -> table]
        || ![regexp {(?n)^init\s*=\s*\[(.*)\]\s*$} $table -> list]} {
        error "signoff/lna.toml has no init list in its \[spice\] table"
    }
    set lines {}
    foreach {- line} [regexp -all -inline {"([^"]*)"} $list] {
        lappend lines $line
    }
    if {[llength $lines] == 0} {
        error "the init list of signoff/lna.toml holds no line"
    }
    return $lines
}

# Builds a deck as signoff does for a bench, from kit models at the typical
# corner, a temperature, vdd, the model files, a cell and the bench's lines,
# runs ngspice on it in build/tests/benches/NAME and returns that folder.
# An ngspice error or a missing tool is an error of the test.
proc bench_run {name deck cell libraries celsius {appended {}}} {
    global root env
    set folder [file join $root build tests benches $name]
    file delete -force $folder
    file mkdir $folder
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set lines [list "* $name, assembled by tests/bench_run.tcl"]
    foreach {library section} {cornerMOSlv mos_tt cornerHBT hbt_typ cornerRES res_typ cornerCAP cap_typ} {
        lappend lines ".lib [file join $models models $library.lib] $section"
    }
    lappend lines ".option seed=1" ".temp $celsius" ".param vdd=1.2"
    foreach file [list {*}$libraries $cell] {
        lappend lines ".include [file join $root $file]"
    }
    foreach file [list $deck {*}$appended] {
        set path [file join $root $file]
        set channel [open $path r]
        set text [split [read $channel] "\n"]
        close $channel
        # The first line of a deck is its title.
        if {![string match ".*" [lindex $text 0]]} {
            set text [lrange $text 1 end]
        }
        foreach line $text {
            if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
                set line ".include [file normalize [file join [file dirname $path] $included]]"
            } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
                continue
            }
            lappend lines $line
        }
    }
    lappend lines ".end"
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines "\n"]
    close $channel
    set channel [open [file join $models .spiceinit] r]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [string trimright $init]
    puts $channel [join [signoff_init] "\n"]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp >& run.log}]
    } finally {
        cd $here
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    set errors [regexp -all -inline -line {^.*(?:Error|error:|Timestep too small|aborted).*$} $log]
    if {$status || [llength $errors]} {
        set last [lindex [split [string trim $log] "\n"] end]
        error "ngspice failed in $folder: [lindex [concat $errors [list $last]] 0]"
    }
    if {![string match "*Doing analysis at TEMP*" $log]} {
        error "ngspice ran no analysis in $folder"
    }
    return $folder
}

# The figures that a log or a post script prints, as a dict.
proc printed {text} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+?)(?:,\S*)?\s*$} $text] {
        dict set figures $name $value
    }
    return $figures
}

proc log_figures {folder} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    printed $text
}
