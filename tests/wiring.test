# ============================================================================
# wiring.test    wired netlist and the judging of make wiring
# ============================================================================

package require tcltest
namespace import ::tcltest::*

source layout/wired_netlist.tcl
source benches/wiring.tcl

set folder [file normalize build/tests/wiring]
file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Element lines of a netlist as word lists, keyed by name.
proc elements {path} {
    set found [dict create]
    foreach line [split [read_file $path] \n] {
        if {$line ne "" && [string index $line 0] ni {* .}} {
            set words [regexp -all -inline {\S+} $line]
            dict set found [lindex $words 0] [lrange $words 1 end]
        }
    }
    return $found
}

# Writes the case netlist with WIRES, or the case table with a line replaced.
proc wire {name {wires tests/cases/wiring_wires.txt}} {
    set out [file join $::folder $name.spice]
    set status [catch {wired::write tests/cases/wiring_netlist.spice $wires $out} output]
    return [list $status $output $out]
}

proc table {name pattern replacement} {
    set path [file join $::folder $name.txt]
    write_file $path [regsub -line $pattern [read_file tests/cases/wiring_wires.txt] $replacement]
    return $path
}

set rows [wiring::read_rows signoff/lna.toml sp]
lassign [wire written] written_status written_output written
set written_elements [expr {$written_status == 0 ? [elements $written] : {}}]

# ----------------------------------------------------------------------------
# Wired netlist
# ----------------------------------------------------------------------------

test wiring-1.1 {the writer runs on the case} -body {
    list $written_status $written_output
} -result {0 5}

# 0.2 * 0.160 * (ln(0.320/0.011) + 0.5 + 0.2235 * 0.011/0.160) = 0.12435 nH
test wiring-1.2 {GNDE gets 0.12435 nH between Le's terminal and the wire to its pin} -body {
    list [dict get $written_elements Lroute_gnde] [lrange [dict get $written_elements Xle_0] 0 1]
} -result {{route_gnde GNDE.t0 0.12435n} {emit route_gnde}}

test wiring-1.3 {GNDE keeps Magic's wire resistor and gets none added} -body {
    list [dict get $written_elements Rwire0] [dict exists $written_elements Rroute_gnde]
} -result {{GNDE.t0 GNDE 0.35} 0}

test wiring-1.4 {the oxide capacitor of Le's terminal moves with it} -body {
    list [dict get $written_elements Coxide_le_0_m] [dict get $written_elements Coxide_le_0_p]
} -result {{route_gnde le_0_m_oxide 6.5e-14} {emit le_0_p_oxide 6.5e-14}}

test wiring-1.5 {the tank, which has no wire resistor, gets the inductor and the resistor to Cout} -body {
    list [dict get $written_elements Lroute_tank] [dict get $written_elements Rroute_tank] \
        [lrange [dict get $written_elements X6] 0 1] [lrange [dict get $written_elements X7] 0 1]
} -result {{route_tank route_tank_r 0.075n} {route_tank_r tank 0.3} {route_tank RFOUT} {tank GND}}

test wiring-1.6 {both collectors on the tank move behind the tank line, Ld and Cd stay on the tank} -body {
    list [lindex [dict get $written_elements X3] 0] [lindex [dict get $written_elements X4] 0] \
        [lindex [dict get $written_elements X1] 0] [lrange [dict get $written_elements Xld_0] 0 1] \
        [dict get $written_elements Lroute_tank_line] [dict get $written_elements Rroute_tank_line]
} -result {route_tank_line route_tank_line mid {route_vcc tank} {route_tank_line route_tank_line_r 0.29214n} {route_tank_line_r tank 0.544}}

test wiring-1.7 {a cut that names nothing on its net fails} -body {
    lassign [wire no_cut [table no_cut {^tank +tank +cap_cmim/RFOUT} "tank       tank   cap_cmim/GNDE"]] status output out
    list $status [string match "*no cap_cmim/GNDE on net tank*" $output] [file exists $out]
} -result {1 1 0}

test wiring-1.8 {a cut that names two capacitors fails} -body {
    lassign [wire two_caps [table two_caps {^tank +tank +cap_cmim/RFOUT} "tank       tank   cap_cmim      "]] status output out
    list $status [string match "*2 of cap_cmim on net tank*" $output] [file exists $out]
} -result {1 1 0}

test wiring-1.9 {a garbled inductance fails} -body {
    lassign [wire garbled [table garbled {^(gnde .*) 0\.12435 } {\1 0.1x435 }]] status output out
    list $status [string match "*l_nh of route gnde is '0.1x435'*" $output] [file exists $out]
} -result {1 1 0}

test wiring-1.10 {a missing table fails} -body {
    lassign [wire missing [file join $folder absent.txt]] status output out
    list $status [string match "*cannot read*absent.txt*" $output] [file exists $out]
} -result {1 1 0}

# VCC has wire resistors, so each of its two routes is an inductor alone.
test wiring-1.11 {VCC gets the vcc route at Ld and the strap at Cdec, without resistors} -body {
    list [dict get $written_elements Lroute_vcc] [dict get $written_elements Lroute_strap] \
        [lrange [dict get $written_elements Xld_0] 0 1] [lrange [dict get $written_elements X8] 0 1] \
        [dict exists $written_elements Rroute_vcc] [dict exists $written_elements Rroute_strap]
} -result {{route_vcc VCC.t2 0.01074n} {route_strap VCC.t1 0.03801n} {route_vcc tank} {route_strap ddamp} 0 0}

