package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# SCRATCH
# The folder exists before tcltest looks at its parent, so nothing in it counts as left behind.
set scratch [file join $root build tcltest draw]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir [file dirname $scratch]
cd $root

testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)] && [info exists env(PDK)]}]
if {[testConstraint magic]} {
    set magicrc [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
}

# Runs a one-rectangle generator in Magic and returns its exit status and whether it saved
proc generator {name body} {
    set script [makeFile [string map [list @NAME@ $name @BODY@ $body @OUT@ $::scratch] {
lappend auto_path [file normalize tcl]
package require weakloop
proc build {} {
    weakloop::draw::rect m1 0 0 1 1
    @BODY@
}
weakloop::draw::generate @NAME@ build -out @OUT@
}] $name.tcl $::scratch]
    set status 0
    try {
        exec magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null > [file join $::scratch $name.log] 2>@1
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [file exists [file join $::scratch $name.mag]]]
}

test draw-generate-pass {a generator that finishes exits 0 with its cell saved} -constraints magic -body {
    generator draw_pass {}
} -result {0 1}

test draw-generate-fail {an error in the builder ends Magic with status 1 and no cell} -constraints magic -body {
    generator draw_fail {error "planted fault"}
} -result {1 0}

cleanupTests
