package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]

package require weakloop

# SCRATCH
# The folder exists before tcltest looks at its parent, so nothing in it counts as left behind.
set scratch [file join $root build tcltest size]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir [file dirname $scratch]
cd $root

proc within {value expected fraction} {
    expr {abs($value / $expected - 1.0) <= $fraction}
}

# The default request lists the two cold crossings with wcs passives, where the class A margin
# falls short; every other request in these tests is sized the same way.
set listed {-list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0}

# Sizes a request into a folder of its own and returns the file list, or the error
proc size_into {name args} {
    set out [file join $::scratch size_$name]
    file delete -force $out
    set code [catch {weakloop::size::size {*}$args -out $out} message]
    return [list $code $message [glob -nocomplain -directory $out *]]
}

proc size_listed {name args} {
    size_into $name {*}$args {*}$::listed
}

# HAND CALCULATION
# 2 pi x 1000 Hz x 1.55 x 25.865 mV x 5 pF = 1.2595 nA
test size-ib {Ib at 1 kHz, 5 pF, n 1.55, 27 C is 1.26 nA within 1%} -body {
    within [weakloop::model::bias_current 1000 1.55 27 5e-12] 1.26e-9 0.01
} -result 1

test size-ib-factor {an Ib that lost its 2 pi would fail the same test} -body {
    within [expr {[weakloop::model::bias_current 1000 1.55 27 5e-12] / (2 * acos(-1))}] 1.26e-9 0.01
} -result 0

test size-unity {the lossless integrator's unity-gain frequency returns fc} -body {
    set ib [weakloop::model::bias_current 2500 1.6 85 5.5e-12]
    within [weakloop::model::unity_frequency $ib 5.5e-12 1.6 85] 2500 1e-9
} -result 1

# Two equal sections of high Q meet at -1.5 dB each, so the channel's bandwidth is
# sqrt(sqrt(2) - 1) = 0.6436 of one section's and its Q is 1.554 times theirs.
test size-channel-q-equal {two equal sections of Q 10 give a channel Q of 15.5} -body {
    within [weakloop::model::channel_q 10 10] 15.54 0.01
} -result 1

test size-channel-q-solved {section 1's Q gives the requested channel Q} -body {
    set q1 [weakloop::model::section_1_q 4 0.9]
    list [within [weakloop::model::channel_q $q1 0.9] 4 1e-6] [expr {$q1 < 4}]
} -result {1 1}

# WORST AND LEAST, BOTH ORDERS
test size-largest {the largest of unequal values in both orders} -body {
    list [weakloop::model::largest {tt 0.66 slow 0.71 fast 0.58}] [weakloop::model::largest {fast 0.58 slow 0.71 tt 0.66}]
} -result {{slow 0.71} {slow 0.71}}

test size-smallest {the smallest of unequal values in both orders} -body {
    list [weakloop::model::smallest {tt 1.0 fast 0.87 slow 1.07}] [weakloop::model::smallest {slow 1.07 fast 0.87 tt 1.0}]
} -result {{fast 0.87} {fast 0.87}}

# CLASS A
# The first plan: 150 nA input, 100 nA IDC a section, no input bias of section 2's own.
test size-first-plan {the first plan's biases are refused, naming the state that goes negative} -body {
    set biases [dict create input_peak 30e-9 margin 0.2 q1 3.8 q2 0.9 ratio [expr {1.0 / (3.8 * 0.9)}] \
        iin1 150e-9 idc1 100e-9 iin2 0.0 idc2 100e-9]
    weakloop::model::class_a $biases {tt 1.0}
} -returnCodes error -match glob -result {*section 2 lossless state Ix goes negative*}

test size-class-a-inside {the sized biases hold class A with their margin at the lowest scale} -body {
    weakloop::model::class_a [weakloop::model::biases 3.8 0.9 0.87 30e-9 0.2] {fast 0.87 tt 1.0 slow 1.07}
} -result {}

test size-class-a-outside {the same biases 0.1% lower break the margin} -body {
    set biases [weakloop::model::biases 3.8 0.9 0.87 30e-9 0.2]
    weakloop::model::class_a $biases {fast 0.8691 tt 1.0}
} -returnCodes error -match glob -result {*keeps * nA at corner fast, less than its margin*}

# REQUESTS
test size-fc-low-inside {fc = 50 passes the request's range} -body {
    dict get [weakloop::request::parse {fc=50 q=4 budget=1u}] fc
} -result 50.0

test size-fc-low-outside {fc = 49.9 is refused and nothing is written} -body {
    lassign [size_listed fc49 fc=49.9 q=4 budget=1u] code message files
    list $code [string equal $message {size: fc = 49.9 Hz, which lies below the lowest fc the tool sizes, 50 Hz}] $files
} -result {1 1 {}}

