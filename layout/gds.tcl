# Writes TREE/gds/CELL.gds from TREE/mag/CELL.mag, for the project's own layout checks
set tree [expr {[info exists ::env(WL_TREE)] && $::env(WL_TREE) ne "" ? $::env(WL_TREE) : "build"}]
addpath $tree/mag
set cell $::env(WL_CELL)
if {[catch {load $cell; gds write $tree/gds/$cell.gds} message]} {
    puts stderr "gds: $cell: $message"
}
quit -noprompt
