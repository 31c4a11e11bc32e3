lappend auto_path [file normalize tcl]
package require weakloop

namespace eval wl_lpf1 {
    namespace import ::weakloop::draw::*

    # LAYOUT RULES
    variable stub         0.50   ;# metal1 from the rail diode's upper source to the ring
    variable strap_width  0.16   ;# generator's gate strap
    variable ring_space   0.60   ;# device diffusion or poly to ring diffusion
    variable well_over    0.62   ;# n-well beyond the ntap ring
    variable column_space 1.50   ;# diffusion to diffusion in a matched pair
    variable row_space    0.50   ;# gate strap of the mirror row to the source bar above it
    variable bar_drop     0.40   ;# cascode diffusion to its source bar
    variable drain_drop   0.60   ;# drain via below the top of its strip
    variable rail_space   1.50   ;# cascode row to the rail diode
    variable quad_space   1.00   ;# n-well to the edge of the loop
    variable cap_space    2.00   ;# loop to capacitor, holds the port routes and the fd tie
    variable tie_rise     0.45   ;# fd to vss tie above the loop
}

# Where the labels of a port of a saved subcell meet one of its edges: x for bottom and top,
# y for west and east. Only labels within a wire of that edge count.
proc wl_lpf1::edge_pins {ports width height name edge} {
    set reach $weakloop::draw::wire
    set found {}
    foreach place [dict get $ports $name] {
        lassign $place x y
        switch $edge {
            bottom {if {$y <= $reach} {lappend found $x}}
            top {if {$y >= $height - $reach} {lappend found $x}}
            west {if {$x <= $reach} {lappend found $y}}
            east {if {$x >= $width - $reach} {lappend found $y}}
        }
    }
    if {$found eq ""} {
        error "wl_lpf1: the loop has no $name port on its $edge edge"
    }
    return $found
}

# DEVICES
proc wl_lpf1::device {kind w l fingers args} {
    return [dict merge [sg13g2::${kind}_defaults] [dict create \
        w $w l $l nf $fingers m 1 guard 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0] [dict create {*}$args]]
}

# MIRROR PAIR
# Two self-cascode mirrors side by side, cascodes above and every gate strapped on top.
# The diode column ties its cascode drain to the gates and takes the gate line down to the
# pin. The output column takes its cascode drain up on metal2 to out_top.
proc wl_lpf1::mirror_pair {upper lower diode output ya yb out_top pin_y ring_y} {
    variable strap_width
    variable bar_drop
    variable drain_drop
    set wire $weakloop::draw::wire
    set upper_strips [dict get $upper strips]
    set lower_strips [dict get $lower strips]
    set upper_reach [dict get $upper strip_top]
    set lower_reach [dict get $lower strip_top]
    set source_bar [expr {$ya + [lindex [dict get $upper diff] 1] - $bar_drop - $wire / 2.0}]
    set upper_strap [expr {$ya + [dict get $upper strap]}]
    set lower_strap [expr {$yb + [dict get $lower strap]}]
    set drain_via [expr {$ya + $upper_reach - $drain_drop}]
    set half [dict get $upper strip_half]
    set first [lindex $upper_strips 0]
    set middle [lindex $upper_strips 1]
    set last [lindex $upper_strips end]
    set gate_x [expr {($first + $middle) / 2.0}]

    foreach x [list $diode $output] {
        # cascode sources
        foreach s [list $first $last] {
            rect m1 [expr {$x + $s - $half}] [expr {$source_bar - $wire / 2.0}] \
                [expr {$x + $s + $half}] [expr {$ya - $upper_reach}]
        }
        rect m1 [expr {$x + $first - $half}] [expr {$source_bar - $wire / 2.0}] \
            [expr {$x + $last + $half}] [expr {$source_bar + $wire / 2.0}]

        # mirror source to the ring, mirror drain to the cascode source
        set s [expr {$x + [lindex $lower_strips 0]}]
        rect m1 [expr {$s - $half}] $ring_y [expr {$s + $half}] [expr {$yb - $lower_reach}]
        set d [expr {$x + [lindex $lower_strips end]}]
        via_ladder $d $yb 1 2
        via_ladder $d $source_bar 1 2
        vertical m2 $d $yb $source_bar

        # gate line
        via_ladder [expr {$x + $gate_x}] $upper_strap 1 2
        via_ladder [expr {$x + $gate_x}] $lower_strap 1 2
        vertical m2 [expr {$x + $gate_x}] $upper_strap $lower_strap
        via_ladder [expr {$x + $middle}] $drain_via 1 2
    }

    # gate straps across the pair
    set left [expr {min($diode, $output)}]
    set right [expr {max($diode, $output)}]
    foreach strap [list $upper_strap $lower_strap] strips [list $upper_strips $lower_strips] {
        rect m1 [expr {$left + [lindex $strips 0]}] [expr {$strap - $strap_width / 2.0}] \
            [expr {$right + [lindex $strips end]}] [expr {$strap + $strap_width / 2.0}]
    }

    # diode tie, output drain, pin line
    horizontal m2 $drain_via [expr {$diode + $middle}] [expr {$diode + $gate_x}]
    vertical m2 [expr {$output + $middle}] $drain_via $out_top
    vertical m2 [expr {$diode + $gate_x}] $lower_strap $pin_y
}

