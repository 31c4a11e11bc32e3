package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname [file dirname $here]] build tcltest]
file mkdir $scratch

# Each test file scratches in a folder of its own name, made here first so that tcltest does
# not count it as left behind.
foreach path [glob -directory $here *.test] {
    file mkdir [file join $scratch [file rootname [file tail $path]]]
}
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
