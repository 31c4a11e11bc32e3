package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]

package require weakloop

# SCRATCH
# The folder exists before tcltest looks at its parent, so nothing in it counts as left behind.
set scratch [file join $root build tcltest characterise]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir [file dirname $scratch]

set vt27 [weakloop::thermal_voltage 27]
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures char]

# SYNTHETIC CURVES
# Vgs from 0 to 1.5 V in 2.5 mV steps. The exponential rolls off near 1 mA, far above any window.
proc curve {i0 n {floor 0.0} {shape {}}} {
    set vgs {}
    set id {}
    for {set k 0} {$k <= 600} {incr k} {
        set v [expr {$k * 0.0025}]
        set ideal [expr {$i0 * exp($v / ($n * $::vt27))}]
        set i [expr {$ideal / (1.0 + $ideal / 1e-3) + $floor}]
        if {$shape ne ""} {
            set i [expr {$i * [{*}$shape $ideal]}]
        }
        lappend vgs $v
        lappend id $i
    }
    return [list $vgs $id]
}

proc step_above {current factor ideal} {
    expr {$ideal > $current ? $factor : 1.0}
}

proc step_below {current factor ideal} {
    expr {$ideal < $current ? $factor : 1.0}
}

proc within {value expected fraction} {
    expr {abs($value / $expected - 1.0) <= $fraction}
}

# FIT
test char-fit-exponential {I0 and n of a clean exponential come back within 1%} -body {
    lassign [curve 1e-13 1.5] vgs id
    set fitted [weakloop::char::fit $vgs $id $vt27]
    list [within [dict get $fitted i0] 1e-13 0.01] [within [dict get $fitted n] 1.5 0.01]
} -result {1 1}

test char-fit-floor {a 10 pA leakage floor leaves n within 1%} -body {
    lassign [curve 1e-13 1.5 1e-11] vgs id
    within [dict get [weakloop::char::fit $vgs $id $vt27] n] 1.5 0.01
} -result 1

test char-fit-discriminates {a fit of n = 1.5 passes as neither 1.4 nor 1.6} -body {
    lassign [curve 1e-13 1.5 1e-11] vgs id
    set n [dict get [weakloop::char::fit $vgs $id $vt27] n]
    list [within $n 1.4 0.01] [within $n 1.6 0.01]
} -result {0 0}

# In 50 mV steps only 0.2, 0.25, 0.3 and 0.35 V fall in the 10 pA to 1 nA window.
test char-fit-few {a window with too few points is refused} -body {
    set vgs {}
    set id {}
    for {set k 0} {$k <= 30} {incr k} {
        lappend vgs [expr {$k * 0.05}]
        lappend id [expr {1e-13 * exp($k * 0.05 / (1.5 * $vt27))}]
    }
    weakloop::char::fit $vgs $id $vt27
} -returnCodes error -match glob -result {*holds 4 points, fewer than 5}

# DEPARTURE
# I(0) is 0.1 pA, so the window is 10 pA to 1 nA and both steps lie outside it.
test char-departure-upper-11 {an 11% step above the window is found at its current} -body {
    lassign [curve 1e-13 1.5 0.0 {step_above 1e-7 1.11}] vgs id
    lassign [weakloop::char::departures $vgs $id $vt27 [weakloop::char::fit $vgs $id $vt27]] low high
    expr {$high > 0.9e-7 && $high < 1.3e-7}
} -result 1

test char-departure-upper-9 {a 9% step above the window is not a departure} -body {
    lassign [curve 1e-13 1.5 0.0 {step_above 1e-7 1.09}] vgs id
    lassign [weakloop::char::departures $vgs $id $vt27 [weakloop::char::fit $vgs $id $vt27]] low high
    expr {$high > 1e-5}
} -result 1

test char-departure-lower-11 {an 11% step below the window is found at its current} -body {
    lassign [curve 1e-13 1.5 0.0 {step_below 1e-12 1.11}] vgs id
    lassign [weakloop::char::departures $vgs $id $vt27 [weakloop::char::fit $vgs $id $vt27]] low high
    expr {$low > 0.8e-12 && $low < 1.2e-12}
} -result 1

test char-departure-lower-9 {a 9% step below the window holds down to Vgs = 0} -body {
    lassign [curve 1e-13 1.5 0.0 {step_below 1e-12 1.09}] vgs id
    lassign [weakloop::char::departures $vgs $id $vt27 [weakloop::char::fit $vgs $id $vt27]] low high
    expr {$low == [lindex $id 0]}
} -result 1

test char-departure-floor {a floor F is left near 11 F, where the exponential is 10 F} -body {
    lassign [curve 1e-13 1.5 1e-11] vgs id
    lassign [weakloop::char::departures $vgs $id $vt27 [weakloop::char::fit $vgs $id $vt27]] low high
    within $low 1.1e-10 0.15
} -result 1

test char-local-n {the local slope factor of a clean exponential} -body {
    lassign [curve 1e-13 1.5] vgs id
    within [weakloop::char::local_n $vgs $id $vt27 1e-9] 1.5 0.005
} -result 1

# END OF WEAK INVERSION
# On an EKV curve, I = Is ln^2(1 + exp(Vgs / (2 n Vt))), Vgs at a current is
# 2 n Vt ln(exp(sqrt(I / Is)) - 1). The slope over I / 2 to 2 I, as the characteriser takes it,
# reaches 1.15 times the fitted n (1.5119 for n = 1.5, the window sitting a little above weak
# inversion's floor) at I = 0.0879 Is, worked out by bisection outside the tool.
proc ekv {is n} {
    set vgs {}
    set id {}
    for {set k 0} {$k <= 600} {incr k} {
        set v [expr {-0.6 + $k * 0.0025}]
        lappend vgs [expr {$k * 0.0025}]
        lappend id [expr {$is * log(1.0 + exp($v / (2.0 * $n * $::vt27))) ** 2}]
    }
    return [list $vgs $id]
}

