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

# RECORD CHECKS
proc wl_quad::check_record {} {
    global wl
    if {$wl(loop_units) != 2} {
        error "wl_quad: the array holds two units per device, but loop_units is $wl(loop_units)"
    }
    if {$wl(loop_fingers) != 2} {
        error "wl_quad: each unit is drawn with two fingers, not $wl(loop_fingers)"
    }
}

# Gate contacts stay on both ends: with one row the kit draws its well ring inside the p+
# implant's 0.40 reach past the bare gate end, and pSD.i1 fails.
proc wl_quad::unit {} {
    global wl
    return [device sg13_hv_pmos [expr {double($wl(loop_unit_w)) / $wl(loop_fingers)}] \
        $wl(loop_l) $wl(loop_fingers) guard 1]
}

# UNIT PROBE
proc wl_quad::unit_shape {unit} {
    set contact [dict get $sg13g2::ruleset contact_size]
    set probe [probe sg13_hv_pmos $unit]
    lassign [dict get $probe well] - - well_x well_y
    lassign [dict get $probe ring] - - ring_x ring_y
    lassign [dict get $probe poly] - - - poly_top
    lassign [dict get $probe contacts] - strip_low - strip_high
    return [dict create well_x $well_x well_y $well_y ring_x $ring_x ring_y $ring_y \
        poly_top $poly_top strip_low $strip_low strip_high $strip_high \
        strips [dict get $probe strips] strip_half [dict get $probe strip_half] \
        strap [dict get $probe strap] \
        ring_mid_x [expr {$ring_x - $contact / 2.0}] ring_inner_x [expr {$ring_x - $contact}] \
        ring_inner_y [expr {$ring_y - $contact}] ring_mid_y [expr {$ring_y - $contact / 2.0}]]
}

# FLOORPLAN
# The pitch between the active rows is set by the tracks, which stay clear of every gate.
# Each site is a unit's row, column, centre, the side its strap faces the tracks from and
# its loop device, or none for a dummy.
proc wl_quad::floorplan {settings shape} {
    take $settings well_space guard_space halo track_pitch gate_clear tracks rows
    take $shape well_x well_y poly_top
    set guard_diff $weakloop::draw::ring_diff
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
    set x {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend x [on_grid [expr {$margin + $well_x + $column * $pitch_x}]]
    }
    set y [list [on_grid [expr {$margin + $well_y}]]]
    lappend y [on_grid [expr {[lindex $y 0] + $pitch_y}]]
    lappend y [on_grid [expr {[lindex $y 1] + $pitch_c}]]
    lappend y [on_grid [expr {[lindex $y 2] + $pitch_y}]]
    set sites {}
    for {set row 0} {$row < 4} {incr row} {
        set side [expr {$row < 2 ? 1 : -1}]
        for {set column 0} {$column < $columns} {incr column} {
            lappend sites [list $row $column [lindex $x $column] [lindex $y $row] $side \
                [lindex $rows $row [expr {$column - 1}]]]
        }
    }

    # TRACK PLAN
    set centre_y [expr {([lindex $y 1] + [lindex $y 2]) / 2.0}]
    set track [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict set track [lindex $tracks $k] \
            [on_grid [expr {$centre_y + (($count - 1) / 2.0 - $k) * $track_pitch}]]
    }
    set riser_x {}
    for {set gap 0} {$gap < $columns - 1} {incr gap} {
        lappend riser_x [on_grid [expr {([lindex $x $gap] + [lindex $x $gap+1]) / 2.0}]]
    }

    return [dict create columns $columns width $width height $height \
        pitch_x $pitch_x pitch_y $pitch_y pitch_c $pitch_c x $x y $y sites $sites \
        track $track riser_x $riser_x \
        active_low [expr {[lindex $y 1] - $well_y}] active_high [expr {[lindex $y 2] + $well_y}] \
        bar_y [expr {[lindex $y 3] + $well_y + $guard_space / 2.0}] \
        guard [list [expr {[lindex $x 0] - $well_x - $guard_mid}] \
            [expr {[lindex $y 0] - $well_y - $guard_mid}] \
            [expr {[lindex $x end] + $well_x + $guard_mid}] \
            [expr {[lindex $y end] + $well_y + $guard_mid}]]]
}