proc wl_lpf1::build {} {
    global wl
    namespace upvar [namespace current] stub stub ring_space ring_space well_over well_over \
        column_space column_space row_space row_space bar_drop bar_drop rail_space rail_space \
        quad_space quad_space cap_space cap_space tie_rise tie_rise
    set wire $weakloop::draw::wire
    set via_cut $weakloop::draw::via_cut
    set ring_diff $weakloop::draw::ring_diff

    # RECORD CHECKS
    # Each cascode and the rail diode must have exactly one drain strip, in the middle.
    foreach key {pcascode_fingers ncascode_fingers rail_fingers} {
        if {$wl($key) != 2} {
            error "wl_lpf1: the layout draws two fingers for $key, not $wl($key)"
        }
    }

    # DEVICE PROBES
    set pcascode [device sg13_hv_pmos [expr {double($wl(pcascode_w)) / $wl(pcascode_fingers)}] \
        $wl(pcascode_l) $wl(pcascode_fingers) botc 0]
    set pmirror [device sg13_hv_pmos $wl(pmirror_w) $wl(pmirror_l) 1 botc 0]
    set ncascode [device sg13_hv_nmos [expr {double($wl(ncascode_w)) / $wl(ncascode_fingers)}] \
        $wl(ncascode_l) $wl(ncascode_fingers) botc 0]
    set nmirror [device sg13_hv_nmos $wl(nmirror_w) $wl(nmirror_l) 1 botc 0]
    set rail [device sg13_hv_pmos [expr {double($wl(rail_w)) / $wl(rail_fingers)}] \
        $wl(rail_l) $wl(rail_fingers)]

    set upper_p [probe sg13_hv_pmos $pcascode]
    set lower_p [probe sg13_hv_pmos $pmirror]
    set upper_n [probe sg13_hv_nmos $ncascode]
    set lower_n [probe sg13_hv_nmos $nmirror]
    set rail_probe [probe sg13_hv_pmos $rail]

    # SUBCELL PORTS
    set quad [ports_of build/mag/wl_quad.mag]
    set cap [ports_of build/mag/wl_cap.mag]
    lassign [size_of build/mag/wl_quad.mag] quad_width quad_height
    foreach name {r z g3 vdd vss} {
        set below($name) [lindex [edge_pins $quad $quad_width $quad_height $name bottom] 0]
    }
    foreach name {z fd vss} {
        set above($name) [lindex [edge_pins $quad $quad_width $quad_height $name top] 0]
    }
    set r_tops [edge_pins $quad $quad_width $quad_height r top]
    set iin_y [lindex [edge_pins $quad $quad_width $quad_height iin west] 0]
    set iout_y [lindex [edge_pins $quad $quad_width $quad_height iout east] 0]

    # ROWS
    # The two types share the rows, each set by the larger of its two devices.
    set half_ring [expr {$ring_diff / 2.0}]
    set ring_bottom [expr {$well_over + $half_ring}]
    set lower_bottom [expr {min([lindex [dict get $lower_p poly] 1], [lindex [dict get $lower_n poly] 1])}]
    set lower_strap [expr {max([dict get $lower_p strap], [dict get $lower_n strap])}]
    set upper_bottom [expr {min([lindex [dict get $upper_p diff] 1], [lindex [dict get $upper_n diff] 1])}]
    set upper_poly [expr {max([lindex [dict get $upper_p poly] 3], [lindex [dict get $upper_n poly] 3])}]
    set yb [expr {$ring_bottom + $half_ring + $ring_space - $lower_bottom}]
    set lower_top [expr {$yb + $lower_strap + ($via_cut + 0.01) / 2.0}]
    set ya [expr {$lower_top + $row_space + $wire + $bar_drop - $upper_bottom}]
    set upper_top [expr {$ya + $upper_poly}]

    # The rail diode is turned a quarter turn and lies with its width along x.
    lassign [dict get $rail_probe diff] - - rail_half_width -
    lassign [dict get $rail_probe poly] - - - rail_half_length
    set ym [expr {$upper_top + $rail_space + $rail_half_width}]
    set p_ring_top [expr {$ym + $rail_half_width + $ring_space + $half_ring}]
    set n_ring_top [expr {$upper_top + $ring_space + $half_ring}]
    set well_top [expr {$p_ring_top + $half_ring + $well_over}]
    set loop_y [on_grid [expr {$well_top + $quad_space}]]

    # COLUMNS
    # Each output drain sits under the loop's riser for its net.
    set pitch 0.0
    foreach device [list $upper_p $lower_p $upper_n $lower_n] {
        lassign [dict get $device diff] x1 - x2 -
        set pitch [expr {max($pitch, $x2 - $x1 + $column_space)}]
    }
    foreach type {p n} {
        lassign [dict get [set upper_$type] diff] upper_left - upper_right -
        lassign [dict get [set lower_$type] diff] lower_left - lower_right -
        set ring_from($type) [expr {min($upper_left, $lower_left) - $ring_space - $half_ring}]
        set ring_to($type) [expr {max($upper_right, $lower_right) + $ring_space + $half_ring}]
    }
    set p_output $below(z)
    set p_diode [expr {$p_output - $pitch}]
    set n_output $below(g3)
    set n_diode [expr {$n_output + $pitch}]
    set p_ring_left [expr {$p_diode + $ring_from(p)}]
    set p_ring_right [expr {$p_output + $ring_to(p)}]
    set n_ring_left [expr {$n_output + $ring_from(n)}]
    set n_ring_right [expr {$n_diode + $ring_to(n)}]
    set well_left [expr {$p_ring_left - $half_ring - $well_over}]
    set well_right [expr {$p_ring_right + $half_ring + $well_over}]

    # The rail diode is centred over the cascode pair to give both cascodes the same
    # surroundings. r leaves its drain strip at the point nearest the loop's r riser.
    set xr [expr {($p_diode + $p_output) / 2.0}]
    set rail_reach [dict get $rail_probe strip_top]
    set strip_half [dict get $rail_probe strip_half]
    set rail_tap [expr {max($xr - $rail_reach + $wire, min($xr + $rail_reach - $wire, $below(r)))}]
    if {$n_ring_left - $half_ring - $well_right < $well_over} {
        error "wl_lpf1: the loop's z and g3 risers are too close for the two mirror pairs"
    }
    if {$xr - $rail_half_length < $p_ring_left + $half_ring + $ring_space} {
        error "wl_lpf1: the rail diode is longer than the cascode pair"
    }
    if {$well_left < 0} {
        error "wl_lpf1: the n-well starts left of the cell"
    }

    # PLACEMENT
    place sg13_hv_pmos $pcascode $p_diode $ya
    place sg13_hv_pmos $pcascode $p_output $ya
    place sg13_hv_pmos $pmirror $p_diode $yb
    place sg13_hv_pmos $pmirror $p_output $yb
    place sg13_hv_nmos $ncascode $n_output $ya
    place sg13_hv_nmos $ncascode $n_diode $ya
    place sg13_hv_nmos $nmirror $n_output $yb
    place sg13_hv_nmos $nmirror $n_diode $yb
    place sg13_hv_pmos $rail $xr $ym 1
    unstage

    # RINGS
    guard_ring $p_ring_left $ring_bottom $p_ring_right $p_ring_top hvnsd
    rect nwell $well_left 0 $well_right $well_top
    guard_ring $n_ring_left $ring_bottom $n_ring_right $n_ring_top hvpsd

    # MIRRORS
    set edge [expr {$wire / 2.0}]
    mirror_pair $upper_p $lower_p $p_diode $p_output $ya $yb $loop_y $edge $ring_bottom
    mirror_pair $upper_n $lower_n $n_diode $n_output $ya $yb $loop_y $edge $ring_bottom

    # RAIL DIODE
    # Turned, its strips run along x with the sources above and below the drain. The gate
    # straps at both ends are tied to the drain.
    set rail_source [expr {-[lindex [dict get $rail_probe strips] 0]}]
    set rail_strap [dict get $rail_probe strap]
    foreach side {-1 1} {
        rect m1 [expr {$xr + $side * ($rail_reach - $wire)}] [expr {$ym - $wire / 2.0}] \
            [expr {$xr + $side * $rail_strap}] [expr {$ym + $wire / 2.0}]
        set x [expr {$xr + $side * $rail_reach / 2.0}]
        rect m1 [expr {$x - $stub / 2.0}] [expr {$ym + $rail_source - $strip_half}] \
            [expr {$x + $stub / 2.0}] $p_ring_top
        via_ladder $x [expr {$ym - $rail_source}] 1 2
        via_ladder $x [expr {$ym + $rail_source}] 1 2
        vertical m2 $x [expr {$ym - $rail_source}] [expr {$ym + $rail_source}]
    }
    via_ladder $rail_tap $ym 1 2
    set jog_y [expr {($well_top + $loop_y) / 2.0}]
    vertical m2 $rail_tap $ym $jog_y
    horizontal m2 $jog_y $rail_tap $below(r)
    vertical m2 $below(r) $jog_y $loop_y

    # LOOP
    box values 0um [um $loop_y] 0um [um $loop_y]
    getcell wl_quad
    lassign [box values] - - loop_x2 loop_top
    set cap_y [on_grid [expr {$loop_top + $cap_space}]]

    # CAPACITOR
    # Turned a quarter turn to bring its west edge, which holds both ports, to face the loop.
    box values 0um [um $cap_y] 0um [um $cap_y]
    getcell wl_cap 270
    lassign [box values] - - cap_x2 cap_y2
    lassign [lindex [dict get $cap top] 0] cap_edge cap_z
    lassign [lindex [dict get $cap bot] 0] - cap_r
    set z_x [expr {$cap_x2 - $cap_z}]
    set r_x [expr {$cap_x2 - $cap_r}]
    set above(r) [lindex $r_tops 0]
    foreach x $r_tops {
        if {abs($x - $r_x) < abs($above(r) - $r_x)} {
            set above(r) $x
        }
    }
    set port_y [expr {$cap_y + $cap_edge}]

    # JOINS OVER THE LOOP
    # z and r climb straight from their risers to the capacitor's ports and step across on
    # metal3 under the port.
    foreach net {z r} port_x [list $z_x $r_x] {
        vertical m2 $above($net) $loop_top $port_y
        via_ladder $above($net) $port_y 2 3
        horizontal m3 $port_y $above($net) $port_x
    }

    # fd is tied to vss until the follower is cascoded.
    set tie_y [expr {$loop_top + $tie_rise}]
    vertical m2 $above(fd) $loop_top $tie_y
    vertical m2 $above(vss) $loop_top $tie_y
    horizontal m2 $tie_y $above(fd) $above(vss)

    # SUPPLIES
    foreach {x ring_y} [list $below(vdd) $p_ring_top $below(vss) $n_ring_top] {
        via_ladder $x $ring_y 1 2
        vertical m2 $x $ring_y $loop_y
    }

    # PINS
    lassign [dict get $upper_p strips] first middle
    set gate_x [expr {($first + $middle) / 2.0}]
    set vdd_pin [expr {$p_diode - $gate_x}]
    set vss_pin [expr {$n_diode - $gate_x}]
    foreach x [list $vdd_pin $vss_pin] {
        via_ladder $x $ring_bottom 1 2
        vertical m2 $x $edge $ring_bottom
    }

    # iin meets the loop's track at the west edge; iout runs on to the east edge.
    set width [expr {max($cap_x2, $loop_x2)}]
    set iin_y [expr {$loop_y + $iin_y}]
    set iout_y [expr {$loop_y + $iout_y}]
    rect m3 [expr {$loop_x2 - $wire}] [expr {$iout_y - $wire / 2.0}] $width [expr {$iout_y + $wire / 2.0}]
    rect m3 0 [expr {$iin_y - $wire / 2.0}] $wire [expr {$iin_y + $wire / 2.0}]
    port_label 1 iin m3 0 [expr {$iin_y - $wire / 2.0}] $wire [expr {$iin_y + $wire / 2.0}]
    set index 1
    foreach {name x} [list ia [expr {$p_diode + $gate_x}] ib [expr {$n_diode + $gate_x}]] {
        port_label [incr index] $name m2 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $wire
    }
    port_label [incr index] iout m3 [expr {$width - $wire}] [expr {$iout_y - $wire / 2.0}] \
        $width [expr {$iout_y + $wire / 2.0}]
    foreach {name x} [list vdd $vdd_pin vss $vss_pin] {
        port_label [incr index] $name m2 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $wire
    }

    # PROBE LABELS
    foreach {name x y} [list z $below(z) $well_top r $below(r) $loop_y g3 $below(g3) $n_ring_top] {
        set y [expr {$y - $wire / 2.0}]
        box values [um [expr {$x - $wire / 2.0}]] [um $y] [um [expr {$x + $wire / 2.0}]] [um [expr {$y + $wire}]]
        label $name c m2
    }
    select clear

    fixed_bbox $width $cap_y2
    puts "wl_lpf1: [format %.2f $width] x [format %.2f $cap_y2] um"
}

weakloop::draw::generate wl_lpf1 wl_lpf1::build