test wiring-1.12 {the oxide capacitor of Ld's VCC terminal moves with it, that of the tank stays} -body {
    list [dict get $written_elements Coxide_ld_0_p] [dict get $written_elements Coxide_ld_0_m]
} -result {{route_vcc ld_0_p_oxide 1.6e-13} {tank ld_0_m_oxide 1.6e-13}}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

test wiring-2.1 {the rows of the sp bench are read from the configuration and its locked include} -body {
    lmap row $rows { list [dict get $row name] [dict get $row kind] [dict get $row limit] [dict get $row samples] }
} -result {{s21 min 15 0} {nf max 3.5 0} {s11 max -10 0} {stability min 1.0 0} {s21_mismatch min 15 20} {nf_mismatch max 3.5 20} {s11_mismatch max -10 20}}

test wiring-2.2 {a garbled configuration fails} -body {
    set path [file join $folder garbled.toml]
    write_file $path "\[\[spec\]\]\nname = \"s11\"\nfigure = sp.s11_max_db\nmax = -10\n"
    list [catch {wiring::read_rows $path sp} output] [string match "*garbled.toml:3: cannot read the value*" $output]
} -result {1 1}

test wiring-2.3 {a row with neither min nor max fails} -body {
    set path [file join $folder no_limit.toml]
    write_file $path "\[\[spec\]\]\nname = \"s11\"\nfigure = \"sp.s11_max_db\"\n"
    list [catch {wiring::read_rows $path sp} output] [string match "*row s11 needs one of min and max*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

set good [dict create s21_db 17.0 nf_db 1.5 s11_max_db -12.0 mu_min 1.1]

proc misses {figures {corner slow_hot} {sample 0}} {
    lmap miss [wiring::judge $::rows $figures $corner $sample] { lrange $miss 0 1 }
}

test wiring-3.1 {a nominal run inside every row has no miss} -body {
    misses $good
} -result {}

test wiring-3.2 {S11 of -9.99 dB is just past its limit of -10 dB} -body {
    list [misses [dict replace $good s11_max_db -9.99]] [misses [dict replace $good s11_max_db -10.01]]
} -result {{{s11 s11_max_db}} {}}

test wiring-3.3 {S21 of 14.99 dB is just past its limit of 15 dB} -body {
    list [misses [dict replace $good s21_db 14.99]] [misses [dict replace $good s21_db 15.01]]
} -result {{{s21 s21_db}} {}}

test wiring-3.4 {NF of 3.51 dB is just past its limit of 3.5 dB} -body {
    list [misses [dict replace $good nf_db 3.51]] [misses [dict replace $good nf_db 3.49]]
} -result {{{nf nf_db}} {}}

test wiring-3.5 {mu of 0.999 is just past its limit of 1} -body {
    list [misses [dict replace $good mu_min 0.999]] [misses [dict replace $good mu_min 1.001]]
} -result {{{stability mu_min}} {}}

test wiring-3.6 {a mismatch sample is held to the mismatch rows} -body {
    misses [dict replace $good s11_max_db -9.99 mu_min 0.9] slow_hot 7
} -result {{s11_mismatch s11_max_db}}

test wiring-3.7 {a missing figure is a miss} -body {
    lmap miss [wiring::judge $rows [dict remove $good mu_min] slow_hot 0] { lrange $miss 0 2 }
} -result {{stability mu_min missing}}

test wiring-3.8 {a figure that is not a number is a miss} -body {
    misses [dict replace $good s21_db nan]
} -result {{s21 s21_db}}

test wiring-3.9 {the worst of two samples, in both orders} -body {
    list [wiring::worse $rows s11_max_db -12 -11] [wiring::worse $rows s11_max_db -11 -12] \
         [wiring::worse $rows s21_db 16 17] [wiring::worse $rows s21_db 17 16]
} -result {-11 -11 16 16}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test wiring-4.1 {figures are read from a post script's output} -body {
    set path [file join $folder post.log]
    write_file $path "s21_db     = 18.3\nmu_min     = 1.1016832\n"
    wiring::read_figures $path
} -result {s21_db 18.3 mu_min 1.1016832}

test wiring-4.2 {an unparsed line in a post script's output fails} -body {
    set path [file join $folder post_garbled.log]
    write_file $path "s21_db     = 18.3\nsp_post.tcl: no band data\n"
    list [catch {wiring::read_figures $path} output] [string match "*cannot read 'sp_post.tcl: no band data'*" $output]
} -result {1 1}

test wiring-4.3 {a figure that is not a number fails} -body {
    set path [file join $folder post_word.log]
    write_file $path "s21_db     = high\n"
    catch {wiring::read_figures $path}
} -result 1

test wiring-4.4 {a missing post script output fails} -body {
    list [catch {wiring::read_figures [file join $folder absent.log]} output] [string match "*cannot read*" $output]
} -result {1 1}

cleanupTests
