namespace eval weakloop::size {}

proc weakloop::size::size {args} {
    variable ::weakloop::model::choices
    variable ::weakloop::model::lpf1
    variable ::weakloop::geometry::fixed
    variable ::weakloop::tables::tables
    array unset tables
    lassign [options $args] options words
    dict with options {}
    set -list [split ${-list} ,]
    set request [weakloop::request::parse $words]
    set fc [dict get $request fc]
    set path [file join ${-out} [weakloop::request::name $request].tcl]
    if {[file exists $path] && !${-force}} {
        weakloop::request::refuse "size: [weakloop::shown $path] exists; give -force to write it again"
    }

    # CORNERS
    lassign [weakloop::corners ${-limits} ${-crossings}] kit corners
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend names $name
        set kind($name) [dict get $corner kind]
        set at($name) $corner
    }
    foreach name ${-list} {
        if {$name ni $names} {
            weakloop::request::refuse "size: -list names $name, which is not a corner or crossing"
        }
        if {$kind($name) ne "crossing"} {
            weakloop::request::refuse "size: -list names $name, a corner of the specification; only a crossing may be listed"
        }
    }
    if {[lindex $names 0] ne "tt"} {
        error "size: the first corner of ${-limits} is [lindex $names 0], not tt"
    }
    set tt $at(tt)
    set temp [dict get $tt temp]
    set listed [weakloop::geometry::listed ${-devices}]
    set mismatch [weakloop::tables::kit_mismatch]
    set node_rows [weakloop::tables::read_nodes ${-nodes}]
    set section_rows [weakloop::tables::read_nodes ${-section}]

    # TREE
    # The biases are set for class A at the lowest tree scale of the specification's corners,
    # and the record's worst supply is the highest of them. Both are then held at the crossings.
    set reference_r [weakloop::tables::char_figure ${-char} [dict get $fixed ref] $tt r_ohm]
    set scales {}
    set spec_scales {}
    foreach name $names {
        set scale [expr {[weakloop::thermal_voltage [dict get $at($name) temp]] / [weakloop::thermal_voltage $temp] \
            * $reference_r / [weakloop::tables::char_figure ${-char} [dict get $fixed ref] $at($name) r_ohm]}]
        dict set scales $name $scale
        if {$kind($name) eq "spec"} {
            lappend spec_scales $name $scale
        }
    }
    lassign [weakloop::model::smallest $spec_scales] least_name least_scale
    lassign [weakloop::model::largest $spec_scales] greatest_name greatest_scale
    set q2 [weakloop::model::section_2_q [dict get $request q] [dict get $choices q2_most]]
    set q1 [weakloop::model::section_1_q [dict get $request q] $q2]

    # GEOMETRY
    # The lossy integrator's Ia carries the loop phase, which lowers its lossless state at DC, so
    # the biases follow phi; phi follows the geometry, which the largest loop current sets through
    # the biases. A few rounds settle the three.
    set phi 0.0
    for {set round 0} {$round < 4} {incr round} {
        set biases [weakloop::model::biases $q1 $q2 $least_scale [dict get $choices input_peak] [dict get $choices margin] $phi]
        set reasons [dict create]
        set chosen $fixed
        set loop_reference [dict create vt [weakloop::thermal_voltage $temp] \
            n_ib [weakloop::tables::char_figure ${-char} [lindex [weakloop::geometry::role_candidates $listed loop] 0] $tt n_ib]]
        lassign [weakloop::geometry::choose_loop ${-char} $listed $corners $scales $biases $loop_reference $mismatch] loop reason
        dict set chosen loop $loop
        dict set reasons loop_w $reason

        set trial [dict merge $mismatch [dict create vt [weakloop::thermal_voltage $temp] q1 $q1 \
            n [weakloop::tables::char_figure ${-char} $loop $tt n_ib]]]
        lassign [weakloop::geometry::choose_mirrors ${-char} $listed $tt $trial] sink sink_reason source source_reason
        dict set chosen nmirror $sink
        dict set chosen pmirror $source
        dict set reasons nmirror_w $sink_reason
        dict set reasons pmirror_w $source_reason
        foreach type {p n} {
            lassign [weakloop::geometry::choose_cascode $listed $type [dict get $chosen ${type}mirror] $corners] cascode reason
            dict set chosen ${type}cascode $cascode
            dict set reasons ${type}cascode_w $reason
        }

        # The capacitor's loop phase is weighed at each candidate, at the bcs corner where it is largest.
        set context [dict create char ${-char} listed $listed chosen $chosen corners $corners \
            nodes $node_rows section $section_rows fc $fc q [dict get $request q] temp $temp biases $biases]
        lassign [weakloop::geometry::choose_cap ${-char} $listed $corners [list weakloop::size::phase_of $context]] cap reason
        dict set chosen cap $cap
        dict set reasons cap_side $reason

        # WEIGHTS AT THE CHOSEN GEOMETRY
        lassign [weights $context $cap] n ib iin_state section_f bcs_name section_bcs_f section_low_f section_high_f
        set reference [weakloop::tables::corner_figures ${-char} $tt $listed $chosen]
        set found [expr {$section_f / [dict get $reference c]}]
        if {abs($found - $phi) < 1e-9} {
            break
        }
        set phi $found
    }
    set bcs_figures [weakloop::tables::corner_figures ${-char} $at($bcs_name) $listed $chosen]

    # RAIL
    lassign [weakloop::geometry::choose_rail ${-char} $listed $chosen $corners $scales $biases $ib] rail reason rail_failures
    dict set chosen rail $rail
    dict set reasons rail_w $reason

    # INPUTS
    set geometry [weakloop::geometry::sizes $listed $chosen]
    dict set reasons fcascode_w [weakloop::geometry::follower_reason $geometry]
    set inputs [dict merge $choices $lpf1 $geometry $mismatch [dict create \
        fc $fc q [dict get $request q] budget [dict get $request budget] \
        temp $temp n $n n_n [dict get $reference n_n] c [dict get $reference c] \
        plate_f [weakloop::model::plate $node_rows] ref_r [dict get $reference r] c_bcs [dict get $bcs_figures c] \
        section_f $section_f iin_state $iin_state section_bcs_f $section_bcs_f \
        section_low_f $section_low_f section_high_f $section_high_f \
        least_scale $least_scale greatest_scale $greatest_scale] [weakloop::tables::drawn_areas ${-areas}]]
    dict for {role name} $chosen {
        dict set inputs geometry_$role $name
    }
    set record [weakloop::model::derive $inputs]

    # CHECKS
    if {abs([dict get $record f_unity] / [dict get $record fc] - 1.0) > 0.001} {
        error "size: the lossless integrator's unity-gain frequency [format %.6g [dict get $record f_unity]] Hz differs from fc [format %.6g [dict get $record fc]] Hz by more than 0.1%"
    }
    if {[dict get $record sigma_fc] > [dict get $choices fc_spread_most]} {
        weakloop::request::refuse [format "size: sigma(fc)/fc comes to %.2f%%, over the %.0f%% of the fc_spread row" \
            [expr {[dict get $record sigma_fc] * 100}] [expr {[dict get $choices fc_spread_most] * 100}]]
    }
    set failures [concat [failures $record $scales] $rail_failures]

    # The rail is chosen at the corners of the specification; a crossing where it leaves less than
    # either margin fails like any other condition there.
    set names [dict create rail $rail loop [dict get $chosen loop] hold [dict get $chosen hold] shift [dict get $chosen shift]]
    foreach corner $corners {
        if {[dict get $corner kind] ne "crossing"} {
            continue
        }
        set name [dict get $corner name]
        foreach margin [weakloop::geometry::rail_margins ${-char} $names $corner [dict get $scales $name] $record [dict get $record ib]] {
            lassign $margin end what kept needed
            if {$kept < $needed} {
                lappend failures [list $name [expr {min(1e3, ($needed - $kept) / $needed)}] [weakloop::geometry::shortfall $margin $name]]
            }
        }
    }

    # A failure at a corner of the specification refuses the sizing; at a crossing, only where
    # the request lists that crossing.
    set refused {}
    set listed_reasons {}
    foreach failure $failures {
        lassign $failure name short reason
        if {$name in ${-list}} {
            dict lappend listed_reasons $name $reason
        } else {
            lappend refused [list $name $short $reason]
        }
    }
    if {[llength $refused] > 0} {
        weakloop::request::refuse [refusal $request $record $refused ${-list} [array get kind] $scales]
    }
    foreach name ${-list} {
        if {![dict exists $listed_reasons $name]} {
            weakloop::request::refuse "size: -list names $name, where every condition holds"
        }
    }

    set command "bin/weakloop size fc=[dict get $request fc_text] q=[dict get $request q_text] budget=[dict get $request budget_text]"
    if {[llength ${-list}] > 0} {
        append command " -list [join ${-list} ,]"
    }
    dict set record least_corner $least_name
    dict set record greatest_corner $greatest_name
    dict set record bcs_corner $bcs_name
    dict set record listed $listed_reasons
    write_record $path $command $record $reasons

    # SUMMARY
    puts "size: [weakloop::request::summary $request]"
    set lines [listed_lines $listed_reasons]
    if {[llength $lines] > 0} {
        puts "size: [join $lines \n]"
    }
    return $path
}

