# ============================================================================
# check_run.tcl    runs an own layout check for a test suite
# ============================================================================

# A suite sources this file inside its namespace, so the procs land there.

# A missing program raises an error here, so a missing tool fails the test.
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options] == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return -options $options $output
}

proc python {} {
    return $::env(PYTHON_EXE)
}

# Exit status and whether the message names the cause.
proc refusal {result pattern} {
    lassign $result code output
    return [list $code [regexp -- $pattern $output]]
}

# A file of the given bytes in the suite's work folder.
proc write_bytes {name bytes} {
    variable work
    set path [file join $work $name]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}
