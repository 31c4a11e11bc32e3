# Drawing helpers for the Magic layout generators, in um on the 5 nm grid
namespace eval weakloop::draw {
    namespace export on_grid um rect centred bbox_of
}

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
