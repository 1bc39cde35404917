# ============================================================================
# toml.tcl    the TOML subset of the sign-off configuration files
# ============================================================================

package require Tcl 8.6

namespace eval ::sasha::toml {
    namespace export read parse

    variable bare   {^[A-Za-z0-9_-]+$}
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# ============================================================================
# Reading
# ============================================================================

# The dict of a file. A [table] is a dict under its name, an [[array]] a
# list of dicts, an array a Tcl list and an inline table a dict. Strings,
# numbers and booleans are plain words. Dotted keys, dates, literal and
# multi-line strings are refused, as the project's files use none.
proc ::sasha::toml::read {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read"
    }
    set text [::read $channel]
    close $channel
    if {[catch {parse $text} result]} {
        error "$path:$result"
    }
    return $result
}

proc ::sasha::toml::parse {text} {
    variable bare
    set result [dict create]
    set where {}
    set array 0
    set table [dict create]
    set lines [split $text \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set number [expr {$index + 1}]
        set line [string trim [lindex $lines $index]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([^\]\s]+)\s*\]\]\s*(#.*)?$} $line -> name]
                || [regexp {^\[\s*([^\]\s]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {![regexp $bare $name]} {
                error "$number: the table name '$name' is not a bare key"
            }
            set result [Store $result $where $array $table]
            set array [string match {\[\[*} $line]
            set where $name
            set table [dict create]
            if {!$array && [dict exists $result $name]} {
                error "$number: the table $name is given twice"
            }
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            error "$number: '$line' is no key and value"
        }
        # An array may run over further lines until its brackets close.
        while {[Open $rest] && $index + 1 < $count} {
            incr index
            append rest " " [string trim [lindex $lines $index]]
        }
        if {[dict exists $table $key] || ($where eq "" && [dict exists $result $key])} {
            error "$number: the key $key is given twice"
        }
        set position 0
        if {[catch {Value $rest position} value]} {
            error "$number: $key: $value"
        }
        set tail [string trim [string range $rest $position end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            error "$number: $key: '$tail' follows the value"
        }
        if {$where eq ""} {
            dict set result $key $value
        } else {
            dict set table $key $value
        }
    }
    return [Store $result $where $array $table]
}

proc ::sasha::toml::Store {result where array table} {
    if {$where eq ""} {
        return $result
    }
    if {$array} {
        set list {}
        if {[dict exists $result $where]} {
            set list [dict get $result $where]
        }
        lappend list $table
        dict set result $where $list
    } else {
        dict set result $where $table
    }
    return $result
}

# True while the brackets and braces of a value, outside its strings, are
# not all closed.
proc ::sasha::toml::Open {text} {
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $text $i]
        if {$quoted} {
            if {$c eq "\\"} {
                incr i
            } elseif {$c eq "\""} {
                set quoted 0
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq "#"} {
            break
        } elseif {$c in {[ \{}} {
            incr depth
        } elseif {$c in {] \}}} {
            incr depth -1
        }
    }
    expr {$depth > 0}
}

# ============================================================================
# Values
# ============================================================================

proc ::sasha::toml::Skip {text positionName} {
    upvar 1 $positionName position
    while {$position < [string length $text]
           && [string is space [string index $text $position]]} {
        incr position
    }
}

proc ::sasha::toml::Value {text positionName} {
    variable number
    upvar 1 $positionName position
    Skip $text position
    set c [string index $text $position]
    if {$c eq "\""} {
        return [String $text position]
    }
    if {$c eq "\["} {
        incr position
        set list {}
        while 1 {
            Skip $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return $list
            }
            lappend list [Value $text position]
            Skip $text position
            set c [string index $text $position]
            if {$c eq ","} {
                incr position
            } elseif {$c ne "\]"} {
                error "an array holds '[string range $text $position end]' where a comma or \] belongs"
            }
        }
    }
    if {$c eq "\{"} {
        incr position
        set table [dict create]
        while 1 {
            Skip $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return $table
            }
            if {![regexp -start $position {\A([A-Za-z0-9_-]+)\s*=} $text match key]} {
                error "an inline table holds '[string range $text $position end]' where a key belongs"
            }
            incr position [string length $match]
            if {[dict exists $table $key]} {
                error "an inline table gives $key twice"
            }
            dict set table $key [Value $text position]
            Skip $text position
            set c [string index $text $position]
            if {$c eq ","} {
                incr position
            } elseif {$c ne "\}"} {
                error "an inline table holds '[string range $text $position end]' where a comma or \} belongs"
            }
        }
    }
    if {![regexp -start $position {\A[^\s,\]\}#]+} $text word]} {
        error "no value at '[string range $text $position end]'"
    }
    incr position [string length $word]
    if {$word in {true false}} {
        return $word
    }
    set plain [string map {_ {}} $word]
    if {[regexp $number $plain]} {
        return $plain
    }
    error "'$word' is no string, number, boolean, array or inline table"
}

proc ::sasha::toml::String {text positionName} {
    upvar 1 $positionName position
    incr position
    set value ""
    set length [string length $text]
    while {$position < $length} {
        set c [string index $text $position]
        incr position
        if {$c eq "\""} {
            return $value
        }
        if {$c eq "\\"} {
            set next [string index $text $position]
            incr position
            switch -- $next {
                \" { append value \" }
                \\ { append value \\ }
                n  { append value \n }
                t  { append value \t }
                default { error "the escape \\$next is not read" }
            }
        } else {
            append value $c
        }
    }
    error "a string is never closed"
}
