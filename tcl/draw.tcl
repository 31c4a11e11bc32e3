# Drawing helpers for the Magic layout generators, in um on the 5 nm grid
namespace eval weakloop::draw {
    namespace export on_grid um rect centred bbox_of vertical horizontal via_ladder \
        probe place unstage guard_ring tap_strip port_label fixed_bbox ports_of size_of extent_of \
        settings_of take clamp device record_device edge_pins place_cell place_capacitor pair_span \
        place_pair mirror_pair guard_well climb drop_to_edge channel_levels track_clash tree

    variable wire 0.30          ;# routing width on every metal
    variable via_cut 0.20       ;# Magic via area, one 0.19 cut
    variable pad_length 0.50    ;# landing above a cut, over the Mn.d area
    variable ring_diff 0.40     ;# guard ring diffusion width
    variable stage 1000.0       ;# staging offset for generator output
}

# RUN
# The build tree that the Makefile names in WL_TREE, build/ for the default request
proc weakloop::draw::tree {} {
    if {[info exists ::env(WL_TREE)] && $::env(WL_TREE) ne ""} {
        return $::env(WL_TREE)
    }
    return build
}

# Magic's quit ends with status 0 whatever went before, so a failed build leaves through exit 1.
# The builder draws into the work cell, which is the cell itself unless -work names another
# or is empty, and leaves the cell to be saved as the edit cell.
proc weakloop::draw::generate {cell builder args} {
    set options [dict merge [dict create -work $cell -out [file join [tree] mag]] $args]
    set work [dict get $options -work]
    set output [file join [dict get $options -out] $cell.mag]
    try {
        file delete -force $output
        file mkdir [dict get $options -out]
        weakloop::record::publish [weakloop::record::path]
        addpath [file join [tree] mag]
        drc off
        units microns
        if {$work ne ""} {
            load $work
        }
        uplevel #0 $builder
        save $output
    } on error {- failure} {
        puts stderr [dict get $failure -errorinfo]
        exit 1
    }
    if {![file exists $output]} {
        puts stderr "$cell: Magic did not write $output"
        exit 1
    }
    quit -noprompt
}

# PLANS
# The variables of a cell's namespace, its layout rules, as one dict by name
proc weakloop::draw::settings_of {cell} {
    set settings [dict create]
    foreach name [info vars ::${cell}::*] {
        dict set settings [namespace tail $name] [set $name]
    }
    return $settings
}

# Sets a local of the caller for each named key of a dict
proc weakloop::draw::take {record args} {
    foreach key $args {
        uplevel 1 [list set $key [dict get $record $key]]
    }
}

proc weakloop::draw::clamp {value low high} {
    return [expr {max($low, min($high, $value))}]
}

# GEOMETRY
proc weakloop::draw::on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc weakloop::draw::um {value} {
    return [format %.3fum [on_grid $value]]
}

proc weakloop::draw::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc weakloop::draw::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Extent of a layer within reach um of the origin
proc weakloop::draw::bbox_of {layer reach} {
    box values -${reach}um -${reach}um ${reach}um ${reach}um
    select clear
    select area $layer
    set extent [select bbox]
    select clear
    return $extent
}

# WIRES
# A wire runs centre to centre and overhangs each end by half its width.
proc weakloop::draw::vertical {layer x y1 y2 {width ""}} {
    variable wire
    if {$width eq ""} {
        set width $wire
    }
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - $width / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + $width / 2.0}]
}

proc weakloop::draw::horizontal {layer y x1 x2 {width ""}} {
    variable wire
    if {$width eq ""} {
        set width $wire
    }
    rect $layer [expr {min($x1, $x2) - $width / 2.0}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2) + $width / 2.0}] [expr {$y + $width / 2.0}]
}

# One cut a level from metal `from` to metal `to`, each upper metal with a pad
proc weakloop::draw::via_ladder {x y from to} {
    variable wire
    variable via_cut
    variable pad_length
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 1} {
            centred m1 $x $y $wire [expr {$via_cut + 0.01}]
        }
        centred via$level $x $y $via_cut $via_cut
        centred m[expr {$level + 1}] $x $y $wire $pad_length
    }
}

