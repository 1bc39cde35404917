# ============================================================================
# sasha_spec.test    spec file reader and the refusals of the entry
# ============================================================================

package require tcltest 2.5

namespace eval ::sasha::spec::test {
namespace import ::tcltest::*

variable root    [file dirname [file dirname [file normalize [info script]]]]
variable cases   [file join $root tests cases spec]
variable scratch [file join $root build tests sasha_spec]
source [file join $root sasha spec.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc case {name} {
    variable cases
    return [file join $cases $name.spec]
}

# The base spec with the line of each key in changes replaced by the text
# given for it, or removed where the text is empty. Keys that the base does
# not hold are appended.
proc variant {name changes} {
    variable scratch
    set lines {}
    set done  {}
    foreach line [split [read_text [case base]] \n] {
        set key [lindex [regexp -inline {^(corner \S+|\S+)} $line] 1]
        if {[dict exists $changes $key]} {
            lappend done $key
            set text [dict get $changes $key]
            if {$text ne ""} {
                lappend lines $text
            }
        } else {
            lappend lines $line
        }
    }
    dict for {key text} $changes {
        if {$key ni $done} {
            lappend lines $text
        }
    }
    set path [file join $scratch $name.spec]
    write_text $path [join $lines \n]
    return $path
}

# Line number of a key in a file.
proc line_of {path key} {
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[regexp "^[string map {{ } {\s+}} $key]\\s" $line]} {
            return $number
        }
    }
    error "$path holds no $key"
}

# The message of a refused read, or "read".
proc refusal {path} {
    if {[catch {::sasha::spec::read $path} message]} {
        return $message
    }
    return "read"
}

proc value_of {key text} {
    if {[catch {::sasha::spec::value $key $text} result]} {
        return "refused: $result"
    }
    return $result
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-12 * abs($expected)}
}

