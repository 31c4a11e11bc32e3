namespace eval weakloop::size {
    # REQUEST LIMITS
    variable fc_range {50 20000}
    variable q_range {0.5 10}

    # DESIGN CHOICES
    variable q2_most 0.9          ;# section 2's Q, just below one
    variable input_peak 30e-9     ;# A, target input amplitude at 1% THD
    variable margin 0.2           ;# each state keeps this share of its DC value at the peak
    variable routing_estimate 10e-15   ;# F a loop node, an estimate until a layout exists
    variable phase_budget 0.1     ;# Q times the sum of phi, at the bcs capacitor
    variable ref_k 8              ;# area ratio of the reference's pair
    variable startup_limit 5e-9   ;# A, start-up branch once the reference runs
    variable copies_per_section 7 ;# Ib-level branches of a section besides its Q current
    variable reference_branches 2.5    ;# the reference's two branches and the tuning source, in units of Iref

    # Wells of one loop device, two units of wl_quad (7.32 x 10.72 um each)
    variable well_area 156.9      ;# um2
    variable well_edge 72.2       ;# um

    # FIXED SIZES (um)
    variable devices {
        loop_w 32 loop_l 2 loop_units 2 loop_fingers 2
        rail_w 20 rail_l 1 rail_fingers 2
        pmirror_w 2 pmirror_l 8
        pcascode_w 16 pcascode_l 4 pcascode_fingers 2
        nmirror_w 2 nmirror_l 8
        ncascode_w 16 ncascode_l 4 ncascode_fingers 2
        qpath_p_w 20 qpath_p_l 20
        qpath_n_w 22 qpath_n_l 25
        ref_w 0.5 ref_l 2050
        cap_side 28.81 cap_units 4
    }

    # Characterisation tables that the sizing reads
    variable tables {loop loop_p16x2m2 nwell nwell rppd ref_rppd cap integ_cmim}

    # FIRST-ORDER TEST CELL
    variable lpf1 {a 1 iin 100e-9 vout 1.65}
}

# REQUEST
# A number with an optional SPICE suffix, such as 1k, 4 or 1u
proc weakloop::size::quantity {name text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?$} $text - number suffix]} {
        error "size: $name = '$text' is not a number"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc weakloop::size::request {words} {
    variable fc_range
    variable q_range
    set found [dict create]
    foreach word $words {
        if {![regexp {^(\w+)=(.*)$} $word - key text]} {
            error "size: '$word' is not a key=value pair"
        }
        if {$key ni {fc q budget}} {
            error "size: unknown key $key (keys: fc, q, budget)"
        }
        if {[dict exists $found $key]} {
            error "size: the request gives $key twice"
        }
        dict set found $key [quantity $key $text]
        dict set found ${key}_text $text
    }
    foreach key {fc q budget} {
        if {![dict exists $found $key]} {
            error "size: the request gives no $key"
        }
    }
    lassign $fc_range low high
    if {[dict get $found fc] < $low || [dict get $found fc] > $high} {
        error "size: fc = [dict get $found fc_text] lies outside $low Hz to $high Hz"
    }
    lassign $q_range low high
    if {[dict get $found q] < $low || [dict get $found q] > $high} {
        error "size: q = [dict get $found q_text] lies outside $low to $high"
    }
    if {[dict get $found budget] <= 0} {
        error "size: budget = [dict get $found budget_text] must be a positive current"
    }
    return $found
}

# CHARACTERISATION
proc weakloop::size::read_table {path} {
    if {![file readable $path]} {
        error "size: cannot read the characterisation table $path"
    }
    set lines [split [string trim [weakloop::char::read_text $path]] \n]
    set header [split [lindex $lines 1] \t]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [split $line \t]
        if {[llength $cells] != [llength $header]} {
            error "size: a row of $path has [llength $cells] cells, not [llength $header]"
        }
        set row [dict create]
        foreach key $header cell $cells {
            dict set row $key $cell
        }
        lappend rows $row
    }
    return $rows
}

