# ============================================================================
# sasha_datasheet.test    the CACE datasheet that SASHA writes
# ============================================================================

package require tcltest 2.5

namespace eval ::sasha::datasheet::test {
namespace import ::tcltest::*

variable root    [file dirname [file dirname [file normalize [info script]]]]
variable scratch [file join $root build tests sasha_datasheet]
namespace eval :: [list source [file join $root sasha main.tcl]]

file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc texts {{limits {}}} {
    variable root
    if {$limits eq ""} {
        set limits [file join $root signoff lna.limits.toml]
    }
    ::sasha::datasheet::texts $limits [file join $root signoff lna.toml]
}

# The locked limits with one line replaced, in the scratch folder.
proc limits_with {from to} {
    variable root
    variable scratch
    set text [read_text [file join $root signoff lna.limits.toml]]
    if {[string first $from $text] < 0} {
        error "the limits hold no '$from'"
    }
    set index [string first $from $text]
    set text [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
    write_text [file join $scratch limits.toml] $text
}

# ============================================================================
# 1  The committed datasheet
# ============================================================================

test sasha_datasheet-1.1 {SASHA writes the committed files of cace/ exactly} -body {
    set result {}
    dict for {path text} [dict get [texts] files] {
        set committed [file join $root cace $path]
        if {![file exists $committed] || [read_text $committed] ne $text} {
            lappend result $path
        }
    }
    set result
} -result {}

test sasha_datasheet-1.2 {the rows of the limits are written, and those without a bench are named} -body {
    set result [texts]
    set yaml [dict get $result files lna.yaml]
    set rows {}
    foreach {- name} [regexp -all -inline -line {^  ([a-z0-9_]+):$} \
                          [string range $yaml [string first "\nparameters:" $yaml] end]] {
        lappend rows $name
    }
    list $rows [dict keys [dict get $result left]]
} -result {{s21 nf s11 supply_current stability supply_current_mismatch s21_supply nf_supply} {iip3 p1db core_area}}

test sasha_datasheet-1.3 {a row in mA carries no unit, one in dB keeps it} -body {
    set yaml [dict get [texts] files lna.yaml]
    list [regexp {supply_ma:\n        display: 'supply_ma'\n        maximum:\n          value: 2.0\n} $yaml] \
         [regexp {'all DC current drawn by the block, bias reference included, in mA'} $yaml] \
         [regexp {s21_db:\n        display: 's21_db'\n        unit: 'dB'\n        minimum:\n          value: 15\n} $yaml]
} -result {1 1 1}

test sasha_datasheet-1.4 {stretch rows do not fail, mismatch rows run 20 seeds at typical} -body {
    set yaml [dict get [texts] files lna.yaml]
    list [regexp {s21_supply:.*?value: 15\n          fail: false\n.*?vdd:\n        enumerate: \[1.14, 1.26\]} $yaml] \
         [regexp {supply_current_mismatch:.*?enumerate: \[typical_mismatch\]\n      seed:\n        enumerate: \[1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20\]} $yaml]
} -result {1 1}

test sasha_datasheet-1.5 {the corner files take the libraries and temperature of each corner} -body {
    set files [dict get [texts] files]
    list [dict get $files corners/slow_hot.spice] [dict get $files corners/typical_mismatch.spice]
} -result {{* Corner slow_hot of signoff/lna.limits.toml, written by sasha/bin/sasha datasheet. Do not edit.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 85
} {* Corner typical_mismatch of signoff/lna.limits.toml, written by sasha/bin/sasha datasheet. Do not edit.
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.temp 27
}}

test sasha_datasheet-1.6 {a template escapes its CACE fields, writes its figures and drops .end} -body {
    set template [dict get [texts] files templates/dc.sch]
    list [regexp {\.include CACE\\\{root\\\}/benches/board_network\.inc\n} $template] \
         [regexp {wrdata CACE\\\{simpath\\\}/CACE\\\{filename\\\}_CACE\\\{N\\\}\.data supply_ma ic_q1 vbe_q1 vce_q1\n\.endc} $template] \
         [regexp -line {^\.end$} $template] \
         [regexp {\.include CACE\\\{root\\\}/cace/corners/CACE\\\{corner\\\}\.spice} $template]
} -result {1 1 0 1}

test sasha_datasheet-1.7 {the spiceinit carries the init lines of the configuration} -body {
    string match "*\nset no_auto_gnd\n" [dict get [texts] files spiceinit]
} -result 1

# ============================================================================
# 2  Refusals
# ============================================================================

test sasha_datasheet-2.1 {corners of two supplies, a corner without its temperature or an unknown at key are refused} -body {
    set result {}
    foreach {from to} {
        "vdd     = 1.2\ntemp    = 85"       "vdd     = 1.3\ntemp    = 85"
        "vdd     = 1.2\ntemp    = 85"       "vdd     = 1.2"
        "at      = {vdd = \[1.14, 1.26\]}"  "at      = {temp = \[0, 50\]}"
    } {
        lappend result [catch {texts [limits_with $from $to]} message]
    }
    set result
} -result {1 1 1}

test sasha_datasheet-2.2 {a bench line with a brace or a quote cannot go into a template} -body {
    list [catch {::sasha::datasheet::TemplateText dc "title\nvx a 0 {vdd}\n.end\n" {} {}}] \
         [catch {::sasha::datasheet::TemplateText dc "title\n.include \"x.inc\"\n.end\n" {} {}}] \
         [catch {::sasha::datasheet::TemplateText dc "title\nvx a 0 1\n.end\n" {} {}}]
} -result {1 1 0}

cleanupTests
}
namespace delete ::sasha::datasheet::test
