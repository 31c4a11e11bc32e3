package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]

package require weakloop

# SCRATCH
# The folder exists before tcltest looks at its parent, so nothing in it counts as left behind.
set scratch [file join $root build tcltest record]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir [file dirname $scratch]

set record_file [file join $root sizing fc1k_q4_1u.tcl]
set record_text [weakloop::read_text $record_file]

# A copy of the record with one line changed, in the test's temporary folder
proc variant {name pattern replacement} {
    set text [regsub -line -- $pattern $::record_text $replacement]
    if {$text eq $::record_text} {
        error "variant $name: pattern '$pattern' changed nothing"
    }
    return [makeFile $text $name.tcl $::scratch]
}

test record-load {the committed record loads, with Ia = 2 Ib for the first-order cell} -body {
    set record [weakloop::record::load $record_file]
    expr {abs([dict get $record ia] / [dict get $record ib] - 2) < 1e-6}
} -result 1

test record-vt {thermal voltage at 27 C and at -40 C} -body {
    list [format %.4f [weakloop::thermal_voltage 27]] [format %.4f [weakloop::thermal_voltage -40]]
} -result {0.0259 0.0201}

# MISSING AND GARBLED NUMBERS
test record-missing {a missing number is named} -body {
    weakloop::record::load [variant missing {^set c .*$} {}]
} -returnCodes error -match glob -result {*gives no c}

test record-garbled {a garbled number is named} -body {
    weakloop::record::load [variant garbled {^set n .*$} {set n 1.5x5}]
} -returnCodes error -match glob -result {*n in * is '1.5x5', not a number}

test record-empty {an empty value is named} -body {
    weakloop::record::load [variant empty {^set fc .*$} {set fc {}}]
} -returnCodes error -match glob -result {*fc in * is '', not a number}

test record-below {a value at its least allowed value is refused} -body {
    weakloop::record::load [variant below {^set n .*$} {set n 1}]
} -returnCodes error -match glob -result {*n in * is 1, and must be above 1}

test record-string {a name the record gives as a string is kept} -body {
    dict get [weakloop::record::load $record_file] least_corner
} -result fast

test record-above {a value just above its least allowed value passes} -body {
    dict get [weakloop::record::load [variant above {^set vout .*$} {set vout 0.0001}]] vout
} -result 0.0001

test record-infinite {a value that is not finite is refused} -body {
    weakloop::record::load [variant infinite {^set budget .*$} {set budget Inf}]
} -returnCodes error -match glob -result {*budget in * is Inf, not a finite number}

# DERIVED VALUES
proc kept {name} {
    regexp -line "^set $name\\s+(\\S+)(?:\\s*;#.*)?$" $::record_text - value
    return $value
}

proc shown {value unit} {
    return "[format %.5g $value] $unit"
}

test record-ib {ib raised by 0.1 nA, as 1.26e-9 to 1.36e-9, is refused, naming the key, both values and the file} -body {
    set ib [kept ib]
    set raised [expr {$ib + 0.1e-9}]
    set message [catch {weakloop::record::load [variant ib {^set ib .*$} "set ib $raised"]} found]
    list $message [string equal $found \
        "sizing record: ib in [file join $::scratch ib.tcl] is [shown $raised A], but 2 pi fc n Vt (C + plate) gives [shown $ib A]"]
} -result {1 1}

test record-iq1 {iq1 with its exponent raised by one is refused} -body {
    set iq1 [kept iq1]
    catch {weakloop::record::load [variant iq1 {^(set iq1 .*)e-09$} {\1e-08}]} found
    string equal $found "sizing record: iq1 in [file join $::scratch iq1.tcl] is [shown [expr {$iq1 * 10}] A], but (1 + 1/q1 + phi) Ib gives [shown $iq1 A]"
} -result 1

test record-iin1 {iin1 with its exponent raised by one is refused} -body {
    weakloop::record::load [variant iin1 {^(set iin1 .*)e-07$} {\1e-06}]
} -returnCodes error -match glob -result {sizing record: iin1 in * is 2.*e-06 A, but the class A sizing at the least tree scale gives 2.*e-07 A}

# The values are written to eight figures, so the tolerance of one part in a million is
# what a hand edit of the sixth figure breaks.
proc scaled_ib {factor} {
    regexp -line {^set ib\s+(\S+)$} $::record_text - ib
    return "set ib [format %.10g [expr {$ib * $factor}]]"
}

test record-tolerance-inside {ib off by half the tolerance is accepted} -body {
    set record [weakloop::record::load [variant inside {^set ib .*$} [scaled_ib 1.0000005]]]
    expr {[dict get $record ib] > 0}
} -result 1

test record-tolerance-outside {ib off by twice the tolerance is refused} -body {
    weakloop::record::load [variant outside {^set ib .*$} [scaled_ib 1.000002]]
} -returnCodes error -match glob -result {*ib in * but 2 pi fc n Vt (C + plate) gives*}

test record-input-moves-derived {an input changed alone leaves its derived values behind} -body {
    weakloop::record::load [variant input {^set n .*$} {set n 1.6}]
} -returnCodes error -match glob -result {*ib in * but 2 pi fc n Vt (C + plate) gives*}

test record-count {a unit count must be whole} -body {
    weakloop::record::load [variant count {^set cap_units .*$} {set cap_units 4.5}]
} -returnCodes error -match glob -result {*cap_units in * must be a whole number}

test record-parse {a record that does not parse is refused} -body {
    weakloop::record::load [variant parse {^set a .*$} "set a \{1"]
} -returnCodes error -match glob -result {*does not parse*}

test record-command {a record can set numbers and run nothing else} -body {
    weakloop::record::load [variant command {^set a .*$} {set a [exec true]}]
} -returnCodes error -match glob -result {*does not parse*}

test record-no-file {a missing record is named} -body {
    weakloop::record::load [file join $::scratch nofile.tcl]
} -returnCodes error -match glob -result {*cannot read*nofile.tcl}

# THE BUILD STOPS
test record-build {write_record.tcl exits 1, names the number and writes nothing} -body {
    set out [file join $::scratch out.spice]
    file delete $out
    set code [catch {exec tclsh [file join $root tcl write_record.tcl] [variant build {^set c .*$} {set c 5e-1x2}] $out} message]
    list $code [string match {*c in * is '5e-1x2', not a number*} $message] [file exists $out]
} -result {1 1 0}

test record-spice {the SPICE parameters carry Ib and the capacitor side} -body {
    set text [weakloop::record::spice $record_file]
    list [string match "*.param rec_ib=[format %.6g [kept ib]]\n*" $text] [string match "*.csparam rec_cap_side=[format %.6g [kept cap_side]]\n*" $text]
} -result {1 1}

cleanupTests
