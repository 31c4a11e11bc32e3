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

# RECORD CHECKS
# Each cascode and the rail diode have one drain strip, in the middle; each mirror and lift
# one drain strip at its end. The follower cascode's outer strips are both sources.
proc wl_lpf1::check_record {} {
    global wl
    foreach key {pcascode_fingers ncascode_fingers lpf1_rail_fingers} {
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
    foreach key {pmirror_units pcascode_units nmirror_units ncascode_units lpf1_rail_units \
            fcascode_units lift_units} {
        if {$wl($key) != 1} {
            error "wl_lpf1: the layout draws one device for $key, not $wl($key)"
        }
    }
}

# DEVICES
# Kind, parameters and probe of each device by its record key. A probe erases everything
# within 100 um of the origin, so this runs before anything is drawn.
proc wl_lpf1::devices {} {
    set devices [dict create]
    foreach {key kind options} {
        pcascode sg13_hv_pmos {botc 0}
        pmirror sg13_hv_pmos {botc 0}
        ncascode sg13_hv_nmos {botc 0}
        nmirror sg13_hv_nmos {botc 0}
        rail sg13_hv_pmos {}
        fcascode sg13_hv_pmos {botc 0}
        lift sg13_hv_nmos {botc 0}
    } {
        set parameters [record_device [expr {$key eq "rail" ? "lpf1_rail" : $key}] $kind {*}$options]
        dict set devices $key [dict create kind $kind parameters $parameters \
            probe [probe $kind $parameters]]
    }
    return $devices
}

# LOOP PORTS
# Where the saved loop's ports meet its edges, from its origin
proc wl_lpf1::loop_pins {path} {
    lassign [size_of $path] width height
    set pins [dict create width $width height $height]
    foreach name {r z g3 vdd vss} {
        dict set pins below $name [lindex [edge_pins $path $name bottom] 0]
    }
    foreach name {z fd} {
        dict set pins above $name [lindex [edge_pins $path $name top] 0]
    }
    dict set pins r_tops [edge_pins $path r top]
    dict set pins iin [lindex [edge_pins $path iin west] 0]
    dict set pins iout [lindex [edge_pins $path iout east] 0]
    return $pins
}

# ROWS
# The two types share the rows, each set by the larger of its two devices.
proc wl_lpf1::rows {settings devices} {
    take $settings well_over ring_space row_space bar_drop rail_space
    set wire $weakloop::draw::wire
    set via_cut $weakloop::draw::via_cut
    set upper_p [dict get $devices pcascode probe]
    set lower_p [dict get $devices pmirror probe]
    set upper_n [dict get $devices ncascode probe]
    set lower_n [dict get $devices nmirror probe]
    set lift [dict get $devices lift probe]

    set half_ring [expr {$weakloop::draw::ring_diff / 2.0}]
    set ring_bottom [expr {$well_over + $half_ring}]
    set lower_bottom [expr {min([lindex [dict get $lower_p poly] 1], [lindex [dict get $lower_n poly] 1])}]
    set lower_strap [expr {max([dict get $lower_p strap], [dict get $lower_n strap])}]
    set upper_bottom [expr {min([lindex [dict get $upper_p diff] 1], [lindex [dict get $upper_n diff] 1])}]
    set upper_poly [expr {max([lindex [dict get $upper_p poly] 3], [lindex [dict get $upper_n poly] 3])}]
    set yb [on_grid [expr {$ring_bottom + $half_ring + $ring_space - $lower_bottom}]]
    set lower_top [expr {$yb + $lower_strap + ($via_cut + 0.01) / 2.0}]
    set ya [on_grid [expr {$lower_top + $row_space + $wire + $bar_drop - $upper_bottom}]]
    set upper_top [expr {$ya + $upper_poly}]
    set upper_reach [expr {$ya + max([dict get $upper_p strip_top], [dict get $upper_n strip_top])}]

    # The rail diode is turned a quarter turn and lies with its width along x.
    lassign [dict get $devices rail probe diff] - - rail_half_width -
    set ym [on_grid [expr {$upper_top + $rail_space + $rail_half_width}]]
    set p_ring_top [expr {$ym + $rail_half_width + $ring_space + $half_ring}]
    set well_top [expr {$p_ring_top + $half_ring + $well_over}]

    # The lifts lie in a row above the Ib cascodes, inside the same ring.
    lassign [dict get $lift poly] - lift_poly_bottom - lift_poly_top
    set yl [on_grid [expr {$upper_top + $rail_space - $lift_poly_bottom}]]
    set n_ring_top [expr {$yl + $lift_poly_top + $ring_space + $half_ring}]

    return [dict create ring_bottom $ring_bottom yb $yb ya $ya upper_reach $upper_reach \
        ym $ym p_ring_top $p_ring_top yl $yl lift_strap_y [expr {$yl + [dict get $lift strap]}] \
        n_ring_top $n_ring_top bias_top [expr {max($well_top, $n_ring_top + $half_ring)}]]
}

# COLUMNS
# The Ia pair is on the left with its diode outside, the Ib pair on the right with its
# diode outside, so the two outputs face each other under the loop. The gap between the
# columns of a pair holds a tap.
proc wl_lpf1::columns {settings devices plan} {
    take $settings ring_space well_over well_gap column_space track_space
    take $plan ring_bottom
    set wire $weakloop::draw::wire
    set half_ring [expr {$weakloop::draw::ring_diff / 2.0}]
    foreach type {p n} {
        set upper [dict get $devices ${type}cascode probe]
        set lower [dict get $devices ${type}mirror probe]
        set span($type) [pair_span $upper $lower $ring_space]
        lassign [dict get $upper strips] first middle
        set gate_x($type) [expr {($first + $middle) / 2.0}]
        set middle_x($type) $middle
        lassign [dict get $lower poly] strap_left - strap_right -
        if {$gate_x($type) - $wire / 2.0 < $strap_left || $gate_x($type) + $wire / 2.0 > $strap_right} {
            error "wl_lpf1: the ${type}cascode's gate line misses the ${type}mirror's gate strap"
        }
    }
    set p_ring_left $ring_bottom
    set p_diode [on_grid [expr {$p_ring_left - [dict get $span(p) from]}]]
    set p_output [on_grid [expr {$p_diode + [dict get $span(p) pitch]}]]
    set p_ring_right [expr {$p_output + [dict get $span(p) to]}]
    set well_right [expr {$p_ring_right + $half_ring + $well_over}]
    set n_ring_left [expr {$well_right + $well_gap + $half_ring}]
    set n_output [on_grid [expr {$n_ring_left - [dict get $span(n) from]}]]
    set n_diode [on_grid [expr {$n_output + [dict get $span(n) pitch]}]]
    set n_ring_right [expr {$n_diode + [dict get $span(n) to]}]

    # The rail diode is centred over the Ia cascodes and the lifts over the Ib cascodes, to give
    # each pair the same surroundings.
    set xr [expr {($p_diode + $p_output) / 2.0}]
    lassign [dict get $devices rail probe poly] - - - rail_half_length
    if {$xr - $rail_half_length < $p_ring_left + $half_ring + $ring_space} {
        error "wl_lpf1: the rail diode is longer than the cascode pair"
    }
    set lift [dict get $devices lift probe]
    lassign [dict get $lift diff] lift_diff_left - lift_diff_right -
    set lift_strips [dict get $lift strips]
    set lift_pitch [expr {$lift_diff_right - $lift_diff_left + $column_space}]
    set xl [expr {($n_output + $n_diode) / 2.0}]
    set lift_left [on_grid [expr {$xl - $lift_pitch / 2.0}]]
    set lift_right [on_grid [expr {$xl + $lift_pitch / 2.0}]]
    set lift_source [expr {$lift_left + [lindex $lift_strips 0]}]
    set lift_drain [expr {$lift_right + [lindex $lift_strips end]}]
    if {$lift_source - $n_output - $middle_x(n) < $track_space
            || $lift_right + $lift_diff_right + $ring_space > $n_ring_right - $half_ring} {
        error "wl_lpf1: the lifts are wider than the Ib cascode pair"
    }

    return [dict merge $plan [dict create \
        p_ring_left $p_ring_left p_diode $p_diode p_output $p_output p_ring_right $p_ring_right \
        n_ring_left $n_ring_left n_output $n_output n_diode $n_diode n_ring_right $n_ring_right \
        gate_x [array get gate_x] middle_x [array get middle_x] xr $xr \
        lift_x [list $lift_left $lift_right] lift_source $lift_source lift_drain $lift_drain]]
}

# FOLLOWER CASCODE
# It stands turned in its own well west of the loop, its strips along x and its gate strap
# on the east side, with the contact of its middle finger on the loop's iin track.
proc wl_lpf1::follower_columns {settings probe plan} {
    take $settings ring_space well_over
    take $plan ring_bottom
    set half_ring [expr {$weakloop::draw::ring_diff / 2.0}]
    lassign [dict get $probe poly] - poly_bottom - poly_top
    set reach [expr {max(-$poly_bottom, $poly_top)}]   ;# along x once turned
    set ring_left $ring_bottom
    set xf [on_grid [expr {$ring_left + $half_ring + $ring_space + $reach}]]
    set ring_right [expr {$xf + $reach + $ring_space + $half_ring}]
    return [dict merge $plan [dict create xf $xf follower_ring_left $ring_left \
        follower_ring_right $ring_right follower_well [expr {$ring_right + $half_ring + $well_over}]]]
}

proc wl_lpf1::follower_rows {settings probe plan pins} {
    take $settings ring_space well_over
    take $plan loop_y
    set half_ring [expr {$weakloop::draw::ring_diff / 2.0}]
    lassign [dict get $probe diff] left - right -
    set strips [dict get $probe strips]
    set span [expr {max(-$left, $right)}]   ;# along y once turned
    set middle_finger [expr {[llength $strips] / 2 - 1}]
    set gate_offset [expr {-([lindex $strips $middle_finger] + [lindex $strips $middle_finger+1]) / 2.0}]

    set iin_abs [expr {$loop_y + [dict get $pins iin]}]
    set loop_top [expr {$loop_y + [dict get $pins height]}]
    set yf_center [on_grid [expr {$iin_abs - $gate_offset}]]
    set ring_bottom [expr {$yf_center - $span - $ring_space - $half_ring}]
    set ring_top [expr {$yf_center + $span + $ring_space + $half_ring}]
    if {$ring_bottom - $half_ring - $well_over < $loop_y
            || $ring_top + $half_ring + $well_over > $loop_top} {
        error "wl_lpf1: the follower cascode is taller than the loop beside it"
    }
    return [dict merge $plan [dict create iin_abs $iin_abs yf_center $yf_center \
        follower_ring_bottom $ring_bottom follower_ring_top $ring_top \
        follower_drain [expr {$yf_center - [lindex $strips 1]}]]]
}

# CHANNEL
# Every net that rises into the loop leaves the bias rows on metal2 and steps across to
# its riser on its own metal3 level. y2 comes down from the follower cascode the same way.
proc wl_lpf1::channel {settings devices plan pins} {
    take $settings well_gap level_pitch drain_drop
    take $plan follower_well n_output middle_x xr p_output p_ring_left p_ring_right \
        n_ring_left n_ring_right lift_drain xf bias_top ym upper_reach p_ring_top n_ring_top
    take $pins below
    set wire $weakloop::draw::wire

    # The loop stands with its g3 riser over the Ib output column, or further east where the
    # follower cascode needs the room.
    set loop_x [on_grid [expr {max($follower_well + $well_gap, \
        $n_output + [dict get $middle_x n] - [dict get $below g3])}]]

    set rail_reach [dict get $devices rail probe strip_top]
    set rail_tap [clamp [expr {$loop_x + [dict get $below r]}] [expr {$xr - $rail_reach + $wire}] \
        [expr {$xr + $rail_reach - $wire}]]
    set low [dict create r $rail_tap z [expr {$p_output + [dict get $middle_x p]}] \
        g3 [expr {$n_output + [dict get $middle_x n]}] \
        vdd [clamp [expr {$loop_x + [dict get $below vdd]}] [expr {$p_ring_left + $wire}] \
            [expr {$p_ring_right - $wire}]] \
        vss [clamp [expr {$loop_x + [dict get $below vss]}] [expr {$n_ring_left + $wire}] \
            [expr {$n_ring_right - $wire}]] \
        y2 $lift_drain]
    set high [dict create]
    foreach net {r z g3 vdd vss} {
        dict set high $net [expr {$loop_x + [dict get $below $net]}]
    }
    lassign [dict get $devices fcascode probe contacts] - strip_end - -
    dict set high y2 [expr {$xf + $strip_end + $drain_drop}]

    # z takes the lowest level, as its line from the Ia output rises close beside r's riser.
    lassign [channel_levels {z r g3 vdd vss y2} $low $high $bias_top $level_pitch] level count
    set loop_y [on_grid [expr {$bias_top + ($count + 1) * $level_pitch}]]

    set start [dict create r $ym z $upper_reach g3 $upper_reach vdd $p_ring_top vss $n_ring_top]
    return [dict merge $plan [dict create loop_x $loop_x loop_y $loop_y rail_tap $rail_tap \
        low $low high $high level $level start $start]]
}

# Each metal2 vertical of the channel by net: x, bottom and top
proc wl_lpf1::check_channel {settings plan} {
    take $settings track_space
    take $plan low high level start loop_y lift_strap_y follower_drain
    set verticals {}
    foreach net {r z g3 vdd vss} {
        set turn [expr {[dict get $level $net] eq "" ? $loop_y : [dict get $level $net]}]
        lappend verticals [list $net [dict get $low $net] [dict get $start $net] $turn] \
            [list $net [dict get $high $net] $turn $loop_y]
    }
    set turn [expr {[dict get $level y2] eq "" ? $follower_drain : [dict get $level y2]}]
    lappend verticals [list y2 [dict get $low y2] $lift_strap_y $turn] \
        [list y2 [dict get $high y2] $turn $follower_drain]
    set clash [track_clash $verticals $track_space]
    if {$clash ne ""} {
        lassign $clash net net_b
        error "wl_lpf1: the $net and $net_b lines under the loop are closer than $track_space um"
    }
}

# MIRROR PAIRS
proc wl_lpf1::pairs {settings devices plan} {
    take $settings strap_width bar_drop drain_drop
    take $plan ya yb ring_bottom p_diode p_output n_diode n_output
    set pairs [dict create]
    foreach type {p n} diode [list $p_diode $n_diode] output [list $p_output $n_output] \
            tap {hvnsd hvpsd} {
        dict set pairs $type [dict create kind [dict get $devices ${type}cascode kind] \
            upper [dict get $devices ${type}cascode parameters] \
            lower [dict get $devices ${type}mirror parameters] \
            upper_probe [dict get $devices ${type}cascode probe] \
            lower_probe [dict get $devices ${type}mirror probe] \
            diode $diode output $output ya $ya yb $yb ring_y $ring_bottom tap $tap \
            strap_width $strap_width bar_drop $bar_drop drain_drop $drain_drop]
    }
    return [dict merge $plan [dict create pairs $pairs]]
}

# PLACEMENT
proc wl_lpf1::place_device {devices key x y {turn 0}} {
    place [dict get $devices $key kind] [dict get $devices $key parameters] $x $y $turn
}

proc wl_lpf1::place_devices {devices plan} {
    take $plan pairs xr ym lift_x yl xf yf_center
    place_pair [dict get $pairs p]
    place_pair [dict get $pairs n]
    place_device $devices rail $xr $ym 1
    foreach x $lift_x {
        place_device $devices lift $x $yl
    }
    place_device $devices fcascode $xf $yf_center 1
    unstage
}

# RINGS
proc wl_lpf1::place_rings {settings plan} {
    take $settings well_over
    take $plan ring_bottom p_ring_left p_ring_right p_ring_top n_ring_left n_ring_right n_ring_top \
        follower_ring_left follower_ring_bottom follower_ring_right follower_ring_top
    guard_well $p_ring_left $ring_bottom $p_ring_right $p_ring_top $well_over
    guard_ring $n_ring_left $ring_bottom $n_ring_right $n_ring_top hvpsd
    guard_well $follower_ring_left $follower_ring_bottom $follower_ring_right $follower_ring_top \
        $well_over
}

# MIRRORS
proc wl_lpf1::route_pairs {plan} {
    take $plan pairs start
    set edge [expr {$weakloop::draw::wire / 2.0}]
    mirror_pair [dict get $pairs p] [dict get $start z] $edge
    mirror_pair [dict get $pairs n] [dict get $start g3] $edge
}

# RAIL DIODE
# Turned, its strips run along x with the sources above and below the drain. The gate
# straps at both ends are tied to the drain.
proc wl_lpf1::route_rail {settings probe plan} {
    take $settings stub
    take $plan xr ym p_ring_top rail_tap
    set wire $weakloop::draw::wire
    set rail_reach [dict get $probe strip_top]
    set strip_half [dict get $probe strip_half]
    set rail_source [expr {-[lindex [dict get $probe strips] 0]}]
    set rail_strap [dict get $probe strap]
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
}

# LIFTS
# The lift on y2 stands on the right, away from the g3 line. Each lift's gate is tied to
# its drain on the right strip; the right lift's source meets the left lift's drain, and
# the left lift's source rises on metal2 to the ring above.
proc wl_lpf1::route_lifts {probe plan} {
    take $plan lift_x yl lift_strap_y lift_source n_ring_top
    set strips [dict get $probe strips]
    lassign [dict get $probe contacts] - contact_bottom - contact_top
    set strip_y [expr {$yl + ($contact_bottom + $contact_top) / 2.0}]
    foreach x $lift_x {
        set d [expr {$x + [lindex $strips end]}]
        via_ladder $d $strip_y 1 2
        via_ladder $x $lift_strap_y 1 2
        vertical m2 $d $strip_y $lift_strap_y
        horizontal m2 $lift_strap_y $d $x
    }
    lassign $lift_x left right
    horizontal m1 $strip_y [expr {$left + [lindex $strips end]}] [expr {$right + [lindex $strips 0]}]
    via_ladder $lift_source $strip_y 1 2
    via_ladder $lift_source $n_ring_top 1 2
    vertical m2 $lift_source $strip_y $n_ring_top
}

# FOLLOWER CASCODE WIRING
# Turned, a strip at u in the device lies at y = -u. Sources run west to the ring, which
# ties the well to yf. Drains join on a metal2 line near their west ends that runs on
# down as y2.
proc wl_lpf1::route_follower {probe plan} {
    take $plan xf yf_center follower_ring_left high iin_abs
    lassign [dict get $probe contacts] - strip_end - -
    set strips [dict get $probe strips]
    set half [dict get $probe strip_half]
    foreach s $strips index [lsearch -all $strips *] {
        set y [expr {$yf_center - $s}]
        if {$index % 2 == 0} {
            rect m1 $follower_ring_left [expr {$y - $half}] [expr {$xf + $strip_end}] [expr {$y + $half}]
        } else {
            via_ladder [dict get $high y2] $y 1 2
        }
    }
    via_ladder [expr {$xf + [dict get $probe strap]}] $iin_abs 1 3
}

# CHANNEL ROUTES
proc wl_lpf1::route_channel {plan} {
    take $plan low high level start loop_y p_ring_top n_ring_top lift_strap_y follower_drain
    foreach net {r z g3 vdd vss} {
        climb [dict get $low $net] [dict get $start $net] [dict get $high $net] $loop_y \
            [dict get $level $net]
    }
    via_ladder [dict get $low vdd] $p_ring_top 1 2
    via_ladder [dict get $low vss] $n_ring_top 1 2
    set turn [expr {[dict get $level y2] eq "" ? $follower_drain : [dict get $level y2]}]
    climb [dict get $low y2] $lift_strap_y [dict get $high y2] $follower_drain $turn
}

# LOOP
proc wl_lpf1::place_loop {settings plan pins} {
    take $settings cap_space tie_rise
    take $plan loop_x loop_y
    lassign [place_cell wl_quad $loop_x $loop_y] - - loop_x2 loop_top
    set above [dict create]
    foreach name {z fd} {
        dict set above $name [expr {$loop_x + [dict get $pins above $name]}]
    }
    set r_tops [lmap x [dict get $pins r_tops] {expr {$loop_x + $x}}]
    return [dict merge $plan [dict create loop_x2 $loop_x2 loop_top $loop_top above $above \
        r_tops $r_tops cap_y [on_grid [expr {$loop_top + $cap_space}]] \
        tie_y [expr {$loop_top + $tie_rise}]]]
}

# CAPACITOR
# Turned a quarter turn to bring its west edge, which holds both ports, to face the loop,
# and put with its z port over the loop's z riser where the cell's west edge allows. r joins
# the loop's r riser nearest the capacitor's r port.
proc wl_lpf1::place_cap {plan} {
    take $plan above r_tops cap_y
    set cap [place_capacitor wl_cap [dict get $above z] $cap_y]
    set r_x [dict get $cap bot_x]
    set nearest [lindex $r_tops 0]
    foreach x $r_tops {
        if {abs($x - $r_x) < abs($nearest - $r_x)} {
            set nearest $x
        }
    }
    dict set above r $nearest
    return [dict merge $plan [dict create above $above cap_x2 [dict get $cap x2] \
        cap_y2 [dict get $cap y2] z_x [dict get $cap top_x] r_x $r_x port_y [dict get $cap port_y]]]
}

# JOINS OVER THE LOOP
# z and r climb straight from their risers to the capacitor's ports and step across on
# metal3 under the port.
proc wl_lpf1::route_joins {plan} {
    take $plan above z_x r_x port_y loop_top xf follower_ring_top tie_y
    foreach net {z r} port_x [list $z_x $r_x] {
        set x [dict get $above $net]
        vertical m2 $x $loop_top $port_y
        via_ladder $x $port_y 2 3
        horizontal m3 $port_y $x $port_x
    }

    # yf rises from the follower cascode's ring and runs above the loop to its fd riser.
    via_ladder $xf $follower_ring_top 1 2
    vertical m2 $xf $follower_ring_top $tie_y
    horizontal m2 $tie_y $xf [dict get $above fd]
    vertical m2 [dict get $above fd] $loop_top $tie_y
}

# OUTLINE
proc wl_lpf1::outline {settings plan} {
    take $settings halo
    take $plan cap_x2 loop_x2 n_ring_right cap_y2
    set half_ring [expr {$weakloop::draw::ring_diff / 2.0}]
    return [list [expr {max($cap_x2, $loop_x2, $n_ring_right + $half_ring + $halo)}] $cap_y2]
}

# PINS
proc wl_lpf1::route_pins {plan pins width} {
    take $plan p_diode n_diode gate_x ring_bottom loop_x loop_y loop_x2 iin_abs
    set wire $weakloop::draw::wire
    set vdd_pin [expr {$p_diode - [dict get $gate_x p]}]
    set vss_pin [expr {$n_diode - [dict get $gate_x n]}]
    foreach x [list $vdd_pin $vss_pin] {
        drop_to_edge $x $ring_bottom
    }

    # iin runs from the west edge over the follower cascode's gate to the loop's track;
    # iout runs from the loop's track on to the east edge.
    set iout_y [expr {$loop_y + [dict get $pins iout]}]
    rect m3 [expr {$loop_x2 - $wire}] [expr {$iout_y - $wire / 2.0}] $width [expr {$iout_y + $wire / 2.0}]
    rect m3 0 [expr {$iin_abs - $wire / 2.0}] [expr {$loop_x + $wire}] [expr {$iin_abs + $wire / 2.0}]
    port_label 1 iin m3 0 [expr {$iin_abs - $wire / 2.0}] $wire [expr {$iin_abs + $wire / 2.0}]
    set index 1
    foreach {name x} [list ia [expr {$p_diode + [dict get $gate_x p]}] \
            ib [expr {$n_diode + [dict get $gate_x n]}]] {
        port_label [incr index] $name m2 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $wire
    }
    port_label [incr index] iout m3 [expr {$width - $wire}] [expr {$iout_y - $wire / 2.0}] \
        $width [expr {$iout_y + $wire / 2.0}]
    foreach {name x} [list vdd $vdd_pin vss $vss_pin] {
        port_label [incr index] $name m2 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $wire
    }
}

# PROBE LABELS
proc wl_lpf1::label_probes {plan} {
    take $plan level high bias_top loop_y xf follower_ring_top tie_y
    set wire $weakloop::draw::wire
    set probes {}
    foreach net {z r g3} {
        set from [expr {[dict get $level $net] eq "" ? $bias_top : [dict get $level $net]}]
        lappend probes $net [dict get $high $net] [expr {($from + $loop_y) / 2.0}]
    }
    lappend probes yf $xf [expr {($follower_ring_top + $tie_y) / 2.0}]
    foreach {name x y} $probes {
        set y [expr {$y - $wire / 2.0}]
        box values [um [expr {$x - $wire / 2.0}]] [um $y] [um [expr {$x + $wire / 2.0}]] [um [expr {$y + $wire}]]
        label $name c m2
    }
    select clear
}

proc wl_lpf1::build {} {
    check_record
    set settings [settings_of wl_lpf1]
    set devices [devices]
    set pins [loop_pins [file join [tree] mag wl_quad.mag]]

    # PLAN
    set plan [rows $settings $devices]
    set plan [columns $settings $devices $plan]
    set plan [follower_columns $settings [dict get $devices fcascode probe] $plan]
    set plan [channel $settings $devices $plan $pins]
    set plan [follower_rows $settings [dict get $devices fcascode probe] $plan $pins]
    check_channel $settings $plan
    set plan [pairs $settings $devices $plan]

    # PLACEMENT
    place_devices $devices $plan
    place_rings $settings $plan

    # ROUTING
    route_pairs $plan
    route_rail $settings [dict get $devices rail probe] $plan
    route_lifts [dict get $devices lift probe] $plan
    route_follower [dict get $devices fcascode probe] $plan
    route_channel $plan

    # LOOP AND CAPACITOR
    set plan [place_loop $settings $plan $pins]
    set plan [place_cap $plan]
    route_joins $plan

    # PINS AND LABELS
    lassign [outline $settings $plan] width height
    route_pins $plan $pins $width
    label_probes $plan
    fixed_bbox $width $height
    puts "wl_lpf1: [format %.2f $width] x [format %.2f $height] um"
}

weakloop::draw::generate wl_lpf1 wl_lpf1::build
