namespace eval weakloop {
    variable boltzmann_per_charge 8.617333262e-5
}

namespace eval weakloop::record {
    variable default sizing/fc1k_q4_1u.tcl

    # Every number a record must give, and the least value each may take
    variable needed {
        fc 0 q 0 budget 0 temp -273.15 vt 0 n 1 c 0 cgg 0 ib 0 f_unity 0
        q1 0 q2 0 phi 0 phi_bcs 0 routing_estimate 0 phase_product 0 phase_budget 0
        iq1 0 iq2 0 ilossless 0 input_peak 0 margin 0
        iin1 0 idc1 0 iin2 0 idc2 0 ratio 0 least_scale 0
        ref_k 1 ref_r 0 ref_w 0 ref_l 0 i_ref 0 supply_tt 0 supply_worst 0
        loop_w 0 loop_l 0 loop_units 0 loop_fingers 0 loop_unit_w 0
        cap_side 0 cap_units 0
        rail_w 0 rail_l 0 rail_fingers 0
        pmirror_w 0 pmirror_l 0 pcascode_w 0 pcascode_l 0 pcascode_fingers 0 pcascode_vds 0
        nmirror_w 0 nmirror_l 0 ncascode_w 0 ncascode_l 0 ncascode_fingers 0 ncascode_vds 0
        qpath_p_w 0 qpath_p_l 0 qpath_n_w 0 qpath_n_l 0
        a 0 ia 0 iin 0 vout 0
    }
    variable counts {loop_units loop_fingers cap_units rail_fingers pcascode_fingers ncascode_fingers}
}

proc weakloop::thermal_voltage {celsius} {
    variable boltzmann_per_charge
    return [expr {$boltzmann_per_charge * ($celsius + 273.15)}]
}

# The record named by WL_RECORD, or the default request's
proc weakloop::record::path {} {
    variable default
    if {[info exists ::env(WL_RECORD)] && $::env(WL_RECORD) ne ""} {
        return $::env(WL_RECORD)
    }
    return $default
}

# READ
# The record is run in a safe interpreter, so it can set numbers and nothing else.
proc weakloop::record::load {path} {
    variable needed
    variable counts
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

    set numbers [dict create]
    try {
        foreach {name least} $needed {
            if {![$sandbox eval [list info exists $name]]} {
                error "sizing record: $path gives no $name"
            }
            set value [$sandbox eval [list set $name]]
            if {![string is double -strict $value]} {
                error "sizing record: $name in $path is '$value', not a number"
            }
            if {$value <= $least} {
                error "sizing record: $name in $path is $value, and must be above $least"
            }
            if {$name in $counts && $value != round($value)} {
                error "sizing record: $name in $path is $value, and must be a whole number"
            }
            dict set numbers $name $value
        }
    } finally {
        interp delete $sandbox
    }
    return $numbers
}

# USE
# xschem attributes read ::wl(name) through tcleval, and the Magic generators read it directly.
proc weakloop::record::publish {path} {
    foreach {name value} [load $path] {
        set ::wl($name) $value
    }
}

# The numbers that benches need, as .param and .csparam lines
proc weakloop::record::spice {path} {
    set record [load $path]
    set names {ib ia iin vout a c cap_side cap_units loop_unit_w loop_l loop_units loop_fingers}
    set lines [list "* written by tcl/write_record.tcl from $path"]
    foreach kind {param csparam} {
        foreach name $names {
            lappend lines ".$kind rec_$name=[format %.6g [dict get $record $name]]"
        }
    }
    return "[join $lines \n]\n"
}
