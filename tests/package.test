# ============================================================================
# package.test    bond wire, lead and board parts against hand figures
# ============================================================================
#
# Each ngspice run works in a folder of its own under the system temporary
# folder and removes it afterwards. Impedances are worked by hand at
# 2.44 GHz with complex numbers held as {real imaginary} pairs.

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::package_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable library [file join $root models package.lib]
    variable runs    0
    variable pi      3.14159265358979
    variable omega   [expr {2*$pi*2.44e9}]
}

# ----------------------------------------------------------------------------
# Tools and folders
# ----------------------------------------------------------------------------

proc ::package_test::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "no kit at $kit"
    }
    return $kit
}

proc ::package_test::folder {} {
    variable root
    variable runs
    set dir [file join $root build tests package run-[pid]-[incr runs]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs a deck around body and returns the exit status and output of ngspice.
proc ::package_test::spice {body} {
    variable library
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set dir [folder]
    file copy [file join [kit] libs.tech ngspice .spiceinit] $dir
    set channel [open [file join $dir deck.cir] w]
    puts $channel "* package test deck\n.include $library\n$body\n.end"
    close $channel
    set here [pwd]
    cd $dir
    try {
        set failed [catch {
            exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 timeout 300 ngspice -b deck.cir < /dev/null 2>@1
        } output options]
    } finally {
        cd $here
        file delete -force $dir
    }
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Runs a deck that must succeed and returns its printed figures as a dict.
proc ::package_test::figures {body} {
    lassign [spice $body] status output
    if {$status != 0} {
        error "ngspice failed with status $status:\n[join [lrange [split $output \n] end-15 end] \n]"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc ::package_test::figure {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no figure $name"
    }
    return [dict get $values $name]
}

# Impedance into node a at one frequency, as {real imaginary}.
proc ::package_test::impedance {elements {frequency 2.44e9}} {
    set body "I1 0 a dc 0 ac 1\n$elements\n.control\nset numdgt=12\n"
    append body "ac lin 1 $frequency $frequency\nlet zr = real(v(a))\nlet zi = imag(v(a))\n"
    append body "print zr\nprint zi\n.endc"
    set values [figures $body]
    return [list [figure $values zr] [figure $values zi]]
}

# Returns ok, or the two values when their ratio is off by more than tolerance.
proc ::package_test::near {label value expected tolerance} {
    if {abs($value/$expected - 1) <= $tolerance} {
        return ok
    }
    return [format "%s: %.6g against %.6g, off by %.3f %%" $label $value $expected \
                [expr {100*($value/$expected - 1)}]]
}

proc ::package_test::near_complex {label value expected tolerance} {
    lassign $value a b
    lassign $expected c d
    set error [expr {hypot($a - $c, $b - $d)/hypot($c, $d)}]
    if {$error <= $tolerance} {
        return ok
    }
    return [format "%s: %.6g%+.6gj against %.6g%+.6gj" $label $a $b $c $d]
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

proc ::package_test::add {x y} {
    list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]
}

proc ::package_test::multiply {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a*$c - $b*$d}] [expr {$a*$d + $b*$c}]
}

proc ::package_test::invert {x} {
    lassign $x a b
    set size [expr {$a*$a + $b*$b}]
    list [expr {$a/$size}] [expr {-$b/$size}]
}

proc ::package_test::parallel {x y} {
    invert [add [invert $x] [invert $y]]
}

proc ::package_test::capacitor {c} {
    variable omega
    list 0.0 [expr {-1/($omega*$c)}]
}

proc ::package_test::inductor {l} {
    variable omega
    list 0.0 [expr {$omega*$l}]
}

# ----------------------------------------------------------------------------
# Bond wire and lead
# ----------------------------------------------------------------------------

# One wire: 1 + j 2 pi 2.44 GHz 1 nH = 1 + j15.331 ohm.
test package-bondwire-1 {bond wire impedance by hand} -body {
    namespace eval ::package_test {
        set hand [add {1.0 0.0} [inductor 1e-9]]
        list [format %.3f [lindex $hand 1]] \
             [near_complex bondwire [impedance "X1 a 0 bondwire"] $hand 1e-6]
    }
} -result {15.331 ok}

# Four wires into a 50 ohm load: the 100 fF pin in parallel with 0.25 ohm
# and 0.25 nH in series with the 100 fF pad, which is in parallel with 50 ohm.
test package-lead-4 {lead with four wires into 50 ohm by hand} -body {
    namespace eval ::package_test {
        set die  [parallel {50.0 0.0} [capacitor 100e-15]]
        set wire [add {0.25 0.0} [inductor 0.25e-9]]
        set hand [parallel [capacitor 100e-15] [add $wire $die]]
        list [format "%.3f %.3f" {*}$hand] \
             [near_complex lead [impedance "X1 a b lead n=4\nRload b 0 50"] $hand 1e-6]
    }
} -result {{49.670 -3.782} ok}

test package-lead-1 {lead with its default single wire by hand} -body {
    namespace eval ::package_test {
        set die  [parallel {50.0 0.0} [capacitor 100e-15]]
        set wire [add {1.0 0.0} [inductor 1e-9]]
        set hand [parallel [capacitor 100e-15] [add $wire $die]]
        list [format "%.3f %.3f" {*}$hand] \
             [near_complex lead [impedance "X1 a b lead\nRload b 0 50"] $hand 1e-6]
    }
} -result {{52.221 7.595} ok}

# ----------------------------------------------------------------------------
# Surface-mount inductor
# ----------------------------------------------------------------------------

# l = 7.8 nH, q = 40, srf = 6 GHz. The parallel capacitance is
# 1/((2 pi 6 GHz)^2 7.8 nH) = 90.21 fF. The series resistance R makes the
# part's Q at 2.44 GHz equal q: Q = (wL - wC (R^2 + (wL)^2))/R, so
# wC R^2 + q R - wL (1 - w^2 L C) = 0 and R = 2.495 ohm.
proc ::package_test::hand_inductor {} {
    variable pi
    variable omega
    set c [expr {1/((2*$pi*6e9)**2*7.8e-9)}]
    set x [expr {$omega*7.8e-9}]
    set b [expr {$omega*$c}]
    set r [expr {(sqrt(40.0**2 + 4*$b*$x*(1 - $x*$b)) - 40.0)/(2*$b)}]
    return [list $c $r]
}

test package-smd-inductor-1 {smd_inductor series resistance and capacitance by hand} -body {
    namespace eval ::package_test {
        lassign [hand_inductor] c r
        set body "I1 0 a dc 0 ac 1\nX1 a 0 smd_inductor l=7.8n q=40 srf=6g\n.control\nset numdgt=12\n"
        append body "op\nlet rs = @r.x1.rseries\[resistance\]\nlet cp = @c.x1.cparallel\[capacitance\]\n"
        append body "print rs\nprint cp\n.endc"
        set values [figures $body]
        list [format "%.2f fF %.3f ohm" [expr {$c*1e15}] $r] \
             [near resistance [figure $values rs] $r 1e-6] \
             [near capacitance [figure $values cp] $c 1e-6]
    }
} -result {{90.21 fF 2.495 ohm} ok ok}

test package-smd-inductor-2 {smd_inductor shows q at 2.44 GHz} -body {
    namespace eval ::package_test {
        lassign [impedance "X1 a 0 smd_inductor l=7.8n q=40 srf=6g"] zr zi
        near Q [expr {$zi/$zr}] 40.0 1e-6
    }
} -result ok

# The reactance changes sign within 0.1 percent of srf.
test package-smd-inductor-3 {smd_inductor resonates at srf} -body {
    namespace eval ::package_test {
        set below [lindex [impedance "X1 a 0 smd_inductor l=7.8n q=40 srf=6g" 5.994e9] 1]
        set above [lindex [impedance "X1 a 0 smd_inductor l=7.8n q=40 srf=6g" 6.006e9] 1]
        list [expr {$below > 0}] [expr {$above < 0}]
    }
} -result {1 1}

# ----------------------------------------------------------------------------
# Surface-mount capacitor
# ----------------------------------------------------------------------------

# c = 10 pF, q = 100, srf = 5 GHz. The series inductance is
# 1/((2 pi 5 GHz)^2 10 pF) = 101.3 pH, the reactance at 2.44 GHz is
# 6.523 - 1.553 = 4.969 ohm, and R = 4.969/100 ohm.
test package-smd-capacitor-1 {smd_capacitor impedance by hand} -body {
    namespace eval ::package_test {
        set l [expr {1/((2*$pi*5e9)**2*10e-12)}]
        set x [expr {1/($omega*10e-12) - $omega*$l}]
        set hand [list [expr {$x/100}] [expr {-$x}]]
        list [format "%.1f pH %.4f ohm" [expr {$l*1e12}] [expr {$x/100}]] \
             [near_complex capacitor [impedance "X1 a 0 smd_capacitor c=10p q=100 srf=5g"] $hand 1e-6]
    }
} -result {{101.3 pH 0.0497 ohm} ok}

test package-smd-capacitor-2 {smd_capacitor resonates at srf} -body {
    namespace eval ::package_test {
        set below [lindex [impedance "X1 a 0 smd_capacitor c=10p q=100 srf=5g" 4.995e9] 1]
        set above [lindex [impedance "X1 a 0 smd_capacitor c=10p q=100 srf=5g" 5.005e9] 1]
        list [expr {$below < 0}] [expr {$above > 0}]
    }
} -result {1 1}

# ----------------------------------------------------------------------------
# Legal range
# ----------------------------------------------------------------------------

# Values just past a limit must stop ngspice before any analysis, and values
# at the limit must run.
proc ::package_test::ranged {instance} {
    set body "I1 0 a dc 0 ac 1\nX1 a 0 $instance\nRload a 0 50\n"
    append body ".control\nac lin 1 2.44g 2.44g\nlet zr = real(v(a))\nprint zr\n.endc"
    lassign [spice $body] status output
    return [list [expr {$status != 0}] [regexp -line {^zr = } $output]]
}

foreach {name instance} {
    lead-zero          {lead n=0}
    lead-many          {lead n=17}
    lead-fraction      {lead n=2.5}
    lead-garbled       {lead n=abc}
    inductor-no-l      {smd_inductor q=40 srf=6g}
    inductor-no-q      {smd_inductor l=7.8n srf=6g}
    inductor-no-srf    {smd_inductor l=7.8n q=40}
    inductor-small     {smd_inductor l=0.099n q=40 srf=6g}
    inductor-large     {smd_inductor l=1.01u q=40 srf=6g}
    inductor-unitless  {smd_inductor l=7.8 q=40 srf=6g}
    inductor-low-q     {smd_inductor l=7.8n q=0.99 srf=6g}
    inductor-high-q    {smd_inductor l=7.8n q=1001 srf=6g}
    inductor-srf-use   {smd_inductor l=7.8n q=40 srf=2.44g}
    inductor-srf-high  {smd_inductor l=7.8n q=40 srf=101g}
    inductor-garbled   {smd_inductor l=7.8n q=abc srf=6g}
    capacitor-no-c     {smd_capacitor q=100 srf=5g}
    capacitor-no-q     {smd_capacitor c=10p srf=5g}
    capacitor-no-srf   {smd_capacitor c=10p q=100}
    capacitor-small    {smd_capacitor c=0.099p q=100 srf=5g}
    capacitor-large    {smd_capacitor c=1.01u q=100 srf=5g}
    capacitor-low-q    {smd_capacitor c=10p q=0.99 srf=5g}
    capacitor-high-q   {smd_capacitor c=10p q=10001 srf=5g}
    capacitor-srf-use  {smd_capacitor c=10p q=100 srf=2.44g}
    capacitor-srf-high {smd_capacitor c=10p q=100 srf=101g}
} {
    test package-range-fail-$name "$instance stops ngspice" -body {
        ::package_test::ranged $instance
    } -result {1 0}
}

foreach {name instance} {
    lead-one           {lead n=1}
    lead-sixteen       {lead n=16}
    inductor-small     {smd_inductor l=0.1n q=40 srf=6g}
    inductor-large     {smd_inductor l=1u q=40 srf=6g}
    inductor-low-q     {smd_inductor l=7.8n q=1 srf=6g}
    inductor-high-q    {smd_inductor l=7.8n q=1000 srf=6g}
    inductor-srf-use   {smd_inductor l=7.8n q=40 srf=2.45g}
    inductor-srf-high  {smd_inductor l=7.8n q=40 srf=100g}
    capacitor-small    {smd_capacitor c=0.1p q=100 srf=5g}
    capacitor-large    {smd_capacitor c=1u q=100 srf=5g}
    capacitor-low-q    {smd_capacitor c=10p q=1 srf=5g}
    capacitor-high-q   {smd_capacitor c=10p q=10000 srf=5g}
    capacitor-srf-use  {smd_capacitor c=10p q=100 srf=2.45g}
    capacitor-srf-high {smd_capacitor c=10p q=100 srf=100g}
} {
    test package-range-pass-$name "$instance runs" -body {
        ::package_test::ranged $instance
    } -result {0 1}
}

cleanupTests
