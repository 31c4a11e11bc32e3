lappend auto_path [file normalize tcl]
package require weakloop
weakloop::record::publish [weakloop::record::path]

# GEOMETRY (um, from the array centre)
set side $::wl(cap_side)
set plate_margin 0.6       ;# generator's Metal5 beyond MIM
set contact_inset 0.2      ;# generator's TopMetal1 inside MIM
set gap_x 2.0              ;# MIM to MIM between the columns
set gap_y 5.0              ;# MIM to MIM between the rows, holds the spines
set spine 2.0
set hub_overlap 2.0        ;# hub over each plate corner, both ways
set pad 2.14
set cut 1.5
set column_space 1.8       ;# TopMetal1 plate to the port column
set port_space 1.4         ;# Metal5 island of top to the bottom spine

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

# Coordinates are written from the array centre and moved so that the cell starts at the origin.
set origin_x [expr {-$west}]
set origin_y [expr {$pitch_y / 2.0 + $plate_half}]

proc at {value offset} {
    return [format %.3fum [expr {$value + $offset}]]
}

proc rect {layers x1 y1 x2 y2} {
    global origin_x origin_y
    box values [at $x1 $origin_x] [at $y1 $origin_y] [at $x2 $origin_x] [at $y2 $origin_y]
    foreach layer $layers {
        paint $layer
    }
}

proc square {layers x y half} {
    rect $layers [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# UNITS
set unit [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
load wl_cap_array
foreach sx {-1 1} {
    foreach sy {-1 1} {
        set x [expr {$sx * $pitch_x / 2.0 - $plate_half}]
        set y [expr {$sy * $pitch_y / 2.0 - $plate_half}]
        box values [at $x $origin_x] [at $y $origin_y] [at $x $origin_x] [at $y $origin_y]
        getcell $unit
    }
}

# TOP PLATE HUB AND SPINE
# Each unit joins the hub at its inner corner only, and the four joints are mirror images.
rect m6 [expr {-$top_inner_x - $hub_overlap}] [expr {-$top_inner_y - $hub_overlap}] \
    [expr {$top_inner_x + $hub_overlap}] [expr {$top_inner_y + $hub_overlap}]
rect m6 $west [expr {-$spine / 2.0}] 0 [expr {$spine / 2.0}]
rect m6 $west [expr {-$spine / 2.0}] [expr {$pad_x + $pad_half}] $pad_y

# BOTTOM PLATE HUB AND SPINE
rect m5 [expr {-$bot_inner_x - $hub_overlap}] [expr {-$bot_inner_y - $hub_overlap}] \
    [expr {$bot_inner_x + $hub_overlap}] [expr {$bot_inner_y + $hub_overlap}]
rect m5 $west [expr {-$spine / 2.0}] 0 [expr {$spine / 2.0}]
rect m5 $west [expr {-$pad_y}] [expr {$pad_x + $pad_half}] [expr {$spine / 2.0}]

# PORT STACKS
square {m6 m5 m4 m3} $pad_x $pad_y $pad_half
square {via5 via4 via3} $pad_x $pad_y $cut_half
square {m5 m4 m3} $pad_x -$pad_y $pad_half
square {via4 via3} $pad_x -$pad_y $cut_half

# PORTS
set index 0
foreach {name y} [list top $pad_y bot -$pad_y] {
    square m3 $pad_x $y $pad_half
    label $name c m3
    port make [incr index]
    port class inout
    port use signal
}

# FLAT CELL
select top cell
flatten wl_cap
load wl_cap
save build/mag/wl_cap.mag
quit -noprompt
