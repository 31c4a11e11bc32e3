namespace eval weakloop::predict {
    variable columns {corner process temp_c vdd_v res cap fc_hz q gain_db supply_ua}
}

# Figures of the channel at one corner from the record, that corner's characterisation and the
# sizing equations alone. The tree scales every current by Vt / R, so fc moves as
# 1 / (R n C); each section's 1/Q moves by the change in its loop phase.
proc weakloop::predict::corner {record figures reference} {
    set scale [weakloop::size::tree_scale $figures $reference]
    set ib [expr {[dict get $record ib] * $scale}]
    set fc [expr {$ib / (2.0 * acos(-1) * [dict get $figures n] * [dict get $figures vt] * [dict get $figures c])}]
    set phi [weakloop::size::loop_phase [dict get $figures cgg] [dict get $figures well_c_area] \
        [dict get $figures well_c_edge] [dict get $figures c] [dict get $record routing_estimate] \
        [dict get $record well_area] [dict get $record well_edge]]
    set sections {}
    foreach index {1 2} {
        set inverse [expr {[dict get $record iq$index] / [dict get $record ib] - 1.0 - $phi}]
        if {$inverse <= 0} {
            error "section $index has no damping left at this corner (loop phase $phi)"
        }
        lappend sections [expr {1.0 / $inverse}]
    }
    lassign $sections q1 q2
    set q [weakloop::size::channel_q $q1 $q2]
    set gain [expr {20.0 * log10($q1 * [dict get $record ratio] * $q2)}]
    set supply [weakloop::size::supply $record $scale]
    return [list $fc $q $gain [expr {$supply * 1e6}]]
}

proc weakloop::predict::predict {args} {
    variable columns
    lassign [weakloop::arguments predict [dict create -limits signoff/channel.limits.toml \
        -crossings char/crossings.toml -char char -out {}] $args] options paths
    if {[llength $paths] != 1} {
        weakloop::usage_error "predict: give exactly one sizing record"
    }
    set path [lindex $paths 0]
    dict with options {}
    set record [weakloop::record::load $path]

    lassign [weakloop::corners ${-limits} ${-crossings}] kit corners
    set reference [weakloop::size::corner_figures ${-char} [lindex $corners 0]]
    set rows {}
    foreach corner $corners {
        set figures [weakloop::size::corner_figures ${-char} $corner]
        if {[catch {corner $record $figures $reference} found]} {
            error "predict: at corner [dict get $corner name] ([weakloop::describe $corner]): $found"
        }
        lappend rows [concat [list [dict get $corner name] [dict get $corner process] [dict get $corner temp] \
            [dict get $corner vdd] [dict get $corner res] [dict get $corner cap]] $found]
    }

    set out ${-out}
    if {$out eq ""} {
        set out [file rootname $path].predict.tsv
    }
    weakloop::write_table $out "bin/weakloop predict [weakloop::shown $path]" $columns $rows
    return $out
}
