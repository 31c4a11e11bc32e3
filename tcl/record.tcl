namespace eval weakloop::record {
    # Every input number a record must give, and the least value each may take. The derived
    # values are checked against their derivation from these.
    variable needed {
        fc 0 q 0 budget 0 temp -273.15 n 1 c 0 plate_f -1e-9 ref_r 0 c_bcs 0
        section_f 0 section_bcs_f 0 section_low_f 0 section_high_f 0 iin_state 0 least_scale 0 greatest_scale 0
        q2_most 0 input_peak 0 margin 0 phase_budget 0 ref_k 1 startup_limit 0
        copies_per_section 0 reference_branches 0
        tree_units 0 mirror_units 0 master_div 0 tail_div 0 span_div 0
        span_upper 0 span_lower 0 tap_upper 0 tap_lower 0 divider_min 0
        loop_w 0 loop_l 0 loop_units 0 loop_fingers 0 loop_unit_w 0
        rail_w 0 rail_l 0 rail_fingers 0 rail_units 0 lpf1_rail_w 0 lpf1_rail_l 0 lpf1_rail_fingers 0 lpf1_rail_units 0
        pmirror_w 0 pmirror_l 0 pmirror_fingers 0 pmirror_units 0
        pcascode_w 0 pcascode_l 0 pcascode_fingers 0 pcascode_units 0
        nmirror_w 0 nmirror_l 0 nmirror_fingers 0 nmirror_units 0
        ncascode_w 0 ncascode_l 0 ncascode_fingers 0 ncascode_units 0
        fcascode_w 0 fcascode_l 0 fcascode_fingers 0 fcascode_units 0
        lift_w 0 lift_l 0 lift_fingers 0 lift_units 0
        hold_w 0 hold_l 0 hold_fingers 0 hold_units 0 sense_w 0 sense_l 0 sense_fingers 0 sense_units 0
        kick_w 0 kick_l 0 kick_fingers 0 kick_units 0 shift_w 0 shift_l 0 shift_fingers 0 shift_units 0
        ref_w 0 ref_l 0 cap_side 0 cap_units 0
        a 0 iin 0 vout 0
        n_n 1 avt_n 0 avt_p 0 abeta_n 0 abeta_p 0 wi_margin 1 dr_at_5p 0 dr_least 0 c_most 0
        loop_share 0 mirror_share 0 q_spread_most 0 fc_spread_most 0 ref_pair_area 0 tune_pair_area 0 cascode_vt 0 hold_vt 0 follower_vt 0 margin_v 0
        lpf1_area 0 quad_area 0 section_mirror_units 0 ibias_div 0 idc_div 0
    }
    variable counts {
        loop_units loop_fingers rail_fingers rail_units lpf1_rail_fingers lpf1_rail_units pmirror_fingers pmirror_units
        pcascode_fingers pcascode_units nmirror_fingers nmirror_units ncascode_fingers ncascode_units
        fcascode_fingers fcascode_units lift_fingers lift_units cap_units
        hold_fingers hold_units sense_fingers sense_units kick_fingers kick_units shift_fingers shift_units
        section_mirror_units
        tree_units mirror_units master_div tail_div span_div span_upper span_lower tap_upper tap_lower
        ibias_div idc_div
    }
    variable names {
        least_corner greatest_corner bcs_corner listed
        geometry_loop geometry_cap geometry_pmirror geometry_nmirror geometry_pcascode geometry_ncascode
        geometry_rail geometry_ref geometry_nwell geometry_hold geometry_shift geometry_lpf1_rail
    }
}

# The record that a build names in WL_RECORD; the Makefile sets it from the request
proc weakloop::record::path {} {
    if {![info exists ::env(WL_RECORD)] || $::env(WL_RECORD) eq ""} {
        error "sizing record: WL_RECORD is not set; name the sizing record there, or run from the Makefile"
    }
    return $::env(WL_RECORD)
}

