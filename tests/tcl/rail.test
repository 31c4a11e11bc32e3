package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]

package require weakloop

# SCRATCH
set scratch [file join $root build tcltest rail]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir [file dirname $scratch]
cd $root

# SYNTHETIC TABLES
# Each geometry follows Vgs = n Vt ln(I / I0) exactly, so the tabled levels and the interpolation
# between them in ln I give back that law, and every node can be worked out by hand.
set tt [dict create name tt kind spec process tt temp 27 vdd 3.3 res typ cap typ]
set hot [dict create name hot kind spec process tt temp 85 vdd 3.3 res typ cap typ]
set laws {loop {1.5 1e-13} hold {1.6 1e-15} shift {1.7 1e-16}}

proc law_vgs {law corner current} {
    lassign $law n i0
    expr {$n * [weakloop::thermal_voltage [dict get $corner temp]] * log($current / $i0)}
}

proc write_tables {folder laws corners} {
    file mkdir $folder
    set columns {corner process temp_c vdd_v res cap i0_a n i_low_a}
    foreach {level column} $weakloop::char::vgs_levels {
        lappend columns $column
    }
    dict for {name law} $laws {
        lassign $law n i0
        set rows {}
        foreach corner $corners {
            set row [list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
                [dict get $corner res] [dict get $corner cap] $i0 $n 1e-12]
            foreach {level column} $weakloop::char::vgs_levels {
                lappend row [format %.12g [law_vgs $law $corner $level]]
            }
            lappend rows $row
        }
        weakloop::write_table [file join $folder $name.tsv] test $columns $rows
    }
    return $folder
}

set names [dict create rail rail_p9 loop loop hold hold shift shift]
set currents [dict create input 200e-9 idc 150e-9 idc_ref 18.75e-9 state 100e-9 ib 2e-9 idc_multiple 8]

# HAND CALCULATION
# The rail carries 200 + 150 + 18.75 nA. The lossy follower carries 200 x 2 / 150 nA and the lossless
# one 150 x 2 / 100 = 3 nA; the hold devices carry 2 + 100 x 2 / 150 nA and 16 + 150 x 2 / 100 nA.
test rail-nodes-by-hand {each node of a section follows the device laws by hand, within 1 uV} -body {
    set folder [write_tables [file join $scratch hand] [dict merge $laws {rail_p9 {1.5 1e-11}}] [list $tt]]
    set found [weakloop::geometry::section_nodes $folder $names $tt 3.3 $currents]
    set v [list apply {{laws name current} {law_vgs [dict get $laws $name] $::tt $current}} [dict merge $laws {rail_p9 {1.5 1e-11}}]]
    set r [expr {3.3 - [{*}$v rail_p9 368.75e-9]}]
    set z1 [expr {$r - [{*}$v loop 200e-9] + [{*}$v loop [expr {200e-9 * 2e-9 / 150e-9}]]}]
    set z2 [expr {$z1 - [{*}$v loop 2e-9] + [{*}$v loop 3e-9]}]
    set hand [dict create r $r z1 $z1 z2 $z2 e1 [expr {$z1 + [{*}$v loop 2e-9]}] e2 [expr {$z2 + [{*}$v loop 16e-9]}] \
        f1 [expr {3.3 - [{*}$v hold [expr {2e-9 + 100e-9 * 2e-9 / 150e-9}]] - [{*}$v shift 2e-9]}] \
        f2 [expr {3.3 - [{*}$v hold [expr {16e-9 + 3e-9}]] - [{*}$v shift 2e-9]}]]
    lmap node {r z1 z2 e1 e2 f1 f2} {expr {abs([dict get $found $node] - [dict get $hand $node]) < 1e-6}}
} -result {1 1 1 1 1 1 1}

# A device outside its table gives no estimate, which fails the condition rather than passing it.
test rail-outside-the-table {a current past a device's table fails the margin and names the device} -body {
    set folder [write_tables [file join $scratch outside] [dict merge $laws {rail_p9 {1.5 1e-11}}] [list $tt]]
    set biases {iin1 2e-6 idc1 1.5e-6 iin2 0.5e-6 idc2 0.4e-6 ratio 0.3 q1 3.8 q2 0.9 phi 0.07}
    set margin [lindex [weakloop::geometry::rail_margins $folder $names $tt 1.0 $biases 2e-9] 0]
    list [lindex $margin 2] [string match "*cannot be estimated at span_hi: |Vgs| of rail_p9 at corner tt at *is outside the tabled*" \
        [weakloop::geometry::shortfall $margin tt]]
} -result {-Inf 1}

# CHOICE
# Two candidates, rail_p9 (W/L 9, the wider) and rail_p1 (W/L 1). The e nodes' headroom at span_hi
# moves one for one with the rail diode's Vgs, so setting the wider diode's I0 sets its headroom to
# the margin plus or minus 1 mV; the narrower one keeps 100 mV more.
set biases {iin1 218e-9 idc1 164e-9 iin2 46e-9 idc2 43e-9 ratio 0.29 q1 3.8 q2 0.9 phi 0.07}
set listed [dict create rail_p9 {w 9 l 1 m 1} rail_p1 {w 1 l 1 m 1}]
set chosen [dict create loop loop hold hold shift shift]

