namespace eval weakloop::predict {
    variable columns {corner process temp_c vdd_v res cap fc_hz q gain_db supply_ua lpf1_f3db_hz}

    # Ib scales across the tuning span at which Q is also given, with their column names
    variable scales {q_x0_1 0.1 q_x3 3 q_x6 6 q_x12_2 12.2 q_x14_4 14.4}
}

# Q of the channel with every Ib and Q current at scale times the record's, from the section's loop
# nodes; the input biases and IDCs do not scale, as on the tuning span
proc weakloop::predict::q_at {record figures section scale} {
    set currents [dict create ib [expr {[dict get $record ib] * $scale}] iin [dict get $record iin_state]]
    foreach key {iin1 idc1 iin2 idc2} {
        dict set currents $key [dict get $record $key]
    }
    set phi [expr {[weakloop::model::node_weight $section $figures $currents] / [dict get $figures c]}]
    set sections {}
    foreach index {1 2} {
        set inverse [expr {[dict get $record iq$index] / [dict get $record ib] - 1.0 - $phi}]
        if {$inverse <= 0} {
            error "section $index has no damping left at $scale times Ib (loop phase $phi)"
        }
        lappend sections [expr {1.0 / $inverse}]
    }
    return $sections
}

# Figures of the channel at one corner from the record, that corner's characterisation, the
# section's and the drawn integrator's loop nodes and the sizing equations alone. The tree scales
# every current by Vt / R, so fc moves as 1 / (R n C); each section's 1/Q moves by the change in
# its loop phase.
proc weakloop::predict::corner {record figures reference nodes section} {
    variable scales
    set scale [weakloop::model::tree_scale $figures $reference]
    set ib [expr {[dict get $record ib] * $scale}]
    set c [expr {[dict get $figures c] + [dict get $record plate_f]}]
    set vt [dict get $figures vt]
    set fc [expr {$ib / (2.0 * acos(-1) * [weakloop::model::n_at $figures $ib] * $vt * $c)}]

    # The weights Ib / I do not move with the tree, so the record's currents serve at every corner.
    lassign [q_at $record $figures $section 1.0] q1 q2
    set q [weakloop::model::channel_q $q1 $q2]
    set gain [expr {20.0 * log10($q1 * [dict get $record ratio] * $q2)}]
    set supply [weakloop::model::supply $record $scale]

    # The first-order cell on its bench, with its bias currents fixed: each node's lag adds to
    # its time constant, so the -3 dB frequency falls by 1 + the sum of phi.
    set lpf1_ib [dict get $record ib]
    set lpf1_currents [dict create ib $lpf1_ib iin [dict get $record iin]]
    set lpf1_phi [expr {[weakloop::model::node_weight $nodes $figures $lpf1_currents] / [dict get $figures c]}]
    set lpf1 [expr {[dict get $record a] * $lpf1_ib / (2.0 * acos(-1) * [weakloop::model::n_at $figures $lpf1_ib] \
        * $vt * $c) / (1.0 + $lpf1_phi)}]
    set found [list $fc $q $gain [expr {$supply * 1e6}] $lpf1]
    foreach {column scale} $scales {
        lappend found [weakloop::model::channel_q {*}[q_at $record $figures $section $scale]]
    }
    return $found
}

proc weakloop::predict::predict {args} {
    variable columns
    variable scales
    lassign [weakloop::arguments predict [dict create -limits [weakloop::home signoff/channel.limits.toml] \
        -crossings [weakloop::home char/crossings.toml] -char [weakloop::home char] \
        -devices [weakloop::home char/devices.txt] -nodes [weakloop::home $weakloop::tables::nodes] \
        -section [weakloop::home $weakloop::tables::section] -out {}] $args] options paths
    if {[llength $paths] != 1} {
        weakloop::usage_error "predict: give exactly one sizing record"
    }
    set path [lindex $paths 0]
    dict with options {}
    set record [weakloop::record::load $path]
    set nodes [weakloop::tables::read_nodes ${-nodes}]
    set section [weakloop::tables::read_nodes ${-section}]
    set listed [weakloop::geometry::listed ${-devices}]
    set chosen [dict create]
    foreach key [dict keys $record geometry_*] {
        dict set chosen [string range $key 9 end] [dict get $record $key]
    }
    array unset weakloop::tables::tables

    lassign [weakloop::corners ${-limits} ${-crossings}] kit corners
    set reference [weakloop::tables::corner_figures ${-char} [lindex $corners 0] $listed $chosen]
    set rows {}
    foreach corner $corners {
        if {[catch {
            set figures [weakloop::tables::corner_figures ${-char} $corner $listed $chosen]
            corner $record $figures $reference $nodes $section
        } found]} {
            error "predict: at corner [dict get $corner name] ([weakloop::describe $corner]): $found"
        }
        lappend rows [concat [list [dict get $corner name] [dict get $corner process] [dict get $corner temp] \
            [dict get $corner vdd] [dict get $corner res] [dict get $corner cap]] $found]
    }

    set out ${-out}
    if {$out eq ""} {
        set out [file rootname $path].predict.tsv
    }
    weakloop::write_table $out "bin/weakloop predict [weakloop::shown $path]" [concat $columns [dict keys $scales]] $rows
    return $out
}
