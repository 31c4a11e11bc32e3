namespace eval weakloop::hand {
    variable boltzmann_per_charge 8.617333262e-5

    # Every number the hand file must give, and the least value each may take
    variable needed {
        fc 0 a 0 c 0 n 1 temp -273.15 iin 0 vout 0
        loop_w 0 loop_l 0 loop_units 0 loop_fingers 0
        cap_units 0 cmim_area 0 cmim_edge 0
        rail_w 0 rail_l 0 rail_fingers 0
        pmirror_w 0 pmirror_l 0 pcascode_w 0 pcascode_l 0 pcascode_fingers 0
        nmirror_w 0 nmirror_l 0 ncascode_w 0 ncascode_l 0 ncascode_fingers 0
    }
    variable counts {loop_units loop_fingers cap_units rail_fingers pcascode_fingers ncascode_fingers}
}

# READ
# The file is run in a safe interpreter, so it can set numbers and nothing else.
proc weakloop::hand::read_file {path} {
    variable needed
    variable counts
    if {![file readable $path]} {
        error "hand sizing: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    try {
        $sandbox eval $text
    } on error {message} {
        interp delete $sandbox
        error "hand sizing: $path does not parse: $message"
    }

    set numbers [dict create]
    foreach {name least} $needed {
        if {![$sandbox eval [list info exists $name]]} {
            interp delete $sandbox
            error "hand sizing: $path gives no $name"
        }
        set value [$sandbox eval [list set $name]]
        if {![string is double -strict $value]} {
            interp delete $sandbox
            error "hand sizing: $name in $path is '$value', not a number"
        }
        if {$value <= $least} {
            interp delete $sandbox
            error "hand sizing: $name in $path is $value, and must be above $least"
        }
        if {$name in $counts && $value != round($value)} {
            interp delete $sandbox
            error "hand sizing: $name in $path is $value, and must be a whole number"
        }
        dict set numbers $name $value
    }
    interp delete $sandbox
    return $numbers
}

# DERIVE
proc weakloop::hand::thermal_voltage {celsius} {
    variable boltzmann_per_charge
    return [expr {$boltzmann_per_charge * ($celsius + 273.15)}]
}

# Ib sets the pole A Ib / (2 pi n Vt C) at fc.
proc weakloop::hand::bias_current {fc a n celsius c} {
    set vt [thermal_voltage $celsius]
    return [expr {2.0 * acos(-1) * $fc * $n * $vt * $c / $a}]
}

# Side of one square cap_cmim unit, from the kit's area and edge terms
proc weakloop::hand::cap_side {farads units area edge} {
    set unit [expr {$farads / $units}]
    set side [expr {(-4.0 * $edge + sqrt(16.0 * $edge * $edge + 4.0 * $area * $unit)) / (2.0 * $area)}]
    return [expr {round($side * 100.0) / 100.0}]
}

proc weakloop::hand::load {path} {
    set hand [read_file $path]
    dict with hand {}

    dict set hand vt [thermal_voltage $temp]
    dict set hand ib [bias_current $fc $a $n $temp $c]
    dict set hand ia [expr {(1.0 + $a) * [dict get $hand ib]}]
    dict set hand loop_unit_w [expr {$loop_w / $loop_units}]
    set side [cap_side $c $cap_units $cmim_area $cmim_edge]
    dict set hand cap_side $side
    dict set hand cap_drawn [expr {$cap_units * ($cmim_area * $side * $side + 4.0 * $cmim_edge * $side)}]
    return $hand
}

# USE
# xschem attributes read ::wl(name) through tcleval, and the Magic generators read it directly.
proc weakloop::hand::publish {path} {
    foreach {name value} [load $path] {
        set ::wl($name) $value
    }
}

proc weakloop::hand::spice {path} {
    set hand [load $path]
    set names {ib ia iin vout a c cap_side cap_units loop_unit_w loop_l loop_units loop_fingers}
    set lines [list "* written by tcl/hand.tcl from $path"]
    foreach name $names {
        lappend lines ".param hand_$name=[format %.6g [dict get $hand $name]]"
    }
    foreach name $names {
        lappend lines ".csparam hand_$name=[format %.6g [dict get $hand $name]]"
    }
    return "[join $lines \n]\n"
}