proc weakloop::size::options {arguments} {
    return [weakloop::arguments size [dict create -limits [weakloop::home signoff/channel.limits.toml] \
        -crossings [weakloop::home char/crossings.toml] -char [weakloop::home char] \
        -devices [weakloop::home char/devices.txt] -nodes [weakloop::home $weakloop::tables::nodes] \
        -section [weakloop::home $weakloop::tables::section] -areas [weakloop::home $weakloop::tables::areas] \
        -out [weakloop::home sizing] -list {}] $arguments -force]
}

# The record's name for a request, as the sizing would write it; the options are read and left alone
proc weakloop::size::record_name {args} {
    lassign [options $args] - words
    return [weakloop::request::name [weakloop::request::parse $words]]
}

# FAILURES
# Each condition that fails at a corner or crossing: its name, how far it falls short as a
# fraction of its limit, and the reason
proc weakloop::size::failures {record scales} {
    set found [weakloop::model::class_a_failures $record $scales]
    set budget [dict get $record budget]
    foreach {name scale} $scales {
        set supply [weakloop::model::supply $record $scale]
        if {$supply > $budget} {
            lappend found [list $name [expr {$supply / $budget - 1.0}] [format "the channel needs %s uA at %s, over the budget of %s uA" \
                [above [expr {$supply * 1e6}] 4] $name [weakloop::request::digits [expr {$budget * 1e6}]]]]
        }
    }
    return $found
}

