lappend auto_path [file normalize tcl]
package require weakloop

namespace eval wl_lpf1 {
    namespace import ::weakloop::draw::*

    # LAYOUT RULES
    variable stub         0.50   ;# metal1 from the rail diode's upper source to the ring
    variable strap_width  0.16   ;# generator's gate strap
    variable ring_space   0.60   ;# device diffusion or poly to ring diffusion
    variable well_over    0.62   ;# n-well beyond the ntap ring
    variable well_gap     1.00   ;# n-well to a p+ ring outside it (NW.f1 is 0.62)
    variable halo         0.30   ;# covers the ThickGateOx grown around a p+ ring
    variable column_space 1.50   ;# diffusion to diffusion of the two lifts
    variable row_space    0.50   ;# gate strap of the mirror row to the source bar above it
    variable bar_drop     0.40   ;# cascode diffusion to its source bar
    variable drain_drop   0.60   ;# drain via inside the end of its strip
    variable rail_space   1.50   ;# cascode row to the rail diode or the lifts
    variable level_pitch  0.80   ;# metal3 jogs in the channel under the loop
    variable track_space  0.60   ;# least pitch of two metal2 verticals on different nets
    variable cap_space    2.00   ;# loop to capacitor, holds the port routes and the yf run
    variable tie_rise     0.45   ;# yf run above the loop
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

# A record device by its key, with the finger width the generator takes
proc wl_lpf1::record_device {key kind args} {
    global wl
    return [device $kind [expr {double($wl(${key}_w)) / $wl(${key}_fingers)}] $wl(${key}_l) \
        $wl(${key}_fingers) {*}$args]
}

proc wl_lpf1::clamp {value low high} {
    return [expr {max($low, min($high, $value))}]
}

# Up from (x_low, y_low) to (x_high, y_high) on metal2, stepping across on metal3 at level
proc wl_lpf1::climb {x_low y_low x_high y_high level} {
    if {abs($x_low - $x_high) < 0.001} {
        vertical m2 $x_low $y_low $y_high
        return
    }
    vertical m2 $x_low $y_low $level
    via_ladder $x_low $level 2 3
    horizontal m3 $level $x_low $x_high
    via_ladder $x_high $level 2 3
    vertical m2 $x_high $level $y_high
}

# MIRROR PAIR
# Two self-cascode mirrors side by side, cascodes above and every gate strapped on top.
# The diode column ties its cascode drain to the gates and takes the gate line down to the
# pin. The output column takes its cascode drain up on metal2 to out_top. A tap between the
# two mirrors keeps every point of them within the latch-up rule's 20 um of a tie.
proc wl_lpf1::mirror_pair {upper lower diode output ya yb out_top pin_y ring_y tap} {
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
    set lower_drain [lindex $lower_strips end]

    foreach x [list $diode $output] {
        # cascode sources, the bar reaching over to the mirror's drain
        foreach s [list $first $last] {
            rect m1 [expr {$x + $s - $half}] [expr {$source_bar - $wire / 2.0}] \
                [expr {$x + $s + $half}] [expr {$ya - $upper_reach}]
        }
        rect m1 [expr {$x + min($first, $lower_drain) - $half}] [expr {$source_bar - $wire / 2.0}] \
            [expr {$x + max($last, $lower_drain) + $half}] [expr {$source_bar + $wire / 2.0}]

        # mirror source to the ring, mirror drain to the cascode source
        set s [expr {$x + [lindex $lower_strips 0]}]
        rect m1 [expr {$s - $half}] $ring_y [expr {$s + $half}] [expr {$yb - $lower_reach}]
        set d [expr {$x + $lower_drain}]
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

    # tap between the mirrors, below their gate strap
    tap_strip [expr {($diode + $output) / 2.0}] $ring_y [expr {$yb + $lower_reach}] $tap

    # diode tie, output drain, pin line
    horizontal m2 $drain_via [expr {$diode + $middle}] [expr {$diode + $gate_x}]
    vertical m2 [expr {$output + $middle}] $drain_via $out_top
    vertical m2 [expr {$diode + $gate_x}] $lower_strap $pin_y
}

proc wl_lpf1::build {} {
    global wl
    namespace upvar [namespace current] stub stub ring_space ring_space well_over well_over \
        well_gap well_gap halo halo column_space column_space row_space row_space bar_drop bar_drop \
        drain_drop drain_drop rail_space rail_space level_pitch level_pitch \
        track_space track_space cap_space cap_space tie_rise tie_rise
    set wire $weakloop::draw::wire
    set via_cut $weakloop::draw::via_cut
    set ring_diff $weakloop::draw::ring_diff

    # RECORD CHECKS
    # Each cascode and the rail diode have one drain strip, in the middle; each mirror and lift
    # one drain strip at its end. The follower cascode's outer strips are both sources.
    foreach key {pcascode_fingers ncascode_fingers rail_fingers} {
        if {$wl($key) != 2} {
            error "wl_lpf1: the layout draws two fingers for $key, not $wl($key)"
        }
    }
    foreach key {pmirror_fingers nmirror_fingers lift_fingers} {
        if {$wl($key) != 1} {
            error "wl_lpf1: the layout draws one finger for $key, not $wl($key)"
        }
    }
    if {$wl(fcascode_fingers) % 2 != 0} {
        error "wl_lpf1: the layout draws an even count for fcascode_fingers, not $wl(fcascode_fingers)"
    }
    foreach key {pmirror_units pcascode_units nmirror_units ncascode_units rail_units \
            fcascode_units lift_units} {
        if {$wl($key) != 1} {
            error "wl_lpf1: the layout draws one device for $key, not $wl($key)"
        }
    }

    # DEVICE PROBES
    set pcascode [record_device pcascode sg13_hv_pmos botc 0]
    set pmirror [record_device pmirror sg13_hv_pmos botc 0]
    set ncascode [record_device ncascode sg13_hv_nmos botc 0]
    set nmirror [record_device nmirror sg13_hv_nmos botc 0]
    set rail [record_device rail sg13_hv_pmos]
    set fcascode [record_device fcascode sg13_hv_pmos botc 0]
    set lift [record_device lift sg13_hv_nmos botc 0]

    set upper_p [probe sg13_hv_pmos $pcascode]
    set lower_p [probe sg13_hv_pmos $pmirror]
    set upper_n [probe sg13_hv_nmos $ncascode]
    set lower_n [probe sg13_hv_nmos $nmirror]
    set rail_probe [probe sg13_hv_pmos $rail]
    set follower [probe sg13_hv_pmos $fcascode]
    set lift_probe [probe sg13_hv_nmos $lift]

    # SUBCELL PORTS
    set quad [ports_of build/mag/wl_quad.mag]
    set cap [ports_of build/mag/wl_cap.mag]
    lassign [size_of build/mag/wl_quad.mag] quad_width quad_height
    foreach name {r z g3 vdd vss} {
        set below($name) [lindex [edge_pins $quad $quad_width $quad_height $name bottom] 0]
    }
    foreach name {z fd} {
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
    set yb [on_grid [expr {$ring_bottom + $half_ring + $ring_space - $lower_bottom}]]
    set lower_top [expr {$yb + $lower_strap + ($via_cut + 0.01) / 2.0}]
    set ya [on_grid [expr {$lower_top + $row_space + $wire + $bar_drop - $upper_bottom}]]
    set upper_top [expr {$ya + $upper_poly}]

    # The rail diode is turned a quarter turn and lies with its width along x.
    lassign [dict get $rail_probe diff] - - rail_half_width -
    lassign [dict get $rail_probe poly] - - - rail_half_length
    set ym [on_grid [expr {$upper_top + $rail_space + $rail_half_width}]]
    set p_ring_top [expr {$ym + $rail_half_width + $ring_space + $half_ring}]
    set well_top [expr {$p_ring_top + $half_ring + $well_over}]

    # The lifts lie in a row above the Ib cascodes, inside the same ring.
    lassign [dict get $lift_probe poly] - lift_poly_bottom - lift_poly_top
    lassign [dict get $lift_probe contacts] - lift_contact_bottom - lift_contact_top
    set yl [on_grid [expr {$upper_top + $rail_space - $lift_poly_bottom}]]
    set n_ring_top [expr {$yl + $lift_poly_top + $ring_space + $half_ring}]
    set bias_top [expr {max($well_top, $n_ring_top + $half_ring)}]

    # COLUMNS
    # The Ia pair is on the left with its diode outside, the Ib pair on the right with its
    # diode outside, so the two outputs face each other under the loop. The gap between the
    # columns of a pair holds a tap.
    foreach type {p n} {
        lassign [dict get [set upper_$type] diff] upper_left - upper_right -
        lassign [dict get [set lower_$type] diff] lower_left - lower_right -
        set pitch($type) [expr {max($upper_right - $upper_left, $lower_right - $lower_left) \
            + 2.0 * $ring_space + $ring_diff}]
        set ring_from($type) [expr {min($upper_left, $lower_left) - $ring_space - $half_ring}]
        set ring_to($type) [expr {max($upper_right, $lower_right) + $ring_space + $half_ring}]
        lassign [dict get [set upper_$type] strips] first middle
        set gate_x($type) [expr {($first + $middle) / 2.0}]
        set middle_x($type) $middle
        lassign [dict get [set lower_$type] poly] strap_left - strap_right -
        if {$gate_x($type) - $wire / 2.0 < $strap_left || $gate_x($type) + $wire / 2.0 > $strap_right} {
            error "wl_lpf1: the ${type}cascode's gate line misses the ${type}mirror's gate strap"
        }
    }
    set p_ring_left $ring_bottom
    set p_diode [on_grid [expr {$p_ring_left - $ring_from(p)}]]
    set p_output [on_grid [expr {$p_diode + $pitch(p)}]]
    set p_ring_right [expr {$p_output + $ring_to(p)}]
    set well_right [expr {$p_ring_right + $half_ring + $well_over}]
    set n_ring_left [expr {$well_right + $well_gap + $half_ring}]
    set n_output [on_grid [expr {$n_ring_left - $ring_from(n)}]]
    set n_diode [on_grid [expr {$n_output + $pitch(n)}]]
    set n_ring_right [expr {$n_diode + $ring_to(n)}]

    # The rail diode is centred over the Ia cascodes and the lifts over the Ib cascodes, to give
    # each pair the same surroundings.
    set xr [expr {($p_diode + $p_output) / 2.0}]
    if {$xr - $rail_half_length < $p_ring_left + $half_ring + $ring_space} {
        error "wl_lpf1: the rail diode is longer than the cascode pair"
    }
    lassign [dict get $lift_probe diff] lift_diff_left - lift_diff_right -
    set lift_strips [dict get $lift_probe strips]
    set lift_pitch [expr {$lift_diff_right - $lift_diff_left + $column_space}]
    set xl [expr {($n_output + $n_diode) / 2.0}]
    set lift_x(1) [on_grid [expr {$xl - $lift_pitch / 2.0}]]
    set lift_x(2) [on_grid [expr {$xl + $lift_pitch / 2.0}]]
    set lift_source [expr {$lift_x(1) + [lindex $lift_strips 0]}]
    set lift_drain [expr {$lift_x(2) + [lindex $lift_strips end]}]
    if {$lift_source - $n_output - $middle_x(n) < $track_space
            || $lift_x(2) + $lift_diff_right + $ring_space > $n_ring_right - $half_ring} {
        error "wl_lpf1: the lifts are wider than the Ib cascode pair"
    }

    # FOLLOWER CASCODE
    # It stands turned in its own well west of the loop, its strips along x and its gate strap
    # on the east side, with the contact of its middle finger on the loop's iin track.
    lassign [dict get $follower diff] follower_left - follower_right -
    lassign [dict get $follower poly] - follower_poly_bottom - follower_poly_top
    lassign [dict get $follower contacts] - follower_strip_end - -
    set follower_strips [dict get $follower strips]
    set follower_reach [expr {max(-$follower_poly_bottom, $follower_poly_top)}]   ;# along x once turned
    set follower_span [expr {max(-$follower_left, $follower_right)}]              ;# along y once turned
    set middle_finger [expr {[llength $follower_strips] / 2 - 1}]
    set gate_offset [expr {-([lindex $follower_strips $middle_finger] \
        + [lindex $follower_strips $middle_finger+1]) / 2.0}]
    set follower_ring_left $ring_bottom
    set xf [on_grid [expr {$follower_ring_left + $half_ring + $ring_space + $follower_reach}]]
    set follower_ring_right [expr {$xf + $follower_reach + $ring_space + $half_ring}]
    set follower_well [expr {$follower_ring_right + $half_ring + $well_over}]

    # The loop stands with its g3 riser over the Ib output column, or further east where the
    # follower cascode needs the room.
    set loop_x [on_grid [expr {max($follower_well + $well_gap, $n_output + $middle_x(n) - $below(g3))}]]

    # CHANNEL
    # Every net that rises into the loop leaves the bias rows on metal2 and steps across to
    # its riser on its own metal3 level. y2 comes down from the follower cascode the same way.
    set rail_reach [dict get $rail_probe strip_top]
    set rail_tap [clamp [expr {$loop_x + $below(r)}] [expr {$xr - $rail_reach + $wire}] \
        [expr {$xr + $rail_reach - $wire}]]
    set low(r) $rail_tap
    set low(z) [expr {$p_output + $middle_x(p)}]
    set low(g3) [expr {$n_output + $middle_x(n)}]
    set low(vdd) [clamp [expr {$loop_x + $below(vdd)}] [expr {$p_ring_left + $wire}] \
        [expr {$p_ring_right - $wire}]]
    set low(vss) [clamp [expr {$loop_x + $below(vss)}] [expr {$n_ring_left + $wire}] \
        [expr {$n_ring_right - $wire}]]
    set low(y2) $lift_drain
    foreach net {r z g3 vdd vss} {
        set high($net) [expr {$loop_x + $below($net)}]
    }
    set high(y2) [expr {$xf + $follower_strip_end + $drain_drop}]
    # z takes the lowest level, as its line from the Ia output rises close beside r's riser.
    set count 0
    foreach net {z r g3 vdd vss y2} {
        set level($net) ""
        if {abs($low($net) - $high($net)) >= 0.001} {
            set level($net) [on_grid [expr {$bias_top + [incr count] * $level_pitch}]]
        }
    }
    set loop_y [on_grid [expr {$bias_top + ($count + 1) * $level_pitch}]]
    set loop_top [expr {$loop_y + $quad_height}]

    set iin_abs [expr {$loop_y + $iin_y}]
    set yf_center [on_grid [expr {$iin_abs - $gate_offset}]]
    set follower_ring_bottom [expr {$yf_center - $follower_span - $ring_space - $half_ring}]
    set follower_ring_top [expr {$yf_center + $follower_span + $ring_space + $half_ring}]
    set follower_drain [expr {$yf_center - [lindex $follower_strips 1]}]   ;# top drain strip
    if {$follower_ring_bottom - $half_ring - $well_over < $loop_y
            || $follower_ring_top + $half_ring + $well_over > $loop_top} {
        error "wl_lpf1: the follower cascode is taller than the loop beside it"
    }

    # Each metal2 vertical of the channel by net: x, bottom and top
    set lift_strap_y [expr {$yl + [dict get $lift_probe strap]}]
    set upper_reach [expr {$ya + max([dict get $upper_p strip_top], [dict get $upper_n strip_top])}]
    set start(r) $ym
    set start(z) $upper_reach
    set start(g3) $upper_reach
    set start(vdd) $p_ring_top
    set start(vss) $n_ring_top
    set verticals {}
    foreach net {r z g3 vdd vss} {
        set turn [expr {$level($net) eq "" ? $loop_y : $level($net)}]
        lappend verticals [list $net $low($net) $start($net) $turn] [list $net $high($net) $turn $loop_y]
    }
    set turn [expr {$level(y2) eq "" ? $follower_drain : $level(y2)}]
    lappend verticals [list y2 $low(y2) $lift_strap_y $turn] [list y2 $high(y2) $turn $follower_drain]
    foreach one $verticals {
        lassign $one net x y1 y2
        foreach other $verticals {
            lassign $other net_b x_b y1_b y2_b
            if {$net ne $net_b && abs($x - $x_b) < $track_space && $y1 < $y2_b && $y1_b < $y2} {
                error "wl_lpf1: the $net and $net_b lines under the loop are closer than $track_space um"
            }
        }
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
    place sg13_hv_nmos $lift $lift_x(1) $yl
    place sg13_hv_nmos $lift $lift_x(2) $yl
    place sg13_hv_pmos $fcascode $xf $yf_center 1
    unstage

    # RINGS
    guard_ring $p_ring_left $ring_bottom $p_ring_right $p_ring_top hvnsd
    rect nwell 0 0 $well_right $well_top
    guard_ring $n_ring_left $ring_bottom $n_ring_right $n_ring_top hvpsd
    guard_ring $follower_ring_left $follower_ring_bottom $follower_ring_right $follower_ring_top hvnsd
    rect nwell 0 [expr {$follower_ring_bottom - $half_ring - $well_over}] $follower_well \
        [expr {$follower_ring_top + $half_ring + $well_over}]

    # MIRRORS
    set edge [expr {$wire / 2.0}]
    mirror_pair $upper_p $lower_p $p_diode $p_output $ya $yb $start(z) $edge $ring_bottom hvnsd
    mirror_pair $upper_n $lower_n $n_diode $n_output $ya $yb $start(g3) $edge $ring_bottom hvpsd

    # RAIL DIODE
    # Turned, its strips run along x with the sources above and below the drain. The gate
    # straps at both ends are tied to the drain.
    set strip_half [dict get $rail_probe strip_half]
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

    # LIFTS
    # The lift on y2 stands on the right, away from the g3 line. Each lift's gate is tied to
    # its drain on the right strip; the right lift's source meets the left lift's drain, and
    # the left lift's source rises on metal2 to the ring above.
    set lift_strip_y [expr {$yl + ($lift_contact_bottom + $lift_contact_top) / 2.0}]
    foreach k {1 2} {
        set x $lift_x($k)
        set d [expr {$x + [lindex $lift_strips end]}]
        via_ladder $d $lift_strip_y 1 2
        via_ladder $x $lift_strap_y 1 2
        vertical m2 $d $lift_strip_y $lift_strap_y
        horizontal m2 $lift_strap_y $d $x
    }
    horizontal m1 $lift_strip_y [expr {$lift_x(1) + [lindex $lift_strips end]}] \
        [expr {$lift_x(2) + [lindex $lift_strips 0]}]
    via_ladder $lift_source $lift_strip_y 1 2
    via_ladder $lift_source $n_ring_top 1 2
    vertical m2 $lift_source $lift_strip_y $n_ring_top

    # FOLLOWER CASCODE WIRING
    # Turned, a strip at u in the device lies at y = -u. Sources run west to the ring, which
    # ties the well to yf. Drains join on a metal2 line near their west ends that runs on
    # down as y2.
    set half [dict get $follower strip_half]
    foreach s $follower_strips index [lsearch -all $follower_strips *] {
        set y [expr {$yf_center - $s}]
        if {$index % 2 == 0} {
            rect m1 $follower_ring_left [expr {$y - $half}] [expr {$xf + $follower_strip_end}] [expr {$y + $half}]
        } else {
            via_ladder $high(y2) $y 1 2
        }
    }
    via_ladder [expr {$xf + [dict get $follower strap]}] $iin_abs 1 3

    # CHANNEL ROUTES
    foreach net {r z g3 vdd vss} {
        climb $low($net) $start($net) $high($net) $loop_y $level($net)
    }
    via_ladder $low(vdd) $p_ring_top 1 2
    via_ladder $low(vss) $n_ring_top 1 2
    set turn [expr {$level(y2) eq "" ? $follower_drain : $level(y2)}]
    climb $low(y2) $lift_strap_y $high(y2) $follower_drain $turn

    # LOOP
    box values [um $loop_x] [um $loop_y] [um $loop_x] [um $loop_y]
    getcell wl_quad
    lassign [box values] - - loop_x2 loop_top
    foreach name {z fd} {
        set above($name) [expr {$loop_x + $above($name)}]
    }
    set r_tops [lmap x $r_tops {expr {$loop_x + $x}}]
    set cap_y [on_grid [expr {$loop_top + $cap_space}]]

    # CAPACITOR
    # Turned a quarter turn to bring its west edge, which holds both ports, to face the loop,
    # and put with its z port over the loop's z riser where the cell's west edge allows.
    lassign [extent_of build/mag/wl_cap.mag] - - cap_width cap_height
    lassign [lindex [dict get $cap top] 0] cap_edge cap_z
    lassign [lindex [dict get $cap bot] 0] - cap_r
    set cap_x [on_grid [expr {max(0.0, $above(z) - ($cap_height - $cap_z))}]]
    set cap_x2 [expr {$cap_x + $cap_height}]
    set cap_y2 [expr {$cap_y + $cap_width}]
    box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
    getcell wl_cap 270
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

    # yf rises from the follower cascode's ring and runs above the loop to its fd riser.
    set yf_x $xf
    set tie_y [expr {$loop_top + $tie_rise}]
    via_ladder $yf_x $follower_ring_top 1 2
    vertical m2 $yf_x $follower_ring_top $tie_y
    horizontal m2 $tie_y $yf_x $above(fd)
    vertical m2 $above(fd) $loop_top $tie_y

    # PINS
    set vdd_pin [expr {$p_diode - $gate_x(p)}]
    set vss_pin [expr {$n_diode - $gate_x(n)}]
    foreach x [list $vdd_pin $vss_pin] {
        via_ladder $x $ring_bottom 1 2
        vertical m2 $x $edge $ring_bottom
    }

    # iin runs from the west edge over the follower cascode's gate to the loop's track;
    # iout runs from the loop's track on to the east edge.
    set width [expr {max($cap_x2, $loop_x2, $n_ring_right + $half_ring + $halo)}]
    set iout_y [expr {$loop_y + $iout_y}]
    rect m3 [expr {$loop_x2 - $wire}] [expr {$iout_y - $wire / 2.0}] $width [expr {$iout_y + $wire / 2.0}]
    rect m3 0 [expr {$iin_abs - $wire / 2.0}] [expr {$loop_x + $wire}] [expr {$iin_abs + $wire / 2.0}]
    port_label 1 iin m3 0 [expr {$iin_abs - $wire / 2.0}] $wire [expr {$iin_abs + $wire / 2.0}]
    set index 1
    foreach {name x} [list ia [expr {$p_diode + $gate_x(p)}] ib [expr {$n_diode + $gate_x(n)}]] {
        port_label [incr index] $name m2 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $wire
    }
    port_label [incr index] iout m3 [expr {$width - $wire}] [expr {$iout_y - $wire / 2.0}] \
        $width [expr {$iout_y + $wire / 2.0}]
    foreach {name x} [list vdd $vdd_pin vss $vss_pin] {
        port_label [incr index] $name m2 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $wire
    }

    # PROBE LABELS
    set probes {}
    foreach net {z r g3} {
        set from [expr {$level($net) eq "" ? $bias_top : $level($net)}]
        lappend probes $net $high($net) [expr {($from + $loop_y) / 2.0}]
    }
    lappend probes yf $yf_x [expr {($follower_ring_top + $tie_y) / 2.0}]
    foreach {name x y} $probes {
        set y [expr {$y - $wire / 2.0}]
        box values [um [expr {$x - $wire / 2.0}]] [um $y] [um [expr {$x + $wire / 2.0}]] [um [expr {$y + $wire}]]
        label $name c m2
    }
    select clear

    fixed_bbox $width $cap_y2
    puts "wl_lpf1: [format %.2f $width] x [format %.2f $cap_y2] um"
}

weakloop::draw::generate wl_lpf1 wl_lpf1::build