proc weakloop::size::describe {corner} {
    return "[dict get $corner process], [dict get $corner temp] C, [dict get $corner vdd] V, res [dict get $corner res], cap [dict get $corner cap]"
}

# The row whose process, temperature, supply and passives are the corner's, never by name alone
proc weakloop::size::row_at {rows corner path} {
    foreach row $rows {
        if {[dict get $row process] eq [dict get $corner process]
            && abs([dict get $row temp_c] - [dict get $corner temp]) < 1e-6
            && abs([dict get $row vdd_v] - [dict get $corner vdd]) < 1e-6
            && [dict get $row res] eq [dict get $corner res]
            && [dict get $row cap] eq [dict get $corner cap]} {
            foreach {key cell} $row {
                if {$key ni {corner process res cap} && ![string is double -strict $cell]} {
                    error "size: $key = '$cell' in $path is not a number"
                }
            }
            return $row
        }
    }
    error "size: the characterisation $path has no row for [describe $corner]"
}

# Characterised figures of one corner: n and gate capacitance of the loop device at 1 nA,
# n-well capacitance, the reference resistor and the integrating capacitor
proc weakloop::size::corner_figures {char corner} {
    variable tables
    set found [dict create]
    foreach {role name} $tables {
        set path [file join $char $name.tsv]
        dict set found $role [row_at [read_table $path] $corner $path]
    }
    return [dict create \
        n [dict get $found loop n_ib] \
        cgg [dict get $found loop cgg_ib_f] \
        well_area [dict get $found nwell c_area_f_um2] \
        well_edge [dict get $found nwell c_edge_f_um] \
        r [dict get $found rppd r_ohm] \
        c [dict get $found cap c_f] \
        vt [weakloop::thermal_voltage [dict get $corner temp]]]
}

# EQUATIONS
# Bandpass section: tau = 1 / (2 pi fc) and tau = n Vt C / Ib, so Ib = 2 pi fc n Vt C.
# The thesis chapter's (3.38) writes fc = 2 pi omega = 1/tau, which mixes a frequency with an
# angular frequency and would put fc off by 2 pi either way, so that line is not used.
proc weakloop::size::bias_current {fc n celsius c} {
    set vt [weakloop::thermal_voltage $celsius]
    return [expr {2.0 * acos(-1) * $fc * $n * $vt * $c}]
}

# The lossless integrator's unity-gain frequency, worked out on its own as a cross-check
proc weakloop::size::unity_frequency {ib c n celsius} {
    set vt [weakloop::thermal_voltage $celsius]
    set tau [expr {$n * $vt * $c / $ib}]
    return [expr {1.0 / (2.0 * acos(-1) * $tau)}]
}

# |H|^2 of the two cascaded sections, both centred on omega = 1, gains left out
proc weakloop::size::power {omega q1 q2} {
    set total 1.0
    foreach q [list $q1 $q2] {
        set a [expr {$omega / $q}]
        set total [expr {$total * $a * $a / ((1.0 - $omega * $omega) ** 2 + $a * $a)}]
    }
    return $total
}

# Q of the product, from its peak at omega = 1 and the two -3 dB points found by bisection in ln omega
proc weakloop::size::channel_q {q1 q2} {
    set half [expr {[power 1.0 $q1 $q2] / 2.0}]
    set edges {}
    foreach {near far} {0.0 -12.0 0.0 12.0} {
        for {set k 0} {$k < 200} {incr k} {
            set middle [expr {($near + $far) / 2.0}]
            if {[power [expr {exp($middle)}] $q1 $q2] > $half} {
                set near $middle
            } else {
                set far $middle
            }
        }
        lappend edges [expr {exp(($near + $far) / 2.0)}]
    }
    lassign $edges low high
    return [expr {1.0 / ($high - $low)}]
}

