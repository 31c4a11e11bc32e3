# tclsh tcl/write_record.tcl RECORD OUT: checks a sizing record and writes the benches' SPICE parameters
lappend auto_path [file dirname [file normalize [info script]]]
package require weakloop

lassign $argv record out
if {[catch {weakloop::record::spice $record} text]} {
    puts stderr $text
    exit 1
}
set channel [open $out w]
puts -nonewline $channel $text
close $channel