# Where an active unit's gate and drain stubs rise, and the tracks they join
proc wl_quad::stubs {settings site} {
    take $settings gate_reach drain_jog gate drain
    lassign $site - - cx - s device
    return [list [expr {$cx + $s * $gate_reach}] [dict get $gate $device] \
        [expr {$cx - $s * $drain_jog}] [dict get $drain $device]]
}

# PLACEMENT
proc wl_quad::place_units {unit plan} {
    foreach site [dict get $plan sites] {
        lassign $site - - cx cy
        place sg13_hv_pmos $unit $cx $cy
    }
    unstage
}

# WELLS
# The two units of a column share a source net and one well.
proc wl_quad::place_wells {shape plan} {
    take $shape well_x well_y
    take $plan x y
    foreach cx $x {
        rect nwell [expr {$cx - $well_x}] [expr {[lindex $y 1] + $well_y}] \
            [expr {$cx + $well_x}] [expr {[lindex $y 2] - $well_y}]
    }
}

# GUARD RING
proc wl_quad::place_guard_ring {plan} {
    guard_ring {*}[dict get $plan guard] hvpsd
}

# UNITS
# Every active unit has the same gate, drain and side stubs, and the dummies beside them
# the same side stubs; only the track or riser each is joined to differs. The routing procs
# give back their vias, which are drawn last.

# outer strips to the well ring
proc wl_quad::route_outer_strips {shape plan} {
    take $shape strip_low strip_high strips strip_half ring_inner_x
    foreach site [dict get $plan sites] {
        lassign $site - - cx cy s
        set low [expr {$cy + $s * $strip_low}]
        set high [expr {$cy + $s * $strip_high}]
        rect m1 [expr {$cx - $ring_inner_x}] $low [expr {$cx + [lindex $strips 0] - $strip_half}] $high
        rect m1 [expr {$cx + [lindex $strips end] + $strip_half}] $low [expr {$cx + $ring_inner_x}] $high
    }
}

# side stubs toward the risers either side
# A stub crosses the gap only to the riser that carries the unit's source; the other
# stops at the edge of its own well.
proc wl_quad::route_side_stubs {settings shape plan} {
    take $settings source risers
    take $shape well_x ring_mid_x
    take $plan sites riser_x columns
    set wire $weakloop::draw::wire
    set vias {}
    foreach site $sites {
        lassign $site row column cx cy - device
        if {$row != 1 && $row != 2} {
            continue
        }
        set net [expr {$device eq "" ? "" : [dict get $source $device]}]
        foreach gap [list [expr {$column - 1}] $column] direction {-1 1} {
            if {$gap < 0 || $gap >= $columns - 1} {
                continue
            }
            set end [lindex $riser_x $gap]
            if {[lindex $risers $gap 0] eq $net} {
                lappend vias $end $cy 1 2
            } else {
                set end [expr {$cx + $direction * ($well_x - $wire / 2.0)}]
            }
            horizontal m1 $cy [expr {$cx + $direction * $ring_mid_x}] $end
        }
    }
    return $vias
}

# DUMMIES
# drain and gate on the ring
proc wl_quad::tie_dummies {shape plan} {
    take $shape strips strip_half strap ring_inner_y
    set wire $weakloop::draw::wire
    foreach site [dict get $plan sites] {
        lassign $site - - cx cy s device
        if {$device ne ""} {
            continue
        }
        rect m1 [expr {$cx - $strip_half}] [expr {$cy - $ring_inner_y}] \
            [expr {$cx + $strip_half}] [expr {$cy + $ring_inner_y}]
        foreach j {0 1} {
            set gx [expr {$cx + ([lindex $strips $j] + [lindex $strips $j+1]) / 2.0}]
            rect m1 [expr {$gx - $wire / 2.0}] [expr {$cy + $s * $strap}] \
                [expr {$gx + $wire / 2.0}] [expr {$cy + $s * $ring_inner_y}]
        }
    }
}

