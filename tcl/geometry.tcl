namespace eval weakloop::geometry {
    # Characterised geometry of the roles that the sizing does not choose, by name in char/devices.txt
    # Each flipped follower's hold device and its level shift are tabled so that the section's rail
    # can be chosen from their Vgs; doc/top.md gives how their sizes were found. The first-order
    # test cell keeps the rail diode that it is drawn with, as it spans no tuning range.
    variable fixed {
        ref       ref_rppd
        nwell     nwell
        hold      hold_p1x10
        shift     shift_p1x10
        lpf1_rail rail_p20x1
    }

    # Devices that set no figure the sizing reads: the follower cascode's lift diodes and the
    # start-up aid's sense and kick devices
    variable drawn {
        lift     {kind sg13_hv_nmos w 1 l 10 ng 1 m 1}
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
        rail     {rail_p}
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
            return [list $candidate [format "%.3g pF: the smallest that meets the plan's estimate of the dynamic range and the loop phase, Q times the sum of phi %.3f within %g" \
                [expr {$c * 1e12}] $product [dict get $choices phase_budget]]]
        }
    }
    if {[llength $fitting] == 0} {
        weakloop::request::refuse "size: no characterised capacitor up to [format %.3g [expr {[dict get $choices c_most] * 1e12}]] pF meets the dynamic range of [dict get $choices dr_least] dB"
    }
    lassign [lrange $fitting end-3 end] candidate c range product
    return [list $candidate [format "%.3g pF, the largest the plan allows: the loop phase binds and is not met, Q times the sum of phi %.3f against %g" \
        [expr {$c * 1e12}] $product [dict get $choices phase_budget]]]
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
        set role [regsub {_(w|l|fingers|units|side)$} $key {}]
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

# RAIL
# Node voltages of one section from vdd down, by the tabled |Vgs| of each device at its current, with
# every Ib at factor times the tap's and the states at their DC. The rail diode carries the input
# bias, IDC and the IDC reference. z1 sits below r by the lossy loop's Vsg difference and z2 follows
# through the level shifter and the lossless follower. Each flipped follower's source e sits one Vsg
# above its capacitor node, and its drain f one hold and one shift Vsg below vdd.
proc weakloop::geometry::section_nodes {char names corner vdd currents {drains 1}} {
    dict with names {}
    dict with currents {}
    set vgs [list apply {{char corner name current} {weakloop::tables::vgs_at $char $name $corner $current}} $char $corner]
    set r [expr {$vdd - [{*}$vgs $rail [expr {$input + $idc + $idc_ref}]]}]
    set follower [expr {$input * $ib / $idc}]
    set z1 [expr {$r - [{*}$vgs $loop $input] + [{*}$vgs $loop $follower]}]
    set iy [expr {$idc * $ib / $state}]
    set z2 [expr {$z1 - [{*}$vgs $loop $ib] + [{*}$vgs $loop $iy]}]
    set e1 [expr {$z1 + [{*}$vgs $loop $ib]}]
    set e2 [expr {$z2 + [{*}$vgs $loop [expr {$idc_multiple * $ib}]]}]
    set found [dict create r $r z1 $z1 z2 $z2 e1 $e1 e2 $e2]
    if {$drains} {
        set hold1 [expr {$ib + $state * $ib / $idc}]
        set hold2 [expr {$idc_multiple * $ib + $idc * $ib / $state}]
        dict set found f1 [expr {$vdd - [{*}$vgs $hold $hold1] - [{*}$vgs $shift $ib]}]
        dict set found f2 [expr {$vdd - [{*}$vgs $hold $hold2] - [{*}$vgs $shift $ib]}]
    }
    return $found
}

