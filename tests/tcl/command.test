package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require weakloop

# SCRATCH
set scratch [file join $root build tcltest command]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir [file dirname $scratch]

set tool [file join $root bin weakloop]

# Runs the tool from a folder and returns its exit code and what it printed
proc run_in {folder args} {
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec tclsh $::tool {*}$args < /dev/null 2>@1} output options]
    } finally {
        cd $here
    }
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# FORMS
test command-none {no command prints every command's form} -body {
    lassign [run_in $scratch] code output
    list $code [regexp -all -line {^    bin/weakloop (characterise|size|predict) } $output]
} -result {2 3}

test command-unknown {an unknown command is named and every form printed} -body {
    lassign [run_in $scratch sizes fc=1k] code output
    list $code [string match "*unknown command 'sizes'*bin/weakloop size fc=1k q=4 budget=1u*" $output]
} -result {2 1}

test command-bad-request {a bad request prints the error and that command's form only} -body {
    lassign [run_in $scratch size fc=1k q=4] code output
    list $code [string match "size: the request gives no budget*bin/weakloop size fc=1k*" $output] \
        [string match *predict* $output]
} -result {2 1 0}

test command-bad-option {an unknown option prints the command's form} -body {
    lassign [run_in $scratch predict sizing/fc1k_q4_1u.tcl -chars char] code output
    list $code [string match "predict: unknown option -chars*bin/weakloop predict RECORD*" $output]
} -result {2 1}

test command-refusal {a refused sizing exits 1 without the forms} -body {
    lassign [run_in $scratch size fc=1k q=4 budget=1n -list slow_cold,fast_wcs -out $scratch] code output
    list $code [string match *usage* $output]
} -result {1 0}

# PATHS FROM THE CALLER'S FOLDER
# The caller sits outside the project; its relative paths must land there, not in the project.
set outside [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] weakloop-command-[pid]]

test command-outside-size {-out . from a folder outside the project writes there} -setup {
    file delete -force $outside
    file mkdir $outside
} -body {
    lassign [run_in $outside size fc=1k q=4 budget=1u -list slow_cold,fast_wcs -out .] code output
    list $code [file exists [file join $outside fc1k_q4_1u.tcl]] [file exists [file join $root fc1k_q4_1u.tcl]] \
        [string match "size: wrote $outside/fc1k_q4_1u.tcl" $output]
} -result {0 1 0 1}

test command-outside-predict {a record in the caller's folder is read and predicted beside it} -body {
    lassign [run_in $outside predict fc1k_q4_1u.tcl] code output
    list $code [file exists [file join $outside fc1k_q4_1u.predict.tsv]] \
        [lindex [split [weakloop::read_text [file join $outside fc1k_q4_1u.predict.tsv]] \n] 0]
} -cleanup {
    file delete -force $outside
} -result [list 0 1 "# written by bin/weakloop predict $outside/fc1k_q4_1u.tcl"]

test command-inside-predict {a record inside the project is named from the project's root} -body {
    file copy -force [file join $root sizing fc1k_q4_1u.tcl] $scratch
    lassign [run_in $scratch predict fc1k_q4_1u.tcl] code output
    list $code $output
} -result {0 {predict: wrote build/tcltest/command/fc1k_q4_1u.predict.tsv}}

cleanupTests
