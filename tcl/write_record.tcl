# tclsh tcl/write_record.tcl RECORD FOLDER: checks a sizing record and writes the benches' SPICE
# parameters (FOLDER/params.spice) and a JSON copy for the Python benches (FOLDER/record.json)
lappend auto_path [file dirname [file normalize [info script]]]
package require weakloop

lassign $argv path folder
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/write_record.tcl RECORD FOLDER"
    exit 2
}
if {[catch {
    set record [weakloop::record::load $path]
    set texts [list params.spice [weakloop::record::spice $path $record] record.json [weakloop::record::json $path $record]]
} message]} {
    puts stderr $message
    exit 1
}
file mkdir $folder
foreach {name text} $texts {
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}
