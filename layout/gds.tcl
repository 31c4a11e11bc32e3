# Writes build/gds/CELL.gds from build/mag/CELL.mag, for the project's own layout checks
addpath build/mag
set cell $::env(WL_CELL)
if {[catch {load $cell; gds write build/gds/$cell.gds} message]} {
    puts stderr "gds: $cell: $message"
}
quit -noprompt
