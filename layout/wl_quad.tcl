lappend auto_path [file normalize tcl]
package require weakloop

namespace eval wl_quad {
    namespace import ::weakloop::draw::*

    # LAYOUT RULES
    variable well_space   1.8    ;# NW.b1, wells on different nets
    variable guard_space  1.0    ;# n-well to p+ guard ring (NW.f1 is 0.62)
    variable halo         0.30   ;# covers the ThickGateOx grown around the guard ring
    variable track_pitch  1.00   ;# metal3 tracks between the two active rows
    variable gate_clear   0.20   ;# poly end to the nearest track edge
    variable gate_reach   1.80   ;# gate stub from the unit centre, over the outer half of a finger
    variable drain_jog    0.60   ;# drain stub beside the middle strip
    variable line_width   0.20   ;# risers and tracks at the metal2 and metal3 minimum

    # LOOP
    # Rows 1 and 2 of columns 1 to 4 hold the loop, half-turn symmetric about the array
    # centre; the rest of the 6 x 4 array is dummies on vdd.
    variable rows {{} {d c b a} {a b c d} {}}
    variable source {a r b z c z d r}
    variable gate {a iin b iin c g3 d g3}
    variable drain {a iin b fd c g3 d iout}

    # One metal2 riser in every column gap gives each unit a riser on both sides. Each spans
    # the active rows and runs on to the edge it names; risers of one net join on a metal3 bar
    # above the upper dummy row.
    variable risers {{fd top} {r both} {z both} {r top} {g3 bottom}}

    # Metal3 tracks from the upper row down; iin leaves at the west edge, iout at the east.
    variable tracks {iin iout fd g3}
    variable exits {iin west iout east}
}