# READ
# The record is run in a safe interpreter, so it can set numbers and nothing else. The tables it
# is held against are the tool's own unless named.
proc weakloop::record::load {path args} {
    variable needed
    variable counts
    variable names
    lassign [weakloop::arguments "sizing record" [dict create -char [weakloop::home char] \
        -devices [weakloop::home char/devices.txt] -limits [weakloop::home signoff/channel.limits.toml] \
        -crossings [weakloop::home char/crossings.toml]] $args] options
    if {![file readable $path]} {
        error "sizing record: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    try {
        $sandbox eval $text
    } on error {message} {
        interp delete $sandbox
        error "sizing record: $path does not parse: $message"
    }

    set record [dict create]
    try {
        foreach {name least} $needed {
            if {![$sandbox eval [list info exists $name]]} {
                error "sizing record: $path gives no $name"
            }
            set value [$sandbox eval [list set $name]]
            if {![string is double -strict $value]} {
                error "sizing record: $name in $path is '$value', not a number"
            }
            if {$value != $value || abs($value) > 1e300} {
                error "sizing record: $name in $path is $value, not a finite number"
            }
            if {$value <= $least} {
                error "sizing record: $name in $path is $value, and must be above $least"
            }
            if {$name in $counts && $value != round($value)} {
                error "sizing record: $name in $path is $value, and must be a whole number"
            }
            dict set record $name $value
        }
        foreach name [concat [dict keys $weakloop::model::derived] $names] {
            if {![$sandbox eval [list info exists $name]]} {
                error "sizing record: $path gives no $name"
            }
            set value [$sandbox eval [list set $name]]
            if {$name ni $names && ![string is double -strict $value]} {
                error "sizing record: $name in $path is '$value', not a number"
            }
            dict set record $name $value
        }
    } finally {
        interp delete $sandbox
    }

    # Each derived value must be what its inputs give.
    if {[catch {weakloop::model::departures $record} found]} {
        error "sizing record: the inputs of $path do not derive: $found"
    }
    foreach {name kept expected} $found {
        lassign [dict get $weakloop::model::derived $name] unit meaning
        set kept [string trim "[format %.5g $kept] $unit"]
        set expected [string trim "[format %.5g $expected] $unit"]
        error "sizing record: $name in $path is $kept, but $meaning gives $expected"
    }

    # Each input that the tool takes from its own choices, the kit, the device list or the
    # characterisation must be what they give.
    foreach departure [trust $record $options] {
        lassign $departure name kept expected source
        if {$expected eq ""} {
            error "sizing record: $name in $path is $kept, $source"
        }
        error "sizing record: $name in $path is $kept, but $source gives $expected"
    }
    return $record
}

