namespace eval weakloop::tables {
    # The drawn integrator's loop nodes, written by the loop-phase check from the extracted wl_lpf1,
    # the section's from its schematic, and the drawn cells' areas
    variable nodes layout/wl_lpf1.nodes.tsv
    variable section layout/wl_section.nodes.tsv
    variable areas layout/areas.tsv
}

# AREAS
# The drawn cells' areas from the table that rules/areas.py writes
proc weakloop::tables::drawn_areas {path} {
    set found [dict create]
    foreach row [weakloop::read_table $path] {
        dict set found [dict get $row cell] [weakloop::figure [dict merge $row [list corner [dict get $row cell]]] area_um2 $path]
    }
    foreach {key cell} {lpf1_area wl_lpf1 quad_area wl_quad} {
        if {![dict exists $found $cell]} {
            error "size: $path gives no area for $cell"
        }
        dict set areas $key [dict get $found $cell]
    }
    return $areas
}

# MISMATCH
# The kit's threshold and current-factor mismatch per square root of gate area, read from its
# mismatch library
proc weakloop::tables::kit_mismatch {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "size: PDK_ROOT is not set, so the kit's mismatch library cannot be read"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    set text [weakloop::read_text $path]
    set found [dict create]
    foreach {type name} {n nmos p pmos} {
        foreach {key parameter} {avt delvto abeta factuo} {
            if {![regexp -line "^\\.param\\s+sg13g2_hv_${name}_${parameter}_mm\\s*=\\s*(\\S+)" $text - value]
                || ![string is double -strict $value]} {
                error "size: $path gives no sg13g2_hv_${name}_${parameter}_mm"
            }
            dict set found ${key}_$type $value
        }
    }
    return $found
}

# CHARACTERISATION
# Tables are read once a sizing
proc weakloop::tables::table_row {char name corner} {
    variable tables
    set path [file join $char $name.tsv]
    if {![info exists tables($path)]} {
        set tables($path) [weakloop::read_table $path]
    }
    return [list [weakloop::row_at $tables($path) $corner $path] $path]
}

proc weakloop::tables::char_figure {char name corner column} {
    lassign [table_row $char $name $corner] row path
    return [weakloop::figure $row $column $path]
}

# |Vgs| of a geometry at a current, interpolated in ln I between the tabled levels. A current
# outside them, or one that needs a level that the characteriser marked, is refused.
proc weakloop::tables::vgs_at {char name corner current} {
    if {![string is double -strict $current] || !($current > 0 && $current < Inf)} {
        error "size: |Vgs| of $name at corner [dict get $corner name] is asked at '$current' A, not a positive current"
    }
    set where "|Vgs| of $name at corner [dict get $corner name] at [format %.4g $current] A"
    set currents [dict keys $weakloop::char::vgs_levels]
    lassign [table_row $char $name $corner] row path

    # Below the lowest level the weak-inversion fit serves, down to where it departs from the sweep.
    if {$current < [lindex $currents 0]} {
        set floor [weakloop::figure $row i_low_a $path]
        if {$current < $floor} {
            error "size: $where is below both the tabled [format %g [lindex $currents 0]] A and the fit's lower end of [format %.3g $floor] A"
        }
        set vt [weakloop::thermal_voltage [dict get $corner temp]]
        return [expr {[weakloop::figure $row n $path] * $vt * log($current / [weakloop::figure $row i0_a $path])}]
    }
    if {$current > [lindex $currents end]} {
        error "size: $where is outside the tabled [format %g [lindex $currents 0]] to [format %g [lindex $currents end]] A"
    }

    set k 1
    while {$current > [lindex $currents $k]} {
        incr k
    }
    set low [lindex $currents [expr {$k - 1}]]
    set high [lindex $currents $k]
    set readings {}
    foreach level [list $low $high] {
        if {($level == $low && $current == $high) || ($level == $high && $current == $low)} {
            continue
        }
        set column [dict get $weakloop::char::vgs_levels $level]
        if {![dict exists $row $column]} {
            error "size: $where needs $column, which $path does not have"
        }
        set cell [dict get $row $column]
        if {![string is double -strict $cell] || [catch {expr {abs($cell) < Inf}} finite] || !$finite} {
            error "size: $where needs $column, which is '$cell' in $path"
        }
        dict set readings $level $cell
    }

    if {[dict size $readings] == 1} {
        return [lindex $readings 1]
    }
    set v1 [dict get $readings $low]
    set v2 [dict get $readings $high]
    return [expr {$v1 + log($current / $low) / log($high / $low) * ($v2 - $v1)}]
}

# Figures of one corner for the chosen geometries: n of the loop device at the Ib and IDC levels,
# gate capacitance per um2, n-well capacitance, the reference resistor, the integrating capacitor
# and n of the Ib sink
proc weakloop::tables::corner_figures {char corner listed chosen} {
    set figures [dict create vt [weakloop::thermal_voltage [dict get $corner temp]]]
    foreach {key role column} {
        n_ib loop n_ib  n_idc loop n_idc  i_wi loop i_wi_a  cgg loop cgg_ib_f
        well_c_area nwell c_area_f_um2  well_c_edge nwell c_edge_f_um  r ref r_ohm  c cap c_f
        cgg_n ncascode cgg_ib_f  n_n nmirror n_ib
    } {
        dict set figures $key [char_figure $char [dict get $chosen $role] $corner $column]
    }

    # Gate capacitance per um2 at the Ib level, from the loop device and the NMOS cascode
    dict set figures gate_p [expr {[dict get $figures cgg] / [weakloop::geometry::device_area [dict get $listed [dict get $chosen loop]]]}]
    dict set figures gate_n [expr {[dict get $figures cgg_n] / [weakloop::geometry::device_area [dict get $listed [dict get $chosen ncascode]]]}]
    return $figures
}

# NODE TABLE
proc weakloop::tables::read_nodes {path} {
    set rows [weakloop::read_table $path]
    if {[llength $rows] == 0} {
        error "size: $path lists no node"
    }
    foreach row $rows {
        foreach key {routing_f plate_f well_um2 well_um gate_p_um2 gate_n_um2 drain_p_um2} {
            weakloop::figure [dict merge $row {corner {}}] $key $path
        }
    }
    return $rows
}
