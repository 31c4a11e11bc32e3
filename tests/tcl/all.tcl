package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname [file dirname $here]] build tcltest]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
runAllTests
if {$failed > 0} {
    exit 1
}