# Each departure of a record's inputs from where the tool takes them: the key, the value kept,
# the value expected and what gives it. An empty expected value marks a name that is not known.
proc weakloop::record::trust {record options} {
    dict with options {}

    # CHOICES
    foreach {name value} [concat $weakloop::model::choices $weakloop::model::lpf1] {
        if {abs([dict get $record $name] - $value) > $weakloop::model::tolerance * abs($value)} {
            return [list [list $name [dict get $record $name] $value "the tool's design choice"]]
        }
    }
    dict for {name value} [weakloop::tables::kit_mismatch] {
        if {[dict get $record $name] != $value} {
            return [list [list $name [dict get $record $name] $value "the kit's mismatch library"]]
        }
    }

    # GEOMETRY
    set listed [weakloop::geometry::listed ${-devices}]
    set found [weakloop::geometry::departures $record $listed ${-devices}]
    if {[llength $found] > 0} {
        return $found
    }

    # CORNERS
    lassign [weakloop::corners ${-limits} ${-crossings}] - corners
    set spec {}
    set crossings {}
    set bcs {}
    foreach corner $corners {
        if {[dict get $corner kind] eq "spec"} {
            lappend spec [dict get $corner name]
        } else {
            lappend crossings [dict get $corner name]
        }
        if {[dict get $corner cap] eq "bcs"} {
            lappend bcs [dict get $corner name]
        }
        set at([dict get $corner name]) $corner
    }
    foreach {name known what} [list least_corner $spec "a corner of [weakloop::shown ${-limits}]" \
            greatest_corner $spec "a corner of [weakloop::shown ${-limits}]" bcs_corner $bcs "a corner or crossing with bcs passives"] {
        if {[dict get $record $name] ni $known} {
            return [list [list $name [dict get $record $name] {} "not $what"]]
        }
    }
    set listed_reasons [dict get $record listed]
    if {[catch {dict size $listed_reasons}]} {
        return [list [list listed $listed_reasons {} "not a list of crossings and their reasons"]]
    }
    foreach name [dict keys $listed_reasons] {
        if {$name ni $crossings} {
            return [list [list listed $name {} "not a crossing of [weakloop::shown ${-crossings}]"]]
        }
    }

    # CHARACTERISATION
    set chosen [dict create]
    foreach key [dict keys $record geometry_*] {
        dict set chosen [string range $key 9 end] [dict get $record $key]
    }
    foreach name [concat $spec $crossings] {
        if {[catch {weakloop::tables::table_row ${-char} [dict get $chosen loop] $at($name)} message]} {
            return [list [list corner $name {} "not characterised: $message"]]
        }
    }
    set tt [weakloop::tables::corner_figures ${-char} $at([lindex $spec 0]) $listed $chosen]
    set bcs_figures [weakloop::tables::corner_figures ${-char} $at([dict get $record bcs_corner]) $listed $chosen]
    set n [weakloop::model::n_at $tt [dict get $record ib]]
    foreach {name expected source} [list \
            c [dict get $tt c] "geometry_cap [dict get $chosen cap] at tt" \
            c_bcs [dict get $bcs_figures c] "geometry_cap [dict get $chosen cap] at [dict get $record bcs_corner]" \
            ref_r [dict get $tt r] "geometry_ref [dict get $chosen ref] at tt" \
            n_n [dict get $tt n_n] "geometry_nmirror [dict get $chosen nmirror] at tt" \
            n $n "geometry_loop [dict get $chosen loop] at tt, at the record's Ib"] {
        if {abs([dict get $record $name] - $expected) > $weakloop::model::tolerance * abs($expected)} {
            return [list [list $name [dict get $record $name] $expected "$source in [weakloop::shown ${-char}]"]]
        }
    }
    return {}
}

# USE
# xschem attributes read ::wl(name) through tcleval, and the Magic generators read it directly.
proc weakloop::record::publish {path} {
    foreach {name value} [load $path] {
        set ::wl($name) $value
    }
}

# The numbers that benches need, as .param and .csparam lines
proc weakloop::record::spice {path {record {}}} {
    if {$record eq ""} {
        set record [load $path]
    }
    set names {ib ia iin vout a c cap_side cap_units loop_unit_w loop_l loop_units loop_fingers
        i_ref ref_k im iq1 iq2 iin1 idc1 iin2 idc2 ibias_div idc_div tap_fraction divider_min span_low_factor span_high_factor span_v
        fc q q1 q2 ratio input_peak temp ref_r ref_w ref_l}
    set lines [list "* written by tcl/write_record.tcl from $path"]
    foreach kind {param csparam} {
        foreach name $names {
            lappend lines ".$kind rec_$name=[format %.6g [dict get $record $name]]"
        }
    }
    return "[join $lines \n]\n"
}

# The whole record as JSON, for the Python benches and checks, with the record's own path and its
# predictions' beside it as the project names them
proc weakloop::record::json {path {record {}}} {
    package require json::write
    if {$record eq ""} {
        set record [load $path]
    }
    set values {}
    foreach name [lsort [dict keys $record]] {
        set value [dict get $record $name]
        if {$name eq "listed"} {
            set crossings {}
            dict for {crossing reasons} $value {
                lappend crossings $crossing [json::write array {*}[lmap reason $reasons {json::write string $reason}]]
            }
            set value [json::write object {*}$crossings]
        } elseif {[regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $value]} {
        } elseif {[string is double -strict $value]} {
            set value [format %.17g $value]
        } else {
            set value [json::write string $value]
        }
        lappend values $name $value
    }
    set shown [weakloop::shown $path]
    return "[json::write object source [json::write string $shown] \
        predictions [json::write string [file rootname $shown].predict.tsv] record [json::write object {*}$values]]\n"
}