# gate and drain stubs
proc wl_quad::route_loop_stubs {settings shape plan} {
    take $shape strap strip_high
    take $plan sites track
    set vias {}
    foreach site $sites {
        lassign $site - - cx cy s device
        if {$device eq ""} {
            continue
        }
        lassign [stubs $settings $site] gate_x gate_net drain_x drain_net
        set gate_y [expr {$cy + $s * $strap}]
        set gate_track [dict get $track $gate_net]
        lappend vias $gate_x $gate_y 1 2 $gate_x $gate_track 2 3
        vertical m2 $gate_x $gate_y $gate_track

        set end_y [expr {$cy + $s * ($strip_high - ($weakloop::draw::via_cut + 0.01) / 2.0)}]
        set drain_track [dict get $track $drain_net]
        lappend vias $cx $end_y 1 2 $drain_x $drain_track 2 3
        horizontal m2 $end_y $cx $drain_x
        vertical m2 $drain_x $end_y $drain_track
    }
    return $vias
}

# TRACKS
# Each track spans the risers and stubs that join it, and an exit track runs on to its edge.
proc wl_quad::route_tracks {settings plan} {
    take $settings tracks exits risers line_width
    take $plan track riser_x sites width
    set reach [dict create]
    foreach rx $riser_x riser $risers {
        set net [lindex $riser 0]
        if {[dict exists $track $net]} {
            dict lappend reach $net $rx
        }
    }
    foreach site $sites {
        if {[lindex $site 5] ne ""} {
            lassign [stubs $settings $site] gate_x gate_net drain_x drain_net
            dict lappend reach $gate_net $gate_x
            dict lappend reach $drain_net $drain_x
        }
    }
    foreach net $tracks {
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - $line_width / 2.0}]
        set x2 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + $line_width / 2.0}]
        if {[dict exists $exits $net]} {
            if {[dict get $exits $net] eq "west"} {
                set x1 0.0
            } else {
                set x2 $width
            }
        }
        set y [dict get $track $net]
        rect m3 $x1 [expr {$y - $line_width / 2.0}] $x2 [expr {$y + $line_width / 2.0}]
    }
}

# RISERS
proc wl_quad::route_risers {settings plan} {
    take $settings risers line_width
    take $plan riser_x track active_low active_high height
    set vias {}
    foreach rx $riser_x riser $risers {
        lassign $riser net edge
        set y1 [expr {$edge eq "top" ? $active_low : 0.0}]
        set y2 [expr {$edge eq "bottom" ? $active_high : $height}]
        rect m2 [expr {$rx - $line_width / 2.0}] $y1 [expr {$rx + $line_width / 2.0}] $y2
        if {[dict exists $track $net]} {
            lappend vias $rx [dict get $track $net] 2 3
        }
    }
    return $vias
}

