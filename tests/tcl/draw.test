package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]

package require weakloop

# SCRATCH
# The folder exists before tcltest looks at its parent, so nothing in it counts as left behind.
set scratch [file join $root build tcltest draw]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir [file dirname $scratch]
cd $root

# SAVED CELLS
# A cell saved at half-grid scale, with one port in two labels and one in a single label
set saved [makeFile {magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 60 2000
<< labels >>
rlabel metal2 0 0 60 60 0 r
port 1 nsew
rlabel metal2 0 1940 60 2000 0 r
port 1 nsew
rlabel metal3 3000 1000 3060 1060 0 iout
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 4000 2000
<< end >>} saved.mag $scratch]

test draw-ports-of {each label of a port gives its centre in um} -body {
    set ports [weakloop::draw::ports_of $saved]
    list [dict get $ports r] [dict get $ports iout]
} -result {{{0.15 0.15} {0.15 9.85}} {{15.15 5.15}}}

test draw-size-of {the fixed bounding box gives width and height in um} -body {
    weakloop::draw::size_of $saved
} -result {20.0 10.0}

test draw-size-of-missing {a cell with no fixed bounding box is refused} -body {
    weakloop::draw::size_of [makeFile "magic\ntech ihp-sg13g2\n<< end >>" bare.mag $scratch]
} -returnCodes error -match glob -result {*has no fixed bounding box}

# Two rectangles on two layers at half-grid scale, x from -200 to 3000 units and y from -40
# to 2000, 0.005 um each; the label beyond them is no paint
test draw-extent-of {the paint of a flat cell spans its rectangles in um} -body {
    weakloop::draw::extent_of [makeFile {magic
tech ihp-sg13g2
magscale 1 2
<< metal2 >>
rect -200 0 60 2000
<< metal3 >>
rect 100 -40 3000 500
<< labels >>
rlabel metal3 9000 9000 9060 9060 0 far
<< end >>} paint.mag $scratch]
} -result {-1.0 -0.2 15.0 10.0}

test draw-extent-of-empty {a cell with no paint is refused} -body {
    weakloop::draw::extent_of [makeFile "magic\ntech ihp-sg13g2\n<< end >>" empty.mag $scratch]
} -returnCodes error -match glob -result {*holds no paint}

test draw-edge-pins {a port's labels on the named edge give their x} -body {
    list [weakloop::draw::edge_pins $saved r bottom] [weakloop::draw::edge_pins $saved r top]
} -result {0.15 0.15}

test draw-edge-pins-missing {a port with no label on the named edge is refused} -body {
    weakloop::draw::edge_pins $saved iout east
} -returnCodes error -match glob -result {*has no iout port on its east edge}

# PLANS
test draw-take {each named key of a dict becomes a local} -body {
    apply {{} {
        weakloop::draw::take {ya 1.5 yb 0.5 ym 3.0} yb ya
        list $ya $yb [info exists ym]
    }}
} -result {1.5 0.5 0}

test draw-channel-levels {only nets that step across get a level, in the order given} -body {
    weakloop::draw::channel_levels {z r g3} {z 4.0 r 2.0 g3 9.0} {z 7.0 r 2.0 g3 6.0} 10.0 0.8
} -result {{z 10.8 r {} g3 11.6} 2}

test draw-track-clash {two nets overlapping in y closer than the space clash} -body {
    list [weakloop::draw::track_clash {{z 1.0 0 10} {r 1.5 5 20}} 0.6] \
        [weakloop::draw::track_clash {{z 1.0 0 10} {r 1.5 10 20}} 0.6] \
        [weakloop::draw::track_clash {{z 1.0 0 10} {z 1.2 0 10} {r 2.0 0 10}} 0.6]
} -result {{z r} {} {}}

# GENERATORS IN MAGIC
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)] && [info exists env(PDK)]}]
if {[testConstraint magic]} {
    set magicrc [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
}

# Runs a one-rectangle generator in Magic and returns its exit status and whether it saved
proc generator {name body {record sizing/fc1k_q4_1u.tcl}} {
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
        exec env WL_RECORD=$record magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null > [file join $::scratch $name.log] 2>@1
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

test draw-generate-no-record {a generator run without WL_RECORD ends Magic with status 1, naming it} -constraints magic -body {
    list {*}[generator draw_no_record {} {}] [string match "*WL_RECORD is not set*" [weakloop::read_text [file join $::scratch draw_no_record.log]]]
} -result {1 0 1}

cleanupTests