proc weakloop::size::section_2_q {q} {
    variable q2_most
    return [expr {min($q2_most, 0.5 * $q)}]
}

# Section 1's Q that gives the channel the requested Q, by bisection in ln Q1
proc weakloop::size::section_1_q {q q2} {
    set low [expr {log(0.01)}]
    set high [expr {log(100.0)}]
    if {[channel_q [expr {exp($low)}] $q2] > $q || [channel_q [expr {exp($high)}] $q2] < $q} {
        error "size: no section 1 Q gives a channel Q of $q with section 2 at $q2"
    }
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[channel_q [expr {exp($middle)}] $q2] < $q} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

# LOOP PHASE
# Nodes inside one section's two-integrator loop, each at current Ib: the level shifters of the
# lossy and the lossless integrator (two loop gates each), and the inner nodes of the two
# feedback loops (two loop gates and one source well each). phi = (Cp / C)(Ib / I).
proc weakloop::size::loop_phase {figures} {
    variable routing_estimate
    variable well_area
    variable well_edge
    set cgg [dict get $figures cgg]
    set well [expr {$well_area * [dict get $figures well_area] + $well_edge * [dict get $figures well_edge]}]
    set nodes [list \
        [expr {2.0 * $cgg + $routing_estimate}] \
        [expr {2.0 * $cgg + $routing_estimate}] \
        [expr {2.0 * $cgg + $well + $routing_estimate}] \
        [expr {2.0 * $cgg + $well + $routing_estimate}]]
    set sum 0.0
    foreach capacitance $nodes {
        set sum [expr {$sum + $capacitance / [dict get $figures c]}]
    }
    return $sum
}

# BIAS TREE
# The tree is PTAT, Vt ln K / R, so each of its currents moves with Vt / R from tt.
proc weakloop::size::tree_scale {figures reference} {
    return [expr {([dict get $figures vt] / [dict get $reference vt]) * ([dict get $reference r] / [dict get $figures r])}]
}

# CLASS A
# The states of both sections at the peak of the target input. Section 1's input weight is one,
# so its gain at fc is q1; the mirror between the sections scales by ratio, and section 2's own
# input bias is added after it. Returns {name DC swing} triples at the corner's scale.
proc weakloop::size::states {biases scale} {
    dict with biases {}
    set peak $input_peak
    set iin1 [expr {$iin1 * $scale}]
    set idc1 [expr {$idc1 * $scale}]
    set iin2 [expr {$iin2 * $scale}]
    set idc2 [expr {$idc2 * $scale}]
    set in2 [expr {$ratio * $idc1 + $iin2}]
    set out1 [expr {$q1 * $peak}]
    set out2 [expr {$q2 * $ratio * $out1}]
    return [list \
        "section 1 input" $iin1 $peak \
        "section 1 output IDC" $idc1 $out1 \
        "section 1 lossless state Ix" [expr {$iin1 - $idc1 / $q1}] $out1 \
        "section 2 input" $in2 [expr {$ratio * $out1}] \
        "section 2 output IDC" $idc2 $out2 \
        "section 2 lossless state Ix" [expr {$in2 - $idc2 / $q2}] $out2]
}

proc weakloop::size::class_a {biases corners} {
    set failures {}
    foreach {name scale} $corners {
        foreach {state dc swing} [states $biases $scale] {
            set least [expr {$dc - $swing}]
            set needed [expr {[dict get $biases margin] * $dc}]
            if {$least < 0} {
                lappend failures [format "%s goes negative, to %.1f nA, at corner %s" $state [expr {$least * 1e9}] $name]
            } elseif {$least < $needed * (1.0 - 1e-9)} {
                lappend failures [format "%s keeps %.1f nA at corner %s, less than its margin of %.1f nA" \
                    $state [expr {$least * 1e9}] $name [expr {$needed * 1e9}]]
            }
        }
    }
    if {[llength $failures] > 0} {
        error "size: class A fails at the target input of [format %.0f [expr {[dict get $biases input_peak] * 1e9}]] nA peak: [join $failures {; }]"
    }
}

