lappend auto_path [file normalize tcl]
package require weakloop

namespace eval wl_quad {
    namespace import ::weakloop::draw::*

    # LAYOUT RULES
    variable well_space   1.8    ;# NW.b1, wells on different nets
    variable guard_space  1.0    ;# n-well to p+ guard ring (NW.f1 is 0.62)
    variable halo         0.30   ;# covers the ThickGateOx grown around the guard ring
    variable track_pitch  0.65
    variable riser_pitch  0.90

    variable devices {a b c d}
    variable rows {{a b c d} {d c b a}}
    variable columns 6
    variable array_rows 4
}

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
        track_pitch track_pitch riser_pitch riser_pitch devices devices rows rows \
        columns columns array_rows array_rows
    set wire $weakloop::draw::wire
    set via_cut $weakloop::draw::via_cut
    set pad_length $weakloop::draw::pad_length
    set guard_diff $weakloop::draw::ring_diff

    # RECORD CHECKS
    # The array is a two-row common centroid, and the outer diffusion strips must both be sources.
    if {$wl(loop_units) != 2} {
        error "wl_quad: the array holds two units per device, but loop_units is $wl(loop_units)"
    }
    if {$wl(loop_fingers) % 2 != 0} {
        error "wl_quad: loop_fingers must be even so that both outer strips are sources, not $wl(loop_fingers)"
    }

    set contact [dict get $sg13g2::ruleset contact_size]
    set fingers [expr {int($wl(loop_fingers))}]

    # UNIT PROBE
    set unit [unit]
    set probe [probe sg13_hv_pmos $unit]
    lassign [dict get $probe well] - - well_x well_y
    lassign [dict get $probe ring] - - ring_x ring_y
    set strips [dict get $probe strips]
    set strip_top [dict get $probe strip_top]
    set strip_half [dict get $probe strip_half]
    set strap_y [dict get $probe strap]
    set ring_inner_x [expr {$ring_x - $contact}]
    set ring_inner_y [expr {$ring_y - $contact}]
    set ring_mid_y [expr {$ring_y - $contact / 2.0}]
    set strip_step [dict get $probe step]

    # PLACEMENT
    set pitch_x [expr {ceil((2.0 * $well_x + $well_space) * 100.0 - 1e-6) / 100.0}]
    set pitch_y [expr {ceil((2.0 * $well_y + $well_space) * 100.0 - 1e-6) / 100.0}]
    set metal_space [dict get $sg13g2::ruleset mmetal_spacing]
    if {$strip_step / 2.0 - $wire < $metal_space} {
        error "wl_quad: a gate stub does not fit between two strips [format %.2f $strip_step] um apart"
    }
    set riser_room [expr {$pitch_x / 2.0 - [lindex $strips end] - $wire / 2.0 - $metal_space}]
    if {1.5 * $riser_pitch + $wire / 2.0 > $riser_room} {
        error "wl_quad: four risers do not fit in a [format %.2f $pitch_x] um column pitch"
    }
    set guard_mid [expr {$guard_space + $guard_diff / 2.0}]
    set margin [expr {$halo + $guard_diff + $guard_space}]
    set origin_x [expr {$margin + $well_x}]
    set origin_y [expr {$margin + $well_y}]
    set width [expr {2.0 * $margin + 2.0 * $well_x + ($columns - 1) * $pitch_x}]
    set height [expr {2.0 * $margin + 2.0 * $well_y + ($array_rows - 1) * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x($column) [on_grid [expr {$origin_x + $column * $pitch_x}]]
    }
    for {set row 0} {$row < $array_rows} {incr row} {
        set y($row) [on_grid [expr {$origin_y + $row * $pitch_y}]]
    }
    for {set row 0} {$row < $array_rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place sg13_hv_pmos $unit $x($column) $y($row)
        }
    }
    unstage

    # TRACK PLAN
    # Each active row carries all twelve nets on metal3. The lower row takes them in
    # reverse order, so the array is symmetric under a half turn about its centre.
    set nets {}
    foreach device $devices {
        lappend nets s$device g$device d$device
    }
    set count [llength $nets]
    set reach [expr {$strip_top - $via_cut / 2.0 - 0.05}]
    set pitch [expr {min($track_pitch, 2.0 * $reach / ($count - 1))}]
    if {$pitch < $wire + 0.25} {
        error "wl_quad: $count tracks do not fit over a [format %.2f [expr {2.0 * $strip_top}]] um strip"
    }
    set upper_row 2
    set lower_row 1
    for {set k 0} {$k < $count} {incr k} {
        set offset [on_grid [expr {($k - ($count - 1) / 2.0) * $pitch}]]
        set net [lindex $nets $k]
        set track($upper_row,$net) [expr {$y($upper_row) + $offset}]
        set track($lower_row,[lindex $nets end-$k]) [expr {$y($lower_row) + $offset}]
    }
    set track_x1 [expr {$x(1) - $ring_x}]
    set track_x2 [expr {$x([llength $devices]) + $ring_x}]
    foreach row [list $upper_row $lower_row] {
        foreach net $nets {
            centred m3 [expr {($track_x1 + $track_x2) / 2.0}] $track($row,$net) \
                [expr {$track_x2 - $track_x1}] $wire
        }
    }

    # UNITS
    set vias {}
    for {set row 0} {$row < $array_rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cx $x($column)
            set cy $y($row)

            # outer strips and well ring make the source
            rect m1 [expr {$cx - $ring_inner_x}] [expr {$cy - $strip_top}] \
                [expr {$cx + [lindex $strips 0] - $strip_half}] [expr {$cy + $strip_top}]
            rect m1 [expr {$cx + [lindex $strips end] + $strip_half}] [expr {$cy - $strip_top}] \
                [expr {$cx + $ring_inner_x}] [expr {$cy + $strip_top}]

            set active [expr {$row == $upper_row || $row == $lower_row}]
            if {$active && $column >= 1 && $column <= [llength $devices]} {
                set device [lindex $rows [expr {$row == $upper_row ? 0 : 1}] [expr {$column - 1}]]
                for {set j 0} {$j <= $fingers} {incr j} {
                    set net [expr {$j % 2 == 0 ? "s$device" : "d$device"}]
                    set sx [expr {$cx + [lindex $strips $j]}]
                    centred m2 $sx $track($row,$net) $wire $pad_length
                    lappend vias $sx $track($row,$net) 3
                }

                # gate stubs, top strap on the first finger and bottom strap on the last
                set gate_y $track($row,g$device)
                foreach j [list 0 [expr {$fingers - 1}]] side {1 -1} {
                    set gx [expr {$cx + ([lindex $strips $j] + [lindex $strips $j+1]) / 2.0}]
                    set sy [expr {$cy + $side * $strap_y}]
                    centred m1 $gx $sy $wire [expr {$via_cut + 0.01}]
                    rect m2 [expr {$gx - $wire / 2.0}] [expr {min($sy, $gate_y) - 0.15}] \
                        [expr {$gx + $wire / 2.0}] [expr {max($sy, $gate_y) + 0.15}]
                    lappend vias $gx $sy 1 $gx $gate_y 2
                }
            } else {
                # dummy, every terminal on the well ring
                for {set j 1} {$j <= $fingers} {incr j 2} {
                    set sx [expr {$cx + [lindex $strips $j]}]
                    foreach side {1 -1} {
                        rect m1 [expr {$sx - $strip_half}] [expr {$cy + $side * $strip_top}] \
                            [expr {$sx + $strip_half}] [expr {$cy + $side * $strap_y}]
                    }
                }
                for {set j 0} {$j < $fingers} {incr j} {
                    set gx [expr {$cx + ([lindex $strips $j] + [lindex $strips $j+1]) / 2.0}]
                    foreach side {1 -1} {
                        rect m1 [expr {$gx - $wire / 2.0}] [expr {$cy + $side * $strap_y}] \
                            [expr {$gx + $wire / 2.0}] [expr {$cy + $side * $ring_inner_y}]
                    }
                }
            }
        }
    }

    # DUMMY RING
    set top_row [expr {$array_rows - 1}]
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

    # RISERS
    # Sources, gates and drains climb in the three inner gaps, and run the full height.
    set ports {}
    foreach gap {1 2 3} kind {s g d} {
        set centre [expr {($x($gap) + $x([expr {$gap + 1}])) / 2.0}]
        foreach device $devices index {0 1 2 3} {
            set net $kind$device
            set rx [on_grid [expr {$centre + ($index - 1.5) * $riser_pitch}]]
            rect m2 [expr {$rx - $wire / 2.0}] 0 [expr {$rx + $wire / 2.0}] $height
            foreach row [list $upper_row $lower_row] {
                lappend vias $rx $track($row,$net) 2
            }
            dict set ports $net $rx
        }
    }

    # SUPPLY TAPS
    set vdd_x $x(0)
    set vdd_y [expr {$y($top_row) + $ring_mid_y}]
    centred m1 $vdd_x $vdd_y $wire [expr {$via_cut + 0.01}]
    rect m2 [expr {$vdd_x - $wire / 2.0}] [expr {$vdd_y - 0.15}] [expr {$vdd_x + $wire / 2.0}] $height
    lappend vias $vdd_x $vdd_y 1
    dict set ports vdd $vdd_x

    set vss_x $x($last_column)
    centred m1 $vss_x $guard_y2 $wire [expr {$via_cut + 0.01}]
    rect m2 [expr {$vss_x - $wire / 2.0}] [expr {$guard_y2 - 0.15}] [expr {$vss_x + $wire / 2.0}] $height
    lappend vias $vss_x $guard_y2 1
    dict set ports vss $vss_x

    # VIAS
    foreach {vx vy levels} $vias {
        if {$levels & 1} {centred via1 $vx $vy $via_cut $via_cut}
        if {$levels & 2} {centred via2 $vx $vy $via_cut $via_cut}
    }

    # PORTS
    set index 0
    foreach net {sa ga da sb gb db sc gc dc sd gd dd vdd vss} {
        set px [dict get $ports $net]
        port_label [incr index] $net m2 [expr {$px - $wire / 2.0}] [expr {$height - $wire}] \
            [expr {$px + $wire / 2.0}] $height
    }

    fixed_bbox $width $height
    puts "wl_quad: [format %.2f $width] x [format %.2f $height] um, pitch $pitch_x x $pitch_y um"
}

weakloop::draw::generate wl_quad wl_quad::build