# RISER BARS
proc wl_quad::route_riser_bars {settings plan} {
    take $settings risers
    take $plan riser_x bar_y
    set vias {}
    foreach net [lsort -unique [lmap riser $risers {lindex $riser 0}]] {
        set xs {}
        set edges {}
        foreach rx $riser_x riser $risers {
            lassign $riser name edge
            if {$name eq $net} {
                lappend xs $rx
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
    return $vias
}

# DUMMY RING
proc wl_quad::route_dummy_ring {shape plan} {
    take $shape ring_x ring_y
    take $plan x y
    set wire $weakloop::draw::wire
    set top_row [expr {[llength $y] - 1}]
    set last_column [expr {[llength $x] - 1}]
    foreach row [list 0 $top_row] {
        set cy [lindex $y $row]
        for {set column 0} {$column < $last_column} {incr column} {
            rect m1 [expr {[lindex $x $column] + $ring_x}] [expr {$cy - $wire / 2.0}] \
                [expr {[lindex $x $column+1] - $ring_x}] [expr {$cy + $wire / 2.0}]
        }
    }
    foreach column [list 0 $last_column] {
        set cx [lindex $x $column]
        for {set row 0} {$row < $top_row} {incr row} {
            rect m1 [expr {$cx - $wire / 2.0}] [expr {[lindex $y $row] + $ring_y}] \
                [expr {$cx + $wire / 2.0}] [expr {[lindex $y $row+1] - $ring_y}]
        }
    }
}

# SUPPLY TAPS
# vdd and vss leave the lower edge under columns 2 and 5, clear of the risers; a second vss
# tap beside fd leaves the upper edge over column 0.
proc wl_quad::route_supplies {shape plan} {
    take $shape ring_mid_y
    take $plan x y guard height
    set wire $weakloop::draw::wire
    lassign $guard - guard_y1 - guard_y2
    set vdd_x [lindex $x 2]
    set vdd_y [expr {[lindex $y 0] - $ring_mid_y}]
    rect m2 [expr {$vdd_x - $wire / 2.0}] 0 [expr {$vdd_x + $wire / 2.0}] $vdd_y
    set vss_x [lindex $x end]
    rect m2 [expr {$vss_x - $wire / 2.0}] 0 [expr {$vss_x + $wire / 2.0}] $guard_y1
    set tap_x [lindex $x 0]
    rect m2 [expr {$tap_x - $wire / 2.0}] $guard_y2 [expr {$tap_x + $wire / 2.0}] $height
    return [list $vdd_x $vdd_y 1 2 $vss_x $guard_y1 1 2 $tap_x $guard_y2 1 2]
}

# PORTS
# Label centres by net: the risers at the edges they reach, the exit tracks and the supply taps
proc wl_quad::port_places {settings plan} {
    take $settings risers exits line_width
    take $plan riser_x track width height x
    set wire $weakloop::draw::wire
    set ports [dict create]
    foreach rx $riser_x riser $risers {
        lassign $riser net edge
        if {$edge ne "bottom"} {
            dict lappend ports $net [list $rx [expr {$height - $line_width / 2.0}] m2 $line_width]
        }
        if {$edge ne "top"} {
            dict lappend ports $net [list $rx [expr {$line_width / 2.0}] m2 $line_width]
        }
    }
    foreach {net edge} $exits {
        set px [expr {$edge eq "west" ? $line_width / 2.0 : $width - $line_width / 2.0}]
        dict lappend ports $net [list $px [dict get $track $net] m3 $line_width]
    }
    dict lappend ports vdd [list [lindex $x 2] [expr {$wire / 2.0}] m2 $wire]
    dict lappend ports vss [list [lindex $x end] [expr {$wire / 2.0}] m2 $wire]
    dict lappend ports vss [list [lindex $x 0] [expr {$height - $wire / 2.0}] m2 $wire]
    return $ports
}

proc wl_quad::label_ports {ports} {
    set index 0
    foreach net {r iin z g3 fd iout vdd vss} {
        incr index
        foreach place [dict get $ports $net] {
            lassign $place px py layer size
            port_label $index $net $layer [expr {$px - $size / 2.0}] [expr {$py - $size / 2.0}] \
                [expr {$px + $size / 2.0}] [expr {$py + $size / 2.0}]
        }
    }
}

proc wl_quad::build {} {
    check_record
    set settings [settings_of wl_quad]
    set unit [unit]
    set shape [unit_shape $unit]
    set plan [floorplan $settings $shape]

    # PLACEMENT
    place_units $unit $plan
    place_wells $shape $plan
    place_guard_ring $plan

    # ROUTING
    route_outer_strips $shape $plan
    set vias [route_side_stubs $settings $shape $plan]
    tie_dummies $shape $plan
    lappend vias {*}[route_loop_stubs $settings $shape $plan]
    route_tracks $settings $plan
    lappend vias {*}[route_risers $settings $plan]
    lappend vias {*}[route_riser_bars $settings $plan]
    route_dummy_ring $shape $plan
    lappend vias {*}[route_supplies $shape $plan]
    foreach {vx vy from to} $vias {
        via_ladder $vx $vy $from $to
    }
    label_ports [port_places $settings $plan]

    take $plan width height pitch_x pitch_y pitch_c
    fixed_bbox $width $height
    puts "wl_quad: [format %.2f $width] x [format %.2f $height] um,\
        pitch $pitch_x x $pitch_y um, $pitch_c um across the tracks"
}

weakloop::draw::generate wl_quad wl_quad::build