# Biases that meet class A with the margin at the lowest tree scale of the corners
proc weakloop::size::biases {q1 q2 least_scale} {
    variable input_peak
    variable margin
    set unit [expr {$input_peak / ((1.0 - $margin) * $least_scale)}]
    return [dict create input_peak $input_peak margin $margin q1 $q1 q2 $q2 \
        ratio [expr {1.0 / ($q1 * $q2)}] \
        iin1 [expr {$unit * ($q1 + 1.0)}] idc1 [expr {$unit * $q1}] \
        iin2 $unit idc2 $unit]
}

# SUPPLY
# Branches from vdd at tt: the signal path, the Ib and Q copies of both sections, and the bias
# generator. The start-up branch is held at its limit and does not scale.
proc weakloop::size::supply_tt {record} {
    variable copies_per_section
    variable reference_branches
    dict with record {}
    set signal [expr {$iin1 + $idc1 + $ratio * $idc1 + $iin2 + $idc2}]
    set copies [expr {$iq1 + $iq2 + 2.0 * $copies_per_section * $ib}]
    set generator [expr {$reference_branches * $i_ref}]
    return [list $signal $copies $generator]
}

proc weakloop::size::supply {record scale} {
    variable startup_limit
    lassign [supply_tt $record] signal copies generator
    return [expr {$scale * ($signal + $copies + $generator) + $startup_limit}]
}

# CASCODE BIAS
# The self-cascode leaves its lower device Vt ln(1 + S2/S1) of Vds in weak inversion, with
# S the W/L of the cascode (2) and of the mirror device (1). An estimate, to be held by simulation.
proc weakloop::size::cascode_vds {devices type vt} {
    dict with devices {}
    set cascode [expr {double([set ${type}cascode_w]) / [set ${type}cascode_l]}]
    set mirror [expr {double([set ${type}mirror_w]) / [set ${type}mirror_l]}]
    return [expr {$vt * log(1.0 + $cascode / $mirror)}]
}

