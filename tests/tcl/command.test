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
    regsub {
child process exited abnormally$} $output {} output
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# FORMS
test command-none {no command prints every command's form} -body {
    lassign [run_in $scratch] code output
    list $code [regexp -all -line {^    bin/weakloop (characterise|size|predict|name) } $output]
} -result {2 4}

test command-unknown {an unknown command is named and every form printed} -body {
    lassign [run_in $scratch sizes fc=1k] code output
    list $code [string match "*unknown command 'sizes'*bin/weakloop size fc=500 q=4 budget=1u*" $output]
} -result {2 1}

test command-bad-request {a malformed request prints the error and that command's form only} -body {
    lassign [run_in $scratch size fc=1k q=4] code output
    list $code [string match "size: the request gives no budget*bin/weakloop size fc=500*" $output] \
        [string match *predict* $output]
} -result {2 1 0}

test command-bad-option {an unknown option prints the command's form} -body {
    lassign [run_in $scratch predict sizing/fc1k_q4_1u.tcl -chars char] code output
    list $code [string match "predict: unknown option -chars*bin/weakloop predict RECORD*" $output]
} -result {2 1}

# The usage text's own example is run as typed, up to its first optional part.
test command-usage-example {the size form's example runs as typed} -setup {
    set folder [file join $scratch example]
    file delete -force $folder
    file mkdir $folder
} -body {
    lassign [run_in $folder] code output
    regexp -line {^    bin/weakloop (size [^\[]*)} $output - example
    lassign [run_in $folder {*}[string trim $example]] code output
    list $code [glob -nocomplain -tails -directory $folder */*.tcl] [lindex [split $output \n] end]
} -result {0 my_sizing/fc500_q4_1u.tcl {size: wrote build/tcltest/command/example/my_sizing/fc500_q4_1u.tcl}}

# BAD REQUESTS
# Every request that the tool will not serve exits with one status and writes nothing.
test command-bad-requests {malformed, out of range, suffix-misread and unmeetable requests all exit 2} -setup {
    set folder [file join $scratch bad]
    file delete -force $folder
    file mkdir $folder
} -body {
    set codes {}
    foreach request {
        {fc=abc q=4 budget=1u} {fc=1k q=4} {fc=1k q=4 budget=1u q=5} {fc=1k q=4 budget=1u width=2}
        {fc=1M q=4 budget=1u} {fc=20000.0001 q=4 budget=1u} {fc=1k q=4M budget=1u} {fc=1k q=4 budget=1M}
        {fc=1k q=4 budget=1G} {fc=1k q=4 budget=1e300} {fc=1k q=4 budget=-1u} {fc=1k q=4 budget=1e400}
        {fc=1k q=4 budget=1u} {fc=1k q=4 budget=1n -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0} {fc=1k q=4 budget=1u -list fast}
    } {
        lassign [run_in $folder size {*}$request -out out] code
        lappend codes $code
    }
    list [lsort -unique $codes] [glob -nocomplain -directory $folder *]
} -result {2 {}}

test command-overwrite {an existing record is kept unless -force is given} -setup {
    set folder [file join $scratch overwrite]
    file delete -force $folder
    file mkdir $folder
} -body {
    set request {size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0 -out out}
    lassign [run_in $folder {*}$request] first
    set path [file join $folder out fc1k_q4_1u.tcl]
    set channel [open $path a]
    puts $channel "# kept"
    close $channel
    lassign [run_in $folder {*}$request] second output
    set kept [string match "*# kept*" [weakloop::read_text $path]]
    lassign [run_in $folder {*}$request -force] third
    list $first $second $output $kept [string match "*# kept*" [weakloop::read_text $path]] $third
} -result {0 2 {size: build/tcltest/command/overwrite/out/fc1k_q4_1u.tcl exists; give -force to write it again} 1 0 0}

test command-committed-record {the committed record is not overwritten by a request without -out} -body {
    set before [weakloop::read_text [file join $root sizing fc1k_q4_1u.tcl]]
    lassign [run_in $scratch size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0] code output
    list $code $output [string equal $before [weakloop::read_text [file join $root sizing fc1k_q4_1u.tcl]]]
} -result {2 {size: sizing/fc1k_q4_1u.tcl exists; give -force to write it again} 1}

# A LINK TO THE TOOL
test command-link {the tool run through a chain of two links finds its package} -setup {
    set folder [file join $scratch link]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder weakloop] $tool
    file link -symbolic [file join $folder again] weakloop
} -body {
    set here [pwd]
    cd $folder
    try {
        set found [exec tclsh again name fc=1k q=4 budget=1u 2>@1]
    } finally {
        cd $here
    }
    set found
} -result fc1k_q4_1u

# PATHS FROM THE CALLER'S FOLDER
# A path given on the command line lands in the caller's folder, never in the project's root.
test command-outside-size {-out . from another folder writes there} -setup {
    set outside [file join $scratch outside]
    file delete -force $outside
    file mkdir $outside
} -body {
    lassign [run_in $outside size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0 -out .] code output
    list $code [file exists [file join $outside fc1k_q4_1u.tcl]] [file exists [file join $root fc1k_q4_1u.tcl]] \
        [lindex [split $output \n] end]
} -result {0 1 0 {size: wrote build/tcltest/command/outside/fc1k_q4_1u.tcl}}

test command-outside-predict {a record in the caller's folder is read and predicted beside it} -body {
    lassign [run_in $outside predict fc1k_q4_1u.tcl] code output
    list $code [file exists [file join $outside fc1k_q4_1u.predict.tsv]] \
        [lindex [split [weakloop::read_text [file join $outside fc1k_q4_1u.predict.tsv]] \n] 0]
} -result {0 1 {# written by bin/weakloop predict build/tcltest/command/outside/fc1k_q4_1u.tcl}}

# The same proc in tclsh, Magic and xschem, each started in a scratch folder: an absolute record,
# a node table that lies only in that folder, and the tool's own defaults for the rest.
proc caller_script {folder} {
    file copy -force [file join $::root sizing fc1k_q4_1u.tcl] [file join $folder R.tcl]
    file copy -force [file join $::root layout wl_lpf1.nodes.tsv] [file join $folder mine.nodes.tsv]
    set script [file join $folder predict.tcl]
    set channel [open $script w]
    puts $channel [string map [list ROOT $::root RECORD [file join $folder R.tcl]] {
        lappend auto_path ROOT/tcl
        package require weakloop
        set code [catch {weakloop::predict::predict RECORD -out mine.predict.tsv -nodes mine.nodes.tsv} found]
        set channel [open result.txt w]
        puts $channel "$code $found"
        close $channel
    }]
    close $channel
    return $script
}

proc caller_result {folder} {
    list [string trim [weakloop::read_text [file join $folder result.txt]]] \
        [string equal [lrange [split [weakloop::read_text [file join $folder mine.predict.tsv]] \n] 1 end] \
            [lrange [split [weakloop::read_text [file join $::root sizing fc1k_q4_1u.predict.tsv]] \n] 1 end]]
}

foreach {host command} {
    tclsh {exec tclsh $script}
    magic {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $script << "quit -noprompt\n"}
    xschem {exec xschem -q -x --script $script}
} {
    test command-caller-$host "predict in $host from a scratch folder reads the caller's paths and the tool's defaults" -setup {
        set folder [file join $scratch caller_$host]
        file delete -force $folder
        file mkdir $folder
        set script [caller_script $folder]
    } -body {
        set here [pwd]
        cd $folder
        try {
            eval $command
        } finally {
            cd $here
        }
        caller_result $folder
    } -result {{0 mine.predict.tsv} 1}
}

test command-inside-predict {a record inside the project is named from the project's root} -body {
    file copy -force [file join $root sizing fc1k_q4_1u.tcl] $scratch
    lassign [run_in $scratch predict fc1k_q4_1u.tcl] code output
    list $code $output
} -result {0 {predict: wrote build/tcltest/command/fc1k_q4_1u.predict.tsv}}

# ANOTHER KIT
# xschem sends its own output to /dev/null when its input is not a terminal, so the refusal is
# read under script, which gives it one.
test command-xschem-other-kit {xschem refuses the schematics under another kit's PDK and writes no netlist} -setup {
    set folder [file join $scratch nokit]
    file delete -force $folder
    file mkdir $folder
} -body {
    set command "env PDK=nokit xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] -o $folder -N wl_top.spice [file join $root xschem wl_top.sch]"
    set code [catch {exec script -qec $command /dev/null < /dev/null} output]
    list $code [string match "*PDK is 'nokit'*PDK=ihp-sg13g2*" $output] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test command-make-other-kit {make refuses another kit's PDK before it builds anything} -body {
    set code [catch {exec make -C $root PDK=nokit -n netlist 2>@1} output]
    list $code [string match "*PDK is 'nokit'; the project needs PDK=ihp-sg13g2*" $output]
} -result {1 1}

cleanupTests