# Up from (x_low, y_low) to (x_high, y_high) on metal2, stepping across on metal3 at level
proc weakloop::draw::climb {x_low y_low x_high y_high level} {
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

# From metal1 at (x, y) down to the cell's lower edge on metal2
proc weakloop::draw::drop_to_edge {x y} {
    variable wire
    via_ladder $x $y 1 2
    vertical m2 $x [expr {$wire / 2.0}] $y
}

# CHANNELS
# Each net whose two ends differ in x gets its own metal3 level, a pitch apart above base in
# the order given; a net that runs straight up gets none. Gives the levels and their count.
proc weakloop::draw::channel_levels {nets low high base pitch} {
    set levels [dict create]
    set count 0
    foreach net $nets {
        dict set levels $net ""
        if {abs([dict get $low $net] - [dict get $high $net]) >= 0.001} {
            dict set levels $net [on_grid [expr {$base + [incr count] * $pitch}]]
        }
    }
    return [list $levels $count]
}

# The first two verticals on different nets that overlap in y closer than space in x, or an
# empty list; each vertical is its net, x, bottom and top
proc weakloop::draw::track_clash {verticals space} {
    foreach one $verticals {
        lassign $one net x y1 y2
        foreach other $verticals {
            lassign $other net_b x_b y1_b y2_b
            if {$net ne $net_b && abs($x - $x_b) < $space && $y1 < $y2_b && $y1_b < $y2} {
                return [list $net $net_b]
            }
        }
    }
    return {}
}

# DEVICES
# Kit defaults with no ring of its own, every gate strapped and no vias or labels of the kit's
proc weakloop::draw::device {kind w l fingers args} {
    return [dict merge [sg13g2::${kind}_defaults] [dict create \
        w $w l $l nf $fingers m 1 guard 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0] [dict create {*}$args]]
}

# A record device by its key, with the finger width the generator takes
proc weakloop::draw::record_device {key kind args} {
    global wl
    return [device $kind [expr {double($wl(${key}_w)) / $wl(${key}_fingers)}] $wl(${key}_l) \
        $wl(${key}_fingers) {*}$args]
}

# One device drawn at the origin gives its extents, strip centres, contact extent and the
# centre line of its upper gate strap (its only one when topc is 0), and is erased again.
proc weakloop::draw::probe {kind parameters} {
    set contact [dict get $sg13g2::ruleset contact_size]
    set type [expr {[string match *pmos $kind] ? "p" : "n"}]
    set ring_type [expr {$type eq "p" ? "n" : "p"}]
    box values 0um 0um 0um 0um
    sg13g2::${kind}_draw $parameters

    set found [dict create extent [bbox_of * 100] diff [bbox_of hv${type}diff 100] \
        poly [bbox_of poly 100]]
    if {$type eq "p"} {
        dict set found well [bbox_of nwell 100]
    }
    if {[dict get $parameters guard]} {
        dict set found ring [bbox_of hv${ring_type}sc 100]
    }
    lassign [bbox_of hv${type}dc 100] left bottom right top
    lassign [bbox_of pc 100] - - - gate_top
    set fingers [dict get $parameters nf]
    set step [expr {($right - $left - $contact) / $fingers}]
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend strips [on_grid [expr {$left + $contact / 2.0 + $j * $step}]]
    }
    dict set found strips $strips
    dict set found step $step
    dict set found contacts [list $left $bottom $right $top]
    dict set found strip_top $top
    dict set found strap [expr {$gate_top - $contact / 2.0}]
    dict set found strip_half [expr {$contact / 2.0 + [dict get $sg13g2::ruleset metal_surround]}]

    box values -100um -100um 100um 100um
    erase *
    select clear
    return $found
}

# The kit's generators draw only at the origin, so a device is drawn there, moved out to
# (x, y) beyond the staging offset, and unstage brings everything back once all are placed.
# Magic turns a selection about its lower left corner, so a turned device is shifted back
# to centre it on (x, y).
proc weakloop::draw::place {kind parameters x y {turn 0}} {
    variable stage
    box values 0um 0um 0um 0um
    sg13g2::${kind}_draw $parameters
    box values -100um -100um 100um 100um
    select area
    set cx 0.0
    set cy 0.0
    if {$turn} {
        lassign [select bbox] bx1 by1 bx2 by2
        clockwise 90
        lassign [select bbox] ax1 ay1 ax2 ay2
        set cx [expr {$ax1 - $by1}]
        set cy [expr {$ay1 + $bx2}]
    }
    move e [um [expr {$stage + $x - $cx}]]
    move n [um [expr {$stage + $y - $cy}]]
    select clear
}