# The name and value of the largest and of the smallest in a list of name value pairs;
# the first of equal values wins, so the order of the corners decides only ties
proc weakloop::size::largest {pairs} {
    set found {}
    foreach {name value} $pairs {
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

proc weakloop::size::smallest {pairs} {
    set found {}
    foreach {name value} $pairs {
        if {$found eq "" || $value < [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

# THE RECORD
proc weakloop::size::name {request} {
    set parts {}
    foreach key {fc q budget} {
        lappend parts [string map {. p} [string tolower [dict get $request ${key}_text]]]
    }
    lassign $parts fc q budget
    return "fc${fc}_q${q}_${budget}"
}

proc weakloop::size::size {args} {
    variable devices
    variable lpf1
    variable routing_estimate
    variable phase_budget
    variable ref_k
    lassign [weakloop::arguments size [dict create -limits signoff/channel.limits.toml \
        -crossings char/crossings.toml -char char -out sizing] $args] options words
    dict with options {}
    set request [request $words]
    set fc [dict get $request fc]
    set q [dict get $request q]
    set budget [dict get $request budget]

    # CORNERS
    lassign [weakloop::char::corners ${-limits} ${-crossings}] kit corners
    foreach corner $corners {
        set figures($corner) [corner_figures ${-char} $corner]
    }
    set tt [lindex $corners 0]
    if {[dict get $tt name] ne "tt"} {
        error "size: the first corner of ${-limits} is [dict get $tt name], not tt"
    }
    set reference $figures($tt)
    set temp [dict get $tt temp]
    set n [dict get $reference n]
    set c [dict get $reference c]

    # The locked corners set the biases and the budget; the crossings are only predicted.
    set spec_scales {}
    lassign [weakloop::char::read_tables ${-limits}] - limit_tables
    set spec_names {}
    foreach table $limit_tables {
        lassign $table section fields
        if {$section eq "corner"} {
            lappend spec_names [dict get $fields name]
        }
    }
    foreach corner $corners {
        if {[dict get $corner name] in $spec_names} {
            lappend spec_scales [dict get $corner name] [tree_scale $figures($corner) $reference]
        }
    }
    set least_scale [lindex [smallest $spec_scales] 1]

    # INTEGRATORS
    set ib [bias_current $fc $n $temp $c]
    set unity [unity_frequency $ib $c $n $temp]
    if {abs($unity / $fc - 1.0) > 0.001} {
        error "size: the lossless integrator's unity-gain frequency [format %.6g $unity] Hz differs from fc [format %.6g $fc] Hz by more than 0.1%"
    }

    # SECTIONS
    set q2 [section_2_q $q]
    set q1 [section_1_q $q $q2]
    set phi [loop_phase $reference]
    set bcs_phi 0.0
    foreach corner $corners {
        if {[dict get $corner cap] eq "bcs"} {
            set bcs_phi [expr {max($bcs_phi, [loop_phase $figures($corner)])}]
        }
    }
    set iq1 [expr {(1.0 + 1.0 / $q1 + $phi) * $ib}]
    set iq2 [expr {(1.0 + 1.0 / $q2 + $phi) * $ib}]

    # CLASS A
    set biases [biases $q1 $q2 $least_scale]
    class_a $biases $spec_scales

    # RECORD
    set vt [dict get $reference vt]
    set i_ref [expr {$vt * log($ref_k) / [dict get $reference r]}]
    set record [dict merge $devices [dict create \
        fc $fc q $q budget $budget temp $temp vt $vt n $n c $c cgg [dict get $reference cgg] \
        ib $ib f_unity $unity \
        q1 $q1 q2 $q2 phi $phi phi_bcs $bcs_phi routing_estimate $routing_estimate \
        phase_product [expr {$q * $bcs_phi}] phase_budget $phase_budget \
        iq1 $iq1 iq2 $iq2 ilossless $ib \
        input_peak [dict get $biases input_peak] margin [dict get $biases margin] \
        iin1 [dict get $biases iin1] idc1 [dict get $biases idc1] \
        iin2 [dict get $biases iin2] idc2 [dict get $biases idc2] ratio [dict get $biases ratio] \
        least_scale $least_scale ref_k $ref_k ref_r [dict get $reference r] i_ref $i_ref \
        pcascode_vds [cascode_vds $devices p $vt] ncascode_vds [cascode_vds $devices n $vt]] $lpf1]
    dict set record loop_unit_w [expr {[dict get $record loop_w] / [dict get $record loop_units]}]
    dict set record ia [expr {(1.0 + [dict get $record a]) * $ib}]

    # SUPPLY
    set supplies {}
    foreach {name scale} $spec_scales {
        lappend supplies $name [supply $record $scale]
    }
    lassign [largest $supplies] worst_name worst
    dict set record supply_tt [supply $record 1.0]
    dict set record supply_worst $worst
    if {$worst > $budget} {
        error [format "size: the budget of %s cannot be met: the channel needs %.3f uA at corner %s" \
            [dict get $request budget_text] [expr {$worst * 1e6}] $worst_name]
    }

    set path [file join ${-out} [name $request].tcl]
    write_record $path "bin/weakloop size fc=[dict get $request fc_text] q=[dict get $request q_text] budget=[dict get $request budget_text]" $record
    return $path
}

# Each value on a line of its own, as Tcl that the record loader, xschem and Magic read
proc weakloop::size::write_record {path command record} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by $command"
    foreach key [lsort [dict keys $record]] {
        set value [dict get $record $key]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.8g $value]
        }
        puts $channel [format "set %-16s %s" $key $value]
    }
    close $channel
}
