namespace eval weakloop::geometry {
    # Characterised geometry of the roles that the sizing does not choose, by name in char/devices.txt
    variable fixed {
        rail     rail_p20x1
        ref      ref_rppd
        nwell    nwell
    }

    # Devices that set no figure the sizing reads: the follower cascode's lift diodes, each flipped
    # follower's hold device and its level shift, and the start-up aid's sense and kick devices.
    # hold_p1x10 and shift_p1x10 in char/devices.txt table the hold and shift devices' Vgs, and the
    # sizes below stay what is drawn. doc/top.md gives how the hold and shift sizes were found.
    variable drawn {
        lift     {kind sg13_hv_nmos w 1 l 10 ng 1 m 1}
        hold     {kind sg13_hv_pmos w 1 l 10 ng 1 m 1}
        shift    {kind sg13_hv_pmos w 1 l 10 ng 1 m 1}
        sense    {kind sg13_hv_nmos w 8 l 10 ng 1 m 1}
        kick     {kind sg13_hv_nmos w 1 l 10 ng 1 m 1}
    }

    # The follower cascode, gate on iin: its W/L over the loop device's sets the follower's Vsd,
    # n Vt ln(ratio) and the threshold difference, 0.12 to 0.2 V at a ratio of 16. Its fingers
    # are 8 um wide, in an even count. The 0.5 um device carries nanoamps at Vgs = 0 when hot,
    # so it has no weak-inversion fit and is not characterised.
    variable follower_cascode {ratio 16 l 0.5 finger 8}

    # Roles the sizing chooses, each among the characterised geometries whose names start so
    variable candidates {
        loop     {loop_p}
        cap      {integ_cmim}
        pmirror  {pmirror_p qpath_p}
        nmirror  {nmirror_n qpath_n}
        pcascode {pcascode_p}
        ncascode {ncascode_n}
    }
}

# CANDIDATES
proc weakloop::geometry::listed {devices_path} {
    set found [dict create]
    foreach device [weakloop::read_devices $devices_path] {
        dict set found [dict get $device name] $device
    }
    return $found
}

# The characterised geometries of a role, smallest gate area first
proc weakloop::geometry::role_candidates {listed role} {
    variable candidates
    set found {}
    dict for {name device} $listed {
        foreach prefix [dict get $candidates $role] {
            if {[string match $prefix* $name]} {
                lappend found [list [device_area $device] $name]
            }
        }
    }
    if {[llength $found] == 0} {
        error "size: no characterised geometry for the $role ([join [dict get $candidates $role] {, }]...)"
    }
    return [lmap entry [lsort -real -index 0 $found] {lindex $entry 1}]
}

proc weakloop::geometry::device_area {device} {
    dict with device {}
    return [expr {$w * $l * $m}]
}

# Each role's sizes as the record names them: total width, length, fingers and units
proc weakloop::geometry::sizes {listed chosen} {
    variable drawn
    set sizes [dict create]
    dict for {role device} $drawn {
        dict set listed $role [dict merge $device [dict create name $role]]
        dict set chosen $role $role
    }
    dict for {role name} $chosen {
        if {![dict exists $listed $name]} {
            error "size: the characterised devices hold no geometry $name for the $role"
        }
        set device [dict get $listed $name]
        dict with device {}
        switch -- $role {
            nwell {}
            cap {
                if {$w != $l} {
                    error "size: the integrating capacitor $name must be square, not $w x $l um"
                }
                dict set sizes cap_side $w
                dict set sizes cap_units [expr {int($m)}]
            }
            ref {
                dict set sizes ref_w $w
                dict set sizes ref_l $l
            }
            default {
                dict set sizes ${role}_w [expr {$w * $m}]
                dict set sizes ${role}_l $l
                dict set sizes ${role}_fingers [expr {int($ng)}]
                dict set sizes ${role}_units [expr {int($m)}]
            }
        }
    }
    dict set sizes loop_unit_w [expr {[dict get $sizes loop_w] / [dict get $sizes loop_units]}]
    return [dict merge $sizes [follower_sizes [dict get $sizes loop_w] [dict get $sizes loop_l]]]
}

# The follower cascode from the loop device's W/L
proc weakloop::geometry::follower_sizes {loop_w loop_l} {
    variable follower_cascode
    dict with follower_cascode {}
    set fingers [expr {2 * int(ceil($ratio * $loop_w / double($loop_l) * $l / $finger / 2.0))}]
    return [dict create fcascode_w [expr {$fingers * $finger}] fcascode_l $l fcascode_fingers $fingers fcascode_units 1]
}

proc weakloop::geometry::follower_reason {sizes} {
    variable follower_cascode
    set loop_ratio [expr {[dict get $sizes loop_w] / double([dict get $sizes loop_l])}]
    return [format "W/L %.3g, %g times the loop device's W/L of %.3g, for the follower's Vsd" \
        [expr {[dict get $sizes fcascode_w] / [dict get $sizes fcascode_l]}] [dict get $follower_cascode ratio] $loop_ratio]
}

# CHOICES
# Each chooser returns the chosen name and the condition that bound it, or fails naming the
# condition that no candidate meets.