# Gate contacts stay on both ends: with one row the kit draws its well ring inside the p+
# implant's 0.40 reach past the bare gate end, and pSD.i1 fails.
proc wl_quad::unit {} {
    global wl
    set finger_w [expr {double($wl(loop_unit_w)) / $wl(loop_fingers)}]
    return [dict merge [sg13g2::sg13_hv_pmos_defaults] [dict create \
        w $finger_w l $wl(loop_l) nf $wl(loop_fingers) m 1 \
        guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
}

proc wl_quad::build {} {
    global wl
    namespace upvar [namespace current] well_space well_space guard_space guard_space halo halo \
        track_pitch track_pitch gate_clear gate_clear gate_reach gate_reach drain_jog drain_jog \
        line_width line_width rows rows \
        source source gate gate drain drain risers risers tracks tracks exits exits
    set wire $weakloop::draw::wire
    set guard_diff $weakloop::draw::ring_diff

    # RECORD CHECKS
    if {$wl(loop_units) != 2} {
        error "wl_quad: the array holds two units per device, but loop_units is $wl(loop_units)"
    }
    if {$wl(loop_fingers) != 2} {
        error "wl_quad: each unit is drawn with two fingers, not $wl(loop_fingers)"
    }

    # UNIT PROBE
    set contact [dict get $sg13g2::ruleset contact_size]
    set unit [unit]
    set probe [probe sg13_hv_pmos $unit]
    lassign [dict get $probe well] - - well_x well_y
    lassign [dict get $probe ring] - - ring_x ring_y
    lassign [dict get $probe poly] - - - poly_top
    lassign [dict get $probe contacts] - strip_low - strip_high
    set strips [dict get $probe strips]
    set strip_half [dict get $probe strip_half]
    set strap [dict get $probe strap]
    set ring_mid_x [expr {$ring_x - $contact / 2.0}]
    set ring_inner_x [expr {$ring_x - $contact}]
    set ring_inner_y [expr {$ring_y - $contact}]
    set ring_mid_y [expr {$ring_y - $contact / 2.0}]

    # PLACEMENT
    # The pitch between the active rows is set by the tracks, which stay clear of every gate.
    set count [llength $tracks]
    set track_reach [expr {($count - 1) / 2.0 * $track_pitch + $weakloop::draw::pad_length / 2.0}]
    set pitch_x [expr {ceil((2.0 * $well_x + $well_space) * 100.0 - 1e-6) / 100.0}]
    set pitch_y [expr {ceil((2.0 * $well_y + $well_space) * 100.0 - 1e-6) / 100.0}]
    set pitch_c [expr {ceil(2.0 * ($poly_top + $gate_clear + $track_reach) * 100.0 - 1e-6) / 100.0}]
    set guard_mid [expr {$guard_space + $guard_diff / 2.0}]
    set margin [expr {$halo + $guard_diff + $guard_space}]
    set columns 6
    set width [expr {2.0 * $margin + 2.0 * $well_x + ($columns - 1) * $pitch_x}]
    set height [expr {2.0 * $margin + 2.0 * $well_y + 2.0 * $pitch_y + $pitch_c}]
    for {set column 0} {$column < $columns} {incr column} {
        set x($column) [on_grid [expr {$margin + $well_x + $column * $pitch_x}]]
    }
    set y(0) [on_grid [expr {$margin + $well_y}]]
    set y(1) [on_grid [expr {$y(0) + $pitch_y}]]
    set y(2) [on_grid [expr {$y(1) + $pitch_c}]]
    set y(3) [on_grid [expr {$y(2) + $pitch_y}]]
    set centre_y [expr {($y(1) + $y(2)) / 2.0}]
    for {set row 0} {$row < 4} {incr row} {
        set side($row) [expr {$row < 2 ? 1 : -1}]   ;# which strap faces the tracks
        for {set column 0} {$column < $columns} {incr column} {
            place sg13_hv_pmos $unit $x($column) $y($row)
        }
    }
    unstage

    # WELLS
    # The two units of a column share a source net and one well.
    for {set column 0} {$column < $columns} {incr column} {
        rect nwell [expr {$x($column) - $well_x}] [expr {$y(1) + $well_y}] \
            [expr {$x($column) + $well_x}] [expr {$y(2) - $well_y}]
    }

    # TRACK PLAN
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $tracks $k]
        set track($net) [on_grid [expr {$centre_y + (($count - 1) / 2.0 - $k) * $track_pitch}]]
        set reach($net) {}
    }
    for {set gap 0} {$gap < $columns - 1} {incr gap} {
        set riser_x($gap) [on_grid [expr {($x($gap) + $x([expr {$gap + 1}])) / 2.0}]]
        lassign [lindex $risers $gap] net -
        if {[info exists track($net)]} {
            lappend reach($net) $riser_x($gap)
        }
    }

    # UNITS
    # Every active unit has the same gate, drain and side stubs, and the dummies beside them
    # the same side stubs; only the track or riser each is joined to differs.
    set vias {}
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cx $x($column)
            set cy $y($row)
            set s $side($row)
            set low [expr {$cy + $s * $strip_low}]
            set high [expr {$cy + $s * $strip_high}]

            # outer strips to the well ring
            rect m1 [expr {$cx - $ring_inner_x}] $low [expr {$cx + [lindex $strips 0] - $strip_half}] $high
            rect m1 [expr {$cx + [lindex $strips end] + $strip_half}] $low [expr {$cx + $ring_inner_x}] $high

            # side stubs toward the risers either side
            # A stub crosses the gap only to the riser that carries the unit's source; the other
            # stops at the edge of its own well.
            set device [lindex $rows $row [expr {$column - 1}]]
            if {$row == 1 || $row == 2} {
                set net [expr {$device eq "" ? "" : [dict get $source $device]}]
                foreach gap [list [expr {$column - 1}] $column] direction {-1 1} {
                    if {$gap < 0 || $gap >= $columns - 1} {
                        continue
                    }
                    set end $riser_x($gap)
                    if {[lindex $risers $gap 0] eq $net} {
                        lappend vias $end $cy 1 2
                    } else {
                        set end [expr {$cx + $direction * ($well_x - $wire / 2.0)}]
                    }
                    horizontal m1 $cy [expr {$cx + $direction * $ring_mid_x}] $end
                }
            }

            if {$device eq ""} {
                # dummy, drain and gate on the ring
                rect m1 [expr {$cx - $strip_half}] [expr {$cy - $ring_inner_y}] \
                    [expr {$cx + $strip_half}] [expr {$cy + $ring_inner_y}]
                foreach j {0 1} {
                    set gx [expr {$cx + ([lindex $strips $j] + [lindex $strips $j+1]) / 2.0}]
                    rect m1 [expr {$gx - $wire / 2.0}] [expr {$cy + $s * $strap}] \
                        [expr {$gx + $wire / 2.0}] [expr {$cy + $s * $ring_inner_y}]
                }
                continue
            }

            # gate and drain stubs
            set gate_x [expr {$cx + $s * $gate_reach}]
            set gate_y [expr {$cy + $s * $strap}]
            set net [dict get $gate $device]
            lappend vias $gate_x $gate_y 1 2 $gate_x $track($net) 2 3
            vertical m2 $gate_x $gate_y $track($net)
            lappend reach($net) $gate_x

            set end_y [expr {$cy + $s * ($strip_high - ($weakloop::draw::via_cut + 0.01) / 2.0)}]
            set drain_x [expr {$cx - $s * $drain_jog}]
            set net [dict get $drain $device]
            lappend vias $cx $end_y 1 2 $drain_x $track($net) 2 3
            horizontal m2 $end_y $cx $drain_x
            vertical m2 $drain_x $end_y $track($net)
            lappend reach($net) $drain_x
        }
    }

    # TRACKS
    foreach net $tracks {
        set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - $line_width / 2.0}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + $line_width / 2.0}]
        if {[dict exists $exits $net]} {
            if {[dict get $exits $net] eq "west"} {
                set x1 0.0
            } else {
                set x2 $width
            }
        }
        rect m3 $x1 [expr {$track($net) - $line_width / 2.0}] $x2 [expr {$track($net) + $line_width / 2.0}]
    }

    # RISERS
    set active_low [expr {$y(1) - $well_y}]
    set active_high [expr {$y(2) + $well_y}]
    set ports {}
    for {set gap 0} {$gap < $columns - 1} {incr gap} {
        lassign [lindex $risers $gap] net edge
        set rx $riser_x($gap)
        set y1 [expr {$edge eq "top" ? $active_low : 0.0}]
        set y2 [expr {$edge eq "bottom" ? $active_high : $height}]
        rect m2 [expr {$rx - $line_width / 2.0}] $y1 [expr {$rx + $line_width / 2.0}] $y2
        if {[info exists track($net)]} {
            lappend vias $rx $track($net) 2 3
        }
        if {$edge ne "bottom"} {
            dict lappend ports $net [list $rx [expr {$height - $line_width / 2.0}] m2 $line_width]
        }
        if {$edge ne "top"} {
            dict lappend ports $net [list $rx [expr {$line_width / 2.0}] m2 $line_width]
        }
    }
    foreach {net edge} $exits {
        set px [expr {$edge eq "west" ? $line_width / 2.0 : $width - $line_width / 2.0}]
        dict lappend ports $net [list $px $track($net) m3 $line_width]
    }

    # RISER BARS
    set bar_y [expr {$y(3) + $well_y + $guard_space / 2.0}]
    foreach net [lsort -unique [lmap riser $risers {lindex $riser 0}]] {
        set xs {}
        set edges {}
        for {set gap 0} {$gap < $columns - 1} {incr gap} {
            lassign [lindex $risers $gap] name edge
            if {$name eq $net} {
                lappend xs $riser_x($gap)
                lappend edges $edge
            }
        }
        if {[llength $xs] > 1} {
            if {"bottom" in $edges} {
                error "wl_quad: every riser of $net must reach the upper edge to meet the bar"
            }
            horizontal m3 $bar_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            foreach rx $xs {
                lappend vias $rx $bar_y 2 3
            }
        }
    }

    # DUMMY RING
    set top_row 3
    set last_column [expr {$columns - 1}]
    foreach row [list 0 $top_row] {
        for {set column 0} {$column < $last_column} {incr column} {
            rect m1 [expr {$x($column) + $ring_x}] [expr {$y($row) - $wire / 2.0}] \
                [expr {$x([expr {$column + 1}]) - $ring_x}] [expr {$y($row) + $wire / 2.0}]
        }
    }
    foreach column [list 0 $last_column] {
        for {set row 0} {$row < $top_row} {incr row} {
            rect m1 [expr {$x($column) - $wire / 2.0}] [expr {$y($row) + $ring_y}] \
                [expr {$x($column) + $wire / 2.0}] [expr {$y([expr {$row + 1}]) - $ring_y}]
        }
    }

    # GUARD RING
    set guard_x1 [expr {$x(0) - $well_x - $guard_mid}]
    set guard_y1 [expr {$y(0) - $well_y - $guard_mid}]
    set guard_x2 [expr {$x($last_column) + $well_x + $guard_mid}]
    set guard_y2 [expr {$y($top_row) + $well_y + $guard_mid}]
    guard_ring $guard_x1 $guard_y1 $guard_x2 $guard_y2 hvpsd

    # SUPPLY TAPS
    # vdd and vss leave the lower edge under columns 2 and 5, clear of the risers.
    set vdd_x $x(2)
    set vdd_y [expr {$y(0) - $ring_mid_y}]
    lappend vias $vdd_x $vdd_y 1 2
    rect m2 [expr {$vdd_x - $wire / 2.0}] 0 [expr {$vdd_x + $wire / 2.0}] $vdd_y
    dict lappend ports vdd [list $vdd_x [expr {$wire / 2.0}] m2 $wire]

    set vss_x $x($last_column)
    lappend vias $vss_x $guard_y1 1 2
    rect m2 [expr {$vss_x - $wire / 2.0}] 0 [expr {$vss_x + $wire / 2.0}] $guard_y1
    dict lappend ports vss [list $vss_x [expr {$wire / 2.0}] m2 $wire]

    # second vss tap, beside fd
    lappend vias $x(0) $guard_y2 1 2
    rect m2 [expr {$x(0) - $wire / 2.0}] $guard_y2 [expr {$x(0) + $wire / 2.0}] $height
    dict lappend ports vss [list $x(0) [expr {$height - $wire / 2.0}] m2 $wire]

    # VIAS
    foreach {vx vy from to} $vias {
        via_ladder $vx $vy $from $to
    }

    # PORTS
    set index 0
    foreach net {r iin z g3 fd iout vdd vss} {
        incr index
        foreach place [dict get $ports $net] {
            lassign $place px py layer size
            port_label $index $net $layer [expr {$px - $size / 2.0}] [expr {$py - $size / 2.0}] \
                [expr {$px + $size / 2.0}] [expr {$py + $size / 2.0}]
        }
    }

    fixed_bbox $width $height
    puts "wl_quad: [format %.2f $width] x [format %.2f $height] um,\
        pitch $pitch_x x $pitch_y um, $pitch_c um across the tracks"
}

weakloop::draw::generate wl_quad wl_quad::build