test char-weak-limit {weak inversion ends at 0.0879 Is on an EKV curve} -body {
    lassign [ekv 1e-6 1.5] vgs id
    set fitted [weakloop::char::fit $vgs $id $vt27]
    set limit [weakloop::char::weak_limit $vgs $id $vt27 [dict get $fitted n]]
    list [within $limit 0.0879e-6 0.01] [within $limit 0.1758e-6 0.3]
} -result {1 0}

test char-weak-limit-scales {the end of weak inversion moves with Is} -body {
    lassign [ekv 4e-6 1.5] vgs id
    set fitted [weakloop::char::fit $vgs $id $vt27]
    within [weakloop::char::weak_limit $vgs $id $vt27 [dict get $fitted n]] 0.3515e-6 0.01
} -result 1

test char-weak-limit-none {a sweep that ends in weak inversion has no limit to report} -body {
    set vgs {}
    set id {}
    for {set k 0} {$k <= 600} {incr k} {
        lappend vgs [expr {$k * 0.0025}]
        lappend id [expr {1e-18 * exp($k * 0.0025 / (1.5 * $vt27))}]
    }
    weakloop::char::weak_limit $vgs $id $vt27 1.5
} -returnCodes error -match glob -result {*the sweep ends in weak inversion*}

# WEAK INVERSION
# Exponential up to the knee, then the square law that continues its value and slope there:
# I = knee (1 + (Vgs - Vknee) / (2 n Vt))^2
proc square_curve {i0 n knee} {
    set v_knee [expr {$n * $::vt27 * log($knee / $i0)}]
    set vgs {}
    set id {}
    for {set k 0} {$k <= 600} {incr k} {
        set v [expr {$k * 0.0025}]
        if {$v < $v_knee} {
            set i [expr {$i0 * exp($v / ($n * $::vt27))}]
        } else {
            set i [expr {$knee * pow(1.0 + ($v - $v_knee) / (2.0 * $n * $::vt27), 2)}]
        }
        lappend vgs $v
        lappend id $i
    }
    return [list $vgs $id]
}

# Slope factor n below the knee and n_top above it
proc kink_curve {i0 n n_top knee} {
    set v_knee [expr {$n * $::vt27 * log($knee / $i0)}]
    set vgs {}
    set id {}
    for {set k 0} {$k <= 600} {incr k} {
        set v [expr {$k * 0.0025}]
        if {$v < $v_knee} {
            set i [expr {$i0 * exp($v / ($n * $::vt27))}]
        } else {
            set i [expr {$knee * exp(($v - $v_knee) / ($n_top * $::vt27))}]
        }
        lappend vgs $v
        lappend id $i
    }
    return [list $vgs $id]
}

proc level_n {curve level} {
    lassign $curve vgs id
    set fitted [weakloop::char::fit $vgs $id $::vt27]
    weakloop::char::level_n $vgs $id $::vt27 $level [dict get $fitted n]
}

# The fit window is 10 pA to 1 nA and the knee sits at 10 nA, so 100 nA lies in the square law.
test char-wi-square-top {n is marked inside a square-law top and kept below it} -body {
    set curve [square_curve 1e-13 1.5 1e-8]
    list [level_n $curve 1e-7] [within [level_n $curve 1e-9] 1.5 0.005]
} -result {not_wi 1}

# Above a 20 nA knee the local factor at 100 nA is n_top itself.
test char-wi-past {a local n 16% above the fitted n is marked} -body {
    level_n [kink_curve 1e-13 1.5 [expr {1.5 * 1.16}] 2e-8] 1e-7
} -result not_wi

test char-wi-inside {a local n 14% above the fitted n is kept} -body {
    within [level_n [kink_curve 1e-13 1.5 [expr {1.5 * 1.14}] 2e-8] 1e-7] [expr {1.5 * 1.14}] 0.002
} -result 1

test char-wi-reader {a reader that needs a marked figure fails and names it} -body {
    lassign [square_curve 1e-13 1.5 1e-8] vgs id
    set rows {}
    for {set k 0} {$k < [llength $vgs]} {incr k} {
        lappend rows $k
    }
    set corner [dict create name tt process tt temp 27 vdd 3.3 res typ cap typ]
    set device [dict create name square_top]
    set row [weakloop::char::mos_row [dict create i_junction_a 1e-15 cgg_ib_f 1e-13] $vgs $id $rows $corner $device]
    set path [file join $::scratch square_top.tsv]
    weakloop::write_table $path test [dict get $weakloop::char::columns mos] \
        [list [concat tt tt 27 3.3 typ typ $row 1.0]]
    set read [lindex [weakloop::read_table $path] 0]
    list [weakloop::figure $read n_ib $path] [catch {weakloop::figure $read n_idc $path} message] $message
} -match glob -result {1.5* 1 {n_idc = 'not_wi' in */square_top.tsv at tt is not a number}}