proc weakloop::draw::unstage {} {
    variable stage
    set reach 500.0
    box values [um [expr {$stage - $reach}]] [um [expr {$stage - $reach}]] \
        [um [expr {$stage + $reach}]] [um [expr {$stage + $reach}]]
    select area
    move w [um $stage]
    move s [um $stage]
    select clear
}

# RINGS
# The kit draws its ring contacts on a 0.30 diffusion, and a 0.30 p+ ring fails TGO.f on
# one side, so every ring is painted 0.40 wide under the kit's contacts.
proc weakloop::draw::guard_ring {x1 y1 x2 y2 diffusion} {
    variable ring_diff
    set half [expr {$ring_diff / 2.0}]
    rect $diffusion [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect $diffusion [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect $diffusion [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect $diffusion [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$diffusion eq "hvnsd"} {
        sg13g2::hvnwell_draw
    } else {
        sg13g2::hvsubconn_guard_draw
    }
}

# An n+ guard ring with its n-well reaching well_over beyond the ring's outer edge
proc weakloop::draw::guard_well {x1 y1 x2 y2 well_over} {
    variable ring_diff
    set half [expr {$ring_diff / 2.0}]
    guard_ring $x1 $y1 $x2 $y2 hvnsd
    rect nwell [expr {$x1 - $half - $well_over}] [expr {$y1 - $half - $well_over}] \
        [expr {$x2 + $half + $well_over}] [expr {$y2 + $half + $well_over}]
}

# A straight tap on the centre line x from y1 to y2, as wide as a ring side, its contacts
# stopping 0.3 um short of both ends as on the kit's rings
proc weakloop::draw::tap_strip {x y1 y2 diffusion} {
    variable ring_diff
    set contact [dict get {hvnsd hvnsc hvpsd hvpsc} $diffusion]
    set half [expr {$ring_diff / 2.0}]
    set metal 0.08
    rect $diffusion [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
    rect $contact [expr {$x - $metal}] [expr {$y1 + 0.3}] [expr {$x + $metal}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x - $metal}] $y1 [expr {$x + $metal}] $y2
}

# MIRROR PAIRS
# A pair is a dict of the device kind, the parameters and probes of its upper (cascode) and
# lower (mirror) devices, the x of its diode and output columns, its rows ya and yb, the
# centre line ring_y of the ring below, the tap's diffusion, and the cell's strap_width,
# bar_drop and drain_drop.

# Column pitch of a pair and the reach of its ring west and east of a column centre
proc weakloop::draw::pair_span {upper lower ring_space} {
    variable ring_diff
    set half_ring [expr {$ring_diff / 2.0}]
    lassign [dict get $upper diff] upper_left - upper_right -
    lassign [dict get $lower diff] lower_left - lower_right -
    return [dict create \
        pitch [expr {max($upper_right - $upper_left, $lower_right - $lower_left) \
            + 2.0 * $ring_space + $ring_diff}] \
        from [expr {min($upper_left, $lower_left) - $ring_space - $half_ring}] \
        to [expr {max($upper_right, $lower_right) + $ring_space + $half_ring}]]
}

# Staged like every placement, so a cell places all its devices before it unstages
proc weakloop::draw::place_pair {pair} {
    take $pair kind upper lower diode output ya yb
    set columns [lsort -real [list $diode $output]]
    foreach parameters [list $upper $lower] y [list $ya $yb] {
        foreach x $columns {
            place $kind $parameters $x $y
        }
    }
}

# Two self-cascode mirrors side by side, cascodes above and every gate strapped on top.
# The diode column ties its cascode drain to the gates and takes the gate line down to the
# pin. The output column takes its cascode drain up on metal2 to out_top. A tap between the
# two mirrors keeps every point of them within the latch-up rule's 20 um of a tie.
proc weakloop::draw::mirror_pair {pair out_top pin_y} {
    variable wire
    take $pair upper_probe lower_probe diode output ya yb ring_y tap \
        strap_width bar_drop drain_drop
    set upper_strips [dict get $upper_probe strips]
    set lower_strips [dict get $lower_probe strips]
    set upper_reach [dict get $upper_probe strip_top]
    set lower_reach [dict get $lower_probe strip_top]
    set source_bar [expr {$ya + [lindex [dict get $upper_probe diff] 1] - $bar_drop - $wire / 2.0}]
    set upper_strap [expr {$ya + [dict get $upper_probe strap]}]
    set lower_strap [expr {$yb + [dict get $lower_probe strap]}]
    set drain_via [expr {$ya + $upper_reach - $drain_drop}]
    set half [dict get $upper_probe strip_half]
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

# PORTS
# The kit's labels sit on contacts, so each port is labelled again on metal in the top cell.
proc weakloop::draw::port_label {index name layer x1 y1 x2 y2 args} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select clear
    select area label
    port make $index
    foreach {option value} $args {
        port [string trimleft $option -] $value
    }
    select clear
}

proc weakloop::draw::fixed_bbox {width height} {
    box values 0um 0um [um $width] [um $height]
    units internal
    property FIXED_BBOX [box values]
    units microns
}

# Text of a saved cell and the um of one of its units
proc weakloop::draw::mag_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text - numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    return [list $text $scale]
}

# Centres of the port labels of a saved cell by name, in um from its origin, one pair a label
proc weakloop::draw::ports_of {path} {
    lassign [mag_text $path] text scale
    set ports [dict create]
    foreach {- x1 y1 x2 y2 name} [regexp -all -line -inline \
            {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $text] {
        dict lappend ports $name [list [expr {($x1 + $x2) * $scale / 2.0}] \
            [expr {($y1 + $y2) * $scale / 2.0}]]
    }
    return $ports
}

# Extent of the paint of a saved flat cell, in um from its origin: x1 y1 x2 y2
proc weakloop::draw::extent_of {path} {
    lassign [mag_text $path] text scale
    set rects [regexp -all -line -inline {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text]
    if {$rects eq ""} {
        error "$path holds no paint"
    }
    set xs {}
    set ys {}
    foreach {- x1 y1 x2 y2} $rects {
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [lmap value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {expr {$value * $scale}}]
}

# Width and height of a saved cell from its fixed bounding box, in um
proc weakloop::draw::size_of {path} {
    lassign [mag_text $path] text scale
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - x1 y1 x2 y2]} {
        error "$path has no fixed bounding box"
    }
    return [list [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
}

# Where the labels of a port of a saved cell meet one of its edges: x for bottom and top,
# y for west and east. Only labels within a wire of that edge count.
proc weakloop::draw::edge_pins {path name edge} {
    variable wire
    set ports [ports_of $path]
    lassign [size_of $path] width height
    set found {}
    foreach place [dict get $ports $name] {
        lassign $place x y
        switch $edge {
            bottom {if {$y <= $wire} {lappend found $x}}
            top {if {$y >= $height - $wire} {lappend found $x}}
            west {if {$x <= $wire} {lappend found $y}}
            east {if {$x >= $width - $wire} {lappend found $y}}
        }
    }
    if {$found eq ""} {
        error "$path has no $name port on its $edge edge"
    }
    return $found
}

# SUBCELLS
# A saved cell put at (x, y); gives the box it takes
proc weakloop::draw::place_cell {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    return [box values]
}

# The saved capacitor turned a quarter turn, so that its west edge with both ports faces
# south, and put at y with its top port over x where the origin allows. Gives its x span and
# top, the x of its top and bot ports and the y of both.
proc weakloop::draw::place_capacitor {cell x y} {
    set path [file join [tree] mag $cell.mag]
    set ports [ports_of $path]
    lassign [extent_of $path] - - width height
    lassign [lindex [dict get $ports top] 0] edge top
    lassign [lindex [dict get $ports bot] 0] - bot
    set x1 [on_grid [expr {max(0.0, $x - ($height - $top))}]]
    set x2 [expr {$x1 + $height}]
    box values [um $x1] [um $y] [um $x1] [um $y]
    getcell $cell 270
    return [dict create x1 $x1 x2 $x2 y2 [expr {$y + $width}] \
        top_x [expr {$x2 - $top}] bot_x [expr {$x2 - $bot}] port_y [expr {$y + $edge}]]
}