# Loop devices: the smallest gate area whose end of weak inversion lies wi_margin above the
# largest loop current at every corner and crossing, and whose sigma share of fc is in budget
proc weakloop::geometry::choose_loop {char listed corners scales biases reference mismatch} {
    variable ::weakloop::model::choices
    set margin [dict get $choices wi_margin]
    set share [dict get $choices loop_share]
    set peaks {}
    foreach corner $corners {
        set name [dict get $corner name]
        set peak 0.0
        foreach {state dc swing} [weakloop::model::states $biases [dict get $scales $name]] {
            set peak [expr {max($peak, $dc + $swing)}]
        }
        lappend peaks $name $peak
    }
    set misses {}
    foreach candidate [role_candidates $listed loop] {
        set device [dict get $listed $candidate]
        set area [device_area $device]
        set sigma [expr {sqrt(2.0) * [weakloop::model::sigma_device [dict get $mismatch avt_p] [dict get $mismatch abeta_p] $area \
            [dict get $reference n_ib] [dict get $reference vt]]}]
        set least {}
        foreach corner $corners {
            set name [dict get $corner name]
            lappend least $name [expr {[weakloop::tables::char_figure $char $candidate $corner i_wi_a] / [dict get $peaks $name]}]
        }
        lassign [weakloop::model::smallest $least] where room
        if {$room < $margin} {
            lappend misses [format "%s ends weak inversion %.2f times above the largest loop current at %s" $candidate $room $where]
            continue
        }
        if {$sigma > $share} {
            lappend misses [format "%s gives %.2f%% of sigma(fc)/fc" $candidate [expr {$sigma * 100}]]
            continue
        }
        dict with device {}
        return [list $candidate [format "W/L %.3g: weak inversion ends %.2f times above the largest loop current, %.0f nA at %s; %.3g um2: %.2f%% of sigma(fc)/fc" \
            [expr {$w * $m / $l}] $room [expr {[dict get $peaks $where] * 1e9}] $where $area [expr {$sigma * 100}]]]
    }
    weakloop::request::refuse "size: no characterised loop device keeps weak inversion [format %.2f $margin] times above the largest loop current with at most [format %.1f [expr {$share * 100}]]% of sigma(fc)/fc:\n  [join $misses "\n  "]\nwhat can change:\n  a lower q lowers the largest loop current"
}

# Ib sinks and Ia sources: the smallest sink within its share of sigma(fc)/fc, then the
# smallest source that, with it, keeps sigma(Q)/Q within the stretch row. sigma(Q)/Q binds
# nothing, so where no pair meets it the pair with the least is taken and the record says so.
proc weakloop::geometry::choose_mirrors {char listed tt record} {
    variable ::weakloop::model::choices
    set misses {}
    set best {}
    foreach sink [role_candidates $listed nmirror] {
        set device [dict get $listed $sink]
        set n_n [weakloop::tables::char_figure $char $sink $tt n_ib]
        set sink_sigma [weakloop::model::sigma_device [dict get $record avt_n] [dict get $record abeta_n] [device_area $device] $n_n [dict get $record vt]]
        if {$sink_sigma > [dict get $choices mirror_share]} {
            lappend misses [format "%s gives %.2f%% of sigma(fc)/fc" $sink [expr {$sink_sigma * 100}]]
            continue
        }
        foreach source [role_candidates $listed pmirror] {
            set trial [dict merge $record [dict create n_n $n_n \
                nmirror_w [expr {[dict get $device w] * [dict get $device m]}] nmirror_l [dict get $device l] \
                pmirror_w [expr {[dict get $listed $source w] * [dict get $listed $source m]}] \
                pmirror_l [dict get $listed $source l]]]
            set spread [weakloop::model::sigma_q $trial]
            if {$best eq "" || $spread < [lindex $best 0]} {
                set best [list $spread $sink $sink_sigma $source]
            }
            if {$spread <= [dict get $choices q_spread_most]} {
                return [list $sink [format "%.3g um2: %.2f%% of sigma(fc)/fc, within %.1f%%" [device_area $device] \
                    [expr {$sink_sigma * 100}] [expr {[dict get $choices mirror_share] * 100}]] \
                    $source [format "%.3g um2: with the sink, sigma(Q)/Q %.1f%%, within %.0f%%" \
                    [device_area [dict get $listed $source]] [expr {$spread * 100}] [expr {[dict get $choices q_spread_most] * 100}]]]
            }
        }
    }
    if {$best eq ""} {
        weakloop::request::refuse "size: no characterised Ib sink keeps its share of sigma(fc)/fc:\n  [join $misses "\n  "]"
    }
    lassign $best spread sink sink_sigma source
    return [list $sink [format "%.3g um2: %.2f%% of sigma(fc)/fc, within %.1f%%; the largest characterised pair for sigma(Q)/Q" \
        [device_area [dict get $listed $sink]] [expr {$sink_sigma * 100}] [expr {[dict get $choices mirror_share] * 100}]] \
        $source [format "%.3g um2: with the sink, sigma(Q)/Q %.1f%%, not within the stretch row's %.0f%% with any characterised pair" \
        [device_area [dict get $listed $source]] [expr {$spread * 100}] [expr {[dict get $choices q_spread_most] * 100}]]]
}