# The margins that a rail diode leaves at one corner: the e nodes' headroom under vdd at span_hi
# against hold_vt Vt plus margin_v, so that the hold devices can carry 8 Ib + IDC there, and the
# flipped followers' Vsd at span_lo against follower_vt Vt plus margin_v, in both sections. Returns
# {end what kept needed} for each.
proc weakloop::geometry::rail_margins {char names corner scale biases ib} {
    variable ::weakloop::model::choices
    set vdd [dict get $corner vdd]
    set vt [weakloop::thermal_voltage [dict get $corner temp]]
    set tap [expr {double([dict get $choices tap_upper] * [dict get $choices tap_lower])}]
    set span [expr {double([dict get $choices span_upper] * [dict get $choices span_lower])}]
    set divider [dict get $choices idc_div]
    foreach key {iin1 idc1 iin2 idc2 ratio q1 q2 phi} {
        set $key [dict get $biases $key]
    }
    set in2 [expr {$ratio * $idc1 + $iin2}]
    set found {}
    foreach {section input idc state} [list 1 $iin1 $idc1 [expr {$iin1 - $idc1 * (1.0 / $q1 + $phi)}] \
        2 $in2 $idc2 [expr {$in2 - $idc2 * (1.0 / $q2 + $phi)}]] {
        foreach {end factor vt_count} [list span_hi [expr {$span / $tap}] [dict get $choices hold_vt] \
            span_lo [expr {1.0 / $tap}] [dict get $choices follower_vt]] {
            set currents [dict create input [expr {$input * $scale}] idc [expr {$idc * $scale}] \
                idc_ref [expr {$idc * $scale / $divider}] state [expr {$state * $scale}] \
                ib [expr {$ib * $scale * $factor}] idc_multiple $divider]
            set needed [expr {$vt_count * $vt + [dict get $choices margin_v]}]

            # A device outside its table leaves no estimate, which fails the condition.
            if {[catch {section_nodes $char $names $corner $vdd $currents [expr {$end eq "span_lo"}]} nodes]} {
                lappend found [list $end "section $section cannot be estimated at $end: [string map {{size: } {}} $nodes]" -Inf $needed]
                continue
            }
            if {$end eq "span_hi"} {
                set kept [expr {$vdd - max([dict get $nodes e1], [dict get $nodes e2])}]
                set what "the e nodes of section $section keep [format %.0f [expr {$kept * 1e3}]] mV under vdd at span_hi"
            } else {
                set kept [expr {min([dict get $nodes e1] - [dict get $nodes f1], [dict get $nodes e2] - [dict get $nodes f2])}]
                set what "the flipped followers of section $section keep [format %.0f [expr {$kept * 1e3}]] mV of Vsd at span_lo"
            }
            lappend found [list $end $what $kept $needed]
        }
    }
    return $found
}

# A margin that falls short, as a line of a refusal
proc weakloop::geometry::shortfall {margin name} {
    lassign $margin end what kept needed
    if {$kept < -1e300} {
        return "$what at corner $name"
    }
    return [format "%s at corner %s, less than its margin of %.0f mV" $what $name [expr {$needed * 1e3}]]
}

# The rail diode: the widest that leaves both margins at every corner of the specification. A wider
# diode leaves the rail higher and its impedance lower, and where a candidate's flipped followers
# fall short every narrower one falls further, so the search stops there. Where no candidate serves,
# the one that falls least short is returned with its failures, so that the refusal names them
# beside the request's other conditions.
proc weakloop::geometry::choose_rail {char listed chosen corners scales biases ib} {
    set ordered {}
    foreach candidate [role_candidates $listed rail] {
        set device [dict get $listed $candidate]
        lappend ordered [list [expr {[dict get $device w] * [dict get $device m] / double([dict get $device l])}] $candidate]
    }
    set best {}
    foreach entry [lsort -real -decreasing -index 0 $ordered] {
        lassign $entry ratio candidate
        set names [dict create rail $candidate loop [dict get $chosen loop] hold [dict get $chosen hold] shift [dict get $chosen shift]]
        set least [dict create span_hi {} span_lo {}]
        set failures {}
        foreach corner $corners {
            if {[dict get $corner kind] ne "spec"} {
                continue
            }
            set name [dict get $corner name]
            foreach margin [rail_margins $char $names $corner [dict get $scales $name] $biases $ib] {
                lassign $margin end what kept needed
                set spare [expr {$kept - $needed}]
                if {[dict get $least $end] eq "" || $spare < [lindex [dict get $least $end] 0]} {
                    dict set least $end [list $spare "$what at $name, [format %.0f [expr {$needed * 1e3}]] mV needed"]
                }
                if {$spare < 0} {
                    lappend failures [list $name [expr {min(1e3, -$spare / $needed)}] "with the rail diode $candidate, [shortfall $margin $name]"]
                }
            }
        }
        lassign [dict get $least span_hi] high_spare high_said
        lassign [dict get $least span_lo] low_spare low_said
        set found [list $candidate [format "W/L %.3g: %s; %s" $ratio $high_said $low_said] $failures]
        if {[llength $failures] == 0} {
            return $found
        }
        set shortfall [expr {-min($high_spare, $low_spare)}]
        if {$best eq "" || $shortfall < [lindex $best 0]} {
            set best [list $shortfall $found]
        }
        if {$low_spare < 0} {
            break
        }
    }
    return [lindex $best 1]
}
