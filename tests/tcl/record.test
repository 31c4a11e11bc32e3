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
    dict get [weakloop::record::load [variant above {^set budget .*$} {set budget 1e-12}]] budget
} -result 1e-12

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
    set out [file join $::scratch built]
    file delete -force $out
    set code [catch {exec tclsh [file join $root tcl write_record.tcl] [variant build {^set c .*$} {set c 5e-1x2}] $out} message]
    list $code [string match {*c in * is '5e-1x2', not a number*} $message] [file exists $out]
} -result {1 1 0}

test record-build-drawn {write_record.tcl refuses a record whose capacitor side was edited, and writes nothing} -body {
    set out [file join $::scratch built_drawn]
    file delete -force $out
    set code [catch {exec tclsh [file join $root tcl write_record.tcl] [variant build_drawn {^set cap_side .*$} {set cap_side 30}] $out} message]
    list $code $message [file exists $out]
} -result [list 1 "sizing record: cap_side in [file join $scratch build_drawn.tcl] is 30, but geometry_cap integ_cmim_10 in char/devices.txt gives 40.77" 0]

test record-build-json {write_record.tcl writes the parameters and a JSON copy that names the record and its predictions} -body {
    set out [file join $::scratch built_json]
    file delete -force $out
    exec tclsh [file join $root tcl write_record.tcl] $record_file $out
    package require json
    set copy [json::json2dict [weakloop::read_text [file join $out record.json]]]
    set record [weakloop::record::load $record_file]
    list [dict get $copy source] [dict get $copy predictions] \
        [expr {[dict get $copy record ib] == [dict get $record ib]}] [dict get $copy record geometry_loop] \
        [dict keys [dict get $copy record listed]] [lsort [dict keys [dict get $copy record]]] eq [lsort [dict keys $record]] \
        [file exists [file join $out params.spice]]
} -result [list sizing/fc1k_q4_1u.tcl sizing/fc1k_q4_1u.predict.tsv 1 loop_p32x2m2 {slow_cold fast_wcs fast_hot_3v0 fast_hot_bcs} \
    [lsort [dict keys [weakloop::record::load [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing fc1k_q4_1u.tcl]]]] eq \
    [lsort [dict keys [weakloop::record::load [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing fc1k_q4_1u.tcl]]]] 1]