# Self-cascodes: the smallest whose W/L against the mirror device's leaves the latter at least
# cascode_vt in Vds, while that Vds and the cascode's own cascode_vt stay within the headroom
# rule of 8 Vt + 100 mV at the hottest corner
proc weakloop::geometry::choose_cascode {listed type mirror corners} {
    variable ::weakloop::model::choices
    set least [dict get $choices cascode_vt]
    set hottest [lindex [weakloop::model::largest [concat {*}[lmap corner $corners {list [dict get $corner name] [dict get $corner temp]}]]] 1]
    set vt [weakloop::thermal_voltage $hottest]
    set most [expr {8.0 - $least + 0.1 / $vt}]
    set device [dict get $listed $mirror]
    set ratio [expr {double([dict get $device w]) * [dict get $device m] / [dict get $device l]}]
    set misses {}
    foreach candidate [role_candidates $listed ${type}cascode] {
        set cascode [dict get $listed $candidate]
        set size [expr {[dict get $cascode w] * [dict get $cascode m] / double([dict get $cascode l])}]
        set vds [expr {log(1.0 + $size / $ratio)}]
        if {$vds < $least || $vds > $most} {
            lappend misses [format "%s leaves %.2f Vt" $candidate $vds]
            continue
        }
        return [list $candidate [format "W/L %.3g: the mirror device keeps %.2f Vt of Vds, at least %g Vt and at most %.2f Vt at %g C" \
            $size $vds $least $most $hottest]]
    }
    weakloop::request::refuse "size: no characterised ${type}cascode leaves the mirror $mirror between $least Vt and [format %.2f $most] Vt of Vds:\n  [join $misses "\n  "]"
}

# The integrating capacitor: the smallest that meets the dynamic range (the plan's estimate at
# 5 pF, as the square root of C) and the loop-phase budget within the plan's largest; where none
# meets the loop phase, the largest that the plan allows
proc weakloop::geometry::choose_cap {char listed corners phase_at} {
    variable ::weakloop::model::choices
    set fitting {}
    foreach candidate [role_candidates $listed cap] {
        set c [weakloop::tables::char_figure $char $candidate [lindex $corners 0] c_f]
        if {$c > [dict get $choices c_most]} {
            continue
        }
        set range [expr {[dict get $choices dr_at_5p] + 10.0 * log10($c / 5e-12)}]
        if {$range < [dict get $choices dr_least]} {
            continue
        }
        set product [{*}$phase_at $candidate]
        lappend fitting $candidate $c $range $product
        if {$product <= [dict get $choices phase_budget]} {
            return [list $candidate [format "%.3g pF: the loop phase, Q times the sum of phi %.3f within %g, and a dynamic range near %.0f dB" \
                [expr {$c * 1e12}] $product [dict get $choices phase_budget] $range]]
        }
    }
    if {[llength $fitting] == 0} {
        weakloop::request::refuse "size: no characterised capacitor up to [format %.3g [expr {[dict get $choices c_most] * 1e12}]] pF meets the dynamic range of [dict get $choices dr_least] dB"
    }
    lassign [lrange $fitting end-3 end] candidate c range product
    return [list $candidate [format "%.3g pF, the largest the plan allows: the loop phase binds and is not met, Q times the sum of phi %.3f against %g; dynamic range near %.0f dB" \
        [expr {$c * 1e12}] $product [dict get $choices phase_budget] $range]]
}

# RECORD
# The drawn sizes of a record against the geometries it names: each key whose value departs,
# with the value kept, the value expected and what gives it
proc weakloop::geometry::departures {record listed devices_path} {
    variable candidates
    variable fixed
    variable drawn
    set devices [weakloop::shown $devices_path]
    set chosen [dict create]
    foreach key [dict keys $record geometry_*] {
        set role [string range $key 9 end]
        set name [dict get $record $key]
        if {[dict exists $fixed $role]} {
            set known [list [dict get $fixed $role]]
        } elseif {[dict exists $candidates $role]} {
            set known [role_candidates $listed $role]
        } else {
            return [list [list $key $name {} "no role of the sizing"]]
        }
        if {$name ni $known} {
            return [list [list $key $name {} "not a $role geometry of $devices"]]
        }
        dict set chosen $role $name
    }

    set found {}
    dict for {key expected} [sizes $listed $chosen] {
        set kept [dict get $record $key]
        if {[string is double -strict $kept] && abs($kept - $expected) <= 1e-9 * max(1.0, abs($expected))} {
            continue
        }
        set role [lindex [split $key _] 0]
        if {[dict exists $chosen $role]} {
            set source "geometry_$role [dict get $chosen $role] in $devices"
        } elseif {[dict exists $drawn $role]} {
            set source "the $role device as drawn"
        } else {
            set source "the loop device's W/L"
        }
        lappend found [list $key $kept $expected $source]
    }
    return $found
}