test size-fc-high-inside {fc = 20k passes the request's range} -body {
    dict get [weakloop::request::parse {fc=20k q=4 budget=1u}] fc
} -result 20000.0

test size-fc-high-outside {fc = 20.1k is refused} -body {
    lrange [size_listed fc20k1 fc=20.1k q=4 budget=2u] 0 0
} -result 1

test size-q-low-inside {Q = 0.5 is sized} -body {
    lindex [size_listed q05 fc=1k q=0.5 budget=1u] 0
} -result 0

test size-q-low-outside {Q = 0.49 is refused} -body {
    lassign [size_listed q049 fc=1k q=0.49 budget=1u] code message files
    list $code [string equal $message {size: q = 0.49, which lies below the lowest Q the tool sizes, 0.5}] $files
} -result {1 1 {}}

test size-q-high-inside {Q = 10 passes the request's range} -body {
    dict get [weakloop::request::parse {fc=1k q=10 budget=1u}] q
} -result 10.0

test size-q-high-outside {Q = 10.1 is refused} -body {
    lrange [size_listed q101 fc=1k q=10.1 budget=2u] 0 0
} -result 1

# The largest supply of the corners and of the crossings, from the committed predictions
proc greatest_supply {kind} {
    set corners [lindex [weakloop::corners signoff/channel.limits.toml char/crossings.toml] 1]
    set greatest 0.0
    foreach row [weakloop::read_table sizing/fc1k_q4_1u.predict.tsv] {
        foreach corner $corners {
            if {[dict get $corner name] eq [dict get $row corner] && [dict get $corner kind] eq $kind} {
                set greatest [expr {max($greatest, [dict get $row supply_ua] * 1e-6)}]
            }
        }
    }
    return $greatest
}

test size-budget-inside {a budget just above the largest supply of corners and crossings is met} -body {
    lindex [size_listed budget_in fc=1k q=4 budget=[format %.6e [expr {[greatest_supply crossing] * 1.001}]]] 0
} -result 0

test size-budget-crossing {a budget met at every corner but not at a crossing is refused, naming the crossing} -body {
    set budget [expr {[greatest_supply crossing] * 0.999}]
    lassign [size_listed budget_cross fc=1k q=4 budget=[format %.6e $budget]] code message files
    list [expr {$budget > [greatest_supply spec]}] $code \
        [string match {*at crossing slow_bcs: the channel needs * uA at slow_bcs, over the budget*} $message] $files
} -result {1 1 1 {}}

test size-budget-outside {a budget just below the worst corner's supply cannot be met, and nothing is written} -body {
    set worst [dict get [weakloop::record::load sizing/fc1k_q4_1u.tcl] supply_worst]
    lassign [size_listed budget_out fc=1k q=4 budget=[format %.6e [expr {$worst * 0.999}]]] code message files
    list $code [string match "*\n  the channel needs * uA at slow, over the budget*" $message] $files
} -result {1 1 {}}

# CROSSINGS
test size-crossing-refused {the default request without its list is refused, naming both crossings} -body {
    lassign [size_into unlisted fc=1k q=4 budget=1u] code message files
    list $code [string match {*at crossing slow_cold: section 1 output IDC keeps 2.6 nA*at crossing fast_wcs:*} $message] $files
} -result {1 1 {}}

test size-crossing-one {listing one of the two crossings still refuses the other} -body {
    lassign [size_into one fc=1k q=4 budget=1u -list slow_cold] code message files
    list $code [string match {*at crossing fast_wcs:*} $message] [string match {*slow_cold*} [lrange [split $message "\n"] 0 end-2]] $files
} -result {1 1 0 {}}