# RUNS AND LOGS
proc run_char {args} {
    weakloop::char::characterise -devices [file join $::cases char_devices.txt] \
        -limits [file join $::root signoff channel.limits.toml] \
        -crossings [file join $::root char crossings.toml] {*}$args
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc log_copy {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::fixtures $folder
    return $folder
}

test char-order {two corners in both orders give the same tables} -body {
    set one [file join $::scratch order_one]
    set two [file join $::scratch order_two]
    file delete -force $one $two
    run_char -corners {tt slow} -workers 3 -out $one -runs [file join $::scratch runs_one]
    run_char -corners {slow tt} -workers 3 -out $two -runs [file join $::scratch runs_two]
    list [string equal [read_file $one/loop_p16x2m2.tsv] [read_file $two/loop_p16x2m2.tsv]] \
        [string equal [read_file $one/ref_rppd.tsv] [read_file $two/ref_rppd.tsv]]
} -result {1 1}

test char-first-line {a table's first line names the command that made it} -body {
    set out [file join $::scratch first_line]
    run_char -corners {tt slow} -logs $fixtures -out $out
    lindex [split [read_file $out/loop_p16x2m2.tsv] \n] 0
} -match glob -result {# written by bin/weakloop characterise -devices * -corners {tt slow}}

test char-truncated {a truncated log fails, names its corner and writes no table} -body {
    set logs [log_copy truncated]
    file copy -force [file join $cases char_truncated loop_p16x2m2 slow run.log] $logs/loop_p16x2m2/slow/run.log
    set out [file join $::scratch truncated_out]
    file delete -force $out
    list [catch {run_char -corners {tt slow} -logs $logs -out $out} message] \
        [string match {*at corner slow*truncated*} $message] [file exists $out]
} -result {1 1 0}

# ROW COUNTS
# Each case is the fixtures' slow loop log: rows 300 to 600 cut (cut), cut with the stated count
# changed to match (short), the count line dropped (unstated), the count garbled (garbled).
proc rows_case {name} {
    set logs [log_copy rows_$name]
    file copy -force [file join $::cases char_rows $name.log] $logs/loop_p16x2m2/slow/run.log
    set out [file join $::scratch rows_${name}_out]
    file delete -force $out
    set code [catch {run_char -corners {tt slow} -logs $logs -out $out} message]
    list $code $message [file exists $out]
}

test char-rows-cut {a log that lost sweep rows but kept its end line fails and names its corner} -body {
    rows_case cut
} -match glob -result {1 {*at corner slow (loop_p16x2m2) holds 300 rows, but the log states 601} 0}

test char-rows-short {a sweep shorter than the deck asks for fails and names its corner} -body {
    rows_case short
} -match glob -result {1 {*at corner slow (loop_p16x2m2) holds 300 rows, not the 601 that the deck asks for} 0}

test char-rows-unstated {a log that states no row count for its sweep fails} -body {
    rows_case unstated
} -match glob -result {1 {*at corner slow (loop_p16x2m2) states no row count before its sweep} 0}

test char-rows-garbled {a garbled row count fails} -body {
    rows_case garbled
} -match glob -result {1 {*row count '6O1' at corner slow (loop_p16x2m2) is not a count} 0}

test char-rows-full {a full log reads all 601 rows it states} -body {
    set text [read_file [file join $fixtures loop_p16x2m2 slow run.log]]
    lassign [weakloop::char::read_log $text slow [dict create name loop_p16x2m2]] values vgs id
    list [llength $vgs] [llength $id] [regexp {No\. of Data Rows : 601} $text]
} -result {601 601 1}

# RISING CURRENT
# Each case is a fixture loop log with one current edited. At tt the window runs from 14.4 pA
# (row 80) to 1.44 nA; at slow it starts at 0.80 nA (row 106), above the 0.5 nA where n_ib is read.
proc rise_case {name corner} {
    set logs [log_copy rise_$name]
    file copy -force [file join $::cases char_rise $name.log] $logs/loop_p16x2m2/$corner/run.log
    set out [file join $::scratch rise_${name}_out]
    file delete -force $out
    set code [catch {run_char -corners {tt slow} -logs $logs -out $out} message]
    list $code $message [file exists $out]
}

test char-rise-window-spike {a current in the window edited from 0.175 to 0.475 nA fails and names its row} -body {
    rise_case window_spike tt
} -result {1 {characterise: at corner tt (loop_p16x2m2) the current does not rise from row 120 (4.748e-10 A) to row 121 (1.859e-10 A)} 0}

test char-rise-idc-spike {a current near the IDC level edited from 99 nA to 992 nA fails and names its row} -body {
    rise_case idc_spike tt
} -result {1 {characterise: at corner tt (loop_p16x2m2) the current does not rise from row 222 (9.917e-07 A) to row 223 (1.053e-07 A)} 0}

test char-rise-exponent-lost {a current that lost its exponent, 22.5 nA read as 2.25 A, fails and names its row} -body {
    rise_case exponent_lost tt
} -result {1 {characterise: at corner tt (loop_p16x2m2) the current does not rise from row 198 (2.252 A) to row 199 (2.397e-08 A)} 0}

test char-rise-flat {two equal currents in the window fail and name the second row} -body {
    rise_case flat tt
} -result {1 {characterise: at corner tt (loop_p16x2m2) the current does not rise from row 129 (3.042e-10 A) to row 130 (3.042e-10 A)} 0}

test char-rise-ib-drop {a drop below the slow window but where n_ib is read fails and names its row} -body {
    rise_case ib_drop slow
} -result {1 {characterise: at corner slow (loop_p16x2m2) the current does not rise from row 96 (4.927e-10 A) to row 97 (4.9e-10 A)} 0}

test char-rise-floor-drop {a drop just below the tt window is not judged and leaves the table as it was} -body {
    set plain [file join $::scratch rise_plain_out]
    file delete -force $plain
    run_char -corners {tt slow} -logs $fixtures -out $plain
    lassign [rise_case floor_drop tt] code
    list $code [string equal [read_file $plain/loop_p16x2m2.tsv] \
        [read_file [file join $::scratch rise_floor_drop_out loop_p16x2m2.tsv]]]
} -result {0 1}

# SLOPE FACTOR BELOW ONE
# The synthetic sweep goes through the log reader as ngspice would print it. The square-law top
# keeps the current rising to the sweep's end, where a 1 mA roll-off would print equal rows.
proc sweep_log {curve} {
    lassign $curve vgs id
    set lines [list "No. of Data Rows : [llength $vgs]" "Index   v-sweep         vgs             id" \
        [string repeat - 80]]
    set k 0
    foreach v $vgs i $id {
        lappend lines [format "%d\t%.10e\t%.10e\t%.10e\t" $k $v $v $i]
        incr k
    }
    lappend lines "cgg_ib_f = 1.0000000000e-13" "i_junction_a = 1.0000000000e-15" $weakloop::char::end_marker
    join $lines \n
}

proc slope_case {name n} {
    set corner [dict create name tt process tt temp 27 vdd 3.3 res typ cap typ]
    set device [dict create name $name kind sg13_hv_pmos vds_op 2.5]
    weakloop::char::row $device $corner [sweep_log [square_curve 1e-13 $n 1e-8]]
}

test char-n-below-one {a fitted n of 0.998 fails and names the window's rows} -body {
    slope_case slope_below 0.998
} -returnCodes error -result {characterise: at corner tt (slope_below) the fit over rows 48 to 95 gives n = 0.998, below 1}

test char-n-above-one {a fitted n of 1.002 is kept} -body {
    within [lindex [slope_case slope_above 1.002] 7] 1.002 0.0001
} -result 1

# VGS AT A CURRENT
# At 27 C, Vt = 25.8649 mV, so n Vt = 38.7974 mV for n = 1.5. On I = 0.1 pA exp(Vgs / (n Vt))
# 100 pA lies ln 1000 = 6.9078 e-folds up, at 268.003 mV, and each decade adds 89.334 mV:
# 357.337, 446.671, 536.006 and 625.340 mV for 1 nA to 1 uA, 562.898 and 598.448 mV at 200 and 500 nA. Between them, 3 nA is at 399.960 mV
# and 250 nA at 571.555 mV. The square-law top starts at 10 uA, above every level.
set tt_corner [dict create name tt process tt temp 27 vdd 3.3 res typ cap typ]
set vgs_hand {1e-10 0.268003 1e-9 0.357337 1e-8 0.446671 1e-7 0.536006 2e-7 0.562898 5e-7 0.598448 1e-6 0.625340}

proc vgs_row {name curve} {
    set device [dict create name $name kind sg13_hv_pmos vds_op 1.0]
    set row [weakloop::char::row $device $::tt_corner [sweep_log $curve]]
    set found [dict create]
    foreach key [dict get $weakloop::char::columns mos] cell $row {
        dict set found $key $cell
    }
    return $found
}

# Each name is written once, because vgs_at keeps a table once it has read it.
proc vgs_table {name curve} {
    set row [vgs_row $name $curve]
    set folder [file join $::scratch vgs_tables]
    file mkdir $folder
    weakloop::write_table [file join $folder $name.tsv] test [dict get $weakloop::char::columns mos] \
        [list [dict values $row]]
    return $folder
}

# The curve with a 10 nA knee, scaled so that its sweep ends at a given current
proc ending_at {current} {
    lassign [square_curve 1e-13 1.5 1e-8] vgs id
    set scale [expr {$current / [lindex $id end]}]
    list $vgs [lmap i $id {expr {$i * $scale}}]
}

test char-vgs-exponential {|Vgs| at the seven levels of an exponential sweep, within 10 uV of the hand values} -body {
    set row [vgs_row vgs_exponential [square_curve 1e-13 1.5 1e-5]]
    set found {}
    foreach {level column} $weakloop::char::vgs_levels {
        lappend found [expr {abs([dict get $row $column] - [dict get $vgs_hand $level]) < 1e-5}]
    }
    set found
} -result {1 1 1 1 1 1 1}

test char-vgs-exponential-sense {the 1 nA reading is told from that of n = 1.49, 2.4 mV lower} -body {
    set row [vgs_row vgs_exponential_sense [square_curve 1e-13 1.5 1e-5]]
    expr {abs([dict get $row vgs_1n_v] - 0.357337 * 1.49 / 1.5) < 1e-5}
} -result 0

test char-vgs-interpolated {vgs_at between and at the tabled levels, within 10 uV of the hand values} -body {
    set char [vgs_table vgs_between [square_curve 1e-13 1.5 1e-5]]
    set found {}
    foreach {current hand} {3e-9 0.399960 2.5e-7 0.571555 1e-10 0.268003 1e-6 0.625340} {
        lappend found [expr {abs([weakloop::tables::vgs_at $char vgs_between $tt_corner $current] - $hand) < 1e-5}]
    }
    set found
} -result {1 1 1 1}

test char-vgs-outside-levels {vgs_at refuses a current just outside the tabled levels and names geometry, corner and current} -body {
    set char [vgs_table vgs_outside [square_curve 1e-13 1.5 1e-5]]
    set found {}
    foreach current {1.001e-6 0 -1e-9 1e-9A} {
        catch {weakloop::tables::vgs_at $char vgs_outside $tt_corner $current} message
        lappend found $message
    }
    join $found \n
} -result {size: |Vgs| of vgs_outside at corner tt at 1.001e-06 A is outside the tabled 1e-10 to 1e-06 A
size: |Vgs| of vgs_outside at corner tt is asked at '0' A, not a positive current
size: |Vgs| of vgs_outside at corner tt is asked at '-1e-9' A, not a positive current
size: |Vgs| of vgs_outside at corner tt is asked at '1e-9A' A, not a positive current}

# Below 100 pA the weak-inversion fit serves: I = I0 exp(Vgs / (n Vt)), which meets the tabled level
# to well under a millivolt, down to the current where the fit departs from the sweep.
test char-vgs-below-levels {vgs_at below the lowest level follows the fit and refuses a current under the fit's lower end} -body {
    set char [vgs_table vgs_below [square_curve 1e-13 1.5 1e-5]]
    set path [file join $char vgs_below.tsv]
    set row [weakloop::row_at [weakloop::read_table $path] $tt_corner $path]
    set n [dict get $row n]
    set i0 [dict get $row i0_a]
    set floor [dict get $row i_low_a]
    set vt [weakloop::thermal_voltage 27]
    set below [weakloop::tables::vgs_at $char vgs_below $tt_corner 5e-11]
    set edge [weakloop::tables::vgs_at $char vgs_below $tt_corner 0.999e-10]
    set level [weakloop::tables::vgs_at $char vgs_below $tt_corner 1e-10]
    set refused [catch {weakloop::tables::vgs_at $char vgs_below $tt_corner [expr {$floor * 0.99}]} message]
    list [expr {abs($below - $n * $vt * log(5e-11 / $i0)) < 1e-9}] [expr {abs($edge - $level) < 5e-4}] \
        [expr {$floor < 5e-11}] $refused [string match "*is below both the tabled 1e-10 A and the fit's lower end*" $message]
} -result {1 1 1 1 1}

test char-vgs-top-inside {a sweep that ends just above 1 uA reads it on its last step} -body {
    set v [dict get [vgs_row vgs_top_inside [ending_at 1.001e-6]] vgs_1u_v]
    expr {$v > 1.4975 && $v < 1.5}
} -result 1

test char-vgs-top-outside {a sweep that ends just below 1 uA marks it} -body {
    dict get [vgs_row vgs_top_outside [ending_at 0.999e-6]] vgs_1u_v
} -result above_sweep

# A sweep from 0.999 x 100 pA at Vgs = 0 reaches 100 pA at n Vt ln(1 / 0.999) = 38.82 uV.
test char-vgs-bottom-inside {a sweep that starts just below 100 pA reads it on its first step} -body {
    set v [dict get [vgs_row vgs_bottom_inside [square_curve 0.999e-10 1.5 1e-5]] vgs_100p_v]
    expr {abs($v - 38.82e-6) < 0.05e-6}
} -result 1

test char-vgs-bottom-outside {a sweep that starts just above 100 pA marks it and reads 1 nA} -body {
    set row [vgs_row vgs_bottom_outside [square_curve 1.001e-10 1.5 1e-5]]
    list [dict get $row vgs_100p_v] [string is double -strict [dict get $row vgs_1n_v]]
} -result {below_sweep 1}

test char-vgs-marked {the reader and vgs_at refuse a marked level and name it; the unmarked levels still read} -body {
    set char [vgs_table vgs_marked [ending_at 0.999e-6]]
    set path [file join $char vgs_marked.tsv]
    set row [weakloop::row_at [weakloop::read_table $path] $tt_corner $path]
    list [catch {weakloop::figure $row vgs_1u_v $path} message] $message \
        [catch {weakloop::tables::vgs_at $char vgs_marked $tt_corner 7e-7} message] $message \
        [string is double -strict [weakloop::tables::vgs_at $char vgs_marked $tt_corner 5e-7]]
} -match glob -result {1 {vgs_1u_v = 'above_sweep' in */vgs_marked.tsv at tt is not a number} 1 {size: |Vgs| of vgs_marked at corner tt at 7e-07 A needs vgs_1u_v, which is 'above_sweep' in */vgs_marked.tsv} 1}

# 50 pA to 200 pA over the first 0.1 V step puts 100 pA at ln 2 / ln 4 of it, 50 mV. The later
# crossing from 50 pA to 300 pA would read 238.7 mV.
test char-vgs-first-crossing {a sweep that rises through a level, falls back and rises again is read at its first rise} -body {
    format %.6f [weakloop::char::level_vgs {0 0.1 0.2 0.3 0.4} {5e-11 2e-10 5e-11 3e-10 1e-9} 1e-10]
} -result 0.050000

test char-vgs-first-row-above {a sweep that starts above a level, falls under it and rises again marks it} -body {
    weakloop::char::level_vgs {0 0.1 0.2 0.3 0.4} {2e-10 5e-11 3e-10 1e-9 3e-9} 1e-10
} -result below_sweep

test char-vgs-row-below-zero {a row at or under zero below the level cannot be read in ln I and fails} -body {
    weakloop::char::level_vgs {0 0.1 0.2} {-1e-12 2e-10 1e-9} 1e-10
} -returnCodes error -result {the current below 1e-10 A is -1e-12 A, which cannot be read in ln I}

# A 10 pA floor under the exponential, as at 85 C, puts the window at 1 nA and the first row at or
# above 100 pA at row 106, below both the window and n_ib's reading.
proc hot_curve {{index ""} {value ""}} {
    lassign [square_curve 1e-13 1.5 1e-5] vgs id
    set id [lmap i $id {expr {$i + 1e-11}}]
    if {$index ne ""} {
        lset id $index $value
    }
    list $vgs $id
}

test char-vgs-drop-at-level {a drop just past the 100 pA crossing under a hot window fails and names its row} -body {
    vgs_row vgs_drop_at_level [hot_curve 107 0.95e-10]
} -returnCodes error -match glob -result {characterise: at corner tt (vgs_drop_at_level) the current does not rise from row 106 (1.0*e-10 A) to row 107 (9.5e-11 A)}

test char-vgs-drop-under-level {a drop in the floor under the 100 pA crossing is not judged and leaves the reading as it was} -body {
    set plain [dict get [vgs_row vgs_drop_plain [hot_curve]] vgs_100p_v]
    set dropped [dict get [vgs_row vgs_drop_under_level [hot_curve 50 1.0e-11]] vgs_100p_v]
    list [expr {$plain == $dropped}] [expr {$plain > 0.26 && $plain < 0.27}]
} -result {1 1}

# The tt loop log first reaches 1 uA at row 265 (1.0095 uA).
test char-vgs-garbled {a garbled, nan or inf current in the sweep fails and names its corner} -body {
    set found {}
    foreach {index text} {265 1.0O94967342e-06 265 nan 100 -inf 100 1e999} {
        set logs [log_copy vgs_garbled]
        set path $logs/loop_p16x2m2/tt/run.log
        set log [regsub "(\n$index\t\\S+\t\\S+\t)\\S+" [read_file $path] "\\1$text"]
        set channel [open $path w]
        puts -nonewline $channel $log
        close $channel
        set out [file join $::scratch vgs_garbled_out]
        file delete -force $out
        catch {run_char -corners {tt slow} -logs $logs -out $out} message
        lappend found $message [file exists $out]
    }
    set found
} -result {{characterise: id = '1.0O94967342e-06' is not a number, at corner tt (loop_p16x2m2)} 0 {characterise: id = 'nan' is not a number, at corner tt (loop_p16x2m2)} 0 {characterise: id = '-inf' is not a number, at corner tt (loop_p16x2m2)} 0 {characterise: id = '1e999' is not a number, at corner tt (loop_p16x2m2)} 0}

# The hold device's logs at tt and slow, taken from the committed run: at slow the 1/10 um device
# carries 0.80 uA at 1.5 V.
test char-vgs-hold {the hold device's 1 uA is read at tt, marked at slow and refused there by name, and both rows are the committed ones} -body {
    set out [file join $::scratch vgs_hold]
    file delete -force $out
    weakloop::char::characterise -devices [file join $::cases char_devices_hold.txt] \
        -limits [file join $::root signoff channel.limits.toml] -crossings [file join $::root char crossings.toml] \
        -corners {tt slow} -logs $fixtures -out $out
    set path [file join $out hold_p1x10.tsv]
    lassign [weakloop::read_table $path] tt slow
    set fresh [lrange [split [string trim [read_file $path]] \n] 2 end]
    set kept [split [string trim [read_file [file join $root char hold_p1x10.tsv]]] \n]
    set stale {}
    foreach line $fresh {
        if {$line ni $kept} {
            lappend stale $line
        }
    }
    list [string is double -strict [dict get $tt vgs_1u_v]] [dict get $slow vgs_1u_v] \
        [catch {weakloop::figure $slow vgs_1u_v $path} message] $message [llength $fresh] $stale
} -match glob -result {1 above_sweep 1 {vgs_1u_v = 'above_sweep' in */vgs_hold/hold_p1x10.tsv at slow is not a number} 2 {}}

# N-WELL LEAKAGE LOGS
proc nwell_case {name} {
    set logs [log_copy nwell_$name]
    file copy -force [file join $::cases char_nwell $name.log] $logs/nwell/slow/run.log
    run_char -corners {tt slow} -logs $logs -out [file join $::scratch nwell_${name}_out]
}

test char-nwell-missing {an n-well log without one well's leakage fails and names its corner} -body {
    nwell_case missing
} -returnCodes error -match glob -result {*i2_a is missing from the ngspice log at corner slow}

test char-nwell-garbled {a garbled n-well leakage fails} -body {
    nwell_case garbled
} -returnCodes error -match glob -result {*i2_a = '1.4848O86838e-11' is not a number, at corner slow}

test char-missing-log {a missing log fails and names its corner} -body {
    set logs [log_copy missing]
    file delete $logs/ref_rppd/tt/run.log
    run_char -corners {tt slow} -logs $logs -out [file join $::scratch missing_out]
} -returnCodes error -match glob -result {*log at corner tt is missing*}

test char-error-line {an error line in a log fails and names its corner} -body {
    set logs [log_copy error_line]
    set path $logs/loop_p16x2m2/tt/run.log
    set text [read_file $path]
    set channel [open $path w]
    puts $channel "Error: no such vector vgs_ib\n$text"
    close $channel
    run_char -corners {tt slow} -logs $logs -out [file join $::scratch error_out]
} -returnCodes error -match glob -result {*error at corner tt*no such vector*}

test char-garbled-number {a number that does not parse fails} -body {
    set logs [log_copy garbled]
    set path $logs/loop_p16x2m2/slow/run.log
    set text [regsub {(\n100\t\S+\t\S+\t)\S+} [read_file $path] {\11.2x-09}]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    run_char -corners {tt slow} -logs $logs -out [file join $::scratch garbled_out]
} -returnCodes error -match glob -result {*id = '1.2x-09' is not a number, at corner slow*}

test char-unknown-device {an unknown device is refused} -body {
    set path [makeFile "qloop sg13_hv_qmos 16 2 2 2 source 1.0 2.5 0 loop\n" devices_unknown.txt $::scratch]
    weakloop::char::characterise -devices $path -logs $fixtures -out [file join $::scratch unknown_out]
} -returnCodes error -match glob -result {*unknown device 'sg13_hv_qmos'*}

test char-unknown-corner {a corner that is not in the limits file is refused} -body {
    run_char -corners {tt nocorner} -logs $fixtures -out [file join $::scratch corner_out]
} -returnCodes error -match glob -result {*corner nocorner is not in*}

test char-unknown-kit {a kit that is not on this machine is refused} -body {
    run_char -corners {tt} -kit nokit -logs $fixtures -out [file join $::scratch kit_out]
} -returnCodes error -match glob -result {*kit nokit is not on this machine*}

test char-bad-limits {an unreadable line in the limits file is refused} -body {
    set path [makeFile "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = tt\n" limits_bad.toml $::scratch]
    weakloop::char::characterise -limits $path -logs $fixtures -out [file join $::scratch limits_out]
} -returnCodes error -match glob -result {*line 3 has a value that cannot be read*}

# SECOND SIMULATIONS AND HAND CALCULATIONS
proc table_row {name corner} {
    set lines [split [string trim [read_file [file join $::root char $name.tsv]]] \n]
    set header [split [lindex $lines 1] \t]
    foreach line [lrange $lines 2 end] {
        set cells [split $line \t]
        if {[lindex $cells 0] eq $corner} {
            set row [dict create]
            foreach key $header cell $cells {
                dict set row $key $cell
            }
            return $row
        }
    }
    error "no row $corner in $name"
}

proc ngspice {name deck} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set models [weakloop::char::models ihp-sg13g2]
    weakloop::char::spiceinit $folder $models
    set channel [open $folder/deck.sp w]
    puts $channel [string map [list @models $models] $deck]
    close $channel
    set log [exec env PDK=ihp-sg13g2 sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    set values [dict create]
    foreach {- name value} [regexp -all -line -inline {^(?:\w+\.)*(\w+) = (\S+)$} $log] {
        dict set values $name $value
    }
    return $values
}

# Two operating points 92 mV apart carry about 0.3 nA and 3 nA, a decade around the Ib level.
test char-hand-n {n at tt from two operating points a decade apart, within 1%} -body {
    set values [ngspice hand_n {* two operating points
.lib @models/cornerMOShv.lib mos_tt
.temp 27
Vs s 0 3.3
Vg s g 0.325
Vd s d 1.0
XM d g s s sg13_hv_pmos w=16u l=2u ng=2 m=2
.control
set numdgt=10
op
let low = -i(vd)
alter vg dc = 0.417
op
let high = -i(vd)
print op1.low high
.endc
.end}]
    set low [dict get $values low]
    set high [dict get $values high]
    set n [expr {0.092 / ($vt27 * log($high / $low))}]
    list [expr {$high / $low > 8 && $high / $low < 12}] [within $n [dict get [table_row loop_p16x2m2 tt] n_ib] 0.01]
} -result {1 1}

# An operating point at a tabled |Vgs| gives back its level: the 2/2 um rail diode at 100 nA, and
# the level shift at 1 nA with its bulk 0.7 V above its source, each at the swept 1 V of Vsd.
# The sweep runs at ngspice's default abstol of 1 pA and near 1 nA reads some 1.6 pA (0.18 %) under
# an operating point, so the levels are held to 0.5 %, about 0.2 mV of Vgs.
test char-hand-vgs {tabled |Vgs| at tt gives 100 nA and 1 nA again in ngspice, within 0.5%} -body {
    set rail [dict get [table_row rail_p2x2 tt] vgs_100n_v]
    set shift [dict get [table_row shift_p1x10 tt] vgs_1n_v]
    set values [ngspice hand_vgs "* two operating points at tabled gate voltages
.lib @models/cornerMOShv.lib mos_tt
.temp 27
Vs s 0 3.3
Vb b s 0.45
Vg1 s g1 $rail
Vd1 s d1 1.0
XM1 d1 g1 s s sg13_hv_pmos w=2u l=2u ng=1 m=1
Vg2 s g2 $shift
Vd2 s d2 1.0
XM2 d2 g2 s b sg13_hv_pmos w=1u l=10u ng=1 m=1
.control
set numdgt=10
op
let rail_a = -i(vd1)
let shift_a = -i(vd2)
print rail_a shift_a
.endc
.end"]
    list [within [dict get $values rail_a] 1e-7 0.005] [within [dict get $values shift_a] 1e-9 0.005]
} -result {1 1}

# R = (rsh l / (w + 2 x 0.006 um) + 2 x 35 ohm um / w) (1 + tc1 dT + tc2 dT^2), tc1 = 170 ppm/K, tc2 = 0.4 ppm/K2
# slow, 286 ohm/sq at 85 C: (286 x 2050 / 0.512 + 140) x 1.0112056 = 1.15809 Mohm
# fast, 234 ohm/sq at -40 C: (234 x 2050 / 0.512 + 140) x 0.9904056 = 0.928063 Mohm
test char-hand-rppd {rppd at 85 C and -40 C from the sheet resistance and tc1, tc2, within 0.1%} -body {
    list [within [dict get [table_row ref_rppd slow] r_ohm] 1.15809e6 0.001] \
        [within [dict get [table_row ref_rppd fast] r_ohm] 0.928063e6 0.001]
} -result {1 1}

test char-hand-rppd-sense {the two temperatures are told apart} -body {
    within [dict get [table_row ref_rppd slow] r_ohm] 1.14526e6 0.001
} -result 0

test char-gate-ac {the gate capacitance at the Ib level matches an AC run within 1%} -body {
    set values [ngspice gate_ac {* gate current at 1 kHz
.lib @models/cornerMOShv.lib mos_tt
.temp 27
Vs s 0 3.3
Vg s g dc 0 ac 1
Vd s d 1.0
XM d g s s sg13_hv_pmos w=16u l=2u ng=2 m=2
.control
set numdgt=10
dc Vg 0 1.5 0.0025
let id = -i(vd)
let vsg = v(s) - v(g)
meas dc vsg_ib find vsg when id=1e-9
alter vg dc = vsg_ib
ac lin 1 1e3 1e3
let gate_f = abs(imag(i(vg))) / (2 * pi * 1e3)
print gate_f
.endc
.end}]
    within [dict get [table_row loop_p16x2m2 tt] cgg_ib_f] [dict get $values gate_f] 0.01
} -result 1

# cj (1 + V/vj)^-mj at 2.6 V: 70.13 aF/um2 x (1 + 2.6/0.3357)^-0.3874 = 30.27 aF/um2
# cjsw (1 + V/php)^-mjsw: 471.3 aF/um x (1 + 2.6/0.6372)^-0.2843 = 296.9 aF/um
test char-hand-nwell {n-well area and edge capacitance at tt from the kit's diode values, within 1%} -body {
    set row [table_row nwell tt]
    list [within [dict get $row c_area_f_um2] 30.27e-18 0.01] [within [dict get $row c_edge_f_um] 296.9e-18 0.01]
} -result {1 1}

# ddnwpsub at 2.6 V reverse: is = 4.052 aA per um2 of area, is + jsw = 4.052 + 17.26 aA per um of
# edge at 27 C. Each scales by (T/Tnom)^(xti/n) exp(Eg(Tnom)/(n Vt(Tnom)) - Eg(T)/(n Vt(T))), with
# xti = 2.112, Eg(T) = 1.16 - 7.02e-4 T^2/(T + 1108) and n = 1.01 for is, 1 for jsw:
# 2468.8 and 2669.4 at 85 C, so 10.004 fA/um2 and 4.052 x 2468.8 + 17.26 x 2669.4 = 56077 aA/um.
test char-hand-nwell-leakage {n-well leakage per um2 and per um at 27 C and 85 C from the kit's diode values, within 1%} -body {
    set found {}
    foreach corner {tt slow fast_hot_bcs} area {4.052e-18 10.004e-15 10.004e-15} edge {21.312e-18 56.077e-15 56.077e-15} {
        set row [table_row nwell $corner]
        lappend found [within [dict get $row i_area_a_um2] $area 0.01] [within [dict get $row i_edge_a_um] $edge 0.01]
    }
    set found
} -result {1 1 1 1 1 1}

test char-hand-nwell-leakage-sense {the 85 C leakage is told from half or twice its value} -body {
    set row [table_row nwell slow]
    list [within [dict get $row i_area_a_um2] 5.002e-15 0.01] [within [dict get $row i_edge_a_um] 112.15e-15 0.01]
} -result {0 0}

test char-follower {the follower's drain leakage at its 0.15 V is tabled at every corner and crossing} -body {
    set rows [weakloop::read_table [file join $root char follower_p32x2m2.tsv]]
    lassign [weakloop::corners [file join $root signoff channel.limits.toml] [file join $root char crossings.toml]] - corners
    set found {}
    foreach corner $corners {
        set row [weakloop::row_at $rows $corner follower_p32x2m2.tsv]
        lappend found [expr {[dict get $row vds_op_v] == 0.15
            && [weakloop::figure $row i_junction_a follower_p32x2m2.tsv] >= 0}]
    }
    list [llength $found] [lsort -unique $found]
} -result {10 1}

# COMMITTED TABLES
test char-committed {the committed tables hold what a fresh run gives at tt and slow} -body {
    set out [file join $::scratch committed]
    weakloop::char::characterise -corners {tt slow} -workers 3 -out $out -runs [file join $::scratch committed_runs]
    set stale {}
    foreach path [glob [file join $out *.tsv]] {
        set fresh [lrange [split [string trim [read_file $path]] \n] 2 end]
        set kept [split [string trim [read_file [file join $root char [file tail $path]]]] \n]
        foreach line $fresh {
            if {$line ni $kept} {
                lappend stale [file tail $path]
            }
        }
    }
    lsort -unique $stale
} -result {}

# 4 x (1.5 fF/um2 x 28.81^2 + 0.04 fF/um x 4 x 28.81) = 4 x 1249.63 fF = 4.99853 pF at typ and 27 C.
# wcs and bcs scale the area term by 1.1 and 0.9, and tc1 = 3.6 ppm/K, tc2 = 0.002 ppm/K2 add
# +0.0215% at 85 C and -0.0232% at -40 C: 5.49772 pF at slow and 4.49948 pF at fast.
test char-hand-cmim {the integrating capacitor at tt, slow and fast from the kit's area and edge terms, within 0.1%} -body {
    list [within [dict get [table_row integ_cmim tt] c_f] 4.99853e-12 0.001] \
        [within [dict get [table_row integ_cmim slow] c_f] 5.49772e-12 0.001] \
        [within [dict get [table_row integ_cmim fast] c_f] 4.49948e-12 0.001]
} -result {1 1 1}

# HOSTS
# Each host prints the three commands of the tool as it finds them.
set commands_script "lappend auto_path [file join $root tcl]\npackage require weakloop\nset found \[list\]\nforeach name {char::characterise size::size predict::predict} {lappend found \[info commands weakloop::\$name\]}\n"
set commands {::weakloop::char::characterise ::weakloop::size::size ::weakloop::predict::predict}

test char-host-tclsh {the tool loads in tclsh} -body {
    exec tclsh << "$commands_script\nputs \$found"
} -result $commands

test char-host-xschem {the tool loads in xschem} -body {
    set out [file join $::scratch host_xschem.txt]
    file delete $out
    set script [makeFile "$commands_script\nset f \[open $out w\]\nputs \$f \$found\nclose \$f\n" host_xschem.tcl $::scratch]
    file mkdir [file join $::env(HOME) .xschem]
    exec xschem -q -x --script $script < /dev/null
    string trim [read_file $out]
} -result $commands

test char-host-magic {the tool loads in Magic} -body {
    set script [makeFile "$commands_script\nputs \"host: \$found\"\nquit -noprompt\n" host_magic.tcl $::scratch]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set log [exec env PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    regexp -line {^host: (.*)$} $log - found
    set found
} -result $commands

cleanupTests