proc rail_laws {offset} {
    # I0 of a diode whose Vgs at every current is offset above the reference diode's
    set n 1.5
    set vt [weakloop::thermal_voltage 27]
    list $n [expr {1e-11 * exp(-$offset / ($n * $vt))}]
}

proc headroom_spare {folder name} {
    set least Inf
    foreach margin [weakloop::geometry::rail_margins $folder [dict create rail $name loop loop hold hold shift shift] $::tt 1.0 $::biases 2.54e-9] {
        lassign $margin end what kept needed
        if {$end eq "span_hi"} {
            set least [expr {min($least, $kept - $needed)}]
        }
    }
    return $least
}

proc chosen_at {spare} {
    set probe [write_tables [file join $::scratch probe] [dict merge $::laws [dict create rail_p9 [rail_laws 0.0]]] [list $::tt]]
    set offset [expr {$spare - [headroom_spare $probe rail_p9]}]
    set folder [file join $::scratch choice_[string map {- m . p} $spare]]
    write_tables $folder [dict merge $::laws [dict create rail_p9 [rail_laws $offset] rail_p1 [rail_laws [expr {$offset + 0.1}]]]] [list $::tt]
    lassign [weakloop::geometry::choose_rail $folder $::listed $::chosen [list $::tt] {tt 1.0} $::biases 2.54e-9] name reason failures
    list $name [format %.4f [headroom_spare $folder rail_p9]] [llength $failures]
}

test rail-headroom-just-inside {the wider diode 1 mV inside the hold devices' margin is chosen} -body {
    chosen_at 0.001
} -result {rail_p9 0.0010 0}

test rail-headroom-just-past {the wider diode 1 mV past the margin gives way to the narrower} -body {
    chosen_at -0.001
} -result {rail_p1 -0.0010 0}

# The flipped followers' Vsd at span_lo falls one for one as the rail diode's Vgs rises. With one
# candidate, 1 mV inside its margin passes and 1 mV past returns it with its failure.
proc follower_spare {folder name} {
    set least Inf
    foreach margin [weakloop::geometry::rail_margins $folder [dict create rail $name loop loop hold hold shift shift] $::tt 1.0 $::biases 2.54e-9] {
        lassign $margin end what kept needed
        if {$end eq "span_lo"} {
            set least [expr {min($least, $kept - $needed)}]
        }
    }
    return $least
}

proc alone_at {spare} {
    set probe [write_tables [file join $::scratch lone_probe] [dict merge $::laws [dict create rail_p9 [rail_laws 0.0]]] [list $::tt]]
    set offset [expr {[follower_spare $probe rail_p9] - $spare}]
    set folder [file join $::scratch lone_[string map {- m . p} $spare]]
    write_tables $folder [dict merge $::laws [dict create rail_p9 [rail_laws $offset]]] [list $::tt]
    lassign [weakloop::geometry::choose_rail $folder [dict create rail_p9 {w 9 l 1 m 1}] $::chosen [list $::tt] {tt 1.0} $::biases 2.54e-9] name reason failures
    list $name [format %.4f [follower_spare $folder rail_p9]] [llength $failures] [string match "*flipped followers of section * less than its margin*" [lindex $failures 0 2]]
}

test rail-follower-just-inside {the flipped followers 1 mV inside their margin leave no failure} -body {
    alone_at 0.001
} -result {rail_p9 0.0010 0 0}

test rail-follower-just-past {the flipped followers 1 mV past their margin return the diode with its failure} -body {
    alone_at -0.001
} -result {rail_p9 -0.0010 1 1}

# BOTH ORDERS
# At 85 C every Vgs of the laws grows with Vt, so the two corners leave unequal margins, both least
# at tt here; the least and its corner are the same whichever corner comes first.
test rail-least-in-both-orders {the reason names the least margin and its corner in either order of the corners} -body {
    set folder [write_tables [file join $scratch orders] [dict merge $laws [dict create rail_p9 [rail_laws 0.3]]] [list $tt $hot]]
    set reasons {}
    foreach corners [list [list $tt $hot] [list $hot $tt]] {
        lassign [weakloop::geometry::choose_rail $folder [dict create rail_p9 {w 9 l 1 m 1}] $chosen $corners {tt 1.0 hot 1.0} $biases 2.54e-9] name reason
        regexp {under vdd at span_hi at (\w+),.*Vsd at span_lo at (\w+),} $reason - high low
        lappend reasons $high $low
    }
    list [lindex $reasons 0] [lindex $reasons 1] [string equal [lrange $reasons 0 1] [lrange $reasons 2 3]]
} -result {tt tt 1}

cleanupTests
