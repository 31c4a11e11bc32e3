# tclsh tcl/write_hand.tcl HAND_FILE OUT: checks the hand numbers and writes them as SPICE parameters
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require weakloop

lassign $argv hand out
if {[catch {weakloop::hand::spice $hand} text]} {
    puts stderr $text
    exit 1
}
set channel [open $out w]
puts -nonewline $channel $text
close $channel