# TRUST
# An input that the tool takes from its design choices, the kit, the device list or the
# characterisation is held against them, and a departure is named with both values and the file.
foreach {name pattern replacement expected} {
    cap_side {^set cap_side .*$} {set cap_side 30}
        {cap_side in FILE is 30, but geometry_cap integ_cmim_10 in char/devices.txt gives 40.77}
    cap_units {^set cap_units .*$} {set cap_units 2}
        {cap_units in FILE is 2, but geometry_cap integ_cmim_10 in char/devices.txt gives 4}
    c_most {^set c_most .*$} {set c_most 2e-11}
        {c_most in FILE is 2e-11, but the tool's design choice gives 10.5e-12}
    loop_geometry {^set geometry_loop .*$} {set geometry_loop loop_p8x1m2}
        {loop_w in FILE is 64, but geometry_loop loop_p8x1m2 in char/devices.txt gives 16}
    unknown_geometry {^set geometry_loop .*$} {set geometry_loop nokit_p1}
        {geometry_loop in FILE is nokit_p1, not a loop geometry of char/devices.txt}
    fixed_geometry {^set geometry_rail .*$} {set geometry_rail pcascode_p64x1}
        {geometry_rail in FILE is pcascode_p64x1, not a rail geometry of char/devices.txt}
    fcascode {^set fcascode_w .*$} {set fcascode_w 128}
        {fcascode_w in FILE is 128, but the loop device's W/L gives 256}
    hold {^set hold_l .*$} {set hold_l 80}
        {hold_l in FILE is 80, but geometry_hold hold_p1x10 in char/devices.txt gives 10}
    least_corner {^set least_corner .*$} {set least_corner bogus}
        {least_corner in FILE is bogus, not a corner of signoff/channel.limits.toml}
    greatest_corner {^set greatest_corner .*$} {set greatest_corner slow_cold}
        {greatest_corner in FILE is slow_cold, not a corner of signoff/channel.limits.toml}
    bcs_corner {^set bcs_corner .*$} {set bcs_corner slow}
        {bcs_corner in FILE is slow, not a corner or crossing with bcs passives}
    listed {^set listed .*$} {set listed {fast {{a reason}}}}
        {listed in FILE is fast, not a crossing of char/crossings.toml}
} {
    test record-trust-$name "a record with $name edited is refused, naming the key, both values and the file" -body {
        catch {weakloop::record::load [variant trust_$name $pattern $replacement]} found
        set found
    } -result "sizing record: [string map [list FILE [file join $scratch trust_$name.tcl]] $expected]"
}

# An input whose derived values were worked out again with it, as a careful hand edit would
# leave the record, so that only its source can catch it
proc rederived {name key value} {
    set record [weakloop::record::load $::record_file]
    dict set record $key $value
    set path [file join $::scratch $name.tcl]
    weakloop::size::write_record $path "an edited record" [weakloop::model::derive $record]
    return $path
}

foreach {key value expected} {
    avt_n 0.005 {avt_n in FILE is 0.005, but the kit's mismatch library gives 0.007}
    n_n 1.38 {n_n in FILE is 1.38, but geometry_nmirror nmirror_n16x25 at tt in char gives 1.37715}
    ref_r 1.1e6 {ref_r in FILE is 1100000, but geometry_ref ref_rppd at tt in char gives 1.04116e+06}
    c_bcs 9.5e-12 {c_bcs in FILE is 9.5e-12, but geometry_cap integ_cmim_10 at fast_hot_3v0 in char gives 9.00387e-12}
} {
    test record-trust-rederived-$key "a record with $key edited and its values derived again is refused" -body {
        catch {weakloop::record::load [rederived rederived_$key $key $value]} found
        set found
    } -result "sizing record: [string map [list FILE [file join $scratch rederived_$key.tcl]] $expected]"
}

# A design choice and a characterised figure are held to the same one part in a million as a
# derived value: half of it passes, twice it is refused.
test record-trust-choice-inside {a design choice off by half the tolerance loads} -body {
    set record [weakloop::record::load [rederived choice_inside loop_share [expr {0.02 * (1 + 5e-7)}]]]
    expr {[dict get $record loop_share] > 0.02}
} -result 1

test record-trust-choice-outside {a design choice off by twice the tolerance is refused} -body {
    weakloop::record::load [rederived choice_outside loop_share [expr {0.02 * (1 + 2e-6)}]]
} -returnCodes error -match glob -result {*loop_share in * but the tool's design choice gives 0.02}

test record-trust-figure-inside {the capacitor off by half the tolerance loads} -body {
    set record [weakloop::record::load [rederived figure_inside c_bcs [expr {9.00387e-12 * (1 + 5e-7)}]]]
    expr {[dict get $record c_bcs] > 9.00387e-12}
} -result 1

test record-trust-figure-outside {the capacitor off by twice the tolerance is refused} -body {
    weakloop::record::load [rederived figure_outside c_bcs [expr {9.00387e-12 * (1 + 2e-6)}]]
} -returnCodes error -match glob -result {*c_bcs in * but geometry_cap integ_cmim_10 at fast_hot_3v0 in char gives 9.00387e-12}

# Each geometry name in the committed record agrees with its sizes, and its corners are known.
test record-trust-committed {the committed record passes every trust check} -body {
    weakloop::record::trust [weakloop::record::load $record_file] [dict create -char [weakloop::home char] \
        -devices [weakloop::home char/devices.txt] -limits [weakloop::home signoff/channel.limits.toml] \
        -crossings [weakloop::home char/crossings.toml]]
} -result {}

test record-spice {the SPICE parameters carry Ib and the capacitor side} -body {
    set text [weakloop::record::spice $record_file]
    list [string match "*.param rec_ib=[format %.6g [kept ib]]\n*" $text] [string match "*.csparam rec_cap_side=[format %.6g [kept cap_side]]\n*" $text]
} -result {1 1}

cleanupTests