proc sasha {args} {
    variable root
    set status 0
    try {
        exec [info nameofexecutable] [file join $root sasha bin sasha] {*}$args 2>@1
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on ok {output} {}
    return [list $status $output]
}

# ============================================================================
# 1  Files that read
# ============================================================================

test sasha_spec-1.1 {the project's spec file reads with every key and five corners} -body {
    set spec [::sasha::spec::read [file join $root spec lna.spec]]
    list [dict size [dict get $spec value]] [::sasha::spec::corners $spec]
} -result {70 {typical slow_cold slow_hot fast_cold fast_hot}}

test sasha_spec-1.2 {the project's spec holds the design point of design/lna/sizes.tcl} -body {
    set spec  [::sasha::spec::read [file join $root spec lna.spec]]
    set sizes [interp create -safe]
    $sizes invokehidden source [file join $root design lna sizes.tcl]
    array set lna [$sizes eval {array get lna}]
    interp delete $sizes
    set pairs {
        q1_count q1_count  q1_emitters q1_nx  reference_count qr_count
        reference_emitters qr_nx  q2_count q2_count  q2_emitters q2_nx
        ic_q1 ic_q1  ld_width ld_w  ld_spacing ld_s  ld_diameter ld_d
        ld_turns ld_nr  lb_q lb_q  lb_srf lb_srf
    }
    set differ {}
    foreach {key size} $pairs {
        if {![close_to [::sasha::spec::get $spec $key] $lna($size)]} {
            lappend differ $key
        }
    }
    set differ
} -result {}

test sasha_spec-1.3 {the base case reads, with values in SI units and the line of each key} -body {
    set spec [::sasha::spec::read [case base]]
    list [::sasha::spec::get $spec frequency] [::sasha::spec::get $spec cex] \
        [::sasha::spec::get $spec area_sigma] [::sasha::spec::get $spec q1_count] \
        [dict get $spec text iref] [dict get $spec line frequency] \
        [dict get $spec corners slow_cold]
} -result {2440000000.0 1.37e-13 0.1 8 20uA 12 {mos ss hbt wcs res wcs cap wcs temperature -40.0}}

test sasha_spec-1.4 {keys may come in any order and with comments between them} -body {
    set lines [lreverse [split [read_text [case base]] \n]]
    set path [file join $scratch reversed.spec]
    write_text $path [join $lines \n]
    set spec [::sasha::spec::read $path]
    list [::sasha::spec::get $spec supply] [::sasha::spec::corners $spec]
} -result {1.2 {fast_hot fast_cold slow_hot slow_cold typical}}

# ============================================================================
# 2  SI prefixes and units
# ============================================================================

# Each text with its unit and the value worked by hand.
test sasha_spec-2.1 {values with SI prefixes read at several points} -body {
    set points {
        2.44GHz    Hz   2.44e9
        2.4835GHz  Hz   2483.5e6
        100MHz     Hz   1e8
        1.5mA      A    0.0015
        20uA       A    2e-5
        100fF      F    1e-13
        137fF      F    1.37e-13
        2pF        F    2e-12
        1nH        H    1e-9
        5.1kohm    ohm  5100
        1megohm    ohm  1e6
        2.1um      m    2.1e-6
        220um      m    0.00022
        1.2V       V    1.2
        .5V        V    0.5
        1.5e3kHz   Hz   1.5e6
        -40C       C    -40
        -10dB      dB   -10
        -18dBm     dBm  -18
        5%         %    0.05
    }
    set wrong {}
    foreach {text unit expected} $points {
        set value [::sasha::spec::number $text $unit]
        if {![close_to $value $expected]} {
            lappend wrong "$text gave $value"
        }
    }
    set wrong
} -result {}

test sasha_spec-2.2 {a micro prefix reads as the double nearest to the written value} -body {
    list [expr {[::sasha::spec::number 2.1um m] == 2.1e-6}] \
        [expr {[::sasha::spec::number 20uA A] == 2e-5}]
} -result {1 1}

test sasha_spec-2.3 {M before the unit is mega and m is milli} -body {
    list [::sasha::spec::number 2Mohm ohm] [::sasha::spec::number 2mohm ohm]
} -result {2000000.0 0.002}

test sasha_spec-2.4 {a number without its unit is refused} -body {
    list [catch {::sasha::spec::number 2.44 Hz} a] $a \
        [catch {::sasha::spec::number 2.44G Hz} b] $b
} -result {1 {'2.44' lacks its unit Hz} 1 {'2.44G' lacks its unit Hz}}

test sasha_spec-2.5 {garbled numbers and units are refused} -body {
    set refused {}
    foreach {text unit} {
        2.44Ghz Hz   2.44GHzz Hz  GHz Hz   1.2.3V V   1eHz Hz   {} V
        2.44xHz Hz   12uQ A       1,2V V   0x10V V    15mdB dB  5k% %
        8k {}        1V {}
    } {
        lappend refused [catch {::sasha::spec::number $text $unit}]
    }
    set refused
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test sasha_spec-2.6 {a count takes a whole number only} -body {
    list [value_of q1_count 8] [value_of q1_count 8.0] [value_of q1_count 8k] \
        [value_of q1_count -1]
} -result {8 {refused: '8.0' is not a whole number} {refused: '8k' is not a whole number} {refused: '-1' is not a whole number}}

# ============================================================================
# 3  Refusals, each naming the file, the line and the key
# ============================================================================

test sasha_spec-3.1 {a command in brackets is refused and does not run} -body {
    set path [case command_substitution]
    list [refusal $path] [file exists [file join $scratch touched]]
} -match glob -result {{*command_substitution.spec:3: supply: the line calls exec, and a spec file runs no command} 0}

test sasha_spec-3.2 {a line that runs exec is refused and does not run} -body {
    set path [case exec_command]
    list [refusal $path] [file exists [file join $scratch touched]]
} -match glob -result {{*exec_command.spec:3: exec: the line calls exec, and a spec file runs no command} 0}

test sasha_spec-3.3 {a line that sources a file is refused} -body {
    refusal [case source_command]
} -match glob -result {*source_command.spec:3: source: the line calls source, and a spec file runs no command}

test sasha_spec-3.4 {a line that sets a variable is refused} -body {
    refusal [case set_command]
} -match glob -result {*set_command.spec:3: set: the line calls set, and a spec file runs no command}

test sasha_spec-3.5 {an unknown key is refused} -body {
    refusal [case unknown_key]
} -match glob -result {*unknown_key.spec:3: frequncy: not a spec key}

test sasha_spec-3.6 {a value without its unit is refused} -body {
    refusal [case unitless]
} -match glob -result {*unitless.spec:3: supply: '1.2' lacks its unit V}

test sasha_spec-3.7 {a garbled value is refused} -body {
    refusal [case garbled]
} -match glob -result {*garbled.spec:3: iref: '20uQ' is not a number in A}

test sasha_spec-3.8 {a value out of range is refused} -body {
    refusal [case out_of_range]
} -match glob -result {*out_of_range.spec:3: ic_q1: 12mA lies outside 10uA to 10mA}

test sasha_spec-3.9 {a key given twice is refused at its second line} -body {
    refusal [case twice]
} -match glob -result {*twice.spec:4: frequency: given twice, first at line 2}

test sasha_spec-3.10 {a key called in the value of another is refused} -body {
    refusal [case key_in_brackets]
} -match glob -result {*key_in_brackets.spec:3: band_low: one line holds more than one key, or a key in brackets*}

test sasha_spec-3.11 {a value read from a variable is refused} -body {
    refusal [case variable]
} -match glob -result {*variable.spec:3: supply: the line reads the variable tcl_platform(os), and a spec file has none}

test sasha_spec-3.12 {a brace that is never closed is refused at the line that opens it} -body {
    refusal [case unclosed]
} -match glob -result {*unclosed.spec:3: corner: a brace, bracket or quote opened here is never closed}

test sasha_spec-3.13 {a unit apart from its number is refused} -body {
    refusal [case two_words]
} -match glob -result {*two_words.spec:3: supply: takes one value and got 2, *}

test sasha_spec-3.14 {a corner temperature without its unit is refused} -body {
    refusal [case corner_unitless]
} -match glob -result {*corner_unitless.spec:3: corner typical: temperature '27' lacks its unit C}

test sasha_spec-3.15 {a missing key is refused at the end of the file} -body {
    set path [variant no_iref {iref {}}]
    set last [llength [split [string trimright [read_text $path] \n] \n]]
    string equal [refusal $path] "$path:$last: iref: missing, and the file ends at line $last"
} -result 1

test sasha_spec-3.16 {a spec without a typical corner is refused} -body {
    refusal [variant no_typical {{corner typical} {}}]
} -match glob -result {*no_typical.spec:*: corner typical: missing, and the file ends at line *}

test sasha_spec-3.17 {two keys on one line are refused} -body {
    refusal [variant two_keys {supply {supply 1.2V; iref 20uA} iref {}}]
} -match glob -result {*two_keys.spec:17: iref: one line holds more than one key*}

test sasha_spec-3.18 {a corner given twice is refused} -body {
    refusal [variant corner_twice {extra {corner typical {mos tt hbt typ res typ cap typ temperature 27C}}}]
} -match glob -result {*corner_twice.spec:*: corner typical: given twice, first at line 69}

test sasha_spec-3.19 {a corner with an unknown field or library is refused} -body {
    list [refusal [variant corner_field {{corner typical} {corner typical {mos tt hbt typ res typ cap typ temp 27C}}}]] \
        [refusal [variant corner_library {{corner typical} {corner typical {mos tt hbt xyz res typ cap typ temperature 27C}}}]]
} -match glob -result {{*corner_field.spec:69: corner typical: 'temp' is not a corner field*} {*corner_library.spec:69: corner typical: hbt 'xyz' is not one of typ, wcs, bcs}}

test sasha_spec-3.20 {an empty file is refused at its first missing key} -body {
    set path [file join $scratch empty.spec]
    write_text $path ""
    refusal $path
} -match glob -result {*empty.spec:1: frequency: missing, and the file ends at line 1}

test sasha_spec-3.21 {a file that does not exist is refused} -body {
    refusal [file join $scratch absent.spec]
} -match glob -result {*absent.spec:0: (file): the spec file cannot be read}

test sasha_spec-3.22 {the reader leaves no procedure or variable behind} -body {
    ::sasha::spec::read [case base]
    catch {::sasha::spec::read [case exec_command]}
    list [llength [interp slaves]] [info exists ::supply] [info exists ::frequency]
} -result {0 0 0}

# ============================================================================
# 4  Range limits
# ============================================================================

# Each key with a value just inside and just past its lower limit, then its
# upper limit, written as a spec file would give them.
variable limits {
    frequency            100MHz   99.9MHz   10GHz    10.01GHz
    band_low             100MHz   99.9MHz   10GHz    10.01GHz
    band_high            100MHz   99.9MHz   10GHz    10.01GHz
    source_resistance    1ohm     0.99ohm   1kohm    1.01kohm
    load_resistance      1ohm     0.99ohm   1kohm    1.01kohm
    supply               1.0V     0.99V     1.6V     1.61V
    supply_tolerance     0%       -0.1%     20%      20.1%
    iref                 1uA      0.99uA    1mA      1.01mA
    s21_min              0dB      -0.1dB    40dB     40.1dB
    nf_max               0.1dB    0.09dB    20dB     20.1dB
    s11_max              -40dB    -40.1dB   0dB      0.1dB
    s11_margin           0dB      -0.1dB    20dB     20.1dB
    iip3_min             -60dBm   -60.1dBm  20dBm    20.1dBm
    supply_current_max   10uA     9.9uA     100mA    101mA
    mu_min               1        0.99      10       10.1
    stability_low        1MHz     0.99MHz   100GHz   101GHz
    stability_high       1MHz     0.99MHz   100GHz   101GHz
    bondwire_inductance  0H       -0.1nH    10nH     10.1nH
    bondwire_resistance  0ohm     -0.1ohm   10ohm    10.1ohm
    pin_capacitance      0F       -1fF      2pF      2.01pF
    pad_capacitance      0F       -1fF      2pF      2.01pF
    gnde_wires           1        0         8        9
    lb_q                 5        4.9       1000     1001
    lb_srf               100MHz   99MHz     100GHz   101GHz
    q1_count             1        0         64       65
    q1_emitters          1        0         10       11
    reference_count      1        0         64       65
    reference_emitters   1        0         10       11
    q2_count             1        0         64       65
    q2_emitters          1        0         10       11
    ic_q1                10uA     9.9uA     10mA     10.1mA
    cex                  0F       -1fF      2pF      2.01pF
    ld_width             2um      1.99um    30um     30.1um
    ld_spacing           2.1um    2.09um    30um     30.1um
    ld_diameter          10um     9.9um     500um    501um
    ld_turns             1        0         10       11
    mismatch_margin      0        -0.1      6        6.1
    area_sigma           0%       -0.1%     50%      50.1%
    le_width                 2um      1.99um    30um     30.1um
    le_spacing               2.1um    2.09um    30um     30.1um
    le_turns                 1        0         10       11
    cin                      10fF     9.9fF     8pF      8.01pF
    bias_resistor            100ohm   99ohm     1Mohm    1.01Mohm
    bias_resistor_width      0.5um    0.49um    20um     20.1um
    compensation_width       0.5um    0.49um    20um     20.1um
    reference_capacitor      10fF     9.9fF     8pF      8.01pF
    output_resistor          100ohm   99ohm     1Mohm    1.01Mohm
    output_resistor_width    0.5um    0.49um    20um     20.1um
    cascode_resistor         100ohm   99ohm     1Mohm    1.01Mohm
    cascode_resistor_width   0.5um    0.49um    20um     20.1um
    cascode_capacitor        10fF     9.9fF     8pF      8.01pF
    cascode_damping          10ohm    9.9ohm    100kohm  101kohm
    cascode_damping_width    0.5um    0.49um    20um     20.1um
    decoupling_capacitor     10fF     9.9fF     8pF      8.01pF
    decoupling_damping       10ohm    9.9ohm    100kohm  101kohm
    decoupling_damping_width 0.5um    0.49um    20um     20.1um
    nmos_width               0.15um   0.149um   100um    100.1um
    nmos_length              0.13um   0.129um   10um     10.1um
    nmos_fingers             1        0         64       65
    pmos_width               0.15um   0.149um   100um    100.1um
    pmos_length              0.13um   0.129um   10um     10.1um
    pmos_fingers             1        0         64       65
    wiring_rfin              0F       -1fF      1pF      1.01pF
    wiring_base              0F       -1fF      1pF      1.01pF
    wiring_base_emitter      0F       -1fF      1pF      1.01pF
    wiring_emitter           0F       -1fF      1pF      1.01pF
    wiring_emitter_mid       0F       -1fF      1pF      1.01pF
    wiring_mid               0F       -1fF      1pF      1.01pF
    wiring_tank              0F       -1fF      1pF      1.01pF
    wiring_rfout             0F       -1fF      1pF      1.01pF
}

# Keys whose limit values break a relation to another key when the rest of
# the base spec stays, so that their inside values are read alone.
variable related {
    frequency band_low band_high stability_low stability_high lb_srf
    ld_width ld_spacing ld_diameter ld_turns le_width le_spacing le_turns
}

test sasha_spec-4.1 {the table of limits names every key once} -body {
    set named [lsort [lmap {key - - - -} $limits {set key}]]
    set keys  [lsort [dict keys $::sasha::spec::entries]]
    expr {$named eq $keys}
} -result 1

test sasha_spec-4.2 {a value just inside each limit reads} -body {
    set refused {}
    foreach {key low - high -} $limits {
        foreach text [list $low $high] {
            if {[string match refused* [value_of $key $text]]} {
                lappend refused "$key $text"
            }
        }
    }
    set refused
} -result {}

test sasha_spec-4.3 {a file with a value just inside each limit reads, for keys without a relation} -body {
    set refused {}
    foreach {key low - high -} $limits {
        if {$key in $related} {
            continue
        }
        foreach {side text} [list low $low high $high] {
            set path [variant inside_${key}_$side [list $key "$key $text"]]
            if {[refusal $path] ne "read"} {
                lappend refused [refusal $path]
            }
        }
    }
    set refused
} -result {}

test sasha_spec-4.4 {a file with a value just past each limit is refused at its line} -body {
    set missed {}
    foreach {key - low - high} $limits {
        foreach {side text} [list low $low high $high] {
            set path [variant past_${key}_$side [list $key "$key $text"]]
            set line [line_of $path $key]
            set message [refusal $path]
            if {![string match "$path:$line: $key: * lies outside *" $message]} {
                lappend missed "$key $text: $message"
            }
        }
    }
    set missed
} -result {}

test sasha_spec-4.5 {a corner temperature just inside its limits reads and just past is refused} -body {
    set results {}
    foreach text {-55C -56C 150C 151C} {
        set path [variant corner_$text [list {corner typical} \
            "corner typical {mos tt hbt typ res typ cap typ temperature $text}"]]
        lappend results [expr {[refusal $path] eq "read"}]
    }
    set results
} -result {1 0 1 0}

test sasha_spec-4.6 {a limit is shown in the unit of the spec file} -body {
    list [value_of ld_diameter 501um] [value_of supply_tolerance 20.1%] \
        [value_of s11_max 0.1dB]
} -result {{refused: 501um lies outside 10um to 500um} {refused: 20.1% lies outside 0% to 20%} {refused: 0.1dB lies outside -40dB to 0dB}}

# ============================================================================
# 5  Relations between keys
# ============================================================================

test sasha_spec-5.1 {the frequency at either band edge reads, just outside is refused} -body {
    list [refusal [variant at_high {frequency {frequency 2.4835GHz}}]] \
        [refusal [variant above_high {frequency {frequency 2.4836GHz}}]] \
        [refusal [variant at_low {frequency {frequency 2.4GHz}}]] \
        [refusal [variant below_low {frequency {frequency 2.3999GHz}}]]
} -match glob -result {read *above_high.spec:12: frequency: lies outside the band* read *below_low.spec:12: frequency: lies outside the band*}

test sasha_spec-5.2 {a band that ends at its lower edge is refused} -body {
    refusal [variant flat_band {band_high {band_high 2.4GHz}}]
} -match glob -result {*flat_band.spec:14: band_high: the band ends at or below its lower edge band_low}

test sasha_spec-5.3 {the range of mu must cover the band} -body {
    list [refusal [variant mu_low_at {stability_low {stability_low 2.4GHz}}]] \
        [refusal [variant mu_low_in {stability_low {stability_low 2.401GHz}}]] \
        [refusal [variant mu_high_at {stability_high {stability_high 2.4835GHz}}]] \
        [refusal [variant mu_high_in {stability_high {stability_high 2.48GHz}}]]
} -match glob -result {read *mu_low_in.spec:31: stability_low: lies above band_low* read *mu_high_in.spec:32: stability_high: lies below band_high*}

test sasha_spec-5.4 {the board inductor must resonate above the band} -body {
    list [refusal [variant srf_at {lb_srf {lb_srf 2.4835GHz}}]] \
        [refusal [variant srf_above {lb_srf {lb_srf 2.4836GHz}}]]
} -match glob -result {*srf_at.spec:44: lb_srf: lies at or below band_high* read}

# The least inner diameter of a spiral of three or more turns, worked by
# hand for w = 12 um, s = 2.1 um:
#   ((w/sqrt(2) + s/2 + 0.4143 s) 2 + 2 s + 4 w) (1 + sqrt(2))
#   = ((8.4853 + 1.05 + 0.8700) 2 + 4.2 + 48) 2.41421 = 176.26 um.
# The reader allows 0.1 percent below it, 176.09 um.
test sasha_spec-5.5 {Ld below the least diameter of the inductor2 cell is refused} -body {
    list [refusal [variant ld_at {ld_diameter {ld_diameter 176.3um}}]] \
        [refusal [variant ld_below {ld_diameter {ld_diameter 176um}}]]
} -match glob -result {read *ld_below.spec:60: ld_diameter: lies below 176.26*um, the least inner diameter*}

# The least inner diameter of a spiral of 30 um width and spacing and ten
# turns is over 2 mm, so no diameter up to 500 um holds it, while two turns
# of 12 um read.
test sasha_spec-5.6 {an emitter spiral that no diameter up to 500 um holds is refused} -body {
    list [refusal [variant le_fits {le_turns {le_turns 2}}]] \
        [refusal [variant le_wide {le_width {le_width 30um} le_spacing {le_spacing 30um} le_turns {le_turns 10}}]]
} -match glob -result {read *le_wide.spec:*: le_turns: leave no inner diameter up to 500um*}

# ============================================================================
# 6  Entry
# ============================================================================

test sasha_spec-6.1 {sasha size stops on a refused spec with the file, line and key, and runs nothing} -body {
    set build [file join $scratch entry_build]
    lassign [sasha size [case exec_command] --build $build] status output
    list $status [string match "sasha: *exec_command.spec:3: exec: *" $output] \
        [file exists $build] [file exists [file join $scratch touched]]
} -result {1 1 0 0}

test sasha_spec-6.2 {sasha size refuses a spec with a value out of range} -body {
    set build [file join $scratch entry_build]
    lassign [sasha size [case out_of_range] --build $build] status output
    list $status [string match "*out_of_range.spec:3: ic_q1: *" $output] [file exists $build]
} -result {1 1 0}

test sasha_spec-6.3 {sasha help names the files that size writes} -body {
    lassign [sasha help] status output
    list $status [string match "*writes sizes.tcl, lna.sch, lna.sym,*board.spice and predicted.txt*" $output]
} -result {0 1}

test sasha_spec-6.4 {sasha without a command or with an unknown one exits with status 2} -body {
    list [lindex [sasha] 0] [lindex [sasha frobnicate] 0] [lindex [sasha size] 0]
} -result {2 2 2}

# ============================================================================
# 7  Manual
# ============================================================================

# The rows of the key table of doc/sasha.rst, section 3.3, as key, unit and
# range.
proc manual_keys {} {
    variable root
    set text [read_text [file join $root doc sasha.rst]]
    set start [string first "3.3 Keys" $text]
    set end   [string first "3.4 Corners" $text]
    set rows {}
    foreach line [split [string range $text $start $end] \n] {
        if {[regexp {^([a-z0-9_]+)\s+(\S+)\s+(\S+ to \S+)\s+\S} $line -> key unit range]} {
            lappend rows [list $key $unit $range]
        }
    }
    return $rows
}

test sasha_spec-7.1 {the manual gives every key with the unit and range of the reader} -body {
    set rows {}
    foreach {key kind unit low high meaning} $::sasha::spec::keys {
        set shown [expr {$unit ne "" ? $unit : ($kind eq "count" ? "whole" : "none")}]
        lappend rows [list $key $shown \
            "[::sasha::spec::Shown $low $unit] to [::sasha::spec::Shown $high $unit]"]
    }
    set manual [manual_keys]
    list [llength $manual] [expr {$manual eq $rows}]
} -result {70 1}

cleanupTests
}
namespace delete ::sasha::spec::test
