lappend auto_path [file normalize tcl]
package require weakloop

namespace eval wl_cap {
    namespace import ::weakloop::draw::*

    # GEOMETRY (um, from the array centre)
    variable plate_margin 0.6       ;# generator's Metal5 beyond MIM
    variable contact_inset 0.2      ;# generator's TopMetal1 inside MIM
    variable gap_x 2.0              ;# MIM to MIM between the columns
    variable gap_y 5.0              ;# MIM to MIM between the rows, holds the spines
    variable spine 2.0
    variable hub_overlap 2.0        ;# hub over each plate corner, both ways
    variable pad 2.14
    variable cut 1.5
    variable column_space 1.8       ;# TopMetal1 plate to the port column
    variable port_space 1.4         ;# Metal5 island of top to the bottom spine

    variable origin_x 0.0
    variable origin_y 0.0
}

# Coordinates are written from the array centre and moved so that the cell starts at the origin.
proc wl_cap::shape {layers x1 y1 x2 y2} {
    variable origin_x
    variable origin_y
    foreach layer $layers {
        rect $layer [expr {$x1 + $origin_x}] [expr {$y1 + $origin_y}] \
            [expr {$x2 + $origin_x}] [expr {$y2 + $origin_y}]
    }
}

proc wl_cap::square {layers x y half} {
    shape $layers [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wl_cap::build {} {
    namespace upvar [namespace current] plate_margin plate_margin contact_inset contact_inset \
        gap_x gap_x gap_y gap_y spine spine hub_overlap hub_overlap pad pad cut cut \
        column_space column_space port_space port_space origin_x origin_x origin_y origin_y
    set side $::wl(cap_side)

    set pitch_x [expr {$side + $gap_x}]
    set pitch_y [expr {$side + $gap_y}]
    set plate_half [expr {$side / 2.0 + $plate_margin}]
    set pad_half [expr {$pad / 2.0}]
    set cut_half [expr {$cut / 2.0}]
    set top_inner_x [expr {$gap_x / 2.0 + $contact_inset}]
    set top_inner_y [expr {$gap_y / 2.0 + $contact_inset}]
    set bot_inner_x [expr {$gap_x / 2.0 - $plate_margin}]
    set bot_inner_y [expr {$gap_y / 2.0 - $plate_margin}]
    set pad_x [expr {-($gap_x / 2.0 + $side - $contact_inset + $column_space + $pad_half)}]
    set pad_y [expr {$spine / 2.0 + $port_space + $pad_half}]
    set west [expr {$pad_x - $pad_half}]
    set origin_x [expr {-$west}]
    set origin_y [expr {$pitch_y / 2.0 + $plate_half}]

    # UNITS
    set unit [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
    load wl_cap_array
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            set x [um [expr {$sx * $pitch_x / 2.0 - $plate_half + $origin_x}]]
            set y [um [expr {$sy * $pitch_y / 2.0 - $plate_half + $origin_y}]]
            box values $x $y $x $y
            getcell $unit
        }
    }

    # TOP PLATE HUB AND SPINE
    # Each unit joins the hub at its inner corner only, and the four joints are mirror images.
    shape m6 [expr {-$top_inner_x - $hub_overlap}] [expr {-$top_inner_y - $hub_overlap}] \
        [expr {$top_inner_x + $hub_overlap}] [expr {$top_inner_y + $hub_overlap}]
    shape m6 $west [expr {-$spine / 2.0}] 0 [expr {$spine / 2.0}]
    shape m6 $west [expr {-$spine / 2.0}] [expr {$pad_x + $pad_half}] $pad_y

    # BOTTOM PLATE HUB AND SPINE
    shape m5 [expr {-$bot_inner_x - $hub_overlap}] [expr {-$bot_inner_y - $hub_overlap}] \
        [expr {$bot_inner_x + $hub_overlap}] [expr {$bot_inner_y + $hub_overlap}]
    shape m5 $west [expr {-$spine / 2.0}] 0 [expr {$spine / 2.0}]
    shape m5 $west [expr {-$pad_y}] [expr {$pad_x + $pad_half}] [expr {$spine / 2.0}]

    # PORT STACKS
    square {m6 m5 m4 m3} $pad_x $pad_y $pad_half
    square {via5 via4 via3} $pad_x $pad_y $cut_half
    square {m5 m4 m3} $pad_x -$pad_y $pad_half
    square {via4 via3} $pad_x -$pad_y $cut_half

    # PORTS
    set index 0
    foreach {name y} [list top $pad_y bot -$pad_y] {
        square m3 $pad_x $y $pad_half
        port_label [incr index] $name m3 [expr {$pad_x - $pad_half + $origin_x}] \
            [expr {$y - $pad_half + $origin_y}] [expr {$pad_x + $pad_half + $origin_x}] \
            [expr {$y + $pad_half + $origin_y}] -class inout -use signal
    }

    # FLAT CELL
    select top cell
    flatten wl_cap
    load wl_cap
}

weakloop::draw::generate wl_cap wl_cap::build -work {}