# The largest supply over some corners, for a record with one key changed
proc weakloop::size::supply_with {record key value names scales} {
    set record [weakloop::model::derive [dict set record $key $value]]
    set most 0.0
    foreach name $names {
        set most [expr {max($most, [weakloop::model::supply $record [dict get $scales $name]])}]
    }
    return $most
}

# The value of a key between low and high, by bisection in its log, where the supply over the
# given corners first exceeds the budget; the supply rises with fc and with Q
proc weakloop::size::greatest_serving {record key low high names scales} {
    set budget [dict get $record budget]
    if {[supply_with $record $key $low $names $scales] > $budget} {
        return ""
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[supply_with $record $key $middle $names $scales] > $budget} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $low
}

# A value cut down to a few significant digits, so that an offered value still serves
proc weakloop::size::below {value digits} {
    set step [expr {10.0 ** (floor(log10($value)) - $digits + 1)}]
    return [weakloop::request::digits [format %.${digits}g [expr {floor($value / $step) * $step}]]]
}

# A value raised to a few significant digits, so that a need over a limit never prints as the limit
proc weakloop::size::above {value digits} {
    set step [expr {10.0 ** (floor(log10($value)) - $digits + 1)}]
    return [weakloop::request::digits [format %.${digits}g [expr {ceil($value / $step) * $step}]]]
}

# The refusal: one failure a line, the one furthest past its limit first, then what the request
# can change
proc weakloop::size::refusal {request record refused listed kinds scales} {
    set asked [join [lmap key {fc q budget} {string cat $key = [dict get $request ${key}_text]}]]
    set count [expr {[llength $refused] == 1 ? "1 condition fails" : "[llength $refused] conditions fail"}]
    set lines [list "size: $asked cannot be sized; $count, the binding one first:"]
    set crossings $listed
    set budget_names {}
    set most 0.0
    foreach failure [lsort -real -decreasing -index 1 $refused] {
        lassign $failure name short reason
        if {[dict get $kinds $name] eq "crossing"} {
            lappend lines "  at crossing $name: $reason"
            if {$name ni $crossings} {
                lappend crossings $name
            }
        } else {
            lappend lines "  $reason"
        }
        if {[string match "the channel needs *" $reason] && $name ni $budget_names} {
            lappend budget_names $name
            set most [expr {max($most, [weakloop::model::supply $record [dict get $scales $name]])}]
        }
    }

    # WHAT CAN CHANGE
    lappend lines "what can change:"
    set changes {}
    if {[llength $crossings] > [llength $listed]} {
        lappend changes "-list [join $crossings ,] accepts the failures at those crossings; the record and the summary then name them"
    }
    if {[llength $budget_names] > 0} {
        set needed [expr {ceil($most * 1e6 * 1000.0) / 1000.0}]
        if {$needed * 1e-6 <= $weakloop::request::budget_most} {
            lappend changes "budget=[weakloop::request::digits $needed]u serves [join $budget_names {, }]"
        }
        lassign $weakloop::request::fc_range fc_low
        set fc [greatest_serving $record fc $fc_low [dict get $record fc] $budget_names $scales]
        if {$fc ne ""} {
            lappend changes "fc=[below $fc 4] or lower serves the budget there, estimated with this request's geometry"
        }
        lassign $weakloop::request::q_range q_low
        set q [greatest_serving $record q $q_low [dict get $record q] $budget_names $scales]
        if {$q ne ""} {
            lappend changes "q=[below $q 3] or lower serves the budget there, estimated with this request's geometry"
        }
    }
    if {[llength $changes] == 0} {
        lappend changes "no change of fc, q, budget or -list alone serves these conditions"
    }
    foreach change $changes {
        lappend lines "  $change"
    }
    return [join $lines \n]
}

