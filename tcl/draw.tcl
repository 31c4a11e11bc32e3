# Drawing helpers for the Magic layout generators, in um on the 5 nm grid
namespace eval weakloop::draw {
    namespace export on_grid um rect centred bbox_of vertical horizontal via_ladder \
        probe place unstage guard_ring tap_strip port_label fixed_bbox ports_of size_of extent_of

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

# DEVICES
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