test size-crossing-record {a listed crossing is named in the record with its reasons} -body {
    lassign [size_listed record fc=1k q=4 budget=1u] code path
    set record [weakloop::record::load $path]
    list $code [dict keys [dict get $record listed]] [lindex [split [weakloop::read_text $path] \n] 0]
} -result {0 {slow_cold fast_wcs fast_hot_3v0 fast_hot_bcs} {# written by bin/weakloop size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0}}

test size-list-spec-corner {a corner of the specification cannot be listed} -body {
    lrange [size_into list_spec fc=1k q=4 budget=1u -list slow_cold,fast] 0 1
} -result {1 {size: -list names fast, a corner of the specification; only a crossing may be listed}}

test size-list-needless {a crossing where every condition holds cannot be listed} -body {
    lrange [size_into list_needless fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0,slow_bcs] 0 1
} -result {1 {size: -list names slow_bcs, where every condition holds}}

test size-list-unknown {an unknown crossing cannot be listed} -body {
    lrange [size_into list_unknown fc=1k q=4 budget=1u -list slow_cold,nocorner] 0 1
} -result {1 {size: -list names nocorner, which is not a corner or crossing}}

# fc 2.5 kHz at Q 4 passes every corner of the specification but needs over 1 uA at the hot
# crossings, where the tree runs 1.31 times its tt currents; slow_bcs is the one the default list leaves.
test size-crossing-only {a request that fails at a crossing only is refused, naming it} -body {
    lassign [size_listed fc2k5 fc=2.5k q=4 budget=1u] code message files
    list $code [regexp {\n  at crossing slow_bcs: the channel needs 1\.\d+ uA at slow_bcs} $message] $files
} -result {1 1 {}}

test size-garbled-fc {fc=abc is refused, listing the suffixes} -body {
    lrange [size_into abc fc=abc q=4 budget=1u] 0 1
} -result {1 {size: fc = 'abc' is not a number (a plain or e-notation number, with one of the suffixes f, p, n, u, m, k, meg, g)}}

test size-garbled-q {q= is refused} -body {
    lrange [size_into empty fc=1k q= budget=1u] 0 1
} -match glob -result {1 {size: q = '' is not a number *}}

test size-garbled-budget {budget=-1 is refused} -body {
    lrange [size_into negative fc=1k q=4 budget=-1] 0 1
} -result {1 {size: budget = -1 A, which is not a positive current}}

test size-infinite {budget=1e400 is refused} -body {
    lrange [size_into infinite fc=1k q=4 budget=1e400] 0 1
} -result {1 {size: budget = '1e400' is not a finite number}}

test size-milli {fc=1M is read as milli and says so} -body {
    lrange [size_into milli fc=1M q=4 budget=1u] 0 1
} -result {1 {size: fc = 1M, read as 0.001 Hz (M is milli, as in SPICE; mega is meg), which lies below the lowest fc the tool sizes, 50 Hz}}

test size-meg {fc=1meg is a megahertz} -body {
    lrange [size_into meg fc=1meg q=4 budget=1u] 0 1
} -result {1 {size: fc = 1meg, read as 1000000 Hz, which lies above the highest fc the tool sizes, 20000 Hz}}

test size-missing-key {a request without a budget is refused} -body {
    lrange [size_into nobudget fc=1k q=4] 0 1
} -result {1 {size: the request gives no budget}}

# NAMES
test size-name-spelling {one sizing gets one name whatever the spelling} -body {
    set names {}
    foreach words {{fc=1k q=4 budget=1u} {fc=1000 q=4 budget=1e-6} {fc=1K q=4.0 budget=1000n}} {
        lappend names [weakloop::request::name [weakloop::request::parse $words]]
    }
    lsort -unique $names
} -result fc1k_q4_1u

test size-name-fractions {fractions and other decades are spelled with p and the nearest suffix} -body {
    lmap words {{fc=2.5k q=6 budget=1.5u} {fc=200 q=0.5 budget=500n} {fc=20k q=10 budget=2u}} {
        weakloop::request::name [weakloop::request::parse $words]
    }
} -result {fc2p5k_q6_1p5u fc200_q0p5_500n fc20k_q10_2u}

test size-name-unique {requests that differ past the sixth figure get names of their own} -body {
    lmap words {{fc=1000.0004 q=4 budget=1u} {fc=1k q=4.0000004 budget=1u} {fc=1k q=4 budget=1.0000001u}} {
        weakloop::request::name [weakloop::request::parse $words]
    }
} -result {fc1p0000004k_q4_1u fc1k_q4p0000004_1u fc1k_q4_1p0000001u}

# A name is read back into the parsed value, digit for digit, whatever the value.
test size-name-reads-back {every name's parts read back as the parsed values} -body {
    set misses {}
    foreach fc {50 99.99 1000 1000.0004 3333.3333333333 19999.999999999} {
        foreach budget {1e-9 1.5e-7 9.999999999e-6 3.3333333333333e-7} {
            set request [weakloop::request::parse [list fc=$fc q=4 budget=$budget]]
            regexp {^fc(.*)_q(.*)_(.*)$} [weakloop::request::name $request] - fc_text - budget_text
            foreach {key text} [list fc $fc_text budget $budget_text] {
                set text [string map {p . m -} $text]
                regexp {^(.*?)([kunp]?)$} $text - number suffix
                set exponent [dict get {{} 0 k 3 u -6 n -9 p -12} $suffix]
                if {[string first . $number] == [string length $number] - 1} {
                    set number [string trimright $number .]
                }
                if {double("${number}e$exponent") != [dict get $request $key]} {
                    lappend misses $key=[dict get $request ${key}_text]
                }
            }
        }
    }
    set misses
} -result {}

test size-budget-most-inside {a budget of 10u is read} -body {
    expr {[dict get [weakloop::request::parse {fc=1k q=4 budget=10u}] budget] == 1e-5}
} -result 1

test size-budget-most-outside {a budget just above 10u is refused, saying how it was read} -body {
    list [catch {weakloop::request::parse {fc=1k q=4 budget=10.0000001u}} message options] $message [dict get $options -errorcode]
} -result {1 {size: budget = 10.0000001u, read as 10.0000001 uA, which lies above 10 uA, more than any request in range draws at its sized fc} {WEAKLOOP REQUEST}}

# The requests that draw most are those at the top of what the tool sizes: 3 kHz at Q 4, where the
# flipped followers' devices still keep weak inversion at span_hi, and 2 kHz at the lowest Q. Their
# supply at every corner and crossing must stay well under the largest budget the tool accepts.
test size-budget-most-held {the largest supply of the band's top requests stays under the largest budget} -body {
    set most 0.0
    foreach request {{fc=3k q=4 budget=10u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0,slow_bcs}
        {fc=2k q=0.5 budget=10u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0}} {
        lassign [size_into top_[lindex $request 1] {*}$request] code path
        set out [weakloop::predict::predict $path]
        foreach row [weakloop::read_table $out] {
            set most [expr {max($most, [dict get $row supply_ua])}]
        }
    }
    list [expr {$most > 1.0}] [expr {$most * 1e-6 < $weakloop::request::budget_most / 2}]
} -result {1 1}

test size-q-suffix {q=4M is refused, saying it was read as 0.004} -body {
    lrange [size_into q_milli fc=1k q=4M budget=1u] 0 1
} -result {1 {size: q = 4M, read as 0.004 (M is milli, as in SPICE; mega is meg), which lies below the lowest Q the tool sizes, 0.5}}

test size-fc-digits {fc just above 20 kHz is refused with every digit the request gave} -body {
    lrange [size_into fc_digits fc=20000.0001 q=4 budget=1u] 0 1
} -result {1 {size: fc = 20000.0001 Hz, which lies above the highest fc the tool sizes, 20000 Hz}}

# REFUSALS
# The refusal's first failure is the one furthest past its limit, whichever order they come in.
test size-refusal-binding-first {the binding failure leads in both orders} -body {
    set record [weakloop::record::load sizing/fc1k_q4_1u.tcl]
    set request [weakloop::request::parse {fc=1k q=4 budget=1u}]
    set kinds {slow spec slow_cold crossing}
    set scales {slow 1.07 slow_cold 0.71}
    set failures {{slow 0.02 {the channel needs 1.02 uA at slow, over the budget of 1 uA}} {slow_cold 0.89 {section 2 output IDC keeps 0.7 nA}}}
    lmap order [list $failures [lreverse $failures]] {
        lindex [split [weakloop::size::refusal $request $record $order {} $kinds $scales] \n] 1
    }
} -result {{  at crossing slow_cold: section 2 output IDC keeps 0.7 nA} {  at crossing slow_cold: section 2 output IDC keeps 0.7 nA}}

# The fc that the refusal offers serves the budget, and 1% above it does not.
test size-refusal-fc {the greatest fc that serves the budget, just inside and just past} -body {
    set record [weakloop::record::load sizing/fc1k_q4_1u.tcl]
    dict set record budget 0.75e-6
    set scales {tt 1.0}
    set fc [weakloop::size::greatest_serving $record fc 50 20000 tt $scales]
    list [expr {$fc > 1000 && $fc < 20000}] [expr {[weakloop::size::supply_with $record fc $fc tt $scales] <= 0.75e-6}] \
        [expr {[weakloop::size::supply_with $record fc [expr {$fc * 1.01}] tt $scales] > 0.75e-6}]
} -result {1 1 1}

test size-below {an offered value is cut down, never rounded up} -body {
    list [weakloop::size::below 1656.99 4] [weakloop::size::below 12345.6 4] [weakloop::size::below 3.849 3] [weakloop::size::below 0.5 3]
} -result {1656 12340 3.84 0.5}

test size-refusal-hints {a refusal at the budget ends with the list, the budget and the fc and Q that serve} -body {
    lassign [size_listed hints fc=2.5k q=4 budget=1u] code message
    set tail [lrange [split $message \n] end-4 end]
    list $code [lindex $tail 0] [regexp {^  -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0,slow_bcs accepts} [lindex $tail 1]] \
        [regexp {^  budget=1\.\d+u serves slow_bcs$} [lindex $tail 2]] \
        [regexp {^  fc=\d+ or lower serves} [lindex $tail 3]] [regexp {^  q=[0-9.]+ or lower serves} [lindex $tail 4]]
} -result {1 {what can change:} 1 1 1 1}

# The offered budget, fc and Q are estimates at the refused request's geometry; each is sized
# here in full and must serve.
test size-refusal-hints-serve {the budget, fc and Q that a refusal offers are each sized without a refusal} -body {
    lassign [size_listed hints_offered fc=2.5k q=4 budget=1u] code message
    regexp -line {^  budget=(\S+) serves} $message - budget
    regexp -line {^  fc=(\S+) or lower} $message - fc
    regexp -line {^  q=(\S+) or lower} $message - q
    lmap request [list "fc=2.5k q=4 budget=$budget" "fc=$fc q=4 budget=1u" "fc=2.5k q=$q budget=1u"] {
        lindex [size_listed offered_[incr ::offered] {*}$request] 0
    }
} -result {0 0 0}

# LISTED CROSSINGS OVER THE BUDGET
test size-listed-over-budget {a record sized over its budget at listed crossings says so in its head and in the summary} -body {
    set out [file join $::scratch size_over]
    file delete -force $out
    set printed [exec tclsh bin/weakloop size fc=2.5k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_3v0,slow_bcs,fast_hot_bcs -out $out]
    set path [file join $out fc2p5k_q4_1u.tcl]
    set head [lindex [split [weakloop::read_text $path] \n] 1]
    set summary [lindex [split $printed \n] 1]
    list $head $summary [dict keys [dict get [weakloop::record::load $path] listed]]
} -result [list \
    {# the request is not met at 5 listed crossings, which the record names, and at fast_hot_3v0, slow_bcs, fast_hot_bcs the channel draws more than its budget:} \
    {size: the request is not met at 5 listed crossings, which the record names, and at fast_hot_3v0, slow_bcs, fast_hot_bcs the channel draws more than its budget:} \
    {slow_cold fast_wcs fast_hot_3v0 slow_bcs fast_hot_bcs}]

test size-missing-corner {a corner missing from the characterisation is refused and named} -body {
    set char [file join $::scratch char_no_slow]
    file delete -force $char
    file copy char $char
    set path [file join $char loop_p16x2m2.tsv]
    set lines [split [weakloop::read_text $path] \n]
    set channel [open $path w]
    puts -nonewline $channel [join [lsearch -all -inline -not -regexp $lines {^slow\t}] \n]
    close $channel
    lassign [size_into nocorner fc=1k q=4 budget=1u -char $char] code message files
    list $code [string match {*has no row for ss, 85 C, 3.3 V, res wcs, cap wcs*} $message] $files
} -result {1 1 {}}

test size-unknown-option {an unknown option is refused} -body {
    lrange [size_into option fc=1k q=4 budget=1u -chars char] 0 1
} -match glob -result {1 {size: unknown option -chars*}}

test size-twice {a request that gives fc twice is refused} -body {
    lrange [size_into twice fc=1k q=4 budget=1u fc=2k] 0 1
} -result {1 {size: the request gives fc twice}}

test size-option-value {an option without its value is refused} -body {
    lrange [size_into novalue fc=1k q=4 budget=1u -char] 0 0
} -result 1

# GEOMETRY
# Each rule is moved just past the figure that the default request reaches under it, and just
# short of it; the choice must change in the first case only.
# The record is loaded while the choice is still changed, because the loader holds a record's
# choices against the tool's.
proc sized_with {name key value} {
    set kept [dict get $weakloop::model::choices $key]
    dict set weakloop::model::choices $key $value
    try {
        lassign [size_listed $name fc=1k q=4 budget=1u] code path
        if {$code} {
            return [list error $path]
        }
        return [weakloop::record::load $path]
    } finally {
        dict set weakloop::model::choices $key $kept
    }
}

proc reason_figure {key pattern} {
    regexp -line "^set $key\\s+\\S+ ;# (.*)$" [weakloop::read_text sizing/fc1k_q4_1u.tcl] - reason
    regexp $pattern $reason - figure
    return $figure
}

set default_record [weakloop::record::load sizing/fc1k_q4_1u.tcl]

test size-record-reasons {the default record names the condition that set each chosen size} -body {
    set text [weakloop::read_text sizing/fc1k_q4_1u.tcl]
    lmap key {loop_w cap_side nmirror_w pmirror_w pcascode_w ncascode_w} {
        regexp -line "^set $key\\s+\\S+ ;# \\S" $text
    }
} -result {1 1 1 1 1 1}

test size-loop-inversion {the loop device's weak-inversion margin, just short of and just past its figure} -body {
    set room [reason_figure loop_w {weak inversion ends ([0-9.]+) times}]
    set inside [sized_with loop_in wi_margin [expr {$room * 0.995}]]
    set outside [sized_with loop_out wi_margin [expr {$room * 1.005}]]
    list [dict get $inside geometry_loop] [expr {[lindex $outside 0] eq "error" || [dict get $outside geometry_loop] ne [dict get $default_record geometry_loop]}]
} -result [list [dict get $default_record geometry_loop] 1]

test size-loop-mismatch {the loop devices' share of sigma(fc)/fc, just short of and just past their figure} -body {
    set sigma [expr {[reason_figure loop_w {([0-9.]+)% of sigma}] / 100.0}]
    set inside [sized_with loop_sigma_in loop_share [expr {$sigma * 1.01}]]
    set outside [sized_with loop_sigma_out loop_share [expr {$sigma * 0.99}]]
    list [dict get $inside geometry_loop] [expr {[lindex $outside 0] eq "error" || [dict get $outside geometry_loop] ne [dict get $default_record geometry_loop]}]
} -result [list [dict get $default_record geometry_loop] 1]

test size-sink-share {the Ib sink's share of sigma(fc)/fc, just short of and just past its figure} -body {
    set sigma [expr {[reason_figure nmirror_w {([0-9.]+)% of sigma}] / 100.0}]
    set inside [sized_with sink_in mirror_share [expr {$sigma * 1.01}]]
    set outside [sized_with sink_out mirror_share [expr {$sigma * 0.99}]]
    list [dict get $inside geometry_nmirror] [expr {[lindex $outside 0] eq "error" || [dict get $outside geometry_nmirror] ne [dict get $default_record geometry_nmirror]}]
} -result [list [dict get $default_record geometry_nmirror] 1]

test size-q-spread {sigma(Q)/Q of the stretch row, just short of and just past the pair's figure} -body {
    set spread [expr {[reason_figure pmirror_w {sigma\(Q\)/Q ([0-9.]+)%}] / 100.0}]
    set inside [sized_with q_in q_spread_most [expr {$spread * 1.01}]]
    set outside [sized_with q_out q_spread_most [expr {$spread * 0.99}]]
    list [dict get $inside geometry_pmirror] \
        [expr {[dict get $outside geometry_pmirror] ne [dict get $default_record geometry_pmirror]
               || [dict get $outside geometry_nmirror] ne [dict get $default_record geometry_nmirror]
               || [string match "*not within*" [weakloop::read_text [file join $::scratch size_q_out fc1k_q4_1u.tcl]]]}]
} -result [list [dict get $default_record geometry_pmirror] 1]

test size-cascode {the mirror device's Vds in Vt, just short of and just past what the cascode leaves it} -body {
    set vds [reason_figure pcascode_w {keeps ([0-9.]+) Vt}]
    set inside [sized_with cascode_in cascode_vt [expr {$vds * 0.995}]]
    set outside [sized_with cascode_out cascode_vt [expr {$vds * 1.005}]]
    list [dict get $inside geometry_pcascode] [expr {[lindex $outside 0] eq "error" || [dict get $outside geometry_pcascode] ne [dict get $default_record geometry_pcascode]}]
} -result [list [dict get $default_record geometry_pcascode] 1]

# The loop phase binds unmet at the largest capacitor; a budget just above the product that a
# smaller capacitor reaches takes that capacitor instead.
test size-cap-phase {the capacitor follows the loop-phase budget, just short of and just past a candidate's product} -body {
    set product [reason_figure cap_side {sum of phi ([0-9.]+)}]
    set met [sized_with cap_met phase_budget [expr {$product * 1.01}]]
    set unmet [sized_with cap_unmet phase_budget [expr {$product * 0.99}]]
    list [dict get $met geometry_cap] [dict get $unmet geometry_cap] \
        [string match "*within*" [lindex [regexp -inline -line {^set cap_side.*$} [weakloop::read_text [file join $::scratch size_cap_met fc1k_q4_1u.tcl]]] 0]]
} -result [list [dict get $default_record geometry_cap] [dict get $default_record geometry_cap] 1]

test size-cap-range {a dynamic range that no capacitor up to the plan's largest reaches refuses the sizing} -body {
    set outcome [sized_with cap_range dr_least 45]
    list [lindex $outcome 0] [string match "*no characterised capacitor up to * meets the dynamic range of 45 dB*" [lindex $outcome 1]]
} -result {error 1}

# The loop device is chosen at the corner with the least room, whichever order the corners come in.
test size-loop-both-orders {the loop device's worst corner is the same with the corners reversed} -body {
    set corners [lindex [weakloop::corners signoff/channel.limits.toml char/crossings.toml] 1]
    set devices [weakloop::geometry::listed char/devices.txt]
    set scales {}
    foreach corner $corners {
        dict set scales [dict get $corner name] 1.0
    }
    set biases [weakloop::model::biases 3.8 0.9 0.87 30e-9 0.2]
    set reference {vt 0.025865 n_ib 1.55}
    set mismatch [weakloop::tables::kit_mismatch]
    list [weakloop::geometry::choose_loop char $devices $corners $scales $biases $reference $mismatch] \
        [weakloop::geometry::choose_loop char $devices [lreverse $corners] $scales $biases $reference $mismatch]
} -match glob -result {{loop_p32x2m2 {*at slow_cold*}} {loop_p32x2m2 {*at slow_cold*}}}

# At span_hi the integrators' input nodes carry the same state current against 14.4 times the Ib,
# so the loop phase rises there and falls at span_lo.
# Every loop node of the section carries a current that follows Ib, so its weight does not move
# across the span; a node at a fixed current weighs more at span_hi and less at span_lo.
test size-phase-tuning-points {the loop phase is weighed at both ends of the tuning span} -body {
    set product [dict get $default_record phase_product]
    set rows [list [dict create node a current ib capacitor 0 routing_f 1e-13 plate_f 0 well_um2 0 well_um 0 \
        gate_p_um2 0 gate_n_um2 0 drain_p_um2 0]]
    set fixed [list [dict replace [lindex $rows 0] current iin]]
    set figures {well_c_area 0 well_c_edge 0 gate_p 0 gate_n 0}
    set weights {}
    foreach scale {0.1 1 14.4} {
        set currents [dict create ib [expr {1e-9 * $scale}] iin 1e-8]
        lappend weights [weakloop::model::node_weight $rows $figures $currents] [weakloop::model::node_weight $fixed $figures $currents]
    }
    lassign $weights low low_fixed tap tap_fixed high high_fixed
    list [expr {[dict get $default_record phase_low] == $product}] [expr {[dict get $default_record phase_high] == $product}] \
        [within $low $tap 1e-12] [within $high $tap 1e-12] [expr {$low_fixed < $tap_fixed && $tap_fixed < $high_fixed}] \
        [within $high_fixed 1.44e-13 1e-6]
} -result {1 1 1 1 1 1}

test size-kit-mismatch {the kit's mismatch figures are read from its library} -body {
    set found [weakloop::tables::kit_mismatch]
    list [dict get $found avt_p] [dict get $found avt_n] [dict get $found abeta_p] [dict get $found abeta_n]
} -result {0.0045 0.007 0.004 0.005}

# One PMOS of 100 um2 at n 1.55 and 27 C: sqrt((4.5 mV / 40.09 mV)^2 + 0.004^2) / 10 = 1.123%.
test size-sigma-device {a device's current sigma by hand, the threshold term over n Vt} -body {
    set sigma [weakloop::model::sigma_device 0.0045 0.004 100 1.55 0.025865]
    list [within $sigma 0.01123 0.001] [within $sigma 0.02246 0.1]
} -result {1 0}

# REQUESTS ACROSS THE BAND
# At 200 Hz span_lo puts Ib at 73 pA at the slow corner, under the 196 pA where the loop device's
# fit departs from its sweep at 85 C, so the flipped followers' Vsd there cannot be estimated.
test size-band-200 {fc 200 Hz is refused at span_lo at the slow corner, naming the loop device's current, and nothing is written} -body {
    lassign [size_listed band200 fc=200 q=4 budget=1u] code message files
    list $code [regexp {\n  with the rail diode rail_p\w+, section 1 cannot be estimated at span_lo: \|Vgs\| of loop_p32x2m2 at corner slow at 7\.\d+e-11 A is below} $message] $files
} -result {1 1 {}}

test size-band-8k {fc 8 kHz is refused, naming the supply at a corner, and nothing is written} -body {
    lassign [size_listed band8k fc=8k q=4 budget=1u] code message files
    list $code [string match "*\n  the channel needs * uA at tt, over the budget of 1 uA*" $message] $files
} -result {1 1 {}}

test size-band-2k5-q7 {fc 2.5 kHz at Q 7 is refused at a corner's supply, and nothing is written} -body {
    lassign [size_listed band2k5 fc=2.5k q=7 budget=1u] code message files
    list $code [string match "*\n  the channel needs * uA at tt, over the budget of 1 uA*" $message] $files
} -result {1 1 {}}

# COMMITTED FILES
test size-record-fresh {the committed record is what the request gives now} -body {
    lassign [size_listed fresh fc=1k q=4 budget=1u] code path
    string equal [weakloop::read_text $path] [weakloop::read_text sizing/fc1k_q4_1u.tcl]
} -result 1

test size-predict-fresh {the committed predictions are what the record gives now} -body {
    set copy [file join $::scratch fresh_record.tcl]
    file copy -force sizing/fc1k_q4_1u.tcl $copy
    set out [weakloop::predict::predict $copy]
    set fresh [lrange [split [weakloop::read_text $out] \n] 1 end]
    set kept [lrange [split [weakloop::read_text sizing/fc1k_q4_1u.predict.tsv] \n] 1 end]
    string equal $fresh $kept
} -result 1

test size-predict-tt {the prediction at tt is the request} -body {
    set row [weakloop::row_at [weakloop::read_table sizing/fc1k_q4_1u.predict.tsv] \
        {process tt temp 27 vdd 3.3 res typ cap typ} predictions]
    list [within [dict get $row fc_hz] 1000 0.001] [within [dict get $row q] 4 0.001]
} -result {1 1}

# The supply at tt is the sum of the record's branches, written out here apart from the tool:
# the signal path iin1 + idc1 + ratio idc1 + iin2 + idc2, the Q currents and 14 Ib copies, the
# generator's 2.5 Iref, and the 5 nA start-up branch.
test size-hand-supply {the predicted supply at tt is the hand sum of the record's branches} -body {
    set hand [apply {{r} {
        dict with r {}
        expr {$iin1 + $idc1 + $ratio * $idc1 + $iin2 + $idc2 + $iq1 + $iq2 + 14 * $ib + 2.5 * $i_ref + 5e-9}
    }} [weakloop::record::load sizing/fc1k_q4_1u.tcl]]
    set row [weakloop::row_at [weakloop::read_table sizing/fc1k_q4_1u.predict.tsv] \
        {process tt temp 27 vdd 3.3 res typ cap typ} predictions]
    list [within [dict get $row supply_ua] [expr {$hand * 1e6}] 0.001] [within [dict get $row supply_ua] [expr {$hand * 2e6}] 0.1]
} -result {1 0}

# fc at the slow corner, worked out here from the tables: the tree scales Ib by (Vt / R) against
# tt, n is read between the 1 nA and 100 nA columns at that Ib in log current, and C is the
# corner's capacitor with the record's wiring across it. At the first writing this gave 777.5 Hz.
test size-hand-slow-fc {the predicted fc at the slow corner is the hand scaling from tt} -body {
    set r [weakloop::record::load sizing/fc1k_q4_1u.tcl]
    set slow {process ss temp 85 vdd 3.3 res wcs cap wcs}
    set tt {process tt temp 27 vdd 3.3 res typ cap typ}
    foreach {name key} [list r [dict get $r geometry_ref].tsv c [dict get $r geometry_cap].tsv] {
        foreach corner {tt slow} {
            set table($name,$corner) [weakloop::row_at [weakloop::read_table char/$key] [set $corner] $key]
        }
    }
    set loop [weakloop::row_at [weakloop::read_table char/[dict get $r geometry_loop].tsv] $slow loop]
    set vt_slow [expr {8.617333262e-5 * (85 + 273.15)}]
    set vt_tt [expr {8.617333262e-5 * (27 + 273.15)}]
    set ib [expr {[dict get $r ib] * ($vt_slow / $vt_tt) * [dict get $table(r,tt) r_ohm] / [dict get $table(r,slow) r_ohm]}]
    set n [expr {[dict get $loop n_ib] + ([dict get $loop n_idc] - [dict get $loop n_ib]) * log10($ib / 1e-9) / 2}]
    set hand [expr {$ib / (2 * acos(-1) * $n * $vt_slow * ([dict get $table(c,slow) c_f] + [dict get $r plate_f]))}]
    set row [weakloop::row_at [weakloop::read_table sizing/fc1k_q4_1u.predict.tsv] $slow predictions]
    list [within [dict get $row fc_hz] $hand 0.001] [within [dict get $row fc_hz] 776.2 0.01]
} -result {1 1}

# The span chains' density ratios are 12 x 12 = 144 across the span and 2 x 5 = 10 from span_lo to
# the sized fc's tap, so the tap sits at ln 10 / ln 144 = 0.4633 of the span and Ib moves by 1/10 at
# span_lo and 144/10 = 14.4 at span_hi. A unit of the reference's PMOS mirror carries
# 51.658 nA / 4 = 12.915 nA, and section 1's input bias pin takes iin1 / 16 = 218.07 nA / 16 =
# 13.630 nA, with the loop phase in its lossy integrator, which is 1.055 of those units.
test size-hand-bias-tree {the tree's ratios and the tap of the sized fc are the hand figures} -body {
    set r [weakloop::record::load sizing/fc1k_q4_1u.tcl]
    list [format %.4f [dict get $r tap_fraction]] [format %.4f [dict get $r span_low_factor]] \
        [format %.3f [dict get $r span_high_factor]] [format %.4e [dict get $r source_unit]] [format %.3f [dict get $r ibias1_units]]
} -result {0.4633 0.1000 14.400 1.2915e-08 1.055}

test size-tap-outside {a tap ratio at or beyond the span's ratio is refused} -body {
    set r [weakloop::record::load sizing/fc1k_q4_1u.tcl]
    weakloop::model::derive [dict merge $r {tap_upper 12 tap_lower 12}]
} -returnCodes error -result {size: the sized fc's tap ratio 144 lies outside the span's ratio of 1 to 144}

test size-predict-uncharacterised {a crossing that was not characterised fails and is named} -body {
    set crossings [makeFile "\[\[crossing\]\]\nname = \"slow_zero\"\nprocess = \"ss\"\nvdd = 3.3\ntemp = 0\ncap = \"wcs\"\nres = \"wcs\"\n" crossings_zero.toml $::scratch]
    set copy [file join $::scratch zero_record.tcl]
    file copy -force sizing/fc1k_q4_1u.tcl $copy
    weakloop::predict::predict $copy -crossings $crossings
} -returnCodes error -match glob -result {*has no row for ss, 0 C, 3.3 V, res wcs, cap wcs*}

cleanupTests