# The listed crossings and their reasons, a line each, saying plainly where the budget is missed
proc weakloop::size::listed_lines {listed} {
    if {[dict size $listed] == 0} {
        return {}
    }
    set over {}
    dict for {name reasons} $listed {
        foreach reason $reasons {
            if {[string match "the channel needs *" $reason]} {
                lappend over $name
            }
        }
    }
    set head "the request is not met at [dict size $listed] listed crossings, which the record names"
    if {[llength $over] > 0} {
        append head ", and at [join $over {, }] the channel draws more than its budget"
    }
    set lines [list "$head:"]
    dict for {name reasons} $listed {
        foreach reason $reasons {
            lappend lines "  $name: $reason"
        }
    }
    return $lines
}

# The integrators' n and Ib at a capacitor, and the section's loop-phase weight at tt, at the bcs
# corner where it is largest and at both ends of the tuning span there
proc weakloop::size::weights {context cap} {
    variable ::weakloop::model::choices
    dict with context {}
    dict set chosen cap $cap
    set tt [lindex $corners 0]
    set reference [weakloop::tables::corner_figures $char $tt $listed $chosen]

    # n at the integrators' own Ib, which depends on n, so a few rounds settle it
    set c_eff [expr {[dict get $reference c] + [weakloop::model::plate $nodes]}]
    set n [dict get $reference n_ib]
    for {set round 0} {$round < 8} {incr round} {
        set n [weakloop::model::n_at $reference [weakloop::model::bias_current $fc $n $temp $c_eff]]
    }
    set ib [weakloop::model::bias_current $fc $n $temp $c_eff]

    # A node that carries a state of its section is weighed at the smallest DC state of the class A
    # sizing.
    set least_state {}
    foreach {state dc swing} [weakloop::model::states $biases 1.0] {
        lappend least_state $state $dc
    }
    set iin_state [lindex [weakloop::model::smallest $least_state] 1]
    set currents [dict merge $biases [dict create ib $ib iin $iin_state]]
    set bcs {}
    foreach corner $corners {
        set figures [weakloop::tables::corner_figures $char $corner $listed $chosen]
        set weight([dict get $corner name]) [weakloop::model::node_weight $section $figures $currents]
        if {[dict get $corner cap] eq "bcs"} {
            lappend bcs [dict get $corner name] [expr {$weight([dict get $corner name]) / [dict get $figures c]}]
        }
    }
    lassign [weakloop::model::largest $bcs] bcs_name bcs_phi

    # At the ends of the tuning span every Ib follows the tuning input and the states do not, so a
    # node that carries a state weighs more at span_hi and less at span_lo.
    set tap [expr {[dict get $choices tap_upper] * [dict get $choices tap_lower]}]
    set span [expr {[dict get $choices span_upper] * [dict get $choices span_lower]}]
    set figures [weakloop::tables::corner_figures $char [lindex $corners [lsearch -index 1 $corners $bcs_name]] $listed $chosen]
    set ends {}
    foreach factor [list [expr {1.0 / $tap}] [expr {double($span) / $tap}]] {
        lappend ends [weakloop::model::node_weight $section $figures [dict replace $currents ib [expr {$ib * $factor}]]]
    }
    return [concat [list $n $ib $iin_state $weight([dict get $tt name]) $bcs_name $weight($bcs_name)] $ends [list $bcs_phi]]
}

proc weakloop::size::phase_of {context cap} {
    set found [weights $context $cap]
    return [expr {[dict get $context q] * [lindex $found end]}]
}

# Each value on a line of its own, as Tcl that the record loader, xschem and Magic read
proc weakloop::size::write_record {path command record {reasons {}}} {
    variable ::weakloop::model::derived
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by $command"
    if {[dict exists $record listed]} {
        foreach line [listed_lines [dict get $record listed]] {
            puts $channel "# $line"
        }
    }
    set inputs {}
    foreach key [lsort [dict keys $record]] {
        if {![dict exists $derived $key]} {
            lappend inputs $key
        }
    }
    foreach {label keys} [list INPUTS $inputs DERIVED [lsort [dict keys $derived]]] {
        puts $channel "\n# $label"
        foreach key $keys {
            set value [dict get $record $key]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.8g $value]
            } elseif {![string is double -strict $value]} {
                set value [list $value]
            }
            set line [format "set %-18s %s" $key $value]
            if {[dict exists $reasons $key]} {
                append line " ;# [dict get $reasons $key]"
            }
            puts $channel $line
        }
    }
    close $channel
}
