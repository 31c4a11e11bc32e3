package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require weakloop

set hand_file [file join $root sizing lpf1_hand.tcl]
set handle [open $hand_file]
set hand_text [read $handle]
close $handle

# A copy of the hand file with one line changed, in the test's temporary folder
proc variant {name pattern replacement} {
    set text [regsub -line -- $pattern $::hand_text $replacement]
    if {$text eq $::hand_text} {
        error "variant $name: pattern '$pattern' changed nothing"
    }
    return [makeFile $text $name.tcl]
}

# HAND CALCULATION
# 2 pi x 1000 Hz x 1.55 x 25.865 mV x 5 pF = 1.2595 nA
test hand-ib-1 {Ib at 1 kHz, 5 pF, n 1.55, 27 C is 1.26 nA within 1%} -body {
    set ib [weakloop::hand::bias_current 1000 1 1.55 27 5e-12]
    expr {abs($ib / 1.26e-9 - 1) < 0.01}
} -result 1

test hand-ib-2 {the hand file gives the same Ib, and Ia = 2 Ib} -body {
    set hand [weakloop::hand::load $hand_file]
    list [expr {abs([dict get $hand ib] / 1.2595e-9 - 1) < 0.001}] \
        [expr {abs([dict get $hand ia] / [dict get $hand ib] - 2) < 1e-12}]
} -result {1 1}

test hand-ib-3 {a halved Ib would fail the 1% test} -body {
    set ib [weakloop::hand::bias_current 1000 2 1.55 27 5e-12]
    expr {abs($ib / 1.26e-9 - 1) < 0.01}
} -result 0

test hand-vt {thermal voltage at 27 C and at -40 C} -body {
    list [format %.4f [weakloop::hand::thermal_voltage 27]] [format %.4f [weakloop::hand::thermal_voltage -40]]
} -result {0.0259 0.0201}

# 1.5 fF/um2 x 28.81^2 + 0.04 fF/um x 4 x 28.81 = 1249.6 fF a unit, 4998.5 fF for four
test hand-cap {four units of 28.81 um give 5 pF within 0.1%} -body {
    set hand [weakloop::hand::load $hand_file]
    list [dict get $hand cap_side] [expr {abs([dict get $hand cap_drawn] / 5e-12 - 1) < 0.001}]
} -result {28.81 1}

# MISSING AND GARBLED NUMBERS
test hand-missing {a missing number is named} -body {
    weakloop::hand::load [variant missing {^set c .*$} {}]
} -returnCodes error -match glob -result {*gives no c}

test hand-garbled {a garbled number is named} -body {
    weakloop::hand::load [variant garbled {^set n .*$} {set n 1.5x5}]
} -returnCodes error -match glob -result {*n in * is '1.5x5', not a number}

test hand-empty {an empty value is named} -body {
    weakloop::hand::load [variant empty {^set fc .*$} {set fc {}}]
} -returnCodes error -match glob -result {*fc in * is '', not a number}

test hand-below {a value at its least allowed value is refused} -body {
    weakloop::hand::load [variant below {^set n .*$} {set n 1}]
} -returnCodes error -match glob -result {*n in * is 1, and must be above 1}

test hand-above {a value just above its least allowed value passes} -body {
    dict get [weakloop::hand::load [variant above {^set n .*$} {set n 1.0001}]] n
} -result 1.0001

test hand-count {a unit count must be whole} -body {
    weakloop::hand::load [variant count {^set cap_units .*$} {set cap_units 4.5}]
} -returnCodes error -match glob -result {*cap_units in * must be a whole number}

test hand-parse {a file that does not parse is refused} -body {
    weakloop::hand::load [variant parse {^set a .*$} "set a \{1"]
} -returnCodes error -match glob -result {*does not parse*}

test hand-command {the file can set numbers and run nothing else} -body {
    weakloop::hand::load [variant command {^set a .*$} {set a [exec true]}]
} -returnCodes error -match glob -result {*does not parse*}

test hand-no-file {a missing file is named} -body {
    weakloop::hand::load [file join [temporaryDirectory] nofile.tcl]
} -returnCodes error -match glob -result {*cannot read*nofile.tcl}

# THE BUILD STOPS
test hand-build {write_hand.tcl exits 1, names the number and writes nothing} -body {
    set out [file join [temporaryDirectory] out.spice]
    file delete $out
    set code [catch {exec tclsh [file join $root tcl write_hand.tcl] [variant build {^set c .*$} {set c 5e-1x2}] $out} message]
    list $code [string match {*c in * is '5e-1x2', not a number*} $message] [file exists $out]
} -result {1 1 0}

test hand-spice {the SPICE parameters carry Ib and the capacitor side} -body {
    set text [weakloop::hand::spice $hand_file]
    list [regexp {\.param hand_ib=1\.2594[0-9]e-09} $text] [regexp {\.csparam hand_cap_side=28\.81} $text]
} -result {1 1}

cleanupTests
